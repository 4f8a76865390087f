# blocks/lna/layout: Magic layout of the AGATE LNA and its sign-off (build-order step 7).
# Generated files under build/layout/ (GDS never committed).
#   make -C blocks/lna/layout test      test cell DRC/LVS/guard clean + the three planted faults (~1 min, 2 cores)
#   make -C blocks/lna/layout testcell  test cell only
#   make -C blocks/lna/layout lna       the LNA top cell: generate, DRC, LVS, guard check
#   make -C blocks/lna/layout pex       RC and R-only extraction of the test cell
ROOT   := $(abspath ../../..)
OUT    ?= $(ROOT)/build/layout
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
B      := tclsh $(ROOT)/blocks/lna/layout/build.tcl -out $(OUT)
EXPECT := tclsh $(ROOT)/flow/expect.tcl

.PHONY: test testcell fault-short fault-spacing fault-guard lna lna-fault-short lna-fault-guard pex clean
test: testcell fault-short fault-spacing fault-guard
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

# sp_l1 (2 turns, 8 um, 0.447 nH) cannot be drawn by blocks/spiral/spiral.tcl (leads too
# close); until the designer changes it, the layout uses 2 turns of 4 um (same L, d 72.66 um)
# and the LVS schematic view follows that override (printed as a NOTE by build.tcl)
SPIRAL_OVERRIDE ?= {sp_l1 2 4 2.1 0.447}
lna:
	$(B) -cell lna_core -guard 1 -spiral_override '$(SPIRAL_OVERRIDE)'
lna-fault-short:
	$(EXPECT) fail 'LVS lna_core: FAIL' -- $(B) -cell lna_core -name lna_fault_short -fault short -drc 0 -spiral_override '$(SPIRAL_OVERRIDE)'
lna-fault-guard:
	$(EXPECT) fail 'check_guard: FAIL' -- $(B) -cell lna_core -name lna_fault_noguard -fault noguard -drc 0 -lvs 0 -guard 1 -spiral_override '$(SPIRAL_OVERRIDE)'

pex:
	tclsh $(ROOT)/flow/run_pex.tcl $(OUT)/testcell/testcell.mag $(OUT)/testcell/pex

clean:
	rm -rf $(OUT)
