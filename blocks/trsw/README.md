# blocks/trsw: series-shunt T/R switch and LNA bypass step (issue 16, Phase 2)

Antenna switch for a microcontroller radio whose PA delivers up to +10 dBm at 2.4-5.9 GHz, plus a
bypass arm from the antenna to the receive chain's output (LNA bias off) as a large-signal gain step,
and the output switch that opens the LNA's output in bypass.
Design notes and measured figures: `docs/trsw.md`. Hand analysis: `docs/trsw-analysis.md`
(`tclsh analysis/trsw/trsw_analysis.tcl`). Rows: `spec.tcl` (ids `trsw_*`), reasons in
`docs/spec-decision.md` (Phase 2 section). Recorded misses: the project list `../../unmet-figures.txt`.

## Circuit (`sch/trsw.sch`, xschem, netlisted by `make trsw-netlist` into `build/trsw/sch/`)
Pins: `tx ant rx lout rxout vdd vss txen bypen`. Signal flow left to right: PA (tx) -> TX arm -> antenna ->
RX stack -> LNA input (rx); LNA output (lout) -> output switch -> receive-chain output (rxout);
antenna -> bypass stack -> rppd -> rxout, with a shunt leg at rxout in bypass (an L-pad).

| part | devices | role |
|---|---|---|
| TX series | sg13_lv_nmos 100 um (20 x 5 um), isolated p-well | on in TX |
| RX series | 2 x sg13_lv_nmos 240 um (48 x 5 um) stacked, isolated p-wells | on in RX; off in TX it holds the 1 V antenna swing (0.5 V per device); 200 um until issue 16's post-layout fix (post-layout RX IL margin) |
| RX shunt | sg13_lv_nmos 40 um, body on the substrate | on in TX and bypass: isolation |
| bypass | 2 x sg13_lv_nmos 100 um stacked (isolated) + rppd 20/0.7 um (12.6 ohm) to rxout | on in bypass |
| output switch MSO | sg13_lv_nmos 100 um (20 x 5 um), body on the substrate, gate from grx through 20 kohm | lout -> rxout: on in RX, off in TX and bypass (opens the LNA's bias-off output network, which shunted the bypass) |
| bypass shunt leg | sg13_lv_nmos 20 um (MBS, gate from bypen through 20 kohm) + rppd 4/1.3 um (101.7 ohm) from rxout to vss | on in bypass only: with the arm's series R an L-pad, the step mid-window with the antenna matched |
| bias | rhigh 20 kohm on every gate, body and deep n-well; 20 kohm DC returns on the stack mid-points | gates and bodies float at RF; n-wells float so the bodies follow the channel |
| TX gate divider | rhigh: txen - RGA 20 kohm - gx - RGTX 20 kohm - gtx; gx - 6 x 73.6 kohm (RGD1..6) - vss | the on TX gate at 0.956 vdd: its gate-body pair stays within 1.65 V at the 1.32 V corners (worst 0.991 of the rating over the 57 corners, `make trsw` run of git 7263635) |
| control | NOR2 + inverter (kit lv CMOS): grx = NOR(txen, bypen), gsh = NOT grx | |

Kit devices only; no DC blocks (the channels sit at 0 V: the antenna, PA and LNA input are DC-grounded).
Modes: txen = 1 TX; bypen = 1 bypass (the register never sets both: `blocks/ctrl`); both 0 RX.
No new control bit: the output switch takes grx = NOR(txen, bypen), the shunt leg bypen.

## Benches (`bench/`, through flow/corners.tcl)
| bench | what |
|---|---|
| `sp_bench.spice` | 6-port sp, one copy of the switch per mode: RX IL, TX IL, isolation, antenna return loss (lout and rxout on 50 ohm) |
| `p1db_bench.spice` | TX transient power sweep at 2.4 and 5.9 GHz (DFT over exact periods), device-voltage monitor at +10 dBm (every terminal pair of the eight RF devices) |
| `tsw_bench.spice` | switching transient TX->RX and RX->TX, control edge to 90 % of the final envelope; method check on a known 1-exp envelope |
| `byp_sp_bench.spice` | antenna -> rxout with the LNA (bias off, its rfout on lout) via `blocks/lna/bench/lna_tb.inc` |
| `byp_iip3_bench.spice` | bypass two-tone IIP3 at 5.50/5.51 GHz at rxout (short form 5.50/5.60 GHz) |
| `chain_bench.spice` | switch (RX) + LNA + output switch against the LNA alone: NF at 290 K and gain (`.noise`, ac); and against the same chain with the output switch shorted (its cost in receive) |
| `chain_tx_bench.spice` | LNA input voltage while the PA delivers +10 dBm |
| `byp_p1_bench.spice` | bypass single-tone compression at 5.5 GHz (informational, `make trsw-byp-p1`) |
| `ron_bench.spice` | DC series resistance of each on path (1 mA in, output at 0 V): ant->rx, tx->ant, ant->rxout (bypass), lout->rxout (output switch); view minus schematic = wiring |

## Make
    make test-trsw      # CI: ci corners, 10-run MC, checker, planted faults, layout sign-off, post-layout sp rows (4.4 min on 2 jobs, session 4; the session-3 tree: 4.2 min, same machine)
    make trsw           # full benches at tt, 57 corners, 30-run MC, layout trial, docs/trsw-datasheet.md
    make trsw-layout    # Magic layout, kit DRC + antenna, KLayout LVS (see docs/trsw.md, layout), planted LVS fault
    make trsw-pex       # RC and R-only extraction, post-layout benches at tt (+ DC series R per path)
    make trsw-pex-corners    # post-layout (RC) sp and bypass sp benches at the 57 corners (10 min, 2 jobs, git 54a1901)
    make test-trsw-vtest     # extraction known case: 20 single via3 cuts = 20 x 9 ohm (+ planted wrong chain)
    make trsw-byp-p1         # bypass single-tone compression, 5.5 GHz, tt (informational)
    make trsw-layout-trial   # isolated-NMOS layout trial: kit DRC clean, LVS (see docs/trsw.md, layout)

## Post-layout (RC view, tt; all 57 corners in docs/trsw.md)
The session columns are a record of runs, not of this commit's `make test`: the session-3 columns from the runs of docs/trsw.md's "After
layout" (git 54a1901), the session-4 columns from `make trsw-pex` and `make trsw-pex-corners` of git 1e4603b.
`make test-trsw` runs the RC view at the ci corners on each commit (`build/trsw/pex/verdict_rc_ci.md`): its rc.tt
figures are the last column, held against that run by `make test-claims`.

| row | limit | session 3 start (channel routing, 2 x 200 um) | session 3 end | session 4 (output switch, L-pad) | worst of 57, session 4 | this commit, rc.tt (`make test-trsw`) |
|---|---|---|---|---|---|---|
| RX IL (dB) | <= 1.5 | 6.43 | 1.199 | 1.177 | 1.434 | 1.177 |
| TX IL (dB) | <= 1.5 | 3.34 | 1.079 | 1.071 | 1.385 | 1.070 |
| antenna S11 RX / TX (dB) | <= -10 | -6.29 / -9.70 | -10.75 / -12.33 | -10.90 / -12.39 | -10.75 / -11.88 | -10.88 / -12.37 |
| isolation (dB) | >= 25 | 29.5 | 30.5 | 30.6 | 28.8 | 30.6 |
| bypass gain lower / upper edge (dB) | >= -6 / <= -2 | -17.36 / | -9.51 / -3.97 | -5.01 / -4.21 | -5.41 / -4.07 | -5.05 / -4.21 |
| bypass S11 (dB) | <= -10 | -4.11 | -8.99 | -8.56 | -8.02 (recorded: antenna capacitance after extraction, docs/trsw.md) | -8.59 (recorded) |

Session 3, cause of the collapse: wire resistance (82 ohm on the RX path: single-cut via3 pads, 0.6 um risers and
1 um tracks to left-end pins) that the merged-label extraction had hidden; fix: RF routing on
metal4/metal5/TopMetal1 at the devices, three via2 per finger, RX series 2 x 240 um. Details:
docs/trsw.md, "Post-layout collapse ... diagnosis" and "After layout".
