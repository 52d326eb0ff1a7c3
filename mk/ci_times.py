"""Write the README's run-time block from the logs of the runs that measured it.

    python3 mk/ci_times.py --ci CI.log [--lna LNA.log [--lna-where TEXT]] [--note TEXT] README.md

CI.log is the output of ``HOME=$(mktemp -d) taskset -c 0,1 bash -c 'time bash .ci/run; echo "exit $?"'``
on a clean clone (pytest prints ``--durations=25``; ``make faults`` prints each fault's seconds);
LNA.log that of ``bash -c 'time make lna; echo "exit $?"'`` on all cores. The block between the ``ci-times``
markers of README.md is replaced; nothing else is touched. A log without the figures a row
needs is an error naming the log and the figure: a stale or guessed time is never written.
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

BEGIN, END = "<!-- ci-times:begin -->", "<!-- ci-times:end -->"
TOP = 25


def minutes(s: float) -> str:
    """Seconds as ``M min S s``."""
    return f"{int(s // 60)} min {int(round(s % 60))} s"


def real_seconds(log: str, name: str) -> float:
    """The ``real`` line that bash's ``time`` prints, in seconds."""
    m = re.findall(r"^real\s+(?:(\d+)h)?(\d+)m([\d.]+)s", log, re.M)
    if not m:
        raise SystemExit(f"ci_times: {name}: no 'real' line (run the command under bash's time)")
    h, mi, s = m[-1]
    return int(h or 0) * 3600 + int(mi) * 60 + float(s)


def exit_status(log: str, name: str) -> int:
    """The ``exit N`` line echoed after the timed command."""
    m = re.findall(r"^exit (\d+)$", log, re.M)
    if not m:
        raise SystemExit(f"ci_times: {name}: no 'exit N' line (echo the command's status after it)")
    return int(m[-1])


def ci_block(log: str, name: str) -> list[str]:
    """The CI rows: total, pytest, faults, the slowest tests and each fault's share."""
    total = real_seconds(log, name)
    pm = re.search(r"^(\d+) passed(?:, (\d+) failed)?.* in ([\d.]+)s", log, re.M)
    if not pm:
        raise SystemExit(f"ci_times: {name}: no pytest summary line ('N passed in S s')")
    fm = re.search(r"^(\d+)/(\d+) faults caught\s*\n\((\d+) s\)", log, re.M)
    if not fm:
        raise SystemExit(f"ci_times: {name}: no 'N/M faults caught' and '(S s)' lines from make faults")
    durs = re.findall(r"^([\d.]+)s (setup|call|teardown)\s+(\S+)", log, re.M)
    # caught column: yes | NO | NO (waiting: UNMET.md) | no (as required): an error of a check itself
    faults = re.findall(r"^\| ([^|]+) \| ([^|]+) \| [^|]+ \| [^|]+ \| (yes|NO[^|]*|no \(as required\)) \| (\d+) \|$",
                        log, re.M)
    rc = exit_status(log, name)
    ok = "green" if rc == 0 else f"FAILED, exit {rc}"
    out = [f"| step | wall time |", "| --- | --- |",
           f"| `.ci/run` in all ({ok}) | **{minutes(total)}** |",
           f"| pytest ({pm.group(1)} passed{', ' + pm.group(2) + ' failed' if pm.group(2) else ''}) "
           f"| {minutes(float(pm.group(3)))} |",
           f"| `make faults` ({fm.group(1)}/{fm.group(2)} caught) | {minutes(float(fm.group(3)))} |",
           f"| the rest (apt-get, tools check, venvs, UNMET.md) "
           f"| {minutes(total - float(pm.group(3)) - float(fm.group(3)))} |", "",
           f"The {min(TOP, len(durs))} slowest test phases (`pytest --durations={TOP}`):", "",
           "| s | phase | test |", "| --- | --- | --- |"]
    out += [f"| {float(s):.1f} | {ph} | `{t}` |" for s, ph, t in durs[:TOP]]
    if faults:
        out += ["", "Each fault's share of `make faults` (its groups run side by side, one per "
                "core; a check already run on the same GDS by pytest is read from `mk/cached.sh`'s store):", "",
                "| s | fault | check |", "| --- | --- | --- |"]
        out += [f"| {s} | {f.strip()} | {c.strip()} |" for f, c, _, s in faults]
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("readme", type=Path)
    ap.add_argument("--ci", type=Path, required=True)
    ap.add_argument("--lna", type=Path)
    ap.add_argument("--note", default="", help="where and when (machine, cores, commit)")
    ap.add_argument("--lna-where", default="on all cores",
                    help="how make lna was run (cores, commit, what else ran), after '`make lna` '")
    a = ap.parse_args(argv)
    lines = [BEGIN, ""]
    if a.note:
        lines += [a.note, ""]
    lines += ci_block(a.ci.read_text(errors="replace"), str(a.ci))
    if a.lna:
        lna = a.lna.read_text(errors="replace")
        lines += ["", f"`make lna` {a.lna_where}: **{minutes(real_seconds(lna, str(a.lna)))}** "
                      f"(exit {exit_status(lna, str(a.lna))})."]
    lines += ["", END]
    text = a.readme.read_text()
    if BEGIN not in text or END not in text:
        raise SystemExit(f"ci_times: {a.readme} has no {BEGIN} ... {END} block")
    head, rest = text.split(BEGIN, 1)
    a.readme.write_text(head + "\n".join(lines) + rest.split(END, 1)[1])
    print(f"ci_times: {a.readme}: block rewritten from {a.ci}" + (f" and {a.lna}" if a.lna else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
