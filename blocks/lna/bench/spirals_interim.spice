* INTERIM spiral models (IDEAL L, R, C): placeholders until blocks/spiral/pi_model.tcl
* output exists. Same ports as the pi models: la lb sub.
* Each: series L + R for Q~8 at 4 GHz (R = 2*pi*4G*L/8), ~100 fF to sub each side.
.subckt interim_spiral la lb sub lval=2n
Lint la mid {lval}
Rint mid lb {2*3.14159265*4e9*lval/8}
Cia la sub 100f
Cib lb sub 100f
.ends interim_spiral
