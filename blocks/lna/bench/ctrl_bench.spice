* AGATE LNA control-input check (information, not a spec row): gain step and bias enable.
* Runs sp at 2.4/4.15/5.9 GHz for gain=0 and gain=1, and the DC power with bias_en=0.
.include ../../../blocks/lna/bench/lna_tb.inc
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 portnum 2 z0 50
.control
set res = ../results/ctrl_tt.txt
echo "# ctrl_bench.spice tt: gain step and bias enable (information)" > $res
foreach gv 0 1.2
  alterparam gain_v = $gv
  reset
  op
  let pw = -i(vdd_ideal)*1.2e3
  set pw_s = "$&pw"
  sp lin 3 2.4G 5.9G 0
  let g = db(s_2_1)
  let s11 = db(s_1_1)
  let a = g[0]
  let b = g[1]
  let c = g[2]
  echo "gain=$gv: power $pw_s mW, S21 at 2.4/4.15/5.9 GHz $&a $&b $&c dB"
  echo "# gain_v $gv power_mw $pw_s s21_db $&a $&b $&c" >> $res
  destroy all
end
alterparam gain_v = 0
alterparam vsup = 1.2
reset
alter ven_ideal dc = 0
op
let pw = -i(vdd_ideal)*1.2e3
echo "bias_en=0: power $&pw mW (includes the 200 uA reference drawn from vdd)"
echo "# bias_en 0 power_mw $&pw" >> $res
.endc
.end
