#!/opt/eda/bin/python
"""Core area of a laid-out block: bounding box of TOPCELL in GDS, written as a results line.
usage: /opt/eda/bin/python flow/gds_area.py GDS TOPCELL [ROW]  ->  'core_area_mm2 any <mm2>'"""
import sys
import klayout.db as db

if len(sys.argv) < 3:
    sys.exit("usage: gds_area.py GDS TOPCELL [ROW]")
gds, top = sys.argv[1], sys.argv[2]
row = sys.argv[3] if len(sys.argv) > 3 else "core_area_mm2"
ly = db.Layout()
ly.read(gds)
cell = ly.cell(top)
if cell is None:
    sys.exit(f"gds_area: no cell {top} in {gds}")
b = cell.dbbox()
if b.empty():
    sys.exit(f"gds_area: cell {top} in {gds} is empty")
print(f"# {top}: {b.width():.2f} x {b.height():.2f} um bounding box")
print(f"{row} any {b.width() * b.height() * 1e-6:.5f}")
