# T/R switch and bypass gain step (issue 16, Phase 2)

Block: `blocks/trsw/` (schematic, benches, spec table, layout trial). Hand analysis:
`docs/trsw-analysis.md`. Rows and reasons: `blocks/trsw/spec.tcl`, `docs/spec-decision.md` (Phase 2).
Datasheet tables: `docs/trsw-datasheet.md` (written by `make trsw`), Monte Carlo: `docs/trsw-mc.md`.
Every figure here comes from a bench that ran on this branch; NF is referenced to 290 K.

## Design in one paragraph
Series-shunt switch of thin-oxide sg13_lv_nmos (Ron x Coff 116 fs against 452 fs for sg13_hv_nmos at
the chip's 1.2 V gate drive; measured on the kit models, `analysis/trsw/device_ac.spice`). The channels
sit at 0 V (no DC blocks; the antenna, the PA output and the LNA input are DC-grounded), gates switch
between 0 and 1.2 V through 20 kohm. At +10 dBm the antenna swings 1 V: the arm that is off during TX
(RX series) and the bypass arm are stacks of two (0.5 V per device, Vgs 0.25 V below Vt), and every
arm that swings with the antenna sits in an isolated p-well (kit isolbox) with its body and its deep
n-well on 20 kohm, so that junctions do not forward-bias and the body follows the channel.
The bypass step (issue 16, session 4) has its own output stage in the block: an output switch MSO
(100 um) between the LNA's output (pin `lout`) and the receive chain's output (new pin `rxout`), on in
receive and off in TX and bypass, so that the LNA's bias-off output network no longer shunts the bypass;
the bypass arm lands on `rxout` and, with a shunt leg there (20 um switch MBS + 101.7 ohm rppd, on in
bypass only), forms an L-pad that puts the step mid-window with the antenna matched.

## From the hand analysis to the drawn sizes
| arm | hand analysis | schematic | reason |
|---|---|---|---|
| TX series | 150 um | 100 um | off in RX, its drain-source capacitance loads the antenna: post-layout RX S11 |
| RX series | 2 x 300 um | 2 x 240 um | RX S11 at 5.9 GHz in the schematic (-10.4 dB with 2 x 300 and the first bypass arm); 2 x 200 um until the post-layout fix of this session: with the wiring resistance kept, rc.ss RX IL 1.56 dB (200) against 1.41 dB (240) |
| RX shunt | 60 um | 40 um | isolation keeps > 13 dB of margin |
| bypass | -- | 2 x 100 um + 12.6 ohm (rppd 20 x 0.7 um) | first version 2 x 200 um: post-layout RX S11 -9.5 dB; rppd 16.5 ohm until session 4 (the step then sat at -2.3 dB with the output switch) |
| output switch MSO (lout -> rxout) | -- | 100 um (20 x 5 um), body on the substrate, gate from grx through 20 kohm (RGSO) | sized by the bench study (issue 16 session 3); the width sweep below: wider costs less in receive, more capacitance on the bypass node |
| bypass shunt leg at rxout | L-pad: 112 ohm for -4 dB (`docs/trsw-analysis.md`) | MBS 20 um (gate from bypen through 20 kohm, RGBS) + rppd RBS 101.7 ohm (4 x 1.3 um) to vss | set on the schematic sweep below (-3.9 dB at tt); the device capacitances and, after layout, the wiring add loss |
| TX gate drive | txen through 20 kohm | txen - 20 kohm (RGA) - gx - 20 kohm (RGTX) - gate; gx - 6 x 73.6 kohm rhigh - vss | the on TX gate sits at 0.956 x vdd: device-voltage row at the 1.32 V corners (below) |
The lumped model has no drain-source metal coupling; the extraction finds about 0.18 fF per um of
device width between drain and source metal (35 fF on a 200 um device), the same order as the device's
own Coff (0.32 fF/um with the body floated). After layout, the antenna node carries the off arms'
Coff plus this coupling, which sets the RX return loss at 5.9 GHz: the arms that are off in RX (TX and
bypass) were made smaller.

## Why the isolated wells, in numbers (tt, first sizes: TX 150 um, bypass 2 x 200 um; bodies on the substrate instead)
| row | isolated wells (design) | bodies grounded |
|---|---|---|
| RX IL | 0.754 dB | 1.095 dB |
| antenna S11, RX | -15.1 dB | -9.6 dB (fails) |
| TX P1dB (short sweep) | > +16 dBm (0.38 dB compression at +16) | +11.3 dBm |
| device voltage ratio at +10 dBm | 0.92 | 1.31 (fails: on TX device gate-body 2.16 V) |

A first version with the deep n-wells tied straight to vdd gave 1.90 V gate-body on the on TX device
(ratio 1.15): the p-well/deep-n-well capacitance held the body at AC ground. Floating the deep n-well
on 20 kohm puts that capacitance in series with the n-well/substrate one: 1.52 V (ratio 0.92). This
case is the planted fault `test-trsw-faults` holds (the device-voltage row must fail on it).

## Kit model issue met (isolbox)
With the isolated p-well on a resistor, ngspice's operating point converged to an unphysical second
solution (p-well near -8.5 V, 0.4 mA through the body resistor into the model's perimeter diode, whose
current at that bias is about -1e32 A in `show`). Every bench sets `.nodeset` of the p-wells to 0 V and of
the deep n-wells to the supply; a corner where that was missing (ff, -40 C) aborted the transient at
the first time point. The model's own header limits it to reverse bias and "initial model".

## Measured, schematic (session 4: output switch and L-pad; 57-corner run of the short benches, `make trsw-corners`, 47 min on 2 jobs on a loaded machine)
| row | limit | tt | ss_rwcs_cwcs_125C_1.08V | ff_rbcs_cbcs_m40C_1.32V | worst of 57 (corner) | margin |
|---|---|---|---|---|---|---|
| RX IL (dB) | <= 1.5 | 0.598 | 0.814 | 0.515 | 0.854 (ss_rbcs_cbcs_125C_1.08V) | 0.65 |
| TX IL (dB) | <= 1.5 | 0.641 | 0.922 | 0.529 | 0.946 (ss_rbcs_cbcs_125C_1.08V) | 0.55 |
| isolation PA -> LNA in, TX (dB) | >= 25 | 39.15 | 36.53 | 40.32 | 36.53 (ss_rwcs_cbcs_125C_1.08V) | 11.5 |
| antenna S11, RX (dB) | <= -10 | -16.98 | -16.54 | -17.54 | -16.54 (ss_rwcs_cbcs_125C_1.08V) | 6.5 |
| antenna S11, TX (dB) | <= -10 | -18.73 | -17.43 | -19.52 | -17.43 (ss_rwcs_cbcs_125C_1.08V) | 7.4 |
| TX P1dB (dBm) | >= 10 | > 16 | > 16 | > 16 | > 16 (lower bound: last swept power) | > 6 |
| device voltage / 1.65 V at +10 dBm (eight RF devices) | <= 1 | 0.916 | 0.817 | 0.989 | 0.991 (ff_rtyp_ctyp_27C_1.32V) | 0.009 |
| bypass gain, lower edge (dB) | >= -6 | -3.92 | -4.22 | -3.85 | -4.29 (ss_rbcs_cbcs_125C_1.08V) | 1.71 |
| bypass gain, upper edge (dB) | <= -2 | -3.80 | -4.08 | -3.74 | -3.64 (ff_rwcs_cbcs_m40C_1.32V) | 1.64 |
| bypass S11 (dB) | <= -10 | -15.09 | -13.23 | -16.30 | -13.23 (ss_rwcs_cwcs_125C_1.08V) | 3.23 |
| bypass IIP3 (dBm, short: 5.50/5.60 GHz, at rxout) | >= 5 | 34.18 | 28.87 | 37.43 | 24.88 (ff_rtyp_ctyp_125C_1.08V) | 19.9 |
| switching time (ns) | <= 1000 | 9.21 | 9.46 | 9.45 | 15.0 (ff_rwcs_cbcs_m40C_1.32V) | 985 |

Every row passes at all 57 corners in the schematic; the bypass rows, recorded misses until session 4
(lower edge worst -10.98 dB), now sit 1.6-1.7 dB inside both edges. The switch-only rows are those of
session 3 to the third decimal (the output switch and the shunt leg sit behind the bypass arm, which is
off in RX and TX); the output switch and the shunt switch see at most 7 mV per terminal pair at +10 dBm
in TX (p1db bench). Session 3 (before the output switch), same rows: bypass lower edge -8.77 dB at tt,
worst -10.98; upper edge -2.98 / -2.74; bypass S11 -14.11 / -12.27; bypass IIP3 37.75 / 24.32 dBm.

Before session 3 (RX 2 x 200 um, gate at vdd): RX IL tt 0.680, worst 0.976; TX IL tt 0.602; isolation
tt 41.1; device voltage worst 1.028 (16 recorded misses); switching 7.3 ns at tt.

Monte Carlo, 30 runs (process and mismatch, tt, `make trsw-mc`, `docs/trsw-mc.md`, session 4): every row
30/30; RX IL 0.602 +- 0.020 dB (max 0.647), TX IL 0.645 +- 0.029 dB (max 0.703), isolation 39.1 +- 0.3 dB,
bypass lower edge -3.93 +- 0.03 dB (worst -3.99), upper edge -3.81 +- 0.03 dB (worst -3.74), bypass S11
-15.06 +- 0.23 dB (worst -14.57). The 10-run set of `make test-trsw` is the first third of it.

Device voltage (issue 16 task 3): the worst pair is the on TX device's gate to its (floated) body: with
the gate at the supply the body follows the channel only partly (its isolated well's capacitance to the
substrate holds it back), so the pair reached 1.69 V at the 1.32 V supply (ratio 1.028 at
ff_rtyp_ctyp_27C_1.32V, a recorded miss at the 16 corners with a 1.32 V supply). Options, measured
(schematic, short P1dB bench, +10 dBm):

| option | vmax ratio ff_rtyp_ctyp_27C_1.32V | vmax ratio tt | TX IL tt / ss (dB) | RX IL tt / ss (dB) | cost |
|---|---|---|---|---|---|
| gate at vdd through 20 kohm (before) | 1.028 | 0.949 | 0.610 / 0.865 | 0.599 / 0.815 | |
| TX body tied to its source (earlier session) | 0.83 | | | post-layout RC 1.51 at ss (old layout) | junction and well C on the antenna: RX loss |
| divider at the gate: rhigh 300 kohm gate-vss (l = 100 um) | 0.960 | 0.885 | 0.666 / 0.961 | 0.600 / 0.816 | the gate node runs to the divider at the row end: post-layout RX S11 -10.68 dB (against -10.95) and TX IL 1.114 dB at tt (against 1.037) |
| same, 450 kohm (l = 150 um) | 0.969 | 0.892 | 0.651 / 0.931 | 0.600 / 0.816 | as above |
| **divider ahead of the gate resistor (drawn)**: txen - RGA 20 kohm - gx - RGTX 20 kohm - gate; gx - 6 x 73.6 kohm rhigh - vss (gate at 0.956 vdd) | **0.991** | 0.916 | 0.641 / 0.923 | 0.599 / 0.815 | the gate keeps 20 kohm + 19.5 kohm to AC ground; 2.6 uA from txen in TX |

The drawn option leaves the RX rows untouched (RX IL and S11 equal to 0.001 dB) and costs TX IL
0.03-0.06 dB. Over the 57 corners the row now passes everywhere: worst 0.991 at ff_rtyp_ctyp_27C_1.32V
(margin 0.009; ff_rbcs_cbcs_m40C_1.32V 0.989, tt 0.916), so the 16 recorded rows are removed. The margin is thin: a larger divider
ratio buys more (0.960 with the gate tapped directly) at a TX IL cost at ss; stacking the TX arm (two
devices, each seeing half the swing) would remove the issue at the price of four times the TX arm's
width for the same on-resistance -- not tried here.

Full forms at tt: bypass IIP3 with 5.50/5.51 GHz tones 35.5 dBm (IM3 81 dB below the tones at -5 dBm
each; the DFT returns the source tone amplitude 0.3556 V against 0.3557 V on paper). The
P1dB sweep stops at +16 dBm: beyond it the transient does not converge at ss/125 C (2.5 V peak at
+18 dBm, 1.5 x the rating), so the row is a lower bound (compression at +16 dBm 0.38-0.49 dB).

Method checks: the device bench returns an ideal 6.2 ohm and 18.7 fF exactly; the switching bench
returns 23.19 ns for a known 1 - exp(-t/10 ns) envelope (paper: 23.03 ns, the difference is the crest
sampling of one RF period).

## Receive chain with the LNA (`chain_bench.spice`, `chain_tx_bench.spice`; schematic, session 4: the output switch in the chain, 57-corner run; the LNA as it stands on this branch)
The chain is antenna -> switch (RX) -> LNA -> output switch (lout -> rxout) -> 50 ohm. The bench also
runs the same chain with the output switch shorted by an ideal 1 mohm (bench only): the difference is
the output switch's cost in receive (with it shorted the chain reads 14.79 dB minimum gain at tt,
session 3's chain without an output switch read 14.78 dB: the method holds).

| figure | tt | ss_rwcs_cwcs_125C_1.08V | ff_rbcs_cbcs_m40C_1.32V | worst of 57 (corner) |
|---|---|---|---|---|
| LNA alone, max NF in band (290 K) | 3.82 dB | 5.32 dB | 2.87 dB | |
| switch (RX) + LNA + output switch, max NF (290 K) | 4.42 dB | 6.23 dB | 3.33 dB | 6.29 dB (ss_rbcs_cwcs_125C_1.08V) |
| NF added by the switch and the output switch, worst frequency | 0.66 dB | 1.03 dB | 0.49 dB | 1.07 dB (ss_rbcs_cwcs_125C_1.08V) |
| of which the output switch | 0.02 dB | 0.06 dB | 0.01 dB | 0.07 dB (ss_rwcs_cbcs_125C_1.08V) |
| chain gain, min in band | 14.02 dB | 10.35 dB | 15.85 dB | 9.88 dB (ss_rbcs_cbcs_125C_1.08V) |
| gain lost to the switch and the output switch, worst frequency | 1.24 dB | 1.64 dB | 1.12 dB | 1.91 dB (ss_rbcs_cbcs_125C_1.08V) |
| of which the output switch | 0.77 dB | 1.10 dB | 0.65 dB | 1.18 dB (ss_rbcs_cbcs_125C_1.08V) |

The input switch adds its loss to the NF, as expected for a passive network at the circuit temperature;
the output switch sits after the LNA's gain and moves the NF by 0.02 dB, but costs 0.77 dB of gain at
tt (its 6.2 ohm in series with the 50 ohm load and its capacitance at the LNA's output match; the width
sweep in "Bypass step" trades this against the bypass node). Session 3 (no output switch): chain gain
14.78 dB at tt, 11.06 at ss. With the LNA as it stands (3.82 dB alone at tt) the chain is above the
LNA's 4 dB NF row already in the schematic (4.42 dB), an LNA figure to re-centre (another helper),
noted here for the system budget.
LNA input during TX at +10 dBm (PA into the antenna, LNA biased, tt, `chain_tx_bench.spice`): peak
4.8 mV at 2.4 GHz and 12.5 mV at 5.9 GHz (antenna at 0.93 V peak: 37 dB below it). Session 3 read 3.6
and 9.8 mV with the LNA's output on a 50 ohm load; now the LNA's output sees the open output switch
(off in TX), which changes the LNA's reverse-isolated input a little.
Full benches at tt (`make trsw`, 8.6 min on 1 job): every row passes; bypass IIP3 with 5.50/5.51 GHz
tones 34.4 dBm at rxout (session 3, at the LNA output: 35.3 dBm).

## Bypass step
The bypass arm runs from the antenna to the receive chain's output (RX stack off, RX shunt on, LNA bias
off). A first arm from the LNA input to its output gave -18.5 to -34 dB and S11 -3.2 dB: with its bias
off the LNA's input network is near series resonance (4.5 ohm at 5.9 GHz) and its output network (L6 to
the supply, Co in series) is a low inductive impedance (6.6 + j16 ohm at 2.4 GHz). Until session 4 the
arm landed on the LNA output itself, which shunted the low band: -8.8 dB at 2.4 GHz against -3.0 dB at
5.9 GHz (tt), a recorded miss.

### Output switch at the LNA output and the L-pad (issue 16 session 4, drawn)
The session-3 bench study (commit 29d60f1, `byp_study_bench.spice`, since removed: the block now draws
the switch) put a 100 um series switch after the LNA's rfout: bypass flat at -2.46..-2.31 dB, S11 -11.3 dB.
The block now carries it (`MSO`, lout -> rxout, gate from grx = NOR(txen, bypen) through 20 kohm: on
in receive, off in TX and bypass). No new control bit: grx and bypen exist (`blocks/ctrl` unchanged).
In TX the output switch is off as well (grx = 0): it costs nothing there (its terminal pairs see 7 mV at
+10 dBm, p1db bench) and it keeps the receive-chain output disconnected from the LNA while the PA
transmits; driving it on in TX would need a gate of its own (NOT bypen) for no row.

Centring the step: with the switch open, the arm sees the 50 ohm rxout port and is resistive, and a
series R alone cannot centre it: S11 <= -10 dB allows at most 46 ohm, i.e. -3.3 dB
(`docs/trsw-analysis.md`, "Bypass step"). Measured (schematic, tt, bypass arm rppd 20 um wide):

| arm | bypass S21 (dB, 2.4-5.9 GHz) | bypass S11 (dB) |
|---|---|---|
| series only, rppd l = 1 um (16.5 ohm; DC ant -> rxout 29.3 ohm) | -2.45 to -2.31 | -11.45 |
| series only, l = 2 um (DC 42.5 ohm) | -3.31 to -3.15 | -9.73 |
| series only, l = 3 um (DC 55.7 ohm) | -4.08 to -3.91 | **-8.45** |
| series only, l = 4 um (DC 68.9 ohm) | -4.80 to -4.62 | -7.47 |
| L-pad: l = 1 um + shunt rppd 4 x 1.3 um (101.7 ohm) + 20 um switch | -4.21 to -4.10 | -14.30 |
| L-pad: l = 1 um + shunt 4 x 0.8 um | -4.72 to -4.60 | -15.07 |
| L-pad: l = 1 um + shunt 4 x 2 um | -3.80 to -3.67 | -13.63 |
| **L-pad: l = 0.7 um (12.6 ohm) + shunt 4 x 1.3 um (drawn)** | **-3.92 to -3.80** | **-15.09** |

The series-only rows confirm the arithmetic (-4 dB costs the S11 row). The drawn L-pad sits 2 dB
inside each edge at tt; ci corners: lower edge -4.20 dB (ss_rwcs_cwcs_125C_1.08V), upper -3.73 dB
(ff_rbcs_cbcs_m40C_1.32V), S11 worst -13.29 dB. The shunt leg is a switch then the rppd to vss
(the switch's drain on rxout): off in receive it puts only its off capacitance (20 um) on rxout; the
receive chain's gain moved by less than 0.001 dB when the leg was added.

Output switch width (schematic, tt; the rest as drawn):

| MSO width (um) | gain lost in receive (dB, worst frequency) | NF added (dB) | bypass S21 (dB) | bypass S11 (dB) |
|---|---|---|---|---|
| 60 | 1.25 | 0.03 | -3.90 to -3.80 | -15.34 |
| 80 | 0.96 | 0.03 | -3.91 to -3.80 | -15.21 |
| **100 (drawn)** | **0.77** | **0.02** | **-3.92 to -3.80** | **-15.09** |
| 140 | 0.56 | 0.02 | -3.96 to -3.80 | -14.85 |
| 200 | 0.40 | 0.01 | -4.07 to -3.81 | -14.56 |
| 280 | 0.29 | 0.01 | -4.31 to -3.82 | -14.45 |

Large signals in bypass (`bench/byp_p1_bench.spice`, `make trsw-byp-p1`, informational, no row;
schematic, tt, 5.5 GHz single tone): gain -3.90 dB at -10 and 0 dBm, -3.91 at +4, -4.00 at +8, -4.17 at
+10 (0.27 dB compression), -4.50 at +12, -4.96 at +14 dBm: input P1dB about +14 dBm. The output switch
and the shunt leg sit on the substrate (not in isolated wells) and see rxout's swing, which is 4 dB below
the antenna's; at the PA's +10 dBm the step holds.

The bench study had found wider switches worse in receive; with the arm now landing behind the switch
(on rxout, not on the LNA output) the trend reverses: a wider switch costs less in receive and adds
capacitance on the bypass node (S11, and after layout a longer row). The drawn 100 um follows the
study's size; 200 um would halve the receive cost for 0.5 dB of bypass S11 in the schematic (more after
layout, where that row misses: below) -- an option for the system budget, not taken here.

## Control
`blocks/ctrl` register word `{bias_en, tx, gain[1], gain[0]}`: `txen` = tx, `bypen` = gain[1] & ~tx.
In bypass the firmware writes bias_en = 0 as well (the register does not force it).
The output switch and the bypass shunt leg need no new bit: inside the block the output switch's gate
takes grx = NOR(txen, bypen) (the RX stack's drive) and the shunt leg's gate takes bypen, each through
its own 20 kohm rhigh. Register word -> block state: RX (tx = 0, gain[1] = 0): RX stack on, output switch
on, shunt leg off; TX: TX arm on, RX shunt on, output switch off; bypass (gain[1] = 1, tx = 0): bypass
arm and shunt leg on, RX stack and output switch off, RX shunt on.

## Layout (`make trsw-layout`, `blocks/trsw/layout/trsw.tcl`)
Magic generator reading the xschem netlist (every size from it), the LNA generator's method: devices in
a row in signal order, a p+ substrate ring. Each isolated p-well is drawn as Magic dnwell under the
device plus a 1.2 um n-well ring with an n+ tap, sized to the schematic's isolbox l x w (the generator
stops if the device does not fit). `blocks/trsw/layout/gds_markers.py` adds what the kit's KLayout LVS
needs and Magic does not write: the isolbox recognition (99/31 strip and text) and nSD on the rhigh cells.

Routing (issue 16 post-layout fix, this session):
- RF devices (every sg13_lv_nmos of 20 um or more): each 5 um finger has three via2 on its drain (source)
  metal2 instead of one (9 -> 3 ohm per finger, kit extract tech), the metal3 straps are widened to
  y = 0.35..2.20 um (mirrored for the source), a metal4 plate with a via3 grid and a metal5 band with a
  via4 grid sit on every strap (the band widened 1.9 um away from the device's other strap).
- Neighbours in the row that share a net (MTX.S-MRX1.D ant, MRX1.S-MRX2.D m, MRX2.S-MSH.D rx,
  MBY1.S-MBY2.D nb1) are bridged on metal5 across the gap; the antenna group at MBY1 joins on a 3 um
  TopMetal1 run (2 x 2 TopVia1 landings); MBY2's source reaches the rppd head on a metal5 plate
  (via3/via4 rows over the head, clear of the other head's riser).
- RF drains and sources no longer go to the channel (a single via3, a 0.6 um metal4 riser and a 1 um
  metal3 track each); m and nb1 keep one riser for their 20 kohm DC returns.
- Pins: tx on MTX's drain landing, ant on the MTX-MRX1 bridge, rx on the MRX2-MSH bridge, vss on the shunt's source band (the RF ground of the isolation path; the substrate
  ring, bias resistors and control reach it through the channel). txen, bypen, vdd stay at the
  channel's left end. n+ antenna diodes on txen and bypen (Ant.b, 3 gates, once the gate divider's
  tracks lengthened the channel).

Session 4 (output switch and L-pad, `make trsw-layout`):
- The row after the bypass arm: RBY, MSO, MBS, RBS. RBY's second head (rxout) runs on a metal4 bar
  (via3 row along the head) to MSO's source strap (riser inside the device, below its gate bar); MSO's
  source and MBS's drain (both rxout) are neighbours and bridged on metal5; MBS's source reaches RBS's
  first head on a metal5 plate (the same code as MBY2 -> RBY); RBS's second head (vss) goes to the channel.
- Pins: lout on a landing beside MSO's drain band (metal5), rxout on the MSO-MBS bridge (metal5).
- Bias resistors beside their arm (netlist order = row order, `sch/trsw.sch`): the TX and RX arms'
  gate, body, n-well and mid-point resistors (RGTX RBTX RNW_btx RG1 RB1 RNW_b1 RM RG2 RB2 RNW_b2 RGSH)
  left of MTX, the bypass arm's (RGB1 RBB1 RNW_bb1 RMB RGB2 RBB2 RNW_bb2) between MSH and MBY1,
  RGSO and RGBS after RBS. Before, every resistor sat right of the RF devices, so the high-impedance
  nets (gates, isolated bodies, deep n-wells) and the DC-only RF nets m and nb1 each ran a track along
  most of the channel; those tracks' capacitance loads the RF path through the devices.
- The label that names an internal net now sits on the device's pad (body, n-well) rather than on the
  first pad in the row (which became the bias resistor's): `pex_post.tcl` attaches the schematic's
  isolbox at the labelled node, and the well's junctions belong under the device, not at the far end
  of a bias track (RX IL at rc.tt 1.231 dB with the isolbox at the resistor, 1.177 dB at the device:
  a modelling sensitivity of the post-layout view, worth knowing).
- Generator options tried and left at their defaults (no gain measured): `-pb` pulls the metal4 plate,
  metal5 band and their via rows back from the drain-source gap (0.6 um: ant-m coupling 53.8 -> 51.7 fF,
  RX IL +0.024 dB from the lost via row: the coupling sits in the kit cell's finger metal, not on the
  straps); `-hzl/-hzw` put the high-impedance bias tracks on metal5 at 0.3 um (bypass S11 unchanged).
603 x 119 um (0.072 mm2; 542 x 113 um before session 4, 453 x 88 um before session 3).

| check | result |
|---|---|
| kit KLayout DRC (full deck, no density) | clean |
| kit antenna rules (`--antenna_only`) | clean (without the two n+ diodes: Ant.b on 3 control gates at every metal level: the check bites) |
| KLayout LVS against the xschem LVS netlist | **fails**, on the five deep-n-well nets only: the installed kit deck never connects nBuLay to the n-well tap, so an isolbox's I terminal can never be named. Status today: IHP-Open-PDK issue 875 open, the deck fix (pull request 1059) open, not in this kit; `make trsw-layout` holds the failure (expect-fail), so a kit update that fixes it shows up |
| KLayout LVS against the same netlist with each isolbox's I pin on its own internal net (`cdl_tubint.tcl`) | match (devices, parameters, isolbox area/perimeter, every other net) |
| planted fault: RX shunt gate routed to vss | LVS fails (caught) |

The switch is therefore not signed off: its LVS passes only modulo the deep-n-well nets, a kit deck defect.
The isolated-NMOS trial (`make trsw-layout-trial`) shows the same on one device. The gate divider's
inner nodes gd1..gd5 are left unlabelled in the layout: KLayout reduces the schematic's series chain of
six rhigh into one device and matched the layout only with the chain unnamed too.

### Post-layout collapse after the merge with the issue-13 extraction: diagnosis (tt)
After the merge, rc.tt RX IL read 6.43 dB (1.06 dB before). Views of the same (old) layout through
`flow/run_pex.tcl` and the same sp bench, plus the DC series resistance of each on path
(`bench/ron_bench.spice`: 1 mA into the input port, the output port at 0 V; the devices are the same
in every view, so view minus schematic = wiring):

| view | RX IL (dB) | TX IL (dB) | RX S11 (dB) | isolation (dB) | R ant->rx (ohm) | R tx->ant (ohm) | R ant->lout (ohm) |
|---|---|---|---|---|---|---|---|
| schematic | 0.680 | 0.602 | -16.98 | 41.1 | 6.24 | 6.24 | 29.3 |
| n (connectivity only) | 0.716 | 0.623 | -16.03 | 38.0 | 6.24 | 6.24 | 29.3 |
| c (C only) | 0.996 | 0.752 | -11.12 | 34.4 | | | |
| r (R only, one name per net) | 5.923 | 3.128 | -6.76 | 33.4 | 88.5 | 39.5 | 180.9 |
| rc (the view in the rows) | 6.430 | 3.335 | -6.29 | 29.5 | | | |
| r with `-merged 1` (the pre-issue-13 labels) | 0.773 | 0.667 | -16.12 | 37.7 | 6.51 | 6.51 | 30.4 |

The R-only view alone carries the collapse: it is wire resistance, which the merged labels hid (82 ohm
on the RX path with one name per net, 0.3 ohm with the labels merged). Where it sat (node voltages of
the 1 mA DC solution): antenna pin -> MRX1 drain terminals 18 ohm, MRX1 channel 4, the m net between
the two RX devices 38, MRX2 4, MRX2 source -> rx pin 25. Every RF terminal went to the channel through
one single-cut via3 (9 ohm in the kit's Magic extract tech, `contact via3 9000`), a 0.6 um wide metal4
riser (about 5 ohm) and a 2 x 2 via3 (2.25 ohm) onto a 1 um metal3 track: about 17 ohm per terminal
plus the track; the ports sat at the channel's left end.

The other two suspects are cleared with numbers: every named net of the extracted netlist is one
resistor-connected component (29 of 29: the isolbox nodes pex_post.tcl attaches to are the device
bodies), `pex_post.tcl` now checks the body of every extracted MOS (170 fingers) against the schematic
device with the same gate and drain/source nets (planted: one MRX1 finger moved to vss must stop it, in
`make test-trsw`), the port order is checked, and the benches drive all eight pins.

Known case through the same flow (`blocks/trsw/layout/vtest.tcl`, `make test-trsw-vtest`): a chain of
20 single via3 cuts between two device pads reads 181.585 ohm against 181.584 ohm on paper
(20 x 9 ohm + 21 squares of metal at 88 mohm), error 0.00 %; the planted chain drawn with abutting
1 x 1 um via boxes (metal3 runs through) fails the check.

### After layout (Magic RC and R-only extraction; `make trsw-pex`, ci corners in `make test-trsw`)
Magic extracts the MOS, resistors, wire R and C but not the isolbox devices: `pex_post.tcl` adds the
schematic's isolbox instances on the labelled nets. Steps of the fix (rc view, sp bench):

| step | R ant->rx (ohm, r view) | RX IL rc.tt | RX IL rc.ss_rwcs_cwcs_125C_1.08V | isolation rc.tt |
|---|---|---|---|---|
| layout before (channel routing) | 88.5 | 6.43 | 6.61 | 29.5 |
| metal4/metal5 on the straps, metal5 bridges, TopMetal1 antenna run, RF pins at the devices | 11.9 | 1.555 | 1.818 | 28.3 |
| RF terminals off the channel | 11.7 | 1.501 | 1.763 | 28.5 |
| 3 via2 per finger, widened metal3 straps | 9.0 | 1.290 | 1.558 | 28.5 |
| vss pin at the shunt's source band | 9.0 | 1.288 | 1.555 | 32.1 |
| RX series 2 x 240 um | 7.6 | 1.182 | 1.406 | 30.4 |
| TX gate divider (final) | 7.6 | 1.199 | 1.426 | 30.5 |

What is left (final layout, tt): 2.4 ohm of wiring on the RX path (DC 7.64 ohm post-layout against
5.20 ohm for the final 2 x 240 um schematic; TX 8.92 against 6.66, bypass 37.9 against 29.3; with the
2 x 200 um devices the node voltages split it as about 0.35 ohm per device side in the fingers'
contacts/via1/via2 and 0.4 ohm per side in the straps, bands and bridge), and the capacitance: the r
view reads 0.32 dB less than rc (0.877 against 1.199 dB).
Of that, removing every capacitance to vss recovers 0.17 dB, the off TX and bypass arms' drain-source
coupling on the antenna (ant-tx 18 fF, ant-nb1 18 fF) 0.085 dB, the gate/body nets' capacitance to vss
0.09 dB. Widening the metal5 bands further (3 or 4 um) gives 0.01-0.02 dB; a 0.3 um or metal5 track for
the DC-only m/nb1 returns changes nothing measurable.

Post-layout rows at the end of session 3 (RC view; superseded by the session-4 table below):

| row | limit | schematic tt | RC tt, before (this session's start) | RC tt | RC ss_rwcs_cwcs_125C_1.08V | RC ff_rbcs_cbcs_m40C_1.32V | RC worst of 57 (corner) | margin |
|---|---|---|---|---|---|---|---|---|
| RX IL (dB) | <= 1.5 | 0.599 | 6.43 | 1.199 | 1.426 | 1.098 | 1.459 (rc.ss_rbcs_cwcs_125C_1.08V) | 0.041 |
| TX IL (dB) | <= 1.5 | 0.641 | 3.34 | 1.079 | 1.376 | 0.953 | 1.395 (rc.ss_rbcs_cwcs_125C_1.08V) | 0.105 |
| isolation (dB) | >= 25 | 39.15 | 29.48 | 30.53 | 28.76 | 31.36 | 28.76 (rc.ss_rwcs_cbcs_125C_1.08V) | 3.76 |
| antenna S11, RX (dB) | <= -10 | -16.98 | -6.29 | -10.75 | -10.61 | -10.95 | -10.61 (rc.ss_rwcs_cwcs_125C_1.08V) | 0.61 |
| antenna S11, TX (dB) | <= -10 | -18.73 | -9.70 | -12.33 | -11.82 | -12.62 | -11.82 (rc.ss_rwcs_cwcs_125C_1.08V) | 1.82 |
| bypass gain, lower edge (dB) | >= -6 | -8.77 | -17.36 | -9.51 | -9.09 | -10.75 | **-11.71 (rc.ss_rwcs_cbcs_125C_1.08V): recorded miss** | -5.71 |
| bypass gain, upper edge (dB) | <= -2 | -2.98 | | -3.97 | -4.47 | -3.74 | -3.71 (rc.ff_rbcs_cwcs_m40C_1.32V) | 1.71 |
| bypass S11 (dB) | <= -10 | -14.11 | -4.11 | -8.99 | -8.23 | -9.52 | **-8.23 (rc.ss_rwcs_cwcs_125C_1.08V): recorded miss** | -1.77 |
| DC series R ant->rx / tx->ant / ant->lout (ohm, R view) | info | 5.20 / 6.66 / 29.3 (2 x 200 before: 6.24 / 6.24 / 29.3) | 88.5 / 39.5 / 180.9 | 7.64 / 8.92 / 37.9 | | | | |

RX IL, TX IL and both antenna return losses now pass at all 57 corners after layout (their 12 recorded
rc. rows are removed); the RX IL margin at the worst corner is 0.04 dB and the RX S11 margin 0.6 dB,
both set by what is left above (the fingers' via stack and the capacitance to the substrate node).
The bypass rows stay recorded (rc.* rows in `unmet-figures.txt`, worst value).
After layout at tt (`make trsw-pex`, 27.6 min on a loaded machine, the RC transient dominates): TX P1dB
above +16 dBm (lower bound, as in the schematic), device voltage 0.901 of the rating (schematic 0.916),
switching time 13.8 ns (schematic 9.0); R-only view: RX IL 0.877 dB, TX IL 0.881 dB, RX S11 -15.84 dB.

### After layout, session 4: output switch, L-pad, bias resistors beside their arms
Post-layout rows, final layout (RC view; ci corners in `make test-trsw`, all 57 in
`make trsw-pex-corners`, 17 min on 1 job on a loaded machine):

| row | limit | schematic tt | RC tt, session 3 | RC tt | RC ss_rwcs_cwcs_125C_1.08V | RC ff_rbcs_cbcs_m40C_1.32V | RC worst of 57 (corner) | margin |
|---|---|---|---|---|---|---|---|---|
| RX IL (dB) | <= 1.5 | 0.598 | 1.199 | 1.177 | 1.401 | 1.077 | 1.434 (rc.ss_rbcs_cwcs_125C_1.08V) | 0.066 |
| TX IL (dB) | <= 1.5 | 0.641 | 1.079 | 1.071 | 1.365 | 0.946 | 1.385 (rc.ss_rbcs_cwcs_125C_1.08V) | 0.115 |
| isolation (dB) | >= 25 | 39.15 | 30.53 | 30.60 | 28.84 | 31.44 | 28.84 (rc.ss_rwcs_cbcs_125C_1.08V) | 3.84 |
| antenna S11, RX (dB) | <= -10 | -16.98 | -10.75 | -10.90 | -10.75 | -11.11 | -10.75 (rc.ss_rwcs_cwcs_125C_1.08V) | 0.75 |
| antenna S11, TX (dB) | <= -10 | -18.73 | -12.33 | -12.39 | -11.88 | -12.69 | -11.88 (rc.ss_rwcs_cwcs_125C_1.08V) | 1.88 |
| bypass gain, lower edge (dB) | >= -6 | -3.92 | -9.51 | -5.01 | -5.41 | -4.83 | -5.41 (rc.ss_rwcs_cwcs_125C_1.08V) | 0.59 |
| bypass gain, upper edge (dB) | <= -2 | -3.80 | -3.97 | -4.21 | -4.56 | -4.08 | -4.07 (rc.tt_rtyp_ctyp_m40C_1.32V) | 2.07 |
| bypass S11 (dB) | <= -10 | -15.09 | -8.99 | -8.56 | -8.02 | -8.93 | **-8.02 (rc.ss_rwcs_cwcs_125C_1.08V): recorded miss** | -1.98 |

Every switch row is a little better than at the end of session 3 (RX IL at the worst corner 1.434
against 1.459 dB, RX S11 -10.75 against -10.61 dB), from the bias resistors beside their arms: the
high-impedance gate, body and well nets and the DC-only RF nets m and nb1 no longer run along the
channel. With the output switch and the shunt leg added but the resistors still at the row's end, the
layout read RX IL 1.235 dB and RX S11 -10.42 dB at rc.tt (worst corner RX IL 1.495 dB, 0.005 dB from
the limit): the new cells had pushed every resistor 60 um further right.

The bypass gain passes after layout at all 57 corners (the lower-edge row is removed from
`unmet-figures.txt`); the step sits lower than in the schematic (-4.2 to -5.0 dB at rc.tt against
-3.8 to -3.9): the arm's wiring adds 11 ohm (DC ant -> rxout 36.6 ohm post-layout against 25.3 in the
schematic, `ron_bench.spice`, R view) and the antenna's capacitance adds slope.

After layout at tt (`make trsw-pex`, 36.6 min on 2 jobs on a loaded machine, the RC transients
dominate): TX P1dB above +16 dBm (lower bound), device voltage 0.901 of the rating, switching time
13.8 ns (all as at the end of session 3); R-only view: RX IL 0.877 dB, TX IL 0.881 dB, RX S11 -15.84 dB.
DC series resistance (R view against the schematic, `ron_bench.spice`): ant -> rx 7.64 / 5.20 ohm,
tx -> ant 8.92 / 6.66, ant -> rxout (bypass) 37.0 / 25.3, lout -> rxout (output switch) 8.40 / 6.24.
Receive chain with the post-layout switch (RC, tt; the LNA's schematic): NF 4.89 dB (LNA alone 3.82),
minimum gain 13.51 dB; the output switch costs 1.03 dB of gain and 0.03 dB of NF (schematic 0.77 / 0.02).

Bypass S11 after layout, understood (rc.tt; `byp_sp_bench.spice` with Zin printed, capacitances of the
extracted netlist removed net by net):

| view / extracted netlist | equivalent shunt C at the antenna, 5.7 GHz (Im Y / w) | Zin at 5.7 GHz (ohm) | bypass S11 (dB) |
|---|---|---|---|
| schematic | 151 fF | 54.3 - j17.7 | -15.09 |
| R-only view (wire R, no wire C) | 167 fF | 61.0 - j26.7 | -11.84 |
| RC view (final) | 329 fF | 41.8 - j35.0 | -8.56 |
| RC, every C on ant removed | 258 fF | | -9.91 |
| RC, the gate, body and well nets' C removed | 263 fF | | -9.85 |
| RC, m's C removed (the off RX stack's middle) | 299 fF | | -9.13 |
| RC, the bypass path's C removed (nb1 nb rxout lout nbs) | 300 fF | | -8.96 |
| RC, tx's C removed (the off TX arm) | 311 fF | | -8.85 |
| RC, every C removed | 167 fF | | -11.77 |

The extraction doubles the antenna's shunt capacitance in bypass. The biggest single term is the
drain-source coupling inside the off RX stack's first device (ant-m 54 fF, in the kit cell's 48
interleaved finger strips: pulling the metal4/metal5 plates back from the gap changed it by 2 fF), then
the gate, body and well nets (66 fF, seen through the devices' gate and junction capacitance), the off
TX arm (ant-tx 18 fF) and the bypass path's own nodes. With a susceptance of 329 fF at 5.9 GHz
(b = 0.61 on 50 ohm), an RC network cannot reach -10 dB with margin: even the best conductance
(G = 23 mS) gives -11.0 dB; the drawn L-pad presents 14 mS (the arm's post-layout series R), hence
-8.6 dB. Retuning the resistors on the extracted netlist (rppd l and w edited in the netlist of the
layout before the resistors moved, which reads -8.33 dB as drawn): bypass arm rppd near 0 ohm (200 x
0.5 um) and the shunt leg's rppd at 4 x 0.5 um give -9.43 dB at rc.tt with the step at -3.8 to -4.6 dB;
arm rppd 20 x 0.5 um, shunt as drawn: -8.53 dB; arm 40 x 0.5 um, shunt 4 x 0.8 um: -9.09 dB. So the row needs less capacitance on the antenna in bypass
(fewer or shorter-fingered off devices, which costs RX IL margin) or an inductive element in the
match (a kit spiral: area and loss) -- recorded as a miss (`unmet-figures.txt`, rc.*), not fixed here.
