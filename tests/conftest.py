"""Shared test helpers. A missing tool is a failure with a clear message, never a skip."""
from __future__ import annotations

import os
import shutil
import sys
from pathlib import Path

import pytest

# the project root on the path: tests import faults/ (the planted-fault runner and its scratch copies)
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

#: Test files by their cost on 2 cores (README, "CI and make lna run times"), longest first. With
#: two xdist workers (`make test`: one file per worker at a time, queue in this order) the longest
#: start at once and the workers end together; test_pex's extractions come first, so the retarget
#: qualification (test_size) and `make faults` read them from mk/cached.sh's store. A worker takes
#: the next queued file when it starts a file's last test: test_size's last test is the retarget
#: (its longest), so a file of quick tests (test_spec) stands behind it, not test_layout.
LONGEST_FIRST = ("test_pex.py", "test_mixer.py", "test_size.py", "test_spec.py", "test_layout.py",
                 "test_switch.py", "test_check.py", "test_switch_pex.py", "test_trim.py", "test_executor.py")


def pytest_collection_modifyitems(items: list) -> None:
    """Queue the longest test files first (stable: the others, and tests within a file, keep
    their order)."""
    rank = {name: k for k, name in enumerate(LONGEST_FIRST)}
    items.sort(key=lambda it: rank.get(it.path.name, len(rank)))
KIT = PDK_ROOT / "ihp-sg13g2"


def require_tools(*, klayout: bool = False, eda_python: bool = False, ngspice: bool = False,
                  xschem: bool = False) -> None:
    """Fail the calling test, naming what is missing, if a tool or the kit is absent."""
    missing = []
    if not KIT.is_dir():
        missing.append(f"the IHP SG13G2 kit at {KIT} (set PDK_ROOT)")
    if klayout and shutil.which("klayout") is None:
        missing.append("klayout on PATH")
    if eda_python:
        py = os.environ.get("EDA_PYTHON", "/opt/eda/bin/python")
        if not os.path.exists(py):
            missing.append(f"the kit scripts' Python {py} (set EDA_PYTHON)")
    if ngspice and shutil.which("ngspice") is None:
        missing.append("ngspice on PATH")
    if xschem and shutil.which("xschem") is None:
        missing.append("xschem on PATH (netlists designs/*/xschem/*.sch)")
    if missing:
        pytest.fail("missing tool: " + "; ".join(missing), pytrace=False)


@pytest.fixture(scope="session")
def layout_tools() -> None:
    """KLayout, the kit and the kit scripts' Python (DRC/LVS)."""
    require_tools(klayout=True, eda_python=True)


@pytest.fixture(scope="session")
def pex_tools() -> None:
    """KLayout and the kit (extraction builds its own venv)."""
    require_tools(klayout=True)


@pytest.fixture(scope="session")
def xschem_tool() -> None:
    """xschem and the kit (its xschemrc and sg13g2_pr symbols)."""
    require_tools(xschem=True)


def block_basics(design: Path) -> dict:
    """A block's frozen spec, its typ corner and its committed sizing (one module fixture)."""
    from arquel.corners import load_corners
    from arquel.netlist import load_sizing
    from arquel.spec import load_spec
    return {"spec": load_spec(design), "typ": load_corners(design).corner("typ"),
            "cand": dict(load_sizing(Path(design) / "sizing.yaml"))}


def make_targets(*targets, **var):
    """``make`` in the project root with VAR=value overrides; the completed process."""
    import subprocess
    args = ["make", "--no-print-directory", *targets] + [f"{k}={v}" for k, v in var.items()]
    return subprocess.run(args, cwd=Path(__file__).resolve().parent.parent, capture_output=True, text=True,
                          env=dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk")))


def assert_signoff(drc: str, lvs: str, **var) -> str:
    """Run a block's DRC and LVS make targets; fail unless both exit 0 (the layout target's area
    check included), DRC has 0 markers and LVS matches. Returns the output."""
    r = make_targets(drc, lvs, **var)
    out = r.stdout + r.stderr
    assert r.returncode == 0, out[-3000:]
    assert "DRC total: 0" in out and "Congratulations! Netlists match." in out, out[-3000:]
    return out


@pytest.fixture(scope="session")
def lna_area() -> Path:
    """The LNA's layout area report for `arquel check --area` (its area row reads the layout; a
    missing report fails the run): `make area` into build/test_area/ once per CI run. A file lock
    keeps two xdist workers from building the same folder at once; the second finds it made (make
    rebuilds only when the netlist or the generator changed)."""
    import fcntl
    require_tools(klayout=True)
    root = Path(__file__).resolve().parent.parent
    d = root / "build" / "test_area"
    d.mkdir(parents=True, exist_ok=True)
    with open(d / ".lock", "w") as fh:
        fcntl.flock(fh, fcntl.LOCK_EX)
        r = make_targets("area", LAYOUT_BUILD=d / "layout", LNA_PNG=d / "layout" / "layout.png")
    assert r.returncode == 0, (r.stdout + r.stderr)[-2000:]
    return d / "layout" / "area.txt"


ROOT = Path(__file__).resolve().parent.parent
#: scratch copies of the checkout made by the tests (faults/scratch.py), one folder per copy name
FAULT_WORK = ROOT / "build" / "test_faults"


def planted(name: str, *patches: str) -> Path:
    """A scratch copy of the checkout (``build/test_faults/<name>/tree``, its own git repository)
    with *patches* (``faults/*.patch``) applied by ``git apply --check`` then ``git apply``: the
    planted fault lives only there. *name* is unique per test (xdist workers run files side by side)."""
    from faults import scratch
    return scratch.planted(name, patches, FAULT_WORK)


def in_copy(tree: Path, cmd: list, **kw):
    """*cmd* run in the copy *tree* with its own ``arquel`` package first on PYTHONPATH."""
    import subprocess
    from faults import scratch
    return subprocess.run([str(c) for c in cmd], cwd=tree, env=scratch.env(tree), capture_output=True, text=True, **kw)
