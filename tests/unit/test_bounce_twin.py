"""Unit tests of bounce_twin/gen_deck.py (the twin's bounce deck, derived from AROW's) and of
bounce_twin/report.py: text only, no simulator."""
import os
import re
import subprocess
import sys
import tempfile
import unittest

from support import ROOT

sys.path.insert(0, os.path.join(ROOT, "bounce_twin"))
import gen_deck as gd  # noqa: E402


def body(text):
    """Lines that are not comments, continuation lines joined."""
    out = []
    for line in text.splitlines():
        if line.startswith("*") or not line.strip():
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


class TwinDeck(unittest.TestCase):
    def setUp(self):
        self.arow = open(os.path.join(ROOT, "benches", "bounce.sp")).read()
        self.twin = gd.deck_lv()

    def test_only_the_named_lines_change(self):
        a, t = body(self.arow), body(self.twin)
        # the twin's unboosted drivers have no clamp reference: AROW's XrefA and its wire go
        ref = [x for x in a if x.split()[0] in ("XrefA", "Xc_GCA", "Vgci", "Xgci", "Vgcs", "Sgci0",
                                                   "Sgci1") or "wlref_init.sp" in x]
        self.assertEqual(len(ref), 8)
        a = [x for x in a if x not in ref]
        self.assertEqual(len(a), len(t))
        changed = [(x, y) for x, y in zip(a, t) if x != y]
        for x, y in changed:
            ok = (x.startswith("AROW rail-bounce bench") or x.startswith(".include") or re.match(r"XwA\d+ ", x) or x.startswith("Xrep ")
                  or x.startswith("Xcol ") or x.startswith("Xc_RWLA") or x.startswith(".ic"))
            self.assertTrue(ok, f"unexpected change: {x!r} -> {y!r}")
        # the title, 2 includes, 15 drivers, the replica, the column, 16 row loads, 8 .ic lines
        # (the clamp reference and its bench fixture are left out, above)
        self.assertEqual(len(changed), 1 + 2 + 15 + 1 + 1 + 16 + 8)

    def test_twin_blocks(self):
        t = "\n".join(body(self.twin))
        self.assertEqual(len(re.findall(r" rf_wldrv_lv$", t, re.M)), 15)
        self.assertIn(" rf_replica_lv", t)
        self.assertIn(" rf_col15_lv", t)
        self.assertNotRegex(t, r"\brf_wldrv\b|\brf_wlref\b|\brf_core\b|\brf_col15\b|\brf_replica\b")
        self.assertEqual(len(re.findall(r"cparasitic c=31\.7f", t)), 16)
        self.assertIn("v(xcol.xcore.xc0.q)", t)
        self.assertNotIn("xc0_q", t)

    def test_column_and_replica(self):
        col = "\n".join(body(gd.column_lv()))
        self.assertNotRegex(col, r"\brf_bitcell\b|\brf_core\b")
        self.assertIn("Xc_LBLA0 LBLA0 VSS cparasitic c=6.4f", col)
        rep = "\n".join(body(gd.replica_lv()))
        self.assertEqual(len(re.findall(r" rf_bitcell_lv$", rep, re.M)), 15)
        self.assertIn(" rf_wldrv_lv_rep", rep)
        drv = body(gd.wldrv_lv_rep())
        self.assertEqual(drv[0], ".subckt rf_wldrv_lv_rep RS RWL VDD VSS")
        # every device at half width
        full = {l.split()[0]: l for l in body(open(os.path.join(ROOT, "cells",
                                                               "rf_wldrv_lv.sp")).read())}
        for line in drv[1:-1]:
            name = line.split()[0]
            w = float(re.search(r" w=([0-9.]+)u", line).group(1))
            w0 = float(re.search(r" w=([0-9.]+)u", full[name]).group(1))
            self.assertAlmostEqual(w, w0 / 2)

    def test_a_changed_deck_stops_the_generator(self):
        with self.assertRaises(gd.GenError):
            gd.sub("XwA1 RSA1 RWLA1 VDDN VSSN rf_wldrv\n", r"^(XwA\d+ .*) rf_wldrv$",
                   r"\1 rf_wldrv_lv", 15, "drivers")


class Report(unittest.TestCase):
    POST = ("false_reads = 0\nlost_zeros = 0\nbounce_mv = {b}\nbounce_max_mv = 230\n"
            "nand_margin_mv = {m}\nrep_margin_ns = 0.1\n")

    def write(self, root, side, corner, k, margin):
        name = corner if k == 0 else f"{corner}_sample_{k}"
        d = os.path.join(root, f"{side}_{corner}", "spec", side, name)
        os.makedirs(d)
        with open(os.path.join(d, "post.log"), "w") as f:
            f.write(self.POST.format(b=200 + k, m=margin))
        with open(os.path.join(d, "run.log"), "w") as f:
            f.write("agg_cells = 73\n")

    def run_report(self, root, *args):
        return subprocess.run([sys.executable, os.path.join(ROOT, "bounce_twin", "report.py"),
                               root, *args], capture_output=True, text=True)

    def test_table(self):
        with tempfile.TemporaryDirectory() as d:
            for k, m in enumerate((467, 439, 466)):
                self.write(d, "bounce_twin", "sf_hot", k, m)
            r = self.run_report(d, "--sides", "bounce_twin", "--corners", "sf_hot",
                                "--samples", "2")
            self.assertEqual(r.returncode, 0, r.stderr)
            self.assertIn("| AROW (rf_core extracted) | sf_hot | not run |", r.stdout)
            self.assertIn("| twin (all sg13_lv, unboosted) | sf_hot | 3 | 0 | 0 | 73 | "
                          "200 to 202 / 230 | 467 | 439 | 0.100 |", r.stdout)

    def test_missing_run_fails(self):
        with tempfile.TemporaryDirectory() as d:
            self.write(d, "bounce_twin", "sf_hot", 0, 467)
            self.write(d, "bounce_twin", "sf_hot", 1, 439)
            r = self.run_report(d, "--sides", "bounce_twin", "--corners", "sf_hot",
                                "--samples", "2")
            self.assertNotEqual(r.returncode, 0)
            self.assertIn("did not finish", r.stderr)


if __name__ == "__main__":
    unittest.main()
