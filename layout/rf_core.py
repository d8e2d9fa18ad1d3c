# rf_core.py: draws AROW's drawn segment rf_core (cells/rf_core.sp) on IHP SG13G2 and writes
# build/layout/rf_core.gds, one GDS cell per leaf (rf_bitcell, rf_lblpre, rf_merge, rf_wldrv)
# placed in the top cell rf_core.  Devices are the kit's PCells (SG13_dev), one at a time; all
# wiring is drawn here by coordinates.  Run: `make layout` (klayout -zz -r layout/rf_core.py with
# KLAYOUT_PATH at the kit's klayout folder).
#
# Floorplan of the column (x along the word lines, y along the bit-lines, um):
#   bit cell 8.0 x 4.0: read-selects of both ports at x 0.28..1.95 in one ThickGateOx stripe
#   that runs the whole column; data NMOS beside it; the 6T storage on the right.
#   Metal2 runs along the column (LBLB, LBLA, WBL, WBLB), Metal3 along the row (WWL, VSS,
#   RWLB, VDD, RWLA), Metal4 straps join the rows' VDD and VSS in rf_core.
import os
import klayout.db as db

OUT = os.environ.get("RF_CORE_GDS", "build/layout/rf_core.gds")

LAY = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "TGO": (44, 0), "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0),
    "V3": (49, 0), "M4": (50, 0),
    "M1P": (8, 2), "M2P": (10, 2), "M3P": (30, 2), "M4P": (50, 2),
    "M1T": (8, 25), "M2T": (10, 25), "M3T": (30, 25), "M4T": (50, 25),
}

ly = db.Layout()
ly.dbu = 0.001
LI = {k: ly.layer(*v) for k, v in LAY.items()}
LIB = db.Library.library_by_name("SG13_dev")


def um(v):
    return int(round(v * 1000))


def box(x1, y1, x2, y2):
    return db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(LI[layer]).insert(box(x1, y1, x2, y2))


# --- kit PCells, one variant at a time, cached by their parameters
_pc = {}


def pcell(kind, w, l):
    key = (kind, w, l)
    if key not in _pc:
        c = ly.create_cell(kind, "SG13_dev", {"w": w, "l": l, "ng": "1"})
        m1 = sorted(db.Region(c.begin_shapes_rec(LI["M1"])).merged().each(),
                    key=lambda p: p.bbox().left)
        gp = db.Region(c.begin_shapes_rec(LI["GatPoly"])).merged().bbox()
        _pc[key] = (c, m1[0].bbox(), m1[-1].bbox(), gp)
    return _pc[key]


class Dev:
    """A placed PCell transistor (gate vertical); L, R: its left and right M1 pads, G: its poly,
    each as (x1, y1, x2, y2) in um."""

    def __init__(self, cell, kind, w, l, x, y):
        c, pl, pr, gp = pcell(kind, w, l)
        cell.insert(db.CellInstArray(c.cell_index(), db.Trans(um(x), um(y))))
        f = lambda b: (x + b.left / 1000, y + b.bottom / 1000, x + b.right / 1000, y + b.top / 1000)
        self.L, self.R, self.G = f(pl), f(pr), f(gp)

    @staticmethod
    def cx(b):
        return round((b[0] + b[2]) / 2, 3)

    @staticmethod
    def cy(b):
        return round((b[1] + b[3]) / 2, 3)


# --- vias and contacts (sizes from the kit's rules: Cont 0.16, Via1/Via2/Via3 0.19)
def cont_poly(cell, x, y, m1=True):
    """A gate contact centred at (x, y): Cont, GatPoly enclosing by 0.07, Metal1 by 0.05 in y."""
    rect(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect(cell, "GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    if m1:
        rect(cell, "M1", x - 0.08, y - 0.13, x + 0.08, y + 0.13)


def cont_diff(cell, x, y):
    rect(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def via1(cell, x, y, m2="v", m1="v"):
    """Via1 at (x, y) with a Metal1 pad of 0.21 x 0.45 ("v") or 0.45 x 0.21 ("h"), each meeting
    the 0.09 um2 minimum area alone, and a Metal2 landing pad: "v" 0.29 x 0.50 (meets the 0.144
    um2 minimum area alone), "h" 0.50 x 0.29, or None when a Metal2 wire covers it."""
    rect(cell, "V1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    if m1 == "v":
        rect(cell, "M1", x - 0.105, y - 0.225, x + 0.105, y + 0.225)
    elif m1 == "h":
        rect(cell, "M1", x - 0.225, y - 0.105, x + 0.225, y + 0.105)
    _pad(cell, "M2", x, y, m2)


def via2(cell, x, y, m2="v", m3=None):
    rect(cell, "V2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    _pad(cell, "M2", x, y, m2)
    _pad(cell, "M3", x, y, m3)


def via3(cell, x, y, m3=None, m4=None):
    rect(cell, "V3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    _pad(cell, "M3", x, y, m3)
    _pad(cell, "M4", x, y, m4)


def _pad(cell, layer, x, y, kind):
    if kind == "v":
        rect(cell, layer, x - 0.145, y - 0.25, x + 0.145, y + 0.25)
    elif kind == "h":
        rect(cell, layer, x - 0.25, y - 0.145, x + 0.25, y + 0.145)


def label(cell, layer, name, x, y, pin=None):
    """A port: text on the metal's pin layer over a pin shape (pin = box) and the label layer."""
    t = db.Text(name, db.Trans(um(x), um(y)))
    cell.shapes(LI[layer + "P"]).insert(t)
    cell.shapes(LI[layer + "T"]).insert(t)
    if pin:
        rect(cell, layer + "P", *pin)


# =============================================================================================
# rf_bitcell: 8.0 x 4.0 um
# =============================================================================================
BW, BH = 8.0, 4.0
# Metal2 tracks along the column (x centres, 0.20 wide) and Metal3 lines along the row (y)
X_LBLB, X_LBLA, X_WBL, X_WBLB = 0.20, 0.70, 3.70, 7.40
Y_WWL, Y_VSS, Y_RWLB, Y_VDD, Y_RWLA = 0.20, 0.80, 1.33, 2.30, 3.33
TGO_X = (0.28, 1.95)   # read-select stripe: PCell ThickGateOx edges of the HV devices at x 0.55


def draw_bitcell():
    c = ly.create_cell("rf_bitcell")
    # read port stacks: HV read-select (drain LBLx on the left, source Sx on the right) beside
    # the LV data NMOS (Sx on the left, VSS on the right).  The HV devices sit in one ThickGateOx
    # stripe that runs the height of the cell, so the column's 16 read-selects share it.
    mrb = Dev(c, "nmosHV", "0.3u", "0.45u", 0.55, 0.70)
    mra = Dev(c, "nmosHV", "0.3u", "0.45u", 0.55, 2.70)
    rect(c, "TGO", TGO_X[0], 0.0, TGO_X[1], BH)
    mdb = Dev(c, "nmos", "0.6u", "0.13u", 2.22, 0.55)
    mda = Dev(c, "nmos", "0.6u", "0.13u", 2.22, 2.55)
    # 6T: pass and pull-down NMOS on one row, pull-ups above them in the cell's N-well
    mpg1 = Dev(c, "nmos", "0.4u", "0.13u", 3.55, 0.65)
    mpd1 = Dev(c, "nmos", "0.3u", "0.13u", 4.57, 0.65)
    mpd2 = Dev(c, "nmos", "0.3u", "0.13u", 5.72, 0.65)
    mpg2 = Dev(c, "nmos", "0.4u", "0.13u", 6.74, 0.65)
    # pull-ups: poly centred over their pull-downs' poly so each inverter has one gate line
    mpu1 = Dev(c, "pmos", "0.15u", "0.2u", Dev.cx(mpd1.G) - 0.47, 1.75)
    mpu2 = Dev(c, "pmos", "0.15u", "0.2u", Dev.cx(mpd2.G) - 0.47, 1.75)
    rect(c, "NWell", mpu1.L[0] - 0.38, 1.44, mpu2.R[2] + 0.38, 3.08)

    # --- port B: LBLB via a Metal1 jog to its track at the cell's left edge
    rect(c, "M1", X_LBLB - 0.105, 0.705, mrb.L[2], 0.995)
    via1(c, X_LBLB, 0.85, m2=None)
    # SB: read-select source to data NMOS drain
    rect(c, "M1", mrb.R[0], 0.75, mdb.L[2], 0.95)
    # RWLB: gate contact above the read-select, stacked to its Metal3 line
    gx = mrb.G[2] - 0.15
    rect(c, "GatPoly", mrb.G[0], mrb.G[3], mrb.G[2], Y_RWLB + 0.15)
    cont_poly(c, gx, Y_RWLB + 0.01, m1=False)
    via1(c, gx, Y_RWLB)
    via2(c, gx, Y_RWLB, m2=None)
    # --- port A
    via1(c, X_LBLA, Dev.cy(mra.L), m2=None)
    rect(c, "M1", mra.R[0], 2.75, mda.L[2], 2.95)
    rect(c, "GatPoly", mra.G[0], mra.G[3], mra.G[2], Y_RWLA + 0.15)
    cont_poly(c, gx, Y_RWLA + 0.01, m1=False)
    via1(c, gx, Y_RWLA)
    via2(c, gx, Y_RWLA, m2=None)

    # --- QB: one poly net: the data NMOS gates (joined along the column), a poly run to the
    # inverter 1 gate, and the contact at the top of the data-NMOS gate line
    qx0, qx1 = mdb.G[0], mdb.G[2]
    rect(c, "GatPoly", qx0, mdb.G[3], qx1, mda.G[1])
    rect(c, "GatPoly", qx0, mda.G[3], qx1, 3.63)
    rect(c, "GatPoly", qx0, 1.43, mpu1.G[0], 1.56)
    rect(c, "GatPoly", mpu1.G[0], mpd1.G[3], mpu1.G[2], mpu1.G[1])
    cont_poly(c, 2.44, 3.48)
    # inverter 2 output to that contact: up the right of the pull-ups and along the top
    rect(c, "M1", mpd2.R[0], 0.70, mpg2.L[2], 0.90)
    rect(c, "M1", mpd2.R[0], mpd2.R[1], mpu2.R[2], 3.58)
    rect(c, "M1", 2.36, 3.38, mpu2.R[2], 3.58)

    # --- Q: pass 1 drain, pull-down 1 and pull-up 1 drains, to a contact on inverter 2's gate
    rect(c, "GatPoly", mpu2.G[0], mpd2.G[3], mpu2.G[2], mpu2.G[1])
    rect(c, "M1", mpg1.R[0], 0.70, mpd1.L[2], 0.90)
    rect(c, "M1", mpd1.L[0] - 0.05, mpd1.L[1], mpd1.L[2], mpu1.L[3])
    qcx = 6.02
    rect(c, "GatPoly", qcx - 0.15, 1.28, mpd2.G[2], 1.58)
    cont_poly(c, qcx, 1.43)
    rect(c, "M1", mpd1.L[0] - 0.05, 1.32, qcx + 0.08, 1.54)

    # --- WWL: one poly line under the row joins the two pass gates; contact and stack mid-cell
    yw0, yw1 = 0.12, 0.27
    rect(c, "GatPoly", mpg1.G[0], yw0, mpg2.G[2], yw1)
    rect(c, "GatPoly", mpg1.G[0], yw0, mpg1.G[2], mpg1.G[1])
    rect(c, "GatPoly", mpg2.G[0], yw0, mpg2.G[2], mpg2.G[1])
    cont_poly(c, 5.55, 0.195, m1=False)
    via1(c, 5.55, Y_WWL, m2="h", m1="h")
    via2(c, 5.55, Y_WWL, m2=None)

    # --- write bit-lines
    via1(c, X_WBL, Dev.cy(mpg1.L), m2=None)
    via1(c, X_WBLB, Dev.cy(mpg2.R), m2=None)

    # --- VSS: pull-down sources joined, data NMOS sources joined along x 2.80..2.96, a
    # substrate tap beside them, both stacked to the VSS Metal3 line
    rect(c, "M1", mpd1.R[0], mpd1.R[1], mpd2.L[2], mpd2.L[3])
    via1(c, 5.55, Y_VSS, m2=None)
    rect(c, "M2", 5.55 - 0.145, 0.60, 5.55 + 0.145, 1.10)
    via2(c, 5.55, Y_VSS, m2=None)
    rect(c, "M1", mdb.R[0], mdb.R[1], mdb.R[2], mda.R[3])
    via1(c, Dev.cx(mdb.R), Y_VSS)
    via2(c, Dev.cx(mdb.R), Y_VSS, m2=None)
    # p+ substrate tap
    tx, ty = 3.54, 1.95
    rect(c, "Activ", tx - 0.18, ty - 0.18, tx + 0.18, ty + 0.18)
    rect(c, "pSD", tx - 0.36, ty - 0.36, tx + 0.36, ty + 0.36)
    cont_diff(c, tx, ty)
    rect(c, "M1", mdb.R[0], ty - 0.08, tx + 0.08, ty + 0.08)
    rect(c, "M1", tx - 0.08, ty - 0.13, tx + 0.08, ty + 0.13)

    # --- VDD: pull-up sources joined, an n+ well tap above them, stacked to the VDD line
    rect(c, "M1", mpu1.R[0], mpu1.R[1], mpu2.L[2], mpu2.L[3])
    nx, ny = 5.55, 2.64
    rect(c, "M1", nx - 0.105, mpu1.R[1], nx + 0.105, ny + 0.13)
    rect(c, "Activ", nx - 0.18, ny - 0.18, nx + 0.18, ny + 0.18)
    cont_diff(c, nx, ny)
    via1(c, nx, Y_VDD)
    via2(c, nx, Y_VDD, m2=None)

    # --- wires along the column (Metal2) and the row (Metal3), with their port labels
    for name, x in (("LBLB", X_LBLB), ("LBLA", X_LBLA), ("WBL", X_WBL), ("WBLB", X_WBLB)):
        rect(c, "M2", x - 0.10, 0.0, x + 0.10, BH)
        label(c, "M2", name, x, BH / 2, pin=(x - 0.10, 0.0, x + 0.10, BH))
    for name, y in (("WWL", Y_WWL), ("VSS", Y_VSS), ("RWLB", Y_RWLB), ("VDD", Y_VDD),
                    ("RWLA", Y_RWLA)):
        rect(c, "M3", 0.0, y - 0.10, BW, y + 0.10)
        label(c, "M3", name, BW / 2, y, pin=(0.0, y - 0.10, BW, y + 0.10))
    return c


def main():
    bit = draw_bitcell()
    top = ly.create_cell("rf_core")
    for k in range(8):
        top.insert(db.CellInstArray(bit.cell_index(), db.Trans(0, um(k * BH))))
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    ly.write(OUT)
    print("wrote", OUT)


main()
