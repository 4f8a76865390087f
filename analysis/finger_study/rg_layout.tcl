# Layout-based gate resistance of an sg13_lv_nmos drawn by Magic's generator
# ($PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-fet.tcl, defaults topc=1 botc=1): every finger
# has one 0.16x0.16 um poly contact at the top AND at the bottom (seen in a generated w=8 nf=4
# cell: 8 polycont rects, poly 0.14 um from the channel edge to the contact edge).
# Data: GatPoly RPSQ=7.0 ohm/sq (libs.tech/parasitics/itf/sg13g2_typ.itf line 40),
#       Cont GatPoly-Metal1 RPV=15.0 ohm per contact (same file, line 53).
# Per finger, contacted at both ends (distributed line, 1/3 rule, two halves in parallel):
#   Rf = RSH*Wf/(12*L) + (Rext + Rcont)/2, Rext = poly from channel edge to contact
#   (0.07 um at 0.13 um width + 0.07 um at 0.30 um head width).
# Device: Rg = Rf/ng. The model's RINT term (rfmode=0 already includes it) is kept on top.
proc rg_layout {wf ng {L 0.13}} {
    set rsh 7.0 ; set rcont 15.0
    set rext [expr {$rsh*(0.07/0.13 + 0.07/0.30)}]
    set rf [expr {$rsh*$wf/(12.0*$L) + ($rext+$rcont)/2.0}]
    return [format %.5g [expr {$rf/$ng}]]
}
