#!/usr/bin/env python3
"""Sweep the on-resistance of every sampling and switch-box gate at each corner and write runs/switch_ron.md.

With the argument post it judges one run of the deck under signoff instead and prints its figures.
"""

import os
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from keesar import provenance  # noqa: E402

DECK = ROOT / "benches" / "switch_ron.sp"
CELLS = ["keesar_swbox", "keesar_sampler"]
LIMITS = ROOT / "signoff" / "keesar.limits.toml"
REPORT = ROOT / "runs" / "switch_ron.md"
WORK = ROOT / "build" / "switch_ron"

UNITS = {8: 128, 7: 64, 6: 32, 5: 16, 4: 8, 3: 4, 2: 2, 1: 1, 0: 1}
SIDE_UNITS = 256
SOURCE_OHM = 1e3
TOP_WIRE_FF = 70.0
X_UNITS = 15 + 2.21
X_WIRE_FF = 4.0
SAMPLE_BUDGET_NS = 10.0
BOX_BUDGET_NS = 3.0

# the deck holds GATE this many VDD above the pin, the boot's least drive in its budget
GATE_DRIVE = 0.85

# box multiplier and the largest bit it drives
BOXES = [(16, 8), (8, 7), (4, 6), (2, 5), (1, 4)]


def header(corner):
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    process = corner["process"]
    res = corner.get("res", "nom")
    cap = corner.get("cap", "nom")
    rescap_res = "typical" if res == "nom" else res
    rescap_cap = "typical" if cap == "nom" else cap
    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {kit}/continuous/parameters_fet_{process}.spice",
        f".include {kit}/continuous/parameters_res_{res}.spice",
        f".include {kit}/continuous/parameters_cap_{cap}.spice",
    ]
    for name in ["models_global", "models_fet", "models_bjt", "models_diodes",
                 "models_resistors", "models_capacitors"]:
        lines.append(f".include {kit}/continuous/{name}.spice")
    lines += [
        f".include {kit}/corners/{process}.spice",
        f".include {kit}/corners/{process}/specialized_cells.spice",
        f".include {kit}/rescap/res_{rescap_res}__cap_{rescap_cap}.spice",
        f".include {kit}/rescap/res_{rescap_res}__cap_{rescap_cap}__lin.spice",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    for name, value in corner.get("params", {}).items():
        lines.append(f".param {name}={value}")
    return lines


def deck(corner):
    title, *body = DECK.read_text().splitlines()
    cells = []
    for cell in CELLS:
        cells += (ROOT / "cells" / f"{cell}.spice").read_text().splitlines()
    return "\n".join([title] + header(corner) + cells + body) + "\n"


def simulate(corner):
    folder = WORK / corner["name"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "switch_ron.sp").write_text(deck(corner))
    (folder / "switch_ron.txt").unlink(missing_ok=True)
    run = subprocess.run(["ngspice", "-b", "switch_ron.sp"], cwd=folder,
                         capture_output=True, text=True)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    table = folder / "switch_ron.txt"
    if run.returncode != 0 or not table.exists():
        raise RuntimeError(f"ngspice failed (exit {run.returncode}), see {folder / 'run.log'}")
    return read_table(table)


def read_table(path):
    """The deck's sweep, one column a vector; it must hold every point from 0 to 1.2 V."""
    if not path.is_file():
        raise RuntimeError(f"missing {path}")
    names, *rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) != 121:
        raise RuntimeError(f"expected 121 sweep points, read {len(rows)}")
    if any(len(row) != len(names) for row in rows):
        raise RuntimeError(f"{path} has rows of unequal length")
    return {name: [float(row[i]) for row in rows] for i, name in enumerate(names)}


def drive_check(data, vdd):
    """The deck's GATE must sit GATE_DRIVE VDD above the pin over the whole sweep."""
    want = GATE_DRIVE * vdd
    if any(abs(value - want) > 1e-3 for value in data["gate_drive"]):
        raise RuntimeError(f"GATE is not held {want:.3g} V above the pin in the sweep")


def describe(corner):
    passives = "typical" if corner.get("res", "nom") == "nom" else f"res and cap {corner['res']}"
    return f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, {passives}"


def at(data, name, volts):
    index = min(range(len(data["v-sweep"])), key=lambda i: abs(data["v-sweep"][i] - volts))
    return data[name][index]


def worst(data, name):
    index = max(range(len(data[name])), key=lambda i: data[name][i])
    return data[name][index], data["v-sweep"][index]


def judge(data, vref, vcm):
    """Each gate's tau against its budget, as (label, how, R_on, at, tau, budget, peak, where, kind)."""
    unit = data["unit_ff"][0] * 1e-15
    side = SIDE_UNITS * unit
    rows = []

    # sampling gates, worst point over the input range
    for bit in range(8, -1, -1):
        ohm, volts = worst(data, f"sample{bit}")
        tau = SOURCE_OHM * side + ohm * UNITS[bit] * unit
        rows.append((f"sample C{bit}", "worst", ohm, volts, tau, SAMPLE_BUDGET_NS, ohm, volts, "sample"))

    # resets at VCM
    for name, label, cap in [("top", "top-plate reset", side + TOP_WIRE_FF * 1e-15),
                             ("coupling", "coupling-node reset", X_UNITS * unit + X_WIRE_FF * 1e-15)]:
        ohm = at(data, name, vcm)
        peak, where = worst(data, name)
        rows.append((label, "VCM", ohm, vcm, ohm * cap, SAMPLE_BUDGET_NS, peak, where, f"{name}_reset"))

    # box gates at their own rail
    for k, bit in BOXES:
        for gate, rail in [("vref", vref), ("vcm", vcm), ("vss", 0.0)]:
            ohm = at(data, f"{gate}{k}", rail)
            peak, where = worst(data, f"{gate}{k}")
            label = f"{gate.upper()} gate k={k} (C{bit})"
            rows.append((label, "rail", ohm, rail, ohm * UNITS[bit] * unit, BOX_BUDGET_NS, peak, where, f"{gate}_gate"))
    return [(label, how, ohm, volts, tau * 1e9, budget, peak, where, kind)
            for label, how, ohm, volts, tau, budget, peak, where, kind in rows]


def figures(rows):
    """The largest tau of each kind of gate, in ns, with the input where the sampling gates are worst."""
    worst = {}
    for label, how, ohm, volts, tau, budget, peak, where, kind in rows:
        if kind not in worst or tau > worst[kind][0]:
            worst[kind] = (tau, volts)
    result = {f"{kind}_tau_ns": tau for kind, (tau, _) in worst.items()}
    result["sample_worst_v"] = worst["sample"][1]
    return result


def figure_budget(figure):
    """The budget in ns of a figure that figures() prints."""
    return BOX_BUDGET_NS if figure.endswith("_gate_tau_ns") else SAMPLE_BUDGET_NS


def checkout():
    """The commit the sweep ran on, and the files of the working tree that differ from it."""
    state = provenance.checkout(folder=ROOT, untracked=False)
    if state is None:
        return "a tree outside git, so no known commit"
    if not state.changed:
        return f"commit {state.commit}, with a clean working tree"
    return (f"the working tree on top of commit {state.commit}, where these files differ from it: "
            f"{', '.join(state.changed)}")


def report(results, run_on):
    lines = [
        "# Switch on-resistance sweep",
        "",
        "Made by `make switch-sweep` (benches/switch_ron.py with benches/switch_ron.sp) on the",
        "schematic cells, one ngspice DC sweep of 0 to 1.2 V in 10 mV steps at each corner.",
        f"It ran on {run_on}.",
        "",
        "The sampling gates are the track nfets on GATE and the track pfets on the sampler's own trackb,",
        "which it drives low while SAMP and SAMPE are high. A DC sweep cannot hold the boost capacitor's",
        f"charge, so keesar_boot is not in the sweep and a bench source holds GATE {GATE_DRIVE:g} VDD above",
        "the swept pin. That is the least gate drive the boot's budget allows, not the boot's own",
        "drive, which the sampler bench (benches/sampler.sp) measures at about 0.9 VDD (0.88 to 0.91",
        "VDD at the sixteen crossings of runs/crossings.md), so these are the sampling gates' worst",
        "resistances that the budget permits.",
        "",
        "A sampling gate is judged at its worst point over the input range, with",
        "tau = (1 kOhm) C_side + R_on C_k under 10 ns. The top-plate and coupling-node resets are judged",
        "at VCM against the same 10 ns, with the top-plate wire load and the coupling node's trim caps.",
        "A switch-box gate only settles its plate at its own rail (VREF 1.2 V, VCM 0.6 V, VSS 0 V),",
        "so it is judged there with tau = R_on C_k under 3 ns, C_k being the largest bit that box",
        "size drives. The last column gives the highest R_on anywhere in the sweep for reference.",
        "",
    ]
    failed = False
    for corner, rows, source_ns, error in results:
        lines.append(f"## {corner['name']}")
        lines.append("")
        if error:
            lines.append(f"Failed: {error}")
            lines.append("")
            failed = True
            continue
        lines.append(f"{describe(corner)}. GATE is {GATE_DRIVE * corner['vdd']:.3g} V above the pin, and the")
        lines.append(f"source alone, (1 kOhm) C_side, gives {source_ns:.3g} ns of each sampling gate's tau.")
        lines.append("")
        lines.append("| gate | judged at | R_on (kOhm) | at (V) | tau (ns) | budget (ns) | result | highest R_on in sweep (kOhm, V) |")
        lines.append("|---|---|---|---|---|---|---|---|")
        for label, how, ohm, volts, tau, budget, peak, where, kind in rows:
            result = "pass" if tau < budget else "FAIL"
            failed |= result == "FAIL"
            lines.append(f"| {label} | {how} | {ohm / 1e3:.3g} | {volts:.2f} | {tau:.3g} | {budget:g} | {result} | {peak / 1e3:.3g} at {where:.2f} |")
        lines.append("")
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text("\n".join(lines))
    return failed


def post():
    """Figures of one run under signoff, from the table the deck left in the run's folder."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vref = float(os.environ["SIGNOFF_VREF"])
        vcm = float(os.environ["SIGNOFF_VCM"])
        data = read_table(folder / "switch_ron.txt")
        drive_check(data, float(os.environ["SIGNOFF_VDD"]))
        rows = judge(data, vref, vcm)
    except (RuntimeError, KeyError, ValueError, IndexError) as error:
        print(f"switch_ron: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures(rows).items():
        print(f"{name} = {value:.4g}")


def main():
    if sys.argv[1:] == ["post"]:
        post()
        return
    corners = tomllib.loads(LIMITS.read_text())["corner"]
    run_on = checkout()
    results = []
    for corner in corners:
        try:
            params = corner["params"]
            data = simulate(corner)
            drive_check(data, corner["vdd"])
            rows = judge(data, params["vref"], params["vcm"])
            source_ns = SOURCE_OHM * SIDE_UNITS * data["unit_ff"][0] * 1e-6
            results.append((corner, rows, source_ns, None))
        except (RuntimeError, KeyError, ValueError, IndexError) as error:
            results.append((corner, [], None, str(error)))
    failed = report(results, run_on)
    print(f"wrote {REPORT.relative_to(ROOT)}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
