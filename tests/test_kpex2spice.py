"""pex/kpex2spice.py on a small kpex-style netlist written here: every MOS finger becomes its own
instance ``<device>__f<k>`` on its own nodes (no merge of the fingers' terminals), with kpex's
as/ad/ps/pd; rppd and npn13G2 stay one kit device each, as in the schematic; a layout whose
fingers have another width fails naming the device. Also the consumers of the view's names:
pex/rnet_report.py (per finger, and per device with its fingers tied) and the rating check
(a device's fingers count once). No tools needed; well under a second.
"""
from __future__ import annotations

import importlib.util
import sys
from pathlib import Path

import pytest

from arquel import measure as M
from arquel.netlist import Device, parse_subckt, spice_value

ROOT = Path(__file__).resolve().parent.parent


def _load(name: str):
    spec = importlib.util.spec_from_file_location(name, ROOT / "pex" / f"{name}.py")
    mod = importlib.util.module_from_spec(spec)
    sys.modules[name] = mod
    spec.loader.exec_module(mod)
    return mod


K = _load("kpex2spice")
RNET = _load("rnet_report")

#: the schematic: a 2-finger PMOS (W = w*m = 4u in two 2u fingers), its gate behind an rppd, an HBT
SCH = """\
* blk: test block
.subckt blk in out vdd vss
XP1 out g vdd vdd sg13_hv_pmos w=4u l=0.45u ng=2 m=1
XR1 g vss vss rppd w=1u l=10u b=0 m=1
XQ1 out in vss vss npn13G2 Nx=1
.ends blk
"""

#: kpex's view of the layout (its pin order, its own device names and numbers, one node per
#: finger terminal). The two fingers share their drain diffusion (out.P1.pSD); their sources
#: are apart (vdd.P0.pSD, vdd.P2.pSD). kpex names X$1's source-net terminal its drain (fingers
#: alternate), so its as/ad and ps/pd belong to the other terminal in the view. X$2 is written
#: first: the finger order is kpex's device number, not the line order.
KPEX = """\
*** NGSPICE file created by KLayout-PEX (test)
.SUBCKT blk vdd out in vss
X$2 out.P1.pSD \\$3.P1.GatPoly vdd.P2.pSD vdd sg13_hv_pmos w={w2} l=4.5e-07
+ as=6.8e-13 ad=3.8e-13 ps=4.68e-06 pd=2.38e-06
X$1 vdd.P0.pSD \\$3.P0.GatPoly out.P1.pSD vdd sg13_hv_pmos w={w1} l=4.5e-07
+ as=3.8e-13 ad=6.8e-13 ps=2.38e-06 pd=4.68e-06
X$3 \\$3 vss.P3.GatPoly vss rppd w=1e-06 l=1e-05 ps=0 b=0 m=1
X$4 out.P2.Metal1 in vss.P4.Metal1 vss.P5.Metal1 npn13G2 le=9e-07 we=7e-08
+ Nx=1 m=1
Rred_1 vdd.P0.pSD vdd.P1.Metal1 0.5
Rred_2 vdd.P1.Metal1 vdd.P2.pSD 0.5
Rred_3 vdd.P0.pSD vdd.P2.pSD 1.5
Rred_4 vdd.P1.Metal1 vdd 0.2
Rred_5 out.P1.pSD out 0.3
Rred_6 out.P2.Metal1 out 0.4
Rred_7 \\$3.P0.GatPoly \\$3 5
Rred_8 \\$3.P1.GatPoly \\$3.P0.GatPoly 2
Rred_9 vss.P3.GatPoly vss 0.2
Rred_10 vss.P4.Metal1 vss 0.1
Rred_11 vss.P5.Metal1 vss 0
Cred_1 out.P1.pSD vss 2f
Cred_2 \\$3.P0.GatPoly vss 0.5f
Cred_3 vdd.P0.pSD vdd.P2.pSD 0.3f
Cred_4 out vss 1f
Cred_5 out vss 1.5f
.ENDS blk
"""


def kpex(w1: str = "2e-06", w2: str = "2e-06") -> str:
    return KPEX.format(w1=w1, w2=w2)


@pytest.fixture(scope="module")
def view():
    text, rep = K.convert(kpex(), SCH)
    return text, rep, parse_subckt(text, "view")


def _elements(text: str, kind: str) -> list[tuple[str, str, float]]:
    return [(t[1], t[2], spice_value(t[3])) for t in (ln.split() for ln in text.splitlines())
            if t and t[0][0] == kind]


def test_fingers_are_instances_on_their_own_nodes(view):
    text, rep, sub = view
    assert sub.name == "blk" and sub.pins == ["in", "out", "vdd", "vss"]  # the schematic's pin order
    fingers = [d for d in sub.devices if d.model == "sg13_hv_pmos"]
    assert [d.name for d in fingers] == ["XP1__f0", "XP1__f1"]  # kpex number order: X$1, X$2
    f0, f1 = fingers
    # the shared drain is one node, the sources two (no union of the fingers' nodes)
    assert f0.nodes["d"] == f1.nodes["d"] == "out__P1_pSD"
    assert (f0.nodes["s"], f1.nodes["s"]) == ("vdd__P0_pSD", "vdd__P2_pSD")
    assert (f0.nodes["g"], f1.nodes["g"]) == ("g__P0_GatPoly", "g__P1_GatPoly")
    assert f0.nodes["b"] == f1.nodes["b"] == "vdd"
    # widths add up to the schematic's w*m; L and the other schematic parameters kept
    assert sum(spice_value(d.params["w"]) for d in fingers) == pytest.approx(4e-6, rel=1e-12)
    for d in fingers:
        assert spice_value(d.params["w"]) == pytest.approx(2e-6, rel=1e-12)
        assert (d.params["l"], d.params["ng"], d.params["m"]) == ("0.45u", "1", "1")
        # kpex's geometry; X$1's was written for its swapped terminals, so it is swapped back:
        # both fingers see half the shared drain (0.38 pm2 of 2 um x 0.19 um) and a whole source
        assert spice_value(d.params["as"]) == pytest.approx(6.8e-13, rel=1e-9)
        assert spice_value(d.params["ad"]) == pytest.approx(3.8e-13, rel=1e-9)
        assert spice_value(d.params["ps"]) == pytest.approx(4.68e-6, rel=1e-9)
        assert spice_value(d.params["pd"]) == pytest.approx(2.38e-6, rel=1e-9)
    assert rep["devices"] == {"XP1": ["XP1__f0", "XP1__f1"], "XR1": ["XR1"], "XQ1": ["XQ1"]}
    assert rep["kpex_devices"]["XP1__f0"] == ["X$1"] and rep["kpex_devices"]["XP1__f1"] == ["X$2"]
    assert rep["n_devices"] == 4 and rep["n_schematic_devices"] == 3
    assert rep["nets"] == {"$3": "g", "in": "in", "out": "out", "vdd": "vdd", "vss": "vss"}


def test_non_mos_devices_stay_as_in_the_schematic(view):
    text, _, sub = view
    by = {d.name: d for d in sub.devices}
    assert (by["XR1"].model, by["XR1"].nodes, by["XR1"].params) == \
           ("rppd", {"a": "g", "b": "vss__P3_GatPoly", "sub": "vss"}, {"w": "1u", "l": "10u", "b": "0", "m": "1"})
    # the zero-ohm resistor still joins the HBT's substrate node to vss
    assert (by["XQ1"].model, by["XQ1"].nodes, by["XQ1"].params) == \
           ("npn13G2", {"c": "out__P2_Metal1", "b": "in", "e": "vss__P4_Metal1", "sub": "vss"}, {"Nx": "1"})
    assert "XR1 g vss__P3_GatPoly vss rppd w=1u l=10u b=0 m=1" in text.splitlines()


def test_wiring_between_the_fingers_is_kept(view):
    text, rep, _ = view
    rs = {frozenset((a, b)): r for a, b, r in _elements(text, "R")}
    # the 1.5 ohm strap between the two sources: a merge of the fingers' sources dropped it
    assert rs[frozenset(("vdd__P0_pSD", "vdd__P2_pSD"))] == pytest.approx(1.5)
    assert rs[frozenset(("vdd__P0_pSD", "vdd__P1_Metal1"))] == pytest.approx(0.5)
    assert rs[frozenset(("g__P1_GatPoly", "g__P0_GatPoly"))] == pytest.approx(2.0)
    # 10 resistors (the zero-ohm one is a union), 5 capacitors with the parallel pair summed
    assert rep["n_r"] == 10 and len(rs) == 10
    cs = {frozenset((a, b)): c for a, b, c in _elements(text, "C")}
    assert cs[frozenset(("out", "vss"))] == pytest.approx(2.5e-15)
    assert cs[frozenset(("vdd__P0_pSD", "vdd__P2_pSD"))] == pytest.approx(0.3e-15)
    assert rep["c_total_f"] == pytest.approx(5.3e-15)


def test_wrong_finger_width_fails_naming_the_device(capsys, tmp_path):
    # same total W (4u) in fingers of 1.5u and 2.5u: the per-finger view would simulate other
    # devices, so the conversion stops and names the schematic device and the kpex fingers
    with pytest.raises(K.PexError, match=r"XP1: fingers of w/ng = 2u expected \(2 of them\).*"
                                        r"X\$1 w=1\.5u.*X\$2 w=2\.5u"):
        K.convert(kpex("1.5e-06", "2.5e-06"), SCH)
    # another total W (2u + 3u): the census names the schematic device and the layout fingers
    with pytest.raises(K.PexError, match=r"schematic XP1 \(sg13_hv_pmos W=4u .*layout sg13_hv_pmos W=5u "
                                        r"\(X\$1 w=2u, X\$2 w=3u\)"):
        K.convert(kpex("2e-06", "3e-06"), SCH)
    # the command line: exit 1 with the message; with --layout-names-on-mismatch the
    # layout-named view (every finger by its kpex id) instead
    kp, sch, out = tmp_path / "k.spice", tmp_path / "s.spice", tmp_path / "v.spice"
    kp.write_text(kpex("1.5e-06", "2.5e-06"))
    sch.write_text(SCH)
    assert K.main([str(kp), str(sch), str(out)]) == 1
    assert "XP1: fingers of w/ng = 2u" in capsys.readouterr().err and not out.exists()
    assert K.main([str(kp), str(sch), str(out), "--layout-names-on-mismatch"]) == 0
    lv = parse_subckt(out.read_text(), "layout view")
    assert sorted((d.name, d.params["w"]) for d in lv.devices if d.model == "sg13_hv_pmos") == \
           [("XMP_1", "1.5e-06"), ("XMP_2", "2.5e-06")]


def test_rnet_report_lists_fingers_and_the_device(view):
    rows = {(net, term): r for r, net, term, _ in RNET.report(view[0])}
    # each source to the vdd pin: 0.5 || (1.5 + 0.5) then 0.2 = 0.6 ohm; with the two tied
    # (the figure of the merged view): 0.5 || 0.5 then 0.2 = 0.45 ohm
    assert rows[("vdd", "XP1__f0.s")] == pytest.approx(0.6, abs=1e-4)
    assert rows[("vdd", "XP1__f1.s")] == pytest.approx(0.6, abs=1e-4)
    assert rows[("vdd", "XP1.s")] == pytest.approx(0.45, abs=1e-4)
    assert rows[("out", "XP1.d")] == pytest.approx(0.3, abs=1e-4)
    # g is no pin: its reference is XP1's gate (both fingers tied); XR1's end sits 5 ohm from
    # finger 0's gate, which is 2 ohm from finger 1's
    assert rows[("g", "XR1.a")] == pytest.approx(5.0, abs=1e-4)
    assert rows[("g", "XP1.g")] == pytest.approx(0.0, abs=1e-4)
    assert rows[("vss", "XQ1.e")] == pytest.approx(0.1, abs=1e-4)


def test_rating_check_counts_a_device_once_over_its_fingers(view):
    sub = view[2]
    pairs = M.rated_pairs(sub.devices, lambda n: n)
    assert {p["device"] for p in pairs} == {"XP1__f0", "XP1__f1", "XQ1"}
    volts = {(p["a"], p["b"]): 0.0 for p in pairs}
    volts[("g__P0_GatPoly", "vdd__P0_pSD")] = 3.4   # gate-source of both fingers over 3.3 V
    volts[("g__P1_GatPoly", "vdd__P2_pSD")] = 3.5
    bad = M.rating_violations(pairs, volts, "planted")
    assert bad == ["XP1 (sg13_hv_pmos): |Vg-s| = 3.500 V > 3.3 V (planted; worst of 2 fingers: XP1__f1)"]


def test_a_finger_left_off_the_wiring_fails_naming_the_net():
    # without the two straps to finger 1's source, nothing but the devices joins vdd.P2.pSD to
    # the rest of vdd: a merge hid that, the per-finger view would leave the finger floating
    text = "\n".join(ln for ln in kpex().splitlines() if not ln.startswith(("Rred_2 ", "Rred_3 ")))
    with pytest.raises(K.PexError, match=r"nets split into parts.*vdd: .*vdd\.P2\.pSD"):
        K.convert(text, SCH)
