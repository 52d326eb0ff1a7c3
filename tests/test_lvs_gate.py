"""The LVS gate (issue 37; layout/lvs_gate.py through mk/kitcheck.mk's kit_lvs): the kit deck's
verdict and the block's interface. Real kit LVS runs on the LNA's layout: the clean pair passes;
an empty layout, a layout with one pin label removed, and a schematic whose .SUBCKT line swaps
two ports each fail; a log cut before its verdict line fails (never a pass)."""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import require_tools

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import lvs_gate  # noqa: E402

GDS = ROOT / "build" / "lna_nc" / "layout" / "lna_nc.gds"
CDL = ROOT / "build" / "lna_nc" / "layout" / "lna_nc.cdl"
IFACE = ROOT / "designs" / "lna_nc" / "interface.yaml"
EDA_PY = os.environ.get("EDA_PYTHON", os.environ.get("PYTHON_EXE", "/opt/eda/bin/python"))


def make(*args: str) -> subprocess.CompletedProcess:
    return subprocess.run(["make", "--no-print-directory", *args], cwd=ROOT, capture_output=True, text=True)


def kit_lvs(gds: Path, cdl: Path, run: Path) -> subprocess.CompletedProcess:
    return make("kit-lvs", f"LVS_GDS={gds}", f"LVS_CDL={cdl}", "LVS_TOP=lna_nc", f"LVS_RUN={run}")


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    require_tools(klayout=True, eda_python=True)
    r = make("layout", str(CDL.relative_to(ROOT)))
    assert r.returncode == 0, r.stdout + r.stderr
    run = tmp_path_factory.mktemp("lvs") / "clean"
    r = kit_lvs(GDS, CDL, run)
    assert r.returncode == 0 and "Interface: 8 pins in order" in r.stdout, r.stdout + r.stderr
    return run


def _klayout_edit(src: Path, dst: Path, code: str) -> None:
    """Write *dst* from *src* after *code* (klayout.db, `ly` the layout, `top` its top cell)."""
    prog = ("import klayout.db as db\nly = db.Layout()\nly.read(%r)\ntop = ly.top_cell()\n%s\nly.write(%r)\n"
            % (str(src), code, str(dst)))
    r = subprocess.run([EDA_PY, "-c", prog], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr


def test_empty_layout_fails(clean, tmp_path):
    gds = tmp_path / "empty.gds"
    _klayout_edit(GDS, gds, "top.clear()\nfor c in [c for c in ly.each_cell() if c.cell_index() != top.cell_index()]:\n    c.delete()")
    r = kit_lvs(gds, CDL, tmp_path / "lvs")
    assert r.returncode != 0 and "LVS: FAIL" in r.stdout and "do not match" in r.stdout, r.stdout


def test_gate_fails_an_empty_extraction_and_a_missing_pin_even_on_a_match(clean, tmp_path):
    """The deck's own verdict aside: an extracted netlist with no device, or whose .SUBCKT line
    lacks a pin or names one twice, fails the gate (the clean run's folder, edited)."""
    pins = lvs_gate.interface(IFACE)
    ext = clean / "lna_nc_extracted.cir"
    text = ext.read_text()
    for name, edit, want in (
            ("nodev", lambda t: "\n".join(ln for ln in t.splitlines() if not ln[:1] in "MQRC+"), "empty layout"),
            ("nopin", lambda t: t.replace(" trim2", "", 1), "layout pins missing: trim2"),
            ("twice", lambda t: t.replace(" trim2", " trim2 trim2", 1), "labelled twice: trim2")):
        run = tmp_path / name
        shutil.copytree(clean, run)
        (run / ext.name).write_text(edit(text))
        bad = lvs_gate.check(run, CDL, "lna_nc", pins)
        assert len(bad) == 1 and want in bad[0], (name, bad)


def test_missing_pin_label_fails(clean, tmp_path):
    """The label of pin `trim2` removed from the layout: the gate names the missing pin."""
    gds = tmp_path / "nolabel.gds"
    _klayout_edit(GDS, gds, "n = 0\nfor li in ly.layer_indexes():\n"
                            "    for s in list(top.shapes(li).each()):\n"
                            "        if s.is_text() and s.text.string == 'trim2':\n"
                            "            s.delete(); n += 1\nassert n, 'no trim2 label'")
    r = kit_lvs(gds, CDL, tmp_path / "lvs")
    assert r.returncode != 0 and "LVS: FAIL" in r.stdout and "do not match" in r.stdout, r.stdout


def test_swapped_ports_in_the_schematic_fail_on_the_interface(clean, tmp_path):
    """The deck matches pins by name, so it says match; the gate's order check fails."""
    cdl = tmp_path / "lna_nc.cdl"
    cdl.write_text(CDL.read_text().replace(".SUBCKT lna_nc in out ", ".SUBCKT lna_nc out in ", 1))
    r = kit_lvs(GDS, cdl, tmp_path / "lvs")
    assert r.returncode != 0, r.stdout
    assert "Congratulations! Netlists match." in (tmp_path / "lvs" / "run_lvs.log").read_text()
    assert "schematic port order" in r.stdout, r.stdout


def test_a_log_without_its_verdict_fails(clean, tmp_path):
    """The clean run's folder with its log cut before the verdict, and with no log at all."""
    run = tmp_path / "cut"
    shutil.copytree(clean, run)
    log = run / "run_lvs.log"
    text = log.read_text()
    log.write_text(text[:text.index("Starting SG13G2 LVS Comparison")])
    assert lvs_gate.check(clean, CDL, "lna_nc", lvs_gate.interface(IFACE)) == []
    bad = lvs_gate.check(run, CDL, "lna_nc", lvs_gate.interface(IFACE))
    assert len(bad) == 1 and bad[0].startswith("no verdict"), bad
    log.unlink()
    assert any("missing" in b for b in lvs_gate.check(run, CDL, "lna_nc", lvs_gate.interface(IFACE)))
    assert lvs_gate.main([str(run), "--cdl", str(CDL), "--topcell", "lna_nc", "--interface", str(IFACE)]) == 1


def test_interface_file_unparsed_is_an_error(tmp_path):
    bad = tmp_path / "interface.yaml"
    bad.write_text("pins: in, out\n")
    with pytest.raises(ValueError, match="pins"):
        lvs_gate.interface(bad)
    assert lvs_gate.main([str(tmp_path), "--cdl", str(CDL), "--topcell", "lna_nc", "--interface", str(bad)]) == 2


def test_every_block_declares_the_interface_its_template_and_benches_use():
    """Each block's interface.yaml names the template's .subckt pins in order; the LNA's benches
    connect the DUT positionally on runner.DUT_NETS, one net per pin."""
    from arquel.netlist import parse_subckt
    from arquel.runner import DUT_NETS
    for b in ("lna_nc", "bypass_sw", "mixer_iq"):
        pins = lvs_gate.interface(ROOT / "designs" / b / "interface.yaml")
        assert parse_subckt((ROOT / "designs" / b / f"{b}.spice").read_text()).pins == pins, b
    assert len(DUT_NETS) == len(lvs_gate.interface(IFACE))
