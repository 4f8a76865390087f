# README figures held against this commit's build output: flow/claims.tcl over the table tests/claims.tcl.
# Last in `make test`: it reads what test-ctrl, test-layout, test-measure, test-lna, test-lna-worst and test-trsw
# wrote (alone on a fresh clone it fails, naming each missing output). Planted: a README figure changed, a README
# sentence gone, a build output that no longer says what the README says, a build output missing, and the issue's
# own case (tests/cases/claims_ctrl_readme_5b5d3d7.md: the ctrl README before the fix).
CLP := $(BUILD)/test/claims
# CLAIMS_ARGS: extra options for the main check (e.g. -sub "README.md COPY" to try a README edit before making it)
CLAIMS_ARGS ?=
EXP_CL := tclsh flow/expect.tcl
.PHONY: test-claims
test-claims:
	@echo "== README figures against this commit's build output (tests/claims.tcl); planted: figure changed, sentence gone, output changed, output missing"
	tclsh flow/claims.tcl $(CLAIMS_ARGS)
	@mkdir -p $(CLP)
	@# issue 24's own input: blocks/ctrl/README.md as it stood at 5b5d3d7 (16 cells, 135 checks) against today's output
	$(EXP_CL) fail 'FAIL ctrl_total blocks/ctrl/README.md:[0-9]+: README 16 / 473.558 / 72,' -- tclsh flow/claims.tcl -sub "blocks/ctrl/README.md tests/cases/claims_ctrl_readme_5b5d3d7.md"
	sed -E 's/^\| sg13g2_mux2_1 \| ([0-9]+) \|/| sg13g2_mux2_1 | 1\1 |/' blocks/ctrl/README.md > $(CLP)/ctrl_figure.md
	$(EXP_CL) fail 'FAIL ctrl_cells blocks/ctrl/README.md:[0-9]+: row sg13g2_mux2_1: README 1[0-9]+ /' -- tclsh flow/claims.tcl -sub "blocks/ctrl/README.md $(CLP)/ctrl_figure.md"
	sed -E 's/(Layout: [0-9.]+ x [0-9.]+ um = )0\.9/\10.8/' README.md > $(CLP)/README_area.md
	$(EXP_CL) fail 'FAIL layout_size README.md:[0-9]+: README [0-9.]+ / [0-9.]+ / 0\.8' -- tclsh flow/claims.tcl -sub "README.md $(CLP)/README_area.md"
	grep -v '^| gate level (Icarus' blocks/ctrl/README.md > $(CLP)/ctrl_gone.md
	$(EXP_CL) fail 'FAIL ctrl_gl_checks: blocks/ctrl/README.md: the sentence is gone' -- tclsh flow/claims.tcl -sub "blocks/ctrl/README.md $(CLP)/ctrl_gone.md"
	sed -E 's/^( +)([0-9]+)( +[0-9.]+ +sg13g2_dfrbpq_1)$$/\11\2\3/' build/ctrl/lna_ctrl_stat.txt > $(CLP)/stat_changed.txt
	$(EXP_CL) fail 'FAIL ctrl_cells .*row sg13g2_dfrbpq_1: README [0-9]+ / [0-9.]+, build/ctrl/lna_ctrl_stat.txt 1[0-9]+ /' -- tclsh flow/claims.tcl -sub "build/ctrl/lna_ctrl_stat.txt $(CLP)/stat_changed.txt"
	$(EXP_CL) fail 'FAIL ctrl_rtl_checks: build output build/ctrl/rtl.log missing' -- tclsh flow/claims.tcl -sub "build/ctrl/rtl.log $(CLP)/no_such_file.log"
