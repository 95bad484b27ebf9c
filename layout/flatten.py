"""Flattens the drawn unit for its extraction: python3 layout/flatten.py IN.gds OUT.gds"""
import sys

try:
    import klayout.db as db
except ImportError:
    sys.exit("flatten.py: no klayout module in this Python (PYTHON_EXE)")

if len(sys.argv) != 3:
    sys.exit("usage: flatten.py IN.gds OUT.gds")
ly = db.Layout()
ly.read(sys.argv[1])
if len(ly.top_cells()) != 1:
    sys.exit(f"flatten.py: {sys.argv[1]}: expected one top cell")
top = ly.top_cell()
# only the top cell's labels name nets: the device cells' own pin labels would rename them
for cell in ly.each_cell():
    if cell.cell_index() != top.cell_index():
        for layer in ly.layer_indexes():
            if ly.get_info(layer).datatype in (2, 25):  # pin and text purposes
                cell.shapes(layer).clear()
top.flatten(-1, True)
ly.write(sys.argv[2])
print(f"{sys.argv[2]}: {top.name} flattened")
