* AGATE LNA supply-to-output AC bench (issue 8). Run: tclsh flow/run_ngspice.tcl DECK build/supply/<name>
* (run folder three levels below the repo root) or through flow/corners.tcl (paths made absolute).
* Supply path: ideal 1.2 V source with ac 1 -> bondwire R-L model (ideal bench parts, *_bondwire)
* -> on-chip rail vddc = the LNA core's vdd pin. The only decoupling is the core's own (Cd1, Cd2 cap_cmim).
* Bondwire: 25 um Au wire, about 1.2 mm pad-to-package: L = 1 nH/mm x 1.2 mm = 1.2 nH;
*   R: DC 0.06 ohm (rho_Au 2.44e-8 ohm m), skin-effect 0.18 ohm at 1.5 GHz (delta 2 um);
*   0.1 ohm is taken: the low end, i.e. the least damping of the bondwire-decap resonance.
* RF input terminated in 50 ohm, output into 50 ohm (ideal bench resistors). gain = 0 (full gain),
* bias_en tied to the on-chip rail (logic 1 from the same supply), reference current from the rail.
* Transfer H = v(rfout)/v(supply source), 10 MHz-10 GHz. Row: supply_transfer_db = max |H| in 2.4-5.9 GHz.
* Also printed (comments in results.txt): out-of-band peak of |H| (below and above the band), and the
* rail's own resonance: peak of |v(vddc)/v(src)| (the bondwire-decap resonance) and its frequency.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
.param l_bw=1.2n r_bw=0.1 iref_val=200u
.include ../../../build/lna/spirals/lna_spirals.spice
.include ../../../build/lna/sch/lna_core.spice
* ---- ideal bench parts
Vsup_ideal vsrc 0 dc {vdd} ac 1
Rvdd_bondwire vsrc vbw {r_bw}
Lvdd_bondwire vbw vddc {l_bw}
Iref_ideal vddc iref {iref_val}
Vgain_ideal gain 0 0
Rin_ideal rfin 0 50
Rout_ideal rfout 0 50
X1 rfin rfout vddc 0 gain vddc iref lna_core
.control
* one thread: the corner runner runs one deck per core; ngspice's default 2 OpenMP threads spin and oversubscribe
set num_threads=1
set corner = tt
set res = results.txt
op
let pw = -i(vsup_ideal)*1.2e3
let vrail = v(vddc)
echo "op: power $&pw mW, rail $&vrail V"
set pw_s = "$&pw"
* ---- in band: 2.4-5.9 GHz, 25 MHz step
ac lin 141 2.4G 5.9G
let hdb = db(v(rfout))
* the row's reduction: hmax hmin, hmax_s hmin_s
.include ../../../blocks/lna/bench/supply_inband_rows.inc
let k = 0
let kmax = 0
while k < length(hdb)
  if hdb[k] >= hmax
    let kmax = k
  end
  let k = k + 1
end
let fmax = frequency[kmax]
set fmax_s = "$&fmax"
echo "in band: |H| $&hmin to $&hmax dB, max at $&fmax Hz"
* ---- full sweep: 10 MHz-10 GHz, 100 points/decade (Meg, not M)
ac dec 100 10Meg 10G
let hdbf = db(v(rfout))
let rdb = db(v(vddc))
let k = 0
let plo = -1000
let flo = 0
let phi = -1000
let fhi = 0
let prail = -1000
let frail = 0
while k < length(hdbf)
  let f = real(frequency[k])
  if f < 2.4e9
    if hdbf[k] > plo
      let plo = hdbf[k]
      let flo = f
    end
  end
  if f > 5.9e9
    if hdbf[k] > phi
      let phi = hdbf[k]
      let fhi = f
    end
  end
  if rdb[k] > prail
    let prail = rdb[k]
    let frail = f
  end
  let k = k + 1
end
let h10m = hdbf[0]
let r10m = rdb[0]
echo "out of band: below 2.4 GHz peak $&plo dB at $&flo Hz; above 5.9 GHz peak $&phi dB at $&fhi Hz; 10 MHz $&h10m dB"
echo "rail resonance: |v(vddc)/v(src)| peak $&prail dB at $&frail Hz (10 MHz: $&r10m dB)"
wrdata supply_transfer.dat hdbf rdb
* ---- results
echo "# supply_bench.spice corner $corner: bondwire L=1.2 nH R=0.1 ohm, core decap as in lna_core; power $pw_s mW" > $res
echo "supply_transfer_db $corner $hmax_s" >> $res
echo "# inband_max_at_hz $corner $fmax_s  inband_min_db $hmin_s" >> $res
echo "# oob_peak_below $corner $&plo dB at $&flo Hz; oob_peak_above $&phi dB at $&fhi Hz; 10MHz $&h10m dB" >> $res
echo "# rail_resonance $corner $&prail dB at $&frail Hz (|v(vddc)/v(src)|)" >> $res
.endc
.end
