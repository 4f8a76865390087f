# blocks/spiral — own TopMetal2 spirals for AGATE (issue 4)

## pi_model.tcl — lumped pi model from geometry and kit data

```
tclsh blocks/spiral/pi_model.tcl -name NAME -nr TURNS -w W_UM -s S_UM -d DOUT_UM \
      [-shape oct|square] [-wu UNDERPASS_W_UM] [-o OUT.spice] [-quiet | -report]
tclsh blocks/spiral/pi_model.tcl -name NAME -nr TURNS -w W_UM -s S_UM -L_nH TARGET [...]
```

- `-d` is the **outer** flat-to-flat diameter of the TopMetal2 winding. The inner diameter
  `din = d - 2*nr*w - 2*(nr-1)*s` is what the kit's LVS calls `d` (parameter of `inductor`);
  the generated file prints the matching CDL line (`* LVS view: ...`).
- `-L_nH` solves the outer diameter (bisection on the current-sheet expression, rounded up
  to 0.02 um) for the given turns/width/spacing; it fails if din would fall below 2(w+s)+4 um.
- `-shape` default `oct`; `-wu` underpass width, default = `w`; integer turns only
  (the kit's `nr_r` is an integer).
- Prints L (current sheet, plus modified Wheeler and monomial as checks), R_dc split, Q,
  L_eff and R_eff at 2.4/4/5.9 GHz (single-ended: lb and sub grounded), the SRF, footprint.
  `-report` prints key=value lines for scripts.
- Writes `.subckt NAME la lb sub`:
  `Ls`+`Lx` (DC sum = current-sheet L), `Rdc`, `Rx||Lx` skin-effect rung (Yue's
  t/(δ(1-e^(-t/δ))) fitted at 2.4/5.9 GHz; if that needs Lx > 6 % of L, Lx is clamped and Rx
  fitted at 4 GHz), `Cs` underpass overlap (la-lb), `Cox` oxide and `Rsi||Csi` substrate on
  each side to `sub`.
- Kit data are read at run time from `$PDK_ROOT/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf`
  (TopMetal2 line 25, TopMetal1 line 27, oxTopMetal1 line 26, dielectric stack lines 26-41,
  TopVia2 line 45); the file and line of each is written into the subckt header. The
  substrate conductivity (2 S/m, er 11.9) is not in the installed kit; it is cited from the
  kit's upstream openEMS example (IHP-Open-PDK commit e3362bf,
  `libs.tech/openems/testcase/SG13_Octagon_L2n0/OpenEMS_Matlab/SG13_L2n0_30GHz_mesh1um_50dB.m`, line 40).
- Model limits: see `docs/spirals.md`.

Example (3 nH, 3 turns, 8 um wide, 2.1 um space):
`tclsh blocks/spiral/pi_model.tcl -name L3 -nr 3 -w 8 -s 2.1 -L_nH 3 -o build/spiral/L3.spice`

## Layout, sign-off, tests
- `spiral.tcl` (Magic Tcl, parameters via `SPIRAL_ARGS="-name N -nr T -w W -s S -d DOUT [-shape oct|square] -outdir DIR"`)
  draws the spiral; `patch_markers.py` (klayout.db) adds IND 27/0, 27/2, 27/25 LA/LB, TEXT 63/0 inductor2.
- `tclsh blocks/spiral/check.tcl -name N -nr T -w W -s S -d DOUT [-layout_nr T2] [-nodrc 1]`:
  draw + patch + kit DRC (`--no_density`) + kit LVS against `LL1 LA LB sub inductor w s d=d_in nr_r`
  + project turn count. Exit 0 only when all pass.
- `make -C blocks/spiral test` (about 2 min at git af91158, 2 cores is enough): every spiral of `spirals.tcl`
  generated, DRC clean, LVS clean, pi-model L(10 MHz) in ngspice within 2 % of the formula,
  and the planted one-turn-fewer spiral must fail LVS. `make -C blocks/spiral models` writes the subckts only.
- Conventions and model limits: `docs/spirals.md`.
