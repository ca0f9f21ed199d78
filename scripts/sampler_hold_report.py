#!/usr/bin/env python3
"""Write runs/sampler_hold.md from the sampler-hold runs that signoff sim left."""

import argparse
import re
import sys
from pathlib import Path

from signoff_output import netlist_kinds

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from keesar.provenance import checkout  # noqa: E402

BENCH = "sampler_hold"
DELAYS_NS = [0.5, 1, 1.5, 2, 3, 4, 5, 6.25]
HOLD_LSB = 0.05
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")
STEP_NAMES = ["step_delay_ns", "shift_mv", "shift_lsb", "top_min_v"]
NAMES = ([f"{name}_{index}" for index in range(len(DELAYS_NS)) for name in STEP_NAMES]
         + ["array_gain", "top_reference_v", "top_min_v_reference", "shift_mv_rising",
            "shift_lsb_rising", "top_max_v_rising", "hold_ns"])
INPUTS = ["cells", "benches/sampler_hold.sp", "benches/sampler_side.spice", "sweeps/sampler_hold.toml",
          "signoff/keesar.toml", "signoff/keesar.limits.toml"]


def read_run(text):
    """One run log's figures {name: float}, the last value printed of each, and its problems:
    error lines, unreadable values, missing figures and delays other than the sweep's."""
    figures = {}
    problems = []
    for line in text.splitlines():
        if line.startswith("Error"):
            problems.append(line.strip())
            continue
        match = LINE.match(line)
        if not match or match.group(1) not in NAMES:
            continue
        name, value = match.groups()
        if re.fullmatch(NUMBER, value):
            figures[name] = float(value)
        else:
            problems.append(f"unreadable value {value!r} of {name}")
    missing = [name for name in NAMES if name not in figures]
    if missing:
        problems.append(f"no value for {', '.join(missing)}")
    for index, delay in enumerate(DELAYS_NS):
        printed = figures.get(f"step_delay_ns_{index}")
        if printed is not None and abs(printed - delay) > 1e-9:
            problems.append(f"step {index} ran at {printed:g} ns, not {delay:g} ns")
    return figures, problems


def read_summary(text, corners):
    """signoff sim's message for each corner whose summary line holds no figures."""
    messages = {}
    for line in text.splitlines():
        match = re.match(rf"^{BENCH} (\S+): (.*)$", line)
        if match and match.group(1) in corners and not re.match(r"\w+=", match.group(2)):
            messages[match.group(1)] = match.group(2).strip()
    return messages


def read_corners(folder, corners, summary):
    """Each corner's figures and problems, from its run log and signoff's summary."""
    runs = {}
    for corner in corners:
        path = Path(folder) / "spec" / BENCH / corner / "run.log"
        if path.is_file():
            figures, problems = read_run(path.read_text(errors="replace"))
        else:
            figures, problems = {}, [f"no run log at {path}"]
        if corner in summary and summary[corner] not in problems:
            problems.insert(0, summary[corner])
        runs[corner] = figures, problems
    return runs


def value(figures, name, spec):
    """A figure as the tables show it, "-" when the run did not print it."""
    if name not in figures:
        return "-"
    text = format(figures[name], spec)
    return text.replace("-", "+") if re.fullmatch(r"-0\.0*", text) else text


def tables(runs):
    """The report's tables as lines: summary, shifts and top-plate minima."""
    corners = list(runs)
    lines = ["| Corner | Hold time (ns) | Array gain | Rising step at 0.5 ns (mV) | Rising step (LSB) "
             "| Highest top plate, rising (V) | Result |",
             "|---|---|---|---|---|---|---|"]
    for corner, (figures, problems) in runs.items():
        result = "pass" if not problems else "fail: " + "; ".join(problems).replace("|", "/")
        lines.append(f"| {corner} | {value(figures, 'hold_ns', 'g')} | {value(figures, 'array_gain', '.4f')} "
                     f"| {value(figures, 'shift_mv_rising', '+.3f')} | {value(figures, 'shift_lsb_rising', '+.3f')} "
                     f"| {value(figures, 'top_max_v_rising', '.3f')} | {result} |")

    lines += ["", "## Shift of the top plate", "",
              "| Delay after SAMPE (ns) | " + " | ".join(f"{corner} (mV) | {corner} (LSB)" for corner in corners) + " |",
              "|---|" + "---|---|" * len(corners)]
    for index, delay in enumerate(DELAYS_NS):
        cells = [f"{value(runs[corner][0], f'shift_mv_{index}', '+.3f')} | "
                 f"{value(runs[corner][0], f'shift_lsb_{index}', '+.3f')}" for corner in corners]
        lines.append(f"| {delay:g} | " + " | ".join(cells) + " |")

    lines += ["", "## Lowest top plate", "",
              "The lowest top plate is taken from SAMPE's fall to the read. Where the pin no longer reaches "
              "the top plate, this is its level after cycle 3.", "",
              "| Delay after SAMPE (ns) | " + " | ".join(f"{corner} (V)" for corner in corners) + " |",
              "|---|" + "---|" * len(corners)]
    for index, delay in enumerate(DELAYS_NS):
        cells = [value(runs[corner][0], f"top_min_v_{index}", "+.3f") for corner in corners]
        lines.append(f"| {delay:g} | " + " | ".join(cells) + " |")
    cells = [value(runs[corner][0], "top_min_v_reference", "+.3f") for corner in corners]
    lines.append("| no step | " + " | ".join(cells) + " |")
    return lines


def provenance(folder):
    """Sentences on the commit, the working tree's changes to the run's inputs, and the netlists."""
    state = checkout(INPUTS, ROOT)
    commit, changed = (state.commit, state.changed) if state else ("unknown", [])
    cells = [path for path in changed if path.startswith("cells/")]
    text = f"The runs were made on commit {commit}, and cells/ "
    text += f"differs from it in {', '.join(cells)}." if cells else "does not differ from it."
    others = [path for path in changed if path not in cells]
    if others:
        text += f" Of the runs' other inputs, these are not as committed: {', '.join(others)}."
    kinds = netlist_kinds(folder)
    extracted = sorted(cell for cell, kind in kinds.items() if kind == "extracted")
    schematic = sorted(cell for cell, kind in kinds.items() if kind == "schematic")
    if extracted == ["keesar_cdac"]:
        text += " The array is the extracted keesar_cdac and every other block is its schematic"
        text += f" ({', '.join(schematic)})." if schematic else "."
    else:
        text += (f" Extracted netlists: {', '.join(extracted) or 'none'}. "
                 f"Schematics: {', '.join(schematic) or 'none'}.")
    return text


def report(runs, command, status, folder):
    lines = ["<!-- Generated by scripts/sampler_hold_report.py (make sampler-hold); do not edit -->",
             "# Sampler hold time", "",
             "One side of the converter is simulated as built (benches/sampler_hold.sp). The pin is held at "
             "1.2 V through the track window and then falls to 0 V over 1 ns, starting a delay after SAMPE's "
             "buffer input falls at 256.25 ns (cycle 2.5). The top-plate switch opens first and the "
             "bootstrapped track nfets a few ns later. Until they are off, the falling pin pulls the floating "
             "bottom plates down, and the floating top plate with them. The bottom plates then float where the "
             "pin left them until cycle 3, so the top plate can stay below VSS for nearly 30 ns. Once it is far "
             "enough below VSS, the top-plate switch's nfet conducts and the top plate takes charge from VCM. "
             "The plates are taken to VCM at cycle 3 and the top plate is read at 450 ns, against a run without "
             "a step.",
             "",
             "A shift s on one top plate is given in LSB as s / (A × 2.34 mV). One LSB of differential input "
             "moves the difference of the two top plates by A × 2.34 mV, and a shift on one plate alone moves "
             "that difference by s. The array gain A is taken at each corner from the two runs without a step "
             "(pin at 1.2 V and at 0 V). The hold time is the least delay from which every later delay of the "
             f"sweep shifts the top plate by under {HOLD_LSB:g} LSB. For example, a hold time of 2 ns means "
             "that a full-scale fall over 1 ns may start 2 ns after SAMPE's buffer input falls. The rising step "
             "(0 to 1.2 V at 0.5 ns) is held against the run at 0 V.", ""]
    lines += tables(runs)
    lines += ["", "## Run", "",
              f"Made by `make sampler-hold`, which runs `{command}` (exit status {status}) and then this "
              "report's script. Each corner's ngspice output is in the run folder's "
              f"spec/{BENCH}/CORNER/run.log.", "", provenance(folder)]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="signoff sim's --out folder")
    parser.add_argument("--corners", required=True, help="comma-separated, as given to signoff sim")
    parser.add_argument("--command", required=True, help="the signoff sim command, for the record")
    parser.add_argument("--status", type=int, required=True, help="its exit status")
    parser.add_argument("--summary", help="what signoff sim printed")
    parser.add_argument("--report", default="runs/sampler_hold.md")
    args = parser.parse_args()

    corners = args.corners.split(",")
    summary = {}
    if args.summary and Path(args.summary).is_file():
        summary = read_summary(Path(args.summary).read_text(errors="replace"), corners)
    runs = read_corners(args.folder, corners, summary)
    text = report(runs, args.command, args.status, args.folder)
    Path(args.report).write_text(text)
    print(text, end="")
    failed = args.status != 0 or any(problems for _, problems in runs.values())
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
