"""Helpers of the second-route tests (issue 25): every figure a datasheet reports, recomputed by a
route of its own (tests/README.md, "Every datasheet figure checked by a second route").

The decks here are the tests' own, not the benches' templates: explicit 50 ohm source and load
resistors where the benches use ngspice ports, a noisy source resistor at T0 = 290 K where the
benches refer .noise to 4 k T0 RS, complex Fourier bins of one-tone transients where the benches
take two tones. They include the committed netlist of the block (designs/<block>/<block>.spice,
which tests/test_netlist.py holds equal to the template rendered from sizing.yaml) and run through
:func:`arquel.runner.run_deck` (the kit's .spiceinit beside the deck, PDK=ihp-sg13g2, one thread).
"""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np

from arquel import measure as M

ROOT = Path(__file__).resolve().parent.parent
T0_C = M.T0 - 273.15  #: 290 K in C (ngspice resistor temperatures are in C)

#: the .sp / .noise grid of the benches (``dec 20`` from 100 MHz): ngspice's ``sp dec`` and
#: ``noise dec`` put points on 1e8 * 10**(k/20) and stop at the last one below fstop, while
#: ``ac dec`` spreads its points so that the last one is fstop itself. An ``.ac`` run that is to
#: be compared point by point with them stops on their last point.
SP_LAST_K = 35                                   #: 1e8 * 10**(35/20) = 5.62 GHz, the last below 6 GHz
# a hair above the grid point (as arquel.benches does): ac then counts it in, never one short
SP_STOP = 1e8 * 10 ** (SP_LAST_K / 20) * (1 + 1e-9)
STAB_STOP = 1e7 * 10 ** (73 / 20) * (1 + 1e-9)  #: the stability sweep's last point below 50 GHz


def datasheet_table(path: Path, first: str) -> dict[str, list[str]]:
    """The rows of the first markdown table of *path* whose header starts with ``| first |``:
    row name -> its cells (row name first)."""
    lines = Path(path).read_text().splitlines()
    start = next(i for i, ln in enumerate(lines) if ln.startswith(f"| {first} |"))
    rows = {}
    for ln in lines[start + 2:]:
        if not ln.startswith("|"):
            break
        cells = [c.strip() for c in ln.strip().strip("|").split("|")]
        rows[cells[0]] = cells
    return rows


_CELL = re.compile(r"^([-+\d.eE]+)(?:\s+\(([^,)]+))?")


def cell(text: str) -> tuple[float, str | None]:
    """A datasheet cell ``17.36`` or ``16.74 (slow, pass)``: (value, corner or None)."""
    m = _CELL.match(text)
    assert m, f"datasheet cell {text!r} holds no number"
    return float(m.group(1)), m.group(2)


def lna_figures(design: Path) -> dict[str, dict]:
    """The LNA datasheet's specification table: row -> ``typ`` (schematic typ), ``worst`` and
    ``corner`` (schematic worst and its corner), ``mc`` ((mean, sigma) or None)."""
    out = {}
    for name, c in datasheet_table(Path(design) / "datasheet.md", "row").items():
        typ, _ = cell(c[3])
        worst, corner = cell(c[4])
        mc = tuple(float(x) for x in c[8].split("/")) if c[8] else None
        out[name] = {"typ": typ, "worst": worst, "corner": corner, "mc": mc}
    return out


def switch_figures(design: Path) -> dict[str, dict]:
    """The switch datasheet's specification table: row -> ``typ`` and ``worst``/``corner``
    (schematic), None where the row holds no number (area_combined)."""
    out = {}
    for name, c in datasheet_table(Path(design) / "datasheet.md", "row").items():
        try:
            typ, _ = cell(c[3])
            worst, corner = cell(c[4])
        except AssertionError:
            out[name] = None
            continue
        out[name] = {"typ": typ, "worst": worst, "corner": corner}
    return out


def header(corner, netlist: Path, title: str) -> list[str]:
    """Deck lines: title, the corner's libraries and temperature, the block's netlist."""
    return [f"* {title} (tests/second_route.py; issue 25)", *corner.lib_lines(),
            f".temp {corner.temp_c}", f".include {netlist}"]


def lna_supply(corner, bits: dict, pd: float = 0.0) -> list[str]:
    """The LNA's pins driven as the benches drive them: trim bits at 0 / VDD, pd, and X1 on the
    benches' nets (``in out vdd 0 t0 t1 t2 pd``, :data:`arquel.runner.DUT_NETS`)."""
    v = corner.vdd
    return [f"VT0 t0 0 dc {bits['tb0'] * v}", f"VT1 t1 0 dc {bits['tb1'] * v}",
            f"VT2 t2 0 dc {bits['tb2'] * v}", f"VPD pd 0 dc {pd * v}",
            "X1 in out vdd 0 t0 t1 t2 pd lna_nc"]


def section(log: str, tag: str) -> str:
    m = re.search(r"^@@" + re.escape(tag) + r"\s*\n(.*?)(?=^@@|\Z)", log, re.M | re.S)
    assert m, f"section @@{tag} missing from the ngspice log"
    return m.group(1)


_FROW = re.compile(r"^\s*(\d+)\s+([-+\d.eE]+)\s+([-+\d.eE]+)\s+([-+\d.eE]+)", re.M)


def fourier_complex(text: str) -> dict[int, complex]:
    """An ngspice ``fourier`` table as harmonic -> complex amplitude (peak; phase in the deck's
    time reference; harmonic 0 is the signed DC component)."""
    out = {int(m.group(1)): float(m.group(3)) * np.exp(1j * np.deg2rad(float(m.group(4))))
           for m in _FROW.finditer(text)}
    assert out, "no fourier table"
    return out


def two_port(a1: dict, a2: dict) -> tuple[np.ndarray, np.ndarray]:
    """S-parameters from two .ac runs with explicit 50 ohm terminations and a 1 V source EMF:
    *a1* drives port 1 (vectors ``v1``, ``v2``: the port voltages), *a2* drives port 2.
    S11 = 2 V1/E - 1, S21 = 2 V2/E (port 1 driven); S22 = 2 V2/E - 1, S12 = 2 V1/E."""
    f = a1["frequency"].real
    assert np.allclose(f, a2["frequency"].real, rtol=1e-6)
    s = np.empty((len(f), 2, 2), complex)
    s[:, 0, 0], s[:, 1, 0] = 2 * a1["v1"] - 1, 2 * a1["v2"]
    s[:, 0, 1], s[:, 1, 1] = 2 * a2["v1"], 2 * a2["v2"] - 1
    return f, s


def extreme(f: np.ndarray, y: np.ndarray, band: tuple[float, float], kind: str) -> tuple[float, float]:
    """(value, frequency Hz) of the worst point of *y* inside *band* (GHz): the minimum of a
    ``min`` row, the maximum of a ``max`` row."""
    m = (f >= band[0] * 1e9 * 0.999) & (f <= band[1] * 1e9 * 1.001)
    assert m.any(), band
    k = int(np.argmin(y[m]) if kind == "min" else np.argmax(y[m]))
    return float(y[m][k]), float(f[m][k])


def mu_brute(s: np.ndarray, rmax: float = 1.5, nr: int = 3001, nphi: int = 2881) -> float:
    """Edwards-Sinsky mu found directly: the distance from the Smith chart's centre to the
    nearest load reflection that makes |Gamma_in| >= 1 (searched over |Gamma_L| <= rmax)."""
    r = np.linspace(0, rmax, nr)[:, None]
    g = r * np.exp(1j * np.linspace(0, 2 * np.pi, nphi, endpoint=False))[None, :]
    gin = s[0, 0] + s[0, 1] * s[1, 0] * g / (1 - s[1, 1] * g)
    bad = np.abs(gin) >= 1
    return float(np.min(np.broadcast_to(r, g.shape)[bad])) if bad.any() else np.inf
