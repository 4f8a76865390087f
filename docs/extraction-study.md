# LNA extraction study (build-order step 7): pre-layout vs R-only vs RC

## Fourth floorplan, 2026-12-16: layout-only parasitic cuts on the tank nets (current)

Schematic unchanged (blocks/lna/sch, gen_spirals.tcl untouched). Each step: `make -C blocks/lna/layout lna`
(build lna_core PASS: kit DRC clean, kit LVS match, guard ring), then `make -C blocks/lna/layout lna-pex
PEX_VIEWS='pre rc'` (tt, 27 C, 1.2 V, corrected RC). Lumped-C figures (fF) from the `c` view netlist
(nets named after the spiral stubs: x1 = L4_lb, g3 = L5_la, x3 = L6_lb, s1 = L2_la).

1. RF MOS cells (lib.tcl `lay::mos_cell`, l <= 0.2 um, fingers >= 2.4 um: M1-M4, Msw, MB1...): the kit
   cell is asked for drain via1/metal2 on the upper 40 % of each drain strip only (`viadrn -40`, under the
   drain strap at +yd) and source via1/metal2 on the lower 40 % (`viasrc +40`, under the source strap).
   Drain and source metal2 no longer run side by side over the whole finger, and the drain strap crosses
   only metal1 of the source strips. Coupling x1-n1 31.4 -> 16.9, x3-n3 18.8 -> 10.2, s1-n1 69.2 -> 37.1.
2. Channel tracks of x1, g3, x3 on metal5 instead of metal3 (device risers join through via3 + via4,
   spiral risers directly; the generator stops on any metal5 spiral riser of another net within
   0.21 um of these tracks). Ground C x1 35.8 -> 35.0, g3 39.1 -> 36.8, x3 41.8 -> 38.9.

| figure (tt, postlayout_rc) | before (3rd floorplan, rerun) | after 1 | after 1+2 (HEAD) |
|---|---|---|---|
| S21 flatness 2.4-5.9 GHz (dB, <= 3) | 11.224 | 11.000 | 10.834 |
| S21 peak (dB) | 19.237 | 19.240 | 19.222 |
| S21 at 5.5 GHz (dB) | 10.253 | 10.499 | 10.655 |
| NF max (dB, <= 4) | 3.658 | 3.599 | 3.582 |
| S11 max (dB, <= -10) | -9.400 | -9.448 | -9.449 |
| mu min (> 1) | 1.079 | 1.103 | 1.106 |
| power (mW) | 9.595 | 9.595 | 9.595 |

Pre-layout unchanged (flatness 2.099, S11 -10.761). `make -C blocks/lna/layout test lna-ci` at HEAD:
all passed (test cell, planted faults, check_pex_c, pex_bench). Area (`flow/gds_area.py`): 2438.11 x
379.39 um, 0.925 mm2 (limit 1.2); Magic bbox 2438.1 x 374.4 um before and after (no size change).

Why so little: the remaining ground C of the tank nets is mostly edge (fringe) capacitance, set by
wire length, not by layer or width. Per Magic's `.ext` node record of x1 (after 2): metal5 561 um of
perimeter (track about 285, L4 lead riser about 140), metal4 344 um (device risers from the device row
up to the channel, about 40 um each), metal6 597 um2 (C3 and Cg top plates); at about 27-37 aF/um of
edge (kit extract tech) that is roughly 15, 10 and 9 fF. Narrowing a track saves only its area term
(7 aF/um2 on metal5). g3 carries 690 um of metal5 edge (208 um track, C3 bottom plate, L5 riser).
Not done, and why:
- Cin with its bottom plate on rfin: the kit LVS MIM extractor clears equivalent terminals
  (`libs.tech/klayout/tech/lvs/rule_decks/custom_mim_extractor.lvs`), so a flipped Cin no longer matches
  the schematic's `XCin rfin g1a` with top = rfin; not done. g1a's 126 fF is the Cin bottom plates:
  16 tiles of 24 um (kit cap_cmim limit 30 um a side), about 10300 um2 and 1800 um of metal5 edge.
- Moving C3 next to M3 (short g3) lengthens x1 by the same amount (x1 and g3 are about equally
  sensitive, proxy of the third floorplan); not tried.
What still misses post-layout: flatness (10.83 dB, limit 3) and S11 (-9.45 dB, limit -10). Closing it
needs a different floorplan (interstage cluster M2 / Rf / Cg / C3 / M3 with the L4 and L5 leads met at
one point instead of a shared channel, device risers shortened), not layer choices.

## Third floorplan, 2026-12-16: extraction corrected, retune attempted (history)

Layout: the committed generator at 8e1055c (thin-oxide decaps), schematic md5 da669e57 (unchanged by this
step). `make -C blocks/lna/layout lna`: build lna_core PASS (kit DRC clean, kit LVS match, guard ring).
`make -C blocks/lna/layout lna-pex PEX_VIEWS='pre rc'`, tt, 27 C, 1.2 V, NF at 300.15 K.

### 1. Each capacitance counted once (flow/pex_fix_c.tcl, flow/check_pex_c.tcl)

The double count of the diagnostic section below (RTimothyEdwards/magic issue 550) exists in this Magic
(8.3.629): for every net that `extresist` splits into subnodes, the written ground capacitance is the
`.ext` node capacitance **plus** the sum of that net's coupling capacitors, and the coupling capacitors
are written as well. Per-net totals (ground + coupling, subnodes merged; `flow/check_pex_c.tcl` output,
fF) against the lumped-C extraction of the same layout (new view `c` of flow/run_pex.tcl: no
`extract do resistance`, no `extresist`):

| net | ground, raw RC | coupling | ground, lumped C | ground, corrected RC |
|---|---|---|---|---|
| x1 (L4_lb) | 83.58 | 47.03 | 35.92 | 36.56 |
| g3 (L5_la) | 49.11 | 9.76 | 39.42 | 39.35 |
| x3 (L6_lb) | 78.32 | 35.52 | 41.87 | 42.80 |
| n1 | 136.53 | 116.98 | 18.63 | 19.55 |
| s1 (L2_la) | 110.22 | 84.13 | 25.46 | 26.09 |
| g1 (L1_lb) | 93.83 | 30.52 | 63.57 | 63.31 |
| g1a (L1_la) | 172.61 | 46.27 | 126.34 | 126.34 |
| rfin | 98.85 | 45.18 | 48.93 | 53.67 |
| all nets (total incl. coupling) | 7997.9 | | 6607.1 | 6613.7 |

Correction (`flow/pex_fix_c.tcl`, run by flow/run_pex.tcl on the rc view): for each net with resistors,
every capacitor to ground is scaled by (Cg - Cc)/Cg, where Cg is the net's written ground C and Cc the sum
of its coupling capacitors, both from the RC netlist alone (Magic's spread of C over the subnodes is
kept). 25 nets, 1384.2 fF removed of 6583.2 fF. The corrected ground C equals Magic's own `.ext` node
record of the rc run (rfin 53.6866 fF in both). Magic's raw netlist stays beside it as
`pex/rc/lna_core_rc_raw.spice`.

Check (`flow/check_pex_c.tcl RC LUMPED`, in `lna-pex`, so in `lna-ci`): per net, total and ground C of
the RC view within max(5 %, 5 fF) of the lumped-C view. Corrected: 36 nets ok, PASS. Planted bad case,
the raw netlist: 24 nets fail, FAIL (expected, held by flow/expect.tcl). The 5 fF floor is for rfin: with
`extract do resistance` Magic gives rfin 53.7 fF of substrate C in its `.ext` node record against
48.9 fF without (4.7 fF, 5.0 %), not an extresist effect; every other net agrees within 1 fF.

| figure (tt) | prelayout | RC raw (before) | RC corrected (after) |
|---|---|---|---|
| S21 flatness 2.4-5.9 GHz (dB, <= 3) | 2.099 | 15.321 | 11.224 |
| S21 peak (dB, >= 15) | 18.570 | 19.509 | 19.237 |
| S21 at 5.5 GHz (dB) | 18.108 | 6.487 | 10.253 |
| NF max (dB, <= 4) | 3.109 | 4.730 | 3.658 |
| S11 max (dB, <= -10) | -10.761 | -6.800 | -9.400 |
| min(K, mu) (> 1) | 1.111 | 1.063 | 1.079 |
| power (mW) | 9.601 | 9.595 | 9.595 |

So about a third of the RC flatness miss (15.3 -> 11.2 dB) and most of the NF miss (4.73 -> 3.66 dB,
now a pass) were the double count. Flatness and S11 still miss post-layout.

### 2. Post-layout retune: did not converge, schematic left unchanged

Tuning proxy (build/tune, not committed): the schematic plus every lumped-C capacitor of the `c` view
between schematic nets (spiral stub pins mapped to their nets), sp_bench at tt; about 0.6 s a run
against about 5 min for the RC bench. On the committed values it gives flatness 9.80 dB, S21 at 5.5 GHz
11.88, NF 3.70, S11 -8.86 (corrected RC: 11.22, 10.25, 3.66, -9.40): it tracks the RC view but is
1.4 dB optimistic on flatness.

Which parasitic sets the miss (proxy, each group's capacitors removed in turn; flatness / S21 at 5.5 GHz):
none removed 9.80 / 11.88; without x1's 6.46 / 13.95; without g3's 6.57 / 15.10; without x3's 9.62 / 12.07;
without n1's 9.36; without g1a+rfin's S11 -8.86 -> -10.36; without x1, g3 and x3 together 3.14 / 16.71.
The interstage tank (x1 83 fF total, of which 31 fF is x1-n1 coupling inside the M2 array; g3 49 fF)
sets flatness; g1a (126 fF to ground, Cin's bottom plate) and rfin set S11.

Coordinate searches over Cin, Cex, Cf, C3, Co, the outer diameters of L1, Lsh, L4, L5, L6 and (one run)
M1-M4 cell counts and Rf, each holding the pre-layout rows at tt and at ss_rwcs_cwcs_125C_1.08V (peak
S21 >= 15.22 dB to keep the 0.19 dB margin) and, in the later runs, ff_rbcs_cbcs_m40C_1.32V:

| search (best point) | pre tt flat / S11 | proxy flat / S11 / NF | pre ss peak / flat | pre ff flat / S11 |
|---|---|---|---|---|
| committed values | 2.10 / -10.76 | 9.80 / -8.86 / 3.70 | 15.19 / 2.56 | 2.74 / -10.39 |
| proxy only, peak >= 15.8 (Cin 224, L4 168, L5 224, L1 152 um ...) | not held | 1.93 / -11.69 / 3.51 | not held | not held |
| all corners + proxy flatness, 17 knobs incl. M1-M4, Rf | 3.59 / -10.48 | 5.11 / -11.24 / 3.42 | 15.28 / 3.94 | - |
| pre tt/ss held hard, proxy flatness minimised | 2.70 / -11.40 | 10.02 / -9.78 / 3.71 | 15.22 / 2.11 | - |
| proxy S11 only (Cin 112, Cf 6.0, C3 13.0, L1 86.38, Lsh 179.72, L6 244.88 um) | 2.27 / -10.41 | 10.31 / -11.21 / 3.71 | 15.35 / 2.06 | **4.08 / -9.66** |
| same with ff held | 2.67 / -10.77 | 10.41 / -10.71 / 3.71 | 15.51 / 2.84 | **3.13** / -10.34 |
| input knobs only (Cin, Cex, L1, Lsh), ff held | 2.11 / -10.70 | 9.80 / -8.81 / 3.70 | 15.19 / 2.57 | 2.74 / -10.42 |
| x1/g3/x3 parasitics halved (what-if), tank + input knobs, all held | 1.74 / -11.54 | 6.42 / -9.46 / 3.50 | 15.21 / 2.21 | 2.86 / -10.31 |

Reading: no set of drawn values meets the rows both pre-layout (at the ci corners) and post-layout. About
130 fF on the interstage nodes lowers the high-band resonance; retuning L4/L5/C3 for it moves the
pre-layout high peak out of band (pre flatness 4.3 dB with L5 at 210 um), and a lower-Q interstage costs
the gain that the ss corner no longer has (0.19 dB). Even with those parasitics halved the proxy stays at
6.4 dB. The input can be rematched for the extracted g1a/rfin (proxy S11 -11.2 dB) only by detuning the
pre-layout match at ff (S11 -9.66 dB, flatness 4.08 dB). So no schematic change is committed; the
post-layout flatness (11.2 dB) and S11 (-9.40 dB) misses stand. What would close them is layout, not
values: the interstage cluster (M2 drain, C3, M3 gate, L4/L5 leads) drawn compact so that x1 and g3 carry
well under half of today's 83 + 49 fF, and Cin with its bottom plate on rfin (not g1a) or a smaller Cin
area at the same value, before another retune.

Pre-layout at the ci corners (`make test-lna LNA_J=3`, unchanged schematic, 2026-12-16, exit 0):
flatness 2.099 / 2.555 / 2.74 dB, peak S21 18.57 / 15.19 / 21.08 dB, NF 3.109 / 3.741 / 2.752 dB,
S11 -10.76 / -10.36 / -10.39 dB, power 9.601 / 7.858 / 11.62 mW, min(K, mu) 1.111 / 1.105 / 1.086 at
tt / ss_rwcs_cwcs_125C_1.08V / ff_rbcs_cbcs_m40C_1.32V; IIP3 (-11.38 dBm) and IP1dB (-21.33 dBm) at ss are
the recorded known misses; 10-run MC all rows pass (worst peak S21 16.8 dB).

## Second and first floorplans (history; RC numbers there are Magic's raw, double-counted netlist)


Like the original's PEX comparison (Figure 9 table of the paper in
../shared/reference/000_97c04516f8a885f6.txt), the same measurements are run on the schematic and on
the extracted layout. Generated by `make -C blocks/lna/layout lna-pex` (layout from
blocks/lna/sch/lna_core.spice; first floorplan md5 914f66c3, second floorplan the same md5 914f66c3 (the committed schematic), 72 devices; kit DRC 0 errors, kit LVS match).

## How
- Layout: `blocks/lna/layout/lna_core.tcl` (Magic), sign-off `build.tcl` (kit KLayout DRC full deck
  `--no_density`, kit KLayout LVS, guard-ring check).
- Extraction: `flow/run_pex.tcl` (Magic: flatten, `extract do resistance`, `extresist`,
  `ext2spice cthresh 0.01 rthresh 1`; R-only with `cthresh infinite`). Magic's capacitance includes
  net-to-net coupling, so this "RC" is the paper's R + C + CC (RCC). No interconnect inductance.
- Spirals: Magic cannot extract them; they are removed before extraction and each is reconnected as
  its pi model (blocks/lna/bench/gen_spirals.tcl) at a port placed on its lead stub (the via stack
  where the lead meets the routing, file `lna_core.pexpins` from the generator). Stubs on a net that
  is a subckt pin (rfin, vdd, vss) attach at that pin instead (Magic's resistance extraction stops on
  two ports of one net): Lsh (rfin/vss), L2 lower lead (vss), L4 and L6 upper leads (vdd).
- Bench: `blocks/lna/bench/pex_bench.tcl` writes one deck per view from sp_bench.spice (same sp
  sweeps, NF at 300.15 K, K/mu/B1 10 MHz-20 GHz, power), only the core netlist and the corner label
  differ (the two drain-current echo lines are dropped: device names change). `.option rshunt=1e12`.
- rfmode: extracted transistors are single fingers (w = finger width, ng=1) without rfmode. Every
  extracted finger whose gate node is the gate net of a schematic `rfmode=1` device (M1-M4) and whose
  w/l equals that device's finger gets `rfmode=1` appended (85 of 85 fingers; the bench fails if the
  count differs). The kit's RF gate resistance is per device, so 85 single-finger RF devices carry a
  lower total gate resistance than 17 five-finger cells: the column **prelayout_split** (the schematic
  with the same finger split, no parasitic) isolates that modelling step. Compare R/RC against it.
- Results: `build/lna/results/pex.txt`, lines `ROW VIEW VALUE` (VIEW prelayout, prelayout_split,
  postlayout_r, postlayout_rc; rows of blocks/lna/spec.tcl).

## Results (tt, 27 C, 1.2 V)

### Second floorplan (was current; `blocks/lna/layout/lna_core.tcl`, signal-flow groups)

Kit DRC full deck 0 errors, kit LVS match, check_guard pass; planted faults (`make -C blocks/lna/layout
test lna-fault-short lna-fault-guard lna-fault-m4gap`) still caught. Cell 1725.7 x 363.7 um = 0.628 mm2
(first floorplan 1364.8 x 419.3 um = 0.572 mm2).

| figure | prelayout | prelayout_split | postlayout_r | postlayout_rc |
|---|---|---|---|---|
| S21 peak (dB) | 19.773 | 20.072 | 19.633 | 20.393 |
| S21 flatness 2.4-5.9 GHz (dB) | 2.069 | 2.213 | 1.930 | 10.342 |
| NF max 2.4-5.9 GHz (dB, 300 K) | 3.311 | 3.124 | 3.113 | 3.898 |
| S11 max 2.4-5.9 GHz (dB) | -10.737 | -10.243 | -11.528 | -8.754 |
| S12 max 2.4-5.9 GHz (dB) | -49.06 | -47.07 | -46.41 | -44.29 |
| K min 10 MHz-20 GHz | 2.122 | 2.149 | 2.275 | 2.600 |
| mu min 10 MHz-20 GHz | 1.057 | 1.062 | 1.069 | 1.056 |
| power (mW) | 10.868 | 10.868 | 10.838 | 10.838 |

What changed (layout only; schematic, spirals, channel router, sign-off unchanged):
- Devices and spirals are placed in signal-flow groups (`set groups` in lna_core.tcl), left to right
  {Cin Lsh L1} {Rb1 Cex M1 M2 Cf Rf L2}
  {Cg Rg Msw C3 L4} {L5 M3 M4 Rb2 Cb2 Rcas Ccas} {Co R2 L6} {bias mirror, inverter, decaps}; each group's
  devices (bottom row) and spirals (top row) start at the same x, so an RF track spans its own group and
  the next one only.
- RF nets take the lowest channel tracks (shortest metal4 risers); rfin/rfout pins sit on their own
  short tracks instead of running to the channel's left end.
- MIM caps over 30 um are drawn as one row of k*k tiles (was k x k): the device row is lower, the
  channel starts 56 um lower and every riser is that much shorter.
- RF channel tracks now (generator log, `lna_core: track`): g1 210 um, s1 68, n1 48, x1 150, g3 209,
  n3 31, x3 260, g1a 105, rf1 13, rfout 11 (first floorplan: up to 1.36 mm per track).

### First floorplan (one device row in netlist order, commit 8841926; kept as history)

| figure | prelayout | prelayout_split | postlayout_r | postlayout_rc |
|---|---|---|---|---|
| S21 peak (dB) | 19.773 | 20.072 | 19.932 | 21.825 |
| S21 flatness 2.4-5.9 GHz (dB) | 2.069 | 2.213 | 2.128 | 19.245 |
| NF max 2.4-5.9 GHz (dB, 300 K) | 3.311 | 3.124 | 3.057 | 5.516 |
| S11 max 2.4-5.9 GHz (dB) | -10.737 | -10.243 | -9.758 | -7.918 |
| K min 10 MHz-20 GHz | 2.122 | 2.149 | 1.993 | 0.854 |
| mu min 10 MHz-20 GHz | 1.057 | 1.062 | 1.056 | 0.984 |
| power (mW) | 10.868 | 10.868 | 10.838 | 10.838 |

### Diagnostic: lumped C without extresist (not the flow; both floorplans, same bench)

Magic's `extresist` adds every coupling capacitance to both nodes' substrate capacitance and keeps the
coupling capacitor too (RTimothyEdwards/magic issue 550). Seen here: n1 has 14.3 fF to substrate in
the `.ext` node record and 56.6 fF coupling to s1, and the RC netlist gives it 70 fF to vss plus the
same 56.6 fF coupling. To bound that, flow/run_pex.tcl's script was rerun by hand without
`extract do resistance`/`extresist` (lumped C incl. coupling, no interconnect R) and the netlist put
through pex_bench view rc:

| figure | first floorplan | second floorplan |
|---|---|---|
| S21 flatness (dB) | 13.73 | 7.17 |
| NF max (dB) | 3.99 | 3.38 |
| S11 max (dB) | -10.56 | -10.01 |
| S12 max (dB) | -36.43 | -43.19 |
| K min | 0.768 | 2.156 |
| mu min | 0.973 | 1.062 |

So part of the RC column's damage is this double count; the rest is real layout capacitance. The RC
column above stays the flow's number (flow/run_pex.tcl unchanged).

## Reading
- The finger split alone (prelayout -> prelayout_split) moves NF max by -0.19 dB and S21 peak by
  +0.3 dB: the rfmode bookkeeping, not the layout.
- R-only stays close to pre-layout in both floorplans: interconnect resistance is not the problem.
- Second floorplan RC: flatness 19.2 -> 10.3 dB, NF max 5.5 -> 3.9 dB, S11 max -7.9 -> -8.8 dB,
  K min 0.85 -> 2.60, mu min 0.98 -> 1.056 (unconditionally stable again), S12 max -37 -> -44 dB. **Still a
  miss**: flatness, NF and S11 do not meet the spec rows post-layout at tt.
- What is left (lumped-C totals to vss, second floorplan): g1a 83 fF (almost all the 73 x 73 um Cin
  bottom plate, metal5, 6200 um2 with 1400 um of edge), g1 51, x3 41, rfin 40, g3 39, x1 33, n3 29,
  s1 23 fF, plus s1-n1 coupling 57 fF inside the M1 array. Much of it is device-intrinsic (MIM bottom
  plates, the 45-finger M1 array), which no routing removes; the designer can absorb it (C3/Co/Cex,
  spirals) or choose the plate orientation of Cin (schematic change, not done here).
- Why not shorter still: every spiral has both leads on one side, the spirals sit in one row, and
  the M1/M2 cluster needs three spirals (L1, L2, L4) and C3 two (L4, L5): in one row one of x1/g3/x3
  must span a spiral's width (150-270 um). Moving L1 into the M1 group (tried) shortened g1/g1a
  (-15 fF) but lengthened x1 (+9 fF) and made flatness worse (10.9 dB): the interstage/output tanks
  (x1, g3, x3) set flatness. The next step is two spiral rows (above and below the device row) or
  mirrored spirals, so that each device cluster sits where its spirals' leads meet.
- Top metals: Magic's SG13G2 caps per um of a 1 um wide line are fringe-dominated (metal3 31, metal5
  28, TopMetal1 37 aF/um perimeter vs 12/7/6 aF/um2 area), so moving the same tracks up to metal5 or
  TopMetal1 would gain little; length is what counts. The RF tracks stay on metal3.
## Limits
- No inductance of the interconnect, no EM of the spirals (pi models), Magic SG13G2 extraction
  defects listed in RTimothyEdwards/magic issue 557 apply.
- Spirals attached at rfin/vdd/vss pins (see above) skip their own stub resistance and capacitance.
- Run time: run_pex 1 s per view; the bench about 70 s per view (four views in parallel: 131 s on
  a shared 8-core machine; second floorplan: `make lna-pex` 124-193 s, `make lna` 40-95 s with DRC
  about 35 s and LVS about 8 s, the layout test + three LNA faults 102 s). One kit DRC run crashed
  (KLayout exit 11 on the maximal deck, reported by run_drc.tcl as FAIL errors=0); the rerun was clean. `make -C blocks/lna/layout lna-ci` runs views pre and rc.
