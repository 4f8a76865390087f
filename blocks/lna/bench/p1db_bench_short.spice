* AGATE LNA input 1 dB compression (short form for CI and the corners, 4 dB steps): single tone at 5.5 and 2.4 GHz, transient power sweep
* (flow/ngspice/p1db_sweep.inc: alterparam + reset); gain by a single-bin DFT over exactly N samples of the
* last 20 ns after 10 ns of settling (a whole number of periods of either tone; flow/ngspice/dft_win.inc).
* Small-signal gain G0 = the -40 dBm point; IP1dB by linear interpolation of gain between the two points
* that straddle G0 - 1 dB. A sweep that never reaches 1 dB of compression is an ERROR (the run fails).
* Row ip1db_dbm = min(IP1dB at 5.5 GHz, IP1dB at 2.4 GHz) (p1db_worst.inc). The control block inlines flow/ngspice/*.inc:
* run it through flow/corners.tcl.
.include ../../../blocks/lna/bench/p1db_core.inc
.control
set corner = tt
set res = ../results/p1db_short_tt.txt
set p1_levels = ( -40 -24 -20 -16 -12 -8 -4 0 )
set p1_step = 4p
set p1_stop = 30n
set p1_start = 10n
echo "# p1db_bench_short.spice corner $corner (pin available, 50 ohm)" > $res
set p1_f = 5.5e9
.include ../../../flow/ngspice/p1db_sweep.inc
set ip1a = "$ip1_s"
echo "# f 5.5e9 ip1db $ip1_s g0 $p1_g0" >> $res
set p1_f = 2.4e9
.include ../../../flow/ngspice/p1db_sweep.inc
echo "# f 2.4e9 ip1db $ip1_s g0 $p1_g0" >> $res
.include ../../../blocks/lna/bench/p1db_worst.inc
.endc
.end
