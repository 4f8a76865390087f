* AGATE LNA noise budget: which element's noise makes the NF (study; docs/noise-budget.md).
* .noise at 2.4, 4.15 and 5.9 GHz with a summary every point (the last argument of `noise`): ngspice then keeps
* each noise generator's output contribution (onoise_<element>_<source>); budget.tcl groups them by element
* and refers each to the 290 K source (F - 1 = N_element / (4 k 290 50 |G|^2), G = onoise/inoise, the ports'
* z0 being noiseless in .noise), the same reference as every NF of the project (flow/ngspice/nf_xcheck.inc).
* Run through flow/corners.tcl (make -C analysis/noise_budget study).
.include ../../../blocks/lna/bench/lna_tb.inc
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 portnum 2 z0 50
.control
set corner = tt
set res = ../results/noise_budget_tt.txt
op
noise v(rfout) v1 lin 3 2.4G 5.9G 1
setplot noise1
set filetype = ascii
write noise_vectors.raw
echo "# noise_budget.spice corner $corner: vectors in noise_vectors.raw (analysis/noise_budget/budget.tcl)" > $res
.endc
.end
