#!/usr/bin/env python3
"""Plot |v(rfout)/v(supply)| from supply_bench runs (wrdata columns: f hdb f raildb) into a small PNG.
usage: supply_plot.py OUT.png LABEL=FILE.dat ...   (called by blocks/lna/bench/supply.mk)"""
import sys
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

out = sys.argv[1]
fig, ax = plt.subplots(figsize=(5.2, 3.2), dpi=100)
for arg in sys.argv[2:]:
    label, path = arg.split("=", 1)
    f, h = [], []
    for line in open(path):
        c = line.split()
        if len(c) >= 2:
            f.append(float(c[0]) / 1e9)
            h.append(float(c[1]))
    ax.semilogx(f, h, label=label, lw=1.2)
ax.axvspan(2.4, 5.9, color="0.9", zorder=0)
ax.axhline(-30, color="r", ls="--", lw=0.8, label="limit -30 dB")
ax.set_xlabel("frequency (GHz)")
ax.set_ylabel("|v(rfout)/v(supply)| (dB)")
ax.set_title("Supply to output through 1.2 nH / 0.1 ohm bondwire, tt", fontsize=9)
ax.grid(True, which="both", lw=0.3)
ax.legend(fontsize=7, loc="lower right")
fig.tight_layout()
fig.savefig(out)
print("supply_plot: wrote", out)
