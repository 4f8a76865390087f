# blocks/spiral: own TopMetal2 spirals (issue 4). Generated files under build/spiral/.
ROOT   := $(abspath ../..)
OUT    ?= $(ROOT)/build/spiral
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

.PHONY: test models clean
test:
	tclsh run_tests.tcl $(OUT)

# pi-model subckts only (fast): one OUT/NAME.spice per spiral of spirals.tcl
models:
	echo 'source spirals.tcl; foreach {n L nr w s} $$SPIRALS { puts [exec tclsh pi_model.tcl -name $$n -nr $$nr -w $$w -s $$s -L_nH $$L -o $(OUT)/$$n.spice] }' | tclsh

clean:
	rm -rf $(OUT)
