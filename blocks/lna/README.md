# AGATE LNA core (blocks/lna) — schematic and RF benches (issue 5)

Two-stage cascode-cascode LNA for 2.4-5.9 GHz on IHP SG13G2 1.2 V, the architecture of
`../../../shared/reference/000_97c04516f8a885f6.txt` (dual-resonance first-stage load, Rf/Cf feedback, second-stage
L-section output match, large output shunt resistor) moved to a lower band. Figures in the first status section are this commit's (`make test`; `make test-claims` holds them against the
run); every later section is a record of the runs of the commit it names, kept as the design's history.

## Status (issue 14 re-centre for the layout; figures of this commit: schematic from `make test-lna` and `make test-lna-worst`, post-layout from `make test-layout` (`lna-ci`), each held against that run by `make test-claims`)

The design is now centred on its extracted RC view (docs/extraction-study.md, "re-centre for the layout"):
series R taken out of the signal path in the layout, then L4/L5/C3/M2/M3/M4/M1 and the input match re-tuned
in the extracted decks and drawn into `sch/lna_core.sch`. Post-layout every row improved; **the schematic
alone misses flatness and NF at tt** (it lacks the layout C the tanks are tuned for). In brackets: before
the re-centre (git d31f1b4, a record: not re-run).

| row (limit) | tt | ss_rwcs_cwcs_125C_1.08V | ff_rbcs_cbcs_m40C_1.32V | RC tt | RC ss_rwcs_cwcs_125C_1.08V | RC ff_rbcs_cbcs_m40C_1.32V |
|---|---|---|---|---|---|---|
| flatness (<= 3 dB) | 3.31: miss (2.19) | 3.22: miss (2.29) | 5.15: miss (3.00) | 6.67: miss (10.87) | 6.13: miss (10.34) | 7.27: miss (11.44) |
| peak S21 (>= 15 dB) | 16.82 (17.45) | 13.19: miss (14.05) | 19.12 (19.97) | 13.99: miss (11.77) | 9.50: miss (7.89) | 16.72 (14.27) |
| NF max (<= 4 dB), 290 K source | 4.30: miss (3.82) | 6.03: miss (5.32) | 3.26 (2.87) | 7.84: miss (9.74) | 10.29: miss (12.14) | 6.29: miss (8.16) |
| S11 max (<= -10 dB) | -11.68 (-10.42) | -10.69 (-10.20) | -12.22 (-10.42) | -11.19 (-9.94) | -10.60 (-10.09) | -11.61 (-9.81) |
| min(K, mu) (> 1) | 1.117 | 1.105 | 1.085 (1.130) | 1.104 | 1.097 | 1.046 (1.118) |
| power (<= 12 mW) | 9.65 (9.60) | 7.76 (7.86) | 11.82 (11.62) | 9.06 (8.95) | 7.30 (7.35) | 11.06 (10.78) |
| IIP3 (>= -10 dBm), short bench | -3.68 (-5.58) | -7.43 (-10.19: miss) | 0.15 (reltol 1e-8 retry, below) | not in CI | not in CI | not in CI |
| IP1dB (>= -20 dBm), short bench | -15.42 (-16.35) | -17.47 (-19.71) | -14.00 (-15.32) | not in CI | not in CI | not in CI |

IIP3 at ff_rbcs_cbcs_m40C_1.32V: on this commit (issue 20's MIM tiles) the reltol-1e-8 retry's IM3 slope is 3.199
dB/dB, just inside the bench's 3 +- 0.2, so the bench gives a figure (+0.15 dBm); on the merged design before issue
20 it was 3.203 and the row was recorded `unmeasured`. The figure is valid by the method's own test by 0.001 dB/dB:
IM3 at -45 dBm sits at the transient's floor at this cold high-gain corner, so a tone-level change (-40/-35 dBm) is
the sound mend (not done). **The post-layout IIP3 and IP1dB are not measured in CI** (issue 29): they come only from
`make -C blocks/lna/layout lna-pex-nl` (make; run of session 6, 148 min on 3 jobs), which read IIP3 -3.72 / -3.96 /
-3.01 dBm and IP1dB -13.12 / -13.94 / -11.87 dBm at rc.tt / rc.ss_rwcs_cwcs_125C_1.08V / rc.ff_rbcs_cbcs_m40C_1.32V,
within their limits in that run (issue 21: the runs had stopped at their first step; docs/extraction-study.md). No
short form fits CI (a two-level two-tone of 15 ns a level took 638 s at rc.tt alone, the P1dB sweep about 110 s a
level; docs/extraction-study.md, issue 29), so the six rows are listed in `../../unmet-figures.txt` as `unmeasured`,
not measured in CI, with make's figure in each reason: `make release` refuses on them, and CI (`test-layout`) holds
all four post-layout nonlinear rows at the three RC views and fails on any it neither produces nor finds listed.

**Stability is met only at the spiral models' nominal series R, which the filament study finds 1.8-3.5 times too
high in band (issue 25).** With the default models min(K, mu) > 1 holds at every schematic corner (worst 1.032,
ff_rwcs_cbcs_m40C_1.32V_i1.1) and at the RC views run (1.104 / 1.097 / 1.046, and 1.003 at
ff_rwcs_cbcs_m40C_1.32V_i1.1). The row is now also held with every spiral's series R at R / 1.2, R / 1.5 and the
filament bound (`bench/stab_lowloss.tcl`, corner names `CORNER.rdiv1.2`, `.rdiv1.5`, `.rpeec`): it **misses** at
the fast-cold corners, after layout K = -0.10 at 4.73 GHz at rc.ff_rbcs_cbcs_m40C_1.32V.rpeec (0.63 at R / 1.5) and
K = -0.72 at rc.ff_rwcs_cbcs_m40C_1.32V_i1.1.rpeec (0.45 already at R / 1.2); in the schematic at 7 of 69 corners
with the bound (worst 0.34, K at 6.31 GHz). 13 rows in `../../unmet-figures.txt`; held by `make test-lna-lowloss`
(schematic, ci and LNA_WORST corners), `make corners` (all 69) and `make -C layout lna-pex-lowloss` (RC view, in
`test-layout`); table in docs/spiral-peec.md. Not mended in the design this session: R2 (now l 3.25 um, 905 ohm) at
l 1.75 um holds rc.ff at the bound for 0.25 dB of S21 at rc.tt, at l 1.1 um the worst extracted corner too for
0.50 dB (what-if, docs/spiral-peec.md).

Post-layout supply rows on the same RC view (`lna-pex-nl-ci`, in `make test-layout`), tt / ss_rwcs_cwcs_125C_1.08V /
ff_rbcs_cbcs_m40C_1.32V: supply transfer -38.81 / -40.10 / -37.54 dB, clock spur -72.77 / -78.10 / -67.50 dBm.
The decap straps of session 5 made the rails a better AC ground (+0.3 to 0.45 dB of gain, less stability margin;
docs/extraction-study.md, git a9d3986).
The 69-corner schematic run (`make corners` of session 6, with issue 20's MIM tiles; the run of git 178e8ad before
them differs by at most 0.006 dB) is in docs/corners.md (IIP3 valid at 62 corners, all pass; IP1dB passes at all 69).

Layout (`make layout`; bounding box with the spirals' marker layers, `flow/gds_area.py`, as the kit DRC reports it):
1912.19 x 483.58 um = 0.9247 mm2. IR drop and current density at ff_rtyp_ctyp_125C_1.32V (`lna-ir`,
`build/layout/lna_core/ir.txt`, R-only extraction's op point): worst IR drop 12.83 mV on vdd (limit 12 mV: a miss,
recorded in `../../unmet-figures.txt`), vss 6.63 mV, vdd1 6.59 mV, vdd2 2.78 mV; current density over the kit limit on 13
elements, worst 400.2 % (the Rfd1/Rfd2 head lumping and a via2 at M3's source, docs/extraction-study.md).
The IR limit (`blocks/lna/layout/spec.tcl`, docs/spec-decision.md "Layout sign-off") holds on each supply net
separately, from its reference (the pin for vdd and vss; for vdd1 and vdd2 the feed resistor's output, the net's
highest node) to every point where DC current leaves the net: every pin on it of every device but capacitors, and
every other port (`flow/check_ir.tcl`; `build/layout/lna_core/ir_terms.txt` lists them all). The feed resistors
Rfd1/Rfd2 between vdd and vdd1/vdd2 are designed drops, not wiring, so the nets' drops are not added. Until issue
28 the check held only the RF devices' terminals and the spiral leads, so vdd, which feeds nothing but the eight
heads of Rfd1/Rfd2, was held with no terminal and printed "ok". The vdd wiring drops 12.63-12.83 mV to Rfd1's four
heads (5.72 mA) and 7.25-7.36 mV to Rfd2's four (3.26 mA); an independent solve of the net's 190 wire resistors
(`flow/ir_solve.tcl`, case c-ir-vdd-net) agrees within 2 uV. Of the 12.83 mV, 3.36 mV fall in 390 um of the 12 um
TopMetal1 vdd band, 6.11 mV in the 8 um metal4 riser (97 um, 1.07 ohm) from the band up to Rfd1's heads, and
3.36 mV in the head cluster (mostly the extraction's 1.68-1.71 ohm head elements, 2.4 mV). What-if, not drawn
(the layout is unchanged: every committed post-layout figure would move), the same solve with the head currents
fixed: the Rfd1 and Rfd2 risers (the generator caps a wide head's riser at 8 um, lna_core.tcl) 9.3 um wide (+16 %)
just meet 12 mV (11.97 mV) and 11.5 um (+44 %) give 10.97 mV (1 mV margin); or the vdd band 16 um (+33 %) meets it
(11.99 mV) and 27 um (+125 %) gives 10.96 mV.

10-run MC of the schematic (`make test-lna`): flatness 2.90-4.28 dB (6 of 10 miss), NF 4.25-4.48 dB (all miss),
S21 >= 16.02 dB, S11 <= -11.35 dB. At the LNA_WORST corners (`make test-lna-worst`) power reaches 12.94 mW
(ff_rtyp_ctyp_125C_1.32V) and 13.92 mW with iref +10 % (stage-2 current +33 % since the re-centre,
docs/extraction-study.md). Every miss is in `../../unmet-figures.txt`.

## Status (2026-12-16, session 4, before the re-centre: a record of the runs of git 0140569, not re-run)

| row (limit) | tt | ss_rwcs_cwcs_125C_1.08V | ff_rbcs_cbcs_m40C_1.32V | post-layout RC, tt |
|---|---|---|---|---|
| flatness (<= 3 dB) | 2.19 | 2.29 | 3.002: miss | 10.87: miss |
| peak S21 (>= 15 dB) | 17.45 | 14.05: miss | 19.97 | 11.77: miss |
| NF max (<= 4 dB), 290 K source | 3.82 | 5.32: miss | 2.87 | 9.74: miss |
| S11 max (<= -10 dB) | -10.42 | -10.20 | -10.42 | -9.94: miss |
| min(K, mu) (> 1) | 1.117 | 1.105 | 1.130 | 1.107 |
| power (<= 12 mW) | 9.60 | 7.86 | 11.62 | 8.95 |
| IIP3 (>= -10 dBm), short bench at -40 dBm a tone | -5.58 | -10.19: miss | slope check fails: unmeasured | not measured |
| IP1dB (>= -20 dBm), short bench | -16.35 | -19.71 | -15.32 | not measured |

Every miss is in `../../unmet-figures.txt` with its value and reason. The schematic was centred with the
older, lower-loss spiral model; with the current-crowding R and the 290 K source it has lost its NF and
slow-corner gain margins: the re-centre of issue 14 is the next design step.

## Issue 14 changes
- **The drawn schematic is the source.** `sch/lna_core.sch` (docs/lna_core_sch.png) is netlisted by xschem
  headless into `build/lna/sch/` (`make lna-sch`); the hand-kept `lna_core.spice` and `gen_sch.tcl` are gone.
  `make test-sch` proved the drawing device-for-device equal to the last hand-kept netlist (git b73c5b6);
  the sp bench at tt on both is bit-identical and the layout's kit LVS still matches.
- **Reference current +-10 %** is a corner dimension (`_i0.9`, `_i1.1`, flow/README.md); at the worst corners:
  S21 peak 14.87 -> 14.23 dB (ss_rbcs, iref -10 %), power 12.73 -> 13.70 mW (ff 125 C 1.32 V, iref +10 %)
  (old spiral model, runs of git 62c8238). A VDD-insensitive cascode bias is studied in `analysis/vcas_bias/` (not adopted).
- **Spiral model**: series R with skin effect and current crowding, coupling from the drawn positions
  (docs/spirals.md). With it, at the ci corners (runs of git 62c8238, before the re-centre): S21 peak 17.45 / 14.05 / 19.97 dB, NF 3.74 / 4.40 / 3.36 dB
  (circuit temperature), flatness 2.19 / 2.29 / 3.00 dB, IIP3 -6.66 / -10.00 / -7.08 dBm, IP1dB -16.35 /
  -19.70 / -15.32 dBm (tt / ss_rwcs_cwcs_125C_1.08V / ff_rbcs_cbcs_m40C_1.32V); new misses recorded in
  unmet-figures.txt. Variants in `make corners`: every spiral R x 1.3, and the spirals coupled.

## Status (2026-12-16, session 3: a record of git 39719e6 and before, not re-run)

Every miss, with its value and reason, is in `../../unmet-figures.txt` (the one list). Before/after of the
measurement fixes: `docs/measurement-fixes.md`.
Sources: `make test-lna`, `make test-supply`, `make -C blocks/lna/layout lna-ci` (docs/extraction-study.md).
The supply filter is part of the core: per stage a 4 x rppd feed (about 2.1 ohm) and a thin-oxide NMOS
decap (w 2720 um, l 5 um, 68 fingers, about 230 pF; docs/supply-study.md says why not MIM). Layout:
0.925 mm2, kit DRC (with antenna) clean, kit LVS match against the drawn schematic's xschem LVS netlist (issue 20;
docs/extraction-study.md), with the .subckt port order held against the layout's Magic port index and lna_core.sym
(issue 33, `flow/run_lvs.tcl`; plants: top Makefile `test-case-lvs-ports-sizes`). Corners: docs/corners.md; Monte Carlo: docs/mc.md. The
sections below are the design record of earlier sessions.

## Files
| file | what |
|---|---|
| `sch/lna_core.sch`, `sch/lna_core.sym` | **the design's source**: the drawn xschem schematic (stage 1, interstage, stage 2, output match, gain step, cascode bias, bias, supply filter as labelled groups; docs/lna_core_sch.png). Each spiral is the kit `inductor` symbol whose device switches on `lvs_netlist`: `X.. sp_<x>` (pi model) for simulation, `L.. inductor w s d nr_r` for LVS. The symbol fixes the pin order `rfin rfout vdd vss gain bias_en iref` |
| `sch/netlist.tcl` | netlists the schematic with xschem headless into `build/lna/sch/lna_core.spice` (simulation: benches via `lna_tb.inc`, supply benches, faults, layout generator, ctrl co-simulation) and `build/lna/sch/lna_core_lvs.spice` (LVS view); `make lna-sch`. No hand-kept SPICE copy |
| `sch/check_sch.tcl` | connectivity (no net xschem had to name, no one-terminal net), simulation view == LVS view, and with `-ref` device-for-device equality with a reference netlist; `make test-sch` compares with the re-centred design's netlist (tests/cases/lna_core_ref_i20.spice, issue 20: Cin and Co as the MIM tiles the layout has; before that git 5bfbdcd, and before the re-centre the last hand-kept netlist, git b73c5b6) and plants M1 m=99 and a deleted wire, both must fail |
| `sch/svg_png.py` | renders xschem's headless SVG to PNG (matplotlib) for `make sch-doc` |
| `bench/gen_spirals.tcl` | spiral geometry table (turns, width, space, outer diameter) -> `build/lna/spirals/lna_spirals.spice` through `blocks/spiral/pi_model.tcl` |
| `bench/lna_tb.inc` | shared bench circuit: model .libs, spirals, core, ideal supply / control levels / 200 uA reference (all named `*_ideal`) |
| `bench/sp_bench.spice` | sp 10 MHz-20 GHz (40/dec, stability) and 2.4-5.9 GHz (71 points, band rows) with noise, NF referenced to 290 K; `.noise` cross-check at 2.4/4.15/5.9 GHz (fails above 0.1 dB); Touchstone `lna_full.s2p`, `lna_band.s2p` |
| `bench/stab_lowloss.tcl` | the stability row with the spirals at lower series R (rdiv1.2, rdiv1.5, the filament bound rpeec; rnom = the default model): sp bench (schematic) or pex_bench.tcl -spirals (RC view), stability_min at `CORNER.LEVEL` with K, mu and the frequency of the minimum as comments (issue 25) |
| `bench/skrf_check.py` | scikit-rf recomputes K, mu (eqs (5), (6)), B1 and peak S21 from the Touchstone files; fails above 0.1 %; `--plant` must fail |
| `bench/iip3_bench.spice` / `_short` | two-tone 5.50/5.51 GHz (+2.4, 4.0 GHz information in the full form) at -45/-40 dBm a tone, single-bin DFT over exactly N samples of one 100 ns period, IM3 slope 3 +- 0.2 held, reltol 1e-7 (flow/ngspice/two_tone.inc) |
| `bench/p1db_bench.spice` / `_short` | single-tone transient power sweep at 5.5 and 2.4 GHz; no 1 dB compression in the sweep is an error (flow/ngspice/p1db_sweep.inc) |
| `bench/ctrl_bench.spice` | gain-step and bias-enable check (information) |
| `bench/fig_bench.spice`, `bench/figs.tcl`, `bench/plot_figs.py` | design plots (docs/lna_fig4_stages.png, docs/lna_fig6_rf.png) |
| `bench/spirals_interim.spice` | the interim ideal spiral used before the pi models existed; no longer included |

## Commands (repo root)
The bench decks inline shared control lines (`flow/ngspice/*.inc`: NF at 290 K, the exact-window DFT, two-tone
IIP3, P1dB sweep) through `.include` inside `.control`, which only `flow/corners.tcl` resolves: run them
through the runner (`make lna-typ`, `make test-lna`, `make corners`), e.g.
```
tclsh blocks/lna/bench/gen_spirals.tcl build/lna/spirals/lna_spirals.spice   # first: spiral pi models
mkdir -p build/lna/one/tt/results
tclsh flow/corners.tcl -root build/lna/sp -set typ -out build/lna/one blocks/lna/bench/sp_bench.spice \
    blocks/lna/bench/iip3_bench_short.spice blocks/lna/bench/p1db_bench_short.spice
build/venv/bin/python blocks/lna/bench/skrf_check.py build/lna/one/tt/sp_bench --corner tt
tclsh blocks/lna/sch/check_sch.tcl                          # schematic == netlist (and -plant must fail)
tclsh blocks/lna/bench/gen_spirals.tcl                      # first: spiral pi models
tclsh flow/run_ngspice.tcl blocks/lna/bench/sp_bench.spice build/lna/sp
build/venv/bin/python blocks/lna/bench/skrf_check.py build/lna/sp     # venv: python3 -m venv build/venv && build/venv/bin/pip install scikit-rf matplotlib
tclsh flow/run_ngspice.tcl blocks/lna/bench/iip3_bench.spice build/lna/iip3          # full
tclsh flow/run_ngspice.tcl blocks/lna/bench/p1db_bench.spice build/lna/p1db          # full
tclsh flow/run_ngspice.tcl blocks/lna/bench/iip3_bench_short.spice build/lna/iip3s   # CI short
tclsh flow/run_ngspice.tcl blocks/lna/bench/p1db_bench_short.spice build/lna/p1dbs   # CI short
make lna-sch                                                # netlist the drawn schematic into build/lna/sch/ (first)
make test-sch                                               # schematic checks, equality with the last hand-kept netlist
tclsh blocks/lna/bench/figs.tcl                             # plots into docs/
```
Results: `build/lna/one/results.txt`, lines `ROW_ID CORNER VALUE`; per run the details are `#` comments in
`build/lna/one/CORNER/BENCH/results.txt` and the log beside it. `-set` takes `typ`, `ci`, `full` or a corner list.

## Topology and values (tt)
Values as first designed (git 88b28b8); the corner redesign below changed M1 (11 cells), M2 (5), Cin (96 um), Cf (6.5 um), C3 (14 um),
R2 (l 3.25 um) and the whole bias mirror (see "Corner redesign").
- Input: Cin 73x73 um MIM (DC block) -> L1 0.30 nH -> M1 gate; shunt Lsh 6.7 nH at rfin (second input
  resonance, DC path to vss); Cex 18x18 um MIM gate-source (lowers the input Q for the 2.46:1 band).
- Stage 1: M1 9 x (20 um / 5 fingers of 4 um, L 0.13, rfmode=1) with degeneration L2 0.89 nH;
  M2 cascode 2 x (20 um / 5 f); load L4 8.0 nH; Rf rppd 1x2 um (~0.6 kOhm) + Cf 8x8 um from x1 to g1.
- Interstage (dual resonance): C3 13.5x13.5 um, L5 8.0 nH to the stage-2 bias node (Cgs3 closes the second resonance).
- Stage 2: M3/M4 3 x (20 um / 5 f); output L-section L6 4.0 nH (shunt, to vdd) + Co 31x31 um (series);
  R2 rppd 1x4 um (~1.1 kOhm) shunt at rfout (low-frequency mu, as the original's 8.2 kOhm).
- Bias (before the corner redesign; current values in "Corner redesign"): iref (200 uA, bench) -> MB1 diode -> Rb1 5.2 kOhm -> M1 gate (5.6 mA); PMOS mirror copy into
  MB2 diode -> Rb2/Cb2 -> L5 -> M3 gate (3.1 mA); cascode gates at vdd through Rcas/Ccas.
  bias_en=0: inverter pulls both diode nodes to vss, Men opens the reference: 0.24 mW left (the reference itself).
- Gain step: gain=1 closes Msw (40 um) loading x1 through Cg 20x20 um + Rg 1x1.5 um: S21 drops
  3.4 / 1.4 / 4.1 dB at 2.4 / 4.15 / 5.9 GHz (weak and uneven; see misses).
- Spirals (TopMetal2, octagonal, s 2.1 um): Lsh 5 turns w 6 dout 209.7; L1 2 t w 8 dout 74.4; L2 2 t w 8
  dout 139.3; L4, L5 5 t w 6 dout 232.3; L6 3 t w 8 dout 254.9 um — about 0.2 mm2 of spiral footprint.


## Corner redesign (bias that holds, stability at ff/cold; design record of git 7901ca7, not re-run)
Benches run here: `sp_bench.spice` through `flow/corners.tcl -set ci` (and `-set full` for information), `iip3_bench_short` /
`p1db_bench_short` at the three ci corners. ci corners: tt; ss/rwcs/cwcs/125 C/1.08 V; ff/rbcs/cbcs/-40 C/1.32 V.
"Before" is the previous commit's netlist with the corrected power line (the bench used to multiply by a fixed 1.2 V;
it now uses `-i(vdd_ideal)*v(vdd)`, so ff at 1.32 V reads 20.1 mW, not 18.3). "Before" linearity at ss/ff: the
generated corner decks with the old subckt swapped in.

| row (limit) | tt before | tt after | ss/hot/1.08 before | after | ff/cold/1.32 before | after |
|---|---|---|---|---|---|---|
| flatness_db (<= 3) | 2.07 | 2.09 | 2.44 | 2.54 | **4.21** | 2.68 |
| s21_peak_db (>= 15) | 19.77 | 18.67 | **13.00** | 15.32 | 24.86 | 21.16 |
| nf_max_db (<= 4) | 3.31 | 3.10 | **4.60** | 3.73 | 2.66 | 2.75 |
| s11_max_db (<= -10) | -10.74 | -10.76 | **-8.89** | -10.38 | **-9.13** | -10.35 |
| stability_min (> 1) | 1.057 | 1.110 | 1.086 | 1.105 | **0.434** | 1.084 |
| power_mw (<= 12) | 10.87 | 9.66 | 5.65 | 7.92 | **20.09** | 11.63 |
| iip3_dbm short (>= -10) | **-10.87** | -7.51 | -9.02 | **-11.23** | **-12.59** | -7.35 |
| ip1db_dbm short (>= -20) | **-21.56** | -17.87 | -19.40 | **-21.12** | **-22.95** | -17.27 |
| I(M1) / I(M3) mA | 5.59 / 3.09 | 5.59 / 1.88 | 3.21 / 1.73 | 5.18 / 1.61 | 9.31 / 5.39 | 5.99 / 2.20 |

IIP3 after, second level (-30 dBm per tone): tt -8.93, ss -11.65, ff -8.32 dBm; IM3 slopes 3.27 / 3.05 / 3.20.
Full set (57 corners, sp rows only): before 43 corners fail at least one row, after 4: power 12.64 mW
(ff/125 C/1.32 V), 12.02 (ff/27 C/1.32 V), 12.18 (fs/125 C/1.32 V); peak S21 14.98 dB (ss/rbcs/cwcs/125 C/1.08 V).
Worst full-set margins after: flatness 0.07 dB, NF 0.25 dB, S11 0.17 dB, stability 0.053.

What was wrong and what changed (values only; no device added or removed):
- The reference never reached the mirror: `Men` (NMOS, 4 um, gate at bias_en = vdd, source at vb1) could not pass
  200 uA at tt (iref node at 4.2 V, MB1 got 159 uA; 101 uA at ss/hot). Now `Men` is a PMOS (20 um, gate on `enb`,
  n-well at vdd): MB1 gets 200 uA at every ci corner (still 198 uA at ss/-40 C/1.08 V). bias_en=0 still opens it
  (enb = vdd) and Moff pulls vb1 down: 0.24 mW left at tt (ctrl_bench).
- Diodes now match the RF devices: MB1, MB1b, MB2 rfmode=1 with 3.4/3.3/5.4 um fingers (M1/M3 4 um), L 0.13;
  ratios M1 : MB1 = 220 : 6.8, M3 : MB2 = 60 : 5.4.
- The PMOS copy (MP1/MP2 8 um -> 40 um, L 0.5) was in triode at ss (pg at 0.17 V): now pg 0.45-0.74 V, stage-2
  reference 190-230 uA over the ci corners.
- M1's Vds was 0.22 V at ss (cascode M2 of 40 um carrying 4+ mA): M2 2 -> 5 cells; M1 9 -> 11 cells (NF at ss/hot).
- Stage-1 current now holds (5.18 / 5.59 / 5.99 mA at ss / tt / ff); stage 2 still moves -14 % / +17 %.
- Stability at ff/cold was K 0.43, mu 0.94 at 6.3 GHz (just above the band) from the 9.3 mA / 24.9 dB state. With
  the current held, min K is 2.45 and min mu 1.084 (5.3-5.6 GHz, in band; mu at 10 MHz 1.09, set by R2); no damping
  element was needed.
- Re-sized with a coordinate search over the ci corners (build/redesign/opt, not committed): Cin 73 -> 96 um,
  Cf 8 -> 6.5 um, C3 13.5 -> 14 um, R2 l 4 -> 3.25 um, M4 3 cells (unchanged), Cex 18 um, Rf 2 um (unchanged).
  Spirals unchanged.
- Layout impact (blocks/lna/layout, not touched here): M1 +2 cells, M2 +3 cells, larger Cin, wider MP1/MP2/Men and
  the diodes, Men now a PMOS on enb. Schematic regenerated (`gen_sch.tcl`), `check_sch.tcl` passes.

Still missing (honest): IIP3 and IP1dB at ss/hot/1.08 V (-11.2 / -21.1 dBm; they passed before, -9.0 / -19.4, only because
the gain there had fallen to 12.8 dB; stage-1 compression at the low supply);
power at 1.32 V and 27-125 C (up to 12.64 mW: the mirror ratio of M1 rises with temperature and with vcas = vdd);
peak S21 at ss/rbcs/cwcs/125 C by 0.02 dB; stability margin stays thin (0.05-0.11). The bias is a true current mirror,
not constant-gm: gain at ss/hot is held by current and cascode headroom only (15.3 dB, 0.3 dB margin).

## Results at tt before the corner redesign (previous netlist, git 88b28b8 / b4b7c3c; kept for the record)
See the table in the session report / `build/lna/results/*_tt.txt`; summary:

| row | limit | tt | margin |
|---|---|---|---|
| flatness_db | <= 3.0 | 2.07 | 0.93 dB |
| s21_peak_db | >= 15.0 | 19.77 | 4.77 dB |
| nf_max_db (sp noise, 300.15 K) | <= 4.0 | 3.31 | 0.69 dB |
| s11_max_db | <= -10.0 | -10.74 | 0.74 dB |
| stability_min (min K, mu, 10 MHz-20 GHz) | > 1.0 | 1.057 (mu at 10 MHz; K min 2.12) | 0.057 |
| power_mw | <= 12.0 | 10.87 | 1.13 mW |
| iip3_dbm (5.5 GHz) | >= -10.0 | -11.22 (full) / -10.87 (short) | **miss** by 1.22 / 0.87 dB |
| ip1db_dbm (min 5.5/2.4 GHz) | >= -20.0 | -21.29 (full; 5.5 GHz; 2.4 GHz -19.14) / -21.56 (short) | **miss** by 1.29 / 1.56 dB |

B1 min 0.19 (> 0). NF .noise vs sp: < 1e-5 dB at 2.4/4.15/5.9 GHz. scikit-rf agrees on K, mu, B1, peak S21 within 0.0001 %.

![stage gains](../../docs/lna_fig4_stages.png) ![with and without Rf](../../docs/lna_fig6_rf.png)

For information (full IIP3 bench, -40 dBm per tone): IIP3 -9.18 dBm at 2.40 GHz (slope 3.03), -8.60 dBm at
4.00 GHz (slope 3.06). Control: bias_en=0 leaves 0.24 mW (the 200 uA reference); gain=1 lowers S21 by 3.4/1.4/4.1 dB
at 2.4/4.15/5.9 GHz. Planted: Rf opened -> S11 -5.4 dB, flatness 8.5 dB, stability -0.05 (fails);
M1 halved (m=4) -> NF 4.35, S11 -7.1 (fail) but peak S21 17.4 dB still passes (the brief expects S21 to fail too).

Run times here, on a machine shared with other jobs (load average 12-24 on 8 cores): sp_bench 1.3-1.9 s;
p1db short 43 s (alone) to 341 s (4 of these in parallel); iip3 short 113 s (alone) to 841 s; p1db full 543 s;
iip3 full 1268 s; skrf_check ~2 s; check_sch ~2 s.

## Misses and why (numbers; the design of git 88b28b8 / b4b7c3c, before the corner redesign)
- **IIP3 at 5.5 GHz: -11.2 dBm (limit -10).** Two-tone at -40/-30 dBm per tone: Pout(f1) -20.41/-10.75 dBm,
  IM3 -77.97/-47.05 dBm, slope 3.09 dB/dB; OIP3 = -11.2 + 19.6 = +8.4 dBm.
- **IP1dB: -21.3 dBm at 5.5 GHz (limit -20), -19.1 dBm at 2.4 GHz.** OP1dB about -2.7 dBm at 5.5 GHz.
- Both are set by stage 1, not by the output stage: with stage 2 degenerated (its gain cut by 3-8 dB) the gain
  still drops 1.6-1.9 dB between -40 and -20 dBm input, and x1 swings 0.3 V at -20 dBm. With the first stage
  carrying ~20 dB of voltage gain (Figure 4), an input-referred +2 dB needs ~2-3 dB less stage-1 gain.
  Searches that capped the stage-1 gain at 13-14 dB gave NF 4.1-4.4 dB at 5.9 GHz (limit 4) at the same
  10-12 mW, and a smaller M1 at higher current density (100-120 um) gave NF 3.9-4.6 dB and still 1.2-1.3 dB
  of compression at -20 dBm. At 12 mW this topology gives up either NF or IIP3/IP1dB. What is left to try:
  M1 (and more of the power) moved to stage 2, a cascode gate below vdd (tried: vcas 0.95 V cut M1 current
  20 % through the mirror and lost 3 dB of gain), or a revised limit at milestone 1.
- Margins that are thin for corners: S11 0.74 dB, NF 0.69 dB, stability 0.057 (mu at 10 MHz, set by R2 = 1.1 kOhm;
  a smaller R2 raises it at a cost in gain).
- Gain step: only 1.4-4.1 dB and uneven across the band (a stronger Rg of ~0.3 kOhm gave 2.6-8.8 dB
  but cost 0.5 dB of flatness in the high-gain state).

## Notes
- NF from sp noise is at the circuit temperature (27 C, 300.15 K), not 290 K. (Superseded, issue 12: every NF is now
  referenced to a 290 K source; figures in this design record before that are at the circuit temperature.)
- Linearity is limited by stage 1: at -20 dBm the stage-1 output x1 swings about 0.32 V below vdd while
  the cascode M2 source sits near 0.65 V, so M2 leaves saturation (stage 1 has ~20 dB of voltage gain
  to x1, stage 2 ~0 dB into 50 ohm; Figure 4). Moving gain from stage 1 to stage 2 (x1 gain <= 14 dB)
  was tried in the optimiser and costs NF: 4.1-4.2 dB at 5.9 GHz with the same power.
- The design was sized with a Nelder-Mead search over 16-18 values (build/lna/explore, not committed) with
  the pi-model spirals regenerated at each step; the committed netlist is rounded to 0.5 um.
