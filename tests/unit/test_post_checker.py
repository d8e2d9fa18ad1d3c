"""Unit tests of benches/post_checker.py on synthetic outputs."""
import os
import unittest

import support as h
import arowbench as ab
import post_checker as pc

NS = h.NS
VDD = 1.08


def outputs(cycles, flip=None, level=None):
    """Columns of a checker.dat in which every output shows the expected word from 1 ns after
    each CLK rise (a never-read port sits at 0).  flip = (cycle, port, bit) inverts that bit
    in that cycle; level = (cycle, port, bit, volts) sets it to a given voltage."""
    exp = ab.expected_outputs(cycles)
    t = h.grid(0, ab.t_stop(cycles) * NS, 0.1 * NS)
    col = {"time": t, "v(clk)": [0.0] * len(t)}
    for p, port in enumerate(("qa", "qb")):
        for i in range(16):
            y = []
            for x in t:
                k = max(0, min(len(cycles) - 1, int((x / NS - ab.T0 - 1.0) // (ab.TH + ab.TL))))
                if x / NS < ab.T0 + 1.0:
                    v = 0.0
                else:
                    w = exp[k][p]
                    v = VDD * ((w >> i) & 1) if w is not None else 0.0
                    if flip == (k, port, i):
                        v = VDD - v
                    if level is not None and level[:3] == (k, port, i):
                        v = level[3]
                y.append(v)
            col[f"v({port}{i})"] = y
    return col


class Check(unittest.TestCase):
    def setUp(self):
        self.cyc = ab.checker_schedule()

    def test_clean_run(self):
        col = outputs(self.cyc)
        errors, checked, wrong = pc.check(col["time"], col, VDD, self.cyc)
        self.assertEqual((errors, checked, wrong), (0, 1072, []))

    def test_one_wrong_bit(self):
        col = outputs(self.cyc, flip=(20, "qb", 5))
        errors, checked, wrong = pc.check(col["time"], col, VDD, self.cyc)
        self.assertEqual(errors, 1)
        self.assertEqual(checked, 1072)
        exp = ab.expected_outputs(self.cyc)[20][1]
        self.assertEqual(wrong, [(20, "qb", exp ^ (1 << 5), exp)])

    def test_disabled_port_that_does_not_hold(self):
        # cycle 34: both ports idle, QA must still show the word read in cycle 32
        col = outputs(self.cyc, flip=(34, "qa", 0))
        errors, _, wrong = pc.check(col["time"], col, VDD, self.cyc)
        self.assertEqual(errors, 1)
        self.assertEqual(wrong[0][:2], (34, "qa"))

    def test_middle_level_is_an_error_both_ways(self):
        for v in (0.5 * VDD, 0.25 * VDD, 0.75 * VDD):
            col = outputs(self.cyc, level=(10, "qa", 3, v))
            errors, _, _ = pc.check(col["time"], col, VDD, self.cyc)
            self.assertEqual(errors, 1, f"{v} V")

    def test_missing_output_fails(self):
        col = outputs(self.cyc)
        del col["v(qb15)"]
        with self.assertRaises(ValueError):
            pc.check(col["time"], col, VDD, self.cyc)

    def test_run_cut_short_fails(self):
        col = outputs(self.cyc)
        n = len(col["time"]) // 2
        col = {k: v[:n] for k, v in col.items()}
        with self.assertRaises(ValueError):
            pc.check(col["time"], col, VDD, self.cyc)


class Main(unittest.TestCase):
    def run_main(self, col):
        names = ["time"] + [n for n in col if n != "time"]
        with h.workdir() as d:
            h.write_wrdata(os.path.join(d, "checker.dat"), [(n, col[n]) for n in names])
            with h.env(SIGNOFF_DIR=d, SIGNOFF_VDD=VDD):
                return h.captured(pc.main)[1]

    def test_prints(self):
        cyc = ab.checker_schedule()
        out = self.run_main(outputs(cyc))
        self.assertEqual(out, "checked_bits = 1072\nerrors = 0\n")
        out = self.run_main(outputs(cyc, flip=(3, "qa", 15)))
        exp = ab.expected_outputs(cyc)[3][0]
        self.assertIn(f"cycle 3 QA: read 0x{exp ^ 0x8000:04X}, expected 0x{exp:04X}", out)
        self.assertEqual(h.figures(out)["errors"], 1)

    def test_missing_file_fails(self):
        with h.workdir() as d, h.env(SIGNOFF_DIR=d, SIGNOFF_VDD=VDD):
            with self.assertRaises(OSError):
                pc.main()


if __name__ == "__main__":
    unittest.main()
