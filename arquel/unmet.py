"""The one list of figures not yet met (``UNMET.md`` at the project's root).

Every target that waits is a row of that table (block, row, target, measured, why); nothing else
may be skipped. CI prints it on every run (``arquel unmet``), and ``make release`` refuses while
it holds a row (``arquel unmet --release``).
"""
from __future__ import annotations

import argparse
import re
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
#: the list (a test that needs another list runs a scratch copy of the checkout holding it: faults/scratch.py)
UNMET = ROOT / "UNMET.md"
COLUMNS = ("block", "row", "target", "measured", "why")


class UnmetError(ValueError):
    """UNMET.md is malformed (the message names the file and the line)."""


def load(path: Path = UNMET) -> list[dict[str, str]]:
    """Rows of the table in *path* (a missing file is an error: the list must exist)."""
    if not path.exists():
        raise UnmetError(f"{path}: missing (the list of figures not yet met must exist, even empty)")
    rows, header = [], None
    for n, line in enumerate(path.read_text().splitlines(), 1):
        if not line.startswith("|"):
            continue
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if header is None:
            header = tuple(c.lower() for c in cells)
            if header != COLUMNS:
                raise UnmetError(f"{path}:{n}: header must be | {' | '.join(COLUMNS)} |, got {line!r}")
            continue
        if all(set(c) <= set("-: ") for c in cells):
            continue  # the separator line
        if len(cells) != len(COLUMNS) or not all(cells):
            raise UnmetError(f"{path}:{n}: a row needs all of {', '.join(COLUMNS)}: {line!r}")
        rows.append(dict(zip(COLUMNS, cells)))
    if header is None:
        raise UnmetError(f"{path}: no table found (header | {' | '.join(COLUMNS)} |)")
    return rows


_ROW = re.compile(r"^(\w+)\s*\((schematic|pex)(?::\s*([^)]*))?\)$")


def waiting(block: str, path: Path | None = None) -> list[tuple[str, str, set[str] | None]]:
    """Spec rows of *block* that the list lets wait: (row, source, corners or None = all).

    A row cell of the form ``s21 (pex: slow@85C, fs@85C)`` names a spec row, the view
    (``schematic`` or ``pex``) and optionally the corner@temperature pairs; other row cells
    (targets that are not a spec row, such as a missing block) wait nothing in `arquel check`.
    """
    path = path or UNMET
    if not path.exists():
        return []
    out = []
    for r in load(path):
        if r["block"] != block:
            continue
        m = _ROW.match(r["row"])
        if m:
            corners = {c.strip() for c in m.group(3).split(",")} if m.group(3) else None
            out.append((m.group(1), m.group(2), corners))
    return out


def listed_rows(block: str, path: Path | None = None) -> set[str]:
    """Names of *block*'s rows the list holds in any form (``area_combined (issue 16)``,
    ``s21 (pex: ...)``): the first word of each row cell. A row that is not measured at all (a
    bench or a layout not built yet) prints as waiting when it is here, and fails when not."""
    path = path or UNMET
    if not path.exists():
        return set()
    return {m.group(1) for r in load(path) if r["block"] == block and (m := re.match(r"^(\w+)", r["row"]))}


def is_waiting(waits, row: str, source: str, corner: str) -> bool:
    """Whether a failing (row, source, corner@temp) is listed in the waiting rows."""
    return any(w[0] == row and w[1] == source and (w[2] is None or corner in w[2]) for w in waits)


RELEASE_FILES = ("README.md", "UNMET.md", "designs/*/datasheet.md", "designs/*/datasheet/*.png",
                 "designs/*/*.spice", "designs/*/spec.yaml", "designs/*/sizing.yaml",
                 "designs/*/trim_table.csv", "designs/*/trim_table.png", "designs/*/layout.png",
                 "designs/*/spec-freeze.md", "designs/*/pareto.csv", "designs/*/optimiser-report.md")


def release(root: Path = ROOT, out: Path | None = None) -> Path:
    """Copy the release bundle (datasheets, netlists, reports) under build/release/."""
    out = out or root / "build" / "release"
    if out.exists():
        shutil.rmtree(out)
    for pat in RELEASE_FILES:
        for f in sorted(root.glob(pat)):
            dst = out / f.relative_to(root)
            dst.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(f, dst)
    return out


def add_args(p: argparse.ArgumentParser) -> None:
    p.add_argument("--file", type=Path, default=UNMET)
    p.add_argument("--release", action="store_true",
                   help="build the release bundle under build/release/, refused while the list holds a row")


def run(args: argparse.Namespace) -> int:
    try:
        rows = load(args.file)
    except UnmetError as exc:
        print(f"arquel unmet: error: {exc}", file=sys.stderr)
        return 1
    print(f"Figures not yet met ({args.file.name}): {len(rows)} row(s)")
    for r in rows:
        print(f"  [{r['block']}] {r['row']}: target {r['target']}; measured {r['measured']} -- {r['why']}")
    if args.release:
        if rows:
            print(f"make release: refused, {args.file.name} holds {len(rows)} row(s)", file=sys.stderr)
            return 1
        print(f"release bundle: {release()}")
    return 0
