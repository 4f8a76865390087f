# NF budget of the LNA schematic by element (docs/noise-budget.md). Run from the repository root:
#   make -C analysis/noise_budget study   (.noise at the three CI corners, tables into build/noise_budget/budget.md)
#   make -C analysis/noise_budget check   (the element powers add up to the total at tt; the planted double
#                                          count of per-source vectors must fail)
ROOT := $(abspath ../..)
OUT  := $(ROOT)/build/noise_budget
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
CI   := tt ss_rwcs_cwcs_125C_1.08V ff_rbcs_cbcs_m40C_1.32V
.PHONY: study check run
run:
	cd $(ROOT) && $(MAKE) -s lna-spirals
	cd $(ROOT) && OMP_NUM_THREADS=1 tclsh flow/corners.tcl -j 3 -root build/lna/sp -set ci -out $(OUT) analysis/noise_budget/noise_budget.spice
study: run
	@rm -f $(OUT)/budget.md
	@for c in $(CI); do tclsh $(ROOT)/analysis/noise_budget/budget.tcl $(OUT)/$$c/noise_budget/noise_vectors.raw $$c >> $(OUT)/budget.md || exit 1; done
	@cat $(OUT)/budget.md
check: run
	tclsh $(ROOT)/flow/expect.tcl pass 'noise budget: PASS' -- tclsh $(ROOT)/analysis/noise_budget/budget.tcl $(OUT)/tt/noise_budget/noise_vectors.raw tt
	tclsh $(ROOT)/flow/expect.tcl fail 'noise budget: FAIL' -- tclsh $(ROOT)/analysis/noise_budget/budget.tcl $(OUT)/tt/noise_budget/noise_vectors.raw tt -plant
