# rf_core.py: AROW's drawn segment rf_core, one GDS cell per leaf, from the kit's PCells.
# Coordinates in um, x along the word lines: Metal2 and Metal4 run along the column, Metal3
# along the row; the row-0 driver stands beside the column, mirrored in y.
import os
import klayout.db as db

OUT = os.environ.get("RF_CORE_GDS", "build/layout/rf_core.gds")

LAY = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "TGO": (44, 0), "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0),
    "V3": (49, 0), "M4": (50, 0), "V4": (66, 0), "M5": (67, 0),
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


class Fingers:
    """A multi-finger PCell transistor (gates vertical) with its own wiring: the fingers' gates
    joined by a poly bar above the active with the gate contact over the first (source) pad,
    the sources (even pads) joined by a Metal1 comb below the active, the drains (odd pads)
    by a comb above the poly bar.  S, D: the combs, G: the gate contact's Metal1, as boxes."""

    def __init__(self, cell, kind, w, l, ng, x, y):
        wf = w / ng
        c = ly.create_cell(kind, "SG13_dev", {"w": "%gu" % w, "l": "%gu" % l, "ng": str(ng)})
        cell.insert(db.CellInstArray(c.cell_index(), db.Trans(um(x), um(y))))
        pads = sorted((p.bbox() for p in db.Region(c.begin_shapes_rec(LI["M1"])).merged().each()),
                      key=lambda b: b.left)
        act = db.Region(c.begin_shapes_rec(LI["Activ"])).merged().bbox()
        polys = sorted((p.bbox() for p in db.Region(c.begin_shapes_rec(LI["GatPoly"])).merged().each()),
                       key=lambda b: b.left)
        self.pads = [(x + b.left / 1000, y + b.bottom / 1000, x + b.right / 1000, y + b.top / 1000)
                     for b in pads]
        self.act = (x + act.left / 1000, y + act.bottom / 1000, x + act.right / 1000, y + act.top / 1000)
        a = self.act
        p0, p1 = polys[0], polys[-1]
        # gate bar and contact
        rect(cell, "GatPoly", a[0], a[3] + 0.10, x + p1.right / 1000, a[3] + 0.48)
        gx = (self.pads[0][0] + self.pads[0][2]) / 2
        rect(cell, "Cont", gx - 0.08, a[3] + 0.25, gx + 0.08, a[3] + 0.41)
        self.G = (gx - 0.08, a[3] + 0.20, gx + 0.08, a[3] + 0.84)
        rect(cell, "M1", *self.G)
        # source comb below, drain comb above
        src, drn = self.pads[0::2], self.pads[1::2]
        self.S = (src[0][0], a[1] - 0.45, src[-1][2], a[1] - 0.25)
        rect(cell, "M1", *self.S)
        for p in src:
            rect(cell, "M1", p[0], a[1] - 0.45, p[2], p[3])
        self.D = (drn[0][0], a[3] + 0.64, drn[-1][2], a[3] + 0.84)
        rect(cell, "M1", *self.D)
        for p in drn:
            rect(cell, "M1", p[0], p[1], p[2], a[3] + 0.84)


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


def drop(cell, x, y_term, y_track, m1="h", via_2=True, up=None):
    """A terminal at (x, y_term) on Metal1 taken to a Metal3 track at y_track: Via1, a Metal2
    run along y (0.20 wide, at least 0.72 long for the minimum area, grown on the terminal's
    side so it never passes its track by more than the via's endcap), Via2."""
    via1(cell, x, y_term, m2=None, m1=m1)
    if via_2:
        via2(cell, x, y_track, m2=None)
    if up is None:
        up = y_term <= y_track
    if up:
        y0, y1 = min(y_term - 0.145, y_track + 0.145 - 0.72), y_track + 0.145
    else:
        y0, y1 = y_track - 0.145, max(y_term + 0.145, y_track - 0.145 + 0.72)
    rect(cell, "M2", x - 0.10, y0, x + 0.10, y1)


def track(cell, y, x0, x1):
    """A Metal3 track along x, 0.20 wide, ending 0.145 past its outermost vias, at least 0.72
    long (the minimum area)."""
    x0, x1 = x0 - 0.145, x1 + 0.145
    if x1 - x0 < 0.72:
        x0, x1 = (x0 + x1) / 2 - 0.36, (x0 + x1) / 2 + 0.36
    rect(cell, "M3", x0, y - 0.10, x1, y + 0.10)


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
# the driver's x in rf_core, beside the column
XD_OFF = 7.9
# Metal2 tracks along the column (x centres, 0.20 wide) and Metal3 lines along the row (y)
X_LBLB, X_LBLA, X_WBL, X_WBLB = 0.20, 0.70, 3.70, 7.40
# Metal4 supply straps of rf_core along the column (and through the driver)
X_VDD4, X_VSS4 = 7.20, 7.70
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

    # --- port B: LBLB via a Metal1 jog to its track at the cell's left edge, on Metal4 so
    # that port A's LBLA (Metal2, 0.3 um beside it) does not couple to it: on two Metal2
    # tracks LBLA had 5.1 fF of its 11 fF to LBLB (`signoff extract signoff/rf_core.toml
    # rf_core` on the first cut; 1.0 fF of 7.9 fF on Metal4)
    rect(c, "M1", X_LBLB - 0.105, 0.705, mrb.L[2], 0.995)
    via1(c, X_LBLB, 0.85)
    via2(c, X_LBLB, 0.85, m2=None)
    rect(c, "M3", X_LBLB - 0.145, 0.705, X_LBLB + 0.355, 0.995)
    via3(c, X_LBLB, 0.85)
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
    for name, x in (("LBLA", X_LBLA), ("WBL", X_WBL), ("WBLB", X_WBLB)):
        rect(c, "M2", x - 0.10, 0.0, x + 0.10, BH)
        label(c, "M2", name, x, BH / 2, pin=(x - 0.10, 0.0, x + 0.10, BH))
    rect(c, "M4", X_LBLB - 0.10, 0.0, X_LBLB + 0.10, BH)
    label(c, "M4", "LBLB", X_LBLB, BH / 2, pin=(X_LBLB - 0.10, 0.0, X_LBLB + 0.10, BH))
    for name, y in (("WWL", Y_WWL), ("VSS", Y_VSS), ("RWLB", Y_RWLB), ("VDD", Y_VDD),
                    ("RWLA", Y_RWLA)):
        # the VSS line starts clear of LBLB's Metal3 landing
        x0 = 2.50 if name == "VSS" else 0.0
        rect(c, "M3", x0, y - 0.10, BW, y + 0.10)
        label(c, "M3", name, BW / 2, y, pin=(x0, y - 0.10, BW, y + 0.10))
    return c



# =============================================================================================
# rf_lblpre: 8.0 x 3.6 um, above the column; LBL continues the bit cells' LBLA track (x 0.70)
# =============================================================================================
PH = 3.6


def draw_lblpre():
    c = ly.create_cell("rf_lblpre")
    # keeper inverter: MIN under MIP, one gate line (LBL)
    mn = Dev(c, "nmos", "0.15u", "0.13u", 2.40, 0.60)
    mp = Dev(c, "pmos", "0.15u", "0.13u", 2.40, 1.60)
    # precharge PMOS (left pad LBL, right pad VDD) and the HV keeper (left LBL, right VDD)
    mpc = Dev(c, "pmos", "0.5u", "0.13u", 3.75, 1.60)
    mk = Dev(c, "pmosHV", "0.3u", "0.8u", 5.45, 1.60)
    rect(c, "NWell", mp.L[0] - 0.38, 1.25, 7.85, PH)
    # LBL: gate contact of the inverter left of its gate line, on Metal2 to the track
    rect(c, "GatPoly", mn.G[0], mn.G[3], mn.G[2], mp.G[1])
    cont_poly(c, 2.68, 1.25)
    rect(c, "GatPoly", 2.68, 1.10, mn.G[2], 1.40)
    via1(c, 2.50, 1.25, m2=None, m1="h")
    rect(c, "M2", X_LBLA - 0.10, 0.0, X_LBLA + 0.10, PH)
    rect(c, "M2", X_LBLA - 0.10, 1.15, 4.00, 1.35)
    rect(c, "M2", 3.80, 1.15, 4.00, 1.95)
    via1(c, Dev.cx(mpc.L), 1.80, m2=None, m1="h")
    rect(c, "M2", 3.80, 1.70, Dev.cx(mk.L) + 0.145, 1.90)
    via1(c, Dev.cx(mk.L), 1.80, m2=None, m1="h")
    # p+ implant bridged between the inverter and precharge PMOS (pSD space)
    rect(c, "pSD", mp.L[0] - 0.25, 1.375, mpc.R[2] + 0.25, 2.125)
    # KB: inverter drains, and under the precharge PMOS to the keeper's gate contact
    rect(c, "M1", mn.R[0], mn.R[1], mn.R[2], mp.R[3])
    kx = Dev.cx(mk.G)
    rect(c, "GatPoly", kx - 0.15, 1.00, kx + 0.15, mk.G[1] + 0.01)
    cont_poly(c, kx, 1.15, m1=False)
    rect(c, "M1", mn.R[0], 1.05, kx + 0.21, 1.25)
    # PCHLB: contact on a poly tab left of the precharge gate, above its active, to Metal3
    rect(c, "GatPoly", 3.70, mpc.G[3] - 0.01, mpc.G[2], 2.67)
    cont_poly(c, 3.85, 2.52)
    via1(c, 3.85, 2.52)
    via2(c, 3.85, 2.52, m2=None)
    # VDD: inverter, precharge and keeper sources up to a Metal1 rail, an n+ well tap
    for p in (mp.L, mpc.R, mk.R):
        rect(c, "M1", p[0], p[1], p[2], 3.40)
    rect(c, "M1", mp.L[0], 3.20, mk.R[2], 3.40)
    nx, ny = 3.20, 2.95
    rect(c, "Activ", nx - 0.18, ny - 0.18, nx + 0.18, ny + 0.18)
    cont_diff(c, nx, ny)
    rect(c, "M1", nx - 0.08, ny - 0.13, nx + 0.08, 3.40)
    via1(c, 5.50, 3.30, m1="h")
    via2(c, 5.50, 3.30, m2=None)
    # VSS: inverter source down to the VSS line, a p+ tap beside it
    via1(c, Dev.cx(mn.L), 0.45)
    via2(c, Dev.cx(mn.L), 0.45, m2=None)
    tx, ty = 1.60, 0.75
    rect(c, "Activ", tx - 0.18, ty - 0.18, tx + 0.18, ty + 0.18)
    rect(c, "pSD", tx - 0.36, ty - 0.36, tx + 0.36, ty + 0.36)
    cont_diff(c, tx, ty)
    rect(c, "M1", tx - 0.08, 0.67, mn.L[2], 0.83)
    rect(c, "M1", tx - 0.08, ty - 0.13, tx + 0.08, ty + 0.13)
    label(c, "M2", "LBL", X_LBLA, 0.5, pin=(X_LBLA - 0.10, 0.0, X_LBLA + 0.10, PH))
    for name, y in (("VSS", 0.45), ("PCHLB", 2.52), ("VDD", 3.30)):
        rect(c, "M3", 0.0, y - 0.10, BW, y + 0.10)
        label(c, "M3", name, BW / 2, y, pin=(0.0, y - 0.10, BW, y + 0.10))
    return c


# =============================================================================================
# rf_merge: 8.0 x 3.8 um, above rf_lblpre; LBL0 continues the LBL track (x 0.70)
# =============================================================================================
MH = 3.8
X_GBL = 5.71


def draw_merge():
    c = ly.create_cell("rf_merge")
    # NAND2 pull-down stack on one active: N | LBL0 | NX | LBL1 | VSS (the PCells abut on NX)
    mn0 = Dev(c, "nmos", "0.15u", "0.13u", 2.40, 0.60)
    mn1 = Dev(c, "nmos", "0.15u", "0.13u", 2.97, 0.60)
    # pull-ups: MP0 (left pad VDD, right N) over LBL0's gate, MP1 (left N, right VDD)
    mp0 = Dev(c, "pmos", "0.3u", "0.13u", 2.43, 1.70)
    mp1 = Dev(c, "pmos", "0.3u", "0.13u", 3.45, 1.70)
    # GBL pull-down: left pad VSS, right GBL
    mpd = Dev(c, "nmos", "1.0u", "0.13u", 5.05, 0.40)
    rect(c, "NWell", mp0.L[0] - 0.38, 1.39, mp1.R[2] + 0.38, 3.62)
    # NX: shared diffusion; its Metal1 pad grown to the minimum area
    rect(c, "M1", mn0.R[0], 0.30, mn0.R[2], mn0.R[3])
    # LBL0 gate line, contact above MP0, Metal2 to the track
    rect(c, "GatPoly", mn0.G[0], mn0.G[3], mn0.G[2], mp0.G[1])
    g0 = Dev.cx(mp0.G)
    rect(c, "GatPoly", mp0.G[0], mp0.G[3] - 0.01, mp0.G[2], 2.40)
    cont_poly(c, g0, 2.32)
    via1(c, g0, 2.45, m2=None)
    rect(c, "M2", X_LBLA - 0.10, 0.0, X_LBLA + 0.10, 2.55)
    rect(c, "M2", X_LBLA - 0.10, 2.35, g0 + 0.145, 2.55)
    # LBL1 gate: dog-leg from the stack's second gate to MP1's, contact above MP1, to Metal3
    rect(c, "GatPoly", mn1.G[0], mn1.G[3], mn1.G[2], 1.33)
    rect(c, "GatPoly", mn1.G[0], 1.20, mp1.G[2], 1.33)
    rect(c, "GatPoly", mp1.G[0], 1.20, mp1.G[2], mp1.G[1])
    g1 = Dev.cx(mp1.G)
    rect(c, "GatPoly", mp1.G[0], mp1.G[3] - 0.01, mp1.G[2], 2.40)
    cont_poly(c, g1, 2.32)
    via1(c, g1, 2.45)
    via2(c, g1, 2.45, m2=None)
    rect(c, "M3", g1 - 0.50, 2.35, g1 + 0.50, 2.55)
    # N: stack top, both pull-up drains, to the pull-down's gate contact above it
    rect(c, "M1", mn0.L[0], mn0.L[1], mn0.L[2], 1.35)
    rect(c, "M1", mn0.L[0], 1.15, 4.85, 1.35)
    rect(c, "M1", mp0.R[0], 1.15, mp0.R[2], mp0.R[3])
    rect(c, "M1", mp1.L[0], 1.15, mp1.L[2], mp1.L[3])
    gx = Dev.cx(mpd.G)
    rect(c, "GatPoly", mpd.G[0], mpd.G[3] - 0.01, mpd.G[2], 1.85)
    cont_poly(c, gx, 1.70)
    rect(c, "M1", 4.65, 1.15, 4.85, 1.80)
    rect(c, "M1", 4.65, 1.60, gx + 0.08, 1.80)
    # GBL: drain to its Metal2 pin line
    via1(c, X_GBL, 0.90, m2=None)
    rect(c, "M2", X_GBL - 0.10, 0.65, X_GBL + 0.10, MH)
    # VSS: stack source and pull-down source, stacked to the VSS line; p+ tap with its own stack
    rect(c, "M1", mn1.R[0], 0.65, mpd.L[2], 0.85)
    via1(c, 4.30, 0.75, m1="h")
    via2(c, 4.30, 0.75, m2=None)
    tx, ty = 1.60, 0.75
    rect(c, "Activ", tx - 0.18, ty - 0.18, tx + 0.18, ty + 0.18)
    rect(c, "pSD", tx - 0.36, ty - 0.36, tx + 0.36, ty + 0.36)
    cont_diff(c, tx, ty)
    via1(c, tx, ty)
    via2(c, tx, ty, m2=None)
    # VDD: outer pull-up pads to a Metal1 rail with an n+ well tap, stacked to the VDD line
    rect(c, "M1", 1.90, 1.75, mp0.L[2], 1.95)
    rect(c, "M1", 1.90, 1.75, 2.10, 3.30)
    rect(c, "M1", mp1.R[0], mp1.R[1], 4.46, mp1.R[3])
    rect(c, "M1", 4.30, 1.75, 4.46, 3.30)
    rect(c, "M1", 1.90, 3.10, 4.46, 3.30)
    nx, ny = 3.30, 3.20
    rect(c, "Activ", nx - 0.18, ny - 0.18, nx + 0.18, ny + 0.18)
    cont_diff(c, nx, ny)
    via1(c, 2.00, 3.20, m2="h")
    via2(c, 2.00, 3.20, m2=None)
    label(c, "M2", "LBL0", X_LBLA, 0.5, pin=(X_LBLA - 0.10, 0.0, X_LBLA + 0.10, 2.55))
    label(c, "M2", "GBL", X_GBL, 3.0, pin=(X_GBL - 0.10, 0.65, X_GBL + 0.10, MH))
    label(c, "M3", "LBL1", g1, 2.45, pin=(g1 - 0.50, 2.35, g1 + 0.50, 2.55))
    for name, y in (("VSS", 0.75), ("VDD", 3.20)):
        rect(c, "M3", 0.0, y - 0.10, BW, y + 0.10)
        label(c, "M3", name, BW / 2, y, pin=(0.0, y - 0.10, BW, y + 0.10))
    return c


# =============================================================================================
# rf_wldrv: the row-0 read word-line driver, in rows of device groups.  Each terminal drops on
# Metal2 to a Metal3 track of its net in the next channel (drains, gates, taps up; sources
# down); Metal4 risers join a net's tracks across channels.
# =============================================================================================
# name: (PCell, W um, L um, fingers, drain, gate, source); the schematic's sizes (W, L) with
# the fingers chosen for the 8 um width
DRV = {
    "D1P": ("pmos", 0.6, 0.13, 1, "RSD1", "RS", "VDD"),
    "D1N": ("nmos", 0.8, 0.13, 1, "RSD1", "RS", "VSS"),
    "CD1": ("nmos", 0.6, 0.6, 1, "VSS", "RSD1", "VSS"),
    "D2P": ("pmos", 2.4, 0.13, 1, "RSD", "RSD1", "VDD"),
    "CD": ("nmos", 1.5, 1, 1, "VSS", "RSD", "VSS"),
    "D2N": ("nmos", 0.6, 0.13, 1, "RSD", "RSD1", "VSS"),
    "I1Q": ("pmos", 4, 0.13, 2, "RSM", "RS", "VDD"),
    "CM": ("nmos", 1, 1, 1, "VSS", "RSM", "VSS"),
    "I1P": ("pmos", 3, 0.13, 2, "RSB", "RSD", "RSM"),
    "I1N": ("nmos", 2, 0.13, 1, "RSB", "RS", "VSS"),
    "I1M": ("nmos", 0.3, 0.13, 1, "RSB", "RSD", "VSS"),
    "I2P": ("pmos", 2, 0.13, 1, "RSBN", "RS", "VDD"),
    "I2N": ("nmos", 1, 0.13, 1, "RSBN", "RS", "VSS"),
    "EP": ("pmos", 1, 0.13, 1, "E", "RSD", "VDD"),
    "EN": ("nmos", 1, 0.13, 1, "E", "RSD", "VSS"),
    "M7": ("pmosHV", 20, 0.4, 5, "RWL", "RSB", "X"),
    "MN": ("nmosHV", 8, 0.45, 4, "RWL", "RSBN", "VSS"),
    "MGP": ("pmosHV", 4, 0.4, 2, "G5", "E", "X"),
    "MGN": ("nmosHV", 6, 0.45, 2, "G5", "RSB", "VSS"),
    "M5": ("pmosHV", 24, 0.4, 6, "X", "G5", "VDD"),
    "FP1": ("pmos", 0.5, 0.13, 1, "EF", "RS", "VDD"),
    "FP2": ("pmos", 0.5, 0.13, 1, "EF", "RSD", "VDD"),
    "FN1": ("nmos", 2, 0.13, 1, "EF", "RSD", "FM"),
    "FN2": ("nmos", 2, 0.13, 1, "FM", "RS", "VSS"),
    "EBP": ("pmos", 6, 0.13, 1, "EB", "EF", "VDD"),
    "EBN": ("nmos", 0.5, 0.13, 1, "EB", "EF", "VSS"),
    "PP": ("pmos", 0.5, 0.13, 1, "P", "EB", "VDD"),
    "PK": ("pmos", 0.15, 1, 1, "P", "GY", "VDD"),
    "GP1": ("pmos", 0.5, 0.13, 1, "GY", "EB", "VDD"),
    "GP2": ("pmos", 3, 0.13, 1, "GY", "P", "VDD"),
    "GN1": ("nmos", 4, 0.13, 1, "GN", "EB", "VSS"),
    "GN2": ("nmos", 1, 0.13, 1, "GY", "P", "GN"),
    "CGY": ("nmos", 0.6, 0.6, 1, "VSS", "GY", "VSS"),
    "CP": ("nmos", 0.6, 0.6, 1, "VSS", "P", "VSS"),
    "MPY": ("pmos", 2, 0.13, 1, "Y", "GY", "VDD"),
    "MNY": ("nmos", 2, 0.13, 1, "Y", "EF", "VSS"),
    "CB": ("pmosHV", 12, 12, 1, "Y", "X", "Y"),
    "GD": ("pmos", 0.15, 0.65, 1, "GC", "GC", "VDD"),
    "GB1": ("nmos", 0.15, 8, 1, "GC", "VDD", "VSS"),
    "CG": ("nmos", 4, 4, 1, "VSS", "GC", "VSS"),
    "MC": ("pmosHV", 12, 0.4, 3, "D", "GC", "RWL"),
    "MS": ("nmosHV", 6, 0.45, 1, "P", "D", "VSS"),
    "MDR": ("nmosHV", 0.3, 0.45, 1, "D", "E", "VSS"),
    "MDK": ("nmosHV", 0.3, 2, 1, "D", "P", "VSS"),
}
# groups from the bottom (LV NMOS; LV PMOS; HV NMOS; MC, N-well on RWL; CB, N-well on Y; HV
# PMOS, N-well on X), each a hand-ordered list of devices and taps ("T:NET") filling its rows
DRV_GROUPS = [
    ("n", ["T:VSS", "D1N", "CD1", "D2N", "CD", "I1N", "I1M", "CM", "I2N", "EN", "FN2", "FN1",
           "EBN", "MNY", "GN1", "GN2", "CGY", "CP", "GB1", "CG"]),
    ("p", ["T:VDD", "D1P", "D2P", "I1Q", "I1P", "I2P", "EP", "FP1", "FP2", "EBP", "PP", "GP1",
           "GP2", "PK", "MPY", "GD"]),
    ("hn", ["T:VSS", "MN", "MGN", "MS", "MDR", "MDK"]),
    ("rw", ["MC", "T:RWL"]),
    ("cb", ["CB", "T:Y"]),
    ("x", ["M7", "MGP", "M5", "T:X"]),
]
# MC's own N-well on RWL sits just above the HV NMOS row to keep the clamp's D short (10.4 fF
# over the CB row, 6.4 fF here: extraction of signoff/rf_core.toml).  The X row starts XD_OFF
# further left, below row 0 of the column
WELL_OF = {"MC": "rw", "T:RWL": "rw"}
ROW_X0 = {"x": -XD_OFF}
DRV_W = 8.0
DRV_ROWS = []
DRV_WMAX = [DRV_W]
# Metal4 riser columns: VDD and VSS on the column's straps; other nets take the first free
# column (0.45 um pitch, right of LBLB) whose risers do not overlap theirs along y
DRV_RISER = {"VDD": X_VDD4, "VSS": X_VSS4}
RISER_X = [0.80 + 0.45 * k for k in range(14)]
MARGIN = {"n": 0.35, "p": 0.45, "hn": 0.70, "cb": 0.75, "x": 0.75, "rw": 0.75}
GAP = {"n": 0.35, "p": 0.35, "hn": 0.35, "cb": 0.5, "x": 0.35, "rw": 0.35}
# N-well of each group and its enclosure of the P+ active (LV 0.31, HV 0.62); HV groups sit
# in ThickGateOx
NWELL = {"p": 0.31, "cb": 0.62, "x": 0.62, "rw": 0.62}
HV = ("hn", "cb", "x", "rw")
# channel height added between groups beyond their tracks: the LV PMOS row's gate bars clear
# of the ThickGateOx over the HV NMOS row; the wells' rules are applied where the rows are
# stacked (draw_wldrv)
GROUP_SEP = {("n", "p"): 0.0, ("p", "hn"): 0.6}


class Tap:
    """A well or substrate tap: 0.36 um active, one contact, Metal1 up to the drain combs'
    height for its drop."""

    def __init__(self, cell, net, x, y_top, group):
        self.net = net
        self.act = (x, y_top - 0.36, x + 0.36, y_top)
        rect(cell, "Activ", *self.act)
        cx, cy = x + 0.18, y_top - 0.18
        cont_diff(cell, cx, cy)
        if group in ("n", "hn"):
            rect(cell, "pSD", x - 0.18, y_top - 0.54, x + 0.54, y_top + 0.18)
        rect(cell, "M1", cx - 0.08, cy - 0.13, cx + 0.08, y_top + 0.84)


def _add(lst, v):
    if v not in lst:
        lst.append(v)


def _width(it):
    if it.startswith("T:"):
        return 0.36
    k, w, l, ng = DRV[it][:4]
    c = ly.create_cell(k, "SG13_dev", {"w": "%gu" % w, "l": "%gu" % l, "ng": str(ng)})
    return db.Region(c.begin_shapes_rec(LI["Activ"])).merged().bbox().width() / 1000


def _rows():
    # the rows share the widest single device's width (CB's), at least the column's 8 um; each
    # device goes into the first row of its group with room for it (first fit), so the small
    # devices fill the rows that a long one (GB1, CG) left short
    wmax = DRV_W
    for grp, items in DRV_GROUPS:
        for it in items:
            wmax = max(wmax, 2 * MARGIN[grp] + _width(it) + 1.2)
    DRV_WMAX[0] = wmax
    rows = []
    for grp, items in DRV_GROUPS:
        mine = []
        for it in items:
            wd = _width(it) + (0.30 if it.startswith("T:") else 0.0)
            for r in mine:
                if r[1] + _well_gap(grp, r[0][-1], it) + wd <= wmax - MARGIN[grp]:
                    break
            else:
                r = [[], MARGIN[grp] + ROW_X0.get(grp, 0.0)]
                mine.append(r)
            if r[0]:
                r[1] += _well_gap(grp, r[0][-1], it)
            r[0].append(it)
            r[1] += wd + GAP[grp]
        rows += [(grp, r[0]) for r in mine]
    return rows


def _well_gap(grp, a, b):
    """The space added between neighbours a and b of a row whose N-wells are on different nets:
    their actives 1.8 um (NW.b1) plus both enclosures apart."""
    wa, wb = WELL_OF.get(a, grp), WELL_OF.get(b, grp)
    if wa == wb or wa not in NWELL or wb not in NWELL:
        return 0.0
    return NWELL[wa] + 1.8 + NWELL[wb] - GAP[grp]


def _probe(k, w, l, ng):
    """Pad centres (x, from the active's left edge) and active size of a device, drawn once
    into a scratch cell that is then deleted."""
    t = ly.create_cell("probe")
    f = Fingers(t, k, w, l, ng, 0.0, 0.0)
    g = ([(p[0] + p[2]) / 2 for p in f.pads], f.act[2] - f.act[0], f.act[3] - f.act[1])
    ly.delete_cell(t.cell_index())
    return g


def _seg_ext(x0, x1):
    """The Metal3 extent of a track segment with vias at x0..x1 (see track())."""
    a, b = x0 - 0.145, x1 + 0.145
    if b - a < 0.72:
        a, b = (a + b) / 2 - 0.36, (a + b) / 2 + 0.36
    return a, b


def _pack(segs):
    """Left-edge packing of (net, x0, x1) segments into tracks: 0.21 um of Metal3 between
    neighbours on one track.  Returns {net: track index}."""
    tracks, out = [], {}
    for net, x0, x1 in sorted(segs, key=lambda sg: _seg_ext(sg[1], sg[2])[0]):
        a, b = _seg_ext(x0, x1)
        for k, end in enumerate(tracks):
            if a >= end + 0.21:
                tracks[k] = b
                out[net] = k
                break
        else:
            tracks.append(b)
            out[net] = len(tracks) - 1
    return out, len(tracks)


def draw_wldrv():
    c = ly.create_cell("rf_wldrv")
    DRV_ROWS[:] = _rows()
    n = len(DRV_ROWS)
    # 1. x: devices left to right in each row; their terminals (row, up/down, net, x, dy),
    #    dy from the row's active top
    place, terms, hmax = [], [], []
    for r, (grp, items) in enumerate(DRV_ROWS):
        x, h, row = MARGIN[grp] + ROW_X0.get(grp, 0.0), 0.36, []
        for i, it in enumerate(items):
            if i:
                x += _well_gap(grp, items[i - 1], it)
            if it.startswith("T:"):
                x += 0.15
                row.append((it, x))
                terms.append((r, "up", it[2:], x + 0.18, 0.52))
                x += 0.36 + GAP[grp] + 0.15
                continue
            k, w, l, ng, dn, gn, sn = DRV[it]
            pads, aw, ah = _probe(k, w, l, ng)
            row.append((it, x))
            terms.append((r, "up", gn, x + pads[0], 0.52))
            terms.append((r, "up", dn, x + pads[1], 0.74))
            terms.append((r, "down", sn, x + pads[0], -ah - 0.35))
            h = max(h, ah)
            x += aw + GAP[grp]
        place.append(row)
        hmax.append(h)
    # 2. channels: channel r lies above row r (channel -1 below row 0); a row's gates, drains
    #    and taps go up to the lower half of channel r, its sources down to the upper half of
    #    channel r - 1: a slot (channel, half)
    def slot(t):
        return (t[0], 0) if t[1] == "up" else (t[0] - 1, 1)
    nets = {}
    for t in terms:
        nets.setdefault(t[2], set()).add(slot(t))
    multi = {v for v in nets if len(nets[v]) > 1 or v in ("VDD", "VSS", "RWL")}
    # 3. Metal4 risers join a net's tracks in several slots; columns are reused where the
    #    channels differ
    used = {x: [] for x in RISER_X}
    # RWL first, on the first column with the next one kept empty beside it: neighbouring
    # risers along the driver's height coupled 6 to 7 fF each into RWL (E and G5; `signoff
    # extract signoff/rf_core.toml rf_core` on the first cut of the driver)
    if "RWL" in nets:
        DRV_RISER["RWL"] = RISER_X[0]
        # both columns kept for RWL over the driver's whole height: rf_core runs RWL on down
        # this column to the level of row 0's word line
        used[RISER_X[0]].append((-2, 10 ** 6))
        used[RISER_X[1]].append((-2, 10 ** 6))
    cols = [0.80 + 0.45 * k for k in range(int((DRV_WMAX[0] - 1.2) / 0.45) + 1)]
    cols = [xr for xr in cols if all(abs(xr - xs) > 0.44 for xs in (X_VDD4, X_VSS4))]
    for xr in cols:
        used.setdefault(xr, [])
    xs = {}
    for t in terms:
        xs.setdefault(t[2], []).append(t[3])
    for net in sorted(multi, key=lambda v: (min(nets[v]), v)):
        if net in DRV_RISER:
            continue
        c0, c1 = min(nets[net])[0], max(nets[net])[0]
        # the column that adds the least Metal3 beyond the net's terminals
        free = [xr for xr in cols if all(c1 < a or c0 > b for a, b in used[xr])]
        if not free:
            raise SystemExit("no riser column left for " + net)
        lo, hi = min(xs[net]), max(xs[net])
        xr = min(free, key=lambda v: (max(0.0, lo - v) + max(0.0, v - hi), abs(v - (lo + hi) / 2)))
        used[xr].append((c0, c1))
        DRV_RISER[net] = xr
    # 4. segments of each slot, packed into tracks, the lower half's below the upper's
    seg = {}
    for t in terms:
        key = (slot(t), t[2])
        x0, x1 = seg.get(key, (t[3], t[3]))
        seg[key] = (min(x0, t[3]), max(x1, t[3]))
    for (sl, net), (x0, x1) in list(seg.items()):
        if net in multi:
            xr = DRV_RISER[net]
            seg[(sl, net)] = (min(x0, xr), max(x1, xr))
    ytrk = {}
    tops = []
    y = 0.4
    for ch in range(-1, n):
        if ch >= 0:
            y = tops[ch] + 0.95
        first = True
        for half in (0, 1):
            z = [(net, x0, x1) for (sl, net), (x0, x1) in seg.items() if sl == (ch, half)]
            if not z:
                continue
            idx, cnt = _pack(z)
            if not first:
                y += 0.50
            for net, k in idx.items():
                ytrk[((ch, half), net)] = y + 0.42 * k
            y += 0.42 * (cnt - 1)
            first = False
        if ch + 1 < n:
            if ch >= 0:
                y += GROUP_SEP.get((DRV_ROWS[ch][0], DRV_ROWS[ch + 1][0]), 0.0)
            t = y + 0.35 + hmax[ch + 1]
            if ch >= 0:
                # the wells' rules between the two rows' actives: N-wells of different nets
                # 1.8 um apart (NW.b1), an N-well 0.31 um from LV and 0.62 um from HV n+ active
                g0, g1 = DRV_ROWS[ch][0], DRV_ROWS[ch + 1][0]
                if g0 != g1:
                    m0 = NWELL.get(g0, 0.62 if g0 in HV else 0.31)
                    m1 = NWELL.get(g1, 0.62 if g1 in HV else 0.31)
                    if g0 in NWELL and g1 in NWELL:
                        t = max(t, tops[ch] + m0 + 1.8 + m1 + hmax[ch + 1])
                    elif g0 in NWELL or g1 in NWELL:
                        t = max(t, tops[ch] + m0 + m1 + hmax[ch + 1])
            tops.append(t)
    # 5. devices, drops, tracks, risers
    acts, tgo = {}, {}
    for r, row in enumerate(place):
        grp, top = DRV_ROWS[r][0], tops[r]
        for it, x in row:
            if it.startswith("T:"):
                Tap(c, it[2:], x, top, grp)
                a = (x, top - 0.36, x + 0.36, top)
            else:
                k, w, l, ng = DRV[it][:4]
                a = Fingers(c, k, w, l, ng, x, top - max(w / ng, 0.3)).act
            acts.setdefault(WELL_OF.get(it, grp), []).append(a)
            if grp in HV:
                tgo.setdefault(grp == "x", []).append(a)
    tracks = {}
    for t in terms:
        r, d, net, x, dy = t
        sl = slot(t)
        _drop(c, tracks, sl, net, x, tops[r] + dy, ytrk[(sl, net)], "v" if d == "up" else "h")
    spans = {}
    for (sl, net), (yt, x0, x1) in tracks.items():
        x0, x1 = seg[(sl, net)]
        spans.setdefault(net, []).append((sl, yt, x0, x1))
    for net, segs in spans.items():
        xr = DRV_RISER.get(net) if net in multi else None
        for ch, yt, x0, x1 in segs:
            if xr is not None:
                via3(c, xr, yt)
            track(c, yt, x0, x1)
        if xr is not None:
            ys = [sg[1] for sg in segs]
            rect(c, "M4", xr - 0.10, min(ys) - 0.145, xr + 0.10, max(ys) + 0.145)
    # wells and thick oxide
    def bb(boxes, m):
        return (min(b[0] for b in boxes) - m, min(b[1] for b in boxes) - m,
                max(b[2] for b in boxes) + m, max(b[3] for b in boxes) + m)
    for grp, m in NWELL.items():
        if grp in acts:
            rect(c, "NWell", *bb(acts[grp], m))
    # ThickGateOx: one box over the HV NMOS and CB rows, one over the row that reaches under
    # the column (1.8 um or more apart, their wells' space)
    for boxes in tgo.values():
        rect(c, "TGO", *bb(boxes, 0.62))
    # ports
    for net in ("RS", "RWL", "VDD", "VSS"):
        ch, yt, x0, x1 = max(spans[net], key=lambda sg: sg[1])
        label(c, "M3", net, (x0 + x1) / 2, yt)
    return c, 0.0, spans


def _track(tracks, ch, net, yt, x):
    t = tracks.setdefault((ch, net), [yt, x, x])
    t[1], t[2] = min(t[1], x), max(t[2], x)


_VIA2 = {}


def _drop(c, tracks, ch, net, x, y, yt, m1):
    """A terminal's drop to its net's track in channel ch; a drop of the same net that lands
    within 0.45 um of an earlier one shares its Via2 through a Metal2 bridge."""
    near = [xe for xe in _VIA2.get((ch, net), []) if abs(xe - x) < 0.45]
    drop(c, x, y, yt, m1=m1, via_2=not near, up=(m1 == "v"))
    if near:
        # fill between the two runs over the new one's length: no notch between them
        xe = near[0]
        y0, y1 = min(y, yt) - 0.145, max(y, yt) + 0.145
        if y1 - y0 < 0.72:
            y0, y1 = (y1 - 0.72, y1) if m1 == "v" else (y0, y0 + 0.72)
        rect(c, "M2", min(x, xe) - 0.10, y0, max(x, xe) + 0.10, y1)
    else:
        _VIA2.setdefault((ch, net), []).append(x)
    _track(tracks, ch, net, yt, x)


def _drop_to(c, tracks, chans, r, net, x, y, m1):
    _drop(c, tracks, r, net, x, y, chans[r][net], m1)


# =============================================================================================
# rf_core: the column (rows 0..7 upwards), rf_lblpre and rf_merge above it, the row-0 driver
# to the right of the column.  Metal4 straps along the column join the rows' VDD and VSS lines.
# =============================================================================================


def via4(cell, x, y):
    rect(cell, "V4", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def m5(cell, y, x0, x1):
    """A Metal5 strap along x, 0.20 wide, 0.145 past the vias at its ends."""
    rect(cell, "M5", min(x0, x1) - 0.145, y - 0.10, max(x0, x1) + 0.145, y + 0.10)


def draw_core(bit, pre, mrg, drv):
    top = ly.create_cell("rf_core")
    # the driver beside the column, mirrored in y so that its RWL end (MC's row and the HV
    # rows) comes down to row 0 and its LV rows stand at the column's top; its top flush with
    # the column's, XD_OFF to the right of the column's origin
    dcell, dh, dspans = drv
    db_ = dcell.dbbox()
    yo = 8 * BH + PH + MH + db_.bottom
    top.insert(db.CellInstArray(dcell.cell_index(), db.Trans(db.Trans.M0, um(XD_OFF), um(yo))))
    y_bot = min(0.0, yo - db_.top)
    # the part of the driver left of its origin (the X row) must stand clear below row 0
    left = db.Region(dcell.begin_shapes_rec(LI["M3"]))
    for k in ("Activ", "GatPoly", "NWell", "TGO", "M1", "M2", "M4"):
        left += db.Region(dcell.begin_shapes_rec(LI[k]))
    left &= db.Region(db.Box(um(-XD_OFF - 1), 0, 0, um(db_.top + 1)))
    if not left.is_empty() and yo - left.bbox().bottom / 1000 > -0.6:
        raise SystemExit("the driver's part under the column reaches row 0")

    def core(x, y):
        return XD_OFF + x, yo - y
    # RWL: the driver's riser column (kept free over its whole height) runs on Metal4 to the
    # level of row 0's RWLA line; a Metal5 strap over the column's Metal4 straps takes it to
    # a Via3 on that line at x 5.5
    ys = [sg[1] for sg in dspans["RWL"]]
    xr, _ = core(DRV_RISER["RWL"], 0.0)
    yhi = yo - min(ys) + 0.145
    rect(top, "M4", xr - 0.10, min(yhi - 0.29, Y_RWLA - 0.145), xr + 0.10, max(yhi, Y_RWLA + 0.145))
    via4(top, xr, Y_RWLA)
    m5(top, Y_RWLA, 6.0, xr)
    via4(top, 6.0, Y_RWLA)
    rect(top, "M4", 5.355, Y_RWLA - 0.10, 6.145, Y_RWLA + 0.10)
    via3(top, 5.5, Y_RWLA)
    ch, yt, x0, x1 = dspans["RS"][-1]
    label(top, "M3", "RS0", *core((x0 + x1) / 2, yt))
    for k in range(8):
        top.insert(db.CellInstArray(bit.cell_index(), db.Trans(0, um(k * BH))))
    y_pre, y_mrg = 8 * BH, 8 * BH + PH
    top.insert(db.CellInstArray(pre.cell_index(), db.Trans(0, um(y_pre))))
    top.insert(db.CellInstArray(mrg.cell_index(), db.Trans(0, um(y_mrg))))
    y_top = y_mrg + MH
    vdd = [k * BH + Y_VDD for k in range(8)] + [y_pre + 3.30, y_mrg + 3.20]
    vss = [k * BH + Y_VSS for k in range(8)] + [y_pre + 0.45, y_mrg + 0.75]
    for x, ys, name in ((X_VDD4, vdd, "VDD"), (X_VSS4, vss, "VSS")):
        rect(top, "M4", x - 0.10, 0.0, x + 0.10, y_top)
        for y in ys:
            via3(top, x, y)
        label(top, "M4", name, x, y_top - 1.0, pin=(x - 0.10, 0.0, x + 0.10, y_top))
        # the driver's riser of the same net joined to the strap by a Metal5 strap, half way
        # between the riser's two highest vias inside the column's height
        xd, _ = core(DRV_RISER[name], 0.0)
        yr = sorted(yo - sg[1] for sg in dspans[name] if 1.0 < yo - sg[1] < y_top - 1.0)
        yj = (yr[-1] + yr[-2]) / 2 if name == "VDD" else (yr[-2] + yr[-3]) / 2
        via4(top, x, yj)
        via4(top, xd, yj)
        m5(top, yj, x, xd)
    # port labels of the segment, on the leaves' metal
    for k in range(8):
        for name, y in (("WWL", Y_WWL), ("RWLB", Y_RWLB), ("RWLA", Y_RWLA)):
            label(top, "M3", "%s%d" % (name, k), 4.0, k * BH + y)
    for name, x in (("WBL", X_WBL), ("WBLB", X_WBLB)):
        label(top, "M2", name, x, 2.0)
    label(top, "M4", "LBLB", X_LBLB, 2.0)
    label(top, "M2", "LBLA", X_LBLA, 2.0)
    label(top, "M3", "PCHLB", 4.0, y_pre + 2.52)
    label(top, "M3", "LBL1", 3.855, y_mrg + 2.45)
    label(top, "M2", "GBL", X_GBL, y_mrg + 3.0)
    return top


def main():
    bit = draw_bitcell()
    pre = draw_lblpre()
    mrg = draw_merge()
    drv = draw_wldrv()
    draw_core(bit, pre, mrg, drv)
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    ly.write(OUT)
    print("wrote", OUT)


main()
