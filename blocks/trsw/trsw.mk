# T/R switch and bypass step (issue 16); included by the top Makefile, run from the repo root.
#   trsw-netlist  xschem netlist of blocks/trsw/sch/trsw.sch -> build/trsw/sch/trsw.spice
TRSWB := blocks/trsw/bench
TRSWO := $(BUILD)/trsw
TRSW_J ?= 2
TRSW_RUN := OMP_NUM_THREADS=1 tclsh flow/corners.tcl -j $(TRSW_J) -root $(TRSWO)/run
TRSW_CHAIN_RUN := OMP_NUM_THREADS=1 tclsh flow/corners.tcl -j $(TRSW_J) -root $(BUILD)/lna/sp
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

.PHONY: trsw-netlist
trsw-netlist:
	@mkdir -p $(TRSWO)/sch $(TRSWO)/run
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl "set top_is_subckt 1" -o $(TRSWO)/sch -N trsw.spice blocks/trsw/sch/trsw.sch
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl "set top_is_subckt 1; set lvs_netlist 1" -o $(TRSWO)/sch -N trsw_lvs.spice blocks/trsw/sch/trsw.sch
	@grep -q '^.subckt trsw tx ant rx lout rxout vdd vss txen bypen' $(TRSWO)/sch/trsw.spice || { echo "trsw-netlist: unexpected port order"; exit 1; }
#   trsw-analysis hand analysis (docs/trsw-analysis.md)
#   trsw          make: full benches at typical, short benches at the full corner set (57), 30-run Monte Carlo
#   test-trsw     CI: short benches at tt and the two ci extremes, 10-run MC, checker, planted faults,
#                 layout (DRC, antenna, LVS, planted LVS fault), RC extraction, post-layout sp rows at the ci corners
# Rows: blocks/trsw/spec.tcl. Recorded misses: unmet-figures.txt (the one list).
TRSW_SPEC  := -spec blocks/trsw/spec.tcl -known unmet-figures.txt
TRSW_SW    := $(TRSWB)/sp_bench.spice $(TRSWB)/tsw_bench.spice
TRSW_LNA   := $(TRSWB)/byp_sp_bench.spice $(TRSWB)/chain_bench.spice
TRSW_ROWS_SW  := trsw_rx_il_db trsw_tx_il_db trsw_iso_db trsw_s11_rx_db trsw_s11_tx_db trsw_ip1db_dbm trsw_vmax_ratio trsw_tsw_ns
TRSW_ROWS_LNA := trsw_byp_gain_min_db trsw_byp_gain_max_db trsw_byp_s11_db trsw_byp_iip3_dbm
TRSW_ROWS_MC  := trsw_rx_il_db trsw_tx_il_db trsw_iso_db trsw_s11_rx_db trsw_s11_tx_db trsw_byp_gain_min_db trsw_byp_gain_max_db trsw_byp_s11_db
TRSW_CHECK := tclsh flow/check_spec.tcl $(TRSW_SPEC)
.PHONY: trsw-analysis trsw trsw-short trsw-corners trsw-mc trsw-datasheet test-trsw test-trsw-faults

trsw-analysis:
	tclsh analysis/trsw/trsw_analysis.tcl

# short forms, written into build/trsw/short/: P1dB sweep 0/10/16 dBm; IIP3 tones 5.50/5.60 GHz
# (10 ns common period) instead of 5.50/5.51 GHz (100 ns)
trsw-short: trsw-netlist lna-spirals
	@mkdir -p $(TRSWO)/short
	sed 's/^set powers = .*/set powers = ( 0 10 16 )/' $(TRSWB)/p1db_bench.spice > $(TRSWO)/short/p1db_short.spice
	sed -e 's/5\.51G)/5.60G)/; s/5\.49e9/5.40e9/; s/^tran 2p 220n 120n/tran 2p 30n 20n/; s/^\.options reltol=1e-6/.options reltol=1e-5/' \
	  $(TRSWB)/byp_iip3_bench.spice > $(TRSWO)/short/byp_iip3_short.spice
	@grep -q 'tran 2p 30n 20n' $(TRSWO)/short/byp_iip3_short.spice && grep -q '( 0 10 16 )' $(TRSWO)/short/p1db_short.spice

trsw: trsw-analysis trsw-short trsw-layout-trial
	@echo "== T/R switch at typical, full benches (IIP3 with 10 MHz spacing takes ~4 min)"
	$(TRSW_RUN) -set typ -out $(TRSWO)/typ $(TRSW_SW) $(TRSWB)/p1db_bench.spice
	$(TRSW_CHAIN_RUN) -set typ -out $(TRSWO)/typ_lna $(TRSW_LNA) $(TRSWB)/byp_iip3_bench.spice $(TRSWB)/chain_tx_bench.spice
	$(TRSW_CHECK) -corners tt -md $(TRSWO)/typ/verdict.md -title "T/R switch at typical (full benches)" \
	  $(TRSWO)/typ/results.txt $(TRSWO)/typ_lna/results.txt
	$(MAKE) trsw-corners trsw-mc trsw-pex test-trsw-post trsw-pex-corners
	$(MAKE) trsw-datasheet

# the T/R switch datasheet: every verdict table the trsw benches wrote (sections not run are marked so)
trsw-datasheet:
	tclsh flow/datasheet.tcl docs/trsw-datasheet.md unmet-figures.txt \
	  "{T/R switch at typical (tt, typ R/C, 27 C, 1.2 V), full benches} $(TRSWO)/typ/verdict.md" \
	  "{T/R switch at tt and the two CI extremes, short benches (make test-trsw)} $(TRSWO)/ci/verdict.md" \
	  "{T/R switch over the full corner set (57 corners, short benches)} $(TRSWO)/corners/verdict.md" \
	  "{T/R switch Monte Carlo, 30 runs, process and mismatch (issue 16 session 4: output switch and L-pad)} docs/trsw-mc.md" \
	  "{After layout: RC extraction at tt (Magic, isolbox devices added from the schematic)} $(TRSWO)/pex/verdict_rc.md" \
	  "{After layout: R-only extraction at tt} $(TRSWO)/pex/verdict_r.md" \
	  "{After layout: RC extraction at the ci corners (make test-trsw)} $(TRSWO)/pex/verdict_rc_ci.md" \
	  "{After layout: RC extraction over the 57 corners (make trsw-pex-corners)} $(TRSWO)/pex/verdict_rc_full.md"
	sed -i '1s/.*/# AGATE T\/R switch and bypass step datasheet (issue 16)/; s#come from$$#come from#; s#`blocks/lna/spec.tcl`#`blocks/trsw/spec.tcl`#; s#`unmet-figures.txt`#`unmet-figures.txt`#' docs/trsw-datasheet.md

trsw-corners: trsw-short
	@echo "== T/R switch short benches at the full corner set (57)"
	$(TRSW_RUN) -set "$(TRSW_57)" -out $(TRSWO)/corners $(TRSW_SW) $(TRSWO)/short/p1db_short.spice
	$(TRSW_CHAIN_RUN) -set "$(TRSW_57)" -out $(TRSWO)/corners_lna $(TRSW_LNA) $(TRSWO)/short/byp_iip3_short.spice
	$(TRSW_CHECK) -md $(TRSWO)/corners/verdict.md -title "T/R switch over the full corner set (short benches)" \
	  $(TRSWO)/corners/results.txt $(TRSWO)/corners_lna/results.txt

trsw-mc: trsw-netlist lna-spirals
	@echo "== T/R switch Monte Carlo: 30 runs (seeds 1-30), process and mismatch"
	$(TRSW_RUN) -set mc1x30 -out $(TRSWO)/mc $(TRSWB)/sp_bench.spice
	$(TRSW_CHAIN_RUN) -set mc1x30 -out $(TRSWO)/mc_lna $(TRSWB)/byp_sp_bench.spice
	cat $(TRSWO)/mc/results.txt $(TRSWO)/mc_lna/results.txt > $(TRSWO)/mc_all.txt
	tclsh flow/mc_stats.tcl -spec blocks/trsw/spec.tcl -md docs/trsw-mc.md $(TRSWO)/mc_all.txt
	$(TRSW_CHECK) -rows "$(TRSW_ROWS_MC)" $(TRSWO)/mc_all.txt

TRSW_CI := tt ss_rwcs_cwcs_125C_1.08V ff_rbcs_cbcs_m40C_1.32V
# the 57-corner set (flow/corners.tcl `full` without its 12 reference-current corners, which only the
# LNA benches carry: the switch has no reference current)
TRSW_57 := tt $(filter-out tt_rtyp_ctyp_27C_1.2V,$(foreach m,tt ss ff sf fs,$(foreach t,m40 27 125,$(foreach v,1.08 1.2 1.32,$(m)_rtyp_ctyp_$(t)C_$(v)V)))) \
  $(foreach r,bcs wcs,$(foreach c,bcs wcs,tt_r$(r)_c$(c)_27C_1.2V ss_r$(r)_c$(c)_125C_1.08V ff_r$(r)_c$(c)_m40C_1.32V))
test-trsw: trsw-short
	@echo "== T/R switch: hand analysis, short benches at $(TRSW_CI), 10-run MC, checker"
	tclsh analysis/trsw/trsw_analysis.tcl --out $(TRSWO)/trsw-analysis.md
	$(TRSW_RUN) -set ci -out $(TRSWO)/ci $(TRSW_SW) $(TRSWO)/short/p1db_short.spice
	$(TRSW_CHAIN_RUN) -set ci -out $(TRSWO)/ci_lna $(TRSW_LNA) $(TRSWO)/short/byp_iip3_short.spice
	$(TRSW_RUN) -set mc1x10 -out $(TRSWO)/mc10 $(TRSWB)/sp_bench.spice
	$(TRSW_CHAIN_RUN) -set mc1x10 -out $(TRSWO)/mc10_lna $(TRSWB)/byp_sp_bench.spice
	$(TRSW_CHECK) -rows "$(TRSW_ROWS_SW) $(TRSW_ROWS_LNA)" -corners "$(TRSW_CI)" -md $(TRSWO)/ci/verdict.md \
	  -title "T/R switch at tt and the two CI extremes (short benches)" $(TRSWO)/ci/results.txt $(TRSWO)/ci_lna/results.txt
	cat $(TRSWO)/mc10/results.txt $(TRSWO)/mc10_lna/results.txt > $(TRSWO)/mc10_all.txt
	$(TRSW_CHECK) -rows "$(TRSW_ROWS_MC)" $(TRSWO)/mc10_all.txt
	$(MAKE) test-trsw-faults
	$(MAKE) test-trsw-vtest
	$(MAKE) test-trsw-post

# planted faults, each must be caught: RX stack gates on the supply (on in TX: isolation and TX loss
# collapse); the TX arm's gate driven straight from txen, its 20 kohm bias resistor bypassed (the gate
# no longer follows the channel: gate-drain reaches 2.2 V at +10 dBm, the device-voltage row must fail);
# the output switch MSO's gate resistor on the supply (on in bypass: the LNA's bias-off output network
# shunts the bypass again, the bypass lower edge must fail)
test-trsw-faults: trsw-netlist
	@mkdir -p $(TRSWO)/faults/rx_on $(TRSWO)/faults/gate_hard $(TRSWO)/faults/so_on
	sed 's/^XRG1 grx /XRG1 vdd /; s/^XRG2 grx /XRG2 vdd /' $(TRSWO)/sch/trsw.spice > $(TRSWO)/faults/rx_on/trsw.spice
	sed 's/^XMTX tx gtx /XMTX tx txen /' $(TRSWO)/sch/trsw.spice > $(TRSWO)/faults/gate_hard/trsw.spice
	sed 's/^XRGSO grx /XRGSO vdd /' $(TRSWO)/sch/trsw.spice > $(TRSWO)/faults/so_on/trsw.spice
	! cmp -s $(TRSWO)/sch/trsw.spice $(TRSWO)/faults/rx_on/trsw.spice
	! cmp -s $(TRSWO)/sch/trsw.spice $(TRSWO)/faults/gate_hard/trsw.spice
	! cmp -s $(TRSWO)/sch/trsw.spice $(TRSWO)/faults/so_on/trsw.spice
	$(TRSW_RUN) -set typ -out $(TRSWO)/faults/run_rx_on -sub "build/trsw/sch/trsw.spice build/trsw/faults/rx_on/trsw.spice" $(TRSWB)/sp_bench.spice
	$(TRSW_RUN) -set typ -out $(TRSWO)/faults/run_gate_hard -sub "build/trsw/sch/trsw.spice build/trsw/faults/gate_hard/trsw.spice" $(TRSWO)/short/p1db_short.spice
	$(TRSW_CHAIN_RUN) -set typ -out $(TRSWO)/faults/run_so_on -sub "build/trsw/sch/trsw.spice build/trsw/faults/so_on/trsw.spice" $(TRSWB)/byp_sp_bench.spice
	tclsh flow/expect.tcl fail '^trsw_iso_db .*FAIL' -- $(TRSW_CHECK) -rows "trsw_iso_db trsw_tx_il_db" -corners tt $(TRSWO)/faults/run_rx_on/results.txt
	tclsh flow/expect.tcl fail '^trsw_vmax_ratio .*FAIL' -- $(TRSW_CHECK) -rows "trsw_vmax_ratio" -corners tt $(TRSWO)/faults/run_gate_hard/results.txt
	tclsh flow/expect.tcl fail '^trsw_byp_gain_min_db .*FAIL' -- $(TRSW_CHECK) -rows "trsw_byp_gain_min_db" -corners tt $(TRSWO)/faults/run_so_on/results.txt

# Layout trial (issue 16 item 5, not finished): one sg13_lv_nmos in an isolated p-well (Magic dnwell +
# n-well ring), the isolbox markers added by blocks/trsw/layout/gds_markers.py, kit DRC and KLayout LVS.
# DRC must be clean. LVS extracts the isolated MOS and the isolbox but cannot name the deep n-well
# (the isolbox's I terminal): the installed kit deck never connects nBuLay to the n-well tap
# (IHP-Open-PDK issue 875, fix proposed in pull request 1059). The expected LVS failure is held, so
# a kit update that fixes it shows up here.
TRSW_LAY := $(TRSWO)/layout/isotest
.PHONY: trsw-layout-trial
trsw-layout-trial:
	@rm -rf $(TRSW_LAY); mkdir -p $(TRSW_LAY)
	cd $(TRSW_LAY) && LAYOUT_ARGS="-outdir $(abspath $(TRSW_LAY))" magic -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc $(abspath blocks/trsw/layout/isotest.tcl) < /dev/null > magic.log 2>&1
	/opt/eda/bin/python flow/gds_patch.py $(TRSW_LAY)/isotest_magic.gds $(TRSW_LAY)/p1.gds
	/opt/eda/bin/python blocks/trsw/layout/gds_markers.py $(TRSW_LAY)/p1.gds $(TRSW_LAY)/isotest.gds 0.5
	tclsh blocks/trsw/layout/isotest_cdl.tcl $(TRSW_LAY)/isobox.txt > $(TRSW_LAY)/isotest.cdl
	tclsh flow/run_drc.tcl $(TRSW_LAY)/isotest.gds isotest $(TRSW_LAY)/drc
	tclsh flow/expect.tcl fail 'LVS isotest: FAIL' -- tclsh flow/run_lvs.tcl $(TRSW_LAY)/isotest.gds $(TRSW_LAY)/isotest.cdl isotest $(TRSW_LAY)/lvs
	@# control: the same layout matches a schematic whose deep n-well is an unnamed internal net (so the layout's
	@# port nw is no port of that view: -internal nw, printed in the verdict; the port order of the rest is held)
	tclsh blocks/trsw/layout/isotest_cdl.tcl $(TRSW_LAY)/isobox.txt -tubint > $(TRSW_LAY)/isotest_tubint.cdl
	tclsh flow/expect.tcl pass 'LVS isotest: MATCH' -- tclsh flow/run_lvs.tcl $(TRSW_LAY)/isotest.gds $(TRSW_LAY)/isotest_tubint.cdl isotest $(TRSW_LAY)/lvs_tubint -internal nw
	@grep -q 'isolbox a=' $(TRSW_LAY)/lvs/isotest_extracted.cir && grep -q 'sg13_lv_nmos' $(TRSW_LAY)/lvs/isotest_extracted.cir \
	  && echo "trsw-layout-trial: DRC clean; LVS extracts the isolated MOS and the isolbox; the deep n-well net stays unnamed (kit issue 875)"

# whole switch: Magic generator, markers, kit DRC (with antenna), KLayout LVS against the xschem LVS
# netlist (expected to fail on the five deep-n-well nets only, kit issue 875) and against the control
# netlist with those nets internal (must match)
TRSW_LAYD := $(TRSWO)/layout/trsw
.PHONY: trsw-layout
trsw-layout: trsw-netlist
	@rm -rf $(TRSW_LAYD); mkdir -p $(TRSW_LAYD)
	cd $(TRSW_LAYD) && LAYOUT_ARGS="-outdir $(abspath $(TRSW_LAYD)) -sch $(abspath $(TRSWO)/sch/trsw.spice)" magic -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc $(abspath blocks/trsw/layout/trsw.tcl) < /dev/null > magic.log 2>&1
	@grep '^trsw:' $(TRSW_LAYD)/magic.log; ! grep -q '^trsw: ERROR' $(TRSW_LAYD)/magic.log
	/opt/eda/bin/python flow/gds_patch.py $(TRSW_LAYD)/trsw_magic.gds $(TRSW_LAYD)/p1.gds
	/opt/eda/bin/python blocks/trsw/layout/gds_markers.py $(TRSW_LAYD)/p1.gds $(TRSW_LAYD)/trsw.gds 0.5
	tclsh flow/run_drc.tcl $(TRSW_LAYD)/trsw.gds trsw $(TRSW_LAYD)/drc
	@# antenna rules (not in the default deck run): the kit script exits non-zero on a violation
	/opt/eda/bin/python $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=$(abspath $(TRSW_LAYD))/trsw.gds \
	  --topcell=trsw --run_dir=$(abspath $(TRSW_LAYD))/drc_ant --antenna_only > $(TRSW_LAYD)/drc_ant.log 2>&1 \
	  && echo "antenna trsw: CLEAN" || { grep -i "violation\|error" $(TRSW_LAYD)/drc_ant.log | tail -5; exit 1; }
	cp $(TRSWO)/sch/trsw_lvs.spice $(TRSW_LAYD)/trsw.cdl
	tclsh blocks/trsw/layout/cdl_tubint.tcl $(TRSW_LAYD)/trsw.cdl $(TRSW_LAYD)/trsw_tubint.cdl
	tclsh flow/expect.tcl pass 'LVS trsw: MATCH' -- tclsh flow/run_lvs.tcl $(TRSW_LAYD)/trsw.gds $(TRSW_LAYD)/trsw_tubint.cdl trsw $(TRSW_LAYD)/lvs_tubint
	tclsh flow/expect.tcl fail 'LVS trsw: FAIL' -- tclsh flow/run_lvs.tcl $(TRSW_LAYD)/trsw.gds $(TRSW_LAYD)/trsw.cdl trsw $(TRSW_LAYD)/lvs
	@# planted fault: the RX shunt's gate routed to vss must fail the control LVS
	@rm -rf $(TRSW_LAYD)_fault; mkdir -p $(TRSW_LAYD)_fault
	cd $(TRSW_LAYD)_fault && LAYOUT_ARGS="-outdir $(abspath $(TRSW_LAYD))_fault -sch $(abspath $(TRSWO)/sch/trsw.spice) -fault gate_vss" magic -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc $(abspath blocks/trsw/layout/trsw.tcl) < /dev/null > magic.log 2>&1
	@grep -q 'PLANTED FAULT' $(TRSW_LAYD)_fault/magic.log
	/opt/eda/bin/python flow/gds_patch.py $(TRSW_LAYD)_fault/trsw_magic.gds $(TRSW_LAYD)_fault/p1.gds
	/opt/eda/bin/python blocks/trsw/layout/gds_markers.py $(TRSW_LAYD)_fault/p1.gds $(TRSW_LAYD)_fault/trsw.gds 0.5
	tclsh flow/expect.tcl fail 'LVS trsw: FAIL' -- tclsh flow/run_lvs.tcl $(TRSW_LAYD)_fault/trsw.gds $(TRSW_LAYD)/trsw_tubint.cdl trsw $(TRSW_LAYD)_fault/lvs
	/opt/eda/bin/python flow/gds_area.py $(TRSW_LAYD)/trsw.gds trsw

# post-layout: Magic RC and R-only extraction (flow/run_pex.tcl), the schematic's isolbox devices added
# on the labelled nets (blocks/trsw/layout/pex_post.tcl), the same benches through corners.tcl -sub.
# Corner names get the view prefix (rc.tt, r.tt, rc.ss_...). make: every bench at tt for both views;
# make test: sp and bypass sp benches at the ci corners on the RC view.
TRSW_PEXD := $(TRSWO)/pex
.PHONY: trsw-pex-views trsw-pex test-trsw-post trsw-pex-corners
trsw-pex-views: trsw-layout
	tclsh $(abspath flow/run_pex.tcl) $(TRSW_LAYD)/trsw.mag $(TRSW_PEXD) "rc r"
	for v in rc r; do tclsh blocks/trsw/layout/pex_post.tcl $(TRSW_PEXD)/$$v/trsw_$$v.spice $(TRSWO)/sch/trsw.spice $(TRSW_PEXD)/trsw_post_$$v.spice || exit 1; done
	@# planted fault: one finger of MRX1 moved from its isolated body b1 to vss in the extracted netlist:
	@# pex_post's body check must stop
	awk '!d && / b1\.t[0-9]+ sg13_lv_nmos/ {sub(/ b1\.t[0-9]+ sg13_lv_nmos/, " vss sg13_lv_nmos"); d=1} {print}' $(TRSW_PEXD)/rc/trsw_rc.spice > $(TRSW_PEXD)/trsw_rc_badbody.spice
	! cmp -s $(TRSW_PEXD)/rc/trsw_rc.spice $(TRSW_PEXD)/trsw_rc_badbody.spice
	tclsh flow/expect.tcl fail 'body of a finger of MRX1 is vss' -- tclsh blocks/trsw/layout/pex_post.tcl $(TRSW_PEXD)/trsw_rc_badbody.spice $(TRSWO)/sch/trsw.spice $(TRSW_PEXD)/trsw_post_badbody.spice
# $(call trsw_post,VIEW,SET,OUTNAME,ROOTRUN,DECKS): run DECKS on the VIEW netlist, prefix the corner names
trsw_post = $(4) -set "$(2)" -out $(TRSW_PEXD)/run_$(3) -sub "build/trsw/sch/trsw.spice build/trsw/pex/trsw_post_$(1).spice" $(5) && \
	awk '/^\#/ {print; next} NF>=3 {$$2="$(1)."$$2} {print}' $(TRSW_PEXD)/run_$(3)/results.txt > $(TRSW_PEXD)/run_$(3)/results_view.txt
trsw-pex: trsw-pex-views trsw-short
	@echo "== post-layout benches at tt, RC and R-only views"
	$(call trsw_post,rc,typ,rc_tt,$(TRSW_RUN),$(TRSW_SW) $(TRSWO)/short/p1db_short.spice)
	$(call trsw_post,r,typ,r_tt,$(TRSW_RUN),$(TRSWB)/sp_bench.spice $(TRSWB)/ron_bench.spice)
	$(TRSW_RUN) -set typ -out $(TRSW_PEXD)/run_sch_ron $(TRSWB)/ron_bench.spice
	@grep ron $(TRSW_PEXD)/run_sch_ron/results.txt $(TRSW_PEXD)/run_r_tt/results_view.txt
	$(call trsw_post,rc,typ,rc_tt_lna,$(TRSW_CHAIN_RUN),$(TRSW_LNA))
	$(TRSW_CHECK) -rows "$(TRSW_ROWS_SW) trsw_byp_gain_min_db trsw_byp_gain_max_db trsw_byp_s11_db" -corners "rc.tt" -md $(TRSW_PEXD)/verdict_rc.md -title "T/R switch after layout, RC extraction at tt" \
	  $(TRSW_PEXD)/run_rc_tt/results_view.txt $(TRSW_PEXD)/run_rc_tt_lna/results_view.txt
	$(TRSW_CHECK) -rows "trsw_rx_il_db trsw_tx_il_db trsw_iso_db trsw_s11_rx_db trsw_s11_tx_db" -corners "r.tt" \
	  -md $(TRSW_PEXD)/verdict_r.md -title "T/R switch after layout, R-only extraction at tt" $(TRSW_PEXD)/run_r_tt/results_view.txt
test-trsw-post: trsw-pex-views
	@echo "== post-layout (RC) sp and bypass benches at $(TRSW_CI)"
	$(call trsw_post,rc,ci,rc_ci,$(TRSW_RUN),$(TRSWB)/sp_bench.spice)
	$(call trsw_post,rc,ci,rc_ci_lna,$(TRSW_CHAIN_RUN),$(TRSWB)/byp_sp_bench.spice)
	$(TRSW_CHECK) -rows "trsw_rx_il_db trsw_tx_il_db trsw_iso_db trsw_s11_rx_db trsw_s11_tx_db trsw_byp_gain_min_db trsw_byp_gain_max_db trsw_byp_s11_db" \
	  -corners "$(foreach c,$(TRSW_CI),rc.$(c))" -md $(TRSW_PEXD)/verdict_rc_ci.md -title "T/R switch after layout (RC) at the ci corners" \
	  $(TRSW_PEXD)/run_rc_ci/results_view.txt $(TRSW_PEXD)/run_rc_ci_lna/results_view.txt

# post-layout (RC) sp and bypass sp benches over the full corner set (make trsw; about 10 min on 2 jobs)
trsw-pex-corners: trsw-pex-views
	@echo "== post-layout (RC) sp and bypass benches at the full corner set"
	$(call trsw_post,rc,$(TRSW_57),rc_full,$(TRSW_RUN),$(TRSWB)/sp_bench.spice)
	$(call trsw_post,rc,$(TRSW_57),rc_full_lna,$(TRSW_CHAIN_RUN),$(TRSWB)/byp_sp_bench.spice)
	$(TRSW_CHECK) -rows "trsw_rx_il_db trsw_tx_il_db trsw_iso_db trsw_s11_rx_db trsw_s11_tx_db trsw_byp_gain_min_db trsw_byp_gain_max_db trsw_byp_s11_db" \
	  -md $(TRSW_PEXD)/verdict_rc_full.md -title "T/R switch after layout (RC) over the full corner set" \
	  $(TRSW_PEXD)/run_rc_full/results_view.txt $(TRSW_PEXD)/run_rc_full_lna/results_view.txt

# known case for the extraction flow on the switch's via structure (issue 16 diagnosis): a chain of 20
# single via3 cuts between two device pads through flow/run_pex.tcl (R view) must give 20 x 9 ohm (kit
# extract tech) + metal within 5 % (flow/check_rwire.tcl); planted: the chain drawn with 1 x 1 um
# via boxes (abutting, the metal3 runs through) must fail
.PHONY: test-trsw-vtest
TRSW_VT := $(TRSWO)/vtest
test-trsw-vtest:
	@rm -rf $(TRSW_VT); mkdir -p $(TRSW_VT)/ok $(TRSW_VT)/bad
	for c in ok bad; do cut=$$([ $$c = ok ] && echo 1 || echo 0); \
	  ( cd $(TRSW_VT)/$$c && LAYOUT_ARGS="-outdir $(abspath $(TRSW_VT))/$$c -cut $$cut" magic -dnull -noconsole \
	    -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc $(abspath blocks/trsw/layout/vtest.tcl) < /dev/null > magic.log 2>&1 ) || exit 1; \
	  tclsh $(abspath flow/run_pex.tcl) $(TRSW_VT)/$$c/vtest.mag $(TRSW_VT)/$$c/pex r || exit 1; done
	tclsh flow/check_rwire.tcl $(TRSW_VT)/ok/pex/r/vtest_r.spice $(TRSW_VT)/ok/pex/r/vtest_r.res.ext $(TRSW_VT)/ok/vtest.geom -rs 0.088
	tclsh flow/expect.tcl fail 'CHECK_RWIRE: FAIL' -- tclsh flow/check_rwire.tcl $(TRSW_VT)/bad/pex/r/vtest_r.spice $(TRSW_VT)/bad/pex/r/vtest_r.res.ext $(TRSW_VT)/bad/vtest.geom -rs 0.088

# bypass single-tone compression (informational, no row; docs/trsw.md, bypass step): 5.5 GHz, tt
.PHONY: trsw-byp-p1
trsw-byp-p1: trsw-netlist lna-spirals
	$(TRSW_CHAIN_RUN) -set typ -out $(TRSWO)/byp_p1 $(TRSWB)/byp_p1_bench.spice
	@grep x_byp_gain $(TRSWO)/byp_p1/results.txt
