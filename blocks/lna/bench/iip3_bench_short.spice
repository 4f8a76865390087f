* AGATE LNA two-tone IIP3 (short form for CI: 5.5 GHz only, two levels). Tones f1, f1+10 MHz: every tone and IM3 product is a
* multiple of 10 MHz, so the last 100 ns of tran 2p 220n 120n is one whole common period and a
* single-bin DFT (2*mean(v*cos), 2*mean(v*sin)) is exact; no fft (zero padding smears IM3).
* IIP3 = Pin + (P(f1) - P(2f1-f2))/2 at each level; slope dP(IM3)/dPin checked between levels.
* Row iip3_dbm = 5.5 GHz value at the lowest level; 2.4 and 4 GHz for information.
.include ../../../blocks/lna/bench/iip3_core.inc
.control
set corner = tt
set res = ../results/iip3_short_$corner.txt
set levels = ( -40 -30 )
set freqs = ( 5.50e9 )
echo "# iip3_bench.spice corner $corner (pin per tone, available; 50 ohm)" > $res
let iip3row = 0
let nf = 0
foreach fa $freqs
  let fv = $fa
  let fb = fv + 10e6
  let fim = 2*fv - fb
  set fbs = "$&fb"
  alterparam f1 = $fa
  alterparam f2 = $fbs
  let k = 0
  foreach p $levels
    alterparam pin = $p
    reset
    tran 2p 220n 120n
    linearize v(rfout)
    let vo = v(rfout)
    let tt = time
    let c1 = 2*mean(vo*cos(2*pi*fv*tt))
    let q1 = 2*mean(vo*sin(2*pi*fv*tt))
    let c3 = 2*mean(vo*cos(2*pi*fim*tt))
    let q3 = 2*mean(vo*sin(2*pi*fim*tt))
    let p1 = 10*log10((c1^2+q1^2)/(2*50)/1e-3)
    let p3 = 10*log10((c3^2+q3^2)/(2*50)/1e-3)
    let pinv = $p
    let ip3 = pinv + (p1 - p3)/2
    let g = p1 - pinv
    echo "f1=$fa pin=$p dBm: Pout(f1) $&p1 dBm, P(IM3) $&p3 dBm, gain $&g dB, IIP3 $&ip3 dBm"
    echo "# f1 $fa pin $p: pout $&p1 im3 $&p3 gain $&g iip3 $&ip3" >> $res
    if k = 0
      let p3a = p3
      let pina = pinv
      let ip3a = ip3
    else
      let slope = (p3 - p3a)/(pinv - pina)
      echo "f1=$fa IM3 slope $&slope dB/dB"
      echo "# f1 $fa im3_slope $&slope" >> $res
    end
    let k = k + 1
    destroy
  end
  if fv = 5.50e9
    let iip3row = ip3a
    let slope55 = slope
  end
end
echo "iip3_dbm $corner $&iip3row" >> $res
echo "# iip3 5.5G slope check $&slope55 (expected 3 +- 0.3)" >> $res
if abs(slope55 - 3) > 0.3
  echo "ERROR: IM3 slope $&slope55 not ~3 dB/dB: IIP3 not valid"
end
.endc
.end
