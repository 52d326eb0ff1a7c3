"""Run kpex (klayout-pex) with our tech-info override for IHP SG13G2.

Run with the kpex venv's Python:  python pex/kpex_rc.py --tech-out T.json -- <kpex args...>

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


def main(argv: list[str]) -> int:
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
    from klayout_pex.__main__ import main as kpex_main
    sys.argv = ["kpex"] + kpex_args
    return kpex_main()


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
