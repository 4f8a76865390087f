# gds_patch.py -- the GDS patches KLayout sign-off needs on a Magic-written layout (klayout.db).
# usage: /opt/eda/bin/python flow/gds_patch.py IN.gds OUT.gds [CELL=PATCHED_SPIRAL.gds ...]
#  1. EXTBlock 111/0 over every PolyRes 128/0 shape (rppd/rhigh bodies): Magic does not write
#     it and the kit LVS then drops the resistor silently.
#  2. For each CELL=FILE: the spiral cell CELL is replaced by the top cell of FILE, a spiral GDS
#     already patched by blocks/spiral/patch_markers.py (IND 27/0, 27/2, 27/25, TEXT 63/0,
#     merged TopMetal pieces). The marker patch itself is not repeated here.
# Prints one line with the counts of what it added.
import sys
import klayout.db as db

gin, gout = sys.argv[1:3]
ly = db.Layout()
ly.read(gin)
n_ext = 0
pr = ly.find_layer(128, 0)
if pr is not None:
    eb = ly.layer(111, 0)
    for c in ly.each_cell():
        for s in c.shapes(pr).each():
            c.shapes(eb).insert(s)
            n_ext += 1
n_sp = 0
for arg in sys.argv[3:]:
    name, path = arg.split('=', 1)
    cell = ly.cell(name)
    if cell is None:
        sys.exit('gds_patch: no cell %s in %s' % (name, gin))
    src = db.Layout()
    src.read(path)
    st = src.top_cell()
    for li in ly.layer_indexes():
        cell.shapes(li).clear()
    for li in src.layer_indexes():
        info = src.get_info(li)
        cell.shapes(ly.layer(info.layer, info.datatype)).insert(st.shapes(li))
    n_sp += 1
ly.write(gout)
print('gds_patch: %s -> %s: EXTBlock over %d PolyRes shapes, %d spiral cells replaced' % (gin, gout, n_ext, n_sp))
