"""Unit tests of benches/hvcheck.py: netlist reading, flattening, the count of LV devices on
boosted nets, and the reading of the driver's simulation, with a stand-in for ngspice."""
import os
import types
import unittest
import warnings
from unittest import mock

import support as h
import hvcheck as hv

VDD = 1.2

DRIVER = """* a stand-in for the boosted driver: X and RWL rise above VDD
.subckt rf_wldrv RS RWL VDD VSS
XM7 RWL RSB X X sg13_hv_pmos w=2u l=0.4u
XM5 X E VDD X sg13_hv_pmos w=1u l=0.4u
XMI RSB RS VSS VSS sg13_lv_nmos w=1u
+ l=0.13u
XCB Y X Y Y sg13_hv_pmos w=16u l=16u   $ the boost capacitor
.ends rf_wldrv
"""

CELL = """.subckt rf_cell RWL LBL VDD VSS
XS LBL RWL S VSS sg13_hv_nmos w=0.3u l=0.45u
XD S QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends rf_cell
"""


def macro(extra=""):
    return """* a small macro: two drivers, cells on their word lines
.include cells.sp
.subckt arow RS0 RS1 LBL VDD VSS
Xw0 RS0 RWL0 VDD VSS rf_wldrv
Xw1 RS1 RWL1 VDD VSS rf_wldrv
Xc0 RWL0 LBL VDD VSS rf_cell
Xc1 RWL1 LBL VDD VSS rf_cell
Xcap RWL0 VSS cparasitic c=26f
%s.ends arow
.control
this is not a netlist line
.endc
""" % extra


def write(d, name, text):
    p = os.path.join(d, name)
    with open(p, "w") as f:
        f.write(text)
    return p


class Lines(unittest.TestCase):
    def test_continuation_comments_control_include(self):
        with h.workdir() as d:
            write(d, "cells.sp", CELL)
            top = write(d, "top.sp", "* title\n.include cells.sp\nR1 a b 1 ; note\n"
                        "X1 a b\n+ c sub\n.control\nrun\n.endc\nXdone q r sub $ comment\n")
            lines = [t for (_, _, t) in hv.logical_lines(top, d)]
            self.assertEqual(lines, [".subckt rf_cell rwl lbl vdd vss",
                                     "xs lbl rwl s vss sg13_hv_nmos w=0.3u l=0.45u",
                                     "xd s qb vss vss sg13_lv_nmos w=0.3u l=0.13u",
                                     ".ends rf_cell", "r1 a b 1", "x1 a b  c sub",
                                     "xdone q r sub"])

    def test_root_include(self):
        with h.workdir() as d:
            os.mkdir(os.path.join(d, "sub"))
            write(d, "cells.sp", CELL)
            top = write(os.path.join(d, "sub"), "top.sp", ".include $ROOT/cells.sp\n")
            self.assertEqual(len(list(hv.logical_lines(top, d))), 4)

    def test_bad_input_fails(self):
        with h.workdir() as d:
            with self.assertRaises(hv.CheckError):
                list(hv.logical_lines(os.path.join(d, "none.sp"), d))
            p = write(d, "a.sp", "+ orphan\n")
            with self.assertRaises(hv.CheckError):
                list(hv.logical_lines(p, d))
            p = write(d, "b.sp", ".include missing.sp\n")
            with self.assertRaises(hv.CheckError):
                list(hv.logical_lines(p, d))

    def test_read_subckts_errors(self):
        bad = {"no ends": ".subckt a x y\nR1 x y 1\n",
               "ends alone": ".ends a\n",
               "split parameter": ".subckt a x y\nX1 x y sub w = 1u\n.ends a\n",
               "short mos": ".subckt a x y\nM1 x y nmos\n.ends a\n",
               "unknown element": ".subckt a x y\nZ1 x y\n.ends a\n"}
        with h.workdir() as d:
            for what, text in bad.items():
                p = write(d, "x.sp", text)
                with self.assertRaises(hv.CheckError, msg=what):
                    hv.read_subckts([p], d)


class Flatten(unittest.TestCase):
    def defs(self, d, extra=""):
        write(d, "cells.sp", CELL)
        drv = write(d, "drv.sp", DRIVER)
        top = write(d, "arow.sp", macro(extra))
        return hv.read_subckts([top, drv], d)

    def test_devices_and_nets(self):
        with h.workdir() as d:
            defs = self.defs(d)
            out = []
            hv.flatten(defs, "arow", {p: p for p in defs["arow"][0]}, "", out)
            mos = {ip: (m, nets) for ip, k, m, nets in out if k == "mos"}
            self.assertEqual(len(mos), 2 * 4 + 2 * 2)
            self.assertEqual(mos["xw0.xm7"], ("sg13_hv_pmos",
                                              ["rwl0", "xw0.rsb", "xw0.x", "xw0.x"]))
            self.assertEqual(mos["xc1.xs"][1], ["lbl", "rwl1", "xc1.s", "vss"])

    def test_offenders(self):
        with h.workdir() as d:
            defs = self.defs(d, extra="Xbad RWL1 N VDD VSS sg13_lv_nmos w=1u l=0.13u\n"
                                      "Xinv RWL0 N2 VDD VSS sg13g2_inv_1\n")
            out = []
            hv.flatten(defs, "arow", {p: p for p in defs["arow"][0]}, "", out)
            # clean: only the HV read-selects and the HV driver devices touch the boosted nets
            self.assertEqual(hv.offenders(out, {"xw0.x", "xw1.x"}), [])
            bad = hv.offenders(out, {"rwl0", "rwl1", "xw0.x", "xw1.x"})
            self.assertEqual(sorted((ip, m) for ip, m, _ in bad),
                             [("xbad", "sg13_lv_nmos"), ("xinv", "sg13g2_inv_1")])
            # an LV device on a net that is not boosted does not count
            self.assertEqual(hv.offenders(out, {"xw0.rsb"}),
                             [("xw0.xmi", "sg13_lv_nmos", ["xw0.rsb"])])

    def test_port_count_and_undefined(self):
        with h.workdir() as d:
            defs = self.defs(d, extra="Xw2 RS1 RWL1 VDD rf_wldrv\n")
            with self.assertRaises(hv.CheckError):
                hv.flatten(defs, "arow", {p: p for p in defs["arow"][0]}, "", [])
        with h.workdir() as d:
            defs = self.defs(d, extra="Xq a b nothing_here\n")
            with self.assertRaises(hv.CheckError):
                hv.flatten(defs, "arow", {p: p for p in defs["arow"][0]}, "", [])


def raw_text(peaks, count_fix=0):
    """An ASCII raw file of two points whose second point holds each net's peak."""
    names = list(peaks)
    lines = ["Title: test", "Date: now", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names) + 1}", "No. Points: 2", "Variables:",
             "\t0\ttime\ttime"]
    lines += [f"\t{i + 1}\t{n}\tvoltage" for i, n in enumerate(names)]
    lines.append("Values:")
    lines.append(" 0\t0.0")
    lines += ["\t0.0" for _ in names]
    lines.append(" 1\t1e-9")
    lines += [f"\t{peaks[n]}" for n in names[: len(names) - count_fix]]
    return "\n".join(lines) + "\n"


class DriverSimulation(unittest.TestCase):
    def setUp(self):
        # hvcheck.py reads its log and raw file without closing them
        warnings.simplefilter("ignore", ResourceWarning)

    def run_with(self, raw, rc=0, log=""):
        with h.workdir() as d:
            kit = os.path.join(d, "kit", "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice")
            os.makedirs(kit)
            write(kit, "sg13g2_stdcell.spice", "* stand-in\n")

            def fake_run(cmd, cwd, stdout, stderr):
                self.assertEqual(cmd[:2], ["ngspice", "-b"])
                stdout.write(log)
                if raw is not None:
                    write(cwd, "hvcheck_drv.raw", raw)
                return types.SimpleNamespace(returncode=rc)

            with h.env(PDK_ROOT=os.path.join(d, "kit")), \
                    mock.patch.object(hv.subprocess, "run", fake_run):
                return hv.boosted_driver_nets("header.sp", "netlist.sp", d, VDD)

    def test_known_boosted_nets(self):
        local, report = self.run_with(raw_text({
            "v(rwl)": 1.90, "v(xd.x)": 2.00, "v(xd.y)": 1.24, "v(xd.n1)": 1.26,
            "v(xd.xm7.int)": 2.5, "v(vdd)": 1.2, "v(rs)": 1.3}))
        self.assertEqual(local, {"rwl", "x", "n1"})
        self.assertEqual(dict(report), {"n1": 1.26, "rwl": 1.90, "x": 2.00})

    def test_garbled_raw_fails(self):
        with self.assertRaises(hv.CheckError):
            self.run_with(raw_text({"v(rwl)": 1.9, "v(xd.x)": 2.0}, count_fix=1))
        with self.assertRaises(hv.CheckError):
            self.run_with("nothing useful\n")

    def test_failed_simulation_fails(self):
        good = raw_text({"v(rwl)": 1.9})
        with self.assertRaises(hv.CheckError):
            self.run_with(good, rc=1)
        with self.assertRaises(hv.CheckError):
            self.run_with(good, log="Error: unknown subckt rf_wldrv\n")
        with self.assertRaises(hv.CheckError):
            self.run_with(None)


class Main(unittest.TestCase):
    def run_main(self, extra="", local=("x", "rwl")):
        with h.workdir() as d:
            write(d, "cells.sp", CELL)
            net = write(d, "netlist.sp", DRIVER + CELL)
            hdr = write(d, "header.sp", "* header\n")
            top = write(d, "arow.sp", macro(extra))
            fake = mock.Mock(return_value=(set(local), [(n, 1.9) for n in sorted(local)]))
            cwd = os.getcwd()
            os.chdir(d)
            try:
                with h.env(SIGNOFF_HEADER=hdr, SIGNOFF_NETLIST=net, SIGNOFF_DIR=d,
                           SIGNOFF_VDD=VDD), \
                        mock.patch.object(hv, "boosted_driver_nets", fake), \
                        mock.patch.object(hv.sys, "argv", ["hvcheck.py", "--macro", top]):
                    return h.captured(hv.main)
            finally:
                os.chdir(cwd)

    def test_clean_macro(self):
        rc, out = self.run_main()
        f = h.figures(out)
        self.assertEqual(rc, 0)
        self.assertEqual(f["lv_devices"], 0)
        self.assertEqual(f["lv_devices_driver"], 0)
        self.assertEqual(f["boosted_nets"], 4)      # rwl0, rwl1, xw0.x, xw1.x
        self.assertEqual(f["boosted_nets_driver"], 2)

    def test_lv_gate_on_a_word_line(self):
        _, out = self.run_main(extra="Xbad N RWL1 VSS VSS sg13_lv_nmos w=1u l=0.13u\n")
        self.assertEqual(h.figures(out)["lv_devices"], 1)
        self.assertIn("xbad", out)

    def test_lv_in_the_driver(self):
        # the driver's inner net RSB boosted: its LV inverter counts, in each instance
        _, out = self.run_main(local=("x", "rwl", "rsb"))
        f = h.figures(out)
        self.assertEqual(f["lv_devices_driver"], 1)
        self.assertEqual(f["lv_devices"], 2)

    def test_boosted_net_on_a_supply_fails(self):
        with self.assertRaises(SystemExit) as e:
            self.run_main(extra="Xw9 RS1 VDD VDD VSS rf_wldrv\n")
        self.assertEqual(e.exception.code, 2)

    def test_no_boost_fails(self):
        with self.assertRaises(SystemExit) as e:
            self.run_main(local=("x",))
        self.assertEqual(e.exception.code, 2)

    def test_missing_environment_fails(self):
        with mock.patch.dict(os.environ, {}, clear=True), \
                mock.patch.object(hv.sys, "argv", ["hvcheck.py"]):
            with self.assertRaises(SystemExit) as e:
                h.captured(hv.main)
        self.assertEqual(e.exception.code, 2)


if __name__ == "__main__":
    unittest.main()
