"""Layout sign-off of lna_nc and its planted faults (slow: a few minutes, runs KLayout).

The clean layout must pass DRC (full kit deck with antenna, density off: `make drc`), LVS (`make lvs`), the guard-ring check and
the area limit. Each planted fault is a patch under faults/ applied to a scratch copy of the
checkout (conftest.planted); the layout its generator draws there must be caught by the check
meant for it, read from that check's own verdict (a crash is never a catch):
  lna_noguard     guard ring deleted            -> guard check: FAIL lines for Q1 and Q2
  lna_ringgap     gap cut through the ring      -> guard check: FAIL lines for Q1 and Q2
  lna_rfshort     RF resistor shorted in metal  -> LVS log: "Netlists don't match"
  lna_nostabcap   stabiliser MIM left out       -> LVS log: "Netlists don't match"
  lna_spacing     two HBTs pushed together      -> DRC: Act.b markers
  lna_nocentroid  Q1/Q2 units in two groups     -> centroid check: Q1* vs Q2* FAIL
  lna_nopcentroid P1/P2 mirror units grouped    -> centroid check: P1* vs P2* FAIL
The P1/P2 mirror array is generic over the sizing: its order is exact for every mp1 1..6,
mp2 2..16 (fast tests), and two other sizings (the largest, with the Q2 collector stoppers, and
mp1 1 with mp2 odd, which needs interior dummies) are laid out and held to DRC, LVS and the
centroid check.
"""
import os
import re
import subprocess
import sys

import pytest

from conftest import make_targets, planted

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import ccorder  # noqa: E402
import lyrdb_count  # noqa: E402
import spice_parse  # noqa: E402
import write_cdl  # noqa: E402

sys.path.insert(0, ROOT)
from faults import run_faults as R  # noqa: E402  (the verdict parsers make faults uses)

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "klayout")
NETLIST = os.path.join(ROOT, "designs", "lna_nc", "lna_nc.spice")
WORK = os.path.join(ROOT, "build", "test_layout")
NPROC = str(len(os.sched_getaffinity(0)))

# a missing tool fails the test with its name (conftest.require_tools), never skips it
needs_kit = pytest.mark.usefixtures("layout_tools")


def klayout(script, root=ROOT, **rd):
    """KLayout running *root*'s layout/<script> (root: the checkout or a scratch copy)."""
    cmd = [os.path.join(ROOT, "mk", "klayout.sh"), "-zz", "-r", os.path.join(str(root), "layout", script)]
    for k, v in rd.items():
        cmd += ["-rd", "%s=%s" % (k, v)]
    env = dict(os.environ, KLAYOUT_PATH=KIT)
    return subprocess.run(cmd, cwd=ROOT, env=env, capture_output=True, text=True)


def build(name, patch="", netlist=NETLIST):
    """GDS of *netlist* under build/test_layout/<name>/, drawn by the checkout's generator or, with
    *patch*, by a scratch copy's with that patch applied."""
    gds = os.path.join(WORK, name, "lna_nc.gds")
    os.makedirs(os.path.dirname(gds), exist_ok=True)
    root = planted("test_layout_" + name, patch) if patch else ROOT
    r = klayout("gen_lna.py", root=root, netlist=netlist, out=gds)
    assert r.returncode == 0 and os.path.exists(gds), r.stdout + r.stderr
    return gds


def _make(target, gds, netlist=NETLIST, **var):
    """`make TARGET` on the layout folder of *gds* (as `make faults` runs it, so a check of the same
    GDS there reuses this one's result: mk/cached.sh)."""
    d = os.path.dirname(gds)
    return make_targets(target, LNA_NETLIST=netlist, LAYOUT_BUILD=d, DRC_DIR=os.path.join(d, "drc"),
                        LVS_DIR=os.path.join(d, "lvs"), LAYOUT_NPROC=NPROC, **var)


def drc(gds, netlist=NETLIST):
    """Markers per rule of the kit's full DRC with antenna (`make drc`) on *gds*."""
    r = _make("drc", gds, netlist)
    run_dir = os.path.join(os.path.dirname(gds), "drc")
    reports = [os.path.join(run_dir, f) for f in os.listdir(run_dir) if f.endswith("_full.lyrdb")]
    assert reports, "DRC wrote no full report:\n" + r.stdout[-3000:] + r.stderr[-3000:]
    per = {}
    for p in reports:
        for k, v in lyrdb_count.count(p).items():
            per[k] = per.get(k, 0) + v
    return per


def lvs(gds, netlist=NETLIST):
    """(match, log) of the kit's LVS (`make lvs`, CDL written from *netlist*) on *gds*."""
    r = _make("lvs", gds, netlist)
    log = r.stdout + r.stderr
    return "Congratulations! Netlists match." in log and r.returncode == 0, log


def lvs_verdict(gds, netlist=NETLIST):
    """The kit LVS log's own verdict on *gds* (match / mismatch), or why there is none."""
    _make("lvs", gds, netlist)
    rep = R.lvs_verdict(os.path.join(os.path.dirname(gds), "lvs", "run_lvs.log"))
    return rep.items.get("lvs") if rep.ok else rep.error




# the groups and limits of `make centroidcheck`: the checks of designs/lna_nc/spec.yaml
sys.path.insert(0, ROOT)
from arquel.spec import load_spec  # noqa: E402

_CHECKS = load_spec(os.path.join(ROOT, "designs", "lna_nc", "spec.yaml"))
GROUPS = ",".join(_CHECKS.limit("centroid_pairs"))


def centroid(gds):
    r = klayout("centroid_check.py", gds=gds, topcell="lna_nc", groups=GROUPS,
                limit=str(_CHECKS.limit("centroid_um")), grid=str(_CHECKS.limit("centroid_grid_um")))
    return r.returncode, r.stdout + r.stderr


def offsets(out):
    """{'Q1*': (dx, dy, ok), 'P1*': ..., 'PB': ...} from the centroid check's report."""
    res = {}
    for m in re.finditer(r"^\s+(\S+) vs \S+: .*offset dx (-?[\d.]+) dy (-?[\d.]+) um .*: (ok|FAIL)$",
                         out, re.M):
        res[m.group(1)] = (float(m.group(2)), float(m.group(3)), m.group(4) == "ok")
    return res


def sized_netlist(name, drop=(), **over):
    """The template rendered with the committed sizing, some keys changed and those in *drop* left
    out (an optional structure of the template, such as the input stabiliser, then goes)."""
    sys.path.insert(0, ROOT)
    from pathlib import Path

    from arquel.netlist import load_sizing, render_netlist
    design = Path(ROOT) / "designs" / "lna_nc"
    from arquel.optimize import mirror_dummies
    sizing = {k: v for k, v in dict(load_sizing(design / "sizing.yaml"), **over).items() if k not in drop}
    if ("mp1" in over or "mp2" in over) and "mpd" not in over:
        # the dummies follow the units (the structural key arquel size writes with them)
        sizing["mpd"] = mirror_dummies(sizing["mp1"], sizing["mp2"])
    text = render_netlist(design, sizing)
    path = os.path.join(WORK, name, "lna_nc.spice")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write(text)
    return path


def guard(gds):
    r = klayout("guard_check.py", gds=gds, topcell="lna_nc", net="vss", max_gap=str(_CHECKS.limit("guard_gap_um")))
    return r.returncode, r.stdout + r.stderr


# ---------------------------------------------------------------- fast unit checks

def test_parser_reads_every_device():
    sc = spice_parse.parse(NETLIST)
    assert sc.name == "lna_nc"
    assert sc.pins == ["in", "out", "vdd", "vss", "trim0", "trim1", "trim2", "pd"]
    kinds = {d.kind for d in sc.devices}
    assert kinds <= {"npn", "rppd", "cmim", "pmos", "nmos"}
    assert any(d.base.upper() == "RF" for d in sc.devices)
    assert any(d.base.upper().startswith("Q1") for d in sc.devices)


def test_cdl_prefixes_and_sizes():
    sc = spice_parse.parse(NETLIST)
    lines = write_cdl.cdl_lines(sc)
    body = [l for l in lines if l and not l.startswith(("*", "."))]
    assert len(body) == len(sc.devices)
    for l, d in zip(body, sc.devices):
        assert l[0] == {"npn": "Q", "rppd": "R", "cmim": "C", "pmos": "M", "nmos": "M"}[d.kind]
        assert l.split()[1:1 + len(d.nodes)] == d.nodes
    q = [l for l in body if l.startswith("Q")][0]
    assert "npn13G2" in q and "le=0.9u" in q and "we=0.07u" in q


def test_parser_values_and_continuations():
    text = """* t
.subckt t a b vss
XR1 a b vss rppd w=1u
+ l=2.5u b=0 m=2
XQ1 a b vss vss npn13G2 Nx=3
.ends t
"""
    sc = spice_parse.parse(text)
    r, q = sc.devices
    assert abs(r.num("l") - 2.5e-6) < 1e-15 and r.num("m") == 2
    assert q.num("nx") == 3 and q.net("e") == "vss"
    assert spice_parse.spice_number("10meg") == 1e7


def test_mirror_order_exact_over_the_sizing_range():
    """P1 (A) and P2 (B) centroids on the array centre for every mp1 1..6, mp2 2..16, the
    reference (R) on it or one slot beside it, with the interior dummies the template renders."""
    for a in range(1, 7):
        for b in range(2, 17):
            nd = ccorder.interior_dummies(a, b)
            seq = ccorder.mirror_order(a, b, 1, nd)
            assert seq is not None, (a, b)
            assert sorted(seq) == sorted("A" * a + "B" * b + "R" + "D" * nd), (a, b, seq)
            c = (len(seq) - 1) / 2.0
            pos = dict((t, [i for i, x in enumerate(seq) if x == t]) for t in "ABR")
            assert abs(sum(pos["A"]) / a - c) < 1e-9 and abs(sum(pos["B"]) / b - c) < 1e-9, (a, b, seq)
            assert abs(pos["R"][0] - c) <= 1.0, (a, b, seq)
            # interleaved: both groups present on each side of the centre when each has >= 2 units
            if a >= 2:
                assert min(pos["A"]) < c < max(pos["A"]), (a, b, seq)


def test_template_dummies_follow_the_layout_rule():
    """designs/lna_nc/lna_nc.spice.j2 renders XPD (the mirror array's dummy units, every
    terminal on vdd) with m = 2 end dummies + ccorder.interior_dummies(mp1, mp2)."""
    sys.path.insert(0, ROOT)
    from pathlib import Path

    from arquel.netlist import load_sizing, render_netlist
    design = Path(ROOT) / "designs" / "lna_nc"
    from arquel.optimize import mirror_dummies
    # the template's own rule (no mpd key), and the key arquel size writes (an adopted sizing has it)
    base = {k: v for k, v in load_sizing(design / "sizing.yaml").items() if k != "mpd"}
    for a in range(1, 7):
        for b in range(2, 17):
            for over in ({}, {"mpd": mirror_dummies(a, b)}):
                sc = spice_parse.parse(render_netlist(design, dict(base, mp1=a, mp2=b, **over)))
                pd = [d for d in sc.devices if d.base.upper() == "PD"]
                assert len(pd) == 1 and set(pd[0].nodes) == {"vdd"}, pd
                assert int(pd[0].num("m")) == 2 + ccorder.interior_dummies(a, b), (a, b, over)


# ---------------------------------------------------------------- sign-off and faults

@pytest.fixture(scope="module")
def clean_gds():
    return build("clean")


@needs_kit
def test_clean_layout_drc_clean(clean_gds):
    per = drc(clean_gds)
    assert per == {}, "DRC markers on the clean layout: %s" % per


@needs_kit
def test_clean_layout_lvs_match(clean_gds):
    ok, log = lvs(clean_gds)
    assert ok, log[-4000:]


@needs_kit
def test_clean_layout_guard_ring(clean_gds):
    rc, out = guard(clean_gds)
    assert rc == 0, out
    assert "PASS" in out
    for q in ("Q1", "Q2"):
        assert q in out


@needs_kit
def test_clean_layout_area(clean_gds):
    r = klayout("area.py", gds=clean_gds, limit=str(_CHECKS.rows["area"].limit), check="1")
    assert r.returncode == 0, r.stdout + r.stderr
    assert "PASS" in r.stdout


@needs_kit
def test_fault_noguard_caught_by_guard_check():
    gds = build("noguard", "lna_noguard.patch")
    _, out = guard(gds)
    _assert_ring_fails(out)


def _assert_ring_fails(out):
    """The guard check reached its verdict (FAIL) with a no-ring line for Q1 and for Q2 units."""
    rep = R.guard_verdict(out)
    assert rep.ok and rep.items["verdict"] == "FAIL", out
    assert R.GUARD.failed(rep, "Q1,Q2"), out


@needs_kit
def test_fault_rfshort_caught_by_lvs():
    assert lvs_verdict(build("rfshort", "lna_rfshort.patch")) == "mismatch"


#: an input stabiliser inside the search bounds (designs/lna_nc/spec.yaml: rs_w_um, cs_w_um)
STAB = {"rs_w": "6u", "cs_w": "12.8u"}


def bbox_um(gds):
    """(width, height) of the top cell in um, from gen_lna's area report line."""
    r = klayout("area.py", gds=gds, limit="1")
    m = re.search(r"bbox ([\d.]+) x ([\d.]+) um", r.stdout)
    assert m, r.stdout + r.stderr
    return float(m.group(1)), float(m.group(2))


@needs_kit
def test_stabiliser_in_hbt_row_adds_no_height():
    """The input stabiliser (rppd + 5 um MIM, one SeriesRC macro) sits in the HBT row beside Q1's
    bases: the layout with it is exactly as tall as without it and keeps the area row; LVS
    matches (XRS and XCS as drawn devices)."""
    with_nl = sized_netlist("stab_with", **STAB)
    without_nl = sized_netlist("stab_without", drop=tuple(STAB))
    g1, g0 = build("stab_with", netlist=with_nl), build("stab_without", netlist=without_nl)
    (w1, h1), (w0, h0) = bbox_um(g1), bbox_um(g0)
    assert abs(h1 - h0) < 0.01, (h1, h0)
    from arquel.spec import load_spec
    assert w1 * h1 * 1e-6 <= load_spec(os.path.join(ROOT, "designs", "lna_nc", "spec.yaml")).rows["area"].limit, (w1, h1)
    ok, log = lvs(g1, with_nl)
    assert ok, log[-4000:]


@needs_kit
def test_fault_nostabcap_caught_by_lvs():
    """The stabiliser's MIM left out of the layout (`make faults` also extracts it: mu < 1)."""
    nl = sized_netlist("nostabcap_nl", **STAB)
    assert lvs_verdict(build("nostabcap", "lna_nostabcap.patch", netlist=nl), nl) == "mismatch"


@needs_kit
def test_fault_spacing_caught_by_drc():
    gds = build("spacing", "lna_spacing.patch")
    _make("drc", gds)
    run_dir = os.path.join(os.path.dirname(gds), "drc")
    reports = sorted(f for f in os.listdir(run_dir) if f.endswith("_full.lyrdb"))
    rep = R.drc_markers(os.path.join(run_dir, reports[0]) if reports else None)
    assert rep.ok, rep.error
    assert int(rep.items.get("Act.b", 0)) > 0, rep.items


@needs_kit
def test_fault_ringgap_caught_by_guard_check():
    """A guard ring with a gap cut through it is not closed: the guard check must fail."""
    _, out = guard(build("ringgap", "lna_ringgap.patch"))
    _assert_ring_fails(out)


@needs_kit
def test_clean_layout_q1_q2_common_centroid(clean_gds):
    rc, out = centroid(clean_gds)
    assert rc == 0, out
    off = offsets(out)
    assert set(off) == {"Q1*", "P1*", "PB"}, out
    assert max(abs(off["Q1*"][0]), abs(off["Q1*"][1])) <= 0.5, out


@needs_kit
def test_clean_layout_p1_p2_common_centroid(clean_gds):
    """The P1/P2 mirror units share their centroid; the reference PB is within one pitch of it."""
    rc, out = centroid(clean_gds)
    assert rc == 0, out
    off = offsets(out)
    assert max(abs(off["P1*"][0]), abs(off["P1*"][1])) <= 0.5 and off["P1*"][2], out
    assert max(abs(off["PB"][0]), abs(off["PB"][1])) <= 1.41 and off["PB"][2], out  # one 1.40 um pitch
    assert re.search(r"P1\* vs P2\*: 3 vs 7 units", out), out


@needs_kit
def test_fault_nocentroid_caught_by_centroid_check():
    """Q1 and Q2 units in two groups (the earlier placement): the centroids sit tens of um apart."""
    _, out = centroid(build("nocentroid", "lna_nocentroid.patch"))
    assert R.centroid_verdict(out).items.get("Q1* vs Q2*", "").startswith("FAIL"), out
    off = offsets(out)
    assert abs(off["Q1*"][0]) > 10.0, out


@needs_kit
def test_fault_nopcentroid_caught_by_centroid_check():
    """P1 units, then PB, then P2 units in one run (grouped): P1's centroid sits units away."""
    _, out = centroid(build("nopcentroid", "lna_nopcentroid.patch"))
    assert R.centroid_verdict(out).items.get("P1* vs P2*", "").startswith("FAIL"), out
    off = offsets(out)
    assert not off["P1*"][2] and abs(off["P1*"][0]) > 3.0, out
    assert off["Q1*"][2], out   # only the mirror is disturbed


@needs_kit
@pytest.mark.parametrize("name,over", [
    ("mirror_max_stab", {"mp1": 6, "mp2": 16, "rs_w": "12u", "cs_w": "20u"}),
    ("mirror_one_odd", {"mp1": 1, "mp2": 3}),
])
def test_mirror_array_other_sizings_sign_off(name, over):
    """The mirror array follows the sizing: the largest mp1/mp2 with the input stabiliser at the
    top of its search bounds, and mp1 1 with mp2 odd (two interior dummies): DRC clean, LVS match,
    centroids within limits."""
    nl = sized_netlist(name, **over)
    gds = build(name, netlist=nl)
    rc, out = centroid(gds)
    assert rc == 0, out
    assert re.search(r"P1\* vs P2\*: %d vs %d units" % (over["mp1"], over["mp2"]), out), out
    per = drc(gds)
    assert per == {}, "DRC markers with %s: %s" % (over, per)
    ok, log = lvs(gds, nl)
    assert ok, log[-4000:]


@needs_kit
def test_mirror_array_odd_sum_other_unit():
    """mp1 + mp2 odd (PB one unit beside the centre, an interior dummy opposite) with another unit
    size (wp 10u, lp 0.6u: a 1.55 um pitch): P1/P2 exact, PB within one pitch."""
    over = {"mp1": 2, "mp2": 5, "wp": "10u", "lp": "0.6u"}
    gds = build("mirror_odd_sum", netlist=sized_netlist("mirror_odd_sum", **over))
    rc, out = centroid(gds)
    assert rc == 0, out
    off = offsets(out)
    assert off["P1*"] == (0.0, 0.0, True), out
    assert 1.0 < abs(off["PB"][0]) <= 1.56 and off["PB"][2], out


@needs_kit
def test_klayout_wrapper_private_tmpdir(tmp_path):
    """mk/klayout.sh gives each klayout its own TMPDIR (the kit's PCell library writes and deletes
    $TMPDIR/<module>_pre.py while loading: two layouts sharing one /tmp lose PCells) and removes
    it afterwards; the kit's PCells still load through it."""
    script = tmp_path / "tmp.py"
    script.write_text("import tempfile, pya\n"
                      "print('TMP', tempfile.gettempdir())\n"
                      "print('PCELL', pya.Library.library_by_name('SG13_dev') is not None)\n")
    procs = [subprocess.Popen([os.path.join(ROOT, "mk", "klayout.sh"), "-zz", "-r", str(script)],
                              env=dict(os.environ, KLAYOUT_PATH=KIT, TMPDIR=str(tmp_path)),
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) for _ in range(4)]
    outs = [p.communicate()[0] for p in procs]
    assert all(p.returncode == 0 for p in procs), outs
    tmps = [re.search(r"^TMP (\S+)$", o, re.M).group(1) for o in outs]
    assert len(set(tmps)) == 4, tmps
    assert all(os.path.dirname(t) == str(tmp_path) and not os.path.exists(t) for t in tmps), tmps
    assert all(re.search(r"^PCELL True$", o, re.M) for o in outs), outs
