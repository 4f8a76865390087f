# The spiral set (name L_nH turns width space). Representative until the hand analysis
# (docs/hand-analysis.md) and the LNA designer fix the values.
set SPIRALS {
    L1p5 1.5 2 8 2.1
    L3   3.0 3 8 2.1
    L5   5.0 4 8 2.1
    L8   8.0 5 8 2.1
}
