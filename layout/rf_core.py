# rf_core.py: AROW's drawn segment rf_core, one GDS cell per leaf, from the kit's PCells.
# Coordinates in um, x along the word lines: Metal2 and Metal4 run along the column, Metal3
# along the row; the row-0 driver stands beside the column, mirrored in y.
import os
import sys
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


def fail(msg):
    """Stop the drawing with an error (KLayout ends a script's SystemExit silently, with
    status 0)."""
    print("layout/rf_core.py: " + msg, file=sys.stderr)
    sys.exit(1)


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
# the word-line driver tile beside rows 0 and 1 of rf_core stands clear of the column by
# at least this much (its Metal3 off the rows' line ends at x = BW)
XD_GAP = 0.4
# Metal2 tracks along the column (x centres, 0.20 wide) and Metal3 lines along the row (y)
X_LBLB, X_LBLA, X_WBL, X_WBLB = 0.20, 0.70, 3.70, 7.40
# Metal4 supply straps of rf_core along the column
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
# rf_wldrv: the read word-line driver as a tile 8.0 um tall (two bit-cell rows) that stacks on
# itself by translation, not mirrored: whatever meets the tile's top edge meets its bottom
# edge at the same x (the VDD well, the VSS rails, the GC, VDD and VSS straps).  Along x, from
# the column's side:
#   RWL column  the clamp MC in its N-well on RWL (with that well's tap), MN above the well
#   N column 1  LV NMOS in the 1.8 um between the RWL and VDD wells (NW.b1), VSS rail beside
#   VDD column  the LV PMOS in four strips, VDD rails R1 and R2 between them; the VDD well
#               runs the tile's height and merges with the neighbours' above and below
#   N column 2  LV NMOS in the 1.8 um between the VDD and X wells, VSS rail beside
#   X well      M7 and M5 abutted on X, CB in two halves round the well's tap; above the X
#               well, in the 1.8 um to the next tile's X well, the HV NMOS MS, MDR, MDK and
#               two LV NMOS
# The X and RWL wells end 1.8 um below the tile's top edge (NW.b1 to the next tile's wells):
# 6.2 um tall, HV P+ active at most 4.96 um (NW.c1, 0.62 um each side).
# Sizes (W, L, fingers) are read from the netlist, DRV_SP; the slots below place each device,
# and the script stops where a finger no longer fits its slot (naming the fingers that fit).
# Device Metal1 (pads, gate strips, combs, rails) is drawn with the devices; VDD, VSS and GC
# are wired by hand (straps, Metal5 links, via stacks); the other nets are routed on a
# 0.255 um grid, Metal2 to Metal5, by layout/route.py, which keeps Metal5 free where a second
# column of tiles would bring its word line (row 2k + 1) across.
# =============================================================================================
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import route  # noqa: E402

DRV_SP = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells", "rf_wldrv.sp")
TH = 8.0                    # tile height: two bit-cell rows
GP = route.P                # routing grid; device gate rows and accessed pads sit on it
KIND = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmosHV",
        "sg13_hv_pmos": "pmosHV"}
# slots: N columns bottom to top (single fingers), PMOS strips and band left to right
G1_COL = ["D1N", "D2N", "ON", "BN"]          # N column 1, beside strips A and B
G2_COL = ["FN", "EBN", "MNY"]                # N column 2, beside strips B to D
STRIPS = [["D1P", "D2P", "OP"],              # A: gate row below, sources up to R1
          ["BP", "PP", "FP"],                # B: gate row above, sources down to R1
          ["PK", "EBP"],                     # C: gate row below, sources up to R2
          ["GP1", "GP2", "MPY"]]             # D: gate row above, sources down to R2
BAND_LV = ["GN1", "GN2"]                     # band, after MS, MDR and MDK
# grid rows of the VDD column (gate rows of strips A to D, rails), the band and MN
ROW_A, ROW_R1, ROW_B, ROW_C, ROW_R2, ROW_D = 1, 8, 15, 17, 24, 30
ROW_BAND, ROW_MN = 25, 30
ROW_RWL = 13                # RWL's Metal2 strips and port (row 0's RWLA line is 15 nm higher)
ROW_RS = 11                 # the RS port at the tile's right edge
ROW_VSS5 = 18               # the VSS Metal5 link (VDD's is on R1's row)
Y_XTOP = 6.2                # top of the X and RWL wells
Y_BANDVSS = (7.60, 7.90)    # the band's VSS rail (Metal1)
DRV_INFO = {}               # positions rf_core and the report use


def drv_sizes(path=DRV_SP):
    """{name: (drain, gate, source, bulk, model, W, L, fingers)} of rf_wldrv's devices."""
    out, inside = {}, False
    for ln in open(path):
        t = ln.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].lower() == ".subckt" and t[1] == "rf_wldrv":
            inside = True
        elif t[0].lower() == ".ends":
            inside = False
        elif inside and t[0][0] in "Xx":
            kv = dict(a.split("=") for a in t[6:])
            num = lambda v: float(v.rstrip("u"))
            out[t[0][1:]] = (t[1], t[2], t[3], t[4], t[5], num(kv["w"]), num(kv["l"]),
                             int(kv.get("ng", "1")))
    return out


SZ = drv_sizes()


class Tr:
    """The kit's PCell of the netlist's device name, its active's lower left at (x, y).
    pads: its Metal1 source/drain pads left to right; pnet: their nets, the source's first
    (first="s") or the drain's; gates: the fingers' poly; w, ng override the netlist's."""

    def __init__(self, cell, name, x, y, first="s", w=None, ng=None):
        d, g, s, b, model, w0, l, ng0 = SZ[name]
        w, ng = (w0 if w is None else w), (ng0 if ng is None else ng)
        self.name, self.kind, self.l, self.ng = name, KIND[model], l, ng
        self.d, self.g, self.s = d, g, s
        c = ly.create_cell(self.kind, "SG13_dev",
                           {"w": "%gu" % w, "l": "%gu" % l, "ng": str(ng)})
        cell.insert(db.CellInstArray(c.cell_index(), db.Trans(um(x), um(y))))
        reg = lambda k: db.Region(c.begin_shapes_rec(LI[k])).merged()
        f = lambda b: (round(x + b.left / 1000, 4), round(y + b.bottom / 1000, 4),
                       round(x + b.right / 1000, 4), round(y + b.top / 1000, 4))
        self.act = f(reg("Activ").bbox())
        self.pads = sorted((f(p.bbox()) for p in reg("M1").each()), key=lambda b: b[0])
        self.gates = sorted((f(p.bbox()) for p in reg("GatPoly").each()), key=lambda b: b[0])
        a, b_ = (s, d) if first == "s" else (d, s)
        self.pnet = [a if k % 2 == 0 else b_ for k in range(len(self.pads))]
        self.wf = round(self.act[3] - self.act[1], 4)


def tr_geom(name, first="s"):
    """Active width, height, pad centres (from the active's left edge) and pad nets of a
    device, from a scratch instance."""
    t = ly.create_cell("probe")
    d = Tr(t, name, 0.0, 0.0, first=first)
    ly.delete_cell(t.cell_index())
    return d.act[2] - d.act[0], d.act[3] - d.act[1], [cx(p) for p in d.pads], d.pnet


def snap(v):
    """v on the 5 nm manufacturing grid."""
    return round(round(v / 0.005) * 0.005, 4)


def cx(b):
    return round((b[0] + b[2]) / 2, 4)


def cy(b):
    return round((b[1] + b[3]) / 2, 4)


def on_grid(v):
    return abs(v / GP - round(v / GP)) < 1e-4


def grid_up(v):
    """The first grid value at or above v."""
    k = int(v / GP - 1e-6)
    while k * GP < v - 1e-6:
        k += 1
    return round(k * GP, 4)


def has_row(y0, y1):
    """Whether a Via1 on a grid row fits between y0 and y1."""
    return grid_up(y0 + 0.145) + 0.145 <= y1 + 1e-6


def fit(name, wmax, where, ng_max=None):
    """Stop where a device's finger is wider than its slot allows."""
    w, ng = SZ[name][5], SZ[name][7]
    if ng_max is not None and ng > ng_max:
        fail("rf_wldrv: X%s has %d fingers; %s takes %d" % (name, ng, where, ng_max))
    if w / ng > wmax + 1e-6:
        k = ng
        while w / k > wmax + 1e-6:
            k += 1
        fail("rf_wldrv: X%s's fingers (%g um / %d) exceed the %.3f um of %s: ng=%d in "
             "cells/rf_wldrv.sp fits" % (name, w, ng, wmax, where, k))


def gate_strip(cell, t, yrow, full=True, lim=None):
    """Poly bar on grid row yrow joining the fingers of t, a contact on each finger and the
    Metal1 strip over them (0.30 um tall): as wide as the active where full (more grid columns
    for a Via1), else over the fingers only (devices that share a diffusion); lim clips it."""
    g0, g1 = t.gates[0], t.gates[-1]
    a = t.act
    x0 = min(g0[0], cx(g0) - 0.15)
    x1 = max(g1[2], cx(g1) + 0.15)
    rect(cell, "GatPoly", x0, yrow - 0.15, x1, yrow + 0.15)
    for g in t.gates:
        if yrow < a[1]:
            rect(cell, "GatPoly", g[0], yrow, g[2], a[1])
        else:
            rect(cell, "GatPoly", g[0], a[3], g[2], yrow)
        c = snap(cx(g))
        rect(cell, "Cont", c - 0.08, yrow - 0.08, c + 0.08, yrow + 0.08)
    m0, m1 = snap(cx(g0)) - 0.155, snap(cx(g1)) + 0.155
    if full:
        m0, m1 = min(m0, a[0]), max(m1, a[2])
    if lim:
        m0, m1 = max(m0, lim[0]), min(m1, lim[1])
    # at least one grid column with 0.21 um of Metal1 for a Via1
    cols = [k * GP for k in range(int(m0 / GP) - 1, int(m1 / GP) + 2)]
    if not any(c - 0.105 >= m0 - 1e-6 and c + 0.105 <= m1 + 1e-6 for c in cols):
        c = min(cols, key=lambda v: abs(v - (m0 + m1) / 2))
        m0, m1 = min(m0, c - 0.105), max(m1, c + 0.105)
        rect(cell, "GatPoly", min(x0, c - 0.105), yrow - 0.15, max(x1, c + 0.105), yrow + 0.15)
    bx = (round(m0, 4), round(yrow - 0.15, 4), round(m1, 4), round(yrow + 0.15, 4))
    rect(cell, "M1", *bx)
    return bx


def place_x(x_min, name, k, first="s"):
    """The left edge of a device's active at or right of x_min with pad k on a grid column."""
    pc = tr_geom(name, first)[2]
    for n in range(60):
        x = round(x_min + 0.005 * n, 4)
        if on_grid(x + pc[k]):
            return x
    fail("rf_wldrv: X%s cannot be put on the grid" % name)


def pads_of(t, nets):
    """Pad indices of t whose net is among nets."""
    return [k for k, n in enumerate(t.pnet) if n in nets]


def p_tap(cell, x, y):
    """A substrate tap (P+ in pSD), 0.36 um square, centre (x, y), its contact's Metal1."""
    rect(cell, "Activ", x - 0.18, y - 0.18, x + 0.18, y + 0.18)
    rect(cell, "pSD", x - 0.36, y - 0.36, x + 0.36, y + 0.36)
    cont_diff(cell, x, y)
    rect(cell, "M1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)


def n_tap(cell, x, y):
    """A well tap (N+), 0.36 um square, centre (x, y), its contact's Metal1."""
    rect(cell, "Activ", x - 0.18, y - 0.18, x + 0.18, y + 0.18)
    cont_diff(cell, x, y)
    rect(cell, "M1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)


def draw_wldrv():
    c = ly.create_cell("rf_wldrv")
    terms = {}       # net -> terminals: ("m1", box) for device Metal1, ("pre",) for drawn metal
    pre = []         # (layer, box, net): metal of Metal2..5 drawn before routing
    placed = []

    def new(name, x, y, first="s", **kw):
        t = Tr(c, name, x, y, first, **kw)
        placed.append(name)
        return t

    def term(net, t):
        terms.setdefault(net, []).append(t)

    def pad_term(t, k):
        p = t.pads[k]
        term(t.pnet[k], ("m1", (p[0], t.act[1], p[2], t.act[3])))

    def gate_term(t, yrow, full=True, lim=None):
        term(t.g, ("m1", gate_strip(c, t, yrow, full, lim)))

    def m2_strip(net, xs, y):
        """Points (pads, rails) joined by a Metal2 strip on grid row y, a Via1 on each (its
        Metal1 0.32 x 0.29 um: the 0.09 um2 minimum area on a narrow pad)."""
        for x in xs:
            rect(c, "V1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            rect(c, "M1", x - 0.16, y - 0.145, x + 0.16, y + 0.145)
        bx = (min(xs) - 0.145, y - 0.10, max(xs) + 0.145, y + 0.10)
        rect(c, "M2", *bx)
        pre.append(("M2", bx, net))
        term(net, ("pre",))
        return bx

    def stack(net, x, y, lo, hi):
        """Vias from layer lo up to hi at (x, y), landings 0.29 x 0.50 um between (along
        each layer's direction: the minimum area), kept from the router."""
        order = ["M1", "M2", "M3", "M4", "M5"]
        a, b = order.index(lo), order.index(hi)
        for k in range(a, b):
            rect(c, "V%d" % (k + 1), x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for ln in order[max(a, 1):b + 1]:
            bx = ((x - 0.145, y - 0.25, x + 0.145, y + 0.25) if ln in ("M2", "M4") else
                  (x - 0.25, y - 0.145, x + 0.25, y + 0.145))
            rect(c, ln, *bx)
            pre.append((ln, bx, net))

    def column(names, x_min, x_max, y, vss_left, rail):
        """Single-finger LV NMOS stacked upwards from gate row y, x_min..x_max, each drain on
        a grid column and a grid row, the source on the VSS rail beside; the next gate row
        clears the finger's endcap (0.18 um) by the poly space (0.18 um)."""
        for name in names:
            fit(name, TH, "an N column", ng_max=1)
            first = "s" if vss_left else "d"
            wa, ha, pc, pn = tr_geom(name, first)
            kd = 1 if vss_left else 0
            ya = y + 0.33
            while not has_row(ya, ya + ha):
                ya = round(ya + 0.005, 4)
            t = new(name, place_x(x_min, name, kd, first), ya, first)
            if t.act[2] > x_max + 1e-6:
                fail("rf_wldrv: X%s does not fit its N column" % name)
            gate_term(t, y, lim=(rail[2] + 0.18, x_max + 0.31) if vss_left else
                      (x_min - 0.31, rail[0] - 0.18))
            pad_term(t, kd)
            ks = 1 - kd
            p = t.pads[ks]
            if t.pnet[ks] == "VSS":
                rect(c, "M1", *((rail[2], p[1], p[2], p[3]) if vss_left else
                                (p[0], p[1], rail[0], p[3])))
            else:
                pad_term(t, ks)
            y = grid_up(t.act[3] + 0.51)
        return y

    # --- RWL column: MC (pads RWL D RWL D), its well tap, MN above the well -----------------
    fit("MC", Y_XTOP - 1.24, "the RWL well (6.2 um tall)")
    mc = new("MC", 0.62, 0.62)
    mc_g = gate_strip(c, mc, 1 * GP)
    y_dc = grid_up(mc.act[3] + 0.33)                 # D: the drains up to a comb above MC
    dk = [mc.pads[k] for k in pads_of(mc, (mc.d,))]
    for p in dk:
        rect(c, "M1", p[0], p[3], p[2], y_dc - 0.15)
    dcomb = (dk[0][0], y_dc - 0.15, dk[-1][2], y_dc + 0.15)
    rect(c, "M1", *dcomb)
    term(mc.d, ("m1", dcomb))
    m2_strip(mc.s, [cx(mc.pads[k]) for k in pads_of(mc, (mc.s,))], ROW_RWL * GP)
    # the well's tap beside MC (N+, 0.035 um outside MC's pSD); its Metal1 reaches a column
    xt = round(mc.act[2] + 0.18 + 0.035 + 0.18, 3)
    yt = 4 * GP
    n_tap(c, xt, yt)
    xg = round(round(xt / GP) * GP, 4)
    tbox = (min(xg - 0.105, xt - 0.13), yt - 0.145, max(xg + 0.105, xt + 0.13), yt + 0.145)
    rect(c, "M1", *tbox)
    term(mc.s, ("m1", tbox))
    wr = round(xt + 0.18 + 0.62, 3)                  # NW.e1: the tap 0.62 um inside
    y_rw = round(mc.act[3] + 0.62, 3)
    rect(c, "NWell", 0.0, 0.0, wr, y_rw)
    rect(c, "TGO", 0.0, 0.0, wr, TH)
    # MN: drains down to a comb (RWL), gate row above, sources on a Metal2 strip to VSS
    y_nc = round(y_dc + 2 * GP, 4)
    y_mn = round(max(y_rw + 0.62, y_nc + 0.33), 3)
    fit("MN", ROW_MN * GP - 0.33 - y_mn, "the band above the RWL well")
    wa = tr_geom("MN")[0]
    if wa + 0.54 > wr:
        fail("rf_wldrv: MN is wider than the RWL column")
    mn = new("MN", snap((wr - wa) / 2), y_mn)         # pads VSS RWL VSS RWL VSS
    dk = [mn.pads[k] for k in pads_of(mn, (mn.d,))]
    for p in dk:
        rect(c, "M1", p[0], y_nc + 0.15, p[2], p[1])
    ncomb = (dk[0][0], y_nc - 0.15, dk[-1][2], y_nc + 0.15)
    rect(c, "M1", *ncomb)
    term(mn.d, ("m1", ncomb))
    gate_term(mn, ROW_MN * GP)

    # --- N column 1, sources on its VSS rail at the left (0.18 um from the RWL column) -----
    m1_right = max(tbox[2], ncomb[2], dcomb[2], cx(mn.pads[-1]) + 0.16, mc.pads[-1][2])
    xg1r = grid_up(m1_right + 0.18 + 0.13)
    rail1 = (round(xg1r - 0.13, 4), 0.0, round(xg1r + 0.13, 4), TH)
    rect(c, "M1", *rail1)
    m2_strip("VSS", [cx(mn.pads[k]) for k in pads_of(mn, ("VSS",))] + [xg1r],
             grid_up(cy(mn.act) - 0.13))
    xv0 = round(wr + 1.8, 3)                          # the VDD well (NW.b1)
    y = column(G1_COL, snap(max(wr + 0.27, rail1[2] + 0.05)), xv0 - 0.31, 1 * GP, True, rail1)
    ytap = round(y + 0.39, 3)                         # its substrate tap, where there is room
    if ytap + 0.36 <= TH - 0.3:
        p_tap(c, rail1[2] + 0.6, ytap)
        rect(c, "M1", rail1[2], ytap - 0.13, rail1[2] + 0.6, ytap + 0.13)

    # --- VDD column: four PMOS strips -------------------------------------------------------
    rows = [ROW_A * GP, ROW_B * GP, ROW_C * GP, ROW_D * GP]
    rails = [ROW_R1 * GP, ROW_R1 * GP, ROW_R2 * GP, ROW_R2 * GP]
    xs0 = round(xv0 + 0.31, 3)
    xend = xs0
    for k, items in enumerate(STRIPS):
        below = k in (0, 2)
        lo = round(rows[k] + 0.33 if below else rails[k] + 0.33, 4)
        hi = round(rails[k] - 0.33 if below else rows[k] - 0.33, 4)
        x = xs0
        for nm in items:
            fit(nm, hi - lo, "PMOS strip " + "ABCD"[k])
            wa, ha, pc, pn = tr_geom(nm)
            acc = [i for i, n in enumerate(pn) if n != "VDD"]
            # against the rail, moved off it until the drains hold a grid row
            ya = (hi - ha) if below else lo
            while not has_row(ya, ya + ha):
                ya = round(ya + (-0.005 if below else 0.005), 4)
                if ya < lo - 1e-6 or ya + ha > hi + 1e-6:
                    fail("rf_wldrv: X%s's drain holds no grid row" % nm)
            t = new(nm, place_x(x, nm, acc[0]), ya)
            gate_term(t, rows[k])
            for i, n in enumerate(t.pnet):
                p = t.pads[i]
                if n != "VDD":
                    pad_term(t, i)
                elif below:
                    rect(c, "M1", p[0], p[1], p[2], rails[k] - 0.15)
                else:
                    rect(c, "M1", p[0], rails[k] + 0.15, p[2], p[3])
            x = round(t.act[2] + 0.21, 4)
            xend = max(xend, t.act[2])
    # N+ well taps at the rails' right end, 0.035 um outside the strips' pSD; the VDD strap
    # over them, clear of the strips' pads
    xtp = round(xend + 0.18 + 0.035 + 0.18, 3)
    x_vdd4 = round(round(xtp / GP) * GP, 4)
    r_vdd = []
    for r in (ROW_R1 * GP, ROW_R2 * GP):
        n_tap(c, xtp, r)
        bx = (xs0 - 0.1, r - 0.15, max(xtp + 0.13, x_vdd4 + 0.16), r + 0.15)
        rect(c, "M1", *bx)
        r_vdd.append(bx)
    xv1 = round(max(xtp + 0.18 + 0.24, xend + 0.31), 3)
    rect(c, "NWell", xv0, 0.0, xv1, TH)
    # one pSD over the strips (no notch between neighbouring strips' implants), off the taps
    rect(c, "pSD", xv0, 0.0, xtp - 0.18 - 0.035, TH)

    # --- N column 2, sources on its VSS rail at the right ------------------------------------
    xx0 = round(xv1 + 1.8, 3)                         # the X well (NW.b1)
    x2 = round(xv1 + 0.31, 3)
    w2 = max(tr_geom(nm)[0] for nm in G2_COL)
    xg2r = grid_up(x2 + GP + w2 + 0.18 + 0.13)
    rail2 = (round(xg2r - 0.13, 4), 0.0, round(xg2r + 0.13, 4), TH)
    rect(c, "M1", *rail2)
    y = column(G2_COL, x2, xx0 - 0.34, 1 * GP, False, rail2)
    ytap2 = round(y + 0.39, 3)
    if ytap2 + 0.36 > TH - 0.3:
        fail("rf_wldrv: no room for N column 2's substrate tap")
    p_tap(c, x2 + 0.45, ytap2)
    rect(c, "M1", x2 + 0.45, ytap2 - 0.13, rail2[0], ytap2 + 0.13)

    # --- X well: M7 (pads RWL X RWL X) and M5 (X VDD X VDD) abutted on X where their fingers
    # match, CB in two halves round the well's tap ----------------------------------------
    for nm in ("M7", "M5", "CB"):
        fit(nm, Y_XTOP - 1.24, "the X well (6.2 um tall)")
    m7 = new("M7", round(xx0 + 0.62, 3), 0.62, "d")
    if m7.pnet[-1] == "X" and abs(SZ["M5"][5] / SZ["M5"][7] - m7.wf) < 0.01:
        m5 = new("M5", round(m7.act[2] - 0.30, 4), 0.62, "d")
    else:
        m5 = new("M5", round(m7.act[2] + 0.21, 4), 0.62, "d")
    gate_term(m7, 1 * GP, False)
    gate_term(m5, 1 * GP, False)
    m2_strip(m7.d, [cx(m7.pads[k]) for k in pads_of(m7, (m7.d,))], ROW_RWL * GP)
    vdd_strip = m2_strip("VDD", [cx(m5.pads[k]) for k in pads_of(m5, ("VDD",))], ROW_R1 * GP)
    w, ng = SZ["CB"][5], SZ["CB"][7]
    halves = [ng // 2, ng - ng // 2] if ng > 1 else [1]
    cbs, x = [], round(m5.act[2] + 0.21, 4)
    for k, n in enumerate(halves):
        t = Tr(c, "CB", x, 0.62, w=n * w / ng, ng=n)
        gate_term(t, 1 * GP)
        cbs.append(t)
        if k == 0:
            x_xt = round(t.act[2] + 0.215 + 0.18, 3)  # the tap: 0.035 um outside CB's pSD
            x = round(x_xt + 0.18 + 0.215, 4)
    placed.append("CB")
    # X: M7's and M5's X pads up past the other pads' tops to a comb over the row, which CB's
    # pads (all X) reach; the well's tap just below it
    y_c0 = round(max(m7.act[3], m5.act[3]) + 0.18, 3)
    y_c1 = round(max(y_c0 + 0.30, cbs[0].act[3] + 0.05), 3)
    if y_c1 > Y_XTOP - 0.3:
        fail("rf_wldrv: no room for the X comb")
    for t in (m7, m5):
        for k in pads_of(t, ("X",)):
            p = t.pads[k]
            rect(c, "M1", p[0], p[3], p[2], y_c0)
    for t in cbs:
        for p in t.pads:
            rect(c, "M1", p[0], p[1], p[2], y_c0 + 0.01)
    x_right = max(cbs[-1].pads[-1][2], x_xt + 0.13)
    rect(c, "M1", m7.pads[pads_of(m7, ("X",))[0]][0], y_c0, x_right, y_c1)
    y_xt = round(cbs[0].act[3] - 0.18, 3)
    n_tap(c, x_xt, y_xt)
    rect(c, "M1", x_xt - 0.13, y_xt, x_xt + 0.13, y_c0 + 0.01)
    xx1 = round(max(cbs[-1].act[2], x_xt + 0.18) + 0.62, 3)
    rect(c, "NWell", xx0, 0.0, xx1, Y_XTOP)
    rect(c, "TGO", xx0, 0.0, xx1, Y_XTOP)

    # --- band above the X well: MS (pads VSS P .. VSS, the drains on a Metal2 strip), MDR and
    # MDK, then LV NMOS after the band's ThickGateOx (TGO.b 0.27 um, TGO.d 0.34 um) ---------
    yb = ROW_BAND * GP
    y_hv = round(max(Y_XTOP + 0.625, yb + 0.33), 3)   # NW.d1: 0.62 um from the X well
    fit("MS", TH - 0.625 - y_hv, "the band above the X well")
    ms = new("MS", round(max(rail2[2] + 0.3, xx0 + 0.25), 3), y_hv)
    gate_term(ms, yb)
    yp = grid_up(ms.act[1] + 0.145)
    if yp + 0.145 > ms.act[3] + 1e-6:
        fail("rf_wldrv: no grid row for MS's drains")
    m2_strip(ms.d, [cx(ms.pads[k]) for k in pads_of(ms, (ms.d,))], yp)
    x, hv = round(ms.act[2] + 0.21, 4), [ms]
    for name in ("MDR", "MDK"):
        fit(name, TH - 0.625 - y_hv, "the band above the X well")
        wa, ha, pc, pn = tr_geom(name)
        acc = [i for i, n in enumerate(pn) if n != "VSS"]
        ya = y_hv
        while not has_row(ya, ya + ha):
            ya = round(ya + 0.005, 4)
        if ya + ha > TH - 0.625 + 1e-6:
            fail("rf_wldrv: X%s's drain holds no grid row in the band" % name)
        t = new(name, place_x(x, name, acc[0]), ya)
        gate_term(t, yb)
        for i in acc:
            pad_term(t, i)
        hv.append(t)
        x = round(t.act[2] + 0.21, 4)
    mdk = hv[-1]
    tgo_b = (ms.act[0] - 0.27, Y_XTOP, mdk.act[2] + 0.27, TH)
    rect(c, "TGO", *tgo_b)
    y_lv = round(yb + 0.33, 3)
    x, lv = round(tgo_b[2] + 0.27, 3), []
    for name in BAND_LV:
        fit(name, Y_BANDVSS[0] - 0.18 - y_lv, "the band above the X well")
        wa, ha, pc, pn = tr_geom(name)
        acc = [i for i, n in enumerate(pn) if n != "VSS"]
        t = new(name, place_x(x, name, acc[0]), y_lv)
        if not has_row(t.act[1], t.act[3]):
            fail("rf_wldrv: X%s's drain holds no grid row" % name)
        gate_term(t, yb)
        for i in acc:
            pad_term(t, i)
        lv.append(t)
        x = round(t.act[2] + 0.21, 4)
    # sources up to the band's VSS rail, which meets N column 2's
    for t in hv + lv:
        for i in pads_of(t, ("VSS",)):
            p = t.pads[i]
            rect(c, "M1", p[0], p[3], p[2], Y_BANDVSS[0] + 0.01)
    x_bend = max(t.act[2] for t in lv)
    rect(c, "M1", rail2[0], Y_BANDVSS[0], x_bend, Y_BANDVSS[1])
    W = round(max(xx1, x_bend + 0.3), 3)

    missing = sorted(set(SZ) - set(placed))
    if missing or len(placed) != len(set(placed)):
        fail("rf_wldrv: devices with no slot: %s" % " ".join("X" + n for n in missing))

    # --- ports --------------------------------------------------------------------------------
    for net, x0, x1, yr in (("RWL", 0.0, 0.9, ROW_RWL * GP), ("RS", W - 0.9, W, ROW_RS * GP)):
        bx = (x0, yr - 0.10, x1, yr + 0.10)
        rect(c, "M3", *bx)
        pre.append(("M3", bx, net))
        term(net, ("pre",))
        label(c, "M3", net, (x0 + x1) / 2, yr, pin=bx)

    # --- VDD, VSS and GC: Metal4 straps the tile's height, Metal5 links of VDD and VSS from
    # the tile's left edge (where rf_core and the macro take them), and the stacks to the rails
    x_gc = grid_up(cx(mc_g) - GP)
    straps = {"GC": (x_gc, 0.10), "VDD": (x_vdd4, 0.15), "VSS": (xg2r, 0.15)}
    for net, (xs, hw) in straps.items():
        bx = (xs - hw, 0.0, xs + hw, TH)
        rect(c, "M4", *bx)
        pre.append(("M4", bx, net))
        label(c, "M4", net, xs, TH / 2, pin=bx)
    y_vdd5, y_vss5 = ROW_R1 * GP, ROW_VSS5 * GP
    for bx in r_vdd:
        stack("VDD", x_vdd4, cy(bx), "M1", "M4")
    stack("VDD", x_vdd4, y_vdd5, "M4", "M5")
    xs_m5 = grid_up(vdd_strip[0] + 0.145)
    stack("VDD", xs_m5, y_vdd5, "M2", "M5")
    stack("VSS", xg1r, y_vss5, "M1", "M5")
    stack("VSS", xg2r, y_vss5, "M1", "M5")
    stack("GC", x_gc, cy(mc_g), "M1", "M4")
    for net, y, xe in (("VDD", y_vdd5, xs_m5), ("VSS", y_vss5, xg2r)):
        bx = (0.0, y - 0.10, xe + 0.145, y + 0.10)
        rect(c, "M5", *bx)
        pre.append(("M5", bx, net))
    for net in ("VDD", "VSS", "GC"):
        terms.pop(net, None)

    DRV_INFO.update(W=W, wr=wr, xv0=xv0, xv1=xv1, xx0=xx0, xx1=xx1, straps=straps,
                    m5={"VDD": y_vdd5, "VSS": y_vss5}, rs=(W - 0.45, ROW_RS * GP))
    drv_route(c, W, terms, pre)
    return c


def drv_route(c, W, terms, pre):
    """Route every net of terms but X (device Metal1 alone) on the tile's grid."""
    nx = int(W / GP)
    g = route.Grid(0.0, nx + 1, 0.0, ROW_D + 1)
    nl = len(route.LAYERS)
    for i in range(nx + 1):
        for j in range(ROW_D + 1):
            for l in range(nl):
                # row 0 and the columns at the tile's edges stay free (the neighbours')
                if j == 0 or g.x(i) < 0.2 or g.x(i) > W - 0.2:
                    g.hard[g.idx(l, i, j)] = True
            # Metal5 free where a second column of tiles brings its RWL (row 2k + 1) across
            if abs(g.y(j) - (Y_RWLA + BH)) < 0.46:
                g.hard[g.idx(3, i, j)] = True
    for layer, bx, net in pre:
        g.add_shape(layer, bx, net)
    r = route.Router(g)
    acc = {}
    for net, ts in terms.items():
        lst = []
        for t in ts:
            if t[0] != "m1":
                continue
            # Metal2 nodes where a Via1 and its 0.21 x 0.29 um of Metal1 fit on the shape (a
            # pad narrower than 0.21 um is grown to it)
            b = t[1]
            ex = max(0.0, (0.21 - (b[2] - b[0])) / 2) + 1e-6
            nodes = [(0, i, j) for i in range(nx + 1) for j in range(1, ROW_D + 1)
                     if b[0] - ex <= g.x(i) - 0.105 and g.x(i) + 0.105 <= b[2] + ex and
                     b[1] - 1e-6 <= g.y(j) - 0.145 and g.y(j) + 0.145 <= b[3] + 1e-6]
            if not nodes:
                fail("rf_wldrv: no access node on %s's terminal %s" % (net, b))
            lst.append((nodes, True))
        for layer, bx, n in pre:
            if n != net:
                continue
            li = route.LAYERS.index(layer)
            nodes = [(li, i, j) for i in range(nx + 1) for j in range(1, ROW_D + 1)
                     if g.pre[g.idx(li, i, j)] == net and bx[0] - 1e-6 <= g.x(i) <= bx[2] + 1e-6
                     and bx[1] - 1e-6 <= g.y(j) <= bx[3] + 1e-6]
            if not nodes:
                fail("rf_wldrv: %s's drawn %s %s holds no grid node" % (net, layer, bx))
            lst.append((nodes, False))
        acc[net] = lst
        for nodes, v1 in lst:
            if v1:
                r.mark_pins(net, nodes)
    order = sorted((n for n in acc if n != "X"), key=lambda n: -len(acc[n]))
    log = (lambda m: print(m, file=sys.stderr)) if os.environ.get("RF_ROUTELOG") else None
    passes = route.route_all(r, acc, order, log=log)
    if passes is None:
        fail("rf_wldrv: routing failed: " + r.why)
    DRV_INFO["route_passes"] = passes
    for net in order:
        rects, vias = r.shapes(net)
        reg = {}
        for layer, bx in rects:
            reg.setdefault(layer, db.Region()).insert(box(*bx))
        for layer, bx, n in pre:
            if n == net and layer in reg:
                reg[layer].insert(box(*bx))
        for layer, rg in reg.items():
            # close the gaps under the spacing between pieces of one net (no notch)
            for p in rg.merged().sized(105).sized(-105).each():
                c.shapes(LI[layer]).insert(p)
        for v, x, y in vias:
            rect(c, v, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            if v == "V1":
                # 0.32 x 0.29 um of Metal1: the 0.09 um2 minimum area on a narrow pad
                rect(c, "M1", x - 0.16, y - 0.145, x + 0.16, y + 0.145)


# =============================================================================================
# rf_core: the column (rows 0..7 upwards), rf_lblpre and rf_merge above it, the word-line
# driver tile beside rows 0 and 1.  Metal4 straps along the column join the rows' VDD and VSS
# lines; Metal5 straps join them to the tile's Metal4 straps.
# =============================================================================================


def via4(cell, x, y):
    rect(cell, "V4", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def m5(cell, y, x0, x1):
    """A Metal5 strap along x, 0.20 wide, 0.145 past the vias at its ends."""
    rect(cell, "M5", min(x0, x1) - 0.145, y - 0.10, max(x0, x1) + 0.145, y + 0.10)


def draw_core(bit, pre, mrg, drv):
    top = ly.create_cell("rf_core")
    for k in range(8):
        top.insert(db.CellInstArray(bit.cell_index(), db.Trans(0, um(k * BH))))
    y_pre, y_mrg = 8 * BH, 8 * BH + PH
    top.insert(db.CellInstArray(pre.cell_index(), db.Trans(0, um(y_pre))))
    top.insert(db.CellInstArray(mrg.cell_index(), db.Trans(0, um(y_mrg))))
    y_top = y_mrg + MH
    # the driver tile beside rows 0 and 1, its RWL well 1.8 um (NW.b1) from the bit cells'
    # N-wells, on a grid column of the tile's routing
    nw = db.Region(bit.begin_shapes_rec(LI["NWell"])).bbox().right / 1000
    xd = grid_up(max(nw + 1.8, BW + XD_GAP))
    top.insert(db.CellInstArray(drv.cell_index(), db.Trans(um(xd), 0)))
    # RWLA0: row 0's line (Metal3, to the cell's edge) on to the tile's RWL port
    rect(top, "M3", BW - 0.5, 13 * GP - 0.10, xd + 0.9, Y_RWLA + 0.10)
    x_rs, y_rs = DRV_INFO["rs"]
    label(top, "M3", "RS0", xd + x_rs, y_rs)
    label(top, "M4", "GC", xd + DRV_INFO["straps"]["GC"][0], TH / 2)
    vdd = [k * BH + Y_VDD for k in range(8)] + [y_pre + 3.30, y_mrg + 3.20]
    vss = [k * BH + Y_VSS for k in range(8)] + [y_pre + 0.45, y_mrg + 0.75]
    for x, ys, name in ((X_VDD4, vdd, "VDD"), (X_VSS4, vss, "VSS")):
        rect(top, "M4", x - 0.10, 0.0, x + 0.10, y_top)
        for y in ys:
            via3(top, x, y)
        label(top, "M4", name, x, y_top - 1.0, pin=(x - 0.10, 0.0, x + 0.10, y_top))
        # the tile's Metal5 link of the same net, on to the column's strap
        y = DRV_INFO["m5"][name]
        via4(top, x, y)
        m5(top, y, x, xd + 0.5)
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
    print("wrote", OUT, "(rf_wldrv %.2f x %.2f um, routed in %d passes)" % (
        DRV_INFO["W"], TH, DRV_INFO["route_passes"]))


main()
