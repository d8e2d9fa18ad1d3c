"""Unit tests of benches/post_readpath.py on synthetic waveforms with known answers."""
import os
import unittest

import support as h
import arowbench as ab
import post_readpath as pr

NS = h.NS
VDD = 1.2
EDGE = 0.02 * NS
CLK50 = 0.05       # ns: the CLK pin's 50 % point after the nominal rise, as in a real run
TOP = "xdut.x0"
K0, K1 = ab.READPATH_MEASURED      # 0 after 1, 1 after 0
KB = ab.READPATH_B2B               # back to back with K0
NC = len(ab.readpath_schedule())


def clk_wave(t, ncyc):
    ch = []
    for k in range(ncyc):
        ch += [(half_at(k, CLK50), VDD), ((ab.t_fall(k) + CLK50) * NS - EDGE / 2, 0.0)]
    return h.steps(t, 0.0, ch, EDGE)


def half_at(k, dt):
    """Start of an EDGE ramp whose 50 % point is dt ns after cycle k's nominal rise."""
    return (ab.t_rise(k) + dt) * NS - EDGE / 2


def synthetic(q_fall=1.60, q_rise=1.50, boost=((K0, 1.10, 0.95, 1.20), (KB, 1.12, 0.90, 1.00)),
              pchlb_fall=None, drop=()):
    """A readpath.dat as a dict of columns, with known crossings.

    Cycle K0 reads 0 after 1s: QA bit i falls through VDD/2 at rise(K0) + q_fall - 0.01 (15 - i)
    ns, so bit 15 is last; cycle K1 reads 1s after 0: bit i rises at rise(K1) + q_rise - 0.01 i,
    so bit 0 is last.  boost: per 0-read cycle (k, NAND at VDD/2, RWL start of the boost,
    RWL end of the boost) in ns after the cycle's rise: RWLA0 ramps 0 -> VDD over 0.5 ns
    ending at the boost's start, then linearly to VDD + 0.5 V at its end.  PCHLB falls through
    VDD/2 at fall(k) + pchlb_fall[k] ns."""
    ncyc = len(ab.readpath_schedule())
    t = h.grid(0, ab.t_stop(ab.readpath_schedule()) * NS, 0.005 * NS)
    col = {"time": t, "v(clk)": clk_wave(t, ncyc)}
    for i in range(16):
        ch = [(half_at(K0 - 1, 1.0), VDD),                   # word 1: all ones
              (half_at(K0, q_fall - 0.01 * (15 - i)), 0.0),
              (half_at(K1, q_rise - 0.01 * i), VDD)]
        col[f"v(qa{i})"] = h.steps(t, 0.0, ch, EDGE)
    # one rise per cycle for cke, rsa0 and lea (fall before the next), enough for stages()
    def pulses(on, off):
        ch = []
        for j in range(ncyc):
            ch += [(half_at(j, on), VDD), (half_at(j, off), 0.0)]
        return h.steps(t, 0.0, ch, EDGE)
    col[f"v({TOP}.cke)"] = pulses(0.15, 4.0)
    col[f"v({TOP}.rsa0)"] = pulses(0.35, 4.1)
    col[f"v({TOP}.lea)"] = pulses(1.45, 4.0)
    col[f"v({TOP}.pchgb)"] = pulses(0.1, 4.5)
    col[f"v({TOP}.lg)"] = pulses(-0.2, 4.3)
    # LBL and GBL fall in every cycle (the stages need cycle K0 and the back-to-back cycle KB)
    col[f"v({TOP}.xcol15.lbla0)"] = h.steps(
        t, VDD, sum(([(half_at(j, 1.05), 0.0), (half_at(j, 4.6), VDD)] for j in range(ncyc)), []),
        EDGE)
    col[f"v({TOP}.xcol15.gbla)"] = h.steps(
        t, VDD, sum(([(half_at(j, 1.20 + (0.03 if j == KB else 0)), 0.0), (half_at(j, 4.6), VDD)]
                     for j in range(ncyc)), []), EDGE)
    # RWLA0 and the NAND output in the 0-reads
    rwl = [0.0] * len(t)
    nand = [0.0] * len(t)
    for (kk, t_nand, b0, b1) in boost:
        r0 = ab.t_rise(kk) * NS
        for n, x in enumerate(t):
            dt = (x - r0) / NS
            if b0 - 0.5 <= dt < b0:
                rwl[n] = VDD * (dt - (b0 - 0.5)) / 0.5
            elif b0 <= dt < b1:
                rwl[n] = VDD + 0.5 * (dt - b0) / (b1 - b0)
            elif b1 <= dt < 4.0:
                rwl[n] = VDD + 0.5
            elif 4.0 <= dt < 4.2:
                rwl[n] = (VDD + 0.5) * (4.2 - dt) / 0.2
        nand = [max(a, b) for a, b in zip(nand, h.steps(
            t, 0.0, [(half_at(kk, t_nand), VDD), (half_at(kk, 4.6), 0.0)], EDGE))]
    col[f"v({TOP}.rwla0)"] = rwl
    col[f"v({pr.NAND})"] = nand
    if pchlb_fall is None:
        pchlb_fall = {j: 1.0 for j in range(ncyc)}
    ch = []
    for j in range(ncyc):
        ch += [(half_at(j, 0.05), VDD), ((ab.t_fall(j) + pchlb_fall[j]) * NS - EDGE / 2, 0.0)]
    col[f"v({TOP}.pchlb)"] = h.steps(t, 0.0, ch, EDGE)
    for name in drop:
        del col[name]
    return col


class Access(unittest.TestCase):
    def test_known_access(self):
        col = synthetic(q_fall=1.60, q_rise=1.50)
        worst, per, extra = pr.access(col["time"], col, VDD, ab.READPATH_MEASURED,
                                      ab.READPATH_B2B)
        # from the CLK pin at 50 %, CLK50 after the nominal rise
        self.assertAlmostEqual(per[K0] / NS, 1.60 - CLK50, places=4)
        self.assertAlmostEqual(per[K1] / NS, 1.50 - CLK50, places=4)
        self.assertAlmostEqual(worst / NS, 1.60 - CLK50, places=4)
        self.assertEqual(extra, 0)

    def test_worst_in_either_order(self):
        col = synthetic(q_fall=1.40, q_rise=1.70)
        worst, per, _ = pr.access(col["time"], col, VDD, ab.READPATH_MEASURED, ab.READPATH_B2B)
        self.assertAlmostEqual(worst / NS, 1.70 - CLK50, places=4)
        self.assertAlmostEqual(per[K0] / NS, 1.40 - CLK50, places=4)

    def test_glitch_counts_as_extra(self):
        col = synthetic()
        t = col["time"]
        # QA3 dips through VDD/2 in the back-to-back cycle: two more crossings
        y = col["v(qa3)"]
        a = (ab.t_rise(KB) + 1.0) * NS
        col["v(qa3)"] = [VDD if a <= x <= a + 0.1 * NS else v for x, v in zip(t, y)]
        _, _, extra = pr.access(t, col, VDD, ab.READPATH_MEASURED, ab.READPATH_B2B)
        self.assertEqual(extra, 2)

    def test_bit_that_does_not_change_fails(self):
        col = synthetic()
        col["v(qa7)"] = [VDD] * len(col["time"])
        with self.assertRaises(ValueError):
            pr.access(col["time"], col, VDD, ab.READPATH_MEASURED, ab.READPATH_B2B)


class Stages(unittest.TestCase):
    def test_known_stages(self):
        col = synthetic()
        st = pr.stages(col["time"], col, VDD, K0, KB)
        self.assertAlmostEqual(st["t_clk_cke_ns"] / NS, 0.15 - CLK50, places=4)
        self.assertAlmostEqual(st["t_cke_rs_ns"] / NS, 0.20, places=4)
        self.assertAlmostEqual(st["t_lbl_gbl_ns"] / NS, 0.15, places=4)
        self.assertAlmostEqual(st["t_gbl_le_ns"] / NS, 0.25, places=4)
        self.assertAlmostEqual(st["t_le_q_ns"] / NS, 0.15, places=4)
        self.assertAlmostEqual(st["t_gbl_ns"] / NS, 1.20 - CLK50, places=4)
        self.assertAlmostEqual(st["t_b2b_gbl_ns"] / NS, 1.23 - CLK50, places=4)
        # RWL at 0.9 VDD: 0.45 ns into its 0.5 ns ramp that ends at 0.95 ns
        self.assertAlmostEqual(st["t_rs_rwl_ns"] / NS, 0.90 - 0.35, places=3)


class BoostLead(unittest.TestCase):
    def test_known_lead(self):
        # cycle K0: boost from 0.95 to 1.20 ns: VDD + 0.9 dV at 0.95 + 0.9 * 0.25 = 1.175 ns;
        # NAND at 1.10 ns: lead -0.075 ns.  Cycle KB: 0.90 + 0.9 * 0.10 = 0.99; NAND 1.12:
        # lead +0.13 ns.  The smallest is cycle K0's.
        col = synthetic()
        lead = pr.boost_lead(col["time"], col, VDD, [K0, KB])
        self.assertAlmostEqual(lead[K0] / NS, -0.075, places=3)
        self.assertAlmostEqual(lead[KB] / NS, 0.13, places=3)

    def test_smallest_in_either_order(self):
        col = synthetic(boost=((K0, 1.30, 0.90, 1.00), (KB, 1.00, 0.95, 1.20)))
        lead = pr.boost_lead(col["time"], col, VDD, [K0, KB])
        self.assertAlmostEqual(lead[K0] / NS, 0.31, places=3)
        self.assertAlmostEqual(lead[KB] / NS, -0.175, places=3)
        self.assertEqual(min(lead, key=lead.get), KB)

    def test_no_nand_edge_fails(self):
        col = synthetic(boost=((K0, 1.10, 0.95, 1.20),))
        with self.assertRaises(ValueError):
            pr.boost_lead(col["time"], col, VDD, [K0, KB])

    def test_zero_reads_of_the_schedule(self):
        self.assertEqual(pr.zero_reads(ab.readpath_schedule()), [K0, KB])


class PchlbLead(unittest.TestCase):
    def test_known_lead_and_smallest(self):
        falls = {j: 1.0 for j in range(NC)}
        falls[2] = 2.1      # 2.5 ns low phase: lead 2.5 - 2.1 = 0.4 ns
        col = synthetic(pchlb_fall=falls)
        pl = pr.pchlb_lead(col["time"], col, VDD, NC)
        self.assertEqual(sorted(pl), list(range(NC - 1)))
        self.assertAlmostEqual(pl[0] / NS, 1.5 + CLK50, places=3)
        self.assertAlmostEqual(pl[2] / NS, 0.4 + CLK50, places=3)
        self.assertEqual(min(pl, key=pl.get), 2)

    def test_missing_fall_fails(self):
        falls = {j: 1.0 for j in range(NC)}
        falls[1] = 2.7      # after the next CLK rise: no precharge in that low phase
        col = synthetic(pchlb_fall=falls)
        with self.assertRaises(ValueError):
            pr.pchlb_lead(col["time"], col, VDD, NC)


class Main(unittest.TestCase):
    def run_main(self, col, vdd=VDD):
        names = ["time"] + [n for n in col if n != "time"]
        with h.workdir() as d:
            h.write_wrdata(os.path.join(d, "readpath.dat"), [(n, col[n]) for n in names])
            with h.env(SIGNOFF_DIR=d, SIGNOFF_VDD=vdd):
                return h.captured(pr.main)[1]

    def test_prints_every_figure(self):
        out = h.figures(self.run_main(synthetic()))
        for name in ("t_access_ns", "t_access_0_ns", "t_access_1_ns", "q_extra_crossings",
                     "t_clk_cke_ns", "t_cke_rs_ns", "t_rs_rwl_ns", "t_rwl_lbl_ns",
                     "t_lbl_gbl_ns", "t_gbl_le_ns", "t_le_q_ns", "t_gbl_ns", "t_b2b_gbl_ns",
                     "boost_lead_ns", "pchlb_lead_ns"):
            self.assertIn(name, out)
        self.assertAlmostEqual(out["t_access_ns"], 1.60 - CLK50, places=3)
        self.assertAlmostEqual(out["boost_lead_ns"], -0.075, places=3)
        self.assertAlmostEqual(out["pchlb_lead_ns"], 1.5 + CLK50, places=3)

    def test_missing_column_fails(self):
        for name in (f"v({pr.NAND})", f"v({TOP}.pchlb)", "v(qa15)"):
            with self.assertRaises(ValueError, msg=name):
                self.run_main(synthetic(drop=(name,)))

    def test_missing_file_fails(self):
        with h.workdir() as d, h.env(SIGNOFF_DIR=d, SIGNOFF_VDD=VDD):
            with self.assertRaises(OSError):
                pr.main()


if __name__ == "__main__":
    unittest.main()
