"""``arquel size``: from the frozen spec to a signed-off, extracted sizing, with no hand edit.

One command, in rounds:

1. **Search** (a seeded trust-region local search from the committed sizing, feasibility
   first: :func:`search`): the unit-aware variables of :data:`arquel.optimize.SIZE_VARS`
   (Q1/Q2 as matched unit devices, the PMOS units, the input stabiliser when the committed
   sizing has it or ``--stabiliser`` asks for it), every candidate
   judged at typ 27 C (nominal trim code) and at the binding corner/temperature pairs, each at
   its best trim code, with the last extraction's wiring capacitance per net added to the bench
   (``parasitics.yaml``: the layout in the loop). Every spec row that the small-signal bench
   measures is a constraint; the objective is the worst margin, each row's margin divided by the
   design-review target of the spec's ``checks.search_margin``.
2. **Qualify**: the committed sizing (candidate 0) and the best distinct feasible candidates go
   through layout, DRC, LVS, guard-ring, centroid and area checks, RC extraction, the trim
   calibration on the extracted netlist and every small-signal row at every qualification pair,
   plus the large-signal rows at typ. Each gives post-layout margins.
3. **Refresh**: the per-net capacitances of the best qualified candidate's extraction replace
   ``parasitics.yaml`` for the next round.

**Adopt**: the qualified candidate with the largest post-layout worst margin among those passing
every row writes ``sizing.yaml`` with its provenance (run, seed, candidate, budget, margins), the
concrete netlist and the trim table. Where none passes, the command names the binding rows and
corners of the closest candidates, exits 2 and leaves the design as it was.

Same seed, same committed sizing and same ``parasitics.yaml`` -> the same adopted design.
"""
from __future__ import annotations

import argparse
import json
import math
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import yaml

from . import benches as B
from . import optimize as O
from .check import NOMINAL_CODE, code_bits, figures, nominal_code
from .corners import CornerError, load_corners
from .executor import add_args as add_executor_args, make_executor
from .netlist import NetlistError, load_sizing, render_netlist
from .runner import SimError, build_dir, write_atomic
from .spec import SpecError, load_spec
from .unmet import is_waiting, waiting

ROOT = Path(__file__).resolve().parent.parent

#: the design-review margin targets (issue 15, spec units; the objective divides each margin by
#: them) are the spec's ``checks.search_margin``; the trim rule's tolerance its ``trim_gain_tol_dB``
#: rows the search measures (small-signal bench), and whether larger is better
SEARCH_ROWS = {"s21": True, "nf": False, "s11": False, "s22": False, "supply_current": False,
               "stability": True}
#: the corner/temperature pairs the search judges beside typ: the spec's checks.search_pairs
#: (--pairs overrides)
#: post-layout qualification: the `ci` corner set of corners.yaml at its temperatures (every
#: small-signal row at the pair's own calibrated trim code), large-signal rows at typ
QUAL_SET = "ci"
#: nets whose extracted capacitance goes into the search bench (the signal and bias nodes
#: that set gain, match and stability; supply nets are held by ideal bench sources anyway)
ALLOW_SKIP = {"vdd", "vss", "trim0", "trim1", "trim2", "pd"}  # pins held by ideal bench sources
CODE_WINDOW = 5  #: trim codes simulated per pair and candidate (around candidate 0's choice)
#: the pairs' 10 MHz - 50 GHz stability sweep at 10 points per decade (the S/NF sweep keeps 20:
#: at 10 the S11 peak came out 0.18-0.25 dB low at fast@0/85 C, while mu_min moved by <= 0.002)
PAIR_STAB_PPD = 10
CLAMP = 10.0  #: normalised margins are clipped to +-CLAMP (a failed sim counts -CLAMP)


class SizeError(RuntimeError):
    """A sizing run that cannot go on; the message names the step and the file."""


# ----------------------------------------------------------------------------- allowances

POINT_FIELDS = ("residual", "cap_effect")


def load_allowances(path: Path) -> tuple[list[tuple[str, str, str]], dict, dict]:
    """``parasitics.yaml`` -> (bench capacitors [(node, node, value)], per-point offsets
    {"residual": {point: {figure: value}}, "cap_effect": {...}}, the provenance).

    Nets of the block are reached inside the bench's DUT instance as ``x1.<net>``; its pins map
    to the bench's nets (``in``, ``out``). A point is ``typ`` or a pair such as ``slow@85C``.
    Missing file: no allowance (a first run).
    """
    path = Path(path)
    if not path.exists():
        return [], {}, {}
    try:
        data = yaml.safe_load(path.read_text()) or {}
    except yaml.YAMLError as exc:
        raise SizeError(f"{path}: malformed YAML: {exc}") from exc
    if not isinstance(data, dict):
        raise SizeError(f"{path}: expected a mapping (ground_fF, coupling_fF, residual, cap_effect, source)")
    pins = {"in": "in", "out": "out", "vdd": "vdd", "vss": "0"}
    node = lambda n: pins.get(n, f"x1.{n}")  # noqa: E731
    caps, points = [], {}
    for field in ("ground_fF", "coupling_fF") + POINT_FIELDS:
        vals = data.get(field, {}) or {}
        if not isinstance(vals, dict):
            raise SizeError(f"{path}: field '{field}': expected a mapping, got {vals!r}")
        for k, v in vals.items():
            if field in POINT_FIELDS:
                if not isinstance(v, dict):
                    raise SizeError(f"{path}: field '{field}.{k}': expected a mapping figure: value "
                                    f"(a point: typ or a corner@temperature pair), got {v!r}")
                for fk, fv in v.items():
                    if isinstance(fv, bool) or not isinstance(fv, (int, float)):
                        raise SizeError(f"{path}: field '{field}.{k}.{fk}': value {fv!r} is not a number")
                points.setdefault(field, {})[str(k)] = {str(fk): float(fv) for fk, fv in v.items()}
                continue
            if isinstance(v, bool) or not isinstance(v, (int, float)) or v < 0:
                raise SizeError(f"{path}: field '{field}.{k}': value {v!r} is not a capacitance in fF >= 0")
            a, b = (str(k), "vss") if field == "ground_fF" else tuple(str(k).split("-", 1))
            caps.append((node(a), node(b), f"{v:.3f}f"))
    return caps, points, data.get("source", {})


def on_nets(allow: list, netlist_text: str) -> list:
    """The allowance capacitors whose nets exist in *netlist_text*'s subckt (an extraction of a
    sizing with the input stabiliser names its net sn, which a sizing without it lacks: a
    capacitor there would float)."""
    from .netlist import parse_subckt
    sub = parse_subckt(netlist_text)
    nets = {n for d in sub.devices for n in d.nodes.values()}
    ok = lambda n: not n.startswith("x1.") or n[3:] in nets  # noqa: E731
    return [a for a in allow if ok(a[0]) and ok(a[1])]


def search_views(points: dict) -> list[dict]:
    """The two views the search holds every row in: the plain schematic (the bench's figures
    without the allowance capacitors' effect) and the predicted post-layout (with them and the
    residual). No allowances yet: the raw figures only."""
    if not points.get("residual"):
        return []
    sch = {pt: {k: -v for k, v in f.items()} for pt, f in points.get("cap_effect", {}).items()}
    return [sch, points["residual"]]


def allowances_from_pex(report: Path, cc_min_ff: float = 0.5) -> dict:
    """Per-net wiring capacitance of one extraction (``pex_report.json`` of pex/kpex2spice.py,
    ``c_by_pair_f``): a signal net's capacitance to vss, the supply and the trim pins counts to
    ground (all are AC ground in the bench); coupling between two signal nets above *cc_min_ff*
    stays a coupling capacitor, smaller ones count to ground at both ends. fF."""
    rep = json.loads(Path(report).read_text())
    if "c_by_pair_f" not in rep:
        raise SizeError(f"{report}: no c_by_pair_f (extraction older than this tool: re-run make pex)")
    ground: dict[str, float] = {}
    coupling: dict[str, float] = {}
    for pair, c in rep["c_by_pair_f"].items():
        a, b = pair.split("-", 1)
        ff = c * 1e15
        sig = [n for n in (a, b) if n not in ALLOW_SKIP]
        if len(sig) == 2 and ff >= cc_min_ff:
            coupling[pair] = coupling.get(pair, 0.0) + ff
            continue
        for n in sig:
            ground[n] = ground.get(n, 0.0) + ff
    return {"ground_fF": {k: round(v, 2) for k, v in sorted(ground.items())},
            "coupling_fF": {k: round(v, 2) for k, v in sorted(coupling.items())}}


def write_allowances(path: Path, allow: dict, residual: dict, source: dict,
                     cap_effect: dict | None = None) -> None:
    """parasitics.yaml: per-net capacitances (fF), the residual gap and the capacitors' own effect
    per point and figure (spec units)."""
    head = ("# Layout allowances of the design's search bench (arquel size), from the last qualified\n"
            "# extraction: the wiring capacitance per net (fF), added as bench-only capacitors (never in\n"
            "# the block), and the residual gap per figure that they leave at each judged point (extracted\n"
            "# minus schematic with the capacitors, typ 27 C code 3 and each pair at its code: mostly wiring\n"
            "# resistance), added to the figures searched there; and the capacitors' own effect\n"
            "# (schematic with them minus without), taken off for the plain-schematic view.\n"
            "# Written by `arquel size`; refreshed each round from the best qualified candidate.\n")
    rnd = lambda d: {pt: {k: round(float(v), 4) for k, v in f.items()} for pt, f in d.items()}  # noqa: E731
    write_atomic(path, head + yaml.safe_dump({"source": source, **allow, "residual": rnd(residual),
                                              "cap_effect": rnd(cap_effect or {})}, sort_keys=False))


# ----------------------------------------------------------------------------- search

def margins(rec: dict, spec) -> dict[str, float]:
    """Normalised margins (margin / the spec's ``checks.search_margin``) of a search record: the
    worst over typ and every judged pair, per row."""
    target = spec.limit("search_margin")
    if "error" in rec:
        return {k: -CLAMP for k in SEARCH_ROWS}
    r = spec.rows
    pts = [{"s21": rec["s21_db"], "nf": rec["nf_db"], "s11": rec["s11_db"], "s22": rec["s22_db"],
            "supply_current": rec["current_ma"], "stability": rec["mu_min"]}]
    pts += [p for p in rec.get("pairs", {}).values() if "error" not in p]
    out = {}
    for k, up in SEARCH_ROWS.items():
        vals = [p[k] for p in pts if k in p and np.isfinite(p[k])]
        if not vals:
            out[k] = -CLAMP
            continue
        m = min((v - r[k].limit) if up else (r[k].limit - v) for v in vals)
        out[k] = float(np.clip(m / target[k], -CLAMP, CLAMP))
    errs = [p["trim_err_db"] for p in rec.get("pairs", {}).values() if "trim_err_db" in p]
    if errs:
        out["trim_err"] = float(np.clip((spec.limit("trim_gain_tol_dB") - max(errs)) / target["trim_err"],
                                        -CLAMP, CLAMP))
    if len(rec.get("pairs", {})) != len(pts) - 1:
        out["pairs"] = -CLAMP  # a pair with no simulated code
    return out


def objective(rec: dict, spec, skip: frozenset | set = frozenset()) -> float:
    """Worst normalised margin (1 = every row meets its design-review target) over the rows not
    in *skip* (rows waiting in UNMET.md: reported, neither constraint nor objective)."""
    return min(v for k, v in margins(rec, spec).items() if k not in skip)


def use_stabiliser(sizing: dict, asked: bool = False) -> bool:
    """Whether the search renders the input stabiliser: the committed *sizing*'s structure (on
    iff it has ``rs_w``), or on when *asked* (``--stabiliser``)."""
    return bool(asked) or "rs_w" in sizing


def make_size_context(design: Path, workdir: Path, allow: list, pairs: str,
                      views: list | None = None, stabiliser: bool = False) -> O.Context:
    """Search context: the template rendered with the unit rule and, with *stabiliser*, the input
    stabiliser (the signed-off structure, so the searched deck is the one that is laid out),
    symbolic values."""
    spec = load_spec(design / "spec.yaml")
    cs = load_corners(design / "corners.yaml")
    base = O.encode_size(load_sizing(design / "sizing.yaml"), spec)
    nl = render_netlist(design, O.decode_size(base, stabiliser), symbolic=True)
    from .runner import hbt_probes
    ctx = O.Context(design, spec, cs.corner("typ"), nl, hbt_probes(nl), Path(workdir))
    ctx.pairs = O.parse_pairs(design, pairs)
    ctx.allow = on_nets(allow, nl)
    ctx.views = list(views or [])
    ctx.pair_stab_ppd = PAIR_STAB_PPD
    return ctx


def unblock(rec: dict, names: list[str], waiting_rows: set[str]) -> dict:
    """A record with the constraints of rows that wait in UNMET.md at every corner (as `arquel
    check` treats them: measured, printed, not failing) set to at most 0; cv/feasible again."""
    if not waiting_rows or "error" in rec:
        return rec
    g = [min(v, 0.0) if n.split(":")[-1] in waiting_rows else v for n, v in zip(names, rec["g"])]
    cv = float(sum(max(0.0, v) for v in g))
    return dict(rec, g=g, cv=cv, feasible=cv == 0.0)


#: trust region of the local search, as a fraction of each variable's range: the first radius,
#: its growth on a better batch and shrink on none, and its bounds (the smallest still moves a
#: variable by about one layout grid step or one unit)
TR_START, TR_GROW, TR_SHRINK, TR_MIN, TR_MAX = 0.08, 1.6, 0.5, 0.02, 0.5


def rank(r: dict) -> tuple:
    """Feasibility first: a feasible record beats any infeasible one, then the larger objective;
    among infeasible ones the smaller total violation; a failed simulation comes last."""
    if "error" in r:
        return (2, 0.0)
    return (0, -r["objective"]) if r.get("feasible") else (1, r.get("cv", FAIL_CV))


def neighbour(x: dict, names: tuple, bounds: dict, radius: float, rng: np.random.Generator) -> dict:
    """A point near *x*: each variable moves with probability max(0.3, 2/n) by a normal step of
    *radius* x its range (integers by at least one unit), clipped to the bounds and snapped to
    the layout grid; at least one variable moves."""
    for _ in range(100):
        out = dict(x)
        moved = False
        for n in names:
            if rng.random() >= max(0.3, 2.0 / len(names)):
                continue
            lo, hi = bounds[n]
            if n in O.INTS:
                step = int(round(rng.normal(0.0, max(1.0, radius * (hi - lo)))))
                v = int(min(math.floor(hi), max(math.ceil(lo), int(x[n]) + step)))
            else:
                v = float(x[n]) + rng.normal(0.0, radius * (hi - lo))
                v = min(hi, max(lo, v))
                v = round(round(v / O.GRID_UM) * O.GRID_UM, 6)
                v = min(math.floor(hi / O.GRID_UM + 1e-9) * O.GRID_UM, max(math.ceil(lo / O.GRID_UM - 1e-9) * O.GRID_UM, v))
            moved |= v != x[n]
            out[n] = v
        if moved:
            return out
    raise SizeError("search: no neighbour differs from the incumbent (every variable pinned by its bounds?)")


def search(ctx: O.Context, seed: int, n_batch: int, pop: int, start: dict, tag: str,
           out=sys.stderr, waiting_rows: set[str] = frozenset(), stabiliser: bool = False) -> list[dict]:
    """Seeded trust-region local search from *start* (the committed sizing's variables,
    candidate 0), batches of *pop* neighbours of the incumbent, feasibility first
    (:func:`rank`): a batch that holds a better record moves the incumbent there and widens the
    region (x :data:`TR_GROW`), a batch without one narrows it (x :data:`TR_SHRINK`). Objective
    :func:`objective` (the worst normalised margin); rows in *waiting_rows* are not constraints
    (see :func:`unblock`). The input stabiliser's widths are searched only with *stabiliser*
    (the structure of *ctx*'s netlist). Each batch prints evaluations, the feasible fraction,
    the best margin and the radius."""
    rng = np.random.default_rng(seed)
    bounds = O.bounds_for(ctx.spec, "size")
    var_names = O.size_vars(stabiliser)
    names = O.constraint_names(ctx)
    records, t0 = [], time.time()
    # candidate 0 alone first, at all 8 codes of every pair: the other candidates then simulate
    # the CODE_WINDOW codes around its choice at each pair (the trim moves a pair's code by one
    # or two steps between neighbouring sizings; the pair's code is still the best among those)
    base = O.evaluate(ctx, [O.decode_size(start, stabiliser)], f"{tag}_base")[0]
    for name, p in base.get("pairs", {}).items():
        if "code" in p:
            lo = min(max(0, p["code"] - CODE_WINDOW // 2), 8 - CODE_WINDOW)
            ctx.pair_codes[name] = tuple(range(lo, lo + CODE_WINDOW))
    inc, inc_rec, radius = {n: start[n] for n in var_names}, None, TR_START
    for gen in range(n_batch):
        pts = ([dict(inc)] if gen == 0 else []) + [neighbour(inc, var_names, bounds, radius, rng)
                                                   for _ in range(pop - (1 if gen == 0 else 0))]
        recs = [unblock(r, names, waiting_rows) for r in
                O.evaluate(ctx, [O.decode_size(x, stabiliser) for x in pts], f"{tag}_g{gen}")]
        for k, (x, r) in enumerate(zip(pts, recs)):
            r["id"] = f"{tag}-{gen * pop + k}"
            r["source"] = "baseline" if gen == 0 and k == 0 else "size"
            r["objective"] = objective(r, ctx.spec, waiting_rows)
            r["margins"] = margins(r, ctx.spec)
            r["x"] = x
        records.extend(recs)
        best = min(recs, key=rank)
        if inc_rec is None or rank(best) < rank(inc_rec):
            moved = inc_rec is not None
            inc, inc_rec = dict(best["x"]), best
            radius = min(TR_MAX, radius * TR_GROW) if moved else radius
        else:
            radius = max(TR_MIN, radius * TR_SHRINK)
        feas = [r for r in records if r.get("feasible")]
        el = time.time() - t0
        top = max(feas, key=lambda r: r["objective"]) if feas else None
        print(f"[size {tag}] batch {gen + 1}/{n_batch}  evals {len(records)}  feasible {len(feas)} "
              f"({100.0 * len(feas) / len(records):.0f} %; this batch {sum(bool(r.get('feasible')) for r in recs)}/"
              f"{len(recs)})  radius {radius:.3f}  "
              + (f"best worst-margin {top['objective']:+.2f} ({top['id']}: S21 {top['s21_db']:.2f} dB, "
                 f"NF {top['nf_db']:.2f} dB, I {top['current_ma']:.2f} mA, mu {top['mu_min']:.3f})"
                 if top else "no feasible candidate yet")
              + f"  ({el:.0f} s, ETA {el / (gen + 1) * (n_batch - gen - 1):.0f} s)", file=out, flush=True)
    return records


#: a candidate predicted within this total violation (spec units) may be qualified when fewer
#: than --top are predicted feasible: the prediction's own error at the binding pair is of that
#: order (README, closed-loop sizing), and the extraction, not the prediction, decides adoption
NEAR_CV = 0.3
FAIL_CV = 1e9  #: total violation of a record without one


def pick(records: list[dict], top: int) -> list[dict]:
    """Candidates to qualify: the baseline when feasible, then the best feasible ones by
    objective, one per device family (unit Nx of Q1/Q2, Q3, P1 units); then, to fill *top*, the
    nearest-to-feasible ones (total violation below :data:`NEAR_CV`)."""
    out, seen = [], set()
    base = [r for r in records if r["source"] == "baseline" and r.get("feasible")]
    rest = sorted((r for r in records if r.get("feasible") and r["source"] != "baseline"),
                  key=lambda r: -r["objective"])
    near = sorted((r for r in records if "error" not in r and not r.get("feasible")
                   and r["cv"] < NEAR_CV), key=lambda r: r["cv"])
    for r in base + rest + near:
        s = r["sizing"]
        fam = (s["nx1"], s["nx2a"], s["nx3"], s["mp1"])
        if r["source"] != "baseline" and (fam in seen or len(out) >= top + len(base)):
            continue
        seen.add(fam)
        out.append(r)
    return out


# ----------------------------------------------------------------------------- qualification

def _run(cmd: list[str], log: Path, env: dict | None = None) -> int:
    log.parent.mkdir(parents=True, exist_ok=True)
    with log.open("w") as fh:
        return subprocess.run(cmd, cwd=ROOT, stdout=fh, stderr=subprocess.STDOUT,
                              env=dict(os.environ, **(env or {}))).returncode


def pex_codes(work: Path) -> dict[str, int]:
    """Trim codes the post-layout calibration of a qualification chose, by pair name
    (``slow@85C``); empty if it did not run."""
    import csv
    p = Path(work) / "trim_pex.csv"
    if not p.exists():
        return {}
    with p.open() as fh:
        return {f"{r['corner']}@{float(r['temp_c']):g}C": int(r["code"]) for r in csv.DictReader(fh)}


def post_layout_rows(json_paths: list[Path]) -> list[dict]:
    """Rows of ``arquel check --json`` outputs (strict: a waiting row still counts as failing, a
    row not measured is kept and fails; only a row not run by request, ``--small-only``'s
    large-signal rows, is left out)."""
    rows = []
    for p in json_paths:
        rows += [r for r in json.loads(Path(p).read_text())["rows"]
                 if r["measured"] is not None or r["ok"] is not None]
    return rows


def worst_margins(rows: list[dict]) -> dict[str, tuple[float, str, float]]:
    """Worst margin per row over every corner: {row: (margin, corner, measured)}."""
    out: dict[str, tuple[float, str, float]] = {}
    for r in rows:
        if r["row"] in ("supply", "area") or r["measured"] is None:
            continue  # a row not measured is a failing row (qualify), not a margin
        if r["row"] not in out or r["margin"] < out[r["row"]][0]:
            out[r["row"]] = (r["margin"], r["corner"], r["measured"])
    return out


def _make(design: Path, work: Path, jobs: int) -> list[str]:
    """``make`` with the layout/extraction variables pointing at a candidate's copy in *work*."""
    nl = work / design.name / f"{design.name}.spice"
    lay = work / "layout"
    return ["make", "--no-print-directory", f"LNA_NETLIST={nl}", f"LNA_SCHEMATIC={nl}",
            f"LAYOUT_BUILD={lay}", f"DRC_DIR={work / 'drc'}", f"LVS_DIR={work / 'lvs'}",
            f"LNA_PNG={lay / 'layout.png'}", f"PEX_DIR={work / 'pex'}", f"LAYOUT_NPROC={jobs}",
            f"PEX_NPROC={jobs}"]


def screen_area(design: Path, rec: dict, work: Path) -> bool:
    """Generate the candidate's layout and hold its area against the spec (seconds, not the
    minutes of a full qualification): the search cannot see the area."""
    work = Path(work)
    O.copy_design(design, work, rec["sizing"], [f"candidate {rec['id']} under qualification"])
    rc = _run(_make(design, work, 1) + ["layout", "area"], work / "area.log")
    txt = (work / "area.log").read_text()
    rec["area_line"] = next((ln for ln in txt.splitlines() if ln.startswith("area ")), f"exit {rc}")
    return rc == 0


def qual_default(design: Path) -> tuple[str, str]:
    """The qualification's corner sets and temperatures: the `ci` set and the temperatures of the
    design's corners.yaml, as ``--corners``/``--temps`` text."""
    cs = load_corners(Path(design) / "corners.yaml")
    return ",".join(cs.named_set(QUAL_SET)), ",".join(f"{t:g}" for t in cs.temperatures)


def qualify(design: Path, rec: dict, work: Path, jobs: int, corners: str | None = None,
            temps: str | None = None, out=sys.stderr, waiting_rows: list | None = None) -> dict:
    """Layout, DRC, LVS, guard/centroid/area, extraction and post-layout check of one candidate
    on a copy of the design under *work*. Returns the step results and post-layout margins."""
    t0 = time.time()
    work = Path(work)
    qc, qt = qual_default(design)
    corners, temps = corners or qc, temps or qt
    d = work / design.name
    if not d.exists():
        O.copy_design(design, work, rec["sizing"], [f"candidate {rec['id']} under qualification"])
    mk = _make(design, work, jobs)
    res: dict = {"id": rec["id"], "dir": str(work), "steps": {}}

    def step(name: str, cmd: list[str]) -> bool:
        rc = _run(cmd, work / f"{name}.log")
        res["steps"][name] = rc
        state = "ok" if rc == 0 else f"FAIL (exit {rc}, log {work / name}.log)"
        print(f"[size qualify {rec['id']}] {name}: {state}  ({time.time() - t0:.0f} s)", file=out, flush=True)
        return rc == 0

    ok = all(step(t, mk + [t]) for t in ("layout", "area", "guardcheck", "centroidcheck", "drc", "lvs"))
    if ok:
        ok = step("pex", mk + ["pex"])
    pex = work / "pex" / f"{design.name}_pex.spice"
    if ok:
        py = str(ROOT / ".venv" / "bin" / "python") if (ROOT / ".venv").exists() else sys.executable
        ok = step("trim_pex", [py, "pex/trim_pex.py", str(d), str(pex), "--corners", corners, "--temps", temps,
                               "--out", str(work / "trim_pex.csv"), "--build", str(work / "ptrim"),
                               "--jobs", str(jobs)]) or res["steps"]["trim_pex"] == 2
        arq = [py, "-m", "arquel.cli", "check", str(d), "--source", "pex", "--netlist", str(pex),
               "--codes", str(work / "trim_pex.csv"), "--short", "--jobs", str(jobs),
               "--area", str(work / "layout" / "area.txt")]
        if ok:
            step("check_small", arq + ["--corners", corners, "--temps", temps, "--small-only",
                                       "--json", str(work / "pex_small.json"), "--build", str(work / "chk_s")])
            step("check_large", arq + ["--corners", "typ", "--json", str(work / "pex_typ.json"),
                                       "--build", str(work / "chk_l")])
    jsons = [p for p in (work / "pex_small.json", work / "pex_typ.json") if p.exists()]
    rows = post_layout_rows(jsons) if len(jsons) == 2 else []
    res["rows"] = rows
    res["worst"] = worst_margins(rows)
    waits = waiting(design.resolve().name) if waiting_rows is None else waiting_rows
    res["failing"], res["waiting"] = [], []
    for r in rows:
        if r["ok"] is False:
            text = (f"{r['row']} at {r['corner']} ({r['measured']:.3f} against {r['limit']:g})"
                    if r["measured"] is not None else f"{r['row']} at {r['corner']} ({r.get('why', 'not measured')})")
            res["waiting" if is_waiting(waits, r["row"], "pex", r["corner"]) else "failing"].append(text)
    res["failing"], res["waiting"] = sorted(set(res["failing"])), sorted(set(res["waiting"]))
    res["signoff"] = all(res["steps"].get(t) == 0 for t in
                         ("layout", "drc", "lvs", "guardcheck", "centroidcheck", "area", "pex"))
    res["pass"] = bool(res["signoff"] and rows and not res["failing"]
                       and res["steps"].get("trim_pex") == 0)
    skip = {w[0] for w in waits if w[2] is None}
    target = load_spec(d / "spec.yaml").limit("search_margin") if (d / "spec.yaml").exists() else \
        load_spec(design / "spec.yaml").limit("search_margin")
    norm = [m / target[k] for k, (m, _, _) in res["worst"].items() if k in target and k not in skip]
    res["objective"] = min(norm) if norm else -CLAMP
    res["seconds"] = time.time() - t0
    res["pex_report"] = str(work / "pex" / "pex_report.json")
    print(f"[size qualify {rec['id']}] {'PASS' if res['pass'] else 'fail'}: post-layout worst margin "
          f"{res['objective']:+.2f} x target" + (f"; failing {', '.join(res['failing'][:4])}" if res["failing"] else "")
          + f"  ({res['seconds']:.0f} s)", file=out, flush=True)
    return res


# ----------------------------------------------------------------------------- gap

GAP_ROWS = ("s21", "nf", "s11", "s22", "supply_current", "stability")


GAP_ROWS = ("s21", "nf", "s11", "s22", "supply_current", "stability")


def gap(design: Path, sizing: dict, pex_netlist: Path, allow: list, offsets: dict, work: Path,
        corner=None, code: int | None = None) -> dict:
    """Schematic-to-extracted gap at *corner* (default typ 27 C) and trim *code*: {row:
    (schematic, schematic with the allowances and the residual offsets of that point,
    extracted)}."""
    spec = load_spec(design / "spec.yaml")
    corner = corner or load_corners(design / "corners.yaml").corner("typ")
    cand = dict(sizing, **code_bits(nominal_code(spec) if code is None else code))
    nl = render_netlist(design, sizing, symbolic=True)
    allow = on_nets(allow, nl)
    w = Path(work) / corner.name.replace("@", "_")
    sch, _ = B.smallsig(design, corner, [cand], w / "sch", B.SHORT, nl)
    sch_a, _ = B.smallsig(design, corner, [cand], w / "allow", B.SHORT, nl, allow=allow)
    ext, _ = B.smallsig(design, corner, [cand], w / "pex", B.SHORT, Path(pex_netlist).read_text())
    for r in (sch[0], sch_a[0], ext[0]):
        if isinstance(r, dict):
            raise SizeError(f"gap bench: {r['error']}")
    f0, f2 = figures(sch[0], spec), figures(ext[0], spec)
    f1 = O.corrected(figures(sch_a[0], spec), offsets)
    return {k: (f0[k], f1[k], f2[k]) for k in GAP_ROWS}


def gaps(design: Path, q: dict, allow: list, offsets: dict, pairs: str, work: Path) -> dict:
    """:func:`gap` of qualified candidate *q* at typ (code 3) and at every search pair at the
    code the search chose for it: {point: {row: (schematic, predicted, extracted)}}."""
    pex = Path(q["dir"]) / "pex" / f"{design.name}_pex.spice"
    out = {"typ": gap(design, q["sizing"], pex, allow, offsets.get("typ", {}), work)}
    for c in O.parse_pairs(design, pairs):
        code = q.get("pair_codes", {}).get(c.name)
        if code is not None:
            out[c.name] = gap(design, q["sizing"], pex, allow, offsets.get(c.name, offsets.get("typ", {})),
                              work, c, code)
    return out


def refresh(design: Path, q: dict, pairs: str, work: Path, source: dict, dest: Path | None = None) -> dict:
    """New ``parasitics.yaml`` from qualified candidate *q*'s extraction: its per-net capacitances,
    and the residual gap they leave at *q* at typ and at each pair (extracted minus schematic
    with them). Returns the gaps."""
    allow = allowances_from_pex(Path(q["pex_report"]))
    tmp = Path(work) / "parasitics_new.yaml"
    write_allowances(tmp, allow, {}, source)
    caps, _, _ = load_allowances(tmp)
    g = gaps(design, q, caps, {}, pairs, Path(work))
    residual = {pt: {k: e - a for k, (_, a, e) in rows.items()} for pt, rows in g.items()}
    cap_effect = {pt: {k: a - s0 for k, (s0, a, _) in rows.items()} for pt, rows in g.items()}
    write_allowances(dest or design / "parasitics.yaml", allow, residual, source, cap_effect)
    return g


# ----------------------------------------------------------------------------- adoption

def _rec_brief(r: dict) -> str:
    if "s21_db" not in r:
        return "the sizing committed before this run, as it stands (qualified whatever the search found)"
    return (f"S21 {r['s21_db']:.2f} dB, NF {r['nf_db']:.2f} dB, S11 {r['s11_db']:.1f}, S22 {r['s22_db']:.1f} dB, "
            f"I {r['current_ma']:.2f} mA, mu {r['mu_min']:.3f}")


def binding(records: list[dict], n: int = 3) -> list[str]:
    """The rows and corners that bind the closest candidates (least total violation)."""
    close = sorted((r for r in records if "error" not in r), key=lambda r: r["cv"])[:n]
    out = []
    for r in close:
        names = r.get("g_names", [])
        viol = [f"{nm} {v:+.2f}" for nm, v in zip(names, r["g"]) if v > 0]
        out.append(f"{r['id']}: " + (", ".join(viol) if viol else "feasible"))
    return out


def write_report(path: Path, meta: dict) -> None:
    """designs/<block>/size-report.md: the run, the candidates qualified, the adopted one's
    per-corner post-layout figures and the schematic-to-extracted gap before/after allowances."""
    L = [f"# arquel size: {meta['design']}", "",
         f"Run {meta['run']} (seed {meta['seed']}, {meta['rounds']} round(s) of {meta['budget']} batches x "
         f"{meta['pop']} candidates, pairs {meta['pairs']}), {meta['seconds'] / 60:.1f} min on {meta['jobs']} "
         "worker(s). Written by `arquel size`; the adopted sizing's provenance is in `sizing.yaml`.", "",
         f"Method: every candidate is judged at typ 27 C (code {meta['nominal_code']}) and at the pairs above, "
         "each at its best trim code, with the last extraction's per-net wiring capacitance added to the bench "
         "(`parasitics.yaml`); the objective is the worst row margin over the design-review targets "
         f"({', '.join(f'{k} {v:g}' for k, v in meta['margin_target'].items())}; the spec's "
         "checks.search_margin). The best candidates are qualified "
         "through layout, DRC, LVS, extraction, post-layout trim and check.", ""]
    for rd in meta["round_info"]:
        L += [f"## Round {rd['round']}", "",
              (f"Search: {rd['evals']} evaluations, {rd['feasible']} feasible"
               f"{' (%.0f %%)' % (100.0 * rd['feasible'] / rd['evals']) if rd['evals'] else ''}; allowances from "
               f"{rd['allow_source'] or 'none'}." if rd["round"] else
               "No search (--refresh): the start point qualified first; its extraction replaced the allowances "
               f"of {rd['allow_source'] or 'none'} for the search."), "",
              "| candidate | search worst margin (x target) | schematic typ | post-layout | worst margin (x target) | failing |",
              "| --- | --- | --- | --- | --- | --- |"]
        for q in rd["qualified"]:
            so = q["search_objective"]
            L.append(f"| {q['id']} | {'-' if so != so else f'{so:+.2f}'} | {q['brief']} | "
                     f"{'PASS' if q['pass'] else 'fail'} | {q['objective']:+.2f} | "
                     f"{'; '.join(q['failing'][:3]) or '-'}"
                     f"{' (waiting in UNMET.md: ' + '; '.join(q['waiting'][:2]) + ')' if q.get('waiting') else ''} |")
        L.append("")
    a = meta.get("adopted")
    if a:
        L += ["## Adopted", "", f"**{a['id']}** (round {a['round']}).", "",
              "Post-layout worst margin per row over the qualification pairs (each at its calibrated code):", "",
              "| row | worst measured | margin | at |", "| --- | --- | --- | --- |"]
        L += [f"| {k} | {v:.3f} | {m:+.3f} | {c} |" for k, (m, c, v) in a["worst"].items()]
        L += ["", "Post-layout figures per corner/temperature pair:", ""]
        rows = a["rows"]
        corners = list(dict.fromkeys(r["corner"] for r in rows))
        names = list(dict.fromkeys(r["row"] for r in rows if r["row"] not in ("supply", "area")))
        L += ["| pair | " + " | ".join(names) + " |", "| --- |" + " --- |" * len(names)]
        for c in corners:
            cell = {r["row"]: r for r in rows if r["corner"] == c}
            L.append(f"| {c} | " + " | ".join(
                (f"{cell[n]['measured']:.2f} ({cell[n]['margin']:+.2f})" if n in cell else "") for n in names) + " |")
        if a.get("gap"):
            L += ["", "Schematic-to-extracted gap of the adopted design at each judged point (typ 27 C at "
                  "code 3, each pair at the code the search chose). Before: the plain schematic. After: "
                  "what the search predicted (schematic with the allowance capacitors and the residual "
                  "offsets it used):", "",
                  "| point | row | schematic | search prediction | extracted | gap before | gap after |",
                  "| --- | --- | --- | --- | --- | --- | --- |"]
            for pt, rows in a["gap"].items():
                for k, (s0, s1, e) in rows.items():
                    L.append(f"| {pt} | {k} | {s0:.3f} | {s1:.3f} | {e:.3f} | {e - s0:+.3f} | {e - s1:+.3f} |")
    else:
        L += ["## No candidate adopted", "", "Binding rows of the closest candidates:", ""]
        L += [f"- {b}" for b in meta.get("binding", [])]
    write_atomic(path, "\n".join(L) + "\n")


def add_args(p: argparse.ArgumentParser) -> None:
    p.add_argument("design", type=Path, help="design folder, e.g. designs/lna_nc")
    p.add_argument("--seed", type=int, default=1)
    p.add_argument("--budget", type=int, default=6, help="search batches per round")
    p.add_argument("--pop", type=int, default=16, help="candidates per batch")
    p.add_argument("--rounds", type=int, default=1, help="search/qualify/refresh rounds")
    p.add_argument("--top", type=int, default=2, help="candidates qualified per round beside candidate 0")
    p.add_argument("--pairs", default=None,
                   help="binding corner@temperature pairs (default: the spec's checks.search_pairs)")
    p.add_argument("--refresh", action="store_true",
                   help="qualify the start point first and refresh the allowances from its extraction "
                        "(after the layout generator or the structure changed)")
    p.add_argument("--stabiliser", action="store_true",
                   help="search with the input stabiliser (rs_w, cs_w) even if the committed sizing has none")
    p.add_argument("--qual-corners", default=None, help="default: the `ci` set of corners.yaml")
    p.add_argument("--qual-temps", default=None, help="default: the temperatures of corners.yaml")
    p.add_argument("--spec", type=Path, default=None,
                   help="size against this spec.yaml instead of the design's (retarget)")
    p.add_argument("--out", type=Path, default=None,
                   help="write the adopted sizing and report into this folder (a copy of the design) "
                        "instead of the design itself")
    p.add_argument("--build", type=Path, default=None, help="scratch folder (default build/<design>/size)")
    add_executor_args(p)


def run(args: argparse.Namespace) -> int:
    t_start = time.time()
    try:
        src = Path(args.design)
        if args.pairs is None:
            args.pairs = ",".join(load_spec(Path(args.spec) if getattr(args, "spec", None) else src / "spec.yaml")
                                  .limit("search_pairs"))
        if args.budget < 1 or args.pop < 2 or args.rounds < 1 or args.top < 0:
            raise SizeError("--budget, --rounds must be >= 1, --pop >= 2, --top >= 0")
        # the design the run writes: the design itself, or a copy (retarget variants)
        design = src
        if args.out is not None or args.spec is not None:
            dest = Path(args.out or build_dir(src) / "size" / "design")
            design = dest / src.name if dest.name != src.name else dest
            if design.resolve() != src.resolve():
                design.mkdir(parents=True, exist_ok=True)
                for f in ("corners.yaml", f"{src.name}.spice.j2", "sizing.yaml", "parasitics.yaml"):
                    if (src / f).exists():
                        shutil.copy(src / f, design / f)
                shutil.copy(args.spec or (src / "spec.yaml"), design / "spec.yaml")
        spec = load_spec(design / "spec.yaml")
        O.bounds_for(spec, "size")
        run_id = time.strftime("%Y%m%d-%H%M%S")
        # each run in its own folder: a later run never overwrites the files an earlier one's
        # report points at
        build = Path(args.build or build_dir(src) / "size" / run_id)
        ex = make_executor(args.jobs, args.scheduler)
        jobs = ex.workers
        rounds, adopted, all_recs = [], None, []
        # the rounds refresh a working copy of the allowances; the design's own file changes
        # only with an adoption (a run that adopts nothing keeps every earlier result)
        par = build / "parasitics.yaml"
        par.parent.mkdir(parents=True, exist_ok=True)
        if (design / "parasitics.yaml").exists():
            shutil.copy(design / "parasitics.yaml", par)
        # rows UNMET.md lists as waiting at every corner in both views: measured and reported,
        # not constraints (the same rule as arquel check's exit status)
        waits = waiting(src.name)
        wait_rows = {w[0] for w in waits if w[2] is None and
                     {v[1] for v in waits if v[0] == w[0] and v[2] is None} >= {"schematic", "pex"}}
        if wait_rows:
            print(f"[size] rows waiting in UNMET.md (measured, not constraints): {', '.join(sorted(wait_rows))}",
                  file=sys.stderr, flush=True)
        qualified_nl: dict[str, dict] = {}  # rendered netlist -> its qualification (none twice)
        try:
            if args.refresh:
                # parasitics.yaml holds the gap of the layout it was extracted from; after the
                # generator or the structure changed, the search would predict with that old gap
                # (issue 22: 0.5 dB of S21 and 0.75 dB of S11 at slow/85 C pessimistic, so the
                # start point fell outside NEAR_CV and nothing was qualified). --refresh qualifies
                # the start point first (the committed sizing through this run's structure) and
                # refreshes the working allowances from its extraction: round 0 of the report, a
                # qualified candidate like any other.
                committed0 = load_sizing(design / "sizing.yaml")
                sz0 = O.decode_size(O.encode_size(committed0, spec), use_stabiliser(committed0, args.stabiliser))
                r0 = {"id": "r0-start", "source": "start", "objective": float("nan"), "sizing": sz0}
                _, _, asrc0 = load_allowances(par)
                print("[size] round 0: qualifying the start point to refresh the allowances (--refresh)",
                      file=sys.stderr, flush=True)
                q = qualify(design, r0, build / "r0" / "q_r0-start", jobs, args.qual_corners, args.qual_temps)
                q.update(search_objective=float("nan"), sizing=sz0, round=0, pair_codes=pex_codes(Path(q["dir"])),
                         brief="the start point: the committed sizing through this run's structure")
                qualified_nl[render_netlist(design, sz0)] = q
                if q["signoff"]:
                    # what the old allowances predicted for it against its extraction (the report's gap)
                    allow0, points0, _ = load_allowances(par)
                    q["gap"] = gaps(design, q, allow0, points0.get("residual", {}), args.pairs,
                                    Path(q["dir"]) / "gap")
                rounds.append({"round": 0, "evals": 0, "feasible": 0, "allow_source": asrc0.get("candidate", ""),
                               "qualified": [q]})
                if q["signoff"] and Path(q["pex_report"]).exists():
                    refresh(design, q, args.pairs, Path(q["dir"]) / "refresh",
                            {"run": run_id, "round": 0, "candidate": q["id"]}, par)
                if q["pass"]:
                    adopted = q
            for rnd in range(1, args.rounds + 1):
                allow, points, asrc = load_allowances(par)
                offsets = points.get("residual", {})
                base = O.encode_size(load_sizing(design / "sizing.yaml"), spec)
                # the search keeps the committed sizing's structure (input stabiliser or none)
                # unless --stabiliser asks for it
                stabiliser = use_stabiliser(load_sizing(design / "sizing.yaml"), args.stabiliser)
                ctx = make_size_context(design, build / f"r{rnd}" / "search", allow, args.pairs,
                                        search_views(points), stabiliser)
                ctx.executor = ex
                print(f"[size] round {rnd}/{args.rounds}: search {args.budget} x {args.pop} at typ + "
                      f"{args.pairs} on {ex.describe()}; {len(allow)} allowance capacitor(s)",
                      file=sys.stderr, flush=True)
                recs = search(ctx, args.seed + rnd - 1, args.budget, args.pop, base, f"r{rnd}",
                              waiting_rows=wait_rows, stabiliser=stabiliser)
                names = O.constraint_names(ctx)
                for r in recs:
                    r["g_names"] = names
                all_recs += recs
                O._save(build / f"r{rnd}" / "records.json", recs)
                # the best candidates whose generated layout fits the area row (baseline first)
                # The committed sizing itself is qualified too, as it stands: the search's unit
                # rule may not reach it (a sizing drawn before the rule), and
                # a prediction is no reason to drop the design that is signed off today; the
                # extraction decides between it and the searched candidates.
                # Its prediction is candidate 0's (the same sizing through the unit rule): a
                # committed design predicted far from feasible (a retargeted spec it cannot meet)
                # is not worth the minutes of a qualification.
                committed = {"id": f"r{rnd}-committed", "source": "committed", "objective": float("nan"),
                             "sizing": load_sizing(design / "sizing.yaml")}
                c0 = next((r for r in recs if r["source"] == "baseline"), {})
                near0 = "error" not in c0 and c0.get("cv", FAIL_CV) < NEAR_CV
                # candidate 0 that renders to the committed netlist stands for it (one qualification)
                same = bool(c0) and (render_netlist(design, c0["sizing"]) ==
                                     render_netlist(design, committed["sizing"]))
                ranked = ([committed] if near0 and not same else []) + pick(recs, len(recs))
                with ThreadPoolExecutor(max_workers=jobs) as pool:
                    fits = list(pool.map(lambda r: screen_area(design, r, build / f"r{rnd}" / f"q_{r['id']}"),
                                         ranked[:3 * (args.top + 1) + 1]))
                for r in ranked[:len(fits)]:
                    print(f"[size] round {rnd}: {r['id']} {r['area_line']}", file=sys.stderr, flush=True)
                fit = [r for r, ok in zip(ranked, fits) if ok]
                fit = [r for r in fit if render_netlist(design, r["sizing"]) not in qualified_nl]
                cands = ([r for r in fit if r["source"] in ("committed", "baseline")]
                         + [r for r in fit if r["source"] not in ("committed", "baseline")][:args.top])
                for k, r in enumerate(cands):
                    print(f"[size] round {rnd}: qualifying {k + 1}/{len(cands)} {r['id']} ({_rec_brief(r)})",
                          file=sys.stderr, flush=True)
                # the candidates' sign-off flows run side by side, the workers shared among them
                share = max(1, jobs // max(1, len(cands)))
                with ThreadPoolExecutor(max_workers=max(1, len(cands))) as pool:
                    quals = list(pool.map(lambda r: qualify(design, r, build / f"r{rnd}" / f"q_{r['id']}",
                                                            share, args.qual_corners, args.qual_temps), cands))
                for q, r in zip(quals, cands):
                    qualified_nl[render_netlist(design, r["sizing"])] = q
                    q.update(search_objective=r["objective"], brief=_rec_brief(r), sizing=r["sizing"],
                             round=rnd, pair_codes={k: p["code"] for k, p in r.get("pairs", {}).items()
                                                    if "code" in p} or pex_codes(Path(q["dir"])))
                    if q["signoff"]:
                        # what the search predicted (allowances + residual of this round) against
                        # what the extraction gave, beside the plain schematic, at every point
                        q["gap"] = gaps(design, q, allow, offsets, args.pairs, Path(q["dir"]) / "gap")
                rounds.append({"round": rnd, "evals": len(recs), "feasible": sum(bool(r.get("feasible")) for r in recs),
                               "allow_source": asrc.get("candidate", ""), "qualified": quals})
                passing = [q for q in quals if q["pass"]]
                # the next round's allowances: the best passing extraction of this round; with none,
                # the best signed-off one, unless an earlier round's passing candidate (the one that
                # would be adopted) already gave them
                best = max(passing or ([] if adopted is not None else [q for q in quals if q["signoff"]]) or [None],
                           key=lambda q: -CLAMP if q is None else q["objective"])
                if best is not None and Path(best["pex_report"]).exists():
                    # the layout in the loop: the next round's bench carries this extraction
                    refresh(design, best, args.pairs, Path(best["dir"]) / "refresh",
                            {"run": run_id, "round": rnd, "candidate": best["id"]}, par)
                if passing:
                    cand = max(passing, key=lambda q: q["objective"])
                    if adopted is None or cand["objective"] > adopted["objective"]:
                        adopted = cand
        finally:
            ex.close()
        meta = {"design": src.name, "run": run_id, "seed": args.seed, "rounds": args.rounds,
                "margin_target": spec.limit("search_margin"), "nominal_code": nominal_code(spec),
                "budget": args.budget, "pop": args.pop, "pairs": args.pairs, "jobs": jobs,
                "round_info": [{**rd, "qualified": [{k: v for k, v in q.items() if k != "rows"}
                                                    for q in rd["qualified"]]} for rd in rounds]}
        if adopted is None:
            meta["binding"] = binding(all_recs) + [f"{q['id']} post-layout: {', '.join(q['failing'][:4]) or 'sign-off step failed: ' + str(q['steps'])}"
                                                   for rd in rounds for q in rd["qualified"]]
            meta["seconds"] = time.time() - t_start
            write_report(build / "size-report.md", meta)
            write_atomic(build / "result.json", json.dumps({"adopted": None, "binding": meta["binding"],
                                                            "seconds": meta["seconds"]}))
            print(f"arquel size: no candidate passed post-layout; nothing adopted, the design is unchanged "
                  f"(report {build / 'size-report.md'}). Binding rows:", file=sys.stderr)
            for b in meta["binding"]:
                print(f"  {b}", file=sys.stderr)
            return 2
        prov = {"run": run_id, "seed": args.seed, "candidate": adopted["id"], "round": adopted["round"],
                "budget": {"rounds": args.rounds, "batches": args.budget, "pop": args.pop, "top": args.top,
                           "pairs": args.pairs},
                "post_layout_worst_margin": {k: f"{m:+.3f} at {c}" for k, (m, c, _) in adopted["worst"].items()}}
        O.write_sizing(design / "sizing.yaml", adopted["sizing"],
                     [f"Sizing of {src.name} (the variables of {src.name}.spice.j2), adopted by `arquel size`",
                      "(no hand edit): see size-report.md and the provenance below. Lengths as SPICE strings."],
                     prov)
        (design / f"{src.name}.spice").write_text(render_netlist(design, adopted["sizing"], symbolic=False))
        if par.exists():
            write_atomic(design / "parasitics.yaml", par.read_text())
        meta["adopted"] = adopted
        meta["seconds"] = time.time() - t_start
        write_report(design / "size-report.md", meta)
        write_atomic(build / "result.json", json.dumps({"adopted": {k: adopted.get(k) for k in (
            "id", "round", "sizing", "worst", "objective", "gap")}, "design": str(design),
            "seconds": meta["seconds"]}))
        print(f"arquel size: adopted {adopted['id']} (post-layout worst margin {adopted['objective']:+.2f} x "
              f"target) -> {design / 'sizing.yaml'}, {design / 'size-report.md'}", file=sys.stderr)
        return 0
    except KeyboardInterrupt:
        print("arquel size: interrupted; the design's sizing.yaml is unchanged", file=sys.stderr)
        return 130
    except (SpecError, CornerError, NetlistError, SimError, O.OptimizeError, SizeError, OSError,
            ValueError) as exc:
        print(f"arquel size: error: {exc}", file=sys.stderr)
        return 1


# ----------------------------------------------------------------------------- retarget

def retarget_args(p: argparse.ArgumentParser) -> None:
    add_args(p)
    p.add_argument("specs", type=Path, nargs="+", help="spec variants (e.g. tests/cases/specs/retarget/*.yaml)")
    p.add_argument("--report", type=Path, default=None, help="markdown to write (default <design>/retarget.md)")


def _changed_rows(base, var) -> list[str]:
    out = []
    for k, r in var.rows.items():
        b = base.rows.get(k)
        if b is None or b.limit != r.limit or getattr(b, "band", None) != getattr(r, "band", None):
            band = f" over {r.band[0]:g}-{r.band[1]:g} GHz" if getattr(r, "band", None) else ""
            out.append(f"{k} {r.limit:g} {r.unit}{band}")
    return out


def retarget_run(args: argparse.Namespace) -> int:
    """``arquel size`` on a copy of the design for each spec variant; one markdown table."""
    design = Path(args.design)
    base = load_spec(design / "spec.yaml")
    root = Path(args.build or build_dir(design) / "retarget")
    qc, qt = qual_default(design)
    args.qual_corners, args.qual_temps = args.qual_corners or qc, args.qual_temps or qt
    lines = ["# Retarget proof: `arquel size` on spec variants of lna_nc", "",
             f"Written by `arquel retarget` (`make retarget`): seed {args.seed}, {args.rounds} round(s) of "
             f"{args.budget} x {args.pop}, qualification {args.qual_corners} x {args.qual_temps} C. Each variant "
             "is a copy of the design sized from the committed sizing and allowances; post-layout figures are "
             "the worst over the qualification pairs (each at its calibrated trim code).", "",
             "| variant | rows changed | result | adopted sizing | post-layout worst (margin) | wall time |",
             "| --- | --- | --- | --- | --- | --- |"]
    rc_all = 0
    for sp in args.specs:
        name = Path(sp).stem
        t0 = time.time()
        ns = argparse.Namespace(**{**vars(args), "spec": Path(sp), "out": root / name,
                                   "build": root / name / "build"})
        rc = run(ns)
        res_p = root / name / "build" / "result.json"
        res = json.loads(res_p.read_text()) if res_p.exists() else {}
        changed = ", ".join(_changed_rows(base, load_spec(sp))) or "-"
        a = res.get("adopted")
        if rc == 0 and a:
            s = a["sizing"]
            sz = (f"Q1 {s['nx1']}, Q2 {s['nx2a'] + s['nx2b']}, Q3 {s['nx3']} emitters; P1/P2 {s['mp1']}/{s['mp2']} x "
                  f"{s['wp']}; RF {s['rf_w']} x {s['rf_l']}; RE {s['re_w']}; "
                  + (f"stabiliser RS w {s['rs_w']}, CS w {s['cs_w']}" if "rs_w" in s else "no stabiliser"))
            worst = "; ".join(f"{k} {v:.2f} ({m:+.2f}, {c})" for k, (m, c, v) in a["worst"].items())
            result = f"adopted {a['id']}"
        else:
            sz, worst = "-", "; ".join(res.get("binding", [])[:3]) or "error (see the log)"
            result = "infeasible" if rc == 2 else f"error (exit {rc})"
            rc_all = max(rc_all, rc)
        lines.append(f"| {name} | {changed} | {result} | {sz} | {worst} | {(time.time() - t0) / 60:.1f} min |")
        write_atomic(args.report or design / "retarget.md", "\n".join(lines) + "\n")
    return rc_all
