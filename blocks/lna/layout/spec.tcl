# AGATE LNA layout: its own sign-off figures, which the brief's table does not have (issue 28). Same format as
# blocks/lna/spec.tcl; used with `tclsh flow/check_spec.tcl -spec blocks/lna/layout/spec.tcl ...`, and a miss is
# recorded in unmet-figures.txt like any other (flow/unmet.tcl reads this table too). The limits and the path
# each is defined on are the decision record's (docs/spec-decision.md, "Layout sign-off"), which
# tests/spec_pin.tcl (make test-checker) holds every row's limit in force, op and unit to.
# ir_drop_mv: one figure per supply net, the corner carrying the view and the net: r.CORNER.NET
# (e.g. r.ff_rtyp_ctyp_125C_1.32V.vdd), written by flow/check_ir.tcl -res through blocks/lna/layout/lna_ir.tcl.
set SPEC {
    {id ir_drop_mv name "Supply IR drop" brief "<= 12 mV on each supply net (1 % of 1.2 V; project figure, not the brief's)" op <= limit 12.0 unit mV cond "R-only extraction's DC op point; per net, from its reference (the pin for vdd and vss; for vdd1 and vdd2, fed through Rfd1 and Rfd2, the net's highest node, the feed resistors' output) to every point where DC current leaves the net (every pin on it of every device but capacitors, and every other port)" bench blocks/lna/layout/lna_ir.tcl rev {}}
    {id jmax_pct name "Supply wiring current density" brief "<= 100 % of the kit's maximum current density (process specification 2.15) in every supply wire and via" op <= limit 100.0 unit pct cond "R-only extraction's DC op point at the worst-power corner; the worst wire or via resistor of vdd, vss and the L4/L6 supply leads, its current against the kit limit for its layer and width (flow/check_jmax.py)" bench blocks/lna/layout/lna_ir.tcl rev {}}
}
