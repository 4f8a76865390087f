# Spiral series resistance: a filament (PEEC) check of the pi model's R(f)

Study, not a gate. `make spiral-peec` (`analysis/spiral_peec/`, about 30 min on 5 jobs; Tcl, no field-solver
package). Question: the LNA's spiral models (`blocks/spiral/pi_model.tcl`, docs/spirals.md) give the series R a
frequency dependence from Yue's skin-effect expression times Kuhn and Ibrahim's current-crowding expression with
the project's own skin-limited sheet resistance; docs/spirals.md says there was no field-solved R to check it
against. This study solves the winding quasi-statically with the FastHenry method (Kamon, Tsuk and White, IEEE
Trans. MTT 42(9), 1994): every side of every turn cut into parallel filaments across its width and thickness,
each filament with its DC resistance and the full partial-inductance matrix (Grover's bar and parallel-filament
forms, Neumann's double integral in 3-D for every other pair), the filaments of a side sharing its end nodes, the
sides carrying one current; Z(f) = R + j w L of the winding follows from one dense complex solve per frequency.
Skin effect (across thickness) and proximity/crowding (across width, between turns) come out of the current
distribution, with no fitted factor.

What it leaves out, so what it is a bound of: the substrate (eddy currents under the spiral add series R the
pi model does not carry either), the TopMetal1 underpass, vias, leads and the turn-to-turn steps (the pi model
keeps the underpass and vias at their own skin/DC values), and any capacitance (valid well below the
self-resonance, 73 GHz for L2). Turns are closed octagons on the drawn centre lines, as `blocks/spiral/coupling.tcl`.

## Checks (`make test`, `test-studies`)
- Straight bar 100 x 8 x 3 um (TopMetal2): R at 10 MHz equals rho l / (w t) (0.000 %), L equals Grover's bar
  within 0.3 %; R rises with skin effect at 5.9 GHz (x 1.31 with the 8 x 3 cut used for the spirals; x 1.358 with
  16 x 6, x 1.368 with 24 x 9: the 8 x 3 cut is about 4 % low). A planted demand of no skin rise fails.
- Two-turn octagon with one filament a side: L at 10 MHz against coupling.tcl's segment summation of the same
  octagons (an independent code path): 0.8261 against 0.8264 nH (-0.03 %).
- Mesh: L2 at 5.9 GHz 1.545 ohm with 4 x 2 filaments, 1.718 with 8 x 3; L4 9.82 ohm with 4 x 1, 9.84 with 6 x 2.

## Result (winding only; pi model's winding part = R_tm2 x F_skin x prox, its own expressions)

| spiral | f GHz | PEEC winding R ohm (x DC) | pi model winding R ohm (x DC) | model / PEEC | PEEC L nH |
|---|---|---|---|---|---|
| Lsh (5 t, w 6) | 2.4 | 6.547 (1.26) | 12.041 (2.31) | 1.84 | 6.345 |
| Lsh | 4.15 | 7.852 (1.51) | 16.459 (3.16) | 2.10 | 6.297 |
| Lsh | 5.9 | 8.859 (1.70) | 21.263 (4.09) | 2.40 | 6.266 |
| L1 (2 t, w 8) | 2.4 | 0.676 (1.33) | 1.347 (2.63) | 1.99 | 0.261 |
| L1 | 4.15 | 0.798 (1.57) | 2.024 (3.95) | 2.53 | 0.256 |
| L1 | 5.9 | 0.895 (1.76) | 2.808 (5.47) | 3.14 | 0.253 |
| L2 (2 t, w 8) | 2.4 | 1.360 (1.23) | 2.901 (2.63) | 2.13 | 0.808 |
| L2 | 4.15 | 1.556 (1.41) | 4.358 (3.95) | 2.80 | 0.800 |
| L2 | 5.9 | 1.718 (1.56) | 6.046 (5.47) | 3.52 | 0.796 |
| L4 = L5 (5 t, w 6) | 2.4 | 7.346 (1.25) | 13.626 (2.31) | 1.86 | 7.566 |
| L4 | 4.15 | 8.754 (1.49) | 18.627 (3.16) | 2.13 | 7.515 |
| L4 | 5.9 | 9.841 (1.67) | 24.063 (4.09) | 2.45 | 7.481 |
| L6 (3 t, w 8) | 2.4 | 3.950 (1.28) | 8.140 (2.63) | 2.06 | 3.735 |
| L6 | 4.15 | 4.535 (1.46) | 12.228 (3.95) | 2.70 | 3.709 |
| L6 | 5.9 | 4.972 (1.61) | 16.964 (5.47) | 3.41 | 3.694 |

The pi model's winding R is 1.8 to 3.5 times the filament solution in band. Most of it is the skin term alone:
Yue's expression t / (delta (1 - e^(-t/delta))) takes the current in one skin layer (a trace over a ground
plane); the filament solution of the isolated 8 x 3 um bar gives x 1.37 at 5.9 GHz where that expression gives
x 2.74. The crowding term (x 2.0 at 5.9 GHz for w = 8 um) multiplies it. The filament L hardly moves with
frequency (L2 0.823 -> 0.796 nH from DC to 5.9 GHz), while the model's R||L ladder, fitted to the steep R(f),
makes its L fall 1.135 -> 0.875 nH over the same range.

## What it means for the LNA (measured: sp bench, `-rmodel yue` = the skin term alone, no crowding)

| row | model as used (skin x crowding) tt / ss_rwcs_cwcs_125C_1.08V / ff_rbcs_cbcs_m40C_1.32V | skin only |
|---|---|---|
| NF max (290 K) | 3.82 / 5.32 / 2.87 | 3.34 / 4.77 / 2.46 |
| S21 peak | 17.45 / 14.05 / 19.97 | 18.44 / 15.07 / 20.95 |
| flatness | 2.19 / 2.29 / 3.002 | 2.48 / 2.73 / 3.28 |

The spirals' loss also damps the staggered response: with less loss the gain rises about 1 dB and the flatness
grows (3.28 dB at ff). The filament figures are lower still than the skin-only model. Not done in this session
(the LNA is being re-centred against the present model on another branch): a model whose winding R(f) is fitted to
the filament solution (plus the substrate's eddy loss, which neither carries), then the corner set re-run. Until
then every figure of the project carries spiral losses that this check says are 2-3.5 times too high in band:
NF and gain err on the pessimistic side, flatness on the optimistic side.

## The merged design (re-centred for its layout, decaps strapped; `make -C analysis/spiral_peec bound`)

The same comparison on the design as merged in session 5 (default model = the one every gate uses; bound =
`pi_model.tcl -rmodel yue2`, 0-18 % above the filament R), schematic and extracted RC view at the CI corners:

| row | corner | schematic: default / bound | extracted RC: default / bound |
|---|---|---|---|
| flatness_db | tt | 3.310 / 3.509 | 6.670 / 7.407 |
| flatness_db | ss_rwcs_cwcs_125C_1.08V | 3.222 / 3.975 | 6.126 / 6.709 |
| flatness_db | ff_rbcs_cbcs_m40C_1.32V | 5.151 / 5.332 | 7.274 / 8.291 |
| s21_peak_db | tt | 16.819 / 18.596 | 13.985 / 16.105 |
| s21_peak_db | ss_rwcs_cwcs_125C_1.08V | 13.181 / 14.975 | 9.502 / 11.549 |
| s21_peak_db | ff_rbcs_cbcs_m40C_1.32V | 19.117 / 20.908 | 16.717 / 18.898 |
| nf_max_db | tt | 4.307 / 3.582 | 7.841 / 6.993 |
| nf_max_db | ss_rwcs_cwcs_125C_1.08V | 6.040 / 5.202 | 10.294 / 9.331 |
| nf_max_db | ff_rbcs_cbcs_m40C_1.32V | 3.265 / 2.652 | 6.295 / 5.529 |
| s11_max_db | tt | -11.676 / -11.096 | -11.187 / -11.259 |
| s11_max_db | ss_rwcs_cwcs_125C_1.08V | -10.697 / -10.182 | -10.601 / -10.368 |
| s11_max_db | ff_rbcs_cbcs_m40C_1.32V | -12.219 / -10.630 | -11.606 / -11.767 |
| stability_min | tt | 1.117 / 1.045 | 1.104 / 1.006 |
| stability_min | ss_rwcs_cwcs_125C_1.08V | 1.105 / 1.092 | 1.097 / 1.071 |
| stability_min | ff_rbcs_cbcs_m40C_1.32V | 1.085 / 0.942 | 1.046 / -0.099 |

**Stability is the row at risk.** With the spiral loss the filament check supports, the extracted view at the
fast-cold corner has K = -0.10 and mu = 0.94 at 4.73 GHz (in band), where S22 is -0.002 dB: the output network
(L6, Co, R2) is almost lossless there and the spirals' extra loss in the default model is what holds K above 1
(1.046 with it). At rc.tt the bound gives 1.006. Gain and NF improve with the bound (S21 peak +2.1 dB, NF -0.8 to
-1.0 dB after layout), flatness gets worse (+0.6 to +1.0 dB). A signed-off design must hold stability at the
low-loss end too: damping the output network (R2 smaller, or a series R in the L6 branch) is the next design step
(issue 14), before the spiral model is replaced.

What-if on the extracted RC decks (R2's rppd length edited in a copy; not drawn), min(K, mu) / S21 peak:

| R2 (rppd 1 um wide) | rc.tt default | rc.tt bound | rc.ff default | rc.ff bound |
|---|---|---|---|---|
| l 3.25 um (drawn) | 1.104 / 13.99 dB | 1.006 / 16.11 dB | 1.046 / 16.72 dB | -0.099 / 18.90 dB |
| l 2.5 um | 1.131 / 13.89 | 1.030 / 16.00 | 1.074 / 16.61 | 0.369 / 18.79 |
| l 2.0 um | 1.158 / 13.79 | 1.055 / 15.90 | 1.101 / 16.51 | 0.828 / 18.68 |
| l 1.5 um | 1.200 / 13.66 | 1.093 / 15.76 | 1.142 / 16.37 | 1.028 / 18.53 |

R2 at about half its value (l 1.5 um) holds K and mu above 1 at the low-loss end for 0.33-0.37 dB of gain; NF,
S11 and flatness move by less than 0.07 dB. Not adopted in this session (it moves every row a little and the
full corner set was already running on the drawn value); it is the first step of the next re-centre.

## Stability over the spiral-loss uncertainty (issue 25: held, not a study)

The stability row is now held over the loss range this study established, not at the default model alone:
`blocks/lna/bench/stab_lowloss.tcl` runs the project's own sp benches (schematic: `sp_bench.spice` through
`flow/corners.tcl`; extracted: `pex_bench.tcl -spirals`) with every spiral swapped for a lower-loss pi model and
writes `stability_min` under the corner name with a level suffix, held by `flow/check_spec.tcl` against
`unmet-figures.txt` like every other row:

| level | spirals (`gen_spirals.tcl` -> `pi_model.tcl`) |
|---|---|
| `.rnom` | the default model through the same path (known answer: equals the nominal bench to 1e-3; held where no nominal bench runs) |
| `.rdiv1.2`, `.rdiv1.5` | `-rscale 1/1.2`, `1/1.5`: every series R of the default model (DC and the R(f) ladder) divided; L at 4.15 GHz unchanged |
| `.rpeec` | `-rmodel yue2`: the filament bound (winding R 0-18 % above the filament solution; underpass and vias as the default model) |

Where: `make test-lna-lowloss` (CI; schematic at the ci corners and `LNA_WORST`, rnom and the three levels, 44 sp
runs, about 6 s on 2 jobs); `make corners` (schematic, the three levels at all 69 corners, about 30 s);
`make -C blocks/lna/layout lna-pex-lowloss` (in `lna-pex`, so in `test-layout`; the RC view at rc.tt and the ci
extremes at the three levels, and rnom plus the three levels at `ff_rwcs_cbcs_m40C_1.32V_i1.1`, the schematic's
least stable corner of the full run, which the nominal post-layout rows did not cover; 14 runs of about 12 s, 85-110 s
on 2 jobs). Planted: the checker against `unmet-figures.txt` without its low-loss rows fails in both targets; a lower
R (rdiv1.2) against the nominal bench fails the known-answer comparison.

min over 10 MHz-20 GHz of min(K, mu) (40 points a decade; the limiting figure and its frequency; **bold**: miss):

| view | corner | rnom (default model) | rdiv1.2 | rdiv1.5 | rpeec (filament bound) |
|---|---|---|---|---|---|
| schematic | tt | 1.117 (mu, 0.01 GHz) | 1.106 (mu, 6.31 GHz) | 1.083 (mu, 6.31 GHz) | 1.045 (mu, 6.31 GHz) |
| schematic | ss_rwcs_cwcs_125C_1.08V | 1.105 (mu, 0.01 GHz) | 1.105 (mu, 0.01 GHz) | 1.105 (mu, 0.01 GHz) | 1.092 (mu, 6.31 GHz) |
| schematic | ff_rbcs_cbcs_m40C_1.32V | 1.085 (mu, 6.68 GHz) | 1.061 (mu, 6.68 GHz) | 1.037 (mu, 6.68 GHz) | **0.942** (K, 6.31 GHz) |
| schematic | ff_rwcs_cbcs_m40C_1.32V_i1.1 | 1.032 (mu, 6.68 GHz) | 1.007 (mu, 6.68 GHz) | **0.791** (K, 6.31 GHz) | **0.337** (K, 6.31 GHz) |
| extracted RC | tt | 1.104 (mu, 4.73 GHz) | 1.074 (mu, 4.73 GHz) | 1.044 (mu, 4.73 GHz) | 1.006 (mu, 4.73 GHz) |
| extracted RC | ss_rwcs_cwcs_125C_1.08V | 1.097 (mu, 0.01 GHz) | 1.097 (mu, 0.01 GHz) | 1.097 (mu, 0.01 GHz) | 1.071 (mu, 4.73 GHz) |
| extracted RC | ff_rbcs_cbcs_m40C_1.32V | 1.046 (mu, 4.73 GHz) | 1.014 (mu, 4.73 GHz) | **0.632** (K, 4.73 GHz) | **-0.099** (K, 4.73 GHz) |
| extracted RC | ff_rwcs_cbcs_m40C_1.32V_i1.1 | 1.003 (mu, 4.73 GHz) | **0.450** (K, 4.73 GHz) | **-0.100** (K, 4.73 GHz) | **-0.723** (K, 4.73 GHz) |

Over the 69 schematic corners the filament bound misses at 7, every one ff at -40 C and 1.32 V (R and C corners and
iref +-10 %; worst 0.337 at ff_rwcs_cbcs_m40C_1.32V_i1.1), rdiv1.5 at one (0.791, the same corner), rdiv1.2 at none
(worst 1.007). 13 rows in all are in `unmet-figures.txt` (8 schematic, 5 extracted). The
extracted view at `ff_rwcs_cbcs_m40C_1.32V_i1.1` holds only 1.003 even with the default model (1.0004 on a 3.75 MHz
grid around 4.8 GHz): 1.2 times less spiral R there gives K = 0.45. Stability is met only on the pessimistic side of
the spiral model.

**The issue's own table reproduced.** The issue replaced each spiral's series branch by its flat value at 4.15 GHz
(constant L and R, shunt parts unchanged) before dividing R; the same replacement (a scratch converter on
`build/lna/spirals/lna_spirals.spice`) through `pex_bench.tcl -spirals` gives at rc.ff_rbcs_cbcs_m40C_1.32V 1.035 /
1.005 / 0.485 / 0.104 / -0.381 for R / 1, 1.2, 1.5, 1.8, 2.5 (issue: 1.035 / 1.005 / 0.479 / 0.101 / -0.380; S21 peak
16.61 / 17.37 / 18.16 / 18.71 / 19.49 dB, the same) and at rc.tt 1.064 / 1.036 / 1.017 for 1.2 / 1.5 / 1.8 (issue: the
same). The held levels keep the ladder's R(f), whose R at 4.73 GHz is above its 4.15 GHz value: rdiv1.8 gives 0.229
and rdiv2.5 -0.289 at rc.ff (not held: beyond rpeec in band).

**Grid.** The benches sample 10 MHz-20 GHz at 40 points a decade (5.9 % steps). A 3.75 MHz grid over 4-5.5 GHz reads
the rc.ff minimum 0.002 lower with the default model (1.044 at 4.81 GHz) and 0.015 lower at rdiv1.5 (0.617): no
verdict above changes, but a margin under about 0.01 on the 40-point grid is not a margin.

**What-if, not adopted (R2, the output shunt rppd w 1 um; scratch copies of the extracted decks under build/):**

| R2 rppd l (ohm at res_typ 27 C) | rc.ff rpeec | rc.ff_rwcs_cbcs_m40C_1.32V_i1.1 rpeec | rc.tt default: S21 peak / NF max | schematic rpeec, worst of 69 |
|---|---|---|---|---|
| 3.25 um (905, drawn) | -0.099 | -0.723 | 13.985 / 7.841 dB | 0.337 |
| 2.0 um (584) | 0.828 | -0.008 | 13.794 / 7.853 | - |
| 1.75 um (520) | 1.007 | 0.229 | 13.732 / 7.856 | 1.014 |
| 1.5 um (455) | 1.028 | 0.523 | 13.656 / 7.861 | - |
| 1.25 um (391) | 1.054 | 0.899 | 13.559 / 7.867 | - |
| 1.1 um (353) | - | 1.011 | 13.488 / 7.871 | - |
| 1.0 um (327) | 1.090 | 1.025 | 13.434 / 7.875 | 1.124 |

R2 at l 1.75 um (about 520 ohm) restores min(K, mu) > 1 at rc.ff with the spirals at the filament bound (margin 0.007:
below the grid's resolution) for 0.25 dB of S21 peak and +0.015 dB of NF at rc.tt; l 1.5 um gives 1.028 for 0.33 dB.
Holding the extracted view's least stable corner (ff_rwcs_cbcs_m40C_1.32V_i1.1) at the bound needs l 1.1 um (about
350 ohm): 0.50 dB of S21 peak and +0.03 dB of NF at rc.tt; flatness and S11 move by less than 0.01 dB. S21 peak at
rc.tt already misses (13.99 dB < 15): the cost falls on a failing row. Not adopted: a design change re-opens every
measured figure; it is the mend of the stability rows for the next re-centre.
