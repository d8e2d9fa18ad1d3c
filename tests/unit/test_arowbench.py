"""Unit tests of benches/arowbench.py: schedules, stimulus, waveform reading and crossings."""
import io
import math
import os
import re
import unittest
from contextlib import redirect_stdout

import support as h
import arowbench as ab

NS = h.NS


class Timing(unittest.TestCase):
    def test_cycle_times(self):
        self.assertAlmostEqual(ab.t_rise(0), 2.5)
        self.assertAlmostEqual(ab.t_fall(0), 6.5)
        self.assertAlmostEqual(ab.t_rise(1), 9.0)
        self.assertAlmostEqual(ab.t_rise(3) - ab.t_rise(2), ab.TH + ab.TL)
        # the minimum period of the architecture: 4.0 ns high, 2.5 ns low
        self.assertAlmostEqual(ab.TH, 4.0)
        self.assertAlmostEqual(ab.TL, 2.5)

    def test_t_stop_covers_last_cycle(self):
        cyc = ab.readpath_schedule()
        self.assertAlmostEqual(ab.t_stop(cyc), ab.t_rise(len(cyc)) + 0.5)

    def test_energy_idle_cycle(self):
        """The energy bench: reads up to and after the measured cycle, then one idle cycle whose
        long high phase ends the run; its inputs change only after the measured cycle."""
        cyc = ab.energy_schedule()
        k = ab.ENERGY_MEASURED
        self.assertTrue(all(c.ra is not None and c.rb is not None for c in cyc[:k + 2]))
        idle = cyc[-1]
        self.assertEqual((idle.ra, idle.rb, idle.write), (None, None, None))
        self.assertLessEqual(idle.high, 20.0)      # the longest CLK high time
        self.assertAlmostEqual(ab.t_stop(cyc), ab.t_rise(len(cyc) - 1) + idle.high)
        self.assertLess(ab.IDLE_QUIET, idle.high)
        # the CLK source stays high from the idle cycle's rise to the end of the run
        clk = ab.sources(cyc, disturb=False)[1]
        self.assertIn(f"{ab.fmt(ab.t_stop(cyc))} {{1*vdd}}", clk)
        # no input changes before the measured cycle's end
        for line in ab.sources(cyc, disturb=False)[4:]:
            for t in [float(x) for x in re.findall(r"([0-9.]+)n ", line)]:
                self.assertTrue(t == 0.0 or t > ab.t_rise(k + 1), line)

    def test_only_last_cycle_has_own_high(self):
        cyc = [ab.Cycle(ra=0, high=10.0), ab.Cycle(ra=0)]
        with self.assertRaises(ValueError):
            ab.sources(cyc)


class CheckerSchedule(unittest.TestCase):
    """The checker's cases: checkerboard and inverse on every word and both ports, reads
    overlapped with writes, disabled-port cycles whose outputs are judged, no read of the
    word written in the same cycle."""

    def setUp(self):
        self.cyc = ab.checker_schedule()
        self.exp = ab.expected_outputs(self.cyc)

    def test_every_word_both_patterns_both_ports(self):
        seen = set()
        mem = {}
        for c in self.cyc:
            for port, w in (("A", c.ra), ("B", c.rb)):
                if w is not None and w in mem:
                    seen.add((port, w, mem[w]))
            if c.write:
                mem[c.write[0]] = c.write[1]
        for w in range(16):
            p = 0x5555 if w % 2 == 0 else 0xAAAA
            for port in "AB":
                self.assertIn((port, w, p), seen, f"word {w} pattern on port {port}")
                self.assertIn((port, w, p ^ 0xFFFF), seen, f"word {w} inverse on port {port}")

    def test_no_read_of_the_word_being_written(self):
        for k, c in enumerate(self.cyc):
            if c.write:
                self.assertNotEqual(c.ra, c.write[0], f"cycle {k}")
                self.assertNotEqual(c.rb, c.write[0], f"cycle {k}")

    def test_reads_overlap_writes(self):
        both = [k for k, c in enumerate(self.cyc)
                if c.write and c.ra is not None and c.rb is not None]
        self.assertGreaterEqual(len(both), 16)

    def test_disabled_ports_are_judged(self):
        # a cycle with port A disabled after it has read, and one with both disabled
        a_off = [k for k, c in enumerate(self.cyc)
                 if c.ra is None and c.rb is not None and self.exp[k][0] is not None]
        idle = [k for k, c in enumerate(self.cyc)
                if c.ra is None and c.rb is None and self.exp[k] != (None, None)]
        self.assertTrue(a_off)
        self.assertTrue(idle)
        for k in a_off + idle:
            self.assertEqual(self.exp[k][0], self.exp[k - 1][0], f"QA holds in cycle {k}")
        for k in idle:
            self.assertEqual(self.exp[k][1], self.exp[k - 1][1], f"QB holds in cycle {k}")

    def test_checked_bit_count(self):
        n = sum(16 for qa, qb in self.exp for q in (qa, qb) if q is not None)
        self.assertEqual(n, 1072)   # the figure checked_bits of the checker


class Expectations(unittest.TestCase):
    def test_read_sees_memory_before_the_write(self):
        cyc = [ab.Cycle(write=(3, 0x1234)), ab.Cycle(write=(3, 0xBEEF), ra=3),
               ab.Cycle(ra=3, rb=3)]
        exp = ab.expected_outputs(cyc)
        self.assertEqual(exp[0], (None, None))
        self.assertEqual(exp[1], (0x1234, None))
        self.assertEqual(exp[2], (0xBEEF, 0xBEEF))

    def test_disabled_port_holds(self):
        cyc = [ab.Cycle(write=(1, 0x00FF)), ab.Cycle(ra=1, rb=1), ab.Cycle(write=(1, 0xFF00)),
               ab.Cycle(rb=1)]
        exp = ab.expected_outputs(cyc)
        self.assertEqual(exp[2], (0x00FF, 0x00FF))
        self.assertEqual(exp[3], (0x00FF, 0xFF00))

    def test_init(self):
        exp = ab.expected_outputs([ab.Cycle(ra=5)], init={5: 0x0F0F})
        self.assertEqual(exp[0][0], 0x0F0F)

    def test_readpath_cases(self):
        cyc = ab.readpath_schedule()
        exp = ab.expected_outputs(cyc)
        k0, k1 = ab.READPATH_MEASURED
        kb = ab.READPATH_B2B
        self.assertEqual(exp[k0][0], 0x0000)          # 0 after 1
        self.assertEqual(exp[k0 - 1][0], 0xFFFF)
        self.assertEqual(exp[k1][0], 0xFFFF)          # 1 after 0
        self.assertEqual(exp[k1 - 1][0], 0x0000)
        self.assertEqual(kb, k0 + 1)                  # back to back with the 0-read
        self.assertEqual(cyc[kb].ra, cyc[k0].ra)


class Stimulus(unittest.TestCase):
    def test_pin_values(self):
        v = ab.pin_values(ab.Cycle(write=(0b1010, 0x8001), ra=0b0110, rb=None))
        self.assertEqual([v[f"WA{i}"] for i in range(4)], [0, 1, 0, 1])
        self.assertEqual([v[f"RAA{i}"] for i in range(4)], [0, 1, 1, 0])
        self.assertEqual(v["WD0"], 1)
        self.assertEqual(v["WD15"], 1)
        self.assertEqual(v["WD1"], 0)
        self.assertEqual((v["WE"], v["REA"], v["REB"]), (1, 1, 0))
        v = ab.pin_values(ab.Cycle(ra=0))
        self.assertEqual((v["WE"], v["REA"], v["REB"]), (0, 1, 0))

    def test_pwl_changes_late_after_clk_fall(self):
        pts = ab.pwl_points([0, 1], disturb=False)
        t_set = ab.t_fall(0) + ab.LATE
        self.assertEqual(pts[0], (0.0, 0))
        self.assertEqual(pts[1], (t_set, 0))
        self.assertAlmostEqual(pts[2][0], t_set + ab.EDGE / 0.8)
        self.assertEqual(pts[2][1], 1)
        self.assertEqual(len(pts), 3)

    def test_pwl_disturbs_at_hold_after_rise(self):
        pts = ab.pwl_points([1, 1], disturb=True)
        # disturbed to the complement at t_rise(0) + HOLD, back at t_fall(0) + LATE
        self.assertEqual(pts[1], (ab.t_rise(0) + ab.HOLD, 1))
        self.assertEqual(pts[2][1], 0)
        self.assertEqual(pts[3], (ab.t_fall(0) + ab.LATE, 0))
        self.assertEqual(pts[4][1], 1)
        times = [p[0] for p in pts]
        self.assertEqual(times, sorted(times))

    def test_sources_clock(self):
        lines = ab.sources([ab.Cycle(), ab.Cycle()], disturb=False)
        clk = [l for l in lines if l.startswith("Vclk")][0]
        self.assertIn(f"{ab.fmt(ab.t_rise(0))} {{0*vdd}}", clk)
        self.assertIn(f"{ab.fmt(ab.t_rise(0) + ab.EDGE / 0.8)} {{1*vdd}}", clk)
        self.assertIn(f"{ab.fmt(ab.t_fall(1))} {{1*vdd}}", clk)
        self.assertIn("Rclk CLKS CLK 100", lines)
        # a pin that never changes is a constant source
        self.assertIn("VWE WE 0 {0*vdd}", lines)


class Waveforms(unittest.TestCase):
    def test_read_wrdata(self):
        with h.workdir() as d:
            p = os.path.join(d, "x.dat")
            h.write_wrdata(p, [("time", [0.0, 1e-9]), ("v(A)", [0.0, 1.2])])
            names, col = ab.read_wrdata(p)
            self.assertEqual(names, ["time", "v(a)"])
            self.assertEqual(col["v(a)"], [0.0, 1.2])

    def test_read_wrdata_bad(self):
        cases = {
            "empty": "",
            "short line": "time v(a)\n0 0\n1e-9\n",
            "not a number": "time v(a)\n0 0\n1e-9 x\n",
            "no rows": "time v(a)\n",
            "twice": "time v(a) v(A)\n0 0 0\n",
        }
        with h.workdir() as d:
            for what, text in cases.items():
                p = os.path.join(d, "bad.dat")
                with open(p, "w") as f:
                    f.write(text)
                with self.assertRaises(ValueError, msg=what):
                    ab.read_wrdata(p)
            with self.assertRaises(OSError):
                ab.read_wrdata(os.path.join(d, "missing.dat"))

    def test_value_at(self):
        t = [0.0, 1.0, 3.0]
        y = [0.0, 2.0, 0.0]
        self.assertAlmostEqual(ab.value_at(t, y, 0.5), 1.0)
        self.assertAlmostEqual(ab.value_at(t, y, 2.5), 0.5)
        self.assertAlmostEqual(ab.value_at(t, y, 3.0), 0.0)
        with self.assertRaises(ValueError):
            ab.value_at(t, y, 3.1)
        with self.assertRaises(ValueError):
            ab.value_at(t, y, -0.1)

    def test_crossings_and_edges(self):
        t = h.grid(0, 10 * NS, 0.01 * NS)
        # rises 0 -> 1 V over 2..3 ns, falls over 6..8 ns
        y = [min(h.ramp([x], 2 * NS, 3 * NS, 0, 1)[0], h.ramp([x], 6 * NS, 8 * NS, 1, 0)[0])
             for x in t]
        both = ab.crossings(t, y, 0.25, 0, 10 * NS)
        self.assertEqual(len(both), 2)
        self.assertAlmostEqual(both[0] / NS, 2.25, places=6)
        self.assertAlmostEqual(both[1] / NS, 7.5, places=6)
        self.assertEqual(ab.edges(t, y, 0.25, 0, 10 * NS), both)
        up = ab.edges(t, y, 0.25, 0, 10 * NS, rising=True)
        down = ab.edges(t, y, 0.25, 0, 10 * NS, rising=False)
        self.assertEqual(len(up), 1)
        self.assertEqual(len(down), 1)
        self.assertAlmostEqual(up[0] / NS, 2.25, places=6)
        self.assertAlmostEqual(down[0] / NS, 7.5, places=6)
        # the window limits what is found
        self.assertEqual(ab.edges(t, y, 0.25, 3 * NS, 7 * NS), [])
        self.assertAlmostEqual(ab.first_edge(t, y, 0.5, 0, 10 * NS, False, "y") / NS, 7.0,
                               places=6)
        with self.assertRaises(ValueError):
            ab.first_edge(t, y, 0.5, 3 * NS, 6.9 * NS, None, "y")
        with self.assertRaises(ValueError):
            ab.first_edge(t, y, 1.5, 0, 10 * NS, True, "y")

    def test_window_and_column(self):
        t = [0.0, 1.0, 2.0]
        self.assertEqual(ab.window(t, [5, 6, 7], 0.5, 2.0, "y"), [6, 7])
        with self.assertRaises(ValueError):
            ab.window(t, [5, 6, 7], 0.2, 0.8, "y")
        with self.assertRaises(ValueError):
            ab.column({"v(a)": []}, "v(b)")

    def test_figure(self):
        buf = io.StringIO()
        with redirect_stdout(buf):
            ab.figure("x_ns", 1.234567891)
            ab.figure("n", 3)
        self.assertEqual(buf.getvalue(), "x_ns = 1.23457\nn = 3\n")
        for bad in (None, math.nan, math.inf):
            with self.assertRaises(ValueError):
                ab.figure("x", bad)


if __name__ == "__main__":
    unittest.main()
