* Hand-made input for flow/check_ir.tcl (issue 28): one supply net per device kind through which DC current can
* leave it, written as Magic writes an extracted cell (wire resistors between .tK/.nK subnodes); the op point is
* tests/cases/ir_devkinds_op.txt (hand-written node voltages: the drop at each terminal is known by construction).
*   vdd   pin; feeds a rhigh resistor head (X1, 5 mV), a diode anode (D1, 15 mV), an inductor end (L1, 3 mV),
*         a subcircuit instance pin (X2, 8 mV); a MIM capacitor plate (C-model X3) at 20 mV is not held
*   vss   pin; MOS source (M1, 2 mV), bipolar emitter (Q1, 1 mV), rppd substrate pin (X1, 0.5 mV)
*   vcap  pin; only a capacitor (X4 cap_cmim) and a C element on it: no terminal, must FAIL by the no-terminal rule
*   vfed  no pin, fed by a resistor device (X5) from vdd: reference = its highest node; an inductor end at 4 mV
.subckt irk vdd vss vcap out
R1 vdd vdd.n0 0.5
R2 vdd.n0 vdd.t1 1.0
R3 vdd.n0 vdd.t2 1.0
R4 vdd.n0 vdd.t3 1.0
R5 vdd.n0 vdd.t4 1.0
R6 vdd.n0 vdd.t5 1.0
R7 vss vss.t1 0.1
R8 vss vss.t2 0.1
R9 vss vss.t3 0.1
R10 vcap vcap.t1 0.1
R11 vfed.t1 vfed.n0 0.5
R12 vfed.n0 vfed.t2 0.5
X1 vdd.t1 out.t1 vss.t3 rhigh w=1u l=10u
D1 vdd.t2 out.t2 dantenna l=1u w=1u
L1 vdd.t3 out.t3 1n
X2 out.t4 vdd.t4 vss.t1 somecell
X3 vdd.t5 out.t5 cap_cmim w=10u l=10u
M1 out.t6 out.t7 vss.t1 vss.t1 sg13_lv_nmos w=1u l=0.13u
Q1 out.t8 out.t9 vss.t2 npn13g2
X4 vcap.t1 out.t10 cap_cmim w=10u l=10u
C1 vcap.t1 out.t11 1p
X5 vdd.t1 vfed.t1 vss.t3 rppd w=1u l=1u
L2 vfed.t2 out.t12 1n
.ends
