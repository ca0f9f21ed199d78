import re
import shutil

import pytest

from keesar.figures import BenchOutputError
from keesar.logicbench import (SOURCES, LogicBenchError, check_log, read_summary, run_folder,
                               simulate)
from keesar.spice import root

CALIBRATION = re.compile(r"^CAL (.+): expected TRIMP (-?\d+) TRIMN (-?\d+), found (-?\d+) (-?\d+)$")


def test_reads_summary():
    text = "checks: 10\nfailures = 0\nunknown_outputs = 3\n"
    assert read_summary(text) == {"failures": 0, "unknown_outputs": 3}


@pytest.mark.parametrize("text", [
    "unknown_outputs = 0\n",
    "failures = 0\n",
    "failures =\nunknown_outputs = 0\n",
    "failures = none\nunknown_outputs = 0\n",
    "failures = 1.5\nunknown_outputs = 0\n",
    "failures = -1\nunknown_outputs = 0\n",
    "failures = nan\nunknown_outputs = 0\n",
    "failures = 0\nfailures = 0\nunknown_outputs = 0\n",
    "failures = 0\nunknown_outputs = 0\nunknown_outputs = 0\n",
])
def test_missing_or_garbled_summary_fails(text):
    with pytest.raises(BenchOutputError):
        read_summary(text)


def test_calibration_lines_are_not_figures():
    text = ("CAL unequal errors of both signs: expected TRIMP -3 TRIMN 2, found -3 2\n"
            "failures = 0\nunknown_outputs = 0\n")
    assert read_summary(text) == {"failures": 0, "unknown_outputs": 0}


@pytest.mark.parametrize("line", ["ERROR: tb.sv:3: bad code", "FATAL: tb.sv:9: stopped"])
def test_error_lines_fail(line):
    with pytest.raises(LogicBenchError):
        check_log(f"failures = 0\n{line}\nunknown_outputs = 0\n")


def test_sources_are_in_the_project():
    for source in SOURCES:
        assert (root() / source).is_file(), source


def test_relative_run_folder_is_made_absolute(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", "bench")
    folder = run_folder()
    assert folder.is_absolute() and folder == tmp_path / "bench" and folder.is_dir()


def test_bench_passes(tmp_path):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH, so the logic bench cannot run")
    text = simulate(tmp_path)
    assert read_summary(text) == {"failures": 0, "unknown_outputs": 0}

    # every calibration case prints its codes, and they are the expected ones
    cases = [CALIBRATION.match(line) for line in text.splitlines() if line.startswith("CAL ")]
    assert cases and all(cases)
    names = [case.group(1) for case in cases]
    assert len(names) == len(set(names))
    assert any("K = 1" in name for name in names)
    for case in cases:
        assert case.group(2, 3) == case.group(4, 5), case.group(0)
