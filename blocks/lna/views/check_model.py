#!/usr/bin/env python3
"""Hold the behavioural model lna_core_beh against the transistor-level core, both run through the same bench
decks in the same make (issue 15). Fails (exit 1) when a figure is outside its tolerance:
  S21 within 0.5 dB and S11 within 2 dB at every point of 2.4-5.9 GHz (lna_band.s2p), NF within 0.3 dB at every
  band point (the sp bench's NF listing, whatever its reference temperature: the same bench on both),
  IIP3 and IP1dB within 1 dB (rows iip3_dbm, ip1db_dbm), supply current within 2 % (op_bench rows);
  with --on1: S21 at gain=1 within 0.5 dB; with --off: supply current with bias_en=0 within 5 %.
usage: check_model.py --ref DIR --mod DIR [--ref-nl RES --mod-nl RES] [--ref-op RES --mod-op RES]
                      [--ref-on1 DIR --mod-on1 DIR] [--time-ref LOG --time-mod LOG] [--md OUT] [--title T]
DIR: a run folder of blocks/lna/bench/sp_bench.spice; RES: results files (ROW CORNER VALUE); LOG: runner.log."""
import argparse
import os
import re
import sys

import numpy as np
import skrf

sys.path.insert(0, os.path.dirname(__file__))
from fit_model import ngprint, nf_column  # noqa: E402


def rows(fn):
    out = {}
    for line in open(fn):
        w = line.split('#')[0].split()
        if len(w) >= 3 and w[1] == 'tt':
            out[w[0]] = float(w[2])
    return out


def runtime(log):
    m = re.search(r'done in ([0-9.]+)s', open(log).read())
    return float(m.group(1)) if m else None


ap = argparse.ArgumentParser()
for k in ('ref', 'mod', 'ref-nl', 'mod-nl', 'ref-op', 'mod-op', 'ref-on1', 'mod-on1', 'time-ref', 'time-mod', 'md'):
    ap.add_argument('--' + k)
ap.add_argument('--title', default='Behavioural model against the transistor-level core')
a = ap.parse_args()
res = []   # (figure, tolerance, transistor, model, worst difference, where)


def sparam(label, ref, mod, i, j, tol):
    r = skrf.Network(f'{ref}/lna_band.s2p')
    m = skrf.Network(f'{mod}/lna_band.s2p')
    if not np.allclose(r.f, m.f):
        sys.exit("check_model: the two band sweeps differ in frequency")
    dr, dm = 20 * np.log10(np.abs(r.s[:, i, j])), 20 * np.log10(np.abs(m.s[:, i, j]))
    k = np.argmax(np.abs(dm - dr))
    res.append((label, tol, f"{dr.min():.2f} to {dr.max():.2f}", f"{dm.min():.2f} to {dm.max():.2f}",
                abs(dm[k] - dr[k]), f"{r.f[k] / 1e9:.2f} GHz"))


sparam('S21 (dB), 2.4-5.9 GHz', a.ref, a.mod, 1, 0, 0.5)
sparam('S11 (dB), 2.4-5.9 GHz', a.ref, a.mod, 0, 0, 2.0)
cr, cm = ngprint(f'{a.ref}/sp_band.txt'), ngprint(f'{a.mod}/sp_band.txt')
nr, nm = nf_column(cr, a.ref), nf_column(cm, a.mod)
k = np.argmax(np.abs(nm - nr))
res.append(('NF (dB, 290 K source), 2.4-5.9 GHz', 0.3, f"{nr.min():.2f} to {nr.max():.2f}",
            f"{nm.min():.2f} to {nm.max():.2f}", abs(nm[k] - nr[k]), f"{cr['frequency'][k] / 1e9:.2f} GHz"))
if a.ref_on1:
    sparam('S21 (dB) at gain=1 (low-gain step)', a.ref_on1, a.mod_on1, 1, 0, 0.5)
if a.ref_nl:
    rn, mn = rows(a.ref_nl), rows(a.mod_nl)
    for row, lab in (('iip3_dbm', 'IIP3 (dBm), two-tone bench'), ('ip1db_dbm', 'IP1dB (dBm), single-tone bench')):
        if row not in rn or row not in mn:
            sys.exit(f"check_model: row {row} missing (transistor {row in rn}, model {row in mn})")
        res.append((lab, 1.0, f"{rn[row]:.2f}", f"{mn[row]:.2f}", abs(mn[row] - rn[row]), 'tt'))
if a.ref_op:
    ro, mo = rows(a.ref_op), rows(a.mod_op)
    for row, lab, tol in (('x_idd_on0_ma', 'supply current, bias on (mA, incl. 0.2 mA reference)', 0.02),
                          ('x_idd_on1_ma', 'supply current, gain=1 (mA)', 0.02),
                          ('x_idd_off_ma', 'supply current, bias_en=0 (mA)', 0.05)):
        d = abs(mo[row] / ro[row] - 1)
        res.append((lab + f" (relative)", tol, f"{ro[row]:.4f}", f"{mo[row]:.4f}", d, 'op'))

bad = [r for r in res if not r[4] <= r[1]]
L = [f"### {a.title}\n", "| figure | tolerance | transistor | model | worst difference | at | margin | verdict |",
     "|---|---|---|---|---|---|---|---|"]
for lab, tol, tv, mv, d, at in res:
    L.append(f"| {lab} | {tol:g} | {tv} | {mv} | {d:.3f} | {at} | {tol - d:.3f} | {'PASS' if d <= tol else 'FAIL'} |")
if a.time_ref and a.time_mod:
    tr, tm = runtime(a.time_ref), runtime(a.time_mod)
    if tr and tm:
        L.append(f"\nSimulation time, the same two-tone IIP3 deck ({os.path.basename(os.path.dirname(a.time_ref))}): "
                 f"transistor level {tr:.1f} s, model {tm:.1f} s, ratio {tr / tm:.1f}x.")
txt = "\n".join(L) + "\n"
print(txt)
if a.md:
    open(a.md, 'w').write(txt)
for r in bad:
    print(f"check_model: FAIL {r[0]}: difference {r[4]:.3f} > {r[1]:g}")
if bad:
    sys.exit(1)
print("check_model: PASS")
