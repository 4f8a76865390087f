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

## Results of the full run (2026-12-16, session 4: issue-12 benches)

**Stale since the merges of session 4:** this run used the spiral model before issue 14 (no current-crowding R)
and the 57-corner set before the +-10 % reference-current corners (now 69). With the current model the CI
corners read NF 3.82 / 5.32 / 2.87 dB and peak S21 17.45 / 14.05 / 19.97 dB (tt / ss / ff; blocks/lna/README.md),
and the short IIP3 bench fails its own slope check at ff_rbcs_cbcs_m40C_1.32V. A fresh 69-corner run was started
this session and stopped unfinished (155 of 207 runs) for lack of time; the per-corner rows of
`unmet-figures.txt` not at the CI or worst corners still carry this run's values.

`make corners LNA_J=3`: 57 corners x (sp_bench, iip3_bench_short, p1db_bench_short) = 171 runs in 106 min wall on 3
jobs of a shared 8-core machine (load 9-10 throughout; the two-tone runs took 4-7 min each at reltol 1e-7).
What changed against session 3 (flow/README.md, docs/measurement-fixes.md): NF is referenced to a 290 K source;
the two-tone IIP3 takes exactly N samples of one period, at -45/-40 dBm a tone, reports the -40 dBm figure and
holds the IM3 slope to 3 +- 0.2; a P1dB sweep without 1 dB of compression fails; the check is no longer hidden
behind a `-` prefix, and every miss is held against `unmet-figures.txt`.

Verdict (`build/lna/corners/verdict.md`, copied):

| row | brief's figure | limit | corners | worst (corner) | margin | verdict |
|---|---|---|---|---|---|---|
| flatness_db | S21 within 3 dB across 2.4-5.9 GHz | <=3.0 dB | 57 corners (all pass) | 2.989 (ff_rwcs_cbcs_m40C_1.32V) | +0.011 | PASS |
| s21_peak_db | >= 15 dB | >=15.0 dB | 57 corners (1 miss) | 14.87 (ss_rbcs_cwcs_125C_1.08V) | -0.128 | **KNOWN MISS** |
| nf_max_db | <= 4 dB in band | <=4.0 dB | 57 corners (18 miss) | 4.614 (ss_rbcs_cwcs_125C_1.08V) | -0.614 | **KNOWN MISS** |
| s11_max_db | <= -10 dB in band | <=-10.0 dB | 57 corners (all pass) | -10.15 (ss_rwcs_cbcs_125C_1.08V) | +0.152 | PASS |
| iip3_dbm | >= -10 dBm | >=-10.0 dBm | 57 corners (13 miss) | -12.01 (ss_rwcs_cbcs_125C_1.08V) | -2.01 | **KNOWN MISS** |
| ip1db_dbm | >= -20 dBm | >=-20.0 dBm | 57 corners (11 miss) | -22.15 (ss_rtyp_ctyp_m40C_1.08V) | -2.15 | **KNOWN MISS** |
| power_mw | <= 12 mW | <=12.0 mW | 57 corners (3 miss) | 12.73 (ff_rtyp_ctyp_125C_1.32V) | -0.731 | **KNOWN MISS** |
| stability_min | K and mu > 1, 10 MHz-20 GHz | >1.0  | 57 corners (all pass) | 1.055 (ff_rwcs_cbcs_m40C_1.32V) | +0.0549 | PASS |

Rows this table does not hold (other tables do): supply_transfer_db, clock_spur_dbm, core_area_mm2.

Generated by flow/check_spec.tcl from results.txt: no unrecorded miss; 5 row(s) KNOWN MISS, each listed in unmet-figures.txt.

Reading:
- **IIP3 is valid at all 57 corners** (session 3: 18 corners failed their own slope check). IM3 slope between
  -45 and -40 dBm: 2.86 (ff_rbcs_cwcs_m40C_1.32V) to 3.16 (tt_rtyp_ctyp_m40C_1.08V). At the cold fast corners the
  slope reads about 0.15 low from the -45 dBm point's numerical error (docs/iip3-convergence.md: 2.91 at
  reltol 1e-7 against 3.06 at 1e-8). 13 corners miss -10 dBm, all slow NMOS (ss, sf) or 1.08 V; worst -12.01 dBm
  at ss_rwcs_cbcs_125C_1.08V.
- **NF referenced to 290 K misses at 18 corners**, every one at 125 C (all MOS corners at 1.08 V, the slow ones at
  every supply); worst 4.614 dB at ss_rbcs_cwcs_125C_1.08V (3.764 at the circuit temperature, as reported in
  session 3). The `.noise` cross-check (same circuit, 290 K source) agrees within 6e-6 dB at every corner.
- **IP1dB** misses at 11 corners (slow or 1.08 V; also tt at -40 C and 1.08 V, -20.15 dBm); worst -22.15 dBm
  (ss_rtyp_ctyp_m40C_1.08V). Every sweep reached 1 dB of compression.
- **Power** misses at 3 corners: 12.73 mW (ff_rtyp_ctyp_125C_1.32V), 12.19 (fs_..._125C_1.32V), 12.03
  (ff_..._27C_1.32V). The last two were in session 3's table too but not in the record of misses: the corners
  check ran behind a `-` prefix. **Peak S21** misses at ss_rbcs_cwcs_125C_1.08V (14.87 dB).
- Every miss is a row of `unmet-figures.txt` with its value and reason (52 rows in all, with the CI extremes,
  the post-layout views and the rows no post-layout bench measures). No limit was changed.
- Thin margins: flatness +0.011 dB and stability 1.055 (ff_rwcs_cbcs_m40C_1.32V), S11 +0.15 dB (ss/125 C/1.08 V).
  CI runs the sp bench at ss_rbcs_cwcs_125C_1.08V (S21 and NF worst), ff_rtyp_ctyp_125C_1.32V (power) and
  ff_rwcs_cbcs_m40C_1.32V (flatness, stability) as well (`make test-lna-worst`).
