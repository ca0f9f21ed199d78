#!/usr/bin/env python3
"""Write runs/crossings.md from the summaries that signoff sim printed for each crossings bench."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import switch_ron  # noqa: E402
from signoff_output import netlist_kinds  # noqa: E402

CONFIG = ROOT / "crossings" / "keesar.toml"
ROWS = [ROOT / "signoff" / "keesar.limits.toml", ROOT / "signoff" / "keesar.toml"]
BENCHES = ["settle", "noise", "comparator", "trim", "switch"]
FIGURE = re.compile(r"^(\w+)=(.+)$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(RuntimeError):
    """A summary that cannot be read."""


def parse_value(text):
    """A figure as signoff prints it: one number, or the least and greatest of several."""
    if text == "none":
        return None
    match = re.fullmatch(rf"({NUMBER})(?:\.\.({NUMBER}))?", text)
    if not match:
        raise ReportError(f"unreadable figure value {text!r}")
    low = float(match.group(1))
    high = float(match.group(2)) if match.group(2) else low
    return low, high


def read_summary(text, bench, corners):
    """Each corner's figures, or its failure message, from one bench's signoff sim output."""
    runs = {}
    for line in text.splitlines():
        match = re.match(rf"^{re.escape(bench)} (\S+): (.*)$", line)
        if not match or match.group(1) not in corners:
            continue
        corner, body = match.groups()
        if re.search(r" and \d+ more$", body):
            raise ReportError(f"{bench} {corner}: signoff cut the figures short")
        parts = body.split(", ")
        pairs = [FIGURE.match(part) for part in parts]
        if all(pairs):
            runs[corner] = {pair.group(1): parse_value(pair.group(2)) for pair in pairs}
        else:
            runs[corner] = body
    return runs


def cell_versions(folder, bench):
    """Each subcircuit's text in every run of a bench, from the cells.spice that signoff wrote."""
    versions = {}
    for cells in sorted((folder / bench / "spec" / bench).glob("*/cells.spice")):
        text = cells.read_text()
        for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends", text, re.M | re.S | re.I):
            versions.setdefault(match.group(1).lower(), {}).setdefault(match.group(0), []).append(
                f"{bench} at {cells.parent.name}")
    return versions


def spec_rows(paths):
    """Every [[spec]] row of the sign-off configuration, with the CI corners it names."""
    corners, rows = {}, []
    for path in paths:
        data = tomllib.loads(path.read_text())
        corners.update({corner["name"]: corner for corner in data.get("corner", [])})
        rows += data.get("spec", [])
    return rows, corners


def applies(row, crossing, ci_corners):
    """A row holds at a crossing that shares its supply and temperature settings. A row that names
    only some CI corners holds where the crossing has one's process, supply and temperature."""
    at = row.get("at", {})
    for name in ("vdd", "temp"):
        if name in at:
            values = at[name] if isinstance(at[name], list) else [at[name]]
            if float(crossing[name]) not in [float(value) for value in values]:
                return False
    named = row.get("corners")
    if named is None or set(named) >= set(ci_corners):
        return True
    for name in named:
        ci = ci_corners[name]
        vdd = at.get("vdd", ci["vdd"])
        if (ci.get("process") == crossing.get("process") and float(vdd) == float(crossing["vdd"])
                and float(ci["temp"]) == float(crossing["temp"])):
            return True
    return False


def bounds_for(bench, rows):
    """Bounds on this bench's figures: (figure, max, label, row or None, stretch)."""
    found = []
    for row in rows:
        source, _, name = row["figure"].partition(".")
        if source == bench and "max" in row:
            found.append((name, row["max"], row["name"], row, row.get("stretch", False)))
    if bench == "switch":
        for name in ("sample_tau_ns", "top_reset_tau_ns", "coupling_reset_tau_ns",
                     "vref_gate_tau_ns", "vcm_gate_tau_ns", "vss_gate_tau_ns"):
            found.append((name, switch_ron.figure_budget(name), "switch budget", None, False))
    return found


def describe(corner):
    passives = "typical" if corner.get("res", "nom") == "nom" else f"res and cap {corner['res']}"
    return f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, {passives}"


def bench_table(bench, runs, crossings, rows, ci_corners):
    """One markdown table: a row a crossing, a column a figure; bounded figures show margin and result."""
    bounds = {name: (limit, label, row, stretch) for name, limit, label, row, stretch in bounds_for(bench, rows)}
    names = []
    for figures in runs.values():
        if isinstance(figures, dict):
            names += [name for name in figures if name not in names]
    headers = []
    for name in names:
        if name in bounds:
            limit, label, row, stretch = bounds[name]
            headers.append(f"{name} (max {limit:g}, {label}{', stretch' if stretch else ''})")
        else:
            headers.append(name)
    lines = ["| crossing | " + " | ".join(headers) + " |", "|---" * (len(headers) + 1) + "|"]
    failures, missing = [], []
    for corner in crossings:
        name = corner["name"]
        figures = runs.get(name)
        if figures is None:
            missing.append(name)
            lines.append(f"| {name} | not run |" + " |" * (len(headers) - 1))
            continue
        if isinstance(figures, str):
            failures.append(f"{bench} at {name}: the run failed ({figures})")
            lines.append(f"| {name} | run failed: {figures.replace('|', '/')} |" + " |" * (len(headers) - 1))
            continue
        cells = []
        for figure in names:
            value = figures.get(figure)
            if value is None:
                cells.append("none")
                if figure in bounds:
                    failures.append(f"{bench}.{figure} at {name}: no value")
                continue
            low, high = value
            shown = f"{high:.4g}" if low == high else f"{low:.4g}..{high:.4g}"
            if figure not in bounds:
                cells.append(shown)
                continue
            limit, label, row, stretch = bounds[figure]
            if row is not None and not applies(row, corner, ci_corners):
                cells.append(f"{shown} (row not set here)")
                continue
            margin = limit - high
            result = "pass" if margin >= 0 else "FAIL"
            if result == "FAIL" and not stretch:
                failures.append(f"{bench}.{figure} at {name}: {high:.4g} against max {limit:g}")
            cells.append(f"{shown}, margin {margin:.3g}, {result}")
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return lines, failures, missing


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="folder holding BENCH.txt, the output of signoff sim for each bench")
    parser.add_argument("report", type=Path)
    args = parser.parse_args()

    crossings = tomllib.loads(CONFIG.read_text())["corner"]
    rows, ci_corners = spec_rows(ROWS)
    names = {corner["name"] for corner in crossings}

    failures, not_run, versions, arrays = [], [], {}, {}
    for bench in BENCHES:
        kind = netlist_kinds(args.runs / bench).get("keesar_cdac")
        if kind:
            arrays.setdefault(kind, []).append(bench)
    if len(arrays) > 1:
        failures.append("the benches ran on different array netlists: " + "; ".join(
            f"{kind} in {', '.join(benches)}" for kind, benches in arrays.items()))
    if "extracted" in arrays and len(arrays) == 1:
        netlist = "The arrays are the extracted keesar_cdac and every other block is its schematic."
    else:
        netlist = ("Every figure is from the schematic netlists: the arrays are the schematic keesar_cdac, "
                   "not the drawn array's extraction.")

    lines = [
        "<!-- Generated by scripts/crossings_report.py (make crossings); do not edit -->",
        "# Crossings",
        "",
        "Each block's shortest bench was run once through `signoff sim` on crossings/keesar.toml, at the",
        "crossings of process, supply, temperature and passives that the specification's ranges allow",
        "beyond the CI corners. VREF is 1.2 V and VCM 0.6 V throughout. No mismatch was drawn (one",
        "nominal run a crossing, the trim bench too).",
        "",
        netlist,
        "",
        "A bounded figure shows its value, its margin to the bound and the result. The bounds are the",
        "sign-off rows (the specification's and our own) where a row holds at that crossing, and the",
        "switch budgets of benches/switch_ron.py. A row set at 1.6 V holds only at 1.6 V, and a row",
        "that names only some CI corners holds only where a crossing has one's process, supply and",
        "temperature (msb_settling at ss, 1.6 V, -20 C).",
        "",
        "| crossing | process, supply, temperature, passives |",
        "|---|---|",
    ]
    lines += [f"| {corner['name']} | {describe(corner)} |" for corner in crossings]
    lines.append("")

    for bench in BENCHES:
        lines += [f"## {bench}", ""]
        summary = args.runs / f"{bench}.txt"
        if not summary.is_file():
            not_run.append(f"{bench}: no output of signoff sim in {summary}")
            lines += [f"Not run: {summary} is missing.", ""]
            continue
        runs = read_summary(summary.read_text(), bench, names)
        for cell, texts in cell_versions(args.runs, bench).items():
            for text, where in texts.items():
                versions.setdefault(cell, {}).setdefault(text, []).extend(where)
        table, bench_failures, missing = bench_table(bench, runs, crossings, rows, ci_corners)
        lines += table + [""]
        failures += bench_failures
        not_run += [f"{bench} at {name}: no summary line" for name in missing]

    # The cells may be edited while the benches run, so every run must have seen the same ones.
    for cell, texts in versions.items():
        if len(texts) > 1:
            first = [where[0] for where in texts.values()]
            failures.append(f"{cell} changed during the runs ({' and '.join(first[:2])} differ)")

    lines += ["## Result", ""]
    if failures:
        lines += ["These failed or missed a bound:", ""] + [f"- {text}" for text in failures] + [""]
    else:
        lines += ["Every run finished and every bounded figure is within its bound.", ""]
    lines += ["Not run at the crossings: the whole-converter benches (convert, steps, trims, power) "
              "and mismatch." + (" The drawn array's extraction was not used." if "extracted" not in arrays else ""), ""]
    if not_run:
        lines += ["Missing from these runs:", ""] + [f"- {text}" for text in not_run] + [""]

    args.report.parent.mkdir(parents=True, exist_ok=True)
    args.report.write_text("\n".join(lines))
    print(f"wrote {args.report}")
    return 1 if failures or not_run else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ReportError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"crossings_report: {error}", file=sys.stderr)
        sys.exit(1)
