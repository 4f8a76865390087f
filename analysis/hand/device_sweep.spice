* AGATE hand analysis: sg13_lv_nmos characterisation at L=0.13u, Vds=0.6 V (half of the 1.2 V stack).
* Writes device_sweep.txt in the run folder (build/analysis/hand): one row per Vgs.
* rfmode=0: op-point caps are valid there; Cgg is taken from Im(Y11)/w of an AC run
* because op 'cgg' of PSP leaves out the overlap caps (cgsol/cgdol).
.lib cornerMOSlv.lib mos_tt
.param wtot=10u nfing=10
* ideal bench sources (characterisation only)
Vd d 0 dc 0.6
Vg g 0 dc 0.5 ac 1
XM1 d g 0 0 sg13_lv_nmos w={wtot} l=0.13u ng={nfing} m=1 rfmode=0
.control
set noaskquit
let wum = 10
let fac = 1e9
let npt = 37
let vgs  = vector(npt)*0
let id   = vector(npt)*0
let gm   = vector(npt)*0
let gds  = vector(npt)*0
let cggac = vector(npt)*0
let cgs  = vector(npt)*0
let cgd  = vector(npt)*0
let i = 0
while i < npt
  let v = 0.30 + 0.025*i
  alter vg dc = $&v
  op
  let vgs[i] = v
  let id[i]  = @n.xm1.nsg13_lv_nmos[ids]
  let gm[i]  = @n.xm1.nsg13_lv_nmos[gm]
  let gds[i] = @n.xm1.nsg13_lv_nmos[gds]
  let cgs[i] = @n.xm1.nsg13_lv_nmos[cgs] + @n.xm1.nsg13_lv_nmos[cgsol]
  let cgd[i] = -@n.xm1.nsg13_lv_nmos[cdg] + @n.xm1.nsg13_lv_nmos[cgdol]
  ac lin 1 1e9 1e9
  let y11 = -i(vg)
  let cggac[i] = imag(y11)/(2*pi*1e9)
  destroy ac1
  setplot op1
  destroy all
  setplot const
  let i = i + 1
end
let gmid   = gm/id
let idw    = id/wum
let ft     = gm/(2*pi*cggac)
let cgsum  = cgs/wum
let cggum  = cggac/wum
let cgdum  = cgd/wum
set wr_singlescale
set wr_vecnames
option numdgt=6
wrdata device_sweep.txt vgs id gm gds gmid idw ft cggac cggum cgsum cgdum
.endc
.end
