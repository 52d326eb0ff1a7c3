"""RC extraction (pex/): the extracted view keeps the schematic's devices, adds R and C parasitics,
and the planted RF-short layout fault shows up in the post-layout small-signal check.

Runs the whole chain on scratch copies under build/test_pex: layout/gen_lna.py (clean, and the
generators of scratch copies with faults/lna_rfshort.patch and faults/lna_narrowe.patch applied)
-> pex/extract.sh (kpex 2.5D RC + pex/kpex2spice.py) -> arquel check --netlist.
The two extractions run side by side. Needs KLayout, the kit and the kpex venv (`make kpex-venv`,
which the fixture runs). About 1.5-3 min.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from arquel.netlist import parse_subckt
from conftest import planted
from spice_util import assert_view_keeps_devices

ROOT = Path(__file__).resolve().parent.parent
SCH = ROOT / "designs" / "lna_nc" / "lna_nc.spice"
WORK = ROOT / "build" / "test_pex"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_KLAYOUT = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "klayout"
HBTS = ("XQ1", "XQ3", "XQ2A", "XQ2B")  # name prefixes: Q1/Q2 are split into unit devices (XQ1_0 ...)

# a missing tool fails the test with its name (conftest.require_tools), never skips it
needs_tools = pytest.mark.usefixtures("pex_tools")


def _gen(out: Path, netlist: Path, patch: str = "") -> Path:
    """GDS of *netlist* in *out*, drawn by the checkout's generator or, with *patch*, by that of a
    scratch copy with the patch applied."""
    out.mkdir(parents=True, exist_ok=True)
    gds = out / "lna_nc.gds"
    root = planted("test_pex_" + out.name, patch) if patch else ROOT
    cmd = [str(ROOT / "mk" / "klayout.sh"), "-zz", "-r", str(root / "layout" / "gen_lna.py"), "-rd", f"netlist={netlist}",
           "-rd", f"out={gds}"]
    r = subprocess.run(cmd, env=dict(os.environ, KLAYOUT_PATH=str(KIT_KLAYOUT)), cwd=ROOT,
                       capture_output=True, text=True)
    assert r.returncode == 0 and gds.exists(), r.stdout + r.stderr
    return gds


def _extract_start(gds: Path, cdl: Path, netlist: Path, out: Path, *extra: str) -> subprocess.Popen:
    # the three extractions share the cores this run may use (kpex's 2.5D engine is one thread)
    nproc = max(1, len(os.sched_getaffinity(0)) // 3)
    return subprocess.Popen(["bash", str(ROOT / "pex" / "extract.sh"), str(gds), str(cdl), str(netlist),
                             str(out), *extra],
                            cwd=ROOT, env=dict(os.environ, PEX_NPROC=str(nproc)),
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def _check(netlist: Path, build: Path) -> tuple[int, dict, str]:
    js = build / "check.json"
    r = subprocess.run([str(Path(sys.executable).parent / "arquel"), "check", str(ROOT / "designs" / "lna_nc"),
                        "--netlist", str(netlist), "--corners", "typ", "--short", "--small-only",
                        "--build", str(build), "--json", str(js)],
                       cwd=ROOT, capture_output=True, text=True)
    rows = {}
    if js.exists():
        rows = {x["row"]: x for x in json.loads(js.read_text())["rows"] if x["corner"] == "typ"}
    return r.returncode, rows, r.stdout + r.stderr


@pytest.fixture(scope="module")
def runs():
    """Both extractions (clean and rfshort) of the current sized netlist, in parallel."""
    r = subprocess.run(["make", "--no-print-directory", "kpex-venv"], cwd=ROOT, capture_output=True,
                       text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    netlist = WORK / "lna_nc.spice"
    shutil.copy(SCH, netlist)  # a snapshot: others may resize the design while this runs
    cdl = WORK / "lna_nc.cdl"
    r = subprocess.run([sys.executable, str(ROOT / "layout" / "write_cdl.py"), str(netlist), str(cdl)],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    clean = _gen(WORK / "clean", netlist)
    fault = _gen(WORK / "rfshort", netlist, "lna_rfshort.patch")
    narrow = _gen(WORK / "narrowe", netlist, "lna_narrowe.patch")
    procs = {"clean": _extract_start(clean, cdl, netlist, WORK / "clean" / "pex"),
             "rfshort": _extract_start(fault, cdl, netlist, WORK / "rfshort" / "pex",
                                       "--layout-names-on-mismatch"),
             "narrowe": _extract_start(narrow, cdl, netlist, WORK / "narrowe" / "pex")}
    logs = {k: p.communicate()[0] for k, p in procs.items()}
    rcs = {k: p.returncode for k, p in procs.items()}
    return {"netlist": netlist, "cdl": cdl, "logs": logs, "rcs": rcs,
            "clean": WORK / "clean" / "pex", "rfshort": WORK / "rfshort" / "pex",
            "narrowe": WORK / "narrowe" / "pex"}


def _elements(text: str) -> tuple[list[float], list[float]]:
    body = text.split(".subckt", 1)[1].split(".ends", 1)[0]
    rs, cs = [], []
    for ln in body.splitlines():
        t = ln.split()
        if t and t[0][0] in "Rr":
            rs.append(float(t[3]))
        elif t and t[0][0] in "Cc":
            cs.append(float(t[3]))
    return rs, cs


@needs_tools
def test_extraction_keeps_schematic_devices_and_adds_parasitics(runs):
    assert runs["rcs"]["clean"] == 0, runs["logs"]["clean"]
    text = (runs["clean"] / "lna_nc_pex.spice").read_text()
    sch = parse_subckt(runs["netlist"].read_text(), "schematic")
    pex = parse_subckt(text, "pex")
    assert pex.name == "lna_nc" and pex.pins == sch.pins  # same pin order
    # the same kit devices (no parasitic element among them): the HBTs, resistors and MIM caps
    # by name, model and parameters; each MOS as its fingers XP1__f0.. (pex/kpex2spice.py)
    fingers = assert_view_keeps_devices(sch, pex)
    assert max(len(v) for v in fingers.values()) > 1  # the PMOS arrays: one instance per finger
    for h in HBTS:
        assert any(d.name == h or d.name.startswith(h + "_") for d in pex.devices), h
    # every device line in the schematic's syntax (one line, X prefix, kit model)
    for ln in text.splitlines():
        if ln[:1] in "Xx":
            assert re.match(r"^X\S+ (\S+ ){2,4}(npn13G2|rppd|cap_cmim|sg13_hv_pmos|sg13_hv_nmos)( \S+=\S+)+$",
                            ln), ln
    # parasitics: plain R and C, some of each, sane totals
    rs, cs = _elements(text)
    assert len(rs) > 0 and len(cs) > 0
    assert all(r > 0 for r in rs) and all(c > 0 for c in cs)
    ctot = sum(cs)
    assert 50e-15 < ctot < 20e-12, f"total parasitic C {ctot:.3g} F"
    rep = json.loads((runs["clean"] / "pex_report.json").read_text())
    assert rep["view"] == "schematic-names"
    assert set(rep["nets"].values()) >= {"in", "out", "vdd", "vss", "x"}
    # the signal nets carry capacitance (input and output wiring is not free)
    assert rep["c_by_net_f"].get("in", 0) > 1e-15 and rep["c_by_net_f"].get("out", 0) > 1e-15


@needs_tools
def test_rf_short_fails_postlayout(runs):
    """RF shorted in the layout: the strict mapping refuses it, the layout-named extracted view
    simulates, and the post-layout check fails (exit 2): the S11 row (the brief's row for this
    fault, `make faults`; -9.76 dB at typ, a 0.24 dB miss: the shorted feedback leaves the input
    near 50 ohm) and S21 far below the clean one.
    """
    assert runs["rcs"]["rfshort"] == 0, runs["logs"]["rfshort"]
    assert "does not match the schematic" in runs["logs"]["rfshort"]
    fault = runs["rfshort"] / "lna_nc_pex.spice"
    assert "LAYOUT-NAMED VIEW" in fault.read_text()
    # the strict conversion (what `make pex` does) fails on this layout
    red = runs["rfshort"] / "kpex" / "lna_nc__lna_nc" / "lna_nc_k25d_pex_netlist_reduced.spice"
    r = subprocess.run(["python3", str(ROOT / "pex" / "kpex2spice.py"), str(red), str(runs["netlist"]),
                        str(WORK / "strict.spice")], capture_output=True, text=True)
    assert r.returncode == 1, r.stdout + r.stderr

    rc, rows, out = _check(fault, WORK / "chk_rfshort")
    assert rc == 2, out
    assert rows["s21"]["ok"] is False, out
    assert rows["s11"]["ok"] is False, out
    assert runs["rcs"]["clean"] == 0, runs["logs"]["clean"]
    rc0, rows0, out0 = _check(runs["clean"] / "lna_nc_pex.spice", WORK / "chk_clean")
    assert rc0 in (0, 2), out0
    assert rows["s21"]["measured"] < rows0["s21"]["measured"] - 3.0, (out, out0)


@needs_tools
def test_clean_extraction_meets_rows_at_extreme_corners_with_mismatch(runs, lna_area):
    """CI's short post-layout sign-off: the extracted view at typ, slow and fast (small-signal
    rows, stability included) plus a 10-sample Monte Carlo (the kit's mismatch sections applied
    to the extracted netlist's devices), every row passing."""
    assert runs["rcs"]["clean"] == 0, runs["logs"]["clean"]
    js = WORK / "chk_corners" / "check.json"
    r = subprocess.run([str(Path(sys.executable).parent / "arquel"), "check", str(ROOT / "designs" / "lna_nc"),
                        "--source", "pex", "--netlist", str(runs["clean"] / "lna_nc_pex.spice"),
                        "--corners", "typ,slow,fast",
                        "--short", "--small-only", "--mc", "10", "--seed", "1", "--area", str(lna_area),
                        "--build", str(WORK / "chk_corners"), "--json", str(js)],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    data = json.loads(js.read_text())
    # every row passes, or fails only where UNMET.md lists it as waiting (printed, not hidden)
    by = {(x["row"], x["corner"]): x for x in data["rows"]}
    for c in ("typ", "slow", "fast"):
        for row in ("s21", "nf", "s11", "s22", "stability", "supply_current"):
            x = by[(row, c)]
            assert x["ok"] or x["waiting"], (row, c, x["measured"])
            if not x["ok"]:
                assert "(waiting: UNMET.md)" in r.stdout
    # a failing row must be one the list names; stability (issue 22) waits there no more
    assert all(x["ok"] or x["waiting"] for x in data["rows"] if x["ok"] is not None)
    assert all(by[("stability", c)]["ok"] for c in ("typ", "slow", "fast"))
    assert data["mc"]["n"] == 10 and data["mc"]["yield"] == 1.0


def _losses(view: Path, tag: str) -> tuple[int, dict, str]:
    """`arquel losses` on *view* (the committed sizing's schematic as the reference)."""
    js, md = WORK / f"losses_{tag}.json", WORK / f"losses_{tag}.md"
    r = subprocess.run([str(Path(sys.executable).parent / "arquel"), "losses", str(ROOT / "designs" / "lna_nc"),
                        "--pex", str(view), "--json", str(js), "--md", str(md),
                        "--build", str(WORK / f"losses_{tag}")],
                       cwd=ROOT, capture_output=True, text=True)
    return r.returncode, (json.loads(js.read_text()) if js.exists() else {}), r.stdout + r.stderr


@needs_tools
def test_loss_report_meets_layout_targets_and_catches_a_narrow_emitter_strap(runs):
    """Issue 20: the post-layout loss report (arquel losses) holds the extracted view's supply
    current and S21 gaps against designs/lna_nc/postlayout.yaml's targets at typ, code 3; the same
    report on the planted `narrowe` layout (faults/lna_narrowe.patch: every HBT emitter strap at
    minimum width) misses them."""
    from arquel.losses import gaps, load_plan, mark_waiting, target_rows
    plan = load_plan(ROOT / "designs" / "lna_nc")
    t = plan["targets"]
    assert runs["rcs"]["clean"] == 0, runs["logs"]["clean"]
    assert runs["rcs"]["narrowe"] == 0, runs["logs"]["narrowe"]
    rc, rep, out = _losses(runs["clean"] / "lna_nc_pex.spice", "clean")
    assert rc == 0, out
    g = gaps(rep)
    # the report is real: the schematic row, the extracted row and one row per family plus 'all'
    views = [r["view"] for r in rep["rows"]]
    assert views[:2] == ["schematic", "extracted"] and "all wiring shorted" in views, views
    assert views[-1] == "all wiring C removed" and "x wiring C removed" in views, views
    assert {"vss wiring shorted", "vdd wiring shorted", "in wiring shorted"} <= set(views), views
    # shorting every wiring resistor gives the schematic's current back (the gap is wiring)
    allx = [r for r in rep["rows"] if r["view"] == "all wiring shorted"][0]
    assert abs(allx["supply_current"] - rep["rows"][0]["supply_current"]) < 0.01 * rep["rows"][0]["supply_current"]
    # each gap meets its target, or fails where UNMET.md lists it as waiting (printed, not hidden)
    rows = {r["key"]: r for r in mark_waiting(target_rows(rep, plan, None), "lna_nc")}
    assert rows["gap_current"]["ok"] == (abs(g["supply_current_pct"]) <= t["supply_current_pct"])
    assert rows["gap_s21"]["ok"] == (g["s21_db"] <= t["s21_db"])
    for k in ("gap_current", "gap_s21", "gap_nf", "gap_s11"):
        assert rows[k]["ok"] or rows[k]["waiting"], (k, rows[k], out)
    # and they are within reach of the targets: the landed layout lost 8.2 % and 1.63 dB
    assert abs(g["supply_current_pct"]) < 2 * t["supply_current_pct"], (g, out)
    assert g["s21_db"] < 2 * t["s21_db"], (g, out)
    # mirror and emitter tables are measured (the operating point of both views)
    assert any(k.startswith("ve:XQ2") for k in rep["op"]["extracted"]), rep["op"]["extracted"].keys()
    assert any(k.startswith("vs:XP1") for k in rep["op"]["extracted"])
    # the planted narrow emitter straps: Q2's emitter resistance cuts its current and the gain
    rcf, repf, outf = _losses(runs["narrowe"] / "lna_nc_pex.spice", "narrowe")
    assert rcf == 0, outf
    gf = gaps(repf)
    assert abs(gf["supply_current_pct"]) > t["supply_current_pct"] and gf["s21_db"] > t["s21_db"], (gf, outf)
    assert gf["s21_db"] > g["s21_db"] + 0.1, (gf, g)
    assert abs(gf["supply_current_pct"]) > abs(g["supply_current_pct"]) + 0.5, (gf, g)


@needs_tools
def test_kpex_speed_patches_clip_as_kpex_does():
    """pex/kpex_rc.py's speed patch of kpex's capacitance distribution gives every Voronoi cell
    kpex's own area (within 1e-9 of the whole) on random areas and sites; a clipping that leaves
    each site's nearest neighbour out (faults/kpex_nearest_left_out.patch, in a scratch copy) is
    caught, so the comparison can fail."""
    r = subprocess.run(["make", "--no-print-directory", "kpex-venv"], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    py = str(ROOT / "build" / "kpex-venv" / "bin" / "python")
    r = subprocess.run([py, str(ROOT / "pex" / "kpex_rc.py"), "--selfcheck", "200"], cwd=ROOT,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    m = re.search(r"(\d+) cells: 0 differ .*largest difference (\S+) of the area", r.stdout)
    assert m and int(m.group(1)) > 1000 and float(m.group(2)) < 1e-12, r.stdout
    tree = planted("test_pex_kpex_nearest", "kpex_nearest_left_out.patch")
    r = subprocess.run([py, str(tree / "pex" / "kpex_rc.py"), "--selfcheck", "200"], cwd=tree,
                       capture_output=True, text=True)
    assert r.returncode == 1, r.stdout + r.stderr
    m = re.search(r"(\d+) cells: (\d+) differ", r.stdout)
    assert m and int(m.group(2)) > 0, r.stdout
