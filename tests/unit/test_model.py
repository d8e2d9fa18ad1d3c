"""Unit tests of the read-path model (model/): analytic cases of each equation, a factor of 2
that the model_delay row must see, and characterisation data that is missing or garbled."""
import os
import sys
import tempfile
import unittest

import numpy as np
from scipy.stats import norm

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "model"))
import characterise as ch  # noqa: E402
import equations as eq  # noqa: E402
import netlist as nl  # noqa: E402

VDD = 1.0
NV, NG = 33, 33


def params(i0=20e-6, c_l=10e-15, k1=1e-3, c_n=2e-15, i2=200e-6, c_g=5e-15, leak=0.0, g_k=0.0):
    """Characterisation data of a made-up segment: a constant read current i0 once the word
    line is above 1 V, N charged by k1 (0.5 V - V_LBL) below the NAND trip (0.5 V), GBL
    discharged by i2 once N is above VDD/2; a word line that steps to 2 V at t = 0; leakage
    `leak` less a linear keeper g_k (VDD - V) with the word line low."""
    v = np.linspace(0, VDD, NV)
    g = np.linspace(0, 2.0, NG)
    i_dis = np.zeros((NG, NV))
    i_dis[g >= 1.0, :] = i0
    i_dis[0, :] = leak - g_k * (VDD - v)
    i_keep = g_k * (VDD - v)
    i_nand = k1 * np.maximum(0.5 - v[:, None], 0.0) * np.ones((1, NV))
    i_gbl = np.where(v[:, None] >= 0.5, -i2, 0.0) * np.ones((1, NV))
    tw = np.concatenate([[-0.2e-9, -1e-15], np.linspace(0, 5e-9, 501)])
    vw = np.where(tw < 0, 0.0, 2.0)
    vt = np.linspace(0, VDD, 241)
    # the free NAND: N falls through VDD/2 at 0.5 V, 5 mV lower with 10 mV on the NMOS gate,
    # 4 mV higher with 10 mV on the PMOS gate
    n_trip = np.array([VDD * np.clip(0.5 - 10 * (vt - 0.5), 0, 1),
                       VDD * np.clip(0.5 - 10 * (vt - 0.495), 0, 1),
                       VDD * np.clip(0.5 - 10 * (vt - 0.504), 0, 1)])
    vs = np.linspace(0, 0.3, 31)
    return {"vdd": VDD, "v_lbl": v, "v_rwl": g, "i_dis": i_dis, "i_keep": i_keep,
            "i_dis_one": i_dis.copy(), "v_sub": vs, "i_sub": 1e-12 * np.exp(vs / 0.04),
            "v_n": v.copy(), "i_nand": i_nand, "v_gbl": v.copy(), "i_gbl": i_gbl,
            "ng_gbl": np.where(v < 0.6, VDD, 0.0) + 0 * v, "v_trip_in": vt, "n_trip": n_trip,
            "trip_offset": 0.01, "c_lbl": np.full(NV, c_l), "c_n": np.full(NV, c_n),
            "c_gbl": np.full(NV, c_g), "t_rwl": tw, "v_rwl_t": vw}


class ReadDelay(unittest.TestCase):
    def test_constant_current_discharges_c(self):
        p = params()
        m = eq.read(p)
        # t = C dV / I from VDD to the NAND trip
        self.assertAlmostEqual(m["t_lbl"], 10e-15 * 0.5 / 20e-6, delta=0.005 * 0.25e-9)

    def test_each_stage_is_charge_over_current(self):
        p = params()
        m = eq.read(p)
        # N: C_N dV_N/dt = k1 a t with LBL falling at a = I0 / C_L: V_N = k1 a t^2 / (2 C_N)
        tau = np.sqrt(2e-15 / (1e-3 * 20e-6 / 10e-15))
        self.assertAlmostEqual(m["t_n"] - m["t_lbl"], tau, delta=0.01 * tau)
        # GBL: C_G (VDD - latch trip) / I2 once N is past VDD/2; the table's linear step
        # between 0.47 and 0.5 V starts the current a little before, so up to 6 % less
        latch = m["trips"]["latch"]
        self.assertAlmostEqual(latch, 0.6, delta=VDD / (NV - 1))
        want = 5e-15 * (VDD - latch) / 200e-6
        self.assertGreater(m["t_gbl"] - m["t_n"], 0.94 * want)
        self.assertLessEqual(m["t_gbl"] - m["t_n"], want)

    def test_trip_and_its_sensitivities(self):
        tr = eq.trips(params())
        self.assertAlmostEqual(tr["nand"], 0.5, delta=1e-9)
        self.assertAlmostEqual(tr["s_n"], -0.5, delta=1e-6)
        self.assertAlmostEqual(tr["s_p"], 0.4, delta=1e-6)

    def test_factor_of_two(self):
        base = eq.read(params())["t_lbl"]
        self.assertAlmostEqual(eq.read(params(c_l=20e-15))["t_lbl"] / base, 2.0, delta=0.02)
        self.assertAlmostEqual(eq.read(params(i0=10e-6))["t_lbl"] / base, 2.0, delta=0.02)

    def test_factor_of_two_fails_the_row(self):
        # a read current taken at half its value moves the delay by far more than 15 %
        good = eq.read(params())["t_gbl"]
        bad = eq.read(params(i0=10e-6))["t_gbl"]
        self.assertGreater(abs(bad - good) / good * 100, 15)

    def test_no_read_is_an_error(self):
        p = params()
        p["i_dis"] = np.zeros((NG, NV))
        with self.assertRaises(eq.ModelError):
            eq.read(p)


class Droop(unittest.TestCase):
    def test_rc(self):
        # C dV/dt = I_leak - g_k dV: dV(T) = I_leak / g_k (1 - exp(-T g_k / C))
        p = params(leak=1e-9, g_k=1e-7)
        tau = 10e-15 / 1e-7
        want = 1e-9 / 1e-7 * (1 - np.exp(-20e-9 / tau))
        self.assertAlmostEqual(eq.droop(p, 20e-9)["droop"], want, delta=0.01 * want)
        self.assertAlmostEqual(eq.droop_rc(1e-9, 1e-7, 10e-15, 20e-9), want, delta=1e-12)

    def test_constant_leak_without_keeper(self):
        p = params(leak=1e-9, g_k=0.0)
        self.assertAlmostEqual(eq.droop(p, 20e-9)["droop"], 1e-9 * 20e-9 / 10e-15,
                               delta=1e-5)

    def test_slope(self):
        self.assertAlmostEqual(eq.slope(params()), 0.04, delta=1e-6)


class FalseRead(unittest.TestCase):
    def inputs(self, trip0=0.5, bounce=0.15, k=0.0):
        return {"vdd": VDD, "trip0": trip0, "s_n": -0.5, "s_p": 0.4, "sig_nand_n": 0.02,
                "sig_nand_p": 0.01, "sig_data": 0.01, "sig_sel": 0.01, "n_ut": 0.04,
                "i_one": 0.0, "i_cell0": 0.0, "g_k": 1e-6, "c_l": 10e-15, "window": 20e-9,
                "bounce": bounce, "k_vss": k}

    def test_gaussian_tail(self):
        m = self.inputs()
        r = eq.false_read(1000, 1, m)
        s = np.hypot(0.5 * 0.02, 0.4 * 0.01)
        want = norm.logsf((VDD - 0.15 - 0.5) / s) / np.log(10)
        self.assertAlmostEqual(r["log10_p"], want, delta=1e-9)
        self.assertEqual(r["count"], 0)

    def test_count_agrees_with_the_tail(self):
        s = np.hypot(0.5 * 0.02, 0.4 * 0.01)
        m = self.inputs(trip0=VDD - 0.15 - 2 * s)
        r = eq.false_read(200_000, 3, m)
        p = norm.sf(2.0)
        self.assertAlmostEqual(r["count"] / 200_000, p, delta=5 * np.sqrt(p / 200_000))
        self.assertAlmostEqual(10 ** r["log10_p"], p, delta=1e-9)

    def test_bounce_coupling(self):
        a = eq.false_read(10, 1, self.inputs(k=0.0))["margin_nominal"]
        b = eq.false_read(10, 1, self.inputs(k=0.5))["margin_nominal"]
        self.assertAlmostEqual(b - a, 0.075, delta=1e-12)

    def test_leakage_lowers_the_margin(self):
        m = self.inputs()
        m.update(i_cell0=1e-7, i_one=1e-7, g_k=1e-6)
        r = eq.false_read(1000, 1, m)
        self.assertLess(r["top_min"], VDD - 0.15 - 0.7 * 0.1 * (1 - np.exp(-2)))

    def test_chunks_agree(self):
        s = np.hypot(0.5 * 0.02, 0.4 * 0.01)
        m = self.inputs(trip0=VDD - 0.15 - 3 * s)
        m.update(i_cell0=1e-8, i_one=1e-8)
        a = eq.false_read(100_000, 5, m, chunk=100_000)
        b = eq.false_read(100_000, 5, m, chunk=7_000)
        self.assertAlmostEqual(a["log10_p"], b["log10_p"], delta=0.05)
        self.assertLess(a["rel_se"], 0.05)

    def test_margin_in_sigma(self):
        s = np.hypot(0.5 * 0.02, 0.4 * 0.01)
        r = eq.false_read(1000, 1, self.inputs())
        self.assertAlmostEqual(r["sigma_nominal"], (VDD - 0.15 - 0.5) / s, delta=1e-9)
        # no leakage: the lowest LBL level is the nominal one
        self.assertAlmostEqual(r["sigma_min"], r["sigma_nominal"], delta=1e-9)
        m = self.inputs()
        m.update(i_cell0=1e-7, i_one=1e-7, g_k=1e-6)
        r = eq.false_read(1000, 1, m)
        self.assertAlmostEqual(r["sigma_min"], (r["top_min"] - 0.5) / s, delta=1e-9)
        self.assertLess(r["sigma_min"], r["sigma_nominal"])

    def test_count_bound_without_a_false_read(self):
        # none in 10^8 samples: below 3e-8 at 95 % (1 - 0.05^(1/n), about 3 / n)
        b = eq.count_bound(0, 10 ** 8)
        self.assertLess(b, 3e-8)
        self.assertAlmostEqual(b * 1e8, -np.log(0.05), delta=1e-6)
        self.assertEqual(eq.false_read(1000, 1, self.inputs())["count_bound"],
                         eq.count_bound(0, 1000))

    def test_count_bound_is_clopper_pearson(self):
        from scipy.stats import binom
        for k, n in ((1, 100), (5, 1000), (0, 20)):
            p = eq.count_bound(k, n)
            # k or fewer at the bound: 5 %
            self.assertAlmostEqual(binom.cdf(k, n, p), 0.05, delta=1e-9)
        self.assertEqual(eq.count_bound(7, 7), 1.0)
        with self.assertRaises(eq.ModelError):
            eq.count_bound(3, 2)

    def test_seed_repeats(self):
        m = self.inputs()
        m.update(i_cell0=1e-9, i_one=1e-9)
        a, b = eq.false_read(5000, 7, m), eq.false_read(5000, 7, m)
        self.assertEqual(a["margin_min"], b["margin_min"])


class BadData(unittest.TestCase):
    def test_missing(self):
        for k in ("i_dis", "c_lbl", "t_rwl", "n_trip"):
            p = params()
            del p[k]
            with self.assertRaises(eq.ModelError, msg=k):
                eq.read(p)

    def test_not_finite(self):
        p = params()
        p["i_nand"] = p["i_nand"].copy()
        p["i_nand"][3, 4] = np.nan
        with self.assertRaises(eq.ModelError):
            eq.read(p)

    def test_wrong_shape(self):
        p = params()
        p["i_gbl"] = p["i_gbl"][:, :-1]
        with self.assertRaises(eq.ModelError):
            eq.read(p)

    def test_grid_not_rising(self):
        p = params()
        p["v_lbl"] = p["v_lbl"][::-1].copy()
        with self.assertRaises(eq.ModelError):
            eq.read(p)

    def test_no_trip(self):
        p = params()
        p["n_trip"] = np.ones_like(p["n_trip"])
        with self.assertRaises(eq.ModelError):
            eq.trips(p)

    def test_negative_capacitance(self):
        p = params()
        p["c_n"] = -p["c_n"]
        with self.assertRaises(eq.ModelError):
            eq.read(p)

    def test_garbled_wrdata(self):
        with tempfile.TemporaryDirectory() as d:
            path = os.path.join(d, "x.txt")
            with open(path, "w") as f:
                f.write("0 1 0 2\n1 nan 1 3\n")
            with self.assertRaises(ch.SimError):
                ch.wrdata(path, 2)
            with open(path, "w") as f:
                f.write("0 1 0\n1 2 1\n")
            with self.assertRaises(ch.SimError):
                ch.wrdata(path, 2)
            with open(path, "w") as f:
                f.write("0 1 zero 2\n")
            with self.assertRaises(ch.SimError):
                ch.wrdata(path, 2)
            with self.assertRaises(ch.SimError):
                ch.wrdata(os.path.join(d, "missing.txt"), 2)


SEG = """* a made-up flat segment
.subckt rf_core RWLA0 RWLA1 RWLA2 RWLA3 RWLA4 RWLA5 RWLA6 RWLA7 LBLA LBL1 GBL VDD VSS
%s
X90 xpre_kb LBLA VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X91 xpre_kb LBLA VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X92 VDD xpre_kb LBLA VDD sg13_hv_pmos w=0.3u l=0.8u
X93 xmrg_n LBLA xmrg_nx VSS sg13_lv_nmos w=0.15u l=0.13u
X94 xmrg_n LBLA VDD VDD sg13_lv_pmos w=0.3u l=0.13u
+ as=0.1p
C1 LBLA VSS 2.5f
C2 VSS LBLA 0.5f
C3 LBLA GBL 1e-16
.ends rf_core
"""


def seg_text():
    rows = []
    for k in range(8):
        rows.append("X%d xc%d_sa RWLA%d LBLA VSS sg13_hv_nmos w=0.3u l=0.45u" % (2 * k, k, k))
        rows.append("X%d VSS xc%d_qb xc%d_sa VSS sg13_lv_nmos w=0.6u l=0.13u" % (2 * k + 1, k, k))
    return SEG % "\n".join(rows)


class Netlist(unittest.TestCase):
    def test_roles_and_caps(self):
        ports, body = nl.subckt(seg_text(), "rf_core")
        nl.require_flat(body)
        r = nl.roles(nl.devices(body))
        self.assertEqual(len(r["select"]), 8)
        self.assertEqual(len(r["data"]), 8)
        self.assertEqual(r["keeper"][0]["name"], "X92")
        self.assertAlmostEqual(r["nand_p"][0]["w"], 0.3e-6)
        self.assertAlmostEqual(nl.wire_caps(body, "LBLA")["VSS"], 3.0e-15)

    def test_probe_brings_out_the_nets(self):
        ports, body = nl.subckt(seg_text(), "rf_core")
        t = nl.probe(ports, body, nl.devices(body))
        self.assertIn("X92 VDD xpre_kb KD VDD sg13_hv_pmos", t)
        self.assertIn("X93 xmrg_n GN xmrg_nx VSS sg13_lv_nmos", t)
        self.assertIn("X94 xmrg_n GP VDD VDD sg13_lv_pmos", t)
        self.assertIn(" N KD GN GP", t.splitlines()[0])

    def test_hierarchical_core_refused(self):
        text = seg_text().replace("X90 xpre_kb", "Xpre PCHLB LBLA VDD VSS rf_lblpre\nX90 xpre_kb")
        _, body = nl.subckt(text, "rf_core")
        with self.assertRaises(nl.NetlistError):
            nl.require_flat(body)

    def test_missing_device_refused(self):
        text = "\n".join(l for l in seg_text().splitlines() if not l.startswith("X92"))
        _, body = nl.subckt(text, "rf_core")
        with self.assertRaises(nl.NetlistError):
            nl.roles(nl.devices(body))

    def test_numbers(self):
        self.assertAlmostEqual(nl.parse_si("1.5u"), 1.5e-6)
        self.assertAlmostEqual(nl.parse_si("2meg"), 2e6)
        self.assertAlmostEqual(nl.parse_si("3.2e-15"), 3.2e-15)
        with self.assertRaises(nl.NetlistError):
            nl.parse_si("abc")


if __name__ == "__main__":
    unittest.main()
