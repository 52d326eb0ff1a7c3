"""The run rules of issue 21, each held in code and checked here.

1. Threads: every deck runs ``set num_threads=1``, whatever ``--jobs`` or the scheduler.
2. Folders: no two jobs share a run folder (each job's folder is its own; ``runner.claim_workdir``
   refuses a second holder).
3. Seeds: the same seed gives the same figures to the last digit (transient noise included).
4. Limits are counts, never seconds: no timeout, deadline, alarm or stall clock in the code.

The deck tests render every bench template through the code's own bench functions with a
stand-in for the ngspice process (the decks are recorded, nothing is simulated), so they cost
no simulation; the seed and claim tests run ngspice or a second Python process.
"""
from __future__ import annotations

import re
import subprocess
import sys
import threading
from dataclasses import asdict, replace
from pathlib import Path

import numpy as np
import pytest

from arquel import benches as B
from arquel import check as C
from arquel import losses as L
from arquel import mixer as MX
from arquel import mixernf as MN
from arquel import optimize as O
from arquel import runner
from arquel import switch as S
from arquel.corners import load_corners
from arquel.executor import default_jobs, make_executor
from arquel.measure import read_raw
from arquel.netlist import load_sizing, render_netlist
from arquel.spec import load_spec
from conftest import require_tools

ROOT = Path(__file__).resolve().parent.parent
LNA = ROOT / "designs" / "lna_nc"
SW = ROOT / "designs" / "bypass_sw"
MIX = ROOT / "designs" / "mixer_iq"


# ------------------------------------------------------------------ a stand-in for ngspice

class FakeNgspice:
    """Replaces ``subprocess`` inside :mod:`arquel.runner`: records each deck ngspice would run
    (its folder and text) and prints ``@@done`` without simulating, so every bench's own render
    path runs and no output appears (the callers then report missing results)."""

    PIPE, STDOUT, DEVNULL = subprocess.PIPE, subprocess.STDOUT, subprocess.DEVNULL

    def __init__(self) -> None:
        self.decks: list[tuple[Path, str]] = []
        self._lock = threading.Lock()

    def run(self, cmd, cwd=None, **kw) -> subprocess.CompletedProcess:
        deck = Path(cwd) / cmd[-1]
        with self._lock:
            self.decks.append((Path(cwd).resolve(), deck.read_text()))
        return subprocess.CompletedProcess(cmd, 0, stdout="@@done\n", stderr="")


@pytest.fixture
def fake_ngspice(monkeypatch) -> FakeNgspice:
    fake = FakeNgspice()
    monkeypatch.setattr(runner, "subprocess", fake)
    return fake


@pytest.fixture
def rendered(monkeypatch) -> dict[str, list[str]]:
    """template name -> every text rendered from it (runner's, mixer's and mixernf's renderer)."""
    out: dict[str, list[str]] = {}
    real = runner.render_template

    def record(template: str, **ctx) -> str:
        text = real(template, **ctx)
        out.setdefault(template, []).append(text)
        return text

    for mod in (runner, MX, MN):
        monkeypatch.setattr(mod, "render_template", record)
    return out


def _try(fn, *args, **kw) -> None:
    """Call a bench driver whose (fake) ngspice left no output: the missing-output error it
    raises (or returns) is expected; the decks it rendered are what the caller checks."""
    try:
        fn(*args, **kw)
    except (runner.SimError, C.CheckError, MX.MixerError, L.LossError, S.SwitchError, OSError,
            ValueError, KeyError, IndexError):
        pass


def _render_every_bench(tmp: Path) -> None:
    """Every bench the code renders, each through its own public driver (fake ngspice)."""
    lna_corner = load_corners(LNA).corner("typ")
    sizing = load_sizing(LNA / "sizing.yaml")
    cand = dict(sizing, **C.code_bits(C.NOMINAL_CODE))
    nl = render_netlist(LNA, sizing, symbolic=True)
    for fn in (B.smallsig, B.twotone, B.compression_part, B.supply_tone, B.powerdown):
        _try(fn, LNA, lna_corner, [cand], tmp / "lna", B.SHORT, netlist_text=nl)
    _try(O.run_paths, O.make_context(LNA, tmp / "opt"), [cand], tmp / "opt" / "paths")
    _try(L.run_op, LNA, lna_corner, C.NOMINAL_CODE, render_netlist(LNA, sizing), L.load_plan(LNA), tmp / "op")
    sw_corner = load_corners(SW).corner("typ")
    sw_cand = dict(load_sizing(SW / "sizing.yaml"))
    for j in S.corner_jobs(SW, sw_corner, [sw_cand], tmp / "sw", load_spec(SW), load_spec(LNA)):
        _try(j.fn, *j.args, **j.kwargs)
    mx_corner = load_corners(MIX).corner("typ")
    mx_cand = dict(load_sizing(MIX / "sizing.yaml"))
    _try(MX.smallsig, MIX, mx_corner, [mx_cand], tmp / "mx", 1e9)
    _try(MX.lna_noise, mx_corner, [mx_cand], tmp / "mx")
    _try(MN.method_a, MN.DB50, tmp / "nf_a", jobs=1)
    _try(MN.method_b, MN.DB50, 0.1e-6, 3, tmp / "nf_b")


NUM_THREADS = re.compile(r"num_threads\s*=\s*([^\s\"',)`\\]+)", re.I)


@pytest.mark.parametrize("jobs", [1, default_jobs()])
def test_every_deck_runs_one_thread_whatever_the_jobs(tmp_path, fake_ngspice, rendered, jobs):
    """Every bench template the code renders, made under --jobs 1 and --jobs nproc, sets exactly
    ``set num_threads=1`` (the old switch set 2 threads when few jobs ran, as a module global)."""
    require_tools(ngspice=True)
    assert not hasattr(runner, "NGSPICE_THREADS")
    with make_executor(jobs):
        _render_every_bench(tmp_path)
    templates = {p.name for p in (ROOT / "benches").glob("*.cir.j2")}
    assert set(rendered) == templates, f"benches not rendered by this test: {templates - set(rendered)}"
    for name, texts in rendered.items():
        for text in texts:
            assert NUM_THREADS.findall(text) == ["1"], name
            assert re.search(r"^set num_threads=1$", text, re.M), name
    # and what reached the (fake) ngspice: every deck run, one thread each
    assert len(fake_ngspice.decks) >= len(templates)
    for folder, text in fake_ngspice.decks:
        assert NUM_THREADS.findall(text) == ["1"], folder


def thread_counts(text: str) -> list[str]:
    """Every ``num_threads`` value set in *text* that is not the literal 1."""
    return [v for v in NUM_THREADS.findall(text) if v != "1"]


def test_thread_scan_catches_a_planted_count():
    assert thread_counts("set num_threads=1\n") == []
    assert thread_counts("set num_threads=2\n") == ["2"]
    assert thread_counts("set num_threads={{ threads }}\n") == ["{{"]
    assert thread_counts('f"set num_threads={n}"') == ["{n}"]


def _project_files(roots: tuple[str, ...], suffixes: tuple[str, ...]) -> list[Path]:
    out = []
    for r in roots:
        p = ROOT / r
        out += [p] if p.is_file() else [f for f in sorted(p.rglob("*")) if f.is_file() and f.suffix in suffixes
                                          and ".venv" not in f.parts and "__pycache__" not in f.parts]
    return out


#: this file holds the scanners' patterns and their planted failing lines
SELF = Path(__file__).resolve()


def test_no_template_or_python_file_sets_another_thread_count():
    files = _project_files(("benches", "arquel", "tests", "pex", "layout", "faults", "mk", "Makefile"),
                           (".j2", ".py", ".cir", ".mk", ".sh"))
    assert len(files) > 50
    bad = {str(f.relative_to(ROOT)): thread_counts(f.read_text()) for f in files if f.resolve() != SELF}
    assert not {k: v for k, v in bad.items() if v}


# ------------------------------------------------------------------ 2. one folder per job

def test_a_second_claim_of_a_folder_is_refused_naming_it(tmp_path):
    folder = tmp_path / "run"
    with runner.claim_workdir(folder):
        # another job of this process (its own open file description, as a thread's would be)
        with pytest.raises(runner.SimError, match=re.escape(str(folder))):
            with runner.claim_workdir(folder):
                pass
        with pytest.raises(runner.SimError, match="held by another job"):
            runner.run_deck("* never run\n.end\n", folder, "x")
        # a different folder is free
        with runner.claim_workdir(tmp_path / "other"):
            pass
    with runner.claim_workdir(folder):  # released on exit
        pass


def test_a_folder_held_by_another_process_is_refused(tmp_path):
    """The claim is an flock: a second process holding the folder makes this one's claim fail;
    the lock goes with the process (the kernel releases it), so the folder is free after."""
    folder = tmp_path / "run"
    code = ("import sys; from arquel.runner import claim_workdir\n"
            f"with claim_workdir({str(folder)!r}):\n"
            "    print('held', flush=True); sys.stdin.readline()\n")
    p = subprocess.Popen([sys.executable, "-c", code], cwd=ROOT, stdin=subprocess.PIPE,
                         stdout=subprocess.PIPE, text=True)
    try:
        assert p.stdout.readline().strip() == "held"  # waits on the child's word, not a clock
        with pytest.raises(runner.SimError, match=re.escape(str(folder))):
            with runner.claim_workdir(folder):
                pass
    finally:
        p.stdin.close()
        p.wait()
    assert p.returncode == 0
    with runner.claim_workdir(folder):
        pass


def test_concurrent_jobs_on_one_folder_one_runs_one_is_refused(tmp_path, monkeypatch):
    """Two threads start a batch in the same folder at once: one runs, the other is refused
    with the folder's name. The (fake) ngspice of the first holds the folder until the second
    has been refused; a second ngspice entering means the rule failed (and frees both)."""
    require_tools(ngspice=True)
    release, lock, running = threading.Event(), threading.Lock(), [0]

    class Holding(FakeNgspice):
        def run(self, cmd, cwd=None, **kw):
            with lock:
                running[0] += 1
                if running[0] > 1:
                    release.set()  # both inside: the claim did not hold; let both finish
            release.wait()
            return super().run(cmd, cwd, **kw)

    monkeypatch.setattr(runner, "subprocess", Holding())
    corner = load_corners(LNA).corner("typ")
    cand = dict(load_sizing(LNA / "sizing.yaml"), **C.code_bits(3))
    ran, refused = [], []

    def job():
        try:
            runner.run_batch("smallsig", LNA, corner, [cand], tmp_path / "shared", rs=50, rl=50,
                             cblock="100p", ppd=5, fstart=1e8, fstop=6e9, stab_lo=1e7, stab_hi=5e10)
            ran.append(1)
        except runner.SimError as exc:
            refused.append(str(exc))
            release.set()

    threads = [threading.Thread(target=job) for _ in range(2)]
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    assert running[0] == 1 and len(ran) == 1, (running, ran, refused)
    assert len(refused) == 1 and str(tmp_path / "shared") in refused[0], refused


def _claimed_folders(monkeypatch) -> list[Path]:
    """Record every folder the code claims (run_batch, run_deck and the test helpers)."""
    seen: list[Path] = []
    lock = threading.Lock()
    real = runner.claim_workdir

    def record(wd):
        with lock:
            seen.append(Path(wd).resolve())
        return real(wd)

    monkeypatch.setattr(runner, "claim_workdir", record)
    return seen


def test_check_fanout_gives_every_job_its_own_folder(tmp_path, fake_ngspice, monkeypatch):
    """The job list of `arquel check` (3 corner sets x 3 temperatures, every bench, and a Monte
    Carlo split over 5 workers): each job claims its own folder, none twice."""
    require_tools(ngspice=True)
    seen = _claimed_folders(monkeypatch)
    spec, cs = load_spec(LNA), load_corners(LNA)
    sizing = load_sizing(LNA / "sizing.yaml")
    nl = render_netlist(LNA, sizing, symbolic=True)
    picked = [(cs.corner(name).at(t), 3) for name in ("typ", "slow", "fast") for t in (0.0, 27.0, 85.0)]
    jobs, _, _ = C.check_jobs(LNA, picked, B.SHORT, tmp_path / "schematic", spec, sizing, nl, True,
                              cs.corner("mc"), 30, 1, 5)
    for j in jobs:
        _try(j.fn, *j.args, **j.kwargs)
    assert len(seen) == len(jobs) and len(jobs) > 50
    assert len(set(seen)) == len(seen), [f for f in seen if seen.count(f) > 1][:4]
    # the folders the (fake) ngspice ran in are those same folders
    assert sorted({f for f, _ in fake_ngspice.decks}) == sorted(set(seen))


def test_mixer_evaluate_gives_every_job_its_own_folder(tmp_path, monkeypatch):
    """The job list of `arquel mixer check` (FULL form: six small-signal and four noise f_LO per
    corner, each noise job with three transients and its own LNA-noise run; large signal):
    no folder twice. Before issue 21 every noise job of a corner wrote <corner>/lnanoise.
    The transients are stand-ins that record their folder; nothing is simulated."""
    seen: list[Path] = []
    lock = threading.Lock()

    def tran(design_dir, corner, cands, workdir, name, *a, **kw):
        with lock:
            seen.append((Path(workdir) / name).resolve())
        return _StubTran()

    def lna_noise(corner, cands, workdir, tag=""):
        with lock:
            seen.append((Path(workdir) / f"lnanoise{tag}").resolve())
        raise MX.MixerError("stand-in: not simulated")

    monkeypatch.setattr(MX, "tran", tran)
    monkeypatch.setattr(MX, "lna_noise", lna_noise)
    monkeypatch.setattr(MX.P, "harmonic_transfer", lambda *a, **k: _stub_harmonics())
    spec, cs = load_spec(MIX), load_corners(MIX)
    cand = dict(load_sizing(MIX / "sizing.yaml"))
    jobs = []
    for name in ("typ", "slow", "fast"):
        jobs += MX.corner_jobs(MIX, cs.corner(name), [cand], tmp_path / "check", spec, MX.FULL)
    for j in jobs:
        try:
            j.fn(*j.args, **j.kwargs)
        except Exception:  # noqa: BLE001 - the stand-in data cannot be measured; folders are the point
            pass
    n_noise = 3 * len(MX.FULL.nf_flos)
    assert sum(p.name.startswith("lnanoise") for p in seen) == n_noise
    assert sum(p.name.startswith("htf_") for p in seen) == 3 * n_noise
    assert len(set(seen)) == len(seen), [f for f in seen if seen.count(f) > 1][:4]


class _StubTran:
    """A transient that was not run: empty data, no violations."""

    def data(self, i: int, j: int = 0) -> dict:
        return {"time": np.array([0.0, 1.0]), "v(ip)": np.zeros(2), "v(im)": np.zeros(2)}

    def violations(self, *a, **k) -> list:
        return []


def _stub_harmonics():
    from arquel.pnoise import Harmonics
    return Harmonics("port", np.array([1, 1]), np.array([1, -1]), np.array([1e7, 1e7]), np.array([1.0, 1.0]))


# ------------------------------------------------------------------ 3. seeds

def test_same_seed_same_transient_noise_figures_other_seed_other_draw(tmp_path):
    """Method (b) (transient noise) on the db50 known-answer mixer, 0.1 us record: seed 5 twice
    gives identical figures (every field, to the last digit), seed 6 another draw."""
    require_tools(ngspice=True)
    from concurrent.futures import ThreadPoolExecutor
    runs = {"a": 5, "b": 5, "c": 6}
    with ThreadPoolExecutor(max_workers=3) as pool:
        res = dict(zip(runs, pool.map(lambda k: MN.method_b(MN.DB50, 0.1e-6, runs[k], tmp_path / k), runs)))
    a, b, c = ({k: v for k, v in asdict(res[x]).items() if k != "seconds"} for x in "abc")
    assert a == b
    assert f"{res['a'].nf_ssb_db:.3f}" == f"{res['b'].nf_ssb_db:.3f}"  # the printed figure too
    assert a["nf_ssb_db"] != c["nf_ssb_db"] and a["ref_level"] != c["ref_level"]
    # the noise samples themselves: the same seed repeats them, another seed draws new ones
    ref = {k: read_raw(tmp_path / k / f"db50_trn_s{runs[k]}" / f"db50_trn_s{runs[k]}.raw")["v(ref)"] for k in runs}
    assert np.array_equal(ref["a"], ref["b"])
    n = min(len(ref["a"]), len(ref["c"]))
    assert np.mean(ref["a"][:n] == ref["c"][:n]) < 0.01
    deck = (tmp_path / "a" / "db50_trn_s5" / "db50_trn_s5.cir").read_text()
    assert re.search(r"^setseed 5$(?s:.*)^tran ", deck, re.M)
    assert "trnoise(" not in deck  # ngspice 45 cannot seed trnoise (its pool comes from the pid)


def test_noise_seed_must_be_a_positive_integer():
    with pytest.raises(ValueError, match="setseed"):
        MN.render_trnoise(MN.DB50, 2e-8, 1.2e-7, 0, "x.raw", (1e7, 2e7))


# ------------------------------------------------------------------ 4. limits are counts

#: files allowed a limit in seconds: none
ALLOW_TIME_LIMITS: tuple[str, ...] = ()

TIME_LIMIT = re.compile(
    r"\btimeout\s*=|\btimeout_s\b|\bTIMEOUT_S\b|\bSTALL_S\b|\bstall_s\b|signal\.alarm|\bsetitimer\b"
    r"|\bdeadline\b|communicate\([^)]*timeout|Client\([^)]*timeout|\.wait\(\s*timeout|\.join\(\s*timeout"
    r"|\.result\(\s*timeout|^\s*timeout\s+\d|\btimeout\s+-|\$\(\s*timeout\b|;\s*timeout\s+\d",
    re.I | re.M)


def time_limits(text: str) -> list[str]:
    """Lines of *text* that set a limit in seconds (subprocess/communicate/Client timeouts, stall
    clocks, alarms, deadlines, the shell's ``timeout`` command)."""
    return [ln.strip() for ln in text.splitlines() if TIME_LIMIT.search(ln)]


def test_time_limit_scan_catches_planted_lines():
    """The gate's failing cases, one per form, and lines that are not limits."""
    planted = [
        "    r = subprocess.run(cmd, capture_output=True, text=True, timeout=900)",
        "def run_batch(bench, workdir, timeout_s: float = 1800):",
        "STALL_S = 5.0",
        "    signal.alarm(60)",
        "    deadline = time.time() + 120",
        "    out, err = p.communicate(timeout=600)",
        '    client = Client(address, timeout="30s")',
        "\ttimeout 600 ngspice -b deck.cir",
        "    fut.result(timeout=5)",
    ]
    for ln in planted:
        assert time_limits(ln) == [ln.strip()], ln
    fine = ["    t0 = time.time()  # progress lines with an ETA",
            '    print(f"({time.time() - t0:.1f} s)")',
            "    proc = subprocess.run(cmd, capture_output=True, text=True)",
            "    out, err = p.communicate()",
            "    self._client = Client(address)"]
    for ln in fine:
        assert time_limits(ln) == [], ln


def test_no_time_limit_in_the_project():
    files = _project_files(("arquel", "pex", "layout", "faults", "tests", "mk", "Makefile"),
                           (".py", ".sh", ".mk", ".j2", ".cir", ".tcl"))
    assert len(files) > 50
    found = {}
    for f in files:
        rel = str(f.relative_to(ROOT))
        if f.resolve() == SELF or rel in ALLOW_TIME_LIMITS:
            continue
        hits = time_limits(f.read_text())
        if hits:
            found[rel] = hits
    assert not found, found
