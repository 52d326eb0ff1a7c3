"""``arquel switch datasheet``: designs/bypass_sw/datasheet.md and its PNG plots, in the form of the
LNA's (arquel/datasheet.py, whose plot and pair helpers it shares).

Inputs (``make switch-check switch-postlayout``): build/bypass_sw/check/schematic.json and pex.json
(``arquel switch check --json``), the Touchstone files beside them
(``build/bypass_sw/check/<source>/<pair>/bypass_sw.s2p``, bypass mode), the layout's area and
the extraction report. Whatever is missing is named in the datasheet, never filled in.
"""
from __future__ import annotations

import json
from pathlib import Path

import numpy as np

from .datasheet import _finish, is_typ, plt
from .runner import build_dir, write_atomic
from .spec import load_spec
from .switch import ROW_ORDER
from .unmet import is_waiting, waiting

#: the pairs drawn in the plots (typ and the two extremes at their own temperature)
PLOT_PAIRS = ("typ@27C", "slow@85C", "fast@0C")
SOURCES = ("schematic", "pex")
LABEL = {"schematic": "schematic", "pex": "post-layout"}


def load_run(path: Path) -> dict | None:
    """A ``arquel switch check --json`` file, or None if it was not run."""
    return json.loads(Path(path).read_text()) if Path(path).is_file() else None


def worst(spec, run: dict | None, row: str) -> tuple[float, str, bool, float] | None:
    """(value, pair, ok, margin) of *row*'s worst pair in *run*; None if not measured."""
    if run is None:
        return None
    vals = [(r["fig"][row], n) for n, r in run["pairs"].items() if r["fig"].get(row) is not None]
    if not vals:
        return None
    v, n = min(vals, key=lambda x: spec.check(row, x[0])[1])
    ok, margin = spec.check(row, v)
    return v, n, ok, margin


def typ_value(run: dict | None, row: str) -> float | None:
    if run is None:
        return None
    for n, r in run["pairs"].items():
        if is_typ(n):
            return r["fig"].get(row)
    return None


def _cell(x: float | None, nd: int = 2) -> str:
    return "not run" if x is None else f"{x:.{nd}f}"


def digits(row: str) -> int:
    """Decimals a row is shown with (IL to 1 mdB: its post-layout margin is that thin)."""
    return 6 if row == "supply_current" else 4 if row == "area" else 3 if row in ("il", "stability", "mode_time") else 2


def spec_table(spec, runs: dict, area: float | None, waits) -> tuple[list[str], bool]:
    """brief | limit | measured typ | worst (pair) | post-layout typ | post-layout worst (pair) |
    margin (the worse of the two views) | verdict; and whether every row passes or waits."""
    out = ["| row | brief | limit | measured typ | worst (pair) | post-layout typ | post-layout worst (pair) "
           "| margin | verdict |", "|" + " --- |" * 9]
    all_ok = True
    for row in ROW_ORDER + ("area",):
        r = spec.rows[row]
        nd = digits(row)
        cells, margins, verdict = [], [], []
        for src in SOURCES:
            if row == "area":
                w = None if area is None else (area, "layout", *spec.check(row, area))
                t = area
            else:
                w, t = worst(spec, runs.get(src), row), typ_value(runs.get(src), row)
            cells += [_cell(t, nd), "not run" if w is None else f"{w[0]:.{nd}f} ({w[1]})"]
            if w is not None:
                margins.append(w[3])
                if not w[2]:
                    waits_here = all(is_waiting(waits, row, src, n) for n, p in runs[src]["pairs"].items()
                                     if not spec.check(row, p["fig"][row])[0])
                    verdict.append(f"FAIL {LABEL[src]}" + (", waiting (UNMET.md)" if waits_here else ""))
                    all_ok &= waits_here
        all_ok &= bool(margins)          # a row not run is not a pass
        m = f"{min(margins):+.{nd}f}" if margins else "n/a"
        out.append(f"| {row} | {r.brief} | {r.limit:g} {r.unit} | " + " | ".join(cells)
                   + f" | {m} | {'; '.join(verdict) or ('pass' if margins else 'not run')} |")
    r = spec.rows["area_combined"]
    out.append(f"| area_combined | {r.brief} | {r.limit:g} {r.unit} | not laid out whole | | | | | waits (UNMET.md) |")
    return out, all_ok


PAIR_ROWS = ("il", "s11_bypass", "s22_bypass", "iip3", "p1db_in", "supply_current", "nf_delta", "s21_delta",
             "stability", "mode_time", "ratings")


def pair_table(spec, run: dict) -> list[str]:
    """Every row at every pair of one run: value (margin)."""
    out = ["| pair | " + " | ".join(f"{n} ({spec.rows[n].unit})" for n in PAIR_ROWS) + " |",
           "|" + " --- |" * (len(PAIR_ROWS) + 1)]
    for n, p in run["pairs"].items():
        cells = []
        for row in PAIR_ROWS:
            v = p["fig"].get(row)
            if v is None:
                cells.append("n/a")
                continue
            ok, m = spec.check(row, v)
            nd = digits(row)
            cells.append(f"{v:.{nd}f} ({m:+.{nd}f})" + ("" if ok else " FAIL"))
        out.append(f"| {n} | " + " | ".join(cells) + " |")
    return out


def read_s2p(path: Path) -> tuple[np.ndarray, np.ndarray] | None:
    """(f Hz, S[n, 2, 2]) of a Touchstone v1 file in RI format as write_touchstone writes it."""
    if not path.is_file():
        return None
    rows = np.array([[float(x) for x in ln.split()] for ln in path.read_text().splitlines()
                     if ln.strip() and ln[0] not in "!#"])
    c = rows[:, 1::2] + 1j * rows[:, 2::2]      # S11 S21 S12 S22
    s = np.empty((len(rows), 2, 2), complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = c[:, 0], c[:, 1], c[:, 2], c[:, 3]
    return rows[:, 0], s


def plot_sparams(check_dir: Path, block: str, spec, path: Path) -> list[str]:
    """Bypass-mode |S21|, S11, S22 of the plotted pairs, schematic solid, post-layout dashed.
    Returns the (source, pair) curves that were missing."""
    fig, ax = plt.subplots(1, 3, figsize=(13, 4.0))
    missing = []
    for k, pair in enumerate(PLOT_PAIRS):
        for src, ls in (("schematic", "-"), ("pex", "--")):
            d = read_s2p(check_dir / src / pair / f"{block}.s2p")
            if d is None:
                missing.append(f"{LABEL[src]} {pair}")
                continue
            f, s = d
            lab = f"{LABEL[src]} {pair}"
            for a, (i, j) in zip(ax, ((1, 0), (0, 0), (1, 1))):
                a.plot(f / 1e9, 20 * np.log10(np.abs(s[:, i, j])), ls, color=f"C{k}", lw=1.1, label=lab)
    lo, hi = spec.rows["il"].band
    ax[0].axhline(-spec.rows["il"].limit, color="r", lw=0.8, ls=":", label=f"IL limit {spec.rows['il'].limit:g} dB")
    for a, row in zip(ax[1:], ("s11_bypass", "s22_bypass")):
        a.axhline(spec.rows[row].limit, color="r", lw=0.8, ls=":", label=f"limit {spec.rows[row].limit:g} dB")
    for a, t in zip(ax, ("bypass |S21| (dB)", "bypass S11 (dB)", "bypass S22 (dB)")):
        a.axvspan(lo, hi, color="0.9", zorder=0)
        a.set_xscale("log")
        a.set_xlabel("frequency (GHz)")
        a.set_title(t, fontsize=9)
    _finish(fig, ax, path)
    return missing


def plot_compression(runs: dict, path: Path) -> None:
    """Bypass output power and gain against input power at 2 GHz (typ), both views."""
    fig, ax = plt.subplots(1, 2, figsize=(10, 3.8))
    for src, ls in (("schematic", "-o"), ("pex", "--s")):
        run = runs.get(src)
        if run is None:
            continue
        for n, p in run["pairs"].items():
            if not is_typ(n) or "pins" not in p["extra"]:
                continue
            pin, pout = np.array(p["extra"]["pins"]), np.array(p["extra"]["pouts"])
            ax[0].plot(pin, pout, ls, ms=3, label=f"{LABEL[src]} {n}")
            ax[1].plot(pin, pout - pin, ls, ms=3, label=f"{LABEL[src]} {n}")
    ax[0].set_ylabel("output power (dBm)")
    ax[1].set_ylabel("gain (dB)")
    for a in ax:
        a.set_xlabel("input power (dBm), 2 GHz")
    _finish(fig, ax, path)


def write(design: Path, sch_json: Path | None = None, pex_json: Path | None = None) -> Path:
    design = Path(design)
    block = design.resolve().name
    spec = load_spec(design)
    check_dir = build_dir(design) / "check"
    runs = {"schematic": load_run(sch_json or check_dir / "schematic.json"),
            "pex": load_run(pex_json or check_dir / "pex.json")}
    from .check import layout_area_mm2
    area, why = layout_area_mm2(design)
    if area is None:
        raise ValueError(f"area row: {why}")  # a datasheet never prints a row it could not read
    out_dir = design / "datasheet"
    out_dir.mkdir(exist_ok=True)
    missing = plot_sparams(check_dir, block, spec, out_dir / "sparams.png")
    plot_compression(runs, out_dir / "compression.png")
    table, ok = spec_table(spec, runs, area, waiting(block))
    lines = [f"# {block}: series-shunt-series bypass RF switch around the LNA, IHP SG13G2", "",
             "Generated by `arquel switch datasheet` (`make switch-datasheet`) from `arquel switch check` "
             "on the schematic (`make switch-check`) and on the extracted view (`make switch-postlayout`, "
             "klayout-pex 2.5D RC, `make switch-pex`). Bench parts (ideal, never in the block): 1.5 V supply "
             "source, the en drive (0 / 1.2 V), 50 ohm ports; in LNA mode the LNA's committed schematic "
             "with 100 pF board DC blocks. Short bench forms (`arquel.switch.SHORT`).", "",
             "## Specification", "",
             "Margin: the worse of the two views' worst pairs, positive = inside the limit. "
             "Post-layout: the switch's extracted view; in the LNA-mode rows it is attached to the LNA's "
             "schematic. p1db_in 2.00 is the end of the sweep: the 1 dB drop is not reached by +2 dBm "
             "(gain drop < 0.01 dB), so it reads as >= 2 dBm. Supply current in mA (vdd and en; tens of nA).", ""]
    lines += table
    lines.append("")
    for src in SOURCES:
        run = runs[src]
        if run is None:
            lines.append(f"{LABEL[src].capitalize()}: not run (`make {'switch-check' if src == 'schematic' else 'switch-postlayout'}`).")
            continue
        viol = [v for p in run["pairs"].values() for v in p["violations"]]
        lines.append(f"{LABEL[src].capitalize()}: {len(run['pairs'])} corner/temperature pairs "
                     f"({', '.join(run['pairs'])}), {run.get('seconds', 0):.0f} s; device ratings: "
                     + ("no terminal pair beyond its rating." if not viol else f"{len(viol)} violation(s): {viol[:3]}"))
    lines += ["", f"Verdict: {'every row passes or waits in UNMET.md' if ok else 'FAIL (see the table)'}.", ""]
    rep = build_dir(design) / "pex" / "pex_report.json"
    if rep.is_file():
        r = json.loads(rep.read_text())
        c = r.get("c_by_net_f", {})
        lines += [f"Extraction: {r['n_r']} R, {r['n_c']} C after TICER reduction; capacitance on rfin "
                  f"{c.get('rfin', 0) * 1e15:.1f} fF, rfout {c.get('rfout', 0) * 1e15:.1f} fF, mid "
                  f"{c.get('mid', 0) * 1e15:.1f} fF. What costs IL after layout is the wiring resistance "
                  "in series (pex/README.md, \"bypass_sw\").", ""]
    lines += ["## S-parameters, bypass mode (schematic solid, post-layout dashed)", "",
              "![S-parameters](datasheet/sparams.png)", ""]
    if missing:
        lines += [f"Not plotted (not run): {', '.join(missing)}.", ""]
    lines += ["## Compression at 2 GHz, bypass mode (typ)", "", "![compression](datasheet/compression.png)", "",
              "The sweep stops at +2 dBm: beyond it the swing on the series gates reaches the thin oxide's "
              "1.65 V rating (spec-freeze.md), so a P1dB not reached there is reported as that bound.", ""]
    for src in SOURCES:
        if runs[src] is not None:
            lines += [f"## Every pair, {LABEL[src]} (value (margin))", ""] + pair_table(spec, runs[src]) + [""]
    lines += ["## Layout", "", "![layout](layout.png)", ""]
    path = design / "datasheet.md"
    write_atomic(path, "\n".join(lines))
    return path
