* AGATE LNA input 1 dB compression (full form): single tone at 5.5 and 2.4 GHz, transient
* power sweep (alterparam + reset); gain from a single-bin DFT over the last 20 ns after 10 ns of settling (a whole
* number of periods of either tone). Small-signal gain G0 = the -40 dBm point; IP1dB by linear
* interpolation of gain between the two points that straddle G0 - 1 dB.
* Row ip1db_dbm = min(IP1dB at 5.5 GHz, IP1dB at 2.4 GHz). Scalars live in shell variables
* (set x = "$&v") because each analysis and `destroy all` drop the previous plot's vectors.
.include ../../../blocks/lna/bench/p1db_core.inc
.control
set corner = tt
set res = ../results/p1db_tt.txt
set levels = ( -40 -30 -26 -24 -22 -20 -18 -16 -14 -12 -10 -8 -6 )
set freqs = ( 5.5e9 2.4e9 )
echo "# p1db_bench.spice corner $corner (pin available, 50 ohm)" > $res
set worst = 100
foreach fa $freqs
  alterparam f1 = $fa
  set k = 0
  set found = 0
  set ip1 = 100
  set g0 = 0
  set pprev = 0
  set gprev = 0
  foreach p $levels
    if $found = 0
      alterparam pin = $p
      reset
      tran 4p 30n 10n
      linearize v(rfout)
      let c1 = 2*mean(v(rfout)*cos(2*pi*$fa*time))
      let q1 = 2*mean(v(rfout)*sin(2*pi*$fa*time))
      let po = 10*log10((c1^2+q1^2)/(2*50)/1e-3)
      let g = po - ($p)
      set g_s = "$&g"
      echo "f=$fa pin=$p dBm: pout $&po dBm gain $&g dB"
      echo "# f $fa pin $p pout $&po gain $&g" >> $res
      if $k = 0
        set g0 = "$g_s"
      else
        if $g_s lt ($g0 - 1)
          let ip = $pprev + (($p) - ($pprev))*(($gprev) - ($g0) + 1)/(($gprev) - ($g_s))
          set ip1 = "$&ip"
          set found = 1
        end
      end
      set pprev = "$p"
      set gprev = "$g_s"
      set k = 1
      destroy all
    end
  end
  echo "f=$fa IP1dB $ip1 dBm (G0 $g0 dB)"
  echo "# f $fa ip1db $ip1 g0 $g0" >> $res
  if $ip1 lt $worst
    set worst = "$ip1"
  end
end
echo "ip1db_dbm $corner $worst" >> $res
.endc
.end
