#!/usr/bin/env python3
"""Fit the behavioural model of lna_core to its transistor-level bench results and write lna_core_beh.va.

usage: fit_model.py --on0 DIR --on1 DIR --off DIR --op RESULTS --nl RESULTS... --out MODEL.va
                    [--report FIT.md] [--plant-gain DB]

  --on0/--on1/--off  run folders of blocks/lna/bench/sp_bench.spice (lna_full.s2p, lna_band.s2p, sp_band.txt,
                     results.txt) with bias_en on and gain 0, gain 1, and bias_en off
  --op               results of blocks/lna/views/op_bench.spice (supply current, iref pin voltage)
  --nl               results files holding the rows iip3_dbm and ip1db_dbm (the two-tone and P1dB benches)
  --plant-gain DB    a deliberately mis-fitted model: the on-state S21 scaled by +DB (must fail the check)

The model (OpenVAF-compilable: ddt() only, no transition/slew/$bound_step):
  ports as power waves: a = V/sqrt(z0) - b, I = (V - 2 sqrt(z0) b)/z0, b = S(s) a
  S(s) = d + sum_k r_k/(s - p_k), one vector fit (scikit-rf) per control state with common poles,
  realised as ddt() state equations on internal nodes scaled by w0 = 2 pi 10 GHz;
  the three states (on/gain 0, on/gain 1, off) blended by smooth tanh weights of gain and bias_en;
  a smooth odd nonlinearity on the incident wave a1 (t = A tanh(a1/A), u = t + beta t^3) fitted so
  that its two-tone IIP3 and single-tone IP1dB equal the transistor bench figures;
  input-referred noise wave added to a1 with PSD k (Te0 + Te2 (f/f0)^2 + Te4 (f/f0)^4 + Tem2 (f0/f)^2),
  fitted (non-negative least squares) to the transistor NF over 2.4-5.9 GHz (the (f0/f)^2 term for a design
  whose NF falls from the lower band edge, as the layout re-centred one of issue 14 does);
  supply current en*Idd_on*(I(iref)/Iref_nom) + (1-en)*Idd_off, iref pin a resistor V(iref)/I_ref.
"""
import argparse
import re
import sys

import numpy as np
import skrf
from skrf.vectorFitting import VectorFitting

W0 = 2 * np.pi * 10e9
F0 = 5e9
KB = 1.380649e-23


def rows(files):
    out = {}
    for fn in files:
        for line in open(fn):
            line = line.split('#')[0].split()
            if len(line) >= 3:
                out[line[0]] = float(line[2])
    return out


def ngprint(fn):
    """columns of an ngspice `print ... > file` listing (pages and column groups merged) by name"""
    cols, names = {}, None
    for line in open(fn):
        w = line.split()
        if not w or w[0].startswith('-'):
            continue
        if w[0] == 'Index':
            names = w[1:]
            continue
        if names and re.match(r'^\d+$', w[0]) and len(w) == len(names) + 1:
            i = int(w[0])
            for n, v in zip(names, w[1:]):
                cols.setdefault(n, {})[i] = float(v)
    return {n: np.array([d[i] for i in sorted(d)]) for n, d in cols.items()}


def nf_column(cols, d):
    """NF in dB referred to a 290 K source, from a listing of sp bench run folder d. The listing names its NF
    columns by their source temperature (issue 31): nf290 is used as it stands; nft (at the circuit temperature)
    is referred to 290 K with the temperature the bench states in d/results.txt. Nothing else is accepted."""
    if 'nf290' in cols:
        return cols['nf290']
    if 'nft' in cols:
        m = re.search(r'circuit at ([0-9.]+) K', open(f'{d}/results.txt').read())
        if not m:
            sys.exit(f"fit_model: {d}/results.txt states no circuit temperature for its nft column")
        return 10 * np.log10(1 + (10 ** (cols['nft'] / 10) - 1) * float(m.group(1)) / 290)
    sys.exit(f"fit_model: {d}/sp_band.txt has no NF column named by its source temperature (nf290 or nft): "
             f"{[n for n in cols if n.lower().startswith('nf')]}")


def merged(d):
    """full log sweep 0.1-20 GHz with the band's linear points merged in"""
    full = skrf.Network(f'{d}/lna_full.s2p')['0.1-20ghz']
    band = skrf.Network(f'{d}/lna_band.s2p')
    f = np.union1d(full.f, band.f)
    s = np.array([band.s[np.flatnonzero(band.f == x)[0]] if x in band.f else full.s[np.flatnonzero(full.f == x)[0]]
                  for x in f])
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit='hz'), s=s, z0=50), band


def vfit(nw, band, label, rep):
    vf = VectorFitting(nw)
    vf.vector_fit(n_poles_real=2, n_poles_cmplx=8, fit_constant=True, fit_proportional=False)
    if np.any(vf.poles.real >= 0):
        sys.exit(f"fit_model: {label}: unstable pole")
    err = []
    for i, j in ((0, 0), (1, 0), (0, 1), (1, 1)):
        m = vf.get_model_response(i, j, band.f)
        err.append(np.max(np.abs(20 * np.log10(np.abs(m)) - 20 * np.log10(np.abs(band.s[:, i, j])))))
    rep.append(f"| {label} | {len(vf.poles)} | {vf.get_rms_error():.2e} | " + " | ".join(f"{e:.4f}" for e in err) + " |")
    return vf


def first_harmonic(fn, amp, n=512):
    th = 2 * np.pi * np.arange(n) / n
    return 2 * np.mean(fn(amp * np.cos(th)) * np.cos(th))


def fit_nonlinearity(iip3_dbm, ip1db_dbm):
    """u = t + beta t^3, t = A tanh(a/A); a = incident wave (sqrt(W), peak): Pav = a^2/2.
    Small signal c3 = beta - 1/(3 A^2); two-tone IIP3 (per tone, available) = 2/(3|c3|) W."""
    pip3 = 1e-3 * 10 ** (iip3_dbm / 10)
    c3 = -2 / (3 * pip3)
    target = np.sqrt(2 * 1e-3 * 10 ** (ip1db_dbm / 10))

    def p1_amp(A):
        beta = c3 + 1 / (3 * A * A)
        fn = lambda a: A * np.tanh(a / A) + beta * (A * np.tanh(a / A)) ** 3
        lo, hi = 1e-6, 50 * A
        for _ in range(100):   # amplitude where the first-harmonic gain is -1 dB
            mid = np.sqrt(lo * hi)
            g = first_harmonic(fn, mid) / mid
            lo, hi = (mid, hi) if g > 10 ** (-1 / 20) else (lo, mid)
        return lo, beta

    # A from 0.3x to 30x the target amplitude: bisection on log A
    lo, hi = np.log(target * 0.05), np.log(target * 30)
    f_lo = p1_amp(np.exp(lo))[0] - target
    f_hi = p1_amp(np.exp(hi))[0] - target
    if f_lo * f_hi > 0:
        sys.exit(f"fit_model: no tanh+cubic nonlinearity gives IIP3 {iip3_dbm} and IP1dB {ip1db_dbm} dBm")
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        fm = p1_amp(np.exp(mid))[0] - target
        if fm * f_lo > 0:
            lo, f_lo = mid, fm
        else:
            hi = mid
    A = np.exp(0.5 * (lo + hi))
    beta = c3 + 1 / (3 * A * A)
    if beta < -1 / (3 * A * A):
        sys.exit("fit_model: fitted nonlinearity is not monotonic")
    return A, beta


def fit_noise(f, nf_db, tref):
    te = (10 ** (nf_db / 10) - 1) * tref
    x = (f / F0) ** 2
    basis = np.vstack([np.ones_like(x), x, x * x, 1 / x]).T
    # non-negative least squares on relative error (four terms: plain active set by enumeration)
    best = None
    for mask in range(1, 16):
        idx = [i for i in range(4) if mask >> i & 1]
        B = basis[:, idx] / te[:, None]
        c, *_ = np.linalg.lstsq(B, np.ones_like(te), rcond=None)
        if np.any(c < 0):
            continue
        full = np.zeros(4)
        full[idx] = c
        r = np.max(np.abs(basis @ full / te - 1))
        if best is None or r < best[0]:
            best = (r, full)
    return best[1], te


def va_states(vf, tag, inputs, gain_scale):
    """state nodes, their equations and the four outputs y_ij (expressions) of one fitted state"""
    nodes, eqs = [], []
    outs = {(i, j): [] for i in range(2) for j in range(2)}
    for j in range(2):
        u = inputs[j]
        for k, p in enumerate(vf.poles):
            if p.imag == 0:
                x = f"x_{tag}_{j}_{k}"
                nodes.append(x)
                eqs.append(f"I({x}) <+ ddt(V({x}))/W0 - ({p.real / W0:.12e})*V({x}) - ({u});")
            else:
                xr, xi = f"x_{tag}_{j}_{k}r", f"x_{tag}_{j}_{k}i"
                nodes += [xr, xi]
                sg, om = p.real / W0, p.imag / W0
                eqs.append(f"I({xr}) <+ ddt(V({xr}))/W0 - ({sg:.12e})*V({xr}) + ({om:.12e})*V({xi}) - ({u});")
                eqs.append(f"I({xi}) <+ ddt(V({xi}))/W0 - ({om:.12e})*V({xr}) - ({sg:.12e})*V({xi});")
            for i in range(2):
                r = vf.residues[i * 2 + j, k] * (gain_scale if (i, j) == (1, 0) else 1)
                if p.imag == 0:
                    outs[(i, j)].append(f"({r.real / W0:.12e})*V({x})")
                else:
                    outs[(i, j)].append(f"({2 * r.real / W0:.12e})*V({xr}) - ({2 * r.imag / W0:.12e})*V({xi})")
        for i in range(2):
            d = vf.constant_coeff[i * 2 + j] * (gain_scale if (i, j) == (1, 0) else 1)
            outs[(i, j)].append(f"({d.real:.12e})*({u})")
    return nodes, eqs, outs


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--on0', required=True)
    ap.add_argument('--on1', required=True)
    ap.add_argument('--off', required=True)
    ap.add_argument('--op', required=True)
    ap.add_argument('--nl', nargs='+', required=True)
    ap.add_argument('--iref', type=float, default=200e-6)
    ap.add_argument('--out', required=True)
    ap.add_argument('--report')
    ap.add_argument('--plant-gain', type=float, default=0.0)
    a = ap.parse_args()

    rep = ["| state | poles | rms error | max dB err S11 | S21 | S12 | S22 (2.4-5.9 GHz) |", "|---|---|---|---|---|---|---|"]
    fits = {}
    for tag, d in (('on0', a.on0), ('on1', a.on1), ('off', a.off)):
        nw, band = merged(d)
        fits[tag] = vfit(nw, band, tag, rep)

    # noise: NF referred to a 290 K source (nf_column: the listing's column says its temperature)
    band_cols = ngprint(f'{a.on0}/sp_band.txt')
    f = band_cols['frequency']
    nf = nf_column(band_cols, a.on0)
    tref = 290.0
    cn, te = fit_noise(f, nf, tref)
    te_fit = np.array([cn @ [1, (x / F0) ** 2, (x / F0) ** 4, (F0 / x) ** 2] for x in f])
    nf_fit = 10 * np.log10(1 + te_fit / tref)

    nl = rows(a.nl)
    A, beta = fit_nonlinearity(nl['iip3_dbm'], nl['ip1db_dbm'])
    op = rows([a.op])
    idd_on = (op['x_idd_on0_ma'] * 1e-3) - a.iref
    idd_off = (op['x_idd_off_ma'] * 1e-3) - a.iref
    rref = op['x_viref_v'] / a.iref
    gs = 10 ** (a.plant_gain / 20)

    # ---- Verilog-A
    u_on = "u1"
    nodes, eqs, ys = [], [], {}
    for tag, inp in (('on0', (u_on, 'a2')), ('on1', (u_on, 'a2')), ('off', ('a1', 'a2'))):
        n, e, o = va_states(fits[tag], tag, inp, gs if tag != 'off' else 1.0)
        nodes += n
        eqs += e
        ys[tag] = o
    L = []
    L.append("// lna_core_beh: behavioural model of lna_core (AGATE LNA), GENERATED by blocks/lna/views/fit_model.py")
    L.append("// from the transistor-level benches of this make; do not edit. Compile: openvaf lna_core_beh.va")
    L.append("// Valid: 1.2 V, 27 C, iref 200 uA, 50 ohm environment, 0.1-20 GHz (the fitted range).")
    if a.plant_gain:
        L.append(f"// PLANTED MIS-FIT: on-state S21 scaled by {a.plant_gain:+.2f} dB (a check must fail)")
    L.append('`include "disciplines.vams"')
    L.append('`include "constants.vams"')
    L.append("`define W0 %.12e" % W0)
    L.append("module lna_core_beh(rfin, rfout, vdd, vss, gain, bias_en, iref);")
    L.append("inout rfin, rfout, vdd, vss, gain, bias_en, iref;")
    L.append("electrical rfin, rfout, vdd, vss, gain, bias_en, iref;")
    L.append("electrical b1, b2, nn0;")
    for i in range(0, len(nodes), 8):
        L.append("electrical " + ", ".join(nodes[i:i + 8]) + ";")
    L.append("parameter real z0 = 50.0;")
    L.append(f"parameter real asat = {A:.9e};      // nonlinearity: t = asat*tanh(a1/asat)")
    L.append(f"parameter real beta = {beta:.9e};      // u1 = t + beta*t^3")
    L.append(f"parameter real te0 = {cn[0]:.6e};   // input noise temperature terms (K): te0 + te2 (f/5G)^2 + te4 (f/5G)^4")
    L.append(f"parameter real te2 = {cn[1]:.6e};")
    L.append(f"parameter real te4 = {cn[2]:.6e};")
    L.append(f"parameter real tem2 = {cn[3]:.6e};   // (f0/f)^2 term (K)")
    L.append(f"parameter real idd_on = {idd_on:.6e};   // core supply current, bias on (A), at iref_nom")
    L.append(f"parameter real idd_off = {idd_off:.6e};  // core supply current, bias off (A)")
    L.append(f"parameter real iref_nom = {a.iref:.6e};")
    L.append(f"parameter real rref = {rref:.6e};      // iref pin: V(iref)/I(iref) at the operating point")
    L.append("parameter real vsw = 0.03;          // logic input transition width (V)")
    L.append("real W0, a1, a2, t, u1, en, g, iin, y1, y2, wg0, wg1, woff;")
    L.append("analog begin")
    L.append("  W0 = `W0;")
    L.append("  en = 0.5*(1 + tanh((V(bias_en, vss) - 0.5*V(vdd, vss))/vsw));")
    L.append("  g = 0.5*(1 + tanh((V(gain, vss) - 0.5*V(vdd, vss))/vsw));")
    L.append("  wg0 = en*(1 - g); wg1 = en*g; woff = 1 - en;")
    L.append("  // power waves at the RF ports (sqrt(W), referred to z0)")
    L.append("  a1 = V(rfin, vss)/sqrt(z0) - V(b1);")
    L.append("  a2 = V(rfout, vss)/sqrt(z0) - V(b2);")
    L.append("  t = asat*tanh(a1/asat);")
    L.append("  // input-referred noise wave (1 ohm node: V^2/Hz = W/Hz), PSD k (te0 + te2 (f/f0)^2 + te4 (f/f0)^4);")
    L.append("  // the f^2, f^4 terms as flicker_noise with negative exponents (ddt()-shaped noise does not reach")
    L.append("  // ngspice's OSDI noise analysis: seen here)")
    L.append("  I(nn0) <+ V(nn0);")
    L.append("  I(nn0) <+ white_noise(`P_K*te0, \"te0\");")
    L.append(f"  I(nn0) <+ flicker_noise(`P_K*te2/{F0:.6e}/{F0:.6e}, -2, \"te2\");")
    L.append(f"  I(nn0) <+ flicker_noise(`P_K*te4/{F0:.6e}/{F0:.6e}/{F0:.6e}/{F0:.6e}, -4, \"te4\");")
    L.append(f"  I(nn0) <+ flicker_noise(`P_K*tem2*{F0:.6e}*{F0:.6e}, 2, \"tem2\");")
    L.append("  u1 = t + beta*t*t*t + V(nn0);")
    for e in eqs:
        L.append("  " + e)
    for i, bn in ((0, 'b1'), (1, 'b2')):
        terms = []
        for tag, w in (('on0', 'wg0'), ('on1', 'wg1'), ('off', 'woff')):
            s = " + ".join(ys[tag][(i, 0)] + ys[tag][(i, 1)])
            terms.append(f"{w}*({s})")
        L.append(f"  y{i + 1} = " + "\n      + ".join(terms) + ";")
        L.append(f"  I({bn}) <+ V({bn}) - y{i + 1};")
    L.append("  I(rfin, vss) <+ (V(rfin, vss) - 2*sqrt(z0)*V(b1))/z0;")
    L.append("  I(rfout, vss) <+ (V(rfout, vss) - 2*sqrt(z0)*V(b2))/z0;")
    L.append("  iin = V(iref, vss)/rref;")
    L.append("  I(iref, vss) <+ iin;")
    L.append("  I(vdd, vss) <+ en*idd_on*iin/iref_nom + (1 - en)*idd_off;")
    L.append("end")
    L.append("endmodule")
    open(a.out, 'w').write("\n".join(L) + "\n")

    print(f"fit_model: {a.out}: {len(nodes)} state nodes; IIP3 {nl['iip3_dbm']:.2f} / IP1dB {nl['ip1db_dbm']:.2f} dBm"
          f" -> asat {A:.4g} beta {beta:.4g}; Te {cn[0]:.1f} + {cn[1]:.1f} (f/5G)^2 + {cn[2]:.1f} (f/5G)^4 + {cn[3]:.1f} (5G/f)^2 K"
          f" (NF fit max err {np.max(np.abs(nf_fit - nf)):.3f} dB, Tref {tref} K); Idd on {idd_on * 1e3:.3f} mA"
          f" off {idd_off * 1e3:.4f} mA; rref {rref:.0f} ohm" + (f"; PLANTED S21 {a.plant_gain:+.2f} dB" if a.plant_gain else ""))
    if a.report:
        with open(a.report, 'w') as fh:
            fh.write("Vector fit (scikit-rf, started from 2 real + 8 complex poles per state, constant term, 0.1-20 GHz plus the band points);"
                     " error of the fitted rational function against the band Touchstone:\n\n" + "\n".join(rep) + "\n\n")
            fh.write(f"Nonlinearity: asat {A:.4g} sqrt(W), beta {beta:.4g} 1/W for IIP3 {nl['iip3_dbm']:.2f} dBm, "
                     f"IP1dB {nl['ip1db_dbm']:.2f} dBm. Noise: Te = {cn[0]:.1f} + {cn[1]:.1f} (f/5 GHz)^2 + {cn[2]:.1f} (f/5 GHz)^4 + {cn[3]:.1f} (5 GHz/f)^2 K "
                     f"(NF reference {tref} K), fit error {np.max(np.abs(nf_fit - nf)):.3f} dB over 2.4-5.9 GHz.\n")


if __name__ == '__main__':
    main()
