#!/usr/bin/env python3
"""Post script of the bounce bench: false reads, the bounce the aggressor made, the replica's
margin and the merge NAND's margin under the bounce.

Reads bounce.dat (written by benches/bounce.sp) in $SIGNOFF_DIR.  The read cycles start at
CLK rises 2.5 + 6.5 k ns (k = 0..3) and read word 0 (a one), word 8 (a one), word 1 (a zero)
and word 1 again (a zero, back to back); QA starts high (.ic on its latch).  The aggressor
switches at CLK rise + 0.45, 1.05, 1.65, 2.25, 2.85 and 3.45 ns.
- false_reads: per read of a one (cycles 0 and 1), 1 if QA falls below VDD/2 anywhere in the
  cycle or ends it below 0.8 VDD.
- lost_zeros: per read of a zero (cycles 2 and 3), 1 if QA ends the cycle above 0.2 VDD; in
  the back-to-back read (cycle 3) also 1 if QA rises above VDD/2 anywhere in it.
- bounce_vdd_mv, bounce_vss_mv: the largest deviation of each rail at the column's own rail
  pins (VDDN from its nominal value, VSSN from 0) within 300 ps of an aggressor event;
  bounce_mv is the smaller, bounce_max_mv the larger.
- edge_ps: the slower of the two rails' 10-90 % edges, each taken on its largest event.
- rep_margin_ns, rep_margin_max_ns (review V3): in each read of a zero, DONE rising through
  VDD/2 minus the column's GBL (port A) falling through VDD/2; smallest and largest.
- nand_margin_mv (architecture, budgets: LBL noise; review R7): in each read of a one, the
  smallest value over the cycle of (LBL - VSSN) - trip, over both LBLs of the column's port-A
  merge NAND, each against the trip of its own NAND input; the trips are taken in the same
  run from an rf_merge on the ideal supply whose input ramps slowly from VDD to 0 (the ramp's
  value where that NAND's output rises through VDD/2).
Exits non-zero when the file, a waveform or a needed crossing is missing.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import arowbench as ab  # noqa: E402

NS = 1e-9
RISES = [2.5 + 6.5 * k for k in range(4)]
PERIOD = 6.5
EVENTS = [r + d for r in RISES for d in (0.45, 1.05, 1.65, 2.25, 2.85, 3.45)]
WINDOW = 0.3
ONES = (0, 1)          # cycles that read a one
ZEROS = (2, 3)         # cycles that read a zero: fresh, back to back
B2B = 3
# the column's port-A merge NAND inputs and the trip instance of each (bounce.sp)
LBLS = (("v(xcol.lbla0)", "v(xtrip0.n)"), ("v(xcol.lbla1)", "v(xtrip1.n)"))
RAMP = "v(tripin)"


def cycle_end(k, t):
    """End of read cycle k: the next CLK rise, or the end of the run after the last."""
    return (RISES[k] + PERIOD) * NS if k + 1 < len(RISES) else t[-1]


def false_reads(t, qa, vdd, ones=ONES):
    n = 0
    for k in ones:
        a, b = RISES[k] * NS, cycle_end(k, t)
        lo = min(ab.window(t, qa, a, b, f"QA in cycle {k}"))
        end = ab.value_at(t, qa, b - 0.05 * NS)
        if lo < vdd / 2 or end < 0.8 * vdd:
            n += 1
    return n


def lost_zeros(t, qa, vdd, zeros=ZEROS, b2b=B2B):
    n = 0
    for k in zeros:
        a, b = RISES[k] * NS, cycle_end(k, t)
        end = ab.value_at(t, qa, b - 0.05 * NS) if b < t[-1] else ab.value_at(t, qa, t[-1])
        bad = end > 0.2 * vdd
        if k == b2b and max(ab.window(t, qa, a, b, f"QA in cycle {k}")) > vdd / 2:
            bad = True
        n += 1 if bad else 0
    return n


def rail(t, dev, events=EVENTS, window=WINDOW):
    """(peak, 10-90 % edge) in V and s of the largest deviation `dev` within `window` ns
    after each event."""
    best = (0.0, None, None)
    for te in events:
        a, b = te * NS, (te + window) * NS
        idx = [i for i, tt in enumerate(t) if a <= tt <= b]
        if not idx:
            raise ValueError(f"no samples after the event at {te} ns")
        ip = max(idx, key=lambda i: abs(dev[i]))
        if abs(dev[ip]) > best[0]:
            best = (abs(dev[ip]), ip, idx[0])
    peak, ip, i0 = best
    if ip is None:
        raise ValueError("no bounce found")
    sign = 1 if dev[ip] > 0 else -1
    t10 = t90 = None
    for i in range(i0, ip + 1):
        if t10 is None and sign * dev[i] >= 0.1 * peak:
            t10 = t[i]
        if t90 is None and sign * dev[i] >= 0.9 * peak:
            t90 = t[i]
    return peak, (t90 - t10)


def rep_margins(t, done, gbl, vdd, zeros=ZEROS):
    """{cycle: DONE rising at VDD/2 minus GBL falling at VDD/2}, seconds."""
    out = {}
    for k in zeros:
        a, b = RISES[k] * NS, cycle_end(k, t)
        tg = ab.first_edge(t, gbl, vdd / 2, a, b, False, f"the column's GBL in cycle {k}")
        td = ab.first_edge(t, done, vdd / 2, a, b, True, f"DONE in cycle {k}")
        out[k] = td - tg
    return out


def nand_trip(t, ramp, nand, vdd):
    """The ramp's value where the trip NAND's output first rises through VDD/2."""
    tc = ab.first_edge(t, nand, vdd / 2, t[0], t[-1], True, "the trip NAND's output")
    return ab.value_at(t, ramp, tc)


def nand_margin(t, lbls, vssn, trips, ones=ONES):
    """(margin V, cycle, input index): the smallest (LBL - VSSN) - trip over the cycles
    `ones` and the inputs; lbls and trips are lists in the same order."""
    best = None
    for k in ones:
        a, b = RISES[k] * NS, cycle_end(k, t)
        idx = [i for i, tt in enumerate(t) if a <= tt <= b]
        if not idx:
            raise ValueError(f"no samples in cycle {k}")
        for j, (y, trip) in enumerate(zip(lbls, trips)):
            m = min(y[i] - vssn[i] for i in idx) - trip
            if best is None or m < best[0]:
                best = (m, k, j)
    return best


def main():
    d = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    names, col = ab.read_wrdata(os.path.join(d, "bounce.dat"))
    t = col[names[0]]
    qa = ab.column(col, "v(qa)")
    vddn = ab.column(col, "v(vddn)")
    vssn = ab.column(col, "v(vssn)")
    fr = false_reads(t, qa, vdd)
    lost = lost_zeros(t, qa, vdd)
    vnom = vddn[0] if abs(vddn[0] - vdd) < 0.05 else vdd
    pv, ev = rail(t, [vnom - y for y in vddn])
    ps, es = rail(t, list(vssn))
    rm = rep_margins(t, ab.column(col, "v(done)"), ab.column(col, "v(xcol.gbla)"), vdd)
    ramp = ab.column(col, RAMP)
    trips = [nand_trip(t, ramp, ab.column(col, n), vdd) for _, n in LBLS]
    lbls = [ab.column(col, l) for l, _ in LBLS]
    nm, nk, nj = nand_margin(t, lbls, vssn, trips)
    ab.figure("false_reads", fr)
    ab.figure("lost_zeros", lost)
    ab.figure("bounce_vdd_mv", pv * 1e3)
    ab.figure("bounce_vss_mv", ps * 1e3)
    ab.figure("bounce_mv", min(pv, ps) * 1e3)
    ab.figure("bounce_max_mv", max(pv, ps) * 1e3)
    ab.figure("edge_ps", max(ev, es) * 1e12)
    for k, v in sorted(rm.items()):
        print(f"# replica margin in cycle {k}: {v / NS:.4f} ns")
    ab.figure("rep_margin_ns", min(rm.values()) / NS)
    ab.figure("rep_margin_max_ns", max(rm.values()) / NS)
    ab.figure("nand_trip0_v", trips[0])
    ab.figure("nand_trip1_v", trips[1])
    print(f"# smallest NAND margin: LBL{nj} in cycle {nk}")
    ab.figure("nand_margin_mv", nm * 1e3)


if __name__ == "__main__":
    main()
