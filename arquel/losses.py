"""``arquel losses``: where the extracted view loses against the schematic (issue 20).

    arquel losses DESIGN [--pex FILE] [--json F] [--md F]        (run by ``make pex``)
    arquel losses DESIGN --check [--postlayout pex.json]          (run by ``make postlayout``)

Reads ``designs/<block>/postlayout.yaml`` (net families, mirror, targets). At its corner and trim
code it runs, in ONE ngspice process each (the candidates switch a parameter per family):

* the small-signal bench on the schematic and on the extracted view with every wiring resistor at
  its value, with one family's wiring resistors shorted (1 mohm) at a time, and with all shorted:
  what each family's wiring resistance costs in supply current, S21, S11 and NF;
* an operating point of both views: each mirror device's source voltage against the reference's
  (mV), each HBT emitter on the emitter net against that pin (mV), each branch current against
  the schematic's.

``--check`` holds the written report (and, with ``--postlayout``, the calibrated post-layout
figures at the target pair) against the targets: exit 0 met, 2 missed, 1 error.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from pathlib import Path

import yaml

from . import benches as B
from .check import code_bits, figures
from .corners import CornerError, load_corners
from .executor import Job, add_args as add_executor_args, make_executor, run_jobs
from .netlist import NetlistError, load_sizing, parse_subckt, render_netlist
from .runner import DUT_NETS, SimError, build_dir, run_batch, write_atomic
from .spec import SpecError, load_spec
from .unmet import is_waiting, waiting

SHORT_OHM = 1e-3  #: a shorted wiring resistor (ngspice needs a non-zero value)
SUPPLY_FAMS = ("vss", "vdd")  #: a capacitor to these belongs to the family of its other end
MOS = ("sg13_hv_pmos", "sg13_hv_nmos", "sg13_lv_pmos", "sg13_lv_nmos")
FIGS = ("supply_current", "s21", "s11", "nf")


class LossError(RuntimeError):
    """The report could not be made (names the file, field or bench)."""


def load_plan(design: Path) -> dict:
    """``postlayout.yaml`` of *design*, checked: families, mirror, branches, targets."""
    p = Path(design) / "postlayout.yaml"
    try:
        raw = yaml.safe_load(p.read_text())
    except FileNotFoundError:
        raise LossError(f"{p}: not found (the block's post-layout loss plan)") from None
    except yaml.YAMLError as exc:
        raise LossError(f"{p}: malformed YAML: {exc}") from None
    if not isinstance(raw, dict):
        raise LossError(f"{p}: expected a mapping at the top")
    need = {"corner": str, "code": int, "families": dict, "mirror": dict, "emitter_net": str,
            "branches": list, "targets": dict}
    for k, t in need.items():
        if not isinstance(raw.get(k), t):
            raise LossError(f"{p}: field '{k}' missing or not a {t.__name__} (got {raw.get(k)!r})")
    code_bits(raw["code"])
    seen: dict[str, str] = {}
    for fam, nets in raw["families"].items():
        if not re.fullmatch(r"[a-z][a-z0-9]*", str(fam)) or fam == "other":
            raise LossError(f"{p}: families: bad family name {fam!r} (lower-case letters/digits; "
                            f"'other' is every net not named)")
        for n in nets or []:
            if n in seen:
                raise LossError(f"{p}: families: net {n!r} in both {seen[n]!r} and {fam!r}")
            seen[n] = fam
    for k in ("supply_current_pct", "s21_db", "nf_db", "s11_max_db", "pair_s21_min_db", "pair_s11_max_db"):
        if not isinstance(raw["targets"].get(k), (int, float)):
            raise LossError(f"{p}: targets.{k} missing or not a number (got {raw['targets'].get(k)!r})")
    raw["path"] = str(p)
    return raw


def family_of(net: str, families: dict) -> str:
    for fam, nets in families.items():
        if net in (nets or []):
            return fam
    return "other"


def parametrise(pex_text: str, families: dict) -> tuple[str, list[str], list[str]]:
    """The extracted view with each wiring resistor's value scaled by its family's parameter
    ``kr_<family>`` (1 = as extracted, 0 = shorted to :data:`SHORT_OHM`) and each wiring
    capacitor's by ``kc_<family>`` (0 = removed); the families of the resistors and capacitors."""
    out, fams, cfams = [], set(), set()
    inside = False
    for ln in pex_text.splitlines():
        t = ln.split()
        if t and t[0].lower() == ".subckt":
            inside = True
        elif t and t[0].lower() == ".ends":
            inside = False
        elif inside and t and t[0][0] in "Rr" and len(t) == 4:
            na, nb = (x.split("__")[0] for x in t[1:3])
            fam = family_of(na, families) if na == nb else "other"
            fams.add(fam)
            ln = f"{t[0]} {t[1]} {t[2]} {{max({t[3]}*kr_{fam}, {SHORT_OHM:g})}}"
        elif inside and t and t[0][0] in "Cc" and len(t) == 4:
            # a wiring capacitor belongs to the family of its signal end (the end not on a supply
            # family; the first end when both are signals): removing a family's C drops every
            # capacitor that loads its nets
            na, nb = (x.split("__")[0] for x in t[1:3])
            fa, fb = family_of(na, families), family_of(nb, families)
            fam = fa if fa not in SUPPLY_FAMS or fb in SUPPLY_FAMS else fb
            cfams.add(fam)
            ln = f"{t[0]} {t[1]} {t[2]} {{max({t[3]}*kc_{fam}, 1e-21)}}"
        out.append(ln)
    return "\n".join(out) + "\n", sorted(fams), sorted(cfams)


def _group(name: str) -> str:
    """Instance -> the schematic device it belongs to (a finger ``XP1__f3`` -> ``XP1``)."""
    return name.split("__f")[0]


def op_probes(netlist_text: str, plan: dict) -> list[tuple[str, str, str]]:
    """(vector, ngspice expression, what) for the operating-point bench: mirror sources, emitters
    on the emitter net, branch currents. Pins map to the deck's nets (``vdd``, ``0`` for vss)."""
    sub = parse_subckt(netlist_text)
    top = dict(zip(sub.pins, DUT_NETS))

    def v(node: str) -> str:
        if node in top:
            return "0" if top[node] == "0" else f"v({top[node]})"
        return f"v(x1.{node})"

    mir = [plan["mirror"]["reference"]] + list(plan["mirror"]["copies"])
    probes = []
    for k, d in enumerate(sub.devices):
        g = _group(d.name)
        if d.model in MOS and g in mir:
            probes.append((f"vs{k}", v(d.nodes["s"]), f"vs:{d.name}"))
        if d.model == "npn13G2" and d.nodes["e"].split("__")[0] == plan["emitter_net"]:
            probes.append((f"ve{k}", v(d.nodes["e"]), f"ve:{d.name}"))
        if any(g.upper().startswith(b.upper()) for b in plan["branches"]):
            if d.model in MOS:
                probes.append((f"i{k}", f"@n.x1.{d.name.lower()}.n{d.model}[ids]", f"i:{d.name}"))
            elif d.model == "npn13G2":
                probes.append((f"i{k}", f"@q.x1.{d.name.lower()}.qnpn13g2[ic]", f"i:{d.name}"))
    return probes


def run_op(design: Path, corner, code: int, netlist_text: str, plan: dict, workdir: Path) -> dict:
    """The operating point of *netlist_text*: {what: value} (V, A) and idd (A)."""
    probes = op_probes(netlist_text, plan)
    run = run_batch("oppoint", design, corner, [code_bits(code)], workdir, netlist_text=netlist_text,
                    probes=[(a, b) for a, b, _ in probes])
    if run.errors:
        raise LossError(run.errors[0])
    from .measure import read_table
    t = {k: float(x[0].real) for k, x in read_table(run.file(0, "op")).items()}
    out = {"idd": t["idd"]}
    for vec, _, what in probes:
        out[what] = t[vec]
    return out


def _figs(ss, spec) -> dict:
    f = figures(ss, spec)
    return {k: f[k] for k in FIGS}


def _smallsig(design, corner, cands, workdir, text):
    return B.smallsig(design, corner, cands, workdir, netlist_text=text)[0]


def measure(design: Path, pex_path: Path, workdir: Path, jobs_n: int | None = None) -> dict:
    """Run every bench of the report; return it as a plain dict (see the module docstring)."""
    plan = load_plan(design)
    spec = load_spec(design / "spec.yaml")
    corner = load_corners(design / "corners.yaml").corner(plan["corner"])
    code = plan["code"]
    sch = render_netlist(design, load_sizing(design / "sizing.yaml"), symbolic=False)
    try:
        pex = Path(pex_path).read_text()
    except FileNotFoundError:
        raise LossError(f"{pex_path}: extracted view not found (run `make pex`)") from None
    ptext, fams, cfams = parametrise(pex, plan["families"])
    bits = code_bits(code)
    ones = {f"kr_{f}": 1 for f in fams} | {f"kc_{f}": 1 for f in cfams}
    variants = [("extracted", dict(ones))] + \
        [(f"{f} wiring shorted", dict(ones, **{f"kr_{f}": 0})) for f in fams] + \
        [("all wiring shorted", dict(ones, **{f"kr_{f}": 0 for f in fams}))] + \
        [(f"{f} wiring C removed", dict(ones, **{f"kc_{f}": 0})) for f in cfams if f not in SUPPLY_FAMS] + \
        [("all wiring C removed", dict(ones, **{f"kc_{f}": 0 for f in cfams}))]
    cands = [dict(bits, **p) for _, p in variants]
    # four ngspice processes, each in its own folder: the extracted view's variants (one process,
    # the models read once), the schematic, and the two operating points
    jobs = [Job("extracted variants", _smallsig, (design, corner, cands, workdir / "pex", ptext),
                weight=len(cands)),
            Job("schematic", _smallsig, (design, corner, [dict(bits)], workdir / "schematic", sch)),
            Job("op schematic", run_op, (design, corner, code, sch, plan, workdir / "op_schematic"), weight=0.2),
            Job("op extracted", run_op, (design, corner, code, pex, plan, workdir / "op_pex"), weight=0.2)]
    ex = make_executor(jobs_n)
    try:
        res, ref, op_s, op_x = run_jobs(ex, jobs, "losses")
    finally:
        ex.close()
    bad = [r["error"] for r in res + ref if isinstance(r, dict) and "error" in r]
    if bad:
        raise LossError(bad[0])
    rows = [{"view": "schematic", **_figs(ref[0], spec)}]
    for (name, _), ss in zip(variants, res):
        rows.append({"view": name, **_figs(ss, spec)})
    return {"design": design.resolve().name, "corner": corner.name, "temp_c": corner.temp_c,
            "code": code, "pex": str(pex_path), "families": plan["families"], "rows": rows,
            "op": {"schematic": op_s, "extracted": op_x}, "plan": plan["path"]}


def gaps(rep: dict) -> dict:
    """Extracted minus schematic: supply current in %, S21/S11/NF in dB (S21 as a loss: sch - ext)."""
    s, x = rep["rows"][0], rep["rows"][1]
    return {"supply_current_pct": 100.0 * (x["supply_current"] - s["supply_current"]) / s["supply_current"],
            "s21_db": s["s21"] - x["s21"], "nf_db": x["nf"] - s["nf"], "s11_db": x["s11"]}


def op_tables(rep: dict, plan: dict) -> tuple[list, list, list]:
    """(mirror sources, emitters, branches) rows from the two operating points."""
    s, x = rep["op"]["schematic"], rep["op"]["extracted"]
    ref = plan["mirror"]["reference"]
    vref = [v for k, v in x.items() if k.startswith("vs:") and _group(k[3:]) == ref]
    mir = []
    if vref:
        v0 = sum(vref) / len(vref)
        for dev in [ref] + list(plan["mirror"]["copies"]):
            vs = [v for k, v in x.items() if k.startswith("vs:") and _group(k[3:]) == dev]
            if vs:
                d = [1e3 * (v - v0) for v in vs]
                mir.append((dev, len(vs), min(d), max(d)))
    emi = [(k[3:], 1e3 * v) for k, v in x.items() if k.startswith("ve:")]
    br = []
    for b in plan["branches"]:
        def tot(op):
            return sum(v for k, v in op.items() if k.startswith("i:") and _group(k[2:]).upper().startswith(b.upper()))
        a, c = tot(s), tot(x)
        br.append((b, 1e3 * a, 1e3 * c, 100.0 * (c - a) / a if a else float("nan")))
    br.append(("supply", 1e3 * s["idd"], 1e3 * x["idd"], 100.0 * (x["idd"] - s["idd"]) / s["idd"]))
    return mir, emi, br


def markdown(rep: dict, plan: dict) -> str:
    """The report as markdown tables (printed by make pex, kept in the datasheet)."""
    L = [f"Post-layout loss report, {rep['design']} at {rep['corner']} ({rep['temp_c']:g} C), trim code "
         f"{rep['code']}: `{rep['pex']}` against the schematic, same sizing. A family's row shorts its "
         f"wiring resistors (every extracted R on its nets), or removes its wiring capacitance (every "
         f"extracted C with an end on its nets), and gives what that wiring costs.", "",
         "| view | supply current mA | S21 min dB | S11 max dB | NF max dB | gives back: current mA | S21 dB | S11 dB | NF dB |",
         "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    x = rep["rows"][1]
    for r in rep["rows"]:
        back = ""
        if r["view"].endswith("shorted") or r["view"].endswith("removed"):
            back = (f" {r['supply_current'] - x['supply_current']:+.3f} | {r['s21'] - x['s21']:+.2f} | "
                    f"{r['s11'] - x['s11']:+.2f} | {r['nf'] - x['nf']:+.3f} |")
        else:
            back = " | | | |"
        L.append(f"| {r['view']} | {r['supply_current']:.3f} | {r['s21']:.2f} | {r['s11']:.2f} | {r['nf']:.3f} |{back}")
    mir, emi, br = op_tables(rep, plan)
    L += ["", f"Mirror sources against {plan['mirror']['reference']}'s (extracted operating point, mV; "
          f"min..max over a device's units/fingers):", "",
          "| device | units | V(s) - V(s, ref) mV |", "| --- | --- | --- |"]
    L += [f"| {d} | {n} | {a:+.2f} .. {b:+.2f} |" for d, n, a, b in mir]
    L += ["", f"HBT emitters on {plan['emitter_net']} against the {plan['emitter_net']} pin (extracted, mV):", "",
          "| device | V(e) mV |", "| --- | --- |"] + [f"| {d} | {v:+.3f} |" for d, v in emi]
    L += ["", "Branch currents (sum of a device's units):", "",
          "| branch | schematic mA | extracted mA | change % |", "| --- | --- | --- | --- |"]
    L += [f"| {b} | {a:.4f} | {c:.4f} | {p:+.2f} |" for b, a, c, p in br]
    return "\n".join(L) + "\n"


def target_rows(rep: dict, plan: dict, postlayout: dict | None) -> list[dict]:
    """Each target with its measured value and pass/fail (the pair's rows need *postlayout*)."""
    t, g = plan["targets"], gaps(rep)
    rows = [
        {"key": "gap_current", "target": "supply current gap", "limit": f"|gap| <= {t['supply_current_pct']:g} %",
         "measured": g["supply_current_pct"], "unit": "%", "ok": abs(g["supply_current_pct"]) <= t["supply_current_pct"]},
        {"key": "gap_s21", "target": "S21 gap (schematic - extracted)", "limit": f"<= {t['s21_db']:g} dB",
         "measured": g["s21_db"], "unit": "dB", "ok": g["s21_db"] <= t["s21_db"]},
        {"key": "gap_nf", "target": "NF gap (extracted - schematic)", "limit": f"<= {t['nf_db']:g} dB",
         "measured": g["nf_db"], "unit": "dB", "ok": g["nf_db"] <= t["nf_db"]},
        {"key": "gap_s11", "target": "S11 extracted", "limit": f"<= {t['s11_max_db']:g} dB",
         "measured": g["s11_db"], "unit": "dB", "ok": g["s11_db"] <= t["s11_max_db"]},
    ]
    if postlayout is not None:
        pr = {r["row"]: r for r in postlayout["rows"] if r["corner"] == t["pair"]}
        for row, key, kind in (("s21", "pair_s21_min_db", "min"), ("s11", "pair_s11_max_db", "max")):
            m = pr.get(row, {}).get("measured")
            if m is None:
                raise LossError(f"post-layout results hold no {row} at {t['pair']} (targets.pair in {plan['path']})")
            ok = m >= t[key] if kind == "min" else m <= t[key]
            rows.append({"key": f"pair_{row}", "target": f"{row.upper()} at {t['pair']}, calibrated code",
                         "limit": f"{'>=' if kind == 'min' else '<='} {t[key]:g} dB", "measured": m,
                         "unit": "dB", "ok": ok})
    return rows


def mark_waiting(rows: list[dict], block: str) -> list[dict]:
    """A failing target that UNMET.md lists (row cell ``<key> (pex)``, e.g. ``gap_s21 (pex)``)
    waits there: it prints as FAIL and stays in the JSON but does not fail --check (BRIEF: the one
    list of figures not yet met)."""
    waits = waiting(block)
    for r in rows:
        r["waiting"] = (not r["ok"]) and is_waiting(waits, r["key"], "pex", "")
    return rows


def print_targets(rows: list[dict], out=sys.stdout) -> None:
    print("\nLayout targets (postlayout.yaml):", file=out)
    for r in rows:
        print(f"  {r['key']:12s} {r['target']:42s} {r['limit']:>14s}  measured {r['measured']:+8.3f} "
              f"{r['unit']:3s} {'PASS' if r['ok'] else 'FAIL'}{' (waiting: UNMET.md)' if r.get('waiting') else ''}",
              file=out)


def add_args(p: argparse.ArgumentParser) -> None:
    p.add_argument("design", type=Path)
    p.add_argument("--pex", type=Path, default=None, help="extracted view (default build/<design>/pex/<design>_pex.spice)")
    p.add_argument("--json", type=Path, default=None, help="report JSON (default build/<design>/pex/losses.json)")
    p.add_argument("--md", type=Path, default=None, help="report markdown (default build/<design>/pex/losses.md)")
    p.add_argument("--build", type=Path, default=None, help="run folder (default build/<design>/pex/losses)")
    p.add_argument("--check", action="store_true",
                   help="no simulation: hold the written report (and --postlayout) against the targets")
    p.add_argument("--postlayout", type=Path, default=None,
                   help="make postlayout's check JSON (the target pair at its calibrated code)")
    add_executor_args(p)


def run(args: argparse.Namespace) -> int:
    design = args.design
    name = design.resolve().name
    pdir = build_dir(design) / "pex"
    js = args.json or pdir / "losses.json"
    md = args.md or pdir / "losses.md"
    try:
        plan = load_plan(design)
        if args.check:
            try:
                rep = json.loads(Path(js).read_text())
            except FileNotFoundError:
                raise LossError(f"{js}: no loss report (run `make pex`)") from None
            post = None
            if args.postlayout is not None:
                try:
                    post = json.loads(Path(args.postlayout).read_text())
                except FileNotFoundError:
                    raise LossError(f"{args.postlayout}: no post-layout results (run `make postlayout`)") from None
        else:
            rep = measure(design, args.pex or pdir / f"{name}_pex.spice", args.build or pdir / "losses", args.jobs)
            write_atomic(js, json.dumps(rep, indent=1))
            write_atomic(md, markdown(rep, plan))
            print(markdown(rep, plan))
            post = None
        rows = mark_waiting(target_rows(rep, plan, post), name)
        print_targets(rows)
        if args.check:
            rep["targets"] = rows
            write_atomic(js, json.dumps(rep, indent=1))
            return 0 if all(r["ok"] or r["waiting"] for r in rows) else 2
        return 0
    except (LossError, SpecError, CornerError, NetlistError, SimError, ValueError, OSError) as exc:
        print(f"arquel losses: error: {exc}", file=sys.stderr)
        return 1
