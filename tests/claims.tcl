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
#   `unmeasured` holds only where no file has the figure; a corner may be an aggregate over a glob:
#   min:GLOB, max:GLOB, n:GLOB (count), nabove=X:GLOB, nbelow=X:GLOB (counts beyond X).
# -order: the build captures' order (1-based) to line up with the README's; -scale: a factor per build figure
#   (units: A -> mA is 1e3). -tol: per figure, 0 (counts), p (printed precision: half a unit of the README
#   figure's last digit; the default) or an absolute number.
# claimtable: every match is a row keyed by its first capture (after -order on the build side); both sides must
#   hold the same keys with the same figures (a cell type added by synthesis and missing in the README fails).
#
# The make target that writes each build output is named above its entries.

# prose: a sentence may be re-wrapped: every space of RE matches any run of white space and [^)] a line end too
# (so no space inside [...] in a prose RE)
proc prose {re} { return [string map [list " " {\s+} {[^)]} {(?:[^)]|\n)}] $re] }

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

# ---- blocks/lna/README.md, current status: make test-lna (build/lna/ci, mc10), make test-lna-worst (build/lna/worst),
#      make test-layout (lna-ci: build/lna/results/pex_*.txt, pexnl_ci.txt; area: build/datasheet/area.txt; lna-ir)
set CI {tt ss_rwcs_cwcs_125C_1.08V ff_rbcs_cbcs_m40C_1.32V}
set PEXF {build/lna/ci/results.txt build/lna/results/pex_tt.txt build/lna/results/pex_ci.txt}
proc statusrow {id label row ncol} {
    global CI PEXF
    set cell {([-0-9.]+|unmeasured)[^|]*\|}
    set re "^\\| [string map {( \\( ) \\) + \\+} $label] \\|"
    set rc {}
    foreach c $CI { append re " $cell"; lappend rc $row $c }
    if {$ncol == 6} { foreach c $CI { append re " $cell"; lappend rc $row rc.$c } } else { append re { not in CI \| not in CI \| not in CI \|$} }
    claim $id -file blocks/lna/README.md -readme $re -src $PEXF -rc $rc
}
statusrow lna_st_flat  {flatness (<= 3 dB)} flatness_db 6
statusrow lna_st_s21   {peak S21 (>= 15 dB)} s21_peak_db 6
statusrow lna_st_nf    {NF max (<= 4 dB), 290 K source} nf_max_db 6
statusrow lna_st_s11   {S11 max (<= -10 dB)} s11_max_db 6
statusrow lna_st_k     {min(K, mu) (> 1)} stability_min 6
statusrow lna_st_pwr   {power (<= 12 mW)} power_mw 6
statusrow lna_st_iip3  {IIP3 (>= -10 dBm), short bench} iip3_dbm 3
statusrow lna_st_ip1db {IP1dB (>= -20 dBm), short bench} ip1db_dbm 3
claim lna_st_iip3_slope -file blocks/lna/README.md -readme {retry's IM3 slope is ([0-9.]+)\s} \
    -src build/lna/ci/results.txt -rc {x_iip3_slope ff_rbcs_cbcs_m40C_1.32V}
claim lna_st_supply -file blocks/lna/README.md \
    -readme {supply transfer ([-0-9.]+) / ([-0-9.]+) / ([-0-9.]+) dB, clock spur ([-0-9.]+) / ([-0-9.]+) / ([-0-9.]+) dBm\.} \
    -src build/lna/results/pexnl_ci.txt -rc [concat {*}[lmap r {supply_transfer_db clock_spur_dbm} {
        concat {*}[lmap c $CI { list $r rc.$c }] }]]
claim lna_layout -file blocks/lna/README.md -readme {^([0-9.]+) x ([0-9.]+) um = ([0-9.]+) mm2\.} \
    -src build/datasheet/area.txt -re {^# lna_core: ([0-9.]+) x ([0-9.]+) um bounding box\ncore_area_mm2 any ([0-9.]+)$}
set IRC ff_rtyp_ctyp_125C_1.32V
claim lna_ir -file blocks/lna/README.md \
    -readme {worst IR drop ([0-9.]+) mV on vdd \(limit 12 mV: a miss,\s+recorded in `\.\./\.\./unmet-figures\.txt`\), vss ([0-9.]+) mV, vdd1 ([0-9.]+) mV, vdd2 ([0-9.]+) mV;} \
    -src build/layout/lna_core/ir_res.txt -rc [concat {*}[lmap n {vdd vss vdd1 vdd2} { list ir_drop_mv r.$IRC.$n }]]
claim lna_jmax -file blocks/lna/README.md -readme {current density over the kit limit on (\d+)\s+elements, worst ([0-9.]+) %} \
    -src build/layout/lna_core/ir.txt \
    -re {^check_jmax: \d+ wire and via resistors held, (\d+) over the kit limit.*\n(?:.*\n)*JMAX: FAIL worst ([0-9.]+) %} \
    -tol {0 p}
claim lna_mc10 -file blocks/lna/README.md \
    -readme {10-run MC of the schematic \(`make test-lna`\): flatness ([0-9.]+)-([0-9.]+) dB \((\d+) of (\d+) miss\), NF ([0-9.]+)-([0-9.]+) dB \(all miss\),\s+S21 >= ([0-9.]+) dB, S11 <= ([-0-9.]+) dB} \
    -src build/lna/mc10/results.txt \
    -rc {flatness_db min:mc* flatness_db max:mc* flatness_db nabove=3.0:mc* flatness_db n:mc* nf_max_db min:mc* nf_max_db max:mc* s21_peak_db min:mc* s11_max_db max:mc*} \
    -tol {p p 0 0 p p p p}
claim lna_worst_pwr -file blocks/lna/README.md \
    -readme {power reaches ([0-9.]+) mW\s+\(ff_rtyp_ctyp_125C_1.32V\) and ([0-9.]+) mW with iref \+10 %} \
    -src build/lna/worst/results.txt -rc {power_mw ff_rtyp_ctyp_125C_1.32V power_mw ff_rtyp_ctyp_125C_1.32V_i1.1}

# ---- flow/README.md: make test-measure (the NF known answer: a 6 dB pad at -40, 27, 125 C referred to 290 K)
claim flow_nf_pad -file flow/README.md \
    -readme {`make test-measure` gives ([0-9.]+), ([0-9.]+), ([0-9.]+) dB at -40, 27, 125 C} \
    -src build/test/measure/nf_pad/results.txt \
    -rc {x_pad_nf290 tt_rtyp_ctyp_m40C_1.2V x_pad_nf290 tt x_pad_nf290 tt_rtyp_ctyp_125C_1.2V}

# ---- flow/README.md and README.md: make test-measure (test-case-p1db-known: the P1dB of an ideal cubic, issue 30)
set P1LOG build/test/measure/p1db_known/p1db_check.log
claim flow_p1db_bound -file flow/README.md \
    -readme [prose {by at most ([0-9.]+) dB for levels 4 dB apart, ([0-9.]+) dB for 2 dB and ([0-9.]+) dB for 0.5 dB}] \
    -src $P1LOG -re {^p1db_cubic_check p1db_bench_short: .*bracket 4 dB about P1: linear interpolation reads -([0-9.]+) to .*\n(?:.*\n)*p1db_cubic_check p1db_bench: .*bracket 2 dB about P1: linear interpolation reads -([0-9.]+) to (?:.*\n)*p1db_cubic_check p1db_cubic_fine: .*bracket 0.5 dB about P1: linear interpolation reads -([0-9.]+) to }
claim flow_p1db_figures -file flow/README.md \
    -readme [prose {gives at 5.5 GHz ([-0-9.]+) dBm \(4 dB\), ([-0-9.]+) dBm \(2 dB\) and ([-0-9.]+) dBm \(0.5 dB\), against ([-0-9.]+) on paper}] \
    -src $P1LOG -re {^PASS p1db_bench_short f 5.5e9: IP1dB (\S+) dBm.*\n(?:.*\n)*PASS p1db_bench f 5.5e9: IP1dB (\S+) dBm.*\n(?:.*\n)*PASS p1db_cubic_fine f 5.5e9: IP1dB (\S+) dBm; .* true P1 (\S+), }
claim readme_p1db -file README.md \
    -readme [prose {the P1dB of an ideal cubic, ([-0-9.]+) dBm on paper, reads ([-0-9.]+) dBm on the short bench's 4 dB steps, inside the ([0-9.]+) dB that interpolating over 4 dB may read low on that curve, and ([-0-9.]+) dBm on 0.5 dB steps}] \
    -src $P1LOG -re {^p1db_cubic_check p1db_bench_short: .*, P1 (\S+) dBm .*bracket 4 dB about P1: linear interpolation reads -([0-9.]+) to .*\nPASS p1db_bench_short f 5.5e9: IP1dB (\S+) dBm(?:.*\n)*PASS p1db_cubic_fine f 5.5e9: IP1dB (\S+) dBm} \
    -order {1 3 2 4}

# ---- blocks/trsw/README.md: make test-trsw (test-trsw-post: the RC view at the ci corners), last column at rc.tt
set TRPEX {build/trsw/pex/run_rc_ci/results_view.txt build/trsw/pex/run_rc_ci_lna/results_view.txt}
proc trswrow {id label n rows} {
    global TRPEX
    set re [string map [list @L@ [string map {( \\( ) \\) + \\+} $label]] {^\| @L@ \|.* \| ([-0-9.]+)}]
    if {$n == 2} { append re { / ([-0-9.]+)} }
    append re { [^|]*\|$}
    claim $id -file blocks/trsw/README.md -readme $re -src $TRPEX -rc [concat {*}[lmap r $rows { list $r rc.tt }]]
}
trswrow trsw_post_rxil  {RX IL (dB)} 1 trsw_rx_il_db
trswrow trsw_post_txil  {TX IL (dB)} 1 trsw_tx_il_db
trswrow trsw_post_s11   {antenna S11 RX / TX (dB)} 2 {trsw_s11_rx_db trsw_s11_tx_db}
trswrow trsw_post_iso   {isolation (dB)} 1 trsw_iso_db
trswrow trsw_post_byp   {bypass gain lower / upper edge (dB)} 2 {trsw_byp_gain_min_db trsw_byp_gain_max_db}
trswrow trsw_post_bs11  {bypass S11 (dB)} 1 trsw_byp_s11_db

# ---- README.md ("Where the design stands", T/R switch): the same outputs as above
claim layout_size -file README.md -readme [prose {Layout: ([0-9.]+) x ([0-9.]+) um = ([0-9.]+) mm2}] \
    -src build/datasheet/area.txt -re {^# lna_core: ([0-9.]+) x ([0-9.]+) um bounding box\ncore_area_mm2 any ([0-9.]+)$}
set PEXO {build/lna/results/pex_tt.txt build/lna/results/pex_ci.txt}
foreach {id what row} {flat {flatness} flatness_db s21 {peak S21} s21_peak_db nf {NF} nf_max_db s11 {S11} s11_max_db} {
    claim readme_post_$id -file README.md -src $PEXO -rc [concat {*}[lmap c $CI { list $row rc.$c }]] \
        -readme "[string map {( \\( ) \\)} $what] (\[-0-9.\]+) / (\[-0-9.\]+) / (\[-0-9.\]+) dB\\s+\\((?:was|passes)"
}
claim readme_post_k -file README.md -src $PEXO -rc [concat {*}[lmap c $CI { list stability_min rc.$c }]] \
    -readme {min\(K, mu\) ([0-9.]+) / ([0-9.]+) / ([0-9.]+),\s+[0-9.]+ / [0-9.]+ / [0-9.]+ mW\.}
claim readme_post_pwr -file README.md -src $PEXO -rc [concat {*}[lmap c $CI { list power_mw rc.$c }]] \
    -readme {min\(K, mu\) [0-9.]+ / [0-9.]+ / [0-9.]+,\s+([0-9.]+) / ([0-9.]+) / ([0-9.]+) mW\.}
claim readme_sch -file README.md -src build/lna/ci/results.txt \
    -readme [prose {at tt (?:\([^)]*\) )?flatness ([0-9.]+) dB and NF ([0-9.]+) dB miss, IIP3 ([-0-9.]+) dBm and IP1dB ([-0-9.]+) dBm}] \
    -rc {flatness_db tt nf_max_db tt iip3_dbm tt ip1db_dbm tt}
claim readme_worst -file README.md -readme [prose {up to ([0-9.]+) mW with iref \+10 %}] \
    -src build/lna/worst/results.txt -rc {power_mw ff_rtyp_ctyp_125C_1.32V_i1.1}
claim readme_supply -file README.md -src build/lna/results/pexnl_ci.txt \
    -readme [prose {the extracted view reads (?:\([^)]*\) )?([-0-9.]+) / ([-0-9.]+) / ([-0-9.]+) dB and ([-0-9.]+) / ([-0-9.]+) / ([-0-9.]+) dBm}] \
    -rc [concat {*}[lmap r {supply_transfer_db clock_spur_dbm} { concat {*}[lmap c $CI { list $r rc.$c }] }]]
claim readme_ir -file README.md -src build/layout/lna_core/ir_res.txt \
    -readme [prose {IR drop at ff_rtyp_ctyp_125C_1.32V ([0-9.]+) mV on vdd, over its 12 mV limit \([^)]*\), vss ([0-9.]+), vdd1 ([0-9.]+), vdd2 ([0-9.]+) mV;}] \
    -rc [concat {*}[lmap n {vdd vss vdd1 vdd2} { list ir_drop_mv r.$IRC.$n }]]
claim readme_jmax -file README.md -src build/layout/lna_core/ir.txt \
    -readme [prose {the current-density check still fails on (\d+) elements, worst ([0-9.]+) %}] \
    -re {^check_jmax: \d+ wire and via resistors held, (\d+) over the kit limit.*\n(?:.*\n)*JMAX: FAIL worst ([0-9.]+) %} \
    -tol {0 p}
set TRS {build/trsw/ci/results.txt build/trsw/ci_lna/results.txt}
claim readme_trsw_tt -file README.md -src $TRS \
    -readme [prose {Schematic at tt(?: \([^)]*\))?: RX IL ([0-9.]+) dB, TX IL ([0-9.]+) dB, isolation ([0-9.]+) dB, antenna return loss ([-0-9.]+)/([-0-9.]+) dB, TX P1dB above \+([0-9.]+) dBm, device voltage ([0-9.]+) of the rating}] \
    -rc {trsw_rx_il_db tt trsw_tx_il_db tt trsw_iso_db tt trsw_s11_rx_db tt trsw_s11_tx_db tt trsw_ip1db_dbm tt trsw_vmax_ratio tt}
claim readme_trsw_byp -file README.md -src $TRS \
    -readme [prose {switching ([0-9.]+) ns, bypass step ([-0-9.]+) to ([-0-9.]+) dB \(57 corners:[^)]*\) with S11 ([-0-9.]+) dB}] \
    -rc {trsw_tsw_ns tt trsw_byp_gain_max_db tt trsw_byp_gain_min_db tt trsw_byp_s11_db tt}
claim readme_trsw_so -file README.md -src $TRS \
    -readme [prose {The output switch costs the receive chain ([0-9.]+) dB of gain and ([0-9.]+) dB of NF at tt}] \
    -rc {x_chain_so_dgain_db tt x_chain_so_dnf_db tt}
claim readme_trsw_post -file README.md -src $TRPEX \
    -readme [prose {RX IL ([0-9.]+) dB at rc.tt, worst of 57 corners [0-9.]+ dB; TX IL ([0-9.]+) / [0-9.]+; antenna S11 RX ([-0-9.]+) / [-0-9.]+ dB; isolation ([0-9.]+) / [0-9.]+ dB; bypass step ([-0-9.]+) to ([-0-9.]+) dB at rc.tt}] \
    -rc {trsw_rx_il_db rc.tt trsw_tx_il_db rc.tt trsw_s11_rx_db rc.tt trsw_iso_db rc.tt trsw_byp_gain_max_db rc.tt trsw_byp_gain_min_db rc.tt}
claim readme_trsw_bs11 -file README.md -src $TRPEX -readme [prose {bypass S11 after layout \(([-0-9.]+) dB at rc.tt}] \
    -rc {trsw_byp_s11_db rc.tt}

# ---- issue 29: the post-layout IIP3 and IP1dB are make-only (make -C blocks/lna/layout lna-pex-nl, not in CI). The
#      READMEs quote make's figures; unmet-figures.txt lists the six rows `unmeasured` (not measured in CI) with make's
#      figure in each reason. Held against that list, so the READMEs and the list cannot drift apart.
set PNLRE {^iip3_dbm rc\.tt unmeasured not measured in CI: .*make-only figure ([-0-9.]+) dBm.*\niip3_dbm rc\.ss_rwcs_cwcs_125C_1\.08V unmeasured not measured in CI: .*make-only figure ([-0-9.]+) dBm.*\niip3_dbm rc\.ff_rbcs_cbcs_m40C_1\.32V unmeasured not measured in CI: .*make-only figure ([-0-9.]+) dBm.*\nip1db_dbm rc\.tt unmeasured not measured in CI: .*make-only figure ([-0-9.]+) dBm.*\nip1db_dbm rc\.ss_rwcs_cwcs_125C_1\.08V unmeasured not measured in CI: .*make-only figure ([-0-9.]+) dBm.*\nip1db_dbm rc\.ff_rbcs_cbcs_m40C_1\.32V unmeasured not measured in CI: .*make-only figure ([-0-9.]+) dBm}
claim lna_pexnl_make -file blocks/lna/README.md -src unmet-figures.txt -re $PNLRE \
    -readme [prose {which read IIP3 ([-0-9.]+) / ([-0-9.]+) / ([-0-9.]+) dBm and IP1dB ([-0-9.]+) / ([-0-9.]+) / ([-0-9.]+) dBm at rc.tt}]
claim readme_pexnl_make -file README.md -src unmet-figures.txt -re $PNLRE -order {1 2 3 4 5 6} \
    -readme [prose {IIP3 ([-0-9.]+) dBm, slope 3.05; rc.ss ([-0-9.]+), rc.ff ([-0-9.]+) dBm; IP1dB ([-0-9.]+) / ([-0-9.]+) / ([-0-9.]+) dBm: within their limits in that run}]
