#!/usr/bin/env python3
"""scikit-rf cross-check of the LNA sp bench (issue 5).

Recomputes K and mu (the original's eqs (5), (6)), B1 and peak |S21| from the Touchstone files
written by sp_bench.spice (wrs2p, Rbase=50) and compares them with ngspice's own values in
build/lna/results/sp_xcheck_<corner>.txt. Exit 1 if any differs by more than 0.1 %.

usage: build/venv/bin/python blocks/lna/bench/skrf_check.py [RUNDIR] [--corner tt] [--plant]
  RUNDIR  the sp bench run folder (default build/lna/sp); results in RUNDIR/../results
  --plant perturb ngspice's K by +1 % to show the check fails (planted bad case)
"""
import sys, os
import numpy as np
import skrf as rf

args = [a for a in sys.argv[1:]]
plant = '--plant' in args
corner = 'tt'
if '--corner' in args:
    corner = args[args.index('--corner') + 1]
pos = [a for i, a in enumerate(args) if not a.startswith('--') and (i == 0 or args[i-1] != '--corner')]
rundir = pos[0] if pos else 'build/lna/sp'
xck = os.path.join(rundir, '..', 'results', f'sp_xcheck_{corner}.txt')

ng = {}
for line in open(xck):
    k, v = line.split()[:2]
    ng[k] = float(v)
if plant:
    ng['kmin'] *= 1.01

full = rf.Network(os.path.join(rundir, 'lna_full.s2p'))
band = rf.Network(os.path.join(rundir, 'lna_band.s2p'))
s = full.s
s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
dlt = s11 * s22 - s12 * s21
k = (1 - abs(s11)**2 - abs(s22)**2 + abs(dlt)**2) / (2 * abs(s12 * s21))      # eq. (5)
mu = (1 - abs(s11)**2) / (abs(s22 - dlt * np.conj(s11)) + abs(s12 * s21))    # eq. (6)
b1 = 1 + abs(s11)**2 - abs(s22)**2 - abs(dlt)**2
# scikit-rf's own stability factor as a second opinion on K
k_skrf = full.stability
mine = {
    'kmin': float(k.min()),
    'mumin': float(mu.min()),
    'b1min': float(b1.min()),
    's21peak_db': float(band.s_db[:, 1, 0].max()),
}
ok = True
print(f"skrf_check: {rundir} corner {corner}{' (PLANTED +1% on ngspice K)' if plant else ''}")
for key, v in mine.items():
    ref = ng[key]
    rel = abs(v - ref) / max(abs(ref), 1e-12)
    good = rel <= 1e-3
    ok &= good
    print(f"  {key:11s} skrf {v:.6g}  ngspice {ref:.6g}  rel.diff {rel*100:.4f} %  {'ok' if good else 'FAIL'}")
rel_k = abs(float(k_skrf.min()) - mine['kmin']) / abs(mine['kmin'])
print(f"  skrf Network.stability min {float(k_skrf.min()):.6g} vs eq.(5) {mine['kmin']:.6g} ({rel_k*100:.4f} %)")
ok &= rel_k <= 1e-3
print('skrf_check: PASS' if ok else 'skrf_check: FAIL')
sys.exit(0 if ok else 1)
