"""``arquel check``: run the benches at corners and hold every figure against the frozen spec.

Prints one table, every spec row at every corner: brief | limit | corner | measured | margin | pass.
Exit status as CACE: 0 all pass, 2 a spec failure (or a broken invariant), 1 an error.
"""
from __future__ import annotations

import argparse
import csv
import json
import math
import sys
import time
from pathlib import Path

import numpy as np

from . import benches as B
from . import measure as M
from .corners import CornerError, load_corners
from .netlist import NetlistError, load_sizing, render_netlist, resolve_param
from .runner import SimError, hbt_probes
from .spec import SpecError, load_spec

ROOT = Path(__file__).resolve().parent.parent
NOMINAL_CODE = 3  #: trim code of the typical design (room both ways: slow needs up, fast down)


class CheckError(RuntimeError):
    """A check could not be completed (the message names the bench, candidate and corner)."""


def code_bits(code: int) -> dict[str, int]:
    """Trim code 0..7 -> the bench's bit parameters tb0..tb2 (1 = bit driven to VDD)."""
    if not isinstance(code, int) or not 0 <= code <= 7:
        raise ValueError(f"trim code {code!r} outside 0..7")
    return {f"tb{k}": (code >> k) & 1 for k in range(3)}


def trim_codes(design_dir: Path) -> dict[tuple[str, float], int]:
    """Calibrated codes from ``trim_table.csv`` (corner, temp) -> code; empty if not calibrated."""
    p = Path(design_dir) / "trim_table.csv"
    if not p.exists():
        return {}
    with p.open() as fh:
        return {(r["corner"], float(r["temp_c"])): int(r["code"]) for r in csv.DictReader(fh)}


def layout_area_mm2(root: Path = ROOT) -> float | None:
    """Bounding-box area of the generated layout (``make layout``), or None if not built."""
    p = root / "build" / "layout" / "area.txt"
    if not p.exists():
        return None
    import re
    m = re.search(r"=\s*([\d.]+)\s*mm2", p.read_text())
    return float(m.group(1)) if m else None


def figures(ss: M.SmallSignal, spec) -> dict[str, float]:
    """Small-signal spec figures of one candidate: worst value over each row's band."""
    f = ss.freq
    r = spec.rows
    return {
        "supply_current": ss.idd_ma,
        "s21": float(M.band(f, M.db20(ss.s[:, 1, 0]), *r["s21"].band).min()),
        "nf": float(M.band(f, ss.nf_db, *r["nf"].band).max()),
        "s11": float(M.band(f, M.db20(ss.s[:, 0, 0]), *r["s11"].band).max()),
        "s22": float(M.band(f, M.db20(ss.s[:, 1, 1]), *r["s22"].band).max()),
        "supply_rejection": float(M.band(f, -M.db20(ss.tvdd), *r["supply_rejection"].band).min()),
    }


def evaluate(design_dir: Path, corner, code: int, form: B.Form, workdir: Path,
             netlist_text: str | None = None, large_signal: bool = True) -> dict:
    """All benches for one design at one corner and trim code -> figures, curves, violations."""
    sizing = load_sizing(Path(design_dir) / "sizing.yaml")
    if netlist_text is None:
        netlist_text = render_netlist(design_dir, sizing, symbolic=True)
    cand = [dict(sizing, **code_bits(code))]
    spec = load_spec(Path(design_dir) / "spec.yaml")
    # Nx as numbers (symbolic netlists write {nx1/4}): the 3 mA x Nx model-box check needs them
    hb = [dict(q, nx=resolve_param(q["nx"], cand[0])) for q in hbt_probes(netlist_text)]
    ss, _ = B.smallsig(design_dir, corner, cand, workdir, form, netlist_text)
    if isinstance(ss[0], dict):
        raise CheckError(ss[0]["error"])
    ss = ss[0]
    res = {"corner": corner.name, "temp_c": corner.temp_c, "code": code, "ss": ss,
           "fig": figures(ss, spec) | {"supply": corner.vdd},
           "violations": M.op_violations(ss.op, hb)}
    if large_signal:
        f0 = spec.rows["iip3"].f_ghz * 1e9
        df = spec.rows["iip3"].tone_spacing_mhz * 1e6
        for name, fn, kw in (("twotone", B.twotone, {"f1": f0, "f2": f0 + df}),
                             ("p1db", B.compression, {"f0": spec.rows["p1db_in"].f_ghz * 1e9}),
                             ("supply", B.supply_tone, {})):
            r, _ = fn(design_dir, corner, cand, workdir, form, netlist_text=netlist_text, **kw)
            if "error" in r[0]:
                raise CheckError(r[0]["error"])
            res[name] = r[0]
            res["violations"] += r[0]["tran_violations"]
        res["fig"]["iip3"] = float(res["twotone"]["iip3_dbm"])
        res["fig"]["p1db_in"] = float(res["p1db"]["p1db_dbm"])
    return res


def monte_carlo(design_dir: Path, corner, n: int, seed: int, code: int, form: B.Form,
                workdir: Path, netlist_text: str | None = None) -> dict:
    """Fixed-seed local-mismatch Monte Carlo on the small-signal benches (one ngspice process).

    Mismatch sections draw agauss per instance; ``reset`` between samples redraws. ngspice's
    random generator is seeded with ``set rndseed`` through the deck (seed -> same samples).
    """
    sizing = load_sizing(Path(design_dir) / "sizing.yaml")
    spec = load_spec(Path(design_dir) / "spec.yaml")
    cands = [dict(sizing, **code_bits(code)) for _ in range(n)]
    ss, _ = B.smallsig(design_dir, corner, cands, workdir, form, netlist_text, seed=seed)
    figs = [figures(s, spec) for s in ss if not isinstance(s, dict)]
    errors = [s["error"] for s in ss if isinstance(s, dict)]
    rows = ("s21", "nf", "s11", "s22", "supply_current")
    passed = [all(spec.check(k, f[k])[0] for k in rows) for f in figs]
    out = {"n": n, "seed": seed, "errors": errors, "yield": float(np.mean(passed)) if figs else 0.0}
    for k in rows:
        v = np.array([f[k] for f in figs])
        out[k] = {"mean": float(v.mean()), "sigma": float(v.std(ddof=1)) if len(v) > 1 else 0.0,
                  "min": float(v.min()), "max": float(v.max())}
    out["samples"] = figs
    return out


ORDER = ("supply", "supply_current", "s21", "nf", "s11", "s22", "iip3", "p1db_in",
         "supply_rejection", "area")


def table(spec, results: list[dict], area: float | None) -> tuple[list[dict], bool]:
    """Rows of the report and whether every measured row passes (unmeasured rows are listed)."""
    rows, ok = [], True
    for name in ORDER:
        r = spec.rows[name]
        for res in results if name != "area" else [{"corner": "layout", "fig": {"area": area}}]:
            v = res["fig"].get(name)
            if v is None or (isinstance(v, float) and math.isnan(v)):
                rows.append(dict(row=name, brief=r.brief, limit=r.limit, unit=r.unit,
                                 corner=res["corner"], measured=None, margin=None, ok=None))
                continue
            p, m = spec.check(r, float(v))
            ok &= p
            rows.append(dict(row=name, brief=r.brief, limit=r.limit, unit=r.unit,
                             corner=res["corner"], measured=float(v), margin=float(m), ok=p))
    return rows, ok


def curves(res: dict, spec) -> dict:
    """Plain-JSON curves and large-signal sweeps of one corner, for the datasheet."""
    ss = res["ss"]
    out = {"corner": res["corner"], "temp_c": res["temp_c"], "code": res["code"],
           "fig": res["fig"], "freq": ss.freq.tolist(),
           "s11_db": M.db20(ss.s[:, 0, 0]).tolist(), "s21_db": M.db20(ss.s[:, 1, 0]).tolist(),
           "s12_db": M.db20(ss.s[:, 0, 1]).tolist(), "s22_db": M.db20(ss.s[:, 1, 1]).tolist(),
           "nf_db": ss.nf_db.tolist(), "tvdd_db": M.db20(ss.tvdd).tolist(),
           "nf_supply_db": M.supply_aware_nf(ss, spec.design.rs_ohm, 0.05, 1e6).tolist(),
           "idd_ma": ss.idd_ma}
    for k in ("twotone", "p1db", "supply"):
        if k in res:
            out[k] = {a: (float(b) if isinstance(b, (float, np.floating)) else
                          [float(x) for x in b] if isinstance(b, list) and b and not isinstance(b[0], str) else b)
                      for a, b in res[k].items()}
    return out


def print_table(rows: list[dict], out=sys.stdout) -> None:
    hdr = f"{'row':17s} {'brief':27s} {'limit':>9s} {'corner':8s} {'measured':>10s} {'margin':>8s}  pass"
    print(hdr, file=out)
    print("-" * len(hdr), file=out)
    for r in rows:
        meas = "n/a" if r["measured"] is None else f"{r['measured']:.3f}"
        marg = "" if r["margin"] is None else f"{r['margin']:+.3f}"
        flag = "not measured" if r["ok"] is None else ("PASS" if r["ok"] else "FAIL")
        print(f"{r['row']:17s} {r['brief']:27s} {r['limit']:>7g} {r['unit']:<3s}{r['corner']:8s}"
              f" {meas:>10s} {marg:>8s}  {flag}", file=out)


def add_args(p: argparse.ArgumentParser) -> None:
    p.add_argument("design", type=Path, help="design folder, e.g. designs/lna_nc")
    p.add_argument("--corners", default="typ,slow,fast", help="comma-separated corner names")
    p.add_argument("--short", action="store_true", help="short bench forms (CI)")
    p.add_argument("--mc", type=int, default=0, help="Monte Carlo samples (mismatch corner 'mc')")
    p.add_argument("--seed", type=int, default=1, help="Monte Carlo seed")
    p.add_argument("--code", type=int, default=None, help="trim code for every corner (default: calibrated)")
    p.add_argument("--source", choices=("schematic", "pex"), default="schematic")
    p.add_argument("--json", type=Path, default=None, help="also write the table and figures as JSON")
    p.add_argument("--build", type=Path, default=ROOT / "build" / "check")
    p.add_argument("--netlist", type=Path, default=None,
                   help="check this concrete lna_nc netlist instead of the sized template")
    p.add_argument("--small-only", action="store_true",
                   help="small-signal benches only (no transients): S, NF, supply transfer, DC")


def write_touchstone(ss: M.SmallSignal, path: Path, title: str, z0: float = 50.0) -> Path:
    """Write the S-parameters as Touchstone v1 (.s2p, Hz, real/imaginary, 50 ohm)."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w") as fh:
        fh.write(f"! {title}\n! written by arquel check\n# HZ S RI R {z0:g}\n")
        for f, s in zip(ss.freq, ss.s):
            # Touchstone 2-port order: S11 S21 S12 S22
            vals = (s[0, 0], s[1, 0], s[0, 1], s[1, 1])
            fh.write(f"{f:.6e} " + " ".join(f"{v.real:.8e} {v.imag:.8e}" for v in vals) + "\n")
    return path


def pex_netlist(root: Path = ROOT) -> str:
    """Extracted netlist of the layout (``make pex``), as the DUT subckt."""
    p = root / "build" / "pex" / "lna_nc_pex.spice"
    if not p.exists():
        raise CheckError(f"{p} not found: run `make pex` first")
    return p.read_text()


def run(args: argparse.Namespace) -> int:
    try:
        design = args.design
        spec = load_spec(design / "spec.yaml")
        cs = load_corners(design / "corners.yaml")
        corners = [cs.corner(c.strip()) for c in args.corners.split(",") if c.strip()]
        form = B.SHORT if args.short else B.FULL
        codes = trim_codes(design)
        netlist = pex_netlist() if args.source == "pex" else None
        if args.netlist is not None:
            netlist = args.netlist.read_text()
        results = []
        t0 = time.time()
        for k, c in enumerate(corners):
            code = args.code if args.code is not None else codes.get((c.name, float(c.temp_c)), NOMINAL_CODE)
            code_bits(code)
            res = evaluate(design, c, code, form, args.build / args.source / c.name,
                           netlist_text=netlist, large_signal=not args.small_only)
            write_touchstone(res["ss"], args.build / args.source / c.name / f"{design.name}.s2p",
                             f"{design.name} {args.source} corner {c.name} code {code}")
            results.append(res)
            el = time.time() - t0
            eta = el / (k + 1) * (len(corners) - k - 1)
            print(f"[check] corner {c.name:6s} code {code} done  ({el:5.1f} s, ETA {eta:5.1f} s)",
                  file=sys.stderr, flush=True)
        rows, ok = table(spec, results, layout_area_mm2())
        print_table(rows)
        viol = [f"{r['corner']}: {v}" for r in results for v in r["violations"]]
        for r in results:
            if "p1db" in r and not r["p1db"]["reached"]:
                print(f"note: {r['corner']}: no 1 dB compression up to {r['p1db']['p1db_dbm']:g} dBm; "
                      f"p1db_in is a lower bound")
        print(f"\nnpn13G2 invariant (every terminal pair <= 1.5 V, model box at DC): "
              f"{'PASS' if not viol else 'FAIL'}")
        for v in viol:
            print("  " + v)
        mc = None
        if args.mc:
            mc = monte_carlo(design, cs.corner("mc"), args.mc, args.seed, NOMINAL_CODE, form,
                             args.build / args.source / "mc", netlist)
            print(f"\nMonte Carlo (local mismatch, {args.mc} samples, seed {args.seed}): "
                  f"yield {mc['yield']*100:.1f} %")
            for k in ("s21", "nf", "s11", "s22", "supply_current"):
                d = mc[k]
                print(f"  {k:15s} mean {d['mean']:8.3f}  sigma {d['sigma']:6.3f}  "
                      f"min {d['min']:8.3f}  max {d['max']:8.3f}")
            ok &= mc["yield"] == 1.0 and not mc["errors"]
        if args.json:
            args.json.parent.mkdir(parents=True, exist_ok=True)
            args.json.write_text(json.dumps({"rows": rows, "violations": viol, "mc": mc,
                                             "source": args.source,
                                             "corners": [curves(r, spec) for r in results]}))
        return 0 if ok and not viol else 2
    except (SpecError, CornerError, NetlistError, SimError, CheckError, ValueError, OSError) as exc:
        print(f"arquel check: error: {exc}", file=sys.stderr)
        return 1
