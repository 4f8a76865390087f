# Measurement fixes (issue 12): before and after

What changed (methods and their known-answer tests: `flow/README.md`, `make test-measure`):
- **NF referenced to a 290 K source** (`flow/ngspice/nf290.inc`): F290 = 1 + (F_T - 1)·T/290 on ngspice's sp NF,
  which takes the source at the circuit temperature. Cross-checked at every run against `.noise` on the same
  circuit with the 290 K source added (`nf_xcheck.inc`; the run fails above 0.1 dB; seen below 6e-6 dB at all 57
  corners and 30 Monte Carlo runs). Known answer: a matched 6 dB pad at -40/27/125 C gives 5.3106/6.1124/7.0696 dB
  against 1 + (L-1)T/290 within 1e-4 dB; the uncorrected 6.00 dB is caught.
- **Two-tone IIP3** (`two_tone.inc`, `dft_win.inc`): exactly N samples of one 100 ns period (N + 1 leaked the
  fundamental into the IM3 bin), levels -45/-40 dBm a tone (was -40/-30), figure reported at -40 dBm (converged:
  docs/iip3-convergence.md), IM3 slope held to 3 +- 0.2 (was +- 0.3). Known answer: a cubic with IIP3 +5.00 dBm
  on paper reads 4.93 dBm; the N + 1 window reads -2.3 dBm and fails.
- **P1dB**: a sweep that never compresses by 1 dB fails the run (it used to report 100 dBm); same exact window.

"Before" figures: docs/corners.md and docs/datasheet.md as committed before this issue (session 3, commit
b73c5b6); "after": this issue's runs (`make test-lna` for the CI corners, `make corners` for the 57).
IIP3 and IP1dB are the short benches' figures (the rows CI and the corner run hold).

| corner | NF max before (source at T) | NF max after (290 K) | IIP3 before (-40/-30 dBm, N+1) | IIP3 after (-45/-40 dBm, N) | IP1dB before | IP1dB after |
|---|---|---|---|---|---|---|
| tt (27 C) | 3.109 | 3.186 | -7.629 | -7.273 | -18.07 | -18.07 |
| tt, full benches (`make lna-typ`) | 3.109 | 3.186 | -7.693 (2 ps, 120 ns settling) | -7.273 (slope 3.03) | -17.66 | -17.67 |
| ss_rwcs_cwcs_125C_1.08V (CI extreme) | 3.741 | **4.588** (miss) | -11.38 (miss) | -11.57 (miss) | -21.33 (miss) | -21.33 (miss) |
| ff_rbcs_cbcs_m40C_1.32V (CI extreme) | 2.752 | 2.332 | -7.374 | -5.487 | -17.34 | -17.34 |
| worst of 57 corners | 3.764 (ss_rbcs_cwcs_125C_1.08V) | **4.614** (same corner) | -11.81 (ss_rwcs_cbcs_125C_1.08V), valid at 39 of 57 | -12.01 (same corner), valid at 57 of 57 | -22.15 (ss_rtyp_ctyp_m40C_1.08V) | -22.15 (same corner) |
| corners missing the row | 0 | 18 (all at 125 C) | 18 invalid + misses | 13 | 11 | 11 |

Reading:
- NF: the 290 K reference adds about 0.08 dB at 27 C, about 0.85 dB at 125 C and takes about 0.4 dB off at -40 C.
  The 4 dB row now misses at 18 corners (every 125 C corner at 1.08 V, and at every supply for ss, sf and tt).
  Post-layout (RC extraction, tt): 3.58 dB before, 3.666 dB after (passes).
- IIP3: at tt the exact window and lower levels move the figure up by 0.36 dB; at the cold fast extreme by 1.9 dB
  (the N + 1 leakage and the -30 dBm level both pulled it down). The slow/hot/low corners move down by 0.2 dB.
  Every corner now has a valid figure.
- IP1dB: unchanged to 0.01 dB (the window change moves the gain by far less than the 1 dB criterion; no sweep
  failed to compress).
- Full two-tone bench at tt, for information (same method, -40 dBm): IIP3 +2.23 dBm at 2.40 GHz (slope 2.83;
  IM3 near -122 dBm at -45 dBm, close to the numerical floor) and -2.53 dBm at 4.00 GHz (slope 3.17).
- The finger study's chosen-device NFmin at 5.9 GHz: 0.881 -> 0.909 dB (rfmode=1), 0.374 -> 0.386 dB (rfmode=0).

## Issue-12 closing table (session 5): before and after

"Before": the session-3 figures above (NF with the source at the circuit temperature, two-tone at -40/-30 dBm
with an N + 1 window, 57 corners, spiral model before issue 14). "After": the 69-corner run of 2026-12-16
(`make corners`, docs/corners.md): NF referred to 290 K, two-tone at -45/-40 dBm over exactly N samples with the
slope held and the reltol retry, P1dB that must compress; **and the issue-14 spiral model** (series R with current
crowding), which moved the design itself, so the after column mixes both changes. To separate them, the NF
with the source at the circuit temperature is given too (`x_nf_tsrc_db`, the same sp run).

| corner | NF before (source at T) | NF after, at T / **290 K** | IIP3 before | IIP3 after (reltol, IM3 slope) | IP1dB before | IP1dB after |
|---|---|---|---|---|---|---|
| tt (27 C) | 3.109 | 3.735 / **3.822** | -7.629 | **-5.577** (1e-7, 2.97) | -18.07 | **-16.35** |
| ss_rwcs_cwcs_125C_1.08V (CI extreme) | 3.741 | 4.398 / **5.324** (miss) | -11.38 (miss) | **-10.19** (1e-7, 3.01; miss) | -21.33 (miss) | **-19.71** |
| ff_rbcs_cbcs_m40C_1.32V (CI extreme) | 2.752 | 3.358 / **2.873** | -7.374 | **-4.386** (1e-8 after the retry, 2.97) | -17.34 | **-15.32** |
| worst, nominal reference current | 3.764 (ss_rbcs_cwcs_125C_1.08V) | 4.421 / **5.349** (same corner) | -11.81 (ss_rwcs_cbcs_125C_1.08V), valid at 39 of 57 | **-10.57** (same corner; 1e-7, 3.01) | -22.15 (ss_rtyp_ctyp_m40C_1.08V) | **-20.49** (same corner) |
| worst with the reference at +-10 % | - | 4.531 / **5.470** (ss_rbcs_cwcs_125C_1.08V_i0.9) | - | **-10.99** (ss_rwcs_cwcs_125C_1.08V_i1.1) | - | **-20.70** (ss_rwcs_cwcs_125C_1.08V_i1.1) |

Reading:
- NF: the 290 K reference moves the figure by +0.09 dB at tt, +0.93 dB at 125 C and -0.49 dB at -40 C; the rest of
  the change since session 3 (+0.63 dB at tt with the source at T) is the issue-14 spiral R.
- IIP3 rose by 1.2-3.0 dB and IP1dB by 1.6-2.0 dB at every corner shown. Part is the method (session 4 measured
  +0.36 dB of IIP3 at tt and +1.9 dB at the cold fast extreme from the exact window and the lower levels, IP1dB
  unchanged); the rest came with the issue-14 spiral model, whose tank R costs about 1.1 dB of S21 at every
  corner: less gain ahead of the stage that compresses first, consistent with the higher compression points
  (the two were not separated by a run).
  IIP3 is now valid at every corner run (docs/corners.md lists the corners whose two-tone run was not finished);
  the cold fast corners reach it through the reltol retry (docs/iip3-convergence.md: tenfold tighter reltol moves
  the reported figure 0.054 dB at tt, 0.052 and 0.044 dB at the two cold corners).
- At the slow corners IIP3 and IP1dB fall with *more* reference current (ss_rwcs_cwcs_125C_1.08V: IIP3 -9.23 /
  -10.19 / -10.99 dBm at iref x0.9 / x1 / x1.1): more gain ahead of the stage that compresses first.
