# The spec checker itself: passes a good results set, fails each planted fault with a named error.
# Then the tables themselves (issue 23): tests/spec_pin.tcl holds blocks/lna/spec.tcl to the brief's figures
# (../shared/reference/brief.md) and blocks/trsw/spec.tcl to docs/spec-decision.md; tests/spec_bounds.tcl runs every
# row at, a hair inside and a hair past its limit through the checker; both are shown to fail on planted faults.
CHK = tclsh flow/check_spec.tcl -corners "tt ss_hot ff_cold"
EXP = tclsh flow/expect.tcl
C = tests/cases
test-checker:
	@echo "== spec checker: good case and planted faults"
	@$(EXP) pass 'all PASS'                                   -- $(CHK) $(C)/spec_good.txt
	@$(EXP) fail 's21_peak_db .*margin -0.8 FAIL'             -- $(CHK) $(C)/spec_bad_fail.txt
	@$(EXP) fail 'spec_bad_malformed.txt:9: malformed'        -- $(CHK) $(C)/spec_bad_malformed.txt
	@$(EXP) fail "spec_bad_unknown.txt:20: unknown row 'pwr_mw'" -- $(CHK) $(C)/spec_bad_unknown.txt
	@$(EXP) fail 'spec_bad_nan.txt:14: value .nan. .*not a finite' -- $(CHK) $(C)/spec_bad_nan.txt
	@$(EXP) fail 'spec_bad_duplicate.txt:33: duplicate s11_max_db at tt' -- $(CHK) $(C)/spec_bad_duplicate.txt
	@$(EXP) fail 'clock_spur_dbm .*MISSING at ff_cold FAIL'  -- $(CHK) $(C)/spec_bad_missing_corner.txt
	@$(EXP) fail 'core_area_mm2 .*MISSING at tt'              -- $(CHK) $(C)/spec_bad_missing_row.txt
	@$(EXP) fail 'stability_min .*margin \+0 FAIL'            -- $(CHK) $(C)/spec_bad_boundary.txt
	@$(EXP) fail 'rev must be'                                -- tclsh flow/check_spec.tcl -spec $(C)/spec_table_bad_rev.tcl $(C)/spec_good.txt
	@$(EXP) fail 'expect pass'                                -- $(EXP) pass 'all PASS' -- $(CHK) $(C)/spec_bad_fail.txt
	@$(EXP) pass 'KNOWN MISS'                                 -- $(CHK) -known $(C)/spec_known_misses.txt $(C)/spec_bad_fail.txt
	@$(EXP) fail 'now passes at tt: update the record'        -- $(CHK) -known $(C)/spec_known_stale.txt $(C)/spec_good.txt
	@$(EXP) fail 'written reason'                             -- $(CHK) -known $(C)/spec_known_noreason.txt $(C)/spec_good.txt
	@$(EXP) fail 'nf_max_db .*FAIL'                           -- $(CHK) -known $(C)/spec_known_misses.txt $(C)/spec_bad_two.txt
	@$(EXP) pass '1 informational x_ figures skipped'         -- $(CHK) $(C)/spec_good_info.txt
	@$(EXP) fail "VALUE 'gain' is neither a number"            -- $(CHK) -known $(C)/spec_known_badvalue.txt $(C)/spec_bad_fail.txt
	@$(EXP) pass "recorded unmeasured at ff"                  -- $(CHK) -rows iip3_dbm -corners "tt ss ff" -known $(C)/spec_partial_unmeas.txt $(C)/spec_partial_results.txt
	@$(EXP) fail "MISSING at ff"                              -- $(CHK) -rows iip3_dbm -corners "tt ss ff" -known $(C)/spec_partial_unmeas_wrong.txt $(C)/spec_partial_results.txt
	@$(EXP) pass 'recorded unmeasured'                        -- $(CHK) -known $(C)/spec_known_unmeasured.txt $(C)/spec_bad_missing_row.txt
	@$(EXP) fail 'core_area_mm2 .*MISSING at tt'              -- $(CHK) -known $(C)/spec_known_misses.txt $(C)/spec_bad_missing_row.txt
	@# issue 29: a row recorded `unmeasured`, "not measured in CI": -make (make's full form) holds the figure (a pass reads
	@# make only, a miss fails); without -make (CI) the figure present is a record that no longer holds; absent, a known miss
	@$(EXP) pass 'PASS \(make only at ss \(not measured in CI'  -- tclsh flow/check_spec.tcl -make -rows iip3_dbm -corners "tt ss ff" -known $(C)/spec_make_known.txt $(C)/spec_make_results.txt
	@$(EXP) fail 'iip3_dbm .*margin -2 FAIL \(make only at ss' -- tclsh flow/check_spec.tcl -make -rows iip3_dbm -corners "tt ss ff" -known $(C)/spec_make_known.txt $(C)/spec_make_results_miss.txt
	@$(EXP) fail 'recorded miss now passes at ss'             -- tclsh flow/check_spec.tcl -rows iip3_dbm -corners "tt ss ff" -known $(C)/spec_make_known.txt $(C)/spec_make_results.txt
	@$(EXP) pass 'recorded unmeasured at ss'                  -- tclsh flow/check_spec.tcl -rows iip3_dbm -corners "tt ss ff" -known $(C)/spec_make_known.txt $(C)/spec_make_results_ci.txt
	@echo "== spec pinned to its sources (issue 23): the brief's figures, the decision record, boundary verdicts"
	@$(EXP) pass 'spec_pin: all .* pinned to their sources' -- tclsh tests/spec_pin.tcl
	@tclsh tests/spec_pin_plants.tcl -out $(BUILD)/spec_pin
	@$(EXP) pass 'spec_bounds: all [0-9]+ verdicts as asserted' -- tclsh tests/spec_bounds.tcl -out $(BUILD)/spec_bounds
	@for k in tol05 tol001 gt_as_ge round2; do tclsh tests/spec_plant_checker.tcl $$k $(BUILD)/spec_plant/check_spec_$$k.tcl >/dev/null || exit 1; done
	@$(EXP) fail 'wrong cases <=: out_1e-6 out_0.01 out_0.05 \| >=: out_1e-6 out_0.01 out_0.05$$' -- tclsh tests/spec_bounds.tcl -out $(BUILD)/spec_plant/tol05 -checker $(BUILD)/spec_plant/check_spec_tol05.tcl
	@$(EXP) fail 'wrong cases <=: out_1e-6 out_0.01 \| >=: out_1e-6 out_0.01$$'                   -- tclsh tests/spec_bounds.tcl -out $(BUILD)/spec_plant/tol001 -checker $(BUILD)/spec_plant/check_spec_tol001.tcl
	@$(EXP) fail 'wrong cases >: at$$'                                                            -- tclsh tests/spec_bounds.tcl -out $(BUILD)/spec_plant/gt_as_ge -checker $(BUILD)/spec_plant/check_spec_gt_as_ge.tcl
	@$(EXP) fail 'wrong cases <=: out_1e-6 \| >=: out_1e-6 \| >: in_1e-6$$'                       -- tclsh tests/spec_bounds.tcl -out $(BUILD)/spec_plant/round2 -checker $(BUILD)/spec_plant/check_spec_round2.tcl
