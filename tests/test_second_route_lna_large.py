"""Second routes for the LNA's large-signal figures (issue 25): IIP3 and input P1dB at typ and at
the corner where the datasheet reports their worst, and the maximum-input rating of the ratings
row (arquel.check.ratings_summary) at typ.

The reported IIP3 comes from two tones 10 MHz apart (arquel.benches.twotone), P1dB from the
interpolated gain drop of a one-tone power sweep (arquel.benches.compression). The second route
is a polynomial: the complex fundamental gain G(A) of one-tone transients at 2 GHz at a few small
levels, fitted as G = g0 + g1 A^2 (A the source EMF's peak; g1 / g0 = (3/4) a3 / a1), gives
IIP3 from A_IIP3^2 = |g0 / g1| and P1dB where |g0 + g1 A^2| = |g0| - 1 dB. (A DC sweep is not the
same circuit here: the stages are coupled by a high-pass.) Besides, a one-tone transient at the
reported P1dB level must show the 1 dB drop itself, and transients 1 dB either side of the
reported maximum input must put the first terminal pair inside, then beyond, its rating.
One ngspice process per corner for the second route; at typ the product's own compression sweep
(SHORT form) gives the maximum-input figure, which the committed datasheet does not print yet.
"""
from __future__ import annotations

import numpy as np
import pytest

from arquel import benches as B
from arquel import measure as M
from arquel.check import code_bits, ratings_summary, trim_codes
from arquel.corners import load_corners
from arquel.netlist import load_sizing
from arquel.runner import dut_pairs, pair_probes, render_template, run_deck
from arquel.spec import load_spec

import second_route as R
from conftest import require_tools

DESIGN = R.ROOT / "designs" / "lna_nc"
SPEC = load_spec(DESIGN)
SHEET = R.lna_figures(DESIGN)
CORNERS = ["typ"] + sorted({SHEET[r]["corner"] for r in ("iip3", "p1db_in")} - {"typ"})
RS = B.RS
F0 = SPEC.rows["p1db_in"].f_ghz * 1e9
#: the one-tone levels of the polynomial (dBm available): the first sets g0, the fit runs through
#: all; 8 dB and more below P1dB, where the cubic term dominates the compression
FIT_DBM = (-40.0, -30.0, -26.0)
TOL_POLY = 1.0    #: dB: polynomial against the reported IIP3 and P1dB (the issue's tolerance)
TOL_DROP = 0.25   #: dB of gain drop at the reported P1dB level (about 0.8 dB of input level there)


def _deck(corner, bits: dict, levels: list[float], probes: list[str]) -> str:
    """One-tone transients at F0 (one per level in *levels*, dBm available), each with its
    complex fundamental (``@@f k``) and the largest |V| of every rated pair (``@@tmax 0 k``)."""
    fgrid = F0 / 10
    runs = []
    for k, p in enumerate(levels):
        runs += [f"alterparam amp={M.amp_for_dbm(p, RS)!r}", "reset",
                 f"tran {B.SHORT.tstep!r} {B.SHORT.settle + 1 / fgrid!r} 0 {B.SHORT.tstep!r}",
                 f'echo "@@f {k}"', f"fourier {fgrid!r} v(p2)"]
        if probes:
            runs.append(render_template("_pairs_tran.j2", i=0, tag=str(k), pairs=probes))
    return "\n".join(R.header(corner, DESIGN / "lna_nc.spice", "LNA large-signal second route") + [
        ".param amp=0", f"VDD vdd 0 dc {corner.vdd}", *R.lna_supply(corner, bits), ".nodeset v(in)=0.85",
        f"VS s 0 dc 0 sin(0 {{amp}} {F0!r})", f"RS s p1 {RS}", f"CB1 p1 in {B.CBLOCK}",
        f"CB2 p2 out {B.CBLOCK}", f"RL p2 0 {RS}",
        ".options reltol=1e-4 vntol=1e-7",
        ".control", "set num_threads=1", "set fourgridsize=20000", "set nfreqs=12",
        *runs, 'echo "@@done"', ".endc", ".end", ""])


def _dbm(a2: float) -> float:
    """Available power (dBm) of a source of EMF peak amplitude squared *a2* into RS."""
    return float(10 * np.log10(a2 / (8 * RS * 1e-3)))


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    require_tools(ngspice=True)
    sizing = load_sizing(DESIGN / "sizing.yaml")
    codes = trim_codes(DESIGN)
    netlist = (DESIGN / "lna_nc.spice").read_text()
    pairs = dut_pairs(netlist)
    out = {}
    for name in CORNERS:
        c = load_corners(DESIGN / "corners.yaml").corner(name)
        bits = code_bits(codes[(c.set_name, float(c.temp_c))])
        wd = tmp_path_factory.mktemp(f"ls_{name}")
        levels = list(FIT_DBM) + [SHEET["p1db_in"]["typ" if name == "typ" else "worst"]]
        d = {"corner": c}
        if name == "typ":
            r, run = B.compression(DESIGN, c, [dict(sizing, **bits)], wd / "product")
            assert not run.errors, run.errors
            d["comp"] = r[0]
            d["ratings"] = ratings_summary(r[0]["ratings"], SPEC)
            mi = d["ratings"]["max_input"]
            # interpolated: 1 dB either side; a bound (reached at the sweep's lowest level, or
            # not by its highest): the bound's own level
            levels += [mi["dbm"] - 1.0, mi["dbm"] + 1.0] if mi["bound"] is None else [mi["dbm"]]
        log = run_deck(_deck(c, bits, levels, pair_probes(pairs) if name == "typ" else []), wd / "second", "second")
        amps = np.array([M.amp_for_dbm(p, RS) for p in levels])
        g = np.array([R.fourier_complex(R.section(log, f"f {k}"))[10] for k in range(len(levels))]) / amps
        n = len(FIT_DBM)
        g1, g0 = np.polyfit(amps[:n] ** 2, g[:n], 1)
        a2_ip3 = abs(g0 / g1)
        # P1dB of the fitted polynomial: the smallest A^2 where |g0 + g1 A^2| = |g0| 10^(-1/20)
        x = np.linspace(0, a2_ip3, 400001)
        k = int(np.argmax(np.abs(g0 + g1 * x) <= abs(g0) * 10 ** (-1 / 20)))
        d |= {"levels": levels, "g": g, "g1_over_g0": complex(g1 / g0), "iip3_poly": _dbm(a2_ip3), "p1db_poly": _dbm(x[k]) if k else None,
              "drop_at_p1db": float(20 * np.log10(abs(g[0]) / abs(g[n]))), "log": log, "pairs": pairs}
        out[name] = d
    return out


def _pairs_of(row: str):
    return [("typ", SHEET[row]["typ"]), (SHEET[row]["corner"], SHEET[row]["worst"])]


def test_iip3_two_tone_against_one_tone_polynomial(runs):
    """IIP3: the datasheet's two-tone figure (typ and its worst corner) against the one-tone
    polynomial's |g0/g1| within TOL_POLY (1 dB). The cubic's sign is compressive (g1 opposes
    g0): an expansive fit, a factor of 2 in a3 (3 dB), a tone's power taken for the two tones'
    sum (3 dB) or the output intercept for the input one (the gain, ~17 dB) fail."""
    for corner, ds in _pairs_of("iip3"):
        d = runs[corner]
        assert abs(ds - d["iip3_poly"]) < TOL_POLY, (corner, "datasheet", ds, "polynomial", d["iip3_poly"])
        assert d["g1_over_g0"].real < 0, (corner, d["g1_over_g0"])  # compressive


def test_p1db_one_tone_against_polynomial_and_a_transient_at_the_reported_level(runs):
    """input P1dB, typ and its worst corner: (1) the datasheet figure against the polynomial's
    1 dB point within TOL_POLY (1 dB); (2) a one-tone transient at the datasheet's level drops
    the gain by 1 dB within TOL_DROP (0.25 dB of drop, about 0.8 dB of level there); at typ (3) the
    product's SHORT sweep agrees with the datasheet within TOL_POLY. A min reported for a max
    (the sweep's top, -16 dBm), an output level for an input one, or a 3 dB drop fail."""
    for corner, ds in _pairs_of("p1db_in"):
        d = runs[corner]
        assert d["p1db_poly"] is not None and abs(ds - d["p1db_poly"]) < TOL_POLY, (corner, ds, d["p1db_poly"])
        assert abs(d["drop_at_p1db"] - 1.0) < TOL_DROP, (corner, ds, d["drop_at_p1db"])
    comp = runs["typ"]["comp"]
    assert comp["reached"] and abs(comp["p1db_dbm"] - SHEET["p1db_in"]["typ"]) < TOL_POLY, comp


def test_maximum_input_rating_by_transients_either_side(runs):
    """ratings row, maximum input at typ (arquel.check.ratings_summary over the product's SHORT
    compression sweep: the level at which the first terminal pair reaches its kit rating,
    interpolated between sweep levels, or a bound: ``below`` when the sweep's lowest level is
    already beyond). Second route: one-tone transients of this file's deck. Interpolated: 1 dB
    below it every rated pair of every device inside its rating, 1 dB above it the named pair
    beyond. A ``below`` bound: at its level the named pair beyond its rating. Every level of the
    deck (the polynomial's and P1dB's too) at or above the figure has the named pair beyond."""
    d = runs["typ"]
    mi = d["ratings"]["max_input"]
    n = len(FIT_DBM) + 1
    named = [p for p in d["pairs"] if p["device"] == mi["device"] and p["pair"] == mi["pair"]]
    assert named, mi

    def volts(k):
        return M.pair_volts(R.section(d["log"], f"tmax 0 {k}"), d["pairs"], "rt", f"level {d['levels'][k]:g} dBm")

    def beyond(v):
        return any(abs(v[(p["a"], p["b"])]) > p["limit"] for p in named)

    if mi["bound"] is None:
        assert M.least_margin(d["pairs"], volts(n))["margin"] > 0, (mi, M.least_margin(d["pairs"], volts(n)))
        assert beyond(volts(n + 1)), mi
    else:
        assert mi["bound"] == "below", mi  # the committed design: reached at the sweep's lowest level
        assert beyond(volts(n)), mi
    for k, level in enumerate(d["levels"]):
        if level >= mi["dbm"] + (1.0 if mi["bound"] is None else 0.0) - 1e-9:
            assert beyond(volts(k)), (mi, level)
