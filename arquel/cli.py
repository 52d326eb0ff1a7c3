"""``arquel`` command line.

Subcommands are registered in :data:`COMMANDS` as
``name -> (help, add_arguments(parser), run(args) -> exit code)``.
To add one, write those two functions and add an entry (or call
:func:`register` from another module before :func:`main` runs).
"""

from __future__ import annotations

import argparse
import sys
from pathlib import Path
from typing import Callable

AddArgs = Callable[[argparse.ArgumentParser], None]
Run = Callable[[argparse.Namespace], int]


def _handcalc_args(p: argparse.ArgumentParser) -> None:
    p.add_argument("design", type=Path, help="design directory holding spec.yaml (e.g. designs/lna_nc)")
    p.add_argument("--nx1", type=int, default=2, help="Q1 (= Q3) emitter count Nx (default 2)")
    p.add_argument("--temp", type=float, default=27.0, help="temperature, C (default 27)")


def _handcalc_run(args: argparse.Namespace) -> int:
    from .handcalc import format_sizing, initial_sizing
    from .spec import load_spec

    spec = load_spec(args.design)
    print(format_sizing(initial_sizing(spec, nx1=args.nx1, temp_c=args.temp), spec))
    return 0


def _netlist_args(p: argparse.ArgumentParser) -> None:
    p.add_argument("design", type=Path, help="design folder; writes <design>/<name>.spice")
    p.add_argument("--check", action="store_true",
                   help="write nothing; exit 1 if the committed netlist differs from the rendering")


def _netlist_run(args: argparse.Namespace) -> int:
    from .netlist import NetlistError, load_sizing, render_netlist

    try:
        text = render_netlist(args.design, load_sizing(args.design / "sizing.yaml"), symbolic=False)
    except NetlistError as exc:
        print(f"arquel netlist: error: {exc}", file=sys.stderr)
        return 1
    out = args.design / f"{args.design.resolve().name}.spice"
    if args.check:
        same = out.exists() and out.read_text() == text
        print(f"{out}: {'matches' if same else 'DIFFERS from'} the template rendered with sizing.yaml")
        return 0 if same else 1
    out.write_text(text)
    print(f"wrote {out}")
    return 0


def _lazy(module: str, attr: str):
    """Import a subcommand's module only when it runs (keeps `arquel handcalc` light)."""
    def call(x):
        import importlib
        return getattr(importlib.import_module(f"arquel.{module}"), attr)(x)
    return call


COMMANDS: dict[str, tuple[str, AddArgs, Run]] = {
    "handcalc": ("print the first-order hand sizing of a design", _handcalc_args, _handcalc_run),
    "netlist": ("render the sized (concrete) netlist of a design from its template and sizing.yaml",
                _netlist_args, _netlist_run),
    "check": ("run the benches at corners and hold every row against the frozen spec",
              _lazy("check", "add_args"), _lazy("check", "run")),
    "trim": ("calibrate the 3-bit bias trim per corner and temperature",
             _lazy("trim", "add_args"), _lazy("trim", "run")),
    "datasheet": ("write the datasheet (markdown + PNG plots) from the run results",
                  _lazy("datasheet", "add_args"), _lazy("datasheet", "run")),
    "bench": ("measure simulation throughput: batched vs per-candidate, --jobs 1 vs nproc (make bench)",
              _lazy("bench", "add_args"), _lazy("bench", "run")),
    "unmet": ("print the list of figures not yet met (UNMET.md); --release builds the bundle if it is empty",
              _lazy("unmet", "add_args"), _lazy("unmet", "run")),
    "size": ("spec to a signed-off sizing: corner-aware search with layout allowances, layout/extraction "
             "qualification, adoption with provenance", _lazy("size", "add_args"), _lazy("size", "run")),
    "retarget": ("arquel size on spec variants (copies of the design), one table: make retarget",
                 _lazy("size", "retarget_args"), _lazy("size", "retarget_run")),
    "xschem": ("netlist the design's xschem view and compare it device by device with the tool's netlist",
               _lazy("xschem", "add_args"), _lazy("xschem", "run")),
    "optimize": ("size the design by simulation: fixed relations or NSGA-II/Optuna, Pareto CSV, report",
                 _lazy("optimize", "add_args"), _lazy("optimize", "run")),
    "mixer-nf": ("passive-mixer NF methods (harmonic transfer / trnoise) on ideal known-answer mixers",
                 _lazy("mixernf", "add_args"), _lazy("mixernf", "run")),
    "switch": ("bypass switch (issue 16): 'check' every row at corners, 'size' by simulation",
               _lazy("switch", "add_args"), _lazy("switch", "run")),
    "losses": ("post-layout loss report: what each net family's wiring costs, mirror/emitter IR drops, "
               "branch currents; --check holds it against the layout targets",
               _lazy("losses", "add_args"), _lazy("losses", "run")),
    "stability": ("stability note: mu, K, |Delta| before and after the stabilising network, schematic and "
                  "extracted (stability.md, stability.png)", _lazy("stabnote", "add_args"), _lazy("stabnote", "run")),
    "mixer": ("I/Q passive mixer and LNA -> mixer front-end (issue 17): 'check' every row, 'size' by simulation",
              _lazy("mixer", "add_args"), _lazy("mixer", "run")),
}


def register(name: str, help_text: str, add_args: AddArgs, run: Run) -> None:
    """Add a subcommand ``name``."""
    COMMANDS[name] = (help_text, add_args, run)


def build_parser() -> argparse.ArgumentParser:
    """The top-level parser with one subparser per :data:`COMMANDS` entry."""
    parser = argparse.ArgumentParser(prog="arquel", description="Arquel: analog/RF sizing on IHP SG13G2")
    sub = parser.add_subparsers(dest="command", required=True)
    for name, (help_text, add_args, run) in COMMANDS.items():
        sp = sub.add_parser(name, help=help_text)
        add_args(sp)
        sp.set_defaults(_run=run)
    return parser


def main(argv: list[str] | None = None) -> int:
    """Entry point of the ``arquel`` console script; returns the exit code."""
    from .corners import CornerError
    from .spec import SpecError

    args = build_parser().parse_args(argv)
    try:
        return int(args._run(args) or 0)
    except (SpecError, CornerError) as e:
        print(f"arquel: error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
