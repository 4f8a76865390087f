# LNA noise budget by element (schematic, NF at 290 K)

Study, not a gate: `make noise-budget` (`analysis/noise_budget/`: `noise_budget.spice` through `flow/corners.tcl` at
the three CI corners, `budget.tcl` on its `.noise` vectors). Each element's output noise power is referred to a
290 K source, (F - 1)_element = N_element / (4 k 290 50 |G|^2), G = onoise/inoise (the ports' z0 add no noise in
`.noise`); ngspice lists, for every noise generator, a total vector and one per noise source (MOS: idid, igig,
rgate, ...; resistors: thermal, 1/f): the totals are taken. Held by `make test` (`test-studies`): the element
powers add up to ngspice's total output noise within 1 % (seen: 1.0000 at every corner and frequency); counting
the per-source vectors as well (the double count this check exists for, planted) gives 2.0 and fails. The NF the
budget adds up to is the sp bench's (3.82 dB at tt, 5.32 dB at ss_rwcs_cwcs_125C_1.08V, 5.9 GHz).

Design as on main at 2026-12-16 (blocks/lna/sch/lna_core.sch, spiral models with the current-crowding R).

## 5.9 GHz (the band edge where NF is worst)

| element | tt: F-1 share (% of added noise) | ss_rwcs_cwcs_125C_1.08V | ff_rbcs_cbcs_m40C_1.32V |
|---|---|---|---|
| total F - 1 (NF) | 1.411 (3.82 dB) | 2.407 (5.32 dB) | 0.938 (2.87 dB) |
| M1 (input device) | 0.680 (48 %) | 1.179 (49 %) | 0.437 (47 %) |
| M2 (stage-1 cascode) | 0.171 (12 %) | 0.353 (15 %) | 0.103 (11 %) |
| Rf (feedback rppd) | 0.127 (9 %) | 0.185 (8 %) | 0.090 (10 %) |
| L2 (degeneration spiral) | 0.111 (8 %) | 0.143 (6 %) | 0.087 (9 %) |
| L1 (gate spiral) | 0.075 (5 %) | 0.099 (4 %) | 0.058 (6 %) |
| M3 (stage-2 input) | 0.070 (5 %) | 0.137 (6 %) | 0.044 (5 %) |
| L5, L4 (interstage tank) | 0.047, 0.036 | 0.078, 0.062 | 0.033, 0.024 |
| Rg (gain-step rppd) | 0.028 (2 %) | 0.053 (2 %) | - |

At 2.4 GHz (tt, NF 2.85 dB): M1 43 %, L2 12 %, M3 12 %, Lsh 8 %, Rf 6 %, L1 6 %, M2 2 %.
M1's own noise at 5.9 GHz: channel (idid) 65-68 %, induced gate (igig) 11-12 %, gate resistance 8-11 %, well and
bulk resistances 11-12 %.

## What it says for the re-centre (issue 14)
- Half the added noise is M1's channel noise: the input device and its match, not the passives, set the NF.
  At the slow-hot corner M1's share grows with the lost gm (1.18 against 0.68 at tt).
- The cascode M2 is the second contributor at the upper band edge (12-15 %, 2 % at 2.4 GHz): its noise reaches
  the output through the capacitance at n1 (M1's drain, M2's source), which grows with frequency. Every fF the
  layout adds to n1 raises it (the RF floorplan runs n1 682 um on TopMetal1; docs/extraction-study.md).
- Rf adds 8-10 %: a larger Rf lowers it but moves the input match (S11 has 0.4 dB of margin at tt).
- The spirals together (L1, L2, Lsh, L4, L5) are 20-25 %, under the current-crowding R model; the filament
  check of that model (docs/spiral-peec.md) finds the winding R 2-3.5 times lower in band, so this share is an
  upper bound.
