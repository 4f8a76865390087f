#!/usr/bin/env python3
"""Draw the LNA design plots from fig_bench.spice wrdata output (with Rf, without Rf)."""
import sys, numpy as np
import matplotlib; matplotlib.use('Agg')
import matplotlib.pyplot as plt
def load(fn):
    a = np.loadtxt(fn)
    # wrdata: (x, y) pairs per vector
    return a[:, 0]/1e9, a[:, 1], a[:, 3], a[:, 5], a[:, 7]
f, g1, g2, s21, s11 = load(sys.argv[1])
fn, g1n, g2n, s21n, s11n = load(sys.argv[2])
out = sys.argv[3]
def band(ax):
    ax.axvspan(2.4, 5.9, color='0.92', zorder=0); ax.grid(alpha=.3); ax.set_xlabel('frequency (GHz)')
fig, ax = plt.subplots(figsize=(4.6, 3.2), dpi=90)
ax.plot(f, g1, label='stage 1 |V(g3)/V(rfin)|'); ax.plot(f, g2, label='stage 2 |V(out)/V(g3)|'); ax.plot(f, s21, 'k', lw=2, label='overall S21')
band(ax); ax.set_ylabel('gain (dB)'); ax.set_ylim(-10, 30); ax.legend(fontsize=7); ax.set_title('AGATE LNA stage gains (tt, cf. Fig. 4)', fontsize=9)
fig.tight_layout(); fig.savefig(f'{out}/lna_fig4_stages.png')
fig, ax = plt.subplots(figsize=(4.6, 3.2), dpi=90)
ax.plot(f, s21, 'k', label='S21 with Rf'); ax.plot(fn, s21n, 'k--', label='S21 without Rf')
ax.plot(f, s11, 'r', label='S11 with Rf'); ax.plot(fn, s11n, 'r--', label='S11 without Rf')
band(ax); ax.set_ylabel('dB'); ax.set_ylim(-30, 30); ax.legend(fontsize=7); ax.set_title('AGATE LNA with / without Rf (tt, cf. Fig. 6)', fontsize=9)
fig.tight_layout(); fig.savefig(f'{out}/lna_fig6_rf.png')
print('plot_figs: wrote', f'{out}/lna_fig4_stages.png', f'{out}/lna_fig6_rf.png')
