#!/usr/bin/env python3
"""Waveforms of a bench that prints figures only: re-runs the deck that `signoff sim` ran
(its run folder's run.sp and cells.spice, unchanged) in a folder of its own, with one
wrdata line after the deck's first `run`.

Usage: plot_wave.py RUNDIR WORKDIR OUT.dat VECTOR [VECTOR ...]
Python standard library only.
"""
import os
import shutil
import subprocess
import sys

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
OSDI = os.path.join(PDK, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")


def main(rundir, work, out, vectors):
    os.makedirs(work, exist_ok=True)
    shutil.copy(os.path.join(rundir, "cells.spice"), work)
    with open(os.path.join(rundir, "run.sp")) as f:
        lines = f.read().splitlines()
    i = next(k for k, ln in enumerate(lines) if ln.strip().lower() == "run")
    lines.insert(i + 1, "set wr_singlescale\nset wr_vecnames\nwrdata wave.dat " + " ".join(vectors))
    with open(os.path.join(work, "run.sp"), "w") as f:
        f.write("\n".join(lines) + "\n")
    with open(os.path.join(work, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\n")
        for m in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
            f.write("osdi %s/%s.osdi\n" % (OSDI, m))
    r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True)
    with open(os.path.join(work, "run.log"), "w") as f:
        f.write(r.stdout + r.stderr)
    dat = os.path.join(work, "wave.dat")
    if not os.path.exists(dat):
        sys.exit("no waveform from %s (see %s/run.log)" % (rundir, work))
    shutil.copy(dat, out)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3], sys.argv[4:])
