# Build the DRC contexts of a cell as plain instances, the way a DEF-to-GDS
# stream-out places cells (no Magic hierarchy fill): tap|cell|tap and a
# 2-row x 3-column array with the second row flipped (MX): tap cell cell tap cell tap;
# or the placements of a file (places=, lines "<context> <cell> x y R0|MX|MY|R180 w h":
# the placed box, w x h um, has its lower left at x y).
# klayout -b -r flow/arrays.py -rd cell_gds=.. -rd kit_gds=.. -rd cell=.. -rd out=<dir>
import klayout.db as db

TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
ROW = 2.72
ly = db.Layout()
ly.read(kit_gds)
kit_cells = set(c.name for c in ly.each_cell())
ly.read(cell_gds)
top = ly.cell(cell)
if top is None:
    raise SystemExit("arrays.py: %s not in %s" % (cell, cell_gds))
w = top.dbbox_per_layer(ly.layer(236, 0)).width() if not top.dbbox_per_layer(ly.layer(236, 0)).empty() else None
if not w:
    # Magic writes no prBoundary: the width is the FIXED_BBOX, i.e. the met1 rail length
    rails = db.Region(top.begin_shapes_rec(ly.layer(68, 20)))
    w = rails.bbox().to_dtype(ly.dbu).width()
tap = ly.cell(TAP)
tw = 0.46

def place(parent, child, x, y, flip):
    if flip:
        t = db.DCplxTrans(1, 0, True, db.DVector(x, y + ROW))  # mirror about x, then up a row
    else:
        t = db.DCplxTrans(1, 0, False, db.DVector(x, y))
    parent.insert(db.DCellInstArray(child.cell_index(), t))

def save(name, build):
    c = ly.create_cell(name)
    build(c)
    opt = db.SaveLayoutOptions()
    opt.add_cell(c.cell_index())
    ly.write("%s/%s.gds" % (out, name), opt)

def taps(c):
    place(c, tap, 0, 0, False)
    place(c, top, tw, 0, False)
    place(c, tap, tw + w, 0, False)

def array(c):
    # each row: tap cell cell tap cell tap (an abutting pair, a tap beside every copy)
    for r in range(2):
        y = r * ROW
        x = 0.0
        for item in ("tap", "cell", "cell", "tap", "cell", "tap"):
            place(c, tap if item == "tap" else top, x, y, r == 1)
            x += tw if item == "tap" else w

try:
    places
except NameError:
    places = None
if places:
    # placements from flow/drc_klayout.tcl
    byctx = {}
    for line in open(places):
        f = line.split()
        if f:
            byctx.setdefault(f[0], []).append((f[1], float(f[2]), float(f[3]), f[4], float(f[5]), float(f[6])))
    # mirror about x, about y, both: (rotation, mirror, shift by the box's width, height)
    ORIENT = {"R0": (0, False, 0, 0), "MX": (0, True, 0, 1), "MY": (180, True, 1, 0), "R180": (180, False, 1, 1)}
    for ctx, pl in byctx.items():
        def build(c, pl=pl):
            for name, x, y, o, cw, ch in pl:
                child = top if name == cell else ly.cell(name)
                if child is None:
                    raise SystemExit("arrays.py: no cell %s" % name)
                if o not in ORIENT:
                    raise SystemExit("arrays.py: orientation %s of %s" % (o, name))
                rot, mirror, sx, sy = ORIENT[o]
                t = db.DCplxTrans(1, rot, mirror, db.DVector(x + sx * cw, y + sy * ch))
                c.insert(db.DCellInstArray(child.cell_index(), t))
        save(cell + "_" + ctx, build)
else:
    save(cell + "_taps", taps)
    save(cell + "_array", array)
