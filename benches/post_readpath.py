#!/usr/bin/env python3
"""Post script of the readpath bench: read access and stage times.

Reads readpath.dat (written by benches/readpath.sp) in $SIGNOFF_DIR.  For the measured
cycles of the schedule (0 after 1, 1 after 0), t_access_ns is the time from the CLK pin's
50 % rise to the LAST 50 % crossing of each port-A output within that cycle, worst bit and
both data values.  Each measured bit must cross exactly once (Q changes once); extra
crossings are counted in q_extra_crossings, and a bit that does not reach its new value
makes the script fail.  Stage times are those of column 15 (rf_core) in the 0-after-1 cycle.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import arowbench as ab  # noqa: E402


def main():
    d = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    names, col = ab.read_wrdata(os.path.join(d, "readpath.dat"))
    t = col[names[0]]
    ns = 1e-9
    half = vdd / 2

    def first(node, level, k, frm=None, rising=None):
        a = frm if frm is not None else ab.t_rise(k) * ns
        b = ab.t_rise(k + 1) * ns
        y = col[f"v({node})"]
        for tc in ab.crossings(t, y, level, a, b):
            if rising is None:
                return tc
            slope = ab.value_at(t, y, min(tc + 1e-12, t[-1])) - ab.value_at(t, y, max(tc - 1e-12, t[0]))
            if (slope > 0) == rising:
                return tc
        raise ValueError(f"{node} does not cross {level:.3f} V in cycle {k}")

    worst = 0.0
    extra = 0
    per_value = {}
    for k in ab.READPATH_MEASURED:
        tclk = first("clk", half, k, rising=True)
        for i in range(16):
            cr = ab.crossings(t, col[f"v(qa{i})"], half, tclk, ab.t_rise(k + 1) * ns)
            if not cr:
                raise ValueError(f"QA{i} does not change in cycle {k}")
            extra += len(cr) - 1
            ta = cr[-1] - tclk
            worst = max(worst, ta)
            per_value[k] = max(per_value.get(k, 0.0), ta)
    # back-to-back cycle: outputs hold, the word line re-arms in time
    kb = ab.READPATH_B2B
    tclk = first("clk", half, kb, rising=True)
    for i in range(16):
        extra += len(ab.crossings(t, col[f"v(qa{i})"], half, tclk, ab.t_rise(kb + 1) * ns))
    k = ab.READPATH_MEASURED[0]
    tclk = first("clk", half, k, rising=True)
    top = "xdut.x0"
    t_cke = first(f"{top}.cke", half, k, rising=True)
    t_rs = first(f"{top}.rsa0", half, k, rising=True)
    t_rwl = first(f"{top}.rwla0", 0.9 * vdd, k, rising=True)
    t_lbl = first(f"{top}.xcol15.lbla0", half, k, rising=False)
    t_gbl = first(f"{top}.xcol15.gbla", half, k, rising=False)
    t_le = first(f"{top}.lea", half, k, rising=True)
    t_q = first("qa15", half, k, frm=tclk)
    t_gbl_b2b = first(f"{top}.xcol15.gbla", half, kb, rising=False) - first("clk", half, kb, rising=True)
    ab.figure("t_access_ns", worst / ns)
    ab.figure("t_access_0_ns", per_value[ab.READPATH_MEASURED[0]] / ns)
    ab.figure("t_access_1_ns", per_value[ab.READPATH_MEASURED[1]] / ns)
    ab.figure("q_extra_crossings", extra)
    ab.figure("t_clk_cke_ns", (t_cke - tclk) / ns)
    ab.figure("t_cke_rs_ns", (t_rs - t_cke) / ns)
    ab.figure("t_rs_rwl_ns", (t_rwl - t_rs) / ns)
    ab.figure("t_rwl_lbl_ns", (t_lbl - t_rwl) / ns)
    ab.figure("t_lbl_gbl_ns", (t_gbl - t_lbl) / ns)
    ab.figure("t_gbl_le_ns", (t_le - t_gbl) / ns)
    ab.figure("t_le_q_ns", (t_q - t_le) / ns)
    ab.figure("t_gbl_ns", (t_gbl - tclk) / ns)
    ab.figure("t_b2b_gbl_ns", t_gbl_b2b / ns)


if __name__ == "__main__":
    main()
