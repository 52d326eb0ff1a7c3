"""mk/ci_times.py: the README's run-time block is written from the measuring run's log, and a log
that lacks a figure is refused (naming the log and the figure) instead of leaving a stale time."""
from __future__ import annotations

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("ci_times", ROOT / "mk" / "ci_times.py")
ci_times = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(ci_times)

LOG = """tools: ngspice 45: ok
============================= slowest 25 durations =============================
565.95s setup    tests/test_pex.py::test_extraction_keeps_schematic_devices_and_adds_parasitics
93.78s call     tests/test_mixer.py::test_mc_iq_rows
232 passed in 2208.53s (0:36:48)
[faults] Q2 multiplicity halved arquel check   caught: exit 2  (12 s)

| fault | check | expected | seen | caught | s |
| --- | --- | --- | --- | --- | --- |
| Q2 multiplicity halved | arquel check | exit 2, NF FAIL | exit 2 | yes | 12 |
| RF shorted in layout | LVS | no match | no match | yes | 3 |

13/13 faults caught
(250 s)

real	41m30.500s
user	70m1.000s
sys	3m0.000s
exit 0
"""


def test_block_written_from_the_log(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"# x\nbefore\n{ci_times.BEGIN}\nold 99 min\n{ci_times.END}\nafter\n")
    log = tmp_path / "ci.log"
    log.write_text(LOG)
    lna = tmp_path / "lna.log"
    lna.write_text("...\nreal\t12m3.2s\nexit 2\n")
    assert ci_times.main([str(readme), "--ci", str(log), "--lna", str(lna), "--note", "2 cores"]) == 0
    text = readme.read_text()
    assert text.startswith("# x\nbefore\n") and text.endswith("after\n") and "old 99 min" not in text
    assert "| `.ci/run` in all (green) | **41 min 30 s** |" in text
    assert "| pytest (232 passed) | 36 min 49 s |" in text    # 2208.53 s
    assert "| `make faults` (13/13 caught) | 4 min 10 s |" in text
    assert "| 566.0 | setup | `tests/test_pex.py::test_extraction_keeps_schematic_devices_and_adds_parasitics` |" \
        in text
    assert "| 12 | Q2 multiplicity halved | arquel check |" in text
    assert "`make lna` on all cores: **12 min 3 s** (exit 2)." in text
    assert ci_times.main([str(readme), "--ci", str(log), "--lna", str(lna), "--lna-where", "on 6 cores"]) == 0
    assert "`make lna` on 6 cores: **12 min 3 s** (exit 2)." in readme.read_text()


@pytest.mark.parametrize("cut, figure", [("real\t41m30.500s\n", "real"), ("exit 0\n", "exit N"),
                                         ("232 passed in 2208.53s (0:36:48)\n", "pytest summary"),
                                         ("13/13 faults caught\n", "faults caught")])
def test_a_log_without_a_figure_is_refused(tmp_path, cut, figure):
    readme = tmp_path / "README.md"
    readme.write_text(f"{ci_times.BEGIN}\nold\n{ci_times.END}\n")
    log = tmp_path / "ci.log"
    log.write_text(LOG.replace(cut, ""))
    with pytest.raises(SystemExit) as e:
        ci_times.main([str(readme), "--ci", str(log)])
    assert str(log) in str(e.value) and figure in str(e.value)
    assert "old" in readme.read_text()  # nothing written


def test_a_failed_run_is_written_as_failed(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"{ci_times.BEGIN}\n{ci_times.END}\n")
    log = tmp_path / "ci.log"
    log.write_text(LOG.replace("exit 0", "exit 2"))
    ci_times.main([str(readme), "--ci", str(log)])
    assert "(FAILED, exit 2)" in readme.read_text()
