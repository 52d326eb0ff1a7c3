"""``arquel bench``: throughput of the simulation fan-out, as ratios from one run (``make bench``).

Measured on this machine, in one run:

1. candidates/s of the small-signal bench at typ: one ngspice process for N candidates (batched),
   one process per candidate, and the batch split over all workers (the optimiser's fan-out);
2. wall time of ``arquel check`` (3 corner sets, short benches) with ``--jobs 1`` and with
   ``--jobs nproc``;
3. with ``--full``: ``arquel check`` with the full benches at 5 corner sets plus a 200-sample
   Monte Carlo, ``--jobs 1`` against ``--jobs nproc`` (the parallel issue's >= 5x target).

Speed targets are never timed tests: this prints figures and writes ``build/<design>/bench.json``.
"""
from __future__ import annotations

import argparse
import json
import os
import subprocess
import sys
import time
from pathlib import Path

from .executor import default_jobs
from .corners import load_corners
from .runner import build_dir, write_atomic


def _timed(cmd: list[str], log: Path) -> float:
    """Run *cmd*, its output to *log*; return wall seconds (raise if it fails to run)."""
    log.parent.mkdir(parents=True, exist_ok=True)
    t = time.time()
    with log.open("w") as fh:
        rc = subprocess.run(cmd, stdout=fh, stderr=subprocess.STDOUT).returncode
    if rc not in (0, 2):  # 2 = a spec row failed, the timing still stands
        raise RuntimeError(f"{' '.join(cmd)} exited {rc} (log {log})")
    return time.time() - t


def _check_cmd(design: Path, jobs: int, build: Path, full: bool) -> list[str]:
    cmd = [sys.executable, "-m", "arquel.cli", "check", str(design), "--jobs", str(jobs),
           "--build", str(build)]
    # the corner sets of corners.yaml: `signoff` for the full check, `ci` for the short one
    cs = load_corners(Path(design) / "corners.yaml")
    if full:
        return cmd + ["--corners", ",".join(cs.named_set("signoff")), "--mc", "200", "--seed", "1"]
    return cmd + ["--corners", ",".join(cs.named_set("ci")), "--short"]


def run_bench(design: Path, n: int, full: bool, out=sys.stdout) -> dict:
    """Run the measurements above; return them (seconds and ratios)."""
    from .optimize import bench as candidate_bench
    work = build_dir(design) / "bench"
    nproc = default_jobs()
    res = {"nproc": nproc, "cpu": os.uname().machine}
    print(f"make bench: {design.name} on {nproc} core(s)", file=out, flush=True)
    res["candidates"] = candidate_bench(design, n, work / "candidates", out=out, workers=nproc)
    for label, is_full in (("check_short_3", False),) + ((("check_full_5_mc200", True),) if full else ()):
        t1 = _timed(_check_cmd(design, 1, work / f"{label}_j1", is_full), work / f"{label}_j1.log")
        tn = _timed(_check_cmd(design, nproc, work / f"{label}_jn", is_full), work / f"{label}_jn.log")
        res[label] = {"jobs1_s": t1, f"jobs{nproc}_s": tn, "ratio": t1 / tn}
        what = ("full benches, 5 corner sets + MC 200" if is_full else "short benches, 3 corner sets")
        print(f"  arquel check ({what}): --jobs 1 {t1:7.1f} s, --jobs {nproc} {tn:7.1f} s, "
              f"ratio {t1 / tn:.2f}x", file=out, flush=True)
    write_atomic(build_dir(design) / "bench.json", json.dumps(res, indent=1))
    return res


def add_args(p: argparse.ArgumentParser) -> None:
    p.add_argument("design", type=Path)
    p.add_argument("-n", type=int, default=16, help="candidates of the throughput bench (default 16)")
    p.add_argument("--full", action="store_true",
                   help="also time the full check (5 corner sets + MC 200) at --jobs 1 and nproc")


def run(args: argparse.Namespace) -> int:
    try:
        run_bench(args.design, args.n, args.full)
        return 0
    except (OSError, RuntimeError, ValueError) as exc:
        print(f"arquel bench: error: {exc}", file=sys.stderr)
        return 1
