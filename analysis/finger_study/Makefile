# Finger-width study (build-order step 2). Run from the repository root:
#   make -C analysis/finger_study study   (full sweep, tables, plot)
#   make -C analysis/finger_study check   (CI short form + planted bad case must fail)
ROOT := $(abspath ../..)
VENV := $(ROOT)/build/venv
.PHONY: study plot check
study:
	cd $(ROOT) && tclsh analysis/finger_study/run_study.tcl build/finger_study/full
	cd $(ROOT) && tclsh analysis/finger_study/run_study.tcl build/finger_study/hand 6.84 0.683 "220 730" "0.5 1 2 5 10"
	$(MAKE) plot
$(VENV)/bin/python:
	python3 -m venv $(VENV) && $(VENV)/bin/pip install -q matplotlib
plot: $(VENV)/bin/python
	cd $(ROOT) && $(VENV)/bin/python analysis/finger_study/plot.py build/finger_study/full/nfmin_vs_f.dat docs/finger-study.png
check:
	cd $(ROOT) && tclsh analysis/finger_study/check_short.tcl
	cd $(ROOT) && if tclsh analysis/finger_study/check_short.tcl tests/cases/finger_study_bad_nfmin.txt; then \
	  echo "planted bad NFmin was NOT caught"; exit 1; else echo "planted bad NFmin caught (expected)"; fi
