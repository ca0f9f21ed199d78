"""Logic bench: the SAR logic in Icarus, around the macro's behavioural model."""

import os
import subprocess
import sys
from pathlib import Path

from .figures import LINE, BenchOutputError, read_figures
from .spice import root

SOURCES = ["rtl/keesar_sar.sv", "rtl/keesar_adc_model.sv", "tb/keesar_cal_case.sv",
           "tb/keesar_adc_tb.sv"]
FIGURES = ["failures", "unknown_outputs"]
# Icarus starts these lines for $error and $fatal
ERROR_MARKS = ("ERROR:", "FATAL:")


class LogicBenchError(RuntimeError):
    """The bench did not compile, or did not run cleanly to its summary."""


def run_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR", root() / "build" / "logic_bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def read_summary(text):
    """The bench's two counts, each printed exactly once as a whole number."""
    values = read_figures(text, FIGURES)
    for name in FIGURES:
        printed = [match for match in map(LINE.match, text.splitlines())
                   if match and match.group(1) == name]
        if len(printed) != 1:
            raise BenchOutputError(f"bench output has {len(printed)} lines for '{name}', not one")
        value = values[name]
        if value < 0 or not value.is_integer():
            raise BenchOutputError(f"bench output for '{name}' is not a count: "
                                   f"'{printed[0].group(2)}'")
    return {name: int(values[name]) for name in FIGURES}


def check_log(text):
    for line in text.splitlines():
        if line.lstrip().startswith(ERROR_MARKS):
            raise LogicBenchError(f"vvp: {line.strip()}")


def simulate(folder):
    """Compile the sources afresh and run the bench; return what vvp printed."""
    program = folder / "keesar_adc_tb.vvp"
    program.unlink(missing_ok=True)
    sources = [str(root() / source) for source in SOURCES]
    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(program), *sources],
                           capture_output=True, text=True)
    if built.stderr:
        print(built.stderr, end="", file=sys.stderr)
    if built.returncode != 0 or not program.is_file():
        raise LogicBenchError(f"iverilog exited with {built.returncode}")

    ran = subprocess.run(["vvp", "-n", str(program)], cwd=folder, capture_output=True, text=True)
    (folder / "keesar_adc_tb.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise LogicBenchError(f"vvp exited with {ran.returncode}: {ran.stderr.strip()}")
    check_log(ran.stdout + ran.stderr)
    return ran.stdout


def main():
    try:
        text = simulate(run_folder())
        print(text, end="")
        read_summary(text)
    except (LogicBenchError, BenchOutputError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
