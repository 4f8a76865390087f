* AGATE LNA clock-spur transient bench (issue 8). Run: tclsh flow/run_ngspice.tcl DECK build/supply/<name>
* or through flow/corners.tcl. Needs build/ctrl/lna_ctrl_subckt.spice (make -C blocks/ctrl subckt) and
* build/lna/spirals/lna_spirals.spice (tclsh blocks/lna/bench/gen_spirals.tcl).
* One rail: ideal 1.2 V source -> bondwire R-L (1.2 nH, 0.1 ohm; see supply_bench.spice) -> on-chip rail vddc,
* which feeds both the LNA core's vdd pin and the transistor-level control register (lna_ctrl, 16 kit
* stdcells). The register drives the LNA's gain (gain0) and bias_en pins, as in the product.
* Stimulus (ideal bench sources at {vdd}, 100 ps edges, the MCU's pins): rst_n low at the operating point
* (register reset: bias_en=1, gain=00), released at 2 ns; clk toggles at fclk from 5 ns; sdata toggles
* every clock (1010..., the most switching in the shift register); latch stays 0, so the outputs and the
* LNA's state do not change: what reaches rfout is supply and substrate-free rail coupling only.
* Clock: fclk = 40 MHz (a common radio-MCU crystal/peripheral clock); its 61st-147th harmonics fall in
* 2.4-5.9 GHz (100th = 4.000 GHz, 61st = 2.440 GHz, 145th = 5.800 GHz). The data pattern repeats every
* 2 clocks, so the output is periodic in 2/fclk = 50 ns: every line lies on a 20 MHz grid.
* Settling: the shift register's last bit starts toggling at the 4th edge (80 ns); tset = 100 ns (the
* window level moved < 0.3 dB against tset = 200 ns, docs/supply-study.md).
* Spur measurement: tran with 10 ps maximum step, window [tset, tset + nwin*2/fclk) (a whole number of pattern
* periods), linearized to 10 ps; single-bin DFT per line: a = 2*mean(v*cos), b = 2*mean(v*sin),
* P = (a^2+b^2)/(2*50 ohm). RF input terminated in 50 ohm, output into 50 ohm, no RF signal.
* Row clock_spur_dbm = max over the clock harmonics k*fclk in 2.4-5.9 GHz. The half-order lines
* ((k+1/2)*fclk, from the data pattern) are measured too and printed as a comment.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
.param l_bw=1.2n r_bw=0.1 iref_val=200u
.param fclk=40e6 tper={1/fclk} tr=100p
* MCU logic on the shared rail (bench aggressor, ideal): nagg copies of the register switching on the same
* edges, so that the logic beside the LNA draws 10 uA/MHz (a small radio MCU's core logic; the register
* alone draws 0.235 uA/MHz, 9.4 uA at 40 MHz): 43 registers in all. The spur scales as 20 log10 of the
* charge per clock; docs/supply-study.md gives the register-alone figure and the window of nagg.
.param nagg=42
.include ../../../build/lna/spirals/lna_spirals.spice
.include ../../../build/lna/sch/lna_core.spice
.include ../../../build/ctrl/lna_ctrl_subckt.spice
* ---- ideal bench parts
Vsup_ideal vsrc 0 dc {vdd}
Rvdd_bondwire vsrc vbw {r_bw}
Lvdd_bondwire vbw vddc {l_bw}
Iref_ideal vddc iref {iref_val}
Rin_ideal rfin 0 50
Rout_ideal rfout 0 50
* current sense of the register's supply (0 V)
Vctrl_ideal vddc vddl dc 0
Vclk_ideal clk 0 pulse(0 {vdd} 5n {tr} {tr} {tper/2-tr} {tper})
Vsdata_ideal sdata 0 pulse(0 {vdd} {5n+tper/2} {tr} {tr} {tper-tr} {2*tper})
Vlatch_ideal latch 0 dc 0
Vrst_ideal rst_n 0 pwl(0 0 2n 0 {2n+tr} {vdd})
Xctrl clk sdata latch rst_n gain gain1 bias_en txen bypen vddl 0 lna_ctrl
* the copies as an ideal bench source: nagg times the register's own supply current, drawn from the same
* rail node (identical copies on identical edges draw identical currents)
Fmcu_logic_aggressor vddc 0 Vctrl_ideal {nagg}
X1 rfin rfout vddc 0 gain bias_en iref lna_core
.options klu
.control
* one thread: the corner runner runs one deck per core; ngspice's default 2 OpenMP threads spin and oversubscribe
set num_threads=1
set corner = tt
set res = results.txt
* fclk in Hz, settling time before the window, number of 2-clock pattern periods in the window
set fclk = 40e6
set tset = 100e-9
set nwin = 1
* time step (maximum step and linearize grid)
set tstep = 10p
let tw = $nwin*2/$fclk
let tstop = $tset + tw
set tstop_s = "$&tstop"
tran $tstep $tstop_s $tset $tstep
linearize v(rfout) v(vddc) i(vctrl_ideal) v(bias_en) v(gain)
* drop the last point: the window is [tset, tstop)
let np = length(time) - 1
let vo = v(rfout)[0,np-1]
let tt0 = time[0,np-1]
let vr = v(vddc)[0,np-1]
let ic = i(vctrl_ideal)[0,np-1]
let icavg = mean(ic)*1e6
let vrpp = (vecmax(vr) - vecmin(vr))*1e3
let vopp = (vecmax(vo) - vecmin(vo))*1e6
let ben = mean(v(bias_en))
let gn = mean(v(gain))
echo "window $tset s + $&tw s ($&np points): ctrl Idd $&icavg uA avg, rail ripple $&vrpp mVpp, rfout $&vopp uVpp, bias_en $&ben V, gain $&gn V"
* ---- single-bin DFT on the fclk/2 grid, in-band lines
* the lines and the row's reduction: pclk fclkmax phalf fhalfmax nl
.include ../../../blocks/lna/bench/spur_lines.inc
echo "clock harmonics in band: max $&pclk dBm at $&fclkmax Hz; half-order lines: max $&phalf dBm at $&fhalfmax Hz ($&nl lines)"
* ---- results
echo "# spur_bench.spice corner $corner: fclk $fclk Hz, window $tset s + $&tw s, bondwire 1.2 nH 0.1 ohm" > $res
echo "clock_spur_dbm $corner $&pclk" >> $res
echo "# clock_spur_at_hz $corner $&fclkmax; half_order_max $&phalf dBm at $&fhalfmax Hz" >> $res
echo "# rail_ripple_mvpp $corner $&vrpp; ctrl_idd_ua $&icavg; rfout_uvpp $&vopp" >> $res
.endc
.end
