"""arquel size: the unit rule, the layout allowances, the margin objective, a tiny corner-aware
search (same seed -> same records), the infeasible case (exit 2, binding rows named, nothing
adopted) and one retarget variant end to end through layout and extraction (CI's short form)."""
from __future__ import annotations

import json
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from arquel import optimize as O
from arquel import size as S
from arquel.netlist import load_sizing, parse_subckt, render_netlist
from arquel.spec import load_spec

from conftest import require_tools

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "lna_nc"
CASES = ROOT / "tests" / "cases"
RETARGET = CASES / "specs" / "retarget"


def arquel(*args: str) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "arquel.cli", *args], cwd=ROOT,
                          capture_output=True, text=True)


def test_unit_rule_renders_matched_units():
    """Q1 and Q2 as Q_UNITS units each (unit Nx nx1u, nx2u); without the stabiliser no XRS/XCS
    and no net sn, and the round trip encode(decode(p)) gives p back."""
    spec = load_spec(DESIGN / "spec.yaml")
    p = O.encode_size(load_sizing(DESIGN / "sizing.yaml"), spec)
    p.update(nx1u=2, nx2u=3)
    s = O.decode_size(p)
    assert (s["nx1"], s["nx2a"] + s["nx2b"]) == (8, 12)
    assert "rs_w" not in s and "cs_w" not in s
    sub = parse_subckt(render_netlist(DESIGN, s, symbolic=False))
    q1 = [d for d in sub.devices if d.name.startswith("XQ1")]
    q2 = [d for d in sub.devices if d.name.startswith("XQ2")]
    assert len(q1) == len(q2) == O.Q_UNITS
    assert {d.params["Nx"] for d in q1} == {"2"} and {d.params["Nx"] for d in q2} == {"3"}
    assert {(d.nodes["c"], d.nodes["b"]) for d in q2} == {("out", "in")}  # no stoppers any more
    assert not [d for d in sub.devices if d.name in ("XRS", "XCS")]
    assert "sn" not in {n for d in sub.devices for n in d.nodes.values()}
    assert O.encode_size(s, spec) == {k: p[k] for k in O.SIZE_VARS}


def test_stabiliser_round_trip_and_render():
    """With the stabiliser on, decode_size writes rs_w/cs_w on the 0.05 um grid, the template
    renders XRS (in-sn rppd, l 0.5u) and XCS (sn-vss MIM, l 5u) with them, and encode_size reads
    them back."""
    spec = load_spec(DESIGN / "spec.yaml")
    p = O.encode_size(load_sizing(DESIGN / "sizing.yaml"), spec)
    p.update(rs_w_um=7.35, cs_w_um=15.2)
    s = O.decode_size(p, stabiliser=True)
    assert (s["rs_w"], s["cs_w"]) == ("7.35u", "15.2u")
    assert O.encode_size(s, spec) == p
    sub = parse_subckt(render_netlist(DESIGN, s, symbolic=False))
    dev = {d.name: d for d in sub.devices}
    rs, cs = dev["XRS"], dev["XCS"]
    assert (rs.model, rs.nodes["a"], rs.nodes["b"], rs.params["w"], rs.params["l"]) == \
        ("rppd", "in", "sn", "7.35u", "0.5u")
    assert (cs.model, cs.params["w"], cs.params["l"]) == ("cap_cmim", "15.2u", "5u")
    assert set(cs.nodes.values()) == {"sn", "vss"}
    # off-grid widths snap to the grid; the same variables without the stabiliser drop the keys
    p.update(rs_w_um=6.02, cs_w_um=12.83)
    assert (O.decode_size(p, True)["rs_w"], O.decode_size(p, True)["cs_w"]) == ("6u", "12.85u")
    off = O.decode_size(p, False)
    assert "rs_w" not in off and "cs_w" not in off
    assert {k: v for k, v in O.decode_size(p, True).items() if k not in ("rs_w", "cs_w")} == off


def test_stabiliser_start_point():
    """A sizing without rs_w starts the stabiliser at rs_w 6 um, cs_w 12.8 um when those lie in
    the spec's bounds; otherwise at the bounds' midpoint, on the grid."""
    import types
    spec = load_spec(DESIGN / "spec.yaml")
    sizing = {k: v for k, v in load_sizing(DESIGN / "sizing.yaml").items() if k not in ("rs_w", "cs_w")}
    p = O.encode_size(sizing, spec)
    assert (p["rs_w_um"], p["cs_w_um"]) == (6.0, 12.8)
    bounds = dict(spec.design.bounds, rs_w_um=(8.0, 12.13), cs_w_um=(2.0, 12.0))
    fake = types.SimpleNamespace(design=types.SimpleNamespace(bounds=bounds))
    p = O.encode_size(sizing, fake)
    assert p["rs_w_um"] == pytest.approx(10.05) and p["cs_w_um"] == pytest.approx(7.0)
    # a sizing that has the stabiliser keeps its own widths whatever the start
    p = O.encode_size(dict(sizing, rs_w="4.5u", cs_w="9u"), fake)
    assert (p["rs_w_um"], p["cs_w_um"]) == (4.5, 9.0)


def test_spec_bounds_inside_hard_limits():
    """Every spec the size search reads (the design's and the retarget variants) bounds the
    stabiliser, inside the physical limits, and no longer names the Q2 stopper."""
    for path in [DESIGN / "spec.yaml"] + sorted(RETARGET.glob("*.yaml")):
        spec = load_spec(path)
        b = O.bounds_for(spec, "size")
        assert set(b) == set(O.SIZE_VARS), path
        for k, (lo, hi) in b.items():
            hlo, hhi = O.HARD[k]
            assert hlo <= lo <= hi <= hhi, (path, k)
        assert (b["rs_w_um"], b["cs_w_um"]) == ((3.0, 12.0), (6.0, 20.0)), path
        assert "rc2_w_um" not in spec.design.bounds, path
        for k, v in O.STAB_START.items():
            assert b[k][0] <= v <= b[k][1], (path, k)
    assert (O.HARD["rs_w_um"], O.HARD["cs_w_um"]) == ((1.0, 20.0), (2.0, 40.0))
    assert "rc2_w_um" not in O.HARD and "rc2_w_um" not in O.SIZE_VARS


def plain_design(root: Path) -> Path:
    """A copy of the design whose committed sizing has no input stabiliser (rs_w, cs_w left out,
    whatever the design's own sizing carries)."""
    d = root / "plain" / "lna_nc"
    d.mkdir(parents=True)
    for f in ("spec.yaml", "corners.yaml", "lna_nc.spice.j2"):
        (d / f).write_text((DESIGN / f).read_text())
    s = {k: v for k, v in load_sizing(DESIGN / "sizing.yaml").items() if k not in ("rs_w", "cs_w")}
    (d / "sizing.yaml").write_text(yaml.safe_dump(s))
    return d


def test_search_keeps_the_committed_structure(tmp_path):
    """The search context renders the stabiliser iff the committed sizing has rs_w or the run asks
    for it (--stabiliser), symbolic ({rs_w}, {cs_w}); only then are its widths searched."""
    pd = plain_design(tmp_path)
    committed = load_sizing(pd / "sizing.yaml")
    assert S.use_stabiliser(committed) is False
    assert S.use_stabiliser(committed, asked=True) is True
    assert S.use_stabiliser(dict(committed, rs_w="6u", cs_w="12.8u")) is True
    assert O.size_vars(False) == tuple(k for k in O.SIZE_VARS if k not in ("rs_w_um", "cs_w_um"))
    assert O.size_vars(True) == O.SIZE_VARS

    plain = S.make_size_context(pd, tmp_path / "a", [], "slow@85", stabiliser=S.use_stabiliser(committed))
    assert "XRS" not in plain.netlist and "XCS" not in plain.netlist and "{rs_w}" not in plain.netlist
    asked = S.make_size_context(pd, tmp_path / "b", [], "slow@85",
                                stabiliser=S.use_stabiliser(committed, asked=True))
    assert "XRS in sn vss rppd w={rs_w} l=0.5u b=0 m=1" in asked.netlist
    assert "XCS sn vss cap_cmim w={cs_w} l=5u" in asked.netlist
    # a committed sizing that has the stabiliser keeps it without being asked
    d = tmp_path / "lna_nc"
    d.mkdir()
    for f in ("spec.yaml", "corners.yaml", "lna_nc.spice.j2"):
        (d / f).write_text((DESIGN / f).read_text())
    (d / "sizing.yaml").write_text((DESIGN / "sizing.yaml").read_text().split("provenance:")[0]
                                   + "rs_w: 5u\ncs_w: 10u\n")
    own = load_sizing(d / "sizing.yaml")
    ctx = S.make_size_context(d, tmp_path / "c", [], "slow@85", stabiliser=S.use_stabiliser(own))
    assert "w={rs_w}" in ctx.netlist and "w={cs_w}" in ctx.netlist
    start = O.encode_size(own, ctx.spec)
    assert (start["rs_w_um"], start["cs_w_um"]) == (5.0, 10.0)
    # arquel optimize does not move the stabiliser: its context holds the committed widths as
    # fixed values and an adopted candidate keeps them (STRUCT_KEYS)
    octx = O.make_context(d, tmp_path / "o")
    assert {k: octx.fixed[k] for k in ("rs_w", "cs_w")} == {"rs_w": "5u", "cs_w": "10u"} and "w={rs_w}" in octx.netlist
    # ... and every other committed key the netlist names that is not an optimiser variable
    assert {k: octx.fixed[k] for k in ("rt_l", "wst", "wsu")} == {k: own[k] for k in ("rt_l", "wst", "wsu")}
    cand = O.decode([O.encode_free(own)[k] for k in O.FREE_VARS], O.FREE_VARS, "free",
                    O.bounds_for(octx.spec, "free"))
    assert "rs_w" not in cand
    assert {k: O.with_struct(d, cand)[k] for k in ("rs_w", "cs_w")} == {"rs_w": "5u", "cs_w": "10u"}
    # a design without the stabiliser holds no stabiliser widths fixed
    assert not {"rs_w", "cs_w"} & set(O.make_context(pd, tmp_path / "p").fixed)


def test_stabiliser_flag_on_size_and_retarget():
    """--stabiliser on arquel size and arquel retarget (shared options); --stoppers is gone."""
    import argparse
    for add in (S.add_args, S.retarget_args):
        ap = argparse.ArgumentParser()
        add(ap)
        extra = [str(RETARGET / "low_noise.yaml")] if add is S.retarget_args else []
        assert ap.parse_args([str(DESIGN), *extra]).stabiliser is False
        assert ap.parse_args([str(DESIGN), *extra, "--stabiliser"]).stabiliser is True
        with pytest.raises(SystemExit):
            ap.parse_args([str(DESIGN), *extra, "--stoppers"])


def test_allowances_on_the_stabiliser_net(tmp_path):
    """parasitics.yaml naming the stabiliser's net sn: its capacitors reach a bench with the
    stabiliser and are dropped (not left floating) without it; a file without sn changes nothing."""
    p = tmp_path / "parasitics.yaml"
    p.write_text(yaml.safe_dump({"ground_fF": {"x": 30.0, "sn": 4.0}, "coupling_fF": {"in-sn": 1.5}}))
    caps, _, _ = S.load_allowances(p)
    assert ("x1.sn", "0", "4.000f") in caps and ("in", "x1.sn", "1.500f") in caps
    sz = O.decode_size(O.encode_size(load_sizing(DESIGN / "sizing.yaml"), load_spec(DESIGN / "spec.yaml")), True)
    with_s = render_netlist(DESIGN, sz, symbolic=True)
    without = render_netlist(DESIGN, {k: v for k, v in load_sizing(DESIGN / "sizing.yaml").items()
                                      if k not in ("rs_w", "cs_w")}, symbolic=True)
    assert S.on_nets(caps, with_s) == caps
    assert S.on_nets(caps, without) == [("x1.x", "0", "30.000f")]
    p.write_text(yaml.safe_dump({"ground_fF": {"x": 30.0}, "coupling_fF": {"in-out": 2.0}}))
    caps, _, _ = S.load_allowances(p)
    assert S.on_nets(caps, with_s) == S.on_nets(caps, without) == caps


def test_allowances_from_an_extraction_report():
    """Signal-to-signal coupling >= 0.5 fF stays a coupling cap; the rest (to vss, vdd, trims, and
    small couplings) counts to ground at the signal end(s)."""
    allow = S.allowances_from_pex(CASES / "pex_report_small.json")
    assert allow["coupling_fF"] == {"in-out": 2.0}
    g = allow["ground_fF"]
    assert g["x"] == pytest.approx(30.0 + 4.0 + 0.3)   # vss + vdd + a 0.3 fF coupling to b3
    assert g["b3"] == pytest.approx(20.0 + 0.3)
    assert g["in"] == pytest.approx(35.0) and g["out"] == pytest.approx(50.0 + 1.0)  # out-trim0
    assert "vss" not in g and "vdd" not in g


def test_allowances_reach_the_bench(tmp_path):
    """parasitics.yaml -> bench capacitors on x1.<net> (inside the DUT) and on the pins."""
    p = tmp_path / "parasitics.yaml"
    p.write_text(yaml.safe_dump({"source": {"candidate": "c7"}, "ground_fF": {"x": 30.0, "in": 35.0},
                                 "coupling_fF": {"in-out": 2.0}, "residual": {"typ": {"s21": -0.5}}},
                                sort_keys=False))
    caps, offsets, src = S.load_allowances(p)
    assert src == {"candidate": "c7"} and offsets == {"residual": {"typ": {"s21": -0.5}}}
    assert caps == [("x1.x", "0", "30.000f"), ("in", "0", "35.000f"), ("in", "out", "2.000f")]
    from arquel.runner import render_bench
    from arquel.corners import load_corners
    deck = render_bench("smallsig", DESIGN, load_corners(DESIGN / "corners.yaml").corner("typ"),
                        [{"tb0": 0, "tb1": 0, "tb2": 0}],
                        netlist_text=render_netlist(DESIGN, load_sizing(DESIGN / "sizing.yaml"), True),
                        rs=50, rl=50, cblock="100p", ppd=2, fstart=1e8, fstop=1e9, stab_lo=1e7, stab_hi=5e10,
                        allow=caps)
    assert "CPAR1 x1.x 0 30.000f" in deck and "CPAR3 in out 2.000f" in deck


@pytest.mark.parametrize("text, field", [("ground_fF: {x: -3}", "ground_fF.x"),
                                         ("ground_fF: {x: lots}", "ground_fF.x"),
                                         ("coupling_fF: [1, 2]", "coupling_fF"),
                                         ("residual: {typ: {s21: high}}", "residual.typ.s21"),
                                         ("residual: {s21: 0.5}", "residual.s21"),
                                         ("ground_fF: {x: [", "malformed")])
def test_bad_allowances_name_file_and_field(tmp_path, text, field):
    p = tmp_path / "parasitics.yaml"
    p.write_text(text)
    with pytest.raises(S.SizeError, match=field) as e:
        S.load_allowances(p)
    assert str(p) in str(e.value)


def test_objective_is_the_worst_normalised_margin():
    spec = load_spec(DESIGN / "spec.yaml")
    rec = {"s21_db": 16.0, "nf_db": 2.0, "s11_db": -12.0, "s22_db": -10.25, "current_ma": 6.0,
           "mu_min": 1.2, "pairs": {"slow@85C": {"s21": 15.2, "nf": 2.5, "s11": -11.0, "s22": -11.0,
                                                 "supply_current": 7.0, "stability": 1.1,
                                                 "trim_err_db": 0.4}}}
    m = S.margins(rec, spec)
    assert m["s21"] == pytest.approx(0.2 / 0.5)        # slow@85C binds S21
    assert m["s22"] == pytest.approx(0.25 / 0.5)       # typ binds S22
    assert m["trim_err"] == pytest.approx(0.6 / 0.3)
    assert S.objective(rec, spec) == pytest.approx(0.4)
    rec["pairs"]["slow@85C"]["stability"] = 0.98          # a planted mu dip binds
    assert S.objective(rec, spec) == pytest.approx(-0.02 / 0.05)


@pytest.fixture(scope="module")
def tiny_search(tmp_path_factory):
    require_tools(ngspice=True)
    from arquel.executor import make_executor
    out = []
    for tag in ("a", "b"):
        ctx = S.make_size_context(DESIGN, tmp_path_factory.mktemp(f"size_{tag}"), [], "slow@85")
        with make_executor() as ex:
            ctx.executor = ex
            start = O.encode_size(load_sizing(DESIGN / "sizing.yaml"), ctx.spec)
            out.append(S.search(ctx, 5, 1, 3, start, "t"))
    return out


def test_search_judges_pairs_at_their_best_code_and_repeats(tiny_search):
    a, b = tiny_search
    assert a[0]["source"] == "baseline" and len(a) == 3
    for r in a:
        if "error" in r:
            continue
        p = r["pairs"]["slow@85C"]
        assert 0 <= p["code"] <= 7 and p["trim_err_db"] >= 0
        assert r["objective"] == pytest.approx(S.objective(r, load_spec(DESIGN / "spec.yaml")))
    # the committed design at slow, 85 C needs more bias than at typ: its code is above nominal
    assert a[0]["pairs"]["slow@85C"]["code"] > 3
    assert [r.get("objective") for r in a] == [r.get("objective") for r in b]
    assert [r["sizing"] for r in a] == [r["sizing"] for r in b]
    # a search without the stabiliser (stabiliser=False) never renders one
    assert all("rs_w" not in r["sizing"] and "cs_w" not in r["sizing"] for r in a)


def test_search_with_the_stabiliser(tiny_search, tmp_path):
    """--stabiliser (search(..., stabiliser=True)): candidate 0 carries the start widths, every
    candidate its own on the grid inside the bounds, and the stabiliser lifts mu above 1 at typ
    and at slow/85 C where the committed design without it dips below."""
    require_tools(ngspice=True)
    from arquel.executor import make_executor
    ctx = S.make_size_context(DESIGN, tmp_path, [], "slow@85", stabiliser=True)
    with make_executor() as ex:
        ctx.executor = ex
        start = O.encode_size(load_sizing(DESIGN / "sizing.yaml"), ctx.spec)
        recs = S.search(ctx, 5, 1, 3, start, "s", stabiliser=True)
    assert len(recs) == 3 and not [r for r in recs if "error" in r]
    b = O.bounds_for(ctx.spec, "size")
    for r in recs:
        for k, n in (("rs_w", "rs_w_um"), ("cs_w", "cs_w_um")):
            v = O.parse_um(r["sizing"][k])
            assert b[n][0] <= v <= b[n][1] and abs(v / O.GRID_UM - round(v / O.GRID_UM)) < 1e-6
    c0 = recs[0]
    assert (c0["sizing"]["rs_w"], c0["sizing"]["cs_w"]) == ("6u", "12.8u")
    plain = tiny_search[0][0]
    assert plain["mu_min"] < 1.0 and plain["pairs"]["slow@85C"]["stability"] < 1.0
    assert c0["mu_min"] > 1.0 and c0["pairs"]["slow@85C"]["stability"] > 1.0


def test_infeasible_spec_exits_2_naming_the_binding_rows(tmp_path):
    """A 1 mA current limit: no candidate is feasible; exit 2, supply_current named, the copy's
    sizing.yaml untouched, a report written."""
    out = tmp_path / "inf"
    r = arquel("size", str(DESIGN), "--spec", str(RETARGET / "infeasible_current.yaml"), "--out", str(out),
               "--build", str(tmp_path / "b"), "--budget", "1", "--pop", "3", "--top", "1",
               "--pairs", "slow@85")
    assert r.returncode == 2, r.stdout + r.stderr
    assert "nothing adopted" in r.stderr and "supply_current" in r.stderr, r.stderr
    assert (out / "lna_nc" / "sizing.yaml").read_text() == (DESIGN / "sizing.yaml").read_text()
    assert "No candidate adopted" in (tmp_path / "b" / "size-report.md").read_text()
    assert not (out / "lna_nc" / "size-report.md").exists()


def test_retarget_variant_end_to_end(tmp_path, layout_tools, pex_tools):
    """CI's short retarget: the low-noise variant (NF <= 3.0 dB) sized from the committed design
    with a short budget and qualified through layout, DRC, LVS, extraction and the post-layout
    check; the adopted sizing carries its provenance and meets the variant's NF limit after
    extraction at every qualification pair."""
    out = tmp_path / "b"
    r = arquel("retarget", str(DESIGN), str(RETARGET / "low_noise.yaml"), "--budget", "1", "--pop", "4",
               "--top", "0", "--qual-corners", "typ,slow,fast", "--qual-temps", "27",
               "--build", str(out), "--report", str(tmp_path / "retarget.md"))
    assert r.returncode == 0, r.stdout[-3000:] + r.stderr[-3000:]
    d = out / "low_noise" / "lna_nc"
    prov = yaml.safe_load((d / "sizing.yaml").read_text())["provenance"]
    assert prov["seed"] == 1 and prov["candidate"]
    res = json.loads((out / "low_noise" / "build" / "result.json").read_text())
    worst = res["adopted"]["worst"]
    nf = worst["nf"]
    assert nf[2] <= 3.0 and nf[0] >= 0.0, nf
    # every row after extraction, stability included; a row UNMET.md lets wait (the ratings row,
    # issue 40) is held there, not here
    from arquel.unmet import waiting
    waits = {w[0] for w in waiting("lna_nc") if w[1] == "pex" and w[2] is None}
    assert all(m >= 0.0 for row, (m, _, _) in worst.items() if row not in waits), worst
    assert "low_noise" in (tmp_path / "retarget.md").read_text()


def test_refresh_option_and_round_zero_in_the_report(tmp_path):
    """--refresh (qualify the start point, refresh the allowances before the search) is an option
    of size and retarget, off by default; the report names round 0 as no search."""
    import argparse as _ap
    for fn in (S.add_args, S.retarget_args):
        p = _ap.ArgumentParser()
        fn(p)
        extra = ["x.yaml"] if fn is S.retarget_args else []
        assert p.parse_args(["designs/lna_nc"] + extra).refresh is False
        assert p.parse_args(["designs/lna_nc", "--refresh"] + extra).refresh is True
    q = {"id": "r0-start", "search_objective": float("nan"), "brief": "the start point", "pass": False,
         "objective": -0.4, "failing": ["s21 at slow@85C (14.900 against 15)"], "waiting": []}
    meta = {"design": "lna_nc", "run": "x", "seed": 1, "rounds": 1, "budget": 1, "pop": 2, "pairs": "slow@85",
            "nominal_code": 3, "margin_target": {"s21": 0.5},
            "seconds": 60.0, "jobs": 2, "binding": [],
            "round_info": [{"round": 0, "evals": 0, "feasible": 0, "allow_source": "r1-committed", "qualified": [q]},
                           {"round": 1, "evals": 2, "feasible": 0, "allow_source": "r0-start", "qualified": []}]}
    out = tmp_path / "r.md"
    S.write_report(out, meta)
    text = out.read_text()
    assert "## Round 0" in text and "No search (--refresh)" in text and "allowances of r1-committed" in text
    assert "| r0-start | - | the start point | fail | -0.40 |" in text
    assert "Search: 2 evaluations, 0 feasible (0 %); allowances from r0-start." in text


def test_trust_region_search_leaves_its_start_and_ranks_feasibility_first(monkeypatch, tmp_path):
    """The local search on a planted landscape (no simulation): a record is feasible where
    nx3 <= 6 and its objective grows with rf_l_um; the search moves its incumbent from the start
    toward larger rf_l_um, widens the region after a better batch and narrows it after none,
    keeps every candidate inside the bounds on the grid, and prints the feasible fraction."""
    import io
    spec = load_spec(DESIGN / "spec.yaml")
    bounds = O.bounds_for(spec, "size")

    def fake_evaluate(ctx, sizings, tag):
        out = []
        for s in sizings:
            x = O.encode_size(s, spec)
            feas = x["nx3"] <= 6
            out.append({"sizing": s, "feasible": feas, "cv": 0.0 if feas else float(x["nx3"] - 6),
                        "g": [], "s21_db": 17.0, "nf_db": 2.0, "current_ma": 6.0, "mu_min": 1.05,
                        "rf_l": x["rf_l_um"]})
        return out
    monkeypatch.setattr(O, "evaluate", fake_evaluate)
    monkeypatch.setattr(O, "constraint_names", lambda ctx: [])
    monkeypatch.setattr(S, "objective", lambda r, spec, skip=frozenset(): r["rf_l"] if r["feasible"] else -10.0)
    monkeypatch.setattr(S, "margins", lambda r, spec: {})

    class Ctx:
        pass
    ctx = Ctx()
    ctx.spec, ctx.pair_codes = spec, {}
    start = O.encode_size(load_sizing(DESIGN / "sizing.yaml"), spec)
    log = io.StringIO()
    recs = S.search(ctx, 3, 6, 8, start, "t", out=log)
    assert len(recs) == 48 and recs[0]["source"] == "baseline" and recs[0]["x"] == {n: start[n] for n in recs[0]["x"]}
    best = max((r for r in recs if r["feasible"]), key=lambda r: r["rf_l"])
    assert best["rf_l"] > start["rf_l_um"] and best["source"] == "size"
    for r in recs:
        for n, v in r["x"].items():
            lo, hi = bounds[n]
            assert lo - 1e-9 <= v <= hi + 1e-9, (n, v)
            if n not in O.INTS:
                assert abs(v / O.GRID_UM - round(v / O.GRID_UM)) < 1e-6, (n, v)
    lines = [ln for ln in log.getvalue().splitlines() if "batch" in ln]
    assert len(lines) == 6 and "feasible" in lines[-1] and "%" in lines[-1] and "radius" in lines[-1]
    # same seed, same records; feasibility first in the ranking, whatever the order
    assert [r["x"] for r in S.search(ctx, 3, 6, 8, start, "t", out=io.StringIO())] == [r["x"] for r in recs]
    f, i, e = {"feasible": True, "objective": -1.0}, {"feasible": False, "cv": 0.01, "objective": 5.0}, {"error": "x"}
    assert sorted([e, i, f], key=S.rank) == [f, i, e] == sorted([f, e, i], key=S.rank)
