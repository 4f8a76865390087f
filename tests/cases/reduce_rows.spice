* Known-answer test of the worst-value reductions the spec rows rest on (issue 30): the very control lines the
* benches run (blocks/lna/bench/sp_band_rows.inc, sp_stab_rows.inc, p1db_worst.inc, supply_inband_rows.inc,
* spur_lines.inc; blocks/trsw/bench/sp_rows.inc, byp_rows.inc, tsw_worst.inc, p1_worst.inc, vmax_pair.inc,
* vmax_device.inc) on figures that differ from point to point, given rising across the band (case rise) and
* falling (case fall: every vector reversed; K and mu trade places so that the lower minimum is K's in one case
* and mu's in the other; the pairs of figures swapped; the largest terminal-pair peak in the last device's last
* pair, then in the first device's first pair, at a negative excursion in some pairs). The rows are written as
* the benches write them, with the case in the corner field (the trsw voltage rows as x_vmax_*: the device's and
* the bench's running maximum, before the bench's division by 1.65 V).
* tests/reduce_check.tcl recomputes each row from the echoed inputs (largest, least, max - min) and checks that
* the cases are what they say (strictly rising, the reverse); make test-measure plants each reduction swapped.
* The circuit is a stub (one ideal source and resistor for an operating point) with the corner lines
* flow/corners.tcl requires.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
V1_ideal a 0 dc 0
R1_ideal a 0 50
.control
set corner = tt
set res = results.txt
* one operating point (ngspice in batch mode fails a deck that runs no analysis)
op
echo "# reduce_rows.spice: inputs (# in NAME VALUES) and the rows made by the benches' reduction code" > $res
* ---- case rise: every figure rises across the band; K's minimum below mu's; the 5.5 GHz IP1dB above the 2.4 GHz one
set corner = rise
compose s21db values 14.1 15.3 16.9 17.4
compose s11db values (-20.5) (-15.2) (-12.8) (-10.6)
compose nfdb values 2.05 2.61 3.12 3.74
compose kf values 1.21 1.8 2.6 4.0
compose muf values 1.43 1.9 2.2 3.1
set ip1a = -12
set ip1_s = -15
echo "# case $corner" >> $res
echo # in s21db $&s21db >> $res
echo # in s11db $&s11db >> $res
echo # in nfdb $&nfdb >> $res
echo # in kf $&kf >> $res
echo # in muf $&muf >> $res
echo "# in ip1 $ip1a $ip1_s" >> $res
.include ../../blocks/lna/bench/sp_band_rows.inc
.include ../../blocks/lna/bench/sp_stab_rows.inc
echo "flatness_db $corner $fl_s" >> $res
echo "s21_peak_db $corner $pk_s" >> $res
echo "nf_max_db $corner $nfm_s" >> $res
echo "s11_max_db $corner $s11_s" >> $res
echo "stability_min $corner $&stab" >> $res
.include ../../blocks/lna/bench/p1db_worst.inc
* ---- the supply and T/R switch rows (case rise)
compose hdb values (-32.5) (-27.1) (-24.8) (-21.3)
compose ilrx values 0.61 0.74 0.93 1.18
compose s11rx values (-24.2) (-19.6) (-15.1) (-12.4)
compose iltx values 0.55 0.69 0.88 1.07
compose s11tx values (-22.8) (-18.3) (-14.7) (-11.9)
compose iso values 26.3 28.9 31.4 35.2
compose g values (-5.4) (-4.6) (-4.1) (-3.7)
compose s11 values (-21.5) (-17.2) (-14.8) (-12.6)
echo # in hdb $&hdb >> $res
echo # in ilrx $&ilrx >> $res
echo # in s11rx $&s11rx >> $res
echo # in iltx $&iltx >> $res
echo # in s11tx $&s11tx >> $res
echo # in iso $&iso >> $res
echo # in g $&g >> $res
echo # in s11 $&s11 >> $res
.include ../../blocks/lna/bench/supply_inband_rows.inc
echo "supply_transfer_db $corner $hmax_s" >> $res
.include ../../blocks/trsw/bench/sp_rows.inc
echo "trsw_rx_il_db $corner $&ilrx_m" >> $res
echo "trsw_s11_rx_db $corner $&s11rx_m" >> $res
echo "trsw_tx_il_db $corner $&iltx_m" >> $res
echo "trsw_s11_tx_db $corner $&s11tx_m" >> $res
echo "trsw_iso_db $corner $&iso_m" >> $res
.include ../../blocks/trsw/bench/byp_rows.inc
echo "trsw_byp_gain_min_db $corner $&gmin" >> $res
echo "trsw_byp_gain_max_db $corner $&gmax" >> $res
echo "trsw_byp_s11_db $corner $&s11m" >> $res
* the switching times: the slower is RX -> TX in case rise, TX -> RX in case fall
let dr = 120.5
let dt = 341.2
echo "# in tsw $&dr $&dt" >> $res
.include ../../blocks/trsw/bench/tsw_worst.inc
echo "trsw_tsw_ns $corner $&tsw" >> $res
* the T/R switch's P1dB over its two tones, in the bench's loop order
let p1min = 100
let p1 = 14.2
.include ../../blocks/trsw/bench/p1_worst.inc
let p1 = 11.5
.include ../../blocks/trsw/bench/p1_worst.inc
echo "# in p1 14.2 11.5" >> $res
echo "trsw_ip1db_dbm $corner $&p1min" >> $res
* terminal-pair voltages of two devices (two samples each), through the bench's running maxima
let vworst = 0
let pk = 0
compose wa1 values 0.10 (-0.20)
echo # in wa1 $&wa1 >> $res
let w = wa1
.include ../../blocks/trsw/bench/vmax_pair.inc
compose wa2 values 0.35 (-0.30)
echo # in wa2 $&wa2 >> $res
let w = wa2
.include ../../blocks/trsw/bench/vmax_pair.inc
compose wa3 values (-0.55) 0.50
echo # in wa3 $&wa3 >> $res
let w = wa3
.include ../../blocks/trsw/bench/vmax_pair.inc
let pk_ma = pk
echo "x_vmax_dev_a $corner $&pk_ma" >> $res
.include ../../blocks/trsw/bench/vmax_device.inc
let pk = 0
compose wb1 values 0.60 (-0.20)
echo # in wb1 $&wb1 >> $res
let w = wb1
.include ../../blocks/trsw/bench/vmax_pair.inc
compose wb2 values (-0.95) 0.90
echo # in wb2 $&wb2 >> $res
let w = wb2
.include ../../blocks/trsw/bench/vmax_pair.inc
compose wb3 values 0.30 1.25
echo # in wb3 $&wb3 >> $res
let w = wb3
.include ../../blocks/trsw/bench/vmax_pair.inc
let pk_mb = pk
echo "x_vmax_dev_b $corner $&pk_mb" >> $res
.include ../../blocks/trsw/bench/vmax_device.inc
echo "x_vmax_all $corner $&vworst" >> $res
* spur lines: clock harmonics at 2.44, 4.00, 5.88 GHz (levels rising or falling with frequency) and a larger
* half-order line at 3.02 GHz, over the bench's window (2/fclk, 10 ps samples, last point dropped)
set fclk = 40e6
let tt0 = vector(5000)*10e-12
compose ac values 1e-5 2e-5 4e-5
let vo = ac[0]*cos(2*pi*2.44e9*tt0) + ac[1]*cos(2*pi*4.0e9*tt0) + ac[2]*cos(2*pi*5.88e9*tt0) + 1e-4*cos(2*pi*3.02e9*tt0)
let pc = 10*log10(ac^2/(2*50)/1e-3)
echo # in pc $&pc >> $res
.include ../../blocks/lna/bench/spur_lines.inc
echo "clock_spur_dbm $corner $&pclk" >> $res
echo "# half-order max $&phalf dBm at $&fhalfmax Hz, $&nl lines" >> $res
* ---- case fall: the same figures falling across the band; mu's minimum below K's; the tones' IP1dB swapped
set corner = fall
compose s21db values 17.4 16.9 15.3 14.1
compose s11db values (-10.6) (-12.8) (-15.2) (-20.5)
compose nfdb values 3.74 3.12 2.61 2.05
compose kf values 3.1 2.2 1.9 1.43
compose muf values 4.0 2.6 1.8 1.21
set ip1a = -15
set ip1_s = -12
echo "# case $corner" >> $res
echo # in s21db $&s21db >> $res
echo # in s11db $&s11db >> $res
echo # in nfdb $&nfdb >> $res
echo # in kf $&kf >> $res
echo # in muf $&muf >> $res
echo "# in ip1 $ip1a $ip1_s" >> $res
.include ../../blocks/lna/bench/sp_band_rows.inc
.include ../../blocks/lna/bench/sp_stab_rows.inc
echo "flatness_db $corner $fl_s" >> $res
echo "s21_peak_db $corner $pk_s" >> $res
echo "nf_max_db $corner $nfm_s" >> $res
echo "s11_max_db $corner $s11_s" >> $res
echo "stability_min $corner $&stab" >> $res
.include ../../blocks/lna/bench/p1db_worst.inc
* ---- the supply and T/R switch rows (case fall)
compose hdb values (-21.3) (-24.8) (-27.1) (-32.5)
compose ilrx values 1.18 0.93 0.74 0.61
compose s11rx values (-12.4) (-15.1) (-19.6) (-24.2)
compose iltx values 1.07 0.88 0.69 0.55
compose s11tx values (-11.9) (-14.7) (-18.3) (-22.8)
compose iso values 35.2 31.4 28.9 26.3
compose g values (-3.7) (-4.1) (-4.6) (-5.4)
compose s11 values (-12.6) (-14.8) (-17.2) (-21.5)
echo # in hdb $&hdb >> $res
echo # in ilrx $&ilrx >> $res
echo # in s11rx $&s11rx >> $res
echo # in iltx $&iltx >> $res
echo # in s11tx $&s11tx >> $res
echo # in iso $&iso >> $res
echo # in g $&g >> $res
echo # in s11 $&s11 >> $res
.include ../../blocks/lna/bench/supply_inband_rows.inc
echo "supply_transfer_db $corner $hmax_s" >> $res
.include ../../blocks/trsw/bench/sp_rows.inc
echo "trsw_rx_il_db $corner $&ilrx_m" >> $res
echo "trsw_s11_rx_db $corner $&s11rx_m" >> $res
echo "trsw_tx_il_db $corner $&iltx_m" >> $res
echo "trsw_s11_tx_db $corner $&s11tx_m" >> $res
echo "trsw_iso_db $corner $&iso_m" >> $res
.include ../../blocks/trsw/bench/byp_rows.inc
echo "trsw_byp_gain_min_db $corner $&gmin" >> $res
echo "trsw_byp_gain_max_db $corner $&gmax" >> $res
echo "trsw_byp_s11_db $corner $&s11m" >> $res
* the switching times: the slower is RX -> TX in case rise, TX -> RX in case fall
let dr = 341.2
let dt = 120.5
echo "# in tsw $&dr $&dt" >> $res
.include ../../blocks/trsw/bench/tsw_worst.inc
echo "trsw_tsw_ns $corner $&tsw" >> $res
* the T/R switch's P1dB over its two tones, in the bench's loop order
let p1min = 100
let p1 = 11.5
.include ../../blocks/trsw/bench/p1_worst.inc
let p1 = 14.2
.include ../../blocks/trsw/bench/p1_worst.inc
echo "# in p1 11.5 14.2" >> $res
echo "trsw_ip1db_dbm $corner $&p1min" >> $res
* terminal-pair voltages of two devices (two samples each), through the bench's running maxima
let vworst = 0
let pk = 0
compose wa1 values 1.25 0.30
echo # in wa1 $&wa1 >> $res
let w = wa1
.include ../../blocks/trsw/bench/vmax_pair.inc
compose wa2 values 0.90 (-0.95)
echo # in wa2 $&wa2 >> $res
let w = wa2
.include ../../blocks/trsw/bench/vmax_pair.inc
compose wa3 values (-0.20) 0.60
echo # in wa3 $&wa3 >> $res
let w = wa3
.include ../../blocks/trsw/bench/vmax_pair.inc
let pk_ma = pk
echo "x_vmax_dev_a $corner $&pk_ma" >> $res
.include ../../blocks/trsw/bench/vmax_device.inc
let pk = 0
compose wb1 values 0.50 (-0.55)
echo # in wb1 $&wb1 >> $res
let w = wb1
.include ../../blocks/trsw/bench/vmax_pair.inc
compose wb2 values (-0.30) 0.35
echo # in wb2 $&wb2 >> $res
let w = wb2
.include ../../blocks/trsw/bench/vmax_pair.inc
compose wb3 values (-0.20) 0.10
echo # in wb3 $&wb3 >> $res
let w = wb3
.include ../../blocks/trsw/bench/vmax_pair.inc
let pk_mb = pk
echo "x_vmax_dev_b $corner $&pk_mb" >> $res
.include ../../blocks/trsw/bench/vmax_device.inc
echo "x_vmax_all $corner $&vworst" >> $res
* spur lines: clock harmonics at 2.44, 4.00, 5.88 GHz (levels rising or falling with frequency) and a larger
* half-order line at 3.02 GHz, over the bench's window (2/fclk, 10 ps samples, last point dropped)
set fclk = 40e6
let tt0 = vector(5000)*10e-12
compose ac values 4e-5 2e-5 1e-5
let vo = ac[0]*cos(2*pi*2.44e9*tt0) + ac[1]*cos(2*pi*4.0e9*tt0) + ac[2]*cos(2*pi*5.88e9*tt0) + 1e-4*cos(2*pi*3.02e9*tt0)
let pc = 10*log10(ac^2/(2*50)/1e-3)
echo # in pc $&pc >> $res
.include ../../blocks/lna/bench/spur_lines.inc
echo "clock_spur_dbm $corner $&pclk" >> $res
echo "# half-order max $&phalf dBm at $&fhalfmax Hz, $&nl lines" >> $res
.endc
.end
