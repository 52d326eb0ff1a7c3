"""Run ngspice 45 in batch on decks rendered from the bench templates.

One ngspice process per (bench, corner) evaluates every candidate of a batch: the deck's control
section switches candidates with ``alterparam`` + ``reset``, so the kit's models are read once per
corner, never once per candidate. A failing candidate is reported with its index and corner; the
other candidates' results are kept.
"""
from __future__ import annotations

import fcntl
import os
import re
import shutil
import subprocess
import threading
from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path
from typing import Iterator, Protocol, Sequence

import jinja2

from .netlist import load_sizing, parse_subckt, render_netlist

ROOT = Path(__file__).resolve().parent.parent
BENCH_DIR = ROOT / "benches"

#: Number of ngspice processes started by this Python process (read by the batching test).
PROCESS_COUNT = 0
#: The lock file that marks a run folder as held by one job (:func:`claim_workdir`).
LOCK_NAME = ".arquel-run.lock"
#: coreutils' stdbuf makes ngspice's stdout line-buffered (it is block-buffered into a pipe)
LINEBUF = ["stdbuf", "-oL", "-eL"] if shutil.which("stdbuf") else []


class SimError(RuntimeError):
    """ngspice could not run a deck at all (missing PDK, simulator absent, deck error)."""


#: Folders held by this process (a second guard beside flock, which some network file systems
#: emulate per process rather than per open file)
_HELD: set[str] = set()
_HELD_LOCK = threading.Lock()


@contextmanager
def claim_workdir(workdir: Path | str) -> Iterator[Path]:
    """Hold *workdir* for one job's run: no two jobs may share a run folder.

    The claim is an exclusive, non-blocking ``flock`` on ``<workdir>/.arquel-run.lock`` (each
    claim opens its own file description, so two threads of one process exclude each other too;
    the kernel releases it if the process dies) plus an in-process registry. Creates the folder.

    Raises:
        SimError: another job (thread or process) holds the folder; the message names it.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    key = str(workdir.resolve())
    busy = SimError(f"run folder {workdir} is held by another job: each job needs its own folder "
                    f"(outputs of two jobs would overwrite each other)")
    with _HELD_LOCK:
        if key in _HELD:
            raise busy
        _HELD.add(key)
    fd = -1
    try:
        fd = os.open(workdir / LOCK_NAME, os.O_RDWR | os.O_CREAT, 0o644)
        try:
            fcntl.flock(fd, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            raise busy from None
        yield workdir
    finally:
        if fd >= 0:
            os.close(fd)  # closing the description releases the flock
        with _HELD_LOCK:
            _HELD.discard(key)


class CornerLike(Protocol):
    name: str
    libs: Sequence[tuple[str, str]]
    temp_c: float
    vdd: float


@dataclass
class BatchRun:
    """What one ngspice process left behind."""

    bench: str
    corner: str
    workdir: Path
    n: int
    stdout: str
    returncode: int
    errors: dict[int, str] = field(default_factory=dict)

    def file(self, i: int, suffix: str) -> Path:
        return self.workdir / f"{i}_{suffix}.txt"

    def section(self, tag: str) -> str:
        """Text printed between ``@@<tag>`` and the next ``@@`` marker."""
        m = re.search(r"^@@" + re.escape(tag) + r"\s*\n(.*?)(?=^@@|\Z)", self.stdout, re.M | re.S)
        return m.group(1) if m else ""


def build_dir(design: Path | str) -> Path:
    """The design's own results folder ``build/<design>/`` (one design never writes another's)."""
    return ROOT / "build" / Path(design).resolve().name


def write_atomic(path: Path, text: str) -> Path:
    """Write *text* to *path* through a temporary file and a rename: a killed run leaves either the
    previous complete file or the new one, never half of one."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    tmp.write_text(text)
    os.replace(tmp, path)
    return path


def pdk_paths() -> tuple[Path, Path]:
    """Return (kit root, kit .spiceinit); raise SimError naming what is missing."""
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    init = root / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise SimError(f"PDK not found: {init} does not exist (set PDK_ROOT to the folder holding ihp-sg13g2)")
    return root, init


def ngspice_env(init: Path) -> dict[str, str]:
    """Environment of an ngspice process: the kit (``PDK``, ``PDK_ROOT``)."""
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(init.parents[3]))
    return env


#: The deck's top-level nets on the LNA's pins, in pin order (``X1 in out vdd 0 t0 t1 t2 pd``
#: in benches/_header.j2: trim bits t0..t2, power-down pd, driven low unless a bench sets it).
DUT_NETS = ("in", "out", "vdd", "0", "t0", "t1", "t2", "pd")


def hbt_probes(netlist_text: str, inst: str = "x1", pins: Sequence[str] = ()) -> list[dict]:
    """ngspice expressions for the terminal voltages and Ic of every npn13G2 in the DUT.

    Pins of the subckt map to the deck's top-level nets (:data:`DUT_NETS` unless *pins* given).
    """
    sub = parse_subckt(netlist_text)
    top = dict(zip(sub.pins, pins or DUT_NETS))

    def node(n: str) -> str:
        if n in top:
            return "0" if top[n] == "0" else f"v({top[n]})"
        return f"v({inst}.{n})"

    out = []
    for d in sub.by_model("npn13G2"):
        tag = d.name.lower().lstrip("x")
        out.append({
            "tag": tag, "name": d.name, "nx": d.params.get("Nx", "1"),
            "c": node(d.nodes["c"]), "b": node(d.nodes["b"]), "e": node(d.nodes["e"]),
            "s": node(d.nodes["sub"]),
            "ic": f"@q.{inst}.{d.name.lower()}.qnpn13g2[ic]",
        })
    return out


def pair_expr(a: str, b: str) -> str:
    """ngspice expression of V(a) - V(b) (net names as in the deck; ``0`` is ground)."""
    va = "0" if a == "0" else f"v({a})"
    return va if b == "0" else f"{va} - v({b})"


def dut_pairs(netlist_text: str, inst: str = "x1", pins: Sequence[str] = ()) -> list[dict]:
    """Every rated terminal pair of every device of the DUT (``measure.rated_pairs``: the
    npn13G2's six pairs, substrate included, and each MOS's), its nets named as in the deck:
    subckt pins on the deck's top-level nets (:data:`DUT_NETS` unless *pins* given), inner
    nets as ``inst.net``."""
    from .measure import rated_pairs
    sub = parse_subckt(netlist_text)
    top = dict(zip(sub.pins, pins or DUT_NETS))
    # node 0 is ground in a subckt too
    return rated_pairs(sub.devices, lambda n: "0" if n == "0" else top.get(n, f"{inst}.{n}"))


def pair_probes(pairs: list[dict]) -> list[str]:
    """One ngspice expression per distinct net pair of *pairs* (``measure.node_pairs`` order):
    the benches write probe k as ``rp_k`` (DC) or ``rt_k`` (largest |V| over a transient)."""
    from .measure import node_pairs
    return [pair_expr(a, b) for a, b in node_pairs(pairs)]


def render_bench(bench: str, design_dir: Path, corner: CornerLike, candidates: list[dict],
                 dut_file: str = "dut.spice", netlist_text: str | None = None, **args) -> str:
    """Render ``benches/<bench>.cir.j2`` for one corner and a batch of candidates."""
    if netlist_text is None:
        netlist_text = render_netlist(design_dir, load_sizing(Path(design_dir) / "sizing.yaml"), True)
    ctx = dict(bench=bench, block=Path(design_dir).name, corner=corner, candidates=candidates,
               dut_file=dut_file, hbts=hbt_probes(netlist_text), vdd=corner.vdd, offset=0,
               pairs=pair_probes(dut_pairs(netlist_text)))
    ctx.update(args)
    return render_template(f"{bench}.cir.j2", **ctx)


def run_batch(bench: str, design_dir: Path, corner: CornerLike, candidates: list[dict],
              workdir: Path, netlist_text: str | None = None, **args) -> BatchRun:
    """Render and run one bench at one corner for all *candidates* in a single ngspice process.

    Args:
        bench: template name under ``benches/`` (without ``.cir.j2``).
        design_dir: the block's design folder.
        corner: corner set (libs, temperature, supply).
        candidates: parameter dicts; each holds every symbolic sizing variable and the trim bits.
        workdir: empty or reusable folder under ``build/``, this job's alone (claimed for the
            run: :func:`claim_workdir`); outputs are ``<i>_<kind>.txt`` (and ``<i>_<j>.raw``).
        netlist_text: symbolic DUT netlist (default: rendered from the design's template).
    Returns:
        The run; ``errors`` maps candidate index -> message for candidates that left no output.
    Raises:
        SimError: no kit or ngspice, or another job holds *workdir*.
    """
    _, init = pdk_paths()
    if not candidates:
        raise ValueError("run_batch: empty candidate list")
    with claim_workdir(workdir) as wd:
        return _run_batch(bench, design_dir, corner, candidates, wd, init, netlist_text, args)


def _run_batch(bench: str, design_dir: Path, corner: CornerLike, candidates: list[dict],
               workdir: Path, init: Path, netlist_text: str | None, args: dict) -> BatchRun:
    """:func:`run_batch` inside its claim of *workdir*."""
    global PROCESS_COUNT
    # an aborted ngspice may leave an old output behind: none may be read as this run's
    for old in [*workdir.glob("*_*.txt"), *workdir.glob("*_*.raw")]:
        old.unlink()
    if netlist_text is None:
        netlist_text = render_netlist(design_dir, load_sizing(Path(design_dir) / "sizing.yaml"), True)
    (workdir / "dut.spice").write_text(netlist_text)
    shutil.copy(init, workdir / ".spiceinit")
    env = ngspice_env(init)
    if shutil.which("ngspice") is None:
        raise SimError("ngspice not found on PATH")
    log_parts: list[str] = []
    errors: dict[int, str] = {}
    start, rc = 0, 0
    # ngspice in batch mode stops at the first candidate it cannot set up; the candidates after
    # it are then run again in a fresh process (files keep their indices), so no result is lost
    while start < len(candidates):
        deck = render_bench(bench, design_dir, corner, candidates[start:], netlist_text=netlist_text,
                            offset=start, **args)
        name = f"{bench}.cir" if start == 0 else f"{bench}_from{start}.cir"
        (workdir / name).write_text(deck)
        PROCESS_COUNT += 1
        # one stream, line-buffered: a candidate's error message must follow its own
        # "@@cand i" marker even when ngspice dies with output still in its stdout buffer
        proc = subprocess.run(LINEBUF + ["ngspice", "-b", name], cwd=workdir, env=env,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        out, rc = proc.stdout, proc.returncode
        log_parts.append(out)
        done = [i for i in range(start, len(candidates)) if (workdir / f"{i}_op.txt").exists()]
        missing = [i for i in range(start, len(candidates)) if i not in done]
        if not missing or "@@done" in out:
            break
        first = missing[0]
        errors[first] = "ngspice could not set up or solve this candidate (process stopped)"
        start = first + 1
    out = "\n".join(log_parts)
    (workdir / f"{bench}.log").write_text(out)
    run = BatchRun(bench, corner.name, workdir, len(candidates), out, rc)
    for i in range(len(candidates)):
        sec = run.section(f"cand {i}")
        msg = errors.get(i)
        if msg is None and not run.file(i, "op").exists():
            msg = "no operating point (did not converge or deck error)"
        elif msg is None and re.search(r"(timestep too small|singular matrix|no convergence|simulation\(s\) aborted)", sec, re.I):
            msg = "ngspice: " + re.search(r"[^\n]*(timestep too small|singular matrix|no convergence|aborted)[^\n]*", sec, re.I).group(0).strip()
        if msg:
            run.errors[i] = f"{bench} candidate {i} at corner '{corner.name}': {msg} (log {workdir / (bench + '.log')})"
    return run


def render_template(template: str, **ctx) -> str:
    """Render ``benches/<template>`` (a jinja2 ngspice deck) with *ctx*; unknown names are errors."""
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(BENCH_DIR)),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return env.get_template(template).render(**ctx)


def run_deck(deck: str, workdir: Path, name: str, outputs: Sequence[str] = ()) -> str:
    """Run one self-contained deck with the project's conventions; return its log.

    The kit's .spiceinit is copied beside the deck and ``PDK``/``PDK_ROOT`` are exported; the
    *outputs* the deck writes are deleted first (an aborted ngspice may leave an old or partial
    raw file behind). *workdir* is this job's alone, claimed for the run (:func:`claim_workdir`).
    Raises SimError when ngspice is absent, another job holds *workdir*, ngspice exits non-zero,
    never prints ``@@done``, or leaves an output missing; the log is kept as ``<name>.log``.
    """
    _, init = pdk_paths()
    if shutil.which("ngspice") is None:
        raise SimError("ngspice not found on PATH (ngspice 45 is needed for the mixer benches)")
    with claim_workdir(workdir) as wd:
        return _run_deck(deck, wd, name, outputs, init)


def _run_deck(deck: str, workdir: Path, name: str, outputs: Sequence[str], init: Path) -> str:
    """:func:`run_deck` inside its claim of *workdir*."""
    global PROCESS_COUNT
    for out in outputs:
        (workdir / out).unlink(missing_ok=True)
    shutil.copy(init, workdir / ".spiceinit")
    (workdir / f"{name}.cir").write_text(deck)
    PROCESS_COUNT += 1
    proc = subprocess.run(LINEBUF + ["ngspice", "-b", f"{name}.cir"], cwd=workdir, env=ngspice_env(init),
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log, rc = proc.stdout, proc.returncode
    (workdir / f"{name}.log").write_text(log)
    where = f"(deck {workdir / (name + '.cir')}, log {workdir / (name + '.log')})"
    bad = re.search(r"[^\n]*(timestep too small|singular matrix|no convergence|simulation\(s\) aborted|\berror:)[^\n]*",
                    log, re.I)
    if rc != 0 or "@@done" not in log or bad:
        why = bad.group(0).strip() if bad else f"exit {rc}, no @@done"
        raise SimError(f"ngspice failed on {name}: {why} {where}")
    missing = [o for o in outputs if not (workdir / o).is_file()]
    if missing:
        raise SimError(f"ngspice left no {', '.join(missing)} {where}")
    return log
