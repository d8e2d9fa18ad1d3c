#!/usr/bin/env python3
"""AROW hvcheck: every device with a terminal on a boosted net must be sg13_hv.

Command bench of signoff (runs at tt, from the project root).  Environment:
SIGNOFF_HEADER (models, corner, {vdd}), SIGNOFF_NETLIST (the listed cells' netlists),
SIGNOFF_DIR (work folder), SIGNOFF_VDD.

Step 1: simulate rf_wldrv (from $SIGNOFF_NETLIST) at its 1x design load (26 fF of wire and 16
read stacks, sg13_hv read-select over a conducting sg13_lv data NMOS) through one read cycle
(ngspice, batch, one thread, in $SIGNOFF_DIR) and collect every net of the driver, and RWL,
whose peak exceeds VDD + 50 mV: the boosted nets of rf_wldrv.
Step 2: flatten the macro `arow` (macro/arow.sp and what it .includes) with the leaf cells of
$SIGNOFF_NETLIST (cells absent there are read from cells/NAME.sp, as the configuration's
schematic), map the boosted nets of every rf_wldrv instance to the flat nets they are wired to,
and count the devices with any terminal (d, g, s, b) on one that are not sg13_hv.  sg13g2
stdcell instances with a pin on a boosted net count as LV devices.
Prints lv_devices, boosted_nets (flat, in the macro), lv_devices_driver (rf_wldrv alone),
boosted_nets_driver, and lists the offenders.  Exits non-zero if a simulation fails, a file
is missing or a line cannot be parsed.

Usage: python3 benches/hvcheck.py [--macro PATH]   (PATH: another top file, for tests only)
"""
import os
import re
import subprocess
import sys

MARGIN = 0.050          # V above VDD that makes a net boosted
DRIVER = "rf_wldrv"
# the replica's driver: rf_wldrv scaled by macro/gen_macro.py, same nets, so the same boosted nets
SCALED = ("rf_wldrv_rep",)
TOP = "arow"
HV = {"sg13_hv_nmos", "sg13_hv_pmos"}
LV = {"sg13_lv_nmos", "sg13_lv_pmos"}
# kit passives and other non-MOS subcircuits that carry no gate oxide: not counted
PASSIVE = {"cparasitic", "cap_cmim", "cap_rfcmim", "rsil", "rppd", "rhigh", "ptap1",
           "ntap1", "dantenna", "dpantenna"}
STDCELL_PREFIX = "sg13g2_"
MOS_PINS = ("d", "g", "s", "b")


class CheckError(Exception):
    pass


def die(msg):
    print("hvcheck: ERROR: " + msg, file=sys.stderr)
    sys.exit(2)


# ---------------------------------------------------------------- netlist reading
def logical_lines(path, root, seen=None):
    """Yield (file, lineno, text) of one SPICE file and the files it .includes, lower case,
    continuation lines joined, comments and .control blocks dropped."""
    if seen is None:
        seen = set()
    path = os.path.abspath(path)
    if not os.path.isfile(path):
        raise CheckError("file missing: %s" % path)
    if path in seen:
        return
    seen.add(path)
    with open(path) as f:
        raw = f.read().splitlines()
    joined = []
    for n, line in enumerate(raw, 1):
        s = line.rstrip()
        if s.startswith("+"):
            if not joined:
                raise CheckError("%s:%d: continuation with nothing before it" % (path, n))
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + s[1:])
        else:
            joined.append((n, s))
    in_control = False
    for n, s in joined:
        t = s.strip()
        if not t or t.startswith("*"):
            continue
        # inline comments: ';' anywhere, '$' followed by a blank (ngspice)
        t = re.split(r";|\s\$\s|\s\$$", t)[0].strip()
        if not t:
            continue
        low = t.lower()
        if low.startswith(".control"):
            in_control = True
            continue
        if low.startswith(".endc"):
            in_control = False
            continue
        if in_control:
            continue
        if low.startswith(".include") or low.startswith(".inc "):
            parts = t.split(None, 1)
            if len(parts) < 2:
                raise CheckError("%s:%d: .include without a file" % (path, n))
            inc = parts[1].strip().strip("'\"")
            inc = inc.replace("$ROOT", root).replace("${ROOT}", root)
            if not os.path.isabs(inc):
                cand = os.path.join(os.path.dirname(path), inc)
                inc = cand if os.path.isfile(cand) else os.path.join(root, inc)
            for item in logical_lines(inc, root, seen):
                yield item
            continue
        yield (path, n, low)


def read_subckts(paths, root, defs=None):
    """Return {name: (ports, [element tuples])}.  Elements: ('x', name, nodes, subckt) or
    ('m', name, nodes, model) or ('other', name, nodes)."""
    if defs is None:
        defs = {}
    for p in paths:
        cur = None
        for (f, n, t) in logical_lines(p, root):
            tok = t.split()
            head = tok[0]
            if head == ".subckt":
                if len(tok) < 2:
                    raise CheckError("%s:%d: .subckt without a name" % (f, n))
                ports = [x for x in tok[2:] if "=" not in x and x != "params:"]
                cur = (tok[1], ports, [])
                continue
            if head == ".ends":
                if cur is None:
                    raise CheckError("%s:%d: .ends outside a subcircuit" % (f, n))
                defs[cur[0]] = (cur[1], cur[2])
                cur = None
                continue
            if head.startswith("."):
                continue        # .param .lib .option .end .tran .save .temp ... : no devices
            if cur is None:
                continue        # top-level elements of an included file are not in the macro
            kind = head[0]
            if kind == "x":
                pos = [x for x in tok[1:] if "=" not in x]
                # a token like 'c=26f' ends the node list; so does a split 'w = 1u'
                if "=" in tok:
                    raise CheckError("%s:%d: cannot parse parameters: %s" % (f, n, t))
                if len(pos) < 2:
                    raise CheckError("%s:%d: instance without nodes: %s" % (f, n, t))
                cur[2].append(("x", head, pos[:-1], pos[-1], (f, n)))
            elif kind == "m":
                if len(tok) < 6:
                    raise CheckError("%s:%d: MOS line too short: %s" % (f, n, t))
                cur[2].append(("m", head, tok[1:5], tok[5], (f, n)))
            elif kind in "rclvidbefgh":
                cur[2].append(("other", head, [], None, (f, n)))
            else:
                raise CheckError("%s:%d: unknown element: %s" % (f, n, t))
        if cur is not None:
            raise CheckError("%s: .subckt %s has no .ends" % (p, cur[0]))
    return defs


# ---------------------------------------------------------------- flattening
def flatten(defs, top, ports_map, path, out, stack=()):
    """Append (instance path, kind, model, [flat nets]) for every device under `top`."""
    if top in stack:
        raise CheckError("recursive subcircuit %s" % top)
    ports, elems = defs[top]
    def net(local):
        if local in ("0", "gnd"):
            return "0"
        if local in ports_map:
            return ports_map[local]
        return (path + "." + local) if path else local
    for (kind, name, nodes, model, where) in elems:
        ipath = (path + "." + name) if path else name
        if kind == "other":
            continue
        flat = [net(x) for x in nodes]
        if kind == "m":
            out.append((ipath, "mos", model, flat))
            continue
        sub = model
        if sub in HV or sub in LV:
            if len(flat) != 4:
                raise CheckError("%s:%d: %s needs 4 nodes" % (where[0], where[1], name))
            out.append((ipath, "mos", sub, flat))
        elif sub.startswith(STDCELL_PREFIX):
            out.append((ipath, "stdcell", sub, flat))
        elif sub in PASSIVE:
            continue
        elif sub in defs:
            sports = defs[sub][0]
            if len(sports) != len(flat):
                raise CheckError("%s:%d: %s has %d nodes, %s has %d ports"
                                 % (where[0], where[1], name, len(flat), sub, len(sports)))
            out.append((ipath, "inst", sub, flat))
            flatten(defs, sub, dict(zip(sports, flat)), ipath, out, stack + (top,))
        else:
            raise CheckError("%s:%d: subcircuit %s of %s is defined nowhere"
                             % (where[0], where[1], sub, name))


def offenders(devices, boosted):
    bad = []
    for (ipath, kind, model, flat) in devices:
        if kind == "inst":
            continue
        hit = [n for n in flat if n in boosted]
        if not hit:
            continue
        if kind == "mos" and model in HV:
            continue
        bad.append((ipath, model, sorted(set(hit))))
    return bad


# ---------------------------------------------------------------- step 1: simulation
def boosted_driver_nets(header, netlist, work, vdd):
    deck = os.path.join(work, "hvcheck_drv.sp")
    raw = os.path.join(work, "hvcheck_drv.raw")
    stacks = "\n".join(
        "XH%d LBL RWL S%d VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u\n"
        "XL%d S%d LBL VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"
        % (i, i, i, i) for i in range(16))
    stdcells = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                            "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    if not os.path.isfile(stdcells):
        raise CheckError("the kit's standard-cell netlist is missing: %s" % stdcells)
    with open(deck, "w") as f:
        # RS comes, as in the macro, from the decoder's output stage (sg13g2_buf_4): an ideal
        # source's zero-impedance edge would couple into the driver's inner LV nodes as no
        # decoder can
        f.write("""* hvcheck: rf_wldrv at its 1x load through one read cycle
.include %s
.include %s
.include %s
VSS VSS 0 0
VDD VDD 0 {vdd}
VLBL LBL 0 {vdd}
VRS RSI 0 PWL(0 0 0.5n 0 0.6n {vdd} 4.5n {vdd} 4.6n 0 7.0n 0)
XB RS RSI VDD VSS sg13g2_buf_4
* its clamp reference (rf_wlref), enabled
XR VDD VDD GC VDD VSS rf_wlref
XD RS RWL GC VDD VSS rf_wldrv
XC RWL VSS cparasitic c=26f
%s
.tran 5p 7n
.control
set filetype=ascii
run
write %s
.endc
.end
""" % (header, netlist, stdcells, stacks, raw))
    with open(os.path.join(work, ".spiceinit"), "w") as f:
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        f.write("set num_threads=1\nset ng_nomodcheck\n")
        for o in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
            f.write("osdi %s/ihp-sg13g2/libs.tech/ngspice/osdi/%s\n" % (pdk, o))
    if os.path.exists(raw):
        os.remove(raw)
    log = os.path.join(work, "hvcheck_drv.log")
    with open(log, "w") as lf:
        r = subprocess.run(["ngspice", "-b", deck], cwd=work, stdout=lf, stderr=subprocess.STDOUT)
    text = open(log).read()
    if r.returncode != 0 or not os.path.isfile(raw) or re.search(r"^\s*error", text, re.I | re.M):
        raise CheckError("driver simulation failed (see %s)" % log)
    # parse the ASCII raw file
    lines = open(raw).read().splitlines()
    names, nvars, npts, i = [], None, None, 0
    while i < len(lines):
        l = lines[i]
        if l.startswith("No. Variables:"):
            nvars = int(l.split(":")[1])
        elif l.startswith("No. Points:"):
            npts = int(l.split(":")[1])
        elif l.startswith("Variables:"):
            for k in range(nvars):
                p = lines[i + 1 + k].split()
                names.append((p[1].lower(), p[2].lower()))
            i += nvars
        elif l.startswith("Values:"):
            i += 1
            break
        i += 1
    if not names or npts is None:
        raise CheckError("cannot read %s" % raw)
    vals = []
    for tokens in (x.split() for x in lines[i:]):
        vals.extend(tokens)
    if len(vals) != npts * (nvars + 1):
        raise CheckError("%s: %d values, expected %d" % (raw, len(vals), npts * (nvars + 1)))
    peak = {}
    stride = nvars + 1
    for k, (nm, typ) in enumerate(names):
        if typ != "voltage":
            continue
        col = [float(vals[p * stride + 1 + k].split(",")[0]) for p in range(npts)]
        peak[nm] = max(col)
    local = set()
    report = []
    for nm, pk in sorted(peak.items()):
        m = re.fullmatch(r"v\((.*)\)", nm)
        node = m.group(1) if m else nm
        if node.startswith("xd."):
            loc = node[3:]
        elif node == "rwl":
            loc = "rwl"
        else:
            continue
        if "#" in loc or "." in loc:
            continue            # nets inside the model subcircuits
        if pk > vdd + MARGIN:
            local.add(loc)
            report.append((loc, pk))
    return local, report


# ---------------------------------------------------------------- main
def main():
    root = os.getcwd()
    macro = os.path.join(root, "macro", "arow.sp")
    args = sys.argv[1:]
    if args[:1] == ["--macro"] and len(args) == 2:
        macro = os.path.abspath(args[1])
    elif args:
        die("usage: hvcheck.py [--macro PATH]")
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        work = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as e:
        die("signoff environment incomplete: %s" % e)
    try:
        for p in (header, netlist):
            if not os.path.isfile(p):
                raise CheckError("file missing: %s" % p)
        cells = read_subckts([netlist], root)
        if DRIVER not in cells:
            raise CheckError("%s is not in $SIGNOFF_NETLIST" % DRIVER)
        local, peaks = boosted_driver_nets(header, netlist, work, vdd)
        if "rwl" not in local:
            raise CheckError("RWL never rose above VDD + 50 mV: the driver did not boost")
        print("# boosted nets of %s (peak, V; VDD = %.3f):" % (DRIVER, vdd))
        for loc, pk in peaks:
            print("#   %-6s %.3f" % (loc, pk))
        # the driver alone
        dev = []
        dports = cells[DRIVER][0]
        flatten(cells, DRIVER, {p: p for p in dports}, "", dev)
        bad_drv = offenders(dev, local)
        print("lv_devices_driver = %d" % len(bad_drv))
        print("boosted_nets_driver = %d" % len(local))
        for (ip, model, nets) in bad_drv:
            print("#   offending in %s: %s %s on %s" % (DRIVER, ip, model, ",".join(nets)))
        # the macro
        if not os.path.isfile(macro):
            raise CheckError("macro netlist missing: %s (the macro `%s` with macro/rf_col.sp "
                             "and macro/rf_replica.sp); lv_devices cannot be counted"
                             % (macro, TOP))
        defs = read_subckts([macro], root)
        # leaf cells: $SIGNOFF_NETLIST wins; others from cells/NAME.sp
        defs.update(cells)
        missing = True
        while missing:
            missing = False
            for name, (ports, elems) in list(defs.items()):
                for (kind, iname, nodes, sub, where) in elems:
                    if kind != "x" or sub in defs or sub in HV or sub in LV or \
                            sub in PASSIVE or sub.startswith(STDCELL_PREFIX):
                        continue
                    leaf = os.path.join(root, "cells", sub + ".sp")
                    if not os.path.isfile(leaf):
                        raise CheckError("%s:%d: subcircuit %s is defined nowhere (no %s)"
                                         % (where[0], where[1], sub, leaf))
                    print("# note: %s read from cells/%s.sp (not in $SIGNOFF_NETLIST)" % (sub, sub))
                    read_subckts([leaf], root, defs)
                    missing = True
        if TOP not in defs:
            raise CheckError("no .subckt %s in %s" % (TOP, macro))
        devices = []
        flatten(defs, TOP, {p: p for p in defs[TOP][0]}, "", devices)
        boosted = set()
        ndrv = 0
        for (ipath, kind, model, flat) in devices:
            if kind == "inst" and (model == DRIVER or model in SCALED):
                ndrv += 1
                m = dict(zip(defs[model][0], flat))
                for loc in local:
                    boosted.add(m.get(loc, ipath + "." + loc))
        if ndrv == 0:
            raise CheckError("no %s instance in the macro %s" % (DRIVER, TOP))
        for sup in ("vdd", "vss", "0"):
            if sup in boosted:
                raise CheckError("a boosted net of %s is wired to the supply %s" % (DRIVER, sup))
        bad = offenders(devices, boosted)
        print("# %d %s instances in %s; %d devices flattened" %
              (ndrv, DRIVER, TOP, sum(1 for d in devices if d[1] != "inst")))
        for (ip, model, nets) in bad:
            print("#   offending: %s %s on %s" % (ip, model, ",".join(nets)))
        print("boosted_nets = %d" % len(boosted))
        print("lv_devices = %d" % len(bad))
    except CheckError as e:
        die(str(e))
    return 0


if __name__ == "__main__":
    sys.exit(main())
