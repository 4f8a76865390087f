v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -54 -6 0 0 0.3 0.3 {}
T {@name} 135 -82 0 0 0.2 0.2 {}
P 4 5 130 -70 -130 -70 -130 70 130 70 130 -70 {}
B 5 147.5 -62.5 152.5 -57.5 {name=rfout dir=inout}
L 7 130 -60 150 -60 {}
T {rfout} 125 -64 0 1 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=vdd dir=inout}
L 7 130 -40 150 -40 {}
T {vdd} 125 -44 0 1 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=vss dir=inout}
L 7 130 -20 150 -20 {}
T {vss} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=gain dir=inout}
L 7 130 0 150 0 {}
T {gain} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=bias_en dir=inout}
L 7 130 20 150 20 {}
T {bias_en} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=iref dir=inout}
L 7 130 40 150 40 {}
T {iref} 125 36 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=rfin dir=inout}
L 7 130 60 150 60 {}
T {rfin} 125 56 0 1 0.2 0.2 {}
