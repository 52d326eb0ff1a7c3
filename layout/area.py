"""Bounding-box area of the top cell of a GDS, checked against a limit.

    klayout -zz -r layout/area.py -rd gds=build/layout/lna_nc.gds -rd limit=0.04 \
            [-rd out=build/layout/area.txt] [-rd check=1]
With check=1 the exit code is 1 when the area exceeds the limit (mm2).
"""
import sys

import pya

g = globals()
gds = g.get("gds") or "build/layout/lna_nc.gds"
limit = float(g.get("limit") or 0.04)
ly = pya.Layout()
ly.read(gds)
top = ly.top_cell()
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
