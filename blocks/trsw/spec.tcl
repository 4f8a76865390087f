# AGATE T/R switch and bypass gain step: specification table (issue 16, Phase 2), same format as
# blocks/lna/spec.tcl; used with `tclsh flow/check_spec.tcl -spec blocks/trsw/spec.tcl ...`.
# The limits are the issue's; the reasons are in docs/spec-decision.md (Phase 2 section), whose column "held"
# tests/spec_pin.tcl (make test-checker) holds every row's limit in force, op and unit to.
set SPEC {
    {id trsw_rx_il_db     name "RX insertion loss"        brief "<= 1.5 dB, antenna to LNA input"   op <= limit 1.5   unit dB  cond "max -|S21| ant->rx, 2.4-5.9 GHz, 50 Ohm, RX mode"         bench blocks/trsw/bench/sp_bench.spice   rev {}}
    {id trsw_tx_il_db     name "TX insertion loss"        brief "<= 1.5 dB, PA to antenna"          op <= limit 1.5   unit dB  cond "max -|S21| tx->ant, 2.4-5.9 GHz, TX mode"                 bench blocks/trsw/bench/sp_bench.spice   rev {}}
    {id trsw_iso_db       name "Isolation PA to LNA input" brief ">= 25 dB in TX mode"              op >= limit 25.0  unit dB  cond "min -|S21| tx->rx, 2.4-5.9 GHz, TX mode"                  bench blocks/trsw/bench/sp_bench.spice   rev {}}
    {id trsw_s11_rx_db    name "Antenna return loss, RX"  brief "<= -10 dB"                        op <= limit -10.0 unit dB  cond "max |S11| at the antenna, 2.4-5.9 GHz, RX mode"           bench blocks/trsw/bench/sp_bench.spice   rev {}}
    {id trsw_s11_tx_db    name "Antenna return loss, TX"  brief "<= -10 dB"                        op <= limit -10.0 unit dB  cond "max |S22| at the antenna, 2.4-5.9 GHz, TX mode"           bench blocks/trsw/bench/sp_bench.spice   rev {}}
    {id trsw_ip1db_dbm    name "TX-path input P1dB"       brief ">= +10 dBm"                       op >= limit 10.0  unit dBm cond "min of 2.4 and 5.9 GHz, transient power sweep (lower bound +16 dBm, the last swept power, if not reached)" bench blocks/trsw/bench/p1db_bench.spice rev {}}
    {id trsw_vmax_ratio   name "Device voltage in TX at +10 dBm" brief "every terminal pair within the device's rating" op <= limit 1.0 unit {} cond "worst peak |V| over pairs dg gs ds db sb gb of the eight RF devices (MSO, MBS included) / 1.65 V, 2.4 and 5.9 GHz" bench blocks/trsw/bench/p1db_bench.spice rev {}}
    {id trsw_byp_gain_min_db name "Bypass gain, lower edge" brief "-6 to -2 dB (LNA bias off)"     op >= limit -6.0  unit dB  cond "min S21 antenna -> LNA output, 2.4-5.9 GHz"              bench blocks/trsw/bench/byp_sp_bench.spice rev {}}
    {id trsw_byp_gain_max_db name "Bypass gain, upper edge" brief "-6 to -2 dB (LNA bias off)"     op <= limit -2.0  unit dB  cond "max S21 antenna -> LNA output, 2.4-5.9 GHz"              bench blocks/trsw/bench/byp_sp_bench.spice rev {}}
    {id trsw_byp_s11_db   name "Bypass S11"               brief "<= -10 dB"                        op <= limit -10.0 unit dB  cond "max |S11| at the antenna, 2.4-5.9 GHz, bypass mode"       bench blocks/trsw/bench/byp_sp_bench.spice rev {}}
    {id trsw_byp_iip3_dbm name "Bypass IIP3"              brief ">= +5 dBm"                        op >= limit 5.0   unit dBm cond "two tones 5.50/5.51 GHz, antenna -> LNA output"          bench blocks/trsw/bench/byp_iip3_bench.spice rev {}}
    {id trsw_tsw_ns       name "Switching time"           brief "<= 1 us, TX <-> RX"               op <= limit 1000.0 unit ns cond "control edge to 90 % of the final RF envelope, slower of TX->RX and RX->TX" bench blocks/trsw/bench/tsw_bench.spice rev {}}
}
