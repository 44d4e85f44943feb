import sys

import klayout.db as db

# Magic writes rppd without the EXTBlock marker that the kit's rules expect. It is
# drawn over every PolyRes body, as wide as the salicide block and as long as pSD.
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

source, target = sys.argv[1:3]
layout = db.Layout()
layout.read(source)
top = layout.top_cell()
bodies = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES))).merged()
if bodies.is_empty():
    sys.exit("extblock.py: no rppd body in the layout")
scale = round(1 / layout.dbu)
top.shapes(layout.layer(*EXTBLOCK)).insert(bodies.sized(int(0.2 * scale), int(0.61 * scale)))
layout.write(target)
