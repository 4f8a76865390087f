* Known-answer test of flow/ngspice/p1db_sweep.inc on a finer level set than the LNA's P1dB decks (issue 30): the
* ideal cubic (cubic_ideal.inc) behind the benches' own source and load (p1db_cubic_core.inc), the benches'
* tones, step and window, levels 0.5 dB apart about the compression point (-40 dBm, then -10 to 0 dBm).
* tests/p1db_cubic_check.tcl holds the figures (make test-case-p1db-known).
.include p1db_cubic_core.inc
.control
set corner = tt
set res = results.txt
set p1_levels = ( -40 -10 -9.5 -9 -8.5 -8 -7.5 -7 -6.5 -6 -5.5 -5 -4.5 -4 -3.5 -3 -2.5 -2 -1.5 -1 -0.5 0 )
set p1_step = 4p
set p1_stop = 30n
set p1_start = 10n
echo "# p1db_cubic_fine.spice corner $corner (pin available, 50 ohm)" > $res
set p1_f = 5.5e9
.include ../../flow/ngspice/p1db_sweep.inc
set ip1a = "$ip1_s"
echo "# f 5.5e9 ip1db $ip1_s g0 $p1_g0" >> $res
set p1_f = 2.4e9
.include ../../flow/ngspice/p1db_sweep.inc
echo "# f 2.4e9 ip1db $ip1_s g0 $p1_g0" >> $res
.include ../../blocks/lna/bench/p1db_worst.inc
.endc
.end
