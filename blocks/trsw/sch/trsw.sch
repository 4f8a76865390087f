v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {AGATE T/R switch and bypass step (issue 16). Signal flow left to right: PA (tx) -> TX arm -> antenna -> RX stack -> LNA input (rx); antenna -> bypass stack -> receive-chain output (rxout); LNA output (lout) -> output switch -> rxout.} 0 -560 0 0 0.4 0.4 {}
T {Kit devices only: sg13_lv_nmos/pmos, rhigh (20 kohm gate/body/deep-n-well bias), rppd, isolbox (isolated p-wells of the arms that swing with the antenna). Sizes: docs/trsw-analysis.md, docs/trsw.md} 0 -520 0 0 0.4 0.4 {}
T {Modes: txen=1 TX (TX arm on, RX stack off, RX shunt on, output switch off); bypen=1 bypass (RX stack off, shunt on, bypass stack on, output switch off); both 0: RX (output switch on). The register never sets both (blocks/ctrl).} 0 -480 0 0 0.4 0.4 {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=tx}
C {iopin.sym} 160 -400 0 0 {name=p2 lab=ant}
C {iopin.sym} 320 -400 0 0 {name=p3 lab=rx}
C {iopin.sym} 480 -400 0 0 {name=p4 lab=lout}
C {iopin.sym} 560 -400 0 0 {name=p9 lab=rxout}
C {iopin.sym} 640 -400 0 0 {name=p5 lab=vdd}
C {iopin.sym} 800 -400 0 0 {name=p6 lab=vss}
C {ipin.sym} 960 -400 0 0 {name=p7 lab=txen}
C {ipin.sym} 1120 -400 0 0 {name=p8 lab=bypen}
T {TX series (isolated body)} -40 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 100 50 0 0 {name=RGTX w=0.5e-6 l=6.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=20424}
C {lab_pin.sym} 100 20 0 0 {name=l27 sig_type=std_logic lab=gx}
C {lab_pin.sym} 100 80 0 0 {name=l28 sig_type=std_logic lab=gtx}
C {sg13g2_pr/rhigh.sym} 200 50 0 0 {name=RBTX w=0.5e-6 l=6.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=20424}
C {lab_pin.sym} 200 20 0 0 {name=l39 sig_type=std_logic lab=btx}
C {lab_pin.sym} 200 80 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 160 380 0 0 {name=RNW_btx w=0.5e-6 l=6.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=20424}
C {lab_pin.sym} 160 350 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 160 410 0 0 {name=l57 sig_type=std_logic lab=nw_btx}
C {sg13g2_pr/rhigh.sym} 400 50 0 0 {name=RG1 w=0.5e-6 l=6.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=20424}
C {lab_pin.sym} 400 20 0 0 {name=l29 sig_type=std_logic lab=grx}
C {lab_pin.sym} 400 80 0 0 {name=l30 sig_type=std_logic lab=g1}
C {sg13g2_pr/rhigh.sym} 500 50 0 0 {name=RB1 w=0.5e-6 l=6.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=20424}
C {lab_pin.sym} 500 20 0 0 {name=l41 sig_type=std_logic lab=b1}
C {lab_pin.sym} 500 80 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 460 380 0 0 {name=RNW_b1 w=0.5e-6 l=6.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=20424}
C {lab_pin.sym} 460 350 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 410 0 0 {name=l62 sig_type=std_logic lab=nw_b1}
C {sg13g2_pr/rhigh.sym} 500 200 0 0 {name=RM w=0.5e-6 l=6.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=20424}
C {lab_pin.sym} 500 170 0 0 {name=l49 sig_type=std_logic lab=m}
C {lab_pin.sym} 500 230 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 600 50 0 0 {name=RG2 w=0.5e-6 l=6.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=20424}
C {lab_pin.sym} 600 20 0 0 {name=l31 sig_type=std_logic lab=grx}
C {lab_pin.sym} 600 80 0 0 {name=l32 sig_type=std_logic lab=g2}
C {sg13g2_pr/rhigh.sym} 700 50 0 0 {name=RB2 w=0.5e-6 l=6.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=20424}
C {lab_pin.sym} 700 20 0 0 {name=l43 sig_type=std_logic lab=b2}
C {lab_pin.sym} 700 80 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 660 380 0 0 {name=RNW_b2 w=0.5e-6 l=6.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=20424}
C {lab_pin.sym} 660 350 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 410 0 0 {name=l67 sig_type=std_logic lab=nw_b2}
C {sg13g2_pr/rhigh.sym} 800 50 0 0 {name=RGSH w=0.5e-6 l=6.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=20424}
C {lab_pin.sym} 800 20 0 0 {name=l33 sig_type=std_logic lab=gsh_n}
C {lab_pin.sym} 800 80 0 0 {name=l34 sig_type=std_logic lab=gsh}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -150 0 0 {name=MTX l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -180 0 0 {name=l1 sig_type=std_logic lab=tx}
C {lab_pin.sym} 80 -150 0 0 {name=l2 sig_type=std_logic lab=gtx}
C {lab_pin.sym} 120 -120 0 0 {name=l3 sig_type=std_logic lab=ant}
C {lab_pin.sym} 120 -150 0 0 {name=l4 sig_type=std_logic lab=btx}
T {RX series stack of two (isolated bodies)} 320 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -150 0 0 {name=MRX1 l=0.13u w=240u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -180 0 0 {name=l5 sig_type=std_logic lab=ant}
C {lab_pin.sym} 380 -150 0 0 {name=l6 sig_type=std_logic lab=g1}
C {lab_pin.sym} 420 -120 0 0 {name=l7 sig_type=std_logic lab=m}
C {lab_pin.sym} 420 -150 0 0 {name=l8 sig_type=std_logic lab=b1}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -150 0 0 {name=MRX2 l=0.13u w=240u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -180 0 0 {name=l9 sig_type=std_logic lab=m}
C {lab_pin.sym} 580 -150 0 0 {name=l10 sig_type=std_logic lab=g2}
C {lab_pin.sym} 620 -120 0 0 {name=l11 sig_type=std_logic lab=rx}
C {lab_pin.sym} 620 -150 0 0 {name=l12 sig_type=std_logic lab=b2}
T {RX shunt} 760 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -150 0 0 {name=MSH l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -180 0 0 {name=l13 sig_type=std_logic lab=rx}
C {lab_pin.sym} 780 -150 0 0 {name=l14 sig_type=std_logic lab=gsh}
C {lab_pin.sym} 820 -120 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -150 0 0 {name=l16 sig_type=std_logic lab=vss}
T {bypass stack of two (isolated bodies) and series rppd} 1000 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 1100 50 0 0 {name=RGB1 w=0.5e-6 l=6.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=20424}
C {lab_pin.sym} 1100 20 0 0 {name=l35 sig_type=std_logic lab=bypen}
C {lab_pin.sym} 1100 80 0 0 {name=l36 sig_type=std_logic lab=gb1}
C {sg13g2_pr/rhigh.sym} 1200 50 0 0 {name=RBB1 w=0.5e-6 l=6.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=20424}
C {lab_pin.sym} 1200 20 0 0 {name=l45 sig_type=std_logic lab=bb1}
C {lab_pin.sym} 1200 80 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 1160 380 0 0 {name=RNW_bb1 w=0.5e-6 l=6.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=20424}
C {lab_pin.sym} 1160 350 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 410 0 0 {name=l72 sig_type=std_logic lab=nw_bb1}
C {sg13g2_pr/rhigh.sym} 1200 200 0 0 {name=RMB w=0.5e-6 l=6.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=20424}
C {lab_pin.sym} 1200 170 0 0 {name=l51 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 1200 230 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 1300 50 0 0 {name=RGB2 w=0.5e-6 l=6.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=20424}
C {lab_pin.sym} 1300 20 0 0 {name=l37 sig_type=std_logic lab=bypen}
C {lab_pin.sym} 1300 80 0 0 {name=l38 sig_type=std_logic lab=gb2}
C {sg13g2_pr/rhigh.sym} 1400 50 0 0 {name=RBB2 w=0.5e-6 l=6.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=20424}
C {lab_pin.sym} 1400 20 0 0 {name=l47 sig_type=std_logic lab=bb2}
C {lab_pin.sym} 1400 80 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 1360 380 0 0 {name=RNW_bb2 w=0.5e-6 l=6.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=20424}
C {lab_pin.sym} 1360 350 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1360 410 0 0 {name=l77 sig_type=std_logic lab=nw_bb2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -150 0 0 {name=MBY1 l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -180 0 0 {name=l17 sig_type=std_logic lab=ant}
C {lab_pin.sym} 1080 -150 0 0 {name=l18 sig_type=std_logic lab=gb1}
C {lab_pin.sym} 1120 -120 0 0 {name=l19 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 1120 -150 0 0 {name=l20 sig_type=std_logic lab=bb1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -150 0 0 {name=MBY2 l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -180 0 0 {name=l21 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 1280 -150 0 0 {name=l22 sig_type=std_logic lab=gb2}
C {lab_pin.sym} 1320 -120 0 0 {name=l23 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1320 -150 0 0 {name=l24 sig_type=std_logic lab=bb2}
C {sg13g2_pr/rppd.sym} 1500 -150 0 0 {name=RBY w=20e-6 l=0.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=12.6}
C {lab_pin.sym} 1500 -180 0 0 {name=l25 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1500 -120 0 0 {name=l26 sig_type=std_logic lab=rxout}
T {output switch: LNA output (lout) -> receive-chain output (rxout); on in RX, off in TX and bypass (gate from grx)} 1600 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -150 0 0 {name=MSO l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -180 0 0 {name=l102 sig_type=std_logic lab=lout}
C {lab_pin.sym} 1680 -150 0 0 {name=l103 sig_type=std_logic lab=gso}
C {lab_pin.sym} 1720 -120 0 0 {name=l104 sig_type=std_logic lab=rxout}
C {lab_pin.sym} 1720 -150 0 0 {name=l105 sig_type=std_logic lab=vss}
T {bypass shunt leg at rxout, switch then rppd to vss (on in bypass only, gate from bypen): with the bypass arm's series R an L-pad, so the step sits mid-window with the antenna matched} 1600 -340 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -150 0 0 {name=MBS l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -180 0 0 {name=l110 sig_type=std_logic lab=rxout}
C {lab_pin.sym} 2080 -150 0 0 {name=l111 sig_type=std_logic lab=gbs}
C {lab_pin.sym} 2120 -120 0 0 {name=l112 sig_type=std_logic lab=nbs}
C {lab_pin.sym} 2120 -150 0 0 {name=l113 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1900 -150 0 0 {name=RBS w=4e-6 l=1.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=101.7}
C {lab_pin.sym} 1900 -180 0 0 {name=l108 sig_type=std_logic lab=nbs}
C {lab_pin.sym} 1900 -120 0 0 {name=l109 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 1700 50 0 0 {name=RGSO w=0.5e-6 l=6.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=20424}
C {lab_pin.sym} 1700 20 0 0 {name=l106 sig_type=std_logic lab=grx}
C {lab_pin.sym} 1700 80 0 0 {name=l107 sig_type=std_logic lab=gso}
C {sg13g2_pr/rhigh.sym} 1900 50 0 0 {name=RGBS w=0.5e-6 l=6.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=20424}
C {lab_pin.sym} 1900 20 0 0 {name=l114 sig_type=std_logic lab=bypen}
C {lab_pin.sym} 1900 80 0 0 {name=l115 sig_type=std_logic lab=gbs}
C {sg13g2_pr/isolbox.sym} 100 350 0 0 {name=DISOTX model=isolbox l=22e-6 w=12e-6 spiceprefix=X}
C {lab_pin.sym} 100 290 0 0 {name=l53 sig_type=std_logic lab=btx}
C {lab_pin.sym} 100 350 0 0 {name=l54 sig_type=std_logic lab=nw_btx}
C {lab_pin.sym} 100 410 0 0 {name=l55 sig_type=std_logic lab=vss}
C {sg13g2_pr/isolbox.sym} 400 350 0 0 {name=DISO1 model=isolbox l=36e-6 w=12e-6 spiceprefix=X}
C {lab_pin.sym} 400 290 0 0 {name=l58 sig_type=std_logic lab=b1}
C {lab_pin.sym} 400 350 0 0 {name=l59 sig_type=std_logic lab=nw_b1}
C {lab_pin.sym} 400 410 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/isolbox.sym} 600 350 0 0 {name=DISO2 model=isolbox l=36e-6 w=12e-6 spiceprefix=X}
C {lab_pin.sym} 600 290 0 0 {name=l63 sig_type=std_logic lab=b2}
C {lab_pin.sym} 600 350 0 0 {name=l64 sig_type=std_logic lab=nw_b2}
C {lab_pin.sym} 600 410 0 0 {name=l65 sig_type=std_logic lab=vss}
C {sg13g2_pr/isolbox.sym} 1100 350 0 0 {name=DISOB1 model=isolbox l=22e-6 w=12e-6 spiceprefix=X}
C {lab_pin.sym} 1100 290 0 0 {name=l68 sig_type=std_logic lab=bb1}
C {lab_pin.sym} 1100 350 0 0 {name=l69 sig_type=std_logic lab=nw_bb1}
C {lab_pin.sym} 1100 410 0 0 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/isolbox.sym} 1300 350 0 0 {name=DISOB2 model=isolbox l=22e-6 w=12e-6 spiceprefix=X}
C {lab_pin.sym} 1300 290 0 0 {name=l73 sig_type=std_logic lab=bb2}
C {lab_pin.sym} 1300 350 0 0 {name=l74 sig_type=std_logic lab=nw_bb2}
C {lab_pin.sym} 1300 410 0 0 {name=l75 sig_type=std_logic lab=vss}
T {control: grx = NOR(txen, bypen), gsh = NOT grx} 1600 100 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 200 0 0 {name=MPN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 230 0 0 {name=l78 sig_type=std_logic lab=pn}
C {lab_pin.sym} 1680 200 0 0 {name=l79 sig_type=std_logic lab=txen}
C {lab_pin.sym} 1720 170 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 200 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 300 0 0 {name=MPN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 330 0 0 {name=l82 sig_type=std_logic lab=grx}
C {lab_pin.sym} 1680 300 0 0 {name=l83 sig_type=std_logic lab=bypen}
C {lab_pin.sym} 1720 270 0 0 {name=l84 sig_type=std_logic lab=pn}
C {lab_pin.sym} 1720 300 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 420 0 0 {name=MNN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 390 0 0 {name=l86 sig_type=std_logic lab=grx}
C {lab_pin.sym} 1680 420 0 0 {name=l87 sig_type=std_logic lab=txen}
C {lab_pin.sym} 1720 450 0 0 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 420 0 0 {name=l89 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 420 0 0 {name=MNN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 390 0 0 {name=l90 sig_type=std_logic lab=grx}
C {lab_pin.sym} 1880 420 0 0 {name=l91 sig_type=std_logic lab=bypen}
C {lab_pin.sym} 1920 450 0 0 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 420 0 0 {name=l93 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 200 0 0 {name=MPI l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 230 0 0 {name=l94 sig_type=std_logic lab=gsh_n}
C {lab_pin.sym} 2080 200 0 0 {name=l95 sig_type=std_logic lab=grx}
C {lab_pin.sym} 2120 170 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 200 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=MNI l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 0 {name=l98 sig_type=std_logic lab=gsh_n}
C {lab_pin.sym} 2080 300 0 0 {name=l99 sig_type=std_logic lab=grx}
C {lab_pin.sym} 2120 330 0 0 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 300 0 0 {name=l101 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 100 300 0 0 {name=RGD1 w=0.5e-6 l=24.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=73580}
C {lab_pin.sym} 100 270 0 0 {name=lgd1a sig_type=std_logic lab=gx}
C {lab_pin.sym} 100 330 0 0 {name=lgd1b sig_type=std_logic lab=gd1}
C {sg13g2_pr/rhigh.sym} 250 300 0 0 {name=RGD2 w=0.5e-6 l=24.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=73580}
C {lab_pin.sym} 250 270 0 0 {name=lgd2a sig_type=std_logic lab=gd1}
C {lab_pin.sym} 250 330 0 0 {name=lgd2b sig_type=std_logic lab=gd2}
C {sg13g2_pr/rhigh.sym} 400 300 0 0 {name=RGD3 w=0.5e-6 l=24.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=73580}
C {lab_pin.sym} 400 270 0 0 {name=lgd3a sig_type=std_logic lab=gd2}
C {lab_pin.sym} 400 330 0 0 {name=lgd3b sig_type=std_logic lab=gd3}
C {sg13g2_pr/rhigh.sym} 550 300 0 0 {name=RGD4 w=0.5e-6 l=24.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=73580}
C {lab_pin.sym} 550 270 0 0 {name=lgd4a sig_type=std_logic lab=gd3}
C {lab_pin.sym} 550 330 0 0 {name=lgd4b sig_type=std_logic lab=gd4}
C {sg13g2_pr/rhigh.sym} 700 300 0 0 {name=RGD5 w=0.5e-6 l=24.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=73580}
C {lab_pin.sym} 700 270 0 0 {name=lgd5a sig_type=std_logic lab=gd4}
C {lab_pin.sym} 700 330 0 0 {name=lgd5b sig_type=std_logic lab=gd5}
C {sg13g2_pr/rhigh.sym} 850 300 0 0 {name=RGD6 w=0.5e-6 l=24.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=73580}
C {lab_pin.sym} 850 270 0 0 {name=lgd6a sig_type=std_logic lab=gd5}
C {lab_pin.sym} 850 330 0 0 {name=lgd6b sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 1000 300 0 0 {name=RGA w=0.5e-6 l=6.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=20424}
C {lab_pin.sym} 1000 270 0 0 {name=lga1 sig_type=std_logic lab=txen}
C {lab_pin.sym} 1000 330 0 0 {name=lga2 sig_type=std_logic lab=gx}
