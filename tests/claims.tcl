# Claims table: figures the READMEs type, held against the build output the same commit's `make test` writes
# (checker: flow/claims.tcl, run by `make test-claims`, last in `make test`: every output below exists then).
#
#   claim ID -file README -readme RE -src FILE -re RE      ?-tol T? ?-order I? ?-scale F? ?-why TEXT?
#   claim ID -file README -readme RE -src {FILE ...} -rc {ROW CORNER ...} ...
#   claimtable ID -file README -readme RE -src FILE -re RE ?-order I? ...
#
# -readme: a regexp (newline-sensitive: `.` and `[^x]` stop at a line end, `\s` does not) that captures the
#   figure(s) as the README states them; every match is held, and no match is a FAIL (the sentence changed or
#   went: update the entry, never drop it silently).
# -re: a regexp over the build output FILE that captures the same figures (it must match exactly once), or
#   -rc: figures of results files (ROW CORNER VALUE, flow/README.md) by row and corner; a README figure
#   `unmeasured` holds only where no file has the figure.
# -order: the build captures' order (1-based) to line up with the README's; -scale: a factor per build figure
#   (units: A -> mA is 1e3). -tol: per figure, 0 (counts), p (printed precision: half a unit of the README
#   figure's last digit; the default) or an absolute number.
# claimtable: every match is a row keyed by its first capture (after -order on the build side); both sides must
#   hold the same keys with the same figures (a cell type added by synthesis and missing in the README fails).
#
# The make target that writes each build output is named above its entries.

# ---- blocks/ctrl/README.md: make test-ctrl (synthesis, RTL and gate-level tests, transistor level, d_cosim)
claimtable ctrl_cells -file blocks/ctrl/README.md \
    -readme {^\| (sg13g2_\w+) \| (\d+) \| ([0-9.]+) \|$} \
    -src build/ctrl/lna_ctrl_stat.txt -re {^\s+(\d+)\s+([0-9.]+)\s+(sg13g2_\w+)$} -order {3 1 2} -tol {0 p} \
    -why {every cell row of the synthesis table against Yosys' stat}
claim ctrl_total -file blocks/ctrl/README.md \
    -readme {^\| \*\*total\*\* \| \*\*(\d+)\*\* \| \*\*([0-9.]+)\*\* \(([0-9.]+) % sequential\) \|$} \
    -src build/ctrl/lna_ctrl_stat.txt \
    -re {^\s+(\d+)\s+([0-9.]+) cells$(?:\n.*)*\n\s+of which used for sequential elements: [0-9.]+ \(([0-9.]+)%\)} \
    -tol {0 p p}
claim ctrl_rtl_checks -file blocks/ctrl/README.md -readme {^\| RTL \(Icarus[^|]*\| PASS, (\d+) checks \|} \
    -src build/ctrl/rtl.log -re {^LNA_CTRL_TB PASS \((\d+) checks\)} -tol 0
claim ctrl_rtl_checks2 -file blocks/ctrl/README.md -readme {all five outputs over all 16 words \((\d+) checks\)} \
    -src build/ctrl/rtl.log -re {^LNA_CTRL_TB PASS \((\d+) checks\)} -tol 0
claim ctrl_gl_checks -file blocks/ctrl/README.md -readme {^\| gate level \(Icarus[^|]*\| PASS, (\d+) checks \|} \
    -src build/ctrl/gl.log -re {^LNA_CTRL_TB PASS \((\d+) checks\)} -tol 0
claim ctrl_spice_levels -file blocks/ctrl/README.md \
    -readme {^\| transistor level \(ngspice[^|]*\| PASS, (\d+) states x (\d+) outputs \|} \
    -src build/ctrl/spice/bench.log -re {^LNA_CTRL_SPICE PASS \((\d+) x (\d+) levels\)} -tol {0 0}
claim ctrl_cosim_levels -file blocks/ctrl/README.md \
    -readme {^\| d_cosim \(Verilator[^|]*\| PASS, (\d+) states x (\d+) outputs \|} \
    -src build/ctrl/cosim/cosim_bench.log -re {^LNA_CTRL_COSIM PASS \((\d+) states x (\d+) outputs\)} -tol {0 0}
claim ctrl_idd_avg -file blocks/ctrl/README.md -readme {^\| average Idd, clocked with data, edges 2-12 \| ([0-9.]+) uA \|$} \
    -src build/ctrl/spice/lna_ctrl_tr.txt -re {^iavg_a (\S+)$} -scale 1e6
claim ctrl_idd_q -file blocks/ctrl/README.md -readme {^\| charge per clock cycle \| ([0-9.]+) pC \|$} \
    -src build/ctrl/spice/lna_ctrl_tr.txt -re {^qcycle_c (\S+)$} -scale 1e12
claim ctrl_idd_peak -file blocks/ctrl/README.md -readme {^\| peak Idd \(at a clock edge\) \| ([0-9.]+) mA \|$} \
    -src build/ctrl/spice/lna_ctrl_tr.txt -re {^ipeak_a (\S+)$} -scale 1e3
claim ctrl_idd_leak -file blocks/ctrl/README.md -readme {^\| quiescent Idd between edges \(leakage\) \| ([0-9.]+) nA \|$} \
    -src build/ctrl/spice/lna_ctrl_tr.txt -re {^iq_a (\S+)$} -scale 1e9
claim ctrl_cosim_lna_a -file blocks/ctrl/README.md \
    -readme {^\| A: reset state, bias on, gain 00 \| ([0-9.]+) dB \| ([0-9.]+) mA \(([0-9.]+) mW\) \|$} \
    -src build/ctrl/cosim_lna/cosim_lna.log \
    -re {^state A \(bias on, full gain\): gain (\S+) dB at 4 GHz, Idd (\S+) A \((\S+) mW\)$} -scale {1 1e3 1}
claim ctrl_cosim_lna_b -file blocks/ctrl/README.md \
    -readme {^\| B: bias on, gain_lo = 1 \| ([0-9.]+) dB \(step ([0-9.]+) dB\) \| ([0-9.]+) mA \|$} \
    -src build/ctrl/cosim_lna/cosim_lna.log \
    -re {^state B \(bias on, gain_lo\): +gain (\S+) dB at 4 GHz, Idd (\S+) A, step (\S+) dB$} -order {1 3 2} -scale {1 1 1e3}
claim ctrl_cosim_lna_c -file blocks/ctrl/README.md -readme {^\| C: bias off \| -- \| ([0-9.]+) uA \|$} \
    -src build/ctrl/cosim_lna/cosim_lna.log -re {^state C \(bias off\): +Idd (\S+) A} -scale 1e6
claim ctrl_cosim_lna_step -file blocks/ctrl/README.md -readme {The ([0-9.]+) dB step is the LNA core's} \
    -src build/ctrl/cosim_lna/cosim_lna.log -re {step (\S+) dB$}
claim ctrl_cosim_lna_settle -file blocks/ctrl/README.md \
    -readme {Idd ([0-9.]+) mA at 480-500 ns, ([0-9.]+) mA at\s+580-600 ns} \
    -src build/ctrl/cosim_lna/cosim_lna.log -re {^state A settling: Idd (\S+) A at 480-500 ns, (\S+) A at 580-600 ns} -scale {1e3 1e3}

# ---- flow/README.md: make test-layout (blocks/lna/layout rwire: check_rwire.tcl output kept by expect.tcl -log)
proc rwire_row {key rowre} {
    set rre [string map [list @ROW@ $rowre] {^\| @ROW@ \| (\d+) \| ([0-9.]+) \| ([-0-9.]+) \(([-+0-9.]+) %\) \|}]
    set bre [string map [list @KEY@ $key] {^@KEY@ +wire R +(\S+) ohm = .*sheet R x squares +(\S+) ohm \((\d+) sq x \S+\); error +(\S+) %}]
    claim rwire_${key}_r -file flow/README.md -readme $rre -src build/layout/rtest/check_rwire_r.txt -re $bre \
        -order {3 2 1 4} -tol {0 p p p}
    set rre [string map [list @ROW@ $rowre] {^\| @ROW@ \| \d+ \| [0-9.]+ \| ([-0-9.]+) \(([-+0-9.]+) %\) \|}]
    set bre [string map [list @KEY@ $key] {^@KEY@ +wire R +(\S+) ohm = .*; error +(\S+) %}]
    claim rwire_${key}_rc -file flow/README.md -readme $rre -src build/layout/rtest/check_rwire_rc.txt -re $bre
    set rre [string map [list @ROW@ $rowre] {^\| @ROW@ \| \d+ \| [0-9.]+ \| [-0-9.]+ \([-+0-9.]+ %\) \| ([-0-9.]+) [^|]*FAIL \|$}]
    set bre [string map [list @KEY@ $key] {^@KEY@ +wire R +(\S+) ohm = .*FAIL$}]
    claim rwire_${key}_merged -file flow/README.md -readme $rre -src build/layout/rtest/check_rwire_merged.txt -re $bre
}
rwire_row line    {line MA-MB}
rwire_row trunk_a {pin -> MC \(trunk \+ branch a\)}
rwire_row trunk_b {pin -> MD \(trunk \+ branch b\)}
rwire_row a_b     {MC -> MD \(a \+ b\)}
