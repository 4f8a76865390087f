v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

P 4 5 -60 -790 470 -790 470 -440 -60 -440 -60 -790 {dash=5}
T {SUPPLY FILTER} -52 -784 0 0 0.35 0.35 {layer=4}
P 4 5 -60 -420 710 -420 710 190 -60 190 -60 -420 {dash=5}
T {STAGE 1} -52 -414 0 0 0.35 0.35 {layer=4}
P 4 5 720 -170 840 -170 840 110 720 110 720 -170 {dash=5}
T {GAIN STEP} 728 88 0 0 0.35 0.35 {layer=4}
P 4 5 850 -240 1060 -240 1060 230 850 230 850 -240 {dash=5}
T {INTERSTAGE} 858 208 0 0 0.35 0.35 {layer=4}
P 4 5 1070 -300 1200 -300 1200 80 1070 80 1070 -300 {dash=5}
T {STAGE 2} 1078 -294 0 0 0.35 0.35 {layer=4}
P 4 5 1210 -330 1540 -330 1540 -60 1210 -60 1210 -330 {dash=5}
T {OUTPUT MATCH} 1218 -82 0 0 0.35 0.35 {layer=4}
P 4 5 760 -640 980 -640 980 -400 760 -400 760 -640 {dash=5}
T {CASCODE BIAS} 768 -422 0 0 0.35 0.35 {layer=4}
P 4 5 -60 300 1000 300 1000 830 -60 830 -60 300 {dash=5}
T {BIAS} -52 808 0 0 0.35 0.35 {layer=4}
T {Supply filter: vdd feeds each stage through its own rppd
(4 x 40/1 um, about 2 ohm) and a thin-oxide NMOS decap
(2720/5 um, about 230 pF): damps the bondwire resonance.
Stage 1: M1 (11 x 20 um, rfmode=1) / M2 cascode; L2 source
degeneration; L1 gate, Lsh input shunt (DC path of rfin),
Cex gate-source; Rf/Cf feedback x1 -> g1.
Interstage (dual resonance): load L4 at x1, C3 into g3,
L5 (+Cgs3) to the bias node vb2.
Stage 2: M3 / M4 cascode. Output: L6 shunt to vdd2,
Co series, R2 shunt at rfout.
Bias: iref -> Men -> diode MB1 (vb1 -> Rb1 -> g1); MB1b ->
PMOS mirror MP1/MP2 -> diode MB2 (vb2x -> Rb2 -> L5 -> g3).
bias_en low: Men off, Moff/Moff2 pull vb1 and vb2x low.
Cascode gates: vcas from vdd1 through Rcas, Ccas.
Gain step: gain high closes Msw, loading x1 with Cg + Rg.
Spirals: kit inductor symbol; the simulation netlist calls
the project's pi model sp_<name>, the LVS netlist
(lvs_netlist=1) the kit inductor device (w, s, d, nr_r).} 1040 330 0 0 0.3 0.3 {layer=8}
T {AGATE LNA core: two-stage cascode LNA, 2.4-5.9 GHz, IHP SG13G2 } -60 -900 0 0 0.6 0.6 {layer=4}
T {This drawing is the source: blocks/lna/sch/netlist.tcl writes the simulation and LVS netlists from it into build/lna/sch/} -60 -940 0 0 0.3 0.3 {layer=8}
N 0 -720 40 -720 {}
N 40 -720 100 -720 {}
N 100 -720 170 -720 {}
N 230 -720 300 -720 {}
N 300 -720 420 -720 {}
N 300 -720 300 -660 {}
N 340 -690 360 -690 {}
N 360 -690 360 -660 {}
N 360 -660 360 -630 {}
N 340 -630 360 -630 {}
N 340 -660 360 -660 {}
N 100 -720 100 -580 {}
N 100 -580 170 -580 {}
N 230 -580 300 -580 {}
N 300 -580 420 -580 {}
N 300 -580 300 -520 {}
N 340 -550 360 -550 {}
N 360 -550 360 -520 {}
N 360 -520 360 -490 {}
N 340 -490 360 -490 {}
N 340 -520 360 -520 {}
N 0 -480 40 -480 {}
N 0 0 60 0 {}
N 60 0 90 0 {}
N 60 0 60 30 {}
N 150 0 190 0 {}
N 250 0 320 0 {}
N 320 0 370 0 {}
N 370 0 400 0 {}
N 400 0 480 0 {}
N 320 0 320 30 {}
N 370 60 370 80 {}
N 370 80 520 80 {}
N 520 30 520 80 {}
N 520 0 550 0 {}
N 520 -130 520 -30 {}
N 460 -160 480 -160 {}
N 520 -160 550 -160 {}
N 520 -190 640 -190 {}
N 640 -190 700 -190 {}
N 700 -190 760 -190 {}
N 760 -190 870 -190 {}
N 640 -230 640 -190 {}
N 400 -380 400 0 {}
N 400 -380 450 -380 {}
N 510 -380 550 -380 {}
N 610 -380 700 -380 {}
N 700 -380 700 -190 {}
N 760 -190 760 -160 {}
N 760 -100 760 -80 {}
N 760 -20 760 10 {}
N 700 40 700 100 {}
N 700 40 720 40 {}
N 760 40 790 40 {}
N 790 40 790 70 {}
N 760 70 790 70 {}
N 930 -190 980 -190 {}
N 980 -190 980 0 {}
N 980 0 1020 0 {}
N 1020 0 1100 0 {}
N 1020 0 1020 30 {}
N 1020 90 1020 110 {}
N 1020 110 1020 130 {}
N 960 110 960 130 {}
N 960 110 1020 110 {}
N 1140 -130 1140 -30 {}
N 1080 -160 1100 -160 {}
N 1140 -160 1170 -160 {}
N 1140 0 1170 0 {}
N 1170 0 1170 30 {}
N 1140 30 1170 30 {}
N 1140 -190 1240 -190 {}
N 1240 -190 1290 -190 {}
N 1240 -230 1240 -190 {}
N 1350 -190 1420 -190 {}
N 1420 -190 1480 -190 {}
N 1420 -190 1420 -160 {}
N 860 -530 860 -500 {}
N 860 -500 920 -500 {}
N 800 -500 860 -500 {}
N 0 370 180 370 {}
N 120 400 140 400 {}
N 180 400 210 400 {}
N 180 430 180 480 {}
N 180 480 280 480 {}
N 280 480 320 480 {}
N 320 480 460 480 {}
N 460 480 560 480 {}
N 320 480 320 510 {}
N 280 480 280 540 {}
N 320 540 350 540 {}
N 350 540 350 570 {}
N 320 570 350 570 {}
N 320 90 320 480 {}
N 460 480 460 510 {}
N 400 540 420 540 {}
N 460 540 490 540 {}
N 490 540 490 570 {}
N 460 570 490 570 {}
N 560 540 580 540 {}
N 560 480 560 540 {}
N 620 540 650 540 {}
N 650 540 650 570 {}
N 620 570 650 570 {}
N 600 400 620 400 {}
N 600 370 600 400 {}
N 600 370 620 370 {}
N 620 430 620 460 {}
N 620 460 620 510 {}
N 660 400 700 400 {}
N 700 400 740 400 {}
N 700 400 700 460 {}
N 620 460 700 460 {}
N 780 400 800 400 {}
N 800 370 800 400 {}
N 780 370 800 370 {}
N 780 430 780 480 {}
N 780 480 780 510 {}
N 740 480 740 540 {}
N 740 480 780 480 {}
N 780 540 810 540 {}
N 810 540 810 570 {}
N 780 570 810 570 {}
N 780 480 920 480 {}
N 920 480 960 480 {}
N 920 480 920 510 {}
N 860 540 880 540 {}
N 920 540 950 540 {}
N 950 540 950 570 {}
N 920 570 950 570 {}
N 960 190 960 480 {}
N 180 640 210 640 {}
N 210 610 210 640 {}
N 180 610 210 610 {}
N 180 740 210 740 {}
N 210 740 210 770 {}
N 180 770 210 770 {}
N 0 690 120 690 {}
N 120 640 140 640 {}
N 120 640 120 690 {}
N 120 690 120 740 {}
N 120 740 140 740 {}
N 180 670 180 690 {}
N 180 690 180 710 {}
N 180 690 240 690 {}
C {iopin.sym} 0 -720 0 1 {name=p1 lab=vdd}
C {vdd.sym} 40 -720 0 0 {name=l64 lab=vdd global=false}
C {sg13g2_pr/rppd.sym} 200 -720 3 0 {name=Rfd1 w=40e-6 l=1e-6 model=rppd body=vss spiceprefix=X b=0 m=4 value=2.062}
C {lab_pin.sym} 420 -720 0 1 {name=l2 sig_type=std_logic lab=vdd1}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -660 0 0 {name=Cd1 l=5u w=2720u ng=68 m=1 model=sg13_lv_nmos spiceprefix=X}
C {gnd.sym} 340 -630 0 0 {name=l3 lab=vss global=false}
C {sg13g2_pr/rppd.sym} 200 -580 3 0 {name=Rfd2 w=40e-6 l=1e-6 model=rppd body=vss spiceprefix=X b=0 m=4 value=2.062}
C {lab_pin.sym} 420 -580 0 1 {name=l4 sig_type=std_logic lab=vdd2}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -520 0 0 {name=Cd2 l=5u w=2720u ng=68 m=1 model=sg13_lv_nmos spiceprefix=X}
C {gnd.sym} 340 -490 0 0 {name=l5 lab=vss global=false}
C {iopin.sym} 0 -480 0 1 {name=p6 lab=vss}
C {gnd.sym} 40 -480 0 0 {name=l7 lab=vss global=false}
C {ipin.sym} 0 0 0 0 {name=p8 lab=rfin}
C {sg13g2_pr/inductor.sym} 60 60 0 0 {name=Lsh device="tcleval([lindex \\"sp_lsh inductor\\" $lvs_netlist])" w=6e-6 s=2.1e-6 d=112.92e-6 nr_r=5 m=1 spiceprefix=X value=spiral}
C {gnd.sym} 60 90 0 0 {name=l9 lab=vss global=false}
C {gnd.sym} 90 90 0 0 {name=l10 lab=vss global=false}
C {sg13g2_pr/cap_cmim.sym} 120 0 3 0 {name=Cin model=cap_cmim w=24e-6 l=24e-6 m=16 spiceprefix=X}
C {sg13g2_pr/inductor.sym} 220 0 3 1 {name=L1 device="tcleval([lindex \\"sp_l1 inductor\\" $lvs_netlist])" w=8e-6 s=2.1e-6 d=56.18e-6 nr_r=2 m=1 spiceprefix=X value=spiral}
C {lab_wire.sym} 170 0 0 0 {name=l11 sig_type=std_logic lab=g1a}
C {gnd.sym} 250 30 0 0 {name=l12 lab=vss global=false}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 500 0 0 0 {name=M1 l=0.13u w=20u ng=5 m=10 rfmode=1 model=sg13_lv_nmos lvs_model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 290 0 0 0 {name=l13 sig_type=std_logic lab=g1}
C {sg13g2_pr/rppd.sym} 320 60 2 0 {name=Rb1 w=1e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=5239}
C {sg13g2_pr/cap_cmim.sym} 370 30 0 0 {name=Cex model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {sg13g2_pr/inductor.sym} 520 110 0 0 {name=L2 device="tcleval([lindex \\"sp_l2 inductor\\" $lvs_netlist])" w=8e-6 s=2.1e-6 d=87.08e-6 nr_r=2 m=1 spiceprefix=X value=spiral}
C {lab_wire.sym} 450 80 0 0 {name=l14 sig_type=std_logic lab=s1}
C {gnd.sym} 520 140 0 0 {name=l15 lab=vss global=false}
C {gnd.sym} 550 140 0 0 {name=l16 lab=vss global=false}
C {lab_pin.sym} 550 0 0 1 {name=l17 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 500 -160 0 0 {name=M2 l=0.13u w=20u ng=5 m=3 rfmode=1 model=sg13_lv_nmos lvs_model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 520 -80 0 0 {name=l18 sig_type=std_logic lab=n1}
C {lab_pin.sym} 460 -160 0 0 {name=l19 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 550 -160 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/inductor.sym} 640 -260 0 0 {name=L4 device="tcleval([lindex \\"sp_l4 inductor\\" $lvs_netlist])" w=6e-6 s=2.1e-6 d=107.48e-6 nr_r=5 m=1 spiceprefix=X value=spiral}
C {vdd.sym} 640 -290 0 0 {name=l21 lab=vdd1 global=false}
C {gnd.sym} 670 -230 0 0 {name=l22 lab=vss global=false}
C {lab_wire.sym} 580 -190 0 0 {name=l23 sig_type=std_logic lab=x1}
C {sg13g2_pr/cap_cmim.sym} 480 -380 1 0 {name=Cf model=cap_cmim w=8.5e-6 l=8.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 580 -380 1 0 {name=Rf w=1e-6 l=2.25e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=651.5}
C {lab_wire.sym} 530 -380 0 0 {name=l24 sig_type=std_logic lab=rf1}
C {sg13g2_pr/cap_cmim.sym} 760 -130 0 0 {name=Cg model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 760 -50 0 0 {name=Rg w=1e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=457.7}
C {lab_wire.sym} 760 -90 0 0 {name=l25 sig_type=std_logic lab=gs1}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 40 0 0 {name=Msw l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 760 -10 0 0 {name=l26 sig_type=std_logic lab=gs2}
C {ipin.sym} 700 100 0 0 {name=p27 lab=gain}
C {gnd.sym} 760 70 0 0 {name=l28 lab=vss global=false}
C {sg13g2_pr/cap_cmim.sym} 900 -190 3 0 {name=C3 model=cap_cmim w=17e-6 l=17e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1120 0 0 0 {name=M3 l=0.13u w=20u ng=5 m=4 rfmode=1 model=sg13_lv_nmos lvs_model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 980 -100 0 0 {name=l29 sig_type=std_logic lab=g3}
C {sg13g2_pr/inductor.sym} 1020 60 0 0 {name=L5 device="tcleval([lindex \\"sp_l5 inductor\\" $lvs_netlist])" w=6e-6 s=2.1e-6 d=123.48e-6 nr_r=5 m=1 spiceprefix=X value=spiral}
C {gnd.sym} 1050 90 0 0 {name=l30 lab=vss global=false}
C {sg13g2_pr/cap_cmim.sym} 1020 160 0 0 {name=Cb2 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {gnd.sym} 1020 190 0 0 {name=l31 lab=vss global=false}
C {sg13g2_pr/rppd.sym} 960 160 2 0 {name=Rb2 w=1e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=2654}
C {lab_wire.sym} 990 110 0 0 {name=l32 sig_type=std_logic lab=vb2}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1120 -160 0 0 {name=M4 l=0.13u w=20u ng=5 m=4 rfmode=1 model=sg13_lv_nmos lvs_model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 1140 -80 0 0 {name=l33 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1080 -160 0 0 {name=l34 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1170 -160 0 1 {name=l35 sig_type=std_logic lab=vss}
C {gnd.sym} 1140 30 0 0 {name=l36 lab=vss global=false}
C {sg13g2_pr/inductor.sym} 1240 -260 0 0 {name=L6 device="tcleval([lindex \\"sp_l6 inductor\\" $lvs_netlist])" w=8e-6 s=2.1e-6 d=198.48e-6 nr_r=3 m=1 spiceprefix=X value=spiral}
C {vdd.sym} 1240 -290 0 0 {name=l37 lab=vdd2 global=false}
C {gnd.sym} 1270 -230 0 0 {name=l38 lab=vss global=false}
C {lab_wire.sym} 1190 -190 0 0 {name=l39 sig_type=std_logic lab=x3}
C {sg13g2_pr/cap_cmim.sym} 1320 -190 3 0 {name=Co model=cap_cmim w=15.5e-6 l=15.5e-6 m=4 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1420 -130 0 0 {name=R2 w=1e-6 l=3.25e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=910}
C {gnd.sym} 1420 -100 0 0 {name=l40 lab=vss global=false}
C {opin.sym} 1480 -190 0 0 {name=p41 lab=rfout}
C {sg13g2_pr/rppd.sym} 860 -560 0 0 {name=Rcas w=1e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=2138}
C {vdd.sym} 860 -590 0 0 {name=l42 lab=vdd1 global=false}
C {sg13g2_pr/cap_cmim.sym} 920 -470 0 0 {name=Ccas model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -500 0 0 {name=l43 sig_type=std_logic lab=vcas}
C {gnd.sym} 920 -440 0 0 {name=l44 lab=vss global=false}
C {ipin.sym} 0 370 0 0 {name=p45 lab=iref}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 400 2 1 {name=Men l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 400 0 0 {name=l46 sig_type=std_logic lab=enb}
C {lab_pin.sym} 210 400 0 1 {name=l47 sig_type=std_logic lab=vdd1}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 300 540 0 0 {name=MB1 l=0.13u w=6.8u ng=2 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=sg13_lv_nmos spiceprefix=X}
C {gnd.sym} 320 570 0 0 {name=l48 lab=vss global=false}
C {lab_wire.sym} 220 480 0 0 {name=l49 sig_type=std_logic lab=vb1}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 540 0 0 {name=Moff l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 540 0 0 {name=l50 sig_type=std_logic lab=enb}
C {gnd.sym} 460 570 0 0 {name=l51 lab=vss global=false}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 600 540 0 0 {name=MB1b l=0.13u w=6.6u ng=2 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=sg13_lv_nmos spiceprefix=X}
C {gnd.sym} 620 570 0 0 {name=l52 lab=vss global=false}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 400 0 1 {name=MP1 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {vdd.sym} 620 370 0 0 {name=l53 lab=vdd1 global=false}
C {lab_wire.sym} 660 460 0 0 {name=l54 sig_type=std_logic lab=pg}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 400 0 0 {name=MP2 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {vdd.sym} 780 370 0 0 {name=l55 lab=vdd1 global=false}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 760 540 0 0 {name=MB2 l=0.13u w=5.4u ng=1 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=sg13_lv_nmos spiceprefix=X}
C {gnd.sym} 780 570 0 0 {name=l56 lab=vss global=false}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 540 0 0 {name=Moff2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 540 0 0 {name=l57 sig_type=std_logic lab=enb}
C {gnd.sym} 920 570 0 0 {name=l58 lab=vss global=false}
C {lab_wire.sym} 860 480 0 0 {name=l59 sig_type=std_logic lab=vb2x}
C {ipin.sym} 0 690 0 0 {name=p60 lab=bias_en}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 640 0 0 {name=Mpi l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 740 0 0 {name=Mni l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {vdd.sym} 180 610 0 0 {name=l61 lab=vdd1 global=false}
C {gnd.sym} 180 770 0 0 {name=l62 lab=vss global=false}
C {lab_pin.sym} 240 690 0 1 {name=l63 sig_type=std_logic lab=enb}
