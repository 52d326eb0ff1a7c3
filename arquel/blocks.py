"""Helpers shared by the block modules (``arquel.switch``, ``arquel.mixer``): corner lists from
the command line, rating-probe expressions, the LNA's rated pairs in a combined bench, JSON."""
from __future__ import annotations

from pathlib import Path

import numpy as np

from . import measure as M
from .corners import CornerError, load_corners
from .netlist import parse_subckt
from .runner import DUT_NETS, pair_expr  # noqa: F401 (pair_expr: the block modules import it from here)

ROOT = Path(__file__).resolve().parent.parent
LNA_DIR = ROOT / "designs" / "lna_nc"
#: the LNA's subckt pins -> the combined benches' top-level nets
#: the LNA instance's nets in every front-end bench (the same map as the LNA's own decks)
LNA_NETS = DUT_NETS


def corners_at(design: Path, names: str | None, temps: str | None, default_set: str | None = "signoff",
               every_temp: bool = False) -> list:
    """Corner sets named in *names* (comma list) of the design's corners.yaml, each at every
    temperature of *temps* (comma list of C) or at its own when *temps* is None.

    *names* None: the named set *default_set* of corners.yaml (None: every corner that is not a
    mismatch one); *temps* None with *every_temp*: the temperatures of corners.yaml. No corner or
    no temperature named is an error (nothing checked is not a pass)."""
    cs = load_corners(design)
    if names is None:
        picked = cs.named_set(default_set) if default_set else cs.plain()
    else:
        picked = [n.strip() for n in names.split(",") if n.strip()]
    if temps is None and every_temp:
        temps = ",".join(f"{t:g}" for t in cs.temperatures)
    tl = [t for t in temps.split(",") if t.strip()] if temps is not None else None
    if not picked or tl == []:
        raise CornerError(f"{cs.path}: no corner ({names!r}) or no temperature ({temps!r}) named")
    out = []
    for n in picked:
        c = cs.corner(n)
        out += [c.at(float(t)) for t in tl] if tl else [c]
    return out


def namer(pins: dict[str, str], inst: str, sub_pins: list[str]):
    """A subckt net -> the deck's name: its pin's top-level net, else ``inst.net``."""
    def name(n: str) -> str:
        return pins[n] if n in sub_pins else f"{inst}.{n}"
    return name


def lna_pairs(inst: str = "x2") -> list[dict]:
    """Rated terminal pairs of the LNA's committed netlist placed as *inst* on :data:`LNA_NETS`."""
    path = LNA_DIR / "lna_nc.spice"
    ls = parse_subckt(path.read_text(), str(path))
    return M.rated_pairs(ls.devices, namer(dict(zip(ls.pins, LNA_NETS)), inst, ls.pins))


def jsonable(x, drop: tuple[str, ...] = ()):
    """*x* with numpy scalars made plain and the dict keys in *drop* left out (recursively)."""
    if isinstance(x, dict):
        return {str(k): jsonable(v, drop) for k, v in x.items() if k not in drop}
    if isinstance(x, (list, tuple)):
        return [jsonable(v, drop) for v in x]
    if isinstance(x, (np.floating, np.integer, np.bool_)):
        return x.item()
    return x


def check_parser(sub, help_text: str, corners_default: str, full_help: str):
    """The ``check`` subcommand's common arguments (design, corners, temps, full)."""
    from pathlib import Path as _P
    c = sub.add_parser("check", help=help_text)
    c.add_argument("design", type=_P)
    c.add_argument("--corners", default=corners_default)
    c.add_argument("--temps", default=None, help="comma list of C: each corner set at each temperature")
    c.add_argument("--full", action="store_true", help=full_help)
    return c


def size_parser(sub, help_text: str, n_default: int):
    """The ``size`` subcommand's common arguments (design, seed, n, corners, temps)."""
    from pathlib import Path as _P
    s = sub.add_parser("size", help=help_text)
    s.add_argument("design", type=_P)
    s.add_argument("--seed", type=int, default=1)
    s.add_argument("--n", type=int, default=n_default, help="candidates drawn from the grid (plus the current sizing)")
    s.add_argument("--corners", default=None, help="default: the `signoff` set of corners.yaml")
    s.add_argument("--temps", default=None, help="default: the temperatures of corners.yaml")
    return s


def dispatch(tool: str, actions: dict, errors: tuple, args) -> int:
    """Run ``actions[args.action](args)``; an error of *errors* prints ``arquel TOOL: error: ..``, exit 1."""
    import sys
    try:
        return actions[args.action](args)
    except errors as exc:
        print(f"arquel {tool}: error: {exc}", file=sys.stderr)
        return 1
