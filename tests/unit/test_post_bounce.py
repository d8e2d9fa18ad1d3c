"""Unit tests of benches/post_bounce.py on synthetic waveforms with known answers."""
import os
import unittest

import support as h
import post_bounce as pb

NS = h.NS
VDD = 1.2
EDGE = 0.02 * NS


def at(k, dt):
    """Seconds: dt ns after the CLK rise of read cycle k."""
    return (pb.RISES[k] + dt) * NS


def tri(t, t0, rise, fall, peak):
    """A triangle pulse from 0 at t0, `peak` after rise (s), back to 0 after a further fall."""
    out = []
    for x in t:
        if t0 < x <= t0 + rise:
            out.append(peak * (x - t0) / rise)
        elif t0 + rise < x < t0 + rise + fall:
            out.append(peak * (1 - (x - t0 - rise) / fall))
        else:
            out.append(0.0)
    return out


def add(*ys):
    return [sum(v) for v in zip(*ys)]


def synthetic(vdd_dips=None, vss_rises=None, done=(1.40, 1.60), gbl=(1.20, 1.25),
              lbl_dips=((0, 0, 2.0, 0.30), (1, 1, 2.0, 0.35)), trips=(0.55, 0.50),
              qa=None, drop=()):
    """A bounce.dat as columns.  vdd_dips / vss_rises: {event index: peak V} (others 0.1 V),
    each a triangle with a 50 ps rise (10-90 % edge 40 ps) starting 20 ps after the event.
    done, gbl: DONE rises / GBL falls through VDD/2 that long (ns) after the rise of cycles 2
    and 3.  lbl_dips: (cycle, LBL index, ns after the rise, dip V) triangles on the LBLs,
    where the rails are quiet.  trips: the ramp's value where each trip NAND rises."""
    t = h.grid(0, 25.8 * NS, 0.005 * NS)
    vdd_dips = vdd_dips or {}
    vss_rises = vss_rises or {}
    dn = [0.0] * len(t)
    up = [0.0] * len(t)
    for i, te in enumerate(pb.EVENTS):
        dn = add(dn, tri(t, te * NS + 0.02 * NS, 0.05 * NS, 0.1 * NS, vdd_dips.get(i, 0.1)))
        up = add(up, tri(t, te * NS + 0.02 * NS, 0.05 * NS, 0.1 * NS, vss_rises.get(i, 0.1)))
    col = {"time": t, "v(vddn)": [VDD - d for d in dn], "v(vssn)": up}
    col["v(clk)"] = [0.0] * len(t)
    if qa is None:
        qa = h.steps(t, VDD, [(at(2, 1.6), 0.0)], EDGE)
    col["v(qa)"] = qa
    ch_g, ch_d = [], []
    for k, (dg, dd) in zip((2, 3), zip(gbl, done)):
        ch_g += [(at(k, dg) - EDGE / 2, 0.0), (at(k, 4.5), VDD)]
        ch_d += [(at(k, dd) - EDGE / 2, VDD), (at(k, 4.3), 0.0)]
    col["v(xcol.gbla)"] = h.steps(t, VDD, ch_g, EDGE)
    col["v(done)"] = h.steps(t, 0.0, ch_d, EDGE)
    lbl = [[VDD] * len(t), [VDD] * len(t)]
    for k, j, dt, dip in lbl_dips:
        lbl[j] = add(lbl[j], [-v for v in tri(t, at(k, dt), 0.1 * NS, 0.1 * NS, dip)])
    col["v(xcol.lbla0)"], col["v(xcol.lbla1)"] = lbl
    ramp = h.ramp(t, 2.5 * NS, 26.5 * NS, VDD, 0.0)
    col["v(tripin)"] = ramp
    for j, tr in enumerate(trips):
        t_cross = (2.5 + 24.0 * (VDD - tr) / VDD) * NS
        col[f"v(xtrip{j}.n)"] = h.steps(t, 0.0, [(t_cross - EDGE / 2, VDD)], EDGE)
    for name in drop:
        del col[name]
    return col


class Reads(unittest.TestCase):
    def test_clean(self):
        col = synthetic()
        self.assertEqual(pb.false_reads(col["time"], col["v(qa)"], VDD), 0)
        self.assertEqual(pb.lost_zeros(col["time"], col["v(qa)"], VDD), 0)

    def test_glitch_in_a_one_read(self):
        t = h.grid(0, 25.8 * NS, 0.005 * NS)
        for k in (0, 1):
            qa = h.steps(t, VDD, [(at(k, 2.0), 0.4), (at(k, 2.3), VDD), (at(2, 1.6), 0.0)], EDGE)
            self.assertEqual(pb.false_reads(t, qa, VDD), 1, f"cycle {k}")

    def test_one_read_ending_low(self):
        t = h.grid(0, 25.8 * NS, 0.005 * NS)
        qa = h.steps(t, VDD, [(at(1, 6.0), 0.0)], EDGE)   # falls just before cycle 2
        self.assertEqual(pb.false_reads(t, qa, VDD), 1)

    def test_zero_not_read(self):
        t = h.grid(0, 25.8 * NS, 0.005 * NS)
        qa = [VDD] * len(t)
        self.assertEqual(pb.lost_zeros(t, qa, VDD), 2)

    def test_back_to_back_zero_lost(self):
        t = h.grid(0, 25.8 * NS, 0.005 * NS)
        qa = h.steps(t, VDD, [(at(2, 1.6), 0.0), (at(3, 1.6), VDD), (at(3, 2.0), 0.0)], EDGE)
        self.assertEqual(pb.lost_zeros(t, qa, VDD), 1)
        self.assertEqual(pb.false_reads(t, qa, VDD), 0)


class Rails(unittest.TestCase):
    def test_known_peak_and_edge(self):
        col = synthetic(vdd_dips={7: 0.21}, vss_rises={15: 0.18})
        t = col["time"]
        pv, ev = pb.rail(t, [VDD - y for y in col["v(vddn)"]])
        ps, es = pb.rail(t, col["v(vssn)"])
        self.assertAlmostEqual(pv, 0.21, places=6)
        self.assertAlmostEqual(ps, 0.18, places=6)
        # 10 % to 90 % of a 50 ps linear rise, on a 5 ps grid: 40 ps
        self.assertAlmostEqual(ev / NS, 0.040, places=3)
        self.assertAlmostEqual(es / NS, 0.040, places=3)

    def test_largest_event_in_either_order(self):
        for first, second in ((0.2, 0.15), (0.15, 0.2)):
            col = synthetic(vdd_dips={2: first, 20: second})
            pv, _ = pb.rail(col["time"], [VDD - y for y in col["v(vddn)"]])
            self.assertAlmostEqual(pv, 0.2, places=6)

    def test_no_samples_after_an_event_fails(self):
        col = synthetic()
        t = col["time"][: len(col["time"]) // 2]
        with self.assertRaises(ValueError):
            pb.rail(t, col["v(vssn)"][: len(t)])


class Replica(unittest.TestCase):
    def test_known_margins(self):
        col = synthetic(done=(1.40, 1.60), gbl=(1.20, 1.25))
        rm = pb.rep_margins(col["time"], col["v(done)"], col["v(xcol.gbla)"], VDD)
        self.assertAlmostEqual(rm[2] / NS, 0.20, places=4)
        self.assertAlmostEqual(rm[3] / NS, 0.35, places=4)

    def test_either_order(self):
        col = synthetic(done=(1.70, 1.40), gbl=(1.20, 1.25))
        rm = pb.rep_margins(col["time"], col["v(done)"], col["v(xcol.gbla)"], VDD)
        self.assertAlmostEqual(min(rm.values()) / NS, 0.15, places=4)
        self.assertAlmostEqual(max(rm.values()) / NS, 0.50, places=4)

    def test_done_before_gbl_is_negative(self):
        col = synthetic(done=(1.10, 1.60), gbl=(1.20, 1.25))
        rm = pb.rep_margins(col["time"], col["v(done)"], col["v(xcol.gbla)"], VDD)
        self.assertAlmostEqual(rm[2] / NS, -0.10, places=4)

    def test_missing_edge_fails(self):
        col = synthetic()
        t = col["time"]
        with self.assertRaises(ValueError):
            pb.rep_margins(t, [0.0] * len(t), col["v(xcol.gbla)"], VDD)
        with self.assertRaises(ValueError):
            pb.rep_margins(t, col["v(done)"], [VDD] * len(t), VDD)


class Nand(unittest.TestCase):
    def test_known_trip(self):
        col = synthetic(trips=(0.55, 0.48))
        t = col["time"]
        self.assertAlmostEqual(pb.nand_trip(t, col["v(tripin)"], col["v(xtrip0.n)"], VDD),
                               0.55, places=3)
        self.assertAlmostEqual(pb.nand_trip(t, col["v(tripin)"], col["v(xtrip1.n)"], VDD),
                               0.48, places=3)

    def test_no_trip_fails(self):
        col = synthetic()
        t = col["time"]
        with self.assertRaises(ValueError):
            pb.nand_trip(t, col["v(tripin)"], [0.0] * len(t), VDD)

    def test_known_margin(self):
        # cycle 0, LBL0 dips 0.30 V: 0.90 - 0.55 = 0.35; cycle 1, LBL1 dips 0.35: 0.85 - 0.50
        # = 0.35; make LBL1's dip 0.40: 0.30, the smallest
        col = synthetic(lbl_dips=((0, 0, 2.0, 0.30), (1, 1, 2.0, 0.40)))
        t = col["time"]
        m, k, j = pb.nand_margin(t, [col["v(xcol.lbla0)"], col["v(xcol.lbla1)"]],
                                 col["v(vssn)"], [0.55, 0.50])
        self.assertAlmostEqual(m, 0.30, places=6)
        self.assertEqual((k, j), (1, 1))
        col = synthetic(lbl_dips=((0, 0, 2.0, 0.40), (1, 1, 2.0, 0.30)))
        m, k, j = pb.nand_margin(t, [col["v(xcol.lbla0)"], col["v(xcol.lbla1)"]],
                                 col["v(vssn)"], [0.55, 0.50])
        self.assertAlmostEqual(m, 0.25, places=6)
        self.assertEqual((k, j), (0, 0))

    def test_margin_counts_the_local_vss(self):
        # the LBL dip lands on the VSSN bounce of event 1 (CLK rise + 1.05 ns, peak 70 ps
        # later): the margin loses that bounce as well
        col = synthetic(vss_rises={1: 0.15},
                        lbl_dips=((0, 0, 1.05 + 0.02 + 0.05 - 0.1, 0.30),))
        t = col["time"]
        m, k, j = pb.nand_margin(t, [col["v(xcol.lbla0)"], col["v(xcol.lbla1)"]],
                                 col["v(vssn)"], [0.55, 0.50])
        self.assertAlmostEqual(m, VDD - 0.30 - 0.15 - 0.55, places=3)
        self.assertEqual((k, j), (0, 0))

    def test_only_the_one_reads_count(self):
        # a deep LBL dip in a zero read (cycle 2) is the read itself, not a margin
        col = synthetic(lbl_dips=((0, 0, 2.0, 0.30), (2, 0, 1.0, 1.1)))
        m, _, _ = pb.nand_margin(col["time"], [col["v(xcol.lbla0)"], col["v(xcol.lbla1)"]],
                                 col["v(vssn)"], [0.55, 0.50])
        self.assertAlmostEqual(m, VDD - 0.30 - 0.55, places=6)


class Main(unittest.TestCase):
    def run_main(self, col):
        names = ["time"] + [n for n in col if n != "time"]
        with h.workdir() as d:
            h.write_wrdata(os.path.join(d, "bounce.dat"), [(n, col[n]) for n in names])
            with h.env(SIGNOFF_DIR=d, SIGNOFF_VDD=VDD):
                return h.captured(pb.main)[1]

    def test_prints_every_figure(self):
        out = h.figures(self.run_main(synthetic(vdd_dips={7: 0.21}, vss_rises={15: 0.18})))
        want = {"false_reads": 0, "lost_zeros": 0, "bounce_vdd_mv": 210, "bounce_vss_mv": 180,
                "bounce_mv": 180, "bounce_max_mv": 210, "edge_ps": 40,
                "rep_margin_ns": 0.2, "rep_margin_max_ns": 0.35, "nand_trip0_v": 0.55,
                "nand_trip1_v": 0.50, "nand_margin_mv": 350}
        for k, v in want.items():
            self.assertIn(k, out)
            self.assertAlmostEqual(out[k], v, delta=abs(v) * 0.01 + 1e-3, msg=k)

    def test_missing_column_fails(self):
        for name in ("v(done)", "v(xcol.gbla)", "v(xcol.lbla1)", "v(xtrip0.n)", "v(tripin)",
                     "v(vssn)", "v(qa)"):
            with self.assertRaises(ValueError, msg=name):
                self.run_main(synthetic(drop=(name,)))

    def test_missing_file_fails(self):
        with h.workdir() as d, h.env(SIGNOFF_DIR=d, SIGNOFF_VDD=VDD):
            with self.assertRaises(OSError):
                pb.main()


if __name__ == "__main__":
    unittest.main()
