"""Shared support of the unit tests: paths, synthetic waveforms and wrdata files."""
import contextlib
import io
import os
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
BENCHES = os.path.join(ROOT, "benches")
if BENCHES not in sys.path:
    sys.path.insert(0, BENCHES)

NS = 1e-9


def grid(t0, t1, step):
    """Times t0, t0 + step, ... up to t1 (seconds)."""
    n = int(round((t1 - t0) / step))
    return [t0 + i * step for i in range(n + 1)]


def ramp(t, t_start, t_end, v0, v1):
    """A signal at v0 until t_start, linear to v1 at t_end, then v1."""
    out = []
    for x in t:
        if x <= t_start:
            out.append(v0)
        elif x >= t_end:
            out.append(v1)
        else:
            out.append(v0 + (v1 - v0) * (x - t_start) / (t_end - t_start))
    return out


def steps(t, level0, changes, edge=20e-12):
    """A signal starting at level0 that moves linearly, over `edge`, to each new level of
    `changes` = [(t_start, level), ...]."""
    y = []
    for x in t:
        v = level0
        for ts, lv in changes:
            if x >= ts + edge:
                v = lv
            elif x > ts:
                v = v + (lv - v) * (x - ts) / edge
                break
            else:
                break
        y.append(v)
    return y


def write_wrdata(path, cols):
    """cols: list of (name, values); the first is the time.  Writes an ngspice wrdata file
    as wr_singlescale and wr_vecnames make it."""
    names = [n for n, _ in cols]
    n = len(cols[0][1])
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        for i in range(n):
            f.write(" ".join(f"{c[i]:.12e}" for _, c in cols) + "\n")


@contextlib.contextmanager
def workdir():
    with tempfile.TemporaryDirectory() as d:
        yield d


@contextlib.contextmanager
def env(**kw):
    old = {k: os.environ.get(k) for k in kw}
    os.environ.update({k: str(v) for k, v in kw.items()})
    try:
        yield
    finally:
        for k, v in old.items():
            if v is None:
                os.environ.pop(k, None)
            else:
                os.environ[k] = v


def captured(fn, *a, **kw):
    """Runs fn, returns (its return value, what it printed)."""
    buf = io.StringIO()
    with contextlib.redirect_stdout(buf):
        r = fn(*a, **kw)
    return r, buf.getvalue()


def figures(text):
    """{name: value} of the `name = number` lines of a printout."""
    out = {}
    for line in text.splitlines():
        if " = " in line and not line.startswith("#"):
            k, v = line.split(" = ", 1)
            out[k.strip()] = float(v)
    return out
