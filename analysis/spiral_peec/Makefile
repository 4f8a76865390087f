# Filament (PEEC) check of the spiral models' series R (docs/spiral-peec.md). Run from the repository root:
#   make -C analysis/spiral_peec study   (every LNA spiral at 10 MHz, 2.4, 4.15, 5.9 GHz; about 30 min, 5 jobs)
#   make -C analysis/spiral_peec check   (selftest: straight bar R and L against closed forms; a planted
#                                         demand of no skin effect must fail)
ROOT := $(abspath ../..)
OUT  := $(ROOT)/build/peec
P    := tclsh $(ROOT)/analysis/spiral_peec/peec.tcl
export PDK_ROOT ?= /opt/pdk
# spiral (geometry from blocks/lna/bench/gen_spirals.tcl) : filaments across width : across thickness
# (1 um filaments across the 8 um traces; the 3- and 5-turn spirals are cut coarser to keep the dense solve
# in Tcl to minutes; the straight-bar selftest shows 8 x 3 within 4 % of a 24 x 9 cut at 5.9 GHz)
SPIRALS := l1:8:3 l2:8:3 l6:8:2 l4:6:2 lsh:6:2
.PHONY: study check bound
study: $(foreach s,$(SPIRALS),$(OUT)/$(word 1,$(subst :, ,$(s))).txt)
	tclsh $(ROOT)/analysis/spiral_peec/compare.tcl $(OUT) | tee $(OUT)/compare.md
$(OUT)/%.txt:
	@mkdir -p $(OUT)
	$(eval a := $(subst :, ,$(filter $*:%,$(SPIRALS))))
	$(P) -name sp_$* -nw $(word 2,$(a)) -nt $(word 3,$(a)) > $@.tmp && mv $@.tmp $@
check:
	tclsh $(ROOT)/flow/expect.tcl pass 'peec selftest: PASS' -- $(P) -selftest
	tclsh $(ROOT)/flow/expect.tcl fail 'peec selftest: FAIL' -- $(P) -selftest -plant
# the LNA's sp rows with the spirals' R at the filament bound (pi_model.tcl -rmodel yue2), schematic and
# extracted RC view at the CI corners, beside the default model (after make layout-pex)
bound:
	cd $(ROOT) && tclsh analysis/spiral_peec/bound.tcl build/peec/bound.md
