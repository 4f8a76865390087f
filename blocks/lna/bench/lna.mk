# LNA benches through the corner runner (included by the top Makefile; run from the repo root).
#   lna-typ     full benches at typical (sp, two-tone IIP3, P1dB), scikit-rf cross-check
#   corners     every bench's short form at the full corner set (69 corners; writes docs/corners.md's results)
#   mc          30-run fixed-seed Monte Carlo of the sp bench, docs/mc.md
#   test-lna    CI: short forms at tt and the two ci extremes, scikit-rf check, 10-run MC, checker
#   test-lna-worst   CI: sp bench at the worst corners the full run found (S21, NF, power, flatness, S11, stability)
#   test-lna-faults  CI: planted schematic faults (M1 width halved, Rf opened) must be caught
#   test-lna-lowloss CI: the stability row with the spirals' series R at the low-loss end of the model uncertainty
LNAB   := blocks/lna/bench
LNAO   := $(BUILD)/lna
LNA_J  := $(shell nproc)
# the benches resolve their paths from build/lna/<name>; one OpenMP thread per ngspice
LNA_RUN := OMP_NUM_THREADS=1 tclsh flow/corners.tcl -j $(LNA_J) -root $(LNAO)/sp
LNA_CI  := tt ss_rwcs_cwcs_125C_1.08V ff_rbcs_cbcs_m40C_1.32V
LNA_SHORT := $(LNAB)/sp_bench.spice $(LNAB)/iip3_bench_short.spice $(LNAB)/p1db_bench_short.spice
UNMET     ?= unmet-figures.txt
LNA_KNOWN := $(UNMET)
CHECK   := tclsh flow/check_spec.tcl
VENV    := $(BUILD)/venv

.PHONY: venv lna-sch test-sch sch-doc vcas-study spiral-variants test-spiral-model lna-spirals lna-typ corners mc test-lna test-lna-worst test-lna-faults test-lna-lowloss
$(VENV)/.ok:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q scikit-rf matplotlib
	touch $@
venv: $(VENV)/.ok

# the design's netlists, made by xschem from the drawn schematic (the source; nothing hand-kept)
LNA_SCH := blocks/lna/sch
LNA_NET := $(LNAO)/sch/lna_core.spice
$(LNA_NET): $(LNA_SCH)/lna_core.sch $(LNA_SCH)/lna_core.sym $(LNA_SCH)/lna_tb.sch $(LNA_SCH)/netlist.tcl
	tclsh $(LNA_SCH)/netlist.tcl
lna-sch: $(LNA_NET)

# the schematic's checks: connectivity, simulation view == LVS view, and device-for-device equality with
# the intended design's netlist (tests/cases/lna_core_ref_$(SCH_REF).spice, the drawn schematic's netlist at
# the issue-20 change (Cin and Co as the MIM tiles the layout draws), after the issue-14 re-centre (git 5bfbdcd); before it, lna_core_ref_b73c5b6.spice, the last
# hand-kept netlist; kept as a test case so a shallow clone runs it; a deliberate design change replaces it
# with the new intended netlist);
# planted: M1 m=99 must differ, a deleted wire must fail connectivity
SCH_REF := i20
test-sch: lna-sch
	@echo "== schematic: netlisted views, connectivity, equality with tests/cases/lna_core_ref_$(SCH_REF).spice"
	cp tests/cases/lna_core_ref_$(SCH_REF).spice $(LNAO)/sch/ref_$(SCH_REF).spice
	tclsh flow/expect.tcl pass 'check_sch: PASS' -- tclsh $(LNA_SCH)/check_sch.tcl -ref $(LNAO)/sch/ref_$(SCH_REF).spice
	tclsh flow/expect.tcl fail 'xm1: m 10 .reference. vs 99' -- tclsh $(LNA_SCH)/check_sch.tcl -ref $(LNAO)/sch/ref_$(SCH_REF).spice -plant m1
	tclsh flow/expect.tcl fail 'net .net1. named by xschem' -- tclsh $(LNA_SCH)/check_sch.tcl -plant wire

# the drawing for the docs: xschem's own SVG (headless), and a PNG rendered from it
sch-doc: lna-sch venv
	@mkdir -p $(LNAO)/sch/doc
	cd $(LNA_SCH) && xschem -x -q -o $(abspath $(LNAO)/sch/doc) --rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc --tcl "set dark_colorscheme 0" \
	  --command "xschem print svg $(abspath docs/lna_core_sch.svg) 2000 2120 -110 -970 1600 850; exit" lna_core.sch
	$(VENV)/bin/python $(LNA_SCH)/svg_png.py docs/lna_core_sch.svg $(LNAO)/sch/lna_core_sch.png --scale 0.7
	convert $(LNAO)/sch/lna_core_sch.png -colors 16 PNG8:docs/lna_core_sch.png

lna-spirals: lna-sch
	@mkdir -p $(LNAO)/spirals
	tclsh $(LNAB)/gen_spirals.tcl $(LNAO)/spirals/lna_spirals.spice

lna-typ: lna-spirals venv
	@echo "== LNA at typical: sp (S, NF, K, mu, B1, power), two-tone IIP3, P1dB (full forms; IIP3 takes ~20 min)"
	@mkdir -p $(LNAO)/typ/tt/results
	$(LNA_RUN) -set typ -out $(LNAO)/typ $(LNAB)/sp_bench.spice $(LNAB)/iip3_bench.spice $(LNAB)/p1db_bench.spice
	$(VENV)/bin/python $(LNAB)/skrf_check.py $(LNAO)/typ/tt/sp_bench --corner tt
	$(CHECK) -rows "flatness_db s21_peak_db nf_max_db s11_max_db iip3_dbm ip1db_dbm power_mw stability_min" \
	  -corners tt -known $(LNA_KNOWN) -md $(LNAO)/typ/verdict.md -title "Schematic at typical (full benches)" $(LNAO)/typ/results.txt

# a run that fails its own validity check (IM3 slope, no compression, NF cross-check) leaves its row MISSING
# at that corner: the checker then fails unless unmet-figures.txt records it; the verdict is written either way
corners: lna-spirals spiral-variants
	@echo "== LNA short benches at the full corner set"
	@mkdir -p $(LNAO)/corners/tt/results
	$(LNA_RUN) -set full -out $(LNAO)/corners $(LNA_SHORT); rc=$$?; \
	$(CHECK) -rows "flatness_db s21_peak_db nf_max_db s11_max_db iip3_dbm ip1db_dbm power_mw stability_min" \
	  -corners "$$(cat $(LNAO)/corners/corners.txt)" -known $(LNA_KNOWN) \
	  -md $(LNAO)/corners/verdict.md -title "Schematic over the full corner set (short benches)" $(LNAO)/corners/results.txt; \
	c=$$?; tclsh flow/corners_doc.tcl -run $(LNAO)/corners -doc docs/corners.md; \
	test $$rc = 0 || echo "corners: a run FAILED: its rows are missing and held by the checker"; test $$c = 0
	@echo "== stability over the spiral-loss uncertainty (issue 25): sp bench at the full corner set with every spiral's series R at $(LNA_LOWLOSS) (held: stability_min at CORNER.LEVEL)"
	$(LNA_LL) -view sch -corners full -levels "$(LNA_LOWLOSS)" -tag lowloss_full -out $(LNAO)/lowloss_full/results.txt
	$(CHECK) -rows stability_min -known $(LNA_KNOWN) -md $(LNAO)/lowloss_full/verdict.md \
	  -title "Schematic over the full corner set, spirals at lower series R ($(LNA_LOWLOSS))" $(LNAO)/lowloss_full/results.txt
	@echo "== study, not a gate (verdict tables only; the design is held at nominal spirals above): spiral-model variants over the full corner set: every spiral's series R x 1.3; the spirals coupled (drawn positions)"
	@# sp bench only (issue 21): with the two-tone and P1dB benches this study doubled the time of `make` (about
	@# 1.5 h more on 4 jobs); its linearity figures at the ci corners are a record in docs/spirals.md
	$(LNA_RUN) -set full -out $(LNAO)/corners_r130 -sub "build/lna/spirals/lna_spirals.spice build/lna/spirals/lna_spirals_r130.spice" $(LNAB)/sp_bench.spice
	$(CHECK) -study -rows "flatness_db s21_peak_db nf_max_db s11_max_db power_mw stability_min" \
	  -md $(LNAO)/corners_r130/verdict.md -title "Spiral R x 1.3 over the full corner set (sp bench)" $(LNAO)/corners_r130/results.txt
	$(LNA_RUN) -set full -out $(LNAO)/corners_coupled -sub "build/lna/sch/lna_core.spice build/lna/spirals/lna_core_coupled.spice" $(LNAB)/sp_bench.spice
	$(CHECK) -study -rows "flatness_db s21_peak_db nf_max_db s11_max_db power_mw stability_min" \
	  -md $(LNAO)/corners_coupled/verdict.md -title "Spirals coupled (k from the drawn positions) over the full corner set (sp bench)" $(LNAO)/corners_coupled/results.txt

# spiral-model variants (bench only): R x 1.3, and the core with the spirals coupled by the mutual
# inductances summed over their drawn positions (blocks/spiral/coupling.tcl on the layout's .mag;
# the layout is generated without sign-off when missing); docs/spiral-coupling.txt is the table
LNA_MAG := $(BUILD)/layout/lna_core/lna_core.mag
spiral-variants: lna-spirals
	@test -f $(LNA_MAG) || tclsh blocks/lna/layout/build.tcl -cell lna_core -drc 0 -lvs 0
	tclsh blocks/spiral/coupling.tcl -mag $(LNA_MAG) -o docs/spiral-coupling.txt
	tclsh $(LNAB)/spiral_variants.tcl -coupling docs/spiral-coupling.txt

# cascode-bias study (analysis/vcas_bias, not CI): variants of the netlisted core, op/sp at nine corners,
# short IIP3/P1dB at the ci corners (about 15 min on 2 jobs); writes analysis/vcas_bias/results.md
vcas-study: lna-spirals
	tclsh analysis/vcas_bias/run_study.tcl -j $(LNA_J) -lin 1

# CI: the segment summation against Grover's closed form and the current-sheet L; a reversed filament must fail
test-spiral-model:
	@echo "== spiral coupling: Neumann/Greenhouse segment summation selftest (and a planted sign error)"
	tclsh flow/expect.tcl pass 'coupling selftest: PASS' -- tclsh blocks/spiral/coupling.tcl -selftest
	tclsh flow/expect.tcl fail 'coupling selftest: FAIL' -- tclsh blocks/spiral/coupling.tcl -selftest -plant

mc: lna-spirals venv
	@echo "== LNA Monte Carlo: 30 runs, seeds 1-30, process and mismatch"
	$(LNA_RUN) -set mc1x30 -out $(LNAO)/mc $(LNAB)/sp_bench.spice
	tclsh flow/mc_stats.tcl -md docs/mc.md $(LNAO)/mc/results.txt
	$(CHECK) -rows "flatness_db s21_peak_db nf_max_db s11_max_db power_mw stability_min" -known $(LNA_KNOWN) $(LNAO)/mc/results.txt
	$(VENV)/bin/python $(LNAB)/mc_plot.py $(LNAO)/mc/results.txt docs/mc-hist.png
	@printf '\nHistograms: docs/mc-hist.png (blocks/lna/bench/mc_plot.py).\n' >> docs/mc.md

test-lna: lna-spirals venv
	@echo "== LNA short benches at $(LNA_CI)"
	@mkdir -p $(LNAO)/ci/tt/results   # sp_bench writes its ngspice K/mu/B1 figures to ../results/
	@# a run that fails its own validity check (or the simulator) leaves its rows MISSING; the checker below
	@# then fails unless unmet-figures.txt records the row `unmeasured` at that corner
	$(LNA_RUN) -set ci -out $(LNAO)/ci $(LNA_SHORT) || echo "test-lna: a run FAILED (listed above): its rows are missing and held by the checker"
	@echo "== scikit-rf recomputes K, mu, B1, peak S21 from the Touchstone file (0.1 %); a planted +1 % K must fail"
	$(VENV)/bin/python $(LNAB)/skrf_check.py $(LNAO)/ci/tt/sp_bench --corner tt
	tclsh flow/expect.tcl fail 'FAIL|differ' -- $(VENV)/bin/python $(LNAB)/skrf_check.py $(LNAO)/ci/tt/sp_bench --corner tt --plant
	@echo "== LNA Monte Carlo, 10 runs (seeds 1-10)"
	$(LNA_RUN) -set mc1x10 -out $(LNAO)/mc10 $(LNAB)/sp_bench.spice
	tclsh flow/mc_stats.tcl $(LNAO)/mc10/results.txt
	@echo "== checker: every schematic row at $(LNA_CI) and over the 10 MC runs (misses only as recorded in $(LNA_KNOWN))"
	$(CHECK) -rows "flatness_db s21_peak_db nf_max_db s11_max_db iip3_dbm ip1db_dbm power_mw stability_min" \
	  -corners "$(LNA_CI)" -known $(LNA_KNOWN) $(LNAO)/ci/results.txt
	$(CHECK) -rows "flatness_db s21_peak_db nf_max_db s11_max_db power_mw stability_min" \
	  -known $(LNA_KNOWN) $(LNAO)/mc10/results.txt

# the worst corners of the full run (docs/corners.md) per row, beyond the ci set: the sp bench is seconds a corner
# and the same with the reference current at its +-10 % tolerance (iref low where gain is low, high where
# power, flatness, S11 and stability are worst; flow/corners.tcl _iF suffix)
# (the 69-corner run of 2026-12-16 adds ss_rwcs_cbcs_125C_1.08V: S11 and stability are worst there)
LNA_WORST := ss_rbcs_cwcs_125C_1.08V ff_rtyp_ctyp_125C_1.32V ff_rwcs_cbcs_m40C_1.32V ss_rwcs_cbcs_125C_1.08V \
  ss_rbcs_cwcs_125C_1.08V_i0.9 ff_rtyp_ctyp_125C_1.32V_i1.1 ff_rwcs_cbcs_m40C_1.32V_i1.1 ff_rbcs_cbcs_m40C_1.32V_i1.1
test-lna-worst: lna-spirals
	@echo "== LNA sp bench at the full run's worst corners: $(LNA_WORST)"
	@mkdir -p $(LNAO)/worst
	$(LNA_RUN) -set "$(LNA_WORST)" -out $(LNAO)/worst $(LNAB)/sp_bench.spice
	$(CHECK) -rows "flatness_db s21_peak_db nf_max_db s11_max_db power_mw stability_min" \
	  -corners "$(LNA_WORST)" -known $(LNA_KNOWN) $(LNAO)/worst/results.txt

# Issue 25: stability held over the spiral-loss uncertainty, not at the pi models' nominal R alone. The filament
# (PEEC) study (docs/spiral-peec.md) finds the models' in-band winding R 1.8-3.5 times too high; less loss is the
# worst case for K and mu. blocks/lna/bench/stab_lowloss.tcl runs the sp bench with every spiral swapped for a
# lower-loss pi model and writes stability_min under CORNER.LEVEL: rdiv1.2, rdiv1.5 (the default model's series R
# divided by 1.2, 1.5: gen_spirals.tcl -rscale), rpeec (the filament bound, -rmodel yue2); rnom = the default
# model through the same path. CI: the ci corners and the full run's worst corners (LNA_WORST); `make corners`
# holds the three levels at all 69. Known answer: rnom equals the plain bench (to 1e-3); a lower R (rdiv1.2) must
# differ. Planted: the unmet list without its low-loss rows must fail the checker.
LNA_LOWLOSS := rdiv1.2 rdiv1.5 rpeec
LNA_LL := OMP_NUM_THREADS=1 tclsh $(LNAB)/stab_lowloss.tcl -j $(LNA_J)
LNA_LL_CORNERS := $(LNA_CI) $(LNA_WORST)
LNA_LL_LABELS := $(foreach c,$(LNA_LL_CORNERS),$(foreach l,rnom $(LNA_LOWLOSS),$(c).$(l)))
LLO := $(LNAO)/lowloss_ci
test-lna-lowloss: lna-spirals
	@echo "== LNA stability with the spirals at lower series R (rnom $(LNA_LOWLOSS)) at $(LNA_LL_CORNERS)"
	$(LNA_LL) -view sch -corners "$(LNA_LL_CORNERS)" -levels "rnom $(LNA_LOWLOSS)" -tag lowloss_ci -out $(LLO)/results.txt -raw $(LLO)/raw.txt
	@mkdir -p $(LLO)/nom/ff_rbcs_cbcs_m40C_1.32V/results
	$(LNA_RUN) -set ff_rbcs_cbcs_m40C_1.32V -out $(LLO)/nom $(LNAB)/sp_bench.spice
	tclsh flow/expect.tcl pass 'PEX_COMPARE: PASS' -- tclsh flow/pex_compare.tcl -tol 0.001 -rtol 0.001 $(LLO)/nom/results.txt ff_rbcs_cbcs_m40C_1.32V $(LLO)/raw.txt ff_rbcs_cbcs_m40C_1.32V.rnom
	tclsh flow/expect.tcl fail 'PEX_COMPARE: FAIL' -- tclsh flow/pex_compare.tcl -tol 0.001 -rtol 0.001 $(LLO)/nom/results.txt ff_rbcs_cbcs_m40C_1.32V $(LLO)/raw.txt ff_rbcs_cbcs_m40C_1.32V.rdiv1.2
	$(CHECK) -rows stability_min -corners "$(LNA_LL_LABELS)" -known $(LNA_KNOWN) $(LLO)/results.txt
	grep -vE '^stability_min \S+\.(rnom|rdiv[0-9.]+|rpeec) ' $(LNA_KNOWN) > $(LLO)/unmet_without_lowloss.txt
	tclsh flow/expect.tcl fail '^stability_min .* FAIL' -- $(CHECK) -rows stability_min -corners "$(LNA_LL_LABELS)" -known $(LLO)/unmet_without_lowloss.txt $(LLO)/results.txt

test-lna-faults: lna-spirals
	@echo "== planted schematic faults: M1 width halved (tt and the ci extremes), Rf opened (tt)"
	tclsh $(LNAB)/faults.tcl $(LNAO)/faults
	$(LNA_RUN) -set ci -out $(LNAO)/faults/run_m1_half -sub "build/lna/sch/lna_core.spice build/lna/faults/m1_half/lna_core.spice" $(LNAB)/sp_bench.spice
	$(LNA_RUN) -set typ -out $(LNAO)/faults/run_rf_open -sub "build/lna/sch/lna_core.spice build/lna/faults/rf_open/lna_core.spice" $(LNAB)/sp_bench.spice
	@# M1 halved: NF and S11 fail at tt; S21 keeps 16.5 dB at tt (the mirror holds M1's current) and fails
	@# at the slow-hot-low corner, where the design keeps only 0.2 dB: caught by the spec over the ci corners
	tclsh flow/expect.tcl fail '^nf_max_db .*FAIL'  -- $(CHECK) -rows "s21_peak_db nf_max_db s11_max_db" -corners tt $(LNAO)/faults/run_m1_half/results.txt
	tclsh flow/expect.tcl fail '^s11_max_db .*FAIL' -- $(CHECK) -rows "s21_peak_db nf_max_db s11_max_db" -corners tt $(LNAO)/faults/run_m1_half/results.txt
	tclsh flow/expect.tcl fail '^s21_peak_db .*FAIL' -- $(CHECK) -rows "s21_peak_db" -corners "$(LNA_CI)" $(LNAO)/faults/run_m1_half/results.txt
	tclsh flow/expect.tcl fail '^s11_max_db .*FAIL' -- $(CHECK) -rows "s11_max_db" -corners tt $(LNAO)/faults/run_rf_open/results.txt
