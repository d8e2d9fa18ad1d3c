"""Cycle schedules, stimulus and waveform checks for AROW's macro benches.

Used twice: by benches/gen_benches.py, which writes the plain ngspice decks (readpath,
checker, energy) from the schedules below, and by the benches' post scripts, which read the
waveforms that a deck wrote with wrdata and judge them against the same schedules.
Python standard library only.

Timing of one cycle k (the architecture's clocking; pins of the macro `arow`):
  CLK rises at t_rise(k) = T0 + k * (TH + TL) and falls TH later; 100 ps edges through
  100 ohm (the bench clock's source impedance).
  Inputs for cycle k are set 100 ps after CLK falls in cycle k-1 (review R5).  Before that,
  at t_rise(k-1) + HOLD, every input is first driven to a disturbing value (the complement
  of cycle k-1's value): the input latches are closed then, so the disturbance must not
  reach the word lines or the write data (second review, cases 1 and 3).
"""
import math

TH = 4.0      # ns, minimum CLK high time (architecture, macro ports)
TL = 2.5      # ns, minimum CLK low time (set at ss_cold, review R3)
T0 = 2.5      # ns, first CLK rise: one low phase after start
EDGE = 0.1    # ns, 10-90 % edges of the bench clock and the input sources
LATE = 0.1    # ns, inputs change this long after CLK falls (review R5)
HOLD = 0.10   # ns, hold after CLK rises that the macro states; inputs are disturbed then

CHECKER = 0x5555  # checkerboard row pattern: even words 0x5555, odd words 0xAAAA


def t_rise(k):
    return T0 + k * (TH + TL)


def t_fall(k):
    return t_rise(k) + TH


class Cycle:
    """One clock cycle: an optional write (word, data) and optional reads on A and B; high: a
    CLK high time other than TH, for a schedule's last cycle only (its fall ends the run)."""

    def __init__(self, write=None, ra=None, rb=None, note="", high=None):
        self.write = write  # (word, data) or None
        self.ra = ra        # word read on port A, or None (port disabled)
        self.rb = rb
        self.note = note
        self.high = high


# ------------------------------------------------------------------ schedules
def checker_schedule():
    """Checkerboard, then its inverse, each written once and read on both ports.

    Phase 1 writes the checkerboard P to word c in cycle c (0..15); port A reads the word
    written one cycle before, port B the one written two cycles before.  Phase 2 writes
    the inverse to word c-16 in cycle c (16..31); by then that word has been read on both
    ports.  The reads run on, so every word is read on both ports in both patterns.
    Port-disabled cycles (review R4): cycle 0 (both), 1 (B), 33 (A), and cycle 34 (all
    idle), whose outputs must hold.
    """
    def pat(w, inv):
        p = CHECKER if w % 2 == 0 else (~CHECKER & 0xFFFF)
        return (~p & 0xFFFF) if inv else p

    cyc = []
    for c in range(35):
        wr = None
        if c < 16:
            wr = (c, pat(c, False))
        elif c < 32:
            wr = (c - 16, pat(c - 16, True))
        ra = (c - 1) % 16 if 1 <= c <= 32 else None
        rb = (c - 2) % 16 if 2 <= c <= 33 else None
        cyc.append(Cycle(wr, ra, rb))
    return cyc


def readpath_schedule():
    """Word 0 on port A (through rf_core): 0 after 1, a back-to-back read, 1 after 0.

    Port B reads the same words, so the control nets and supply carry both ports' load.
    Cycle 3: word 0 (0x0000) after word 1 (0xFFFF): every bit falls; measured.
    Cycle 4: word 0 again at the minimum high and low times (review R3): Q holds 0; the
             re-armed word line is timed on column 15 (t_b2b_gbl_ns).
    Cycle 6: word 0 (0xFFFF, written in cycle 5 with the read ports idle) after 0x0000:
             every bit rises; measured.
    """
    return [
        Cycle(write=(0, 0x0000), note="write word 0 = 0"),
        Cycle(write=(1, 0xFFFF), note="write word 1 = 1s"),
        Cycle(ra=1, rb=1, note="read word 1: Q to 1s"),
        Cycle(ra=0, rb=0, note="read word 0: 0 after 1 (measured)"),
        Cycle(ra=0, rb=0, note="read word 0 again, back to back"),
        Cycle(write=(0, 0xFFFF), note="write word 0 = 1s, read ports idle"),
        Cycle(ra=0, rb=0, note="read word 0: 1 after 0 (measured)"),
    ]


READPATH_MEASURED = (3, 6)   # cycles whose Q transitions give t_access
READPATH_B2B = 4             # the back-to-back cycle


ENERGY_MEASURED = 2   # the energy bench's measured read cycle
IDLE_HIGH = 20.0      # ns, the idle cycle's CLK high time: the longest the macro's pins allow
IDLE_QUIET = 10.0     # ns after that CLK rise from which the idle current is averaged


def energy_schedule():
    """Four cycles in which both ports read all-zero words (0 and 1, preset by .ic), write
    idle, then one idle cycle.  The third cycle is measured (ENERGY_MEASURED): the first two
    bring every dynamic node to its steady cycle, and the fourth keeps the measured cycle's
    low phase free of input changes, as in a run of reads.  The idle cycle (REA = REB = WE = 0,
    its inputs set in the fourth cycle's low phase) holds CLK high for IDLE_HIGH: the macro's
    idle current is the supply current averaged over its quiet part, from IDLE_QUIET after CLK
    rises to the end of the run."""
    return [Cycle(ra=0, rb=1) for _ in range(4)] + [Cycle(note="idle", high=IDLE_HIGH)]


def class_uniform(cycles, classes, init=None):
    """True when every word written by `cycles` and every preset word in `init` holds the
    same bit on all columns of each class (classes: {representative: [columns]}): the
    condition under which one column may stand for its class (macro arow_eq)."""
    words = [c.write[1] for c in cycles if c.write] + list((init or {}).values())
    for w in words:
        for cols in classes.values():
            if len({(w >> c) & 1 for c in cols}) > 1:
                return False
    return True


# ------------------------------------------------------------------ stimulus
def pin_values(c):
    """Pin values (0/1) that cycle c presents."""
    v = {}
    wa, wd, we = (c.write[0], c.write[1], 1) if c.write else (0, 0, 0)
    for i in range(4):
        v[f"WA{i}"] = (wa >> i) & 1
        v[f"RAA{i}"] = ((c.ra or 0) >> i) & 1
        v[f"RAB{i}"] = ((c.rb or 0) >> i) & 1
    for i in range(16):
        v[f"WD{i}"] = (wd >> i) & 1
    v["WE"] = we
    v["REA"] = 1 if c.ra is not None else 0
    v["REB"] = 1 if c.rb is not None else 0
    return v


INPUT_PINS = ([f"WA{i}" for i in range(4)] + [f"WD{i}" for i in range(16)] + ["WE"]
              + [f"RAA{i}" for i in range(4)] + ["REA"] + [f"RAB{i}" for i in range(4)]
              + ["REB"])
OUTPUT_PINS = [f"QA{i}" for i in range(16)] + [f"QB{i}" for i in range(16)]


def fmt(t):
    return f"{t:.4f}n"


def pwl_points(levels, disturb=True):
    """levels: list of (0/1) per cycle -> list of (t_ns, level) with EDGE ramps."""
    pts = [(0.0, levels[0])]
    cur = levels[0]

    def step(t, new):
        nonlocal cur
        if new != cur:
            pts.append((t, cur))
            pts.append((t + EDGE / 0.8, new))  # 10-90 % in EDGE
            cur = new

    for k in range(1, len(levels)):
        if disturb:
            step(t_rise(k - 1) + HOLD, 1 - levels[k - 1])
        step(t_fall(k - 1) + LATE, levels[k])
    if disturb:
        # after the last cycle, disturb once more and settle back
        k = len(levels)
        step(t_rise(k - 1) + HOLD, 1 - levels[k - 1])
        step(t_fall(k - 1) + LATE, levels[k - 1])
    return pts


def sources(cycles, disturb=True, vdd="{vdd}"):
    """ngspice lines: the bench clock and every input pin's PWL source."""
    lines = []
    n = len(cycles)
    clk = [(0.0, 0)]
    for k, c in enumerate(cycles):
        if c.high is not None and k != n - 1:
            raise ValueError("only a schedule's last cycle may have its own high time")
        tr = t_rise(k)
        tf = tr + (TH if c.high is None else c.high)
        clk += [(tr, 0), (tr + EDGE / 0.8, 1), (tf, 1), (tf + EDGE / 0.8, 0)]
    lines.append("* bench clock: 100 ps edges through 100 ohm")
    lines.append("Vclk CLKS 0 pwl(" + " ".join(f"{fmt(t)} {{{l}*vdd}}" for t, l in clk) + ")")
    lines.append("Rclk CLKS CLK 100")
    vals = [pin_values(c) for c in cycles]
    lines.append("* inputs: disturbed at CLK rise + HOLD, set at CLK fall + 100 ps")
    for p in INPUT_PINS:
        pts = pwl_points([v[p] for v in vals], disturb)
        if len(pts) == 1:
            lines.append(f"V{p} {p} 0 {{{pts[0][1]}*vdd}}")
        else:
            lines.append(f"V{p} {p} 0 pwl(" + " ".join(f"{fmt(t)} {{{l}*vdd}}" for t, l in pts) + ")")
    return lines


def t_stop(cycles):
    """End of the run: 0.5 ns into the cycle after the last one; with a last cycle of its own
    high time, that cycle's CLK fall."""
    last = cycles[-1]
    if last.high is not None:
        return t_rise(len(cycles) - 1) + last.high
    return t_rise(len(cycles)) + 0.5


# ------------------------------------------------------------------ expectations
def expected_outputs(cycles, init=None):
    """Per cycle, the expected QA and QB words (None where never read yet).

    A read port shows the word it read; a disabled port holds its last word (review R4).
    Reads see the memory as it was before that cycle's write."""
    mem = dict(init or {})
    qa = qb = None
    out = []
    for c in cycles:
        if c.ra is not None:
            qa = mem.get(c.ra)
        if c.rb is not None:
            qb = mem.get(c.rb)
        out.append((qa, qb))
        if c.write:
            mem[c.write[0]] = c.write[1]
    return out


# ------------------------------------------------------------------ waveforms
def read_wrdata(path):
    """Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames.
    Returns (names, columns) with columns[name] = list of floats. Raises on a bad line."""
    with open(path) as f:
        header = f.readline().split()
        if not header:
            raise ValueError(f"{path}: empty header")
        cols = [[] for _ in header]
        for n, line in enumerate(f, 2):
            parts = line.split()
            if not parts:
                continue
            if len(parts) != len(header):
                raise ValueError(f"{path}:{n}: {len(parts)} fields, expected {len(header)}")
            for i, x in enumerate(parts):
                cols[i].append(float(x))
    if not cols[0]:
        raise ValueError(f"{path}: no data rows")
    names = [h.lower() for h in header]
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: a column name appears twice")
    return names, dict(zip(names, cols))


def value_at(t, y, at):
    """Linear interpolation of y(t) at time `at` (t ascending)."""
    lo, hi = 0, len(t) - 1
    if at < t[0] or at > t[-1]:
        raise ValueError(f"time {at} outside the waveform ({t[0]}..{t[-1]})")
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= at:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return y[lo]
    return y[lo] + (y[hi] - y[lo]) * (at - t[lo]) / (t[hi] - t[lo])


def crossings(t, y, level, t_from, t_to):
    """Times at which y crosses `level` within [t_from, t_to] (linear interpolation)."""
    out = []
    for i in range(1, len(t)):
        if t[i] < t_from or t[i - 1] > t_to:
            continue
        a, b = y[i - 1] - level, y[i] - level
        if (a < 0 <= b) or (a >= 0 > b):
            tc = t[i - 1] + (t[i] - t[i - 1]) * (-a) / (b - a) if b != a else t[i]
            if t_from <= tc <= t_to:
                out.append(tc)
    return out


def edges(t, y, level, t_from, t_to, rising=None):
    """Crossings of `level` within [t_from, t_to] in one direction: rising=True keeps those
    where y goes from below to at-or-above the level, False those going the other way, None
    both (as crossings())."""
    out = []
    for i in range(1, len(t)):
        if t[i] < t_from or t[i - 1] > t_to:
            continue
        a, b = y[i - 1] - level, y[i] - level
        up = a < 0 <= b
        down = a >= 0 > b
        if not (up or down) or (rising is True and not up) or (rising is False and not down):
            continue
        tc = t[i - 1] + (t[i] - t[i - 1]) * (-a) / (b - a) if b != a else t[i]
        if t_from <= tc <= t_to:
            out.append(tc)
    return out


def first_edge(t, y, level, t_from, t_to, rising, what):
    """The first crossing of `level` in the given direction within [t_from, t_to]; raises
    ValueError naming `what` when there is none."""
    cr = edges(t, y, level, t_from, t_to, rising)
    if not cr:
        sense = {True: "rise through", False: "fall through", None: "cross"}[rising]
        raise ValueError(f"{what} does not {sense} {level:.4g} V between "
                         f"{t_from * 1e9:.3f} and {t_to * 1e9:.3f} ns")
    return cr[0]


def window(t, y, t_from, t_to, what):
    """The samples of y with t_from <= t <= t_to; raises ValueError when there are none."""
    pts = [v for tt, v in zip(t, y) if t_from <= tt <= t_to]
    if not pts:
        raise ValueError(f"{what}: no samples between {t_from * 1e9:.3f} and {t_to * 1e9:.3f} ns")
    return pts


def column(col, name):
    """The waveform `name` of a wrdata file; raises ValueError naming it when it is missing."""
    if name not in col:
        raise ValueError(f"the waveform file has no column {name}")
    return col[name]


def figure(name, value):
    """Prints a figure as signoff reads it: `name = number`."""
    if value is None or (isinstance(value, float) and (math.isnan(value) or math.isinf(value))):
        raise ValueError(f"figure {name} has no value")
    print(f"{name} = {value:.6g}")
