#!/usr/bin/env python3
"""Post script of the bounce bench: false reads and the bounce the aggressor made.

Reads bounce.dat (written by benches/bounce.sp) in $SIGNOFF_DIR.  The read cycles start at
CLK rises 4.5 + 6.5 k ns (k = 0..3); the aggressor switches at CLK rise + 0.45, 1.05, 1.65,
2.25, 2.85 and 3.45 ns.
- false_reads: zeros read from the ones: cycle 0 (word 0) must end with QA high, and in
  cycles 1 and 2 (word 8, word 0, read after a one) QA must never fall below VDD/2.
- lost_zeros: cycle 3 (word 1, a zero) must end with QA low (the other data case).
- bounce_vdd_mv, bounce_vss_mv: the largest deviation of each rail at the column's own rail
  pins (VDDN from its nominal value, VSSN from 0) within 300 ps of an aggressor event;
  bounce_mv is the smaller, bounce_max_mv the larger.
- edge_ps: the slower of the two rails' 10-90 % edges, each taken on its largest event.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import arowbench as ab  # noqa: E402

NS = 1e-9
RISES = [4.5 + 6.5 * k for k in range(4)]
EVENTS = [r + d for r in RISES for d in (0.45, 1.05, 1.65, 2.25, 2.85, 3.45)]
WINDOW = 0.3


def main():
    d = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    names, col = ab.read_wrdata(os.path.join(d, "bounce.dat"))
    t = col[names[0]]
    qa = col["v(qa)"]
    vddn = col["v(vddn)"]
    vssn = col["v(vssn)"]
    false_reads = 0
    if ab.value_at(t, qa, (RISES[1] - 0.05) * NS) < 0.8 * vdd:
        false_reads += 1
    for k in (1, 2):
        lo = min(y for tt, y in zip(t, qa) if RISES[k] * NS <= tt <= (RISES[k] + 6.5) * NS)
        if lo < vdd / 2:
            false_reads += 1
    lost = 1 if ab.value_at(t, qa, t[-1]) > 0.2 * vdd else 0

    def rail(dev):
        best = (0.0, None, None)
        for te in EVENTS:
            a, b = te * NS, (te + WINDOW) * NS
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

    vnom = vddn[0] if abs(vddn[0] - vdd) < 0.05 else vdd
    pv, ev = rail([vnom - y for y in vddn])
    ps, es = rail(list(vssn))
    ab.figure("false_reads", false_reads)
    ab.figure("lost_zeros", lost)
    ab.figure("bounce_vdd_mv", pv * 1e3)
    ab.figure("bounce_vss_mv", ps * 1e3)
    ab.figure("bounce_mv", min(pv, ps) * 1e3)
    ab.figure("bounce_max_mv", max(pv, ps) * 1e3)
    ab.figure("edge_ps", max(ev, es) * 1e12)


if __name__ == "__main__":
    main()
