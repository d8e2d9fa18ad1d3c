#!/usr/bin/env python3
"""Plot of one read of word 0 on port A (a 0 after a 1) from the readpath bench's waveforms.
Usage: plot_read.py readpath.dat out.png [corner]"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import arowbench as ab  # noqa: E402
import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(src, out, corner="tt"):
    names, col = ab.read_wrdata(src)
    t = col[names[0]]
    k = ab.READPATH_MEASURED[0]
    a, b = (ab.t_rise(k) - 0.5) * 1e-9, (ab.t_rise(k + 1) + 0.2) * 1e-9
    idx = [i for i, x in enumerate(t) if a <= x <= b]
    ts = [t[i] * 1e9 for i in idx]
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for node, label in (("v(clk)", "CLK"), ("v(xdut.x0.rwla0)", "RWLA0 (boosted)"),
                        ("v(xdut.x0.xcol15.lbla0)", "LBLA0"), ("v(xdut.x0.xcol15.gbla)", "GBLA"),
                        ("v(qa15)", "QA15")):
        ax.plot(ts, [col[node][i] for i in idx], label=label, lw=1.2)
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("V")
    ax.set_title("AROW read of word 0, port A, %s (readpath bench)" % corner)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, loc="center right")
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    main(*sys.argv[1:4])
