"""``arquel datasheet``: write designs/<block>/datasheet.md and its PNG plots from run results.

Inputs (all produced by ``make lna``): build/<design>/check/schematic.json and pex.json
(``arquel check --json``), trim_table.csv, pareto.csv, layout.png and build/layout/area.txt.
Whatever is missing is named in the datasheet, never filled in.
"""
from __future__ import annotations

import argparse
import csv
import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import references  # noqa: E402
from .check import ORDER, POWERDOWN_HEAD, layout_area_mm2, powerdown_cells  # noqa: E402
from .spec import SpecError, load_spec  # noqa: E402
from .runner import build_dir, write_atomic  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def _load(p: Path) -> dict | None:
    return json.loads(p.read_text()) if p.exists() else None


def _worst(spec, rows: list[dict], name: str) -> dict | None:
    rs = [r for r in rows if r["row"] == name and r["measured"] is not None]
    if not rs:
        return None
    return min(rs, key=lambda r: r["margin"])


def _fmt(v, nd=2) -> str:
    return "n/a" if v is None else f"{v:.{nd}f}"


#: digits per row where two decimals would print 0.00 (area in mm2; the power-down current in mA
#: is printed to three significant digits, e.g. 7.36e-06 mA)
ROW_DIGITS = {"area": 3}


def _fmt_row(name: str, v) -> str:
    if name == "powerdown_current" and v is not None:
        return f"{v:.3g}"
    return _fmt(v, ROW_DIGITS.get(name, 2))


def spec_table(spec, sch: dict | None, pex: dict | None) -> list[str]:
    out = ["| row | starting figure | limit | schematic typ | schematic worst (corner) | post-layout typ "
           "| post-layout worst (corner) | post-layout margin | MC mean / sigma |",
           "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    mc = (sch or {}).get("mc") or {}
    for name in ORDER:
        r = spec.rows[name]
        cells = []
        for d in (sch, pex):
            if d is None:
                cells += ["not run", "not run"]
                continue
            typ = [x for x in d["rows"] if x["row"] == name and is_typ(x["corner"])]
            w = _worst(spec, d["rows"], name)
            cells.append(_fmt_row(name, typ[0]["measured"]) if typ and typ[0]["measured"] is not None else "n/a")
            cells.append(f"{_fmt_row(name, w['measured'])} ({w['corner']}, "
                         f"{'pass' if w['ok'] else 'FAIL, waiting (UNMET.md)' if w.get('waiting') else 'FAIL'})"
                         if w else "n/a")
        wp = _worst(spec, pex["rows"], name) if pex else None
        cells.append(f"{wp['margin']:+.2f}" if wp else "n/a")
        m = mc.get(name)
        cells.append(f"{m['mean']:.2f} / {m['sigma']:.2f}" if m else "")
        out.append(f"| {name} | {r.brief} | {r.limit:g} {r.unit} | " + " | ".join(cells) + " |")
    return out


def _finish(fig, ax, path: Path) -> None:
    """Grid, legend, save and close a figure of plots."""
    for a in ax:
        a.grid(alpha=0.3, which="both")
        a.legend(fontsize=6)
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)


def is_typ(corner: str) -> bool:
    """The typical corner at its own 27 C: ``typ`` or ``typ@27C`` (post-layout x temperature)."""
    return corner in ("typ", "typ@27C", "layout")


#: margins a design review asks of the post-layout figures (issue 15), in the rows' units
MARGIN_TARGET = {"s21": 0.5, "nf": 0.5, "s11": 0.5, "s22": 0.5, "iip3": 1.0, "p1db_in": 1.0,
                 "supply_current": 0.5}


def pair_table(spec, d: dict) -> list[str]:
    """Every row at every corner/temperature pair of a run (measured and margin), with the
    margin targets and the worst margin of each row."""
    names = [n for n in ORDER if n not in ("supply", "area")]
    corners = list(dict.fromkeys(r["corner"] for r in d["rows"] if r["corner"] != "layout"))
    code = {c["corner"]: c["code"] for c in d["corners"]}
    out = ["| pair | code | " + " | ".join(f"{n} ({spec.rows[n].unit})" for n in names) + " |",
           "|" + " --- |" * (len(names) + 2)]
    by = {(r["row"], r["corner"]): r for r in d["rows"]}
    for c in corners:
        cells = []
        for n in names:
            r = by.get((n, c))
            cells.append("n/a" if r is None or r["measured"] is None else
                         f"{_fmt_row(n, r['measured'])} ({r['margin']:+.2f})"
                         + ("" if r["ok"] else " FAIL, waiting (UNMET.md)" if r.get("waiting") else " FAIL"))
        out.append(f"| {c} | {code.get(c, '')} | " + " | ".join(cells) + " |")
    worst = []
    for n in names:
        w = _worst(spec, d["rows"], n)
        t = MARGIN_TARGET.get(n)
        worst.append("n/a" if w is None else f"{w['margin']:+.2f} ({w['corner']})"
                     + ("" if t is None else f" {'meets' if w['margin'] >= t else 'BELOW'} {t:g}"))
    out.append("| worst margin | | " + " | ".join(worst) + " |")
    return out


def ratings_table(spec, sch: dict | None, pex: dict | None) -> list[str]:
    """Device ratings per corner, schematic and extracted: the ratings row's verdict, the pair
    nearest (or furthest past) its rating, and the maximum-input rating: the available input
    level at 2 GHz at which the first terminal pair reaches its rating (compression sweep)."""
    top = spec.rows["p1db_in"].limit
    out = ["## Device ratings and maximum input", "",
           "Every rated terminal pair of every device (npn13G2: B-E, B-C, C-E, B-sub, C-sub, E-sub "
           "<= 1.5 V; MOS: the kit's ratings, `arquel/measure.py` KIT_RATINGS): DC at every operating "
           "point and the largest |V| over every transient (two-tone, supply tone, compression sweep "
           f"up to the p1db_in limit, {top:g} dBm). Maximum input: the available input power at "
           f"{spec.rows['p1db_in'].f_ghz:g} GHz at which the first pair reaches its rating, interpolated "
           "over the compression sweep (`<=`: already reached at the sweep's lowest level; `>=`: not "
           "reached at its highest).", "",
           "| view | corner | ratings row | least margin (pair, V, bench) | maximum input (dBm) | first pair |",
           "| --- | --- | --- | --- | --- | --- |"]
    for view, d in (("schematic", sch), ("post-layout", pex)):
        for c in (d or {}).get("corners", []):
            rt = c.get("ratings")
            if not rt:
                out.append(f"| {view} | {c['corner']} | not measured | | | |")
                continue
            w, mi = rt["worst"], rt.get("max_input")
            row = [x for x in d["rows"] if x["row"] == "ratings" and x["corner"] == c["corner"]]
            verdict = ("pass" if rt["count"] == 0 else f"FAIL ({rt['count']})"
                       + (", waiting (UNMET.md)" if row and row[0].get("waiting") else ""))
            mcell = "not swept" if not mi else \
                f"{ {'below': '<= ', 'above': '>= ', None: ''}[mi['bound']]}{mi['dbm']:.1f}"
            out.append(f"| {view} | {c['corner']} | {verdict} | {w['margin']:+.3f} ({w['device']} {w['pair']}, "
                       f"{w['v']:.3f} V, {w['where']}) | {mcell} | "
                       f"{(mi['device'] + ' ' + mi['pair']) if mi else ''} |")
    return out + [""]


def powerdown_table(sch: dict, pex: dict | None) -> list[str]:
    """Power-down (pd at VDD) per corner: supply current and the ports' DC levels, worst or range
    over the 8 trim codes (benches/powerdown.cir.j2)."""
    out = ["## Power-down (pd pin at VDD)", "",
           "Supply current (uA) and the ports' DC levels (V), worst or range over trim codes 0-7: "
           "ports behind the 100 pF DC blocks (floating at DC: levels set by leakage), and each port "
           "held to vss by 21 kohm (the bypass switch's RM in bypass mode). The last column drives pd "
           "at 1.2 V (the switch's en level) with the ports held.", "",
           "| view | corner | " + " | ".join(POWERDOWN_HEAD) + " |", "|" + " --- |" * (2 + len(POWERDOWN_HEAD))]
    for view, d in (("schematic", sch), ("post-layout", pex)):
        for c in (d or {}).get("corners", []):
            if c.get("powerdown"):
                out.append(f"| {view} | {c['corner']} | " + " | ".join(powerdown_cells(c["powerdown"])) + " |")
    return out + [""]


def plot_sparams(sch: dict, pex: dict | None, path: Path) -> None:
    fig, ax = plt.subplots(1, 2, figsize=(11, 4.2))
    for c in sch["corners"]:
        f = [x / 1e9 for x in c["freq"]]
        ls = "-" if c["corner"] == "typ" else ":"
        ax[0].semilogx(f, c["s21_db"], ls, label=f"S21 {c['corner']}")
        ax[1].semilogx(f, c["s11_db"], ls, label=f"S11 {c['corner']}")
        ax[1].semilogx(f, c["s22_db"], ls, label=f"S22 {c['corner']}")
    if pex:
        for c in pex["corners"]:
            if not is_typ(c["corner"]):
                continue
            f = [x / 1e9 for x in c["freq"]]
            ax[0].semilogx(f, c["s21_db"], "k--", label="S21 typ post-layout")
            ax[1].semilogx(f, c["s11_db"], "k--", label="S11 typ post-layout")
            ax[1].semilogx(f, c["s22_db"], "k-.", label="S22 typ post-layout")
    ax[0].axhline(15, color="r", lw=0.8)
    ax[1].axhline(-10, color="r", lw=0.8)
    for a, t in zip(ax, ("S21 (dB)", "S11, S22 (dB)")):
        a.axvspan(0.2, 4, color="g", alpha=0.05)
        a.set(xlabel="frequency (GHz)", ylabel=t)
        a.grid(alpha=0.3, which="both")
        a.legend(fontsize=6)
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)


def plot_nf(sch: dict, pex: dict | None, path: Path) -> None:
    fig, ax = plt.subplots(1, 2, figsize=(11, 4.2))
    for c in sch["corners"]:
        f = [x / 1e9 for x in c["freq"]]
        ax[0].semilogx(f, c["nf_db"], "-" if c["corner"] == "typ" else ":", label=f"NF {c['corner']}")
        if c["corner"] == "typ":
            ax[1].semilogx(f, c["nf_db"], label="NF (.noise, T0 = 290 K)")
            ax[1].semilogx(f, c["nf_supply_db"], label="supply-aware NF: 50 mV tone at f, RBW 1 MHz")
            ax[1].semilogx(f, [-x for x in c["tvdd_db"]], label="supply-to-output rejection (dB)")
    if pex:
        for c in pex["corners"]:
            if is_typ(c["corner"]):
                ax[0].semilogx([x / 1e9 for x in c["freq"]], c["nf_db"], "k--", label="NF typ post-layout")
    ax[0].axhline(3.5, color="r", lw=0.8)
    ax[0].set(xlabel="frequency (GHz)", ylabel="NF (dB)", ylim=(0, 6))
    ax[1].set(xlabel="frequency (GHz)", ylabel="dB", title="supply-aware NF, eq. (7) (the supply-noise reference, section 4), this LNA")
    _finish(fig, ax, path)


def plot_stability(sch: dict, pex: dict | None, path: Path) -> None:
    """Edwards-Sinsky mu and Rollett K / |Delta| over 10 MHz - 50 GHz, every corner."""
    fig, ax = plt.subplots(1, 2, figsize=(11, 4.2))
    for d, ls, tag in ((sch, "-", ""), (pex, "--", " post-layout")):
        for c in (d or {}).get("corners", []):
            if "mu" not in c or (d is pex and not is_typ(c["corner"])):
                continue
            f = [x / 1e9 for x in c["stab_freq"]]
            ax[0].semilogx(f, c["mu"], ls, label=f"mu {c['corner']}{tag}")
            if is_typ(c["corner"]):
                ax[1].semilogx(f, c["k"], ls, label=f"K typ{tag}")
                ax[1].semilogx(f, c["delta"], ls, label=f"|Delta| typ{tag}")
    ax[0].axhline(1, color="r", lw=0.8)
    ax[1].axhline(1, color="r", lw=0.8)
    ax[0].set(xlabel="frequency (GHz)", ylabel="mu", ylim=(0, 4), title="mu >= 1: unconditionally stable")
    ax[1].set(xlabel="frequency (GHz)", ylabel="K, |Delta|", ylim=(0, 4), title="K > 1 with |Delta| < 1")
    _finish(fig, ax, path)


def plot_large(sch: dict, path: Path) -> None:
    fig, ax = plt.subplots(figsize=(6, 4.2))
    for c in sch["corners"]:
        p = c.get("p1db")
        if p and "pins" in p:
            ax.plot(p["pins"], p["pouts"], marker="o", ms=3,
                    label=f"{c['corner']}: P1dB {p['p1db_dbm']:.1f} dBm, IIP3 {c['twotone']['iip3_dbm']:.1f} dBm")
    ax.set(xlabel="input power (dBm, available)", ylabel="output power at 2 GHz (dBm)",
           title="compression at 2 GHz; IIP3 from two tones 2.00/2.01 GHz")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)


def reference_table() -> list[str]:
    """The synthesis reference's Table 2 lines, read from the copied document (not retyped here);
    references.ReferenceError when it cannot be opened."""
    text = references.text(references.NC_LNA)
    m = re.search(r"Table 2\..*?(S21 \[dB\].*?FOM[^\n]*)", text, re.S)
    if not m:
        return ["(Table 2 not found in the reference text)"]
    lines = [ln.strip() for ln in m.group(1).splitlines() if ln.strip()]
    return [f"Quoted from \"{references.NC_LNA}\", section 5.2, Table 2 (post-layout simulation, "
            "**0.35 um SiGe, another process: not comparable with our figures**; columns: 2nd gen, 1st gen):",
            "", "```"] + lines + ["```"]


def write(design: Path) -> Path:
    spec = load_spec(design / "spec.yaml")
    bd = build_dir(design) / "check"
    sch = _load(bd / "schematic.json")
    pex = _load(bd / "pex.json")
    figdir = design / "datasheet"
    figdir.mkdir(exist_ok=True)
    md = [f"# {design.name}: inductorless noise-cancelling wideband LNA, IHP SG13G2", "",
          "Generated by `arquel datasheet` (`make lna`). Bench parts (ideal, never in the block): "
          "1.5 V supply source, 50 ohm ports, 100 pF DC blocks on input and output, trim-bit drivers.", ""]
    md += ["## Specification", ""] + spec_table(spec, sch, pex) + [""]
    if sch:
        md += [f"Schematic corners: {', '.join(c['corner'] + ' (' + str(c['temp_c']) + ' C, code ' + str(c['code']) + ')' for c in sch['corners'])}."]
        if sch.get("mc"):
            mc = sch["mc"]
            md += [f"Monte Carlo: {mc['n']} local-mismatch samples, seed {mc['seed']}, yield {mc['yield']*100:.0f} %."]
        md += [f"npn13G2 model validity box at DC (Vbe, Vce, Ic): "
               f"{'pass' if not sch['violations'] else 'FAIL: ' + '; '.join(sch['violations'])}.", ""]
        md += ratings_table(spec, sch, pex)
        md += powerdown_table(sch, pex)
        plot_sparams(sch, pex, figdir / "sparams.png")
        plot_nf(sch, pex, figdir / "nf.png")
        plot_large(sch, figdir / "large_signal.png")
        plot_stability(sch, pex, figdir / "stability.png")
        md += ["## S-parameters", "", "![S-parameters](datasheet/sparams.png)", "",
               "## Noise figure and supply-aware NF", "", "![NF](datasheet/nf.png)", "",
               "## Linearity", "", "![compression](datasheet/large_signal.png)", "",
               "## Stability (10 MHz - 50 GHz)", "", "![stability](datasheet/stability.png)", ""]
    else:
        md += ["Schematic results missing: run `make lna` (build/<design>/check/schematic.json).", ""]
    if pex is not None:
        md += ["## Post-layout, every corner set x temperature", "",
               "Extracted netlist (`make pex postlayout`), each pair at the code the post-layout trim "
               "calibration chose; cells are measured (margin). Margin targets of the design "
               "review beside the worst margins.", ""] + pair_table(spec, pex) + [""]
        if pex.get("mc"):
            mc = pex["mc"]
            md += [f"Post-layout Monte Carlo: {mc['n']} local-mismatch samples on the extracted "
                   f"netlist, seed {mc['seed']}, yield {mc['yield']*100:.1f} %.", ""]
    if pex is None:
        md += ["Post-layout results missing (build/<design>/check/pex.json): `make pex postlayout` has not run.", ""]
    losses = build_dir(design) / "pex" / "losses.md"
    if losses.exists():
        # written by `arquel losses` (make pex); its target verdicts by `make postlayout`
        md += ["## Post-layout losses (`arquel losses`, make pex)", "", losses.read_text().strip(), ""]
        lj = _load(build_dir(design) / "pex" / "losses.json")
        if lj and lj.get("targets"):
            md += ["| layout target | limit | measured | verdict |", "| --- | --- | --- | --- |"]
            md += [f"| {t['target']} | {t['limit'].replace('|', chr(92) + '|')} | {t['measured']:+.3f} {t['unit']} | "
                   f"{'pass' if t['ok'] else 'FAIL, waiting (UNMET.md)' if t.get('waiting') else 'FAIL'} |"
                   for t in lj["targets"]] + [""]
    tt = design / "trim_table.csv"
    if tt.exists():
        rows = list(csv.DictReader(tt.open()))
        md += ["## Trim per corner", "", "| " + " | ".join(rows[0]) + " |", "|" + " --- |" * len(rows[0])]
        md += ["| " + " | ".join(r.values()) + " |" for r in rows]
        md += ["", "![trim](trim_table.png)", ""]
    if (design / "size-report.md").exists():
        from .netlist import load_sizing_provenance
        prov = load_sizing_provenance(design / "sizing.yaml")
        md += ["## Sizing (`arquel size`)", "",
               (f"Adopted candidate {prov.get('candidate')} of run {prov.get('run')} (seed {prov.get('seed')}); "
                if prov else "sizing.yaml carries no provenance; ")
               + "search, qualification and the schematic-to-extracted gap: `size-report.md`.", ""]
    if (design / "pareto.csv").exists():
        md += ["## Optimiser", "", "Pareto front: `pareto.csv`; report: `optimiser-report.md`.", ""]
        for png in sorted(design.glob("optimiser*.png")):
            md += [f"![{png.stem}]({png.name})", ""]
    area = layout_area_mm2(design)
    md += ["## Layout", "", f"Bounding box area without pads: {_fmt(area, 4)} mm2 (limit "
           f"{spec.rows['area'].limit:g} mm2).", ""]
    if (design / "layout.png").exists():
        md += ["![layout](layout.png)", ""]
    md += ["## Reference figures (another process)", ""] + reference_table() + [""]
    out = design / "datasheet.md"
    write_atomic(out, "\n".join(md) + "\n")
    return out


def add_args(p: argparse.ArgumentParser) -> None:
    p.add_argument("design", type=Path)


def run(args: argparse.Namespace) -> int:
    try:
        print(f"wrote {write(args.design)}")
        return 0
    except (SpecError, OSError, KeyError, ValueError, references.ReferenceError) as exc:
        print(f"arquel datasheet: error: {exc}", file=sys.stderr)
        return 1
