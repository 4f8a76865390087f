* AGATE hand analysis: sg13_lv_nmos characterisation at L=0.13u, Vds=0.6 V
* (half of the 1.2 V two-device stack). Writes device_sweep.txt in the run folder.
* rfmode=0: op-point caps are valid there (not in the NQS card). Cgg comes from
* Im(Y11)/w of a 1 GHz AC run, because PSP's op 'cgg' leaves out the overlap caps.
.lib cornerMOSlv.lib mos_tt
* ideal bench sources (characterisation only)
Vd d 0 dc 0.6
Vg g 0 dc 0.5 ac 1
XM1 d g 0 0 sg13_lv_nmos w=10u l=0.13u ng=10 m=1 rfmode=0
.control
set noaskquit
shell rm -f device_sweep.txt
echo "# sg13_lv_nmos W=10u L=0.13u ng=10 Vds=0.6 mos_tt rfmode=0 27C" > device_sweep.txt
echo "# vgs_V gmid_1/V idw_A/um ft_Hz cgs_F/um id_A gm_S gds_S cgg_F cgs_F cgd_F cjd_F (cgg: Im(Y11)/w at 1 GHz; cgs,cgd: op incl. overlap; cjd: drain junction)" >> device_sweep.txt
let i = 0
while i < 37
  let v = 0.30 + 0.025*i
  alter vg dc = $&v
  * values go into string variables: vectors do not cross plots after the next analysis
  set sv = "$&v"
  op
  let t = @n.xm1.nsg13_lv_nmos[ids]
  set sid = "$&t"
  let t = @n.xm1.nsg13_lv_nmos[gm]
  set sgm = "$&t"
  let t = @n.xm1.nsg13_lv_nmos[gds]
  set sgds = "$&t"
  let t = @n.xm1.nsg13_lv_nmos[cgs] + @n.xm1.nsg13_lv_nmos[cgsol]
  set scgs = "$&t"
  let t = @n.xm1.nsg13_lv_nmos[cgd] + @n.xm1.nsg13_lv_nmos[cgdol]
  set scgd = "$&t"
  let t = @n.xm1.nsg13_lv_nmos[cjd]
  set scjd = "$&t"
  let t = @n.xm1.nsg13_lv_nmos[gm]/@n.xm1.nsg13_lv_nmos[ids]
  set sgmid = "$&t"
  let t = @n.xm1.nsg13_lv_nmos[ids]/10
  set sidw = "$&t"
  let t = ($scgs)/10
  set scgsu = "$&t"
  ac lin 1 1e9 1e9
  let t = imag(-i(vg))/(2*pi*1e9)
  set scgg = "$&t"
  let t = $sgm/(2*pi*$scgg)
  set sft = "$&t"
  echo $sv $sgmid $sidw $sft $scgsu $sid $sgm $sgds $scgg $scgs $scgd $scjd >> device_sweep.txt
  setplot const
  let i = i + 1
end
.endc
.end
