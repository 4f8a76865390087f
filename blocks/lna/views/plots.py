#!/usr/bin/env python3
"""Datasheet plots of lna_core from the benches of this make (issue 15).
usage: plots.py --corners DIR --outdir docs [--model DIR] [--p1db LOG] [--iip3 LOG] [--mod-p1db LOG] [--mod-iip3 LOG]
  --corners  flow/corners.tcl run folder of blocks/lna/bench/sp_bench.spice (DIR/<corner>/sp_bench/, DIR/tt must exist)
  --model    the behavioural model's sp run folder (overlaid at typical)
  --p1db/--iip3 (--mod-*)  logs of the transistor (model) P1dB and two-tone benches: their printed points
Writes OUTDIR/ds-sparam.png (S21, S11, S22 at tt with the corner envelope), ds-nf.png, ds-stability.png (K, mu at tt
with the corner minimum), ds-power.png (single-tone Pout/gain sweep, two-tone fundamental and IM3)."""
import argparse
import glob
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
import skrf  # noqa: E402

sys.path.insert(0, os.path.dirname(__file__))
from fit_model import ngprint, nf_column  # noqa: E402

ap = argparse.ArgumentParser()
for k in ('corners', 'outdir', 'model', 'p1db', 'iip3', 'mod-p1db', 'mod-iip3'):
    ap.add_argument('--' + k)
a = ap.parse_args()
dirs = sorted(glob.glob(f'{a.corners}/*/sp_bench'))
tt = f'{a.corners}/tt/sp_bench'
if tt not in dirs:
    sys.exit("plots: no tt run in " + a.corners)
n_c = len(dirs)
full = {d: skrf.Network(f'{d}/lna_full.s2p') for d in dirs}
band = {d: ngprint(f'{d}/sp_band.txt') for d in dirs}
stab = {d: ngprint(f'{d}/sp_stab.txt') for d in dirs}
DPI = 80


def db(x):
    return 20 * np.log10(np.abs(x))


# ---- S-parameters
fig, ax = plt.subplots(figsize=(7.5, 4), dpi=DPI)
f = full[tt].f / 1e9
for (i, j), name, col in (((1, 0), 'S21', 'tab:blue'), ((0, 0), 'S11', 'tab:red'), ((1, 1), 'S22', 'tab:green')):
    allc = np.array([db(full[d].s[:, i, j]) for d in dirs])
    ax.fill_between(f, allc.min(0), allc.max(0), color=col, alpha=0.2, lw=0)
    ax.plot(f, db(full[tt].s[:, i, j]), color=col, lw=1.5, label=f'{name} tt')
if a.model:
    m = skrf.Network(f'{a.model}/lna_full.s2p')
    ax.plot(m.f / 1e9, db(m.s[:, 1, 0]), 'k:', lw=1, label='S21 model (lna_core_beh.va)')
ax.axvspan(2.4, 5.9, color='0.9', zorder=0)
ax.set_xscale('log')
ax.set_xlim(0.1, 20)
ax.set_ylim(-40, 25)
ax.set_xlabel('frequency (GHz)')
ax.set_ylabel('dB')
ax.grid(True, which='both', lw=0.3)
ax.set_title(f'S-parameters, 50 ohm: tt (line), envelope of {n_c} corners (band), 2.4-5.9 GHz shaded', fontsize=9)
ax.legend(fontsize=7, ncol=2, loc='lower center')
fig.tight_layout()
fig.savefig(f'{a.outdir}/ds-sparam.png')

# ---- NF, referred to a 290 K source (nf_column: the listing's NF column says its source temperature)
def nf290(d, cols):
    return nf_column(cols, d)


fig, ax = plt.subplots(figsize=(6, 3.2), dpi=DPI)
fb = band[tt]['frequency'] / 1e9
allnf = np.array([nf290(d, band[d]) for d in dirs])
ax.fill_between(fb, allnf.min(0), allnf.max(0), color='tab:purple', alpha=0.25, lw=0, label=f'{n_c} corners')
ax.plot(fb, nf290(tt, band[tt]), color='tab:purple', lw=1.5, label='tt')
if a.model:
    ax.plot(fb, nf290(a.model, ngprint(f'{a.model}/sp_band.txt')), 'k:', lw=1, label='model')
ax.axhline(4.0, color='r', ls='--', lw=1, label='limit 4 dB')
ax.set_xlabel('frequency (GHz)')
ax.set_ylabel('NF (dB)')
ax.grid(True, lw=0.3)
ax.set_title('Noise figure, 50 ohm source at 290 K', fontsize=9)
ax.legend(fontsize=7, loc='upper left')
fig.tight_layout()
fig.savefig(f'{a.outdir}/ds-nf.png')

# ---- stability
fig, axs = plt.subplots(1, 2, figsize=(9, 3.2), dpi=DPI)
fs = stab[tt]['frequency'] / 1e9
for ax, k, name, col in ((axs[0], 'kf', 'K', 'tab:blue'), (axs[1], 'muf', 'mu', 'tab:orange')):
    allk = np.array([stab[d][k] for d in dirs])
    ax.plot(fs, stab[tt][k], color=col, lw=1.5, label=f'{name} tt')
    ax.plot(fs, allk.min(0), color=col, lw=0.8, ls='--', label=f'{name} min of {n_c} corners')
    ax.axhline(1, color='r', lw=1, label='1')
    ax.set_xscale('log')
    ax.set_xlabel('frequency (GHz)')
    ax.grid(True, which='both', lw=0.3)
    ax.legend(fontsize=7)
axs[0].set_yscale('log')
axs[1].set_ylim(0.9, max(1.5, float(np.max(stab[tt]['muf'])) * 1.02))
axs[0].set_title('Rollett K, 10 MHz-20 GHz', fontsize=9)
axs[1].set_title('mu (> 1: unconditionally stable)', fontsize=9)
fig.tight_layout()
fig.savefig(f'{a.outdir}/ds-stability.png')


# ---- power sweeps
def p1db_points(log):
    pts = {}
    if log and os.path.exists(log):
        for m in re.finditer(r'f=(\S+) pin=(\S+) dBm: pout (\S+) dBm gain (\S+) dB', open(log).read()):
            pts.setdefault(float(m.group(1)), []).append((float(m.group(2)), float(m.group(3))))
    return pts


def iip3_points(log):
    pts = {}
    if log and os.path.exists(log):
        for m in re.finditer(r'f1=(\S+) pin=(\S+) dBm: Pout\(f1\) (\S+) dBm, P\(IM3 \S+\) (\S+) dBm', open(log).read()):
            pts.setdefault(float(m.group(1)), []).append((float(m.group(2)), float(m.group(3)), float(m.group(4))))
    return pts


fig, (a1, a2) = plt.subplots(1, 2, figsize=(9, 3.6), dpi=DPI)
for (log, style, who) in ((a.p1db, 'o-', 'transistor'), (a.mod_p1db, 'x:', 'model')):
    for fr, pts in sorted(p1db_points(log).items()):
        p = np.array(pts)
        a1.plot(p[:, 0], p[:, 1] - p[:, 0], style, ms=4, lw=1, label=f'{who} {fr / 1e9:.1f} GHz')
a1.set_xlabel('Pin, available (dBm)')
a1.set_ylabel('gain Pout - Pin (dB)')
a1.set_title('Single tone: gain compression (1 dB: IP1dB)', fontsize=9)
a1.grid(True, lw=0.3)
a1.legend(fontsize=7)
for (log, mk, who) in ((a.iip3, 'o', 'transistor'), (a.mod_iip3, 'x', 'model')):
    pts = iip3_points(log)
    if 5.5e9 in pts:
        p = np.array(pts[5.5e9])
        a2.plot(p[:, 0], p[:, 1], mk, color='tab:blue', label=f'{who}: tone 5.50 GHz')
        a2.plot(p[:, 0], p[:, 2], mk, color='tab:red', label=f'{who}: IM3 5.49 GHz')
        g = p[0, 1] - p[0, 0]
        ip3 = p[0, 0] + (p[0, 1] - p[0, 2]) / 2
        x = np.linspace(-45, ip3 + 3, 10)
        ls = '-' if who == 'transistor' else ':'
        a2.plot(x, x + g, ls, color='tab:blue', lw=0.8)
        a2.plot(x, p[0, 2] + 3 * (x - p[0, 0]), ls, color='tab:red', lw=0.8)
        a2.annotate(f'IIP3 {ip3:.1f} dBm ({who})', (ip3, ip3 + g), fontsize=7,
                    xytext=(-110, 10 if who == 'transistor' else -20), textcoords='offset points')
a2.set_xlabel('Pin per tone, available (dBm)')
a2.set_ylabel('Pout (dBm)')
a2.set_title('Two tones 5.50/5.51 GHz: 1:1 and 3:1 extrapolation', fontsize=9)
a2.set_ylim(-120, 30)
a2.grid(True, lw=0.3)
a2.legend(fontsize=7)
fig.tight_layout()
fig.savefig(f'{a.outdir}/ds-power.png')
for n in ('ds-sparam', 'ds-nf', 'ds-stability', 'ds-power'):
    print(f"plots: {a.outdir}/{n}.png {os.path.getsize(f'{a.outdir}/{n}.png') // 1024} KB")
