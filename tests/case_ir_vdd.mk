# c-ir-vdd-net (issue 28): the IR-drop check holds every point where DC current leaves a supply net, including
# a net with no MOS terminal (the LNA's vdd feeds only the heads of Rfd1/Rfd2), and fails a net on which it holds
# none. Input: the LNA layout's R-only extraction and its op point at ff_rtyp_ctyp_125C_1.32V (lna-ir; made here
# when missing). Must come out (../shared/cases/c-ir-vdd-net/README.md):
#   1. vdd FAILS against 12 mV, the worst at a feed-resistor head; the four Rfd1 heads (rppd pins to vdd1)
#      12.6-12.9 mV and the four Rfd2 heads (to vdd2) 7.2-7.4 mV below the pin (case: 12.63-12.83, 7.25-7.36)
#   2. flow/ir_solve.tcl, an independent conjugate-gradient solve of the vdd net's wire resistors (pin held,
#      each terminal drawing its KCL current), agrees with check_ir's worst drop and with the op point at every
#      terminal within 0.01 mV; planted: the same solve with every wire R +5 % must fail the comparison
#   3. planted: the vdd heads left out (devices held narrowed to the RF MOS, the selection before issue 28)
#      must FAIL by the no-terminal rule on vdd
#   4. the same rules on a hand-made input of every device kind (tests/cases/ir_devkinds.spice, op point written
#      by hand): a rhigh head, a diode, an inductor end, a subcircuit pin, MOS, bipolar and resistor-substrate pins
#      held (13 terminals), the capacitor plate at 20 mV not held (vdd's worst is the diode's 15 mV), a net with
#      only capacitors on it (vcap) FAILS by the no-terminal rule, a net fed through a resistor device (vfed) is
#      referred to its highest node
# The unmet-list side (the vdd miss recorded, a stale or missing record failing) is held in lna-ir.
CASE_NAMES += c-ir-vdd-net
CASE_TARGETS += test-case-ir-vdd-net
.PHONY: test-case-ir-vdd-net
IRCASE := $(BUILD)/cases/c-ir-vdd-net
IRC_OP := $(BUILD)/lna/ir_r_ff_rtyp_ctyp_125C_1.32V
IRK := tclsh flow/check_ir.tcl -op tests/cases/ir_devkinds_op.txt -net tests/cases/ir_devkinds.spice -sub irk -path x1
IRC_SOLVE := tclsh flow/ir_solve.tcl -op $(IRC_OP)/op.txt -net $(IRC_OP)/core.spice -sub lna_core_r -path x1.xpex -supply vdd -pin vdd
test-case-ir-vdd-net:
	@test -f $(SHARED_CASES)/c-ir-vdd-net/README.md || { echo "test-case-ir-vdd-net: no $(SHARED_CASES)/c-ir-vdd-net"; exit 1; }
	@[ -f $(BUILD)/layout/lna_core/lna_core.mag ] || $(MAKE) layout
	@[ -f $(BUILD)/layout/lna_core/pex/r/lna_core_r.spice ] || tclsh flow/run_pex.tcl $(BUILD)/layout/lna_core/lna_core.mag $(BUILD)/layout/lna_core/pex r
	@[ -f $(IRC_OP)/op.txt ] || { tclsh blocks/lna/sch/netlist.tcl && $(MAKE) -C blocks/lna/layout lna-ir; }
	@mkdir -p $(IRCASE)/plant_rfonly
	tclsh flow/expect.tcl fail 'check_ir: vdd +ref pin vdd = 1.3200 V; worst drop +[0-9.]+ mV at X[0-9]+ \(rppd\) pin 1 to vdd1,vss, .* FAIL$$' -- \
	  tclsh blocks/lna/layout/lna_ir.tcl -bench 0 -jmax 0 -out $(IRCASE)/ir.txt
	@grep '^vdd ' $(IRCASE)/ir_terms.txt
	test $$(grep -cE '^vdd +12\.[6-8][0-9]+ mV .*\(rppd\) pin 1 to vdd1,vss$$' $(IRCASE)/ir_terms.txt) -eq 4
	test $$(grep -cE '^vdd +7\.[2-3][0-9]+ mV .*\(rppd\) pin 1 to vdd2,vss$$' $(IRCASE)/ir_terms.txt) -eq 4
	tclsh flow/expect.tcl pass 'IR_SOLVE: PASS' -- $(IRC_SOLVE) -against "$(IRCASE)/ir_res.txt r.ff_rtyp_ctyp_125C_1.32V.vdd"
	tclsh flow/expect.tcl fail 'IR_SOLVE: FAIL' -- $(IRC_SOLVE) -rscale 1.05 -against "$(IRCASE)/ir_res.txt r.ff_rtyp_ctyp_125C_1.32V.vdd"
	tclsh flow/expect.tcl fail 'check_ir: vdd +ref pin vdd = [0-9.]+ V; no terminal held: FAIL' -- \
	  tclsh blocks/lna/layout/lna_ir.tcl -bench 0 -jmax 0 -dev '^XG(M1|M2|M3|M4|Msw)$$' -out $(IRCASE)/plant_rfonly/ir.txt
	tclsh flow/expect.tcl pass 'IR_DROP: PASS \(13 terminals on 3 supply nets' -- $(IRK) -supplies 'vdd vss vfed' -pins 'vdd vss' -limit 0.016
	tclsh flow/expect.tcl fail 'check_ir: vdd +ref pin vdd = 1.2000 V; worst drop +15.00 mV at D1 \(dantenna\) pin a .* FAIL$$' -- $(IRK) -supplies 'vdd vss vfed' -pins 'vdd vss'
	tclsh flow/expect.tcl fail 'check_ir: vcap +ref pin vcap = 1.2000 V; no terminal held: FAIL' -- $(IRK) -supplies 'vdd vss vcap vfed' -pins 'vdd vss vcap' -limit 0.016
