# LNA extraction study (build-order step 7): pre-layout vs R-only vs RC

## Issue 28, 2026-12-17: the IR-drop check held no terminal on vdd; vdd misses the 12 mV limit

**Path the limit is defined on** (`blocks/lna/layout/spec.tcl` row `ir_drop_mv`, docs/spec-decision.md "Layout
sign-off"): 12 mV on each supply net separately, from its reference (the pin for vdd and vss; for vdd1 and vdd2,
fed through Rfd1/Rfd2, the net's highest node, the feed resistors' output) to every point where DC current leaves
that net: every pin on it of every device but capacitors (MOS, the rppd feed resistors' heads, the bias devices)
and every other port of the cell (the spiral leads). Before, `flow/check_ir.tcl` held the RF MOS terminals and the
L4/L6 leads only ("to any RF device terminal", below), so vdd, which feeds nothing but the eight heads of Rfd1
and Rfd2, was held with 0 terminals and printed "ok". A supply net with no terminal held now fails the check.

Figures (`make -C blocks/lna/layout lna-ir`, R-only op point at ff_rtyp_ctyp_125C_1.32V, 12.13 mW, layout of
996db4f unchanged): vdd **12.83 mV** at Rfd1's heads (12.63-12.83 mV on the four; Rfd2's four 7.25-7.36 mV),
vss 6.63 mV (M3's source), vdd1 6.59 mV (L4's lead), vdd2 2.78 mV (L6's lead). vdd misses by 0.83 mV and is
recorded in `unmet-figures.txt` (`ir_drop_mv r.ff_rtyp_ctyp_125C_1.32V.vdd`); `lna-ir` holds the four nets with
`flow/check_spec.tcl` against that list. An independent conjugate-gradient solve of the vdd net's 190 wire
resistors (`flow/ir_solve.tcl`: pin held at 1.32 V, each head drawing its KCL current, 1.41-1.46 mA on Rfd1's,
0.80-0.83 mA on Rfd2's, 8.99 mA in all) gives the same drops within 2 uV. Where the 12.83 mV fall: 3.36 mV in
390 um of the 12 um TopMetal1 vdd band (0.59 ohm at 5.72 mA), 6.11 mV in the 8 um metal4 riser from the band up
to Rfd1's heads (97 um, 1.07 ohm), 3.36 mV in the head cluster (2.4 mV of it in the extraction's 1.68-1.71 ohm
head elements, the lumping the current-density section below describes). The drops of vdd and vdd1 are not added:
between them sits Rfd1, a designed element. What would meet it (a what-if on the same solve, not drawn): the Rfd1
riser at 9.3 um (12.0 mV) or 11.5 um (10.97 mV), or the vdd band at 16 um (12.0 mV); blocks/lna/README.md.

## Issue 29, 2026-12-17: can a short form of the post-layout two-tone and P1dB run in CI? No

The post-layout IIP3 and IP1dB (the schematic's two-tone and P1dB decks on the Kron-reduced extracted RC core,
`pex_nonlin.tcl`) ran only in `make -C blocks/lna/layout lna-pex-nl` (148 min on 3 jobs), yet counted as met. CI's
budget for them: about 8 min of added wall time on 2 cores for rc.tt and the two CI extremes together (`make test`
is at 45 min of its 60), i.e. about 960 core-seconds for six runs, and a short form must agree with the full one on
the n view and at rc.tt. Tried at tt with the extracted views' options (Sparse, trapezoidal, abstol 1e-9), one core
per run, the shared 8-core machine at a load of about 7 (scratch decks, not committed):

| short form | view | time (s, one core) | figure | full form | difference |
|---|---|---|---|---|---|
| two-tone, f2 = f1 + 100 MHz (10 ns common period), 5 ns settling, 4 ps step, -35/-30 dBm a tone, reltol 1e-6, no retry | n.tt | 36 | IIP3 -4.54 dBm at -30 (-4.05 at -35; slope 3.19) | -3.685 | -0.85 dB |
| the same | rc.tt | 638 | IIP3 -3.53 dBm at -30 (-3.43 at -35; slope 3.04) | -3.717 | +0.19 dB |
| the same at -45/-40 dBm, reltol 1e-7 | n.tt | 50 | IIP3 -3.96 dBm at -40 (slope 3.01) | -3.685 | -0.28 dB |
| P1dB, 5 ns settling, 10 ns window, the short bench's levels, 5.5 GHz only (2.4 GHz not run: over budget already) | rc.tt | 552 (5 levels to -12 dBm) | IP1dB(5.5 GHz) -13.15 dBm | -13.12 (min of both) | -0.03 dB |

On the RC core one 15 ns level of the two-tone costs 4.5-6 min and one P1dB level about 110 s, whatever the
reltol (1e-6 here against 1e-7 in the full form: the cost is the network, about 15 s of one core per simulated ns).
At rc.tt alone the short forms need about 640 s (two-tone) + about 1100 s (P1dB at both tones) = 29 core-minutes,
1.8 times the 16 core-minutes CI has for all three corners; the three corners about 44 min on 2 cores, 5.4 times the
budget. The two-tone short form does not agree either:
on the n view the wider tone spacing and the higher levels move IIP3 by 0.85 dB (0.28 dB at the full form's levels),
beyond the 0.2 dB the known answer holds. **Outcome: the six rows do not fit CI.** They are listed in
`unmet-figures.txt` as `unmeasured`, "not measured in CI", with make's figures (above, issue 21) in their reasons;
`make release` refuses on them. CI (`test-layout`, `lna-pex-nl-ci`) now holds all four post-layout nonlinear rows at
the three RC views (a row it does not produce must be listed, else MISSING fails), `make`'s `lna-pex-nl` and the
datasheet hold the full-form figures with `check_spec.tcl -make` ("PASS, make only ..."), and
`flow/check_datasheet.tcl` holds the datasheet's post-layout section whole: a figure no CI bench produces passes only
where the list records it and its verdict says "not measured in CI"; a layout section cannot rest on the design
fingerprint (which hashes the schematic netlists, not the layout generator, the extraction or `pex_nonlin.tcl`),
and a verdict row held by nothing fails. Planted in `make test` (`test-case-pex-nonlin-ci`): each of the six rows
taken out of the list, a results file with five of the six, the list kept while a results file has them, the
datasheet and list of 996db4f, a bare PASS, the post-layout section declared fingerprint-held, a section held by
nothing, and the rc core swapped for the n core (by path: the include check; by content: the new core check, header
and parasitics).

## Issue 21, 2026-12-17: why the two-tone deck stopped at its first step on the extracted core

`make` stopped in `lna-pex-nl`: every two-tone run on an extracted core (rc.tt, rc.ss, rc.ff, and n.ff) ended at
its first step, `doAnalyses: TRAN: Timestep too small; time = 4.00001e-14, timestep = 5e-24`, with the options
deliver 6 had chosen (`klu method=gear`). The node ngspice names changes from run to run and corner to corner
(`x1.xpex.rfin.n14`, `vss.t79`, `rfout`, a source's branch current, an rppd's internal flow): it is not a node of
the network. Runs of 2026-12-17 on branch h21 (ngspice 45; scratch decks in build/dbg21, not committed).

**Cause, part 1: the RF transistor model starts every transient off its operating point.** With `rfmode=1` the
kit's `sg13_lv_nmos` is PSP103 with NQS (`swnqs = rfmode*5`, its channel charges integrated by `idt(..., Qp_0)`,
`PSP103_ChargesNQS.include`). One such device (w 20u, l 0.13u, ng 5) with its gate held at 0.55 V: gate current
-1.8 pA at the operating point, **0.47 mA at the first time point** and for the next ten. The step control answers
with a second step of 3.0e-20 s after a first of 2e-14 s. On the LNA (schematic, n and rc views alike) the second
step is 2.84e-20 s; it scales with reltol (2.84e-16 / 2.84e-18 / 2.84e-20 s at 1e-3 / 1e-5 / 1e-7) and with trtol
(x10 at trtol 70), not with chgtol, abstol or vntol: the truncation-error test of a state that jumps by its own size.
It is gone with `swnqs` 0 (second step 2e-14 s), not with the rfmode gate, bulk or junction resistances set to 0;
each of the LNA's seven rfmode=1 devices alone causes it. The schematic's benches run through these steps.

**Cause, part 2: at those steps the extracted network's linear solves fail.** At h = 3e-20 s the companion
conductance C/h of the 230 pF decaps is near 1e10 S, of the MIM caps up to 5e8 S.
- KLU: ngspice refactors with the pivot order of the first time point and tests no pivot (`src/maths/KLU/klusmp.c`,
  `SMPluFac`: only an exact singularity is reported). The solves come back unusable: the smallest failing case
  found, the n view plus one 0.46 fF coupling cap of the C-only view (L5_lb to rf1), fails at any value from
  0.01 to 100 fF and still fails with vntol 0.1 V and abstol 1e-3 A (1034 Newton iterations, 6 rejected steps, 510
  iterations on the last), while Sparse runs it; it passes with rfmode off on M1 or on MB2 alone. Which circuit fails
  depends on the pivot order (pivrel 0.1 passes that case and fails the rc view; the C-only view, with no
  resistor at all, fails too): that the deliver-6 options ran on the layout before the decap straps proved nothing
  about the next layout.
- Sparse 1.3 solves soundly (the same minimal case runs), but its round-off in branch currents
  at these conductances exceeds the default abstol 1e-12 A: rc at ss (0.3 ns) fails with abstol 1e-12 and passes
  with 1e-9 or 1e-6; vntol 1e-4 does not help. Trapezoidal against Gear is not the cause: with abstol 1e-12
  each fails some of the starts (Gear ran rc.tt from a 4e-14 s first step, where the trapezoidal rule stopped, and
  stopped at rc.ss and rc.ff from 3e-14 s), with 1e-9 both run all six.

**Mend** (`pex_nonlin.tcl -opts`, default `{iip3 abstol=1e-9 p1db abstol=1e-9}`): the two-tone and P1dB decks on
extracted views run with the schematic benches' own solver (Sparse 1.3) and method (trapezoidal), and converge
branch currents to 1 nA (50 nV across 50 ohm, tighter than the 1 uV vntol every node voltage converges to). The
step control is not moved by it (n.tt, 1 ns: 2009 time points with abstol 1e-12, 2007 with 1e-9, v(rfout) equal
to 7 digits). Started at tt, ss and ff with first steps of 3e-14 and 4e-14 s, on the Kron-reduced and the full
RC network and on the n view: all run; the deliver-6 options fail at the start on rc.tt, rc.ss and rc.ff
(`pex_nonlin` now names the cause of a missing row: `ngspice stopped: Timestep too small ...` or the bench's own
ERROR line). KLU with abstol 1e-9 still fails 5 of the 6 rc starts (tt, ss, ff x first step 3e-14 and 4e-14 s):
KLU is out. With Sparse, abstol 1e-10 fails one of the six (ss, 3e-14 s) and 1e-11 two: 1e-9 is the smallest decade
that starts all six, a margin of one decade, no more.

**Figures after the mend** (`make -C blocks/lna/layout lna-pex-nl`, one run of 2026-12-17, `build/lna/results/pexnl.txt`;
ss = ss_rwcs_cwcs_125C_1.08V, ff = ff_rbcs_cbcs_m40C_1.32V; IIP3 at -40 dBm a tone, its IM3 slope and reltol):

| row (limit) | pre.tt | n.tt | **rc.tt** | pre.ss | n.ss | **rc.ss** | pre.ff | n.ff | **rc.ff** |
|---|---|---|---|---|---|---|---|---|---|
| IIP3, dBm (>= -10) | -3.678 | -3.685 | **-3.717** | -7.431 | -7.433 | **-3.965** | 0.146 | unmeasured | **-3.007** |
| IM3 slope, dB/dB (reltol) | 3.039 (1e-7) | 3.027 (1e-7) | 3.055 (1e-8; 2.79 at 1e-7) | 3.003 (1e-7) | 2.998 (1e-7) | 2.914 (1e-7) | 3.199 (1e-8) | 3.989 (1e-8: fails) | 2.834 (1e-7) |
| IP1dB, dBm (>= -20) | -15.416 | -15.417 | **-13.122** | -17.475 | -17.479 | **-13.942** | -14.000 | -14.002 | **-11.874** |
| supply transfer, dB (<= -30) | -34.37 | -34.37 | **-38.81** | -35.04 | -35.04 | **-40.10** | -34.65 | -34.65 | **-37.54** |
| clock spur, dBm (<= -60) | -66.85 | -66.85 | **-72.77** | -72.18 | -72.18 | **-78.10** | -62.92 | -62.92 | **-67.50** |

Every post-layout row passes at the three RC views; unmet-figures.txt holds no post-layout IIP3 or IP1dB row. The
known answer (n against pre, the same decks, n with the extracted views' options): IIP3 -0.007 / -0.001 dB (tt / ss;
limit 0.2; at -45 dBm -0.04 / -0.01 dB), IP1dB within 0.004 dB, supply and spur within 0.0001 dB.

**What abstol 1e-9 costs: the reltol-1e-8 retry is weaker on extracted views.** At reltol 1e-8 the branch currents
that carry bias (supply, spiral and rppd currents of mA) converge to reltol x I, about 1e-11 A, with the default
abstol; with 1e-9 abstol sets their limit. At ff, where the -45 dBm IM3 sits at the method's numerical floor, the
n view shows it: with abstol 1e-12 (it starts there) n.ff reproduces the schematic to 0.01 dB (-45 dBm IM3
-117.66 against -117.65 dBm at reltol 1e-8, slope 3.201 against 3.199, both at the edge of 3 +- 0.2); with abstol
1e-9 its retry reads the -45 dBm IM3 at -121.9 dBm and the slope at 3.99 (no figure), the -40 dBm figure 0.17 dB
higher. At reltol 1e-7 the two abstols differ by 0.07 dB in the -40 dBm IM3 (0.03 dB in IIP3) on n.ff. So on
extracted views a figure from the retry (`x_iip3_reltol` 1e-8) is not a tenfold-tighter figure; the slope check
still decides whether there is one. On the RC view itself (rc.tt, reltol 1e-7, a scratch copy of the deck without the
retry): abstol 1e-10, which starts there, against 1e-9 reads IIP3 -3.611 against -3.608 dBm at -40 dBm (0.004 dB),
-3.948 against -4.122 dBm at -45 dBm (0.17 dB: the floor again), slope 2.865 (valid) against 2.794 (sent to the
retry, whose figure, -3.717 dBm, is 0.11 dB from the abstol-1e-10 one).

**Where the mend holds, and where not** (starts of 0.3 ns and 1 ns with the options above, Kron-reduced cores):
the benches' own first step is 4e-14 s (`tran 4p 110n 10n`); from it the RC view starts at tt, ss and ff at reltol
1e-7 and at 1e-8 (the retry), the n view at ff. From a first step of 3e-14 s (a 0.3 ns run, which no bench uses) the
RC view starts at reltol 1e-7 but not at 1e-8 at any of the three corners; Gear with abstol 1e-9 starts all six
(not adopted: the figures above were measured with the trapezoidal rule, and Gear moved the n view's IIP3 by 0.08 dB
in deliver 6). The R-only view does not start with abstol 1e-9 at any corner tried (it needs 1e-8 at reltol 1e-7,
and more at 1e-8): `pex_nonlin.tcl -views r` stops there and says so; `lna-pex-nl` does not run it. The margin is a
simulator one, not a circuit one: the fix that would remove it is a consistent NQS start in the kit's model as
ngspice 45 runs it, outside this project.
At ff IIP3 is not part of the known answer (the schematic's slope sits at the edge, above).
The RC view's gain at 5.5 GHz is 9.9 / 5.8 / 12.1 dB against the schematic's 16.2 / 12.5 / 18.6 dB (tt / ss / ff);
its IIP3 reads about the schematic's at tt, 3.5 dB higher at ss and 3.2 dB lower at ff.

**Run time** (`make -C blocks/lna/layout lna-pex-nl`, 3 jobs, shared machine at a load of about 9 on 8 cores):
148 min wall, exit 0 (36 runs; one core each, s): two-tone 166-572 (pre) / 160 (n; n.ff fails its slope check) /
8886, 3436, 3373 (rc.tt with its reltol retry, rc.ss, rc.ff); P1dB 36-60 / 45-68 / 975-1317; spur 33-92; supply
1-7. The RC two-tone runs set the wall time: about 57 min a corner at reltol 1e-7, and the retry at 1e-8 nearly
trebles it (rc.tt). Before issue 21 (KLU + Gear, layout before the decap straps) the same target took 36 min.

## Issue 14, 2026-12-16: supply decaps strapped along their length (supply rows after layout)

All figures from `make -C blocks/lna/layout lna-pex` and `lna-pex-nl-ci` (schematic supply and spur decks with
the extracted core swapped in) on branch h_decap, a merge of main with the re-centred LNA and the post-layout
supply benches as of 18:10. "Before" is that merge **re-measured here** (its supply rows read -5.93 dB /
-46.26 dBm at rc.tt, not the -8.73 / -49.60 recorded on the bench branch before the re-centre; its schematic
reads -34.37 dB / -66.85 dBm at tt, the parasitic-free extraction -34.37 / -66.85).

### What changed (blocks/lna/layout/lib.tcl `lay::decap_straps`, lna_core.tcl "supply decap stripes")

Cd1 and Cd2 (sg13_lv_nmos, 68 fingers of 40 x 5 um, gate on vdd1/vdd2, drain, source and body on vss) were fed
at one end of the kit cell's gate bars (metal1 0.21 um + metal2 0.29 um over 366 um) and through one 0.6 um
metal3 strap per side. `lay::mos_cell` now takes a decap mode, chosen by the generator for a long-gate MOS whose
drain, source and body are one supply net and whose gate is another (Cd1, Cd2; MP1/MP2 at l = 0.5 um are not
decaps and are unchanged):

- gate: a 3 um metal3 strap over each gate bar (top and bottom), a via2 cut every 0.5 um onto the bar's metal2;
- drain/source: three 3 um metal3 straps across the fingers (at -10, 0, +10 um), five via2 cuts on every
  strip (drains and sources alike: they are one net);
- 15 gate stripes (TopMetal1, 6 um) and 15 ground stripes (TopMetal2, 6 um) alternating along the row (24.4 um
  a pair), each with a via stack onto every strap it crosses, and each run straight down to its own band (vdd1 or
  vdd2 on TopMetal1, vss on TopMetal2) on its own level: no pads, no metal4 risers, no via at the band.
- The generator stops if a stripe would cross another net's band on its level or a spiral's supply drop
  (TopMetal2); planted case `lna-fault-dcross` (the vdd2 band widened under Cd1's vdd1 stripes) must fail and
  does (in `lna-ci`, 19 s). Kit DRC with antenna clean, kit LVS match, guard rings and the other planted faults
  as before. Block area unchanged (Magic bounding box 1912.2 x 478.6 um): the straps sit within the device's own
  ring height plus 1 um each side, the stripes in the existing gap to the bands. The decaps are in the spirals'
  columns, 75 um below L4/L6: stripes only, no plate; nothing wider than 6 um (Slt.c).

### Supply path resistance (blocks/lna/bench/pex_supply_r.tcl, rc view, full network, DC)

| path | before | after | largest single element after |
|---|---|---|---|
| L4_la (vdd1) pin -> Cd1 gate | 33.26 ohm (one 31.88 ohm element: the gate bar, lumped) | 0.499 | 0.231 ohm, at the L4 stub (its supply drop) |
| vss pin -> Cd1 source | 2.317 (one 2.456 ohm element) | 0.091 | |
| L6_la (vdd2) pin -> Cd2 gate | 29.65 (one 28.32 ohm element) | 0.551 | 0.186 ohm, at the L6 stub (its supply drop) |
| vss pin -> Cd2 source | 2.587 (one 2.456 ohm element) | 0.324 | |
| vdd pin -> each of the 8 feed-resistor heads | 3.46-3.57 (one 1.68-1.71 ohm element) | unchanged | (not touched, see below) |

What remains on the gate path is the wiring from the spiral's stub (where the bench attaches the spiral and
names the net) to the decap: the spiral's supply drop (about 200 um of 10 um TopMetal2 from the lead down to the
band, 0.3 ohm at 0.0145 ohm/sq) and the band along to the decap's stripes, not the decap. The bench groups each decap's 68 fingers into one device
with their terminal nodes tied (flow/pex_group.tcl): resistance between fingers is not in the extracted
figure. By hand, with a gate stripe every 24.4 um and a 3 um metal3 strap over each bar, a finger half-way
between stripes sees about 0.4 ohm of strap; averaged over the uniformly loaded segments (R/3 per half-segment,
60 half-segments on two bars) that is a few milliohm of effective series resistance, against the 0.12 ohm
reactance of 230 pF at 5.9 GHz.

### Rows (lna-pex-nl-ci: supply deck 10 MHz-10 GHz, max in 2.4-5.9 GHz; spur deck 20 ps short form)

| row (limit) | pre.tt | n.tt | rc.tt before | **rc.tt after** | rc.ss before | **rc.ss after** | rc.ff before | **rc.ff after** |
|---|---|---|---|---|---|---|---|---|
| supply_transfer_db (<= -30 dB) | -34.37 | -34.37 | -5.93 | **-38.81** | -7.00 | **-40.10** | -5.28 | **-37.54** |
| clock_spur_dbm (<= -60 dBm) | -66.85 | -66.85 | -46.26 | **-72.77** | -50.26 | **-78.10** | -41.28 | **-67.50** |

(rc.ss = rc.ss_rwcs_cwcs_125C_1.08V, rc.ff = rc.ff_rbcs_cbcs_m40C_1.32V.) Both rows pass at the three CI views:
worst margins 7.54 dB (supply, rc.ff) and 7.50 dB (spur, rc.ff). The full network and the Kron-reduced one agree
within 0.01 dB (lna-pex-nl-ci), the parasitic-free extraction equals the schematic within 0.002 dB.

The extracted view now rejects better than the schematic (by 4.4 dB at tt). How that could be wrong, tested
at rc.tt on the full network:
- the feed-resistor heads (the 1.68-1.71 ohm lumps on the vdd side and 1.24-1.27 ohm on the vdd1/vdd2 side, 16
  elements; judged an extraction artefact in the current-density check) add series R to the 2 ohm feed and
  would flatter the filter: with all 16 set to 0.1 mohm the row reads -38.73 dB (0.09 dB): not the cause;
- R-only view (r.tt, same decks): -37.10 dB / -70.84 dBm. So about 2.7 dB comes from wire resistance the
  schematic does not have (the bands and the spiral stubs between the decap nodes and the loads, in series
  with the supply path to L4/L6) and about 1.7 dB from extracted capacitance on the supply nets (the bands, the
  stripes over the decaps). Both are in the layout; neither is a single lumped element.

### sp rows (lna-pex; held by flow/check_spec.tcl)

| row | rc.tt before | rc.tt after | rc.ss before | rc.ss after | rc.ff before | rc.ff after | r.tt before | r.tt after |
|---|---|---|---|---|---|---|---|---|
| flatness_db | 6.712 | 6.670 | 5.928 | 6.126 | 7.756 | 7.274 | 7.469 | 7.010 |
| s21_peak_db | 13.550 | 13.985 | 9.078 | 9.502 | 16.269 | 16.717 | 13.736 | 14.022 |
| nf_max_db | 7.862 | 7.841 | 10.324 | 10.294 | 6.311 | 6.295 | 6.967 | 6.945 |
| s11_max_db | -10.991 | -11.187 | -10.487 | -10.601 | -11.340 | -11.606 | -11.662 | -11.892 |
| stability_min | 1.107 | 1.104 | 1.097 | 1.097 | 1.082 | **1.046** | 1.100 | **1.079** |
| power_mw | 9.062 | 9.060 | 7.302 | 7.301 | 11.066 | 11.064 | 9.062 | 9.060 |

The rails are now an AC ground at RF: S21 peak rises 0.3-0.45 dB, S11 and NF improve slightly, flatness
improves except at rc.ss (+0.20 dB, a miss either way). The one row that loses margin is stability: min(K, mu)
at rc.ff 1.082 -> 1.046 (mu at 4.73 GHz, where the gain is highest; K is 2.0) and at r.tt 1.100 -> 1.079. It
still passes (margin +0.046). docs/corners.md records 1.055 as the schematic's worst over 57 corners: with the
rails held, the extracted core is back near the schematic's stability margin, which was thin already.

`make test-layout` on this branch passes (17 min 38 s wall on the shared 8-core machine; the rows above
reproduced to the last digit); the new CI step `lna-fault-dcross` takes 19 s.

### Not done

- The feed-resistor heads (Rfd1/Rfd2, 40 um rppd heads) are as they were: single lumps of 1.2-1.7 ohm each
  (0.09 dB of the supply row, above) and still the current-density failure that `lna-ir` holds.
- The spur and supply rows at the other 54 corners (only the CI views were run after layout).

## Issue 14, 2026-12-16: re-centre for the layout

All post-layout figures from `make layout layout-pex` / `make -C blocks/lna/layout lna-ci` on branch
h_recentre; schematic figures from `make test-lna test-lna-worst` (sp bench and the short IIP3/P1dB benches,
NF at 290 K). "Before" is d31f1b4 (the RF floorplan's second pass below), measured again on this branch.

### How the gap was attributed

Two measurements on the extracted netlists (build/, not committed), both ngspice:
- **noise per element** (`.noise` at 4.15 GHz on the R-only deck, the output noise power of every
  resistor summed per extracted net): at d31f1b4 M1's channel 40 %, wiring on g1 21 %, s1 12 %, rfin 5 %,
  vcas 4.5 %, vss 2 %, the L2 spiral 3 %;
- **resistance from each spiral stub (or pin) to each device terminal** of its net (the net's extracted
  resistors alone, 1 A into one terminal, the stub grounded).

Most of it was not run length but single cuts and 0.6/1 um wiring between a landed spiral and the devices
that share its net through the channel:

| path (R-only extraction, ohm) | d31f1b4 | now |
|---|---|---|
| L1 stub (g1) to M1's gate (one via2 cut, 0.2 um metal2 gate extension and bar) | 15.1 | 4.9 |
| Cex: g1 side / s1 side (pad via3 cut, 0.6 um metal4 riser, 1 um track) | 25.7 / 36.8 | 9.7 / 6.2 |
| L5 stub (vb2, L5's AC ground) to Cb2 | 33.8 | 20.9 |
| L5 stub (g3) to M3's gate / to C3's bottom plate | 15.6 / 25.0 | 5.5 / 14.0 |
| rfin pin to Cin's tiles (in series with the source) | 9.7 | 4.8 |
| L1 stub (g1a) to Cin's tiles | 3.9 | 1.9 |
| Co's tiles to the rfout pin (in series with the load) | 13.0 (at c64e99a) | 4.2 |

Node gains on the RC view (ac, v(x1)/v(rfin), v(g3)/v(x1), ...) showed the other half: the stage-1 peak
at x1 sat at about 4.0 GHz instead of 4.9 (the layout's ~94 fF on ~220 fF), the interstage peak at g3 at
2.9 instead of 3.3 GHz with half its height, so S21 fell 11 dB from 3.9 to 5.9 GHz.

### What changed

Layout (blocks/lna/layout, each commit kit DRC with antenna clean and kit LVS matching):
1. d52c0a4: RF-device gate pads 2 x 0.6 um with four via2 cuts (lib.tcl); g1, s1, vb2, rfin tracks
   1.6 um wide and vb2/rfin moved to the lowest tracks; cap terminals of these nets rise on 2 um metal4
   where clear.
2. c64e99a: every landing drop (L2 onto M1's source, L1 onto M1's gate, L5 onto M3's gate) taps its own
   net's channel track on the way down (a via stack 3-6, `landtap`), so Cex/Cf/Rb1 and C3's bottom plate no
   longer reach the device through a pad's single via3 and 0.6 um riser; Cin's landed bottom-plate tab 8 um
   with a row of TopVia1 cuts.
3. 801ed93: a metal3 strap over the RF devices' gate bars (via2 every 1 um); rfout on a wide low track.

Values (5bfbdcd), tuned in the extracted RC decks at tt and both CI extremes (cap tiles, rppd l, MOS m,
spiral pi models from the geometry table), then drawn into blocks/lna/sch/lna_core.sch and re-extracted:

| value | before | after | why |
|---|---|---|---|
| L4 (dout, 5 turns) | 232.28 um, 8.0 nH | 184.28 um, 5.3 nH | stage-1 peak back up for the x1 layout C |
| L5 (dout, 5 turns) | 232.28 um, 8.0 nH | 200.28 um, 6.2 nH | interstage peak up for the g3 layout C |
| C3 | 14 um | 17 um | interstage coupling with the smaller L5 |
| M2 (cascode, cells of 20 um) | 5 | 3 | less drain C on x1 |
| M3 / M4 (cells) | 3 / 3 | 4 / 4 | stage-2 gm (the mirror copies into m: stage-2 current +33 %) |
| M1 (cells) | 11 | 10 | power at the fast corner with the larger stage 2 |
| Cf / Rf l | 6.5 um / 2 um | 8.5 um / 2.25 um | feedback with the new stage-1 gain |
| L2 / Lsh / L1 (dout) | 139.28 / 209.72 / 74.38 um | 123.28 / 189.72 / 92.38 um | input match with the lower input-path loss |

and an antenna diode on g1 (M1 at 10 cells under the larger L1 read Ant.b_TopMetal2 ratio 160 without it).
The inner loop predicted rc.tt 6.84 / 13.55 / 7.83 / -10.93 dB (flatness / S21 peak / NF / S11); the
re-extracted layout reads 6.71 / 13.55 / 7.86 / -10.99 dB. Area 0.937 -> 0.915 mm2 (Magic bounding box).

### Post-layout rows (sp bench, NF at 290 K), before and after

| row (limit) | r.tt before | **r.tt** | rc.tt before | **rc.tt** | rc.ss before | **rc.ss** | rc.ff before | **rc.ff** |
|---|---|---|---|---|---|---|---|---|
| S21 flatness (<= 3 dB) | 5.95 | 7.47 | 10.87 | **6.71** | 10.34 | **5.93** | 11.44 | **7.76** |
| S21 peak (>= 15 dB) | 12.33 | 13.74 | 11.77 | **13.55** | 7.89 | **9.08** | 14.27 | **16.27** |
| NF max (<= 4 dB) | 8.16 | 6.97 | 9.74 | **7.86** | 12.14 | **10.32** | 8.16 | **6.31** |
| S11 max (<= -10 dB) | -10.32 | -11.66 | -9.94 | **-10.99** | -10.09 | **-10.49** | -9.81 | **-11.34** |
| min(K, mu) (> 1) | 1.107 | 1.100 | 1.107 | 1.107 | 1.097 | 1.097 | 1.118 | 1.082 |
| power (<= 12 mW) | 8.95 | 9.06 | 8.95 | 9.06 | 7.35 | 7.30 | 10.78 | 11.07 |

(rc.ss = rc.ss_rwcs_cwcs_125C_1.08V, rc.ff = rc.ff_rbcs_cbcs_m40C_1.32V.) Step by step at rc.tt:

| commit | change | flatness | S21 peak | NF | S11 | min(K,mu) | power mW |
|---|---|---|---|---|---|---|---|
| d31f1b4 | start | 10.87 | 11.77 | 9.74 | -9.94 | 1.107 | 8.95 |
| d52c0a4 | gate pads, wide low tracks g1/s1/vb2/rfin | 11.67 | 12.99 | 9.08 | -10.08 | 1.107 | 8.95 |
| c64e99a | landing taps, Cin tab | 11.78 | 13.52 | 8.44 | -9.76 | 1.107 | 8.95 |
| 801ed93 | gate-bar straps, rfout track | 12.10 | 13.75 | 8.38 | -9.91 | 1.107 | 8.95 |
| 5bfbdcd | values re-centred on the RC view | 6.71 | 13.55 | 7.86 | -10.99 | 1.107 | 9.06 |

(The layout steps raise the peak, so the flatness number grows until the tanks are re-tuned.)
S11 and power now meet at every held post-layout view, and S21 peak at rc.ff (+1.27 dB); flatness, NF and
S21 peak at rc.tt, rc.ss and r.tt still miss.

### Schematic and layout side by side (the schematic is centred on the layout's C it does not have)

| row (limit) | pre.tt | rc.tt | pre.ss | rc.ss | pre.ff | rc.ff |
|---|---|---|---|---|---|---|
| flatness (<= 3 dB) | 3.31 (was 2.19) | 6.71 | 3.22 (2.29) | 5.93 | 5.15 (3.00) | 7.76 |
| S21 peak (>= 15 dB) | 16.82 (17.45) | 13.55 | 13.18 (14.05) | 9.08 | 19.12 (19.97) | 16.27 |
| NF max (<= 4 dB) | 4.31 (3.82) | 7.86 | 6.04 (5.32) | 10.32 | 3.27 (2.87) | 6.31 |
| S11 max (<= -10 dB) | -11.68 (-10.42) | -10.99 | -10.70 (-10.20) | -10.49 | -12.22 (-10.42) | -11.34 |
| min(K, mu) (> 1) | 1.117 | 1.107 | 1.105 | 1.097 | 1.085 (1.130) | 1.082 |
| power (<= 12 mW) | 9.65 (9.60) | 9.06 | 7.76 (7.86) | 7.30 | 11.82 (11.62) | 11.07 |
| IIP3 short (>= -10 dBm) | -3.67 (-5.58) | not measured | -7.43 (-10.19) | not measured | unmeasured (slope check) | not measured |
| IP1dB short (>= -20 dBm) | -15.41 (-16.35) | not measured | -17.47 (-19.71) | not measured | -14.00 (-15.32) | not measured |

(ss = ss_rwcs_cwcs_125C_1.08V, ff = ff_rbcs_cbcs_m40C_1.32V; in brackets the schematic before the
re-centre.) **Said plainly: the re-centred schematic misses pre-layout rows it met before** (flatness and
NF at tt, flatness at ss; flatness at two more of the LNA_WORST corners (ff_rtyp_ctyp_125C_1.32V and its iref +10 %) and lower values where S21, NF, flatness and power already missed; NF in every run and flatness in 6
of the 10 runs of the MC). The tanks are now tuned for capacitance that only the layout has. Linearity improved
(IIP3 at ss now passes: -7.43 dBm; the smaller L4 puts less swing on x1 and stage 2 carries more current),
and power rose at the fast corners with the reference at +10 % (12.78-13.92 mW at the LNA_WORST corners,
recorded). unmet-figures.txt holds every miss with these values.

### IR drop and current density (R-only op point, ff_rtyp_ctyp_125C_1.32V, `lna-ir`)

IR drop passes on the nets then held (issue 28: vdd, held with no terminal, drops 12.83 mV: top section):
vss 6.66 mV at M3's source, vdd1 6.59 mV at L4's lead, vdd2 2.78 mV (limit 12 mV; were
6.54 / 7.27 / 2.10 mV). Current density fails as before (`lna-ir` holds `IR_DROP PASS JMAX FAIL`) on 12
elements, 11 of them the Rfd1/Rfd2 head lumping described below (worst 400 %), and **one new: a single via2
cut on M3's source strap at 134 % (0.536 mA against 0.4 mA)**, with the re-centre's 33 % more stage-2
current. In the extraction (`build/lna/ir_r_ff_rtyp_ctyp_125C_1.32V/cur.txt`) that element joins M3's grouped
source terminal (through 13.3 ohm) to a hub node at the strap's right end (x 1096.95 um) from which single
resistors fan out to each source strip's node (0.22-0.34 mA each): Magic's lumping of the strap, like the
Rfd heads. The drawn strap has one via2 cut per source strip (one per strip along M3's 4 cells), so the
134 % is most likely the lumping and not a cut that carries 0.54 mA; that is an argument, not a proof
(the check is left failing, as for the heads). A fifth M3 cell at the same current (MB2 scaled with it)
would take the figure under the limit either way: not done here.

### What is left

- **M3's source via2 current density** (above).
- **`make test-views` (not this helper's files) fails with the re-centred core:** the behavioural model
  (blocks/lna/views) is fitted to the new IIP3 (-3.67 dBm at tt) and its own two-tone run then reads an IM3
  slope of 2.50 dB/dB between -45 and -40 dBm a tone (IM3 near -108 dBm at -45 dBm: the model's numerical
  floor), so its validity check refuses the figure. The transistor-level short bench passes its slope check.
  Higher tone levels or a tighter tolerance in the model's run are the views owner's call.
- **Gain-bandwidth after layout.** rc.tt peaks at 13.55 dB (4.65 GHz) with 6.84 dB at 2.4 GHz and 7.21 dB at 5.9 GHz; the
  tanks' Q with the spiral R plus wiring R limits how wide the two staggered peaks can be spread at 15 dB.
  The remaining wiring in the tank loops: vb2 (L5's AC ground through Cb2) 21 ohm (its landing on Cb2 is
  blocked by the g3 and n3 TopMetal1 runs at the floorplan's levels), vcas (30 ohm to Ccas, 37/110 ohm to
  the M2/M4 gates), the vss return. vcas was left as drawn: shorting its wiring cut S21 by 0.68 dB and moved
  S11 to -9.15 dB (the lead's attribution); a cascode gate with impedance in series feeds back through Cgs
  (a gain boost that can turn into instability), not studied here.
- **NF after layout** (7.86 dB at rc.tt): M1's channel noise with lower stage-1 gain and the remaining g1
  wiring (Cex and Cf still reach g1 through about 10 ohm of channel); NF is 6.3 dB at 2.4 GHz, 5.8 dB at 2.9 GHz and rises to 7.9 dB at 5.9 GHz with the falling gain.
- **Slow-hot-low gain** (rc.ss 9.08 dB, schematic 13.18): gm-limited with a mirror bias; a constant-gm or
  supply-independent bias (README, issue 14 deliver 2) is the lever, not the tanks.
- **Power at +10 % reference, fast, 1.32 V** (schematic up to 13.92 mW): the stage-2 current went up 33 %.
- The design was tuned at three corners only; the 57-corner and 30-run MC sets are for the lead's full run.

## Issue 14, deliver 6: Post-layout linearity and supply rows

The schematic's own IIP3, P1dB, supply-transfer and clock-spur decks (`iip3_bench_short.spice`,
`p1db_bench_short.spice`, `supply_bench.spice`, the 20 ps `spur_bench_short.spice`) run unchanged on the
extracted core: `blocks/lna/bench/pex_nonlin.tcl` has `pex_bench.tcl -cores` write each view's drop-in
`lna_core` (the same text the sp bench uses: fingers grouped into the schematic devices, spiral pi models at
the lead stubs, `.option rshunt=1e12`) and `flow/corners.tcl -sub` swap it in for
`build/lna/sch/lna_core.spice`. Layout as `make layout` gives it on this branch (1959 x 479 um, extraction
with wire R, views n and rc). `make -C blocks/lna/layout lna-pex-nl` (in `make`, from `layout-pex`);
CI: `lna-pex-nl-ci` (in `lna-pex`).

| row (limit) | pre.tt | n.tt | **rc.tt** | pre.ss | n.ss | **rc.ss** | pre.ff | n.ff | **rc.ff** |
|---|---|---|---|---|---|---|---|---|---|
| IIP3, dBm (>= -10) | -5.58 | -5.66 | unmeasured (0.00) | -10.19 | -10.18 | unmeasured (-0.29) | unmeasured | unmeasured | unmeasured (+0.58) |
| IP1dB, dBm (>= -20) | -16.35 | -16.35 | **-12.06** | -19.71 | -19.71 | **-14.24** | -15.32 | -15.32 | **-11.32** |
| supply transfer, dB (<= -30) | -36.19 | -36.20 | **-8.73** | -37.31 | -37.31 | **-9.50** | -35.53 | -35.53 | **-8.01** |
| clock spur, dBm (<= -60) | -68.79 | -68.79 | **-49.60** | -74.48 | -74.48 | **-53.34** | -63.94 | -63.94 | **-44.55** |

(ss = ss_rwcs_cwcs_125C_1.08V, ff = ff_rbcs_cbcs_m40C_1.32V; one run of 2026-12-16, `build/lna/results/pexnl.txt`.)
After layout IP1dB passes at the three corners (margin +5.76 dB at rc.ss) for the wrong reason: the RC core's
gain is low (5.5 GHz: 3.05 / -0.33 / 5.00 dB against 16.6 dB in the schematic at tt; 2.4 GHz: 6.66 dB at
rc.tt). Supply transfer (margin -22 dB at rc.ff) and clock spur (-15.5 dB at rc.ff) miss at every corner.
IIP3 is unmeasured: the deck's own IM3 slope check fails (1.21 / 1.32 / 1.02 dB/dB) because with that low gain
the IM3 at -45 dBm a tone is -123 to -126 dBm, the method's floor at reltol 1e-7; the figure at -40 dBm in
brackets is information only. All in `unmet-figures.txt`.

**How the substitution was proved.** (1) Every generated deck's `lna_core` include is checked to be the
core meant for it and no other (`pex_nonlin.tcl`); planted: a substitution that names the schematic core
(`-plant nosub`) stops the run (in CI). (2) Known answer: the parasitic-free extraction (n) through the same
path, with the same simulator options, gives the schematic's figures (`pex_nl_compare.tcl`): IIP3
-0.080 / +0.008 dB (tt / ss; limit 0.2), IP1dB +0.002 / -0.003 / -0.004 dB (0.2), supply transfer
-0.001 / -0.002 / -0.000 dB (0.5), clock spur -0.002 / -0.002 / -0.001 dB (0.5). At ff the schematic's
two-tone run fails its own slope check (recorded `unmeasured`), so the IIP3 row is compared at tt and ss only.
Planted: the RC core in the n core's place fails (IP1dB +4.29, supply +27.5, spur +19.2 dB at tt). CI holds
the supply and spur rows of this check at tt; `make` all four at the three corners.

**Simulator options on the extracted views** (`pex_nonlin.tcl -opts`, in `cores/VIEW/lna_core_BENCH.spice`,
not in the decks). *Superseded by issue 21 (section at the top).* Session 4 saw the
two-tone deck's trapezoidal run at reltol 1e-7 stop at its first step (`timestep too small`, 4e-14 s) on the r and
rc views and put it down to RC modes of milliohm wires on fF nodes (a wrong reading); it ran the two-tone decks with
`klu method=gear` and the P1dB deck with `klu`. On the layout with the strapped decaps those options stopped at the
first step too, at every RC view and at n.ff (issue 21). The cause is the RF transistor model's start-up and the
linear solves at the steps it forces, not the wires (the C-only view, with no resistor, stops the same way); the
decks on extracted views now run with the schematic benches' own solver and method and `abstol=1e-9`.

**Reduction.** `blocks/lna/bench/pex_kron.tcl` eliminates every node that touches resistors only (no
capacitor, no device, not a port) by the star-mesh transform (a Schur complement: exact at every frequency;
only the 1e-12 S rshunt of those nodes is dropped): rc view 8801 resistors on 5142 nodes -> 3714 on 1231.
Against the full network at rc.tt: supply -8.73127 both (in CI, limit 0.01 dB), spur -49.5994 both,
IP1dB -12.0595 / -12.0603, two-tone at -40 dBm -0.0047 / -0.0017 (both fail the slope check at 1.205).
`pex_reduce -rmin 0.02` (the sp bench's CI form) was not used here: it shorts 2984 resistors (5816 left) and removes no series node, and it is an approximation; the Kron form is exact and removes 3911 nodes.

**Run times** (one core each, on the shared machine at a load of about 16 on 8 cores; s): two-tone 324 (pre) / 306 (n) /
1322 (rc, Kron; 2257 on the full network); P1dB 47 / 37 / 401 (721 full); spur 46 / 45 / 56; supply
1 / 1 / 3 (15 full). The whole `lna-pex-nl` run (36 runs: 4 decks x 3 corners x pre, n, rc) took 61 min on 2 jobs, and 36 min on 3 jobs through `make -C blocks/lna/layout lna-pex-nl` (a second run: every figure equal to 1e-4 dB, every check of the target passed). The
two-tone and P1dB runs on the RC core do not fit the 8 min CI budget even at rc.tt alone (22 + 7 min on
one core): CI (`lna-pex-nl-ci`) holds the supply transfer and clock spur at rc.tt and both CI extremes, the
known answer at tt, the Kron check with its plant (a wrong star-mesh moves the supply figure by +0.026 dB: fails the 0.01 dB limit) and the include plant: 3.0 min on 2 jobs in a `make test-layout` run (48 s known answer, 112 s rc at three corners, 8 + 2 + 2 s checks and plants, plus writing the cores; the whole `test-layout` took 9 min 53 s); IIP3 and IP1dB after layout are held by `make` (`lna-pex-nl`).

**Is the extracted supply path honest?** It sees the wire R: the n view reads the schematic's -36.2 dB, the R
view alone -8.78 dB (rc -8.73). `blocks/lna/bench/pex_supply_r.tcl` gives the DC resistance of the path in
the R view: vdd pin to each feed-resistor (Rfd1/Rfd2 rppd) head 3.48-3.60 ohm (about 1.8 ohm of vdd band and
risers, plus one 1.68 ohm element at the 40 um head), the L4/L6 stub (vdd1/vdd2) to the grouped gate of
Cd1/Cd2 33.3 / 29.7 ohm, the vss pin to their source 2.3 / 2.6 ohm. The decap figures are single Magic
elements: 31.9 / 28.3 ohm from the band riser to the far end of the gencell's gate bars (metal1 0.21 and
0.16 um, metal2 0.29 um, 366 um long: about 55 ohm end to end at the kit's typical sheet R, so fed at one end
and loaded along its length about 18 ohm, R/3), and 2.46 ohm at the decap's source. What-ifs on the rc.tt
core (elements edited in a copy, supply / spur):

| rc.tt core | supply transfer (dB) | clock spur (dBm) |
|---|---|---|
| as extracted | -8.73 | -49.60 |
| decap gate-bar elements at 1/3 (distributed-load estimate) | -14.29 | - |
| decap gate-bar elements shorted | -24.60 | -59.55 |
| every lumped terminal element above shorted (gate bars, decap source, rppd heads) | -33.18 | -67.10 |
| schematic (pre) / no parasitics (n) | -36.19 / -36.20 | -68.79 / -68.79 |

So the miss is the decaps' connection: their 230 pF (0.29 ohm at 2.4 GHz) sit behind 18-32 ohm of gate bar
and 2.5 ohm of source lump, and the rail is not held; even the distributed estimate misses by 16 dB.
For the layout (not changed here: `lna_core.tcl` belongs to the re-centre): strap each decap's gate bar to its
vdd1/vdd2 band along the device (risers every few fingers, or a metal3+ bar over it) and its source straps to
the vss band the same way; then re-run `lna-pex-nl-ci`. How far Magic's lumping of wide device terminals
(these and the current-density artefact at the feed-resistor heads) overstates the R is still open.

## Issue 14, 2026-12-16: RF floorplan, second pass: leads arranged in two dimensions

All figures from `make -C blocks/lna/layout lna-ci` (kit DRC with antenna, kit LVS, guard rings, planted
faults, `lna-pex`, `lna-ir`) on branch fp2; schematic and device sizes unchanged. "Before" is the first pass
below at 74a78a8 **re-measured on this branch**: since that pass the frequency-dependent spiral R was merged,
so its rc.tt row reads 11.45 / 11.58 / 9.79 / -10.90 dB (flatness / S21 peak / NF / S11), not the
11.39 / 12.77 / 9.03 / -11.24 dB printed in the first-pass tables (and S21 peak at rc.ff is 13.94 dB, a
miss that was not recorded).

### What changed

A row of spirals with every lead on its left can bring at most one spiral's leads to a device cluster, but the
chain M1 - M2 - C3 - M3 - M4 needs L1 and L2 at M1, L4 at M2/C3 and L5 at C3/M3, L6 at M4. Two things break
the chain: **mirrored spirals** (Magic `sideways`, leads on the right) and **moving the long wire onto the
cascode nodes** n1 and n3, whose capacitance matters far less (an estimate, not measured: 190 fF on n1 with gm2 of 40-80 mS puts the pole at 34-67 GHz),
instead of the tank nodes.

1. (f6155ac) L4 mirrored: its x1 lead and L5's g3 lead meet at one x, with M2, Rf, Cg, C3 and M3 between
   them. M2 leaves M1: n1 is a 5 um TopMetal1 run at channel level 3 (below every landing run, so that no
   landing drop crosses it) from M1's drain plate to M2's source plate. Rf goes with x1, Cf stays with g1:
   the feedback node rf1 takes the long track. One guard ring per device (M1, M2, M3+M4); the vss pin tab
   is kept off the vdd band's x span.
2. (6afe17a) L6 mirrored at the right end of the bias/decap group; M4, Co and R2 after it at the block's
   right end: x3 is landed within 54 um and rfout sits on the right edge (rfin on the left). n3 is a
   TopMetal1 run like n1 (M4's source reached by a metal5 tab left of the device: M4 is 9.5 um wide and
   its drain landing takes the plate). n1 and n3 keep no metal3 channel track (an intermediate build
   with the 1100 um metal3 track in parallel had 271 fF on n3 and read rc.tt 12.28 / 11.04 / 10.86 dB).
   One guard ring per M1..M4; the g3 antenna diode follows M3.
3. (458557f) Cin's 16 tiles in two rows of 8 (full-width joins), under Lsh instead of 450 um of row.
4. (this commit) the stage-1 decap Cd1 under L4 beside Rfd1 and L4's vdd1 drop; Cd2 stays under L6.
   (rf1 on metal5 instead of metal3 was tried: S11 -9.80 dB at rc.tt, worse; not kept.)

Landed lengths (TopMetal1 run from the lead stack to the farthest target, from the generator's log):

| net | one row (74a78a8) | 2-D arrangement | how |
|---|---|---|---|
| x1 (L4, M2 D, Cg, C3; Rf on its metal3 track) | about 500 um | 97 um | L4 mirrored, M2 moved to the L4/L5 junction |
| g3 (L5, C3 bottom, M3 G) | about 60 um | 85 um | |
| x3 (L6, M4 D, Co) | about 225 um | 54 um | L6 mirrored, M4/Co/R2 after it |
| s1 (L2, M1 S) | about 100 um | 85 um | |
| g1 (L1, M1 G) / g1a (L1, Cin) | 31 / 5 um | 31 / 38 um | Cin in two rows |
| n1 (M1 D - M2 S) | 15 um metal5 bridge | 682 um TopMetal1, 5 um | cascode node: long wire moved here |
| n3 (M3 D - M4 S) | 16 um metal5 bridge | 722 um TopMetal1, 5 um | as n1 |
| rf1 (Cf - Rf) | 11 um | 688 um metal3 track | the feedback pair is split between M1 and x1 |

### Post-layout rows (sp bench, NF at 290 K)

| row (limit) | pre.tt | r.tt before | **r.tt after** | rc.tt before | **rc.tt after** | rc.ss before | **rc.ss after** | rc.ff before | **rc.ff after** |
|---|---|---|---|---|---|---|---|---|---|
| S21 flatness (<= 3 dB) | 2.195 | 5.304 | 5.949 | 11.454 | 10.868 | 10.951 | 10.342 | 11.994 | 11.440 |
| S21 peak (>= 15 dB) | 17.445 | 12.153 | 12.330 | 11.580 | 11.770 | 7.945 | 7.885 | 13.942 | 14.270 |
| NF max (<= 4 dB) | 3.822 | 8.483 | 8.157 | 9.794 | 9.741 | 12.099 | 12.140 | 8.233 | 8.158 |
| S11 max (<= -10 dB) | -10.419 | -10.536 | -10.318 | -10.898 | -9.936 | -11.010 | -10.090 | -10.424 | -9.812 |
| min(K, mu) (> 1) | 1.117 | 1.107 | 1.107 | 1.107 | 1.107 | 1.097 | 1.097 | 1.118 | 1.118 |
| power (<= 12 mW) | 9.601 | 8.999 | 8.945 | 8.999 | 8.945 | 7.402 | 7.351 | 10.844 | 10.778 |

(rc.ss = rc.ss_rwcs_cwcs_125C_1.08V, rc.ff = rc.ff_rbcs_cbcs_m40C_1.32V.) Step by step at rc.tt:

| commit | change | flatness | S21 peak | NF | S11 | min(K,mu) | power mW | area mm2 |
|---|---|---|---|---|---|---|---|---|
| 74a78a8 | one row (re-measured) | 11.454 | 11.580 | 9.794 | -10.898 | 1.107 | 8.999 | 1.174 |
| f6155ac | L4 mirrored, M2 to the L4/L5 junction, n1 run | 10.893 | 12.082 | 9.675 | -10.361 | 1.107 | 8.977 | 1.174 |
| 6afe17a | L6 mirrored, M4/Co/R2 at the right edge, n3 run, no n1/n3 tracks | 10.855 | 11.737 | 9.803 | -10.197 | 1.107 | 8.946 | 1.094 |
| 458557f | Cin in two rows | 11.194 | 11.556 | 9.905 | -10.198 | 1.107 | 8.937 | 1.040 |
| this | Cd1 under L4 | 10.868 | 11.770 | 9.741 | -9.936 | 1.107 | 8.945 | 0.937 |

Area (Magic bounding box): 2513.7 x 467.1 um = 1.174 mm2 -> 1958.6 x 478.6 um = 0.937 mm2 (the GDS with the
spiral IND markers: 1958.6 x 483.6 um, 0.947 mm2): meets the spec row (1.2 mm2), not the issue's 0.8 mm2.

**The result is a negative one for the layout hypothesis of the first pass.** x1's landing went from about
500 um to 97 um and x3's from 225 to 54 um, and x1's capacitance to vss from 78.5 fF to 49 fF, yet rc.tt
flatness moved only 11.45 -> 10.87 dB and S21 peak 11.58 -> 11.77 dB. The first pass's what-if (x1's
extracted C removed: flatness 11.39 -> 6.63 dB) had removed all of x1's layout C, most of which is not run
length. Repeated on this floorplan (458557f, rc.tt 11.19 dB; one net's extracted capacitors removed from the
RC netlist, everything else unchanged): x1 -> 8.49 dB, g3 -> 8.24 dB, x3 -> 10.92 dB (S21 peak within
0.1 dB, NF 9.18 / 9.25 / 9.92 dB). What is left on the tank nodes (lumped-C view, this commit): x1 94 fF
(49 to vss, 21 to n1: M2's drain and source plates side by side, 9 to vcas), g3 64 fF (48 to vss), x3 75 fF
(42 to vss, 13 to rfout, 11 to n3). These are the device plates, the MIM top-plate tabs and stacks, not
the runs; a tank re-centre for them (the schematic, not this task) or lighter plates on M2/M4 is next.
S11 got worse (-10.90 -> -9.94 dB at rc.tt): splitting the feedback pair puts 688 um of rf1 (77 fF) behind
Rf; S11 now misses at rc.tt (-0.064 dB) and rc.ff (-0.188 dB).

### Spiral coupling (blocks/spiral/coupling.tcl, mirrored cells now taken; docs/spiral-coupling.txt)

| pair | one row: gap, k | 2-D arrangement: gap, k |
|---|---|---|
| L4-L5 | 36 um, -0.027 | 68 um, +0.017 |
| L5-L6 | 38 um, -0.027 | 271 um, +0.003 |
| L2-L4 | 41 um, -0.020 | 184 um, +0.003 |
| Lsh-L1 | 50 um, -0.010 | 50 um, -0.010 |
| L1-L2 | 136 um, -0.002 | 57 um, -0.008 |

(gap: flat-to-flat along the line of centres; the sign follows the mirrored winding; the others below
0.004.) The largest |k| is 0.017 (was 0.027), L4-L5, whose leads meet by design: moving them apart
lengthens x1 and g3 one for one (about 50 um more for |k| < 0.01). Lsh-L1 sits at the bound (0.0100).
The intermediate commits had L2-L4 at 25 um (k +0.028) until Cd1 widened the L4 group.

### IR drop and current density (R-only op point, ff_rtyp_ctyp_125C_1.32V)

| supply net | reference | one row (first pass) | 2-D arrangement | at |
|---|---|---|---|---|
| vss | pin | 6.46 mV | 6.54 mV | M3 source |
| vdd1 | its source node (Rfd1 head) | 7.44 mV | 7.27 mV | L4 lead |
| vdd2 | its source node (Rfd2 head) | 2.26 mV | 2.10 mV | L6 lead |

IR drop passes (limit 12 mV; margin 4.7 mV). Current density fails as before on the same 12 feed-resistor
head elements (worst 440.7 %, Rfd1's heads; the extraction's lumping of the 40 um head, first pass below);
`lna-ir` holds it as `IR_DROP PASS JMAX FAIL`. The n1/n3 runs (5 um TopMetal1) are among the wires check_jmax holds within the kit figure.

### Open (deliver 5)

- Tank-node C of the device plates and cap stacks (above) and a schematic re-centre for it: flatness,
  S21 peak and NF still miss at every post-layout view.
- S11: the rf1 track (Cf at M1, Rf at x1); a Cf that sits at x1 with g1 reached by a TopMetal1 landing
  run, or a re-centred Rf/Cf.
- Area 0.937 mm2 against 0.8: the device row is about 1650 um of devices in one row (Cd1 and Cd2 are
  380 um each); the space above Cd2 and the bias devices (between L5 and L6) is empty. Folding the decaps
  (two rows) or putting them in that space is the next step.
- |k| up to 0.028 (L2-L4, L4-L5).
- Current density: the Rfd head lumping (as in the first pass).

## Issue 14, 2026-12-16: RF floorplan, first pass (one row of spirals)

All figures from `make -C blocks/lna/layout lna lna-pex lna-ir` on branch fp (the generator
`blocks/lna/layout/lna_core.tcl`; schematic and device sizes unchanged). Each step below was committed
on its own with kit DRC (full deck with antenna, density left to the tile) clean and kit LVS matching.
The issue-13 section below is the starting point ("before").

### What changed in the layout

1. **Supply and ground bands** (step 1). No supply net runs in the channel any more. Under the device
   row: vdd2 (TopMetal1, 20 um), vdd1 (TopMetal1, 20 um), vss (TopMetal2, 28 um), vdd (TopMetal1,
   12 um, on the block's bottom edge), each spanning its own connections. Every supply terminal drops
   to its band on metal4 (a 0.6 um riser for bias devices, a plate over the source strap with a via3
   row for M3 and the decaps, an 8 um riser for the 40 um feed-resistor heads, a 2 um riser for cap
   tabs) and a via stack 4-6 (4-7 for vss). Spiral leads on supply nets (L2 and Lsh to vss, L4 to vdd1,
   L6 to vdd2) drop on 10 um TopMetal2 straight to their band. Band widths: the kit's current density
   (SG13G2_os_process_spec.pdf 2.15: TopMetal1 15 mA/um, TopMetal2 16 mA/um at 105 C) would allow
   well under 1 um for 10 mA; the widths are set by the 12 mV budget instead (20 um TopMetal1 =
   0.9 mohm/um) and stay under the kit's 30 um no-slit width (Slt.c). vdd and vss pins sit on the
   bottom edge (vdd between the feed resistors, vss on a TopMetal2 tab between L2's ground lead and
   M3's source). In step 2 the feed resistors Rfd1 and Rfd2 moved next to L4 and L6 (vdd1 drop
   12.1 -> 7.3 mV once the bias current was back).
2. **RF device plates and cascode bridges** (step 2). A metal4 plate over each RF device's drain strap
   (upper half) or source strap (lower half), joined by a via3 row: the strap current leaves through the
   plate, not along 0.6 um of metal3 to one pad. n1 (M1 drain to M2 source) and n3 (M3 to M4) are
   bridged on metal5 between the neighbouring plates instead of going through the channel. Before
   this, at the ff/125 C op point, s1 dropped 93 mV between M1 and the L2 lead, n1 114 mV and n3 107 mV,
   and the bias current was 57 % of the schematic's.
3. **Spiral leads landed on their devices** (step 2 and after): a TopMetal1 run (5 um; 10 um for s1,
   2 um for x1 and x3, whose resistance does not matter and whose capacitance does)
   from the lead's stack down into the channel and onto the targets: L2's s1 lead onto M1's source plate
   (extended 5 um below the row for a TopVia1 stack), L4's x1 lead onto M2's drain plate and the top
   plates of Cg and C3, L6's x3 lead onto M4's drain plate and Co, L1's g1 lead onto M1's gate (stack
   left of the gate pad), L5's g3 lead onto M3's gate, L1's g1a lead onto Cin's bottom-plate tab. Landed
   leads and landed cap top plates keep no riser or pad in the channel; the other spiral risers are 3 um
   metal5 (were 1 um, about 9 ohm each). L1 moved next to M1 (group 1), C3 next to L5/M3 (group 3).
4. **Guard rings** around M1/M2 and around M3/M4, both on vss (check_guard and the kit-LVS ring net now
   hold all four; the g3 antenna diode moved outside the M3/M4 ring). Cin/Co tiles joined full height.

### Post-layout rows, before and after (sp bench, NF at 290 K)

| row (limit) | pre.tt | before r.tt | **after r.tt** | before rc.tt | **after rc.tt** | before rc.ss_rwcs_cwcs_125C_1.08V | **after** | before rc.ff_rbcs_cbcs_m40C_1.32V | **after** |
|---|---|---|---|---|---|---|---|---|---|
| S21 flatness 2.4-5.9 GHz (<= 3 dB) | 2.099 | 3.680 | 5.703 | 16.417 | 11.394 | 15.735 | 10.832 | 17.266 | 11.988 |
| S21 peak (>= 15 dB) | 18.570 | -31.928 | 13.134 | -25.964 | 12.772 | -27.971 | 9.086 | -24.972 | 15.178 |
| NF max (<= 4 dB) | 3.186 | 36.019 | 7.956 | 43.065 | 9.030 | 45.533 | 11.254 | 41.852 | 7.528 |
| S11 max (<= -10 dB) | -10.761 | -6.225 | -10.806 | -7.351 | -11.236 | -7.480 | -11.184 | -7.204 | -10.862 |
| min(K, mu) (> 1) | 1.111 | 1.100 | 1.107 | 1.100 | 1.107 | 1.091 | 1.097 | 1.110 | 1.118 |
| power (<= 12 mW) | 9.601 | 3.221 | 8.999 | 3.221 | 8.999 | 2.404 | 7.401 | 4.237 | 10.843 |

Step by step at rc.tt (flatness / S21 peak / NF / S11 / min(K, mu) / power):

| commit | change | flatness | S21 peak | NF | S11 | min(K,mu) | power mW |
|---|---|---|---|---|---|---|---|
| (issue 13) | one channel of 1 um tracks | 16.417 | -25.964 | 43.065 | -7.351 | 1.100 | 3.221 |
| 2e3452a | supply bands | 8.510 | -2.569 | 18.400 | -7.039 | 1.107 | 5.435 |
| 9d02242 | plates, bridges, landed leads, 3 um risers | 12.691 | 11.047 | 10.476 | -9.587 | 1.107 | 8.900 |
| be7b4b3 | M3/M4 guard ring | 12.897 | 11.523 | 10.500 | -9.606 | 1.107 | 8.899 |
| d5ab6c5 | 10 um s1 landing, full-height tile joins | 12.925 | 11.676 | 10.385 | -9.683 | 1.107 | 9.000 |
| 4182feb | g1a landed on Cin | 12.968 | 12.510 | 9.559 | -10.868 | 1.107 | 9.000 |
| 01cf731 | landed caps leave the channel (a spec-index slip since 9d02242 had kept x1's 505 um and x3's 226 um channel tracks) | 12.070 | 12.736 | 9.207 | -11.092 | 1.107 | 9.000 |
| 907e614 | x1/x3 landing runs 2 um (were 5 um) | 11.394 | 12.772 | 9.030 | -11.236 | 1.107 | 8.999 |

(The flatness number grows from step 1 to step 2 because the band gain came back: a response 25 dB
down is flat; it is the same tank detuning, now with gain.) S11 and power now meet at rc.tt, both CI
extremes and r.tt, and S21 peak meets at rc.ff_rbcs_cbcs_m40C_1.32V (15.18 dB, margin +0.18 dB);
min(K, mu) was never at risk (margin +0.097 at rc.ss). Flatness and NF miss at every held view and
corner, S21 peak at rc.tt (-2.23 dB), rc.ss (-5.91 dB) and r.tt (-1.87 dB): 11 misses, recorded with
these numbers in `unmet-figures.txt` (were 16: the four S11 misses and S21 at rc.ff are gone).

### IR drop and current density (R-only op point, ff_rtyp_ctyp_125C_1.32V, 11.91 mW; was 4.54; schematic 12.73)

| supply net | reference | before | after | at |
|---|---|---|---|---|
| vss | pin | 120.40 mV | 6.46 mV | M3 source |
| vdd1 | its source node (Rfd1 head) | 221.46 mV | 7.44 mV | L4 lead |
| vdd2 | its source node (Rfd2 head) | 80.41 mV | 2.26 mV | L6 lead |

IR drop passes (limit 12 mV, 1 % of 1.2 V). Current density still fails: 12 resistors over the kit
figures (check_jmax as merged from issue 13, with via stacks held by cut count), all of the same kind:
the element between a feed-resistor head's extracted terminal and the riser, one per head
(Rfd1's four vdd1 heads 431-444 %, its four vdd heads 130-135 %, Rfd2's four vdd2 heads 168-173 %).
Each is 1.24 ohm (1.68 ohm on the vdd side), matched to "0.36 um metal1, 4 um". Evidence that it is
the extraction's lumping of the head and not a wire of the layout: the kit rppd cell has one via1 row
over the full 40 um head (its .mag: via1 -19.93..19.93 um), so the head current goes up through via1
along the whole width; Magic gives the whole head one terminal point and one connection point 3.75 um
apart, and the element between them barely follows the drawn riser (1.68 ohm with the riser 6.25 um off
centre, 1.24 ohm with it centred on the head). The check is left failing and `lna-ir` holds it as
`IR_DROP PASS JMAX FAIL` (it was `IR_DROP FAIL JMAX FAIL`); the fix belongs in the check (device-internal
pieces of kit resistor heads) or in a split head, not in a limit. Every wire the layout draws on the
supply nets is within the kit figures.

### What the rest of the gap is (measured, R-only view at tt)

Setting one net's extracted resistors to 1 mohm in the r.tt deck (fingers grouped, everything else
unchanged), one net at a time, at be7b4b3 (S21 peak 12.25 dB, NF 8.89 dB):
vb2 (L5's cold end to Rb2/Cb2) +1.26 dB S21; g1a +1.22 dB, NF -1.22 dB, S11 -1.9 dB (then landed on
Cin: 4182feb); vss +0.99 dB; rfin +0.79 dB, NF -0.79 dB; s1 +0.76 dB and +0.82 mW; g3 +0.58 dB;
vdd1/vdd2/vdd +0.37 dB; n1 and n3 +0.35 dB. No single net holds the rest: it is the sum of the
spiral-to-device distances of a single spiral row (100-270 um each).

Capacitance (RC view at tt, one net's extracted capacitors removed, final layout): x1 takes the
flatness from 11.39 to 6.63 dB (S21 12.62, NF 8.17 dB), g3 to 8.67 dB, x3 to 11.07 dB; every other
net moves it by less than 0.5 dB. x1 couples 78.5 fF to vss (substrate) against 36.5 fF before this
issue (lumped-C view): the 2 um TopMetal1 run from M2's drain to C3 (about 500 um) and its three drops;
at 5 um width it was 128 fF (moving the run over empty area changed nothing: it is substrate and
fringe capacitance, not coupling to the channel). R-only flatness is 5.7 dB, RC 11.4 dB: the interstage
tank is detuned by that C. A schematic re-centre is not done here (the schematic is the drawn-schematic
helper's). What it would need, measured: the tank at x1 retuned for about 40 fF more layout C (g3's
41 fF is as before), which at best brings the RC flatness towards the R-only 5.7 dB, still over the
3 dB limit because of the remaining series resistance; or a floorplan that puts M2, C3 and L4's lead
together (not possible with the spirals in one row: x1 spans M2, L4 and C3 across L4's 275 um).

### Not done (deliver 5 items still open)

- Spirals still in one row (six spirals, 2515 x 467 um = 1.17 mm2, over the 0.8 mm2 target): the
  two-dimensional arrangement (spirals around their devices) was not reached. x1 is landed by about
  500 um of TopMetal1 run (M2 at x 554 um, L4's lead, Cg, C3 at x 1052 um), x3 by 225 um (M4 to Co):
  the "at most 100 um of wire" goal holds for s1 (run about 100 um, channel piece 52 um), g3 (run
  about 60 um), g1a (landed at the Cin tab), not for x1 and x3; g1 keeps a 121 um channel track for Cf
  and Rb1 beside its landing.

## Issue 13, 2026-12-16: extraction that keeps the wire resistance (before the RF floorplan)

All figures below come from `make -C blocks/lna/layout lna lna-pex lna-ir lna-pex-speed` on the layout at
this commit (the fourth floorplan plus two antenna diodes). Every table that stood in this file before
(first to fourth floorplans) was measured on netlists in which Magic's `ext2spice` had joined every named
point of a net into one node, so the resistance from pins, spiral leads and device terminals to each
other was missing (a 1.5 mm supply track read about 0.1 ohm); those tables are withdrawn (git history
keeps them). What changed in the flow (flow/README.md, "Parasitic extraction that keeps wire resistance"):

- one name per net after flattening (`flow/pex_labels.tcl`): the test structure's 790-square metal3 line
  reads 69.52 ohm against 69.52 ohm from the kit's 88 mohm/sq (0.00 %), the fork 14.96 / 22.00 / 27.28
  ohm (0.00 %); the merged flow reads 0.00 ohm on all four and is held failing (`make test`);
- extracted fingers grouped back into the schematic's devices (`flow/pex_group.tcl`): the gate-resistance
  model is the schematic's. The parasitic-free layout (`n`) against the schematic at tt: flatness +0.003,
  S21 peak +0.002, NF -0.006, S11 -0.001 dB, min(K, mu) -0.01 %, power 0.000 %. The split into single
  fingers used before (`split`) gives flatness 4.25 dB (+2.15) on the schematic alone: that, not the
  layout, was the old "R-only flatness 3.59 dB" step;
- NF referred to a 290 K source (F290 = 1 + (F_T - 1) T/290, in `pex_bench.tcl`).

### Post-layout rows (sp bench, NF at 290 K)

| row (limit) | pre.tt | n.tt | r.tt | rc.tt | rc.ss_rwcs_cwcs_125C_1.08V | rc.ff_rbcs_cbcs_m40C_1.32V |
|---|---|---|---|---|---|---|
| S21 flatness 2.4-5.9 GHz (<= 3 dB) | 2.099 | 2.102 | 3.680 | 16.417 | 15.735 | 17.266 |
| S21 peak (>= 15 dB) | 18.570 | 18.572 | -31.928 | -25.964 | -27.971 | -24.972 |
| NF max (<= 4 dB) | 3.186 | 3.181 | 36.019 | 43.065 | 45.533 | 41.852 |
| S11 max (<= -10 dB) | -10.761 | -10.762 | -6.225 | -7.351 | -7.480 | -7.204 |
| min(K, mu) (> 1) | 1.111 | 1.111 | 1.100 | 1.100 | 1.091 | 1.110 |
| power (<= 12 mW) | 9.601 | 9.601 | 3.221 | 3.221 | 2.404 | 4.237 |

With the wire resistance in the netlist the LNA does not amplify: S21 peaks at -26 dB (RC, tt), and the
supply current falls to a third. Flatness, S21 peak, NF and S11 miss at every held view and corner; the
16 misses are recorded with these numbers in `unmet-figures.txt` (rows `rc.tt`,
`rc.ss_rwcs_cwcs_125C_1.08V`, `rc.ff_rbcs_cbcs_m40C_1.32V`, `r.tt`), and `make test` holds them.

### Why: IR drop and current density (R-only op point, ff_rtyp_ctyp_125C_1.32V, 4.54 mW)

`blocks/lna/layout/lna_ir.tcl` (limit 12 mV = 1 % of 1.2 V to any RF device terminal, as it was held then; since
issue 28 to every point where DC current leaves each supply net, top section; current against the
kit's maximum current density, SG13G2_os_process_spec.pdf 2.15, figures for 11 years at 105 C):

| supply net | reference | worst drop | at |
|---|---|---|---|
| vss | pin | 120.40 mV | M3 source |
| vdd1 | its highest node (Rfd1 side), 0.857 V | 221.46 mV | L4 lead (M2's load) |
| vdd2 | its highest node (Rfd2 side), 0.848 V | 80.41 mV | L6 lead (M4's load) |
| vdd | pin, 1.320 V | no RF device on it | (pin to vdd1's source: 463 mV, of which 425 mV on the track) |

| wire (extracted resistor) | metal, width | R | current | kit limit | |
|---|---|---|---|---|---|
| vdd track, 1492.8 um | metal3, 1.0 um | 131.39 ohm | 3.241 mA | 2.0 mA | 162 % |
| vdd riser to the feed resistors, 60.8 um | metal4, 0.6 um | 11.08 ohm | 2.364 mA | 1.2 mA | 197 % |
| vdd1 riser from the feed resistors, 84.3 um | metal4, 0.6 um | 14.53 ohm | 2.364 mA | 1.2 mA | 197 % |
| vdd1 track, 483.1 um and 418.4 um (two pieces) | metal3, 1.0 um | 42.51 and 42.90 ohm | 2.110 mA | 2.0 mA | 106 % |
| vss track, 572.4 um | metal3, 1.0 um | 50.40 ohm | 1.226 mA | 2.0 mA | 61 % |

Seven resistors exceed the kit's figures: the vdd track, the two pieces of the vdd1 track and four
pieces of the 0.6 um metal4 risers to and from the feed resistors (61 um, 84 um and two 3 um); 73 wire and via resistors were held, 50 not resolved to one
metal or via (in-device pieces from a strap to a finger terminal, which cross several layers). The vdd track alone (131 ohm for 1.5 mm of 1 um
metal3, as the review estimated) takes 0.43 V of the 1.32 V supply. The check's own proof
(`blocks/lna/layout/irtest.tcl`): a 4 um strap 4.40 / 6.66 mV and 78.9 % of the limit (pass), the same
strap narrowed to 0.3 um 15.84 mV and 157 % of IMAXM3 (fail).

### Antenna (kit layout rules 7.1, now in every DRC run)

Today's layout before this issue: 23 markers, all Ant.b (TopMetal2 17, Metal4 2, Metal5 2, TopMetal1 2):
15 on M3's gate fingers (net g3: the L5 spiral on TopMetal2, C3 and the tracks, no diffusion on the net)
and the rest on Mpi/Mni (net bias_en, the port track). Fixed in the generator: an n+ protection diode
(1.2 x 1.2 um n+ island in its own p+ ring, `lay::antdiode`) on g3 and on bias_en. Kit DRC with
antenna clean, kit LVS match; the planted build without the diodes (`lna-fault-ant`) fails Ant.b. The
diodes are layout-only (the kit LVS extracts no device from a plain n+ island); about 1.4 um2 of n+
junction on each net, not in the schematic.

### Guard ring on the right net

The M1/M2 ring's contact is probed in the kit's KLayout LVS database (`guard_net.py`): layout net vss,
paired with schematic VSS, pair status Match. A ring tied to s1 instead (`lna-fault-ringnet`) still passes
Magic's ring check (in Magic the spirals are metal, so s1, rfin and vss are one node) and fails here
(layout net s1, pair Mismatch).

### Speed of the post-layout bench (RC view at tt, one core each, one run of `lna-pex-speed`)

| form | time |
|---|---|
| every extracted finger its own device (323 instances, as before this issue; without its .noise copy) | 107.5 s |
| fingers grouped, full network (3200 resistors, 1183 capacitors), 71 + 133 frequencies (the CI form) | 1.0 s |
| fingers grouped, reduced network (138 resistors under 0.05 ohm shorted: 3062), 36 + 34 frequencies | 0.8 s |

The time went into the 323 single-finger NQS device instances, not the resistor network. Reduced against
full at rc.tt: flatness -0.005, S21 peak +0.007, NF -0.011, S11 -0.002 dB, min(K, mu) 0.000 %, power
0.004 % (all within 0.1 dB); CI runs the full form.

### What it takes (for the redesign issue)

Supply and ground must not run as 1 um metal3 channel tracks: the 12 mV budget at about 8 mA allows about
1.5 ohm from the pin to any RF device (issue 28: to any point where DC current leaves the net, top section), i.e. under 17 squares of metal3 or about 85 squares of TopMetal1
(18 mohm/sq), and the current needs at least 4 um of metal3 or 0.6 um of TopMetal1 per 8 mA (kit 2.15).
The RF ground of M3's source and of the output shunt must be a local plane, not the channel.
