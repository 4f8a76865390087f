# Two-tone IIP3: window, levels and time-step tolerance (issue 12)

## Current method (session 5): reltol 1e-7, both levels again at 1e-8 where the IM3 slope misses

With the issue-14 spiral model (series R with current crowding) the cold fast corners' IM3 slope between -45 and
-40 dBm a tone falls outside 3 +- 0.2 at reltol 1e-7 (2.78 at ff_rtyp_ctyp_m40C_1.2V, 2.79 at
ff_rbcs_cbcs_m40C_1.32V): the -45 dBm IM3 (about -107 dBm) sits at reltol 1e-7's numerical floor. The benches
now set `tt_reltol_retry = 1e-8`: `flow/ngspice/two_tone.inc` runs both levels at reltol 1e-7 and, only where
the slope misses, runs both again at 1e-8; that second pass's figures and slope stand (a slope still outside
fails the run), and the bench writes the reltol its figure came from (`x_iip3_reltol`, with `x_iip3_slope`).
The retry is chosen over a tighter tolerance everywhere for CI cost: reltol 1e-8 costs about twice 1e-7 and
trtol 1 three times; only the corners that need it pay.

Runs made here on 2026-12-16 (build/conv, build/lna/corners; not committed): short bench, 5.50/5.51 GHz,
4 ps, one 100 ns period after 10 ns; current design (schematic as netlisted from blocks/lna/sch).

| corner | reltol | IIP3 at -45 dBm | **at -40 dBm (reported)** | IM3 slope | used by the bench |
|---|---|---|---|---|---|
| tt | 1e-7 | -5.645 | **-5.577** | 2.97 | yes |
| tt | 1e-8 | -5.460 | -5.523 | 3.02 | (tenfold check: **0.054 dB**) |
| ff_rtyp_ctyp_m40C_1.2V | 1e-7 | -4.887 | -4.330 | **2.78: misses, retry** | no |
| ff_rtyp_ctyp_m40C_1.2V | 1e-8 | -4.153 | **-4.096** | 2.98 | yes |
| ff_rtyp_ctyp_m40C_1.2V | 1e-9 | - | -4.043 | - | (tenfold check: **0.052 dB**) |
| ff_rbcs_cbcs_m40C_1.32V | 1e-7 | -5.125 | -4.590 | **2.79: misses, retry** | no |
| ff_rbcs_cbcs_m40C_1.32V | 1e-8 | -4.467 | **-4.386** | 2.97 | yes |
| ff_rbcs_cbcs_m40C_1.32V | 1e-9 | -4.312 | -4.342 | 3.01 | (tenfold check: **0.044 dB**) |

(The 1e-9 runs at ff_rtyp_ctyp_m40C_1.2V ran the -40 dBm level only, to save time.)

Reading:
- The reported figure moves less than 0.2 dB when its reltol is tightened tenfold at all three corners: 0.054 dB at
  tt (1e-7 against 1e-8), 0.052 and 0.044 dB at the two cold corners (1e-8 against 1e-9).
- At the cold corners reltol 1e-7 is not converged even at -40 dBm (0.23 and 0.20 dB below the 1e-8 figure);
  the slope check is what catches it there. In every pair measured here (and in the older table below) the
  looser tolerance reads IIP3 *lower* (numerical error adds power in the IM3 bin), so a figure at 1e-7 that
  passes its slope errs on the safe side of a >= limit. A corner whose slope passes at 1e-7 but sits near the
  edge (ff_rbcs_cbcs_m40C_1.32V_i0.9: 2.87) may read up to about 0.2 dB low; tightening the trigger to
  3 +- 0.1 would send such corners to the retry too (not done: it adds run time; left as an option).
- Run time (shared machine, load 11-15 on 8 cores, 3 runs in parallel): 300-450 s for a corner at 1e-7, 950-1060 s
  for a corner that retries (1e-7 then 1e-8). CI (`taskset -c 0,1 make test-lna`, 2 cores, load about 10):
  777 s wall in all, exit 0; the two-tone run took 155 s at tt and at ss_rwcs_cwcs_125C_1.08V and 579 s at
  ff_rbcs_cbcs_m40C_1.32V, which retries: the retry adds about 7 min to the CI's longest job.
- Known answers (`make test-measure`): the cubic still reads 4.926 dBm against 5.000 on paper (slope 2.98, no
  retry); the N + 1 window still fails after its retry (slope 1.47 at 1e-7 and at 1e-8); a first pass planted
  with N + 1 samples (`tests/cases/iip3_cubic_retry.spice`) is replaced by the retry's figure, 4.927 dBm with
  `x_iip3_cubic_reltol` 1e-8.

The sections below are the study of session 4, made with the spiral model before issue 14.

Bench: `blocks/lna/bench/iip3_bench_short.spice` (the corners and CI form) through `flow/ngspice/two_tone.inc`:
tones 5.50 and 5.51 GHz, `tran 4p 110n 10n`, single-bin DFT over exactly N = 25000 samples of the last 100 ns
(`flow/ngspice/dft_win.inc`). Runs made here on 2026-12-16 (build/conv*, not committed); ngspice 45, kit models.

## Window: N samples, not N + 1

`linearize` returns N + 1 points over one period; summing all of them leaks the fundamental into the IM3 bin.
On the cubic test circuit (`tests/cases/iip3_cubic.spice`, IIP3 +5.00 dBm on paper) the same code gives:

| window | IIP3 at -45 dBm | IIP3 at -40 dBm | IM3 slope |
|---|---|---|---|
| N samples (the benches) | 4.926 | 4.976 | 2.98 |
| N + 1 samples (planted, `iip3_cubic_nplus1.spice`) | -2.315 | 1.501 | 1.47 (2.10 in session 4: misprinted; the log reads 1.4734) |

`make test-measure` holds the first within 0.5 dB of paper and fails the second.

## Levels: the 3:1 region

| corner | reltol | IIP3 at -45 | at -40 | at -35 | slope -45/-40 | slope -40/-35 |
|---|---|---|---|---|---|---|
| ff_rtyp_ctyp_m40C_1.2V | 1e-8 | -5.203 | -5.363 | -6.430 | 3.06 | **3.43** |

At the fast cold corner IM3 already grows faster than 3:1 from -40 to -35 dBm a tone, so the old upper level
(-30 dBm) and even -35 dBm are outside the 3:1 region there. The benches use -45 and -40 dBm and hold the
slope between them to 3 +- 0.2 dB/dB (the run fails otherwise and its figure is not gathered).

## Time-step tolerance: which figure is converged

Same deck, reltol 1e-7 against 1e-8 (tenfold tighter), at typical and at the cold corner:

| corner | level | reltol 1e-7 | reltol 1e-8 | change | slope 1e-7 / 1e-8 |
|---|---|---|---|---|---|
| tt | -45 dBm | -7.219 | -7.128 | 0.091 | |
| tt | **-40 dBm (reported)** | -7.273 | -7.258 | **0.015** | 3.02 / 3.05 |
| ff_rtyp_ctyp_m40C_1.2V | -45 dBm | -5.677 | -5.203 | 0.474 | |
| ff_rtyp_ctyp_m40C_1.2V | **-40 dBm (reported)** | -5.453 | -5.363 | **0.090** | 2.91 / 3.06 |

The -40 dBm figure moves less than 0.2 dB at both: it is the row `iip3_dbm`. At -45 dBm the cold corner's
IM3 (about -105 dBm) sits near the transient's numerical floor at reltol 1e-7 (0.47 dB move), so that level
serves only the slope check, whose value it shifts by about 0.15 dB/dB at that corner (2.91 against 3.06).

Other settings tried at ff_rtyp_ctyp_m40C_1.2V, -45 dBm (reference 1e-8: -5.203):

| setting | IIP3 at -45 | run time (2 levels, 3-4 runs sharing the machine) |
|---|---|---|
| reltol 1e-7, trtol 7 (ngspice default; the benches) | -5.677 | 155-190 s |
| reltol 1e-7, trtol 1 | -5.239 (-40: -5.369) | 580 s |
| reltol 1e-7, trtol 2 | -5.338 | - (stopped after this level) |
| reltol 1e-6, trtol 1 | -5.817 | 234 s |
| reltol 1e-6, trtol 0.3 | -5.422 | - |
| reltol 3e-8, trtol 7 | -5.348 | - |
| reltol 1e-8, trtol 7 | -5.203 | 317-360 s |
| fixed 2 ps step (tmax 2p, trtol 1000), reltol 1e-7 / 1e-8 | -5.090 / -5.972 | - |
| method=gear, reltol 1e-7 | -6.187 | - |
| tone spacing 50 MHz (20 ns window), reltol 1e-7, trtol 1 | -4.877 (tt: -7.231) | about 100 s |

trtol 1 would converge the -45 dBm level too, at three times the run time (57 corners: about 2 h on 3 jobs);
the 50 MHz spacing is a different condition (0.36 dB away at the cold corner: the bias network's response at
the difference frequency matters), so the row stays at 5.50/5.51 GHz.
