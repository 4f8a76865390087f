# Yosys synthesis of lna_ctrl onto the IHP SG13G2 standard cells (typ 1.20 V 25 C).
# usage: yosys -c blocks/ctrl/synth/synth.ys.tcl   (env: CTRL_RTL, CTRL_OUT, PDK_ROOT)
yosys -import
set lib  $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set rtl  $::env(CTRL_RTL)
set out  $::env(CTRL_OUT)
read_liberty -lib $lib
read_verilog $rtl
synth -top lna_ctrl -flatten
dfflibmap -liberty $lib
abc -liberty $lib
opt_clean
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO -singleton
setundef -zero
opt_clean -purge
check -assert
tee -o $out/lna_ctrl_stat.txt stat -liberty $lib
write_verilog -noattr -noexpr $out/lna_ctrl_gl.v
write_json $out/lna_ctrl_gl.json
