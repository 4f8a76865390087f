# LNA extraction study (build-order step 7): pre-layout vs R-only vs RC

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

`blocks/lna/layout/lna_ir.tcl` (limit 12 mV = 1 % of 1.2 V to any RF device terminal; current against the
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
1.5 ohm from the pin to any RF device, i.e. under 17 squares of metal3 or about 85 squares of TopMetal1
(18 mohm/sq), and the current needs at least 4 um of metal3 or 0.6 um of TopMetal1 per 8 mA (kit 2.15).
The RF ground of M3's source and of the output shunt must be a local plane, not the channel.
