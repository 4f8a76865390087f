# Porting note: 22 nm FD-SOI mm-wave LNA -> IHP SG13G2 2.4-5.9 GHz

Source design: ../shared/reference/000_97c04516f8a885f6.txt (cited, not reproduced). The numbers here come from
`docs/hand-analysis.md`, which `tclsh analysis/hand/hand_analysis.tcl` generates. They are first-cut values.

| Change | From (paper) | To (AGATE) | Reason |
|---|---|---|---|
| Supply | 0.9 V (stage 1) / 1 V (stage 2), two rails | 1.2 V single rail | SG13G2 LV core devices are rated for 1.2 V. A single rail leaves one supply to decouple beside the MCU logic. Two NMOS per stack with each cascode gate at VDD give M1 about 0.68 V and M3 about 0.59 V of Vds. Budget: 4.99 + 4.55 mA plus 0.19 mA of mirror references = 11.68 mW (limit 12 mW; the paper used 15.8 mW). |
| Band | 17.8-42.4 GHz (EM) | 2.4-5.9 GHz | Receiver band of the brief. The geometric centre moves from 27.5 to 3.76 GHz, a factor of about 7.3. |
| Reactive parts | mm-wave L and C values | about 7x larger per element at equal impedance | L and C scale with 1/f. Inductors reach 0.8-3.8 nH (Lg 0.80, Ls 0.81, L4 3.27, L5 3.22, L6 3.77 nH) and MIMs reach 0.25-2 pF. A spiral's area grows much faster than its L. The hand estimate is about 0.27 mm2 of spirals and devices, against 0.24 mm2 core in the paper and 1.2 mm2 allowed. Device parasitics no longer set the resonances (the paper used Cgd and Cgs of M3). An added drain MIM (600 fF) now sets the interstage resonances. |
| Device | SLVT NFET, fT ~350 GHz, Wf 0.3 um | sg13_lv_nmos L=0.13 um, fT 13-26 GHz at the chosen bias | fT/f at the band top drops from about 8 to about 2.2 (M1) and 4.4 (M3). This is why M1 is biased at gm/Id = 14 /V and sized wide (730 um): the input match needs Cgs,eff ~1.3 pF for a wide band. It costs noise: M1 is the largest NF term above 5 GHz. |
| Contact-poly pitch | CPP 1x/2x option, 2x chosen for fMAX/NFmin | no CPP option in SG13G2 | The kit PCell has a fixed S/D contact pitch. The paper's CPP study is replaced by a finger-width study at constant total width (build step 2, .noise and .sp, rfmode=1). This first cut uses unit cells w=10u ng=10 (Wf = 1 um) in parallel (m). Splitting into parallel cells divides the rgo gate-resistance floor by m (see ../shared/notes/flow-facts.md). |
| NMOS isolation | FD-SOI: buried oxide under every device | bulk p-substrate | The kit has no isolated (buried n-layer) variant of sg13_lv_nmos. Only sg13_lv_nmos/sg13_lv_rf_nmos exist in the models and xschem symbols. The model file has one 4-terminal `sg13_lv_nmos d g s b` card, and there is no NBL card. Isolation exists only as the separate `isolbox` device (nBuLay + NWell ring). It is a 3-terminal diode in KLayout LVS (`custom_isolbox_extractor.lvs`), and the p-well inside it becomes its own net (`iso_pwell`). **M1 and M2 use p+ substrate guard rings (ptap, gencell `guard 1`), not an isolbox.** The bulk terminal stays tied to the substrate ground. The kit models then describe the device as drawn, with no extra diode to simulate. LVS needs no isolbox device, and the guard ring's only effect is the b-terminal net. An isolbox would add an nBuLay-pwell diode and a third net (its n-ring bias) to the schematic and to LVS. The kit model does not cover that diode's capacitance at the body. Substrate-noise rejection therefore relies on guard rings, a quiet local ground and decoupling. The supply and spur benches test that. |
| Inductors | EM-simulated on-chip inductors (EMX) | top-metal (TopMetal2) square spirals with an own lumped pi model | No field solver is available here. Spiral Q is assumed to be 8 at 4 GHz. The series spiral loss in Lg adds about R/Rs to F before any gain. Fewer, smaller spirals save area and loss. Ls (0.8 nH) is drawn as a line or loop. |
| Output shunt R2 | 8.2 kOhm for stability below 100 MHz | kept, 8.2 kOhm rppd | The original's reason still applies and is checked by the K/mu bench. In this band the hand model loses 0.31 dB of S21 to it (the paper saw 0.03 dB at mm-wave), with no NF or S11 change. |

## Misses in the hand estimate (carried to the benches, not hidden)
In-band flatness is 4.3 dB (limit 3 dB), S11 is -6.8 dB at the band edges (limit -10 dB) and NF is 4.3 dB at the top edge (limit 4 dB).
Two next steps follow from the model. First, a narrower cascode M2 to cut the drain capacitance and the Miller factor. Second, Rf and the peak placement retuned in the xschem bench with kit devices.
