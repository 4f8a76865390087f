# AGATE: broadband 2.4-5.9 GHz LNA on IHP SG13G2. Targets follow the brief's build order.
#   make        characterise the LNA and write the datasheet (runs what exists so far)
#   make test   the CI set: checker tests, short benches, planted faults
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
SHELL := /bin/bash
BUILD := build

.PHONY: all analysis finger-study spirals test-spirals ctrl test-ctrl layout layout-pex test-layout test test-checker test-finger
all: analysis finger-study spirals ctrl layout-pex
	@echo "make: done (see docs/ for the reports)"

# 1. hand analysis as code
analysis:
	@echo "== hand analysis: docs/hand-analysis.md"
	tclsh analysis/hand/hand_analysis.tcl

# 2. finger-width study on sg13_lv_nmos (docs/finger-study.md)
finger-study:
	$(MAKE) -C analysis/finger_study study
test-finger:
	@echo "== finger study short check"
	$(MAKE) -C analysis/finger_study check

# 3. the project's own spirals: pi models, Magic layout, DRC and LVS (docs/spirals.md)
spirals:
	$(MAKE) -C blocks/spiral models
test-spirals:
	@echo "== spirals: generate, DRC, LVS, pi model L, one-turn-fewer LVS fault"
	$(MAKE) -C blocks/spiral test

# 5. digital control: register RTL, synthesis onto sg13g2_stdcell, gate level, transistor level, d_cosim
ctrl:
	$(MAKE) -C blocks/ctrl -j2 synth subckt
test-ctrl:
	@echo "== control register: RTL, gate level, transistor level, d_cosim (with the LNA)"
	$(MAKE) -C blocks/ctrl -j2 test

# 7. layout: Magic generators, kit KLayout DRC and LVS, Magic RC extraction
layout:
	$(MAKE) -C blocks/lna/layout lna
layout-pex:
	$(MAKE) -C blocks/lna/layout lna-pex
test-layout:
	@echo "== layout: test cell and LNA DRC/LVS clean, guard check; planted short, spacing cut, guard, m4 gap caught; PEX runs"
	$(MAKE) -C blocks/lna/layout -j2 test
	$(MAKE) -C blocks/lna/layout lna-ci

# 4. the LNA schematic's benches, corners and Monte Carlo (blocks/lna/bench/lna.mk)
include blocks/lna/bench/lna.mk
# 6. supply benches: supply-to-output transfer and the clock spur on a shared rail
include blocks/lna/bench/supply.mk

# the spec checker's own tests
include tests/checker.mk
include tests/corners.mk

test: test-checker test-corners test-mc-runner analysis test-finger test-spirals test-ctrl test-layout
	@echo "make test: all tests passed"
