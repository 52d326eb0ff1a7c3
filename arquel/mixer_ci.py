"""The mixer's CI benches in one pool, and the CI form held against the long form (issue 21).

``tests/test_mixer.py`` runs every ngspice bench of the module through :func:`run_ci` at typ
(committed sizing) in :data:`arquel.mixer.SHORT`: the LNA -> mixer small signal (f_LO 1 GHz),
noise (0.5 GHz), two-tone and compression (2 GHz), the I/Q Monte Carlo (mixer alone, 4 GHz) and
the mixer alone's noise against the known answer (1 GHz, 120 pF coupling cap). The mis-sized
switch is a patch applied to a scratch copy by `make faults` (faults/). One pool of at most
2 processes, longest first, so both cores stay busy.

    arquel mixer ci-form designs/mixer_iq --json tests/cases/mixer_iq_ci_form.json --jobs 2

runs the same benches twice: in SHORT (what CI runs) and in :data:`arquel.mixer.LONG_CI`
(SHORT's points with FULL's lengths: the settle times and steps every bench had before the CI
form), prints the before/after table (designs/mixer_iq/README.md, "CI form") and writes the
fixture: the long form's figures, the inputs' hashes and :data:`TOL`. The test compares CI's
own figures with the fixture's long ones, so it costs no simulation of its own.
"""
from __future__ import annotations

import hashlib
import json
import math
import time
from pathlib import Path

from . import mixer as X
from .blocks import LNA_DIR, jsonable
from .corners import load_corners
from .executor import Job, run_jobs
from .netlist import load_sizing, render_netlist, spice_value
from .runner import ROOT, write_atomic
from .spec import load_spec

FIXTURE = ROOT / "tests" / "cases" / "mixer_iq_ci_form.json"
MC_N = 10                 #: Monte Carlo samples in CI (arquel mixer check --mc runs >= 50)
MC_SEED = 1
KNOWN_ANSWER_CC = 120e-12  #: the known-answer bench's coupling cap (the derivation takes it as a short)

#: figure -> (tolerance, unit): how far the CI form may sit from the long form on the same deck,
#: each held against the figure's printed precision and the row's margin at typ: the mixer's
#: checks (designs/mixer_iq/checks.yaml: ci_form_tol, with the reason for each)
TOL: dict[str, tuple[float, str]] = load_spec(ROOT / "designs" / "mixer_iq" / "spec.yaml").limit("ci_form_tol")

#: files whose bytes set the CI benches' figures (the fixture is stale when one changes)
INPUTS = ("designs/mixer_iq/sizing.yaml", "designs/mixer_iq/mixer_iq.spice.j2", "designs/mixer_iq/corners.yaml",
          "designs/mixer_iq/spec.yaml", "benches/mx_tran.cir.j2", "benches/mx_lnanoise.cir.j2")


def known_answer_sizing(cand: dict) -> dict:
    """The committed sizing with a ~120 pF coupling cap (cap_cmim 1.5 fF/um2, as tall as the IF caps)."""
    return dict(cand, cc_w=f"{KNOWN_ANSWER_CC / 1.5e-3 / spice_value(cand['cif_w']) * 1e6:.0f}u")


def ci_jobs(design: Path, form: X.Form, workdir: Path, mc_n: int = MC_N, mc_seed: int = MC_SEED,
            chunks: int = 2) -> tuple[list[Job], dict]:
    """The CI benches as jobs, longest first; and the part each job belongs to (label -> part)."""
    design = Path(design)
    workdir = Path(workdir)
    spec = load_spec(design)
    corners = load_corners(design)
    typ, mcc = corners.corner("typ"), corners.corner("mc")
    cand = dict(load_sizing(design / "sizing.yaml"))
    big = known_answer_sizing(cand)
    w = workdir / "typ"
    mcj = X.mc_jobs(design, mcc, cand, workdir / "mc", mc_n, mc_seed, X.MC_F_LO, chunks=chunks, form=form)
    # longest first (CI form, 2 cores: p1db and noise ~55-65 s, ss ~40-55, two-tone ~30, each MC
    # half ~20-25, alone ~20): a pool of two then ends within one short job of the other
    jobs = [Job("p1db", X.compression, (design, typ, [cand], w, spec, form)),
            Job("noise", X.noise, (design, typ, [cand], w, 0.5e9), {"form": form}),
            Job("ss", X.smallsig, (design, typ, [cand], w, 1e9), {"form": form}),
            Job("twotone", X.twotone, (design, typ, [cand], w, spec, form))]
    jobs += mcj
    jobs += [Job("alone", X.noise, (design, typ, [big], workdir / "alone", 1e9),
                 {"lna": False, "netlist_text": render_netlist(design, big, symbolic=True), "form": form})]
    part = {j.label: ("mc" if j.label.startswith("mc ") else j.label) for j in jobs}
    return jobs, part


def _captured(fn):
    """*fn* returning ("ok", result, seconds) or ("error", exception, seconds): one bench's failure
    is its own test's error, not every test's."""
    def run(*a, **k):
        t0 = time.time()
        try:
            return "ok", fn(*a, **k), time.time() - t0
        except Exception as exc:  # noqa: BLE001 - handed to the part's reader
            return "error", exc, time.time() - t0
    return run


class CIRun:
    """Results of :func:`run_ci` per part (p1db, ss, noise, twotone, mc, alone)."""

    def __init__(self, results: dict, errors: dict, seconds: dict, mc_n: int, mc_seed: int):
        self.results, self.errors, self.seconds = results, errors, seconds
        self.mc_n, self.mc_seed = mc_n, mc_seed

    def part(self, name: str):
        """The part's result (candidate 0's dict; the MC's reduced rows); its bench's exception if it failed."""
        if name in self.errors:
            raise self.errors[name]
        return self.results[name]

    def all(self) -> dict:
        return {n: self.part(n) for n in ("ss", "noise", "twotone", "p1db", "mc", "alone")}


def run_ci(executor, design: Path, form: X.Form, workdir: Path, mc_n: int = MC_N, mc_seed: int = MC_SEED,
           label: str = "mixer CI") -> CIRun:
    """Every CI bench on *executor* (at most its workers at a time)."""
    jobs, part = ci_jobs(design, form, workdir, mc_n, mc_seed, chunks=min(2, max(1, executor.workers)))
    wrapped = [Job(j.label, _captured(j.fn), j.args, j.kwargs, j.weight) for j in jobs]
    out = run_jobs(executor, wrapped, label)
    results, errors, seconds, mc_parts = {}, {}, {}, []
    for j, (status, val, sec) in zip(jobs, out):
        p = part[j.label]
        seconds[j.label] = sec
        if status == "error":
            errors.setdefault(p, val)
        elif p == "mc":
            mc_parts.append(val)
        else:
            results[p] = val[0]
    if "mc" not in errors:
        results["mc"] = X.mc_reduce(mc_parts, mc_n, mc_seed, X.MC_F_LO)
    return CIRun(results, errors, seconds, mc_n, mc_seed)


def figures(r: dict) -> dict:
    """The figures the CI checks read, flat (floats or lists of floats)."""
    ss, nz, tt, pc, mc, al = (r[k] for k in ("ss", "noise", "twotone", "p1db", "mc", "alone"))
    return {"cg": ss["cg"], "cg_q": ss["cg_q"], "gain_if": ss["gain_if"], "if_bw": ss["if_bw"],
            "iq_gain": ss["iq_gain"], "iq_phase": ss["iq_phase"], "lo_leak": ss["lo_leak"], "lo_load": ss["lo_load"],
            "nf_dsb": nz["nf_dsb"], "nf_ssb": nz["nf_ssb"], "nz_g_usb_db": nz["g_usb_db"],
            "iip3": tt["iip3"], "p1db_in": pc["p1db_in"], "p1db_gain_db": pc["gain_db"],
            "p1db_drop": pc["gain_db"][0] - pc["gain_db"][-1],
            "mc_iq_gain": mc["iq_gain"], "mc_iq_phase": mc["iq_phase"],
            "mc_gain_samples": [s[0] for s in mc["samples"]], "mc_phase_samples": [s[1] for s in mc["samples"]],
            "alone_g_usb_db": al["g_usb_db"],
            "alone_nf_no_sw": al["nf_dsb"] + 10 * math.log10(1 - al["shares"]["switches"])}


def deviation(a, b) -> float:
    """Largest |a - b| over a figure (elementwise for lists)."""
    if isinstance(a, (list, tuple)):
        if len(a) != len(b):
            return math.inf
        return max(abs(float(x) - float(y)) for x, y in zip(a, b))
    return abs(float(a) - float(b))


def compare(short: dict, long: dict, tol: dict = TOL) -> list[str]:
    """Figures of *short* farther than their tolerance from *long* (named, with both values)."""
    bad = []
    for k, (t, unit) in tol.items():
        if k not in short or k not in long:
            bad.append(f"{k}: missing ({'CI run' if k not in short else 'fixture'})")
            continue
        d = deviation(short[k], long[k])
        if not d <= t:
            bad.append(f"{k}: CI form {short[k]} vs long form {long[k]} ({unit}): |diff| {d:.3g} > {t:g}")
    return bad


def inputs_key(design: Path, mc_n: int = MC_N, mc_seed: int = MC_SEED) -> dict:
    """What the fixture's figures depend on: the input files' hashes and both forms."""
    files = {f: hashlib.sha256((ROOT / f).read_bytes()).hexdigest()[:16] for f in INPUTS}
    lna = LNA_DIR / "lna_nc.spice"
    files[str(lna.relative_to(ROOT))] = hashlib.sha256(lna.read_bytes()).hexdigest()[:16]
    return {"files": files, "short": jsonable(vars(X.SHORT)), "long": jsonable(vars(X.LONG_CI)),
            "mc": {"n": mc_n, "seed": mc_seed, "f_lo": X.MC_F_LO}}


def stale(fixture: dict, design: Path) -> list[str]:
    """What changed since the fixture was written (empty when it holds for these inputs)."""
    now, then = inputs_key(design), fixture.get("key", {})
    out = [f for f, h in now["files"].items() if then.get("files", {}).get(f) != h]
    out += [k for k in ("short", "long", "mc") if jsonable(then.get(k)) != jsonable(now[k])]
    return out


def table(fx: dict) -> str:
    """Markdown: figure | long form | CI form | |diff| | tolerance; then seconds per bench."""
    lines = ["| figure | long form (FULL lengths) | CI form (SHORT) | abs diff | tolerance |",
             "| --- | --- | --- | --- | --- |"]
    for k, (t, unit) in TOL.items():
        a, b = fx["long"][k], fx["short"][k]
        fmt = (lambda v: "[" + ", ".join(f"{x:.4f}" for x in v) + "]") if isinstance(a, list) else (lambda v: f"{v:.4f}")
        if k.endswith("_samples"):
            fmt = lambda v: f"{len(v)} samples"  # noqa: E731
        lines.append(f"| {k} | {fmt(a)} | {fmt(b)} | {deviation(a, b):.2g} {unit} | {t:g} {unit} |")
    lines += ["", "| bench job | long form (s) | CI form (s) |", "| --- | --- | --- |"]
    for j in fx["seconds"]["long"]:
        lines.append(f"| {j} | {fx['seconds']['long'][j]:.1f} | {fx['seconds']['short'].get(j, float('nan')):.1f} |")
    lines.append(f"| sum | {sum(fx['seconds']['long'].values()):.1f} | {sum(fx['seconds']['short'].values()):.1f} |")
    return "\n".join(lines)


def ci_form(design: Path, executor, json_path: Path | None, workdir: Path) -> int:
    """Run the CI benches in LONG_CI and SHORT; print the table; write the fixture; 2 if out of tolerance."""
    runs = {}
    for name, form in (("long", X.LONG_CI), ("short", X.SHORT)):
        r = run_ci(executor, design, form, Path(workdir) / name, label=f"mixer ci-form {name}")
        runs[name] = r
    figs = {n: jsonable(figures(r.all())) for n, r in runs.items()}
    fx = {"about": f"written by `arquel mixer ci-form {design} --json <this file>` (make mixer-ci-form): the CI "
                   "benches of tests/test_mixer.py at typ, committed sizing, in the long form (SHORT's points, "
                   "FULL's lengths) and in the CI form (SHORT); the test holds CI's figures within tol of 'long'",
          "key": inputs_key(design), "tol": {k: list(v) for k, v in TOL.items()},
          "long": figs["long"], "short": figs["short"],
          "seconds": {n: {k: round(v, 1) for k, v in r.seconds.items()} for n, r in runs.items()},
          "workers": executor.workers}
    print(table(fx))
    bad = compare(figs["short"], figs["long"])
    for b in bad:
        print(f"out of tolerance: {b}")
    if json_path:
        write_atomic(Path(json_path), json.dumps(fx, indent=1) + "\n")
        print(f"wrote {json_path}")
    return 2 if bad else 0
