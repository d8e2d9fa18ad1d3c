"""Block simulations of the extracted rf_core that give the read-path model its parameters, and
the simulated read that the model is judged against."""
import os
import re
import subprocess

import numpy as np

import equations as eq
import netlist as nl

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class SimError(Exception):
    pass


# ---------------------------------------------------------------- the column's loads
# RWLA0 carries the other 15 columns' read-selects (rf_bitcell storing 1, LBL at VDD) and 24 fF
# of row wire beyond rf_core; GBL carries rf_rdout (precharge released, LE high) and 2 fF; Q
# 13 fF; LBL1, the other segment, stays precharged (held at VDD).  As the macro's column 15
# gives rf_core (macro/rf_col.sp, macro/arow.sp).
C_RWL_WIRE = "24f"
C_GBL_WIRE = "2f"
C_Q = "13f"
N_ROW_LOADS = 15
# RS: an edge of 100 ps at T_RS, as the decoder's last gate gives it
T_RS = 0.5e-9
T_EDGE = 100e-12


def spiceinit(work):
    with open(os.path.join(work, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\n")
        for o in OSDI:
            f.write("osdi %s/ihp-sg13g2/libs.tech/ngspice/osdi/%s\n" % (PDK, o))


def run(work, name, deck, outputs):
    """Write and run one deck; every file in `outputs` must appear."""
    path = os.path.join(work, name + ".cir")
    with open(path, "w") as f:
        f.write(deck)
    for o in outputs:
        if os.path.exists(os.path.join(work, o)):
            os.remove(os.path.join(work, o))
    log = os.path.join(work, name + ".log")
    with open(log, "w") as lf:
        r = subprocess.run(["ngspice", "-b", path], cwd=work, stdout=lf, stderr=subprocess.STDOUT)
    text = open(log).read()
    bad = re.search(r"^\s*(error|.*simulation\(s\) aborted|.*timestep too small)", text,
                    re.I | re.M)
    if r.returncode != 0 or bad:
        raise SimError("ngspice failed on %s (see %s)" % (name, log))
    for o in outputs:
        if not os.path.isfile(os.path.join(work, o)):
            raise SimError("%s wrote no %s (see %s)" % (name, o, log))


def wrdata(path, nvec):
    """Columns of a wrdata file with `nvec` vectors: (x, [y1, y2, ...])."""
    try:
        a = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as e:
        raise SimError("cannot read %s: %s" % (path, e))
    if a.shape[1] != 2 * nvec or a.shape[0] < 2 or not np.all(np.isfinite(a)):
        raise SimError("%s: expected %d columns of finite numbers, found shape %s"
                       % (path, 2 * nvec, a.shape))
    return a[:, 0], [a[:, 2 * k + 1] for k in range(nvec)]


def pins(ports, conn):
    """The node list of an rf_core(_probe) instance: each port from conn, else 0 for word and
    write lines."""
    out = []
    for p in ports:
        if p in conn:
            out.append(conn[p])
        elif re.fullmatch(r"(RWLA|RWLB|WWL)\d", p):
            out.append("0")
        else:
            raise SimError("no connection for rf_core port %s" % p)
    return " ".join(out)


def cells_ic(inst, ones, vdd):
    """.ic lines storing 1 in the cells listed in `ones` and 0 in the others (the flat
    extraction names cell k's storage nodes xck_q and xck_qb)."""
    out = []
    for k in range(8):
        q = vdd if k in ones else 0.0
        out.append(".ic v(%s.xc%d_q)=%g v(%s.xc%d_qb)=%g" % (inst, k, q, inst, k, vdd - q))
    return "\n".join(out)


def row_loads(rwl, tag):
    """The other 15 columns' cells on a word line, storing 1, and the row's wire."""
    o = []
    for k in range(N_ROW_LOADS):
        o.append("Xr%s%d 0 VDD 0 %s 0 VDD VDD VDD 0 rf_bitcell" % (tag, k, rwl))
    o.append("Xcw%s %s 0 cparasitic c=%s" % (tag, rwl, C_RWL_WIRE))
    ic = " ".join("v(xr%s%d.q)=%s v(xr%s%d.qb)=0" % (tag, k, "{vdd}", tag, k)
                  for k in range(N_ROW_LOADS))
    return "\n".join(o), ".ic " + ic


def rs_pwl(vdd):
    return "pwl(0 0 %g 0 %g %g)" % (T_RS - T_EDGE / 2, T_RS + T_EDGE / 2, vdd)


# ---------------------------------------------------------------- DC and AC characterisation
class Grid:
    """The DC grids: LBL (and N, GBL) over 0..VDD, the word line over 0..VDD + 1 V (the
    specification's highest boost)."""

    def __init__(self, vdd):
        self.vdd = vdd
        self.nv = 32
        self.dv = vdd / self.nv
        self.ng = 32
        self.vgmax = vdd + 1.0
        self.dg = self.vgmax / self.ng
        self.dsub = 0.01       # subthreshold word-line step
        self.nsub = 30
        self.dtrip = vdd / 240


def fixtures(ports):
    """Probe instances of rf_core and their sources, by name."""
    def inst(name, conn):
        return "%s %s rf_core_probe" % (name, pins(ports + ["N", "KD", "GN", "GP"], conn))
    # the row-0 driver is idle (RS0 low): its clamp reference input GC is tied low
    base = {"RS0": "0", "GC": "0", "PCHLB": "VDD", "LBLB": "VDD", "LBL1": "VDD", "VDD": "VDD", "VSS": "0"}
    store0 = dict(base, WWL0="VDD", WWL1="VDD", WWL2="VDD", WWL3="VDD", WWL4="VDD",
                  WWL5="VDD", WWL6="VDD", WWL7="VDD", WBL="0", WBLB="VDD")
    store1 = dict(store0, WBL="VDD", WBLB="0")
    fx = {}
    fx["stack"] = """* read stack: every cell stores 0 (write word lines high, WBL low), RWLA0 and LBLA
* forced; the keeper's current through Vk1
%s
Vg1 G1 0 0
Vl1 L1 0 {vdd}
Vk1 KD1 L1 0
""" % inst("Xp1", dict(store0, RWLA0="G1", LBLA="L1", KD="KD1", GN="L1", GP="L1", N="N1",
                       GBL="VDD"))
    fx["one"] = """* the one-read: every cell stores 1
%s
Vg6 G6 0 0
Vl6 L6 0 {vdd}
Vk6 KD6 L6 0
""" % inst("Xp6", dict(store1, RWLA0="G6", LBLA="L6", KD="KD6", GN="L6", GP="L6", N="N6",
                       GBL="VDD"))
    fx["nand"] = """* merge NAND and GBL: LBLA, N and GBL forced, rf_rdout on GBL (precharge off, LE high)
%s
Vl2 L2 0 {vdd}
Vn2 N2 0 0
Vb2 B2 0 {vdd}
Xo2 VDD VDD B2 Q2 VDD 0 rf_rdout
""" % inst("Xp2", dict(store1, RWLA0="0", LBLA="L2", KD="L2", GN="L2", GP="L2", N="N2",
                       GBL="B2"))
    p3 = dict(store1, RWLA0="0", LBLA="L3", KD="L3", GN="L3", GP="L3", N="N3", GBL="VDD")
    fx["trip"] = """* NAND trip and its gate-offset sensitivities: N free, LBLA swept, 10 mV on one gate
%s
%s
%s
Vl3 L3 0 {vdd}
Vos4 GN4 L3 0.01
Vos5 GP5 L3 0.01
""" % (inst("Xp3", p3), inst("Xp4", dict(p3, N="N4", GN="GN4")),
       inst("Xp5", dict(p3, N="N5", GP="GP5")))
    fx["cap"] = """* capacitances (AC at 100 MHz over bias): LBLA with N free; N forced; GBL with
* rf_rdout and its wire, N free
%s
Vlc LC 0 dc {vdd} ac 1
%s
Vnc NC 0 dc 0 ac 1
%s
Vbc BC 0 dc {vdd} ac 1
Xoc VDD VDD BC QC VDD 0 rf_rdout
Xcgc BC 0 cparasitic c=%s
""" % (inst("Xc1", dict(store1, RWLA0="0", LBLA="LC", KD="LC", GN="LC", GP="LC", N="NC1",
                        GBL="VDD")),
       inst("Xc2", dict(store1, RWLA0="0", LBLA="VDD", KD="VDD", GN="VDD", GP="VDD", N="NC",
                        GBL="VDD")),
       inst("Xc3", dict(store1, RWLA0="0", LBLA="VDD", KD="VDD", GN="VDD", GP="VDD", N="NC3",
                        GBL="BC")), C_GBL_WIRE)
    return fx


def deck(title, header, cells, probe_text, body, control):
    return """AROW model: %s
.include %s
.include %s
%s
Vdd VDD 0 {vdd}
%s
.control
%s
.endc
.end
""" % (title, header, cells, probe_text, body, control)


def characterise_dc(work, header, cells, text, vdd):
    ports, body = nl.subckt(text, "rf_core")
    nl.require_flat(body)
    devs = nl.devices(body)
    g = Grid(vdd)
    probe_text = nl.probe(ports, body, devs)
    fx = fixtures(ports)
    v = {"v": vdd + g.dv / 2, "dv": g.dv, "vg": g.vgmax + g.dg / 2, "dg": g.dg,
         "gsub": g.dsub * g.nsub + g.dsub / 2, "dsub": g.dsub, "dtrip": g.dtrip}
    jobs = [
        ("stack", "the read stack", "dc Vl1 0 %(v)g %(dv)g Vg1 0 %(vg)g %(dg)g\n"
         "wrdata stack.txt i(Vl1) i(Vk1)\ndc Vg1 0 %(gsub)g %(dsub)g\n"
         "wrdata sub.txt i(Vl1) i(Vk1)" % v, ["stack.txt", "sub.txt"]),
        ("one", "the one-read's stack", "dc Vl6 0 %(v)g %(dv)g Vg6 0 %(vg)g %(dg)g\n"
         "wrdata one.txt i(Vl6) i(Vk6)" % v, ["one.txt"]),
        ("nand", "the merge NAND and GBL", "dc Vn2 0 %(v)g %(dv)g Vl2 0 %(v)g %(dv)g\n"
         "wrdata nand.txt i(Vn2)\ndc Vb2 0 %(v)g %(dv)g Vn2 0 %(v)g %(dv)g\n"
         "wrdata gbl.txt i(Vb2) v(Q2) v(xo2.ng)" % v, ["nand.txt", "gbl.txt"]),
        ("trip", "the NAND trip", "dc Vl3 0 %(v)g %(dtrip)g\nwrdata trip.txt v(N3) v(N4) v(N5)"
         % v, ["trip.txt"]),
    ]
    ac = ["set appendwrite"]
    for k in range(g.nv + 1):
        x = k * g.dv
        ac.append("alter Vlc dc = %g\nalter Vnc dc = %g\nalter Vbc dc = %g\nac lin 1 1e8 1e8\n"
                  "wrdata cap.txt i(Vlc) i(Vnc) i(Vbc)" % (x, x, x))
    jobs.append(("cap", "the node capacitances", "\n".join(ac), ["cap.txt"]))
    for name, title, control, outs in jobs:
        run(work, "model_" + name, deck("characterisation of " + title + " on the extracted "
                                         "rf_core", header, cells, probe_text, fx[name], control),
            outs)
    nv, ng = g.nv + 1, g.ng + 1
    p = {"vdd": vdd}

    def grid2(fname, nvec, nin, nout):
        x, ys = wrdata(os.path.join(work, fname), nvec)
        if len(x) != nin * nout:
            raise SimError("%s: %d points, expected %d x %d" % (fname, len(x), nin, nout))
        return x[:nin], [y.reshape(nout, nin) for y in ys]
    vl, (il, ik) = grid2("stack.txt", 2, nv, ng)
    p["v_lbl"] = vl
    p["v_rwl"] = np.arange(ng) * g.dg
    # current drawn out of LBL (positive discharging) [RWL index, LBL index]; keeper current
    # into LBL with RWLA0 low [LBL index]
    p["i_dis"] = -il
    p["i_keep"] = ik[0]
    _, (il6, _) = grid2("one.txt", 2, nv, ng)
    p["i_dis_one"] = -il6
    xs, (ils, iks) = wrdata(os.path.join(work, "sub.txt"), 2)
    # LBL at VDD, RWLA0 in subthreshold: the eight stacks and gates without the keeper
    p["v_sub"], p["i_sub"] = xs, -ils + iks
    vn, (inn,) = grid2("nand.txt", 1, nv, nv)
    p["v_n"] = vn
    p["i_nand"] = inn           # [LBL index, N index]: current into N
    vb, (ib, _, ngs) = grid2("gbl.txt", 3, nv, nv)
    p["v_gbl"] = vb
    p["i_gbl"] = ib             # [N index, GBL index]: current into GBL
    p["ng_gbl"] = ngs[0]        # the latch's sense inverter over GBL, N low
    xt, (n3, n4, n5) = wrdata(os.path.join(work, "trip.txt"), 3)
    p["v_trip_in"], p["n_trip"] = xt, np.array([n3, n4, n5])
    p["trip_offset"] = 0.01
    # AC: each row one bias point, columns f, re, im for each vector; i(V) = -j w C for a
    # load C
    try:
        a = np.loadtxt(os.path.join(work, "cap.txt"), ndmin=2)
    except ValueError as e:
        raise SimError("cannot read cap.txt: %s" % e)
    if a.shape != (nv, 9) or not np.all(np.isfinite(a)):
        raise SimError("cap.txt: expected %d x 9 numbers, found %s" % (nv, a.shape))
    w = 2 * np.pi * a[:, 0]
    p["c_lbl"], p["c_n"], p["c_gbl"] = -a[:, 2] / w, -a[:, 5] / w, -a[:, 8] / w
    return p, devs, body


# ---------------------------------------------------------------- transients
def tran_deck(title, header, cells, ports, vdd, read):
    """rf_core with its row load, RS rising at T_RS.  read=False: the word line alone (cell 0
    stores 0, LBLA held at VDD, so its stack conducts but nothing falls).  read=True: the
    segment's read of cell 0 (storing 0, the other seven 1) through the NAND onto GBL with
    rf_rdout."""
    loads, ic_loads = row_loads("RWL", "w")
    conn = {"RS0": "RS", "GC": "GC", "RWLA0": "RWL", "PCHLB": "PCHLB", "LBLB": "LBLB",
            "LBL1": "VDD", "WBL": "VDD", "WBLB": "VDD", "VDD": "VDD", "VSS": "0"}
    if read:
        conn.update(LBLA="LBL", GBL="GBL")
        extra = """* precharge released at 0.2 ns, before RS rises; LE high (latch transparent)
Vpl PCHLB 0 pwl(0 0 0.2n 0 0.25n {vdd})
Vpg PCHGB 0 pwl(0 0 0.2n 0 0.25n {vdd})
Xo PCHGB VDD GBL Q VDD 0 rf_rdout
Xcg GBL 0 cparasitic c=%s
Xcq Q 0 cparasitic c=%s
.ic v(LBL)={vdd} v(GBL)={vdd} v(Q)={vdd}
""" % (C_GBL_WIRE, C_Q)
        save = "wrdata read.txt v(RS) v(RWL) v(LBL) v(xs.xmrg_n) v(GBL) v(Q)"
        out = "read.txt"
    else:
        conn.update(LBLA="VDD", GBL="VDD")
        extra = "Vpl PCHLB 0 {vdd}\n"
        save = "wrdata rwl.txt v(RS) v(RWL)"
        out = "rwl.txt"
    d = """AROW model: %s
.include %s
.include %s
Vdd VDD 0 {vdd}
Vrs RS 0 %s
* port B's LBL precharged (no port-B read)
Vlb LBLB 0 {vdd}
* the driver's clamp reference (rf_wlref), enabled, as in a read cycle
Xref VDD VDD GC VDD 0 rf_wlref
Xs %s rf_core
%s
%s
%s
%s
.tran 5p %gn
.control
run
%s
.endc
.end
""" % (title, header, cells, rs_pwl(vdd), pins(ports, conn), loads, extra, ic_loads,
       cells_ic("xs", {1, 2, 3, 4, 5, 6, 7}, vdd), T_STOP * 1e9, save)
    return d, out


T_STOP = 7.0e-9


def word_line(work, header, cells, ports, vdd):
    """(t from RS at VDD/2, V_RWL) of rf_core's driver into the row's load."""
    d, out = tran_deck("the boosted word line of rf_core's driver", header, cells, ports, vdd,
                       False)
    run(work, "model_rwl", d, [out])
    t, (rs, rwl) = wrdata(os.path.join(work, out), 2)
    t0 = crossing(t, rs, vdd / 2, True)
    return t - t0, rwl


def segment_read(work, header, cells, ports, vdd):
    """The simulated read: t from RS at VDD/2, and RWL, LBL, N, GBL, Q."""
    d, out = tran_deck("simulated read of the extracted rf_core", header, cells, ports, vdd, True)
    run(work, "model_read", d, [out])
    t, ys = wrdata(os.path.join(work, out), 6)
    t0 = crossing(t, ys[0], vdd / 2, True)
    return t - t0, dict(zip(("rs", "rwl", "lbl", "n", "gbl", "q"), ys))


def crossing(t, y, level, rising):
    """The model's crossing of a simulated waveform; a missing one is a failed simulation."""
    x = eq.crossing(t, y, level, rising)
    if x is None:
        raise SimError("no %s crossing of %.3f V" % ("rising" if rising else "falling", level))
    return x
