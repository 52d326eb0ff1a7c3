"""Second route for the LNA datasheet's Monte Carlo figures (issue 25): mean, sigma and yield
recomputed from the stored samples of a fixed-seed mismatch run (arquel.check.mc_summary keeps
each sample's figures), and the datasheet writer's "MC mean / sigma" column read back from
arquel.datasheet.spec_table. Four samples in one ngspice process (the datasheet's 200 are
`make lna`'s: not re-run in CI)."""
from __future__ import annotations

import statistics

import pytest

from arquel import benches as B
from arquel.check import NOMINAL_CODE, code_bits, mc_summary
from arquel.corners import load_corners
from arquel.datasheet import spec_table
from arquel.netlist import load_sizing
from arquel.spec import load_spec

import second_route as R
from conftest import require_tools

DESIGN = R.ROOT / "designs" / "lna_nc"
SPEC = load_spec(DESIGN)
N, SEED = 4, 1


@pytest.fixture(scope="module")
def mc(tmp_path_factory):
    require_tools(ngspice=True)
    c = load_corners(DESIGN / "corners.yaml").corner("mc")
    cand = dict(load_sizing(DESIGN / "sizing.yaml"), **code_bits(NOMINAL_CODE))
    ss, run = B.smallsig(DESIGN, c, [cand] * N, tmp_path_factory.mktemp("mc"), seed=SEED, sample0=0)
    assert not run.errors, run.errors
    return mc_summary([ss], N, SEED, SPEC)


def test_mc_statistics_recomputed_from_the_stored_samples(mc):
    """Mean and sigma (sample standard deviation, n - 1) of each row by Python's statistics
    module from the stored per-sample figures, 1e-9 relative; min and max; the yield counted
    sample by sample against each row's frozen limit and kind (min: >=, max: <=), exactly. The
    samples differ (mismatch really drawn: sigma > 0). A population sigma (n) for the sample one
    is 15 % off at n = 4 and fails."""
    samples = mc["samples"]
    assert len(samples) == N and not mc["errors"]
    rows = ("s21", "nf", "s11", "s22", "supply_current")
    for k in rows:
        v = [s[k] for s in samples]
        assert mc[k]["mean"] == pytest.approx(statistics.fmean(v), rel=1e-9)
        assert mc[k]["sigma"] == pytest.approx(statistics.stdev(v), rel=1e-9) and mc[k]["sigma"] > 0
        assert (mc[k]["min"], mc[k]["max"]) == (min(v), max(v))
    ok = 0
    for s in samples:
        good = True
        for k in rows:
            r = SPEC.rows[k]
            good &= s[k] >= r.limit if r.kind == "min" else s[k] <= r.limit
        ok += good
    assert mc["yield"] == ok / N


def test_datasheet_prints_the_mc_mean_and_sigma(mc):
    """The datasheet's "MC mean / sigma" cells (arquel.datasheet.spec_table) are the summary's,
    to their 2 decimals, each in its own row; rows without a Monte Carlo figure print none."""
    lines = spec_table(SPEC, {"rows": [], "mc": mc}, None)
    cells = {ln.split("|")[1].strip(): ln.split("|")[-2].strip() for ln in lines[2:]}
    for k in ("s21", "nf", "s11", "s22", "supply_current"):
        mean, sigma = (float(x) for x in cells[k].split("/"))
        assert mean == pytest.approx(mc[k]["mean"], abs=0.006) and sigma == pytest.approx(mc[k]["sigma"], abs=0.006)
    assert cells["iip3"] == "" and cells["area"] == ""
