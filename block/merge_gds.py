# klayout -b -r block/merge_gds.py -rd lyt=... -rd lefs="a.lef b.lef" -rd def=X.def
#   -rd gds="kit.gds ours.gds ..." -rd top=acc8 -rd out=X.gds
# The DEF read with the platform's LEF/DEF layer map; every LEF macro stub is
# emptied and replaced by the cell of the same name from the GDS files; the
# top's tree is copied into a fresh layout (only the cells used).  Fails if any
# used cell stays empty (no GDS) or if an orphan cell is left.
import pya, sys

tech = pya.Technology()
tech.load(lyt)
opt = tech.load_layout_options
opt.lefdef_config.lef_files = lefs.split()
opt.lefdef_config.map_file = ""
opt.lefdef_config.read_lef_with_def = False
ly = pya.Layout()
ly.read(def_in if 'def_in' in globals() else globals()['def'], opt)
topc = ly.cell(top)
for c in ly.each_cell():
    if c.cell_index() != topc.cell_index() and not c.name.startswith("VIA_") and not c.name.endswith("_DEF_FILL"):
        c.clear()
for g in gds.split():
    ly.read(g)
outl = pya.Layout()
outl.dbu = ly.dbu
t = outl.create_cell(top)
t.copy_tree(ly.cell(top))
# hvtp notches: kit fill and tap cells carry hvtp over their pfet half, so a fill
# in one row and a fill in the next that meet only at a corner (a cell without
# hvtp in the two other quadrants) make a corner touch, which the deck flags
# (hvtp.1/hvtp.2).  Fill one free quadrant with a 0.38 um square at the top level,
# only where it covers no diffusion, tap or poly (no device changes its threshold);
# a notch with no such quadrant is left for the deck to report.
HV, DIFF, TAP, POLY = [outl.layer(l, d) for l, d in ((78, 44), (65, 20), (65, 44), (66, 20))]
hv = pya.Region(t.begin_shapes_rec(HV)).merged(True, 0)
dev = pya.Region(t.begin_shapes_rec(DIFF)) + pya.Region(t.begin_shapes_rec(TAP)) + pya.Region(t.begin_shapes_rec(POLY))
owner = {}
kisses = set()
for i, poly in enumerate(hv.each()):
    for pt in poly.each_point_hull():
        key = (pt.x, pt.y)
        if key in owner and owner[key] != i:
            kisses.add(key)
        owner.setdefault(key, i)
s = int(round(0.38 / outl.dbu))
patched = 0
for (x, y) in sorted(kisses):
    for dx, dy in ((-1, -1), (1, 1), (-1, 1), (1, -1)):
        q = pya.Box(x, y, x + dx * s, y + dy * s)
        qr = pya.Region(q)
        if (qr & hv).is_empty() and (qr & dev).is_empty():
            t.shapes(HV).insert(q)
            patched += 1
            break
print("acc8 merge: %d hvtp corner touches, %d filled" % (len(kisses), patched))
errors = 0
for c in outl.each_cell():
    if c.is_empty():
        print("meterflop: acc8: merge: cell %s has no GDS" % c.name); errors += 1
    elif c.name != top and c.parent_cells() == 0:
        print("meterflop: acc8: merge: orphan cell %s" % c.name); errors += 1
if errors:
    sys.exit(1)
outl.write(out)
print("acc8 merge: %d cells written to %s" % (outl.cells(), out))
