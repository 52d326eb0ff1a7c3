"""``arquel stability``: the stability note of a block, before and after its stabilising network.

Runs the small-signal bench's 10 MHz - 50 GHz S-parameter sweep for four views at every corner
set x temperature: the schematic without the network (the sizing less its keys), the schematic
with it, and the extracted netlists of the two layouts. Writes

- ``<design>/stability.png``: Edwards-Sinsky mu, Rollett K and |Delta| against frequency for the
  four views at the pair with the lowest mu before the network, with |S12| and |S21| there;
- the table between the markers of ``<design>/stability.md`` (mu_min and where it sits, K and
  |Delta| at that frequency, per view and pair); the note's prose around it stays as written.

Each view at each pair runs one ngspice process; the trim code of a pair is its calibrated one
(``trim_table.csv`` for the schematic, ``--codes-pex`` for the extracted views).
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

from . import benches as B
from . import measure as M
from .check import code_bits, code_for, trim_codes
from .corners import load_corners
from .executor import Job, add_args as add_executor_args, make_executor, run_jobs
from .netlist import load_sizing, render_netlist
from .runner import build_dir, write_atomic
from .spec import load_spec

BEGIN = "<!-- arquel stability: begin (written by the command; do not edit) -->"
END = "<!-- arquel stability: end -->"
VIEWS = ("sch_before", "sch_after", "pex_before", "pex_after")
LABEL = {"sch_before": "schematic, no network", "sch_after": "schematic, with network",
         "pex_before": "extracted, no network", "pex_after": "extracted, with network"}


class StabilityNoteError(RuntimeError):
    """Missing input (netlist, sizing key) for the note; the message names the file or key."""


def stab_run(design: Path, corner, cand: dict, netlist_text: str, workdir: Path) -> dict:
    """One view at one pair: the stability sweep -> frequency (Hz), S (n, 2, 2), mu, K, |Delta|."""
    r, _ = B.smallsig(design, corner, [cand], workdir, B.SHORT, netlist_text=netlist_text)
    if isinstance(r[0], dict):
        raise StabilityNoteError(r[0]["error"])
    ss = r[0]
    st = M.stability(ss.stab_s)
    return {"freq": ss.stab_freq, "s": ss.stab_s, **st}


def summary(res: dict, band: tuple[float, float]) -> dict:
    """mu_min over *band* (GHz) and, at its frequency, K, |Delta|, |S12| and |S21| (dB)."""
    f = res["freq"]
    sel = (f >= band[0] * 1e9) & (f <= band[1] * 1e9)
    i = np.flatnonzero(sel)[int(np.argmin(res["mu"][sel]))]
    return {"mu_min": float(res["mu"][i]), "f_ghz": float(f[i] / 1e9), "k": float(res["k"][i]),
            "delta": float(res["delta"][i]), "s12_db": float(M.db20(res["s"][i, 0, 1])),
            "s21_db": float(M.db20(res["s"][i, 1, 0]))}


def pex_codes(path: Path | None) -> dict[tuple[str, float], int]:
    """Codes of a post-layout trim table (pex/trim_pex.py's CSV), or {}."""
    if path is None:
        return {}
    return trim_codes(Path("."), Path(path))


def views(design: Path, sizing: dict, keys: tuple[str, ...], pex_before: Path | None,
          pex_after: Path | None, source: Path | None = None) -> dict[str, tuple[str, dict]]:
    """The netlists of the four views (those given) and the sizing each is simulated with
    (*source*: the sizing's file, for the messages)."""
    missing = [k for k in keys if k not in sizing]
    if missing:
        raise StabilityNoteError(f"{source or design / 'sizing.yaml'}: no {', '.join(missing)}: the sizing carries no "
                                 "stabilising network (the note compares it with the same sizing without)")
    before = {k: v for k, v in sizing.items() if k not in keys}
    out = {"sch_before": (render_netlist(design, before, symbolic=True), before),
           "sch_after": (render_netlist(design, sizing, symbolic=True), sizing)}
    for name, p, s in (("pex_before", pex_before, before), ("pex_after", pex_after, sizing)):
        if p is not None:
            if not Path(p).exists():
                raise StabilityNoteError(f"{p}: extracted netlist not found ({name})")
            out[name] = (Path(p).read_text(), s)
    return out


def plot(path: Path, data: dict, pair: str) -> None:
    """mu, K, |Delta| and |S12|, |S21| against frequency for every view at *pair*."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(2, 2, figsize=(11, 7.5), sharex=True)
    style = {"sch_before": ("C0", "--"), "sch_after": ("C0", "-"), "pex_before": ("C3", "--"),
             "pex_after": ("C3", "-")}
    for v, res in data.items():
        c, ls = style[v]
        f = np.asarray(res["freq"]) / 1e9
        ax[0, 0].semilogx(f, res["mu"], color=c, ls=ls, label=LABEL[v])
        ax[0, 1].semilogx(f, res["k"], color=c, ls=ls, label=LABEL[v])
        ax[1, 0].semilogx(f, res["delta"], color=c, ls=ls, label=LABEL[v])
        s = np.asarray(res["s"])
        ax[1, 1].semilogx(f, M.db20(s[:, 1, 0]), color=c, ls=ls, label=f"|S21| {LABEL[v]}")
        ax[1, 1].semilogx(f, M.db20(s[:, 0, 1]), color=c, ls=ls, lw=0.8, alpha=0.6)
    for a, title, lim in ((ax[0, 0], "Edwards-Sinsky mu (>= 1: unconditionally stable)", 1.0),
                          (ax[0, 1], "Rollett K (> 1 with |Delta| < 1)", 1.0),
                          (ax[1, 0], "|Delta| = |S11 S22 - S12 S21|", 1.0)):
        a.axhline(lim, color="k", lw=0.8)
        a.set_title(title, fontsize=10)
        a.grid(True, which="both", alpha=0.3)
    ax[0, 0].set_ylim(0.8, 1.6)
    ax[0, 1].set_ylim(0, 6)
    ax[1, 1].set_title("|S21| (thick) and |S12| (thin), dB", fontsize=10)
    ax[1, 1].grid(True, which="both", alpha=0.3)
    for a in ax[1]:
        a.set_xlabel("frequency (GHz)")
    ax[0, 0].legend(fontsize=8)
    fig.suptitle(f"Stability at {pair}, 50 ohm ports (arquel stability)", fontsize=11)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=90)
    plt.close(fig)


def table(rows: dict, pairs: list[str], have: list[str]) -> str:
    """Markdown: per pair, mu_min (frequency) and K / |Delta| there, per view."""
    head = "| pair | " + " | ".join(LABEL[v] for v in have) + " |"
    lines = [head, "| --- |" + " --- |" * len(have)]
    for p in pairs:
        cells = []
        for v in have:
            s = rows[v][p]
            cells.append(f"mu {s['mu_min']:.3f} at {s['f_ghz']:.1f} GHz (K {s['k']:.2f}, |Delta| {s['delta']:.2f})")
        lines.append(f"| {p} | " + " | ".join(cells) + " |")
    worst = {v: min(rows[v].values(), key=lambda s: s["mu_min"]) for v in have}
    lines += ["", "Lowest mu per view: " + "; ".join(
        f"{LABEL[v]} {worst[v]['mu_min']:.3f} at {worst[v]['f_ghz']:.1f} GHz (|S12| {worst[v]['s12_db']:.1f} dB, "
        f"|S21| {worst[v]['s21_db']:.1f} dB there)" for v in have) + "."]
    return "\n".join(lines)


def write_note(path: Path, block: str) -> None:
    """Put *block* between the markers of *path* (the markers are appended if absent)."""
    text = path.read_text() if path.exists() else ""
    new = f"{BEGIN}\n{block}\n{END}"
    if BEGIN in text and END in text:
        text = re.sub(re.escape(BEGIN) + r".*?" + re.escape(END), lambda _: new, text, flags=re.S)
    else:
        text = text.rstrip("\n") + ("\n\n" if text else "") + new + "\n"
    write_atomic(path, text)


def add_args(p: argparse.ArgumentParser) -> None:
    p.add_argument("design", type=Path, help="design folder, e.g. designs/lna_nc")
    p.add_argument("--sizing", type=Path, default=None, help="sizing file (default <design>/sizing.yaml)")
    p.add_argument("--keys", default="rs_w,cs_w", help="sizing keys of the network (left out for 'before')")
    p.add_argument("--pex-after", type=Path, default=None, help="extracted netlist of the layout with the network")
    p.add_argument("--pex-before", type=Path, default=None, help="extracted netlist of the layout without it")
    p.add_argument("--codes-pex", type=Path, default=None, help="post-layout trim table for the extracted views")
    p.add_argument("--corners", default=None, help="default: the `signoff` set of corners.yaml")
    p.add_argument("--temps", default=None, help="default: the temperatures of corners.yaml")
    p.add_argument("--build", type=Path, default=None)
    p.add_argument("--no-write", action="store_true", help="print the table only (nothing in the design folder)")
    add_executor_args(p)


def run(args: argparse.Namespace) -> int:
    design = Path(args.design)
    try:
        spec = load_spec(design / "spec.yaml")
        band = tuple(spec.rows["stability"].band)
        cs = load_corners(design / "corners.yaml")
        src = args.sizing or design / "sizing.yaml"
        sizing = load_sizing(src)
        vs = views(design, sizing, tuple(k.strip() for k in args.keys.split(",") if k.strip()),
                   args.pex_before, args.pex_after, src)
        sch_codes, pcodes = trim_codes(design), pex_codes(args.codes_pex)
        names = cs.named_set("signoff") if args.corners is None else [c.strip() for c in args.corners.split(",")]
        temps = cs.temperatures if args.temps is None else [float(t) for t in args.temps.split(",")]
        pts = [cs.corner(c).at(float(t)) for c in names for t in temps]
        if not pts:
            raise ValueError("no corner or temperature named")
    except Exception as exc:  # noqa: BLE001 - one clear line for every bad input
        print(f"arquel stability: error: {exc}", file=sys.stderr)
        return 1
    work = args.build or build_dir(design) / "stability"
    jobs, keys = [], []
    for v, (nl, s) in vs.items():
        codes = pcodes if v.startswith("pex") and pcodes else sch_codes
        for c in pts:
            # a pair the table does not calibrate is an error naming it (code_for), never code 3
            code = code_for(codes, c,
                            args.codes_pex if codes is pcodes else design / "trim_table.csv")
            cand = dict(s, **code_bits(code))
            jobs.append(Job(f"{v}/{c.name}", stab_run, (design, c, cand, nl, work / v / c.name.replace("@", "_"))))
            keys.append((v, c.name))
    try:
        with make_executor(args.jobs, args.scheduler) as ex:
            res = run_jobs(ex, jobs, "stability")
    except Exception as exc:  # noqa: BLE001
        print(f"arquel stability: error: {exc}", file=sys.stderr)
        return 1
    data = {}
    for (v, p), r in zip(keys, res):
        data.setdefault(v, {})[p] = r
    have = [v for v in VIEWS if v in data]
    pairs = [c.name for c in pts]
    rows = {v: {p: summary(data[v][p], band) for p in pairs} for v in have}
    md = table(rows, pairs, have)
    print(md)
    write_atomic(work / "stability.json", json.dumps(rows, indent=1))
    if not args.no_write:
        worst = min(pairs, key=lambda p: rows[have[0]][p]["mu_min"])
        plot(design / "stability.png", {v: data[v][worst] for v in have}, worst)
        write_note(design / "stability.md", md + f"\n\n![mu, K, |Delta| at {worst}](stability.png)")
        print(f"wrote {design / 'stability.png'} and the table in {design / 'stability.md'}")
    ok = all(s["mu_min"] >= spec.rows["stability"].limit for v in have if v.endswith("after")
             for s in rows[v].values())
    return 0 if ok else 2
