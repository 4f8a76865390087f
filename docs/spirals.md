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

## Series resistance with current crowding (issue 14)
`pi_model.tcl` now builds R(f) of the series branch from two published expressions:
- skin effect in the trace thickness: C. P. Yue and S. S. Wong, "Physical modeling of spiral inductors
  on silicon", IEEE Trans. Electron Devices 47(3), 2000 (R = R_dc t / (delta (1 - e^(-t/delta)))), for the
  TopMetal2 winding and the TopMetal1 underpass; vias and bridges stay at their DC value;
- current crowding (proximity effect) in the winding: W. B. Kuhn and N. M. Ibrahim, "Analysis of Current
  Crowding Effects in Multiturn Spiral Inductors", IEEE Trans. Microwave Theory Tech. 49(1), 2001:
  R/R0 = 1 + (1/10)(omega/omega_crit)^2 with omega_crit = (3.1/mu0)(W+S)/W^2 R_sheet.

Our own step (an approximation, not in either paper): the TopMetal2 trace is already skin-limited in band
(t/delta = 1.6 at 2.4 GHz, 2.5 at 5.9 GHz), so omega_crit is taken with the skin-effect sheet resistance
R_sheet(f) = Rsh F_skin(f), and R0 is the skin-effect resistance. With the DC sheet resistance the
quadratic form would be used at 8-9 times omega_crit (f_crit 0.68 GHz for w = 8 um) and give R x 8 at
5.9 GHz, far outside the expression's first-order range.

R(f) is realised by three R||L rungs (corners 1, 4, 16 GHz) in series with R_dc, fitted by non-negative
least squares to the target on 0.3-12 GHz (in band within 4 %). A passive R||L ladder ties L to R: the
series branch is set to the current-sheet L at 4.15 GHz (band centre, checked in `run_tests.tcl`), L_eff is
+5 % at 2.4 GHz and -3.5 % at 5.9 GHz for L1, and the DC inductance is higher (L1 0.416 against 0.300 nH,
L4 9.17 against 8.00 nH). `-rmodel yue` keeps the skin effect alone; `-rscale K` multiplies every series R.

| spiral | R_dc | old model 5.9 GHz | skin only (ladder) 2.4 / 5.9 GHz | skin x crowding 2.4 / 4.0 / 5.9 GHz | Q (single-ended) 2.4 / 5.9 GHz, new |
|---|---|---|---|---|---|
| L1 (2 t, w 8, 0.30 nH) | 0.89 | 1.21 | 1.49 / 1.81 | 1.80 / 2.37 / 3.23 | 2.6 / 3.3 |
| L4 = L5 (5 t, w 6, 8.0 nH) | 7.41 | (target 17.8) | 13.98 / 17.43 | 15.73 / 19.72 / 25.45 | 6.8 / 6.4 |
| L6 (3 t, w 8, 4.0 nH) | 3.67 | (target 9.16) | 7.14 / 8.96 | 9.02 / 12.40 / 17.52 | 6.4 / 6.6 |

(Series-branch R in ohm from `pi_model.tcl -report`, R_series; the old single-rung model undershot its own
skin-effect target by up to 35 % in band, which is what the issue found for L1.)

Effect on the LNA (sp bench, NF as ngspice gives it at the circuit temperature):

| corner | flatness old / skin / crowding / crowding R x1.3 | S21 peak | NF max |
|---|---|---|---|
| tt | 2.10 / 2.48 / 2.19 / 2.73 | 18.57 / 18.44 / 17.45 / 16.51 | 3.11 / 3.26 / 3.74 / 4.08 |
| ss_rwcs_cwcs_125C_1.08V | 2.56 / 2.73 / 2.29 / 2.50 | 15.19 / 15.07 / 14.05 / 13.12 | 3.74 / 3.90 / 4.40 / 4.76 |
| ff_rbcs_cbcs_m40C_1.32V | 2.74 / 3.28 / 3.00 / 3.55 | 21.08 / 20.95 / 19.97 / 19.02 | 2.75 / 2.90 / 3.36 / 3.69 |
| ff_rwcs_cbcs_m40C_1.32V | 2.99 / 3.49 / 3.18 / 3.71 | 21.33 / 21.18 / 20.17 / 19.21 | 2.74 / 2.89 / 3.34 / 3.68 |
| ss_rbcs_cwcs_125C_1.08V | 2.24 / 2.44 / 2.05 / 2.36 | 14.87 / 14.76 / 13.77 / 12.87 | 3.76 / 3.92 / 4.42 / 4.79 |

The design as it stands does not meet its rows with the honest spiral model (S21 at the slow corners, NF,
flatness at fast-cold) and still less with R x 1.3: a re-centring item of issue 14. `make corners` runs the
R x 1.3 variant over the full corner set (`build/lna/corners_r130/verdict.md`).

Over the full corner set (69 corners incl. the reference-current corners; sp bench only, run here with
`flow/corners.tcl -set full`, NF at the circuit temperature), worst value, corner, margin, and the number
of failing corners:

| row | spiral model of issue 14 | every spiral R x 1.3 | spirals coupled (k from the layout) |
|---|---|---|---|
| flatness_db <= 3 | 3.219 (ff_rwcs_cbcs_m40C_1.32V_i1.1) -0.219, 7 | 3.745 (same) -0.745, 10 | 4.666 (same) -1.67, 59 |
| s21_peak_db >= 15 | 13.13 (ss_rbcs_cwcs_125C_1.08V_i0.9) -1.87, 10 | 12.22 (same) -2.78, 15 | 13.37 (same) -1.63, 8 |
| nf_max_db <= 4 | 4.531 (ss_rbcs_cwcs_125C_1.08V_i0.9) -0.531, 16 | 4.899 (same) -0.899, 46 | 4.529 (same) -0.529, 15 |
| s11_max_db <= -10 | -9.876 (ss_rwcs_cbcs_125C_1.08V) -0.124, 2 | -9.982 (same) -0.018, 1 | -10.21 (same) +0.207, 0 |
| power_mw <= 12 | 13.70 (ff_rtyp_ctyp_125C_1.32V_i1.1) -1.70, 6 | 13.48 (same) -1.48, 5 | 13.70 -1.70, 6 |
| stability_min > 1 | 1.105 (ss_rwcs_cbcs_125C_1.08V) +0.105, 0 | 1.105 +0.105, 0 | 1.096 (ff_rwcs_cbcs_m40C_1.32V_i1.1) +0.096, 0 |

Short linearity benches at the ci corners (tt / ss_rwcs_cwcs_125C_1.08V / ff_rbcs_cbcs_m40C_1.32V): with the
issue-14 model IIP3 -6.66 / -10.00 / -7.08 dBm, IP1dB -16.35 / -19.70 / -15.32 dBm; with R x 1.3 IIP3 -5.67 /
-9.07 / -6.23 dBm, IP1dB -15.54 / -19.06 / -14.20 dBm (less gain ahead of the compressing stage).

R x 1.3 costs about 0.9 dB of S21 and 0.35 dB of NF at every corner and adds 0.5 dB to the worst flatness;
the coupling is the larger effect on flatness (k of -0.03 between the two 8 nH tanks and the output L6).
`make corners` reruns the two variants with the sp bench (`build/lna/corners_r130/`,
`build/lna/corners_coupled/`; the R x 1.3 variant's short linearity benches above are a record of the run that
wrote them, not rerun: issue 21, they doubled the time of `make`).

## Coupling between spirals (issue 14)
`blocks/spiral/coupling.tcl` sums the mutual inductance of every pair of spirals from their drawn positions
(the `use sp_*` placements in the layout's .mag) by the segment method of H. M. Greenhouse, "Design of
Planar Rectangular Microelectronic Inductors", IEEE Trans. Parts, Hybrids, and Packaging PHP-10(2), 1974:
each turn an octagon of straight filaments on the trace centre line, Neumann's integral for every pair of
filaments (8-point Gauss, pieces no longer than half the filaments' distance), signs from the winding
sense (spiral.tcl winds every spiral clockwise; a placement mirrored left-right, as L4 and L6 are in the
RF floorplan of issue 14, is taken by mirroring its segments about the spiral's centre; any rotation or
other mirror is refused).
Tests (`make test-spiral-model`, 35 s): two parallel filaments against Grover's closed form (agreement to
1e-6 %); the summed self-inductance of each LNA spiral against the current-sheet L (-5 to -7 %: the
summation leaves out the turn-to-turn steps); a reversed filament must fail; a mirrored pair's image must
have the pair's M and one mirrored spiral the opposite sign.

On the one-row floorplan before the issue-14 RF floorplan (six spirals in one row): k = -0.027 for L4-L5
(36 um flat-to-flat), -0.027 for L5-L6 (38 um), -0.020 for L2-L4 (41 um), -0.010 for Lsh-L1 (50 um); the
others below 0.003. The coupled bench variant (`build/lna/spirals/lna_core_coupled.spice`: spirals inline,
ideal K between the main inductors, K = k sqrt(L1 L2)/sqrt(Ls1 Ls2)) on that floorplan moved flatness at tt
from 2.19 to 3.21 dB and at ff_rwcs_cbcs_m40C_1.32V from 3.18 to 4.60 dB (S21 peak +0.3 dB, NF unchanged
within 0.02 dB).

On the RF floorplan (issue 14 deliver 5, `docs/spiral-coupling.txt`: L4 and L6 mirrored, Cd1 under L4,
L6 at the block's right end): k = +0.017 for L4-L5 (68 um flat-to-flat; their leads meet by design),
-0.010 for Lsh-L1 (50 um), -0.008 for L1-L2 (57 um), +0.003 for L2-L4 (184 um) and L5-L6 (271 um), the
others below 0.004. So the 0.01 bound still does not hold for L4-L5 (about 50 um more between them, which
lengthens the x1 and g3 landings as much), and Lsh-L1 sits on it.

## Model limits
- No field solver: L from the current-sheet expression (Mohan et al., JSSC 1999), which that
  paper quotes at a few % against field solvers for 1-8 nH planar spirals; expect 5-10 %
  overall on L and worse on R and Q.
- R: skin effect (Yue and Wong) times current crowding (Kuhn and Ibrahim) with our skin-limited sheet
  resistance in omega_crit (above); the crowding expression is first order and the spirals here sit at
  1.5-3 times omega_crit in band. Checked since against a filament (PEEC) solution of every winding
  (docs/spiral-peec.md, `make spiral-peec`): in band this model's winding R is 1.8-3.5 times the filament R
  (Yue's one-sided skin term alone is about 2x high for these isolated traces), so the LNA's spiral losses are
  pessimistic; not yet replaced (the design is being re-centred against this model).
- The R||L ladder makes L frequency-dependent (above); L is exact at 4.15 GHz only.
- Substrate: disc-on-half-space estimate (R = rho/4a, C = 4 a eps_si) with 2 S/m; the
  substrate value is not in the installed kit (cited from the kit's upstream openEMS example,
  see README). No substrate contact/guard ring geometry, no patterned ground shield.
- Coupling: only between the spirals (not to other wiring), filament centre lines, no inter-turn steps
  or leads, main inductors only.
- Valid below about half the SRF; L8's in-band L_eff rise and Q drop already show the self-resonance.
- The schematic's spiral symbol netlists the pi model for simulation and the kit `inductor` for LVS
  (blocks/lna/sch/lna_core.sch, issue 14).
