# AGATE: broadband 2.4-5.9 GHz LNA on IHP SG13G2. Targets follow the brief's build order.
#   make        characterise the LNA and write the datasheet (runs what exists so far)
#   make test   the CI set: checker tests, short benches, planted faults
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
SHELL := /bin/bash
BUILD := build

.PHONY: datasheet release release-gate test-unmet test-claims all analysis finger-study spirals test-spirals spiral-peec noise-budget test-studies ctrl test-ctrl layout layout-pex test-layout test test-checker test-finger
# test-lna and test-supply: the datasheet's sections at tt and the two CI extremes are theirs (issue 21: without
# them a fresh clone's `make` stopped at the datasheet)
all: analysis finger-study spirals ctrl layout layout-pex lna-typ corners mc supply test-lna test-supply noise-budget trsw views datasheet
	@echo "make: done (see docs/ for the reports)"

# 1. hand analysis as code
analysis:
	@echo "== hand analysis: docs/hand-analysis.md"
	tclsh analysis/hand/hand_analysis.tcl

# 2. finger-width study on sg13_lv_nmos (docs/finger-study.md)
finger-study:
	$(MAKE) -C analysis/finger_study study
test-finger:
	@echo "== finger study short check"
	$(MAKE) -C analysis/finger_study check

# 3. the project's own spirals: pi models, Magic layout, DRC and LVS (docs/spirals.md)
spirals:
	$(MAKE) -C blocks/spiral models
test-spirals:
	@echo "== spirals: generate, DRC, LVS, pi model L, one-turn-fewer LVS fault"
	$(MAKE) -C blocks/spiral test

# 3b. studies that check the models (docs/spiral-peec.md, docs/noise-budget.md): the spirals' series R against
#     a filament (PEEC) solution (about 30 min on 5 jobs: not in `make`); the NF budget by element
spiral-peec:
	$(MAKE) -C analysis/spiral_peec -j5 study
noise-budget:
	$(MAKE) -C analysis/noise_budget study
test-studies:
	@echo "== studies: PEEC selftest (bar R/L, octagon L vs coupling.tcl; planted no-skin fails); noise budget adds up (planted double count fails)"
	$(MAKE) -C analysis/spiral_peec check
	$(MAKE) -C analysis/noise_budget check

# 5. digital control: register RTL, synthesis onto sg13g2_stdcell, gate level, transistor level, d_cosim
ctrl:
	$(MAKE) -C blocks/ctrl -j2 synth subckt
test-ctrl:
	@echo "== control register: RTL, gate level, transistor level, d_cosim (with the LNA)"
	$(MAKE) -C blocks/ctrl -j2 test

# 7. layout: Magic generators, kit KLayout DRC and LVS, Magic RC extraction
layout:
	$(MAKE) -C blocks/lna/layout lna
layout-pex:
	$(MAKE) -C blocks/lna/layout lna-pex
	$(MAKE) -C blocks/lna/layout lna-pex-nl
test-layout:
	@echo "== layout: test cell and LNA DRC (with antenna)/LVS clean, guard ring (Magic + kit LVS net); planted short, spacing cut, guard, m4 gap, antenna, ring net caught; wire-R and IR/current-density structures; post-layout rows (rc/r) held, LNA IR drop held failing"
	$(MAKE) -C blocks/lna/layout -j2 test
	$(MAKE) -C blocks/lna/layout lna-ci
	@mkdir -p $(BUILD)/datasheet
	/opt/eda/bin/python flow/gds_area.py $(BUILD)/layout/lna_core/lna_core.gds lna_core > $(BUILD)/datasheet/area.txt
	tclsh flow/check_spec.tcl -rows core_area_mm2 -corners tt -known $(UNMET) $(BUILD)/datasheet/area.txt
	@echo "== post-layout figures ($(PEX_VIEWS_DS)) held against the spec and the unmet list"
	grep -hE '^[a-z0-9_]+ (pre|r|rc)\.' $(BUILD)/lna/results/pex_tt.txt $(BUILD)/lna/results/pex_ci.txt > $(BUILD)/datasheet/pex.txt
	tclsh flow/check_spec.tcl -rows "$(PEX_ROWS)" -corners "$(PEX_VIEWS_DS)" -known $(UNMET) $(BUILD)/datasheet/pex.txt
	@echo "== post-layout IIP3, IP1dB (not measured in CI: recorded unmeasured), supply transfer and clock spur (rc.tt and the ci extremes, lna-pex-nl-ci) held against the spec and the unmet list"
	tclsh flow/check_spec.tcl -rows "$(PEX_NL)" -corners "$(PEX_NL_VIEWS)" -known $(UNMET) $(BUILD)/lna/results/pexnl_ci.txt

# 4. the LNA schematic's benches, corners and Monte Carlo (blocks/lna/bench/lna.mk)
include blocks/lna/bench/lna.mk
# 6. supply benches: supply-to-output transfer and the clock spur on a shared rail
include blocks/lna/bench/supply.mk
# 8a. hand-over views: LEF, Verilog-A model, Touchstone, datasheet plots, FOM (blocks/lna/views/views.mk)
include blocks/lna/views/views.mk
# 9. Phase 2: T/R switch and bypass gain step (blocks/trsw/trsw.mk)
include blocks/trsw/trsw.mk

# 8. datasheet: every verdict table the benches above produced
LNA_ROWS := flatness_db s21_peak_db nf_max_db s11_max_db iip3_dbm ip1db_dbm power_mw stability_min
# every check here holds its rows against the one list of unmet figures: a miss not in $(UNMET) (or a
# recorded one that now passes, or a missing figure not recorded `unmeasured`) stops the datasheet
PEX_VIEWS_DS := pre.tt r.tt rc.tt rc.ss_rwcs_cwcs_125C_1.08V rc.ff_rbcs_cbcs_m40C_1.32V
# the rows the post-layout sp bench measures (PEX_ROWS); the rows the schematic's IIP3, P1dB, supply and
# spur decks measure on the substituted extracted core (PEX_NL: blocks/lna/bench/pex_nonlin.tcl, make
# -C blocks/lna/layout lna-pex-nl; CI runs PEX_NL_CI of them, lna-pex-nl-ci, and holds all of PEX_NL: the two it does
# not run, IIP3 and IP1dB, are recorded `unmeasured`, "not measured in CI", in the unmet list, issue 29; the
# datasheet shows make's figures for them with check_spec -make) at PEX_NL_VIEWS; the rows no
# post-layout bench measures (PEX_NOT, held as `unmeasured` in the unmet list; none since issue 14 d6)
PEX_ROWS := flatness_db s21_peak_db nf_max_db s11_max_db power_mw stability_min
PEX_NL    := iip3_dbm ip1db_dbm supply_transfer_db clock_spur_dbm
PEX_NL_CI := supply_transfer_db clock_spur_dbm
PEX_NL_VIEWS := rc.tt rc.ss_rwcs_cwcs_125C_1.08V rc.ff_rbcs_cbcs_m40C_1.32V
PEX_NOT  :=
datasheet:
	@mkdir -p $(BUILD)/datasheet
	/opt/eda/bin/python flow/gds_area.py $(BUILD)/layout/lna_core/lna_core.gds lna_core > $(BUILD)/datasheet/area.txt
	tclsh flow/check_spec.tcl -rows core_area_mm2 -corners tt -known $(UNMET) -md $(BUILD)/datasheet/area.md $(BUILD)/datasheet/area.txt
	grep -hE '^[a-z0-9_]+ (pre|r|rc)\.' $(BUILD)/lna/results/pex_tt.txt $(BUILD)/lna/results/pex_ci.txt > $(BUILD)/datasheet/pex.txt
	tclsh flow/check_spec.tcl -rows "$(PEX_ROWS)" -corners "$(PEX_VIEWS_DS)" -known $(UNMET) \
	  -md $(BUILD)/datasheet/pex.md $(BUILD)/datasheet/pex.txt
	grep -hE '^[a-z0-9_]+ (pre\.tt|rc\.)' $(BUILD)/lna/results/pexnl.txt > $(BUILD)/datasheet/pexnl.txt
	tclsh flow/check_spec.tcl -make -rows "$(PEX_NL)" -corners "pre.tt $(PEX_NL_VIEWS)" -known $(UNMET) \
	  -md $(BUILD)/datasheet/pex_nl.md $(BUILD)/datasheet/pexnl.txt
	$(if $(strip $(PEX_NOT)),tclsh flow/check_spec.tcl -rows "$(PEX_NOT)" -corners rc.tt -known $(UNMET) -md $(BUILD)/datasheet/pex_not.md $(BUILD)/datasheet/pex.txt,rm -f $(BUILD)/datasheet/pex_not.md)
	tclsh flow/check_spec.tcl -rows "supply_transfer_db clock_spur_dbm" -corners tt -known $(UNMET) -md $(BUILD)/datasheet/supply.md \
	  $(BUILD)/supply/full/tt/supply_bench/results.txt $(BUILD)/supply/full/tt/spur_bench/results.txt
	tclsh flow/check_spec.tcl -rows "$(LNA_ROWS)" -corners "$(LNA_CI)" -known $(UNMET) -md $(BUILD)/datasheet/ci.md $(LNAO)/ci/results.txt
	tclsh flow/check_spec.tcl -rows stability_min -known $(UNMET) -md $(BUILD)/datasheet/lowloss_rc.md $(BUILD)/lna/results/stabll.txt
	tclsh flow/check_spec.tcl -rows "supply_transfer_db clock_spur_dbm" -corners "$(SUP_CI)" -known $(UNMET) -md $(BUILD)/datasheet/supply_ci.md \
	  $(BUILD)/supply/ci/results.txt
	tclsh flow/datasheet.tcl docs/datasheet.md $(UNMET) \
	  "{Schematic at typical (tt, typ R/C, 27 C, 1.2 V), full benches} $(LNAO)/typ/verdict.md" \
	  "{Schematic at tt and the two CI extremes, short benches (make test-lna)} $(BUILD)/datasheet/ci.md" \
	  "{Schematic over the full corner set (69 corners: 57 plus iref +-10 % at six, short benches)} $(LNAO)/corners/verdict.md" \
	  "{Monte Carlo, 30 runs, process and mismatch} docs/mc.md" \
	  "{Supply rows at typical, full forms (make supply)} $(BUILD)/datasheet/supply.md" \
	  "{Supply rows at tt and the two CI extremes (spur bench short form; make test-supply)} $(BUILD)/datasheet/supply_ci.md" \
	  "{After layout: pre-layout, R-only and RC extraction with wire resistance (tt and the CI extremes)} $(BUILD)/datasheet/pex.md" \
	  "{Stability with the spirals at lower series R (issue 25: CORNER.rdiv1.2 / .rdiv1.5 = series R / 1.2, / 1.5; .rpeec = the filament bound; .rnom = the default model), schematic over the full corner set (make corners)} $(LNAO)/lowloss_full/verdict.md" \
	  "{Stability with the spirals at lower series R, after layout (RC view at tt, the CI extremes and ff_rwcs_cbcs_m40C_1.32V_i1.1; make -C blocks/lna/layout lna-pex-lowloss)} $(BUILD)/datasheet/lowloss_rc.md" \
	  "{After layout: IIP3, IP1dB, supply transfer and clock spur on the substituted extracted core (schematic decks; make -C blocks/lna/layout lna-pex-nl; IIP3 and IP1dB after layout in make only, not measured in CI: listed in unmet-figures.txt)} $(BUILD)/datasheet/pex_nl.md" \
	  $(if $(strip $(PEX_NOT)),"{After layout: rows no post-layout bench measures yet (rc.tt)} $(BUILD)/datasheet/pex_not.md") \
	  "{Core area (laid-out bounding box)} $(BUILD)/datasheet/area.md" \
	  "{Hand-over views: plots, pins, operating conditions, layout, model check, views (make views)} $(BUILD)/views/datasheet-views.md" \
	  "{T/R switch and bypass step over the full corner set (blocks/trsw, docs/trsw-datasheet.md)} $(BUILD)/trsw/corners/verdict.md" \
	  "{T/R switch and bypass step, Monte Carlo, 30 runs} docs/trsw-mc.md"

# 9. release: refuses while the one list of unmet figures holds any row; then writes the datasheet and a
#    version tag name (build/release/TAG) and nothing else (no git tag, no archive)
UNMET ?= unmet-figures.txt
release-gate:
	@tclsh flow/unmet.tcl gate $(UNMET)
release: release-gate
	$(MAKE) datasheet UNMET=$(UNMET)
	@mkdir -p $(BUILD)/release
	tclsh flow/unmet.tcl tag > $(BUILD)/release/TAG
	@echo "release: datasheet docs/datasheet.md, tag name $$(cat $(BUILD)/release/TAG) (build/release/TAG)"

# the one list: format, release gate (refuses on a one-row list, passes on an empty one), a bad row caught
test-unmet:
	@echo "== unmet-figures.txt: format; release gate on a one-row and an empty list; a bad row caught"
	@tclsh flow/unmet.tcl check $(UNMET)
	@tclsh flow/expect.tcl fail 'release REFUSED: unmet_one_row.txt holds 1 unmet' -- $(MAKE) -s --no-print-directory release UNMET=tests/cases/unmet_one_row.txt
	@tclsh flow/expect.tcl pass 'release gate: unmet_empty.txt is empty' -- $(MAKE) -s --no-print-directory release-gate UNMET=tests/cases/unmet_empty.txt
	@tclsh flow/expect.tcl fail 'is a row of no blocks' -- tclsh flow/unmet.tcl check tests/cases/unmet_bad_row.txt

# the cases the independent checkers put under ../shared/cases/ (each README there says what to run and what
# must come out); make test runs every one of them
SHARED_CASES := ../shared/cases
# each case adds its name to CASE_NAMES and its target to CASE_TARGETS (one line per case, beside its target)
CASE_NAMES += c-lvs-schematic c-views-committed
CASE_TARGETS += test-case-lvs-schematic test-views-committed
.PHONY: test-shared-cases test-case-lvs-schematic
# c-lvs-schematic (issue 20): the kit LVS of the built LNA layout against the drawn schematic's own xschem LVS
# netlist must match; planted: the layout with Cin's tiles at 0.8 side (lna-fault-capshrink) and the schematic
# netlist with Cin as the one 96 um cap it had at ca542cf must both fail
LVSCASE := build/cases/c-lvs-schematic
test-case-lvs-schematic: lna-sch
	@test -f $(SHARED_CASES)/c-lvs-schematic/README.md || { echo "test-case-lvs-schematic: no $(SHARED_CASES)/c-lvs-schematic"; exit 1; }
	@[ -f $(BUILD)/layout/lna_core/lna_core.gds ] || $(MAKE) layout
	@[ -f $(BUILD)/layout/lna_fault_capshrink/lna_core.gds ] || $(MAKE) -C blocks/lna/layout lna-fault-capshrink
	@mkdir -p $(LVSCASE)
	sed 's/^CCin rfin g1a cap_cmim .*$$/CCin rfin g1a cap_cmim w=96e-6 l=96e-6 m=1/' $(BUILD)/lna/sch/lna_core_lvs.spice > $(LVSCASE)/sch_cin96.spice
	tclsh flow/expect.tcl pass 'LVS lna_core: MATCH' -- tclsh flow/run_lvs.tcl $(BUILD)/layout/lna_core/lna_core.gds $(BUILD)/lna/sch/lna_core_lvs.spice lna_core $(LVSCASE)/run
	tclsh flow/expect.tcl fail 'LVS lna_core: FAIL' -- tclsh flow/run_lvs.tcl $(BUILD)/layout/lna_fault_capshrink/lna_core.gds $(BUILD)/lna/sch/lna_core_lvs.spice lna_core $(LVSCASE)/capshrink
	tclsh flow/expect.tcl fail 'LVS lna_core: FAIL' -- tclsh flow/run_lvs.tcl $(BUILD)/layout/lna_core/lna_core.gds $(LVSCASE)/sch_cin96.spice lna_core $(LVSCASE)/cin96

# c-lvs-ports-sizes (issue 33): the LVS step (flow/run_lvs.tcl, as build.tcl runs it) must also hold the .subckt port
# order (the kit deck matches top pins by name only) and every size: the unchanged GDS against copies of the schematic's
# LVS netlist (tests/lvs_plant.tcl) s0 unchanged (match), s1 rfin/rfout and s2 gain/bias_en exchanged in the .subckt line
# (fail, naming the ports), s3/s4 M1 w +0.1 %/-0.1 %, s5 M3 l one 5 nm grid step longer (fail: the deck compares MOS W
# and L with no tolerance), s6 L4 d +4 % (match) / +6 % (fail: the deck's 5 % on inductor w, s, d); g1 the layout with
# the n3 TopMetal1 run cut by 10 um, drawn by the generator (lna-fault-open), against the unchanged netlist (fail).
# The step's own checks, each planted alone on the unchanged netlist: a symbol copy with rfin/rfout exchanged (its
# symbol order check fails), a Magic cell copy with iref's label renamed (not the GDS's source: fails).
# About 2 min on 2 jobs.
CASE_NAMES += c-lvs-ports-sizes
CASE_TARGETS += test-case-lvs-ports-sizes
LVSPS := $(BUILD)/cases/c-lvs-ports-sizes
LVSPS_SCH := $(BUILD)/lna/sch/lna_core_lvs.spice
LVSPS_RUN = tclsh flow/expect.tcl $(1) '$(2)' -- tclsh flow/run_lvs.tcl $(BUILD)/layout/lna_core/lna_core.gds $(LVSPS)/$(3).spice lna_core \
  $(LVSPS)/$(3) -sym blocks/lna/sch/lna_core.sym
LVSPS_FAIL := LVS lna_core: FAIL netlists do not match
.PHONY: test-case-lvs-ports-sizes lvsps-s0 lvsps-s1 lvsps-s2 lvsps-s3 lvsps-s4 lvsps-s5 lvsps-s6a lvsps-s6b lvsps-g1 lvsps-sym lvsps-mag
test-case-lvs-ports-sizes: lna-sch
	@test -f $(SHARED_CASES)/c-lvs-ports-sizes/README.md || { echo "test-case-lvs-ports-sizes: no $(SHARED_CASES)/c-lvs-ports-sizes"; exit 1; }
	@[ -f $(BUILD)/layout/lna_core/lna_core.gds ] || $(MAKE) layout
	@rm -rf $(LVSPS); mkdir -p $(LVSPS)
	cp $(LVSPS_SCH) $(LVSPS)/s0.spice
	tclsh tests/lvs_plant.tcl $(LVSPS_SCH) $(LVSPS)/s1.spice swap lna_core rfin rfout
	tclsh tests/lvs_plant.tcl $(LVSPS_SCH) $(LVSPS)/s2.spice swap lna_core gain bias_en
	tclsh tests/lvs_plant.tcl $(LVSPS_SCH) $(LVSPS)/s3.spice scale MM1 w 1.001
	tclsh tests/lvs_plant.tcl $(LVSPS_SCH) $(LVSPS)/s4.spice scale MM1 w 0.999
	tclsh tests/lvs_plant.tcl $(LVSPS_SCH) $(LVSPS)/s5.spice add MM3 l 5n
	tclsh tests/lvs_plant.tcl $(LVSPS_SCH) $(LVSPS)/s6a.spice scale LL4 d 1.04
	tclsh tests/lvs_plant.tcl $(LVSPS_SCH) $(LVSPS)/s6b.spice scale LL4 d 1.06
	sed 's/{name=rfin /{name=TMP /; s/{name=rfout /{name=rfin /; s/{name=TMP /{name=rfout /' blocks/lna/sch/lna_core.sym > $(LVSPS)/lna_core_swap.sym
	@mkdir -p $(LVSPS)/mag; sed 's/^\(rlabel .* 0 \)iref$$/\1iref_x/' $(BUILD)/layout/lna_core/lna_core.mag > $(LVSPS)/mag/lna_core.mag
	! cmp -s blocks/lna/sch/lna_core.sym $(LVSPS)/lna_core_swap.sym
	grep -q ' iref_x$$' $(LVSPS)/mag/lna_core.mag
	$(MAKE) --no-print-directory -j2 lvsps-g1 lvsps-s0 lvsps-s1 lvsps-s2 lvsps-s3 lvsps-s4 lvsps-s5 lvsps-s6a lvsps-s6b lvsps-sym lvsps-mag
	@echo "test-case-lvs-ports-sizes: s0 and s6 +4 % match; s1, s2 (port order), s3, s4, s5, s6 +6 %, g1 (opened net), the swapped symbol and the foreign Magic cell fail"
lvsps-s0:
	$(call LVSPS_RUN,pass,LVS lna_core: MATCH .* ports\(rfin rfout vdd vss gain bias_en iref\) = layout lna_core.mag = symbol,s0)
lvsps-s1:
	$(call LVSPS_RUN,fail,ports: .* layout ports in order .*: rfin and rfout exchanged,s1)
lvsps-s2:
	$(call LVSPS_RUN,fail,ports: .* layout ports in order .*: gain and bias_en exchanged,s2)
lvsps-s3 lvsps-s4 lvsps-s5 lvsps-s6b:
	$(call LVSPS_RUN,fail,$(LVSPS_FAIL),$(subst lvsps-,,$@))
lvsps-s6a:
	$(call LVSPS_RUN,pass,LVS lna_core: MATCH,s6a)
lvsps-g1:
	$(MAKE) --no-print-directory -C blocks/lna/layout lna-fault-open
lvsps-sym:
	tclsh flow/expect.tcl fail 'ports: .* symbol ports in order .*: rfout and rfin exchanged' -- tclsh flow/run_lvs.tcl \
	  $(BUILD)/layout/lna_core/lna_core.gds $(LVSPS)/s0.spice lna_core $(LVSPS)/sym -sym $(LVSPS)/lna_core_swap.sym
lvsps-mag:
	tclsh flow/expect.tcl fail 'ports: port.s. iref_x of lna_core.mag are no top-level pin of the kit.s extraction' -- tclsh flow/run_lvs.tcl \
	  $(BUILD)/layout/lna_core/lna_core.gds $(LVSPS)/s0.spice lna_core $(LVSPS)/magx -ports $(LVSPS)/mag/lna_core.mag

# the spec checker's own tests
include tests/checker.mk
include tests/corners.mk
include tests/measure.mk
# c-pex-nonlin-ci (issue 29): the post-layout IIP3/IP1dB not measured in CI, held as such (adds itself to CASE_NAMES/CASE_TARGETS)
include tests/pex_nonlin_ci.mk
# c-ir-vdd-net (issue 28): its CASE_NAMES/CASE_TARGETS lines and target
include tests/case_ir_vdd.mk
# README figures against this commit's build output (issue 24): last in `test`, after every target it reads
include tests/claims.mk

test: test-checker test-unmet test-corners test-mc-runner test-measure test-sch test-spiral-model test-studies analysis test-finger test-spirals test-ctrl test-layout test-lna test-lna-worst test-lna-lowloss test-lna-faults test-supply test-views test-trsw test-claims test-shared-cases
	@echo "make test: all tests passed"
	@tclsh flow/unmet.tcl print $(UNMET)

# after every include, so that the CASE_NAMES/CASE_TARGETS lines of each included .mk are in
test-shared-cases: $(CASE_TARGETS)
	@for c in $(SHARED_CASES)/*/; do n=$$(basename $$c); case " $(CASE_NAMES) " in *" $$n "*) ;; \
	  *) echo "test-shared-cases: $$c has no target here: add it"; exit 1;; esac; done
	@echo "shared cases passed: $(CASE_NAMES)"
