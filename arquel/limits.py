"""One value of a block's specification files, for the Makefiles (no limit is written in mk/*.mk).

    python -m arquel.limits designs/lna_nc rows.area.limit        -> 0.04
    python -m arquel.limits designs/lna_nc checks.centroid_pairs  -> Q1*:Q2*,P1*:P2*,PB:P1*:1p
    python -m arquel.limits designs/lna_nc sets.signoff           -> typ,slow,fast,sf,fs
    python -m arquel.limits designs/lna_nc temperatures           -> 0,27,85

Keys: ``rows.<row>.limit`` (spec.yaml), ``checks.<field>`` (spec.yaml ``checks:``, or the block's
checks.yaml), ``sets.<name>`` and ``temperatures`` (corners.yaml, or checks.yaml for sets). A list
prints comma-joined. A key that is not there, or a file that does not load, exits 1 naming the file
and the key, and prints nothing on stdout: a recipe reading it gets an empty value, which every
consumer refuses (layout/area.py, centroid_check.py, guard_check.py need their limit).
"""
from __future__ import annotations

import sys
from pathlib import Path
from typing import Any

from .corners import CornerError, load_corners
from .spec import SpecError, load_spec


class LimitError(KeyError):
    """A key that the block's specification files do not hold (names the file and the key)."""

    def __str__(self) -> str:
        return str(self.args[0])


def value(design: str | Path, key: str) -> Any:
    """The value of *key* in the block's specification files (units as the file states them)."""
    design = Path(design)
    parts = key.split(".")
    if parts[0] == "rows" and len(parts) == 3 and parts[2] == "limit":
        spec = load_spec(design / "spec.yaml")
        if parts[1] not in spec.rows:
            raise LimitError(f"{spec.path}: rows.{parts[1]}: no such row")
        return spec.rows[parts[1]].limit
    if parts[0] == "checks" and len(parts) == 2:
        return load_spec(design / "spec.yaml").limit(parts[1])
    if parts[0] == "sets" and len(parts) == 2:
        return load_corners(design / "corners.yaml").named_set(parts[1])
    if key == "temperatures":
        cs = load_corners(design / "corners.yaml")
        if not cs.temperatures:
            raise LimitError(f"{cs.path}: temperatures: missing or empty")
        return cs.temperatures
    raise LimitError(f"{design}: {key}: not a key (rows.<row>.limit, checks.<field>, sets.<name>, temperatures)")


def text(v: Any) -> str:
    """*v* as the Makefiles pass it: numbers with %g, lists comma-joined."""
    if isinstance(v, (list, tuple)):
        return ",".join(text(x) for x in v)
    return f"{v:g}" if isinstance(v, float) else str(v)


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 2:
        print("usage: python -m arquel.limits DESIGN KEY", file=sys.stderr)
        return 2
    try:
        print(text(value(args[0], args[1])))
    except (SpecError, CornerError, LimitError) as e:
        print(f"arquel.limits: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
