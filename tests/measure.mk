# Known-answer tests of the measurement code the LNA benches share (flow/ngspice/*.inc; methods in flow/README.md).
#   NF: a matched resistive pad at -40, 27, 125 C through nf290.inc / nf_xcheck.inc must match 1 + (L-1)T/290
#       within 0.05 dB; the uncorrected sp figure must fail; the cross-check must fail when handed the uncorrected figure.
#   IIP3: a cubic circuit through two_tone.inc must match its paper IIP3 within 0.5 dB; N+1 samples must fail
#       (also after the reltol retry); a first pass planted bad must be replaced by the retry's figure.
MEAS   := $(BUILD)/test/measure
PAD_C  := tt_rtyp_ctyp_m40C_1.2V tt tt_rtyp_ctyp_125C_1.2V
.PHONY: test-measure
test-measure:
	@echo "== measurement code on known answers: NF of a resistive pad (290 K reference), IIP3 of a cubic"
	@tclsh flow/corners.tcl -j 2 -set "$(PAD_C)" -out $(MEAS)/nf_pad tests/cases/nf_pad.spice > $(MEAS).pad.log 2>&1 || { cat $(MEAS).pad.log; exit 1; }
	tclsh tests/nf_pad_check.tcl $(MEAS)/nf_pad/results.txt tests/cases/nf_pad.spice "$(PAD_C)"
	@tclsh flow/expect.tcl fail 'FAIL tt_rtyp_ctyp_125C_1.2V .*nft 6.0000 dB, paper 7.0696' -- tclsh tests/nf_pad_check.tcl $(MEAS)/nf_pad/results.txt tests/cases/nf_pad.spice "$(PAD_C)" -use nft
	@tclsh flow/expect.tcl fail 'nf_pad FAILED' -- tclsh flow/corners.tcl -j 2 -set "$(PAD_C)" -out $(MEAS)/nf_pad_bad \
	  -sub "tests/cases/nf_pad_pick290.inc tests/cases/nf_pad_pickT_bad.inc" tests/cases/nf_pad.spice
	@grep -h 'ERROR: sp NF' $(MEAS)/nf_pad_bad/*/nf_pad/nf_pad.log
	@tclsh flow/corners.tcl -j 2 -set tt -out $(MEAS)/iip3_cubic tests/cases/iip3_cubic.spice > $(MEAS).cubic.log 2>&1 || { cat $(MEAS).cubic.log; exit 1; }
	tclsh tests/iip3_cubic_check.tcl $(MEAS)/iip3_cubic/results.txt tests/cases/iip3_cubic.inc
	@# planted N+1-sample window: the run fails its own IM3 slope check (corners.tcl drops its figure), and the
	@# figure it wrote before failing is off its paper value
	@tclsh flow/expect.tcl fail 'iip3_cubic_nplus1 FAILED' -- tclsh flow/corners.tcl -j 2 -set tt -out $(MEAS)/iip3_cubic_nplus1 tests/cases/iip3_cubic_nplus1.spice
	@tclsh flow/expect.tcl fail 'FAIL cubic IIP3' -- tclsh tests/iip3_cubic_check.tcl $(MEAS)/iip3_cubic_nplus1/tt/iip3_cubic_nplus1/results.txt tests/cases/iip3_cubic.inc
	@# the retry (tt_reltol_retry): a first pass planted with N+1 samples fails its slope; the second pass, at
	@# reltol 1e-8 with exactly N samples, must stand: its figure on paper and its reltol recorded
	@tclsh flow/corners.tcl -j 2 -set tt -out $(MEAS)/iip3_cubic_retry tests/cases/iip3_cubic_retry.spice > $(MEAS).retry.log 2>&1 || { cat $(MEAS).retry.log; exit 1; }
	@grep -h 'slope .* outside 3 +- 0.2 at reltol 1E-07: both levels again at reltol 1E-08' $(MEAS)/iip3_cubic_retry/tt/iip3_cubic_retry/iip3_cubic_retry.log
	tclsh tests/iip3_cubic_check.tcl $(MEAS)/iip3_cubic_retry/results.txt tests/cases/iip3_cubic.inc
	@tclsh flow/expect.tcl pass '^x_iip3_cubic_reltol tt 1E-08' -- cat $(MEAS)/iip3_cubic_retry/results.txt
