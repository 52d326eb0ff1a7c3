"""The xschem view of lna_nc against the tool's netlist (`arquel xschem`), and planted faults.

The view draws the input stabiliser (XRS/XCS, sizing keys rs_w and cs_w). Which sizing it is held
equal to is mk/xschem.mk's rule (`make xschem-sizing`, read here, not restated): the committed
designs/lna_nc/sizing.yaml once it carries rs_w, until then tests/cases/lna_nc_stab_sizing.yaml
(the committed values plus rs_w, cs_w). The planted faults and the resize use the case file.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest
import yaml

from arquel.cli import main
from arquel.corners import lib_lines
from arquel.netlist import load_sizing, parse_subckt, render_netlist
from arquel.runner import pdk_paths
from arquel.xschem import Difference, XschemError, check_design, compare, evaluate, netlist_schematic

from conftest import require_tools
from spice_util import planted_schematic, run_deck

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "lna_nc"
SCH = DESIGN / "xschem" / "lna_nc.sch"
CASE = ROOT / "tests" / "cases" / "lna_nc_stab_sizing.yaml"
DEVICES = 51   #: Q1 4, Q2 4, Q3, P1, P2, RF, stabiliser 2, bias 4, coupling 4, RC3/CC3/RE, trim 18, CD, mirror dummies, power-down 6


def view_sizing(lna: Path | None = None) -> Path:
    """The sizing `make xschem` compares the view with (mk/xschem.mk's rule, `make xschem-sizing`),
    for the design folder *lna* (default designs/lna_nc). The caller's XSCHEM_SIZING and make
    flags are left out, so the rule itself answers."""
    env = {k: v for k, v in os.environ.items() if k not in ("XSCHEM_SIZING", "MAKEFLAGS", "MFLAGS")}
    args = ["make", "-s", "--no-print-directory", "xschem-sizing"] + ([f"LNA={lna}"] if lna else [])
    r = subprocess.run(args, cwd=ROOT, env=env, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    return ROOT / r.stdout.strip().splitlines()[-1]


VIEW_SIZING = view_sizing()
#: the rule's sizing, and the case file too once the rule has moved to the committed sizing
SIZINGS = [VIEW_SIZING] + ([CASE] if VIEW_SIZING != CASE else [])

# a missing xschem fails every test here with its name (conftest.require_tools), never skips it
pytestmark = pytest.mark.usefixtures("xschem_tool")


def _planted(tmp_path: Path, pattern: str, repl: str) -> Path:
    """A copy of the schematic (and its symbol) with exactly one match of *pattern* replaced."""
    return planted_schematic(SCH, tmp_path, pattern, repl)


def _diffs(tmp_path: Path, sch: Path | None = None, sizing: Path = CASE) -> list[Difference]:
    return check_design(DESIGN, sizing, sch, tmp_path / "out").differences


@pytest.mark.parametrize("sizing", SIZINGS, ids=lambda p: p.name)
def test_schematic_equals_tool_netlist(tmp_path, sizing):
    res = check_design(DESIGN, sizing, None, tmp_path)
    assert res.differences == []
    assert res.devices == DEVICES
    # the xschem netlist really carries the stabiliser and the expressions, not numbers; Q2 has
    # no stoppers (collectors on out, bases on in)
    text = res.netlist.read_text()
    assert re.search(r"^XRS in sn vss rppd w=\{rs_w\} l=0\.5u", text, re.M)
    assert re.search(r"^XCS sn vss cap_cmim w=\{cs_w\} l=5u", text, re.M)
    assert re.search(r"^XQ2B_1 out in vss vss npn13G2 Nx=\{nx2b/q2_units\}", text, re.M)
    assert not re.search(r"^XR[CB]2", text, re.M)
    assert re.search(r"^XQ1_3 x in vss vss npn13G2 Nx=\{nx1/q1_units\}", text, re.M)
    assert text.splitlines()[1] == ".subckt lna_nc in out vdd vss trim0 trim1 trim2 pd"
    # the power-down devices and the nets they break: RB's foot (rbs) and RT's top (rtt)
    assert re.search(r"^XSRB rbs pdb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 m=40", text, re.M)
    assert re.search(r"^XRT rtt m vss rppd", text, re.M) and re.search(r"^XRB pg rbs vss rppd", text, re.M)
    params = (tmp_path / "lna_nc.param").read_text()
    s = load_sizing(sizing)
    assert f".param rs_w={s['rs_w']}\n" in params and f".param cs_w={s['cs_w']}\n" in params
    assert f".param nx1={s['nx1']}\n" in params


def test_view_sizing_rule(tmp_path):
    """mk/xschem.mk's rule: a design whose sizing.yaml carries rs_w is compared with it, any other
    with the case file; the view's own design follows the same rule."""
    with_stab, without = tmp_path / "with", tmp_path / "without"
    for d, text in ((with_stab, CASE.read_text()),
                    (without, re.sub(r"^rs_w\s*:.*\n", "", (DESIGN / "sizing.yaml").read_text(), flags=re.M))):
        d.mkdir()
        (d / "sizing.yaml").write_text(text)
    assert view_sizing(with_stab) == with_stab / "sizing.yaml"
    assert view_sizing(without) == CASE
    assert view_sizing(tmp_path / "absent") == CASE
    committed_has_rs_w = "rs_w" in load_sizing(DESIGN / "sizing.yaml")
    assert VIEW_SIZING == (DESIGN / "sizing.yaml" if committed_has_rs_w else CASE)


def test_xschem_netlist_simulates_like_the_tool_netlist(tmp_path, monkeypatch):
    """The xschem netlist with the .param file arquel xschem writes is a working deck: same
    operating point as the tool's netlist (typ, trim code 3)."""
    require_tools(ngspice=True)
    res = check_design(DESIGN, CASE, None, tmp_path)
    (tmp_path / "tool.spice").write_text(render_netlist(DESIGN, load_sizing(CASE)))
    shutil.copy(pdk_paths()[1], tmp_path / ".spiceinit")
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    probes = {"idd": "-vdd#branch", "vx": "v(x1.x)", "vout": "v(out)", "vsn": "v(x1.sn)",
              "ve3": "v(x1.e3)", "vin": "v(in)"}
    op = {}
    for name, inc in (("tool", ".include tool.spice"),
                      ("xschem", f".include lna_nc.param\n.include {res.netlist.name}")):
        op[name] = run_deck("\n".join([
            f"* operating point of the {name} netlist", *lib_lines("typ", DESIGN / "corners.yaml"), inc,
            "X1 in out vdd 0 t0 t1 t2 0 lna_nc", "VDD vdd 0 1.5", "VT0 t0 0 1.5", "VT1 t1 0 1.5",
            "VT2 t2 0 0", ".control", "op", *(f"let {k} = {v}" for k, v in probes.items()),
            *(f"echo RESULT {k} $&{k}" for k in probes), ".endc", ".end", ""]), tmp_path)
    assert 5e-3 < op["tool"]["idd"] < 8e-3
    # the stabiliser is an RC to vss: no DC current, sn sits at the input's bias
    assert op["tool"]["vsn"] == pytest.approx(op["tool"]["vin"], abs=1e-6)
    for k in probes:
        assert op["xschem"][k] == pytest.approx(op["tool"][k], rel=1e-9), k


def test_resized_sizing_needs_no_schematic_edit(tmp_path):
    """Another sizing (as `arquel size` would write) still compares equal: no value is a hard
    number in the schematic where the sizing sets it."""
    s = load_sizing(CASE)
    s.update(nx1=8, wp="10u", mp1=5, mp2=9, rf_l="4u", rs_w="4u", cs_w="10u", nx2b=12, wt="12u", rb_l="1.2u")
    new = tmp_path / "resized.yaml"
    new.write_text(yaml.safe_dump(s))
    tool = parse_subckt(render_netlist(DESIGN, s))
    assert {d.name: d.params["Nx"] for d in tool.by_model("npn13G2")}["XQ1_0"] == "2"
    res = check_design(DESIGN, new, None, tmp_path)
    assert res.differences == []
    # read with the previous sizing, the same schematic differs where the values moved: the
    # compare sees values, so a schematic with numbers drawn in would fail after a resize
    old = compare(tool, parse_subckt(res.netlist.read_text()), load_sizing(CASE))
    assert {(d.instance, d.field) for d in old} == {
        *((f"XQ1_{i}", "param nx") for i in range(4)), *((f"XQ2B_{i}", "param nx") for i in range(2)),
        ("XRS", "param w"), ("XCS", "param w"),
        ("XPB", "param w"), ("XP1", "param w"), ("XP2", "param w"), ("XP1", "param m"), ("XP2", "param m"),
        ("XPD", "param w"),
        ("XRF", "param l"), ("XRB", "param l"),
        *((f"X{p}{k}", "param w") for p in ("PT", "PU") for k in range(3))}


def test_wrong_value_is_named(tmp_path):
    sch = _planted(tmp_path, r"(\{name=RF w=)\\\{rf_w\\\}", r"\g<1>2u")
    assert _diffs(tmp_path, sch) == [Difference("XRF", "param w", "1.5u = 1.5e-06", "2u = 2e-06")]


def test_swapped_net_is_named(tmp_path):
    """XST0 drawn mirrored top to bottom (rotation 2, flip 1): its drain and source exchange."""
    sch = _planted(tmp_path, r"^(C \{sg13g2_pr/sg13_hv_pmos\.sym\} \S+ \S+) 0 0 (\{name=ST0 )", r"\1 2 1 \2")
    assert _diffs(tmp_path, sch) == [Difference("XST0", "terminal 1 (d)", "x", "d0"),
                                     Difference("XST0", "terminal 3 (s)", "d0", "x")]


def test_missing_device_is_named(tmp_path):
    sch = _planted(tmp_path, r"^C \{sg13g2_pr/rppd\.sym\} [^{]*\{name=RS .*\n", "")
    assert _diffs(tmp_path, sch) == [Difference("XRS", "instance", "rppd present", "missing")]


def test_stabiliser_cap_on_wrong_net_is_named(tmp_path, capsys):
    """XCS's top plate wired to in instead of sn: the wire from the sn label to CS is replaced by
    an `in` label on CS's top pin, so RS keeps sn and only XCS's first terminal moves."""
    sch = _planted(tmp_path, r"^N 140 90 140 110 \{\}\n",
                   "C {lab_pin.sym} 140 110 0 0 {name=lf1 sig_type=std_logic lab=in}\n")
    assert _diffs(tmp_path, sch) == [Difference("XCS", "terminal 1 (p)", "sn", "in")]
    # the command names it the same way (exit 1: differences)
    assert main(["xschem", str(DESIGN), "--sizing", str(CASE), "--schematic", str(sch),
                 "--out", str(tmp_path / "cli")]) == 1
    out = capsys.readouterr().out
    assert "1 difference(s)" in out and "  XCS: terminal 1 (p): tool sn, schematic in\n" in out


def test_stabiliser_value_as_number_is_named(tmp_path):
    """XCS drawn with a number where the sizing sets its width (cs_w 12.8u in the case)."""
    sch = _planted(tmp_path, r"(\{name=CS w=)\\\{cs_w\\\}", r"\g<1>10u")
    assert _diffs(tmp_path, sch) == [Difference("XCS", "param w", "12.8u = 1.28e-05", "10u = 1e-05")]


def test_ideal_element_is_named(tmp_path):
    """RF drawn with xschem's ideal resistor instead of the kit's rppd: the symbol is named (a
    view may place only kit devices, pins and labels) and the rppd is missing."""
    sch = _planted(tmp_path, r"^C \{sg13g2_pr/rppd\.sym\}( [^{]*\{name=RF )", r"C {res.sym}\1")
    assert _diffs(tmp_path, sch) == [
        Difference("RF", "symbol", "a kit device or an xschem pin/label", "res.sym"),
        Difference("RF", "element", "kit devices only (X instances)", "RF x in m=1"),
        Difference("XRF", "instance", "rppd present", "missing")]


def test_sizing_without_stabiliser_differs(tmp_path):
    """A sizing without rs_w (as committed today) renders no stabiliser: both devices are named."""
    s = load_sizing(CASE)
    del s["rs_w"], s["cs_w"]
    new = tmp_path / "no_stab.yaml"
    new.write_text(yaml.safe_dump(s))
    assert _diffs(tmp_path, sizing=new) == [Difference("XRS", "instance", "missing", "rppd present"),
                                            Difference("XCS", "instance", "missing", "cap_cmim present")]


def test_cli_exit_codes(tmp_path, capsys):
    assert main(["xschem", str(DESIGN), "--sizing", str(CASE), "--out", str(tmp_path / "a")]) == 0
    assert "equal to the tool's netlist" in capsys.readouterr().out
    sch = _planted(tmp_path, r"(\{name=RF w=)\\\{rf_w\\\}", r"\g<1>2u")
    assert main(["xschem", str(DESIGN), "--sizing", str(CASE), "--schematic", str(sch),
                 "--out", str(tmp_path / "b")]) == 1
    out = capsys.readouterr().out
    assert "1 difference(s)" in out and "XRF: param w: tool 1.5u = 1.5e-06, schematic 2u = 2e-06" in out


def test_bad_sizing_names_file_field_value(tmp_path, capsys):
    bad = tmp_path / "bad.yaml"
    bad.write_text(CASE.read_text().replace("rs_w: 6u", "rs_w: 6 um"))
    assert main(["xschem", str(DESIGN), "--sizing", str(bad), "--out", str(tmp_path)]) == 2
    err = capsys.readouterr().err
    assert str(bad) in err and "'rs_w'" in err and "'6 um'" in err


def test_missing_xschem_is_a_clear_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(XschemError, match="xschem not found on PATH"):
        netlist_schematic(SCH, tmp_path)


def test_evaluate_expressions():
    s = {"nx1": 4, "q1_units": 4, "wt": "16u", "lp": "0.45u"}
    assert evaluate("{nx1/q1_units}", s) == 1.0
    assert evaluate("'2*wt'", s) == pytest.approx(32e-6, rel=1e-12)
    assert evaluate("{ (wt + 4u) / 2 }", s) == pytest.approx(10e-6, rel=1e-12)
    assert evaluate("0.45u", s) == evaluate("{lp}", s)
    assert evaluate("10meg", s) == 1e7
    with pytest.raises(ValueError, match="'rc2_w' is not a sizing variable"):
        evaluate("{rc2_w}", s)
    with pytest.raises(ValueError, match="'__import__' is not a sizing variable"):
        evaluate("{__import__('os')}", s)
    with pytest.raises(ValueError, match="not an expression"):
        evaluate("{[wt]}", s)
