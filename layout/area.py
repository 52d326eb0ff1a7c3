"""Bounding-box area of the top cell of a GDS, checked against a limit.

    klayout -zz -r layout/area.py -rd gds=build/lna_nc/layout/lna_nc.gds -rd limit=MM2 \
            [-rd out=build/lna_nc/layout/area.txt] [-rd check=1]

The limit is the area row's of the block's spec.yaml (the Makefiles pass it: mk/layout.mk,
switch.mk, mixer.mk); there is no default. With check=1 the exit code is 1 when the area exceeds
the limit (mm2). A missing or unparsed limit, or a GDS without a top cell, exits 1 whatever
check says, and writes no report (arquel check then finds no area: not measured, a failure).
"""
import sys

import pya

g = globals()
gds = g.get("gds") or "build/lna_nc/layout/lna_nc.gds"
try:
    limit = float(g.get("limit") or "")
except ValueError:
    limit = None
if limit is None or not limit > 0:
    # a limit that was not passed or not read is a failure, never a default
    print("area %s: FAIL: -rd limit=MM2 (the spec's area row) missing or not a positive number: %r"
          % (gds, g.get("limit")))
    sys.stdout.flush()
    sys.exit(1)
ly = pya.Layout()
ly.read(gds)
top = ly.top_cell()
if top is None:
    print("area %s: FAIL: no top cell" % gds)
    sys.stdout.flush()
    sys.exit(1)
bb = top.dbbox()
a = bb.width() * bb.height() * 1e-6
ok = a <= limit
text = ("area %s: cell %s bbox %.2f x %.2f um = %.5f mm2 (limit %.4f mm2) %s"
        % (gds, top.name, bb.width(), bb.height(), a, limit, "PASS" if ok else "FAIL"))
print(text)
if g.get("out"):
    with open(g["out"], "w") as f:
        f.write(text + "\n")
sys.stdout.flush()
if g.get("check") and not ok:
    sys.exit(1)
