"""Calibration bench: one on-chip trim search through the whole converter, held against the production rule."""

import hashlib
import math
import os
import re
import resource
import sys
import time as clock
from pathlib import Path

from . import benchenv, converter
from .figures import BenchOutputError, read_figures
from .spice import SimulationError, logic_build, run_batch, run_folder
from .trim import joint_codes

# The row's own sample: one frame a side and polarity, and a seed whose production codes
# differ and have opposite signs (+1 and -2 at tt), so that a search stuck at zero, or one
# that swaps the arrays or a sign, cannot pass.
SEED = 2
FRAMES = 1
SEED_VARIABLE = "KEESAR_CALIBRATION_SEED"
FRAMES_VARIABLE = "KEESAR_CALIBRATION_FRAMES"
PROGRAMS = {1: "keesar_sar_cosim_k1.vvp", 4: "keesar_sar_cosim.vvp"}
MIM_MISMATCH_UM = 0.028

PERIOD = converter.PERIOD_NS
# measured side and flip polarity of frame f, by f % 4
ORDER = (("p", 1), ("p", -1), ("n", 1), ("n", -1))
OTHER = {"p": "n", "n": "p"}
# reads in a measuring frame, in clocks from its start: after SAMPE fell, after the flip
# settled (before the strobe at 3.5), and after C4 moved (before the strobe at 4.5)
BEFORE_FLIP = 2.9
AFTER_FLIP = 3.45
AFTER_C4 = 4.45
C4_UNITS = 8
TOPS = {"p": "xadc.xcore.topp", "n": "xadc.xcore.topn"}
PLATES = {"p": "xadc.xcore.bp{bit}", "n": "xadc.xcore.bn{bit}"}
# a bottom plate counts as at its rail within this
PLATE_BAND_V = 0.1
# one unit's move of a top plate, as a fraction of (VREF - VCM) / 256, must lie in this window
UNIT_WINDOW = (0.7, 1.1)
# the flips and the capacitances may part by this much before the reference is in doubt
CAPACITANCE_BAND_LSB = 1 / 32
# the MIM's unit spread below which the kit's mismatch is taken to be off
LEAST_UNIT_SPREAD = 0.005
ARRAYS = {"p": "xadc.xcore.xarray_p", "n": "xadc.xcore.xarray_n"}
MIM = "sky130_fd_pr__cap_mim_m3_1"
# the compiled logic's digest, written into the run folder as the deck starts
LOGIC_RECORD = "calibration_logic.txt"


class CalibrationError(RuntimeError):
    """The calibration run cannot be judged."""


# settings

def settings(environment=os.environ):
    """(seed, frames): the row's own, or those of the variables the sweep sets."""
    values = {}
    for name, variable, default in (("seed", SEED_VARIABLE, SEED), ("frames", FRAMES_VARIABLE, FRAMES)):
        text = environment.get(variable)
        if text is None or text == "":
            values[name] = default
            continue
        try:
            values[name] = int(text)
        except ValueError:
            raise benchenv.BenchSetupError(f"{variable} is not a whole number: {text!r}") from None
    if values["seed"] < 1:
        raise benchenv.BenchSetupError(f"the seed must be positive, not {values['seed']}")
    if values["frames"] not in PROGRAMS:
        raise benchenv.BenchSetupError(f"no logic is built for K = {values['frames']}; "
                                       f"K is one of {sorted(PROGRAMS)}")
    return values["seed"], values["frames"]


def frame_start(index):
    return converter.start_ns(index)


def result_frame(frames):
    return 4 * frames


# deck

def mismatch_header(setup, seed, folder):
    """A header that draws the MIM at the kit's per-device figure on `seed`, with signoff's inside.

    ngspice keeps the first `.option seed` it reads, so ours goes ahead of signoff's header.
    MC_MM_SWITCH also turns the MOS devices' mismatch on, as the combined models draw it.
    """
    path = Path(folder) / "calibration_header.spice"
    path.write_text("\n".join([
        f"* kit mismatch on, seed {seed}, MIM at {MIM_MISMATCH_UM * 100:g} %um",
        f".option seed={seed}",
        f".include {setup['header']}",
        ".param MC_MM_SWITCH=1",
        f".param sw_mm_cmim={MIM_MISMATCH_UM}",
        ""]))
    return path


def frame_measures(frames):
    """The top plates and bottom plates read in each measuring frame."""
    lines = []
    for index in range(4 * frames):
        side, _ = ORDER[index % 4]
        other = OTHER[side]
        start = frame_start(index)
        reads = [("before", TOPS[side], BEFORE_FLIP), ("after", TOPS[side], AFTER_FLIP),
                 ("c4_before", TOPS[other], AFTER_FLIP), ("c4_after", TOPS[other], AFTER_C4),
                 ("b8_before", PLATES[side].format(bit=8), BEFORE_FLIP),
                 ("b8_after", PLATES[side].format(bit=8), AFTER_FLIP),
                 ("b4_before", PLATES[other].format(bit=4), AFTER_FLIP),
                 ("b4_after", PLATES[other].format(bit=4), AFTER_C4)]
        for name, node, at in reads:
            lines.append(f"meas tran {name}_{index} find v({node}) at={start + at * PERIOD:.3f}n")
    return lines


def done_measures(frames):
    """CAL_DONE before the result frame's read window and inside it."""
    start = frame_start(result_frame(frames))
    return [f"meas tran cal_done_early max v(cal_done) from=0n to={start + 12.5 * PERIOD:.3f}n",
            f"meas tran cal_done_high max v(cal_done) from={start + 12.5 * PERIOD:.3f}n "
            f"to={start + 14.5 * PERIOD:.3f}n"]


def saved():
    nodes = [f"v({TOPS[side]})" for side in "pn"]
    nodes += [f"v({PLATES[side].format(bit=bit)})" for side in "pn" for bit in (8, 4)]
    return ["v(cal_done)"] + nodes


def array_devices(netlist):
    """keesar_cdac's capacitors from the netlist: [(name, a, b, value or None for a MIM)]."""
    inside = False
    devices = []
    for line in netlist.splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == "keesar_cdac":
            inside = True
        elif keyword == ".ends" and inside:
            return devices
        elif inside and keyword.startswith("x") and MIM in [field.lower() for field in fields]:
            devices.append((fields[0], fields[1].upper(), fields[2].upper(), None))
        elif inside and keyword.startswith("c") and len(fields) >= 4:
            devices.append((fields[0], fields[1].upper(), fields[2].upper(), spice_number(fields[3])))
    raise benchenv.BenchSetupError("the netlist holds no whole keesar_cdac subcircuit")


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise benchenv.BenchSetupError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def capacitance_prints(devices):
    return [f"print @c.{ARRAYS[side]}.{name.lower()}.c1[capacitance]"
            for side in "pn" for name, _, _, value in devices if value is None]


def deck(setup, seed, frames, folder, devices):
    header = mismatch_header(setup, seed, folder)
    done = frame_start(result_frame(frames))
    calibrate = [(0.0, "{vdd}"), (done + 8 * PERIOD, "{vdd}"), (done + 8 * PERIOD + converter.EDGE_NS, "0")]
    # The result frame is passed as the deck's one conversion, so that its code pins are
    # read as a conversion's are, at cycle 14.5, and its DONE must stay low.
    text = converter.deck(dict(setup, header=str(header)), [(0.0, 0, 0)], title="calibration",
                          starts=[done], stop=done + 14.6 * PERIOD, calibrate=calibrate,
                          saves=saved(), program=PROGRAMS[frames],
                          measures=frame_measures(frames) + done_measures(frames) + capacitance_prints(devices))
    program = logic_build() / PROGRAMS[frames]
    if not program.is_file():
        raise benchenv.BenchSetupError(f"missing {program}: run make logic first")
    digest = hashlib.sha256(program.read_bytes()).hexdigest()
    (Path(folder) / LOGIC_RECORD).write_text(f"{digest}  {PROGRAMS[frames]}\n")
    return text


# reading the run

def signed_nibble(value):
    """A 4-bit two's complement word as a number from -8 to 7."""
    if not 0 <= value <= 15:
        raise ValueError(f"{value} is not a 4-bit word")
    return value - 16 if value & 8 else value


def found_codes(output, frames, vdd):
    """(TRIMP code, TRIMN code) as the logic put them out with CAL_DONE."""
    names = ["cal_done_early", "cal_done_high", "done_0"]
    names += ["sign_0"] + [f"mag{bit}_0" for bit in range(9)]
    figures = read_figures(output, names)
    if figures["cal_done_early"] > vdd / 2:
        raise CalibrationError("CAL_DONE rose before the result frame")
    if figures["cal_done_high"] < vdd / 2:
        raise CalibrationError("CAL_DONE never rose in the result frame")
    if figures["done_0"] > vdd / 2:
        raise CalibrationError("DONE rose in the result frame, which was taken for a conversion")
    sign, mag, _ = converter.code_at(figures, 0, vdd)
    if sign or mag >> 8:
        raise CalibrationError(f"the result frame put out SIGN = {sign} and MAG8 = {mag >> 8}, not 0")
    return signed_nibble((mag >> 4) & 0xF), signed_nibble(mag & 0xF)


def reference_errors(output, frames, vref, vcm, vss=0.0):
    """Each array's e in LSB from its top plate's flips, in units of its own C4 / 8.

    A measured array's flip moves its top plate by -2e units for polarity + and +2e for -.
    The unit is its own C4's move from VCM in the frames in which it follows the other array.
    Returns ({side: e}, {side: unit in V}).
    """
    names = [f"{read}_{index}" for index in range(4 * frames)
             for read in ("before", "after", "c4_before", "c4_after",
                          "b8_before", "b8_after", "b4_before", "b4_after")]
    figures = read_figures(output, names)

    flips = {(side, polarity): [] for side in "pn" for polarity in (1, -1)}
    units = {"p": [], "n": []}
    for index in range(4 * frames):
        side, polarity = ORDER[index % 4]
        other = OTHER[side]
        high, low = (vref, vss) if polarity > 0 else (vss, vref)
        msb = figures[f"b8_before_{index}"], figures[f"b8_after_{index}"]
        if abs(msb[0] - high) > PLATE_BAND_V or abs(msb[1] - low) > PLATE_BAND_V:
            raise CalibrationError(f"frame {index}: C8 of {side.upper()} went from {msb[0]:.3f} V to "
                                   f"{msb[1]:.3f} V, not from {high:g} V to {low:g} V")
        moved = figures[f"b4_after_{index}"]
        if abs(figures[f"b4_before_{index}"] - vcm) > PLATE_BAND_V or \
                min(abs(moved - vref), abs(moved - vss)) > PLATE_BAND_V:
            raise CalibrationError(f"frame {index}: C4 of {other.upper()} went from "
                                   f"{figures[f'b4_before_{index}']:.3f} V to {moved:.3f} V, "
                                   f"not from VCM to VREF or VSS")
        flips[side, polarity].append(figures[f"after_{index}"] - figures[f"before_{index}"])
        units[other].append(abs(figures[f"c4_after_{index}"] - figures[f"c4_before_{index}"]) / C4_UNITS)

    errors, unit_steps = {}, {}
    nominal = (vref - vcm) / 256
    for side in "pn":
        unit = sum(units[side]) / len(units[side])
        if not UNIT_WINDOW[0] * nominal < unit < UNIT_WINDOW[1] * nominal:
            raise CalibrationError(f"array {side.upper()}: one unit moves its top plate by {unit * 1e3:.4f} mV, "
                                   f"outside {UNIT_WINDOW[0]:g} to {UNIT_WINDOW[1]:g} of {nominal * 1e3:.4f} mV")
        rise = sum(flips[side, -1]) / len(flips[side, -1])
        fall = sum(flips[side, 1]) / len(flips[side, 1])
        errors[side] = (rise - fall) / (4 * unit)
        unit_steps[side] = unit
    return errors, unit_steps


def capacitances(output, devices):
    """Each MIM's capacitance as ngspice printed it, {(side, name): farad}."""
    pattern = re.compile(r"^@c\.xadc\.xcore\.xarray_([pn])\.([^.\s]+)\.c1\[capacitance\]\s*=\s*(\S+)",
                         re.MULTILINE)
    printed = {(side, name): value for side, name, value in pattern.findall(output)}
    values = {}
    for side in "pn":
        for name, _, _, value in devices:
            if value is not None:
                continue
            key = (side, name.lower())
            if key not in printed:
                raise BenchOutputError(f"ngspice printed no capacitance for {ARRAYS[side]}.{name}")
            try:
                values[key] = float(printed[key])
            except ValueError:
                raise BenchOutputError(f"capacitance of {ARRAYS[side]}.{name} is not a number: "
                                       f"{printed[key]!r}") from None
            if not math.isfinite(values[key]) or values[key] <= 0:
                raise BenchOutputError(f"capacitance of {ARRAYS[side]}.{name} is {printed[key]}")
    return values


def bit_capacitances(side, devices, values):
    """C8 ... C0 of one array to its top plate, MIM and wiring, in farad; and its units' spread."""
    bits = [0.0] * 9
    units = []
    for name, a, b, value in devices:
        nets = {a, b}
        if "TOP" not in nets or len(nets) != 2:
            continue
        (bottom,) = nets - {"TOP"}
        match = re.fullmatch(r"B([0-8])", bottom)
        if not match:
            continue
        if value is None:
            value = values[side, name.lower()]
            units.append(value)
        bits[int(match.group(1))] += value
    if not units or not all(bits):
        raise BenchOutputError(f"array {side.upper()}: the netlist leaves a bit with no capacitor to TOP")
    mean = sum(units) / len(units)
    spread = math.sqrt(sum((unit - mean) ** 2 for unit in units) / len(units)) / mean
    return bits[::-1], spread


def capacitance_error(bits):
    """e in LSB from C8 ... C0, in units of C4 / 8 as the bench measures it."""
    return (bits[0] - sum(bits[1:])) / (bits[4] / C4_UNITS)


def capacitance_check(errors, devices, values):
    """Lines comparing each array's e from its flips with its capacitances; far apart, or no spread, fails."""
    lines, spreads = [], []
    for side in "pn":
        bits, spread = bit_capacitances(side, devices, values)
        spreads.append(spread)
        from_capacitance = capacitance_error(bits)
        lines += [f"capacitance_e_{side} = {from_capacitance:.4f}",
                  f"reference_against_capacitance_{side} = {errors[side] - from_capacitance:.4f}"]
        if abs(errors[side] - from_capacitance) > CAPACITANCE_BAND_LSB:
            raise CalibrationError(f"array {side.upper()}: the flips give e = {errors[side]:.4f} LSB and the "
                                   f"capacitances {from_capacitance:.4f} LSB")
    if min(spreads) < LEAST_UNIT_SPREAD:
        raise CalibrationError(f"the MIM units spread by only {min(spreads):.2%}: the kit's mismatch is off")
    return lines + [f"mim_unit_spread_pct = {100 * max(spreads):.3f}"]


def cpu_minutes():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return (children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime) / 60


def code_difference(found, reference):
    return max(abs(a - b) for a, b in zip(found, reference))


def run(setup, folder, seed, frames):
    """Figures of one calibration, as printed lines."""
    devices = array_devices(Path(setup["netlist"]).read_text())
    started = clock.time()
    output = run_batch(deck(setup, seed, frames, folder, devices), "calibration", folder)
    wall = (clock.time() - started) / 60

    found = found_codes(output, frames, setup["vdd"])
    errors, units = reference_errors(output, frames, setup["vref"], setup["vcm"])
    reference = joint_codes(errors["p"], errors["n"])

    lines = [f"seed = {seed}", f"frames_averaged = {frames}"]
    lines += [f"unit_step_{side}_mv = {units[side] * 1e3:.5f}" for side in "pn"]
    lines += capacitance_check(errors, devices, capacitances(output, devices))
    lines += [f"reference_e_p = {errors['p']:.4f}",
              f"reference_e_n = {errors['n']:.4f}",
              f"reference_trim_p = {reference[0]}",
              f"reference_trim_n = {reference[1]}",
              f"calibration_trim_p = {found[0]}",
              f"calibration_trim_n = {found[1]}",
              f"code_difference = {code_difference(found, reference)}",
              f"deck_wall_minutes = {wall:.2f}",
              f"cpu_minutes = {cpu_minutes():.2f}"]
    return lines


# a run as the sweep reads it back

RECORD = ["seed", "frames_averaged", "reference_e_p", "reference_e_n", "capacitance_e_p", "capacitance_e_n",
          "reference_trim_p", "reference_trim_n", "calibration_trim_p", "calibration_trim_n",
          "code_difference", "cpu_minutes"]
CODES = ["reference_trim_p", "reference_trim_n", "calibration_trim_p", "calibration_trim_n",
         "code_difference", "seed", "frames_averaged"]


def read_record(text):
    """One run's figures from its log; a missing, garbled or fractional code raises BenchOutputError."""
    figures = read_figures(text, RECORD)
    for name in CODES:
        if figures[name] != int(figures[name]):
            raise BenchOutputError(f"'{name}' is not a whole number: {figures[name]}")
        figures[name] = int(figures[name])
    found = (figures["calibration_trim_p"], figures["calibration_trim_n"])
    reference = (figures["reference_trim_p"], figures["reference_trim_n"])
    if figures["code_difference"] != code_difference(found, reference):
        raise BenchOutputError(f"code_difference {figures['code_difference']} does not follow from codes "
                               f"{found} and {reference}")
    return figures


def failure(text):
    """The bench's own reason for a failed run, or None."""
    reasons = [line for line in text.splitlines() if line.startswith("calibration bench: ")]
    return reasons[-1][len("calibration bench: "):] if reasons else None


def main():
    try:
        seed, frames = settings()
        setup = benchenv.corner()
        lines = run(setup, run_folder(), seed, frames)
    except (benchenv.BenchSetupError, BenchOutputError, CalibrationError, SimulationError, ValueError) as error:
        print(f"calibration bench: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
