"""Adds EXTBlock (111/0) over the rppd resistors of a GDS that Magic wrote (Magic's IHP output
leaves it out; tool notes, "Layout and flow"). Per resistor: its body (the marker 128/0) and its
heads (GatPoly 5/0 touching the marker) grown by 0.18 um, as the kit's Magic output rule for EXTBLOCK reads, merged
where resistors stand close. Usage: python3 layout/extblock.py FILE.gds (rewrites it)."""
import sys
import klayout.db as db

if len(sys.argv) != 2:
    sys.exit("usage: extblock.py FILE.gds")
path = sys.argv[1]
ly = db.Layout()
ly.read(path)
if len(ly.top_cells()) != 1:
    sys.exit(f"{path}: expected one top cell")
top = ly.top_cell()
poly = db.Region(top.begin_shapes_rec(ly.layer(5, 0)))
mark = db.Region(top.begin_shapes_rec(ly.layer(128, 0)))
if mark.is_empty():
    sys.exit(f"{path}: no rppd (128/0) found")
ext = (poly.interacting(mark) + mark).merged().sized(180).sized(155).sized(-155).merged()
top.shapes(ly.layer(111, 0)).insert(ext)
ly.write(path)
print(f"{path}: EXTBlock over {mark.count()} resistor(s), {ext.count()} shape(s)")
