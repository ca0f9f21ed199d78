"""EN-pulse bench: the whole converter through a short EN-low pulse in mid-conversion.

It exits non-zero when any check fails, after writing the report.
"""

import argparse
import math
import resource
import sys
from pathlib import Path

from . import benchenv, converter
from .figures import BenchOutputError, read_figures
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
WAVES = "en_pulse_waves.txt"
PROBES = {"done": "v(done)", "biasen": "v(xadc.biasen)",
          "vbp": "v(xadc.xcore.xcompare.vbp)", "samp": "v(xadc.samp)"}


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
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for line in lines[1:]:
        fields = line.split()
        if len(fields) == len(names):
            for name, field in zip(names, fields):
                columns[name].append(float(field))
    waves = {"time": [t * 1e9 for t in columns[names[0]]]}
    for key, probe in PROBES.items():
        match = [name for name in names if name.lower() == probe]
        if not match:
            raise benchenv.BenchSetupError(f"{probe} is missing from {path}")
        waves[key] = columns[match[0]]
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
    return result, checks


def array_netlist(setup):
    """"extracted" or "schematic": what signoff's netlist says of keesar_cdac in its comment line."""
    for line in Path(setup["netlist"]).read_text().splitlines():
        if line.startswith("* keesar_cdac"):
            return "extracted" if "extracted" in line else "schematic"
    raise benchenv.BenchSetupError(f"{setup['netlist']} does not name keesar_cdac")


def report(path, setup, trims, starts, result, checks, minutes, error=None):
    failed = [name for name, passed, _ in checks if not passed]
    lines = [
        "<!-- Generated by keesar/enpulse.py through make en-pulse -->",
        "# EN pulse on the whole converter",
        "",
        "Made by `make en-pulse`, which runs `signoff sim sweeps/en_pulse.toml en_pulse "
        "--corner tt -j 1 --out build/en_pulse`, the sign-off configuration with this one "
        "command bench added (`python3 -m keesar.enpulse --report runs/en_pulse.md`). "
        f"The arrays are the {array_netlist(setup)} keesar_cdac and every other block is its "
        "schematic, the logic is cosimulated in Icarus, and ngspice runs on one thread.",
        "",
        f"Corner {setup['name']}: {setup['vdd']} V, {setup['temp']} C, VREF {setup['vref']} V, "
        f"VCM {setup['vcm']} V. EN is low from {PULSE_LOW_NS:.1f} to {PULSE_LOW_NS + PULSE_NS:.1f} ns, "
        f"in cycle 6 of the first conversion (opened at {starts[0]:.1f} ns), between the clock edges "
        f"at {rising_edge_after(PULSE_LOW_NS) - PERIOD:.1f} and {rising_edge_after(PULSE_LOW_NS):.1f} ns. "
        f"The two conversions after it open at {starts[1]:.1f} and {starts[2]:.1f} ns.",
        "",
    ]
    if trims:
        lines += [f"Trim found as in the convert bench (27 C, 1.8 V): TRIMP = {trims[0]}, "
                  f"TRIMN = {trims[1]}, the same word for all three conversions.", ""]
    if error:
        lines += ["## Run", "", f"The run failed before it could be judged: {error}", ""]
    else:
        lines += ["## Conversions", "",
                  "| Conversion | Level (LSB) | SIGN | MAG | Code (LSB) | Error (LSB) | DONE pulses |",
                  "|---|---|---|---|---|---|---|",
                  f"| dropped, opened at {starts[0]:.1f} ns | {DROPPED_LEVEL} | | | | | "
                  f"{result['done_dropped']} |"]
        for position, x in enumerate(LEVELS, start=1):
            count = result["done_first" if position == 1 else "done_second"]
            if f"code_{position}_lsb" in result:
                lines.append(f"| {position}, opened at {starts[position]:.1f} ns | {x} | "
                             f"{result[f'sign_{position}']} | {result[f'mag_{position}']} | "
                             f"{result[f'code_{position}_lsb']} | {result[f'error_{position}_lsb']:+.1f} | {count} |")
            else:
                lines.append(f"| {position}, opened at {starts[position]:.1f} ns | {x} | | | unreadable | | {count} |")
        lines += ["",
                  "## Enable and bias", "",
                  "| Quantity | Value |",
                  "|---|---|",
                  f"| BIASEN falls | {result['biasen_fall_ns']:.2f} ns |",
                  f"| BIASEN rises | {result['biasen_rise_ns']:.2f} ns |",
                  f"| SAMP rises (cycle 0) | {result['restart_ns']:.2f} ns |",
                  f"| VBP settled | {result['vbp_settled_v']:.4f} V |",
                  f"| VBP highest while off | {result['vbp_peak_v']:.4f} V |",
                  f"| VBP within {VBP_BAND_V * 1e3:g} mV from | {result['vbp_back_ns']:.2f} ns "
                  f"({result['vbp_recovery_ns']:.1f} ns after BIASEN rises) |",
                  f"| next sample taken (SAMPE falls) | {result['sample_end_ns']:.2f} ns |",
                  ""]
    lines += ["## Checks", "", "| Check | Result | Detail |", "|---|---|---|"]
    lines += [f"| {name} | {'pass' if passed else 'FAIL'} | {detail} |" for name, passed, detail in checks]
    if error:
        lines.append("| the run completes | FAIL | see above |")
    verdict = "failed" if failed or error else "passed"
    lines += ["", f"The run {verdict}"
              + (f" ({len(failed)} of {len(checks)} checks failed)." if failed else ".")
              + f" CPU time of the simulations: {minutes:.1f} min.", ""]
    Path(path).write_text("\n".join(lines))


def cpu_minutes():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return (children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime) / 60


def main():
    parser = argparse.ArgumentParser(description="EN-low pulse on the whole converter")
    parser.add_argument("--report", help="markdown file for the results")
    args = parser.parse_args()
    path = root() / args.report if args.report and not Path(args.report).is_absolute() else args.report

    setup = benchenv.corner()
    folder = run_folder()
    _, starts = schedule()
    trims = None
    try:
        code_p, code_n, starts, figures, waves = simulate(setup, folder)
        trims = (code_p, code_n)
    except Exception as error:
        if path:
            report(path, setup, trims, starts, {}, [], cpu_minutes(), error=str(error))
        raise

    result, checks = judge(setup, starts, figures, waves)
    print(f"trim_p = {code_p}")
    print(f"trim_n = {code_n}")
    for name in ("biasen_fall_ns", "biasen_rise_ns", "restart_ns", "vbp_back_ns", "vbp_recovery_ns",
                 "done_dropped", "done_first", "done_second", "code_1_lsb", "code_2_lsb"):
        if name in result:
            print(f"{name} = {result[name]:.4g}")
    failures = sum(1 for _, passed, _ in checks if not passed)
    print(f"failures = {failures}")
    if path:
        report(path, setup, trims, starts, result, checks, cpu_minutes())
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
