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

## Reading of the run of 2026-12-16 (session 5; typed by hand, dated: re-read it against the section below after a re-run)

- **The run is not complete: 205 of 207 runs.** The two-tone runs at ff_rwcs_cbcs_m40C_1.32V_i0.9 and _i1.1 were
  stopped at 20:00 UTC for the session's deadline: at load 10-15 on the shared 8-core machine a two-tone run took
  3-7 min at reltol 1e-7 and 10-18 min where it retried at 1e-8, about 3 h for the 69 corners on 3 jobs (the run
  was restarted once with `-resume -first` to run the slow corners, where the misses are, before the fast ones).
  The checker reports iip3_dbm MISSING at those two corners, so `make corners` fails until they have run:
  `tclsh flow/corners.tcl -j 3 -root build/lna/sp -set full -resume -out build/lna/corners <the three decks>`
  runs only the missing ones (or `make corners` re-runs everything). Their neighbour ff_rwcs_cbcs_m40C_1.32V reads
  -4.72 dBm (reltol 1e-7, slope 2.82), and the fast corners read -7.85 to -1.65 dBm; that is not a measurement of them.
- **IIP3 is valid at every corner that ran (67 of 69).** Six cold fast corners missed the slope at reltol 1e-7
  (2.64-2.79) and passed after the retry at 1e-8 (2.95-2.98). The slope of the figures at 1e-7 reaches down to
  2.81 (tt_rtyp_ctyp_m40C_1.32V, ff_rtyp_ctyp_27C_1.32V): inside the band, but by the converged
  corners' evidence such a figure may read up to about 0.2 dB low (docs/iip3-convergence.md).
- **Misses** (every one a row of `unmet-figures.txt`, 62 schematic rows): NF at 27 corners, all 125 C corners
  plus two at 27 C by a hair (ss_rtyp_ctyp_27C_1.08V 4.0003 dB, tt_rbcs_cwcs_27C_1.2V 4.003 dB), worst 5.47 dB;
  peak S21 at 10 slow-hot-low corners, worst 13.13 dB; IIP3 at 7 and IP1dB at 3 slow 1.08 V corners, worst
  -10.99 and -20.70 dBm, both at ss_rwcs_cwcs_125C_1.08V_i1.1 (more reference current, more gain ahead of the
  stage that compresses first); flatness at 7 corners with R wcs and C bcs or fast-cold, worst 3.219 dB;
  power at 6 fast 1.32 V corners, worst 13.70 mW; S11 at 2 slow-hot-low corners with C bcs (-9.88 dB).
  Stability passes everywhere (1.105 at ss_rwcs_cbcs_125C_1.08V). No limit was changed.
- Against the 57-corner run of session 4 (old spiral model): NF at 125 C is about 0.7 dB worse (the crowding R
  on the input spirals), S21 about 1.1 dB lower, while IIP3 and IP1dB improved by about 1.5 dB at the slow corners:
  9 IIP3 and 8 IP1dB rows left the list.

## Results of the full run (2026-12-16 20:00 UTC; generated by flow/corners_doc.tcl from the run folder)

`make corners` (gathered with `-gather` from an interrupted run): 69 corners x 3 benches (sp_bench.spice, iip3_bench_short.spice, p1db_bench_short.spice) = 207 runs on 3 jobs; 205 finished over 170 min from the first to the last.

**2 runs were not finished** (the run was stopped; their rows are missing below and the checker reports them MISSING until the run is completed):

- iip3_bench_short at 2 corners: ff_rwcs_cbcs_m40C_1.32V_i0.9, ff_rwcs_cbcs_m40C_1.32V_i1.1

Every finished run passed its own validity checks (IM3 slope, 1 dB compression reached, NF cross-check).

### Verdict (flow/check_spec.tcl against unmet-figures.txt)

| row | brief's figure | limit | corners | worst (corner) | margin | verdict |
|---|---|---|---|---|---|---|
| flatness_db | S21 within 3 dB across 2.4-5.9 GHz | <=3.0 dB | 69 corners (7 miss) | 3.219 (ff_rwcs_cbcs_m40C_1.32V_i1.1) | -0.219 | **KNOWN MISS** |
| s21_peak_db | >= 15 dB | >=15.0 dB | 69 corners (10 miss) | 13.13 (ss_rbcs_cwcs_125C_1.08V_i0.9) | -1.87 | **KNOWN MISS** |
| nf_max_db | <= 4 dB in band | <=4.0 dB | 69 corners (27 miss) | 5.47 (ss_rbcs_cwcs_125C_1.08V_i0.9) | -1.47 | **KNOWN MISS** |
| s11_max_db | <= -10 dB in band | <=-10.0 dB | 69 corners (2 miss) | -9.876 (ss_rwcs_cbcs_125C_1.08V) | -0.124 | **KNOWN MISS** |
| iip3_dbm | >= -10 dBm | >=-10.0 dBm | 67 of 69 corners; missing at ff_rwcs_cbcs_m40C_1.32V_i0.9, ff_rwcs_cbcs_m40C_1.32V_i1.1 | -10.99 (ss_rwcs_cwcs_125C_1.08V_i1.1) of those present | -0.994 | **FAIL** (missing) |
| ip1db_dbm | >= -20 dBm | >=-20.0 dBm | 69 corners (3 miss) | -20.7 (ss_rwcs_cwcs_125C_1.08V_i1.1) | -0.699 | **KNOWN MISS** |
| power_mw | <= 12 mW | <=12.0 mW | 69 corners (6 miss) | 13.7 (ff_rtyp_ctyp_125C_1.32V_i1.1) | -1.7 | **KNOWN MISS** |
| stability_min | K and mu > 1, 10 MHz-20 GHz | >1.0  | 69 corners (all pass) | 1.105 (ss_rwcs_cbcs_125C_1.08V) | +0.105 | PASS |

Rows this table does not hold (other tables do): supply_transfer_db, clock_spur_dbm, core_area_mm2.

Generated by flow/check_spec.tcl from results.txt: 1 row(s) FAIL.

### Misses per row (every corner below its limit; worst first)

- **flatness_db** (<=3.0 dB): measured at 69 of 69 corners, **7 miss**: ff_rwcs_cbcs_m40C_1.32V_i1.1 3.219 (-0.219); ff_rwcs_cbcs_m40C_1.32V 3.177 (-0.177); ff_rwcs_cbcs_m40C_1.32V_i0.9 3.133 (-0.133); tt_rwcs_cbcs_27C_1.2V 3.096 (-0.0963); ss_rwcs_cbcs_125C_1.08V 3.045 (-0.045); ff_rbcs_cbcs_m40C_1.32V_i1.1 3.041 (-0.0414); ff_rbcs_cbcs_m40C_1.32V 3.002 (-0.00195).
- **s21_peak_db** (>=15.0 dB): measured at 69 of 69 corners, **10 miss**: ss_rbcs_cwcs_125C_1.08V_i0.9 13.13 (-1.87); ss_rwcs_cwcs_125C_1.08V_i0.9 13.39 (-1.61); ss_rbcs_cwcs_125C_1.08V 13.77 (-1.23); ss_rwcs_cwcs_125C_1.08V 14.05 (-0.952); ss_rtyp_ctyp_125C_1.08V 14.29 (-0.706); ss_rbcs_cwcs_125C_1.08V_i1.1 14.32 (-0.675); ss_rwcs_cwcs_125C_1.08V_i1.1 14.61 (-0.393); ss_rbcs_cbcs_125C_1.08V 14.69 (-0.309); ss_rwcs_cbcs_125C_1.08V 14.83 (-0.171); sf_rtyp_ctyp_125C_1.08V 14.89 (-0.112).
- **nf_max_db** (<=4.0 dB): measured at 69 of 69 corners, **27 miss**: ss_rbcs_cwcs_125C_1.08V_i0.9 5.47 (-1.47); ss_rwcs_cwcs_125C_1.08V_i0.9 5.444 (-1.44); ss_rbcs_cwcs_125C_1.08V 5.349 (-1.35); ss_rwcs_cwcs_125C_1.08V 5.324 (-1.32); ss_rbcs_cwcs_125C_1.08V_i1.1 5.253 (-1.25); ss_rwcs_cwcs_125C_1.08V_i1.1 5.229 (-1.23); ss_rtyp_ctyp_125C_1.08V 5.136 (-1.14); sf_rtyp_ctyp_125C_1.08V 5.053 (-1.05); ss_rtyp_ctyp_125C_1.2V 5.004 (-1); tt_rtyp_ctyp_125C_1.08V 4.989 (-0.989); ss_rbcs_cbcs_125C_1.08V 4.945 (-0.945); sf_rtyp_ctyp_125C_1.2V 4.936 (-0.936); ss_rwcs_cbcs_125C_1.08V 4.93 (-0.93); ss_rtyp_ctyp_125C_1.32V 4.923 (-0.923); fs_rtyp_ctyp_125C_1.08V 4.92 (-0.92); tt_rtyp_ctyp_125C_1.2V 4.882 (-0.882); sf_rtyp_ctyp_125C_1.32V 4.862 (-0.862); ff_rtyp_ctyp_125C_1.08V 4.851 (-0.851); fs_rtyp_ctyp_125C_1.2V 4.823 (-0.823); ff_rtyp_ctyp_125C_1.32V_i0.9 4.816 (-0.816); tt_rtyp_ctyp_125C_1.32V 4.812 (-0.812); ff_rtyp_ctyp_125C_1.2V 4.763 (-0.763); fs_rtyp_ctyp_125C_1.32V 4.758 (-0.758); ff_rtyp_ctyp_125C_1.32V 4.703 (-0.703); ff_rtyp_ctyp_125C_1.32V_i1.1 4.607 (-0.607); tt_rbcs_cwcs_27C_1.2V 4.003 (-0.00329); ss_rtyp_ctyp_27C_1.08V 4 (-0.00033).
- **s11_max_db** (<=-10.0 dB): measured at 69 of 69 corners, **2 miss**: ss_rwcs_cbcs_125C_1.08V -9.876 (-0.124); ss_rbcs_cbcs_125C_1.08V -9.989 (-0.0107).
- **iip3_dbm** (>=-10.0 dBm): measured at 67 of 69 corners, **7 miss**: ss_rwcs_cwcs_125C_1.08V_i1.1 -10.99 (-0.994); ss_rwcs_cbcs_125C_1.08V -10.57 (-0.566); ss_rbcs_cwcs_125C_1.08V_i1.1 -10.48 (-0.479); ss_rtyp_ctyp_27C_1.08V -10.23 (-0.227); ss_rwcs_cwcs_125C_1.08V -10.19 (-0.187); ss_rtyp_ctyp_125C_1.08V -10.12 (-0.122); ss_rbcs_cbcs_125C_1.08V -10.12 (-0.12).
- **ip1db_dbm** (>=-20.0 dBm): measured at 69 of 69 corners, **3 miss**: ss_rwcs_cwcs_125C_1.08V_i1.1 -20.7 (-0.699); ss_rtyp_ctyp_m40C_1.08V -20.49 (-0.491); ss_rtyp_ctyp_27C_1.08V -20.05 (-0.053).
- **power_mw** (<=12.0 mW): measured at 69 of 69 corners, **6 miss**: ff_rtyp_ctyp_125C_1.32V_i1.1 13.7 (-1.7); ff_rtyp_ctyp_125C_1.32V 12.73 (-0.731); ff_rbcs_cbcs_m40C_1.32V_i1.1 12.58 (-0.576); ff_rwcs_cbcs_m40C_1.32V_i1.1 12.56 (-0.563); fs_rtyp_ctyp_125C_1.32V 12.19 (-0.188); ff_rtyp_ctyp_27C_1.32V 12.03 (-0.032).
- **stability_min** (>1.0 ): measured at 69 of 69 corners, all pass.

### IIP3: validity at every corner

- A valid figure (IM3 slope between -45 and -40 dBm a tone within 3 +- 0.2 dB/dB) at **67 of 69 corners**.
- IM3 slope of the figures reported: 2.80548 (tt_rtyp_ctyp_m40C_1.32V) to 3.11636 (sf_rtyp_ctyp_m40C_1.08V).
- 6 corner(s) failed the slope at reltol 1e-7 and were re-run at the retry reltol (flow/ngspice/two_tone.inc, tt_reltol_retry); their figures are that second pass's:

| corner | slope at first pass | reltol of the figure | slope | iip3_dbm |
|---|---|---|---|---|
| ff_rbcs_cbcs_m40C_1.32V | 2.78672 at 1E-07 | 1E-08 | 2.96806 | -4.3858 |
| ff_rbcs_cbcs_m40C_1.32V_i1.1 | 2.63856 at 1E-07 | 1E-08 | 2.94934 | -1.64705 |
| ff_rbcs_cwcs_m40C_1.32V | 2.74246 at 1E-07 | 1E-08 | 2.94824 | -3.87465 |
| ff_rtyp_ctyp_m40C_1.2V | 2.77754 at 1E-07 | 1E-08 | 2.97742 | -4.0958 |
| ff_rtyp_ctyp_m40C_1.32V | 2.77874 at 1E-07 | 1E-08 | 2.96482 | -4.2137 |
| ff_rwcs_cwcs_m40C_1.32V | 2.78294 at 1E-07 | 1E-08 | 2.9634 | -4.1705 |

- Not run (the run was stopped): 2 corners, listed above.

### Other validity checks

- NF at 290 K: sp figure against the `.noise` figure (290 K source) at 69 corners: largest difference 5.9e-06 dB (fs_rtyp_ctyp_27C_1.32V), limit 0.1 dB.
- P1dB: a sweep reached 1 dB of compression at 69 of 69 corners run (a sweep that does not fails its run).
