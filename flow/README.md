# flow/: shared flow code

| file | what it does |
|---|---|
| `run_ngspice.tcl DECK RUNDIR` | runs one deck in batch with the kit's `.spiceinit` beside it; non-zero exit on a simulator error found in the log |
| `check_spec.tcl [-spec F] [-corners L] [-rows L] RESULTS...` | holds measured figures against `blocks/lna/spec.tcl`; prints brief figure, limit, value per corner, worst corner, margin, PASS/FAIL (its comparison and the tables are held by `make test-checker`, below) |
| `expect.tcl ?-log F? pass|fail REGEX -- CMD...` | runs a command and holds its exit status and output; used for every planted-fault test; `-log` keeps the output (a checker's table a README quotes) |
| `claims.tcl ?-table F? ?-sub {FILE COPY}? ?-only IDS?` | holds every figure a README types against the build output of the same commit's `make test` (table `tests/claims.tcl`, format at its top; `make test-claims`, last in `make test`): a figure that differs beyond its printed precision, a README sentence the table no longer finds, or a missing output fails |
| `unmet.tcl check|print|gate|tag [FILE]` | the one list of unmet figures (`unmet-figures.txt`): validates it, prints it at the end of `make test`, refuses `make release` while it holds a row, names the release tag |
| `design_hash.tcl [FILE...]` | the design fingerprint: md5 of the netlists the benches simulate (LNA core, bench circuit, spiral pi models, T/R switch), comments dropped; written into the datasheet |
| `check_datasheet.tcl -ds DS -unmet LIST -hash MD5 -hold {SECTION ROWS CORNERS FILES}...` | holds the committed `docs/datasheet.md` against this commit (`make test-views-committed`): no stale banner, this design's fingerprint, the unmet section equal to the one list, every figure a CI bench reproduces equal to it as printed (`%.4g`); fails on the datasheet of ca542cf and on a planted 0.1 % change. Issue 29: a figure no CI bench produces passes only where the list records it `unmeasured` and its verdict says "not measured in CI"; every verdict row must be held (`-hold`) or stand in a section declared `-byhash SECTION` (resting on the fingerprint), which a layout section cannot be |
| `ngspice/*.inc` | shared control lines of the benches (NF at 290 K, the `.noise` cross-check, the exact-window DFT, two-tone IIP3, P1dB sweep), inlined by `corners.tcl` (below) |

## Results file format (what every bench writes)

Plain text, one figure per line, whitespace separated:

```
ROW_ID CORNER VALUE      # comment
s21_peak_db tt 17.42
nf_max_db ss_wcs_wcs_125C_1.08V 3.61
core_area_mm2 any 0.91   # 'any': corner-independent figure (layout)
```

- `ROW_ID` is an `id` of `blocks/lna/spec.tcl`; `VALUE` is in that row's unit, a finite number.
- `CORNER` is a name made of letters, digits and `_ . + -`; `tt` is typical (mos_tt, res_typ, cap_typ, 27 C, 1.2 V).
- One value per row and corner across all files given to one check; a duplicate is an error.

The checker exits 2 on bad input (malformed line, unknown row, NaN or Inf, duplicate: the message names
file and line), 1 when a required row is missing at a required corner or misses its limit, 0 otherwise.
`-corners` names the corners a run must hold; `-rows` narrows the run to the rows whose benches exist (rows
outside it are named as not held by that run, never as PASS; every row is held by some table of the datasheet,
or sits in the unmet list as `unmeasured`). `-known unmet-figures.txt` is the one list of unmet figures
(`ROW CORNER VALUE reason`, format at the top of that file): a listed miss is a KNOWN MISS, an unlisted miss
fails, a listed miss that passes fails, a missing figure fails unless listed with VALUE `unmeasured`.
A row listed `unmeasured` whose reason begins "not measured in CI" is a figure only `make` produces (issue 29: the
post-layout IIP3 and IP1dB); `-make` marks a run as make's full form: there such a figure is held against its limit
("PASS, make only ...", a miss fails), while in CI (no `-make`) the figure present fails as a record no longer true.

### What holds the checker and the tables (`make test-checker`, issue 23)

- `tests/spec_pin.tcl` reads the brief at run time (`../shared/reference/brief.md` beside the repository, as CI has
  it; a missing brief is an error, exit 2), takes its "Specification" bullets and parses each figure from the
  sentence: `at least` is `>=`, `at most` and `within` are `<=`, `above` is `>` (Unicode minus, `mm²` read).
  Each row of `blocks/lna/spec.tcl` names its bullet (field `bullet`, e.g. `"Peak S21"`); its `op`, `unit`,
  `limit` and the number in its `brief` text must equal the bullet's figure, and every bullet must have exactly
  one row. The limit in force differs only through `rev {new-limit "reason"}` in one form: one revision, a reason
  of 20+ characters, a limit other than the brief's, and the row of `docs/spec-decision.md`'s milestone-1 table
  beginning "revised" and naming the new limit beside a numeric hand estimate (a section still saying "No row is
  revised" fails). `blocks/trsw/spec.tcl` has no figure in the brief: each row's limit in force, op and unit
  must equal the "held" column of the decision record's Phase 2 table, and the two must hold the same rows.
- `tests/spec_pin_plants.tcl` plants faults in copies made at run time under `build/spec_pin/` from the live
  files, for every row and bullet (limit moved 0.01, op, unit, brief text, row deleted, unknown bullet, revision
  unrecorded, twice, equal to the brief; every bullet's number changed or made unreadable; a missing brief; issue
  23's own `s11_max_db` -10.0 -> -8.0 with `rev {}`): each must fail with its message; a revision recorded in a copy
  of the decision record passes (fails for rows whose hand estimate has no figure).
- `tests/spec_bounds.tcl` generates, from the tables themselves, each row at its limit in force, 1e-6 (relative,
  at least 1e-6 absolute) inside, and 1e-6, 0.01 and 0.05 past, and runs each value alone through
  `check_spec.tcl -spec T -rows ID -corners CASE` under `expect.tcl`: at the limit `<=` and `>=` pass and `>`
  fails, inside passes, past fails. `tests/spec_plant_checker.tcl` writes checker copies with a wrong comparison
  (0.05 and 0.01 tolerance, `>` held as `>=`, value rounded to 0.01), and each must make `spec_bounds` fail with
  the named wrong cases. A tolerance below 1e-6 of the limit is not caught.

## Measurement methods (what the benches compute, and why it is right)

### Noise figure: referenced to a 290 K source

The IEEE noise factor takes the source at T0 = 290 K whatever the circuit's temperature. ngspice's
`sp ... donoise=1` takes the port's source noise at the circuit temperature T (a matched 6 dB pad reads
6.00 dB at -40, 27 and 125 C). Every NF the project reports is corrected by `ngspice/nf290.inc`:

    F290 = 1 + (F_T - 1) * T / 290          (T the circuit temperature in K, read by the bench at run time)

Why it is exact: for a linear two-port the noise the network adds at its output, Na, does not depend on the
source's temperature. With G the available gain, F_T = 1 + Na/(k T B G) and F290 = 1 + Na/(k 290 B G), so
(F290 - 1)/(F_T - 1) = T/290 exactly, at every frequency and source impedance (so Fmin transforms the same way,
at the same Yopt; the finger study applies it to NFmin). The LNA's sp bench reads T from an ideal bench source
`Btemp_ideal` (V = temper) at the operating point.

Independent cross-check, in every sp run (`ngspice/nf_xcheck.inc`): a second copy of the circuit driven through
a NOISELESS 50 ohm source resistor (`noisy=0`) into a noiseless load; `.noise` then gives the network's added
noise alone, referred to the source, and F290 = 1 + inoise^2/(4 k 290 50). The run fails when it differs from
the corrected sp figure by more than 0.1 dB at 2.4, 4.15 or 5.9 GHz (each run's log prints the difference; seen below
1e-5 dB at every corner of the runs of git 9605fca, issue 12).
(`temp=16.85` on the source resistor is NOT a 290 K source in ngspice 45: its noise comes out at temp + TNOM,
317 K, checked once on a lone resistor, git 9605fca.)

Known-answer test (`make test-measure`): `tests/cases/nf_pad.spice`, a matched resistive pi pad of ideal
resistors (L = 6.00 dB), run through the same include at -40, 27 and 125 C; `tests/nf_pad_check.tcl` holds it to
1 + (L - 1) T/290 within 0.05 dB (`make test-measure` gives 5.3106, 6.1124, 7.0696 dB at -40, 27, 125 C, error below
1e-4 dB; `make test-claims` holds these three against that run); the uncorrected sp figure
(6.00 dB at every T) is shown to FAIL there, and a planted noisy source resistor in the `.noise` copy is shown
to fail the cross-check.

### Two-tone IIP3: exact window, 3:1 region, slope held

`ngspice/two_tone.inc`: tones f1 and f1 + 10 MHz; every tone and IM3 product is a multiple of 10 MHz, so one
100 ns period ends the transient. `ngspice/dft_win.inc` takes exactly N = 100 ns / step samples of that period
(`linearize` returns N + 1 points over it; the extra one leaks the fundamental into the IM3 bin) and
`ngspice/dft_bin.inc` the single-bin DFT 2*mean(v cos), 2*mean(v sin) (no `fft`: it zero-pads and smears IM3).
Levels -45 and -40 dBm a tone (3:1 region: at ff/-40 C the slope from -40 to -35 dBm was 3.43 already in the run of
git 1723b3d);
IIP3 = Pin + (P(f1) - P(2f1 - f2))/2, reported at -40 dBm; the IM3 slope between the levels must be 3 +- 0.2 dB/dB.
Time step: reltol 1e-7; where the slope misses there (the fast cold corners, whose -45 dBm IM3 near -105 dBm sits at
reltol 1e-7's numerical floor) both levels run again at reltol 1e-8 (`tt_reltol_retry`) and that pass's figures
stand, recorded as `x_iip3_reltol`; a slope still outside fails the run (no figure gathered). Shown converged
(tenfold tighter reltol moves the reported figure < 0.2 dB): docs/iip3-convergence.md. The CI short form (4 ps step,
10 ns settling) and the full form (2 ps, 120 ns) use the same include. Known-answer test: `tests/cases/iip3_cubic.spice`
(a matched 50 ohm input driving an ideal cubic y = a1 x + a3 x^3, IIP3 on paper from a1/a3) within 0.5 dB
(`tests/iip3_cubic_check.tcl`); the same deck with an N+1-sample window (`iip3_cubic_nplus1.spice`) must fail,
also after its retry; a first pass planted with N+1 samples (`iip3_cubic_retry.spice`) must be replaced by the
retry's on-paper figure.

### P1dB

`ngspice/p1db_sweep.inc`: single-tone power sweep, gain by the same exact-window DFT, IP1dB interpolated between
the levels that straddle G0 - 1 dB. A sweep that never compresses by 1 dB is an ERROR (the run fails), never a
figure.

Known-answer test (`make test-case-p1db-known`, part of `make test-measure`; case `../shared/cases/c-p1db-known`):
the LNA's own P1dB decks, `p1db_bench_short.spice` (4 dB steps) and `p1db_bench.spice` (2 dB), run unchanged with
`corners.tcl -sub` putting the ideal cubic of `tests/cases/cubic_ideal.inc` (the IIP3 test's a1 = 4,
a3 = -16.8655: IIP3 5.00 dBm on paper) in place of the LNA, behind the benches' own 50 ohm source and load
(`blocks/lna/bench/p1db_ports.inc`); and a 0.5 dB level set (`tests/cases/p1db_cubic_fine.spice`). On paper one
tone's gain is a1 (1 + (3/4)(a3/a1) A^2), 1 dB down at A^2 = (1 - 10^(-1/20)) (4/3)|a1/a3|: IP1dB = IIP3 - 9.64 dB
= -4.64 dBm. The gain in dB is concave in the input power in dBm, so a chord between two levels always crosses
G0 - 1 dB early: linear interpolation reads low, on this curve by at most 0.5103 dB for levels 4 dB apart,
0.1288 dB for 2 dB and 0.0081 dB for 0.5 dB (`tests/p1db_cubic_check.tcl` derives the bound from a1, a3 and the
levels of the deck as run, scanning every placement of the bracket about the compression point). Each tone's
figure must be the method's own answer on paper for those levels within 0.02 dB (the transient and DFT add at most
0.0007 dB here) and lie in [P1 - bound - 0.02, P1 + 0.02]. `make test-measure` gives at 5.5 GHz -4.9328 dBm
(4 dB), -4.7488 dBm (2 dB) and -4.6409 dBm (0.5 dB), against -4.6357 on paper; the 2.4 GHz tone agrees within
0.0006 dB. Planted: the straddle test one level late (the pair -4/0 dBm in place of -8/-4) and the fraction taken
from the upper level must fail (they read -4.32 and -7.07 dBm). The bound is this cubic's; the LNA's own compression
curve is another, so the short form's error on the LNA is not bounded by this test.

### Worst-value reductions: tested on unequal inputs, both orders

Every least or greatest value a spec row rests on is computed by control lines that the bench and the test share:
`blocks/lna/bench/sp_band_rows.inc` (s21_peak_db, flatness_db, nf_max_db, s11_max_db; also pasted by
`pex_bench.tcl`), `sp_stab_rows.inc` (stability_min), `p1db_worst.inc` (ip1db_dbm, the lesser tone),
`supply_inband_rows.inc` (supply_transfer_db), `spur_lines.inc` (clock_spur_dbm: the DFT lines and the largest at a
clock harmonic); `blocks/trsw/bench/sp_rows.inc`, `byp_rows.inc`, `tsw_worst.inc`, `p1_worst.inc`,
`vmax_pair.inc` and `vmax_device.inc` (the T/R switch's rows). `tests/cases/reduce_rows.spice` runs them on figures
rising across the band and again falling (K and mu trading the lower minimum, each pair of figures in both orders,
terminal-pair peaks at negative excursions, spur lines of known level beside a larger half-order line);
`tests/reduce_check.tcl` recomputes every row from the inputs the deck echoes and checks that the cases do put each
extreme at different places. Each reduction swapped for the other extreme, or its comparison turned round
(`tests/cases/reduce_rows.plants`: 25 plants), and a case given in one order only, must fail. The checker's worst corner (`check_spec.tcl`, every verdict table) is held with the worst corner
first and last, and `mc_stats.tcl`'s min and max on runs rising and falling; a copy with the comparison turned
round, and one with min and max swapped, must fail.

## Corner runner: `corners.tcl -set typ|ci|full|LIST -out DIR DECK...`

A bench deck is written once, for typical, and carries these exact lines, which the runner rewrites per corner:

```
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
```

The lines may sit in project `.inc` files the deck includes (the runner inlines them; a `.include` inside the
`.control` section inlines control lines, e.g. `flow/ngspice/nf290.inc`, and a nested include may name its file
relative to the including file; such decks run only through the runner); `.temp` may be absent
(27 C made explicit); `.param vsup=1.2` counts as the supply. Relative paths resolve against `-root`
(default: the deck's folder). It writes its figures as `ROW tt VALUE` to `results.txt` in its working
folder, or to the file named by a `set res = ...` line, which the runner points at `results.txt`; the runner sets the corner
field. Corner names: `tt` (typical) or `MOS_rRES_cCAP_TEMPC_VDDV`, e.g. `ss_rwcs_cwcs_125C_1.08V`
(`m40C` is -40 C). Sets: `typ`; `ci` = tt, ss/wcs/wcs/125 C/1.08 V, ff/bcs/bcs/-40 C/1.32 V; `full` = the
five MOS corners x three temperatures x three supplies at typical R and C (45), plus R and C at bcs/wcs
in all four pairings at the typical, slow-hot-low and fast-cold-high points (12): 57 corners; plus the
reference-current tolerance (below): 69 corners.

**Spiral-loss level (issue 25).** Figures measured with the spirals at a lower-loss pi model than the default carry
a level suffix after the corner (and after the view prefix): `ff_rbcs_cbcs_m40C_1.32V.rpeec`,
`rc.tt.rdiv1.5`. The runner does not parse it (`blocks/lna/bench/stab_lowloss.tcl` runs the corner and appends the
level); `check_spec.tcl` holds the names like any other (`^[A-Za-z0-9_.+-]+$`). Levels: `rdivF` (every spiral's
series R / F), `rpeec` (the filament bound, `pi_model.tcl -rmodel yue2`), `rnom` (the default model, same path).

**Reference-current dimension.** `iref` is an input of the block (an ideal bench source), held to +-10 %.
A corner name may end in `_iF` (F = 0.9 or 1.1, any factor other than 1 is accepted):
`ss_rbcs_cwcs_125C_1.08V_i0.9`. The runner multiplies the deck's `iref_val=NNNu` (`.param` line, in uA)
by F and stops if the deck has none. `full` adds F = 0.9 and 1.1 at six points: typical, the two ci extremes,
and the three worst corners of the 57 (ss_rbcs_cwcs_125C_1.08V, ff_rtyp_ctyp_125C_1.32V,
ff_rwcs_cbcs_m40C_1.32V); `test-lna-worst` runs four of them in CI. Tested in `make test-corners` (toy
bench whose power is vdd x iref exactly: ratios 0.9 and 1.1 to 1e-6; a deck without iref_val must stop).
The runs go through a generated Makefile in `DIR` with `make -j$(nproc)`; `DIR/results.txt` gathers
every figure for the checker, `DIR/run.txt` records size, jobs, wall time and failed runs. `-resume` keeps a
finished run whose generated deck text is unchanged (the netlists a deck includes by path are not compared: use it
only within one design state); `-first {PATTERN ...}` schedules matching corners first (tested in
`make test-corners`).

### Monte Carlo: `corners.tcl -set mcSEEDxN ...`, then `mc_stats.tcl`

Corner `mcN` runs the typical deck with `.options seed=N`, resistors `res_typ_stat`, capacitors
`cap_typ_stat` and MOS devices from `DIR/mos_stat_mm.lib`: a wrapper the runner writes at run time that
takes the `*_norm` centre values from the kit's `cornerMOSlv.lib` (section `mos_tt_stat`) and includes
the kit's `sg13g2_moslv_stat.lib` (process), `sg13g2_moslv_mismatch.lib` and
`sg13g2_moslv_mod_mismatch.lib` (instance mismatch) where they lie. Nothing of the kit is copied into the
repository. The same seed gives the same numbers (tested). `mc_stats.tcl RESULTS` prints mean, sigma,
min, max, yield against the spec table, and a histogram.

## Parasitic extraction that keeps wire resistance (issue 13)

`run_pex.tcl LAYOUT.mag OUTDIR 'rc r c n' ?-merged 1?` (Magic 8.3.629, kit tech). The recipe of
flow-facts (flatten, `extract do resistance`, `extract all`, `ext2sim`, `extresist all`,
`ext2spice extresist on`) gives Magic's resistor network in `TOP.res.ext` correctly, but `ext2spice`
joins every **named point** of a net into one node: each label of the net, the flattened subcell labels
(`M2.D`, `M1.C0.G`, ... every device terminal pad of a generated cell carries one) and the stub ports. A
400 um x 0.5 um metal3 line between two device terminals came out as 0.00 ohm instead of 69.5 ohm.

**The way that works with this Magic: one name per net.** After flattening, `flow/pex_labels.tcl`
rewrites the flat cell: every label that came from a subcell (its name holds a `.`) is removed, and so
is the top-level label of a net that gets a spiral-stub port (the port names the net; `TOP.pexpins`
field 7). Device terminals, stubs and branch points then stay separate nodes (`NET.tK`, `NET.nK`) and
the netlist carries the resistance between them. `extresist tolerance` does not matter here (1, 0.1 and
10 give the same network).

Proof (`make -C blocks/lna/layout rwire`, in `make test`): `blocks/lna/layout/rtest.tcl` draws a
straight metal3 line (0.5 um x 400 um) from one device's source pad to another's drain pad, and a fork
from a pin (trunk 60 um, branches 120 um and 200 um, 1 um wide) to two devices' pads, plus a twin of
both with 5 um wires (same device ends). `check_rwire.tcl` solves the effective resistance between the
device terminal groups from the netlist's resistors alone, takes R(structure) - R(twin) (the in-cell
vias and straps cancel) and holds it against the kit's sheet resistance times squares (metal3 88
mohm/sq typical, SG13G2_os_process_spec.pdf 2.13 RSMET3) within 5 % (the table is that run's output, kept in
`build/layout/rtest/check_rwire_*.txt` and held against it by `make test-claims`):

| wire | squares | kit Rs x sq (ohm) | R and RC views (ohm) | merged flow (`-merged 1`) |
|---|---|---|---|---|
| line MA-MB | 790 | 69.52 | 69.52 (+0.00 %) | 0.00 (-100 %) FAIL |
| pin -> MC (trunk + branch a) | 170 | 14.96 | 14.96 (+0.00 %) | 0.00 FAIL |
| pin -> MD (trunk + branch b) | 250 | 22.00 | 22.00 (+0.00 %) | 0.00 FAIL |
| MC -> MD (a + b) | 310 | 27.28 | 27.28 (-0.00 %) | 0.00 FAIL |

Limit seen on the way (git 8a0fe56, not a make target): a 1 um wire that meets a 0.6 um pad head-on (width step at a
device terminal) came out 9.8 % high on 200 squares (Magic's network at the step); the structure meets every pad along
its strap. Views: `rc` (capacitance double count corrected, `pex_fix_c.tcl`), `r` (no C), `c` (lumped
C, the reference of `check_pex_c.tcl`), `n` (connectivity only: the parasitic-free layout).

**Device model in the extracted view** (`pex_group.tcl`, used by `blocks/lna/bench/pex_bench.tcl`): the
extracted single fingers are grouped back into the schematic's devices (same model, l, finger width,
gate net and {drain, source} nets; m*ng fingers per device, counted) and written with the schematic's own
line (w, l, ng, m, rfmode), their terminal nodes tied: the gate-resistance model equals the schematic's,
and the wiring from each device to the rest stays as extracted. `pex_compare.tcl` holds the
parasitic-free layout (`n.tt`) against the schematic (`pre.tt`) within 0.1 dB on every row; the finger
split used before (`split.tt`) must fail.

**IR drop and current density**: `check_ir.tcl` (supply drop from each supply pin, or from the net's
source node, to every point where DC current leaves the net on the extracted op point: every device pin on it but
capacitors', every other port; a net with none held fails; 12 mV; `ir_solve.tcl` solves one net's wire resistors
independently, the known answer) and `check_jmax.py`
(klayout.db: the metal under each wire resistor, current against SG13G2_os_process_spec.pdf 2.15
Maximum Current Densities). Proof structure `blocks/lna/layout/irtest.tcl` (`make -C blocks/lna/layout
irtest`). `pex_reduce` (shorts resistors under `-rmin` ohm, default 0.05, removes series nodes) is the reduced
form of the post-layout bench (`-fast 1`); the LNA Makefile passes `-rmin 0.02` since issue 14 (with the
top-metal bands and plates 0.05 ohm moved S21 peak by 0.13 dB against the full form, 0.02 ohm by 0.04 dB: the
issue-14 layout, git eb4450c; `make test-layout` holds the reduced form within 0.1 dB on every row).

**DRC**: `run_drc.tcl` runs the kit deck with `--antenna` (layout rules 7.1) on every layout.
