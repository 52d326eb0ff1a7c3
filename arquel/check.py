"""``arquel check``: run the benches at corners and hold every figure against the frozen spec.

Prints one table, every spec row at every corner: starting figure | limit | corner | measured | margin | pass.
Exit status as CACE: 0 all pass, 2 a spec failure (or a broken invariant), 1 an error.

A row that cannot be decided fails: a figure that is missing or not a finite number prints
"not measured" with the bench and file it comes from, and exits 2, unless UNMET.md lists the row
as waiting (it prints as waiting) or it is a large-signal row under ``--small-only`` (not run by
the user's request: "not run (--small-only)"). The area row reads the layout's report
(``--area``, default ``build/<design>/layout/area.txt``, written by ``make layout area``).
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
from .executor import Job, add_args as add_executor_args, make_executor, run_jobs
from .netlist import NetlistError, load_sizing, render_netlist, resolve_param
from .runner import SimError, build_dir, hbt_probes, write_atomic
from .spec import SpecError, load_spec
from .unmet import is_waiting, waiting

ROOT = Path(__file__).resolve().parent.parent
#: trim code of the typical design: the LNA spec's ``checks.trim_nominal_code`` (a command that
#: has the design's spec reads it from there: :func:`nominal_code`)
NOMINAL_CODE: int = load_spec(ROOT / "designs" / "lna_nc" / "spec.yaml").limit("trim_nominal_code")
#: rows measured only by the transient benches (not run under --small-only)
LARGE_SIGNAL_ROWS = ("iip3", "p1db_in")
#: the bench (and the file under its run folder) each row's figure is read from
ROW_SOURCE = {"supply": "smallsig (<i>_op.txt: v(vdd) at the block's pin)",
              "supply_current": "smallsig (<i>_op.txt)", "s21": "smallsig (<i>_sp.txt)",
              "nf": "smallsig (<i>_nz.txt)", "s11": "smallsig (<i>_sp.txt)", "s22": "smallsig (<i>_sp.txt)",
              "supply_rejection": "smallsig (<i>_ps.txt)", "stability": "smallsig (<i>_st.txt)",
              "iip3": "twotone (fourier bins)", "p1db_in": "p1db (fourier bins)",
              "powerdown_current": "powerdown (<i>_op/pdh/pdl.txt)", "ratings": "every bench (@@dc/@@tmax probes)"}


def nominal_code(spec) -> int:
    """The typical design's trim code of a loaded spec (``checks.trim_nominal_code``)."""
    return int(spec.limit("trim_nominal_code"))


class CheckError(RuntimeError):
    """A check could not be completed (the message names the bench, candidate and corner)."""


def code_bits(code: int) -> dict[str, int]:
    """Trim code 0..7 -> the bench's bit parameters tb0..tb2 (1 = bit driven to VDD)."""
    if not isinstance(code, int) or not 0 <= code <= 7:
        raise ValueError(f"trim code {code!r} outside 0..7")
    return {f"tb{k}": (code >> k) & 1 for k in range(3)}


def trim_codes(design_dir: Path, table: Path | None = None) -> dict[tuple[str, float], int]:
    """Calibrated codes (corner, temp) -> code from *table* (default the design's
    ``trim_table.csv``, written by ``arquel trim``).

    Raises :class:`CheckError` naming the file when it is missing or a line does not parse (a
    corner that is not in it is :func:`code_for`'s error): a code is never assumed."""
    p = Path(table) if table is not None else Path(design_dir) / "trim_table.csv"
    if not p.exists():
        raise CheckError(f"{p}: trim table not found (run `arquel trim {design_dir}`, or give --code N)")
    out = {}
    with p.open() as fh:
        for n, r in enumerate(csv.DictReader(fh), 2):
            try:
                key, code = (r["corner"], float(r["temp_c"])), int(r["code"])
                code_bits(code)
            except (KeyError, TypeError, ValueError) as e:
                raise CheckError(f"{p}:{n}: trim table line does not parse ({e}): {dict(r)}") from None
            out[key] = code
    if not out:
        raise CheckError(f"{p}: trim table holds no code")
    return out


def code_for(codes: dict[tuple[str, float], int], corner, table: Path) -> int:
    """The calibrated code of *corner* (its corner set at its temperature); raises
    :class:`CheckError` naming the table and the corner when it is not calibrated there."""
    key = (corner.set_name, float(corner.temp_c))
    if key not in codes:
        raise CheckError(f"{table}: no trim code for corner '{corner.set_name}' at {corner.temp_c:g} C "
                         f"(calibrated: {', '.join(sorted(f'{c}@{t:g}C' for c, t in codes))}); "
                         f"run `arquel trim` for it, or give --code N")
    return codes[key]


def default_area_file(design: Path) -> Path:
    """The layout's area report that ``make layout area`` writes for *design*."""
    return build_dir(design) / "layout" / "area.txt"


def layout_area_mm2(design: Path, path: Path | None = None) -> tuple[float | None, str]:
    """Bounding-box area (mm2) from the layout's area report (*path*, default
    :func:`default_area_file`), and why it is missing when it is: (None, reason naming the file)."""
    import re
    p = Path(path) if path is not None else default_area_file(design)
    if not p.exists():
        return None, f"{p} not found (run `make layout area`)"
    m = re.search(r"=\s*([\d.]+)\s*mm2", p.read_text())
    if not m:
        return None, f"{p}: no '= <area> mm2' in it (run `make layout area` again)"
    v = float(m.group(1))
    if not math.isfinite(v) or v <= 0:
        return None, f"{p}: area {v!r} is not a positive number"
    return v, ""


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
        "stability": float(M.band(ss.stab_freq, M.stability(ss.stab_s)["mu"], *r["stability"].band).min()),
    }


BENCH_WEIGHT = {"smallsig": 1.0, "powerdown": 0.3, "twotone": 1.5, "p1db": 9.0, "supply": 0.5}  #: relative run times
P1DB_PARTS = 2  #: the compression sweep, a corner's longest bench, runs as this many processes


def _bench_job(bench: str, design_dir: Path, corner, cand: dict, workdir: Path, form: B.Form,
               netlist_text: str, kw: dict):
    """One bench for one candidate at one corner (one ngspice process); raises CheckError."""
    if bench == "powerdown":
        return powerdown_job(design_dir, corner, cand, workdir, form, netlist_text)
    fn = {"smallsig": B.smallsig, "twotone": B.twotone, "p1db": B.compression_part,
          "supply": B.supply_tone}[bench]
    r, _ = fn(design_dir, corner, [cand], workdir, form, netlist_text=netlist_text, **kw)
    if isinstance(r[0], dict) and "error" in r[0]:
        raise CheckError(r[0]["error"])
    return r[0]


PD_STATES = ("float", "hold", "pd_low")


def powerdown_job(design_dir: Path, corner, cand: dict, workdir: Path, form: B.Form,
                  netlist_text: str) -> dict:
    """The power-down bench at one corner for all 8 trim codes (the bits are free while the
    block is off) in one ngspice process: the worst supply current (the spec figure: ports
    floating or held), the ports' DC levels and the HBT DC checks of every state."""
    cands = [dict(cand, **code_bits(code)) for code in range(8)]
    r, _ = B.powerdown(design_dir, corner, cands, workdir, form, netlist_text=netlist_text)
    bad = [x["error"] for x in r if "error" in x]
    if bad:
        raise CheckError(bad[0])
    out = {"idd_ma": max(x["idd_ma"] for x in r), "violations": [],
           "ratings": [x[st]["ratings"] for x in r for st in PD_STATES]}
    for st in PD_STATES:
        out[st] = {"idd_ma": max(x[st]["idd_ma"] for x in r),
                   "vin": [min(x[st]["vin"] for x in r), max(x[st]["vin"] for x in r)],
                   "vout": [min(x[st]["vout"] for x in r), max(x[st]["vout"] for x in r)]}
        out["violations"] += sorted({f"power-down ({st}): {v}" for x in r for v in x[st]["violations"]})
    return out


def corner_jobs(design_dir: Path, corner, code: int, form: B.Form, workdir: Path, spec,
                sizing: dict, netlist_text: str, large_signal: bool = True, powerdown: bool = True) -> list[Job]:
    """The independent bench jobs of one corner: smallsig, power-down (unless *powerdown* is
    False: ``--no-powerdown``), and two-tone, the compression sweep (in :data:`P1DB_PARTS`
    slices) and the supply tone."""
    cand = dict(sizing, **code_bits(code))
    benches: list[tuple[str, dict]] = [("smallsig", {})] + ([("powerdown", {})] if powerdown else [])
    if large_signal:
        f0 = spec.rows["iip3"].f_ghz * 1e9
        df = spec.rows["iip3"].tone_spacing_mhz * 1e6
        benches += [("twotone", {"f1": f0, "f2": f0 + df}), ("supply", {})]
        benches += [("p1db", {"f0": spec.rows["p1db_in"].f_ghz * 1e9, "part": k, "nparts": P1DB_PARTS})
                    for k in range(P1DB_PARTS)]
    return [Job(f"{corner.name}/{b}{'' if b != 'p1db' else ' %d/%d' % (kw['part'] + 1, P1DB_PARTS)}",
                _bench_job, (b, design_dir, corner, cand, workdir, form, netlist_text, kw),
                weight=BENCH_WEIGHT[b] * (len(form.p1db_pins) / 14 / P1DB_PARTS if b == "p1db" else 1.0))
            for b, kw in benches]


def judged_levels(entries: list[dict], spec) -> list[dict]:
    """The ratings entries the ratings row judges: every DC operating point and every transient
    at the level its own row is measured at, the compression sweep up to the p1db_in limit (the
    sweep's higher levels only locate P1dB; they give the maximum-input rating)."""
    top = spec.rows["p1db_in"].limit
    return [e for e in entries if e["bench"] != "p1db" or e["pin_dbm"] <= top + 1e-9]


def ratings_summary(entries: list[dict], spec) -> dict:
    """The ratings row of one corner: ``count`` of violations over the judged entries, their
    text, the least margin judged (``worst``: :func:`measure.least_margin` of the entry nearest
    or furthest beyond its rating) and the compression sweep's maximum-input rating
    (``max_input``: :func:`measure.max_input`, with the pair that reaches its rating first)."""
    judged = judged_levels(entries, spec)
    if not judged:
        raise CheckError("ratings: no bench entry to judge (no DC operating point read)")
    out = {"count": sum(len(e["violations"]) for e in judged),
           "violations": [v for e in judged for v in e["violations"]],
           "worst": min((e["worst"] | {"where": e["where"]} for e in judged), key=lambda w: w["margin"]),
           "max_input": None}
    sweep = [e for e in entries if e["bench"] == "p1db"]
    if sweep:
        mi = M.max_input([(e["pin_dbm"], e["worst"]["margin"]) for e in sweep])
        first = [e for e in sorted(sweep, key=lambda e: e["pin_dbm"]) if e["worst"]["margin"] < 0]
        w = (first[0] if first else max(sweep, key=lambda e: e["pin_dbm"]))["worst"]
        out["max_input"] = mi | {"device": w["device"], "pair": w["pair"], "v": w["v"], "limit": w["limit"]}
    return out


def assemble(corner, code: int, parts: list, spec, hbts: list[dict], cand: dict, powerdown: bool = True) -> dict:
    """Figures, curves and violations of one corner from its bench results (corner_jobs order).

    ``violations`` holds the npn13G2 model box at DC; every rated terminal pair (DC and over each
    transient) is the ratings row (``fig["ratings"]``: violations counted, ``ratings``: detail).
    """
    ss, pd = parts[0], (parts[1] if powerdown else None)
    rest = parts[2:] if powerdown else parts[1:]
    hb = [dict(q, nx=resolve_param(q["nx"], cand)) for q in hbts]
    if "vdd_pin" not in ss.op:
        raise CheckError(f"smallsig at corner '{corner.name}': no v(vdd) at the block's pin in its op file "
                         f"(<i>_op.txt): the supply row cannot be read")
    res = {"corner": corner.name, "temp_c": corner.temp_c, "code": code, "ss": ss, "powerdown": pd,
           "fig": figures(ss, spec) | {"supply": ss.op["vdd_pin"],
                                       "powerdown_current": pd["idd_ma"] if pd else None},
           "violations": M.op_violations(ss.op, hb, pairs=False) + (pd["violations"] if pd else [])}
    entries = list(ss.ratings or []) + (pd["ratings"] if pd else [])
    if rest:
        res["twotone"], res["supply"] = rest[0], rest[1]
        res["p1db"] = B.merge_compression(rest[2:])
        for name in ("twotone", "supply", "p1db"):
            entries += res[name]["ratings"]
        res["fig"]["iip3"] = float(res["twotone"]["iip3_dbm"])
        res["fig"]["p1db_in"] = float(res["p1db"]["p1db_dbm"])
    res["ratings"] = ratings_summary(entries, spec)
    res["fig"]["ratings"] = float(res["ratings"]["count"])
    return res


def _mc_chunk(design_dir: Path, corner, cand: dict, first: int, n: int, seed: int, form: B.Form,
              workdir: Path, netlist_text: str) -> list:
    """Samples first..first+n-1 of a Monte Carlo run in one ngspice process."""
    ss, _ = B.smallsig(design_dir, corner, [cand] * n, Path(workdir) / f"s{first}", form,
                       netlist_text, seed=seed, sample0=first)
    return ss


def mc_jobs(design_dir: Path, corner, n: int, seed: int, code: int, form: B.Form, workdir: Path,
            sizing: dict, netlist_text: str, workers: int) -> list[Job]:
    """Monte Carlo samples in chunks, one ngspice process each (about 3 chunks per worker).

    Each sample is seeded by its own index (``setseed`` before its ``reset`` in the deck), so a
    sample's draw does not depend on the chunking: the same seed gives the same figures for any
    number of workers.
    """
    cand = dict(sizing, **code_bits(code))
    size = max(4, -(-n // (3 * max(1, workers))))
    return [Job(f"mc {a}-{min(n, a + size) - 1}", _mc_chunk,
                (design_dir, corner, cand, a, min(size, n - a), seed, form, workdir, netlist_text),
                weight=min(size, n - a) * 0.1) for a in range(0, n, size)]


def check_jobs(design: Path, picked: list, form: B.Form, build: Path, spec, sizing: dict,
               netlist_text: str, large_signal: bool, mc_corner, mc: int, seed: int,
               workers: int, mc_code: int | None = None, powerdown: bool = True) -> tuple[list[Job], list[tuple[int, int]], int]:
    """The job list of one `arquel check`: every (corner, code) of *picked*, each in
    ``<build>/<corner name>``, then the Monte Carlo chunks in ``<build>/mc`` (when *mc*).

    Every corner's benches and the chunks go out together (they overlap). Returns (jobs, each
    corner's (first index, count), index of the first Monte Carlo job)."""
    jobs: list[Job] = []
    spans = []
    for c, code in picked:
        js = corner_jobs(design, c, code, form, Path(build) / c.name, spec, sizing, netlist_text,
                         large_signal, powerdown)
        spans.append((len(jobs), len(js)))
        jobs += js
    mc_start = len(jobs)
    if mc:
        jobs += mc_jobs(design, mc_corner, mc, seed, nominal_code(spec) if mc_code is None else mc_code,
                        form, Path(build) / "mc", sizing, netlist_text, workers)
    return jobs, spans, mc_start


def mc_summary(chunks: list[list], n: int, seed: int, spec) -> dict:
    """Yield and statistics of the Monte Carlo figures (samples in index order)."""
    ss = [s for c in chunks for s in c]
    figs = [figures(s, spec) for s in ss if not isinstance(s, dict)]
    errors = [s["error"] for s in ss if isinstance(s, dict)]
    rows = ("s21", "nf", "s11", "s22", "supply_current")
    if len(ss) != n:
        # a chunk that came back short: the samples not there are failures, never left out
        errors.append(f"Monte Carlo: {len(ss)} of {n} samples came back")
    if not figs:
        raise CheckError(f"Monte Carlo (seed {seed}): no sample simulated"
                         f"{': ' + errors[0] if errors else ''}")
    passed = [all(spec.check(k, f[k])[0] for k in rows) for f in figs]
    # over the samples asked for: an errored or missing sample counts as failed
    out = {"n": n, "seed": seed, "errors": errors, "yield": float(sum(passed)) / n}
    for k in rows:
        v = np.array([f[k] for f in figs])
        out[k] = {"mean": float(v.mean()), "sigma": float(v.std(ddof=1)) if len(v) > 1 else 0.0,
                  "min": float(v.min()), "max": float(v.max())}
    out["samples"] = figs
    return out


def mc_passes(mc: dict, spec) -> bool:
    """The Monte Carlo verdict: yield at least the spec's checks.mc_yield_min and no sample in
    error (an errored or missing sample also counts against the yield)."""
    return bool(mc["yield"] >= spec.limit("mc_yield_min") and not mc["errors"])


ORDER = ("supply", "supply_current", "s21", "nf", "s11", "s22", "iip3", "p1db_in",
         "supply_rejection", "stability", "powerdown_current", "ratings", "area")


def table(spec, results: list[dict], area: float | None, area_why: str = "",
          small_only: bool = False, no_powerdown: bool = False) -> tuple[list[dict], bool]:
    """Rows of the report and whether every row passes.

    A figure that is missing or not finite is ``ok`` False with ``why`` (the bench and file it
    comes from): it fails, as a failing figure does (:func:`run` lets it wait when UNMET.md lists
    it). The exceptions, rows the command line asked not to run: the large-signal rows under
    *small_only* and the power-down row under *no_powerdown* are ``ok`` None, "not run".
    """
    rows, ok = [], True
    for name in ORDER:
        r = spec.rows[name]
        for res in results if name != "area" else [{"corner": "layout", "fig": {"area": area}}]:
            v = res["fig"].get(name)
            base = dict(row=name, brief=r.brief, limit=r.limit, unit=r.unit, corner=res["corner"])
            if v is None or not math.isfinite(float(v)):
                if small_only and name in LARGE_SIGNAL_ROWS and v is None:
                    rows.append(base | dict(measured=None, margin=None, ok=None, why="not run (--small-only)"))
                    continue
                if no_powerdown and name == "powerdown_current" and v is None:
                    rows.append(base | dict(measured=None, margin=None, ok=None, why="not run (--no-powerdown)"))
                    continue
                src = area_why if name == "area" else (
                    f"{'no figure' if v is None else f'figure {v!r}'} from {ROW_SOURCE.get(name, 'its bench')}")
                rows.append(base | dict(measured=None, margin=None, ok=False, why=f"not measured: {src}"))
                ok = False
                continue
            p, m = spec.check(r, float(v))
            ok &= p
            rows.append(base | dict(measured=float(v), margin=float(m), ok=p))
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
    st = M.stability(ss.stab_s)
    out |= {"stab_freq": ss.stab_freq.tolist(), "mu": st["mu"].tolist(), "k": st["k"].tolist(),
            "delta": st["delta"].tolist()}
    for k in ("twotone", "p1db", "supply", "powerdown"):
        if res.get(k):
            out[k] = {a: (float(b) if isinstance(b, (float, np.floating)) else
                          [float(x) for x in b] if isinstance(b, list) and b and not isinstance(b[0], str) else b)
                      for a, b in res[k].items() if a != "ratings"}
    out["ratings"] = res["ratings"]
    return out


#: below this magnitude a figure prints with three significant digits (a print format, not a limit)
SIG_DIGITS_BELOW = 0.01


def print_table(rows: list[dict], out=sys.stdout) -> None:
    hdr = f"{'row':17s} {'starting figure':27s} {'limit':>9s} {'corner':8s} {'measured':>10s} {'margin':>8s}  pass"
    print(hdr, file=out)
    print("-" * len(hdr), file=out)
    for r in rows:
        v = r["measured"]
        # three decimals, or three significant digits below 0.01 (power-down current in mA)
        meas = "n/a" if v is None else f"{v:.3f}" if abs(v) >= SIG_DIGITS_BELOW or v == 0 else f"{v:.3g}"
        marg = "" if r["margin"] is None else f"{r['margin']:+.3f}"
        if r["measured"] is None:
            flag = r.get("why", "not measured") if r["ok"] is None else "FAIL (not measured)"
        else:
            flag = "PASS" if r["ok"] else "FAIL"
        if r.get("waiting"):
            flag += " (waiting: UNMET.md)"
        print(f"{r['row']:17s} {r['brief']:27s} {r['limit']:>7g} {r['unit']:<3s}{r['corner']:8s}"
              f" {meas:>10s} {marg:>8s}  {flag}", file=out)


def powerdown_cells(pd: dict) -> list[str]:
    """Power-down figures of one corner as text: current (uA), in and out levels (V) with the
    ports floating; the same held by 21 kohm; current with pd at 1.2 V (ports held)."""
    f, h, lo = pd["float"], pd["hold"], pd["pd_low"]
    return [f"{f['idd_ma'] * 1e3:.4f}", f"{f['vin'][0]:.3f}..{f['vin'][1]:.3f}",
            f"{f['vout'][0]:.3f}..{f['vout'][1]:.3f}", f"{h['idd_ma'] * 1e3:.4f}",
            f"{max(map(abs, h['vin'])):.4f}", f"{max(map(abs, h['vout'])):.4f}", f"{lo['idd_ma'] * 1e3:.4f}"]


POWERDOWN_HEAD = ("current, floating", "in, floating", "out, floating", "current, held", "in, held",
                  "out, held", "current, pd 1.2 V")


def print_powerdown(results: list[dict], out=sys.stdout) -> None:
    """Power-down detail per corner (worst/range over the 8 trim codes); the bypass switch
    assumes the ports near 0 V."""
    print("\npower-down (pd at VDD), worst over trim codes 0-7: current uA, port DC levels V;"
          " held = each port to vss by 21 kohm", file=out)
    print("  " + " | ".join(("corner",) + POWERDOWN_HEAD), file=out)
    for r in results:
        if r.get("powerdown"):
            print("  " + " | ".join([r["corner"]] + powerdown_cells(r["powerdown"])), file=out)


def print_ratings(results: list[dict], spec, out=sys.stdout) -> None:
    """The ratings row's detail per corner: the pair nearest (or beyond) its rating, the
    compression sweep's maximum-input rating and every violation (device, pair, bench, level, V)."""
    top = spec.rows["p1db_in"].limit
    print(f"\ndevice ratings (every rated terminal pair, npn13G2 <= {M.V_PAIR_MAX:g} V incl. substrate; DC at every"
          f" operating point, maxima over every transient; compression levels judged up to {top:g} dBm):",
          file=out)
    for r in results:
        rt = r["ratings"]
        w = rt["worst"]
        line = (f"  {r['corner']}: {'PASS' if rt['count'] == 0 else 'FAIL (%d)' % rt['count']}; least margin "
                f"{w['margin']:+.3f} V: {w['device']} {w['pair']} {w['v']:.3f} V ({w['where']})")
        mi = rt["max_input"]
        if mi:
            b = {"below": "<= ", "above": ">= ", None: ""}[mi["bound"]]
            line += f"; maximum input {b}{mi['dbm']:.1f} dBm ({mi['device']} {mi['pair']})"
        print(line, file=out)
        for v in rt["violations"]:
            print("    " + v, file=out)


def add_args(p: argparse.ArgumentParser) -> None:
    p.add_argument("design", type=Path, help="design folder, e.g. designs/lna_nc")
    p.add_argument("--corners", default=None,
                   help="comma-separated corner names (default: the `ci` set of corners.yaml)")
    p.add_argument("--short", action="store_true", help="short bench forms (CI)")
    p.add_argument("--mc", type=int, default=0, help="Monte Carlo samples (mismatch corner 'mc')")
    p.add_argument("--seed", type=int, default=1, help="Monte Carlo seed")
    p.add_argument("--code", type=int, default=None, help="trim code for every corner (default: calibrated)")
    p.add_argument("--source", choices=("schematic", "pex"), default="schematic")
    p.add_argument("--json", type=Path, default=None, help="also write the table and figures as JSON")
    p.add_argument("--build", type=Path, default=None,
                   help="scratch folder (default build/<design>/check)")
    p.add_argument("--netlist", type=Path, default=None,
                   help="check this concrete netlist of the design instead of the sized template")
    p.add_argument("--temps", default=None,
                   help="run every corner set at each of these temperatures, C (e.g. 0,27,85)")
    p.add_argument("--codes", type=Path, default=None,
                   help="trim table to take the codes from (default <design>/trim_table.csv)")
    p.add_argument("--no-powerdown", action="store_true",
                   help="leave the power-down bench out (its row prints 'not run'; ~100 s per corner on an "
                        "extracted netlist): for a check that reads the small-signal rows alone")
    p.add_argument("--small-only", action="store_true",
                   help="small-signal benches only (no transients): S, NF, supply transfer, DC")
    p.add_argument("--area", type=Path, default=None,
                   help="the layout's area report (default build/<design>/layout/area.txt, `make layout area`)")
    add_executor_args(p)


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


def pex_netlist(design: Path) -> str:
    """Extracted netlist of the design's layout (``make pex``), as the DUT subckt."""
    name = Path(design).name
    p = build_dir(design) / "pex" / f"{name}_pex.spice"
    if not p.exists():
        raise CheckError(f"{p} not found: run `make pex` first")
    return p.read_text()


def run(args: argparse.Namespace) -> int:
    ex = None
    try:
        design = args.design
        spec = load_spec(design / "spec.yaml")
        cs = load_corners(design / "corners.yaml")
        names = cs.named_set("ci") if args.corners is None else [c.strip() for c in args.corners.split(",") if c.strip()]
        if not names:
            raise CheckError(f"--corners {args.corners!r}: no corner named (nothing checked is not a pass)")
        corners = [cs.corner(c) for c in names]
        mc_corner = cs.corner("mc") if args.mc else None
        form = B.SHORT if args.short else B.FULL
        table_file = Path(args.codes) if args.codes is not None else design / "trim_table.csv"
        codes = trim_codes(design, args.codes) if args.code is None else {}
        if args.temps:
            try:
                temps = [float(t) for t in args.temps.split(",") if t.strip()]
            except ValueError:
                raise CheckError(f"--temps: {args.temps!r} is not a comma-separated list of numbers") from None
            if not temps:
                raise CheckError(f"--temps {args.temps!r}: no temperature named")
            corners = [c.at(t) for c in corners for t in temps]
        build = args.build or build_dir(design) / "check"
        sizing = load_sizing(design / "sizing.yaml")
        if args.netlist is not None:
            netlist = args.netlist.read_text()  # with --source pex: that extracted netlist
        else:
            netlist = pex_netlist(design) if args.source == "pex" else None
        if netlist is None:
            netlist = render_netlist(design, sizing, symbolic=True)
        hbts = hbt_probes(netlist)
        picked = []
        for c in corners:
            code = args.code if args.code is not None else code_for(codes, c, table_file)
            code_bits(code)
            picked.append((c, code))
        ex = make_executor(args.jobs, args.scheduler)
        print(f"[check] {design.name} {args.source}: {len(corners)} corner(s)"
              f"{f' + MC {args.mc}' if args.mc else ''} on {ex.describe()}; trim codes: "
              + ", ".join(f"{c.name} code {code}" for c, code in picked), file=sys.stderr, flush=True)
        jobs, spans, mc_start = check_jobs(design, picked, form, build / args.source, spec, sizing,
                                           netlist, not args.small_only, mc_corner, args.mc,
                                           args.seed, ex.workers, powerdown=not args.no_powerdown)
        out = run_jobs(ex, jobs, "check")
        results = []
        for (c, code), (a, n) in zip(picked, spans):
            res = assemble(c, code, out[a:a + n], spec, hbts, dict(sizing, **code_bits(code)),
                           powerdown=not args.no_powerdown)
            write_touchstone(res["ss"], build / args.source / c.name / f"{design.name}.s2p",
                             f"{design.name} {args.source} corner {c.name} code {code}")
            results.append(res)
        rows, ok = table(spec, results, *layout_area_mm2(design, args.area), small_only=args.small_only,
                         no_powerdown=args.no_powerdown)
        # a failing row listed in UNMET.md (row, view, corner@temp) waits there: it prints as
        # FAIL and stays in the JSON, but does not fail the run (BRIEF: the one list)
        waits = waiting(design.resolve().name)
        pair = {c.name: c.pair for c, _ in picked}
        for r in rows:
            r["waiting"] = (r["ok"] is False and
                            is_waiting(waits, r["row"], args.source, pair.get(r["corner"], r["corner"])))
        ok = all(r["ok"] is not False or r["waiting"] for r in rows)
        print_table(rows)
        for r in rows:
            if r["measured"] is None and r["ok"] is False:
                print(f"{r['row']} ({r['corner']}): {r['why']}"
                      f"{' (waiting: UNMET.md)' if r['waiting'] else ''}")
        viol = [f"{r['corner']}: {v}" for r in results for v in r["violations"]]
        for r in results:
            if "p1db" in r and not r["p1db"]["reached"]:
                print(f"note: {r['corner']}: no 1 dB compression up to {r['p1db']['p1db_dbm']:g} dBm; "
                      f"p1db_in is a lower bound")
        print_powerdown(results)
        print_ratings(results, spec)
        print(f"\nnpn13G2 model validity box at DC (Vbe, Vce, Ic): {'PASS' if not viol else 'FAIL'}")
        for v in viol:
            print("  " + v)
        mc = None
        if args.mc:
            mc = mc_summary(out[mc_start:], args.mc, args.seed, spec)
            print(f"\nMonte Carlo (local mismatch, {args.mc} samples, seed {args.seed}): "
                  f"yield {mc['yield']*100:.1f} %")
            for k in ("s21", "nf", "s11", "s22", "supply_current"):
                d = mc[k]
                print(f"  {k:15s} mean {d['mean']:8.3f}  sigma {d['sigma']:6.3f}  "
                      f"min {d['min']:8.3f}  max {d['max']:8.3f}")
            ymin = spec.limit("mc_yield_min")
            print(f"  yield target {ymin * 100:g} % (spec checks.mc_yield_min): "
                  f"{'PASS' if mc_passes(mc, spec) else 'FAIL'}")
            ok &= mc_passes(mc, spec)
        if args.json:
            # written whole or not at all: an interrupted run keeps the previous file
            write_atomic(args.json, json.dumps({"rows": rows, "violations": viol, "mc": mc,
                                                "source": args.source, "design": design.name,
                                                "corners": [curves(r, spec) for r in results]}))
        return 0 if ok and not viol else 2
    except KeyboardInterrupt:
        print(f"arquel check: interrupted; nothing written"
              f"{f' (previous {args.json} kept)' if args.json else ''}", file=sys.stderr)
        return 130
    except (SpecError, CornerError, NetlistError, SimError, CheckError, ValueError, OSError,
            RuntimeError) as exc:
        print(f"arquel check: error: {exc}", file=sys.stderr)
        return 1
    finally:
        if ex is not None:
            ex.close()
