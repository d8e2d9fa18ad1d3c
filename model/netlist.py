"""rf_core's netlist as the sign-off gives it: its subcircuit text, its devices, and a probe
copy with inner nets brought out as ports."""
import re


class NetlistError(Exception):
    pass


def joined_lines(text):
    """SPICE lines with '+' continuations joined, comments dropped."""
    out = []
    for raw in text.splitlines():
        s = raw.rstrip()
        if s.startswith("+"):
            if not out:
                raise NetlistError("continuation with nothing before it")
            out[-1] += " " + s[1:].strip()
        elif s.strip() and not s.lstrip().startswith("*"):
            out.append(s.strip())
    return out


def subckt(text, name):
    """(ports, body lines) of subcircuit `name` (case-insensitive)."""
    lines = joined_lines(text)
    body, ports, inside = [], None, False
    for s in lines:
        tok = s.split()
        if tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1].lower() == name.lower():
            ports = [t for t in tok[2:] if "=" not in t]
            inside = True
            continue
        if inside and tok[0].lower() == ".ends":
            return ports, body
        if inside:
            body.append(s)
    raise NetlistError("subcircuit %s not found or without .ends" % name)


MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


def param(tok, key):
    for t in tok:
        if t.lower().startswith(key + "="):
            return parse_si(t.split("=", 1)[1])
    return None


SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def parse_si(s):
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?[a-zA-Z]*", s.strip())
    if not m:
        raise NetlistError("cannot read the number %r" % s)
    return float(m.group(1)) * SI.get((m.group(2) or "").lower(), 1.0)


def devices(body):
    """MOS devices of a flat body: dicts with name, d g s b, model, w, l (m)."""
    out = []
    for s in body:
        tok = s.split()
        if tok[0][0].lower() != "x":
            continue
        pos = [t for t in tok[1:] if "=" not in t]
        if len(pos) >= 5 and pos[4].lower() in MOS:
            out.append({"name": tok[0], "d": pos[0], "g": pos[1], "s": pos[2], "b": pos[3],
                        "model": pos[4].lower(), "w": param(tok, "w"), "l": param(tok, "l"),
                        "line": s})
    return out


def require_flat(body):
    """The extraction is flat: every instance is a kit device or capacitor."""
    for s in body:
        tok = s.split()
        if tok[0][0].lower() == "x":
            pos = [t for t in tok[1:] if "=" not in t]
            if pos[-1].lower() not in MOS and pos[-1].lower() != "cparasitic":
                raise NetlistError("rf_core is not flat (instance %s of %s): the model reads "
                                   "the extracted segment" % (tok[0], pos[-1]))


def wire_caps(body, net):
    """{other net: F} of the extracted wiring capacitors on `net`."""
    out = {}
    for s in body:
        tok = s.split()
        if tok[0][0].lower() != "c" or len(tok) < 4:
            continue
        a, b = tok[1], tok[2]
        if net not in (a, b):
            continue
        other = b if a == net else a
        out[other] = out.get(other, 0.0) + parse_si(tok[3])
    return out


def find_one(devs, what, pred):
    hit = [d for d in devs if pred(d)]
    if not hit:
        raise NetlistError("no %s in rf_core" % what)
    return hit


def roles(devs):
    """The devices the model names: read-selects and data NMOS of port A, the keeper, the
    merge NAND's LBLA-gated NMOS and PMOS (fingers of one device are listed together)."""
    def on(d, n):
        return n in (d["d"], d["s"])
    sel = find_one(devs, "port-A read-select", lambda d: d["model"] == "sg13_hv_nmos"
                   and on(d, "LBLA") and re.fullmatch(r"RWLA\d", d["g"]))
    data = find_one(devs, "port-A data NMOS", lambda d: d["model"] == "sg13_lv_nmos"
                    and re.fullmatch(r"xc\d_qb", d["g"])
                    and (re.fullmatch(r"xc\d_sa", d["d"]) or re.fullmatch(r"xc\d_sa", d["s"])))
    keeper = find_one(devs, "LBL keeper", lambda d: d["model"] == "sg13_hv_pmos"
                      and d["g"] == "xpre_kb" and on(d, "LBLA"))
    nand_n = find_one(devs, "merge NMOS on LBLA", lambda d: d["model"] == "sg13_lv_nmos"
                      and d["g"] == "LBLA" and (on(d, "xmrg_n") or on(d, "xmrg_nx")))
    nand_p = find_one(devs, "merge PMOS on LBLA", lambda d: d["model"] == "sg13_lv_pmos"
                      and d["g"] == "LBLA" and on(d, "xmrg_n"))
    if len(sel) != 8 or len(data) != 8:
        raise NetlistError("expected 8 read-selects and 8 data NMOS on port A, found %d and %d"
                           % (len(sel), len(data)))
    return {"select": sel, "data": data, "keeper": keeper, "nand_n": nand_n, "nand_p": nand_p}


def probe(ports, body, devs):
    """rf_core_probe: rf_core with N (xmrg_n) as port N, the keeper's LBLA terminal as port KD,
    and the gates of the merge's LBLA-gated NMOS and PMOS as ports GN and GP."""
    r = roles(devs)
    swap = {}
    for d in r["keeper"]:
        swap[d["name"]] = ("kd", d)
    for d in r["nand_n"]:
        swap[d["name"]] = ("gn", d)
    for d in r["nand_p"]:
        swap[d["name"]] = ("gp", d)
    out = [".subckt rf_core_probe " + " ".join(ports) + " N KD GN GP"]
    for s in body:
        tok = s.split()
        if tok[0] in swap:
            kind, d = swap[tok[0]]
            pos = [d["d"], d["g"], d["s"], d["b"]]
            if kind == "kd":
                pos = ["KD" if p == "LBLA" and i != 1 else p for i, p in enumerate(pos)]
            else:
                pos[1] = "GN" if kind == "gn" else "GP"
            rest = [t for t in tok[1:] if "=" in t]
            s = " ".join([tok[0]] + pos + [d["model"]] + rest)
        out.append(s)
    # N is an inner net of the extraction: tie it to the new port
    out.append("Rprobe_n N xmrg_n 1e-3")
    out.append(".ends rf_core_probe")
    return "\n".join(out) + "\n"
