# Density fill of the routed engine on the kit's filler datatype (22), run by KLayout in batch:
#   klayout -zz -r flow/fill.py -rd in_gds=6_final.gds -rd out_gds=filled.gds
# Spaces and widths: SG13G2 layout rules, Activ:filler (5.6), GatPoly:filler (5.9),
# Metal(n):filler (5.18), TopMetal1:filler (5.23), TopMetal2:filler (5.26).
import klayout.db as db

FILL = 22
NAMES = {1: "Activ", 5: "GatPoly", 8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4",
         67: "Metal5", 126: "TopMetal1", 134: "TopMetal2"}
ly = db.Layout()
ly.read(in_gds)  # noqa: F821 (set by -rd)
top = ly.top_cell()
die = top.bbox()


def um(x):
    return int(round(x / ly.dbu))


def shapes(*lds):
    r = db.Region()
    for l, d in lds:
        li = ly.find_layer(l, d)
        if li is not None:
            r += db.Region(top.begin_shapes_rec(li))
    return r.merged()


def grow(r, d):
    return r.sized(um(d))


def band(r, d):
    return r.sized(um(d)) - r.sized(-um(d))


def inside(d):
    return db.Region(die.enlarged(-um(d), -um(d)))


filler = {}


def fill(region, boxes, pitch, space):
    # one pattern on a grid aligned to each polygon of the region (KLayout's enhanced fill);
    # returns the region left for a finer pattern, kept `space` from this one
    cell, holder = ly.create_cell("FILL_PATTERN"), ly.create_cell("FILL_TRIAL")
    for l, b in boxes:
        cell.shapes(ly.layer(l, FILL)).insert(db.DBox(*b))
    left, unfilled = db.Region(), db.Region()
    holder.fill_region(region, cell.cell_index(), cell.bbox(), db.Vector(um(pitch[0]), 0),
                       db.Vector(0, um(pitch[1])), None, left, db.Vector(um(space), um(space)),
                       unfilled, db.Box())
    for l, _ in boxes:
        # a copy: a Region made from an iterator reads the layout lazily
        filler.setdefault(l, db.Region()).insert(holder.begin_shapes_rec(ly.layer(l, FILL)))
    pattern = cell.cell_index()
    ly.delete_cell_rec(holder.cell_index())
    if ly.is_valid_cell_index(pattern):
        ly.delete_cell(pattern)
    return left + unfilled


def density(l):
    return (shapes((l, 0)) + filler.get(l, db.Region())).merged().area() / die.area()


activ, gatpoly, cont = shapes((1, 0)), shapes((5, 0)), shapes((6, 0))
nwell, nbulay, psd = shapes((31, 0)), shapes((32, 0)), shapes((14, 0))
trans = shapes((26, 0))
blocks = shapes((7, 21), (28, 0))  # nSD:block, SalBlock
ok, space = {}, {1: 0.42, 5: 0.8}

# Activ:filler keeps 0.42 from Activ, 1.1 from GatPoly and Cont, 1.0 from NWell and nBuLay
# edges (inside or out), 1.0 from TRANS, 1.5 from PWell:block edges.
ok[1] = (inside(1.1) - grow(activ, 0.42) - grow(gatpoly + cont, 1.1) - band(nwell, 1.0)
         - band(nbulay, 1.0) - grow(trans, 1.0) - band(shapes((46, 21)), 1.5) - shapes((1, 23)))
# GatPoly:filler keeps 1.1 from Activ, GatPoly, Cont, pSD, nSD:block, SalBlock, NWell, nBuLay
# and TRANS; kept out of the wells altogether.
ok[5] = (inside(1.1) - grow(activ + gatpoly + cont + psd + blocks + nwell + nbulay + trans, 1.1)
         - shapes((5, 23)))

# The standard cells' fillers carry dummy Activ and GatPoly, so this fill goes around the core:
# a GatPoly:filler bar across an Activ:filler square (end caps 0.4, GFil.j asks 0.18) where
# both may go, then Activ:filler squares where GatPoly:filler may not.
fill(ok[1] & ok[5], [(1, (0.4, 0.0, 4.6, 4.2)), (5, (0.0, 1.4, 5.0, 2.8))], (5.8, 4.62), 0.8)
left = fill(ok[1] - grow(filler[1] + filler[5], 0.8), [(1, (0.0, 0.0, 3.4, 3.4))], (4.2, 4.2),
            0.42)
fill(left, [(1, (0.0, 0.0, 1.2, 1.2))], (1.62, 1.62), 0.42)

# Metal(n):filler keeps 0.42 from Metal(n) and from other filler, 1.0 from TRANS: 2.4 um
# squares, then 1.2 um ones between the wires, on the sparsest grid that puts the layer 5
# points above its 35 % minimum, or the densest (less floating metal beside the engine's nets).
for l in (8, 10, 30, 50, 67):
    ok[l] = (inside(0.42) - grow(shapes((l, 0), (l, 2)), 0.42) - grow(trans, 1.0)
             - shapes((l, 23), (l, 24), (160, 0)))
    space[l] = 0.42
    for pitch in (3.4, 3.2, 3.0, 2.9):
        filler[l] = db.Region()
        left = fill(ok[l], [(l, (0.0, 0.0, 2.4, 2.4))], (pitch, pitch), 0.42)
        fill(left, [(l, (0.0, 0.0, 1.2, 1.2))], (1.62, 1.62), 0.42)
        if density(l) >= 0.40:
            break
    print(f"fill {NAMES[l]:9s} 2.4 um squares at a pitch of {pitch} um")

# TopMetal(n):filler: 5 to 10 um wide, 3.0 from TopMetal(n) and from other filler, 4.9 from
# TRANS.
for l in (126, 134):
    ok[l] = (inside(3.0) - grow(shapes((l, 0), (l, 2)), 3.0) - grow(trans, 4.9)
             - shapes((l, 23), (l, 24)))
    space[l] = 3.0
    left = fill(ok[l], [(l, (0.0, 0.0, 10.0, 10.0))], (13.0, 13.0), 3.0)
    fill(left, [(l, (0.0, 0.0, 5.0, 5.0))], (8.0, 8.0), 3.0)

# Each polygon of a region has its own grid, so two polygons that nearly touch can bring their
# fill closer than its space: one shape of each such pair goes.  Then every filler inside the
# room its rules leave, on no contact or via, and the densities as the deck counts them (drawn
# and filler merged over the whole layout).
cuts = {1: (6,), 5: (6,), 8: (6, 19), 10: (19, 29), 30: (29, 49), 50: (49, 66), 67: (66, 125),
        126: (125, 133), 134: (133,)}  # Cont, Via1 to Via4, TopVia1 and 2 on either side
errors = 0
out = ly.create_cell("FILL")
top.insert(db.CellInstArray(out.cell_index(), db.Trans()))
for l, name in NAMES.items():
    f = filler[l]
    close = f.space_check(um(space[l])).first_edges()
    dropped = f.interacting(close).count()
    f = filler[l] = f - f.interacting(close)
    e = ((f - ok[l]).count() + f.space_check(um(space[l])).count()
         + (f & shapes(*[(c, 0) for c in cuts[l]])).count())
    errors += e
    out.shapes(ly.layer(l, FILL)).insert(f)
    print(f"fill {name:9s} drawn {100 * shapes((l, 0)).area() / die.area():5.1f} %  "
          f"filler {100 * f.area() / die.area():5.1f} %  density {100 * density(l):5.1f} %  "
          f"({f.count()} shapes, {dropped} dropped, {e} errors)")
if errors:
    raise RuntimeError(f"fill: {errors} filler shapes break their rules")
ly.write(out_gds)  # noqa: F821

# the layout but the filler unchanged, as written
before, after = db.Layout(), db.Layout()
before.read(in_gds)  # noqa: F821
after.read(out_gds)  # noqa: F821
after.delete_cell_rec(after.cell("FILL").cell_index())
for l in filler:
    if before.find_layer(l, FILL) is None:
        after.delete_layer(after.find_layer(l, FILL))
if not db.LayoutDiff().compare(before, after, db.LayoutDiff.Verbose):
    raise RuntimeError("fill: the layout beside the filler changed")
print("fill: the layout beside the filler is unchanged")
