# Hand-over views of lna_core (issue 15), included by the top Makefile; run from the repo root.
#   views             every view below, then docs/ copies (inside `make`, before the datasheet)
#   views-lef         LEF from the layout (Magic lef write + GDS outline/OBS), read back against the GDS
#   views-model       Verilog-A model fitted to this make's typical benches (lna-typ), OpenVAF, held against them
#                     on the same full decks; a +1 dB S21 mis-fit must fail
#   views-s2p         sp bench at the full corner set (69 corners; 2 jobs): Touchstone of typical and of each row's worst corner
#   views-plots       datasheet PNGs (docs/ds-*.png) and the layout picture
#   views-fom         docs/fom.md (reported, never a gate on the design; its NF and FOM arithmetic held by test-case-fom-nf290)
#   test-views        CI: LEF check (pins' DIRECTION/USE against the schematic, pins.tcl) + planted missing/moved pin; model fit and check against test-lna's short
#                     benches at tt + planted mis-fit (about 1 min on 2 cores after test-lna)
VIEWS := blocks/lna/views
VO    := $(BUILD)/views
LAYD  := $(BUILD)/layout/lna_core
KPY   := /opt/eda/bin/python
VREF  := ../shared/reference/000_97c04516f8a885f6.txt
EXPECT := tclsh flow/expect.tcl
# what each pin of lna_core is (DIRECTION; supply, ground or signal), read from the drawn schematic, the one source
# (blocks/lna/sch/pins.tcl; issue 32): every LEF check holds the LEF's DIRECTION and USE against it
PINS  := $(VO)/pins.txt
$(PINS): blocks/lna/sch/pins.tcl $(LNA_NET)
	@mkdir -p $(@D)
	tclsh blocks/lna/sch/pins.tcl -net $(LNA_NET) > $@.tmp && mv $@.tmp $@
# the planted mis-fit reuses the good run's transistor references
VPLANT = $(EXPECT) fail 'FAIL S21 \(dB\), 2.4-5.9 GHz' -- tclsh $(VIEWS)/model.tcl -out $(1)/plant -refs $(1) -plant 1 -ref-sp $(2) -ref-nl $(3)

.PHONY: views views-lef views-model views-s2p views-plots views-fom views-ds test-views test-views-lef test-views-model
views: views-lef views-model views-s2p views-plots views-fom views-ds
	@echo "views: docs/views/ (LEF, Verilog-A), docs/lna_core_tt.s2p, docs/ds-*.png, docs/fom.md, build/views/"

views-lef: $(PINS)
	@[ -f $(LAYD)/lna_core.gds ] || $(MAKE) layout
	tclsh $(VIEWS)/lef.tcl $(LAYD) $(VO)/lef/lna_core.lef
	$(EXPECT) pass 'check_lef: PASS' -- $(KPY) $(VIEWS)/check_lef.py $(VO)/lef/lna_core.lef $(LAYD)/lna_core.gds lna_core $(PINS)
	LEF=$(VO)/lef/lna_core.lef $(EXPECT) pass 'lef_openroad: lna_core .* BLOCK' -- openroad -no_init -exit $(VIEWS)/lef_openroad.tcl
	@mkdir -p docs/views && cp $(VO)/lef/lna_core.lef docs/views/lna_core.lef

test-views-lef: $(PINS)
	@echo "== views: LEF of lna_core read back against the GDS and the schematic's pins; planted missing pin and moved pin must fail"
	@[ -f $(LAYD)/lna_core.gds ] || $(MAKE) -C blocks/lna/layout lna
	tclsh $(VIEWS)/lef.tcl $(LAYD) $(VO)/test/lef/lna_core.lef
	$(EXPECT) pass 'check_lef: PASS' -- $(KPY) $(VIEWS)/check_lef.py $(VO)/test/lef/lna_core.lef $(LAYD)/lna_core.gds lna_core $(PINS)
	tclsh $(VIEWS)/plant_lef.tcl $(VO)/test/lef/lna_core.lef $(VO)/test/lef/plant_missing.lef missing iref
	$(EXPECT) fail 'FAIL missing pin iref' -- $(KPY) $(VIEWS)/check_lef.py $(VO)/test/lef/plant_missing.lef $(LAYD)/lna_core.gds lna_core $(PINS)
	tclsh $(VIEWS)/plant_lef.tcl $(VO)/test/lef/lna_core.lef $(VO)/test/lef/plant_moved.lef moved rfout 20
	$(EXPECT) fail 'FAIL pin rfout: .*moved pin' -- $(KPY) $(VIEWS)/check_lef.py $(VO)/test/lef/plant_moved.lef $(LAYD)/lna_core.gds lna_core $(PINS)

views-model: lna-typ venv
	tclsh $(VIEWS)/model.tcl -out $(VO)/model -ref-sp $(LNAO)/typ/tt/sp_bench -ref-nl $(LNAO)/typ/results.txt \
	  -nl-decks "$(LNAB)/iip3_bench.spice $(LNAB)/p1db_bench.spice" -time-ref $(LNAO)/typ/tt/iip3_bench/runner.log \
	  -title "Behavioural model against the transistor-level core at typical (full benches of make lna-typ)"
	$(call VPLANT,$(VO)/model,$(LNAO)/typ/tt/sp_bench,$(LNAO)/typ/results.txt)
	@mkdir -p docs/views && cp $(VO)/model/lna_core_beh.va docs/views/ && { cat $(VO)/model/model-check.md; echo; cat $(VO)/model/fit.md; } > docs/views/model-check.md

test-views-model: test-lna venv
	@echo "== views: behavioural model fitted to test-lna's tt benches, run on the same short decks; +1 dB S21 plant must fail"
	tclsh $(VIEWS)/model.tcl -out $(VO)/test/model -ref-sp $(LNAO)/ci/tt/sp_bench -ref-nl $(LNAO)/ci/results.txt \
	  -nl-decks "$(LNAB)/iip3_bench_short.spice $(LNAB)/p1db_bench_short.spice" -time-ref $(LNAO)/ci/tt/iip3_bench_short/runner.log \
	  -title "Behavioural model against the transistor-level core at typical (short benches of make test-lna)"
	$(call VPLANT,$(VO)/test/model,$(LNAO)/ci/tt/sp_bench,$(LNAO)/ci/results.txt)

test-views: test-views-lef test-views-model

views-s2p: lna-spirals
	@echo "== views: sp bench at the full corner set (69 corners), Touchstone of typical and of the worst corners"
	OMP_NUM_THREADS=1 tclsh flow/corners.tcl -j 2 -root $(LNAO)/sp -set full -out $(VO)/s2p $(LNAB)/sp_bench.spice
	rm -rf $(VO)/touchstone && tclsh $(VIEWS)/touchstone.tcl $(VO)/s2p $(VO)/touchstone
	tclsh $(VIEWS)/check_s2p.tcl $(VO)/touchstone/lna_core_tt_full.s2p $(VO)/s2p/tt/sp_bench/lna_full.s2p
	@s=$$(stat -c %s $(VO)/touchstone/lna_core_tt_full.s2p); if [ $$s -lt 51200 ]; then cp $(VO)/touchstone/lna_core_tt_full.s2p docs/lna_core_tt.s2p; \
	  echo "views: docs/lna_core_tt.s2p ($$s bytes)"; else echo "views: lna_core_tt_full.s2p is $$s bytes (>= 50 KB): not copied to docs/"; fi

views-plots: views-s2p views-model
	$(VENV)/bin/python $(VIEWS)/plots.py --corners $(VO)/s2p --outdir docs --model $(VO)/model/mod_sp/tt/sp_bench \
	  --p1db $(LNAO)/typ/tt/p1db_bench/p1db_bench.log --iip3 $(LNAO)/typ/tt/iip3_bench/iip3_bench.log \
	  --mod-p1db $(VO)/model/mod_nl/tt/p1db_bench/p1db_bench.log --mod-iip3 $(VO)/model/mod_nl/tt/iip3_bench/iip3_bench.log
	@[ -f $(LAYD)/lna_core.gds ] || $(MAKE) layout
	$(KPY) $(VIEWS)/layout_png.py $(LAYD)/lna_core.gds lna_core docs/ds-layout.png > $(VO)/area.txt

views-fom: views-s2p
	@if [ -f $(VREF) ]; then tclsh $(VIEWS)/fom.tcl -ref $(VREF) -res $(VO)/s2p/results.txt -sp $(VO)/s2p/tt/sp_bench -out docs/fom.md; \
	  else echo "views: $(VREF) not here: docs/fom.md not regenerated"; fi

views-ds: views-lef views-model views-s2p views-plots
	tclsh $(VIEWS)/ds_section.tcl -lef $(VO)/lef/lna_core.lef -op $(VO)/model/ref_op/results.txt -area "$$(cat $(VO)/area.txt)" \
	  -model $(VO)/model/model-check.md -touch $(VO)/touchstone/README.md -out $(VO)/datasheet-views.md

# The hand-over files in docs/ against this commit (issue 22; the case ../shared/cases/c-views-committed): the
# committed LEF read back against the built GDS; the committed Verilog-A model (no refit) held against test-lna's
# tt benches at the README's tolerances; the committed Touchstone against the sp bench at tt (complex Sij at every
# point of 10 MHz-20 GHz, 0.001 dB and 0.01 deg; issue 32);
# the committed datasheet: no stale banner, the design fingerprint of this commit (flow/design_hash.tcl), its unmet
# section equal to the one list, every figure a CI bench reproduces equal to it (flow/check_datasheet.tcl).
# Each must fail on the files of git ca542cf (tests/cases/views_ca542cf/, the issue's case) and on a planted change.
# When this fails after a design change: `make` (the whole build) regenerates docs/ and the datasheet.
VC    := $(VO)/committed
STALE := tests/cases/views_ca542cf
DSHOLD := \
  -hold '{^Schematic at typical} {flatness_db s21_peak_db nf_max_db s11_max_db power_mw stability_min} all {$(LNAO)/ci/results.txt}' \
  -hold '{^Schematic at tt and the two CI extremes} all all {$(LNAO)/ci/results.txt}' \
  -hold '{^Supply rows at typical} supply_transfer_db all {$(BUILD)/supply/ci/results.txt}' \
  -hold '{^Supply rows at tt and the two CI extremes} all all {$(BUILD)/supply/ci/results.txt}' \
  -hold '{^After layout: pre-layout} all all {$(BUILD)/lna/results/pex_tt.txt $(BUILD)/lna/results/pex_ci.txt}' \
  -hold '{^After layout: IIP3} all all {$(BUILD)/lna/results/pexnl_ci.txt $(BUILD)/lna/results/pexnl_kn.txt $(BUILD)/datasheet/pexnl_pre_ci.txt}' \
  -hold '{^Stability with the spirals at lower series R, after layout} stability_min all {$(BUILD)/lna/results/stabll.txt}' \
  -hold '{^Core area} all all {$(BUILD)/datasheet/area.txt}'
# the post-layout IIP3 section's pre.tt column is the schematic's own decks at tt (pex_nonlin.tcl -views pre runs them
# unchanged): test-lna's tt figures, under the view name
PEXNL_PRE = @mkdir -p $(BUILD)/datasheet && awk '($$1 == "iip3_dbm" || $$1 == "ip1db_dbm") && $$2 == "tt" { print $$1, "pre.tt", $$3 }' \
  $(LNAO)/ci/results.txt > $(BUILD)/datasheet/pexnl_pre_ci.txt
# the sections whose figures rest on the design fingerprint alone (schematic full forms, corner sets, Monte Carlo:
# what flow/design_hash.tcl hashes); a section about the layout cannot be one (check_datasheet refuses it, issue 29)
DSHASH := \
  -byhash '^Schematic at typical' -byhash '^Schematic over the full corner set' -byhash '^Monte Carlo' \
  -byhash '^Supply rows at typical' -byhash '^Stability with the spirals at lower series R \(issue 25' \
  -byhash '^T/R switch and bypass step over' -byhash '^T/R switch and bypass step, Monte Carlo'
DSCHK = tclsh flow/check_datasheet.tcl -unmet $(UNMET) -hash $$(tclsh flow/design_hash.tcl | cut -d' ' -f2) $(DSHOLD) $(DSHASH)
.PHONY: test-views-committed
test-views-committed: test-lna venv lna-sch lna-spirals trsw-netlist $(PINS)
	@echo "== views: the committed hand-over files (docs/views/, docs/lna_core_tt.s2p, docs/datasheet.md) against this commit"
	@[ -f $(LAYD)/lna_core.gds ] || $(MAKE) -C blocks/lna/layout lna
	$(EXPECT) pass 'check_lef: PASS' -- $(KPY) $(VIEWS)/check_lef.py docs/views/lna_core.lef $(LAYD)/lna_core.gds lna_core $(PINS)
	$(EXPECT) fail 'check_lef: FAIL' -- $(KPY) $(VIEWS)/check_lef.py $(STALE)/lna_core.lef $(LAYD)/lna_core.gds lna_core $(PINS)
	$(EXPECT) pass 'check_s2p: PASS' -- tclsh $(VIEWS)/check_s2p.tcl docs/lna_core_tt.s2p $(LNAO)/ci/tt/sp_bench/lna_full.s2p
	$(EXPECT) fail 'check_s2p: FAIL' -- tclsh $(VIEWS)/check_s2p.tcl $(STALE)/lna_core_tt.s2p $(LNAO)/ci/tt/sp_bench/lna_full.s2p
	$(EXPECT) fail 'check_s2p: FAIL' -- tclsh $(VIEWS)/check_s2p.tcl docs/lna_core_tt.s2p $(LNAO)/ci/tt/sp_bench/lna_full.s2p -plant 0.15
	tclsh $(VIEWS)/model.tcl -va docs/views/lna_core_beh.va -out $(VC)/model -ref-sp $(LNAO)/ci/tt/sp_bench -ref-nl $(LNAO)/ci/results.txt \
	  -nl-decks "$(LNAB)/iip3_bench_short.spice $(LNAB)/p1db_bench_short.spice" -time-ref $(LNAO)/ci/tt/iip3_bench_short/runner.log \
	  -title "The committed behavioural model (docs/views/lna_core_beh.va) against the transistor-level core at typical (short benches of make test-lna)"
	$(EXPECT) fail 'model check FAIL' -- tclsh $(VIEWS)/model.tcl -va $(STALE)/lna_core_beh.va -out $(VC)/stale -refs $(VC)/model -ref-sp $(LNAO)/ci/tt/sp_bench \
	  -ref-nl $(LNAO)/ci/results.txt -nl-decks "$(LNAB)/iip3_bench_short.spice $(LNAB)/p1db_bench_short.spice" -time-ref $(LNAO)/ci/tt/iip3_bench_short/runner.log
	$(PEXNL_PRE)
	$(EXPECT) pass 'check_datasheet: PASS' -- $(DSCHK) -ds docs/datasheet.md
	$(EXPECT) fail 'check_datasheet: FAIL' -- $(DSCHK) -ds $(STALE)/datasheet.md
	$(EXPECT) fail 'check_datasheet: FAIL' -- $(DSCHK) -ds docs/datasheet.md -plant

# c-fom-nf290 (issue 31): docs/fom.md's NF range and FOM against the sp bench listing at tt (test-lna's run, the
# same deck and corner as views-s2p's tt): the fresh report and the committed one must hold; a listing whose
# circuit-temperature NF is labelled nf290 (left uncorrected) and one whose 290 K NF is labelled nft (corrected
# twice) must fail; a listing with nft only must pass (fom.tcl corrects it once)
CASE_NAMES += c-fom-nf290
CASE_TARGETS += test-case-fom-nf290
FOMC := $(BUILD)/cases/c-fom-nf290
FOMCHK := tclsh tests/fom_nf_check.tcl
FOMRUN = tclsh $(VIEWS)/fom.tcl -ref $(VREF) -res $(LNAO)/ci/results.txt -sp $(1) -out $(2)
.PHONY: test-case-fom-nf290
test-case-fom-nf290: test-lna
	@echo "== c-fom-nf290: the FOM report's NF against the bench listing (290 K), fresh and committed; plants"
	@test -f $(VREF) || { echo "test-case-fom-nf290: $(VREF) is not here"; exit 1; }
	@rm -rf $(FOMC) && mkdir -p $(FOMC)
	$(call FOMRUN,$(LNAO)/ci/tt/sp_bench,$(FOMC)/fom.md)
	$(EXPECT) pass 'fom_nf_check: PASS' -- $(FOMCHK) check $(LNAO)/ci/tt/sp_bench $(FOMC)/fom.md
	$(EXPECT) pass 'fom_nf_check: PASS' -- $(FOMCHK) check $(LNAO)/ci/tt/sp_bench docs/fom.md
	$(FOMCHK) derive $(LNAO)/ci/tt/sp_bench $(FOMC)/nft_only nft nft
	$(call FOMRUN,$(FOMC)/nft_only,$(FOMC)/fom_nft_only.md)
	$(EXPECT) pass 'fom_nf_check: PASS' -- $(FOMCHK) check $(LNAO)/ci/tt/sp_bench $(FOMC)/fom_nft_only.md
	$(FOMCHK) derive $(LNAO)/ci/tt/sp_bench $(FOMC)/uncorrected nft nf290
	$(call FOMRUN,$(FOMC)/uncorrected,$(FOMC)/fom_uncorrected.md)
	$(EXPECT) fail 'fom_nf_check: FAIL' -- $(FOMCHK) check $(LNAO)/ci/tt/sp_bench $(FOMC)/fom_uncorrected.md
	$(FOMCHK) derive $(LNAO)/ci/tt/sp_bench $(FOMC)/twice nf290 nft
	$(call FOMRUN,$(FOMC)/twice,$(FOMC)/fom_twice.md)
	$(EXPECT) fail 'fom_nf_check: FAIL' -- $(FOMCHK) check $(LNAO)/ci/tt/sp_bench $(FOMC)/fom_twice.md
	$(FOMCHK) derive $(LNAO)/ci/tt/sp_bench $(FOMC)/unnamed nf290 nfdb
	$(EXPECT) fail 'no NF column named by its source temperature' -- $(call FOMRUN,$(FOMC)/unnamed,$(FOMC)/fom_unnamed.md)

# c-views-sense (issue 32; the case ../shared/cases/c-views-sense): the sense of the hand-over views. The committed
# LEF's DIRECTION and USE of every pin against the schematic (pins.tcl), the committed Touchstone's complex Sij
# against the sp bench at tt at every point of 10 MHz-20 GHz (check_s2p.tcl). Copies of the committed files made
# here (so they follow the committed views) must fail: 1 vdd/vss USE exchanged; 2 rfin/rfout DIRECTION exchanged;
# 2b a control pin as supply and iref as an output; 3 the complex conjugate; 4 S11 rotated 90 deg at 3.98 GHz
# only, 4b S12 at 10 MHz only (-195 dB); 5 |S21| +1 dB at 1 GHz and 15 GHz only (outside 2.4-5.9 GHz). The pin
# reader itself must fail on a schematic copy whose rfin pin disagrees with the symbol, and on one with vdd
# carrying the ground symbol too.
SENSE := $(BUILD)/cases/c-views-sense
SREF  := $(LNAO)/ci/tt/sp_bench/lna_full.s2p
CASE_NAMES += c-views-sense
CASE_TARGETS += test-case-views-sense
.PHONY: test-case-views-sense
test-case-views-sense: test-lna $(PINS)
	@echo "== c-views-sense: LEF DIRECTION/USE against the schematic, Touchstone complex Sij over 10 MHz-20 GHz; planted copies must fail"
	@test -f $(SHARED_CASES)/c-views-sense/README.md || { echo "test-case-views-sense: no $(SHARED_CASES)/c-views-sense"; exit 1; }
	@[ -f $(LAYD)/lna_core.gds ] || $(MAKE) -C blocks/lna/layout lna
	@mkdir -p $(SENSE)
	@cat $(PINS)
	$(KPY) $(VIEWS)/check_lef.py docs/views/lna_core.lef $(LAYD)/lna_core.gds lna_core $(PINS)
	tclsh $(VIEWS)/check_s2p.tcl docs/lna_core_tt.s2p $(SREF)
	sed 's/^C {ipin.sym} 0 0 0 0 {name=p8 lab=rfin}$$/C {iopin.sym} 0 0 0 1 {name=p8 lab=rfin}/' blocks/lna/sch/lna_core.sch > $(SENSE)/sch_rfin_iopin.sch
	$(EXPECT) fail 'pins: ERROR pin rfin: symbol dir=in, schematic INOUT' -- tclsh blocks/lna/sch/pins.tcl -sch $(SENSE)/sch_rfin_iopin.sch
	sed 's/^C {vdd.sym} \(.*\) {name=l64 lab=vdd global=false}$$/&\nC {gnd.sym} \1 {name=l99 lab=vdd global=false}/' blocks/lna/sch/lna_core.sch > $(SENSE)/sch_vdd_gnd.sch
	$(EXPECT) fail 'pins: ERROR pin vdd carries both the ground and the supply symbol' -- tclsh blocks/lna/sch/pins.tcl -sch $(SENSE)/sch_vdd_gnd.sch
	tclsh $(VIEWS)/plant_lef.tcl docs/views/lna_core.lef $(SENSE)/1_use_swapped.lef set vdd USE GROUND vss USE POWER
	$(EXPECT) fail "FAIL pin vdd: USE GROUND, but the schematic's vdd is the supply" -- $(KPY) $(VIEWS)/check_lef.py $(SENSE)/1_use_swapped.lef $(LAYD)/lna_core.gds lna_core $(PINS)
	tclsh $(VIEWS)/plant_lef.tcl docs/views/lna_core.lef $(SENSE)/2_dir_swapped.lef set rfin DIRECTION OUTPUT rfout DIRECTION INPUT
	$(EXPECT) fail 'FAIL pin rfin: DIRECTION OUTPUT, but the schematic draws rfin as INPUT' -- $(KPY) $(VIEWS)/check_lef.py $(SENSE)/2_dir_swapped.lef $(LAYD)/lna_core.gds lna_core $(PINS)
	tclsh $(VIEWS)/plant_lef.tcl docs/views/lna_core.lef $(SENSE)/2b_ctrl.lef set gain USE POWER iref DIRECTION OUTPUT
	$(EXPECT) fail "FAIL pin gain: USE POWER, but the schematic's gain is a signal" -- $(KPY) $(VIEWS)/check_lef.py $(SENSE)/2b_ctrl.lef $(LAYD)/lna_core.gds lna_core $(PINS)
	$(EXPECT) fail 'FAIL pin iref: DIRECTION OUTPUT' -- $(KPY) $(VIEWS)/check_lef.py $(SENSE)/2b_ctrl.lef $(LAYD)/lna_core.gds lna_core $(PINS)
	tclsh $(VIEWS)/plant_s2p.tcl docs/lna_core_tt.s2p $(SENSE)/3_conj.s2p conj
	$(EXPECT) fail 'FAIL S11: 133 of 133 points' -- tclsh $(VIEWS)/check_s2p.tcl $(SENSE)/3_conj.s2p $(SREF)
	tclsh $(VIEWS)/plant_s2p.tcl docs/lna_core_tt.s2p $(SENSE)/4_phase.s2p phase S11 3.99e9 90
	$(EXPECT) fail 'FAIL S11: 1 of 133 points .* 3.981 GHz: view/bench \+0.0000 dB, \+90.000 deg' -- tclsh $(VIEWS)/check_s2p.tcl $(SENSE)/4_phase.s2p $(SREF)
	tclsh $(VIEWS)/plant_s2p.tcl docs/lna_core_tt.s2p $(SENSE)/4b_phase_s12.s2p phase S12 10e6 90
	$(EXPECT) fail 'FAIL S12: 1 of 133 points .* 0.01 GHz' -- tclsh $(VIEWS)/check_s2p.tcl $(SENSE)/4b_phase_s12.s2p $(SREF)
	tclsh $(VIEWS)/plant_s2p.tcl docs/lna_core_tt.s2p $(SENSE)/5_gain_out_of_band.s2p gain S21 1 1e9 15e9
	$(EXPECT) fail 'FAIL S21: 2 of 133 points .* 1 GHz: view/bench \+1.0000 dB' -- tclsh $(VIEWS)/check_s2p.tcl $(SENSE)/5_gain_out_of_band.s2p $(SREF)
