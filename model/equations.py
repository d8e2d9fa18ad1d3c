"""AROW read-path model: the equations.

Read delay, a chain of node equations from RS rising (t = 0 at RS = VDD/2):
  word line   V_RWL(t)                       rf_core's driver into the row's load (simulated)
  LBL         C_L(V_L) dV_L/dt = -I_L(V_RWL(t), V_L)          read stack less keeper
  N           C_N(V_N) dV_N/dt =  I_N(V_L, V_N)               merge NAND output
  GBL         C_G(V_G) dV_G/dt =  I_G(V_N, V_G)               pull-down less rf_rdout
with stage ends: V_L at the NAND trip, V_N at VDD/2, V_G at the latch trip (rf_rdout's sense
inverter), which ends the read.

Leakage droop over an evaluate window T, the word line low:
  C_L(V) dV/dt = -I_L(0, V)                       (leakage of eight cells less the keeper)
and, near VDD, with the keeper's conductance g_k and leakage I_leak:
  dV(T) = I_leak / g_k * (1 - exp(-T g_k / C_L))

Noise margin of a read of 1 (selected cell stores 1, the other seven 0) under a VSS bounce b:
  M = VDD - dV(T) - b (1 - k_VSS) - V_trip
  V_trip = V_trip0 - s_n dVt_n + s_p dVt_p         (NAND's LBLA-gated NMOS and PMOS)
  I_leak = I_one e^(-dVt_data0 / nU_T) + sum_i=1..7 I_cell e^(-dVt_sel,i / nU_T)
with dVt ~ N(0, A_VT / sqrt(W L)) (the kit's mismatch parameters), and the false-read
probability P(M < 0).  Far out, P rests on the Gaussian tail of the trip alone, which no
mismatch model holds beyond a few sigma: the figures that stand are the trip's margin in sigma,
(V_LBL - V_trip0) / sigma_trip, and the bound that a count of samples gives,
  P < p_u, with P(k or fewer in n | p_u) = 1 - confidence (one-sided Clopper-Pearson),
which for no false read in n samples is 1 - (1 - confidence)^(1/n), about 3 / n at 95 %.
"""
import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import RegularGridInterpolator
from scipy.special import betaincinv, log_ndtr


class ModelError(Exception):
    pass


REQUIRED = {
    "vdd": (), "v_lbl": ("n",), "v_rwl": ("g",), "i_dis": ("g", "n"), "i_keep": ("n",),
    "i_dis_one": ("g", "n"), "v_sub": ("s",), "i_sub": ("s",), "v_n": ("n",),
    "i_nand": ("n", "n"), "v_gbl": ("n",), "i_gbl": ("n", "n"), "ng_gbl": ("n",),
    "v_trip_in": ("t",), "n_trip": (3, "t"), "trip_offset": (), "c_lbl": ("n",),
    "c_n": ("n",), "c_gbl": ("n",), "t_rwl": ("w",), "v_rwl_t": ("w",),
}


def check(p):
    """Every parameter present, finite, of the right shape; the grids rising."""
    sizes = {}
    for k, shape in REQUIRED.items():
        if k not in p:
            raise ModelError("characterisation data missing: %s" % k)
        a = np.asarray(p[k], dtype=float)
        if not np.all(np.isfinite(a)):
            raise ModelError("characterisation data not finite: %s" % k)
        if a.ndim != len(shape):
            raise ModelError("characterisation data %s has %d dimensions, expected %d"
                             % (k, a.ndim, len(shape)))
        for dim, s in zip(a.shape, shape):
            if isinstance(s, int):
                if dim != s:
                    raise ModelError("characterisation data %s: size %d, expected %d"
                                     % (k, dim, s))
            elif sizes.setdefault(s, dim) != dim:
                raise ModelError("characterisation data %s: size %d disagrees with %d"
                                 % (k, dim, sizes[s]))
    for k in ("v_lbl", "v_rwl", "v_sub", "v_n", "v_gbl", "v_trip_in", "t_rwl"):
        if np.any(np.diff(p[k]) <= 0):
            raise ModelError("characterisation grid %s is not rising" % k)
    for k in ("c_lbl", "c_n", "c_gbl"):
        if np.any(np.asarray(p[k]) <= 0):
            raise ModelError("capacitance %s not positive" % k)
    if p["vdd"] <= 0:
        raise ModelError("vdd not positive")


class Table:
    """Linear interpolation on a rising grid (1 or 2 axes), inputs held to the grid."""

    def __init__(self, axes, values):
        self.axes = [np.asarray(a, dtype=float) for a in axes]
        self.f = RegularGridInterpolator(self.axes, np.asarray(values, dtype=float))

    def __call__(self, *x):
        x = [np.clip(v, a[0], a[-1]) for v, a in zip(x, self.axes)]
        return self.f(np.array(x, dtype=float).T)


def crossing(t, y, level, rising):
    s = (np.asarray(y) - level) * (1 if rising else -1)
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    if len(idx) == 0:
        return None
    i = idx[0]
    return t[i] + (t[i + 1] - t[i]) * (-s[i]) / (s[i + 1] - s[i])


def first_zero(x, y):
    """x where y first changes sign (linear interpolation)."""
    y = np.asarray(y, dtype=float)
    idx = np.nonzero(np.sign(y[:-1]) * np.sign(y[1:]) <= 0)[0]
    idx = [i for i in idx if y[i] != 0 or i == 0]
    if not idx:
        raise ModelError("no trip found")
    i = idx[0]
    if y[i] == y[i + 1]:
        return float(x[i])
    return float(x[i] + (x[i + 1] - x[i]) * (-y[i]) / (y[i + 1] - y[i]))


def trips(p):
    """NAND trip (LBLA at which the free NAND's N is VDD/2), its sensitivities to a gate
    offset on the NMOS and PMOS (V/V), and the latch trip (GBL at which rf_rdout's sense
    inverter is at VDD/2)."""
    vdd = p["vdd"]
    x = p["v_trip_in"]
    tr = [first_zero(x, vdd / 2 - np.asarray(n)) for n in p["n_trip"]]
    off = p["trip_offset"]
    latch = first_zero(p["v_gbl"], vdd / 2 - np.asarray(p["ng_gbl"]))
    return {"nand": tr[0], "s_n": (tr[1] - tr[0]) / off, "s_p": (tr[2] - tr[0]) / off,
            "latch": latch}


def read(p, t_end=None, max_step=5e-12):
    """Integrate the chain LBL -> N -> GBL; stage times in s from RS at VDD/2."""
    check(p)
    vdd = p["vdd"]
    tr = trips(p)
    i_l = Table([p["v_rwl"], p["v_lbl"]], p["i_dis"])
    i_n = Table([p["v_lbl"], p["v_n"]], p["i_nand"])
    i_g = Table([p["v_n"], p["v_gbl"]], p["i_gbl"])
    c_l = Table([p["v_lbl"]], p["c_lbl"])
    c_n = Table([p["v_n"]], p["c_n"])
    c_g = Table([p["v_gbl"]], p["c_gbl"])
    tw, vw = np.asarray(p["t_rwl"]), np.asarray(p["v_rwl_t"])
    if t_end is None:
        t_end = tw[-1]
    # N starts low (LBL at VDD holds the NAND's output at VSS)
    vn0 = 0.0
    t0 = max(tw[0], -0.2e-9)

    def f(t, y):
        vr = np.interp(t, tw, vw)
        return [-i_l(vr, y[0])[0] / c_l(y[0])[0],
                i_n(y[0], y[1])[0] / c_n(y[1])[0],
                i_g(y[1], y[2])[0] / c_g(y[2])[0]]

    def ev(level, k):
        def e(t, y):
            return y[k] - level
        e.terminal = False
        return e
    e_l, e_n, e_g = ev(tr["nand"], 0), ev(vdd / 2, 1), ev(tr["latch"], 2)
    e_g.terminal = True
    e_g.direction = -1
    sol = solve_ivp(f, (t0, t_end), [vdd, vn0, vdd], method="LSODA", max_step=max_step,
                    events=[e_l, e_n, e_g], rtol=1e-6, atol=1e-9, dense_output=False)
    if sol.status < 0:
        raise ModelError("integration failed: %s" % sol.message)
    t_l, t_n, t_g = (sol.t_events[k][0] if len(sol.t_events[k]) else None for k in range(3))
    t_w = crossing(tw, vw, vdd / 2, True)
    out = {"t_rwl": t_w, "t_lbl": t_l, "t_n": t_n, "t_gbl": t_g, "trips": tr,
           "t": sol.t, "v_lbl": sol.y[0], "v_n": sol.y[1], "v_gbl": sol.y[2]}
    if t_g is None:
        raise ModelError("GBL does not reach the latch trip within %.2f ns" % (t_end * 1e9))
    return out


def droop(p, window=20e-9):
    """LBL droop (V) over the window with the word line low, every cell storing 0: the
    integrated node equation, and the keeper-less bound I_leak T / C_L."""
    check(p)
    vdd = p["vdd"]
    i_l = Table([p["v_rwl"], p["v_lbl"]], p["i_dis"])
    c_l = Table([p["v_lbl"]], p["c_lbl"])
    sol = solve_ivp(lambda t, y: [-i_l(0.0, y[0])[0] / c_l(y[0])[0]], (0, window), [vdd],
                    method="LSODA", rtol=1e-9, atol=1e-12, max_step=window / 50)
    if sol.status < 0:
        raise ModelError("droop integration failed: %s" % sol.message)
    leak = leakage(p)
    return {"droop": vdd - float(np.min(sol.y[0])),
            "droop_no_keeper": leak["cell0"] * 8 * window / c_l(vdd)[0]}


def leakage(p):
    """At LBL = VDD: one cell storing 0 with its word line low, the selected cell storing 1
    under the boost's peak, and the keeper's conductance."""
    v = np.asarray(p["v_lbl"])
    ik = np.asarray(p["i_keep"])
    vpk = float(np.max(p["v_rwl_t"]))
    i_one = Table([p["v_rwl"], p["v_lbl"]], p["i_dis_one"])
    g_k = (ik[-2] - ik[-1]) / (v[-1] - v[-2])
    # the stack table includes the keeper (zero at VDD); the leak is what LBL loses at VDD
    cell0 = max(float(p["i_dis"][0][-1]) + float(ik[-1]), 0.0) / 8
    one = max(float(i_one(vpk, v[-1])[0]) + float(ik[-1]), 0.0)
    return {"cell0": cell0, "one": one, "g_k": g_k, "v_peak": vpk}


def slope(p):
    """Subthreshold n U_T (V per e-fold) of the read stack, from its current over the word
    line between 0.2 V and 0.3 V (below, the junction and gate leakage floor holds it)."""
    x, i = np.asarray(p["v_sub"]), np.asarray(p["i_sub"])
    m = (x >= 0.2 - 1e-9) & (x <= 0.3 + 1e-9) & (i > 0)
    if m.sum() < 3:
        raise ModelError("too few subthreshold points")
    k = np.polyfit(x[m], np.log(i[m]), 1)[0]
    if k <= 0:
        raise ModelError("subthreshold current does not rise with the word line")
    return 1.0 / k


def droop_rc(i_leak, g_k, c, window):
    """C dV/dt = I_leak - g_k dV: the droop after `window` (V)."""
    return i_leak / g_k * -np.expm1(-window * g_k / c)


def margin_samples(n, rng, m):
    """n samples of the droop term (V) in the read of 1 and the wholly unselected segment,
    the larger of the two; m holds the model's mismatch and leakage figures."""
    dvt_d0 = rng.standard_normal(n) * m["sig_data"]
    dvt_sel = rng.standard_normal((n, 8)) * m["sig_sel"]
    nut = m["n_ut"]
    # read of 1: cell 0 selected and storing 1, cells 1..7 storing 0
    i1 = m["i_one"] * np.exp(-dvt_d0 / nut) + m["i_cell0"] * np.exp(-dvt_sel[:, 1:] / nut).sum(1)
    # unselected segment: all eight storing 0
    i0 = m["i_cell0"] * np.exp(-dvt_sel / nut).sum(1)
    dv = droop_rc(np.maximum(i1, i0), m["g_k"], m["c_l"], m["window"])
    return dv


def count_bound(count, n, confidence=0.95):
    """One-sided upper bound on a probability from `count` events in `n` samples, at
    `confidence` (Clopper-Pearson): the p at which `count` or fewer occur with probability
    1 - confidence.  With no event, 1 - (1 - confidence)^(1/n)."""
    if n < 1 or count < 0 or count > n or not 0 < confidence < 1:
        raise ModelError("count bound of %s in %s at %s" % (count, n, confidence))
    if count == n:
        return 1.0
    if count == 0:
        return float(-np.expm1(np.log1p(-confidence) / n))
    return float(betaincinv(count + 1, n - count, confidence))


def false_read(n, seed, m, chunk=1_000_000):
    """Monte Carlo of the noise margin.  The droop's mismatch (log-normal leakage) is sampled;
    the NAND trip, linear in its devices' offsets, is Gaussian with sigma_trip, and for each
    sample its probability of lying above the LBL is taken exactly (Phi), so the mean over
    samples estimates P(M < 0) below any count that a run could reach, as far as the trip is
    Gaussian that far out (many sigma: no figure); the samples' own M (with a drawn trip) are
    counted too, and give the count bound, which needs the Gaussian only out to about
    -Phi^-1(bound)."""
    rng = np.random.default_rng(seed)
    s_trip = np.hypot(m["s_n"] * m["sig_nand_n"], m["s_p"] * m["sig_nand_p"])
    done, count, m_min, top_min = 0, 0, np.inf, np.inf
    # running sums of exp(log P_i - lmax) and of its square
    lmax, s1, s2 = -np.inf, 0.0, 0.0
    while done < n:
        k = min(chunk, n - done)
        dv = margin_samples(k, rng, m)
        top = m["vdd"] - dv - m["bounce"] * (1 - m["k_vss"])
        trip = m["trip0"] + s_trip * rng.standard_normal(k)
        count += int(np.sum(top - trip < 0))
        m_min = min(m_min, float(np.min(top - trip)))
        top_min = min(top_min, float(np.min(top)))
        # log P(trip > top | droop) for each sample
        lg = log_ndtr(-(top - m["trip0"]) / s_trip)
        new = max(lmax, float(lg.max()))
        scale = np.exp(lmax - new) if np.isfinite(lmax) else 0.0
        w = np.exp(lg - new)
        s1 = s1 * scale + float(w.sum())
        s2 = s2 * scale * scale + float((w * w).sum())
        lmax = new
        done += k
    mean = s1 / n
    log_p = lmax + np.log(mean)
    var = max(s2 / n - mean * mean, 0.0)
    # standard error of the mean of the conditional probabilities, relative
    rel_se = np.sqrt(var / (n - 1)) / mean if n > 1 else np.inf
    nominal = m["vdd"] - m["bounce"] * (1 - m["k_vss"]) - m["trip0"]
    return {"log10_p": log_p / np.log(10), "rel_se": rel_se, "count": count, "n": n,
            "margin_min": m_min, "sigma_trip": s_trip, "top_min": top_min,
            "margin_nominal": nominal,
            # the trip's margin in sigma: nominal, and from the lowest LBL level of the
            # samples (the largest droop) to the trip's nominal level
            "sigma_nominal": nominal / s_trip,
            "sigma_min": (top_min - m["trip0"]) / s_trip,
            "count_bound": count_bound(count, n)}
