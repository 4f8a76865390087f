# patch_markers.py -- add the inductor recognition shapes the kit's KLayout LVS needs to a
# spiral GDS written by Magic (Magic writes none of them for our own drawing):
#   IND 27/0 box, IND pin 27/2 where each lead crosses the IND edge, IND text 27/25 LA/LB,
#   TEXT 63/0 "inductor2" inside IND.  Positions come from NAME.geom written by spiral.tcl.
# Also merges the TopMetal2/TopMetal1 pieces Magic splits non-Manhattan shapes into.
# usage: /opt/eda/bin/python patch_markers.py IN.gds NAME.geom OUT.gds
import sys
import klayout.db as db

gin, geom, gout = sys.argv[1:4]
g = {}
for line in open(geom):
    for tok in line.split():
        if '=' in tok:
            k, v = tok.split('=', 1)
            g[k] = v
    if line.startswith(('ind=', 'pinLA=', 'pinLB=')):
        k, v = line.strip().split('=', 1)
        g[k] = [float(x) for x in v.split()]

ly = db.Layout()
ly.read(gin)
top = ly.top_cell()
dbu = ly.dbu

def box(c):
    return db.DBox(c[0], c[1], c[2], c[3])

for ln in (134, 126):
    li = ly.find_layer(ln, 0)
    if li is None:
        continue
    r = db.Region(top.shapes(li)).merged()
    top.shapes(li).clear()
    top.shapes(li).insert(r)

ind = ly.layer(27, 0)
indp = ly.layer(27, 2)
indt = ly.layer(27, 25)
txt = ly.layer(63, 0)
top.shapes(ind).insert(box(g['ind']))
for lab in ('LA', 'LB'):
    b = box(g['pin' + lab])
    top.shapes(indp).insert(b)
    top.shapes(indt).insert(db.DText(lab, db.DTrans(b.center().x, b.center().y)))
ib = box(g['ind'])
top.shapes(txt).insert(db.DText('inductor2', db.DTrans(ib.center().x, ib.center().y)))
ly.write(gout)
print('patch_markers: wrote', gout)
