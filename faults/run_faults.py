"""`make faults`: every planted fault built from its patch in a scratch copy, held to its own failure.

Each fault of :data:`FAULTS` names its patches (``faults/*.patch``, applied by
:func:`faults.scratch.planted` with ``git apply --check`` then ``git apply``), the check meant for
it and the failure that check must report. A fault counts as caught only when that check ran to
its verdict in the planted copy and reported the expected failure, and the same check on a clean
copy passes: LVS by the kit log's own verdict ("Netlists don't match" against "Congratulations!
Netlists match.") and, for a port swap, the LVS gate's port-order line (layout/lvs_gate.py); DRC by
a marker of the named rule in the .lyrdb; the guard and centroid checks by their FAIL line for the
named item; a spec row by that row's FAIL in the check's table (the clean copy's same row PASS).
A crash, a missing tool, a missing or unparsed report is "not caught", whatever the exit code.
Two planted errors of the checks themselves (a crashed guard check, a cut DRC report) must come
out "not caught"; if either came out caught, the runner would be counting a crash.

A fault the check does not catch fails the run, unless ``UNMET.md`` lists it (block, row
``planted fault <name> (<check>)``): then it prints as not caught, waiting, as `arquel check`
prints a row that waits there. Prints ``fault | check | expected | seen | caught | s`` in the
fixed order of :data:`FAULTS`; exit 0 when every fault is caught (or waits) and both planted
errors are not, else 1.
"""
from __future__ import annotations

import os
import re
import subprocess
import sys
import threading
import time
import xml.etree.ElementTree as ET
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from faults import scratch as S  # noqa: E402

ROOT = S.ROOT
WORK = S.WORK
LVS_MATCH = "Congratulations! Netlists match."
LVS_MISMATCH = "Netlists don't match"


def _corner_set(block: str, name: str) -> str:
    """A named corner set of the block's corners.yaml, comma-joined (no corner list in code)."""
    from arquel.corners import load_corners
    return ",".join(load_corners(ROOT / "designs" / block / "corners.yaml").named_set(name))


#: the corners CI holds each block to (the `ci` set: typ and the two extremes, each at its trim code)
CORNERS = _corner_set("lna_nc", "ci")
SW_CORNERS = _corner_set("bypass_sw", "ci")
#: the extracted view at typ only, without the power-down bench (`--no-powerdown`: ~90 s per
#: corner on the extracted netlist, one core; the rows held here are S11 and stability)
PEX_CORNERS = _corner_set("lna_nc", "faults_pex")
#: the mixer's I/Q Monte Carlo: the CI's sample count (arquel.mixer_ci.MC_N) and seed
from arquel.mixer_ci import MC_N as MX_MC  # noqa: E402 (the mixer CI form's own count)


# ---------------------------------------------------------------- verdicts, parsed from reports
@dataclass
class Report:
    """What one check reported in one copy: *items* (item -> verdict text) or *error* (why there is
    no verdict: crash, missing or unparsed report). *log* is the file its output went to."""
    items: dict[str, str] = field(default_factory=dict)
    error: str = ""
    log: Path | None = None

    @property
    def ok(self) -> bool:
        """Whether the check ran to a verdict."""
        return not self.error


def lvs_verdict(log: Path) -> Report:
    """The kit LVS log's verdict: ``{"lvs": "match" | "mismatch"}``; an error when the log is
    missing or holds neither line (LVS crashed or was cut short)."""
    if not Path(log).is_file():
        return Report(error=f"no LVS log ({log})")
    text = Path(log).read_text(errors="replace")
    if LVS_MATCH in text:
        return Report({"lvs": "match"})
    if LVS_MISMATCH in text:
        return Report({"lvs": "mismatch"})
    return Report(error=f"LVS log without a verdict ({Path(log).name}: neither {LVS_MATCH!r} nor {LVS_MISMATCH!r})")


def lvs_gate(text: str) -> str:
    """The LVS gate's verdict from `make lvs`'s output (layout/lvs_gate.py): ``pass``, ``port order``
    (the schematic's .subckt order is not the interface's), ``fail`` (another of its failures) or
    ``none`` (the gate did not print: it never ran)."""
    if re.search(r"^LVS: Congratulations! Netlists match\. Interface: ", text, re.M):
        return "pass"
    if re.search(r"^\s+schematic port order .* is not the interface's", text, re.M):
        return "port order"
    return "fail" if re.search(r"^LVS: FAIL", text, re.M) else "none"


def drc_markers(lyrdb: Path | None) -> Report:
    """Markers per rule of a KLayout .lyrdb: ``{rule: count}`` (an empty dict: no marker); an error
    when the report is missing, does not parse as XML or is not a report database."""
    if lyrdb is None or not Path(lyrdb).is_file():
        return Report(error=f"no DRC report ({lyrdb})")
    try:
        root = ET.parse(lyrdb).getroot()
    except ET.ParseError as exc:
        return Report(error=f"DRC report does not parse ({Path(lyrdb).name}: {exc})")
    if root.tag != "report-database" or root.find("categories") is None:
        return Report(error=f"{Path(lyrdb).name}: not a KLayout report database")
    per: dict[str, int] = {}
    for it in (root.find("items") or []):
        cat = (it.findtext("category") or "?").strip().strip("'")
        per[cat] = per.get(cat, 0) + 1
    return Report({k: str(v) for k, v in per.items()})


def guard_verdict(text: str) -> Report:
    """layout/guard_check.py's report: item -> ``FAIL <why>`` per FAIL line, ``ok`` per ring found,
    and ``verdict`` -> PASS | FAIL from its last line; an error without that last line."""
    m = re.search(r"^guard_check: (PASS|FAIL)\b", text, re.M)
    if not m:
        return Report(error="guard check without a verdict line (crashed?)")
    items = {"verdict": m.group(1)}
    for label, why in re.findall(r"^\s+FAIL (\S+?): (.*)$", text, re.M):
        items[label] = "FAIL " + why
    for label in re.findall(r"^\s+(\S+?): ring .*, ok$", text, re.M):
        items[label] = "ok"
    return Report(items)


def centroid_verdict(text: str) -> Report:
    """layout/centroid_check.py's report: ``A vs B`` -> ``ok`` | ``FAIL (offset ...)`` per pair and
    ``verdict``; an error without its last line."""
    m = re.search(r"^centroid_check: (PASS|FAIL)$", text, re.M)
    if not m:
        return Report(error="centroid check without a verdict line (crashed?)")
    items = {"verdict": m.group(1)}
    for pair, dx, v in re.findall(r"^\s+(\S+ vs \S+): .*offset dx (\S+) .*: (ok|FAIL)$", text, re.M):
        items[pair] = v if v == "ok" else f"FAIL (offset dx {dx} um)"
    return Report(items)


def spec_rows(text: str) -> Report:
    """`arquel check`'s table: row -> PASS | FAIL | FAIL (waiting) over its lines (FAIL when any
    line fails); an error without the table's header."""
    # the header: row | starting figure (the brief's, before issue 37) | limit | corner | measured | margin | pass
    m = re.search(r"^row\s+(starting figure|brief)\s+limit\s+corner\s+measured\s+margin\s+pass\n", text, re.M)
    if not m:
        return Report(error="arquel check printed no table")
    body = text[m.end():].split("\n\n", 1)[0]  # the table ends at the first blank line
    items: dict[str, str] = {}
    for row, v, wait in re.findall(r"^(\w+)\s.*\s(PASS|FAIL)( \(waiting: UNMET\.md\))?$", body, re.M):
        v = "FAIL (waiting)" if v == "FAIL" and wait else v
        if items.get(row, "PASS") == "PASS":
            items[row] = v
    return Report(items)


def md_rows(text: str) -> Report:
    """The markdown tables of `arquel switch check` and `arquel mixer check`: row -> PASS | FAIL |
    FAIL (waiting) from the last cell; an error without a ``| row |`` header."""
    if not re.search(r"^\| row \| (brief|starting figure) \| limit \|", text, re.M):
        return Report(error="no row table printed")
    items = {}
    for row, v in re.findall(r"^\| (\w+) \|.*\| (pass|FAIL[^|]*?) \|$", text, re.M):
        if row == "row":
            continue  # the header's last cell is "pass"
        items[row] = "PASS" if v == "pass" else "FAIL (waiting)" if "waiting" in v else "FAIL"
    return Report(items)


# ---------------------------------------------------------------- checks run in a copy
def _run(tree: Path, cmd: list[str], log: Path) -> subprocess.CompletedProcess:
    """*cmd* in the copy *tree* (faults.scratch.run), its output kept in *log*."""
    return S.run(tree, cmd, log)


def _make(tree: Path, log: Path, *args: str) -> subprocess.CompletedProcess:
    """``make ARGS`` in the copy *tree*, its output kept in *log*."""
    return _run(tree, ["make", "--no-print-directory", *args], log)


def _jobs() -> str:
    """ngspice processes per arquel command: JOBS (make's, default nproc), at most the cores given."""
    cores = len(os.sched_getaffinity(0))
    return str(max(1, min(cores, int(os.environ.get("JOBS") or cores))))


def _arquel(tree: Path) -> str:
    """The venv's arquel entry point; run in the copy it imports the copy's package (PYTHONPATH)."""
    return str(tree / ".venv" / "bin" / "arquel")


def _clean_schematic(tree: Path, rel: str) -> Path:
    """The copy's committed (pre-patch) *rel*, written beside the build: the LVS reference when a
    patch plants a fault in the netlist the layout is generated from."""
    out = tree / "build" / "clean_schematic" / Path(rel).name
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(subprocess.run(["git", "show", f"HEAD:{rel}"], cwd=tree, capture_output=True, text=True,
                                  check=True).stdout)
    return out


@dataclass(frozen=True)
class Check:
    """A check: *label* (table), *run(tree, logdir) -> Report*, *failed(report, item)*, the failure
    expected in the planted copy, *passed(report, item)*, the pass required of the clean copy."""
    label: str
    key: str
    run: Callable[[Path, Path], Report]
    failed: Callable[[Report, str], bool]
    passed: Callable[[Report, str], bool]


def lvs_check(block: str, clean_side: str = "") -> Check:
    """The kit LVS of *block* (lna, switch, mixer) in the copy. *clean_side*: "" (layout and CDL
    from the copy's netlist), "schematic" (the CDL from the copy's committed, pre-patch netlist:
    a patch to the netlist the layout is drawn from) or "layout" (the layout from the committed
    netlist: a patch to the schematic the CDL is written from)."""
    target, lay_var, sch_var, rel, logrel = {
        "lna": ("lvs", "LNA_NETLIST", "LNA_SCH_NETLIST", "designs/lna_nc/lna_nc.spice", "build/lna_nc/lvs/run_lvs.log"),
        "switch": ("switch-lvs", "SW_NETLIST", "SW_SCH_NETLIST", "designs/bypass_sw/bypass_sw.spice",
                   "build/bypass_sw/lvs/run_lvs.log"),
        "mixer": ("mixer-lvs", "MX_NETLIST", "MX_SCH_NETLIST", "designs/mixer_iq/mixer_iq.spice",
                  "build/mixer_iq/lvs/run_lvs.log")}[block]

    def run(tree: Path, logdir: Path) -> Report:
        extra = {"": [], "schematic": [f"{sch_var}={_clean_schematic(tree, rel)}"],
                 "layout": [f"{lay_var}={_clean_schematic(tree, rel)}", f"{sch_var}={rel}"]}[clean_side]
        if block == "mixer":
            extra.append("MX_AREA_MM2=1")  # the verdict is LVS's; a planted layout may be larger
        r = _make(tree, logdir / f"{target}.log", target, *extra)
        # the recipe removes its run folder first: a log here is this run's (none: LVS never ran)
        rep = lvs_verdict(tree / logrel)
        rep.log = logdir / f"{target}.log"
        if rep.ok:
            rep.items["gate"] = lvs_gate(r.stdout)
        return rep

    def failed(r: Report, item: str) -> bool:
        # "lvs": the kit deck's mismatch; "port order": the deck matched (it compares pins by
        # name) and the gate named the schematic's port order
        if item == "port order":
            return r.items.get("lvs") == "match" and r.items.get("gate") == "port order"
        return r.items.get("lvs") == "mismatch"
    return Check("LVS", f"lvs-{block}" + (f"-clean-{clean_side}" if clean_side else ""), run, failed,
                 lambda r, _i: r.items.get("lvs") == "match" and r.items.get("gate") == "pass")


def drc_check() -> Check:
    """The kit's full DRC of the LNA (`make drc`): caught on a marker of the named rule; the clean
    copy must have none."""
    def run(tree: Path, logdir: Path) -> Report:
        _make(tree, logdir / "drc.log", "drc")
        found = sorted((tree / "build" / "lna_nc" / "drc").glob("*_full.lyrdb"))
        rep = drc_markers(found[0] if found else None)
        rep.log = logdir / "drc.log"
        return rep
    return Check("DRC", "drc-lna", run, lambda r, rule: int(r.items.get(rule, 0)) > 0, lambda r, _i: not r.items)


def guard_check() -> Check:
    """layout/guard_check.py (`make guardcheck`): caught when every named HBT group has a no-ring
    FAIL line; the clean copy must PASS."""
    def run(tree: Path, logdir: Path) -> Report:
        r = _make(tree, logdir / "guardcheck.log", "guardcheck")
        rep = guard_verdict(r.stdout)
        rep.log = logdir / "guardcheck.log"
        return rep

    def failed(r: Report, items: str) -> bool:
        # every named HBT group (Q1, Q2) has a FAIL line saying its ring is gone or open
        return all(any(k.upper().startswith(p) and v.startswith("FAIL") and "no closed contacted p+" in v
                       for k, v in r.items.items()) for p in items.split(","))
    return Check("guard check", "guard-lna", run, failed, lambda r, _i: r.items.get("verdict") == "PASS")


def centroid_check() -> Check:
    """layout/centroid_check.py (`make centroidcheck`): caught when the named pair's line FAILs;
    the clean copy's same line must be ok."""
    def run(tree: Path, logdir: Path) -> Report:
        r = _make(tree, logdir / "centroidcheck.log", "centroidcheck")
        rep = centroid_verdict(r.stdout)
        rep.log = logdir / "centroidcheck.log"
        return rep
    return Check("centroid check", "centroid-lna", run, lambda r, pair: r.items.get(pair, "").startswith("FAIL"),
                 lambda r, pair: r.items.get(pair) == "ok")


def _row_failed(r: Report, row: str) -> bool:
    """The row FAILs (a FAIL that UNMET.md lets wait does not count: it is not this fault's)."""
    return r.items.get(row) == "FAIL"


def _row_passed(r: Report, row: str) -> bool:
    """The row PASSes at every corner of the run."""
    return r.items.get(row) == "PASS"


def lna_spec_check() -> Check:
    """`arquel check` of the copy's LNA netlist at :data:`CORNERS` (short benches, small signal)."""
    def run(tree: Path, logdir: Path) -> Report:
        r = _run(tree, [_arquel(tree), "check", "designs/lna_nc", "--corners", CORNERS, "--short", "--small-only",
                        "--netlist", "designs/lna_nc/lna_nc.spice", "--build", "build/faults_check", "--jobs", _jobs()],
                 logdir / "arquel_check.log")
        rep = spec_rows(r.stdout)
        rep.log = logdir / "arquel_check.log"
        return rep
    return Check("arquel check", "spec-lna", run, _row_failed, _row_passed)


def postlayout_check() -> Check:
    """Lay out the copy, extract it (pex/extract.sh; mk/cached.sh keys it on the GDS bytes) and run
    the small-signal rows on the extraction at :data:`PEX_CORNERS`."""
    def run(tree: Path, logdir: Path) -> Report:
        lay = tree / "build" / "lna_nc" / "layout"
        r = _make(tree, logdir / "layout.log", "layout", str(lay.relative_to(tree) / "lna_nc.cdl"))
        if r.returncode:
            return Report(error=f"make layout exit {r.returncode}", log=logdir / "layout.log")
        pex = tree / "build" / "lna_nc" / "pex_fault"
        x = _run(tree, ["bash", "pex/extract.sh", str(lay / "lna_nc.gds"), str(lay / "lna_nc.cdl"),
                        "designs/lna_nc/lna_nc.spice", str(pex), "--layout-names-on-mismatch"], logdir / "extract.log")
        net = pex / "lna_nc_pex.spice"
        if x.returncode or not net.is_file():
            return Report(error=f"extraction failed (exit {x.returncode}; {logdir / 'extract.log'})", log=logdir / "extract.log")
        c = _run(tree, [_arquel(tree), "check", "designs/lna_nc", "--corners", PEX_CORNERS, "--short", "--small-only",
                        "--no-powerdown", "--netlist", str(net), "--build", "build/faults_pexcheck", "--jobs", _jobs()], logdir / "arquel_check_pex.log")
        rep = spec_rows(c.stdout)
        rep.log = logdir / "arquel_check_pex.log"
        return rep
    return Check("post-layout", "pex-lna", run, _row_failed, _row_passed)


def switch_spec_check() -> Check:
    """`arquel switch check` of the copy's switch netlist at :data:`CORNERS` (small signal)."""
    def run(tree: Path, logdir: Path) -> Report:
        r = _run(tree, [_arquel(tree), "switch", "check", "designs/bypass_sw", "--corners", SW_CORNERS, "--small-only",
                        "--netlist", "designs/bypass_sw/bypass_sw.spice", "--build", "build/faults_check", "--jobs", _jobs()],
                 logdir / "switch_check.log")
        rep = md_rows(r.stdout)
        rep.log = logdir / "switch_check.log"
        return rep
    return Check("switch check", "spec-switch", run, _row_failed, _row_passed)


def mixer_iq_check() -> Check:
    """`arquel mixer check --iq-only` of the copy (typ, :data:`MX_MC` Monte Carlo samples, seed 1):
    the I/Q rows alone."""
    def run(tree: Path, logdir: Path) -> Report:
        r = _run(tree, [_arquel(tree), "mixer", "check", "designs/mixer_iq", "--corners", "typ", "--mc", str(MX_MC),
                        "--iq-only", "--jobs", _jobs()], logdir / "mixer_check.log")
        rep = md_rows(r.stdout)
        rep.log = logdir / "mixer_check.log"
        return rep
    return Check("mixer check --iq-only", "iq-mixer", run, _row_failed, _row_passed)


# ---------------------------------------------------------------- the fixed list
@dataclass(frozen=True)
class Fault:
    """One row: *name*, its *patches*, the *check* meant for it, the *item* it must fail (a rule,
    a row, a pair, HBT groups) and the *expected* failure in words. *planted_error*: a fault of
    the checks themselves, which must come out not caught."""
    name: str
    patches: tuple[str, ...]
    check: Check
    item: str
    expected: str
    planted_error: bool = False


LVS_LNA, DRC, GUARD, CENTROID = lvs_check("lna"), drc_check(), guard_check(), centroid_check()
#: a fault in the netlist the layout is drawn from (CDL clean), and in the schematic copy (layout clean)
LVS_LNA_LAY, LVS_LNA_SCH = lvs_check("lna", "schematic"), lvs_check("lna", "layout")
SPEC, PEX = lna_spec_check(), postlayout_check()
NOGUARD = ("lna_noguard.patch",)

#: groups run side by side (one thread each); rows print in this order. No fault is picked by
#: chance, date or commit: every landing runs all of them.
FAULTS: tuple[tuple[Fault, ...], ...] = (
    (Fault("Q2 multiplicity halved", ("lna_q2_halved.patch",), SPEC, "nf", "nf row FAIL"),),
    (Fault("RF mis-sized (halved)", ("lna_rf_halved.patch",), SPEC, "s21", "s21 row FAIL"),),
    (Fault("RF shorted in layout", ("lna_rfshort.patch",), LVS_LNA, "lvs", "Netlists don't match"),
     Fault("RF shorted in layout", ("lna_rfshort.patch",), PEX, "s11", "s11 row FAIL (extracted, typ)")),
    (Fault("stabiliser MIM left out", ("lna_nostabcap.patch",), LVS_LNA, "lvs", "Netlists don't match"),
     Fault("stabiliser MIM left out", ("lna_nostabcap.patch",), PEX, "stability", "stability row FAIL (extracted, typ)")),
    (Fault("HBT spacing cut", ("lna_spacing.patch",), DRC, "Act.b", "Act.b marker"),),
    (Fault("guard ring deleted", NOGUARD, GUARD, "Q1,Q2", "Q1, Q2: FAIL no closed ring"),
     Fault("guard ring broken", ("lna_ringgap.patch",), GUARD, "Q1,Q2", "Q1, Q2: FAIL no closed ring")),
    (Fault("Q1/Q2 not common-centroid", ("lna_nocentroid.patch",), CENTROID, "Q1* vs Q2*", "Q1* vs Q2* FAIL"),
     Fault("P1/P2 not common-centroid", ("lna_nopcentroid.patch",), CENTROID, "P1* vs P2*", "P1* vs P2* FAIL")),
    (Fault("net opened in layout", ("lna_open_net.patch",), LVS_LNA_LAY, "lvs", "Netlists don't match"),
     Fault("Q1 mis-sized in layout", ("lna_q1_missized.patch",), LVS_LNA_LAY, "lvs", "Netlists don't match"),
     Fault("RF l 5 nm past (schematic copy)", ("lna_sch_rf_step.patch",), LVS_LNA_SCH, "lvs", "Netlists don't match"),
     Fault("in/out swapped (schematic .subckt)", ("lna_sch_ports_swapped.patch",), LVS_LNA_SCH, "port order",
           "gate: port order")),
    (Fault("switch mis-sized (1/4 W)", ("sw_missized.patch",), switch_spec_check(), "il", "il row FAIL"),
     Fault("switch gate floating in layout", ("sw_floatgate.patch",), lvs_check("switch"), "lvs", "Netlists don't match"),
     Fault("XS1 W 5 nm past (schematic copy)", ("sw_sch_w_step.patch",), lvs_check("switch", "layout"), "lvs",
           "Netlists don't match"),
     Fault("rfin/rfout swapped (schematic .subckt)", ("sw_sch_ports_swapped.patch",), lvs_check("switch", "layout"),
           "port order", "gate: port order")),
    (Fault("mixer Q+ switch mis-sized (4x)", ("mx_missized.patch",), mixer_iq_check(), "iq_gain", "iq_gain row FAIL"),
     Fault("mixer LO phases swapped in layout", ("mx_loswap.patch",), lvs_check("mixer"), "lvs", "Netlists don't match"),
     Fault("XCIP w 5 nm past (schematic copy)", ("mx_sch_cip_step.patch",), lvs_check("mixer", "layout"), "lvs",
           "Netlists don't match"),
     Fault("lo_ip/lo_qp swapped (schematic .subckt)", ("mx_sch_ports_swapped.patch",), lvs_check("mixer", "layout"),
           "port order", "gate: port order")),
    (Fault("planted error: guard check crashes", NOGUARD + ("guard_check_crash.patch",), GUARD, "Q1,Q2",
           "not caught (no verdict)", planted_error=True),
     Fault("planted error: DRC report cut", ("lna_spacing.patch", "drc_report_truncated.patch"), DRC, "Act.b",
           "not caught (report unparsed)", planted_error=True)),
)


@dataclass
class Row:
    """One printed row: the fault, what was seen, whether caught, its seconds (wall, this group)."""
    fault: Fault
    seen: str
    caught: bool
    seconds: float
    waiting: bool = False

    @property
    def good(self) -> bool:
        """Whether the row is as the run requires: caught (or waiting in UNMET.md); a planted error not caught."""
        return (not self.caught) if self.fault.planted_error else (self.caught or self.waiting)


def describe(rep: Report, check: Check, item: str) -> str:
    """A report in a few words: the item's verdict, or why there is none."""
    if not rep.ok:
        return f"no verdict: {rep.error}"
    if item in ("lvs", "port order"):
        kit = "Netlists don't match" if rep.items.get("lvs") == "mismatch" else "Netlists match"
        return kit if item == "lvs" and rep.items.get("gate") in ("pass", None) else f"{kit}, gate {rep.items.get('gate')}"
    if check.key.startswith("drc"):  # markers per rule
        rules = sorted(rep.items.items(), key=lambda kv: (kv[0] != item, kv[0]))
        return ", ".join(f"{k} x{v}" for k, v in rules[:4]) + (" ..." if len(rules) > 4 else "") if rules else "0 markers"
    if "," in item:  # the guard check: per HBT group, its failing units and why
        out = []
        for p in item.split(","):
            units = [v for k, v in rep.items.items() if k.upper().startswith(p)]
            fails = [v for v in units if v.startswith("FAIL")]
            if fails:  # the first failing unit's reason, without the layer list
                out.append(f"{p}: {len(fails)}/{len(units)} units {re.sub(r' [(][^)]*[)]', '', fails[0])}")
            else:
                out.append(f"{p}: {len(units)}/{len(units)} units ok")
        return "; ".join(out)
    return f"{item} {rep.items.get(item, 'not in the report')}"


def judge(fault: Fault, faulty: Report, clean: Report) -> tuple[bool, str]:
    """(caught, seen): caught only when the check reached its verdict in both copies, reported the
    expected failure in the planted copy and passed in the clean one."""
    c = fault.check
    seen = f"{describe(faulty, c, fault.item)}; clean: {describe(clean, c, fault.item)}"
    ok = faulty.ok and clean.ok and c.failed(faulty, fault.item) and c.passed(clean, fault.item)
    return ok, seen


def waiting_faults() -> set[str]:
    """Faults UNMET.md lists as not caught yet: ``<name> (<check>)`` from a row cell
    ``planted fault <name> (<check>)``."""
    from arquel.unmet import UNMET, load
    return {r["row"][len("planted fault "):].strip() for r in load(UNMET) if r["row"].startswith("planted fault ")}


class Runner:
    """Builds the copies and runs the checks; a clean copy's report per check is made once (the
    first group that needs it runs it, the others wait for it)."""

    def __init__(self, work: Path = WORK):
        self.work = Path(work)
        self.clean: dict[str, Report] = {}
        self.locks: dict[str, threading.Lock] = {}
        self.guard = threading.Lock()

    def clean_report(self, check: Check) -> Report:
        with self.guard:
            lock = self.locks.setdefault(check.key, threading.Lock())
        with lock:
            if check.key not in self.clean:
                try:
                    tree = S.planted(f"clean-{check.key}", (), self.work)
                    self.clean[check.key] = check.run(tree, self.work / f"clean-{check.key}")
                except (S.FaultError, OSError, subprocess.SubprocessError) as exc:
                    self.clean[check.key] = Report(error=f"clean copy: {exc}")
            return self.clean[check.key]

    def faulty_report(self, fault: Fault) -> Report:
        name = re.sub(r"\W+", "_", fault.name).strip("_").lower() + "-" + fault.check.key
        try:
            tree = S.planted(name, fault.patches, self.work)
        except S.FaultError as exc:
            return Report(error=str(exc))  # a patch that no longer applies, named
        return fault.check.run(tree, self.work / name)

    def row(self, fault: Fault, waits: set[str]) -> Row:
        t0 = time.time()
        faulty = self.faulty_report(fault)
        clean = self.clean_report(fault.check)
        caught, seen = judge(fault, faulty, clean)
        return Row(fault, seen, caught, time.time() - t0,
                   waiting=not caught and not fault.planted_error and f"{fault.name} ({fault.check.label})" in waits)


def table(rows: list[Row]) -> str:
    """The printed table: expected and seen side by side."""
    out = ["| fault | check | expected | seen | caught | s |", "| --- | --- | --- | --- | --- | --- |"]
    for r in rows:
        f = r.fault
        if f.planted_error:
            mark = "no (as required)" if not r.caught else "YES: a crash or cut report counted"
        else:
            mark = "yes" if r.caught else "NO (waiting: UNMET.md)" if r.waiting else "NO"
        out.append(f"| {f.name} | {f.check.label} | {f.expected} | {r.seen} | {mark} | {r.seconds:.0f} |")
    return "\n".join(out)


def main(groups: tuple[tuple[Fault, ...], ...] = FAULTS, work: Path = WORK) -> int:
    """Run the groups side by side (threads: each a chain of make/arquel steps in its own copies;
    a DRC/LVS/extraction of a layout already checked is read from mk/cached.sh's store) and print
    the rows in the order of *groups*."""
    Path(work).mkdir(parents=True, exist_ok=True)
    for g in groups:  # every patch is named up front: a missing file fails here, by name
        for f in g:
            for p in f.patches:
                S.header(S.FAULTS / p)
    waits = waiting_faults()
    runner, lock = Runner(Path(work)), threading.Lock()

    def run_group(group: tuple[Fault, ...]) -> list[Row]:
        rows = []
        for f in group:
            r = runner.row(f, waits)
            rows.append(r)
            with lock:
                state = "caught" if r.caught else "not caught"
                print(f"[faults] {f.name:34s} {f.check.label:14s} {state}: {r.seen}  ({r.seconds:.0f} s)", flush=True)
        return rows

    cores = len(os.sched_getaffinity(0))
    workers = max(1, min(cores, int(os.environ.get("JOBS") or cores)))
    with ThreadPoolExecutor(max_workers=workers) as ex:
        rows = [r for group in ex.map(run_group, groups) for r in group]
    print("\n" + table(rows) + "\n")
    faults = [r for r in rows if not r.fault.planted_error]
    errors = [r for r in rows if r.fault.planted_error]
    print(f"{sum(not r.caught for r in errors)}/{len(errors)} planted check errors not caught, as required")
    waiting = [f"{r.fault.name} ({r.fault.check.label})" for r in faults if r.waiting]
    if waiting:
        print(f"not caught, waiting in UNMET.md: {', '.join(waiting)}")
    # last: the count line mk/ci_times.py reads (the elapsed time follows it)
    print(f"{sum(r.caught for r in faults)}/{len(faults)} faults caught")
    return 0 if all(r.good for r in rows) else 1


if __name__ == "__main__":
    t = time.time()
    rc = main()
    print(f"({time.time() - t:.0f} s)")
    sys.exit(rc)
