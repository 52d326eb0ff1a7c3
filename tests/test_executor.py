"""Fan-out of simulation jobs: order, progress/ETA, Monte Carlo split invariance, Dask LocalCluster.

The Dask test runs one short `arquel check` (typ) through a LocalCluster of worker processes and
requires the same figures as the local pool, to the last printed digit.
"""
from __future__ import annotations

import io
import json
import re
import subprocess
import sys
import time
from pathlib import Path

import pytest

from arquel import benches as B
from arquel.check import _mc_chunk, figures, mc_jobs
from arquel.corners import load_corners
from arquel.executor import Job, LocalExecutor, make_executor, run_jobs
from arquel.netlist import load_sizing, render_netlist
from arquel.spec import load_spec

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "lna_nc"


def _sleep_then(x: float, v: int) -> int:
    time.sleep(x)
    return v


def test_results_in_submission_order_with_eta():
    # the first job finishes last: results must still come back in the order given
    jobs = [Job(f"j{k}", _sleep_then, (d, k), weight=d) for k, d in enumerate((0.6, 0.05, 0.2, 0.1))]
    buf = io.StringIO()
    with LocalExecutor(4) as ex:
        assert run_jobs(ex, jobs, "t", out=buf) == [0, 1, 2, 3]
    lines = buf.getvalue().splitlines()
    assert len(lines) == 4
    assert lines[0].startswith("[t] 1/4 j1 done")  # out of order
    etas = [float(re.search(r"ETA\s+([\d.]+)", ln).group(1)) for ln in lines]
    assert etas[-1] == 0.0 and etas[0] > 0.0


def test_job_error_propagates():
    def boom():
        raise ValueError("bench x at corner y: broken")
    with LocalExecutor(2) as ex, pytest.raises(ValueError, match="corner y"):
        run_jobs(ex, [Job("ok", _sleep_then, (0.01, 1)), Job("bad", boom)], "t", out=io.StringIO())


def test_bad_jobs_count():
    with pytest.raises(ValueError, match="--jobs must be >= 1"):
        make_executor(0)


def test_mc_draws_do_not_depend_on_the_split(tmp_path):
    """Samples 0..5 in one process equal samples 0..1 + 2..5 in two (each seeded by its index)."""
    cs = load_corners(DESIGN / "corners.yaml")
    spec = load_spec(DESIGN / "spec.yaml")
    sizing = load_sizing(DESIGN / "sizing.yaml")
    nl = render_netlist(DESIGN, sizing, symbolic=True)
    cand = dict(sizing, tb0=1, tb1=1, tb2=0)
    c = cs.corner("mc")
    whole = _mc_chunk(DESIGN, c, cand, 0, 6, 7, B.SHORT, tmp_path / "a", nl)
    split = (_mc_chunk(DESIGN, c, cand, 0, 2, 7, B.SHORT, tmp_path / "b", nl)
             + _mc_chunk(DESIGN, c, cand, 2, 4, 7, B.SHORT, tmp_path / "c", nl))
    fa = [figures(s, spec) for s in whole]
    fb = [figures(s, spec) for s in split]
    assert fa == fb
    # and the samples are real draws: they differ from each other
    assert len({round(f["supply_current"], 6) for f in fa}) == 6
    # a different seed gives different samples
    other = _mc_chunk(DESIGN, c, cand, 0, 2, 8, B.SHORT, tmp_path / "d", nl)
    assert figures(other[0], spec) != fa[0]


def test_mc_chunks_cover_every_sample_once():
    cs = load_corners(DESIGN / "corners.yaml")
    for n, w in ((200, 8), (200, 1), (7, 3), (1, 4)):
        jobs = mc_jobs(DESIGN, cs.corner("mc"), n, 1, 3, B.SHORT, Path("/tmp"), {}, "", w)
        firsts = [j.args[3] for j in jobs]
        sizes = [j.args[4] for j in jobs]
        assert sum(sizes) == n and firsts[0] == 0
        assert all(a + s == b for a, s, b in zip(firsts, sizes, firsts[1:]))


def _check(tmp: Path, extra: list[str]) -> dict:
    out = tmp / "c.json"
    cmd = [sys.executable, "-m", "arquel.cli", "check", str(DESIGN), "--corners", "typ", "--short",
           "--build", str(tmp / "build"), "--json", str(out)] + extra
    r = subprocess.run(cmd, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    return json.loads(out.read_text())


def test_dask_localcluster_matches_local(tmp_path, lna_area):
    """Also the run rule "same seed, same figures": a 3-sample Monte Carlo with --seed 4 run twice
    (two executors, so two sets of processes) gives identical samples."""
    area = ["--area", str(lna_area)]
    local = _check(tmp_path / "local", ["--jobs", "2", "--mc", "3", "--seed", "4"] + area)
    dask = _check(tmp_path / "dask", ["--jobs", "2", "--scheduler", "local", "--mc", "3", "--seed", "4"] + area)
    assert local["mc"]["n"] == dask["mc"]["n"] == 3 and local["mc"]["seed"] == 4
    assert local["mc"]["samples"] == dask["mc"]["samples"]  # every figure of every sample, exactly
    assert len({round(s["s21"], 9) for s in local["mc"]["samples"]}) == 3  # three real draws
    assert len(local["rows"]) == len(dask["rows"]) >= 9
    for a, b in zip(local["rows"], dask["rows"]):
        assert a["row"] == b["row"]
        if a["measured"] is None:
            continue
        # same deck, same ngspice: equal to the last printed digit
        assert f"{a['measured']:.3f}" == f"{b['measured']:.3f}", a["row"]
