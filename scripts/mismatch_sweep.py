#!/usr/bin/env python3
"""Run the trim bench's 20 seeds at the three corners with the MIM at 2.8 %um and write runs/mismatch_sweep.md."""

import argparse
import statistics
import subprocess
import sys
import time
from pathlib import Path

from signoff_output import netlist_kinds

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from keesar.figures import BenchOutputError, read_figures  # noqa: E402
CONFIG = "sweeps/mim_mismatch.toml"
CORNERS = ["tt", "ss_cold", "ff_hot"]
SAMPLES = 20
BOUND_LSB = 0.5
FIGURES = ["e_p_raw", "e_n_raw", "dnl_major_raw_lsb", "trim_p", "trim_n",
           "e_p_trimmed", "e_n_trimmed", "dnl_major_lsb"]


def read_sample(folder):
    log = folder / "command.log"
    if not log.is_file():
        return None
    try:
        return read_figures(log.read_text(), FIGURES)
    except BenchOutputError:
        return None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", default="build/mismatch_sweep")
    args = parser.parse_args()

    sections = []
    codes_used = set()
    failures = 0
    wall_started = time.time()
    for corner in CORNERS:
        out = Path(args.out) / corner
        command = ["signoff", "sim", CONFIG, "trim", "--corner", corner, "--samples", str(SAMPLES),
                   "--at", "vdd=1.6", "-j", str(args.jobs), "--out", str(out)]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        (ROOT / out).mkdir(parents=True, exist_ok=True)
        (ROOT / out / "sweep.log").write_text(result.stdout + result.stderr)

        rows = []
        for sample in range(1, SAMPLES + 1):
            figures = read_sample(ROOT / out / "spec" / "trim" / f"{corner}_vdd_1.6_sample_{sample}")
            rows.append((sample, figures))
        lost = [sample for sample, figures in rows if figures is None]
        kept = [figures for _, figures in rows if figures is not None]

        lines = [f"## {corner}, 1.6 V", "",
                 f"`{' '.join(command)}` exited with {result.returncode}; "
                 f"array netlist: {netlist_kinds(ROOT / out).get('keesar_cdac', 'none')}.", "",
                 "| sample | e_P raw | e_N raw | DNL raw | TRIMP | TRIMN | e_P trimmed | e_N trimmed | DNL trimmed | result |",
                 "|---|---|---|---|---|---|---|---|---|---|"]
        for sample, figures in rows:
            if figures is None:
                lines.append(f"| {sample} | | | | | | | | | no figures (run failed) |")
                continue
            verdict = "pass" if figures["dnl_major_lsb"] <= BOUND_LSB else "fail"
            failures += verdict == "fail"
            codes_used.update({int(figures["trim_p"]), int(figures["trim_n"])})
            lines.append("| {} | {:.4f} | {:.4f} | {:.4f} | {:d} | {:d} | {:.4f} | {:.4f} | {:.4f} | {} |".format(
                sample, figures["e_p_raw"], figures["e_n_raw"], figures["dnl_major_raw_lsb"],
                int(figures["trim_p"]), int(figures["trim_n"]), figures["e_p_trimmed"],
                figures["e_n_trimmed"], figures["dnl_major_lsb"], verdict))
        failures += len(lost)
        if kept:
            raw = [figures["dnl_major_raw_lsb"] for figures in kept]
            trimmed = [figures["dnl_major_lsb"] for figures in kept]
            sums = [figures["e_p_raw"] + figures["e_n_raw"] for figures in kept]
            lines += ["", f"Worst DNL raw {max(raw):.4f} LSB, trimmed {max(trimmed):.4f} LSB; "
                          f"sigma of e_P + e_N raw {statistics.pstdev(sums):.4f} LSB over {len(kept)} samples."]
        if lost:
            lines += ["", f"Samples with no figures: {', '.join(map(str, lost))}."]
        sections.append("\n".join(lines))

    reach = max((abs(code) for code in codes_used), default=0)
    if reach <= 1:
        exercised = ("No code went beyond +-1, so this sweep has not exercised the trim's reach.")
    else:
        exercised = (f"Codes up to {reach} in magnitude were used, so the sweep exercised the trim "
                     f"beyond +-1; its ends (-8 and +7) were {'reached' if reach >= 7 else 'not reached'}.")
    report = ["# Trim at the MIM's per-device mismatch", "",
              "Made by `make mismatch-sweep` (scripts/mismatch_sweep.py with sweeps/mim_mismatch.toml): "
              "the trim bench's 20 seeds at each CI corner at 1.6 V, with `.param sw_mm_cmim=0.028` "
              "(sweeps/mim_per_device.spice) included after the kit's models, so the MIM draws the kit's per-device 2.8 %um while the MOS devices keep the "
              "combined models' mismatch. CI runs the same bench at the combined models' 0.47 %um.", "",
              f"Trim codes used: {', '.join(str(code) for code in sorted(codes_used)) or 'none'}. {exercised}",
              f"Samples over {BOUND_LSB} LSB after trim, or with no figures: {failures}.",
              f"Wall time {(time.time() - wall_started) / 60:.1f} minutes with -j {args.jobs}.", ""]
    (ROOT / "runs" / "mismatch_sweep.md").write_text("\n".join(report) + "\n" + "\n\n".join(sections) + "\n")
    print(f"runs/mismatch_sweep.md: {failures} failures, codes {sorted(codes_used)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
