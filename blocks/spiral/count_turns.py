# count_turns.py -- the project's own inductor turn-count check (the kit's LVS deck compares
# only w, s, d of `inductor` and extracts nr_r as the number of TopMetal2 pieces in the core,
# which is 1 for a continuous spiral).  Counts the TopMetal2 crossings of the ray from the
# IND box centre to its right edge (every turn crosses it once) and prints "turns=N".
# usage: /opt/eda/bin/python count_turns.py X.gds
import sys
import klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1]); top = ly.top_cell()
ind = db.Region(top.begin_shapes_rec(ly.layer(27, 0))).merged()
tm2 = db.Region(top.begin_shapes_rec(ly.layer(134, 0))).merged()
if ind.is_empty():
    print('turns=0'); sys.exit(0)
b = ind.bbox(); c = b.center()
ray = db.Region(db.Box(c.x, c.y - 1, b.right, c.y + 1))
print('turns=%d' % (tm2 & ray).merged().count())
