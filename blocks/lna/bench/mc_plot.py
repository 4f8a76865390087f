#!/usr/bin/env python3
"""Histograms of the Monte Carlo figures (results.txt lines: ROW mcN VALUE) with the spec limit.
usage: mc_plot.py RESULTS.txt OUT.png   (called by blocks/lna/bench/lna.mk, target mc)"""
import sys
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

res, out = sys.argv[1], sys.argv[2]
# row: (title, limit, unit); limits as in blocks/lna/spec.tcl (drawn only, the checker holds them)
rows = {"x_idd_ma": ("bias current", None, "mA"), "s21_peak_db": ("peak S21", 15.0, "dB"),
        "x_s21_5g5_db": ("S21 at 5.5 GHz", None, "dB"), "nf_max_db": ("NF max in band", 4.0, "dB"),
        "s11_max_db": ("S11 max in band", -10.0, "dB"), "flatness_db": ("S21 flatness", 3.0, "dB")}
vals = {k: [] for k in rows}
for line in open(res):
    c = line.split()
    if len(c) == 3 and c[0] in vals and c[1].startswith("mc"):
        vals[c[0]].append(float(c[2]))
missing = [k for k, v in vals.items() if not v]
if missing:
    sys.exit("mc_plot: no values for " + " ".join(missing) + " in " + res)
fig, axs = plt.subplots(2, 3, figsize=(9, 5), dpi=90)
for ax, (k, (title, lim, unit)) in zip(axs.flat, rows.items()):
    v = vals[k]
    ax.hist(v, bins=10, color="tab:blue", edgecolor="k", lw=0.5)
    if lim is not None:
        ax.axvline(lim, color="r", ls="--", lw=1, label=f"limit {lim:g}")
        ax.legend(fontsize=7)
    ax.set_title(f"{title}: n={len(v)}", fontsize=9)
    ax.set_xlabel(unit, fontsize=8)
fig.suptitle("LNA Monte Carlo, process + mismatch, fixed seeds", fontsize=10)
fig.tight_layout()
fig.savefig(out)
print("mc_plot: wrote", out)
