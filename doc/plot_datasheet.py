#!/usr/bin/env python3
"""The datasheet's curves, from the run folders of `make datasheet-plots`.

Usage: plot_datasheet.py KIND OUT.png INPUT [INPUT ...]
  boost   wave.dat of the boost bench (RS, RWL at 0.5x, 1x, 2x load)
  access  values.csv of the readpath bench, one a corner
  droop   wave.dat of the droop bench
  nand    values.csv of the bounce bench, one a corner
  shrink  a PNG to re-save with a 64-colour palette
"""
import csv
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import arowbench as ab  # noqa: E402
import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "sf_hot", "ff_hot"]


def fig(w=6.0, h=3.3):
    f, ax = plt.subplots(figsize=(w, h), dpi=90)
    ax.grid(alpha=0.3)
    return f, ax


def save(f, out):
    f.tight_layout()
    f.savefig(out)
    shrink(out, out)


def shrink(src, out):
    from PIL import Image
    im = Image.open(src).convert("RGB").quantize(colors=64)
    im.save(out, optimize=True)


def rows(path, name):
    with open(path) as f:
        return [r for r in csv.DictReader(f) if r["row"] == name]


def boost(out, dat):
    names, col = ab.read_wrdata(dat)
    vdd = col["v(vdd)"][0]
    # time from the first rise of RS through VDD/2: the bench's first read follows an idle
    rs = col["v(rs)"]
    k = next((i for i in range(1, len(rs)) if rs[i - 1] < vdd / 2 <= rs[i]), None)
    if k is None:
        raise SystemExit(f"{dat}: RS never rises through VDD/2")
    t0 = col[names[0]][k]
    t = [(x - t0) * 1e9 for x in col[names[0]]]
    f, ax = fig()
    for node, label in (("v(rs)", "RS"), ("v(rwl05)", "RWL, 0.5x load"),
                        ("v(rwl1)", "RWL, 1x"), ("v(rwl2)", "RWL, 2x")):
        ax.plot(t, col[node], label=label, lw=1.1)
    ax.axhline(vdd, color="k", lw=0.6, ls=":")
    ax.set_xlim(-0.2, 1.8)
    ax.set_xlabel("time after RS rises (ns), the first read after 1 us of idle")
    ax.set_ylabel("V")
    ax.set_title("Boosted word line at three loads, tt (boost bench)")
    ax.legend(fontsize=7, loc="center right")
    save(f, out)


def access(out, csvs):
    vals = {}
    for p in csvs:
        for r in rows(p, "read_access"):
            vals[r["where"]] = float(r["value"])
    cs = [c for c in CORNERS if c in vals]
    f, ax = fig(5.2, 3.0)
    ax.bar(cs, [vals[c] for c in cs], color="#4477aa")
    for i, c in enumerate(cs):
        ax.text(i, vals[c] + 0.05, "%.2f" % vals[c], ha="center", fontsize=8)
    ax.axhline(4.0, color="r", lw=1, ls="--", label="limit 4.0 ns")
    ax.set_ylim(0, 4.5)
    ax.set_ylabel("CLK to Q (ns)")
    ax.set_title("Read access, extracted rf_core (readpath bench)")
    ax.legend(fontsize=7, loc="upper left")
    save(f, out)


def droop(out, dat):
    names, col = ab.read_wrdata(dat)
    t = [x * 1e9 for x in col[names[0]]]
    vdd = col["v(vdd)"][0]
    idx = [i for i, x in enumerate(t) if x >= 1.5]
    f, (ax, az) = plt.subplots(1, 2, figsize=(7.0, 3.0), dpi=90)
    ax.plot([t[i] for i in idx], [(col["v(lbla)"][i] - vdd) * 1e3 for i in idx], lw=1.2)
    ax.set_title("LBLA - VDD (mV), release at 2 ns", fontsize=9)
    late = [i for i in idx if t[i] >= 10.0]
    az.plot([t[i] for i in late], [(col["v(lbla)"][i] - vdd) * 1e6 for i in late], lw=1.2)
    az.set_title("the same, 10 to 22 ns (uV)", fontsize=9)
    for a in (ax, az):
        a.set_xlabel("time (ns)")
        a.grid(alpha=0.3)
    f.suptitle("LBL droop, ff_hot, 8 cells storing 0, RWL low (droop bench)", fontsize=10)
    save(f, out)


def nand(out, csvs):
    vals = {}
    for p in csvs:
        for r in rows(p, "nand_margin"):
            c = r["where"].split(" sample")[0]
            vals.setdefault(c, []).append(float(r["value"]))
    f, ax = fig(5.6, 3.2)
    cs = [c for c in CORNERS if c in vals]
    data = [vals[c] for c in cs]
    ax.hist(data, bins=12, stacked=True, label=["%s (%d)" % (c, len(vals[c])) for c in cs])
    ax.axvline(200, color="r", lw=1, ls="--", label="limit 200 mV")
    ax.set_xlabel("NAND noise margin (mV)")
    ax.set_ylabel("mismatch samples")
    ax.set_title("NAND margin under rail bounce (bounce bench)")
    ax.legend(fontsize=7, loc="upper left")
    save(f, out)


if __name__ == "__main__":
    kind, out, ins = sys.argv[1], sys.argv[2], sys.argv[3:]
    {"boost": lambda: boost(out, ins[0]), "access": lambda: access(out, ins),
     "droop": lambda: droop(out, ins[0]), "nand": lambda: nand(out, ins),
     "shrink": lambda: shrink(ins[0], out)}[kind]()
