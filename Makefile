# AGATE: broadband 2.4-5.9 GHz LNA on IHP SG13G2. Targets follow the brief's build order.
#   make        characterise the LNA and write the datasheet (runs what exists so far)
#   make test   the CI set: checker tests, short benches, planted faults
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
SHELL := /bin/bash
BUILD := build

.PHONY: all analysis finger-study test test-checker test-finger
all: analysis finger-study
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

# the spec checker's own tests
include tests/checker.mk
include tests/corners.mk

test: test-checker test-corners test-mc-runner analysis test-finger
	@echo "make test: all tests passed"
