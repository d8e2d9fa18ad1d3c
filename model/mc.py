#!/usr/bin/env python3
"""Long Monte Carlo of the noise margin on the inputs that the bench `model` wrote at a corner.

For each corner: the false reads counted in the samples (each with a drawn, Gaussian trip) and
the upper bound on the false-read probability that the count gives at 95 % confidence
(one-sided Clopper-Pearson; with no false read in n samples, 1 - 0.05^(1/n), about 3 / n), and
the trip's margin in sigma.  The rate of the Gaussian tail far beyond the samples is not
printed: no mismatch model holds there."""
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
    print("| corner | samples | seed | false reads counted | count bound (95 %, one-sided) | "
          "nominal margin (mV) | lowest margin (mV) | sigma of the trip (mV) | "
          "trip's margin (sigma), nominal / lowest LBL |")
    print("|---|---|---|---|---|---|---|---|---|")
    for path in a.inputs:
        m = json.load(open(path))
        miss = [k for k in KEYS if k not in m or not np.isfinite(m[k])]
        if miss:
            raise SystemExit("mc: %s lacks %s" % (path, ", ".join(miss)))
        r = eq.false_read(n, a.seed, m)
        print("| %s | %.0e | %d | %d | %.4g | %.1f | %.1f | %.2f | %.1f / %.1f |" % (
            m.get("corner", "?"), n, a.seed, r["count"], r["count_bound"],
            r["margin_nominal"] * 1e3, r["margin_min"] * 1e3, r["sigma_trip"] * 1e3,
            r["sigma_nominal"], r["sigma_min"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
