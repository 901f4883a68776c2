# Magic leaves EXTBlock (111/0) out of the rppd resistors that it writes. The
# kit's PCell draws it over the same area as SalBlock (28/0), so it is copied
# from there, in every cell, into the GDS named by -rd gds=PATH.
import sys

import klayout.db as db

path = gds  # noqa: F821 (set by klayout -rd)
layout = db.Layout()
layout.read(path)
salblock = layout.layer(28, 0)
extblock = layout.layer(111, 0)
copied = 0
for cell in layout.each_cell():
    for shape in cell.shapes(salblock).each():
        cell.shapes(extblock).insert(shape)
        copied += 1
if copied == 0:
    # KLayout's batch mode exits with 0 on SystemExit, so the status is set here.
    print(f"extblock.py: no SalBlock in {path}, so no rppd got its EXTBlock", file=sys.stderr)
    sys.exit(1)
layout.write(path)
print(f"extblock.py: {copied} EXTBlock shapes added to {path}")
