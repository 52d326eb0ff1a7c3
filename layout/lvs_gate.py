"""The LVS gate of every block: the kit deck's verdict and the block's interface (issue 37).

    python3 layout/lvs_gate.py RUN_DIR --cdl X.cdl --topcell T --interface designs/<block>/interface.yaml

Passes (exit 0) only when all of these hold, each failure printed on a line of its own:
  - the kit's run_lvs.py log (RUN_DIR/run_lvs.log) carries its verdict, and it is a match
    ("Congratulations! Netlists match."; "Netlists don't match" is a mismatch; no verdict line
    at all, a run cut short, is a failure, never a pass);
  - the layout's extracted netlist (RUN_DIR/<T>_extracted.cir) holds at least one device of T
    (the deck has no guard against an empty layout);
  - the schematic CDL's .SUBCKT T line names the block's pins in the interface's order: the order
    its benches and parent cells connect by, which the deck does not see (it matches pins by name);
  - the layout's pins (the extracted .SUBCKT T line, from the pin labels) are the interface's
    pins one for one: none missing, none extra, none twice.
Exit 1 on any failure, 2 on bad arguments or an unreadable input.
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

MATCH = "Congratulations! Netlists match."
MISMATCH = "Netlists don't match"


def interface(path: Path) -> list[str]:
    """The ``pins: [a, b, ...]`` list of a block's interface.yaml (ValueError when unparsed)."""
    m = re.search(r"^pins:\s*\[([^\]]*)\]\s*$", Path(path).read_text(), re.M)
    pins = [p.strip() for p in m.group(1).split(",")] if m else []
    if not pins or not all(re.fullmatch(r"[A-Za-z_]\w*", p) for p in pins):
        raise ValueError(f"{path}: no 'pins: [..]' list of pin names")
    return pins


def subckt_pins(text: str, top: str) -> list[str] | None:
    """Pins of ``.SUBCKT top`` in a SPICE/CDL text (continuation lines joined), or None."""
    joined = re.sub(r"\n\+", " ", text)
    m = re.search(r"^\.subckt\s+" + re.escape(top) + r"\b([^\n]*)$", joined, re.M | re.I)
    return None if m is None else [p for p in m.group(1).split() if "=" not in p]


def devices(text: str, top: str) -> int:
    """Device lines inside ``.SUBCKT top`` of an extracted netlist."""
    m = re.search(r"^\.subckt\s+" + re.escape(top) + r"\b.*?$(.*?)^\.ends", text, re.M | re.I | re.S)
    return 0 if m is None else len(re.findall(r"^[MQRCDLX]\S*\s", m.group(1), re.M | re.I))


def verdict(log: str) -> str | None:
    """``match``, ``mismatch`` or None (no verdict line) from the kit script's log."""
    if MATCH in log:
        return "match"
    if MISMATCH in log:
        return "mismatch"
    return None


def check(run_dir: Path, cdl: Path, top: str, pins: list[str]) -> list[str]:
    """Every failure of the gate (empty list: pass)."""
    bad = []
    log = run_dir / "run_lvs.log"
    v = verdict(log.read_text(errors="replace")) if log.exists() else None
    if v is None:
        bad.append(f"no verdict: {log} {'holds no verdict line' if log.exists() else 'missing'} (run cut short?)")
    elif v == "mismatch":
        bad.append(f"netlists do not match (kit deck; log {log})")
    ext = run_dir / f"{top}_extracted.cir"
    if not ext.exists():
        bad.append(f"no extracted netlist {ext}")
    else:
        et = ext.read_text(errors="replace")
        if devices(et, top) == 0:
            bad.append(f"empty layout: no device of {top} in {ext}")
        lp = subckt_pins(et, top)
        if lp is None:
            bad.append(f"no .SUBCKT {top} in {ext}")
        else:
            missing = [p for p in pins if p not in lp]
            extra = [p for p in lp if p not in pins]
            twice = sorted({p for p in lp if lp.count(p) > 1})
            for what, names in (("missing", missing), ("not in the interface", extra), ("labelled twice", twice)):
                if names:
                    bad.append(f"layout pins {what}: {', '.join(names)} (layout {lp}, interface {pins})")
    sp = subckt_pins(cdl.read_text(errors="replace"), top)
    if sp is None:
        bad.append(f"no .SUBCKT {top} in the schematic {cdl}")
    elif sp != pins:
        bad.append(f"schematic port order {sp} is not the interface's {pins} ({cdl})")
    return bad


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run_dir", type=Path)
    ap.add_argument("--cdl", type=Path, required=True)
    ap.add_argument("--topcell", required=True)
    ap.add_argument("--interface", type=Path, required=True)
    a = ap.parse_args(argv)
    try:
        pins = interface(a.interface)
        bad = check(a.run_dir, a.cdl, a.topcell, pins)
    except (OSError, ValueError) as exc:
        print(f"LVS: FAIL, cannot judge: {exc}")
        return 2
    if bad:
        print(f"LVS: FAIL ({a.topcell}; log {a.run_dir / 'run_lvs.log'})")
        for b in bad:
            print("  " + b)
        return 1
    print(f"LVS: {MATCH} Interface: {len(pins)} pins in order, each labelled once. (log {a.run_dir / 'run_lvs.log'})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
