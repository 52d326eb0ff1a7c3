"""Extraction of bypass_sw (pex/extract.sh with the cell and pins from the schematic, lv NMOS
fingers combined back into the schematic's devices) and its post-layout small-signal rows at typ.

Runs the chain on a scratch copy under build/bypass_sw/test_pex: layout/gen_switch.py ->
layout/write_cdl.py -> pex/extract.sh -> arquel.switch.smallsig on the extracted view. Needs
KLayout, the kit and the kpex venv (`make kpex-venv`, which the fixture runs). About 1 min.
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

from arquel import switch as S
from arquel.corners import load_corners
from arquel.netlist import load_sizing, parse_subckt
from arquel.spec import load_spec
from spice_util import assert_view_keeps_devices

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "bypass_sw"
SCH = DESIGN / "bypass_sw.spice"
WORK = ROOT / "build" / "bypass_sw" / "test_pex"
KIT_KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"

pytestmark = pytest.mark.usefixtures("pex_tools")


def _run(cmd: list[str], **kw) -> subprocess.CompletedProcess:
    r = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, **kw)
    assert r.returncode == 0, f"{' '.join(cmd)}:\n{r.stdout[-2000:]}{r.stderr[-2000:]}"
    return r


@pytest.fixture(scope="module")
def extracted() -> Path:
    _run(["make", "--no-print-directory", "kpex-venv"])
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    netlist = WORK / "bypass_sw.spice"
    shutil.copy(SCH, netlist)  # a snapshot: the design may be resized while this runs
    gds, cdl = WORK / "bypass_sw.gds", WORK / "bypass_sw.cdl"
    _run([str(ROOT / "mk" / "klayout.sh"), "-zz", "-r", str(ROOT / "layout" / "gen_switch.py"), "-rd", f"netlist={netlist}",
          "-rd", f"out={gds}"], env=dict(os.environ, KLAYOUT_PATH=str(KIT_KLAYOUT)))
    _run([sys.executable, str(ROOT / "layout" / "write_cdl.py"), str(netlist), str(cdl)])
    _run(["bash", str(ROOT / "pex" / "extract.sh"), str(gds), str(cdl), str(netlist), str(WORK / "pex")],
         env=dict(os.environ, PEX_NPROC="2"))
    return WORK / "pex" / "bypass_sw_pex.spice"


def test_extracted_view_keeps_the_schematic_devices(extracted):
    sch, pex = parse_subckt(SCH.read_text()), parse_subckt(extracted.read_text())
    assert pex.name == "bypass_sw" and pex.pins == sch.pins == ["rfin", "rfout", "en", "vdd", "vss"]
    # each series device as its 28 fingers (XS1__f0..), each on its own nodes of its terminal's net
    fingers = assert_view_keeps_devices(sch, pex)
    by_name = {d.name: d for d in sch.devices}
    for d in pex.devices:
        for t, n in d.nodes.items():
            assert n.split("__")[0] == by_name[d.name.split("__f")[0]].nodes[t], (d.name, t, n)
    assert len({f.nodes["s"] for f in fingers["XS1"]}) > 1  # no merge of the fingers' sources
    rep = json.loads((extracted.parent / "pex_report.json").read_text())
    assert rep["view"] == "schematic-names" and rep["n_schematic_devices"] == 9
    assert rep["n_devices"] == len(pex.devices)
    assert rep["n_r"] > 100 and 50e-15 < rep["c_total_f"] < 400e-15
    assert len(rep["devices"]["XS1"]) == 28 and rep["devices"]["XSH"] == ["XSH__f0"]
    assert rep["devices"]["XRG1"] == ["XRG1"]


def test_mid_wiring_stays_short(extracted):
    """mid is every switch device's source, so it stays in one channel track: the wire from XS1
    to XS2 is a few ohm (with mid on XS2's drain it crossed the row through a trunk: 36 ohm)."""
    r = _run([sys.executable, str(ROOT / "pex" / "rnet_report.py"), str(extracted), "--nets", "mid,rfin,rfout",
              "--top", "1000"])
    rows = {m.group(2): float(m.group(1)) for m in re.finditer(r"^\s*([\d.]+)\s+\w+\s+(\S+)", r.stdout, re.M)}
    # XS2.s: the device's terminal, its 28 fingers' nodes tied (what a merged view measured)
    assert rows["XS2.s"] < 6.0 and rows["XS1.d"] < 3.0 and rows["XS2.d"] < 3.0, rows
    # each finger on its own: its stripe's vias and the track along the row add a few ohm
    # (3.0-5.2 ohm to the rfin pin, 5.1-6.0 ohm from XS1 to XS2's fingers, 2026-12-16)
    per_finger = {k: v for k, v in rows.items() if re.match(r"XS[12]__f\d+\.[ds]$", k)}
    assert len(per_finger) == 4 * 28, sorted(per_finger)
    assert all(v < 8.0 for v in per_finger.values()), per_finger
    assert max(v for k, v in per_finger.items() if k.startswith("XS1") and k.endswith(".d")) > rows["XS1.d"]


def test_postlayout_bypass_rows_at_typ(extracted):
    spec, typ = load_spec(DESIGN), load_corners(DESIGN).corner("typ")
    cand = dict(load_sizing(DESIGN / "sizing.yaml"))
    sch = S.smallsig(DESIGN, typ, [cand], WORK / "sch", spec)[0]
    pex = S.smallsig(DESIGN, typ, [cand], WORK / "pexsim", spec, netlist_text=extracted.read_text())[0]
    for row in ("il", "s11_bypass", "s22_bypass", "supply_current"):
        assert spec.check(row, pex[row])[0], (row, pex[row])
    # the wiring costs loss and match, and not more than its resistance can explain (~6 ohm, 0.6 dB)
    assert 0.2 < pex["il"] - sch["il"] < 0.9, (sch["il"], pex["il"])
    assert pex["s11_bypass"] > sch["s11_bypass"]
    assert pex["violations"] == []
