"""The bypass switch block (issue 16): benches -> spec figures, the check, and the sizing search.

    arquel switch check designs/bypass_sw [--corners typ,slow,fast,sf,fs] [--temps 0,27,85]
                        [--source schematic|pex] [--netlist F] [--json F]
    arquel switch size  designs/bypass_sw [--seed 1] [--n 24]
    arquel switch datasheet designs/bypass_sw [--schematic J] [--pex J]

Each bench (``benches/sw_*.cir.j2``) runs as ONE ngspice process per corner for a whole batch of
candidates (:func:`arquel.runner.run_batch`, ``alterparam`` + ``reset``). The LNA-mode rows come
from ``sw_lna``: the LNA's committed netlist (``designs/lna_nc/lna_nc.spice``) with the switch
attached (en = 0) against the LNA alone, in the same process. The LNA's power-down pin does not
exist yet: the bypass benches stand in for it with DC-coupled 0 V ports (the powered-down LNA's
nodes), and the mode bench times the switch alone (README of the block: the bench it still needs).
"""
from __future__ import annotations

import argparse
import json
import random
import sys
import time
from dataclasses import dataclass
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import yaml

from . import measure as M
from .blocks import corners_at, jsonable, lna_pairs, namer, pair_expr
from .executor import Job, add_args as add_executor_args, make_executor, run_jobs
from .netlist import NetlistError, load_sizing, parse_subckt, render_netlist
from .runner import BatchRun, build_dir, run_batch, write_atomic
from .spec import load_spec
from .unmet import is_waiting, listed_rows, waiting

ROOT = Path(__file__).resolve().parent.parent
LNA_DIR = ROOT / "designs" / "lna_nc"
RS = RL = 50.0
CBLOCK = "100p"      #: board DC blocks of the combined bench (bench only)
VEN_ON = 1.2         #: en high level, V (spec-freeze.md: oxide headroom under signal)
LNA_IN_DC = 0.85     #: LNA-mode DC level of rfin (Q1's Vbe), V: the port's DC in the isolation state
LNA_OUT_DC = 0.70    #: LNA-mode DC level of rfout, V
#: the LNA's nominal trim code: its spec's checks.trim_nominal_code (arquel.check.NOMINAL_CODE)
LNA_CODE: int = load_spec(LNA_DIR / "spec.yaml").limit("trim_nominal_code")
PIN_MAP = {"rfin": "rfin", "rfout": "rfout", "en": "en", "vdd": "vdd", "vss": "0"}
LNA_ROWS = ("s21", "nf", "s11", "s22", "supply_current")  #: LNA rows measured in the combined bench


class SwitchError(RuntimeError):
    """A switch bench could not be run or read (names the bench, candidate and corner)."""


@dataclass(frozen=True)
class Form:
    """Run lengths: ``SHORT`` for CI and the search, ``FULL`` for the datasheet table."""

    ppd: int
    ppd_stab: int
    tstep: float
    settle: float
    p1db_pins: tuple
    twotone_pin: float


# The compression sweep stops at +3 dBm, 3 dB above the 0 dBm limit: there the swing at the
# switch (0.45 V peak) plus the 1.2 V gate drive reaches the 1.65 V oxide rating on G-B, so a
# wider sweep would break the rating check in the bench rather than in use (the LNA's sweep
# stops 6 dB above its limit for the same reason). A P1dB not reached by then is reported as
# the bound (>= +3 dBm), which meets the min-type row.
SHORT = Form(ppd=20, ppd_stab=20, tstep=10e-12, settle=30e-9,
             p1db_pins=(-20.0, -10.0, -6.0, -3.0, -1.0, 0.0, 1.0, 2.0), twotone_pin=-8.0)
FULL = Form(ppd=60, ppd_stab=40, tstep=5e-12, settle=40e-9,
            p1db_pins=(-20.0, -10.0, -6.0, -4.0, -2.0) + tuple(np.arange(-1.0, 2.01, 0.5)),
            twotone_pin=-8.0)


# ---------------------------------------------------------------- netlists and probes
def netlist(design_dir: Path, sizing: dict | None = None, symbolic: bool = True) -> str:
    sizing = load_sizing(Path(design_dir) / "sizing.yaml") if sizing is None else sizing
    return render_netlist(design_dir, sizing, symbolic)


def device_pairs(netlist_text: str, lna: bool = False) -> list[dict]:
    """Rated terminal pairs of the switch (instance x1) and, for the combined bench, the LNA (x2)."""
    sub = parse_subckt(netlist_text)
    pins = dict(PIN_MAP)
    if lna:
        pins.update(rfin="in", rfout="out")
    pairs = M.rated_pairs(sub.devices, namer(pins, "x1", sub.pins))
    if lna:
        pairs += lna_pairs("x2")
    return pairs


def _pair_volts(run: BatchRun, section: str, pairs: list[dict], prefix: str) -> dict:
    """(a, b) -> value printed in *section* (``rp_k`` / ``rt_k`` in node_pairs order)."""
    vals = M.printed(run.section(section))
    out = {}
    for k, ab in enumerate(M.node_pairs(pairs)):
        if f"{prefix}_{k}" not in vals:
            raise SwitchError(f"{run.bench} at corner '{run.corner}': section '{section}' lacks {prefix}_{k} "
                              f"({ab[0]}-{ab[1]}) (log {run.workdir / (run.bench + '.log')})")
        out[ab] = vals[f"{prefix}_{k}"]
    return out


def violations(run: BatchRun, section: str, pairs: list[dict], where: str, tran: bool = False) -> list[str]:
    volts = _pair_volts(run, section, pairs, "rt" if tran else "rp")
    return M.rating_violations(pairs, volts, f"{run.bench} {where} at {run.corner}")


def _bench(bench: str, design_dir, corner, cands, workdir, netlist_text, pairs, **args) -> BatchRun:
    exprs = [pair_expr(a, b) for a, b in M.node_pairs(pairs)]
    return run_batch(bench, design_dir, corner, cands, Path(workdir) / bench, netlist_text=netlist_text,
                     rs=RS, rl=RL, ven_on=VEN_ON, pairs=exprs, **args)


def _sparams(path: Path) -> tuple[np.ndarray, np.ndarray]:
    t = M.read_table(path)
    s = np.empty((len(t["frequency"]), 2, 2), complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = t["s11"], t["s21"], t["s12"], t["s22"]
    return t["frequency"].real, s


def _errors(run: BatchRun, i: int) -> None:
    if i in run.errors:
        raise SwitchError(run.errors[i])


# ---------------------------------------------------------------- benches -> figures
def smallsig(design_dir, corner, cands, workdir, spec, form: Form = SHORT, netlist_text=None) -> list[dict]:
    """Bypass (en high, ports at 0 V) and isolation (en low, ports at the LNA's DC levels) S-params.

    Per candidate: il (worst -|S21| over the band), s11_bypass, s22_bypass, supply_current (mA,
    vdd + en, bypass), mu_bypass, iso_db (worst |S21| with en low, switch alone), DC violations.
    """
    netlist_text = netlist_text or netlist(design_dir)
    pairs = device_pairs(netlist_text)
    modes = [("byp", VEN_ON, 0, 0), ("lna", 0, LNA_IN_DC, LNA_OUT_DC)]
    run = _bench("sw_smallsig", design_dir, corner, cands, workdir, netlist_text, pairs, modes=modes,
                 ppd=form.ppd, ppd_stab=form.ppd_stab, fstart=1e8, fstop=6e9,
                 stab_lo=f"{spec.rows['stability'].band[0] * 1e9:g}", stab_hi=f"{spec.rows['stability'].band[1] * 1e9:g}")
    band = spec.rows["il"].band
    out = []
    for i in range(len(cands)):
        _errors(run, i)
        f, sb = _sparams(run.file(i, "sp_byp"))
        _, si = _sparams(run.file(i, "sp_lna"))
        fs, st = _sparams(run.file(i, "st_byp"))
        op = M.read_table(run.file(i, "op_byp"))
        viol = violations(run, f"dc {i} byp", pairs, "DC bypass") + violations(run, f"dc {i} lna", pairs, "DC LNA mode")
        out.append({
            "il": float(-M.band(f, M.db20(sb[:, 1, 0]), *band).min()),
            "s11_bypass": float(M.band(f, M.db20(sb[:, 0, 0]), *spec.rows["s11_bypass"].band).max()),
            "s22_bypass": float(M.band(f, M.db20(sb[:, 1, 1]), *spec.rows["s22_bypass"].band).max()),
            "supply_current": float((op["idd"][0].real + op["ien"][0].real) * 1e3),
            "mu_bypass": float(M.stability(st)["mu"].min()),
            "iso_db": float(M.band(f, M.db20(si[:, 1, 0]), *band).max()),
            "violations": viol,
            "curves": {"f": f, "s_bypass": sb, "s_iso": si},
        })
    return out


def lna_mode(design_dir, corner, cands, workdir, spec, lna_spec, form: Form = SHORT,
             netlist_text=None) -> list[dict]:
    """LNA mode: the LNA with the switch attached (en = 0) against the LNA alone.

    Per candidate: s21_delta (worst S21(LNA) - S21(LNA + switch) over the S21 band, dB),
    nf_delta (worst NF(LNA + switch) - NF(LNA) over the NF band), lna_rows (the LNA rows in
    :data:`LNA_ROWS` failed with the switch attached, and their names), stability (mu_min
    10 MHz - 50 GHz attached; mu_ref alone), the LNA's figures both ways, DC violations (switch
    and LNA devices).
    """
    from .check import code_bits
    netlist_text = netlist_text or netlist(design_dir)
    pairs = device_pairs(netlist_text, lna=True)
    bits = code_bits(LNA_CODE)
    trim = [bits[f"tb{k}"] * corner.vdd for k in range(3)]
    common = dict(lna_file=str(LNA_DIR / "lna_nc.spice"), code=LNA_CODE, trim=trim, cblock=CBLOCK,
                  ppd=form.ppd, ppd_stab=form.ppd_stab, fstart=1e8, fstop=6e9,
                 stab_lo=f"{spec.rows['stability'].band[0] * 1e9:g}", stab_hi=f"{spec.rows['stability'].band[1] * 1e9:g}")
    # the LNA alone in a process of its own (one run: no switch, so no candidate changes it)
    ref_run = _bench("sw_lna", design_dir, corner, cands[:1], Path(workdir) / "ref", netlist_text, pairs,
                     attach=False, **common)
    _errors(ref_run, 0)
    run = _bench("sw_lna", design_dir, corner, cands, workdir, netlist_text, pairs, attach=True, **common)

    def load(r: BatchRun, i: int) -> dict:
        f, s = _sparams(r.file(i, "lsp"))
        fs, st = _sparams(r.file(i, "lst"))
        nz = M.read_table(r.file(i, "lnz"))
        idd = M.read_table(r.file(i, "lop"))["idd"][0].real * 1e3
        rows = lna_spec.rows
        nf = M.nf_from_inoise(nz["inoise_spectrum"].real, RS)
        fig = {"s21": float(M.band(f, M.db20(s[:, 1, 0]), *rows["s21"].band).min()),
               "nf": float(M.band(f, nf, *rows["nf"].band).max()),
               "s11": float(M.band(f, M.db20(s[:, 0, 0]), *rows["s11"].band).max()),
               "s22": float(M.band(f, M.db20(s[:, 1, 1]), *rows["s22"].band).max()),
               "supply_current": float(idd)}
        return {"f": f, "s": s, "nf": nf, "fig": fig, "mu": float(M.stability(st)["mu"].min())}

    ref = load(ref_run, 0)
    s21_band, nf_band = spec.rows["s21_delta"].band, spec.rows["nf_delta"].band
    out = []
    for i in range(len(cands)):
        _errors(run, i)
        att = load(run, i)
        failed = [k for k in LNA_ROWS if not lna_spec.check(k, att["fig"][k])[0]]
        out.append({
            "s21_delta": float(M.band(ref["f"], M.db20(ref["s"][:, 1, 0]) - M.db20(att["s"][:, 1, 0]), *s21_band).max()),
            "nf_delta": float(M.band(ref["f"], att["nf"] - ref["nf"], *nf_band).max()),
            "lna_rows": len(failed), "lna_failed": failed,
            "stability": att["mu"], "mu_ref": ref["mu"],
            "lna_ref": ref["fig"], "lna_att": att["fig"],
            "violations": violations(run, f"dc {i} lna", pairs, "DC LNA mode (LNA + switch)"),
        })
    return out


def twotone(design_dir, corner, cands, workdir, spec, form: Form = SHORT, netlist_text=None) -> list[dict]:
    """Bypass IIP3 from coherent ``fourier`` bins (10 MHz grid), two tones near 2 GHz."""
    netlist_text = netlist_text or netlist(design_dir)
    pairs = device_pairs(netlist_text)
    f1 = spec.rows["iip3"].f_ghz * 1e9
    f2 = f1 + spec.rows["iip3"].tone_spacing_mhz * 1e6
    fgrid = f2 - f1
    pin = form.twotone_pin
    run = _bench("sw_twotone", design_dir, corner, cands, workdir, netlist_text, pairs, pin_dbm=pin,
                 amp=M.amp_for_dbm(pin, RS), f1=f1, f2=f2, fgrid=fgrid, reltol=1e-6,
                 nharm=int(round((2 * f2 - f1) / fgrid)) + 2, tstep=form.tstep,
                 tstop=form.settle + 1 / fgrid)
    out = []
    for i in range(len(cands)):
        _errors(run, i)
        r = M.iip3(M.fourier_bins(run.section(f"fourier {i}")), fgrid, f1, f2, pin, RL)
        r["violations"] = (violations(run, f"dc {i} bypass", pairs, "DC bypass")
                           + violations(run, f"tmax {i} twotone", pairs, "two-tone transient", tran=True))
        out.append(r)
    return out


def compression(design_dir, corner, cands, workdir, spec, form: Form = SHORT, netlist_text=None) -> list[dict]:
    """Bypass input P1dB at the row's frequency: single-tone sweep, gain drop interpolated."""
    netlist_text = netlist_text or netlist(design_dir)
    pairs = device_pairs(netlist_text)
    f0 = spec.rows["p1db_in"].f_ghz * 1e9
    fgrid = f0 / 10
    pins = list(form.p1db_pins)
    run = _bench("sw_p1db", design_dir, corner, cands, workdir, netlist_text, pairs, f0=f0, fgrid=fgrid,
                 amps=[M.amp_for_dbm(p, RS) for p in pins], nharm=12, reltol=1e-5, tstep=form.tstep,
                 tstop=form.settle + 1 / fgrid)
    out = []
    for i in range(len(cands)):
        _errors(run, i)
        pouts = [M.dbm(M.fourier_bins(run.section(f"fourier {i} {j}"))[10][1], RL) for j in range(len(pins))]
        r = M.p1db(pins, pouts) | {"pins": pins, "pouts": pouts}
        r["violations"] = [v for j in range(len(pins))
                           for v in violations(run, f"tmax {i} p1db {j}", pairs, f"compression at {pins[j]:g} dBm", tran=True)]
        out.append(r)
    return out


#: periods at the end of each watched window that set the final gain (their mean)
FINAL_PERIODS = 10


def settling(t: np.ndarray, v: np.ndarray, f0: float, emf: float, edges: list[float], until: list[float],
             tol_db: float) -> list[dict]:
    """Gain (dB, |v_out| / (EMF/2)) per RF period by lock-in; after each edge the time until it
    stays within *tol_db* (the spec's ``checks.mode_time_settle_dB``) of its final value (mean of
    the last :data:`FINAL_PERIODS` periods before *until*). Raises :class:`SwitchError` when a
    window holds too few periods to decide (an empty window is never "settled at 0")."""
    per = 1.0 / f0
    n = int(np.floor((t[-1] - t[0]) / per))
    tc, g = [], []
    for k in range(n):
        m = (t >= t[0] + k * per) & (t < t[0] + (k + 1) * per)
        tt, vv = t[m], v[m]
        if len(tt) < 8:
            continue
        a = 2 * np.mean(vv * np.exp(-2j * np.pi * f0 * tt))
        tc.append(t[0] + (k + 0.5) * per)
        g.append(20 * np.log10(max(abs(a), 1e-15) / (emf / 2)))
    tc, g = np.array(tc), np.array(g)
    out = []
    for e, u in zip(edges, until):
        win = (tc > e) & (tc < u)
        gw, tw = g[win], tc[win]
        if len(gw) < 2 * FINAL_PERIODS or not np.all(np.isfinite(gw)):
            raise SwitchError(f"mode_time: the window {e * 1e9:g}-{u * 1e9:g} ns after the en edge holds "
                              f"{len(gw)} finite periods (needs {2 * FINAL_PERIODS}): cannot decide")
        final = float(np.mean(gw[-FINAL_PERIODS:]))
        off = np.nonzero(np.abs(gw - final) > tol_db)[0]
        ts = float(tw[off[-1]] + per / 2 - e) if len(off) else 0.0
        out.append({"edge_s": e, "final_db": final, "settle_s": max(ts, 0.0)})
    return out


def mode_change(design_dir, corner, cands, workdir, spec, form: Form = SHORT, netlist_text=None,
                f0: float = 1e9, pin_dbm: float = -20.0) -> list[dict]:
    """Transient gain after the en edges (switch alone): rising (bypass on) and falling (off)."""
    netlist_text = netlist_text or netlist(design_dir)
    pairs = device_pairs(netlist_text)
    # each edge is watched for the row's limit and 2 x FINAL_PERIODS beyond it (the final gain):
    # a gain still moving at the limit sets a settle time past it, so the row can fail
    watch = spec.rows["mode_time"].limit * 1e-6 + 2 * FINAL_PERIODS / f0
    t_on, t_edge = 20e-9, 100e-12
    t_off = t_on + watch
    t_end = t_off + watch
    ven_line = (f"VEN en 0 pwl(0 0 {t_on:g} 0 {t_on + t_edge:g} {VEN_ON} {t_off:g} {VEN_ON} "
                f"{t_off + t_edge:g} 0)")
    amp = M.amp_for_dbm(pin_dbm, RS)
    run = _bench("sw_mode", design_dir, corner, cands, workdir, netlist_text, pairs, ven_line=ven_line,
                 f0=f0, amp=amp, pin_dbm=pin_dbm, t_on=t_on, t_off=t_off, t_edge=t_edge,
                 tstep=20e-12, tstop=t_end)
    out = []
    for i in range(len(cands)):
        _errors(run, i)
        d = M.read_table(run.file(i, "mode"))
        tcol = d["time"].real
        vcol = d["v(rfout)"].real
        st = settling(tcol, vcol, f0, amp, [t_on, t_off], [t_off, t_end], spec.limit("mode_time_settle_dB"))
        out.append({"mode_time": max(s["settle_s"] for s in st) * 1e6, "edges": st,
                    "violations": violations(run, f"tmax {i} mode", pairs, "mode-change transient", tran=True)})
    return out


# ---------------------------------------------------------------- one corner, every row
def corner_jobs(design_dir: Path, corner, cands: list[dict], workdir: Path, spec, lna_spec,
                form: Form = SHORT, large: bool = True, netlist_text: str | None = None) -> list[Job]:
    """Independent bench jobs (one ngspice process each) of one corner for a batch."""
    w = Path(workdir) / corner.name
    jobs = [Job(f"{corner.name}/sw_smallsig", smallsig, (design_dir, corner, cands, w, spec, form, netlist_text)),
            Job(f"{corner.name}/sw_lna", lna_mode, (design_dir, corner, cands, w, spec, lna_spec, form, netlist_text),
                weight=3.0)]
    if large:
        jobs += [Job(f"{corner.name}/sw_twotone", twotone, (design_dir, corner, cands, w, spec, form, netlist_text), weight=2.0),
                 Job(f"{corner.name}/sw_p1db", compression, (design_dir, corner, cands, w, spec, form, netlist_text), weight=3.0),
                 Job(f"{corner.name}/sw_mode", mode_change, (design_dir, corner, cands, w, spec, form, netlist_text), weight=2.0)]
    return jobs


def assemble(parts: list[list[dict]], i: int) -> dict:
    """Figures of candidate *i* at one corner from its bench results (corner_jobs order)."""
    ss, ln = parts[0][i], parts[1][i]
    fig = {k: ss[k] for k in ("il", "s11_bypass", "s22_bypass", "supply_current")}
    fig |= {k: ln[k] for k in ("lna_rows", "nf_delta", "s21_delta", "stability")}
    viol = ss["violations"] + ln["violations"]
    extra = {"mu_bypass": ss["mu_bypass"], "iso_db": ss["iso_db"], "mu_ref": ln["mu_ref"], "curves": ss["curves"],
             "lna_failed": ln["lna_failed"], "lna_ref": ln["lna_ref"], "lna_att": ln["lna_att"]}
    if len(parts) > 2:
        tt, pc, md = parts[2][i], parts[3][i], parts[4][i]
        fig |= {"iip3": float(tt["iip3_dbm"]), "p1db_in": pc["p1db_dbm"], "mode_time": md["mode_time"]}
        extra |= {"p1db_reached": pc["reached"], "edges": md["edges"], "pins": pc["pins"], "pouts": pc["pouts"]}
        viol += tt["violations"] + pc["violations"] + md["violations"]
    fig["ratings"] = float(len(viol))
    return {"fig": fig, "violations": viol, "extra": extra}


def evaluate(design_dir: Path, cands: list[dict], corners: list, workdir: Path, executor=None,
             form: Form = SHORT, large: bool = True, netlist_text: str | None = None) -> dict[str, list[dict]]:
    """Every candidate at every corner: corner name -> per-candidate :func:`assemble` results."""
    spec = load_spec(design_dir)
    lna_spec = load_spec(LNA_DIR)
    jobs, index = [], []
    for c in corners:
        cj = corner_jobs(design_dir, c, cands, workdir, spec, lna_spec, form, large, netlist_text)
        index.append((c.name, len(jobs), len(cj)))
        jobs += cj
    own = executor is None
    ex = make_executor(2) if own else executor
    try:
        res = run_jobs(ex, jobs, "switch")
    finally:
        if own:
            ex.close()
    return {name: [assemble(res[k0:k0 + n], i) for i in range(len(cands))] for name, k0, n in index}


# ---------------------------------------------------------------- rows table
ROW_ORDER = ("il", "s11_bypass", "s22_bypass", "p1db_in", "iip3", "supply_current", "lna_rows",
             "nf_delta", "s21_delta", "stability", "mode_time", "ratings")


#: rows measured only by the transient benches (sw_twotone, sw_p1db, sw_mode): not run under --small-only
LARGE_ROWS = ("p1db_in", "iip3", "mode_time")


def _finite(v) -> bool:
    """A figure that was measured: a finite number (None and NaN are not)."""
    try:
        return v is not None and bool(np.isfinite(float(v)))
    except (TypeError, ValueError):
        return False


def table(spec, results: dict[str, dict], area: float | None, waits=(), source: str = "schematic",
          small_only: bool = False, area_why: str = "", listed: set[str] | None = None) -> tuple[str, bool]:
    """Markdown table: row | brief | limit | measured per corner | worst | pass; and all-pass.

    A row that fails only at pairs UNMET.md lets wait (*waits* from :func:`arquel.unmet.waiting`,
    for *source*) prints ``FAIL (waiting: UNMET.md)`` and does not fail the table, as in
    ``arquel check``. A figure missing or not finite at any pair fails the row ("not measured",
    naming the pairs), unless it is a transient row under *small_only* ("not run (--small-only)")
    or UNMET.md lists the row (*listed*, default read from it: "waiting (UNMET.md)")."""
    block = spec.design.name or "bypass_sw"
    listed = listed_rows(block) if listed is None else listed
    names = list(results)
    lines = ["| row | brief | limit | " + " | ".join(names) + " | worst | pass |",
             "| --- | --- | --- | " + " | ".join("---" for _ in names) + " | --- | --- |"]
    ok_all = True
    for row in ROW_ORDER + ("area",):
        r = spec.rows[row]
        if row == "area":
            vals = {n: area for n in names}
        else:
            vals = {n: results[n]["fig"].get(row) for n in names}
        known = {n: float(v) for n, v in vals.items() if _finite(v)}
        missing = [n for n in names if n not in known]
        cells = " | ".join(f"{known[n]:.3g}" if n in known else "-" for n in names)
        if missing:
            if small_only and row in LARGE_ROWS and all(vals[n] is None for n in missing):
                lines.append(f"| {row} | {r.brief} | {r.limit:g} {r.unit} | {cells} | - | not run (--small-only) |")
                continue
            what = area_why if row == "area" else f"not measured at {', '.join(missing)}"
            if row in listed:
                lines.append(f"| {row} | {r.brief} | {r.limit:g} {r.unit} | {cells} | {what} | waiting (UNMET.md) |")
                continue
            ok_all = False
            lines.append(f"| {row} | {r.brief} | {r.limit:g} {r.unit} | {cells} | {what} | FAIL |")
            continue
        worst_n = min(known, key=lambda n: spec.check(r, known[n])[1])
        ok = spec.check(r, known[worst_n])[0]
        failing = [n for n in known if not spec.check(r, known[n])[0]]
        waits_here = bool(failing) and all(is_waiting(waits, row, source, n) for n in failing)
        ok_all &= ok or waits_here
        verdict = "pass" if ok else "FAIL (waiting: UNMET.md)" if waits_here else "FAIL"
        lines.append(f"| {row} | {r.brief} | {r.limit:g} {r.unit} | {cells} | {known[worst_n]:.3g} ({worst_n}) | "
                     f"{verdict} |")
    r = spec.rows["area_combined"]
    # the LNA and the switch are not laid out whole yet: the row waits only while UNMET.md lists it
    verdict = "waiting (UNMET.md)" if "area_combined" in listed else "FAIL"
    ok_all &= "area_combined" in listed
    lines.append(f"| area_combined | {r.brief} | {r.limit:g} {r.unit} | " + " | ".join("-" for _ in names)
                 + f" | not laid out whole | {verdict} |")
    return "\n".join(lines), ok_all


# ---------------------------------------------------------------- command line
def add_args(p: argparse.ArgumentParser) -> None:
    sub = p.add_subparsers(dest="action", required=True)
    c = sub.add_parser("check", help="every row at corners (schematic), table against the frozen spec")
    c.add_argument("design", type=Path)
    c.add_argument("--corners", default=None, help="default: every corner set of corners.yaml but mismatch")
    c.add_argument("--temps", default=None, help="comma list of C: each corner set at each temperature")
    c.add_argument("--full", action="store_true", help="FULL bench lengths (datasheet)")
    c.add_argument("--source", choices=("schematic", "pex"), default="schematic",
                   help="pex: the extracted view build/<design>/pex/<design>_pex.spice (make switch-pex)")
    c.add_argument("--netlist", type=Path, default=None,
                   help="check this concrete netlist of the block (e.g. a scratch copy's, or an extraction)")
    c.add_argument("--build", type=Path, default=None, help="scratch folder (default build/<design>/check/<source>)")
    c.add_argument("--small-only", action="store_true",
                   help="small-signal benches only (sw_smallsig, sw_lna): no transients")
    c.add_argument("--json", type=Path, default=None)
    c.add_argument("--area", type=Path, default=None,
                   help="the layout's area report (default build/<design>/layout/area.txt, make switch-layout)")
    add_executor_args(c)
    d = sub.add_parser("datasheet", help="designs/<block>/datasheet.md + datasheet/*.png from the check JSON files")
    d.add_argument("design", type=Path)
    d.add_argument("--schematic", type=Path, default=None, help="default build/<block>/check/schematic.json")
    d.add_argument("--pex", type=Path, default=None, help="default build/<block>/check/pex.json")
    s = sub.add_parser("size", help="sizing by simulation: seeded search, writes sizing.yaml with provenance")
    s.add_argument("design", type=Path)
    s.add_argument("--seed", type=int, default=1)
    s.add_argument("--n", type=int, default=24, help="candidates drawn from the grid (plus the current sizing)")
    s.add_argument("--corners", default=None, help="default: the `signoff` set of corners.yaml")
    s.add_argument("--temps", default=None, help="default: the temperatures of corners.yaml")
    s.add_argument("--margin", type=float, default=None,
                   help="required margin on il, s11/s22_bypass, nf/s21_delta (dB) at every pair "
                        "(default: the spec's checks.size_margin_dB)")
    s.add_argument("--dry-run", action="store_true", help="print the choice, write nothing")
    add_executor_args(s)


def run(args: argparse.Namespace) -> int:
    try:
        return {"check": _check, "size": _size, "datasheet": _datasheet}[args.action](args)
    except (SwitchError, NetlistError) as exc:
        print(f"arquel switch: error: {exc}", file=sys.stderr)
        return 1





def dut_netlist(design: Path, source: str, path: Path | None) -> str | None:
    """The DUT text to check: *path* if given, the extraction for ``pex``, else None (the sized
    template, rendered by each bench). Names the missing file and the target that writes it."""
    if path is not None:
        if not Path(path).is_file():
            raise SwitchError(f"--netlist {path}: file not found")
        text = Path(path).read_text()
    elif source == "pex":
        p = build_dir(design) / "pex" / f"{Path(design).resolve().name}_pex.spice"
        if not p.is_file():
            raise SwitchError(f"{p} not found: run `make switch-pex` first")
        text = p.read_text()
    else:
        return None
    name = parse_subckt(text, str(path or source)).name
    if name != Path(design).resolve().name:
        raise SwitchError(f"{path or source}: .subckt {name}, expected {Path(design).resolve().name}")
    return text


def _datasheet(args) -> int:
    from .switch_datasheet import write
    print(f"wrote {write(args.design, args.schematic, args.pex)}")
    return 0


def _check(args) -> int:
    design = args.design
    spec = load_spec(design)
    corners = corners_at(design, args.corners, args.temps, default_set=None)
    sizing = load_sizing(design / "sizing.yaml")
    cand = {k: v for k, v in sizing.items()}
    dut = dut_netlist(design, args.source, args.netlist)
    source = "netlist" if args.netlist is not None else args.source
    work = args.build or build_dir(design) / "check" / source
    t0 = time.time()
    print(f"[switch check] {Path(design).resolve().name} {source}"
          f"{f' ({args.netlist})' if args.netlist else ''}: {len(corners)} corner/temperature pair(s)", flush=True)
    with make_executor(args.jobs, args.scheduler) as ex:
        res = evaluate(design, [cand], corners, work, ex, FULL if args.full else SHORT,
                       large=not args.small_only, netlist_text=dut)
    res1 = {n: r[0] for n, r in res.items()}
    from .check import layout_area_mm2, write_touchstone
    for n, r in res1.items():
        # bypass-mode S-parameters of each pair (the datasheet's plots): <build>/<pair>/bypass_sw.s2p
        c = r["extra"]["curves"]
        write_touchstone(SimpleNamespace(freq=c["f"], s=c["s_bypass"]), work / n / f"{Path(design).resolve().name}.s2p",
                         f"{Path(design).resolve().name} {source} {n} bypass (en high)")
    area, area_why = layout_area_mm2(design, args.area)
    text, ok = table(spec, res1, area, waiting(Path(design).resolve().name), args.source,
                     small_only=args.small_only, area_why=area_why)
    print(text)
    for n, r in res1.items():
        for v in r["violations"]:
            print(f"rating: {n}: {v}")
    print(f"({time.time() - t0:.1f} s)")
    if args.json:
        write_atomic(args.json, json.dumps(jsonable({"source": source, "netlist": str(args.netlist or ""),
                                                      "seconds": round(time.time() - t0, 1), "pairs": res1}, ("curves",)),
                                           indent=1))
    return 0 if ok else 2


# the search grid: series width (um) with 5 um fingers, shunt width (um), gate rppd length (um)
GRID = {"ws": [60, 80, 100, 120, 140, 160, 200], "wsh": [5, 10, 20, 40], "rg_l": [20, 40, 80]}
MARGIN_ROWS = ("il", "s11_bypass", "s22_bypass", "nf_delta", "s21_delta")


def cand_from(ws: float, wsh: float, rg_l: float, rm_l: str = "40u") -> dict:
    return {"ws": f"{ws:g}u", "ngs": max(1, int(round(ws / 5))), "wsh": f"{wsh:g}u",
            "ngsh": max(1, int(round(wsh / 5))), "rg_l": f"{rg_l:g}u", "rm_l": rm_l}


def _um(x) -> float:
    """A width in um from a sizing value ('120u' or metres as a number)."""
    s = str(x).strip().lower()
    return float(s[:-1]) if s.endswith("u") else float(s) * 1e6


FINGER_PITCH_UM = 0.6  #: lv NMOS finger pitch in the layout row (gen_switch)


def cost(c: dict) -> float:
    """Row length of the layout (um), the area row's driver: the lv NMOS fingers plus the four
    rppd (gen_switch turns them across the row: each costs its length). Wider devices also load
    the LNA more in LNA mode, so this also ranks that."""
    fingers = 2 * int(c["ngs"]) + int(c["ngsh"])
    return fingers * FINGER_PITCH_UM + 3 * _um(c["rg_l"]) + _um(c["rm_l"])


def _size(args) -> int:
    design = args.design
    spec = load_spec(design)
    corners = corners_at(design, args.corners, args.temps, every_temp=True)
    margin_db = spec.limit("size_margin_dB") if args.margin is None else args.margin
    rng = random.Random(args.seed)
    grid = [(a, b, c) for a in GRID["ws"] for b in GRID["wsh"] for c in GRID["rg_l"]]
    picks = rng.sample(grid, min(args.n, len(grid)))
    cur = load_sizing(design / "sizing.yaml")
    cands = [{k: cur[k] for k in ("ws", "ngs", "wsh", "ngsh", "rg_l", "rm_l")}] + [cand_from(*p) for p in picks]
    work = build_dir(design) / "size"
    t0 = time.time()
    with make_executor(args.jobs, args.scheduler) as ex:
        res = evaluate(design, cands, corners, work, ex, SHORT, large=False)
        small_s = time.time() - t0

        def worst(i: int) -> dict:
            """Each row's worst figure over the pairs and its margin."""
            out = {}
            for row in MARGIN_ROWS + ("supply_current", "lna_rows", "ratings"):
                r = spec.rows[row]
                vals = [res[c.name][i]["fig"][row] for c in corners]
                w = min(vals, key=lambda v: spec.check(r, v)[1])
                out[row] = (w, spec.check(r, w)[1])
            return out

        rank = []
        for i, c in enumerate(cands):
            w = worst(i)
            feasible = all(m >= (margin_db if row in MARGIN_ROWS else 0.0) for row, (_, m) in w.items())
            rank.append((not feasible, cost(c), i, w))
        rank.sort(key=lambda t: (t[0], t[1]))
        print(f"{len(cands)} candidates x {len(corners)} corner/temperature pairs, small signal: {small_s:.1f} s")
        print("feasible  row(um)  candidate  worst il / s11 / s22 / nf_delta / s21_delta")
        for inf, cst, i, w in rank[:10]:
            print(f"{'no ' if inf else 'yes'}  {cst:7.0f}  {cands[i]}  "
                  + " / ".join(f"{w[k][0]:.2f}" for k in MARGIN_ROWS))
        chosen = None
        for inf, cst, i, w in rank:
            if inf:
                break
            # large signal and mode change at the same pairs for the cheapest feasible ones
            big = evaluate(design, [cands[i]], corners, work / f"large_{i}", ex, SHORT, large=True)
            figs = {n: r[0]["fig"] for n, r in big.items()}
            ok = all(spec.check(row, figs[n][row])[0] for n in figs
                     for row in ("iip3", "p1db_in", "mode_time", "ratings"))
            print(f"candidate {i} large signal: " + ", ".join(
                f"{row} worst {min(figs[n][row] for n in figs) if row in ('iip3', 'p1db_in') else max(figs[n][row] for n in figs):.3g}"
                for row in ("iip3", "p1db_in", "mode_time", "ratings")) + (" -> chosen" if ok else " -> rejected"))
            if ok:
                chosen = (i, w, figs)
                break
    if chosen is None:
        print("arquel switch size: no candidate meets every row with the margin; sizing.yaml unchanged")
        return 2
    i, w, figs = chosen
    c = cands[i]
    prov = [f"# Sizing of bypass_sw, written by `arquel switch size {design} --seed {args.seed} --n {args.n} "
            f"--corners {','.join(dict.fromkeys(c.set_name for c in corners))} "
            f"--temps {','.join(dict.fromkeys(f'{c.temp_c:g}' for c in corners))} --margin {margin_db}`",
            f"# ({time.strftime('%Y-%m-%d')}): the cheapest candidate (total gate width {cost(c):.0f} um) of "
            f"{len(cands)} (the previous sizing + {len(picks)} drawn from the grid",
            f"# {GRID}) meeting every small-signal row with {margin_db} dB margin and then the large-signal,",
            f"# mode-change and rating rows at all {len(corners)} corner/temperature pairs. Candidate index {i}.",
            "# Worst figures over the pairs: " + ", ".join(f"{k} {v[0]:.3f}" for k, v in w.items()) + ";",
            "#   iip3 " + f"{min(f['iip3'] for f in figs.values()):.2f} dBm, p1db_in "
            f"{min(f['p1db_in'] for f in figs.values()):.2f} dBm, mode_time "
            f"{max(f['mode_time'] for f in figs.values()) * 1e3:.2f} ns.",
            "# ws/wsh: total width of each series / the shunt device (5 um fingers); rg_l, rm_l: rppd",
            "# lengths at w = 0.5 um (gate resistors, channel DC resistor)."]
    body = yaml.safe_dump(c, sort_keys=False)
    text = "\n".join(prov) + "\n" + body
    if args.dry_run:
        print(text)
        return 0
    write_atomic(design / "sizing.yaml", text)
    print(f"wrote {design / 'sizing.yaml'} (candidate {i}: {c})")
    return 0
