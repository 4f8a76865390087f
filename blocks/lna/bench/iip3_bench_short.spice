* AGATE LNA two-tone IIP3 (short form for CI and the corners: 5.5 GHz only, 10 ns of settling, 4 ps step).
* Tones f1 and f1 + 10 MHz: every tone and IM3 product is a multiple of 10 MHz, so the last 100 ns of the transient is one whole common period. flow/ngspice/two_tone.inc
* runs both levels and takes each power by a single-bin DFT over exactly N = 100 ns / step samples of that
* period (flow/ngspice/dft_win.inc, dft_bin.inc; N+1 samples leak the fundamental into the IM3 bin).
* IIP3 = Pin + (P(f1) - P(2f1-f2))/2 per level (pin per tone, available from 50 ohm). Levels -45 and -40 dBm
* a tone, in the 3:1 region (at ff/-40 C the slope from -40 to -35 dBm is already 3.43); the IM3 slope between
* them must be 3 +- 0.2 dB/dB. reltol 1e-7; where the slope misses there (the cold fast corners: the -45 dBm IM3,
* near -105 dBm, sits at reltol 1e-7's numerical floor) both levels run again at reltol 1e-8 (tt_reltol_retry) and
* that pass's figures stand; a slope still outside is an ERROR (the run fails, its figure is not gathered).
* Row iip3_dbm = the 5.5 GHz figure at -40 dBm; x_iip3_reltol says which reltol it came from. Tightening either
* reltol tenfold moves it < 0.2 dB (docs/iip3-convergence.md).
* The control block inlines flow/ngspice/*.inc: run it through flow/corners.tcl.
.include ../../../blocks/lna/bench/iip3_core.inc
.control
set corner = tt
set res = ../results/iip3_bench_short_tt.txt
set tt_lo = -45
set tt_hi = -40
set tt_reltol = 1e-7
set tt_reltol_retry = 1e-8
set tt_step = 4p
set tt_stop = 110n
set tt_start = 10n
echo "# iip3_bench_short.spice corner $corner (pin per tone, available; 50 ohm)" > $res
set tt_f1 = 5.50e9
.include ../../../flow/ngspice/two_tone.inc
echo "# f1 5.50e9 iip3 $iip3_s (at $tt_lo dBm) iip3_hi $iip3hi_s (at $tt_hi dBm) im3_slope $slope_s reltol $tt_used" >> $res
set row = "$iip3hi_s"
echo "iip3_dbm $corner $row" >> $res
* informational (x_: not spec rows): the IM3 slope held and the reltol the figure was computed at
echo "x_iip3_slope $corner $slope_s" >> $res
echo "x_iip3_reltol $corner $tt_used" >> $res
.endc
.end
