#!/usr/bin/env python3
"""Co-simulation of the March C- engine (Icarus through ngspice's d_cosim) with the transistor
macro macro/arow.sp at tt (1.2 V, 27 C), rf_core as its schematic, over words 0 to 3."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
WORK = Path(os.environ.get("COSIM_WORK", ROOT / "build" / "cosim"))
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
VDD = 1.2
PERIOD, HIGH, EDGE = 6.5, 4.0, 0.1
CYCLES = 48                      # reset 2, start 1, 40 operations, 1 to compare, margin

INS = ["CLK"] + [f"QA{i}" for i in range(16)] + [f"QB{i}" for i in range(16)]
MACRO_IN = ([f"WA{i}" for i in range(4)] + [f"WD{i}" for i in range(16)] + ["WE"]
            + [f"RAA{i}" for i in range(4)] + ["REA"] + [f"RAB{i}" for i in range(4)] + ["REB"])
REPORT = (["busy", "done", "fail"] + [f"fail_addr{i}" for i in range(4)]
          + [f"fail_port{i}" for i in range(2)] + [f"fail_elem{i}" for i in range(3)])
OUTS = MACRO_IN + REPORT
PINS = (["CLK"] + MACRO_IN + [f"QA{i}" for i in range(16)] + [f"QB{i}" for i in range(16)]
        + ["VDD", "0"])


def fail(msg):
    print(f"cosim: {msg}", file=sys.stderr)
    sys.exit(1)


def main():
    # a shorter run (--cycles N) only checks that the deck runs
    cycles = int(sys.argv[sys.argv.index("--cycles") + 1]) if "--cycles" in sys.argv else CYCLES
    T_END = 2.5 + cycles * PERIOD
    WORK.mkdir(parents=True, exist_ok=True)
    # the engine for d_cosim
    vvp = WORK / "arow_bist_cosim.vvp"
    r = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "rtl/arow_bist.sv"),
                        str(ROOT / "rtl/cosim/arow_bist_cosim.sv")], capture_output=True, text=True)
    if r.returncode:
        fail("iverilog: " + r.stderr)

    # the macro's levels above, with the project's root in their includes
    for name in ("arow.sp", "rf_col.sp", "rf_replica.sp", "rf_wldrv_rep.sp"):
        src = ROOT / "macro" / name
        if src.exists():
            (WORK / name).write_text(src.read_text().replace("$ROOT/macro/", f"{WORK}/"))

    # every cell from a defined state, as the checker bench starts them (rf_core's cells by
    # their schematic names)
    ics = [l for l in (ROOT / "benches/checker.sp").read_text().splitlines() if l.startswith(".ic")]
    if len(ics) != 256:
        fail("the checker bench's 256 cell states were not found")
    ics = [re.sub(r"\.xcore\.xc(\d)_(qb?)\)", r".xcore.xc\1.\2)", l) for l in ics]

    models = PDK / "libs.tech/ngspice/models"
    cells = sorted(str(p) for p in (ROOT / "cells").glob("rf_*.sp"))
    deck = [
        "AROW March C- co-simulation: the engine in Icarus (d_cosim), the transistor macro at tt",
        f".lib {models}/cornerMOSlv.lib mos_tt",
        f".lib {models}/cornerMOShv.lib mos_tt",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        f".lib {models}/cornerHBT.lib hbt_typ",
        f".lib {models}/cornerDIO.lib dio_tt",
        f".include {PDK}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        *[f".include {c}" for c in cells],
        f".include {WORK}/arow.sp",
        ".temp 27",
        f".param vdd={VDD}",
        "Vdd VDD 0 {vdd}",
        "Xdut " + " ".join(PINS) + " arow",
        "* the user's load on each output: 5 fF",
        *[f"Xl_{q} {q} 0 cparasitic c=5f" for q in INS[1:]],
        "* bench clock: 100 ps edges through 100 ohm, high 4.0 ns and low 2.5 ns at 50 %",
        f"Vclk CLKS 0 pulse(0 {{vdd}} 2.45n {EDGE}n {EDGE}n {HIGH - EDGE}n {PERIOD}n)",
        "Rclk CLKS CLK 100",
        "* the engine: CLK and Q through threshold bridges at half the supply, its outputs",
        "* through 100 ps drivers 100 ps after its clock edge (XSPICE defaults to 1 ns delays)",
        f".model adc_h adc_bridge(in_low={0.5 * VDD - 0.01:.3f} in_high={0.5 * VDD + 0.01:.3f}"
        " rise_delay=1e-12 fall_delay=1e-12)",
        f".model dac_v dac_bridge(out_low=0 out_high={VDD} out_undef={0.5 * VDD} t_rise=100p t_fall=100p)",
        # ngspice lowers the case of the model line: the compiled engine by its lower-case
        # name, relative to the run folder
        f".model engine d_cosim delay=100p simulation=\"ivlng\" sim_args=[\"{vvp.name}\"]",
        "Aadc [" + " ".join(INS) + "] [" + " ".join("d_" + n for n in INS) + "] adc_h",
        "Aeng [" + " ".join("d_" + n for n in INS) + "] [" + " ".join("d_" + n for n in OUTS) + "] engine",
        "Adac [" + " ".join("d_" + n for n in OUTS) + "] [" + " ".join(OUTS) + "] dac_v",
        *[f"Rl_{n} {n} 0 1e9" for n in REPORT],
        *ics,
        ".options method=gear reltol=1e-3 klu vntol=1e-4 abstol=1e-10",
        ".save v(CLK) " + " ".join(f"v({n})" for n in ["WE", "REA", "REB", "RAA0", "RAA1", "QA0", "QB0"] + REPORT),
        f".tran 200p {T_END:.4f}n uic",
        ".control",
        "run",
        *[f"meas tran {n}_v find v({n}) at={T_END - 0.5:.4f}n" for n in REPORT],
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata cosim.dat v(CLK) " + " ".join(f"v({n})" for n in ["WE", "REA", "REB", "QA0", "QB0", "done", "fail"]),
        ".endc",
        ".end",
    ]
    (WORK / "cosim.sp").write_text("\n".join(deck) + "\n")
    (WORK / ".spiceinit").write_text(
        "set num_threads=1\n"
        + "".join(f"osdi '{PDK}/libs.tech/ngspice/osdi/{o}.osdi'\n"
                  for o in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")))

    log = WORK / "cosim.log"
    with open(log, "w") as f:
        r = subprocess.run(["ngspice", "-b", "cosim.sp"], cwd=WORK, stdout=f, stderr=subprocess.STDOUT)
    text = log.read_text()
    if r.returncode:
        fail(f"ngspice stopped (exit {r.returncode}); see {log}")
    vals = {}
    for n in REPORT:
        m = re.search(rf"^{n}_v\s*=\s*([-+0-9.eE]+)", text, re.M)
        if not m:
            fail(f"no value of {n} in {log}")
        v = float(m.group(1))
        if not (v < 0.2 * VDD or v > 0.8 * VDD):
            fail(f"{n} is {v} V at the end, neither low nor high")
        vals[n] = int(v > 0.5 * VDD)
    for line in text.splitlines():
        if line.startswith("cosim:"):
            print(line)
    addr = sum(vals[f"fail_addr{i}"] << i for i in range(4))
    port = sum(vals[f"fail_port{i}"] << i for i in range(2))
    elem = sum(vals[f"fail_elem{i}"] << i for i in range(3))
    print(f"cosim_done = {vals['done']}")
    print(f"cosim_fail = {vals['fail']}")
    print(f"cosim_fail_addr = {addr}")
    print(f"cosim_fail_port = {port}")
    print(f"cosim_fail_elem = {elem}")
    if cycles == CYCLES:
        sys.exit(0 if vals["done"] == 1 and vals["fail"] == 0 else 1)


if __name__ == "__main__":
    main()
