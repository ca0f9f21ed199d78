import shutil

import pytest

from keesar.figures import BenchOutputError
from keesar.logicbench import LogicBenchError, check_log, read_summary, simulate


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
])
def test_missing_or_garbled_summary_fails(text):
    with pytest.raises(BenchOutputError):
        read_summary(text)


@pytest.mark.parametrize("line", ["ERROR: tb.sv:3: bad code", "FATAL: tb.sv:9: stopped"])
def test_error_lines_fail(line):
    with pytest.raises(LogicBenchError):
        check_log(f"failures = 0\n{line}\nunknown_outputs = 0\n")


def test_bench_passes(tmp_path):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH, so the logic bench cannot run")
    assert read_summary(simulate(tmp_path)) == {"failures": 0, "unknown_outputs": 0}
