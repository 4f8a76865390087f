# Spirals (issue 4): own TopMetal2 inductors, pi model, sign-off

Generator, model and tests live in `blocks/spiral/` (interface: `blocks/spiral/README.md`).
Numbers below were printed by `tclsh blocks/spiral/pi_model.tcl ... -report` and
`make -C blocks/spiral test` on this machine (2026-12-16). The set is **representative**
(1.5/3/5/8 nH, 8 um wide, 2.1 um space, octagonal) until the hand analysis fixes the values.

## Drawing and LVS convention
- Octagonal spiral in TopMetal2 (Magic `metal7`), underpass in TopMetal1 (`metal6`) through
  TopVia2 (`via6`), drawn by `spiral.tcl`; IND 27/0, IND pin 27/2, IND text 27/25 LA/LB and
  TEXT 63/0 `inductor2` added by `patch_markers.py` (klayout.db).
- The kit's LVS extractor (`libs.tech/klayout/tech/lvs/rule_decks/custom_extractor.lvs`,
  `calc_ind_params`) takes nr_r as the **number of TopMetal2 pieces** in the IND core and
  compares w, s, d (5 %) and nr_r (exactly; a planted nr_r mismatch fails). A continuous spiral
  extracts nr_r=1. So `spiral.tcl` cuts every turn but the innermost once on its right flat
  (gap s+1 um) and bridges it in TopMetal1 with two TopVia2 arrays: n turns = n pieces. The
  bridges add R (counted in the pi model: about 0.14 ohm per cut at w=8 um).
- Inside IND only the core may be TopMetal2 (the kit connects IND pins to TopMetal2 outside
  IND), so the underpass lead crosses the IND edge in TopMetal1 and rises outside.
- The extractor orders terminals by position: LA is the lower lead (underpass side).
- CDL: `LL1 LA LB sub inductor w=W s=S d=DIN nr_r=N`, DIN = d_out - 2 N w - 2 (N-1) s (inner
  diameter; extracted value agrees to 0.02 um). Note: the kit's own inductor2 PCell
  (w=8u s=2.1u d=60u nr_r=3, made only to study the markers) extracts as d=124.018u with the
  same deck, so the kit's PCell parameter d and its extractor's d disagree; we follow the extractor.
- Project turn check (`count_turns.py`): TopMetal2 crossings of a ray from the IND centre.

## Results (make -C blocks/spiral test: 1 min 50 s on this machine)

| spiral | N | d_out um | d_in um | L cs nH | L Wheeler | L monomial | R_dc ohm | Q 2.4 / 4 / 5.9 GHz | SRF GHz | octagon um2 | IND box um2 | DRC | LVS |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| L1p5 | 2 | 196.86 | 160.66 | 1.500 | 1.487 (-0.9 %) | 1.530 (+2.0 %) | 2.01 | 8.5 / 11.3 / 13.9 | 43.3 | 32 105 | 42 791 | 0 | match |
| L3 | 3 | 211.52 | 155.12 | 3.000 | 3.017 (+0.6 %) | 3.032 (+1.1 %) | 3.08 | 10.0 / 12.1 / 13.6 | 25.8 | 37 064 | 49 071 | 0 | match |
| L5 | 4 | 228.78 | 152.18 | 5.000 | 5.028 (+0.6 %) | 5.007 (+0.1 %) | 4.25 | 10.6 / 11.4 / 11.1 | 17.7 | 43 360 | 57 016 | 0 | match |
| L8 | 5 | 255.86 | 159.06 | 8.000 | 8.021 (+0.3 %) | 7.953 (-0.6 %) | 5.70 | 10.2 / 9.2 / 7.3 | 12.5 | 54 232 | 70 682 | 0 | match |

- Q is single-ended (LB and sub grounded), from the model; SRF the same port condition.
- ngspice (`lf_test.tcl`, via `flow/run_ngspice.tcl`): L at 10 MHz against the formula:
  -0.005 %, -0.008 %, -0.013 %, -0.020 % (limit 2 %).
- Planted fault: L1p5 drawn with 1 turn against a 2-turn schematic: kit LVS fails
  (extracted nr_r=1, s and d wrong as well) and the turn check fails. Asserted by the test.
- Kit PCell estimate: the installed PCell library (`sg13g2_pycell_lib/ihp/inductors_code.py`)
  has **no inductance computation**; `lEstim` is a fixed default, 33.303 pH, for its default
  geometry (w=2u, s=2.1u, d=15.48u inner, 1 turn). Our expressions for that geometry
  (d_out 19.48 um): current sheet 35.2 pH (+5.7 %), Wheeler 35.1 pH (+5.4 %), monomial
  33.0 pH (-0.9 %). For the LNA geometries there is no kit figure to compare with.
- Area: the four IND boxes sum to 0.220 mm2 (plus about 15 um of leads each) against the
  1.2 mm2 core-area row.

## Model limits
- No field solver: L from the current-sheet expression (Mohan et al., JSSC 1999), which that
  paper quotes at a few % against field solvers for 1-8 nH planar spirals; expect 5-10 %
  overall on L and worse on R and Q.
- R: Yue's skin-effect expression (no proximity/current crowding); realised by one Rx||Lx
  rung whose Lx is clamped to 6 % of L, so R(f) follows the target only within about -25 %/+10 %
  in band (printed per spiral as R_yue) and L_eff drops up to 1-2 % in band from the rung.
  Q from the model is likely optimistic by 10-30 %.
- Substrate: disc-on-half-space estimate (R = rho/4a, C = 4 a eps_si) with 2 S/m; the
  substrate value is not in the installed kit (cited from the kit's upstream openEMS example,
  see README). No substrate contact/guard ring geometry, no patterned ground shield.
- No coupling between spirals or to other wiring: keep about one diameter between spirals or
  add the mutual inductance yourself.
- Valid below about half the SRF; L8's in-band L_eff rise (8.2 to 9.9 nH) and Q drop already
  show the self-resonance at 12.5 GHz.
- The kit's `inductor` symbol has no simulation model; the "one schematic source for two views"
  part of the issue (xschem symbol netlisting the pi model for simulation and `inductor`
  for LVS) is not done yet.
