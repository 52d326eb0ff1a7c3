"""Table of the issue-40 headroom attempts (`make headroom`): every attempt's rows at typ, slow and
fast from `arquel check --json`, its maximum-input rating and its layout area.

    python designs/lna_nc/headroom/table.py BUILD_DIR COMMIT > designs/lna_nc/headroom/table.md

BUILD_DIR holds <name>.json (arquel check) and <name>.area (gen_lna's line) per attempt.
"""
from __future__ import annotations

import json
import re
import sys
from pathlib import Path

NAMES = ("committed", "A1", "A2", "B1", "C1", "BC1")
ROWS = ("s21", "nf", "s11", "s22", "supply_current", "iip3", "p1db_in", "supply_rejection", "stability")


def main(build: Path, commit: str) -> int:
    out = [f"Written by `make headroom` at commit {commit} (arquel check --short at each corner's "
           "calibrated code; area: layout/gen_lna.py on the attempt's netlist). Maximum input: the "
           "2 GHz available input at which the first terminal pair reaches its rating (SHORT "
           "compression sweep -36, -28, -24 ... -16 dBm; `<=` already at -36 dBm). A row that "
           "fails its limit is marked FAIL.", "",
           "| attempt | corner | maximum input dBm (pair) | ratings at spec levels | least margin V (where) | "
           + " | ".join(ROWS) + " | model box | area mm2 |",
           "|" + " --- |" * (7 + len(ROWS))]
    for n in NAMES:
        js = build / f"{n}.json"
        if not js.exists():
            raise SystemExit(f"headroom table: {js} missing (make headroom did not finish it)")
        d = json.loads(js.read_text())
        area_txt = (build / f"{n}.area").read_text()
        m = re.search(r"=\s*([\d.]+)\s*mm2", area_txt)
        if not m:
            raise SystemExit(f"headroom table: no area in {build / (n + '.area')}: {area_txt!r}")
        area = float(m.group(1))
        by = {(r["row"], r["corner"]): r for r in d["rows"]}
        for c in d["corners"]:
            rt = c["ratings"]
            mi, w = rt["max_input"], rt["worst"]
            b = {"below": "<= ", "above": ">= ", None: ""}[mi["bound"]]
            cells = []
            for k in ROWS:
                r = by[(k, c["corner"])]
                cells.append(f"{r['measured']:.2f}" + ("" if r["ok"] else " FAIL"))
            box = [v for v in d["violations"] if v.startswith(c["corner"] + ":")]
            out.append(f"| {n} | {c['corner']} (code {c['code']}) | {b}{mi['dbm']:.1f} ({mi['device']} {mi['pair']}) | "
                       f"{rt['count']} | {w['margin']:+.3f} ({w['device']} {w['pair']}, {w['where']}) | "
                       + " | ".join(cells) + f" | {'ok' if not box else 'OUT: ' + '; '.join(box)} | "
                       f"{area:.4f}{'' if area <= 0.04 else ' FAIL'} |")
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main(Path(sys.argv[1]), sys.argv[2]))
