v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -50 -6 0 0 0.3 0.3 {}
T {@name} 85 -92 0 0 0.2 0.2 {}
P 4 5 -100 -80 100 -80 100 80 -100 80 -100 -80 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=rfin dir=in}
L 7 -150 -40 -100 -40 {}
T {rfin} -95 -44 0 0 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=rfout dir=out}
L 7 100 -40 150 -40 {}
T {rfout} 95 -44 0 1 0.2 0.2 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
L 7 0 -100 0 -80 {}
T {vdd} -8 -76 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 7 0 80 0 100 {}
T {vss} -8 64 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=gain dir=in}
L 7 -150 20 -100 20 {}
T {gain} -95 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=bias_en dir=in}
L 7 -150 40 -100 40 {}
T {bias_en} -95 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=iref dir=in}
L 7 -150 60 -100 60 {}
T {iref} -95 56 0 0 0.2 0.2 {}
