#!/usr/bin/env python3
"""Setup and hold of AROW's input classes at the pins, by bisection on benches/timing_pins.sp.

Usage: timing.py OUTDIR CORNER [CORNER ...] [--steps N]
Writes OUTDIR/CORNER/step*.sp, runs ngspice on each, and prints a Markdown table.
Python standard library only.
"""
import os
import subprocess
import sys
import tomllib

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = os.path.join(PDK, "ihp-sg13g2", "libs.tech", "ngspice", "models")
OSDI = os.path.join(PDK, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
STDCELL = os.path.join(PDK, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice",
                       "sg13g2_stdcell.spice")
CELLS = ["rf_ctrl", "rf_dec4", "rf_wrdrv"]
CLASSES = ("w", "a", "b")
NAMES = {"w": "WA, WD, WE", "a": "RAA, REA", "b": "RAB, REB"}
T = [2.5625 + 6.5 * k for k in range(4)]   # ns, CLK source 50 % points, cycles 1 to 4
TH = 4.0                                     # ns, CLK high
LO, HI = -1.0, 1.0                           # ns, bisection range of both offsets
PUSH_OUT = 0.05   # ns, a later selected decoder output than with the data 1 ns early fails
GLITCH = 0.1      # of VDD: an unselected decoder output above it fails


def corners():
    with open(os.path.join(ROOT, "signoff", "arow.limits.toml"), "rb") as f:
        return {c["name"]: c for c in tomllib.load(f)["corner"]}


def header(c, offsets):
    p = c["process"]
    dio = {"ss": "dio_ss", "ff": "dio_ff"}.get(p, "dio_tt")
    lines = ["* run at %s, %.2f V, %g C" % (p, c["vdd"], c["temp"])]
    lines += [".lib %s/cornerMOSlv.lib mos_%s" % (MODELS, p),
              ".lib %s/cornerMOShv.lib mos_%s" % (MODELS, p),
              ".lib %s/cornerRES.lib res_%s" % (MODELS, c.get("res", "typ")),
              ".lib %s/cornerCAP.lib cap_%s" % (MODELS, c.get("cap", "typ")),
              ".lib %s/cornerHBT.lib hbt_%s" % (MODELS, c.get("hbt", "typ")),
              ".lib %s/cornerDIO.lib %s" % (MODELS, dio),
              ".option method=gear reltol=1e-4",
              ".temp %g" % c["temp"], ".param vdd=%g" % c["vdd"],
              ".include %s" % STDCELL]
    lines += [".include %s" % os.path.join(ROOT, "cells", n + ".sp") for n in CELLS]
    lines.append(".param " + " ".join("%s=%.4fn" % (k, v) for k, v in offsets.items()))
    return "\n".join(lines) + "\n"


def spiceinit(d):
    with open(os.path.join(d, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\n")
        for m in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
            f.write("osdi %s/%s.osdi\n" % (OSDI, m))


def read_dat(path):
    with open(path) as f:
        names = f.readline().split()
        rows = [[float(x) for x in ln.split()] for ln in f if ln.strip()]
    return names, {n: [r[i] for r in rows] for i, n in enumerate(names)}


def window(t, v, a, b):
    return [x for tt, x in zip(t, v) if a <= tt <= b]


def cross_up(t, v, level, a, b):
    for i in range(1, len(t)):
        if a <= t[i] <= b and v[i - 1] < level <= v[i]:
            return t[i - 1] + (level - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1])
    return None


def judge(names, col, vdd, cls, ref_rise=None):
    """Pass/fail of each cycle for one class: the latched word and the decoder's outputs."""
    t = [x * 1e9 for x in col[names[0]]]
    latch = ["v(xdec%s.la%d)" % (cls, i) for i in range(4)] + ["v(xdec%s.len)" % cls]
    ok, rise = [], None
    for k, tk in enumerate(T):
        exp = 1 if k in (0, 1) else 0
        good = True
        hold_win = (tk + 1.0, tk + TH - 0.1)
        nodes = list(latch)
        if cls == "w" and exp:
            # the write address and data latches open only before a write (LGW, rf_ctrl): they
            # are judged in the cycles whose WE is 1; with WE 0 they hold, and no word line
            # uses them (the enable latch, judged above, holds every write word line low)
            nodes += ["v(xwd%d.dl)" % i for i in range(16)] + ["v(wbl%d)" % i for i in range(16)]
        elif cls == "w":
            nodes = ["v(xdecw.len)"]
        for n in nodes:
            w = window(t, col[n], *hold_win)
            good &= (min(w) > 0.9 * vdd) if exp else (max(w) < 0.1 * vdd)
        for i in range(16):
            n = "v(y%s%d)" % (cls, i)
            if exp and i == 15:
                good &= min(window(t, col[n], *hold_win)) > 0.9 * vdd
            else:
                good &= max(window(t, col[n], tk - 0.5, tk + TH + 0.5)) < GLITCH * vdd
        if k == 0:
            rise = cross_up(t, col["v(y%s15)" % cls], 0.5 * vdd, tk, tk + TH)
            if ref_rise is not None and (rise is None or rise > ref_rise + PUSH_OUT):
                good = False
        ok.append(good)
    return {"setup": ok[0] and ok[2], "hold": ok[1] and ok[3], "rise": rise}


def clk_pin_delay(names, col, vdd):
    t = [x * 1e9 for x in col[names[0]]]
    return cross_up(t, col["v(CLK)"], 0.5 * vdd, T[0] - 0.5, T[0] + 0.5) - T[0]


def simulate(deck, d, tag, c, offsets):
    path = os.path.join(d, tag + ".sp")
    with open(path, "w") as f:
        f.write(deck.splitlines()[0] + "\n" + header(c, offsets)
                + "\n".join(deck.splitlines()[1:]) + "\n")
    dat = os.path.join(d, "timing.dat")
    if os.path.exists(dat):
        os.remove(dat)
    r = subprocess.run(["ngspice", "-b", tag + ".sp"], cwd=d, capture_output=True, text=True)
    with open(os.path.join(d, tag + ".log"), "w") as f:
        f.write(r.stdout + r.stderr)
    if r.returncode != 0 or not os.path.exists(dat):
        sys.exit("ngspice failed on %s (see %s.log)" % (path, tag))
    return read_dat(dat)


def run_corner(out, name, c, steps):
    d = os.path.join(out, name)
    os.makedirs(d, exist_ok=True)
    spiceinit(d)
    with open(os.path.join(ROOT, "benches", "timing_pins.sp")) as f:
        deck = f.read()
    vdd = c["vdd"]
    # end points: every class passes with its data 1 ns early and held 1 ns, fails at -1 ns
    names, col = simulate(deck, d, "pass", c, {"%s_%s" % (k, x): HI for x in CLASSES
                                                  for k in "sh"})
    ref = {x: judge(names, col, vdd, x) for x in CLASSES}
    for x in CLASSES:
        if not (ref[x]["setup"] and ref[x]["hold"]):
            sys.exit("%s: class %s fails with 1 ns of setup and hold" % (name, x))
    names, col = simulate(deck, d, "fail", c, {"%s_%s" % (k, x): LO for x in CLASSES
                                                  for k in "sh"})
    for x in CLASSES:
        j = judge(names, col, vdd, x, ref[x]["rise"])
        if j["setup"] or j["hold"]:
            sys.exit("%s: class %s passes with -1 ns of setup or hold" % (name, x))
    # bisection: [lo, hi] brackets the smallest passing offset; a fixed count of steps
    delay = clk_pin_delay(names, col, vdd)
    lo = {"%s_%s" % (k, x): LO for x in CLASSES for k in "sh"}
    hi = {"%s_%s" % (k, x): HI for x in CLASSES for k in "sh"}
    for n in range(steps):
        mid = {k: (lo[k] + hi[k]) / 2 for k in lo}
        names, col = simulate(deck, d, "step%d" % n, c, mid)
        delay = clk_pin_delay(names, col, vdd)
        for x in CLASSES:
            j = judge(names, col, vdd, x, ref[x]["rise"])
            for k in "sh":
                key = "%s_%s" % (k, x)
                passed = j["setup" if k == "s" else "hold"]
                (hi if passed else lo)[key] = mid[key]
    # offsets are set against the CLK source; the pin's 50 % point is `delay` later
    res = {}
    for x in CLASSES:
        res[x] = (hi["s_" + x] + delay, hi["h_" + x] - delay, (HI - LO) / 2 ** steps)
    return res


def main(argv):
    steps = 8
    if "--steps" in argv:
        i = argv.index("--steps")
        steps = int(argv[i + 1])
        argv = argv[:i] + argv[i + 2:]
    out, names = argv[0], argv[1:]
    cs = corners()
    rows = ["| corner | class | setup (ns) | hold (ns) |", "|---|---|---|---|"]
    for n in names:
        res = run_corner(out, n, cs[n], steps)
        for x in CLASSES:
            s, h, step = res[x]
            rows.append("| %s | %s | %.3f | %.3f |" % (n, NAMES[x], s, h))
        print("\n".join(rows[-3:]), flush=True)
    rows.append("")
    rows.append("Bisection of %d steps over -1 to +1 ns: %.1f ps resolution; each figure is "
                "the smallest passing offset." % (steps, 2000.0 / 2 ** steps))
    with open(os.path.join(out, "timing.md"), "w") as f:
        f.write("\n".join(rows) + "\n")
    print("\n".join(rows))


if __name__ == "__main__":
    main(sys.argv[1:])
