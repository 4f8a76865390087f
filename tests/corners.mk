# The corner runner: rewrites models, temperature and supply per corner; refuses a deck it cannot rewrite.
test-corners:
	@echo "== corner runner"
	@tclsh flow/corners.tcl -set ci -out $(BUILD)/test/corners tests/cases/corner_toy.spice
	@# the three ci corners must give three different currents, ordered ss < tt < ff
	@tclsh flow/expect.tcl pass 'ordered' -- tclsh tests/corner_order.tcl $(BUILD)/test/corners/results.txt
	@tclsh flow/expect.tcl fail "lacks the typical line for 'mos'" -- tclsh flow/corners.tcl -set tt -out $(BUILD)/test/corners_bad tests/cases/corner_toy_no_mos.spice
	@# a bench whose corner lines sit in an included file, supply named vsup, no .temp line
	@tclsh flow/corners.tcl -set ci -out $(BUILD)/test/corners_inc tests/cases/corner_toy_inc.spice
	@tclsh flow/expect.tcl pass 'ordered' -- tclsh tests/corner_order.tcl $(BUILD)/test/corners_inc/results.txt
	@tclsh flow/expect.tcl fail "bad corner name 'tt_hot'" -- tclsh flow/corners.tcl -set tt_hot -out $(BUILD)/test/corners_bad tests/cases/corner_toy.spice
	@# reference-current tolerance corners (_i0.9, _i1.1): the toy's power is vdd*iref_val, scaled exactly
	@tclsh flow/corners.tcl -set "tt tt_rtyp_ctyp_27C_1.2V_i0.9 tt_rtyp_ctyp_27C_1.2V_i1.1 ff_rbcs_cbcs_m40C_1.32V ff_rbcs_cbcs_m40C_1.32V_i1.1" -out $(BUILD)/test/corners_iref tests/cases/corner_toy_iref.spice
	@tclsh flow/expect.tcl pass '^scaled' -- tclsh tests/iref_scale.tcl $(BUILD)/test/corners_iref/results.txt
	@tclsh flow/expect.tcl fail "scales iref but the deck has no" -- tclsh flow/corners.tcl -set tt_rtyp_ctyp_27C_1.2V_i0.9 -out $(BUILD)/test/corners_bad tests/cases/corner_toy.spice
	@$(MAKE) -s test-corners-invalid
	@$(MAKE) -s test-corners-resume

# -resume keeps a finished run only when its generated deck is unchanged (a changed deck re-runs); -first
# schedules the named corners first while results.txt keeps the set's order
test-corners-resume:
	@tclsh flow/corners.tcl -set ci -out $(BUILD)/test/corners_resume tests/cases/corner_toy.spice > /dev/null
	@tclsh flow/expect.tcl pass '3 finished runs of the same deck kept' -- tclsh flow/corners.tcl -set ci -resume -out $(BUILD)/test/corners_resume tests/cases/corner_toy.spice
	@tclsh flow/expect.tcl pass '^power_mw ss_rwcs_cwcs_125C_1.08V ' -- cat $(BUILD)/test/corners_resume/results.txt
	@mkdir -p $(BUILD)/test/corners_resume_deck && { cat tests/cases/corner_toy.spice; echo '* changed'; } > $(BUILD)/test/corners_resume_deck/corner_toy.spice
	@tclsh flow/expect.tcl pass 'benches on [0-9]+ jobs -> [^(]*$$' -- tclsh flow/corners.tcl -set ci -resume -root tests/cases -out $(BUILD)/test/corners_resume $(BUILD)/test/corners_resume_deck/corner_toy.spice
	@tclsh flow/corners.tcl -set ci -first "ff*" -out $(BUILD)/test/corners_resume tests/cases/corner_toy.spice > /dev/null
	@tclsh flow/expect.tcl pass '^all: \S+/ff_rbcs_cbcs_m40C_1.32V/\S+ \S+/tt/' -- cat $(BUILD)/test/corners_resume/Makefile
	@tclsh flow/expect.tcl pass '^power_mw tt .*\n.*ss_rwcs.*\n.*ff_rbcs' -- cat $(BUILD)/test/corners_resume/results.txt
	@# -gather: nothing runs; a run without its done marker is listed unfinished and the exit status says so
	@rm -f $(BUILD)/test/corners_resume/tt/corner_toy/done
	@tclsh flow/expect.tcl fail '1 runs not finished .-gather.: tt/corner_toy' -- tclsh flow/corners.tcl -set ci -gather -out $(BUILD)/test/corners_resume tests/cases/corner_toy.spice
	@tclsh flow/expect.tcl pass '^unfinished 1 tt/corner_toy' -- cat $(BUILD)/test/corners_resume/run.txt
# Monte Carlo through the same runner: same seed, same numbers; different seeds, different numbers.
test-mc-runner:
	@echo "== Monte Carlo runner (process + mismatch wrapper)"
	@tclsh flow/corners.tcl -set mc1x3 -out $(BUILD)/test/mc_a tests/cases/corner_toy.spice
	@tclsh flow/corners.tcl -set mc1x3 -out $(BUILD)/test/mc_b tests/cases/corner_toy.spice
	@tclsh flow/expect.tcl pass 'same' -- tclsh tests/mc_repeat.tcl $(BUILD)/test/mc_a/results.txt $(BUILD)/test/mc_b/results.txt
	@tclsh flow/expect.tcl fail 'not a number' -- tclsh flow/mc_stats.tcl tests/cases/mc_bad_value.txt

# a run that wrote a figure and then failed its own validity check: the runner exits non-zero, drops
# that figure, and the checker then reports the row MISSING (FAIL) at that corner
test-corners-invalid:
	@tclsh flow/expect.tcl fail "corners: tt/corner_toy_invalid FAILED: its figures are not gathered" -- tclsh flow/corners.tcl -set tt -out $(BUILD)/test/corners_invalid tests/cases/corner_toy_invalid.spice
	@tclsh flow/expect.tcl fail "^power_mw .*MISSING at tt" -- tclsh flow/check_spec.tcl -rows power_mw -corners tt $(BUILD)/test/corners_invalid/results.txt
