#!/usr/bin/env python3
"""Table of `make bounce-twin`: AROW's column and its all-sg13_lv, unboosted twin under the same
rail bounce, from the runs of `signoff sim bounce_twin/arow_bounce_twin.toml BENCH --corner C
--samples N --out RUNS/BENCH_C` (the nominal run and samples 1 to N of each).

Usage: report.py RUNS --sides bounce bounce_twin --corners sf_hot ff_hot --samples N [--commit C]
Reads each run's post.log (benches/post_bounce.py's figures) and run.log (the aggressor's
calibrated size) and prints a Markdown table.  Exits non-zero when a run that the arguments
name has no figures: a side that was not asked for is listed as not run.
"""
import argparse
import os
import re
import sys

SIDES = {"bounce": "AROW (rf_core extracted)", "bounce_twin": "twin (all sg13_lv, unboosted)"}
FIGS = ("false_reads", "lost_zeros", "bounce_mv", "bounce_max_mv", "nand_margin_mv",
        "rep_margin_ns")


def figures(path):
    out = {}
    with open(path) as f:
        for line in f:
            m = re.match(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
            if m:
                out[m.group(1)] = float(m.group(2))
    return out


def run(runs, side, corner, k):
    """Figures of one run: k = 0 the nominal one, else sample k."""
    name = corner if k == 0 else f"{corner}_sample_{k}"
    d = os.path.join(runs, f"{side}_{corner}", "spec", side, name)
    post, log = os.path.join(d, "post.log"), os.path.join(d, "run.log")
    if not (os.path.isfile(post) and os.path.isfile(log)):
        raise SystemExit(f"report: {d} has no post.log or run.log: the run did not finish")
    f = figures(post)
    miss = [n for n in FIGS if n not in f]
    if miss:
        raise SystemExit(f"report: {post} lacks {', '.join(miss)}")
    agg = figures(log).get("agg_cells")
    if agg is None:
        raise SystemExit(f"report: {log} has no agg_cells")
    f["agg_cells"] = agg
    return f


def span(vals, fmt):
    lo, hi = min(vals), max(vals)
    return fmt % lo if fmt % lo == fmt % hi else (fmt + " to " + fmt) % (lo, hi)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("runs")
    ap.add_argument("--sides", nargs="+", required=True)
    ap.add_argument("--corners", nargs="+", required=True)
    ap.add_argument("--samples", type=int, required=True)
    ap.add_argument("--commit", default="?")
    a = ap.parse_args()
    bad = [s for s in a.sides if s not in SIDES]
    if bad:
        raise SystemExit(f"report: unknown side {bad[0]} (bounce, bounce_twin)")
    n = 1 + a.samples if a.samples >= 2 else 1
    print(f"AROW's column and its all-sg13_lv twin under the same bounce: `make bounce-twin` on "
          f"commit {a.commit}, the nominal run and {n - 1} mismatch samples a corner "
          f"(signoff's fixed seeds), benches/post_bounce.py's figures.\n")
    print("| column | corner | runs | false reads | lost zeros | aggressor cells | bounce, weaker / "
          "stronger rail (mV) | NAND margin, nominal (mV) | NAND margin, lowest (mV) | "
          "replica margin (ns) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for side in SIDES:
        for c in a.corners:
            if side not in a.sides:
                print(f"| {SIDES[side]} | {c} | not run | | | | | | | |")
                continue
            rs = [run(a.runs, side, c, k) for k in range(n)]
            col = lambda key: [r[key] for r in rs]  # noqa: E731
            print("| %s | %s | %d | %d | %d | %s | %s / %s | %.0f | %.0f | %s |" % (
                SIDES[side], c, n, sum(col("false_reads")), sum(col("lost_zeros")),
                span(col("agg_cells"), "%.0f"), span(col("bounce_mv"), "%.0f"),
                span(col("bounce_max_mv"), "%.0f"), rs[0]["nand_margin_mv"],
                min(col("nand_margin_mv")), span(col("rep_margin_ns"), "%.3f")))
    return 0


if __name__ == "__main__":
    sys.exit(main())
