"""``arquel trim``: calibrate the 3-bit bias trim per corner set and temperature.

For every corner set of corners.yaml at every trim temperature (0, 27, 85 C), one ngspice process
simulates all 8 codes; the chosen code minimises the worst in-band |S21(f) - S21_typ(f)| subject to
NF, S11 and supply current inside their frozen limits. S21_typ is the typical corner at 27 C and
the nominal code. The gain tolerance and the nominal code are the spec's ``checks``
(``trim_gain_tol_dB``, ``trim_nominal_code``). A code whose simulation failed stops the calibration
with its error: a choice among the codes that ran is not a choice among all eight.
"""
from __future__ import annotations

import argparse
import csv
import dataclasses
import sys
from pathlib import Path

import numpy as np

from . import benches as B
from . import measure as M
from .check import code_bits, figures, nominal_code
from .corners import CornerError, load_corners
from .netlist import NetlistError, load_sizing, render_netlist
from .executor import Job, add_args as add_executor_args, make_executor, run_on
from .runner import SimError, build_dir, write_atomic
from .spec import SpecError, load_spec

ROOT = Path(__file__).resolve().parent.parent
#: brief invariant: a code restores S21 to within this of typical (dB): the LNA spec's
#: ``checks.trim_gain_tol_dB`` (calibrate reads the design's own spec)
GAIN_TOL_DB: float = load_spec(ROOT / "designs" / "lna_nc" / "spec.yaml").limit("trim_gain_tol_dB")
FIELDS = ("corner", "temp_c", "code", "s21_err_db", "s21_min_db", "nf_max_db", "s11_max_db",
          "current_ma", "pass")


def _s21_curve(ss: M.SmallSignal, band: tuple[float, float]) -> tuple[np.ndarray, np.ndarray]:
    f = M.band(ss.freq, ss.freq, *band)
    return f, M.band(ss.freq, M.db20(ss.s[:, 1, 0]), *band)


def _codes_job(design: Path, corner, sizing: dict, workdir: Path, form: B.Form, netlist_text: str):
    """All 8 trim codes at one corner and temperature in one ngspice process."""
    res, _ = B.smallsig(design, corner, [dict(sizing, **code_bits(code)) for code in range(8)],
                        workdir, form, netlist_text)
    return res


def code_passes(err_db: float, fig: dict, spec) -> bool:
    """The specification's trim rule for one code: S21 within the trim tolerance of typical
    (*err_db*, the largest |S21 - S21 typ| over the S21 band, dB) while NF, S11 and the supply
    current meet their rows; a NaN anywhere fails."""
    return bool(err_db <= spec.limit("trim_gain_tol_dB") and spec.check("nf", fig["nf"])[0]
                and spec.check("s11", fig["s11"])[0] and spec.check("supply_current", fig["supply_current"])[0])


def pick_code(rows: list[dict]) -> dict:
    """The chosen code of one corner/temperature: a passing code before any failing one, then the
    smallest S21 error (the first such code on a tie), whatever order *rows* come in."""
    return min(rows, key=lambda r: (not r["pass"], r["s21_err_db"], r["code"]))


def calibrate(design: Path, corners: list[str] | None = None, temps: list[float] | None = None,
              form: B.Form = B.SHORT, build: Path | None = None,
              netlist_text: str | None = None, executor=None) -> tuple[list[dict], dict]:
    """Return (chosen row per corner/temperature, all codes' figures per corner/temperature).

    Every corner/temperature pair is one job (one ngspice process for its 8 codes) on *executor*
    (default: a local pool of nproc workers).
    """
    cs = load_corners(design / "corners.yaml")
    spec = load_spec(design / "spec.yaml")
    sizing = load_sizing(design / "sizing.yaml")
    build = build or build_dir(design) / "trim"
    if netlist_text is None:
        netlist_text = render_netlist(design, sizing, symbolic=True)
    names = corners or [n for n in cs.names() if not cs.corner(n).mismatch]
    temps = temps if temps is not None else list(cs.temperatures)
    band = spec.rows["s21"].band
    ref_corner = cs.corner("typ")
    pairs = [(n, float(t)) for n in names for t in temps]
    tol = spec.limit("trim_gain_tol_dB")
    jobs = [Job("typ ref", B.smallsig, (design, ref_corner, [dict(sizing, **code_bits(nominal_code(spec)))],
                                        build / "ref", form, netlist_text), weight=0.2)]
    jobs += [Job(f"{n} {t:g} C", _codes_job,
                 (design, dataclasses.replace(cs.corner(n), temp_c=t), sizing, build / f"{n}_{t:g}",
                  form, netlist_text)) for n, t in pairs]
    out = run_on(executor, jobs, "trim")
    ss = out[0][0]
    if isinstance(ss[0], dict):
        raise SimError(ss[0]["error"])
    _, s21_typ = _s21_curve(ss[0], band)
    chosen, every = [], {}
    for (name, temp), res in zip(pairs, out[1:]):
        rows = []
        for code, r in enumerate(res):
            if isinstance(r, dict):
                raise SimError(f"trim: code {code} at corner '{name}' {temp:g} C did not simulate "
                               f"(smallsig, {build / f'{name}_{temp:g}'}): {r['error']}")
            fig = figures(r, spec)
            _, s21 = _s21_curve(r, band)
            err = float(np.max(np.abs(s21 - s21_typ)))
            ok = code_passes(err, fig, spec)
            rows.append({"corner": name, "temp_c": float(temp), "code": code, "s21_err_db": err,
                         "s21_min_db": fig["s21"], "nf_max_db": fig["nf"], "s11_max_db": fig["s11"],
                         "current_ma": fig["supply_current"], "pass": ok})
        every[(name, float(temp))] = rows
        if len(rows) != 8 or not all(np.isfinite(r["s21_err_db"]) for r in rows):
            raise SimError(f"trim: corner '{name}' {temp:g} C: {len(rows)} of 8 codes with a finite S21 error")
        best = pick_code(rows)
        chosen.append(best)
        print(f"[trim] {name:5s} {temp:5.1f} C -> code {best['code']}  S21 err {best['s21_err_db']:.2f} dB"
              f"  NF {best['nf_max_db']:.2f}  S11 {best['s11_max_db']:.1f}  {'pass' if best['pass'] else 'FAIL'}",
              file=sys.stderr, flush=True)
    return chosen, every


def write_table(rows: list[dict], path: Path) -> None:
    import io
    fh = io.StringIO()
    w = csv.DictWriter(fh, fieldnames=FIELDS, lineterminator="\r\n")
    w.writeheader()
    for r in rows:
        w.writerow({k: (f"{r[k]:.3f}" if isinstance(r[k], float) and k != "temp_c" else r[k]) for k in FIELDS})
    write_atomic(path, fh.getvalue())


def plot(every: dict, path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(1, 2, figsize=(11, 4.2))
    for (name, temp), rows in every.items():
        good = [r for r in rows if "error" not in r]
        codes = [r["code"] for r in good]
        ax[0].plot(codes, [r["s21_min_db"] for r in good], marker="o", ms=3, label=f"{name} {temp:g} C")
        ax[1].plot(codes, [r["nf_max_db"] for r in good], marker="o", ms=3)
    ax[0].set(xlabel="trim code", ylabel="S21 min over 0.2-4 GHz (dB)", title="S21 per trim code")
    ax[1].set(xlabel="trim code", ylabel="NF max over 0.5-4 GHz (dB)", title="NF per trim code")
    for a in ax:
        a.grid(alpha=0.3)
    ax[0].legend(fontsize=6, ncol=2)
    fig.tight_layout()
    fig.savefig(path, dpi=110)


def add_args(p: argparse.ArgumentParser) -> None:
    p.add_argument("design", type=Path)
    p.add_argument("--corners", default=None, help="comma-separated corner sets (default: all but mismatch)")
    p.add_argument("--temps", default=None, help="comma-separated temperatures, C (default corners.yaml)")
    p.add_argument("--full", action="store_true", help="full bench form (more frequency points)")
    p.add_argument("--out", type=Path, default=None, help="CSV to write (default design/trim_table.csv)")
    add_executor_args(p)


def run(args: argparse.Namespace) -> int:
    try:
        cs = load_corners(args.design / "corners.yaml")
        names = [n.strip() for n in args.corners.split(",")] if args.corners else None
        for n in names or []:
            cs.corner(n)  # unknown corner -> CornerError naming the file
        temps = [float(t) for t in args.temps.split(",")] if args.temps else None
        with make_executor(args.jobs, args.scheduler) as ex:
            chosen, every = calibrate(args.design, names, temps, B.FULL if args.full else B.SHORT,
                                      executor=ex)
        out = args.out or args.design / "trim_table.csv"
        write_table(chosen, out)  # atomic: an interrupted run keeps the previous table
        plot(every, out.with_suffix(".png"))
        bad = [r for r in chosen if not r["pass"]]
        print(f"wrote {out} and {out.with_suffix('.png')}: {len(chosen) - len(bad)}/{len(chosen)} pass")
        return 2 if bad else 0
    except KeyboardInterrupt:
        print("arquel trim: interrupted; the previous trim table is kept", file=sys.stderr)
        return 130
    except (SpecError, CornerError, NetlistError, SimError, ValueError, OSError, RuntimeError) as exc:
        print(f"arquel trim: error: {exc}", file=sys.stderr)
        return 1
