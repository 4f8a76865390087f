# AGATE LNA specification table: the single source for every checker.
# Fields per row:
#   id      results-file key
#   name    row of the brief's table
#   bullet  the label of the brief's "Specification" bullet this row holds (../shared/reference/brief.md)
#   brief   the brief's figure, verbatim in meaning; tests/spec_pin.tcl holds it, op, unit and limit to the bullet
#   op      >= | <= | >  (measured OP limit must hold)
#   limit   the limit in force
#   unit    unit of the measured value
#   cond    frequency range or condition
#   bench   bench that measures it
#   rev     empty, or {new-limit "written engineering reason"} (one revision, milestone 1 only, recorded as
#           "revised ..." in docs/spec-decision.md: tests/spec_pin.tcl)
set SPEC {
    {id flatness_db      name "Band flatness"             bullet "Band" brief "S21 within 3 dB across 2.4-5.9 GHz" op <= limit 3.0  unit dB  cond "max-min of |S21|, 2.4-5.9 GHz"       bench blocks/lna/bench/sp_bench.spice   rev {}}
    {id s21_peak_db      name "Peak S21"                  bullet "Peak S21" brief ">= 15 dB"                     op >= limit 15.0  unit dB   cond "max |S21|, 2.4-5.9 GHz"              bench blocks/lna/bench/sp_bench.spice   rev {}}
    {id nf_max_db        name "Noise figure"              bullet "NF" brief "<= 4 dB in band"              op <= limit 4.0   unit dB   cond "max NF, 2.4-5.9 GHz, sp noise"       bench blocks/lna/bench/sp_bench.spice   rev {}}
    {id s11_max_db       name "Input match S11"           bullet "S11" brief "<= -10 dB in band"            op <= limit -10.0 unit dB   cond "max |S11|, 2.4-5.9 GHz"              bench blocks/lna/bench/sp_bench.spice   rev {}}
    {id iip3_dbm         name "IIP3 at 5.5 GHz"           bullet "IIP3 at 5.5 GHz" brief ">= -10 dBm"                   op >= limit -10.0 unit dBm  cond "two-tone 5.50/5.51 GHz"              bench blocks/lna/bench/iip3_bench.spice rev {}}
    {id ip1db_dbm        name "Input P1dB"                bullet "IP1dB" brief ">= -20 dBm"                   op >= limit -20.0 unit dBm  cond "single tone, min of 2.4 and 5.5 GHz"  bench blocks/lna/bench/p1db_bench.spice rev {}}
    {id power_mw         name "DC power"                  bullet "Power" brief "<= 12 mW"                     op <= limit 12.0  unit mW   cond "all supplies, bias on"               bench blocks/lna/bench/sp_bench.spice   rev {}}
    {id stability_min    name "Stability K and mu"        bullet "Stability" brief "K and mu > 1, 10 MHz-20 GHz"  op >  limit 1.0   unit {}   cond "min over f of min(K, mu), 10 MHz-20 GHz" bench blocks/lna/bench/sp_bench.spice rev {}}
    {id supply_transfer_db name "Supply-to-output transfer" bullet "Supply-to-output transfer" brief "<= -30 dB in band"          op <= limit -30.0 unit dB   cond "max |Vout/Vsupply| into 50 Ohm, 2.4-5.9 GHz, through bondwire" bench blocks/lna/bench/supply_bench.spice rev {}}
    {id clock_spur_dbm   name "Clock spur at output"      bullet "Clock spur at the output" brief "<= -60 dBm"                   op <= limit -60.0 unit dBm  cond "max in-band clock harmonic into 50 Ohm, shared rail" bench blocks/lna/bench/spur_bench.spice rev {}}
    {id core_area_mm2    name "Core area"                 bullet "Core area" brief "<= 1.2 mm2"                   op <= limit 1.2   unit mm2  cond "LNA core bounding box, no pads"      bench blocks/lna/layout              rev {}}
}
