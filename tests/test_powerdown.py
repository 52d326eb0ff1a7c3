"""The LNA's power-down pin (issue 16): the row at typ, its planted faults, and the pin list the
same everywhere (template, benches, probes, CDL, xschem symbol)."""
from __future__ import annotations

import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from arquel import benches as B
from arquel.check import code_bits
from arquel.corners import load_corners
from arquel.netlist import load_sizing, parse_subckt, render_netlist
from arquel.runner import DUT_NETS, render_bench
from arquel.spec import load_spec

from conftest import in_copy, planted, require_tools

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "lna_nc"
PINS = ["in", "out", "vdd", "vss", "trim0", "trim1", "trim2", "pd"]


def arquel(*args: str) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "arquel.cli", *args], cwd=ROOT, capture_output=True, text=True)


def _row(js: Path, row: str, corner: str = "typ") -> dict:
    return [x for x in json.loads(js.read_text())["rows"] if x["row"] == row and x["corner"] == corner][0]


def test_pd_is_the_last_pin_everywhere():
    """Template, committed netlist, CDL, the xschem symbol and the benches' DUT line agree."""
    sys.path.insert(0, str(ROOT / "layout"))
    import spice_parse
    import write_cdl
    tmpl = parse_subckt(render_netlist(DESIGN, load_sizing(DESIGN / "sizing.yaml")))
    assert tmpl.pins == PINS
    assert parse_subckt((DESIGN / "lna_nc.spice").read_text()).pins == PINS
    cdl = write_cdl.cdl_lines(spice_parse.parse(str(DESIGN / "lna_nc.spice")))
    assert cdl[1] == ".SUBCKT lna_nc " + " ".join(PINS)
    sym = (DESIGN / "xschem" / "lna_nc.sym").read_text()
    order = sorted(re.findall(r"name=(\w+) dir=\w+ sim_pinnumber=(\d+)", sym), key=lambda t: int(t[1]))
    assert [n for n, _ in order] == PINS
    # the deck's nets on those pins: pd on net pd, driven low (enabled) unless a bench sets it
    assert len(DUT_NETS) == len(PINS) and DUT_NETS[-1] == "pd"
    cs = load_corners(DESIGN / "corners.yaml")
    s = load_sizing(DESIGN / "sizing.yaml")
    deck = render_bench("smallsig", DESIGN, cs.corner("typ"), [dict(s, **code_bits(3))], rs=50, rl=50,
                        stab_lo=f"{load_spec(DESIGN).rows['stability'].band[0] * 1e9:g}",
                        stab_hi=f"{load_spec(DESIGN).rows['stability'].band[1] * 1e9:g}",
                        cblock="100p", ppd=10, fstart=1e8, fstop=6e9)
    assert re.search(r"^X1 in out vdd 0 t0 t1 t2 pd lna_nc$", deck, re.M)
    assert re.search(r"^VPD pd 0 dc 0(\.0)?$", deck, re.M)
    assert "VPD pd 0 dc 0" in (ROOT / "benches" / "sw_lna.cir.j2").read_text()


def test_powerdown_row_at_typ(tmp_path, lna_area):
    """arquel check prints the row and its figures: nA-level current (limit 50 uA), ports held
    to 0 V by the bypass switch's 21 kohm, every trim code, no HBT DC violation."""
    require_tools(ngspice=True)
    js = tmp_path / "c.json"
    r = arquel("check", str(DESIGN), "--corners", "typ", "--short", "--small-only", "--json", str(js),
               "--area", str(lna_area), "--build", str(tmp_path / "b"))
    assert re.search(r"^powerdown_current <= 50 uA \(issue 16\)\s+0.05 mA typ .*PASS$", r.stdout, re.M), r.stdout
    row = _row(js, "powerdown_current")
    assert row["ok"] and 0 < row["measured"] < 1e-4        # < 0.1 uA, measured ~0.2 nA at typ
    pd = json.loads(js.read_text())["corners"][0]["powerdown"]
    assert max(abs(v) for v in pd["hold"]["vin"] + pd["hold"]["vout"]) < 1e-3
    assert 0 <= pd["float"]["vin"][0] <= pd["float"]["vin"][1] < 1.5
    assert pd["pd_low"]["idd_ma"] < 1e-4                   # pd at the switch's 1.2 V also turns it off
    assert not pd["violations"]
    # the enabled block is untouched by the pd pin's devices beyond their on-resistance
    cur = _row(js, "supply_current")["measured"]
    assert 6.0 < cur < 7.0


def test_pd_tied_low_in_the_bench_fails_the_row(tmp_path, lna_area):
    """Planted fault (faults/bench_pd_low.patch, in a scratch copy): the power-down bench drives
    pd low (enabled): `arquel check` of that copy measures the full supply current and prints the
    powerdown_current row FAIL (exit 2)."""
    require_tools(ngspice=True)
    tree = planted("test_powerdown_pd_low", "bench_pd_low.patch")
    js = tmp_path / "c.json"
    r = in_copy(tree, [sys.executable, "-m", "arquel.cli", "check", "designs/lna_nc", "--corners", "typ", "--short",
                       "--small-only", "--area", lna_area, "--json", js, "--build", tmp_path / "b"])
    assert r.returncode == 2, r.stdout + r.stderr
    assert re.search(r"^powerdown_current .*FAIL$", r.stdout, re.M), r.stdout
    assert _row(js, "powerdown_current")["measured"] > 6.0   # mA: the enabled block's current


def test_reference_switch_bypassed_fails_the_row(tmp_path):
    """Planted fault: XSRB removed and RB's foot on vss: powered down, RB still draws ~1.5 V/RB
    (the mirror gates are pulled to vdd): the row fails and arquel check exits 2."""
    require_tools(ngspice=True)
    text = (DESIGN / "lna_nc.spice").read_text()
    bad = re.sub(r"^XSRB .*\n", "", text, flags=re.M).replace("XRB pg rbs vss rppd", "XRB pg vss vss rppd")
    assert bad != text and not re.search(r"^XSRB ", bad, re.M)
    p = tmp_path / "nosrb.spice"
    p.write_text(bad)
    js = tmp_path / "c.json"
    r = arquel("check", str(DESIGN), "--corners", "typ", "--short", "--small-only", "--netlist", str(p),
               "--json", str(js), "--build", str(tmp_path / "b"))
    assert r.returncode == 2, r.stdout + r.stderr
    assert re.search(r"^powerdown_current .*FAIL$", r.stdout, re.M), r.stdout
    assert _row(js, "powerdown_current")["measured"] > 1.0   # mA


@pytest.mark.parametrize("corner", ["slow", "fast"])
def test_powerdown_extreme_corners_hot(tmp_path, corner):
    """Leakage grows with temperature: the worst corners at 85 C stay far inside 50 uA."""
    require_tools(ngspice=True)
    import dataclasses
    cs = load_corners(DESIGN / "corners.yaml")
    s = load_sizing(DESIGN / "sizing.yaml")
    c = dataclasses.replace(cs.corner(corner), temp_c=85.0)
    r, _ = B.powerdown(DESIGN, c, [dict(s, **code_bits(k)) for k in (0, 7)], tmp_path, B.SHORT,
                       render_netlist(DESIGN, s, symbolic=True))
    assert all("error" not in x for x in r), r
    assert max(x["idd_ma"] for x in r) < 1e-3    # < 1 uA (measured 7.4 nA at fast/85 C)
