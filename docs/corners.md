# Corners: which combinations run, and why they bound the worst case

The runner is `flow/corners.tcl` (format and names in `flow/README.md`). Kit corner files:
`cornerMOSlv.lib` (mos_tt/ss/ff/sf/fs), `cornerRES.lib` (res_typ/bcs/wcs), `cornerCAP.lib`
(cap_typ/bcs/wcs). Temperature -40/27/125 C, supply 1.08/1.2/1.32 V (+-10 %).

The full factorial is 5 x 3 x 3 x 3 x 3 = 405 corners per bench. `make corners` runs 69 (`flow/corners.tcl -set full`):

1. **MOS x temperature x supply at typical R and C (45).** Gain, NF, IIP3, power and the input match of
   this LNA are set by the transistors' gm, fT and current, which move with MOS corner, temperature and
   supply together and not always monotonically (gm/Id falls with temperature while Vth falls too; the
   mirror bias moves the current with the MOS corner). All 45 are run so that no cross term is assumed.
2. **R and C at their extremes (12).** rppd (bias resistors, Rf, the output shunt) and MIM (Cf, C3, the
   L-section, coupling) move the resonances and the feedback. Their effect is near-independent of the MOS
   corner at first order, so all four bcs/wcs pairings are run at three MOS/T/V points: typical,
   slow-hot-low (ss, 125 C, 1.08 V: least gain, most noise) and fast-cold-high (ff, -40 C, 1.32 V: most
   gain and power, least stability margin). The sf and fs MOS corners matter little for an NMOS-only
   signal path; they are in group 1.
3. **Reference current at its +-10 % tolerance (12).** The core's current is a fixed multiple of the off-block
   reference (suffix `_i0.9` / `_i1.1` scales the bench's `iref_val`): both ends at typical, at the two ci
   extremes and at the three corners that were worst in the 57 of groups 1-2 (peak S21 and NF at
   ss_rbcs_cwcs_125C_1.08V, power at ff_rtyp_ctyp_125C_1.32V, flatness and stability at ff_rwcs_cbcs_m40C_1.32V).

Every corner runs the three short benches: `sp_bench` (S-parameters, NF at 290 K with the `.noise` cross-check,
K/mu, power), `iip3_bench_short` (two tones 5.50/5.51 GHz at -45/-40 dBm a tone, exact one-period DFT, IM3
slope held to 3 +- 0.2 dB/dB, reltol 1e-7 with a retry of both levels at 1e-8 where the slope misses:
docs/iip3-convergence.md) and `p1db_bench_short` (5.5 and 2.4 GHz, a sweep that never compresses fails).
`make corners` ends by writing the results section below (`flow/corners_doc.tcl`: nothing in it is typed by hand),
then runs two studies that are not gates (every spiral's series R x 1.3; the spirals coupled).

CI runs the `ci` set: tt, `ss_rwcs_cwcs_125C_1.08V` and `ff_rbcs_cbcs_m40C_1.32V`, the two ends of
group 2, with all three short benches (`make test-lna`), and the sp bench at each sp row's worst corners of the
full run (`make test-lna-worst`, `LNA_WORST` in blocks/lna/bench/lna.mk: S21 and NF at ss_rbcs_cwcs_125C_1.08V
and its `_i0.9`, power at ff_rtyp_ctyp_125C_1.32V and its `_i1.1`, flatness at ff_rwcs_cbcs_m40C_1.32V and its
`_i1.1`, S11 and stability at ss_rwcs_cbcs_125C_1.08V since the 69-corner run, ff_rbcs_cbcs_m40C_1.32V_i1.1).
The two-tone and P1dB benches run only at the ci corners in CI (4-16 min a run); their worst corners are in the
results below and in `unmet-figures.txt`.

## Reading of the run of 2026-12-16 20:30 (session 5, merged re-centred design; typed by hand, dated: re-read it against the section below after a re-run)

- **Re-run of 2026-12-17 02:29 (session 6, issue 20: Cin and Co drawn in the schematic as the layout's MIM tiles,
  perimeter +0.3 %; `make corners` on 4 jobs, 109 min while other jobs shared the machine)**: every figure within
  0.006 dB (NF) and 0.004 dB (flatness) of the run read below, the same rows miss at the same corners. IIP3 is
  again valid at 62 of 69 corners, but the set moved at the slope window's edge: ff_rbcs_cbcs_m40C_1.32V now
  valid (slope 3.1992, +0.15 dBm), ff_rwcs_cbcs_m40C_1.32V now not (3.20046 against 3.19886 before). The
  reading below stands for this run with those two corners exchanged.

- **The design changed under the run of the issue-12 branch**: that run (205 of 207 runs, the design before the
  re-centre for the layout; its reading is in git history, commit cd36045) holds the method's evidence; the
  section below is a fresh run on the merged design (the LNA centred on its extracted view, decaps strapped), made
  by the lead as five runner calls (sp; P1dB; two-tone in three parts) gathered into one folder with
  `flow/corners.tcl -gather`, 76 min on up to 8 jobs while other jobs shared the machine.
- **The schematic is centred on layout capacitance it does not have**: flatness misses at 65 of 69 corners (worst
  5.74 dB, R wcs / C bcs, fast-cold), NF at 46 (every 125 C corner and most 27 C ones, worst 6.21 dB), S21 peak at
  14 slow-hot-low corners (worst 12.03 dB), power at 6 fast 1.32 V corners (worst 13.92 mW). The post-layout
  rows (docs/extraction-study.md) are the ones that count for sign-off.
- **Linearity moved to the larger stage 2 and passes**: IP1dB at all 69 corners (worst -19.01 dBm), IIP3 at every
  corner with a valid figure (62, worst -8.17 dBm). S11 passes everywhere (worst -10.58 dB), stability too (worst
  1.032 at ff_rwcs_cbcs_m40C_1.32V_i1.1; with the spirals at the PEEC bound the post-layout view is not stable
  there: docs/spiral-peec.md).
- **IIP3 has no valid figure at 7 cold fast corners**: the re-centred design has more gain there, and its IM3 at
  -45 dBm a tone sits at the transient's floor even at reltol 1e-8 (slopes 3.203-3.24 against 3 +- 0.2). The
  figures are held `unmeasured`; a third pass at 1e-9 or levels of -40/-35 dBm (IP1dB is -14 dBm there) would
  measure them.

## Results of the full run (2026-12-17 02:29 UTC; generated by flow/corners_doc.tcl from the run folder)

`make corners`: 69 corners x 3 benches (sp_bench.spice, iip3_bench_short.spice, p1db_bench_short.spice) = 207 runs in 109 min wall on 4 jobs.
**7 run(s) failed** their own validity check or the simulator; their figures are not gathered (reasons below): ff_rbcs_cwcs_m40C_1.32V/iip3_bench_short, ff_rtyp_ctyp_m40C_1.2V/iip3_bench_short, ff_rtyp_ctyp_m40C_1.32V/iip3_bench_short, ff_rwcs_cbcs_m40C_1.32V/iip3_bench_short, ff_rwcs_cwcs_m40C_1.32V/iip3_bench_short, fs_rtyp_ctyp_m40C_1.2V/iip3_bench_short, fs_rtyp_ctyp_m40C_1.32V/iip3_bench_short.

### Verdict (flow/check_spec.tcl against unmet-figures.txt)

| row | brief's figure | limit | corners | worst (corner) | margin | verdict |
|---|---|---|---|---|---|---|
| flatness_db | S21 within 3 dB across 2.4-5.9 GHz | <=3.0 dB | 69 corners (65 miss) | 5.733 (ff_rwcs_cbcs_m40C_1.32V_i1.1) | -2.73 | **KNOWN MISS** |
| s21_peak_db | >= 15 dB | >=15.0 dB | 69 corners (14 miss) | 12.03 (ss_rbcs_cwcs_125C_1.08V_i0.9) | -2.97 | **KNOWN MISS** |
| nf_max_db | <= 4 dB in band | <=4.0 dB | 69 corners (46 miss) | 6.206 (ss_rbcs_cwcs_125C_1.08V_i0.9) | -2.21 | **KNOWN MISS** |
| s11_max_db | <= -10 dB in band | <=-10.0 dB | 69 corners (all pass) | -10.57 (ss_rwcs_cwcs_125C_1.08V_i0.9) | +0.571 | PASS |
| iip3_dbm | >= -10 dBm | >=-10.0 dBm | 69 corners (all pass, unmeasured at ff_rbcs_cwcs_m40C_1.32V, ff_rtyp_ctyp_m40C_1.2V, ff_rtyp_ctyp_m40C_1.32V, ff_rwcs_cbcs_m40C_1.32V, ff_rwcs_cwcs_m40C_1.32V, fs_rtyp_ctyp_m40C_1.2V, fs_rtyp_ctyp_m40C_1.32V) | -8.175 (ss_rwcs_cwcs_125C_1.08V_i1.1) | +1.82 | **PASS where measured; KNOWN MISS (recorded unmeasured at ff_rbcs_cwcs_m40C_1.32V,ff_rtyp_ctyp_m40C_1.2V,ff_rtyp_ctyp_m40C_1.32V,ff_rwcs_cbcs_m40C_1.32V,ff_rwcs_cwcs_m40C_1.32V,fs_rtyp_ctyp_m40C_1.2V,fs_rtyp_ctyp_m40C_1.32V)** |
| ip1db_dbm | >= -20 dBm | >=-20.0 dBm | 69 corners (all pass) | -19.01 (ss_rtyp_ctyp_m40C_1.08V) | +0.99 | PASS |
| power_mw | <= 12 mW | <=12.0 mW | 69 corners (6 miss) | 13.92 (ff_rtyp_ctyp_125C_1.32V_i1.1) | -1.92 | **KNOWN MISS** |
| stability_min | K and mu > 1, 10 MHz-20 GHz | >1.0  | 69 corners (all pass) | 1.032 (ff_rwcs_cbcs_m40C_1.32V_i1.1) | +0.0316 | PASS |

Rows this table does not hold (other tables do): supply_transfer_db, clock_spur_dbm, core_area_mm2.

Generated by flow/check_spec.tcl from results.txt: no unrecorded miss; 5 row(s) KNOWN MISS, each listed in unmet-figures.txt.

### Misses per row (every corner below its limit; worst first)

- **flatness_db** (<=3.0 dB): measured at 69 of 69 corners, **65 miss**: ff_rwcs_cbcs_m40C_1.32V_i1.1 5.733 (-2.73); ff_rwcs_cbcs_m40C_1.32V 5.667 (-2.67); ff_rwcs_cbcs_m40C_1.32V_i0.9 5.598 (-2.6); tt_rwcs_cbcs_27C_1.2V 5.474 (-2.47); ss_rwcs_cbcs_125C_1.08V 5.349 (-2.35); ff_rbcs_cbcs_m40C_1.32V_i1.1 5.205 (-2.2); ff_rbcs_cbcs_m40C_1.32V 5.147 (-2.15); ff_rbcs_cbcs_m40C_1.32V_i0.9 5.087 (-2.09); tt_rbcs_cbcs_27C_1.2V 4.996 (-2); ss_rbcs_cbcs_125C_1.08V 4.927 (-1.93); ff_rwcs_cwcs_m40C_1.32V 3.574 (-0.574); ff_rtyp_ctyp_m40C_1.32V 3.522 (-0.522); ff_rtyp_ctyp_m40C_1.2V 3.507 (-0.507); ff_rtyp_ctyp_m40C_1.08V 3.502 (-0.502); ff_rtyp_ctyp_27C_1.32V 3.458 (-0.458); ff_rtyp_ctyp_27C_1.2V 3.448 (-0.448); ff_rtyp_ctyp_27C_1.08V 3.446 (-0.446); fs_rtyp_ctyp_m40C_1.32V 3.435 (-0.435); fs_rtyp_ctyp_m40C_1.08V 3.419 (-0.419); fs_rtyp_ctyp_m40C_1.2V 3.418 (-0.418); ff_rtyp_ctyp_125C_1.32V_i1.1 3.408 (-0.408); tt_rtyp_ctyp_m40C_1.08V 3.387 (-0.387); tt_rwcs_cwcs_27C_1.2V 3.386 (-0.386); tt_rtyp_ctyp_m40C_1.32V 3.381 (-0.381); tt_rtyp_ctyp_27C_1.2V_i1.1 3.38 (-0.38); ff_rtyp_ctyp_125C_1.08V 3.372 (-0.372); fs_rtyp_ctyp_27C_1.32V 3.371 (-0.371); tt_rtyp_ctyp_m40C_1.2V 3.369 (-0.369); fs_rtyp_ctyp_27C_1.08V 3.359 (-0.359); sf_rtyp_ctyp_m40C_1.08V 3.359 (-0.359); fs_rtyp_ctyp_27C_1.2V 3.359 (-0.359); ff_rtyp_ctyp_125C_1.2V 3.356 (-0.356); ff_rtyp_ctyp_125C_1.32V 3.355 (-0.355); sf_rtyp_ctyp_m40C_1.32V 3.324 (-0.324); tt_rtyp_ctyp_27C_1.08V 3.323 (-0.323); sf_rtyp_ctyp_m40C_1.2V 3.319 (-0.319); tt_rtyp_ctyp_27C_1.32V 3.318 (-0.318); tt 3.309 (-0.309); ff_rtyp_ctyp_125C_1.32V_i0.9 3.298 (-0.298); fs_rtyp_ctyp_125C_1.08V 3.291 (-0.291); ss_rtyp_ctyp_m40C_1.08V 3.29 (-0.29); sf_rtyp_ctyp_27C_1.08V 3.287 (-0.287); ss_rwcs_cwcs_125C_1.08V_i1.1 3.285 (-0.285); fs_rtyp_ctyp_125C_1.32V 3.273 (-0.273); fs_rtyp_ctyp_125C_1.2V 3.273 (-0.273); sf_rtyp_ctyp_27C_1.32V 3.258 (-0.258); tt_rtyp_ctyp_125C_1.08V 3.258 (-0.258); sf_rtyp_ctyp_27C_1.2V 3.255 (-0.255); tt_rtyp_ctyp_27C_1.2V_i0.9 3.234 (-0.234); ss_rtyp_ctyp_m40C_1.32V 3.231 (-0.231); ss_rtyp_ctyp_m40C_1.2V 3.228 (-0.228); tt_rtyp_ctyp_125C_1.2V 3.227 (-0.227); tt_rtyp_ctyp_125C_1.32V 3.223 (-0.223); ss_rwcs_cwcs_125C_1.08V 3.223 (-0.223); sf_rtyp_ctyp_125C_1.08V 3.219 (-0.219); ss_rtyp_ctyp_27C_1.08V 3.207 (-0.207); sf_rtyp_ctyp_125C_1.2V 3.17 (-0.17); ss_rwcs_cwcs_125C_1.08V_i0.9 3.163 (-0.163); sf_rtyp_ctyp_125C_1.32V 3.161 (-0.161); ss_rtyp_ctyp_27C_1.32V 3.161 (-0.161); ss_rtyp_ctyp_27C_1.2V 3.159 (-0.159); ss_rtyp_ctyp_125C_1.08V 3.134 (-0.134); ss_rtyp_ctyp_125C_1.2V 3.069 (-0.0692); ss_rtyp_ctyp_125C_1.32V 3.06 (-0.0599); ff_rbcs_cwcs_m40C_1.32V 3.057 (-0.057).
- **s21_peak_db** (>=15.0 dB): measured at 69 of 69 corners, **14 miss**: ss_rbcs_cwcs_125C_1.08V_i0.9 12.03 (-2.97); ss_rwcs_cwcs_125C_1.08V_i0.9 12.49 (-2.51); ss_rbcs_cwcs_125C_1.08V 12.72 (-2.28); ss_rwcs_cwcs_125C_1.08V 13.19 (-1.81); ss_rtyp_ctyp_125C_1.08V 13.2 (-1.8); ss_rbcs_cbcs_125C_1.08V 13.22 (-1.78); ss_rbcs_cwcs_125C_1.08V_i1.1 13.3 (-1.7); ss_rwcs_cbcs_125C_1.08V 13.65 (-1.35); ss_rwcs_cwcs_125C_1.08V_i1.1 13.77 (-1.23); sf_rtyp_ctyp_125C_1.08V 13.9 (-1.1); tt_rtyp_ctyp_125C_1.08V 14.23 (-0.771); ss_rtyp_ctyp_125C_1.2V 14.4 (-0.599); fs_rtyp_ctyp_125C_1.08V 14.65 (-0.353); ss_rtyp_ctyp_27C_1.08V 14.89 (-0.109).
- **nf_max_db** (<=4.0 dB): measured at 69 of 69 corners, **46 miss**: ss_rbcs_cwcs_125C_1.08V_i0.9 6.206 (-2.21); ss_rwcs_cwcs_125C_1.08V_i0.9 6.14 (-2.14); ss_rbcs_cwcs_125C_1.08V 6.098 (-2.1); ss_rwcs_cwcs_125C_1.08V 6.034 (-2.03); ss_rbcs_cwcs_125C_1.08V_i1.1 6.024 (-2.02); ss_rwcs_cwcs_125C_1.08V_i1.1 5.962 (-1.96); ss_rtyp_ctyp_125C_1.08V 5.834 (-1.83); ss_rwcs_cbcs_125C_1.08V 5.792 (-1.79); ss_rbcs_cbcs_125C_1.08V 5.77 (-1.77); sf_rtyp_ctyp_125C_1.08V 5.717 (-1.72); tt_rtyp_ctyp_125C_1.08V 5.627 (-1.63); ss_rtyp_ctyp_125C_1.2V 5.61 (-1.61); fs_rtyp_ctyp_125C_1.08V 5.538 (-1.54); sf_rtyp_ctyp_125C_1.2V 5.525 (-1.53); ss_rtyp_ctyp_125C_1.32V 5.489 (-1.49); tt_rtyp_ctyp_125C_1.2V 5.459 (-1.46); ff_rtyp_ctyp_125C_1.08V 5.45 (-1.45); sf_rtyp_ctyp_125C_1.32V 5.416 (-1.42); fs_rtyp_ctyp_125C_1.2V 5.388 (-1.39); tt_rtyp_ctyp_125C_1.32V 5.358 (-1.36); ff_rtyp_ctyp_125C_1.32V_i0.9 5.356 (-1.36); ff_rtyp_ctyp_125C_1.2V 5.318 (-1.32); fs_rtyp_ctyp_125C_1.32V 5.295 (-1.3); ff_rtyp_ctyp_125C_1.32V 5.233 (-1.23); ff_rtyp_ctyp_125C_1.32V_i1.1 5.13 (-1.13); ss_rtyp_ctyp_27C_1.08V 4.568 (-0.568); tt_rbcs_cwcs_27C_1.2V 4.529 (-0.529); sf_rtyp_ctyp_27C_1.08V 4.491 (-0.491); tt_rwcs_cwcs_27C_1.2V 4.465 (-0.465); tt_rtyp_ctyp_27C_1.08V 4.435 (-0.435); tt_rtyp_ctyp_27C_1.2V_i0.9 4.415 (-0.415); ss_rtyp_ctyp_27C_1.2V 4.39 (-0.39); fs_rtyp_ctyp_27C_1.08V 4.367 (-0.367); sf_rtyp_ctyp_27C_1.2V 4.339 (-0.339); tt 4.301 (-0.301); ff_rtyp_ctyp_27C_1.08V 4.301 (-0.301); ss_rtyp_ctyp_27C_1.32V 4.296 (-0.296); sf_rtyp_ctyp_27C_1.32V 4.254 (-0.254); fs_rtyp_ctyp_27C_1.2V 4.25 (-0.25); tt_rtyp_ctyp_27C_1.32V 4.223 (-0.223); tt_rtyp_ctyp_27C_1.2V_i1.1 4.208 (-0.208); ff_rtyp_ctyp_27C_1.2V 4.198 (-0.198); fs_rtyp_ctyp_27C_1.32V 4.178 (-0.178); tt_rbcs_cbcs_27C_1.2V 4.144 (-0.144); ff_rtyp_ctyp_27C_1.32V 4.132 (-0.132); tt_rwcs_cbcs_27C_1.2V 4.086 (-0.0861).
- **s11_max_db** (<=-10.0 dB): measured at 69 of 69 corners, all pass.
- **iip3_dbm** (>=-10.0 dBm): measured at 62 of 69 corners, all pass.
- **ip1db_dbm** (>=-20.0 dBm): measured at 69 of 69 corners, all pass.
- **power_mw** (<=12.0 mW): measured at 69 of 69 corners, **6 miss**: ff_rtyp_ctyp_125C_1.32V_i1.1 13.92 (-1.92); ff_rtyp_ctyp_125C_1.32V 12.94 (-0.943); ff_rbcs_cbcs_m40C_1.32V_i1.1 12.79 (-0.793); ff_rwcs_cbcs_m40C_1.32V_i1.1 12.78 (-0.779); fs_rtyp_ctyp_125C_1.32V 12.33 (-0.332); ff_rtyp_ctyp_27C_1.32V 12.24 (-0.238).
- **stability_min** (>1.0 ): measured at 69 of 69 corners, all pass.

### IIP3: validity at every corner

- A valid figure (IM3 slope between -45 and -40 dBm a tone within 3 +- 0.2 dB/dB) at **62 of 69 corners**.
- IM3 slope of the figures reported: 2.9668 (tt_rtyp_ctyp_27C_1.2V_i0.9) to 3.1992 (ff_rbcs_cbcs_m40C_1.32V).
- 7 corner(s) failed the slope at reltol 1e-7 and were re-run at the retry reltol (flow/ngspice/two_tone.inc, tt_reltol_retry); their figures are that second pass's:

| corner | slope at first pass | reltol of the figure | slope | iip3_dbm |
|---|---|---|---|---|
| ff_rbcs_cbcs_m40C_1.32V | 4.0288 at 1E-07 | 1E-08 | 3.1992 | 0.1456 |
| ff_rbcs_cbcs_m40C_1.32V_i0.9 | 3.234 at 1E-07 | 1E-08 | 3.1004 | 0.28245 |
| ff_rbcs_cbcs_m40C_1.32V_i1.1 | 3.4967 at 1E-07 | 1E-08 | 3.13828 | -1.5731 |
| ff_rwcs_cbcs_m40C_1.32V_i0.9 | 3.4146 at 1E-07 | 1E-08 | 3.1262 | -0.13065 |
| ff_rwcs_cbcs_m40C_1.32V_i1.1 | 3.47822 at 1E-07 | 1E-08 | 3.13528 | -2.3967 |
| tt_rtyp_ctyp_m40C_1.2V | 3.311 at 1E-07 | 1E-08 | 3.1352 | -1.2311 |
| tt_rtyp_ctyp_m40C_1.32V | 3.6842 at 1E-07 | 1E-08 | 3.178 | -0.15435 |

- **no valid figure at ff_rbcs_cwcs_m40C_1.32V**: ERROR: two_tone: IM3 slope 3.2324 dB/dB outside 3 +- 0.2 at reltol 1E-08: IIP3 not valid
- **no valid figure at ff_rtyp_ctyp_m40C_1.2V**: ERROR: two_tone: IM3 slope 3.2026 dB/dB outside 3 +- 0.2 at reltol 1E-08: IIP3 not valid
- **no valid figure at ff_rtyp_ctyp_m40C_1.32V**: ERROR: two_tone: IM3 slope 3.2086 dB/dB outside 3 +- 0.2 at reltol 1E-08: IIP3 not valid
- **no valid figure at ff_rwcs_cbcs_m40C_1.32V**: ERROR: two_tone: IM3 slope 3.20046 dB/dB outside 3 +- 0.2 at reltol 1E-08: IIP3 not valid
- **no valid figure at ff_rwcs_cwcs_m40C_1.32V**: ERROR: two_tone: IM3 slope 3.2324 dB/dB outside 3 +- 0.2 at reltol 1E-08: IIP3 not valid
- **no valid figure at fs_rtyp_ctyp_m40C_1.2V**: ERROR: two_tone: IM3 slope 3.2234 dB/dB outside 3 +- 0.2 at reltol 1E-08: IIP3 not valid
- **no valid figure at fs_rtyp_ctyp_m40C_1.32V**: ERROR: two_tone: IM3 slope 3.2402 dB/dB outside 3 +- 0.2 at reltol 1E-08: IIP3 not valid

### Other validity checks

- NF at 290 K: sp figure against the `.noise` figure (290 K source) at 69 corners: largest difference 5.8e-06 dB (tt_rtyp_ctyp_27C_1.2V_i1.1), limit 0.1 dB.
- P1dB: a sweep reached 1 dB of compression at 69 of 69 corners run (a sweep that does not fails its run).
