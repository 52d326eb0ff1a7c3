"""LVS damage cases (issue 37; BRIEF, "Planted faults"): on every block, a copy of its schematic
CDL damaged two ways, held by LVS alone against the block's clean layout (the same GDS that DRC
and the layout checks pass):

  (a) one device's W or L one step past the tolerance the kit deck applies to it: the deck
      (rule_decks/custom_devices.lvs) sets tolerances only for inductors (5 % on w, s, d) and
      diodes (1 % on A, P); MOS, rppd and MIM parameters compare exactly, so one step is the
      kit's 5 nm manufacturing grid (tests/README.md);
  (b) two ports swapped in the .SUBCKT line: the deck matches pins by name, so only the
      interface check of layout/lvs_gate.py sees it.

The undamaged copy must match. ``python faults/lvs_damage.py`` prints the table; `make faults`
runs :func:`lvs_damage` beside the planted faults. The list is fixed (no draw).
"""
from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "faults" / "lvs_damage"
STEP_UM = 0.005  #: the kit's manufacturing grid, um: one step past an exact compare

#: block -> (make target building its GDS and CDL, GDS, CDL)
BLOCKS = {
    "lna_nc": (["layout", "build/lna_nc/layout/lna_nc.cdl"], "build/lna_nc/layout/lna_nc.gds",
               "build/lna_nc/layout/lna_nc.cdl"),
    "bypass_sw": (["switch-layout", "build/bypass_sw/layout/bypass_sw.cdl"], "build/bypass_sw/layout/bypass_sw.gds",
                  "build/bypass_sw/layout/bypass_sw.cdl"),
    "mixer_iq": (["mixer-layout", "build/mixer_iq/layout/mixer_iq.cdl"], "build/mixer_iq/layout/mixer_iq.gds",
                 "build/mixer_iq/layout/mixer_iq.cdl"),
}
#: the fixed damage list: (block, case, CDL device line prefix and parameter stepped, or two ports)
CASES = (
    ("lna_nc", "size", ("RRF ", "l")),          # rppd length
    ("lna_nc", "ports", ("in", "out")),
    ("bypass_sw", "size", ("MS1 ", "W")),        # MOS width
    ("bypass_sw", "ports", ("rfin", "rfout")),
    ("mixer_iq", "size", ("CCIP ", "w")),       # MIM width
    ("mixer_iq", "ports", ("lo_ip", "lo_qp")),
)


def step_param(cdl: str, prefix: str, par: str) -> tuple[str, str]:
    """*cdl* with parameter *par* of the device line starting *prefix* one grid step larger;
    (new text, 'old -> new'). ValueError when the line or parameter is not there."""
    pat = re.compile(r"^(" + re.escape(prefix) + r".*?\b" + re.escape(par) + r"=)([\d.]+)u", re.M)
    m = pat.search(cdl)
    if not m:
        raise ValueError(f"no device line {prefix!r} with {par}=..u")
    old = float(m.group(2))
    new = f"{old + STEP_UM:.3f}".rstrip("0")
    return cdl[:m.start(2)] + new + cdl[m.end(2):], f"{prefix.strip()} {par} {m.group(2)}u -> {new}u"


def swap_ports(cdl: str, top: str, a: str, b: str) -> tuple[str, str]:
    """*cdl* with ports *a* and *b* exchanged in the .SUBCKT *top* line."""
    m = re.search(r"^(\.subckt\s+" + re.escape(top) + r"\s+)(.*)$", cdl, re.M | re.I)
    if not m:
        raise ValueError(f"no .SUBCKT {top}")
    ports = m.group(2).split()
    if a not in ports or b not in ports:
        raise ValueError(f"ports {a}, {b} not both on the .SUBCKT {top} line")
    i, j = ports.index(a), ports.index(b)
    ports[i], ports[j] = ports[j], ports[i]
    return cdl[:m.start(2)] + " ".join(ports) + cdl[m.end(2):], f".SUBCKT {top}: {a} <-> {b}"


def lvs(block: str, cdl: Path, name: str) -> tuple[str, subprocess.CompletedProcess]:
    """Kit LVS + the gate of the block's clean GDS against *cdl*: ('match'|'mismatch'|
    'interface'|'not judged', the run). 'not judged' is a crash, a missing log or verdict."""
    _, gds, _ = BLOCKS[block]
    run = WORK / name
    r = subprocess.run(["make", "--no-print-directory", "kit-lvs", f"LVS_GDS={gds}", f"LVS_CDL={cdl}",
                        f"LVS_TOP={block}", f"LVS_RUN={run}"], cwd=ROOT, capture_output=True, text=True)
    log = run / "run_lvs.log"
    text = log.read_text(errors="replace") if log.exists() else ""
    if "Congratulations! Netlists match." in text:
        kit = "match"
    elif "Netlists don't match" in text:
        kit = "mismatch"
    else:
        return "not judged", r
    if kit == "mismatch":
        return "mismatch", r
    return ("match" if r.returncode == 0 else "interface" if "port order" in r.stdout else "not judged"), r


def lvs_damage(record) -> None:
    """Every block's clean CDL (must match) and its two damaged copies (must fail LVS), recorded
    with *record(fault, check, expected, run, caught, seen)* as the planted faults are."""
    WORK.mkdir(parents=True, exist_ok=True)
    for block, (targets, _, _) in BLOCKS.items():
        r = subprocess.run(["make", "--no-print-directory", *targets], cwd=ROOT, capture_output=True, text=True)
        if r.returncode:
            for _, case, _ in [c for c in CASES if c[0] == block]:
                record(f"{block} CDL {case}", "LVS", "fail", r, False, f"layout not built (exit {r.returncode})")
            continue
    for block, case, arg in CASES:
        src = ROOT / BLOCKS[block][2]
        text = src.read_text()
        try:
            bad, what = step_param(text, *arg) if case == "size" else swap_ports(text, block, *arg)
        except ValueError as exc:
            record(f"{block} CDL {case}", "LVS", "fail", None, False, f"damage not applied: {exc}")
            continue
        d = WORK / f"{block}_{case}"
        d.mkdir(parents=True, exist_ok=True)
        (d / src.name).write_text(bad)
        seen, r = lvs(block, d / src.name, f"{block}_{case}/lvs")
        want = "mismatch" if case == "size" else "interface"
        record(f"{block} CDL: {what}", "LVS", "deck mismatch" if case == "size" else "interface (port order)",
               r, seen == want, seen)
    for block in BLOCKS:
        seen, r = lvs(block, ROOT / BLOCKS[block][2], f"{block}_clean/lvs")
        record(f"{block} CDL undamaged", "LVS", "match", r, seen == "match", seen)


def main() -> int:
    rows = []
    lvs_damage(lambda *a: rows.append(a))
    print("| case | check | expected | seen | caught |\n| --- | --- | --- | --- | --- |")
    for f, c, e, _, ok, s in rows:
        print(f"| {f} | {c} | {e} | {s} | {'yes' if ok else 'NO'} |")
    return 0 if all(r[4] for r in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
