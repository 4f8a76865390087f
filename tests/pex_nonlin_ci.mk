# c-pex-nonlin-ci (issue 29; ../shared/cases/c-pex-nonlin-ci): the post-layout IIP3 and IP1dB on the extracted RC core
# run only in `make` (make -C blocks/lna/layout lna-pex-nl: 148 min on 3 jobs); no short form fits CI (issue 29,
# docs/extraction-study.md). So CI holds all four post-layout nonlinear rows at the three RC views (test-layout,
# lna-pex-nl-ci) and the two it does not produce must be recorded `unmeasured`, "not measured in CI", in the unmet
# list (make release refuses on them); the committed datasheet's post-layout section is held whole
# (flow/check_datasheet.tcl: a figure no CI bench produces passes only where the list records it, under a verdict
# that says "not measured in CI"; no layout section may rest on the design fingerprint, and a row held by nothing fails).
# Planted, each must fail: each of the six rows taken out of the list; a results file with five of the six; the list
# keeping the six while a results file has them; the datasheet and list as at 996db4f; the verdict a bare PASS; the
# post-layout section declared -byhash; a section neither held nor -byhash; the rc core swapped for the n core
# (include check, core check: blocks/lna/layout lna-pex-nl-swap). After test-layout and test-lna in `make test`;
# about 1 min, most of it lna-pex-nl-swap.
CASE_NAMES += c-pex-nonlin-ci
CASE_TARGETS += test-case-pex-nonlin-ci
PNLC := $(BUILD)/cases/c-pex-nonlin-ci
PNLR := $(BUILD)/lna/results
PNL_CHK = tclsh flow/check_spec.tcl -rows "$(PEX_NL)" -corners "$(PEX_NL_VIEWS)"
PNL_DS = tclsh flow/check_datasheet.tcl -hash $$(tclsh flow/design_hash.tcl | cut -d' ' -f2) $(DSHOLD)
.PHONY: test-case-pex-nonlin-ci
test-case-pex-nonlin-ci: lna-sch lna-spirals trsw-netlist
	@test -f $(SHARED_CASES)/c-pex-nonlin-ci/README.md || { echo "test-case-pex-nonlin-ci: no $(SHARED_CASES)/c-pex-nonlin-ci"; exit 1; }
	@[ -f $(PNLR)/pexnl_ci.txt ] || $(MAKE) -C blocks/lna/layout lna-pex
	@[ -f $(LNAO)/ci/results.txt ] || $(MAKE) test-lna
	@mkdir -p $(PNLC)
	@echo "== c-pex-nonlin-ci: IIP3, IP1dB, supply, spur at $(PEX_NL_VIEWS) held against $(UNMET) (IIP3/IP1dB: not measured in CI)"
	tclsh flow/expect.tcl pass 'check_spec: 4 rows required .*: no unrecorded miss' -- $(PNL_CHK) -known $(UNMET) $(PNLR)/pexnl_ci.txt
	@# each of the six rows taken out of the list in turn: CI does not produce it, so the hold must fail on it
	@for r in iip3_dbm ip1db_dbm; do for v in $(PEX_NL_VIEWS); do \
	  awk -v r=$$r -v v=$$v '!($$1 == r && $$2 == v)' $(UNMET) > $(PNLC)/unmet_no_$$r.$$v.txt; \
	  tclsh flow/expect.tcl fail "^$$r .*MISSING at .*FAIL" -- $(PNL_CHK) -known $(PNLC)/unmet_no_$$r.$$v.txt $(PNLR)/pexnl_ci.txt || exit 1; done; done
	awk '!(($$1 == "iip3_dbm" || $$1 == "ip1db_dbm") && $$2 ~ /^rc\./)' $(UNMET) > $(PNLC)/unmet_996db4f.txt
	@# a results file with five of the six (tests/cases/pexnl_make_five.txt: make's figures, ip1db at rc.ff left out)
	cat $(PNLR)/pexnl_ci.txt tests/cases/pexnl_make_five.txt > $(PNLC)/pexnl_five.txt
	cat $(PNLR)/pexnl_ci.txt tests/cases/pexnl_make_five.txt tests/cases/pexnl_make_sixth.txt > $(PNLC)/pexnl_six.txt
	tclsh flow/expect.tcl fail '^ip1db_dbm .*MISSING at rc.ff_rbcs_cbcs_m40C_1.32V FAIL' -- $(PNL_CHK) -known $(PNLC)/unmet_996db4f.txt $(PNLC)/pexnl_five.txt
	tclsh flow/expect.tcl pass 'check_spec: 4 rows required .*: all PASS' -- $(PNL_CHK) -known $(PNLC)/unmet_996db4f.txt $(PNLC)/pexnl_six.txt
	tclsh flow/expect.tcl fail 'recorded miss now passes' -- $(PNL_CHK) -known $(UNMET) $(PNLC)/pexnl_six.txt
	@echo "== c-pex-nonlin-ci: the committed datasheet's post-layout section held whole; nothing held by nothing"
	$(PEXNL_PRE)
	tclsh flow/expect.tcl pass 'check_datasheet: PASS' -- $(PNL_DS) $(DSHASH) -unmet $(UNMET) -ds docs/datasheet.md
	@# the datasheet and the list as they stood at 996db4f: the six figures under a bare PASS, not listed
	sed -E -e '/^\| (iip3_dbm|ip1db_dbm) \| rc\.[^|]* \| unmeasured \| not measured in CI/d' -e 's/\| PASS, make only at [^|]*\|$$/| PASS |/' docs/datasheet.md > $(PNLC)/datasheet_996db4f.md
	tclsh flow/expect.tcl fail "check_datasheet: FAIL 'After layout: IIP3.*iip3_dbm at rc.tt is \S+ in the datasheet; this commit's CI bench did not produce it" -- $(PNL_DS) $(DSHASH) -unmet $(PNLC)/unmet_996db4f.txt -ds $(PNLC)/datasheet_996db4f.md
	@# listed, but the verdict a bare PASS again
	sed -E 's/\| PASS, make only at [^|]*\|$$/| PASS |/' docs/datasheet.md > $(PNLC)/datasheet_barepass.md
	tclsh flow/expect.tcl fail "check_datasheet: FAIL .*ip1db_dbm at rc.ff_rbcs_cbcs_m40C_1.32V .* does not say 'not measured in CI'" -- $(PNL_DS) $(DSHASH) -unmet $(UNMET) -ds $(PNLC)/datasheet_barepass.md
	@# the post-layout section declared to rest on the fingerprint; a section held by nothing
	tclsh flow/expect.tcl fail "check_datasheet: FAIL -byhash 'After layout: IIP3.*cannot rest on the design fingerprint" -- $(PNL_DS) $(DSHASH) -byhash '^After layout: IIP3' -unmet $(UNMET) -ds docs/datasheet.md
	tclsh flow/expect.tcl fail "check_datasheet: FAIL 'Schematic over the full corner set.*row iip3_dbm is held by no CI bench" -- $(PNL_DS) $(subst -byhash '^Schematic over the full corner set',,$(DSHASH)) -unmet $(UNMET) -ds docs/datasheet.md
	@echo "== c-pex-nonlin-ci: the READMEs' make-only figures against the list's reasons (tests/claims.tcl); release refuses on the six"
	tclsh flow/expect.tcl pass 'claims: PASS' -- tclsh flow/claims.tcl -only 'lna_pexnl_make readme_pexnl_make'
	sed -E 's/^(iip3_dbm rc\.tt unmeasured .*make-only figure )-3\.72 /\1-3.52 /' $(UNMET) > $(PNLC)/unmet_figure.txt
	tclsh flow/expect.tcl fail 'FAIL lna_pexnl_make blocks/lna/README.md:[0-9]+: README -3.72 /' -- tclsh flow/claims.tcl -only 'lna_pexnl_make readme_pexnl_make' -sub "$(UNMET) $(PNLC)/unmet_figure.txt"
	tclsh flow/expect.tcl fail '^  iip3_dbm +rc.tt +unmeasured +not measured in CI' -- $(MAKE) -s --no-print-directory release-gate
	@echo "== c-pex-nonlin-ci: the rc core swapped for the n core (include check, core check)"
	$(MAKE) -C blocks/lna/layout lna-pex-nl-swap
	@echo "c-pex-nonlin-ci: passed"
