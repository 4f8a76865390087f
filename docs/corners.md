# Corners: which combinations run, and why they bound the worst case

The runner is `flow/corners.tcl` (format and names in `flow/README.md`). Kit corner files:
`cornerMOSlv.lib` (mos_tt/ss/ff/sf/fs), `cornerRES.lib` (res_typ/bcs/wcs), `cornerCAP.lib`
(cap_typ/bcs/wcs). Temperature -40/27/125 C, supply 1.08/1.2/1.32 V (+-10 %).

The full factorial is 5 x 3 x 3 x 3 x 3 = 405 corners per bench. `make corners` runs 57:

1. **MOS x temperature x supply at typical R and C (45).** Gain, NF, IIP3, power and the input match of
   this LNA are set by the transistors' gm, fT and current, which move with MOS corner, temperature and
   supply together and not always monotonically (gm/Id falls with temperature while Vth falls too; the
   mirror bias moves the current with the MOS corner). All 45 are run so that no cross term is assumed.
2. **R and C at their extremes (12).** rppd (bias resistors, Rf, the output shunt) and MIM (Cf, C3, the
   L-section, coupling) move the resonances and the feedback. Their effect is near-independent of the MOS
   corner at first order, so all four bcs/wcs pairings are run at three MOS/T/V points: typical,
   slow-hot-low (ss, 125 C, 1.08 V: least gain, most noise) and fast-cold-high (ff, -40 C, 1.32 V: most
   gain and power, least stability margin). The sf and fs MOS corners matter little for an NMOS-only
   signal path; they are in group 1.

CI runs the `ci` set: tt, `ss_rwcs_cwcs_125C_1.08V` and `ff_rbcs_cbcs_m40C_1.32V`, the two ends of
group 2, unless the full run names other worst corners per row (then CI is changed to them).
