#!/opt/eda/bin/python
"""Read the lna_core LEF back against the GDS (klayout.db) and the schematic's pins, and fail on any disagreement:
  - the same pin names (LEF PIN vs GDS top-cell texts on a pin shape vs the schematic's pins);
  - every pin's DIRECTION and USE equal to what the pin is in the drawn schematic (PINS: the output of
    blocks/lna/sch/pins.tcl, "name direction role"; issue 32): DIRECTION INPUT/OUTPUT/INOUT as the schematic's
    ipin/opin/iopin; USE POWER for the supply pin, GROUND for the ground pin, SIGNAL or ANALOG for a signal pin
    (the schematic does not tell analog from digital signals, so either signal USE is accepted);
  - each pin on the GDS pin's layer, and each GDS pin shape inside the LEF pin's rectangles (a moved pin fails);
  - the outline (ORIGIN, SIZE) equal to the GDS bounding box within 5 nm;
  - OBS on every routing layer the GDS draws, and all drawn metal of each layer covered by OBS or that layer's pins.
usage: check_lef.py LEF GDS TOPCELL PINS"""
import sys

import klayout.db as db

sys.path.insert(0, __import__('os').path.dirname(__file__))
from lefio import gds_view, read_lef  # noqa: E402

TOL = 0.005
if len(sys.argv) != 5:
    sys.exit("usage: check_lef.py LEF GDS TOPCELL PINS (PINS: tclsh blocks/lna/sch/pins.tcl > PINS)")
lef, gds, top, pinsf = sys.argv[1:5]
# what each pin is, from the schematic: name -> (DIRECTION, role)
sch = {w[0]: (w[1], w[2]) for w in (line.split() for line in open(pinsf)) if len(w) == 3}
USE = {'supply': {'POWER'}, 'ground': {'GROUND'}, 'signal': {'SIGNAL', 'ANALOG'}}
if not sch or any(d not in ('INPUT', 'OUTPUT', 'INOUT') or r not in USE for d, r in sch.values()):
    sys.exit(f"check_lef: ERROR {pinsf} is not a pin list of pins.tcl (name INPUT|OUTPUT|INOUT supply|ground|signal)")
ROLE = {'supply': 'the supply', 'ground': 'the ground', 'signal': 'a signal'}
m = read_lef(lef)
bbox, regions, gpins, dbu = gds_view(gds, top)
bad = []
if m['name'] != top:
    bad.append(f"macro {m['name']} is not {top}")
lp, gp = set(m['pins']), set(gpins)
for p in sorted(gp - lp):
    bad.append(f"missing pin {p}: in the GDS, not in the LEF")
for p in sorted(lp - gp):
    bad.append(f"extra pin {p}: in the LEF, not a pin of the GDS")
for p in sorted(set(sch) - lp):
    bad.append(f"missing pin {p}: a pin of the schematic, not in the LEF")
for p in sorted(lp - set(sch)):
    bad.append(f"extra pin {p}: in the LEF, not a pin of the schematic")
nsense = 0
for p in sorted(lp & set(sch)):
    lpin, (sdir, role) = m['pins'][p], sch[p]
    if lpin['dir'] != sdir:
        bad.append(f"pin {p}: DIRECTION {lpin['dir']}, but the schematic draws {p} as {sdir}")
    if lpin['use'] not in USE[role]:
        bad.append(f"pin {p}: USE {lpin['use']}, but the schematic's {p} is {ROLE[role]} (USE {' or '.join(sorted(USE[role]))})")
    nsense += 1
for p in sorted(lp & gp):
    lpin = m['pins'][p]
    for layer, boxes in gpins[p]:
        rects = [db.DBox(*r[1:]) for r in lpin['rects'] if r[0] == layer]
        if not rects:
            bad.append(f"pin {p}: GDS pin on {layer}, LEF pin on {sorted({r[0] for r in lpin['rects']})}")
            continue
        for b in boxes:
            if not any(r.enlarged(TOL, TOL).contains(b.p1) and r.enlarged(TOL, TOL).contains(b.p2) for r in rects):
                bad.append(f"pin {p}: GDS pin shape {b} not inside the LEF pin rectangles (moved pin)")
if m['origin'] is None or m['size'] is None:
    bad.append("no ORIGIN/SIZE")
else:
    x0, y0 = -m['origin'][0], -m['origin'][1]
    lb = (x0, y0, x0 + m['size'][0], y0 + m['size'][1])
    gb = (bbox.left, bbox.bottom, bbox.right, bbox.top)
    d = max(abs(a - b) for a, b in zip(lb, gb))
    if d > TOL:
        bad.append(f"outline {lb} differs from the GDS bounding box {gb} by {d:.3f} um")
obs_layers = {r[0] for r in m['obs']}
for layer, reg in regions.items():
    if layer not in obs_layers:
        bad.append(f"no OBS on {layer}, which the GDS uses")
        continue
    cover = db.Region()
    for r in m['obs'] + [pr for p in m['pins'].values() for pr in p['rects']]:
        if r[0] == layer:
            cover.insert(db.DBox(*r[1:]).to_itype(dbu))
    left = reg - cover
    if not left.is_empty():
        bad.append(f"{layer}: {left.area() * dbu * dbu:.3f} um2 of drawn metal outside OBS and pins, e.g. {left.bbox().to_dtype(dbu)}")
n = len(lp & gp)
print(f"check_lef: {lef}: {len(lp)} LEF pins, {len(gp)} GDS pins, {len(sch)} schematic pins; {n} compared with the GDS, "
      f"{nsense} DIRECTION/USE with the schematic ({', '.join(f'{p} {d} {r}' for p, (d, r) in sch.items())}); outline "
      f"{m['size'][0] if m['size'] else 0:.2f} x {m['size'][1] if m['size'] else 0:.2f} um; OBS layers {sorted(obs_layers)}")
for b in bad:
    print("check_lef: FAIL " + b)
if bad:
    sys.exit(1)
print("check_lef: PASS (pin names, DIRECTION and USE against the schematic, layers, shapes, outline, obstruction cover)")
