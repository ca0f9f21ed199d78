#!/usr/bin/env python3
"""Run the calibration bench at K = 4 over mismatch seeds at the three corners and write runs/calibration.md."""

import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

from signoff_output import netlist_kinds

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from keesar import calbench  # noqa: E402
from keesar.provenance import checkout  # noqa: E402
from keesar.figures import BenchOutputError  # noqa: E402

CONFIG = "sweeps/calibration.toml"
FRAMES = 4
SEEDS = {"tt": range(1, 11), "ss_cold": range(1, 6), "ff_hot": range(1, 6)}
REPORT = ROOT / "runs" / "calibration.md"


def folder_of(out, corner, seed):
    return Path(out) / f"{corner}_seed_{seed}"


def log_of(out, corner, seed):
    # beside the run folder, which signoff wants to itself
    return Path(out) / f"{corner}_seed_{seed}.log"


def command_of(out, corner, seed):
    return ["signoff", "sim", CONFIG, "calibration", "--corner", corner, "-j", "1",
            "--out", str(folder_of(out, corner, seed))]


def sweep(out, jobs):
    """Run every (corner, seed), `jobs` at a time, each with its signoff output in a log of its own."""
    waiting = [(corner, seed) for corner, seeds in SEEDS.items() for seed in seeds]
    running = {}
    while waiting or running:
        while waiting and len(running) < jobs:
            corner, seed = waiting.pop(0)
            (ROOT / out).mkdir(parents=True, exist_ok=True)
            environment = dict(os.environ, **{calbench.SEED_VARIABLE: str(seed),
                                              calbench.FRAMES_VARIABLE: str(FRAMES)})
            log = open(ROOT / log_of(out, corner, seed), "w")
            process = subprocess.Popen(command_of(out, corner, seed), cwd=ROOT, env=environment,
                                       stdout=log, stderr=subprocess.STDOUT, text=True)
            running[corner, seed] = (process, log, time.time())
            print(f"started {corner} seed {seed}", flush=True)
        time.sleep(5)
        for key, (process, log, started) in list(running.items()):
            if process.poll() is None:
                continue
            log.close()
            with open(ROOT / log_of(out, *key), "a") as ended:
                ended.write(f"exit {process.returncode} after {(time.time() - started) / 60:.1f} min\n")
            print(f"finished {key[0]} seed {key[1]}: exit {process.returncode}", flush=True)
            del running[key]


def run_folder(out, corner, seed):
    return ROOT / folder_of(out, corner, seed) / "spec" / "calibration" / corner


def logic_of(out, corner, seed):
    """The first 12 digits of the digest of the compiled logic that the run loaded, or None."""
    path = run_folder(out, corner, seed) / calbench.LOGIC_RECORD
    fields = path.read_text().split() if path.is_file() else []
    return fields[0][:12] if fields else None


def source_state():
    """The commit, and whether rtl/ differs from it, as the sweep starts."""
    state = checkout(["rtl"], ROOT)
    if state is None:
        return "unknown"
    return state.commit + (" with rtl/ changed" if state.changed else "")


def read_run(out, corner, seed):
    """(record, None) of one run, or (None, the reason it has none)."""
    log = run_folder(out, corner, seed) / "command.log"
    if not log.is_file():
        said = ROOT / log_of(out, corner, seed)
        lines = [line for line in said.read_text().splitlines() if line.strip()] if said.is_file() else []
        return None, (f"no command.log under {folder_of(out, corner, seed)}; signoff's output ends: "
                      + " / ".join(lines[-2:]) if lines else "the run did not start")
    text = log.read_text()
    reason = calbench.failure(text)
    if reason:
        return None, reason
    try:
        record = calbench.read_record(text)
    except BenchOutputError as error:
        return None, f"{error} (see {log.relative_to(ROOT)})"
    if record["seed"] != seed or record["frames_averaged"] != FRAMES:
        return None, f"the run was seed {record['seed']} at K = {record['frames_averaged']}"
    return record, None


def corner_section(out, corner):
    lines = [f"## {corner}", "",
             "| Seed | e_P (LSB) | e_N (LSB) | e_P, capacitances | e_N, capacitances | Reference codes | "
             "Found codes | Difference | CPU (min) | Logic | Result |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    records, failed = [], []
    for seed in SEEDS[corner]:
        record, reason = read_run(out, corner, seed)
        if record is None:
            failed.append(seed)
            lines.append(f"| {seed} | | | | | | | | | {logic_of(out, corner, seed) or ''} | run failed: {reason} |")
            continue
        records.append(record)
        difference = record["code_difference"]
        verdict = "agree" if difference == 0 else ("1 code apart" if difference == 1 else f"FAIL, {difference} apart")
        lines.append(f"| {seed} | {record['reference_e_p']:+.4f} | {record['reference_e_n']:+.4f} | "
                     f"{record['capacitance_e_p']:+.4f} | {record['capacitance_e_n']:+.4f} | "
                     f"{record['reference_trim_p']:+d}, {record['reference_trim_n']:+d} | "
                     f"{record['calibration_trim_p']:+d}, {record['calibration_trim_n']:+d} | {difference} | "
                     f"{record['cpu_minutes']:.1f} | {logic_of(out, corner, seed) or ''} | {verdict} |")
    return lines, records, failed


def report(out, wall_minutes, source):
    sections, summary = [], []
    records_all, failures, wide = [], 0, 0
    kinds, logics = set(), set()
    for corner in SEEDS:
        lines, records, failed = corner_section(out, corner)
        sections += lines + [""]
        records_all += records
        failures += len(failed)
        wide += sum(1 for record in records if record["code_difference"] > 1)
        for seed in SEEDS[corner]:
            kind = netlist_kinds(ROOT / folder_of(out, corner, seed)).get("keesar_cdac")
            if kind:
                kinds.add(kind)
            if logic_of(out, corner, seed):
                logics.add(logic_of(out, corner, seed))
        if records:
            counts = [sum(1 for record in records if record["code_difference"] == value) for value in (0, 1)]
            summary.append(f"| {corner} | {len(SEEDS[corner])} | {counts[0]} | {counts[1]} | "
                           f"{len(records) - sum(counts)} | {len(failed)} | "
                           f"{max(record['code_difference'] for record in records)} | "
                           f"{max(abs(record['reference_e_p'] - record['capacitance_e_p']) for record in records):.4f}, "
                           f"{max(abs(record['reference_e_n'] - record['capacitance_e_n']) for record in records):.4f} | "
                           f"{sum(record['cpu_minutes'] for record in records) / len(records):.1f} |")
        else:
            summary.append(f"| {corner} | {len(SEEDS[corner])} | | | | {len(failed)} | | | |")

    array = (f"The arrays are the {' and '.join(sorted(kinds))} keesar_cdac and every other block is its schematic."
             if kinds else "No run folder holds its netlists, so the array's kind is not known.")
    commands = f"`{' '.join(command_of(out, 'CORNER', 'SEED'))}`"
    if not logics:
        built = "No run recorded which build of the logic it loaded"
    elif len(logics) == 1:
        built = (f"Every run loaded the same compiled logic, whose sha256 begins {min(logics)} "
                 "(the Logic column)")
    else:
        built = (f"The runs loaded {len(logics)} different builds of the logic (the Logic column, the "
                 "start of each one's sha256), so they are not one design's")
    built += f", and the sweep started at commit {source}." if source else "."
    text = ["# On-chip calibration through the whole converter", "",
            "Made by `make calibration-sweep` (scripts/calibration_sweep.py with sweeps/calibration.toml). "
            f"Each run is the calibration bench, {commands} with {calbench.SEED_VARIABLE}=SEED and "
            f"{calbench.FRAMES_VARIABLE}={FRAMES}: the whole converter goes through one calibration with the "
            f"macro's own logic (K = {FRAMES}, build/logic/keesar_sar_cosim.vvp), {4 * FRAMES} measuring frames "
            "and the result frame. The MIM draws the kit's per-device 2.8 %um and the MOS devices the combined "
            f"models' mismatch, on the run's own seed. {array} {built}", "",
            "The reference e_P and e_N come from the same run: each measured top plate's flip, in units of "
            "the same array's C4 step, with the production trim's rule (joint_codes) applied to them. The "
            "columns marked capacitances give e from each MIM's value as ngspice drew it, with the "
            "extracted wiring between each bottom plate and the top plate, in the same units. A run passes "
            "when the found codes lie within one code of the reference on both arrays.", "",
            "| Corner | Seeds | Agree | 1 apart | More apart | Runs failed | Largest difference | "
            "Largest \\|flips - capacitances\\|, P and N (LSB) | CPU a run (min) |",
            "|---|---|---|---|---|---|---|---|---|"] + summary + [""]
    text += [f"Runs more than one code apart: {wide}. Runs that failed: {failures}. "
             f"Wall time {wall_minutes:.0f} minutes." if wall_minutes is not None else
             f"Runs more than one code apart: {wide}. Runs that failed: {failures}.", ""]
    REPORT.write_text("\n".join(text + sections))
    print(f"{REPORT.relative_to(ROOT)}: {len(records_all)} runs read, {wide} more than one code apart, "
          f"{failures} failed")
    return 0 if failures == 0 and wide == 0 else 1


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4, help="runs at once; each deck holds about 1.1 GB")
    parser.add_argument("--out", default="build/calibration_sweep")
    parser.add_argument("--collect", action="store_true", help="write the record from the runs already made")
    args = parser.parse_args()

    wall, source = None, None
    if not args.collect:
        source = source_state()
        started = time.time()
        sweep(args.out, args.jobs)
        wall = (time.time() - started) / 60
    return report(args.out, wall, source)


if __name__ == "__main__":
    sys.exit(main())
