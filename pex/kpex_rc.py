"""Run kpex (klayout-pex) with our tech-info override for IHP SG13G2.

Run with the kpex venv's Python:  python pex/kpex_rc.py --tech-out T.json -- <kpex args...>
                                  python pex/kpex_rc.py --selfcheck N

kpex 0.6.12's IHP tech info has no layer derived from EmWind (33/0), the npn13G2 emitter window.
The kit's (and kpex's) LVS deck connects the emitter terminal to Metal1 *through* EmWind
(connect(npn13G2_e_pin, emwind_drw); connect(emwind_drw, metal1_con)), so `--mode RC` refuses to
build the resistance network (the emitter would hang off its net). The override adds a computed
layer for the LVS layer `emwind_drw` drawn on the GDS pair of Metal1 (8/0): the emitter window
shapes join the Metal1 conductor of their net, and the emitter terminal becomes a port on that
Metal1. The window lies wholly under the emitter's Metal1 strap, so the merged Metal1 polygon is
unchanged for the capacitance (no extra area) and for the resistance (same sheet); the emitter
contact resistance itself is inside the kit's HBT model (re), so nothing is lost or counted twice.

kpex has no CLI option for a tech file; we patch PDKConfig for the run (no file of the installed
package is modified).

Two speed patches (``speed_patches``; ``KPEX_SPEED=off`` runs kpex alone: the reference a designer
re-extracts with when a new layout's netlist is in doubt, the same netlist in minutes more, never
a different one). On the clean LNA layout
the reduced netlist was the same file as kpex's alone but for its date line (11 min -> 1 min 54 s
on one core, with ``--log-level info``); ``--selfcheck N`` (tests/test_pex.py) compares the
clipping with kpex's own on N random areas:
- ``ExtractionResults.summarize`` is called three times on the same results (the CSV, the netlist
  expander, the RC check); it is computed once and each caller gets its own deep copy.
- ``Area.clipped_to_cell`` cuts an area down to a node's Voronoi cell by the half-plane of every
  other candidate site, in x order, in pure Python (most of kpex's time on our layouts: each
  doubled via is a node). The patch takes the sites nearest first and skips a half-plane that
  holds the contours' bounding box whole (the contours stay as they are) or stops at one that
  holds none of it (nothing is left), both found from the box's corners; past twice the box's
  reach from the node no site can cut it. The same half-planes cut the same cell: only the
  rounding of the clipped points differs (<= 4e-16 of the area in the self-check).
"""
from __future__ import annotations

import json
import os
import sys

EMWIND_LAYER = {
    "kind": "KIND_REGULAR",
    "layer_info": {
        "purpose": "PURPOSE_METAL",
        "name": "emwind_drw",
        "description": "EmWind (npn13G2 emitter window) merged into Metal1 (arquel override)",
        "drw_gds_pair": {"layer": 8},
    },
    "original_layer_name": "Metal1",
    "process_layer_name": "Metal1",
}


def write_override(src: str, dst: str) -> None:
    d = json.load(open(src))
    names = {c["layer_info"]["name"] for c in d["lvs_computed_layers"]}
    if "emwind_drw" not in names:
        d["lvs_computed_layers"].append(EMWIND_LAYER)
    d["name"] = d.get("name", "sg13g2") + "+arquel-emwind"
    os.makedirs(os.path.dirname(os.path.abspath(dst)), exist_ok=True)
    with open(dst, "w") as fh:
        json.dump(d, fh, indent=1)


def speed_patches() -> None:
    """Install the two speed patches (module docstring) into the imported kpex."""
    import copy
    from klayout_pex.rcx25 import capacitance_distributor as cd
    from klayout_pex.rcx25.extraction_results import ExtractionResults

    summarize = ExtractionResults.summarize

    def summarize_once(self):
        if not hasattr(self, "_arquel_summary"):
            self._arquel_summary = summarize(self)
        return copy.deepcopy(self._arquel_summary)

    ExtractionResults.summarize = summarize_once

    def clipped_to_cell(self, sites, index, origin):
        sx, sy = sites[index].x - origin.x, sites[index].y - origin.y
        contours = self.contours
        # the other sites nearest first: their half-planes shrink the box at once, and past twice
        # the box's reach from this site none can cut it (kpex takes them in x order)
        near = sorted((((o.x - origin.x - sx) ** 2 + (o.y - origin.y - sy) ** 2, j)
                       for j, o in enumerate(sites) if j != index))
        box = reach2 = None
        for d2, j in near:
            if not contours:
                break  # kpex clips an empty list to an empty list
            if box is None:
                xs = [p[0] for cn, _ in contours for p in cn]
                ys = [p[1] for cn, _ in contours for p in cn]
                box = (min(xs), max(xs), min(ys), max(ys))
                reach2 = max((box[0] - sx) ** 2, (box[1] - sx) ** 2) + max((box[2] - sy) ** 2, (box[3] - sy) ** 2)
            if d2 > 4.0 * reach2 * (1.0 + 1e-9) + 1e-6:
                break  # every point of the box is nearer to this site than to this one and the rest
            other = sites[j]
            ox, oy = other.x - origin.x, other.y - origin.y
            nx, ny, c = ox - sx, oy - sy, (ox * ox + oy * oy - sx * sx - sy * sy) / 2.0
            # nx*x + ny*y - c at the box corner where it is largest, and where smallest
            hi = nx * (box[1] if nx >= 0 else box[0]) + ny * (box[3] if ny >= 0 else box[2]) - c
            if hi <= 0.0:
                continue  # every point inside: clip() would return each contour unchanged
            lo = nx * (box[0] if nx >= 0 else box[1]) + ny * (box[2] if ny >= 0 else box[3]) - c
            if lo > 0.0:
                contours = []  # every point outside: clip() would return nothing
                break
            contours = [(clipped, sign) for contour, sign in contours
                        if len(clipped := cd.clip(contour, nx, ny, c)) >= 3]
            box = None
        return cd.Area(contours)

    cd.Area.clipped_to_cell = clipped_to_cell


def selfcheck(n: int, seed: int = 1) -> int:
    """Compare the patched ``Area.clipped_to_cell`` with kpex's own on *n* random areas (boxes
    and polygons with holes and notches, 2-40 sites in and around them, every site's cell): each
    cell's area must agree within 1e-9 of the whole area (the half-planes are the same; only the
    order of the clips, and so the rounding, differs). Exit 0 if equal (tests/test_pex.py plants
    faults/kpex_nearest_left_out.patch, a clipping that skips the nearest site, which must fail it)."""
    import random

    import klayout.db as kdb
    from klayout_pex.rcx25 import capacitance_distributor as cd
    orig = cd.Area.clipped_to_cell
    speed_patches()
    fast = cd.Area.clipped_to_cell
    rnd = random.Random(seed)
    diff = cells = 0
    worst = 0.0
    for _ in range(n):
        reg = kdb.Region()
        for _ in range(rnd.randint(1, 4)):
            x, y = rnd.randint(-5000, 5000), rnd.randint(-5000, 5000)
            reg.insert(kdb.Box(x, y, x + rnd.randint(10, 8000), y + rnd.randint(10, 8000)))
        if rnd.random() < 0.5:  # a hole, and an L-shaped notch: holes and concave hulls
            b = reg.bbox()
            reg -= kdb.Region(kdb.Box(b.center().x - b.width() // 6, b.center().y - b.height() // 6,
                                      b.center().x + b.width() // 6, b.center().y + b.height() // 6))
            reg -= kdb.Region(kdb.Box(b.left, b.top - b.height() // 4, b.left + b.width() // 3, b.top))
        reg.merge()
        if reg.is_empty():
            continue
        b = reg.bbox()
        sites = [cd.NodeSite(rnd.uniform(b.left - 500, b.right + 500), rnd.uniform(b.bottom - 500, b.top + 500),
                             f"n{k}") for k in range(rnd.randint(2, 40))]
        origin = b.center()
        area = cd.Area.from_region(reg, origin)
        whole = area.area()
        for i in range(len(sites)):
            a = orig(area, sites, i, origin).area()
            f = fast(area, sites, i, origin).area()
            cells += 1
            worst = max(worst, abs(a - f) / whole)
            diff += abs(a - f) > 1e-9 * whole
    print(f"selfcheck: {n} random areas, {cells} cells: {diff} differ from kpex's clipping "
          f"(largest difference {worst:.1e} of the area)")
    return 0 if diff == 0 and cells > 0 else 1


def main(argv: list[str]) -> int:
    if argv[:1] == ["--selfcheck"] and len(argv) >= 2:
        return selfcheck(int(argv[1]))
    if len(argv) < 3 or argv[0] != "--tech-out" or "--" not in argv:
        print(__doc__, file=sys.stderr)
        return 1
    tech_out = argv[1]
    kpex_args = argv[argv.index("--") + 1:]
    from klayout_pex import pdk_config
    from klayout_pex.pdk_config import PDK, PDKConfig
    orig = PDK.IHP_SG13G2.config
    write_override(orig.tech_pb_json_path, tech_out)

    def config(self):
        if self == PDK.IHP_SG13G2:
            return PDKConfig(name=self, pex_lvs_script_path=orig.pex_lvs_script_path,
                             tech_pb_json_path=os.path.abspath(tech_out))
        return pdk_config.PDK.__dict__["_orig_config"].__get__(self)
    PDK._orig_config = PDK.__dict__["config"]
    PDK.config = property(config)
    if os.environ.get("KPEX_SPEED", "on") != "off":
        speed_patches()
    from klayout_pex.__main__ import main as kpex_main
    sys.argv = ["kpex"] + kpex_args
    return kpex_main()


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
