#!/usr/bin/env python3
"""Command bench `model` of signoff/arow.toml: the read-path model against the extracted segment."""
import json
import os
import re
import sys

try:
    import numpy as np
    from scipy.stats import norm
except ImportError as e:
    print("model: ERROR: %s; the model needs numpy and scipy (Debian: python3-numpy "
          "python3-scipy)" % e, file=sys.stderr)
    sys.exit(2)

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import characterise as ch  # noqa: E402
import equations as eq  # noqa: E402
import netlist as nl  # noqa: E402

# the specification's bounce: 150 mV peak on both rails, 100 ps edges
BOUNCE = 0.150
BOUNCE_EDGE = 100e-12
# evaluate window of the droop row and the longest high phase
WINDOW = 20e-9
MC_SAMPLES = 200_000
MC_SEED = 1


def kit_mismatch():
    """A_VT (V um) of the four MOS kinds from the kit's ngspice mismatch parameters."""
    base = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                        "ngspice", "models")
    out = {}
    for f in ("sg13g2_moslv_mismatch.lib", "sg13g2_moshv_mismatch.lib"):
        path = os.path.join(base, f)
        if not os.path.isfile(path):
            raise eq.ModelError("kit mismatch file missing: %s" % path)
        for m in re.finditer(r"^\.param\s+sg13g2_(\w+?)_delvto_mm\s*=\s*([0-9.eE+-]+)",
                             open(path).read(), re.M):
            out["sg13_" + m.group(1)] = float(m.group(2))
    for k in ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos"):
        if k not in out:
            raise eq.ModelError("no delvto mismatch parameter for %s in the kit" % k)
    return out


def sigma_vt(avt, devs):
    """Threshold sigma (V) of one device (its fingers summed) from the kit's A_VT."""
    w = sum(d["w"] for d in devs)
    l = devs[0]["l"]
    return avt[devs[0]["model"]] / np.sqrt(w * l * 1e12)


def mc_inputs(p, devs, body, avt):
    r = nl.roles(devs)
    tr = eq.trips(p)
    lk = eq.leakage(p)
    c_l = float(np.interp(p["vdd"], p["v_lbl"], p["c_lbl"]))
    to_vss = nl.wire_caps(body, "LBLA").get("VSS", 0.0)
    return {
        "vdd": p["vdd"], "trip0": tr["nand"], "s_n": tr["s_n"], "s_p": tr["s_p"],
        "sig_nand_n": sigma_vt(avt, r["nand_n"]), "sig_nand_p": sigma_vt(avt, r["nand_p"]),
        "sig_data": sigma_vt(avt, [r["data"][0]]), "sig_sel": sigma_vt(avt, [r["select"][0]]),
        "n_ut": eq.slope(p), "i_one": lk["one"], "i_cell0": lk["cell0"], "g_k": lk["g_k"],
        "c_l": c_l, "window": WINDOW, "bounce": BOUNCE, "k_vss": to_vss / c_l,
    }


def figure(name, value):
    if value is None or not np.isfinite(value):
        raise eq.ModelError("figure %s has no value" % name)
    print("%s = %.6g" % (name, value))


def main():
    env = {}
    for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not os.environ.get(k):
            raise eq.ModelError("%s is not set (the bench runs under signoff)" % k)
        env[k] = os.environ[k]
    work, header, cells = env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    vdd = float(env["SIGNOFF_VDD"])
    seed = int(os.environ.get("SIGNOFF_SEED") or MC_SEED)
    text = open(cells).read()
    ch.spiceinit(work)

    # characterisation at this corner
    p, devs, body = ch.characterise_dc(work, header, cells, text, vdd)
    ports, _ = nl.subckt(text, "rf_core")
    t_w, v_w = ch.word_line(work, header, cells, ports, vdd)
    p["t_rwl"], p["v_rwl_t"] = t_w, v_w
    np.savez(os.path.join(work, "model_params.npz"), **{k: np.asarray(v) for k, v in p.items()})

    # the model's read
    m = eq.read(p)
    tr = m["trips"]
    # the simulated read of the extracted segment
    t, s = ch.segment_read(work, header, cells, ports, vdd)
    sim = {"t_rwl": ch.crossing(t, s["rwl"], vdd / 2, True),
           "t_lbl": ch.crossing(t, s["lbl"], tr["nand"], False),
           "t_n": ch.crossing(t, s["n"], vdd / 2, True),
           "t_gbl": ch.crossing(t, s["gbl"], tr["latch"], False)}
    err = abs(m["t_gbl"] - sim["t_gbl"]) / sim["t_gbl"] * 100

    # droop and the noise margin's Monte Carlo
    dr = eq.droop(p, WINDOW)
    mi = mc_inputs(p, devs, body, kit_mismatch())
    with open(os.path.join(work, "model_mc.json"), "w") as f:
        json.dump(dict(mi, corner=os.environ.get("SIGNOFF_CORNER", "")), f, indent=1)
    fr = eq.false_read(MC_SAMPLES, seed, mi)
    log10_up = fr["log10_p"] + np.log10(1 + 2 * fr["rel_se"])
    rate = 10 ** max(log10_up, -300.0)

    figure("delay_error_pct", err)
    figure("delay_model_ns", m["t_gbl"] * 1e9)
    figure("delay_sim_ns", sim["t_gbl"] * 1e9)
    for k in ("t_rwl", "t_lbl", "t_n"):
        figure(k + "_model_ns", m[k] * 1e9)
        figure(k + "_sim_ns", sim[k] * 1e9)
    # the NAND and pull-down stage: LBL at the NAND trip to GBL at the latch trip
    figure("t_nand_gbl_model_ns", (m["t_gbl"] - m["t_lbl"]) * 1e9)
    figure("t_nand_gbl_sim_ns", (sim["t_gbl"] - sim["t_lbl"]) * 1e9)
    figure("nand_trip_v", tr["nand"])
    figure("latch_trip_v", tr["latch"])
    figure("rwl_peak_v", float(np.max(v_w)))
    figure("i_stack_ua", float(eq.Table([p["v_rwl"], p["v_lbl"]], p["i_dis"])(
        float(np.max(v_w)), vdd)[0]) * 1e6)
    figure("i_keep_max_ua", float(np.max(p["i_keep"])) * 1e6)
    figure("c_lbl_ff", mi["c_l"] * 1e15)
    figure("c_n_ff", float(np.interp(0, p["v_n"], p["c_n"])) * 1e15)
    figure("c_gbl_ff", float(np.interp(vdd, p["v_gbl"], p["c_gbl"])) * 1e15)
    figure("droop_model_mv", dr["droop"] * 1e3)
    figure("droop_no_keeper_mv", dr["droop_no_keeper"] * 1e3)
    figure("keeper_tau_ns", mi["c_l"] / mi["g_k"] * 1e9)
    figure("margin_mv", fr["margin_nominal"] * 1e3)
    figure("margin_min_mv", fr["margin_min"] * 1e3)
    figure("sigma_trip_mv", fr["sigma_trip"] * 1e3)
    # the trip's margin in sigma: from the lowest LBL level of the samples (the largest
    # droop) to the trip's nominal level, over sigma_trip
    figure("false_read_sigma", fr["sigma_min"])
    # how many times sigma_trip would have to grow for the rate to reach 1e-6
    figure("sigma_scale_at_1e6", fr["margin_nominal"] / fr["sigma_trip"] / -norm.ppf(1e-6))
    figure("mc_samples", fr["n"])
    figure("mc_seed", seed)
    figure("mc_false_reads", fr["count"])
    # what the count of this run's samples bounds, with no Gaussian tail (95 %, one-sided)
    figure("mc_count_bound_95", fr["count_bound"])
    # the Gaussian tail's rate (row false_read_rate): the model's arithmetic, no figure of
    # the circuit that far out; the documents quote false_read_sigma and the count bound
    figure("false_read_log10", log10_up)
    figure("false_read_rate", rate)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ch.SimError, eq.ModelError, nl.NetlistError, OSError, ValueError) as e:
        print("model: ERROR: %s" % e, file=sys.stderr)
        sys.exit(1)
