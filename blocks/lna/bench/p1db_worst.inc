* p1db_worst.inc: the row ip1db_dbm of the P1dB benches = the lesser of the two tones' IP1dB (control lines,
* inlined by flow/corners.tcl into p1db_bench.spice and p1db_bench_short.spice)
* in:  variables ip1a (IP1dB at 5.5 GHz, dBm), ip1_s (at 2.4 GHz, dBm), corner, res
* out: variable worst (dBm); the row `ip1db_dbm CORNER WORST` appended to $res
* Held on unequal inputs in both orders by tests/cases/reduce_rows.spice (make test-measure): a maximum fails.
set worst = "$ip1a"
if $ip1_s lt $ip1a
  set worst = "$ip1_s"
end
echo "ip1db_dbm $corner $worst" >> $res
