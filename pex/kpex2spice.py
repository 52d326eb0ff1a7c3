"""Turn kpex's RC netlist of a block into the extracted view the arquel benches simulate.

    python pex/kpex2spice.py KPEX.spice SCHEMATIC.spice OUT.spice [--cell C] [--report R.json]

The cell is the schematic's first ``.subckt`` (``--cell`` to name another); its pins, in the
schematic's order, are the extracted view's pins. Written for lna_nc first, used for every block
(bypass_sw: sg13_lv_nmos fingers).

kpex (2.5D engine, --mode RC, --blackbox true) writes every MOS *finger* as its own device named
``$N``, with each terminal on its own node of the resistor network (``out.P2.pSD``), the
cap_cmim/rppd/npn13G2 devices kept as kit devices, plus plain R (wire, via, contact) and C
(ground = vss, coupling) elements. This script

1. matches the layout devices and nets to the schematic ones (our own net-graph matching with the
   pins as anchors; kpex's LVS does not combine fingers, so its cross-reference is not used);
2. checks the device parameters against the schematic (MOS: same L, summed W = w*ng*m, and every
   finger of width w/ng; HBT: Nx; rppd: w, l per unit; cap_cmim: w, l per unit) and fails on any
   difference, naming the device. A schematic MOS ``w`` is the total width of its ``ng`` fingers
   (the kit's convention, and the CDL's W), so its W is w*m; each kpex finger is its own device
   of the finger's width;
3. writes each MOS finger as its own instance ``<schematic name>__f<k>`` (k in kpex's device
   order) on its own d/g/s/b nodes of kpex's network, with the schematic's model and parameters
   except ``w=<finger width> ng=1 m=1``, plus kpex's own ``as ad ps pd`` (the layout's shared
   diffusions; the kit models take explicit ones when as > 0). Fingers alternate drain and
   source: each finger's d and s are set by net (and its as/ad, ps/pd swapped with them). The
   other kit devices (npn13G2, rppd, cap_cmim: one layout unit each) keep the schematic's name,
   model and parameters verbatim. No device terminal is merged: the metal between fingers stays;
4. renames the nodes to SPICE-safe names: a node that is a whole net takes the schematic net name
   (so ``v(x1.x)`` still works), the others ``<net>__<kpex suffix>``; zero-ohm resistors join
   their two nodes;
5. merges parallel capacitors between the same two nodes (exact).

Exit 0 on success, 1 with a message naming the device or net on any mismatch.
"""
from __future__ import annotations

import argparse
import hashlib
import json
import re
import sys
from collections import Counter, defaultdict
from pathlib import Path

TERMINALS = {
    "npn13G2": ("c", "b", "e", "sub"),
    "rppd": ("a", "b", "sub"),
    "cap_cmim": ("p", "m"),
    "sg13_hv_pmos": ("d", "g", "s", "b"),
    "sg13_hv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
}
MOS = ("sg13_hv_pmos", "sg13_hv_nmos", "sg13_lv_nmos", "sg13_lv_pmos")
#: terminals that may be exchanged (LVS treats them as swappable)
SWAP = {**{m: ("d", "s") for m in MOS}, "rppd": ("a", "b")}

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "a": 1e-18}


class PexError(RuntimeError):
    pass


def num(s: str) -> float:
    m = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkga])?.*", s.strip().lower())
    if not m:
        raise PexError(f"not a number: {s!r}")
    return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)


def logical_lines(text: str) -> list[str]:
    out: list[str] = []
    for ln in text.splitlines():
        s = ln.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def parse(text: str, name: str):
    """-> (pins, devices[{name, model, nodes{term: node}, params}], elements[(kind, a, b, value)])."""
    pins, devs, els, inside = None, [], [], False
    for ln in logical_lines(text):
        low = ln.lower()
        if low.startswith(".subckt"):
            toks = ln.split()
            if toks[1] != name:
                continue
            pins, inside = toks[2:], True
            continue
        if not inside:
            continue
        if low.startswith(".ends"):
            break
        toks = ln.split()
        c = toks[0][0].upper()
        if c == "X":
            pos = [t for t in toks[1:] if "=" not in t]
            model = pos[-1]
            if model not in TERMINALS:
                raise PexError(f"{toks[0]}: unknown model {model}")
            terms = TERMINALS[model]
            if len(pos) - 1 != len(terms):
                raise PexError(f"{toks[0]}: expected {len(terms)} nodes, got {pos[:-1]}")
            params = dict(t.split("=", 1) for t in toks if "=" in t)
            devs.append({"name": toks[0], "model": model, "nodes": dict(zip(terms, pos[:-1])),
                         "params": params, "line": ln})
        elif c in "RC":
            els.append((c, toks[1], toks[2], toks[3]))
        else:
            raise PexError(f"unexpected line: {ln}")
    if pins is None:
        raise PexError(f"no .subckt {name}")
    return pins, devs, els


def base_net(node: str) -> str:
    """kpex node -> its layout net: ``\\$23.P1.pSD`` -> ``$23``, ``vss.$418.Metal5`` -> ``vss``."""
    return node.replace("\\$", "$").split(".", 1)[0]


# ----------------------------------------------------------------------------------------------
# devices at net level

def dev_key(model: str, p: dict) -> tuple:
    """Parameters that must agree between a schematic and a layout device (per unit)."""
    g = lambda k, d="0": round(num(p.get(k, p.get(k.upper(), d))) * 1e9)  # nm / plain
    if model in MOS:
        return (model, g("l"))
    if model == "npn13G2":
        return (model, int(round(num(p.get("Nx", "1")))))
    if model == "rppd":
        return (model, g("w"), g("l"))
    if model == "cap_cmim":
        return (model, g("w"), g("l"))
    raise PexError(model)


def units(model: str, p: dict) -> int:
    """Parallel copies: m. A MOS ``w`` already counts its ``ng`` fingers (kit convention)."""
    return int(round(num(p.get("m", p.get("M", "1")))))


def canon_nets(model: str, nets: dict) -> tuple:
    """Terminal nets in a canonical order (swappable terminals sorted)."""
    t = list(TERMINALS[model])
    vals = [nets[k] for k in t]
    if model in SWAP:
        i, j = (t.index(k) for k in SWAP[model])
        if str(vals[i]) > str(vals[j]):
            vals[i], vals[j] = vals[j], vals[i]
    return tuple(vals)


def layout_groups(devs):
    """Layout devices grouped into schematic-level devices.

    MOS fingers on the same nets (d/s either way) and L form one device with summed W (like LVS
    combining). Other devices stay single (one layout PCell per schematic unit)."""
    groups = defaultdict(list)
    singles = []
    for d in devs:
        nets = {k: base_net(v) for k, v in d["nodes"].items()}
        d["nets"] = nets
        if d["model"] in MOS:
            groups[(dev_key(d["model"], d["params"]), canon_nets(d["model"], nets))].append(d)
        else:
            singles.append([d])
    out = []
    for (key, _), ds in sorted(groups.items(), key=lambda kv: str(kv[0])):
        w = sum(num(x["params"]["w"]) * units(x["model"], x["params"]) for x in ds)
        out.append({"model": ds[0]["model"], "key": key, "nets": ds[0]["nets"], "w": w, "members": ds})
    for ds in singles:
        d = ds[0]
        out.append({"model": d["model"], "key": dev_key(d["model"], d["params"]), "nets": d["nets"],
                    "w": None, "members": ds})
    return out


def schematic_groups(devs):
    """Schematic devices, MOS on the same nets and L summed (as LVS combines them)."""
    groups = defaultdict(list)
    out = []
    for d in devs:
        d["nets"] = dict(d["nodes"])
        if d["model"] in MOS:
            groups[(dev_key(d["model"], d["params"]), canon_nets(d["model"], d["nets"]))].append(d)
        else:
            out.append({"model": d["model"], "key": dev_key(d["model"], d["params"]), "nets": d["nets"],
                        "w": None, "members": [d]})
    for (key, _), ds in sorted(groups.items(), key=lambda kv: str(kv[0])):
        w = sum(num(x["params"]["w"]) * units(x["model"], x["params"]) for x in ds)
        out.insert(0, {"model": ds[0]["model"], "key": key, "nets": ds[0]["nets"], "w": w, "members": ds})
    return out


def refine(groups, pins, fixed: dict, rounds: int = 8) -> dict:
    """Colour refinement (Weisfeiler-Lehman) of the net graph: net -> colour string."""
    nets = {n for g in groups for n in g["nets"].values()}
    col = {n: (f"pin:{n}" if n in pins else fixed.get(n, "?")) for n in nets}
    # a fixed number of rounds on both graphs, so the colours of the two are comparable
    for _ in range(rounds):
        sig = defaultdict(list)
        for g in groups:
            t = TERMINALS[g["model"]]
            sw = SWAP.get(g["model"], ())
            wkey = None if g["w"] is None else round(g["w"] * 1e9)
            for k in t:
                role = "ds" if k in sw else k
                others = tuple(sorted(("ds" if o in sw else o, col[g["nets"][o]]) for o in t if o != k))
                sig[g["nets"][k]].append((g["key"], wkey, role, others))
        col = {n: col[n] if col[n].startswith("pin:") else
               hashlib.sha1(repr((col[n], sorted(map(str, sig[n])))).encode()).hexdigest()[:16]
               for n in nets}
    return col


def match_nets(lay, sch, pins):
    """Layout net -> schematic net. Refines both graphs together so colours are comparable."""
    fixed_l, fixed_s = {}, {}
    mapping = {p: p for p in pins}
    for _ in range(40):
        cl = refine(lay, pins, fixed_l)
        cs = refine(sch, pins, fixed_s)
        by_l, by_s = defaultdict(list), defaultdict(list)
        for n, c in cl.items():
            by_l[c].append(n)
        for n, c in cs.items():
            by_s[c].append(n)
        progress = False
        for c, ln in by_l.items():
            sn = by_s.get(c, [])
            if len(ln) == 1 and len(sn) == 1 and ln[0] not in mapping:
                mapping[ln[0]] = sn[0]
                fixed_l[ln[0]] = fixed_s[sn[0]] = f"fix:{sn[0]}"
                progress = True
        if not progress:
            # symmetric nets (identical units: each Q2 unit's collector and its own stopper)
            # refine to one colour; they are interchangeable, so pair the first of the
            # smallest such class on both sides and refine again (individualisation)
            amb = sorted((len(ln), c) for c, ln in by_l.items()
                         if len(ln) > 1 and len(by_s.get(c, [])) == len(ln)
                         and not any(n in mapping for n in ln))
            if not amb:
                break
            c = amb[0][1]
            ln, sn = sorted(by_l[c]), sorted(by_s[c])
            mapping[ln[0]] = sn[0]
            fixed_l[ln[0]] = fixed_s[sn[0]] = f"fix:{sn[0]}"
    lay_nets = {n for g in lay for n in g["nets"].values()}
    sch_nets = {n for g in sch for n in g["nets"].values()}
    miss = sorted(lay_nets - set(mapping))
    if miss or len(set(mapping.values()) & sch_nets) != len(sch_nets):
        raise PexError(f"net matching incomplete: layout nets unmatched {miss}; "
                       f"schematic nets unmatched {sorted(sch_nets - set(mapping.values()))}")
    return mapping


# ----------------------------------------------------------------------------------------------

class UF:
    def __init__(self):
        self.p = {}

    def find(self, a):
        self.p.setdefault(a, a)
        while self.p[a] != a:
            self.p[a] = self.p[self.p[a]]
            a = self.p[a]
        return a

    def union(self, a, b):
        ra, rb = self.find(a), self.find(b)
        if ra != rb:
            self.p[max(ra, rb)] = min(ra, rb)


def schematic_cell(sch_text: str) -> str:
    """Name of the schematic's first ``.subckt`` (the cell that was laid out)."""
    for ln in logical_lines(sch_text):
        toks = ln.split()
        if toks[0].lower() == ".subckt" and len(toks) > 1:
            return toks[1]
    raise PexError("the schematic has no .subckt line")


def _census_problem(lay, sch, cl, cs) -> str:
    """The census difference named by device: which schematic instances and which layout
    devices (kpex names) have no counterpart of the same kind, L and W."""
    um = lambda w: "" if w is None else f" W={w / 1e3:g}u"  # noqa: E731  (w in nm)
    miss_s, miss_l = cs - cl, cl - cs
    out = []
    for g in sch:
        k = (g["key"], None if g["w"] is None else round(g["w"] * 1e9))
        if k in miss_s:
            out.append(f"schematic {'/'.join(m['name'] for m in g['members'])} ({g['model']}{um(k[1])} "
                       f"on {g['nets']}): no layout device of that size")
    for g in lay:
        k = (g["key"], None if g["w"] is None else round(g["w"] * 1e9))
        if k in miss_l:
            ws = ", ".join(f"{m['name']} w={num(m['params']['w']) * 1e6:g}u" if g["model"] in MOS else m["name"]
                           for m in sorted(g["members"], key=kpex_no))
            out.append(f"layout {g['model']}{um(k[1])} ({ws})")
    return "; ".join(out)


def kpex_no(d: dict) -> int:
    """kpex's device number (``X$17`` -> 17): the stable order of fingers and identical units."""
    return int(re.sub(r"\D", "", d["name"]) or 0)


def finger_params(sch_line: str, finger: dict, swapped: bool) -> str:
    """Parameter text of one finger instance: the schematic's parameters with ``w`` the finger's
    width and ``ng=1 m=1``, then kpex's own ``as ad ps pd`` (its shared diffusions), swapped with
    d and s when the finger's kpex drain is the schematic's source net."""
    kp = {k.lower(): v for k, v in finger["params"].items()}
    out, seen = [], set()
    for t in sch_line.split()[1:]:
        if "=" not in t:
            continue
        k, v = t.split("=", 1)
        kl = k.lower()
        if kl in ("as", "ad", "ps", "pd"):
            continue  # kpex's, below
        if kl == "w":
            v = f"{num(kp['w']):.6g}"
        elif kl in ("ng", "m"):
            v = "1"
        seen.add(kl)
        out.append(f"{k}={v}")
    for kl in ("ng", "m"):
        if kl not in seen:
            out.append(f"{kl}=1")
    geo = {k: kp[k] for k in ("as", "ad", "ps", "pd") if k in kp}
    if swapped:
        geo = {{"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}[k]: v for k, v in geo.items()}
    out += [f"{k}={num(geo[k]):.6g}" for k in ("as", "ad", "ps", "pd") if k in geo]
    return " ".join(out)


def convert(kpex_text: str, sch_text: str, cell: str | None = None, cc_min: float = 0.0) -> tuple[str, dict]:
    cell = cell or schematic_cell(sch_text)
    kpins, kdevs, els = parse(kpex_text, cell)
    spins, sdevs, _ = parse(sch_text, cell)
    if sorted(kpins) != sorted(spins):
        raise PexError(f"pins differ: layout {kpins} schematic {spins}")
    lay = layout_groups(kdevs)
    sch = schematic_groups(sdevs)
    census = lambda gs: Counter((g["key"], None if g["w"] is None else round(g["w"] * 1e9)) for g in gs)
    cl, cs = census(lay), census(sch)
    if cl != cs:
        raise PexError(f"the layout's devices differ from the schematic's (is the layout older than the "
                       f"netlist, or faulty?): {_census_problem(lay, sch, cl, cs)}")
    netmap = match_nets(lay, sch, set(spins))

    # schematic device -> layout devices (fingers)
    pool = defaultdict(list)
    for g in lay:
        nets = {k: netmap[v] for k, v in g["nets"].items()}
        pool[(g["key"], canon_nets(g["model"], nets))].append(g)
    assign = {}  # schematic instance name -> list of layout devices
    problems = []
    for g in sch:
        k = (g["key"], canon_nets(g["model"], g["nets"]))
        cands = pool.get(k, [])
        if not cands:
            problems.append(f"{[m['name'] for m in g['members']]}: no layout device with "
                            f"{g['key']} on {g['nets']}")
            continue
        if g["model"] in MOS:
            lg = cands.pop(0)
            if abs(lg["w"] - g["w"]) > 1e-9 * 1e-3:
                problems.append(f"{[m['name'] for m in g['members']]}: W {g['w']:.3g} vs layout {lg['w']:.3g}")
            fingers = sorted(lg["members"], key=kpex_no)
            if len(g["members"]) == 1:
                assign[g["members"][0]["name"]] = fingers
            else:
                # several schematic MOS on the same nets and L: share the fingers out by W
                for m in g["members"]:
                    want = num(m["params"]["w"]) * units(m["model"], m["params"])
                    got, take = 0.0, []
                    while fingers and got < want - 1e-12:
                        f = fingers.pop(0)
                        take.append(f)
                        got += num(f["params"]["w"]) * units(f["model"], f["params"])
                    if abs(got - want) > 1e-12:
                        problems.append(f"{m['name']}: fingers do not add up to W={want:.3g}")
                    assign[m["name"]] = take
        else:
            # non-MOS: one layout PCell per unit (m); identical ones (Q2A/Q2B) in kpex order
            need = units(g["model"], g["members"][0]["params"])
            cands.sort(key=lambda x: kpex_no(x["members"][0]))
            if len(cands) < need:
                problems.append(f"{g['members'][0]['name']}: {need} units, layout has {len(cands)}")
                continue
            assign[g["members"][0]["name"]] = [c["members"][0] for c in cands[:need]]
            del cands[:need]
    left = [m["name"] for v in pool.values() for g in v for m in g["members"]]
    if left:
        problems.append(f"layout devices not in the schematic: {left}")
    # each finger is its own instance of the schematic's finger width (w/ng; ng*m of them): a
    # layout with the right total W in other fingers would simulate other junctions and gates
    for d in sdevs:
        if d["model"] not in MOS or d["name"] not in assign:
            continue
        ng = int(round(num(d["params"].get("ng", "1"))))
        want = num(d["params"]["w"]) / max(ng, 1)
        bad = [f"{f['name']} w={num(f['params']['w']) * 1e6:g}u" for f in assign[d["name"]]
               if abs(num(f["params"]["w"]) - want) > 1e-9 or units(f["model"], f["params"]) != 1]
        if bad or len(assign[d["name"]]) != ng * units(d["model"], d["params"]):
            problems.append(f"{d['name']}: fingers of w/ng = {want * 1e6:g}u expected "
                            f"({ng * units(d['model'], d['params'])} of them); layout has "
                            f"{len(assign[d['name']])} finger(s)" + (f", off width: {', '.join(bad)}" if bad else ""))
    if problems:
        raise PexError("device matching failed:\n  " + "\n  ".join(problems))

    # no merging of device terminals: each MOS finger keeps its own d/g/s/b nodes of kpex's
    # network; only zero-ohm resistors (kpex's shorts) join nodes
    uf = UF()
    for p in spins:
        uf.find(p)
    for kind, a, b, v in els:
        if kind == "R" and num(v) == 0.0:
            uf.union(a, b)
    name_of = node_names(kdevs, els, spins, uf, lambda n: netmap[base_net(n)])
    islands = disconnected(kdevs, els, spins, uf, lambda n: netmap[base_net(n)])
    if islands:
        raise PexError("nets split into parts with no resistor between them (a per-finger view would "
                       "leave fingers floating): " + "; ".join(f"{n}: {parts}" for n, parts in islands.items()))
    insts, names = [], {}
    for d in sdevs:
        fs = assign[d["name"]]
        if d["model"] in MOS:
            names[d["name"]] = []
            for k, f in enumerate(fs):
                nodes = dict(f["nodes"])
                swapped = False
                if d["nets"]["d"] != d["nets"]["s"]:
                    # fingers alternate drain and source: d/s by net
                    if netmap[base_net(f["nodes"]["d"])] != d["nets"]["d"]:
                        nodes["d"], nodes["s"], swapped = f["nodes"]["s"], f["nodes"]["d"], True
                    if (netmap[base_net(nodes["d"])], netmap[base_net(nodes["s"])]) != (d["nets"]["d"], d["nets"]["s"]):
                        raise PexError(f"{d['name']}: finger {f['name']} is not on the nets of d/s")
                inst = f"{d['name']}__f{k}"
                names[d["name"]].append(inst)
                insts.append(f"{inst} {' '.join(name_of[nodes[t]] for t in TERMINALS[d['model']])} "
                             f"{d['model']} {finger_params(d['line'], f, swapped)}")
            continue
        nodes = []
        for t in TERMINALS[d["model"]]:
            if d["model"] in SWAP and t in SWAP[d["model"]]:
                net = d["nets"][t]
                n = next(f["nodes"][k] for f in fs for k in SWAP[d["model"]]
                         if netmap[base_net(f["nodes"][k])] == net)
            else:
                n = fs[0]["nodes"][t]
            nodes.append(name_of[n])
        params = " ".join(t for t in d["line"].split()[1:] if "=" in t)
        insts.append(f"{d['name']} {' '.join(nodes)} {d['model']} {params}")
        names[d["name"]] = [d["name"]]
    text, report = emit(cell, spins, insts, els, name_of,
                        "MOS fingers as <schematic name>__f<k> with kpex's nodes and as/ad/ps/pd; "
                        "other kit devices keep the schematic names and parameters", cc_min)
    report["view"] = "schematic-names"
    report["n_schematic_devices"] = len(sdevs)
    # schematic instance -> its instances in the view (MOS: the fingers; others: itself)
    report["devices"] = names
    # instance in the view -> kpex's device(s) it stands for
    report["kpex_devices"] = {**{i: [f["name"]] for d in sdevs if d["model"] in MOS
                                 for i, f in zip(names[d["name"]], assign[d["name"]])},
                              **{d["name"]: [f["name"] for f in assign[d["name"]]] for d in sdevs
                                 if d["model"] not in MOS}}
    report["nets"] = dict(sorted(netmap.items()))
    return text, report


def disconnected(kdevs, els, pins, uf: UF, net_name) -> dict:
    """Nets whose nodes do not form one resistor-connected piece: net -> the pieces (sorted
    node lists, at most 3 shown). Device terminals are not connections (no merge of fingers)."""
    conn = UF()
    nodes = {n for d in kdevs for n in d["nodes"].values()} | {x for e in els for x in e[1:3]} | set(pins)
    for n in nodes:
        conn.find(uf.find(n))
    for kind, a, b, _ in els:
        if kind == "R":
            conn.union(uf.find(a), uf.find(b))
    parts = defaultdict(lambda: defaultdict(list))
    for n in nodes:
        parts[net_name(n)][conn.find(uf.find(n))].append(n)
    return {net: [sorted(p)[:3] for p in ps.values()] for net, ps in sorted(parts.items()) if len(ps) > 1}


def node_names(kdevs, els, pins, uf: UF, net_name) -> dict:
    """kpex node -> SPICE-safe node name: the net's name for a whole-net node, else
    ``<net>__<kpex suffix>``. Merged nodes (one union-find class) share one name."""
    classes = defaultdict(list)
    all_nodes = {n for d in kdevs for n in d["nodes"].values()} | {x for e in els for x in e[1:3]} | set(pins)
    for n in all_nodes:
        classes[uf.find(n)].append(n)
    name_of, used = {}, set()
    for members in classes.values():
        nets = {net_name(m) for m in members}
        if len(nets) != 1:
            raise PexError(f"merged node joins nets {nets}: {members}")
        net = nets.pop()
        if any("." not in m for m in members):
            nm = net
        else:
            suffix = sorted(members)[0].replace("\\$", "$").split(".", 1)[1]
            nm = net + "__" + re.sub(r"[^A-Za-z0-9]", "_", suffix.replace("$", "n"))
        if nm.lower() in used:
            raise PexError(f"node name clash {nm}")
        used.add(nm.lower())
        for m in members:
            name_of[m] = nm
    return name_of


def emit(cell, pins, insts, els, name_of, note, cc_min: float = 0.0) -> tuple[str, dict]:
    out = [f"* {cell}: extracted view (klayout-pex 2.5D --mode RC, EmWind override), "
           f"written by pex/kpex2spice.py",
           f"* {note}; R/C are the extracted parasitics (ground capacitance to vss)",
           f".subckt {cell} {' '.join(pins)}"]
    out += insts
    rs, csum = [], defaultdict(float)
    for kind, a, b, v in els:
        na, nb = name_of[a], name_of[b]
        if na == nb:
            continue
        if kind == "R":
            rs.append((na, nb, num(v)))
        else:
            csum[tuple(sorted((na, nb)))] += num(v)
    if cc_min > 0:
        # small coupling capacitances -> to ground (vss) at both ends: keeps each node's total
        # capacitance, drops only their (weak) coupling; keeps the MNA matrix sparse, which the
        # transient benches need (thousands of fF-fraction couplings make it nearly dense)
        gnd = "vss"
        small = [(k, c) for k, c in csum.items() if c < cc_min and gnd not in k]
        for (a, b), c in small:
            del csum[(a, b)]
            for x in (a, b):
                if x.split("__")[0] != gnd:
                    csum[tuple(sorted((x, gnd)))] += c
    for k, (a, b, r) in enumerate(rs, 1):
        out.append(f"R{k} {a} {b} {r:.6g}")
    for k, ((a, b), c) in enumerate(sorted(csum.items()), 1):
        out.append(f"C{k} {a} {b} {c:.6g}")
    out.append(f".ends {cell}")
    per_net, per_pair = defaultdict(float), defaultdict(float)
    for (a, b), c in csum.items():
        for x in (a, b):
            per_net[x.split("__")[0]] += c
        na, nb = sorted((a.split("__")[0], b.split("__")[0]))
        if na != nb:
            per_pair[f"{na}-{nb}"] += c
    report = {"n_devices": len(insts), "n_r": len(rs), "n_c": len(csum),
              "c_total_f": sum(csum.values()),
              "c_to_vss_f": sum(c for (a, b), c in csum.items() if "vss" in (a, b)),
              "r_total_ohm": sum(r for _, _, r in rs),
              "c_by_net_f": dict(sorted(per_net.items())),
              # capacitance between two different nets (to vss included): arquel size's allowances
              "c_by_pair_f": dict(sorted(per_pair.items()))}
    return "\n".join(out) + "\n", report


LETTER = {"sg13_hv_pmos": "MP", "sg13_hv_nmos": "MN", "sg13_lv_pmos": "MLP", "sg13_lv_nmos": "MLN",
          "npn13G2": "Q", "rppd": "R", "cap_cmim": "C"}


def layout_view(kpex_text: str, cell: str, pin_order=None, cc_min: float = 0.0) -> tuple[str, dict]:
    """Fallback for a layout that does not match its schematic (e.g. RF shorted by faults/lna_rfshort.patch): every
    layout device (MOS fingers apart) as ``X<kind>_<kpex id>`` with layout net names, parameters in
    the schematic's syntax (MOS w l ng=1 m=1; npn13G2 Nx; rppd w l b=0 m=1; cap_cmim w l)."""
    kpins, kdevs, els = parse(kpex_text, cell)
    pins = list(pin_order) if pin_order else kpins
    if sorted(pins) != sorted(kpins):
        raise PexError(f"pins differ: layout {kpins} expected {pins}")
    uf = UF()
    for kind, a, b, v in els:
        if kind == "R" and num(v) == 0.0:
            uf.union(a, b)
    safe = lambda n: base_net(n).replace("$", "n")
    name_of = node_names(kdevs, els, pins, uf, safe)
    insts = []
    for d in kdevs:
        p, model = d["params"], d["model"]
        if model in MOS:
            par = f"w={num(p['w']):.6g} l={num(p['l']):.6g} ng=1 m=1"
        elif model == "npn13G2":
            par = f"Nx={p['Nx']}"
        elif model == "rppd":
            par = f"w={num(p['w']):.6g} l={num(p['l']):.6g} b=0 m=1"
        else:
            par = f"w={num(p['w']):.6g} l={num(p['l']):.6g}"
        nodes = " ".join(name_of[d["nodes"][t]] for t in TERMINALS[model])
        insts.append(f"X{LETTER[model]}_{d['name'].lstrip('X').replace('$', '')} {nodes} {model} {par}")
    text, report = emit(cell, pins, insts, els, name_of,
                        "LAYOUT-NAMED VIEW (layout does not match the schematic): devices by kpex id",
                        cc_min)
    report["view"] = "layout-names"
    return text, report


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("kpex")
    ap.add_argument("schematic")
    ap.add_argument("out")
    ap.add_argument("--cell", default=None, help="subckt name (default: the schematic's first .subckt)")
    ap.add_argument("--report", default=None)
    ap.add_argument("--cc-min", type=float, default=0.0,
                    help="coupling capacitances below this (fF) go to vss at both ends (default 0: keep all)")
    ap.add_argument("--layout-names-on-mismatch", action="store_true",
                    help="if the layout does not match the schematic, write the layout-named view "
                         "(every layout device by its kpex id) instead of failing")
    a = ap.parse_args(argv)
    ktext, stext = Path(a.kpex).read_text(), Path(a.schematic).read_text()
    try:
        a.cell = a.cell or schematic_cell(stext)
    except PexError as exc:
        print(f"kpex2spice: error: {a.schematic}: {exc}", file=sys.stderr)
        return 1
    try:
        text, rep = convert(ktext, stext, a.cell, a.cc_min * 1e-15)
    except (PexError, KeyError, ValueError) as exc:
        if not a.layout_names_on_mismatch:
            print(f"kpex2spice: error: {exc}", file=sys.stderr)
            return 1
        print(f"kpex2spice: WARNING: layout does not match the schematic ({exc}); "
              f"writing the layout-named view", file=sys.stderr)
        try:
            text, rep = layout_view(ktext, a.cell, parse(stext, a.cell)[0], a.cc_min * 1e-15)
        except (PexError, KeyError, ValueError) as exc2:
            print(f"kpex2spice: error: {exc2}", file=sys.stderr)
            return 1
    Path(a.out).write_text(text)
    if a.report:
        Path(a.report).write_text(json.dumps(rep, indent=1))
    print(f"kpex2spice: {rep['view']} view, {rep['n_devices']} devices, {rep['n_r']} R, {rep['n_c']} C, "
          f"C total {rep['c_total_f'] * 1e15:.1f} fF (to vss {rep['c_to_vss_f'] * 1e15:.1f} fF) -> {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
