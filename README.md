# AGATE: a broadband 2.4-5.9 GHz LNA on IHP SG13G2

AGATE (Amplifier, Gain-compensated, Across Two stagEs) is an open port of a published two-stage
cascode-cascode mm-wave LNA (`../shared/reference/000_97c04516f8a885f6.txt`) to a 2.4-5.9 GHz receiver on
IHP SG13G2 1.2 V CMOS, beside the digital logic of a microcontroller radio. Kept from the original: the
dual-resonance first-stage load, Rf/Cf feedback for a wide input match, a second-stage L-section output
match that peaks in the first stage's gain trough, and a large output shunt resistor for low-frequency
stability. The brief is `../shared/reference/brief.md`.

## Two commands

```
make         # characterise the LNA and write the datasheet (runs every stage that exists)
make test    # the CI set: checker tests, short benches at typical and extremes, planted faults, ../shared/cases
make release # refuses while unmet-figures.txt holds a row; else writes the datasheet and a tag name
```

Both install what they need: a Python venv with scikit-rf and matplotlib under `build/venv`, made from
PyPI on first use. `make` runs, in build order: `analysis` (hand analysis), `finger-study`, `spirals`,
`ctrl` (register synthesis), `layout` and `layout-pex` (Magic layout, kit KLayout DRC and LVS, Magic
extraction, post-layout benches), `lna-typ` (full benches at typical; 10 min 14 s on 3 jobs
at git ee9d7bd), `corners` (69 corners: the 57 of process, temperature, supply and R/C plus the reference current
at +-10 % at six of them; docs/corners.md), `mc` (30-run Monte Carlo, docs/mc.md), `supply`, `views`
(hand-over views, below), `test-lna` and `test-supply` (the datasheet's CI-corner sections) and `datasheet`
(docs/datasheet.md). Any single stage runs alone by its name. Everything generated goes under `build/`.

What a run here shows of `make` (issue 21; session 6, 8 cores shared with other jobs): **the whole chain was not run
start to finish on one fresh clone**; its stages ran on fresh clones of this session's commits and each passed once
the faults below were mended: analysis to `layout` about 5 min; `lna-typ` 10 min on 4 jobs; `corners` 109 min on 4
jobs (207 runs); `mc`, `supply` a few min; `trsw` (57 corners, MC, post-layout corners) about 60 min; `views` 1 min
45 s; `test-lna` 11 min; `make -C blocks/lna/layout lna-pex` about 8 min; `lna-pex-nl` 2 h 28 min on 3 jobs
(the two-tone on the extracted RC core at tt needs the 1e-8 retry: IIP3 -3.72 dBm, slope 3.05; rc.ss -3.96, rc.ff
-3.01 dBm; IP1dB -13.12 / -13.94 / -11.87 dBm: within their limits in that run). **No CI run measures these six
post-layout rows** (issue 29: no short form fits CI's time), so they are listed in `unmet-figures.txt` as not
measured in CI and `make release` refuses on them. Expect about 6 h for the whole `make` on 8 cores.
Mended: the post-layout two-tone and P1dB runs stopped at their first step (now Sparse, trapezoidal, abstol 1e-9:
`blocks/lna/bench/pex_nonlin.tcl`), the post-layout P1dB rows were listed `unmeasured` while measured, the 69-corner
IIP3 record followed a slope at its window's edge (one corner exchanged), the datasheet needed `test-lna` and
`test-supply`, which `make` did not run, and the R x 1.3 spiral study now runs the sp bench only (its 69-corner
two-tone doubled the corner stage). Needs the machine's tools: ngspice 45, tclsh 8.6, Magic, KLayout, xschem, Icarus, OpenVAF,
Verilator, Yosys, and the kit at `$PDK_ROOT/ihp-sg13g2` (default `PDK_ROOT=/opt/pdk`).

## Specification

The single source is `blocks/lna/spec.tcl`; `flow/check_spec.tcl` holds every bench's figures against it
(format in `flow/README.md`). The decision record is `docs/spec-decision.md`. `make test-checker` holds this table
to its sources: `tests/spec_pin.tcl` reads the brief's figures from `../shared/reference/brief.md` and fails on any
limit, op, unit or brief text that differs from them unless the row carries a revision recorded in
`docs/spec-decision.md` (the `trsw_*` rows are held to that record's Phase 2 "held" column), and
`tests/spec_bounds.tcl` runs every row at, just inside and just past its limit through `flow/check_spec.tcl`, so a
loosened limit or a tolerance added to the comparison fails CI.

| row | brief's figure | limit in force | condition |
|---|---|---|---|
| flatness_db | S21 within 3 dB across 2.4-5.9 GHz | <= 3.0 dB | max-min of \|S21\| in band |
| s21_peak_db | >= 15 dB | >= 15.0 dB | max \|S21\| in band |
| nf_max_db | <= 4 dB in band | <= 4.0 dB | sp noise, in band |
| s11_max_db | <= -10 dB in band | <= -10.0 dB | in band |
| iip3_dbm | >= -10 dBm at 5.5 GHz | >= -10.0 dBm | two tones 5.50/5.51 GHz |
| ip1db_dbm | >= -20 dBm | >= -20.0 dBm | min of 2.4 and 5.5 GHz |
| power_mw | <= 12 mW | <= 12.0 mW | bias on |
| stability_min | K and mu > 1, 10 MHz-20 GHz | > 1 | min over f of min(K, mu), with the spirals' nominal R and at R / 1.2, R / 1.5 and the filament bound (corner suffixes .rdiv1.2, .rdiv1.5, .rpeec) |
| supply_transfer_db | <= -30 dB in band | <= -30.0 dB | supply through bondwire to 50 Ohm output |
| clock_spur_dbm | <= -60 dBm | <= -60.0 dBm | control clock on a shared rail |
| core_area_mm2 | <= 1.2 mm2 | <= 1.2 mm2 | core, no pads |

## Where the design stands

See `docs/datasheet.md` (generated) and `blocks/lna/README.md`. Every figure that misses its limit,
for every block, schematic and post-layout alike, is in the one list **`unmet-figures.txt`** (repo root;
`ROW CORNER VALUE reason`, format at its top). CI fails on any miss not listed there and on a listed miss that has
started to pass; `make test` ends by printing the whole list with its row count; `make release` (datasheet and a
version tag name only) refuses while the list holds any row. Every NF is referenced to a 290 K source, and the
LNA benches' IIP3, NF and P1dB methods are tested on circuits with known answers (`flow/README.md`, `make test-measure`;
the P1dB of an ideal cubic, -4.64 dBm on paper, reads -4.93 dBm on the short bench's 4 dB steps, inside the 0.51 dB
that interpolating over 4 dB may read low on that curve, and -4.64 dBm on 0.5 dB steps); every least or greatest
value a spec row rests on is tested on unequal inputs in both orders (the T/R switch's own P1dB and IIP3 code,
`blocks/trsw/bench`, has no known-answer test). In short:
- **Session 5: the LNA re-centred for its layout** (issue 14; `docs/extraction-study.md`). The layout lost its
  single-cut and thin-track series R in the signal path (M1 gate 15.1 -> 4.9 ohm, rfin to Cin 9.7 -> 4.8, Co to
  rfout 13 -> 4.2; extraction study of git a7e9535), and the tanks, input match and stage currents were tuned on the
  extracted RC view (L4 8.0 -> 5.3 nH, L5 8.0 -> 6.2 nH, C3 14 -> 17 um, M1 11 -> 10, M2 5 -> 3, M3/M4 3 -> 4
  cells). After layout (RC view, wire R kept; this commit's `make test-layout`), tt / ss_rwcs_cwcs_125C_1.08V /
  ff_rbcs_cbcs_m40C_1.32V: flatness 6.67 / 6.13 / 7.27 dB (was 10.87 / 10.34 / 11.44 before the re-centre, git
  d31f1b4), peak S21 13.99 / 9.50 / 16.72 dB (was 11.77 / 7.89 / 14.27), NF 7.84 / 10.29 / 6.29 dB
  (was 9.74 / 12.14 / 8.16), S11 -11.19 / -10.60 / -11.61 dB (passes), min(K, mu) 1.104 / 1.097 / 1.046,
  9.06 / 7.30 / 11.06 mW. That min(K, mu) is at the spiral models' nominal series R only: with the spirals at the
  filament bound it is 1.006 / 1.071 / -0.099 (K at 4.73 GHz, in band), and at ff_rwcs_cbcs_m40C_1.32V_i1.1 1.003
  with the nominal model, 0.45 with R / 1.2 (issue 25). Flatness, S21, NF and stability (over the spiral-loss
  uncertainty) miss after layout: the block is not signed off. IIP3 and IP1dB after layout are **not measured in
  CI** (issue 29; make's figures in `blocks/lna/README.md`): their six rows are listed in `unmet-figures.txt`.
- The schematic is now centred on capacitance it does not have: at tt (`make test-lna`) flatness 3.31 dB and NF 4.30 dB miss,
  IIP3 -3.68 dBm and IP1dB -15.42 dBm pass with margin (linearity moved to a larger stage 2); over the 69
  corners (run of git 178e8ad, before issue 20's MIM tiles) flatness misses almost everywhere, NF at every 125 C
  and most 27 C corners, S21 at the slow-hot ones, power at 1.32 V and 125 C (up to 13.92 mW with iref +10 %,
  also in this commit's `make test-lna-worst`); stability with the spirals at the filament bound at 7 fast-cold
  corners (worst 0.34). All listed in `unmet-figures.txt`.
- **Supply rejection after layout** (new post-layout benches, `make -C blocks/lna/layout lna-pex-nl-ci`: the
  schematic's supply and spur decks on the extracted core): the 230 pF decaps were fed through 366 um gate bars
  (about 30 ohm, -8.7 dB transfer, -49.6 dBm spur after layout; git a7e9535); with their gates and sources strapped
  along the device to the bands the extracted view reads (this commit's `make test-layout`) -38.81 / -40.10 /
  -37.54 dB and -72.77 / -78.10 / -67.50 dBm
  (limits -30 dB, -60 dBm): both pass at the three CI views.
- Layout: 1912.19 x 483.58 um = 0.925 mm2 (bounding box with the spirals' marker layers: `flow/gds_area.py`, and
  the kit DRC's "design dimensions"; Magic's own box, without the markers, is 479 um high), kit DRC clean with
  antenna rules, kit LVS match against the drawn schematic's own xschem LVS netlist (issue 20: Cin and Co are drawn
  in the schematic as the 16 x 24 um and 4 x 15.5 um MIM tiles the layout has, same area; a generator drawing Cin's
  tiles at 0.8 of their side fails it, `lna-fault-capshrink`; issue 33: the LVS step, `flow/run_lvs.tcl`, also holds
  the schematic's .subckt port order against the layout's own, Magic port index, and the xschem symbol's, since the kit
  deck matches top pins by name only; the deck compares MOS W and L with no tolerance seen, W +0.01 % and L -5 nm
  fail, and inductor w, s, d within 5 % of the two values' mean; CI plants rfin/rfout and gain/bias_en exchanged,
  M1 W +-0.1 %, M3 L +5 nm, L4 d +4 % (matches) / +6 % and a net cut in the layout, each failing but the +4 %,
  `test-case-lvs-ports-sizes`), guard rings per device; IR drop at
  ff_rtyp_ctyp_125C_1.32V 12.83 mV on vdd, over its 12 mV limit (recorded in `unmet-figures.txt`; the limit holds
  on each supply net from its pin, or for vdd1/vdd2 from the feed resistor's output, to every point where DC current
  leaves the net: on vdd the heads of Rfd1/Rfd2), vss 6.63, vdd1 6.59, vdd2 2.78 mV;
  the current-density check still fails on 13 elements, worst 400.2 %, a row of `unmet-figures.txt` (`jmax_pct`; `make test-layout`,
  `build/layout/lna_core/ir.txt`): the feed-resistor heads (judged an extraction artefact of the 40 um rppd heads,
  not proved) and one via2 at M3's source (Magic's strap hub, argument only).
- T/R switch (`blocks/trsw/`): below.
- Model checks (studies, not in `make test`: `make spiral-peec`, `make noise-budget`): a filament (PEEC) solution
  of every spiral winding (git a93a9f9, the spirals before the re-centre) finds the pi models' in-band series R
  1.8-3.5 times too high (Yue's one-sided skin term times the
  crowding term; `docs/spiral-peec.md`): the project's NF and gain err on the pessimistic side, its flatness and
  **stability** on the optimistic side. Stability is therefore also held at the low-loss end (issue 25:
  `make test-lna-lowloss`, `make -C blocks/lna/layout lna-pex-lowloss`, `make corners`) and **misses**: with the
  spirals at the filament bound the extracted view at ff/-40 C has K = -0.10 at 4.73 GHz (S22 -0.002 dB), at
  ff_rwcs_cbcs_m40C_1.32V_i1.1 K = -0.72; 13 rows in unmet-figures.txt. R2 at l 1.75 um (about 520 ohm, now 905)
  restores K, mu > 1 at rc.ff for 0.25 dB of S21 at rc.tt, l 1.1 um (about 350 ohm) at the worst extracted corner
  for 0.50 dB (what-if, docs/spiral-peec.md, not adopted). The NF budget by element (`docs/noise-budget.md`, git
  a93a9f9: the design before the re-centre, not re-run): at 5.9 GHz M1 48 %, the cascode M2 12-15 %,
  Rf 8-10 %, the spirals together 20-25 % of the added noise.

## Hand-over views (`make views`, code and notes in `blocks/lna/views/`)

`make views` (inside `make`) regenerates the files in `docs/`; `make test` (`test-views-committed`, issue 22) holds
the committed files themselves against this commit: the LEF read back against the built GDS and each pin's
DIRECTION and USE against the drawn schematic (issue 32), the committed model (no refit) against test-lna's tt
benches at the tolerances below, the Touchstone's complex Sij against the sp bench at tt at every point of
10 MHz-20 GHz (0.001 dB, 0.01 deg; issue 32), and `docs/datasheet.md` (no stale banner, this design's fingerprint `flow/design_hash.tcl`,
its unmet section equal to `unmet-figures.txt`, every figure a CI bench reproduces equal to it). Each check fails on
the files of ca542cf (`tests/cases/views_ca542cf/`). After a design change the whole `make` must run before landing.

| view | file | check in `make test` (`test-views`) |
|---|---|---|
| LEF of `lna_core` (pins with layer/direction/use, outline = GDS bounding box, OBS on Metal1-TopMetal2) | `docs/views/lna_core.lef` | read back against the GDS with klayout.db; DIRECTION of every pin = the schematic's ipin/opin/iopin, USE POWER/GROUND = the pin carrying the schematic's supply/ground symbol, SIGNAL or ANALOG otherwise (`blocks/lna/sch/pins.tcl`); a LEF with a pin missing or moved, vdd/vss USE or rfin/rfout DIRECTION exchanged fails (`test-case-views-sense`) |
| Verilog-A behavioural model (same pins; fitted S-parameters of three control states, noise, odd nonlinearity, supply current), OpenVAF | `docs/views/lna_core_beh.va`, check table `docs/views/model-check.md` | run through the transistor benches' own decks: S21 0.5 dB, S11 2 dB, NF 0.3 dB, IIP3 and IP1dB 1 dB; a +1 dB S21 mis-fit fails |
| Touchstone, typical, 10 MHz-20 GHz (40 points/decade, last point 19.95 GHz) | `docs/lna_core_tt.s2p`; band and full range at tt and each row's worst corner in `build/views/touchstone/` | complex Sij against the sp bench at tt, every point: the conjugate, one point 90 deg off, \|S21\| 1 dB off at 1 and 15 GHz fail (`test-case-views-sense`) |
| datasheet plots, pin table, operating conditions, layout picture | `docs/ds-*.png`, section of `docs/datasheet.md` | - |
| FOM against the original (reported, never a gate on the design) | `docs/fom.md` | `test-case-fom-nf290` (issue 31): its NF range, fresh and as committed, equals the tt sp bench's band NF referred to 290 K from ngspice's own figure (0.006 dB), each FOM follows from the printed gain, band and power (0.03 dB); a listing left uncorrected, one corrected twice and one whose NF column names no temperature fail |

## Phase 2: T/R switch and bypass step (`blocks/trsw/`, issue 16)

Series-shunt switch of thin-oxide NMOS in isolated p-wells (RX arm and bypass arm stacked two high), a
bypass arm from the antenna to the receive chain's output, and an output switch (100 um) between the
LNA's output (pin `lout`) and the receive chain's output (pin `rxout`) that opens the LNA's bias-off
output network in bypass; the bypass arm with a shunt leg at rxout (switch + rppd, on in bypass) is an
L-pad that centres the step. Its own rows in `blocks/trsw/spec.tcl` (ids `trsw_*`), reasons in
`docs/spec-decision.md` (Phase 2), design and numbers in `docs/trsw.md`, tables in
`docs/trsw-datasheet.md`. `make trsw` runs its full benches, 57 corners and 30-run Monte Carlo;
`make test-trsw` (in `make test`) the CI set. Schematic at tt (this commit's `make test-trsw`): RX IL 0.60 dB,
TX IL 0.64 dB, isolation 39 dB, antenna return loss -17.0/-18.7 dB, TX P1dB above +16 dBm, device voltage 0.92
of the rating (worst of 57: 0.991, `make trsw` of git 7263635), switching 9.2 ns, bypass step -3.8 to -3.9 dB
(57 corners: -3.64 to -4.29 dB, window -2 to -6; git 1e4603b) with S11 -15.1 dB: every row passes at all 57
corners and 30/30 MC runs (`make trsw` of git 1e4603b). The output switch costs the receive chain 0.76 dB of
gain and 0.02 dB of NF at tt. After layout (RC extraction with wire R; rc.tt from this commit's `make
test-trsw`, worst of 57 corners from `make trsw-pex-corners` of git 1e4603b): RX IL 1.18 dB at rc.tt, worst
of 57 corners 1.434 dB; TX IL 1.07 / 1.385; antenna S11 RX -10.88 / -10.75 dB; isolation 30.6 / 28.8 dB;
bypass step -4.2 to -5.1 dB at rc.tt, worst -5.41 dB: all pass. One miss recorded in `unmet-figures.txt`: the bypass S11 after layout (-8.6 dB at
rc.tt, worst -8.0): the extraction doubles the antenna's capacitance in bypass (151 -> 329 fF, mostly
drain-source coupling inside the off devices' finger cells), which a resistive network cannot match
(docs/trsw.md). Layout not signed off: the kit's LVS deck cannot name an isolbox's deep n-well
(IHP-Open-PDK issue 875, still open; deck fix in pull request 1059).

## Benchmark (this machine kind, measured here while other jobs shared it)

- `make test` (`CI=true bash .ci/run`) on a fresh clone of session 7's merged tree (git bd9bf01), pinned to 2 cores
  (`taskset -c 0,1`; another CI run shared the other cores for its first 20 min): 70 min 41 s, exit 0, "shared cases
  passed" for all eight cases, 174 unmet rows printed. The CI machine ran session 6's tree in 1954 s where this pinned
  form took 45 min 12 s (0.72x). Of the 70 min: test-layout about 33 min (the LNA layout, its eight planted faults,
  post-layout benches, IR/current density), test-lna about 17 min. `flow/check_jmax.py` then went from 6.7 to 2.0 min
  (layers binned, resistors over both cores; output identical, git b822b02): a fresh clone of b822b02 pinned to two
  other cores (`taskset -c 2,3`) ran `make test` in 54 min 18 s, exit 0, all eight shared cases passed. New in CI this session: LVS port order,
  size and open-net plants (~1 min), IR drop of every supply-net terminal (seconds), the post-layout nonlinear hold
  and core check (~15 s + the swap plants), P1dB known answer and reduction tests (~11 s), views sense (~2 s), FOM
  NF (seconds).
- `make test` (`CI=true bash .ci/run`) on a fresh clone of session 6's tree (git 6fae76f; the commits after it
  touch docs, README text and the unmet list's post-layout IIP3 row, re-checked by `test-unmet`, `test-checker`,
  `test-claims` and `test-views-committed` on 4657b4f, 59 s): 35 min 39 s on 8 cores shared with other jobs (user
  52 min), exit 0, ending with the unmet list. New in CI this session: the kit LVS against the schematic and its
  capshrink plant (~1 min), `test-shared-cases`, `test-views-committed` (~45 s), `test-claims`, the spec pin and
  bounds (~10 s), `test-lna-lowloss` (9 s), `lna-pex-lowloss` (85-111 s on 2 jobs). Pinned to 2 cores (`taskset -c 0,1`, fresh clone of 39d3c28, idle machine): 45 min 12 s,
  exit 0, 167 unmet rows printed.

- `make corners` (session 5, merged re-centred design): 69 corners x 3 short benches = 207 runs; the sp bench at
  69 corners in 11 s, P1dB in about 40 min on 3 jobs, the two-tone IIP3 about 75 min on 6-8 jobs while other jobs
  shared the machine (3-7 min a run at reltol 1e-7, 10-18 min where the 1e-8 retry runs). Session 4: 57 corners in
  106 min on 3 jobs.
- `make mc`: 30 sp-bench runs in 9.2 s on 1 job (git 2b47511).
- LVS port order and size plants (issue 33): `make test-case-lvs-ports-sizes` 59 s pinned to 2 cores (`taskset -c 0,1`,
  shared machine; 1 min 2 s unpinned): 11 kit LVS runs of 5-26 s and one generator run.
- Stability at low spiral loss (issue 25): `make test-lna-lowloss` 9 s; `lna-pex-lowloss` 85-111 s on 2 jobs.
- Issue 29 (`test-case-pex-nonlin-ci`, in `make test`): 13 s wall pinned to 2 cores (`taskset -c 6,7`), after
  test-layout; the short forms of the post-layout two-tone and P1dB it replaces would not fit (638 s for one two-tone
  at rc.tt on one core, about 110 s a P1dB level; `docs/extraction-study.md`).
- `make lna-typ` (full sp, two-tone IIP3 and P1dB at tt): 10 min 14 s on 3 jobs (git ee9d7bd).
- `make test` (`bash .ci/run`, CI=true) on a fresh clone of session 5's final main (git 178e8ad), 8 otherwise idle cores:
  26 min 18 s (user 40 min 56 s), exit 0, ending with the 160 rows of `unmet-figures.txt`. `test-lna` alone took
  777 s on 2 cores (`taskset -c 0,1`; the retry makes the ff_rbcs two-tone run 579 s against 155 s), `test-layout`
  9-10 min on 2 jobs with the post-layout supply benches (3.0 min of it). The whole `make test` pinned to 2 cores
  (`taskset -c 0,1`, fresh clone of 162136e): 28 min 1 s, exit 0.
- Post-layout sp bench, RC view at tt, one core (`make -C blocks/lna/layout lna-pex-speed`, one run, git 79f3721):
  each extracted finger its own device 107.5 s; fingers grouped (full network, CI form) 1.0 s; grouped and
  reduced 0.8 s (full/reduced 1.25; rows within 0.011 dB).
- With `test-views` (LEF and model
  checks, about 30 s after `test-lna`): 18 min 9 s here on 2 jobs while other jobs shared the machine (git 61dcaab).
- `make views` (with the `lna-typ` it needs, 2 jobs): 13 min; the views alone about 1.5 min (git 61dcaab).

## Packages

Everything the brief names is served on this machine kind. scikit-rf and matplotlib come from PyPI into
`build/venv`; the kit's KLayout decks run with `/opt/eda/bin/python` (it has klayout). No package is
substituted.

## Layout of the repository

- `blocks/lna/` the LNA: `sch/`, `bench/`, `layout/`, `views/`, `spec.tcl`, `README.md`
- `blocks/spiral/` the project's own top-metal spirals: layout generator and pi model
- `blocks/ctrl/` the gain-step, bias-enable, T/R and bypass register (Verilog, synthesis, co-simulation)
- `blocks/trsw/` the T/R switch and bypass step (Phase 2): `sch/`, `bench/`, `layout/`, `spec.tcl`
- `flow/` shared flow code (ngspice runner, spec checker, corner runner)
- `analysis/` hand analysis and studies (finger study, spiral PEEC check, noise budget, T/R switch, vcas bias);
  `docs/` reports, porting note, datasheet
- `tests/cases/` test inputs the project writes itself
