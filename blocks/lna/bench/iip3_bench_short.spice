* AGATE LNA two-tone IIP3 (short form for CI: 5.5 GHz only, two levels). Tones f1, f1+10 MHz: every tone and IM3 product is a
* multiple of 10 MHz, so the last 100 ns of tran 4p 110n 10n is one whole common period (after 10 ns
* of settling; the short form uses the same) and a
* single-bin DFT (2*mean(v*cos), 2*mean(v*sin)) is exact; no fft (zero padding smears IM3).
* IIP3 = Pin + (P(f1) - P(2f1-f2))/2 per level (pin per tone, available from 50 ohm);
* IM3 slope dP(IM3)/dPin between the two levels must be 3 +- 0.3 dB/dB, else ERROR (deck fails).
* Row iip3_dbm = 5.5 GHz value at the lower level; 2.4 and 4 GHz are printed for information.
* Scalars live in shell variables: each analysis and `destroy all` drop the previous vectors.
.include ../../../blocks/lna/bench/iip3_core.inc
.control
set corner = tt
set res = ../results/iip3_short_tt.txt
set levels = ( -40 -30 )
set freqs = ( 5.50e9 )
echo "# iip3_bench.spice corner $corner (pin per tone, available; 50 ohm)" > $res
set row = none
foreach fa $freqs
  let fb = $fa + 10e6
  let fi = 2*$fa - fb
  set fb_s = "$&fb"
  set fi_s = "$&fi"
  alterparam f1 = $fa
  alterparam f2 = $fb_s
  set k = 0
  foreach p $levels
    alterparam pin = $p
    reset
    tran 4p 110n 10n
    linearize v(rfout)
    let c1 = 2*mean(v(rfout)*cos(2*pi*$fa*time))
    let q1 = 2*mean(v(rfout)*sin(2*pi*$fa*time))
    let c3 = 2*mean(v(rfout)*cos(2*pi*$fi_s*time))
    let q3 = 2*mean(v(rfout)*sin(2*pi*$fi_s*time))
    let p1 = 10*log10((c1^2+q1^2)/(2*50)/1e-3)
    let p3 = 10*log10((c3^2+q3^2)/(2*50)/1e-3)
    let ip3 = ($p) + (p1 - p3)/2
    let g = p1 - ($p)
    set p3_s = "$&p3"
    set ip3_s = "$&ip3"
    echo "f1=$fa pin=$p dBm: Pout(f1) $&p1 dBm, P(IM3 $fi_s) $&p3 dBm, gain $&g dB, IIP3 $&ip3 dBm"
    echo "# f1 $fa pin $p: pout $&p1 im3 $&p3 gain $&g iip3 $&ip3" >> $res
    if $k = 0
      set p3a = "$p3_s"
      set pina = "$p"
      set ip3a = "$ip3_s"
    else
      let sl = (($p3_s) - ($p3a))/(($p) - ($pina))
      set slope = "$&sl"
      echo "f1=$fa IM3 slope $slope dB/dB"
      echo "# f1 $fa im3_slope $slope" >> $res
    end
    set k = 1
    destroy all
  end
  if $fa = 5.50e9
    set row = "$ip3a"
    set slope55 = "$slope"
  end
end
echo "iip3_dbm $corner $row" >> $res
echo "# iip3 5.5G IM3 slope $slope55 (must be 3 +- 0.3)" >> $res
let bad = abs($slope55 - 3) gt 0.3
if bad
  echo "ERROR: IM3 slope $slope55 not ~3 dB/dB: IIP3 not valid"
end
.endc
.end
