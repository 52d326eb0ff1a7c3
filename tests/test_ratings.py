"""The ratings row (issue 40): every rated terminal pair of every device, DC and the largest |V|
over each transient, the npn13G2's six pairs (B-E, B-C, C-E and B, C, E to the substrate) held
to 1.5 V. Planted transients through the benches' own probe template and ngspice: one pair of
one device 10 mV past its rating among pairs that stay inside fails the row, 10 mV inside passes;
a probe missing from the output is an error, never a pass; the compression sweep is judged up to
the p1db_in limit and gives the maximum-input rating."""
from __future__ import annotations

import subprocess
from pathlib import Path

import pytest

from arquel import benches as B
from arquel import measure as M
from arquel.check import judged_levels, ratings_summary
from arquel.runner import BatchRun, dut_pairs, pair_probes, pdk_paths, render_template
from arquel.spec import load_spec

from conftest import require_tools

ROOT = Path(__file__).resolve().parent.parent
SPEC = load_spec(ROOT / "designs" / "lna_nc" / "spec.yaml")
LIMIT = M.KIT_RATINGS["npn13G2"][("b", "e")]

#: a DUT of two HBTs and a MOS: the planted pair is on QA; QB and MN sit at an ordinary
#: operating point (every pair well inside) on nets of their own
DUT = """.subckt tdut ca ba ea sa cb bb eb d g
XQA ca ba ea sa npn13G2 Nx=1
XQB cb bb eb 0 npn13G2 Nx=2
XMN d g 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends tdut
"""
PINS = ("ca", "ba", "ea", "sa", "cb", "bb", "eb", "d", "g")
#: the HBT terminal each pair's first/second node is (the kit's names: c b e sub)
NODE = {"c": "ca", "b": "ba", "e": "ea", "sub": "sa"}
#: QA's pair kinds, each driven the way that reverse-biases its junctions where it can
KINDS = [("e", "b"), ("c", "b"), ("c", "e"), ("c", "sub"), ("b", "sub"), ("e", "sub")]
STEP = 0.01  #: 10 mV past / inside the rating


def _deck(peak: float, hi: str, lo: str, k: int) -> str:
    """Transient k: QA's *hi* terminal rises to +peak/2 and *lo* falls to -peak/2 in a 1 ns
    triangle (both at their extreme at 1 ns, a breakpoint ngspice lands on); QA's other
    terminals sit at 0.05 and 0.10 V (distinct nets, so every pair is probed), QB and the MOS at
    1.2/0.85/0 V and 1.0/1.2 V."""
    lv = {n: None for n in NODE}
    lv[hi], lv[lo] = peak / 2, -peak / 2
    rest = iter((0.05, 0.10))
    src = []
    for t, net in NODE.items():
        v = lv[t]
        if v is None:
            src.append(f"V{net}_{k} {net}_{k} 0 dc {next(rest)}")
        else:
            src.append(f"V{net}_{k} {net}_{k} 0 pwl(0 0 1n {v:.6f} 2n 0)")
    for net, v in (("cb", 1.2), ("bb", 0.85), ("eb", 0.0), ("d", 1.0), ("g", 1.2)):
        src.append(f"V{net}_{k} {net}_{k} 0 dc {v}")
    return "\n".join(src) + f"\nX{k} " + " ".join(f"{p}_{k}" for p in PINS) + " tdut"


def _run(tmp_path: Path, cases: list[tuple[float, str, str]]) -> BatchRun:
    """Every case a DUT copy of its own in one deck, one transient; section ``tmax 0 <k>`` per
    case written by benches/_pairs_tran.j2 (the template every LNA transient bench includes)."""
    require_tools(ngspice=True)
    _, init = pdk_paths()
    (tmp_path / ".spiceinit").write_text(init.read_text())
    body = [_deck(p, hi, lo, k) for k, (p, hi, lo) in enumerate(cases)]
    probes = []
    for k in range(len(cases)):
        pairs = dut_pairs(DUT, inst=f"x{k}", pins=[f"{p}_{k}" for p in PINS])
        probes.append(render_template("_pairs_tran.j2", i=0, tag=str(k), pairs=pair_probes(pairs)))
    deck = "\n".join(["* planted terminal-pair transients (tests/test_ratings.py)",
                      ".lib cornerHBT.lib hbt_typ", ".lib cornerMOShv.lib mos_tt", DUT, *body,
                      ".control", "set num_threads=1", "tran 10p 2n", *probes, 'echo "@@done"',
                      ".endc", ".end"])
    (tmp_path / "planted.cir").write_text(deck)
    p = subprocess.run(["ngspice", "-b", "planted.cir"], cwd=tmp_path, capture_output=True, text=True,
                       env=dict(__import__("os").environ, PDK="ihp-sg13g2"))
    assert "@@done" in p.stdout, p.stdout[-2000:] + p.stderr[-2000:]
    return BatchRun(bench="planted", corner="typ", workdir=tmp_path, n=1, stdout=p.stdout, returncode=p.returncode)


@pytest.fixture(scope="module")
def planted(tmp_path_factory):
    """Each pair kind 10 mV past the rating and 10 mV inside it (12 transients, one deck)."""
    cases = [(LIMIT + s, hi, lo) for hi, lo in KINDS for s in (STEP, -STEP)]
    return cases, _run(tmp_path_factory.mktemp("planted"), cases)


@pytest.mark.parametrize("kind", KINDS, ids=[f"{a}-{b}" for a, b in KINDS])
@pytest.mark.parametrize("side", ("past", "inside"))
def test_one_pair_of_one_device_past_its_rating_fails_the_row(planted, kind, side):
    """Only QA's *kind* pair reaches 1.51 V (every other pair of QA, QB and the MOS inside):
    the row fails naming QA, the pair, the bench, the level and the voltage; at 1.49 V it passes."""
    cases, run = planted
    k = cases.index((LIMIT + (STEP if side == "past" else -STEP), *kind))
    pairs = dut_pairs(DUT, inst=f"x{k}", pins=[f"{p}_{k}" for p in PINS])
    assert {p["pair"] for p in pairs if p["device"] == "XQA"} == {"b-e", "b-c", "c-e", "c-sub", "b-sub", "e-sub"}
    e = B.ratings(run, 0, str(k), pairs, "p1db", -22.0, "p1db -22 dBm (2 GHz) at typ", tran=True)
    s = ratings_summary([e], SPEC)
    ok, _ = SPEC.check(SPEC.rows["ratings"], float(s["count"]))
    name = "-".join(sorted(kind, key=["b", "c", "e", "sub"].index))
    assert s["worst"]["device"] == "XQA" and s["worst"]["pair"] == name
    assert s["worst"]["v"] == pytest.approx(cases[k][0], abs=2e-4)
    if side == "past":
        assert not ok and s["count"] == 1, s
        v = s["violations"][0]
        assert v.startswith(f"XQA (npn13G2): |V{name}| = 1.510 V > 1.5 V") and "p1db -22 dBm" in v, v
    else:
        assert ok and s["count"] == 0, s


def test_a_probe_missing_from_the_output_is_an_error(planted):
    """A section cut short (one rt_k line gone) or garbled (nan) raises; a section that is not
    there at all raises too: a pair not measured is never a pass."""
    cases, run = planted
    pairs = dut_pairs(DUT, inst="x0", pins=[f"{p}_0" for p in PINS])
    sec = run.section("tmax 0 0")
    first = next(ln for ln in sec.splitlines() if ln.startswith("rt_"))
    for text in (sec.replace(first, ""), sec.replace(first, first.split("=")[0] + "= nan")):
        cut = BatchRun("planted", "typ", run.workdir, 1, "@@tmax 0 0\n" + text, 0)
        with pytest.raises(ValueError, match="rt_0"):
            B.ratings(cut, 0, "0", pairs, "p1db", -22.0, "planted", tran=True)
    with pytest.raises(ValueError, match="no voltage"):
        B.ratings(run, 0, "no-such-tag", pairs, "p1db", -22.0, "planted", tran=True)


def _entry(bench: str, pin: float | None, margin: float, n: int = 0) -> dict:
    return {"bench": bench, "pin_dbm": pin, "where": f"{bench} {pin}",
            "worst": {"margin": margin, "v": 1.5 - margin, "limit": 1.5, "device": "XQ3", "model": "npn13G2",
                      "pair": "b-sub"}, "violations": [f"v{bench}{pin}"] * n}


def test_compression_levels_judged_up_to_the_p1db_limit():
    """The row counts the compression sweep up to the p1db_in limit and no further: a breach at
    the limit fails, one a dB above it does not (it moves the maximum-input rating instead)."""
    top = SPEC.rows["p1db_in"].limit
    at = [_entry("op", None, 0.1), _entry("p1db", top - 2, 0.02), _entry("p1db", top, -0.01, 1)]
    above = [_entry("op", None, 0.1), _entry("p1db", top - 2, 0.02), _entry("p1db", top, 0.01),
             _entry("p1db", top + 1, -0.05, 1)]
    assert ratings_summary(at, SPEC)["count"] == 1
    s = ratings_summary(above, SPEC)
    assert s["count"] == 0 and s["max_input"]["bound"] is None
    assert top < s["max_input"]["dbm"] < top + 1
    assert [e["pin_dbm"] for e in judged_levels(above, SPEC)] == [None, top - 2, top]
    with pytest.raises(Exception, match="no bench entry"):
        ratings_summary([_entry("p1db", top + 1, 0.1)], SPEC)


def test_max_input_interpolates_the_first_crossing_in_any_order():
    """The first level beyond a rating, not the last or the least margin: 0.05 V at -30 dBm,
    -0.05 V at -26 dBm gives -28 dBm whatever the order of the points; none beyond gives the top
    level as a lower bound; the lowest level beyond gives it as an upper bound."""
    pts = [(-36.0, 0.2), (-30.0, 0.05), (-26.0, -0.05), (-22.0, -0.2), (-18.0, 0.3)]
    for order in (pts, pts[::-1]):
        assert M.max_input(order) == {"dbm": pytest.approx(-28.0), "bound": None}
    assert M.max_input([(-30.0, 0.1), (-20.0, 0.01)]) == {"dbm": -20.0, "bound": "above"}
    assert M.max_input([(-20.0, 0.1), (-30.0, -0.01)]) == {"dbm": -30.0, "bound": "below"}
    with pytest.raises(ValueError):
        M.max_input([(-30.0, float("nan"))])


def test_least_margin_is_the_smallest_in_both_orders():
    """least_margin picks the pair nearest or furthest past its rating, whichever the order."""
    pairs = [{"device": "XA", "model": "npn13G2", "pair": "b-sub", "a": "a", "b": "0", "limit": 1.5},
             {"device": "XB", "model": "sg13_hv_pmos", "pair": "g-s", "a": "g", "b": "s", "limit": 3.3}]
    volts = {("a", "0"): 1.2, ("g", "s"): -3.2}
    assert M.least_margin(pairs, volts)["device"] == "XB"
    assert M.least_margin(pairs[::-1], volts)["device"] == "XB"
    volts[("a", "0")] = 1.45
    assert M.least_margin(pairs, volts)["device"] == "XA" == M.least_margin(pairs[::-1], volts)["device"]
