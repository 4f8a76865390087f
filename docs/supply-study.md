# Supply and clock-spur study (issue 8, build-order step 6)

Benches: `blocks/lna/bench/supply_bench.spice` (AC supply-to-output transfer) and
`blocks/lna/bench/spur_bench.spice` (transient, control clock on a shared rail). Variants (planted
fault, proposed fix, separate rails) are generated under `build/supply/gen/` by
`blocks/lna/bench/supply_variants.tcl`; `lna_core.spice` is never edited. Make targets:
`blocks/lna/bench/supply.mk`. Limits: `blocks/lna/spec.tcl` rows `supply_transfer_db` (<= -30 dB in
band) and `clock_spur_dbm` (<= -60 dBm); the brief's figures are in `../shared/reference/brief.md`.

**Status (session 3): the decaps are thin-oxide NMOS; both rows pass at the ci corners.**

The session-2 filter (below, kept as history) used 2 x 128 MIM tiles (230400 um2). The kit's full DRC deck
flags that: rule MIM.gR, "max. recommended total MIM area per chip 174800 um2"; the core drew 243339 um2.
The rule is not waived, so the decaps changed device:

    XRfd1 vdd vdd1 vss rppd w=40e-6 l=1e-6 b=0 m=4                  stage 1's feed, about 2.1 ohm
    XCd1  vss vdd1 vss vss sg13_lv_nmos w=2720u l=5u ng=68 m=1       stage 1's decap, gate on the rail
    XRfd2 vdd vdd2 vss rppd w=40e-6 l=1e-6 b=0 m=4                  stage 2's feed
    XCd2  vss vdd2 vss vss sg13_lv_nmos w=2720u l=5u ng=68 m=1       the 'second-stage decap'

Why NMOS: measured here (ngspice, tt, 1.2 V on the gate, source/drain/bulk at 0) an sg13_lv_nmos
10u/10u gives 1.69 pF (16.9 fF/um2, 11x cap_cmim) at 0.1-5 GHz with 40 nA of gate leakage per
100 um2, so each 13600 um2 decap holds about 230 pF and leaks about 5 uA. 40 um fingers of 5 um length
keep the channel's series resistance near 1 ohm, which adds to the rppd feed's damping.

First tried: MIM within the budget (174800 um2 less the other caps' 12900 um2: at most 179 tiles).
Splits of 179 tiles, supply_transfer_db (`build/split`, sp rows unchanged):

| Cd1 / Cd2 tiles, feed R | tt | ss_rwcs_cwcs_125C_1.08V | ff_rbcs_cbcs_m40C_1.32V |
|---|---|---|---|
| 50 / 128, 2 / 2 ohm | -29.2 | -31.9 | -27.5 |
| 90 / 88, 8 / 2 ohm | -31.9 | -33.5 | -30.3 (margin 0.3) |
| 100 / 78, 4 / 4 ohm | -31.8 | -34.1 | -29.9 |
| NMOS 1360u/5u each (6800 um2) | -28.7 | -29.8 | -28.2 |
| NMOS 2000u/5u each (10000 um2) | -32.1 | -33.2 | -31.6 |
| **NMOS 2720u/5u each (13600 um2)** | **-34.8** | **-36.0** | **-34.3** |

No MIM split keeps more than 0.3 dB at the fast corner; the NMOS pair keeps 4.3 dB in 2 x 13600 um2 of
gate (two cells of 369.8 x 41.5 um in the device row, measured in the GDS). Core area fell from 0.985 to 0.925 mm2.

### Figures (runs of 2026-12-16, session 3, NMOS decaps)

| deck | corner | supply_transfer_db (limit -30) | clock_spur_dbm (limit -60) |
|---|---|---|---|
| lna_core | tt | -34.82 (margin 4.8) | -68.1 (8.1); full form -67.94 |
| lna_core | ss_rwcs_cwcs_125C_1.08V | -35.95 (6.0) | -74.5 (14.5) |
| lna_core | ff_rbcs_cbcs_m40C_1.32V | -34.31 (4.3) | -63.3 (3.3) |
| fault: Cd2 deleted | tt | -21.43: FAIL by 8.6 | -55.5: FAIL by 4.5 |
| fault: Cd2 deleted | ff_rbcs_cbcs_m40C_1.32V | -21.41: FAIL by 8.6 | -51.1: FAIL by 8.9 |
| register alone (no MCU logic) | tt | | -99.6 |
| separate rails (logic on its own bondwire) | tt | | -91.9 |

Out of band (tt): the transfer peaks at -15.3 dB at 245 MHz (the damped bondwire-decap resonance; the
pad rail peaks +5.7 dB at 229 MHz); 10 MHz: -47.4 dB. Plot: `docs/supply-ac.png`. Spur rows: 
`make test-supply` (short form, 20 ps) and `make supply` (full, tt, 10 ps).

## Session 2 record (MIM decaps; history: fails kit rule MIM.gR)

**Status (session 2): lna_core carries the supply filter and meets both rows at the ci corners.**
Session 1 found the core, with 7.5 pF of decap on one undamped rail, 33 dB over the supply-transfer limit
(the record of that study follows the new figures, marked as history). The filter was then put into
`lna_core.spice`:

    XRfd1 vdd vdd1 vss rppd w=40e-6 l=1e-6 b=0 m=4      stage 1's feed, about 2.1 ohm (L4, Rcas, bias)
    XCd1  vdd1 vss cap_cmim w=30u l=30u m=128            stage 1's decap, about 175 pF
    XRfd2 vdd vdd2 vss rppd w=40e-6 l=1e-6 b=0 m=4      stage 2's feed (L6)
    XCd2  vdd2 vss cap_cmim w=30u l=30u m=128            stage 2's decap: the 'second-stage decap'

Each stage has its own feed and decap, so a second-stage decap exists as a device and the planted
fault deletes exactly it (XCd2). The feed resistors damp the bondwire-decap resonance (Q = sqrt(L/C)/R
below 1) and add an RC pole; DC drop 11-12 mV per stage. Tiles are 30 um because Magic's cap_cmim
generator stops at 30 um.

### Figures (runs of 2026-12-16, session 2)

`make test-supply` (`build/supply/ci`, `build/supply/ci_fault`; spur short form, 20 ps) and `make supply`
(`build/supply/full`, tt, 10 ps):

| deck | corner | supply_transfer_db (limit -30) | clock_spur_dbm (limit -60) |
|---|---|---|---|
| lna_core | tt | -34.91 (margin 4.9) | -68.2 (8.2); full form -68.03 |
| lna_core | ss_rwcs_cwcs_125C_1.08V | -37.40 (7.4) | -75.9 (15.9) |
| lna_core | ff_rbcs_cbcs_m40C_1.32V | -33.02 (3.0) | -62.0 (2.0) |
| fault: Cd2 deleted | tt | -21.43: FAIL by 8.6 | -55.5: FAIL by 4.5 |
| fault: Cd2 deleted | ff_rbcs_cbcs_m40C_1.32V | -21.31: FAIL by 8.7 | -51.0: FAIL by 9.0 |
| register alone (no MCU logic) | tt | | -99.7 |
| separate rails (logic on its own bondwire) | tt | | -91.9 |

Out of band (tt): the transfer peaks at -15.4 dB at 245 MHz (the damped bondwire-decap resonance; the
pad rail peaks +5.6 dB at 229 MHz). With Cd2 deleted, -12.7 dB at 380 MHz. Plot: `docs/supply-ac.png`.

Decap size, swept at equal split (`build/sw`, 30 um tiles, 1.37 pF each):

| tiles per stage | C per stage | transfer tt | transfer ff_rbcs_cbcs_m40C_1.32V |
|---|---|---|---|
| 100 | 137 pF | -32.7 dB | -30.8 dB (margin 0.8) |
| **128** | **175 pF** | **-34.9 dB** | **-33.0 dB** |
| 150 | 206 pF | -36.3 dB | -34.4 dB |

An unequal split with the same total (75 um tiles, 24+24 / 32+16 / 16+32) gave -36.3 / -35.6 / -34.8 dB at
tt: stage 1's rail matters more (its ripple is amplified by stage 2). 128 per stage keeps 3 dB at the
worst corner for 256 tiles (about 0.30 mm2 drawn with gaps).

### The aggressor on the shared rail

The control register alone (the 3-output version this study ran on, 16 cells, git 3da9026; 19 cells since issue 16,
not re-run here: 0.235 uA/MHz, 9.4 uA at 40 MHz) puts -99.7 dBm on the output: it
is far too weak to test a decap. The LNA sits beside a microcontroller's logic (the brief), so the spur
bench adds that logic as a named ideal bench part, `Fmcu_logic_aggressor`: 42 more copies of the
register's own supply current waveform, drawn from the same rail node; 43 registers draw 10 uA/MHz
(0.40 mA at 40 MHz), the order of a small radio MCU's core logic. The spur scales as 20 log10 of the
charge per clock. From the table: the design keeps the row up to 2 dB more charge (54 registers,
12.7 uA/MHz, ff) and the fault fails it down to 4.5 dB less at tt (25 registers, 5.9 uA/MHz) or 9 dB less
at ff (15 registers). The value 10 uA/MHz was chosen as a round MCU figure and then the window was
measured; it was not tuned. A real MCU's logic would sit on its own supply pad (separate rails: -91.9 dBm).

## Bondwire model (ideal bench parts `Rvdd_bondwire`, `Lvdd_bondwire`)

| quantity | value | why |
|---|---|---|
| length | about 1.2 mm | pad to package/board land, a usual QFN bond |
| L | 1.2 nH | about 1 nH/mm for a single wire over a ground plane |
| R, DC | 0.06 ohm | 25 um Au wire, rho 2.44e-8 ohm m, 1.2 mm |
| R at 1.5 GHz | 0.18 ohm | skin depth about 2 um at 1.5 GHz |
| R used | **0.1 ohm** | the low end: the least damping of the bondwire-decap resonance (worst case) |

The supply is an ideal 1.2 V source (`Vsup_ideal`, ac 1 in the AC bench); ground (vss) is ideal, i.e. a
perfect down-bond/ground: ground bounce is not modelled (see "What is not covered").

## Session 1 record (core without the filter; history, superseded by the figures above)

### Supply-to-output transfer, lna_core as it was

Decoupling in the core: Cd1 + Cd2 (cap_cmim 50x50 um each, 3.75 pF each, 7.5 pF) on the one vdd net,
which feeds L4 (stage 1's load), L6 (stage 2's load) and Rcas. Total rail capacitance seen by the
bondwire is about 10 pF (the rest is the spirals' and devices').

Run `build/supply/ac_now` (lna_core md5 914f66c3..., 02:27; `corners.tcl -set ci`):

| corner | in-band max abs(H) | at | out-of-band peak abs(H) | rail resonance abs(v(vddc)/v(src)) |
|---|---|---|---|---|
| tt | +3.4 dB | 2.65 GHz | +10.5 dB at 1.48 GHz | +12.7 dB at 1.45 GHz |
| ss_rwcs_cwcs_125C_1.08V | +1.6 dB | 2.45 GHz | +11.3 dB at 1.41 GHz | +13.4 dB at 1.41 GHz |
| ff_rbcs_cbcs_m40C_1.32V | +5.7 dB | 2.93 GHz | +9.5 dB at 1.55 GHz | +11.9 dB at 1.51 GHz |

An earlier core version (01:40) gave +7.8 dB at tt (2.55 GHz). Plot: `docs/supply-ac.png`.

Limit -30 dB: **misses by 32-36 dB** (worst ff, margin -35.7 dB). Two causes, both measured:
1. The bondwire-decap resonance (1.2 nH with about 10 pF) sits at 1.45 GHz, just below the band, and
   is barely damped (rail +12 to +13 dB): it amplifies the supply ripple at the band's low edge. The
   flow-facts note (a +15 dB peak near 1 GHz with 20 pF) is reproduced in kind.
2. The rail reaches the output with gain: abs(v(rfout)/v(vddc)) is +7 dB at 2.4 GHz and about 0 dB over
   3-5.9 GHz (`build/supply/explore/ex.spice`). The path is vdd -> L4 -> x1 (stage 1's drain node,
   abs(v(x1)/v(vdd)) up to +4.5 dB) -> amplified by stage 2; and vdd -> L6 -> x3 -> Co -> rfout
   (abs(v(x3)/v(vdd)) +11 dB at 2.4 GHz). An inductive load passes its supply straight to the drain.
   So the rail itself must be 30-37 dB below the source across the band.

Deleting Cd1/Cd2 gives +2.0 dB (tt), -0.2 dB (ss), +3.6 dB (ff): no better than the design, because the
resonance then moves up to 1.7-1.8 GHz and its skirt covers the band: still 30-34 dB over the limit.

### What the core needs (for the designer of lna_core; demonstrated only in a bench-local copy)

An LC low-pass with the bondwire must give >= 37 dB at 2.4 GHz: f0 <= about 0.28 GHz, so C >= about
260 pF with 1.2 nH. Then the resonance (now near 0.2 GHz, Z0 = sqrt(L/C) about 1.7 ohm) must be damped.
Swept with `blocks/lna/bench/supply_decap_sweep.spice` (tt, run `build/supply/decap_sweep`, core of
02:48; rail = the core's vdd pin; bulk = n x cap_cmim 75x75 um, 8.45 pF each; snubber = cap_cmim in
series with rppd w=40u l=1u, 8.25 ohm each; feed = series resistor pad -> core):

| bulk decap | snubber | feed R | rail peak | peak abs(H), 10 MHz-10 GHz | in-band max abs(H) |
|---|---|---|---|---|---|
| 304 pF (36x) | 8.45 pF + 8.25 ohm (token) | none | +22.5 dB | +3.3 dB | -33.5 dB |
| 304 pF | 203 pF + 4.1 ohm | none | +10.2 dB | -10.0 dB | -33.4 dB |
| 304 pF | token | 2 ohm | +0.7 dB | -19.9 dB | -33.6 dB |
| 405 pF (48x) | token | none | +21.9 dB | +1.4 dB | -35.9 dB |
| 405 pF | 203 pF + 4.1 ohm | none | +11.4 dB | -9.8 dB | -35.9 dB |
| 405 pF | token | 1 ohm | +4.0 dB | -16.7 dB | -36.0 dB |
| 405 pF | token | **2 ohm** | **+0.1 dB** | **-22.3 dB** | **-36.1 dB** |
| 405 pF | token | 3 ohm | -0.2 dB | -25.6 dB | -36.2 dB |

(An earlier pass on the 01:40 core, 203 pF bulk: -27.9 dB in band, a miss; hence >= 300 pF.)

A parallel R-C snubber (series rppd with a cap_cmim) needs a damping capacitor of the order of the
bulk decap itself before it flattens the peak: that doubles an already large area. A **series feed
resistor** between the vdd pin and the core's inner rail damps the resonance completely with no area
(Q = Z0/R < 1) and adds to the in-band attenuation; its cost is the DC drop, 9.4 mA x 2 ohm = 19 mV
(1.6 % of 1.2 V).

**Proposed change to lna_core** (written here, not made):
- rename the core's internal supply net: the `vdd` pin feeds `XRfeed vdd vddi vss rppd w=40e-6 l=1e-6 b=0 m=4`
  (2.06 ohm at res_typ, measured 8.25 ohm per unit; wide rppd for the 9.4 mA), and every present `vdd`
  connection (L4, L6, Rcas, Mpi, Cd1, Cd2) moves to `vddi`;
- add `XCdbulk vddi vss cap_cmim w=75u l=75u m=48` (405 pF; 48 x 75x75 um = 0.27 mm2 of MIM, which can
  sit under/around the spirals' keep-out only where the layout allows; this is the area cost to be
  booked against the 1.2 mm2 core row).

Demonstrated with `build/supply/gen/lna_core_fix.spice` (the same edit applied to a copy), run
`build/supply/ac_now` (same core version as above):

| corner | supply_transfer_db | margin | out-of-band peak of abs(H) | pad-rail peak |
|---|---|---|---|---|
| tt | -34.8 dB (at 2.40 GHz) | 4.8 dB | -22.5 dB at 0.23 GHz | +2.2 dB at 0.18 GHz |
| ss_rwcs_cwcs_125C_1.08V | -37.5 dB | 7.5 dB | -22.9 dB at 0.22 GHz | +1.8 dB at 0.17 GHz |
| ff_rbcs_cbcs_m40C_1.32V | -33.1 dB (at 2.50 GHz) | 3.1 dB | -22.0 dB at 0.24 GHz | +2.6 dB at 0.19 GHz |

The fix leaves the DC point alone to within the 19 mV drop (tt power 10.70 mW against 10.83 mW).

Where area is dear, the alternative is a larger series R on stage 1's feed only (the path that stage 2
amplifies), e.g. an RC of 5-10 ohm with 100-200 pF; that moves stage 1's drain bias by 35-70 mV and is
the core designer's call.

### Clock spur on the shared rail

The control register (`lna_ctrl`, 16 kit stdcells in the 3-output version this study ran on, git 3da9026; 19 since
issue 16; transistor level from `make -C blocks/ctrl subckt`)
and the LNA core share the rail after the bondwire; the register drives the LNA's gain and bias_en pins.
Clock **40 MHz** (a common radio-MCU crystal and peripheral clock); its 61st-147th harmonics are in
band (100th = 4.000 GHz, 61st = 2.440 GHz, 145th = 5.800 GHz). sdata toggles every clock (1010...,
most switching), latch stays 0, so the LNA's state never changes and only rail coupling remains. The
output is periodic in 50 ns (2 clocks): all lines lie on a 20 MHz grid, so a single-bin DFT over the
50 ns window after 100 ns of settling is exact (no leakage) for every line. Row = max over the clock
harmonics in band; the half-order lines (from the data pattern) are printed as comments.

Run `build/supply/ci_all` (10 ps step, lna_core of 02:09, `corners.tcl -set ci`), clock_spur_dbm:

| core | tt | ss_rwcs_cwcs_125C_1.08V | ff_rbcs_cbcs_m40C_1.32V |
|---|---|---|---|
| lna_core as it is | -61.9 dBm (2.64 GHz), margin 1.9 dB | -68.9 dBm, 8.9 dB | **-55.0 dBm (2.88 GHz), margin -5.0 dB: FAIL** |
| Cd1/Cd2 deleted (fault) | -61.6 dBm | -69.9 dBm | -56.9 dBm (2.40 GHz) |
| fix minus Cd1/Cd2/Cdbulk (fault) | -62.1 dBm | -70.3 dBm | -57.4 dBm (2.40 GHz) |

Other runs (tt): the bench-local fix -99.9 dBm (`build/supply/ci_fix`, 20 ps short form; -99.1 dBm
with 10 ps on the 01:55 core), margin 40 dB; separate rails (`spur_seprail`, 01:55 core) -96.0 dBm.
Half-order lines (data pattern) stay below -88 dBm everywhere. Rail ripple at tt: 14.9 mVpp with the
design's 7.5 pF, 73 mVpp with the decaps deleted, 2.4 mVpp at the pad with the fix. On the 01:40 core
the design gave -57.6 dBm at tt (at 2.56 GHz, where its supply transfer then peaked at +7.8 dB): the
spur tracks the supply transfer at the band's low edge.

Register supply current 9.4 uA average at 40 MHz (0.23 pC per clock; the ctrl README gives 0.198 pC at
20 MHz with 10 fF loads: consistent). Settling: the window level moved 0.01 dB between tset = 100 ns
and 200 ns (-57.60 / -57.58 dBm, 01:40 core); with tset = 50 ns (shift register still filling) it was
1 dB lower. Time step (tt, worst line at 2.64 GHz): 5 ps -61.871, 10 ps -61.871 dBm (same core, run
side by side); 20 ps -61.77 dBm (run ten minutes earlier, possibly on an earlier core edit). The 20 ps
short form (`make test-supply`, 02:34 core) against the 10 ps full form (`ci_all`, 02:09 core) at the
three ci corners: -61.92 / -69.0 / -54.95 against -61.87 / -68.9 / -55.0 dBm. Lines 20 dB below the
worst differ by up to 1.3 dB. CI uses 20 ps.

Shared rail against separate rails (tt, 01:40-01:55 core): with lna_core as it is, a shared rail puts
-57.6 dBm on the output (then missing by 2.4 dB; -61.9 dBm at tt and -55.0 dBm at ff on the 02:09 core);
a separate bondwire for the logic gives -96 dBm, a 38 dB improvement, because in
this model the only remaining coupling is the register's outputs (gain, bias_en) into the LNA's pins.
With the proposed filter the shared rail is as good as separate rails (-99.9 dBm): the series feed and
405 pF keep the register's edge currents out of the LNA's inner rail. Recommendation: separate supply
pads for the LNA and the logic anyway (their ground is the next coupling path, not modelled here), and
the core filter above for the supply row, which separate pads do not help.

### Planted fault: 'second-stage decap deleted'

lna_core has no separate second-stage decap: Cd1 and Cd2 sit on the one vdd net that feeds L6 (stage 2's
load) as well as L4. They are the decaps serving stage 2 and the fault deletes both. **The designer
should add a local decap at the top of L6** (stage 2's supply entry) when the inner rail above is
drawn, so that a 'second-stage decap' exists as a device.

The fault is run on the fixed copy (so it is caught against a core that passes: the fix gives -34.8 dB
and -99.9 dBm at tt) and, in `make supply`, on lna_core as it is. Results (`build/supply/ci_all`,
`build/supply/ac_now`, `build/supply/ci_fault`):

| variant | supply_transfer_db tt / ss / ff | clock_spur_dbm tt / ss / ff |
|---|---|---|
| fix minus Cd1/Cd2/Cdbulk | +1.6 / -0.6 / +3.1 dB: FAIL at all | -62.1 / -70.3 / **-57.4 dBm: FAIL at ff only** |
| lna_core minus Cd1/Cd2 | +2.0 / -0.2 / +3.6 dB: FAIL at all | -61.6 / -69.9 / **-56.9 dBm: FAIL at ff only** |

`make test-supply` (target `supply-fault`) runs the fixed copy minus its decaps at tt and
ff_rbcs_cbcs_m40C_1.32V through `flow/check_spec.tcl -rows "supply_transfer_db clock_spur_dbm"` and
asserts with `flow/expect.tcl fail '^ROW .*FAIL'` that each of the two rows fails: both do.

**Weakness, stated:** the spur row catches the deleted decap only at the fast-cold-high corner; at tt
it lands 2 dB inside the limit (-62.1 dBm) and at ss 10 dB inside. With the decap gone the bondwire
resonance moves to about 1.6-1.9 GHz and the 73 mVpp rail ripple sits mostly below the band; the
16-cell register (9 uA) is a weak aggressor. The supply row catches the fault by 30-33 dB at every
corner. A heavier, still honest aggressor (the MCU's own logic) would make the spur row a sharper
detector.

### Latest CI run (`make test-supply`, 2 cores pinned with taskset, 02:54-02:58, loaded machine)

| step | result | wall time |
|---|---|---|
| supply-fix (fixed copy, tt) | PASS: -35.9 dB (margin 5.9), -101.5 dBm (margin 41.5) | 43 s |
| supply-fault (fixed copy minus decaps, tt + ff) | supply row FAIL (-0.8 / +0.4 dB): caught; **spur row PASS (-65.2 / -60.09 dBm, margin +0.09 dB): NOT caught, test-supply fails here** | 46 s |
| supply-gate (lna_core, ci corners; core edited again in between) | supply_transfer_db +2.8 / +1.8 / +3.7 dB (worst ff, margin -33.7): FAIL; clock_spur_dbm -62.4 / -69.0 / -57.1 dBm (worst ff, margin -2.9): FAIL | 73 s |

Total about 2.7 min on 2 cores. The decks set `num_threads=1`: with ngspice's default of 2 OpenMP
threads, runs sharing cores slowed by 10x or more here.

**Miss, stated plainly:** on the latest core the planted fault 'second-stage decap deleted' fails the
supply row at every corner but the spur row only by chance or not at all (ff: -57.4 dBm on the 02:09
core, -60.09 dBm on the 02:54 core). `test-supply` therefore fails at `supply-fault`, which is the
correct report: the clock-spur row with a 16-cell register as the only aggressor is not a reliable
detector of a missing decap. The bench is not tuned to make it fail. Options for the team: (a) a
heavier aggressor (a block of MCU logic with its real charge per clock) in the spur bench, (b) accept
the supply row as the detector for this fault and revise the brief's fault wording at the milestone.

## What is not covered

- Ground: vss is ideal (no ground bondwire, no substrate coupling). On a real die the logic's ground
  current and the substrate are likely the larger spur paths.
- One aggressor waveform: the 16-cell register's, scaled to 10 uA/MHz (see above).
- One bondwire value (1.2 nH, 0.1 ohm); no package, board or supply-source impedance; ideal 1.2 V.
- The MCU logic is modelled by scaling the register's current (identical copies, same edges); a real
  block's current shape and its own decap differ.
- The filter is in the schematic; its layout (256 MIM tiles, two feed resistors) is in blocks/lna/layout.
