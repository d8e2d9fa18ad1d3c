#!/usr/bin/env python3
"""Post script of the readpath bench: read access, stage times, boost and precharge timing.

Reads readpath.dat (written by benches/readpath.sp) in $SIGNOFF_DIR.  For the measured
cycles of the schedule (0 after 1, 1 after 0), t_access_ns is the time from the CLK pin's
50 % rise to the LAST 50 % crossing of each port-A output within that cycle, worst bit and
both data values.  Each measured bit must cross exactly once (Q changes once); extra
crossings are counted in q_extra_crossings, and a bit that does not reach its new value
makes the script fail.  Stage times are those of column 15 (rf_core) in the 0-after-1 cycle.

boost_lead_ns (architecture, boosted word line; review V1): for each read of a 0 from word 0
on port A through rf_core (0 after 1, back to back), the time at which rf_core's merge NAND
output rises through VDD/2 (its LBL at the NAND trip) minus the time at which RWLA0 rises
through VDD + 0.9 dV, dV being that cycle's peak of RWLA0 over VDD; the smallest over those
reads.  Positive: the word line was boosted before the bit-line reached the trip.
pchlb_lead_ns (review V7): for every cycle followed by another, the next CLK rise (pin, 50 %)
minus PCHLB falling through VDD/2 after this cycle's CLK fall; the smallest over the cycles.

Exits non-zero when the file, a waveform or a needed crossing is missing.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import arowbench as ab  # noqa: E402

NS = 1e-9
TOP = "xdut.x0"
NAND = f"{TOP}.xcol15.xcore.xmrg_n"     # rf_core's merge NAND output (node N of rf_merge, extracted)


def cycle_window(k):
    """CLK rise of cycle k to CLK rise of cycle k+1, in seconds (bench clock source)."""
    return ab.t_rise(k) * NS, ab.t_rise(k + 1) * NS


def first(t, col, node, level, k, frm=None, rising=None):
    """First crossing of `level` by v(node) in cycle k (from `frm` if given), in the given
    direction; raises ValueError when there is none."""
    a, b = cycle_window(k)
    if frm is not None:
        a = frm
    y = ab.column(col, f"v({node})")
    return ab.first_edge(t, y, level, a, b, rising, f"{node} in cycle {k}")


def access(t, col, vdd, measured, b2b):
    """(worst t_access, {cycle: worst t_access of that cycle}, extra Q crossings), seconds."""
    half = vdd / 2
    worst = 0.0
    extra = 0
    per_value = {}
    for k in measured:
        tclk = first(t, col, "clk", half, k, rising=True)
        for i in range(16):
            y = ab.column(col, f"v(qa{i})")
            cr = ab.crossings(t, y, half, tclk, ab.t_rise(k + 1) * NS)
            if not cr:
                raise ValueError(f"QA{i} does not change in cycle {k}")
            extra += len(cr) - 1
            ta = cr[-1] - tclk
            worst = max(worst, ta)
            per_value[k] = max(per_value.get(k, 0.0), ta)
    # back-to-back cycle: outputs hold
    tclk = first(t, col, "clk", half, b2b, rising=True)
    for i in range(16):
        y = ab.column(col, f"v(qa{i})")
        extra += len(ab.crossings(t, y, half, tclk, ab.t_rise(b2b + 1) * NS))
    return worst, per_value, extra


def stages(t, col, vdd, k, b2b):
    """Stage times of column 15 in cycle k, and the back-to-back GBL time, in seconds."""
    half = vdd / 2
    tclk = first(t, col, "clk", half, k, rising=True)
    t_cke = first(t, col, f"{TOP}.cke", half, k, rising=True)
    t_rs = first(t, col, f"{TOP}.rsa0", half, k, rising=True)
    t_rwl = first(t, col, f"{TOP}.rwla0", 0.9 * vdd, k, rising=True)
    t_lbl = first(t, col, f"{TOP}.xcol15.lbla0", half, k, rising=False)
    t_gbl = first(t, col, f"{TOP}.xcol15.gbla", half, k, rising=False)
    t_le = first(t, col, f"{TOP}.lea", half, k, rising=True)
    t_q = first(t, col, "qa15", half, k, frm=tclk)
    t_gbl_b2b = (first(t, col, f"{TOP}.xcol15.gbla", half, b2b, rising=False)
                 - first(t, col, "clk", half, b2b, rising=True))
    return {
        "t_clk_cke_ns": t_cke - tclk,
        "t_cke_rs_ns": t_rs - t_cke,
        "t_rs_rwl_ns": t_rwl - t_rs,
        "t_rwl_lbl_ns": t_lbl - t_rwl,
        "t_lbl_gbl_ns": t_gbl - t_lbl,
        "t_gbl_le_ns": t_le - t_gbl,
        "t_le_q_ns": t_q - t_le,
        "t_gbl_ns": t_gbl - tclk,
        "t_b2b_gbl_ns": t_gbl_b2b,
    }


def boost_lead(t, col, vdd, cycles):
    """{cycle: lead} in seconds for the 0-reads `cycles`: NAND output at VDD/2 (rising)
    minus RWLA0 at VDD + 0.9 dV (rising), dV = peak of RWLA0 in that cycle - VDD."""
    out = {}
    rwl = ab.column(col, f"v({TOP}.rwla0)")
    for k in cycles:
        a, b = cycle_window(k)
        dv = max(ab.window(t, rwl, a, b, f"RWLA0 in cycle {k}")) - vdd
        t_rwl = first(t, col, f"{TOP}.rwla0", vdd + 0.9 * dv, k, rising=True)
        t_nand = first(t, col, NAND, vdd / 2, k, rising=True)
        out[k] = t_nand - t_rwl
    return out


def pchlb_lead(t, col, vdd, ncycles):
    """{cycle: lead} in seconds for cycles 0 .. ncycles-2: next CLK rise at VDD/2 minus
    PCHLB falling through VDD/2 after this cycle's CLK fall."""
    out = {}
    half = vdd / 2
    for k in range(ncycles - 1):
        t_next = first(t, col, "clk", half, k + 1, rising=True)
        y = ab.column(col, f"v({TOP}.pchlb)")
        t_pl = ab.first_edge(t, y, half, ab.t_fall(k) * NS, t_next, False,
                             f"{TOP}.pchlb after the CLK fall of cycle {k}")
        out[k] = t_next - t_pl
    return out


def zero_reads(cycles):
    """Cycles that read word 0 on port A while its bit 15 (rf_core's column) holds 0."""
    exp = ab.expected_outputs(cycles)
    return [k for k, (c, (qa, _)) in enumerate(zip(cycles, exp))
            if c.ra == 0 and qa is not None and not (qa >> 15) & 1]


def main():
    d = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    names, col = ab.read_wrdata(os.path.join(d, "readpath.dat"))
    t = col[names[0]]
    cyc = ab.readpath_schedule()
    kb = ab.READPATH_B2B
    worst, per_value, extra = access(t, col, vdd, ab.READPATH_MEASURED, kb)
    st = stages(t, col, vdd, ab.READPATH_MEASURED[0], kb)
    zr = zero_reads(cyc)
    if not zr:
        raise ValueError("the schedule has no 0-read of word 0 on port A")
    lead = boost_lead(t, col, vdd, zr)
    pl = pchlb_lead(t, col, vdd, len(cyc))
    ab.figure("t_access_ns", worst / NS)
    ab.figure("t_access_0_ns", per_value[ab.READPATH_MEASURED[0]] / NS)
    ab.figure("t_access_1_ns", per_value[ab.READPATH_MEASURED[1]] / NS)
    ab.figure("q_extra_crossings", extra)
    for name, v in st.items():
        ab.figure(name, v / NS)
    for k, v in sorted(lead.items()):
        print(f"# boost lead in cycle {k}: {v / NS:.4f} ns")
    ab.figure("boost_lead_ns", min(lead.values()) / NS)
    kw = min(pl, key=pl.get)
    print(f"# smallest PCHLB lead after cycle {kw}")
    ab.figure("pchlb_lead_ns", pl[kw] / NS)


if __name__ == "__main__":
    main()
