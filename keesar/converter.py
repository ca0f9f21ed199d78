"""Whole-converter decks: keesar_adc on the bench's board, and its codes read back."""

import math
from collections import namedtuple

import numpy as np

from . import benchenv
from .figures import BenchOutputError, read_figures
from .levels import code_value
from .spice import logic_build, root, start_batches
from .trim import twos_complement_bits

PERIOD_NS = 62.5
CYCLES = 16
CLOCK_DELAY_NS = 10.0
RESET_RELEASE_NS = 40.0
# after RST_N the enable returns at the second edge, and cycle 0 comes at the fourth
FIRST_START_EDGE = 4
EDGE_NS = 0.2
INPUT_EDGE_NS = 1.0
LSB_V = 2.4 / 1024

CORE_CELLS = ["keesar_comparator", "keesar_plates", "keesar_core", "keesar_adc"]
# the macro's logic; keesar_sar_cosim_k1.vvp averages one frame a side and polarity in calibration
COSIM_PROGRAM = "keesar_sar_cosim.vvp"


def start_ns(index):
    """Time of the rising edge that opens conversion `index` (SAMP rises)."""
    return CLOCK_DELAY_NS + (FIRST_START_EDGE + CYCLES * index) * PERIOD_NS


def sampe_edge_ns(start):
    """When SAMPE's kit buffer sees its input fall, in the conversion that opens at `start`.

    SAMPE falls with the clock in cycle 2. The clock crosses VDD/2 half an edge after it
    starts to fall; the input bridge, the cosimulation step and half the output bridge's
    ramp (10 ps each) follow.
    """
    return start + 2.5 * PERIOD_NS + EDGE_NS / 2 + 0.025


def logic_lines(variant, program=COSIM_PROGRAM):
    """Includes for the SAR logic: cosimulated (`program`, one of build/logic's .vvp files), or
    synthesised as transistors.

    The deck names the program without a path: the batch runner links it into the run folder.
    """
    built = logic_build()
    cells = built / "keesar_logic_cells.spice"
    if variant == "cosim":
        logic = root() / "cells" / "keesar_logic.spice"
        needed = [cells, logic, built / program]
    else:
        # the transistor view carries its own copy of the kit cells
        logic = built / "keesar_logic_tr.spice"
        needed = [logic]
    for path in needed:
        if not path.is_file():
            raise benchenv.BenchSetupError(f"missing {path}: run make logic first")
    lines = [f".include {path}" for path in needed if path.suffix == ".spice"]
    if variant == "cosim":
        lines.append(f".model keesar_sar_cosim d_cosim simulation=\"ivlng\" "
                     f"sim_args=[\"{program}\"] delay=10p")
    return lines


class Sine(namedtuple("Sine", "amplitude_lsb frequency_hz phase_deg")):
    """A differential input sine: (amplitude_lsb / 2) x sin(2 pi f t + phase) on each pin, about VCM."""

    def at(self, time_ns):
        """The sine's differential value in LSB at `time_ns`, a number or an array."""
        return self.amplitude_lsb * np.sin(2 * np.pi * self.frequency_hz * np.asarray(time_ns) * 1e-9
                                           + np.radians(self.phase_deg))


def pwl(points):
    return "PWL(" + " ".join(f"{t:.3f}n {v}" for t, v in points) + ")"


def change_times(starts):
    """When the input and the trim words take conversion k's values, for k = 1, 2, ...

    The input moves at cycle 8 of the conversion before, after its sample; the trim words
    two clocks before SAMP rises. `starts` gives the time each conversion opens.
    """
    inputs = [start + 8 * PERIOD_NS for start in starts[:-1]]
    trims = [start - 2 * PERIOD_NS for start in starts[1:]]
    return inputs, trims


def held_levels(values, changes):
    """PWL points holding values[k] through conversion k; values[k] takes over at changes[k - 1]."""
    points = [(0.0, values[0])]
    for index, change in enumerate(changes, start=1):
        points += [(change, values[index - 1]), (change + INPUT_EDGE_NS, values[index])]
    return points


def deck(setup, conversions, variant="cosim", split_logic_supply=False, title="converter",
         stop=None, measures=(), enable=None, starts=None, sine=None, saves=(), input_points=None,
         calibrate=None, program=COSIM_PROGRAM):
    """A deck converting each (input_lsb, trim_p, trim_n) of `conversions` in turn.

    The input is differential about VCM through 1 kOhm per pin; the trim words
    are pins and change between conversions. EN is held high unless `enable`
    gives its PWL points (ns, level), and CAL is held low unless `calibrate` gives its
    PWL points the same way; `starts` then gives the time each
    conversion opens, which is start_ns(k) when EN stays high. With `sine`,
    a Sine, the input runs as that sine from time zero and input_lsb is unused.
    With `input_points`, PWL points (ns, LSB) of the differential input, the
    input follows them instead, so that it can move inside a conversion. `program` picks the
    cosimulated logic's build.
    Only the code pins are kept, and the vectors in `saves` that `measures` read.
    """
    count = len(conversions)
    vcm = setup["vcm"]
    starts = list(starts) if starts else [start_ns(index) for index in range(count)]
    if len(starts) != count:
        raise benchenv.BenchSetupError("one start time is needed for each conversion")
    if input_points:
        if sine:
            raise benchenv.BenchSetupError("the input is either a sine or PWL points")
        times = [time for time, _ in input_points]
        if any(later <= earlier for earlier, later in zip(times, times[1:])):
            raise benchenv.BenchSetupError("the input's PWL times must rise")
    input_changes, trim_changes = change_times(starts)
    en_source = f"Ven en_src 0 {pwl(enable)}" if enable else "Ven en_src 0 {vdd}"
    cal_source = f"Vcal cal_src 0 {pwl(calibrate)}" if calibrate else "Vcal cal_src 0 0"
    lines = [f"* KEESAR {title} bench",
             f".include {setup['header']}",
             f".include {setup['netlist']}"]
    lines += [f".include {benchenv.cell_file(name)}" for name in CORE_CELLS]
    lines += logic_lines(variant, program)
    lines += [""] + benchenv.board_supplies()
    lines += ["",
              "* clock, reset, enable and calibration request through 50 ohm",
              f"Vclk clk_src 0 PULSE(0 {{vdd}} {CLOCK_DELAY_NS}n {EDGE_NS}n {EDGE_NS}n "
              f"{PERIOD_NS / 2 - EDGE_NS}n {PERIOD_NS}n)",
              "Rclk clk_src clk 50",
              f"Vrst rst_src 0 PWL(0 0 {RESET_RELEASE_NS}n 0 {RESET_RELEASE_NS + EDGE_NS}n {{vdd}})",
              "Rrst rst_src rst_n 50",
              en_source,
              "Ren en_src en 50",
              cal_source,
              "Rcal cal_src cal 50",
              ""]

    lines.append("* input, differential about VCM, through 1 kOhm a pin")
    for pin, sign in (("inp", 1), ("inn", -1)):
        if sine:
            source = (f"SIN({vcm} {sign * sine.amplitude_lsb * LSB_V / 2:.9f} {sine.frequency_hz:.6f} "
                      f"0 0 {sine.phase_deg:.9f})")
        elif input_points:
            source = pwl([(time, f"{vcm + sign * x * LSB_V / 2:.7f}") for time, x in input_points])
        else:
            values = [f"{vcm + sign * x * LSB_V / 2:.7f}" for x, _, _ in conversions]
            source = pwl(held_levels(values, changes=input_changes))
        lines += [f"Vvin_{pin} vin_{pin}_src 0 {source}",
                  f"Rvin_{pin} vin_{pin}_src v{pin} 1k"]

    lines.append("")
    lines.append("* trim words, two's complement")
    for side, column in (("p", 1), ("n", 2)):
        bits = [twos_complement_bits(conv[column]) for conv in conversions]
        for position, bit in enumerate((3, 2, 1, 0)):
            values = ["{vdd}" if b[position] else "0" for b in bits]
            lines += [f"Vtrim{side}{bit} trim{side}{bit}_src 0 {pwl(held_levels(values, changes=trim_changes))}",
                      f"Rtrim{side}{bit} trim{side}{bit}_src trim{side}{bit} 50"]

    trims = " ".join(f"trim{side}{bit}" for side in "pn" for bit in (3, 2, 1, 0))
    mags = " ".join(f"mag{bit}" for bit in range(8, -1, -1))
    pins = f"vdd 0 vref vcm vinp vinn clk rst_n en cal {trims} sign {mags} done cal_done"
    if split_logic_supply:
        lines += ["", "* the macro's two parts, the logic on a supply of its own", "Vvdd_logic vdd_logic 0 {vdd}"]
        lines += macro_parts(pins.split())
    else:
        lines += ["", "* the macro", f"Xadc {pins} keesar_adc"]
    # KLU takes an eighth off the default solver's time on the whole converter, with the same codes.
    # Keeping every node costs a few GB a deck, more than parallel decks can share.
    kept = ["v(done)", "v(sign)"] + [f"v(mag{bit})" for bit in range(9)] + list(saves)
    lines += ["",
              ".control",
              "set num_threads=1",
              "option klu",
              "save " + " ".join(kept)]
    lines += [f"tran 1n {stop or starts[-1] + 15 * PERIOD_NS:.3f}n"]
    lines += list(measures)
    for index, start in enumerate(starts):
        read = start + 14.5 * PERIOD_NS
        lines.append(f"meas tran done_{index} max v(done) from={start + 12.5 * PERIOD_NS:.3f}n "
                     f"to={read:.3f}n")
        for node in ["sign"] + [f"mag{bit}" for bit in range(9)]:
            lines.append(f"meas tran {node}_{index} find v({node}) at={read:.3f}n")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def macro_parts(pins):
    """keesar_adc's instances wired to the bench's nets, the logic's VDD apart."""
    body = benchenv.cell_file("keesar_adc").read_text().splitlines()
    header = next(line for line in body if line.lower().startswith(".subckt"))
    ports = header.split()[2:]
    if len(ports) != len(pins):
        raise benchenv.BenchSetupError("keesar_adc's ports changed: the power bench must follow")
    net = dict(zip(ports, pins))

    lines = []
    for line in body:
        if not line.startswith("X"):
            continue
        fields = line.split()
        nodes = [net.get(node, f"adc_{node.lower()}") for node in fields[1:-1]]
        if fields[-1] == "keesar_logic":
            if fields[-3] != "VDD":
                raise benchenv.BenchSetupError("keesar_logic's supply is no longer its last but one port")
            nodes[-2] = "vdd_logic"
        lines.append(" ".join([fields[0]] + nodes + [fields[-1]]))
    return lines


def convert(setup, jobs, folder):
    """Run each job's conversions as a deck of its own, side by side; codes by job name."""
    outputs = start_batches([(name, deck(setup, conversions, title=name))
                             for name, conversions in jobs.items()], folder)
    return {name: read_codes(outputs[name], len(conversions), setup["vdd"])
            for name, conversions in jobs.items()}


def read_codes(output, count, vdd):
    """Codes of `count` conversions from the deck's measures, as (sign, mag, value)."""
    names = [f"done_{k}" for k in range(count)]
    names += [f"{node}_{k}" for k in range(count) for node in ["sign"] + [f"mag{b}" for b in range(9)]]
    figures = read_figures(output, names)

    codes = []
    for index in range(count):
        if figures[f"done_{index}"] < vdd / 2:
            raise BenchOutputError(f"conversion {index}: DONE never rose")
        codes.append(code_at(figures, index, vdd))
    return codes


def code_at(figures, index, vdd):
    """Conversion `index`'s (sign, mag, value) from the levels read at its read edge."""
    bits = {}
    for node in ["sign"] + [f"mag{b}" for b in range(9)]:
        level = figures[f"{node}_{index}"] / vdd
        if 0.2 < level < 0.8:
            raise BenchOutputError(f"conversion {index}: {node} sits at {level:.2f} of VDD")
        bits[node] = 1 if level > 0.5 else 0
    mag = sum(bits[f"mag{b}"] << b for b in range(9))
    return bits["sign"], mag, code_value(bits["sign"], mag)


def ideal(x):
    """The code an ideal KEESAR gives for x LSB, for reports."""
    return code_value(1 if x < 0 else 0, min(511, int(math.floor(abs(x)))))
