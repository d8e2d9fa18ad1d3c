#!/usr/bin/env python3
"""Long Monte Carlo of the noise margin on the inputs that the bench `model` wrote at a corner."""
import argparse
import json
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import equations as eq  # noqa: E402

KEYS = ("vdd", "trip0", "s_n", "s_p", "sig_nand_n", "sig_nand_p", "sig_data", "sig_sel", "n_ut",
        "i_one", "i_cell0", "g_k", "c_l", "window", "bounce", "k_vss")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("inputs", nargs="+", help="model_mc.json of a run of the bench model")
    ap.add_argument("--samples", type=float, default=1e7)
    ap.add_argument("--seed", type=int, default=1)
    a = ap.parse_args()
    n = int(a.samples)
    print("| corner | samples | seed | false reads counted | count bound (95 %) | "
          "fitted rate | its relative SE | nominal margin (mV) | lowest margin (mV) | "
          "sigma of the trip (mV) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for path in a.inputs:
        m = json.load(open(path))
        miss = [k for k in KEYS if k not in m or not np.isfinite(m[k])]
        if miss:
            raise SystemExit("mc: %s lacks %s" % (path, ", ".join(miss)))
        r = eq.false_read(n, a.seed, m)
        bound = 3.0 / n if r["count"] == 0 else float("nan")
        print("| %s | %.0e | %d | %d | %s | 1e%.1f | %.2g | %.1f | %.1f | %.2f |" % (
            m.get("corner", "?"), n, a.seed, r["count"],
            "%.0e" % bound if r["count"] == 0 else "n/a", r["log10_p"], r["rel_se"],
            r["margin_nominal"] * 1e3, r["margin_min"] * 1e3, r["sigma_trip"] * 1e3))
    return 0


if __name__ == "__main__":
    sys.exit(main())
