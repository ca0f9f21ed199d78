"""EN-pulse bench: the whole converter through a short EN-low pulse in mid-conversion.

Under signoff it runs one corner, leaves its figures and checks in en_pulse.json in the run
folder and exits non-zero when any check fails. With --collect it writes the report of the
corners' runs and exits non-zero when one is missing or failed.
"""

import argparse
import json
import math
import resource
import sys
import time as clock
from pathlib import Path

from . import benchenv, converter
from .figures import BenchOutputError, read_figures
from .provenance import checkout
from .spice import root, run_batch, run_folder
from .trimbench import ArrayBench

PERIOD = converter.PERIOD_NS
# 15 ns into cycle 6 of the first conversion, between the edges at 635 and 697.5 ns
PULSE_LOW_NS = converter.start_ns(0) + 6 * PERIOD + 15.0
PULSE_NS = 20.0
DROPPED_LEVEL = 479.5
LEVELS = [-94.5, 288.5]
# VBP counts as back once it stays within this of its settled value
VBP_BAND_V = 1e-3
LEVEL_BOUND_LSB = 1.0
# a boost capacitor counts as charged once CT - CB stays within this fraction of VDD
BOOST_BAND = 0.01
WAVES = "en_pulse_waves.txt"
RESULTS = "en_pulse.json"
BOOTS = {"p": "xadc.xcore.xboot_p", "n": "xadc.xcore.xboot_n"}
PROBES = {"done": "v(done)", "biasen": "v(xadc.biasen)",
          "vbp": "v(xadc.xcore.xcompare.vbp)", "samp": "v(xadc.samp)"}
PROBES.update({f"{plate}_{side}": f"v({boot}.{plate})" for side, boot in BOOTS.items() for plate in ("ct", "cb")})


def rising_edge_after(time, count=1):
    """The `count`-th rising CLK edge after `time`, in ns."""
    first = math.floor((time - converter.CLOCK_DELAY_NS) / PERIOD) + 1
    return converter.CLOCK_DELAY_NS + (first + count - 1) * PERIOD


def schedule():
    """EN's PWL points and the start of each conversion: the dropped one, then two more.

    After EN returns, BIASEN rises at the second edge and cycle 0 comes at the fourth.
    """
    high = PULSE_LOW_NS + PULSE_NS
    edge = converter.EDGE_NS
    enable = [(0.0, "{vdd}"), (PULSE_LOW_NS - edge / 2, "{vdd}"), (PULSE_LOW_NS + edge / 2, "0"),
              (high - edge / 2, "0"), (high + edge / 2, "{vdd}")]
    restart = rising_edge_after(high, 4)
    starts = [converter.start_ns(0), restart, restart + converter.CYCLES * PERIOD]
    return enable, starts


def read_waves(path):
    """The probes' waveforms from wrdata's table, time in ns; any short or garbled row fails."""
    lines = [line for line in Path(path).read_text().split("\n") if line.strip()]
    if len(lines) < 3:
        raise BenchOutputError(f"{path} holds no waveform")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise BenchOutputError(f"{path} line {number}: {len(fields)} values for {len(names)} columns")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise BenchOutputError(f"{path} line {number} is not all numbers") from None
        if not all(math.isfinite(value) for value in row):
            raise BenchOutputError(f"{path} line {number} holds a value that is not finite")
        rows.append(row)

    waves = {"time": [row[0] * 1e9 for row in rows]}
    for key, probe in PROBES.items():
        match = [column for column, name in enumerate(names) if name.lower() == probe]
        if not match:
            raise benchenv.BenchSetupError(f"{probe} is missing from {path}")
        waves[key] = [row[match[0]] for row in rows]
    return waves


def crossings(time, values, level, rising, start=-math.inf, stop=math.inf):
    """Times in [start, stop) where values cross level in one direction."""
    found = []
    for index in range(1, len(time)):
        if not start <= time[index] < stop:
            continue
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before > level >= after):
            fraction = (level - before) / (after - before)
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return found


def value_at(time, values, when):
    index = min(range(len(time)), key=lambda k: abs(time[k] - when))
    return values[index]


def charged_from(time, values, level, until):
    """When values last reached `level` before `until`, staying at or above it up to then.

    The record's first time when they never were below it, and None when they are below it
    at `until`.
    """
    inside = [index for index in range(len(time)) if time[index] <= until]
    if not inside or values[inside[-1]] < level:
        return None
    for index in reversed(inside[1:]):
        before, after = values[index - 1], values[index]
        if before < level:
            fraction = (level - before) / (after - before)
            return time[index - 1] + fraction * (time[index] - time[index - 1])
    return time[inside[0]]


def last_charged(charges):
    """(side, time) of the capacitor charged last; one never charged (None) counts as last."""
    if not charges:
        raise ValueError("no boost capacitor to compare")
    return max(charges.items(), key=lambda item: math.inf if item[1] is None else item[1])


def decode(figures, index, vdd):
    """Conversion `index`'s code as converter.code_at reads it; None for a bit between the rails."""
    try:
        return converter.code_at(figures, index, vdd)
    except BenchOutputError:
        return None


def simulate(setup, folder):
    code_p, code_n, _, _ = ArrayBench(setup, folder).trim()

    enable, starts = schedule()
    conversions = [(x, code_p, code_n) for x in [DROPPED_LEVEL] + LEVELS]
    waves = ["set wr_singlescale", "set wr_vecnames",
             f"wrdata {WAVES} " + " ".join(PROBES.values())]
    text = converter.deck(setup, conversions, title="EN pulse", enable=enable, starts=starts,
                          measures=waves, saves=list(PROBES.values()))
    output = run_batch(text, "en_pulse", folder)
    names = [f"{node}_{index}" for index in range(len(conversions))
             for node in ["done", "sign"] + [f"mag{b}" for b in range(9)]]
    return code_p, code_n, starts, read_figures(output, names), read_waves(folder / WAVES)


def judge(setup, starts, figures, waves):
    """Figures and checks of one run, as (figures, [(check, passed, detail)])."""
    vdd, half = setup["vdd"], setup["vdd"] / 2
    time = waves["time"]
    high = PULSE_LOW_NS + PULSE_NS
    sample_end = starts[1] + 2.5 * PERIOD
    # DONE counts at 0.7 VDD, above the half level the bridges give an unknown logic output
    done_rises = crossings(time, waves["done"], 0.7 * vdd, True)

    result = {"pulse_low_ns": PULSE_LOW_NS, "pulse_high_ns": high}
    falls = crossings(time, waves["biasen"], half, False, start=PULSE_LOW_NS)
    rises = crossings(time, waves["biasen"], half, True, start=PULSE_LOW_NS)
    result["biasen_fall_ns"] = falls[0] if falls else math.nan
    result["biasen_rise_ns"] = rises[0] if rises else math.nan
    samp_rises = crossings(time, waves["samp"], half, True, start=PULSE_LOW_NS)
    result["restart_ns"] = samp_rises[0] if samp_rises else math.nan
    result["done_dropped"] = len([t for t in done_rises if t < starts[1]])
    result["done_first"] = len([t for t in done_rises if starts[1] <= t < starts[2]])
    result["done_second"] = len([t for t in done_rises if t >= starts[2]])

    # VBP settled in the idle cycles before the second conversion, far from any strobe
    settled = value_at(time, waves["vbp"], starts[2] - 1.0)
    result["vbp_settled_v"] = settled
    result["vbp_peak_v"] = max(v for t, v in zip(time, waves["vbp"]) if PULSE_LOW_NS <= t <= sample_end)
    outside = [t for t, v in zip(time, waves["vbp"])
               if PULSE_LOW_NS <= t <= sample_end and abs(v - settled) > VBP_BAND_V]
    result["vbp_back_ns"] = max(outside) if outside else PULSE_LOW_NS
    result["vbp_recovery_ns"] = result["vbp_back_ns"] - result["biasen_rise_ns"]
    result["sample_end_ns"] = sample_end

    # The capacitor stops charging when tracking opens, so its charge is judged as SAMP rises.
    track_open = result["restart_ns"] if math.isfinite(result["restart_ns"]) else starts[1]
    charges = {}
    for side in BOOTS:
        across = [top - bottom for top, bottom in zip(waves[f"ct_{side}"], waves[f"cb_{side}"])]
        charges[side] = charged_from(time, across, (1 - BOOST_BAND) * vdd, track_open)
        result[f"boost_{side}_charged_ns"] = charges[side]
        result[f"boost_{side}_start_v"] = across[0]
        result[f"boost_{side}_at_open_v"] = value_at(time, across, track_open)
        result[f"boost_{side}_lowest_v"] = min(v for t, v in zip(time, across) if PULSE_LOW_NS <= t <= track_open)
    side, latest = last_charged(charges)
    result["boost_last_side"] = side
    result["boost_margin_ns"] = None if latest is None else track_open - latest

    codes = [decode(figures, index, vdd) for index in (1, 2)]
    checks = [
        ("BIASEN falls within the EN pulse", PULSE_LOW_NS < result["biasen_fall_ns"] < high,
         f"falls at {result['biasen_fall_ns']:.2f} ns"),
        ("BIASEN rises at the second edge after EN returns",
         abs(result["biasen_rise_ns"] - rising_edge_after(high, 2)) < 2.0,
         f"rises at {result['biasen_rise_ns']:.2f} ns, edge at {rising_edge_after(high, 2):.2f} ns"),
        ("a whole idle frame, then cycle 0 at the fourth edge after EN returns",
         abs(result["restart_ns"] - starts[1]) < 2.0,
         f"SAMP rises at {result['restart_ns']:.2f} ns, edge at {starts[1]:.2f} ns"),
        ("no DONE for the dropped conversion", result["done_dropped"] == 0,
         f"{result['done_dropped']} DONE pulses before {starts[1]:.2f} ns"),
        ("DONE once for the first conversion after the pulse", result["done_first"] == 1,
         f"{result['done_first']} DONE pulses"),
        ("DONE once for the second conversion after the pulse", result["done_second"] == 1,
         f"{result['done_second']} DONE pulses"),
    ]
    for position, (x, code) in enumerate(zip(LEVELS, codes)):
        if code is None:
            checks.append((f"code of conversion {position + 1} within {LEVEL_BOUND_LSB:g} LSB", False,
                           "a code bit sits between the rails"))
            continue
        sign, mag, value = code
        result[f"sign_{position + 1}"] = sign
        result[f"mag_{position + 1}"] = mag
        result[f"code_{position + 1}_lsb"] = value
        result[f"error_{position + 1}_lsb"] = value - x
        checks.append((f"code of conversion {position + 1} within {LEVEL_BOUND_LSB:g} LSB",
                       abs(value - x) < LEVEL_BOUND_LSB,
                       f"level {x} LSB, code {value} LSB (ideal code {converter.ideal(x)})"))
    checks.append(("VBP back before the next sample is taken", result["vbp_back_ns"] < sample_end,
                   f"within {VBP_BAND_V * 1e3:g} mV from {result['vbp_back_ns']:.2f} ns, "
                   f"{result['vbp_recovery_ns']:.1f} ns after BIASEN; SAMPE falls at {sample_end:.2f} ns"))
    checks.append((f"both boost capacitors within {BOOST_BAND:.0%} of VDD when SAMP rises",
                   latest is not None,
                   f"side {side} " + (f"charged at {latest:.2f} ns" if latest is not None else "not charged")
                   + f", SAMP rises at {track_open:.2f} ns"))
    return result, checks


def array_netlist(setup):
    """"extracted" or "schematic": what signoff's netlist says of keesar_cdac in its comment line."""
    for line in Path(setup["netlist"]).read_text().splitlines():
        if line.startswith("* keesar_cdac"):
            return "extracted" if "extracted" in line else "schematic"
    raise benchenv.BenchSetupError(f"{setup['netlist']} does not name keesar_cdac")


def source_state():
    """The commit, and the design files that differ from it, as this run starts."""
    state = checkout(["cells", "rtl"])
    if state is None:
        return {"commit": "unknown", "changed": []}
    return {"commit": state.commit, "changed": state.changed}


def cpu_minutes():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return (children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime) / 60


# report

def fixed(value, digits=2, unit=" ns"):
    return "none" if value is None or not math.isfinite(value) else f"{value:.{digits}f}{unit}"


def conversions_verdict(run):
    """Whether both conversions after the pulse came out right, in words."""
    checks = {name: passed for name, passed, _ in run["checks"]}
    wrong = []
    for position in (1, 2):
        ordinal = "first" if position == 1 else "second"
        done = checks.get(f"DONE once for the {ordinal} conversion after the pulse", False)
        code = checks.get(f"code of conversion {position} within {LEVEL_BOUND_LSB:g} LSB", False)
        if not (done and code):
            wrong.append(str(position))
    if not wrong:
        return "both right"
    return "conversion " + " and ".join(wrong) + " WRONG"


def boost_summary(setup, result, starts):
    """What the boost table shows, in a sentence or two."""
    level = (1 - BOOST_BAND) * setup["vdd"]
    charged = [result[f"boost_{side}_charged_ns"] for side in BOOTS]
    lowest = min(result[f"boost_{side}_lowest_v"] for side in BOOTS)
    lines = []
    if all(result[f"boost_{side}_start_v"] >= level for side in BOOTS):
        lines.append("The transient starts from ngspice's operating point, in which both capacitors "
                     "already hold VDD, so this deck shows no first charge from empty after power-up.")
    track_end = starts[0] + 2.5 * PERIOD
    if all(time is not None and track_end < time < PULSE_LOW_NS for time in charged) and lowest >= level:
        lines.append(f"Both were charged again {max(charged) - track_end:.1f} ns after the dropped "
                     f"conversion's sample was taken (SAMPE fell at {track_end:.2f} ns) and stayed within "
                     f"{BOOST_BAND:.0%} of VDD through the EN pulse.")
    return [" ".join(lines), ""] if lines else []


def corner_section(run):
    setup, result, starts = run["setup"], run["result"], run["starts"]
    lines = [f"## {setup['name']}", "",
             f"{setup['vdd']} V, {setup['temp']} C, VREF {setup['vref']} V, VCM {setup['vcm']} V. "
             f"The arrays are the {run['array']} keesar_cdac.", ""]
    if run["trims"]:
        lines += [f"Trim found as in the convert bench (27 C, 1.8 V): TRIMP = {run['trims'][0]}, "
                  f"TRIMN = {run['trims'][1]}, the same word for all three conversions.", ""]
    if run["error"]:
        lines += [f"The run failed before it could be judged: {run['error']}", ""]
    else:
        lines += ["### Conversions", "",
                  "| Conversion | Level (LSB) | SIGN | MAG | Code (LSB) | Error (LSB) | DONE pulses |",
                  "|---|---|---|---|---|---|---|",
                  f"| dropped, opened at {starts[0]:.1f} ns | {DROPPED_LEVEL} | | | | | {result['done_dropped']} |"]
        for position, x in enumerate(LEVELS, start=1):
            count = result["done_first" if position == 1 else "done_second"]
            if f"code_{position}_lsb" in result:
                lines.append(f"| {position}, opened at {starts[position]:.1f} ns | {x} | "
                             f"{result[f'sign_{position}']} | {result[f'mag_{position}']} | "
                             f"{result[f'code_{position}_lsb']} | {result[f'error_{position}_lsb']:+.1f} | {count} |")
            else:
                lines.append(f"| {position}, opened at {starts[position]:.1f} ns | {x} | | | unreadable | | {count} |")
        lines += ["",
                  "### Enable and bias", "",
                  "| Quantity | Value |",
                  "|---|---|",
                  f"| BIASEN falls | {fixed(result['biasen_fall_ns'])} |",
                  f"| BIASEN rises | {fixed(result['biasen_rise_ns'])} |",
                  f"| SAMP rises (cycle 0) | {fixed(result['restart_ns'])} |",
                  f"| VBP settled | {fixed(result['vbp_settled_v'], 4, ' V')} |",
                  f"| VBP highest while off | {fixed(result['vbp_peak_v'], 4, ' V')} |",
                  f"| VBP within {VBP_BAND_V * 1e3:g} mV from | {fixed(result['vbp_back_ns'])} "
                  f"({fixed(result['vbp_recovery_ns'], 1)} after BIASEN rises) |",
                  f"| next sample taken (SAMPE falls) | {fixed(result['sample_end_ns'])} |",
                  "",
                  "### Boost capacitors", "",
                  f"| Instance | Within {BOOST_BAND:.0%} of VDD from | Margin to SAMP rising | CT - CB as SAMP rises | "
                  f"Lowest CT - CB from the pulse to SAMP rising |",
                  "|---|---|---|---|---|"]
        for side, boot in BOOTS.items():
            charged = result[f"boost_{side}_charged_ns"]
            ahead = None if charged is None else result["restart_ns"] - charged
            lines.append(f"| {boot} | {fixed(charged)} | {fixed(ahead, 1)} | "
                         f"{fixed(result[f'boost_{side}_at_open_v'], 4, ' V')} | "
                         f"{fixed(result[f'boost_{side}_lowest_v'], 4, ' V')} |")
        lines += [""] + boost_summary(setup, result, starts)
    lines += ["### Checks", "", "| Check | Result | Detail |", "|---|---|---|"]
    lines += [f"| {name} | {'pass' if passed else 'FAIL'} | {detail} |" for name, passed, detail in run["checks"]]
    if run["error"]:
        lines.append("| the run completes | FAIL | see above |")
    failed = [name for name, passed, _ in run["checks"] if not passed]
    verdict = "failed" if failed or run["error"] else "passed"
    lines += ["", f"The run at {setup['name']} {verdict}"
              + (f" ({len(failed)} of {len(run['checks'])} checks failed)." if failed else ".")
              + f" CPU time {run['cpu_minutes']:.1f} min, wall time {run['wall_minutes']:.1f} min.", ""]
    return lines


def load_run(path):
    """One corner's results as the bench left them; a missing or garbled file raises BenchOutputError."""
    try:
        run = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise BenchOutputError(f"{path} is unreadable: {error}") from None
    needed = {"setup": dict, "array": str, "trims": (list, type(None)), "starts": list, "result": dict,
              "checks": list, "cpu_minutes": (int, float), "wall_minutes": (int, float),
              "error": (str, type(None)), "source": dict}
    if not isinstance(run, dict):
        raise BenchOutputError(f"{path} does not hold one run")
    for key, kind in needed.items():
        if not isinstance(run.get(key), kind):
            raise BenchOutputError(f"{path} has no valid '{key}'")
    if any(not (isinstance(check, list) and len(check) == 3 and isinstance(check[1], bool))
           for check in run["checks"]):
        raise BenchOutputError(f"{path} holds a check that is not (name, passed, detail)")
    if not run["error"] and not run["checks"]:
        raise BenchOutputError(f"{path} holds neither checks nor an error")
    return run


def find_runs(folder, corners):
    """{corner: run, or the reason there is none} from the results files under `folder`."""
    found, unreadable = {}, []
    for path in sorted(Path(folder).rglob(RESULTS)):
        try:
            run = load_run(path)
        except BenchOutputError as error:
            unreadable.append(str(error))
            continue
        name = run["setup"].get("name")
        if name in found:
            raise BenchOutputError(f"two results for {name} under {folder}")
        found[name] = run
    missing = f"no {RESULTS} for it under {folder}, " + (
        "and these are unreadable: " + "; ".join(unreadable) if unreadable else "so the run did not finish")
    return {corner: found.get(corner, missing) for corner in corners}


def passed(run):
    return isinstance(run, dict) and not run["error"] and all(check[1] for check in run["checks"])


def write_report(path, name, folder, corners, runs):
    """Write the report of `runs` to `path`, which the text calls `name`; True when every corner passed."""
    command = (f"signoff sim sweeps/en_pulse.toml en_pulse --corner {','.join(corners)} -j 1 "
               f"--out {folder}")
    sources = {(run["source"]["commit"], tuple(run["source"]["changed"])) for run in runs.values()
               if isinstance(run, dict)}
    _, starts = schedule()
    lines = [
        "<!-- Generated by keesar/enpulse.py through make en-pulse -->",
        "# EN pulse on the whole converter",
        "",
        f"Made by `make en-pulse`, which runs `{command}`, the sign-off configuration with this one "
        "command bench added (`python3 -m keesar.enpulse`, once a corner), and then writes this file "
        f"with `python3 -m keesar.enpulse --collect {folder} --corners {','.join(corners)} "
        f"--report {name}`. Every block but the arrays is its schematic, the logic is cosimulated "
        "in Icarus, and ngspice runs on one thread.",
        "",
    ]
    if len(sources) > 1:
        lines += ["The corners did not all run on the same sources.", ""]
    for commit, changed in sorted(sources):
        lines += [f"Commit {commit}" + (f", with these files changed in the working tree: "
                                        f"{', '.join(changed)}." if changed else
                                        ", with cells/ and rtl/ as committed."), ""]
    lines += [
        f"EN is low from {PULSE_LOW_NS:.1f} to {PULSE_LOW_NS + PULSE_NS:.1f} ns, in cycle 6 of the "
        f"first conversion (opened at {starts[0]:.1f} ns), between the clock edges at "
        f"{rising_edge_after(PULSE_LOW_NS) - PERIOD:.1f} and {rising_edge_after(PULSE_LOW_NS):.1f} ns. "
        f"The two conversions after it open at {starts[1]:.1f} and {starts[2]:.1f} ns, and both must "
        "come out right.",
        "",
        "Each boost capacitor's charge is read as v(ct) - v(cb) of its keesar_boot instance from the "
        "saved vectors. It counts as charged from the moment it last rose to within "
        f"{BOOST_BAND:.0%} of VDD before SAMP rises for the first conversion after the pulse, because "
        "tracking opens then and the capacitor stops charging and drives the gate instead.",
        "",
        "| Corner | Conversions after the pulse | VBP back, after BIASEN rises | "
        "Later boost capacitor charged | Checks | CPU time |",
        "|---|---|---|---|---|---|",
    ]
    for corner, run in runs.items():
        if not isinstance(run, dict) or run["error"]:
            lines.append(f"| {corner} | not run to the end | | | FAIL | |")
            continue
        result = run["result"]
        margin = result["boost_margin_ns"]
        side = result["boost_last_side"]
        boost = (f"{BOOTS[side]} not charged" if margin is None else
                 f"{BOOTS[side]} at {result[f'boost_{side}_charged_ns']:.1f} ns, "
                 f"{margin:.1f} ns before SAMP rises")
        failed = sum(1 for check in run["checks"] if not check[1])
        lines.append(f"| {corner} | {conversions_verdict(run)} | {fixed(result['vbp_recovery_ns'], 1)} | "
                     f"{boost} | {'pass' if not failed else f'{failed} FAILED'} | "
                     f"{run['cpu_minutes']:.1f} min |")
    lines.append("")

    for corner, run in runs.items():
        if isinstance(run, dict):
            lines += corner_section(run)
        else:
            lines += [f"## {corner}", "", f"No result: {run}.", ""]

    bad = [corner for corner, run in runs.items() if not passed(run)]
    if bad:
        lines += [f"The case FAILED at {' and '.join(bad)}.", ""]
    else:
        lines += [f"The case passed at {' and '.join(runs)}.", ""]
    Path(path).write_text("\n".join(lines))
    return not bad


def bench():
    """One corner under signoff: simulate, judge, and leave the results in the run folder."""
    started = clock.monotonic()
    setup = benchenv.corner()
    folder = run_folder()
    _, starts = schedule()
    run = {"setup": {key: setup[key] for key in ("name", "vdd", "temp", "vref", "vcm")},
           "array": array_netlist(setup), "trims": None, "starts": starts, "result": {},
           "checks": [], "error": None, "source": source_state()}

    def leave():
        run["cpu_minutes"] = cpu_minutes()
        run["wall_minutes"] = (clock.monotonic() - started) / 60
        (folder / RESULTS).write_text(json.dumps(run, indent=1) + "\n")

    try:
        code_p, code_n, starts, figures, waves = simulate(setup, folder)
        run["trims"] = [code_p, code_n]
        run["result"], run["checks"] = judge(setup, starts, figures, waves)
    except Exception as error:
        run["error"] = str(error)
        leave()
        raise
    leave()

    result = run["result"]
    print(f"trim_p = {code_p}")
    print(f"trim_n = {code_n}")
    for name in ("biasen_fall_ns", "biasen_rise_ns", "restart_ns", "vbp_back_ns", "vbp_recovery_ns",
                 "done_dropped", "done_first", "done_second", "code_1_lsb", "code_2_lsb",
                 "boost_p_charged_ns", "boost_n_charged_ns", "boost_margin_ns"):
        if isinstance(result.get(name), (int, float)):
            print(f"{name} = {result[name]:.4g}")
    failures = sum(1 for check in run["checks"] if not check[1])
    print(f"failures = {failures}")
    return 1 if failures else 0


def main():
    parser = argparse.ArgumentParser(description="EN-low pulse on the whole converter")
    parser.add_argument("--collect", metavar="FOLDER", help="write the report of the runs under FOLDER")
    parser.add_argument("--corners", default="tt", help="the corners the report must hold, with commas")
    parser.add_argument("--report", help="markdown file for the report")
    args = parser.parse_args()
    if not args.collect:
        return bench()
    if not args.report:
        parser.error("--collect needs --report")
    corners = args.corners.split(",")
    path = Path(args.report)
    runs = find_runs(args.collect, corners)
    good = write_report(path if path.is_absolute() else root() / path, args.report, args.collect, corners, runs)
    for corner, run in runs.items():
        print(f"{corner}: {'passed' if passed(run) else 'FAILED'}")
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main())
