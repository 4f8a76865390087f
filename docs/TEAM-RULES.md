# Team rules (short form of the developers' guide)

- Process kit: IHP SG13G2 at $PDK_ROOT/ihp-sg13g2 (PDK_ROOT=/opt/pdk). Every script sets PDK=ihp-sg13g2 itself (the machine sets sky130A).
- Run ngspice decks with `tclsh flow/run_ngspice.tcl DECK RUNDIR` (copies the kit .spiceinit beside the deck, fails on deck errors).
- Kit models, decks, generators are used where they lie; never copied into the repository.
- No ideal element inside a signed-off block (no plain L, C, R, controlled/behavioural source). Ideal parts only in benches, each named as such (ports, supplies, bondwire model, reference current).
- Languages: SPICE/xschem, ngspice control scripts, Magic Tcl (klayout.db Python as fallback), Makefiles, Tcl for glue and checks. Python only where a Python library is the point (scikit-rf, klayout.db).
- Everything generated goes under build/ (git-ignored). Never commit GDS, .raw, extraction output, compiled models (.osdi/.so), run databases. Small plots (PNG < 100 KB), short reports and datasheets are committed.
- Figures count only if a bench that ran here produced them. Every checker must be shown to fail on a planted bad case. Report margins. A miss is reported, not hidden.
- Reference documents in ../shared/reference are cited by file name, never retyped or summarised into the repo. Verified tool recipes: ../shared/notes/flow-facts.md.
- Never compile for the native CPU (gcc 12 miscompiles that on some hosts). Test inputs we write: tests/cases/; from elsewhere: tests/fixtures/ with source named.
- CI machine: 2 cores, whole `make test` within 60 min. Short forms of benches for CI.
- Results for the spec checker: plain text, one line `ROW_ID CORNER VALUE` (value in the row's unit, '#' comments). Row ids in blocks/lna/spec.tcl.
