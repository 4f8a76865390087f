"""Plot of the finger study (matplotlib is the point). usage: python plot.py DATA PNG"""
import sys
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

data, png = sys.argv[1], sys.argv[2]
rows = [l.split() for l in open(data) if not l.startswith("#")]
fig, ax = plt.subplots(1, 3, figsize=(11, 3.6))
titles = {"rf0": "rfmode=0 (Rg = RINT only)", "rf1": "rfmode=1 (RF card: RGO, dwq, NQS)",
          "lay": "rfmode=0 + layout Rg (GatPoly 7 ohm/sq)"}
for i, mode in enumerate(["rf0", "rf1", "lay"]):
    for wf in ["0.5", "1", "2", "4", "5", "10"]:
        pts = [(float(r[3]) / 1e9, float(r[4])) for r in rows
               if r[0] == "80" and r[1] == wf and r[2] == mode]
        ax[i].plot([p[0] for p in pts], [p[1] for p in pts], label=f"Wf={wf} um")
    ax[i].set_title(titles[mode], fontsize=9)
    ax[i].set_xlabel("f (GHz)")
    ax[i].grid(alpha=0.3)
    ax[i].axvline(5.9, color="k", lw=0.5, ls=":")
ax[0].set_ylabel("NFmin (dB), sp donoise, 27 C")
ax[1].legend(fontsize=7)
fig.suptitle("sg13_lv_nmos, W=80 um, L=0.13 um, 62.5 uA/um, Vds=0.6 V", fontsize=10)
fig.tight_layout()
fig.savefig(png, dpi=70)
