#!/usr/bin/env python3
"""Post script of the checker bench: counts read errors on both ports.

Reads checker.dat (written by benches/checker.sp with wrdata) in $SIGNOFF_DIR, samples
every output 50 ps before the next CLK rise of each cycle, and compares it with the word
that the schedule in benches/arowbench.py expects (a read port shows the word read; a
disabled port holds its last word).  A bit counts as an error unless it is within 20 % of
VDD of its expected rail.  Prints errors, checked_bits and, for a failing run, the first
wrong words.  Exits non-zero if the waveform file is missing or unreadable, or lacks an
output or the end of the schedule.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import arowbench as ab  # noqa: E402

SAMPLE = 0.05   # ns before the next CLK rise


def check(t, col, vdd, cycles):
    """(errors, checked bits, [(cycle, port, word read, word expected)] of wrong words)."""
    exp = ab.expected_outputs(cycles)
    errors = checked = 0
    wrong = []
    for k, (qa, qb) in enumerate(exp):
        at = (ab.t_rise(k + 1) - SAMPLE) * 1e-9
        for port, word in (("qa", qa), ("qb", qb)):
            if word is None:
                continue
            got = 0
            bad = 0
            for i in range(16):
                y = ab.column(col, f"v({port}{i})")
                v = ab.value_at(t, y, at)
                want = (word >> i) & 1
                got |= (1 if v > vdd / 2 else 0) << i
                ok = v > 0.8 * vdd if want else v < 0.2 * vdd
                checked += 1
                if not ok:
                    bad += 1
            errors += bad
            if bad:
                wrong.append((k, port, got, word))
    return errors, checked, wrong


def main():
    d = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    names, col = ab.read_wrdata(os.path.join(d, "checker.dat"))
    t = col[names[0]]
    errors, checked, wrong = check(t, col, vdd, ab.checker_schedule())
    for k, port, got, word in wrong[:10]:
        print(f"cycle {k} {port.upper()}: read 0x{got:04X}, expected 0x{word:04X}")
    ab.figure("checked_bits", checked)
    ab.figure("errors", errors)


if __name__ == "__main__":
    main()
