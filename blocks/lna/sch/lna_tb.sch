v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

T {AGATE LNA: shared bench circuit (every LNA bench includes it through blocks/lna/bench/lna_tb.inc)} 100 -320 0 0 0.45 0.45 {layer=4}
T {Ideal bench parts only (*_ideal): supply vsup, control levels gain_v and vsup (bias on), reference current iref_val from the supply.
The benches add their ports at rfin / rfout; .lib corner lines and .param values stay in lna_tb.inc (the corner runner rewrites them).} 100 -280 0 0 0.3 0.3 {layer=8}
N 200 -200 200 -160 {}
N 200 -200 600 -200 {}
N 600 -200 600 -100 {}
N 200 20 200 80 {}
N 200 20 450 20 {}
N 300 40 300 100 {}
N 300 40 450 40 {}
N 440 60 440 100 {}
N 440 60 450 60 {}
N 420 -40 450 -40 {}
N 750 -40 780 -40 {}
C {lna_core.sym} 600 0 0 0 {name=X1 }
C {vsource.sym} 200 -130 0 0 {name=Vdd_ideal value=\{vsup\} savecurrent=false}
C {gnd.sym} 200 -100 0 0 {name=l1 lab=0 global=false}
C {vsource.sym} 200 110 0 0 {name=Vgain_ideal value=\{gain_v\} savecurrent=false}
C {gnd.sym} 200 140 0 0 {name=l2 lab=0 global=false}
C {vsource.sym} 300 130 0 0 {name=Ven_ideal value=\{vsup\} savecurrent=false}
C {gnd.sym} 300 160 0 0 {name=l3 lab=0 global=false}
C {isource.sym} 440 130 2 0 {name=Iref_ideal value=\{iref_val\}}
C {lab_pin.sym} 440 160 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {gnd.sym} 600 100 0 0 {name=l5 lab=0 global=false}
C {ipin.sym} 420 -40 0 0 {name=p1 lab=rfin}
C {opin.sym} 780 -40 0 0 {name=p2 lab=rfout}
C {lab_wire.sym} 400 -200 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 300 20 0 0 {name=l9 sig_type=std_logic lab=gain}
C {lab_wire.sym} 360 40 0 0 {name=l10 sig_type=std_logic lab=bias_en}
C {lab_wire.sym} 445 60 0 0 {name=l11 sig_type=std_logic lab=iref}
