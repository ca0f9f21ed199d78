#!/usr/bin/env python3
"""Run the array bench over 200 seeds with the MIM at 2.8 %um and write runs/array_mismatch.md."""

import statistics
import subprocess
import sys
import time
from pathlib import Path

from signoff_output import netlist_kinds

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from keesar.figures import BenchOutputError, read_figures  # noqa: E402
SAMPLES = 200
OUT = Path("build/array_mismatch")


def main():
    command = ["signoff", "sim", "sweeps/array_mim.toml", "array", "--corner", "tt",
               "--samples", str(SAMPLES), "-j", "3", "--out", str(OUT)]
    started = time.time()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    minutes = (time.time() - started) / 60

    # each sample's own figure, from its run's log
    values = []
    for sample in range(1, SAMPLES + 1):
        log = ROOT / OUT / "spec" / "array" / f"tt_sample_{sample}" / "run.log"
        try:
            values.append(read_figures(log.read_text(), ["msb_error_lsb"])["msb_error_lsb"])
        except (OSError, BenchOutputError):
            pass
    netlist = netlist_kinds(ROOT / OUT).get("keesar_cdac", "none")

    lines = ["# MSB error of one array at the MIM's per-device mismatch", "",
             "Made by `make array-mismatch-sweep` (scripts/array_mismatch.py with sweeps/array_mim.toml): "
             f"the array bench over {SAMPLES} seeds at tt with `.param sw_mm_cmim=0.028` "
             "(sweeps/mim_per_device.spice) after the kit's models, on the "
             f"{netlist} array. CI runs the same bench over 20 seeds at the combined models' 0.47 %um.", "",
             f"`{' '.join(command)}` exited with {result.returncode} after {minutes:.1f} minutes.", ""]
    if len(values) == SAMPLES:
        mean = statistics.fmean(values)
        sigma = statistics.stdev(values)
        worst = max(values, key=abs)
        lines += ["| samples | mean (LSB) | sigma (LSB) | mean - 3 sigma | mean + 3 sigma | worst sample (LSB) | trim reach (LSB) |",
                  "|---|---|---|---|---|---|---|",
                  f"| {len(values)} | {mean:.4f} | {sigma:.4f} | {mean - 3 * sigma:.4f} | {mean + 3 * sigma:.4f} "
                  f"| {worst:.4f} | -0.875 to +1 |", ""]
        # a code t adds t/8 LSB to C8, so codes -8 to +7 cancel errors from +1 to -0.875 LSB
        inside = sum(1 for value in values if -0.875 <= value <= 1.0)
        lines.append(f"{inside} of {SAMPLES} samples lie inside the trim's reach.")
    else:
        lines.append(f"Only {len(values)} of {SAMPLES} samples gave a figure; the sweep failed.")
    lines += ["", "signoff's last lines:", "", "```"] + result.stdout.strip().splitlines()[-4:] + ["```"]
    (ROOT / "runs" / "array_mismatch.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines[-6:]))
    return 0 if len(values) == SAMPLES else 1


if __name__ == "__main__":
    sys.exit(main())
