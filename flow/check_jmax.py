#!/opt/eda/bin/python
"""check_jmax.py GDS TOPCELL CURRENTS [--nets N1,N2] -- current density of every extracted wire resistor
against the kit's maximum current density (issue 13, deliver 3). klayout.db is the point of Python here.

CURRENTS: flow/check_ir.tcl -cur output (NAME A B R I xa ya xb yb, um). For each resistor whose two end
nodes lie apart (a wire piece, not a via), the metal it stands for is found in the GDS: on every metal
layer, the width of the shape under (or within 1 um of) the line between the two end nodes, across the direction from one
node to the other, sampled at 21 points along the straight line between the nodes (a layer counts when
at least 70 % of them lie on its metal); the layer whose sheet resistance x sum(length / width) is nearest
the resistor's value is taken and the narrowest sampled width carries the current (when none is within a factor 3 the resistor is counted as unresolved and listed). Limits: kit
process specification SG13G2_os_process_spec.pdf, 2.15 Maximum Current Densities (11 years at 105 C;
the check runs at the worst-power corner at 125 C with those figures):
  Metal1: 0.36 mA for w 0.16-0.36 um, else 1 mA/um;  Metal2-5: 0.6 mA for w 0.2-0.3 um, else 2 mA/um;
  TopMetal1 15 mA/um;  TopMetal2 16 mA/um.
Sheet resistances for the layer match: kit typical (2.13: 110, 88, 88, 88, 88, 18, 11 mohm/sq).
A resistor between two nodes at one place is a via stack: the cuts of each via layer within 0.5 um
are counted and the layer with the least capacity (cuts x kit figure: Via1-4 0.4 mA, TopVia1 1.4 mA,
TopVia2 10 mA a cut) carries the current. Wire pieces are tried as the straight line between the
nodes and as the two L shapes.
--nets limits the check to resistors whose node base names are in the list (default: all).
Prints the worst resistors and JMAX: PASS|FAIL (exit 1 on FAIL).
"""
import sys, math, re, os
import multiprocessing as mp
import klayout.db as db

LAYERS = [  # name, gds layer, datatype, Rs (ohm/sq), narrow width limit (um), narrow Imax (mA), Jmax (mA/um)
    ("Metal1", 8, 0, 0.110, 0.36, 0.36, 1.0),
    ("Metal2", 10, 0, 0.088, 0.30, 0.6, 2.0),
    ("Metal3", 30, 0, 0.088, 0.30, 0.6, 2.0),
    ("Metal4", 50, 0, 0.088, 0.30, 0.6, 2.0),
    ("Metal5", 67, 0, 0.088, 0.30, 0.6, 2.0),
    ("TopMetal1", 126, 0, 0.018, 0.0, 0.0, 15.0),
    ("TopMetal2", 134, 0, 0.011, 0.0, 0.0, 16.0),
]


class Bins:
    """A merged layer's polygons binned on a 20 um grid: clipping a probe box against the few polygons whose
    bounding boxes reach its bins gives the same pieces as against the whole layer (the AND is local), without
    a pass over every polygon of the layer for each of the check's ~10^5 probes."""
    G = 20000  # bin pitch in database units (dbu 1 nm: 20 um)

    def __init__(self, region):
        self.polys = list(region.each())
        self.bins = {}
        for i, p in enumerate(self.polys):
            b = p.bbox()
            for ix in range(b.left // self.G, b.right // self.G + 1):
                for iy in range(b.bottom // self.G, b.top // self.G + 1):
                    self.bins.setdefault((ix, iy), []).append(i)

    def clip(self, box):
        idx = set()
        for ix in range(box.left // self.G, box.right // self.G + 1):
            for iy in range(box.bottom // self.G, box.top // self.G + 1):
                idx.update(self.bins.get((ix, iy), ()))
        cand = [self.polys[i] for i in sorted(idx) if self.polys[i].bbox().touches(box)]
        if not cand:
            return []
        return list((db.Region(cand) & db.Region(box)).each())


G = {}


def hold(line):
    """one resistor line of the currents file: ("r", row) held, ("u", entry) unresolved, or None (not held)"""
    regs, VIAS, dbu, nets = G["regs"], G["vias"], G["dbu"], G["nets"]
    if line.startswith("#"):
        return None
    f = line.split()
    if len(f) < 9 or "-" in f[5:9]:
        return None
    nm, na, nb = f[0], f[1], f[2]
    R, I = float(f[3]), float(f[4])
    base = re.sub(r"\.[tn]\d+$", "", na)
    if nets is not None and base not in nets:
        return None
    xa, ya, xb, yb = map(float, f[5:9])
    if abs(I) < 1e-7:
        return None
    if abs(xb - xa) + abs(yb - ya) < 0.3:
        # a via stack (both nodes at one place): cuts of each via layer within 0.5 um of the point;
        # the layer with the fewest cuts carries the current (conservative when layers mix)
        cnt = {}
        pb = db.DBox(xa - 0.5, ya - 0.5, xa + 0.5, ya + 0.5).to_itype(dbu)
        for vname, vr, vimax in VIAS:
            n = len(vr.clip(pb))
            if n:
                cnt[vname] = (n, vimax)
        if not cnt:
            return ("u", (nm, na, nb, R, I))
        vname = min(cnt, key=lambda k: cnt[k][0] * cnt[k][1])
        n, vimax = cnt[vname]
        return ("r", ((abs(I) * 1e3 / (n * vimax), nm, na, nb, vname, float(n), 0.0, R, 0.0, I * 1e3, n * vimax)))
    best = None
    # candidate paths between the two node points: the straight line and the two L shapes
    paths = [[(xa, ya, xb, yb)], [(xa, ya, xb, ya), (xb, ya, xb, yb)], [(xa, ya, xa, yb), (xa, yb, xb, yb)]]
    for path in paths:
        legs = [lg for lg in path if abs(lg[2] - lg[0]) + abs(lg[3] - lg[1]) > 1e-6]
        Ltot = sum(abs(lg[2] - lg[0]) + abs(lg[3] - lg[1]) for lg in legs)
        for name, l, d, rs, wn, imn, jm in LAYERS:
            rest, wmin, hit, tot = 0.0, None, 0, 0
            for (x0, y0, x1, y1) in legs:
                horiz = abs(x1 - x0) >= abs(y1 - y0)
                L = abs(x1 - x0) if horiz else abs(y1 - y0)
                ns = max(3, int(round(21 * (abs(x1 - x0) + abs(y1 - y0)) / Ltot)))
                ws = []
                for k in range(ns):
                    mx = x0 + (x1 - x0) * (k + 0.5) / ns
                    my = y0 + (y1 - y0) * (k + 0.5) / ns
                    # probe across the leg, 0.01 um thick, +-30 um; the piece of metal nearest the
                    # line (within 1 um: Magic's node points sit on tile corners and edges)
                    if horiz:
                        pb = db.DBox(mx - 0.005, my - 30, mx + 0.005, my + 30)
                    else:
                        pb = db.DBox(mx - 30, my - 0.005, mx + 30, my + 0.005)
                    w = None; dbest = 1.0
                    for p in regs[name].clip(pb.to_itype(dbu)):
                        bb = p.bbox().to_dtype(dbu)
                        dd = max(bb.bottom - my, my - bb.top, 0.0) if horiz else max(bb.left - mx, mx - bb.right, 0.0)
                        if dd <= dbest:
                            dbest = dd
                            w = bb.height() if horiz else bb.width()
                    if w:
                        ws.append(w)
                tot += ns; hit += len(ws)
                if ws:
                    rest += rs * L * sum(1.0 / w for w in ws) / len(ws)
                    wmin = min(ws) if wmin is None else min(wmin, min(ws))
            if tot == 0 or hit < 0.7 * tot or rest <= 0:
                continue
            q = abs(math.log(rest / R)) if R > 0 else 99
            if best is None or q < best[0]:
                best = (q, name, wmin, rest, wn, imn, jm, Ltot)
    if best is None or best[0] > math.log(3.0):
        return ("u", (nm, na, nb, R, I))
    q, lname, w, rest, wn, imn, jm, L = best
    imax = imn if w <= wn + 1e-6 else jm * w
    return ("r", ((abs(I) * 1e3 / imax, nm, na, nb, lname, w, L, R, rest, I * 1e3, imax)))


def main():
    a = sys.argv[1:]
    nets = None
    if "--nets" in a:
        i = a.index("--nets")
        nets = set(a[i + 1].split(","))
        del a[i:i + 2]
    resf = label = None
    for opt in ("--res", "--label"):
        if opt in a:
            i = a.index(opt)
            if opt == "--res":
                resf = a[i + 1]
            else:
                label = a[i + 1]
            del a[i:i + 2]
    if (resf is None) != (label is None):
        sys.exit("check_jmax: --res and --label go together")
    gds, top, curf = a
    ly = db.Layout()
    ly.read(gds)
    cell = ly.cell(top)
    dbu = ly.dbu
    regs = {}
    for name, l, d, *_ in LAYERS:
        li = ly.find_layer(l, d)
        r = db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()
        r.merge()
        regs[name] = Bins(r)
    VIAS = []
    for vname, l, d, vimax in (("Via1", 19, 0, 0.4), ("Via2", 29, 0, 0.4), ("Via3", 49, 0, 0.4),
                               ("Via4", 66, 0, 0.4), ("TopVia1", 125, 0, 1.4), ("TopVia2", 133, 0, 10.0)):
        li = ly.find_layer(l, d)
        VIAS.append((vname, Bins(db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()), vimax))
    G.update(regs=regs, vias=VIAS, dbu=dbu, nets=nets)
    lines = [ln for ln in open(curf) if not ln.startswith("#")]
    # the resistors are independent: shared out over the cores this process may use (fork keeps the layers)
    nj = max(1, min(len(os.sched_getaffinity(0)), 8))
    if nj > 1 and len(lines) > 2000:
        with mp.get_context("fork").Pool(nj) as pool:
            res = pool.map(hold, lines, chunksize=200)
    else:
        res = [hold(ln) for ln in lines]
    rows = [r[1] for r in res if r and r[0] == "r"]
    unres = [r[1] for r in res if r and r[0] == "u"]
    nchk = len(rows)
    rows.sort(reverse=True)
    bad = [r for r in rows if r[0] > 1.0]
    for r in rows[:12]:
        if r[6] == 0.0:
            print("  %-8s %-14s %-14s %-9s %3d cuts R %7.3f I %7.3f mA, max %7.3f mA: %5.1f %% %s"
                  % (r[1], r[2], r[3], r[4], int(r[5]), r[7], r[9], r[10], r[0] * 100, "FAIL" if r[0] > 1 else "ok"))
            continue
        print("  %-8s %-14s %-14s %-9s w %6.2f um L %7.1f um R %7.3f (sheet %7.3f) I %7.3f mA, max %7.3f mA: %5.1f %% %s"
              % (r[1], r[2], r[3], r[4], r[5], r[6], r[7], r[8], r[9], r[10], r[0] * 100, "FAIL" if r[0] > 1 else "ok"))
    print("check_jmax: %d wire and via resistors held, %d over the kit limit, %d unresolved (no layer within x3, or no via)"
          % (nchk, len(bad), len(unres)))
    for u in unres[:5]:
        print("  unresolved %s %s-%s R %.3f I %.3g A" % u)
    worst = rows[0][0] * 100 if rows else 0.0
    ok = nchk > 0 and not bad
    print("JMAX: %s worst %.1f %% of the kit limit%s" % ("PASS" if ok else "FAIL", worst,
          "" if nchk else " (nothing held)"))
    if resf and nchk:
        # the worst resistor's current as % of its kit limit, a row for flow/check_spec.tcl (jmax_pct CORNER VALUE)
        with open(resf, "w") as fh:
            fh.write("# check_jmax.py: %d held, %d over the kit limit, %d unresolved\njmax_pct %s %.1f\n"
                     % (nchk, len(bad), len(unres), label, worst))
    sys.exit(0 if ok else 1)


main()
