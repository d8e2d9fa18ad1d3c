#!/usr/bin/env python3
"""Draws the model's read against the simulated read of the extracted segment, from a run folder
of the bench model.  Usage: plot_model.py RUN_FOLDER out.png"""
import os
import sys

import numpy as np
import matplotlib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import equations as eq  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(run, out):
    d = dict(np.load(os.path.join(run, "model_params.npz")))
    p = {k: (v if v.ndim else float(v)) for k, v in d.items()}
    m = eq.read(p)
    a = np.loadtxt(os.path.join(run, "read.txt"))
    t, rs = a[:, 0], a[:, 1]
    t0 = eq.crossing(t, rs, p["vdd"] / 2, True)
    ts = (t - t0) * 1e9
    keep = (ts > -0.2) & (ts < m["t_gbl"] * 1e9 + 0.5)
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    ax.plot(ts[keep], a[keep, 3], color="0.6", lw=1.2, label="RWLA0")
    for col, key, name, c in ((5, "v_lbl", "LBLA", "C0"), (7, "v_n", "N", "C1"),
                              (9, "v_gbl", "GBL", "C2")):
        ax.plot(ts[keep], a[keep, col], color=c, lw=1.2, label=name + " simulated")
        ax.plot(m["t"] * 1e9, m[key], color=c, lw=1.2, ls="--", label=name + " model")
    ax.set_xlim(-0.2, m["t_gbl"] * 1e9 + 0.5)
    ax.set_xlabel("time from RS at VDD/2 (ns)")
    ax.set_ylabel("V")
    ax.set_title("Read of rf_core (extracted): model against simulation, %s"
                 % os.path.basename(os.path.normpath(run)))
    ax.legend(fontsize=7, ncol=2, loc="upper left")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
