* Reference for make test-sch: the netlist of the drawn schematic after issue 20 (Cin drawn as the 16 parallel
* 24 um MIM tiles and Co as the 4 of 15.5 um that the layout has, so the kit LVS holds the layout against this
* schematic; same area, perimeter +0.3 %), before that at git 5bfbdcd (issue 14 re-centre: the
* design centred on its extracted RC view; replaces lna_core_ref_b73c5b6.spice, the last hand-kept netlist,
* which holds the values before the re-centre). A deliberate design change replaces this file again.
* Values changed at 5bfbdcd: L4/L5/L2/Lsh/L1 outer diameters (d = inner diameter here), C3 17 um, Cf 8.5 um,
* Rf l 2.25 um, M1 10 cells, M2 3, M3 4, M4 4 (blocks/lna/README.md, docs/extraction-study.md).
.subckt lna_core rfin rfout vdd vss gain bias_en iref
*.PININFO vdd:B vss:B rfin:B gain:B rfout:B iref:B bias_en:B
XRfd1 vdd vdd1 vss rppd w=40e-6 l=1e-6 m=4 b=0
XCd1 vss vdd1 vss vss sg13_lv_nmos w=2720u l=5u ng=68 m=1
XRfd2 vdd vdd2 vss rppd w=40e-6 l=1e-6 m=4 b=0
XCd2 vss vdd2 vss vss sg13_lv_nmos w=2720u l=5u ng=68 m=1
XLsh rfin vss vss sp_lsh w=6e-6 s=2.1e-6 d=112.92e-6 nr_r=5 m=1
XCin rfin g1a cap_cmim w=24e-6 l=24e-6 m=16
XL1 g1a g1 vss sp_l1 w=8e-6 s=2.1e-6 d=56.18e-6 nr_r=2 m=1
XM1 n1 g1 s1 vss sg13_lv_nmos w=20u l=0.13u ng=5 m=10 rfmode=1
XRb1 vb1 g1 vss rppd w=1e-6 l=20e-6 m=1 b=0
XCex g1 s1 cap_cmim w=18e-6 l=18e-6 m=1
XL2 s1 vss vss sp_l2 w=8e-6 s=2.1e-6 d=87.08e-6 nr_r=2 m=1
XM2 x1 vcas n1 vss sg13_lv_nmos w=20u l=0.13u ng=5 m=3 rfmode=1
XL4 vdd1 x1 vss sp_l4 w=6e-6 s=2.1e-6 d=107.48e-6 nr_r=5 m=1
XCf rf1 g1 cap_cmim w=8.5e-6 l=8.5e-6 m=1
XRf x1 rf1 vss rppd w=1e-6 l=2.25e-6 m=1 b=0
XCg x1 gs1 cap_cmim w=20e-6 l=20e-6 m=1
XRg gs1 gs2 vss rppd w=1e-6 l=1.5e-6 m=1 b=0
XMsw gs2 gain vss vss sg13_lv_nmos w=40u l=0.13u ng=8 m=1
XC3 x1 g3 cap_cmim w=17e-6 l=17e-6 m=1
XM3 n3 g3 vss vss sg13_lv_nmos w=20u l=0.13u ng=5 m=4 rfmode=1
XL5 g3 vb2 vss sp_l5 w=6e-6 s=2.1e-6 d=123.48e-6 nr_r=5 m=1
XCb2 vb2 vss cap_cmim w=30e-6 l=30e-6 m=1
XRb2 vb2x vb2 vss rppd w=1e-6 l=10e-6 m=1 b=0
XM4 x3 vcas n3 vss sg13_lv_nmos w=20u l=0.13u ng=5 m=4 rfmode=1
XL6 vdd2 x3 vss sp_l6 w=8e-6 s=2.1e-6 d=198.48e-6 nr_r=3 m=1
XCo x3 rfout cap_cmim w=15.5e-6 l=15.5e-6 m=4
XR2 rfout vss vss rppd w=1e-6 l=3.25e-6 m=1 b=0
XRcas vdd1 vcas vss rppd w=1e-6 l=8e-6 m=1 b=0
XCcas vcas vss cap_cmim w=30e-6 l=30e-6 m=1
XMen iref enb vb1 vdd1 sg13_lv_pmos w=20u l=0.13u ng=4 m=1
XMB1 vb1 vb1 vss vss sg13_lv_nmos w=6.8u l=0.13u ng=2 m=1 rfmode=1
XMoff vb1 enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMB1b pg vb1 vss vss sg13_lv_nmos w=6.6u l=0.13u ng=2 m=1 rfmode=1
XMP1 pg pg vdd1 vdd1 sg13_lv_pmos w=40u l=0.5u ng=8 m=1
XMP2 vb2x pg vdd1 vdd1 sg13_lv_pmos w=40u l=0.5u ng=8 m=1
XMB2 vb2x vb2x vss vss sg13_lv_nmos w=5.4u l=0.13u ng=1 m=1 rfmode=1
XMoff2 vb2x enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMpi enb bias_en vdd1 vdd1 sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMni enb bias_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
