# blocks/lna/layout: Magic layout of the AGATE LNA and its sign-off (build-order step 7).
# Generated files under build/layout/ (GDS never committed).
#   make -C blocks/lna/layout test      test cell DRC (with antenna)/LVS/guard clean + planted faults, wire-R
#                                       test structure (rwire), IR-drop/current-density structure (irtest)
#   make -C blocks/lna/layout testcell  test cell only
#   make -C blocks/lna/layout lna       the LNA top cell: generate, DRC with antenna, LVS against the drawn
#                                       schematic's xschem LVS netlist (and its .subckt port order: flow/run_lvs.tcl),
#                                       guard ring (Magic ring + its net in the kit LVS)
#   make -C blocks/lna/layout lna-ci    LNA sign-off for CI: lna + planted LNA faults + lna-pex + lna-ir
#   make -C blocks/lna/layout lna-pex   extraction (wire R kept), post-layout rows at rc.tt/ci extremes/r.tt
#                                       (sp rows; supply transfer and clock spur: lna-pex-nl-ci)
#   make -C blocks/lna/layout lna-pex-nl  (make, not CI) IIP3, IP1dB, supply transfer, clock spur on the
#                                       extracted core at tt and the ci extremes, n-view known answer; the
#                                       IIP3 and IP1dB rows are listed in unmet-figures.txt as not measured in CI
#   make -C blocks/lna/layout lna-ir    IR drop and current density at the worst-power corner
#   make -C blocks/lna/layout pex       RC and R-only extraction of the test cell
ROOT   := $(abspath ../../..)
OUT    ?= $(ROOT)/build/layout
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
B      := tclsh $(ROOT)/blocks/lna/layout/build.tcl -out $(OUT)
EXPECT := tclsh $(ROOT)/flow/expect.tcl

.PHONY: rwire irtest test testcell fault-short fault-spacing fault-guard lna lna-fault-short lna-fault-capshrink lna-fault-guard lna-fault-m4gap lna-fault-ant lna-fault-ringnet lna-fault-dcross lna-fault-open lna-ci lna-pex lna-pex-lowloss lna-pex-nl-ci lna-pex-nl-swap lna-pex-nl lna-pex-nl-full lna-pex-speed lna-ir pex clean
test: testcell fault-short fault-spacing fault-guard rwire irtest
	@echo "layout tests: all passed"

testcell:
	$(EXPECT) pass 'build testcell: PASS' -- $(B) -cell testcell -guard 1

# a drawn short: M2 (test-cell NMOS) drain strap tied to its gate bar -> kit LVS must fail
fault-short:
	$(EXPECT) fail 'LVS testcell: FAIL' -- $(B) -cell testcell -name fault_short -fault short -drc 0
# a spacing cut: a metal3 bar 0.15 um from the drain strap -> kit DRC must fail on M3.b
fault-spacing:
	$(EXPECT) fail 'DRC testcell: FAIL .*M3\.b' -- $(B) -cell testcell -name fault_spacing -fault spacing -lvs 0
# the guard ring removed -> check_guard.tcl must fail
fault-guard:
	$(EXPECT) fail 'check_guard: FAIL' -- $(B) -cell testcell -name fault_noguard -fault noguard -drc 0 -lvs 0 -guard 1

# spiral sizes come from blocks/lna/bench/gen_spirals.tcl; the generator stops when a drawn spiral
# differs from the schematic instance's w/s/d/nr_r. SPIRAL_OVERRIDE='{name nr w s dout}' is a
# debugging aid only (the LVS view then follows the override, printed as a NOTE); empty by default.
SPIRAL_OVERRIDE ?=
OV := $(if $(strip $(SPIRAL_OVERRIDE)),-spiral_override '$(SPIRAL_OVERRIDE)',)
lna:
	$(EXPECT) pass 'build lna_core: PASS' -- $(B) -cell lna_core -guard 1 $(OV)
lna-fault-short:
	$(EXPECT) fail 'LVS lna_core: FAIL' -- $(B) -cell lna_core -name lna_fault_short -fault short -drc 0 $(OV)
lna-fault-guard:
	$(EXPECT) fail 'check_guard: FAIL' -- $(B) -cell lna_core -name lna_fault_noguard -fault noguard -drc 0 -lvs 0 -guard 1 $(OV)
# the M1 guard ring tied to s1 instead of vss: Magic's check_guard still passes (spirals are metal
# in Magic: s1 = vss there); the ring's net in the kit LVS (guard_net.py) must fail
lna-fault-ringnet:
	$(EXPECT) fail 'guard_lvs: FAIL' -- $(B) -cell lna_core -name lna_fault_ringnet -fault ringnet -drc 0 -guard 1 $(OV)
# the antenna diodes left out (g3: M3 gates + L5 spiral; bias_en) -> the kit antenna rules (run_drc.tcl
# runs them in every sign-off) must fail on Ant.b
lna-fault-ant:
	$(EXPECT) fail 'DRC lna_core: FAIL .*Ant\.b_TopMetal2' -- $(B) -cell lna_core -name lna_fault_noant -fault noant -lvs 0 $(OV)
# Cin's 16 tiles drawn at 0.8 of their side (issue 20): the generator's own drawn CDL follows the error, so
# only the kit LVS against the drawn schematic's netlist (build.tcl's LVS reference) can catch it
lna-fault-capshrink:
	$(EXPECT) fail 'LVS lna_core: FAIL' -- $(B) -cell lna_core -name lna_fault_capshrink -fault capshrink -drc 0 $(OV)
# a net opened in the layout (issue 33): the n3 TopMetal1 run (M3 drain to M4 source) drawn with a 10 um gap
# -> the kit LVS against the drawn schematic's netlist must fail (test-case-lvs-ports-sizes, g1)
lna-fault-open:
	$(EXPECT) fail 'LVS lna_core: FAIL netlists do not match' -- $(B) -cell lna_core -name lna_fault_open -fault open -drc 0 $(OV)
# a metal4 stub of another net 0.15 um from a riser -> the generator's metal4 spacing check must stop the build
lna-fault-m4gap:
	$(EXPECT) fail 'generator FAILED: lna_core: ERROR metal4 gap 0.150' -- $(B) -cell lna_core -name lna_fault_m4gap -fault m4gap -drc 0 -lvs 0 $(OV)

# a supply band widened under a decap's stripes of another net on its level (dcross) -> the generator's decap
# stripe check must stop the build (the kit LVS would see the short later)
lna-fault-dcross:
	$(EXPECT) fail 'generator FAILED: lna_core: ERROR decap Cd1 stripe vdd1 x=\S+ crosses the vdd2 band' -- $(B) -cell lna_core -name lna_fault_dcross -fault dcross -drc 0 -lvs 0 $(OV)

# CI sign-off of the LNA (about 2 min on 2 cores): kit DRC (with antenna) clean + kit LVS match + guard
# ring, the planted LNA faults, the post-layout rows, IR drop and current density
lna-ci: lna lna-fault-short lna-fault-capshrink lna-fault-guard lna-fault-m4gap lna-fault-ant lna-fault-ringnet lna-fault-dcross
	$(MAKE) lna-pex
	$(MAKE) lna-ir
	@echo "LNA layout sign-off: all passed"

# Extraction of the LNA (flow/run_pex.tcl: rc, r, lumped c, n = no parasitics; wire resistance kept),
# flow/check_pex_c.tcl (RC view's per-net C against the lumped-C view; must fail on Magic's raw
# double-counted netlist), then the post-layout bench (blocks/lna/bench/pex_bench.tcl, fingers grouped
# into the schematic devices):
#   - deliver 2: the parasitic-free layout (n) equals the schematic (pre) within 0.1 dB on every row;
#     the planted case, the finger split of the extraction before issue 13 (split), must fail
#   - deliver 6: every sp row of blocks/lna/spec.tcl at rc.tt, rc.<ci extremes> and r.tt, held by
#     flow/check_spec.tcl with misses only as recorded in $(KNOWN)
#   - deliver 7: the reduced form (-fast 1) within 0.1 dB of the full form at rc.tt; both times printed
#     (issue 14: resistors under 0.02 ohm shorted, not 0.05: on the floorplan with top-metal bands and
#     plates the 0.05 ohm reduction moved S21 peak by 0.13 dB, 0.02 ohm by 0.04 dB)
# Uses the lna build when it is newer than the schematic, else regenerates the layout (no DRC/LVS) first.
LNADIR := $(OUT)/lna_core
KNOWN  ?= $(ROOT)/unmet-figures.txt
PEXR   := $(ROOT)/build/lna/results
PEX_CI := ss_rwcs_cwcs_125C_1.08V ff_rbcs_cbcs_m40C_1.32V
PEX_ROWS := flatness_db s21_peak_db nf_max_db s11_max_db power_mw stability_min
PB := tclsh $(ROOT)/blocks/lna/bench/pex_bench.tcl -layout $(LNADIR)
lna-pex:
	@if [ ! -f $(LNADIR)/lna_core.mag ] || [ $(ROOT)/blocks/lna/sch/lna_core.sch -nt $(LNADIR)/lna_core.mag ] || [ $(ROOT)/blocks/lna/bench/gen_spirals.tcl -nt $(LNADIR)/lna_core.mag ]; then \
	  $(B) -cell lna_core -drc 0 -lvs 0 $(OV); fi
	tclsh $(ROOT)/blocks/lna/sch/netlist.tcl
	tclsh $(ROOT)/flow/run_pex.tcl $(LNADIR)/lna_core.mag $(LNADIR)/pex 'rc r c n'
	$(EXPECT) pass 'check_pex_c: PASS' -- tclsh $(ROOT)/flow/check_pex_c.tcl $(LNADIR)/pex/rc/lna_core_rc.spice $(LNADIR)/pex/c/lna_core_c.spice
	$(EXPECT) fail 'check_pex_c: FAIL' -- tclsh $(ROOT)/flow/check_pex_c.tcl $(LNADIR)/pex/rc/lna_core_rc_raw.spice $(LNADIR)/pex/c/lna_core_c.spice
	$(PB) -views 'pre split n r rc' -corners tt -out $(PEXR)/pex_tt.txt
	$(PB) -views rc -corners '$(PEX_CI)' -out $(PEXR)/pex_ci.txt
	$(PB) -views rc -corners tt -fast 1 -rmin 0.02 -tag pexfast -out $(PEXR)/pex_fast.txt
	$(EXPECT) pass 'PEX_COMPARE: PASS' -- tclsh $(ROOT)/flow/pex_compare.tcl $(PEXR)/pex_tt.txt pre.tt $(PEXR)/pex_tt.txt n.tt
	$(EXPECT) fail 'PEX_COMPARE: FAIL' -- tclsh $(ROOT)/flow/pex_compare.tcl $(PEXR)/pex_tt.txt pre.tt $(PEXR)/pex_tt.txt split.tt
	$(EXPECT) pass 'PEX_COMPARE: PASS' -- tclsh $(ROOT)/flow/pex_compare.tcl $(PEXR)/pex_tt.txt rc.tt $(PEXR)/pex_fast.txt rc.tt
	grep -hE '^[a-z0-9_]+ (r|rc)\.' $(PEXR)/pex_tt.txt $(PEXR)/pex_ci.txt > $(PEXR)/pex_post.txt
	tclsh $(ROOT)/flow/check_spec.tcl -rows '$(PEX_ROWS)' -corners 'rc.tt $(addprefix rc.,$(PEX_CI)) r.tt' -known $(KNOWN) $(PEXR)/pex_post.txt
	$(MAKE) lna-pex-lowloss
	$(MAKE) lna-pex-nl-ci

# Issue 25: the RC view's stability row over the spiral-loss uncertainty (blocks/lna/bench/stab_lowloss.tcl through
# pex_bench.tcl -spirals): every spiral's series R at rdiv1.2, rdiv1.5 (the default model's R / 1.2, / 1.5) and rpeec
# (the filament bound, pi_model.tcl -rmodel yue2; docs/spiral-peec.md) at rc.tt and the ci extremes, and with the
# default model too (rnom) at the schematic's least stable corner of the full run (PEX_STAB_WORST), which the
# nominal post-layout rows do not cover; stability_min held at rc.CORNER.LEVEL against $(KNOWN).
#   known answer: rnom through the same path equals the nominal bench at rc.ff_rbcs_cbcs_m40C_1.32V (1e-3);
#     a lower R (rdiv1.2) must differ
#   planted: $(KNOWN) without its low-loss rows must fail the checker
# About 90 s on 2 jobs (14 sp runs of about 12 s on the full extracted network).
PEX_LOWLOSS := rdiv1.2 rdiv1.5 rpeec
PEX_STAB_WORST := ff_rwcs_cbcs_m40C_1.32V_i1.1
PEX_LL_LABELS := $(foreach c,tt $(PEX_CI),$(foreach l,$(PEX_LOWLOSS),rc.$(c).$(l))) $(foreach c,$(PEX_STAB_WORST),$(foreach l,rnom $(PEX_LOWLOSS),rc.$(c).$(l)))
SLL := OMP_NUM_THREADS=1 tclsh $(ROOT)/blocks/lna/bench/stab_lowloss.tcl -view rc -j 2
lna-pex-lowloss:
	$(SLL) -corners 'tt $(PEX_CI)' -levels '$(PEX_LOWLOSS)' -tag stabll_ci -out $(PEXR)/stabll_ci.txt -raw $(PEXR)/stabll_ci_raw.txt
	$(SLL) -corners '$(PEX_STAB_WORST)' -levels 'rnom $(PEX_LOWLOSS)' -tag stabll_worst -out $(PEXR)/stabll_worst.txt
	$(SLL) -corners ff_rbcs_cbcs_m40C_1.32V -levels rnom -tag stabll_kn -out $(PEXR)/stabll_kn.txt -raw $(PEXR)/stabll_kn_raw.txt
	$(EXPECT) pass 'PEX_COMPARE: PASS' -- tclsh $(ROOT)/flow/pex_compare.tcl -tol 0.001 -rtol 0.001 $(PEXR)/pex_ci.txt rc.ff_rbcs_cbcs_m40C_1.32V $(PEXR)/stabll_kn_raw.txt rc.ff_rbcs_cbcs_m40C_1.32V.rnom
	$(EXPECT) fail 'PEX_COMPARE: FAIL' -- tclsh $(ROOT)/flow/pex_compare.tcl -tol 0.001 -rtol 0.001 $(PEXR)/pex_ci.txt rc.ff_rbcs_cbcs_m40C_1.32V $(PEXR)/stabll_ci_raw.txt rc.ff_rbcs_cbcs_m40C_1.32V.rdiv1.2
	cat $(PEXR)/stabll_ci.txt $(PEXR)/stabll_worst.txt > $(PEXR)/stabll.txt
	tclsh $(ROOT)/flow/check_spec.tcl -rows stability_min -corners '$(PEX_LL_LABELS)' -known $(KNOWN) $(PEXR)/stabll.txt
	grep -vE '^stability_min \S+\.(rnom|rdiv[0-9.]+|rpeec) ' $(KNOWN) > $(PEXR)/unmet_without_lowloss.txt
	$(EXPECT) fail '^stability_min .* FAIL' -- tclsh $(ROOT)/flow/check_spec.tcl -rows stability_min -corners '$(PEX_LL_LABELS)' -known $(PEXR)/unmet_without_lowloss.txt $(PEXR)/stabll.txt

# Deliver 6 (issue 14): the schematic's own IIP3, IP1dB, supply and spur decks on the extracted core
# (blocks/lna/bench/pex_nonlin.tcl: pex_bench.tcl -cores writes the drop-in lna_core of each view, reduced
# exactly by pex_kron.tcl; flow/corners.tcl -sub swaps it in for build/lna/sch/lna_core.spice; every deck's
# include is checked). Transient decks on extracted views run with the options pex_nonlin.tcl -opts names
# (two-tone and P1dB: the schematic benches' own Sparse solver and trapezoidal rule, abstol 1e-9; issue 21,
# docs/extraction-study.md: the RF model's NQS start forces steps near 3e-20 s, which neither KLU nor the
# default abstol 1e-12 A solves on the extracted network: `timestep too small` at 4e-14 s).
#   known answer: the parasitic-free extraction (n) through the same path equals the schematic (pre) within
#     0.2 dB (IIP3, IP1dB) and 0.5 dB (supply transfer, clock spur); planted: the RC core in its place fails
#   include check: a substitution that names the schematic core (-plant nosub) must stop pex_nonlin, and so must
#     the rc decks given the n view's core (-plant ncore) and the n core's text in the rc core's file (-plant ncopy:
#     the core check, by header and parasitics; issue 29; lna-pex-nl-swap)
#   exact reduction: the supply bench on the full RC network and on the Kron-reduced one within 0.01 dB;
#     planted: a wrong star-mesh (pex_kron.tcl -plant series) must fail it (+0.026 dB seen)
#   rows held by flow/check_spec.tcl against $(KNOWN)
# CI (in lna-pex, about 3 min on 2 cores): supply transfer and clock spur at rc.tt and the ci extremes, known
# answer at tt. The two-tone and compression runs on the RC core take about 57 (148 with the reltol retry) and
# 16-22 min a corner on one core (loaded machine; docs/extraction-study.md, issue 21): they are in `make`
# (lna-pex-nl, from the top Makefile's layout-pex), not in CI, and no short form fits CI (issue 29,
# docs/extraction-study.md: a 15 ns two-tone level alone takes minutes on the RC core). So CI holds all four rows
# (PEX_NL_ALL) at the three RC views: IIP3 and IP1dB, which it does not produce, must be recorded `unmeasured`
# ("not measured in CI") in $(KNOWN), else the hold fails (MISSING); lna-pex-nl holds the make figures with -make.
PNL := tclsh $(ROOT)/blocks/lna/bench/pex_nonlin.tcl -layout $(LNADIR)
NLC := tclsh $(ROOT)/blocks/lna/bench/pex_nl_compare.tcl
PEX_NL_CI  := supply_transfer_db clock_spur_dbm
PEX_NL_ALL := iip3_dbm ip1db_dbm supply_transfer_db clock_spur_dbm
NL_SUPTOL  := supply_transfer_db 0.5 clock_spur_dbm 0.5
lna-pex-nl-ci:
	$(PNL) -views 'pre n' -benches 'supply spur' -corners tt -tag pexnl_kn -out $(PEXR)/pexnl_kn.txt
	$(PNL) -views rc -benches 'supply spur' -corners 'tt $(PEX_CI)' -tag pexnl_ci -out $(PEXR)/pexnl_ci.txt
	$(PNL) -views rc -benches supply -corners tt -kron 0 -tag pexnl_supfull -out $(PEXR)/pexnl_supfull.txt
	$(EXPECT) pass 'PEX_NL_COMPARE: PASS' -- $(NLC) -tol '$(NL_SUPTOL)' $(PEXR)/pexnl_kn.txt pre $(PEXR)/pexnl_kn.txt n
	$(EXPECT) fail 'PEX_NL_COMPARE: FAIL' -- $(NLC) -tol '$(NL_SUPTOL)' $(PEXR)/pexnl_kn.txt pre $(PEXR)/pexnl_ci.txt rc
	$(EXPECT) pass 'PEX_NL_COMPARE: PASS' -- $(NLC) -tol 'supply_transfer_db 0.01' $(PEXR)/pexnl_supfull.txt rc $(PEXR)/pexnl_ci.txt rc
	$(PNL) -views rc -benches supply -corners tt -plant kron -tag pexnl_kplant -out $(PEXR)/pexnl_kplant.txt
	$(EXPECT) fail 'PEX_NL_COMPARE: FAIL' -- $(NLC) -tol 'supply_transfer_db 0.01' $(PEXR)/pexnl_supfull.txt rc $(PEXR)/pexnl_kplant.txt rc
	$(EXPECT) fail 'pex_nonlin: FAIL n.tt supply: the deck.s lna_core include' -- $(PNL) -views n -benches supply -corners tt -plant nosub -tag pexnl_plant -out $(PEXR)/pexnl_plant.txt
	tclsh $(ROOT)/flow/check_spec.tcl -rows '$(PEX_NL_ALL)' -corners 'rc.tt $(addprefix rc.,$(PEX_CI))' -known $(KNOWN) $(PEXR)/pexnl_ci.txt

# the rc core swapped for the n core (issue 29, the case ../shared/cases/c-pex-nonlin-ci; run by the top Makefile's
# test-case-pex-nonlin-ci): the rc decks given the n view's core file must fail the include check, the n core's
# text in the rc core's file the core check (by its header; relabelled, by its parasitics); about 5 s
lna-pex-nl-swap:
	$(EXPECT) fail 'pex_nonlin: FAIL rc.tt supply: the deck.s lna_core include is .*/cores/n/lna_core.spice' -- $(PNL) -views 'n rc' -benches supply -corners tt -plant ncore -tag pexnl_plant -out $(PEXR)/pexnl_plant.txt
	$(EXPECT) fail 'pex_nonlin: FAIL rc: core .* is not the rc view.s .*header names view .n.' -- $(PNL) -views 'n rc' -benches supply -corners tt -plant ncopy -tag pexnl_plant -out $(PEXR)/pexnl_plant.txt
	$(EXPECT) fail 'pex_nonlin: FAIL rc: core .* holds 0 resistors and 0 capacitors: not a rc extraction' -- $(PNL) -views 'n rc' -benches supply -corners tt -plant nrelabel -tag pexnl_plant -out $(PEXR)/pexnl_plant.txt

# make (not CI): all four rows at tt and the ci extremes, with the schematic and the n view beside them
# (148 min on 3 jobs on a shared machine, issue 21: the RC two-tone runs take about an hour a corner, the reltol
# retry nearly trebles that); the known answer at tt and at the slow extreme on all four rows, at the fast extreme
# on the other three (at ff_rbcs_cbcs_m40C_1.32V the -45 dBm IM3 sits at the two-tone method's floor: slope
# 3.199 in the schematic at reltol 1e-8, at the edge of 3 +- 0.2; 3.99 in the n view with the extracted views'
# abstol 1e-9; docs/extraction-study.md)
lna-pex-nl:
	$(PNL) -views 'pre n rc' -corners 'tt $(PEX_CI)' -j 3 -tag pexnl -out $(PEXR)/pexnl.txt; test $$? -le 1
	$(EXPECT) pass 'PEX_NL_COMPARE: PASS' -- $(NLC) -corners 'tt $(word 1,$(PEX_CI))' $(PEXR)/pexnl.txt pre $(PEXR)/pexnl.txt n
	$(EXPECT) pass 'PEX_NL_COMPARE: PASS' -- $(NLC) -corners '$(word 2,$(PEX_CI))' -tol 'ip1db_dbm 0.2 $(NL_SUPTOL)' $(PEXR)/pexnl.txt pre $(PEXR)/pexnl.txt n
	$(EXPECT) fail 'PEX_NL_COMPARE: FAIL' -- $(NLC) -tol 'ip1db_dbm 0.2 $(NL_SUPTOL)' $(PEXR)/pexnl.txt pre $(PEXR)/pexnl.txt rc
	grep -hE '^[a-z0-9_]+ rc\.' $(PEXR)/pexnl.txt > $(PEXR)/pexnl_post.txt
	tclsh $(ROOT)/flow/check_spec.tcl -make -rows '$(PEX_NL_ALL)' -corners 'rc.tt $(addprefix rc.,$(PEX_CI))' -known $(KNOWN) $(PEXR)/pexnl_post.txt

# the reduction against the full network at rc.tt (one-off record, docs/extraction-study.md; the full
# network's two-tone run took 38 min on one core; it fails its slope check as the reduced one does, so the
# held rows are IP1dB, supply and spur; the two-tone figures are compared in its log)
lna-pex-nl-full:
	$(PNL) -views rc -corners tt -kron 0 -j 3 -tag pexnl_full -out $(PEXR)/pexnl_full.txt; test $$? -le 1
	$(NLC) -tol 'ip1db_dbm 0.2 $(NL_SUPTOL)' $(PEXR)/pexnl_full.txt rc $(PEXR)/pexnl.txt rc

# speed record (issue 13, deliver 7; not in make test): the RC view at tt, one core each, one after the
# other: each extracted finger its own device (the bench before issue 13, minus its .noise copy),
# fingers grouped (full network, full grid: the CI form), grouped + reduced (-fast 1)
lna-pex-speed:
	$(PB) -views rc -corners tt -group 0 -j 1 -tag speed_ungrouped -out $(PEXR)/speed_ungrouped.txt | grep 'one core'
	$(PB) -views rc -corners tt -j 1 -tag speed_full -out $(PEXR)/speed_full.txt | grep 'one core'
	$(PB) -views rc -corners tt -fast 1 -rmin 0.02 -j 1 -tag speed_fast -out $(PEXR)/speed_fast.txt | grep 'one core'
	tclsh $(ROOT)/flow/pex_compare.tcl $(PEXR)/speed_full.txt rc.tt $(PEXR)/speed_fast.txt rc.tt

# IR drop and current density of the LNA at the worst-power corner (lna_ir.tcl). Issue 28: the IR check holds
# every point where DC current leaves a supply net (every device pin on it but capacitors', every other port),
# and a net with none fails; the worst drop per net (ir_res.txt: ir_drop_mv r.CORNER.NET) is held by
# flow/check_spec.tcl against blocks/lna/layout/spec.tcl and $(KNOWN), so a miss is recorded there like any other
# figure (vdd: 12.83 mV at Rfd1's heads against 12 mV), and a recorded miss that passes fails too. Planted: the
# unmet list without its ir_drop_mv rows must fail the checker, and with a passing net (vss) listed as a miss too.
# Current density still fails (issue-14 run: 12 elements between the Rfd1/Rfd2 head terminals and their risers,
# up to 444 %; the extraction's lumping of the 40 um heads, docs/extraction-study.md "RF floorplan"): held as it
# stands, so that the day it passes this line is updated with the new numbers; its worst figure is the row jmax_pct.
IR_CORNER := ff_rtyp_ctyp_125C_1.32V
IR_NETS   := vdd vss vdd1 vdd2
JMSPEC = tclsh $(ROOT)/flow/check_spec.tcl -spec $(ROOT)/blocks/lna/layout/spec.tcl -rows jmax_pct -corners 'r.$(IR_CORNER)' -known $(1) $(LNADIR)/ir_jmax.txt
IRSPEC = tclsh $(ROOT)/flow/check_spec.tcl -spec $(ROOT)/blocks/lna/layout/spec.tcl -rows ir_drop_mv -corners '$(IR_NETS:%=r.$(IR_CORNER).%)' -known $(1) $(LNADIR)/ir_res.txt
lna-ir:
	$(EXPECT) fail 'lna_ir: IR_DROP (PASS|FAIL) JMAX FAIL' -- tclsh $(ROOT)/blocks/lna/layout/lna_ir.tcl -layout $(LNADIR)
	$(call IRSPEC,$(KNOWN))
	@mkdir -p $(LNADIR)/ir_plants
	grep -v '^ir_drop_mv ' $(KNOWN) > $(LNADIR)/ir_plants/unmet_noir.txt
	$(EXPECT) fail '^ir_drop_mv .* FAIL$$' -- $(call IRSPEC,$(LNADIR)/ir_plants/unmet_noir.txt)
	{ cat $(KNOWN); echo 'ir_drop_mv r.$(IR_CORNER).vss 6.63 planted: a net that passes, listed as a miss'; } > $(LNADIR)/ir_plants/unmet_stale.txt
	$(EXPECT) fail 'recorded miss now passes at r.$(IR_CORNER).vss' -- $(call IRSPEC,$(LNADIR)/ir_plants/unmet_stale.txt)
	@# current density (since session 7 a row, jmax_pct, held against the unmet list like ir_drop_mv; planted: the
	@# list without its jmax_pct row must fail)
	$(call JMSPEC,$(KNOWN))
	grep -v '^jmax_pct ' $(KNOWN) > $(LNADIR)/ir_plants/unmet_nojmax.txt
	$(EXPECT) fail '^jmax_pct .* FAIL$$' -- $(call JMSPEC,$(LNADIR)/ir_plants/unmet_nojmax.txt)

pex:
	tclsh $(ROOT)/flow/run_pex.tcl $(OUT)/testcell/testcell.mag $(OUT)/testcell/pex

# IR drop and current density checks (issue 13): irtest.tcl draws vdd pin -> metal3 strap -> NMOS ->
# vss; good strap 4 um, planted narrowed strap 0.3 um. R extraction (run_pex r), op at vg 0.8 V (IR)
# and 1.0 V (current density, tests/cases/irtest_bench.spice); flow/check_ir.tcl (12 mV) and
# flow/check_jmax.py (kit maximum current density) must pass on the good strap and fail on the narrow one
IRT := $(OUT)/irtest
irtest-%:
	@rm -rf $(IRT)/$*; mkdir -p $(IRT)/$*
	cd $(IRT)/$* && LAYOUT_ARGS="-outdir $(IRT)/$* -strap $(if $(filter good,$*),4.0,0.3)" magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc $(ROOT)/blocks/lna/layout/irtest.tcl </dev/null > $(IRT)/$*/magic.log 2>&1
	tclsh $(ROOT)/flow/run_pex.tcl $(IRT)/$*/irtest.mag $(IRT)/$*/pex r
	tclsh $(ROOT)/flow/run_ngspice.tcl $(ROOT)/tests/cases/irtest_bench.spice $(IRT)/$*
	tclsh $(ROOT)/flow/check_ir.tcl -op $(IRT)/$*/op_1p0.txt -net $(IRT)/$*/pex/r/irtest_r.spice -sub irtest_r -path x1 -portmap "vss 0" -resext $(IRT)/$*/pex/r/irtest_r.res.ext -cur $(IRT)/$*/cur_1p0.txt > /dev/null || true
IRCHK = tclsh $(ROOT)/flow/check_ir.tcl -op $(IRT)/$(1)/op_0p8.txt -net $(IRT)/$(1)/pex/r/irtest_r.spice -sub irtest_r -path x1 -portmap "vss 0"
irtest: irtest-good irtest-narrow
	$(EXPECT) pass 'IR_DROP: PASS' -- $(call IRCHK,good)
	$(EXPECT) fail 'IR_DROP: FAIL' -- $(call IRCHK,narrow)
	$(EXPECT) pass 'JMAX: PASS' -- /opt/eda/bin/python $(ROOT)/flow/check_jmax.py $(IRT)/good/irtest.gds irtest $(IRT)/good/cur_1p0.txt
	$(EXPECT) fail 'JMAX: FAIL' -- /opt/eda/bin/python $(ROOT)/flow/check_jmax.py $(IRT)/narrow/irtest.gds irtest $(IRT)/narrow/cur_1p0.txt

# wire resistance in the extraction (issue 13): rtest.tcl draws a 400 um x 0.5 um metal3 line between
# two device terminals and a fork from a pin to two devices (with a short twin for the device ends);
# flow/check_rwire.tcl holds R(wire) to the kit's sheet R x squares within 5 % in the R and RC views,
# and must fail on the flow before issue 13 (run_pex.tcl -merged 1: every label kept, named points merged)
RT := $(OUT)/rtest
rwire:
	@rm -rf $(RT); mkdir -p $(RT)
	cd $(RT) && LAYOUT_ARGS="-outdir $(RT)" magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc $(ROOT)/blocks/lna/layout/rtest.tcl </dev/null > $(RT)/magic.log 2>&1
	tclsh $(ROOT)/flow/run_pex.tcl $(RT)/rtest.mag $(RT)/pex 'r rc'
	tclsh $(ROOT)/flow/run_pex.tcl $(RT)/rtest.mag $(RT)/pex_merged 'r' -merged 1
	$(EXPECT) -log $(RT)/check_rwire_r.txt pass 'CHECK_RWIRE: PASS' -- tclsh $(ROOT)/flow/check_rwire.tcl $(RT)/pex/r/rtest_r.spice $(RT)/pex/r/rtest_r.res.ext $(RT)/rtest.geom
	$(EXPECT) -log $(RT)/check_rwire_rc.txt pass 'CHECK_RWIRE: PASS' -- tclsh $(ROOT)/flow/check_rwire.tcl $(RT)/pex/rc/rtest_rc.spice $(RT)/pex/rc/rtest_rc.res.ext $(RT)/rtest.geom
	$(EXPECT) -log $(RT)/check_rwire_merged.txt fail 'CHECK_RWIRE: FAIL' -- tclsh $(ROOT)/flow/check_rwire.tcl $(RT)/pex_merged/r/rtest_r.spice $(RT)/pex_merged/r/rtest_r.res.ext $(RT)/rtest.geom

clean:
	rm -rf $(OUT)
