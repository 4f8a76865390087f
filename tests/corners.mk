# The corner runner: rewrites models, temperature and supply per corner; refuses a deck it cannot rewrite.
test-corners:
	@echo "== corner runner"
	@tclsh flow/corners.tcl -set ci -out $(BUILD)/test/corners tests/cases/corner_toy.spice
	@# the three ci corners must give three different currents, ordered ss < tt < ff
	@tclsh flow/expect.tcl pass 'ordered' -- tclsh tests/corner_order.tcl $(BUILD)/test/corners/results.txt
	@tclsh flow/expect.tcl fail "lacks the typical line for 'temp'" -- tclsh flow/corners.tcl -set tt -out $(BUILD)/test/corners_bad tests/cases/corner_toy_no_temp.spice
	@tclsh flow/expect.tcl fail "bad corner name 'tt_hot'" -- tclsh flow/corners.tcl -set tt_hot -out $(BUILD)/test/corners_bad tests/cases/corner_toy.spice
