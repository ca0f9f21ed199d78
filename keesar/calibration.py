"""The on-chip trim search in the error-and-noise model, frame by frame in volts."""

import dataclasses
import json
import math
from dataclasses import dataclass
from numbers import Integral
from pathlib import Path

import numpy as np

from .model import Array, Blocks, ModelError, error_lsb, finite, from_saved
from .trim import TRIM_MAX, TRIM_MIN, production_trim, twos_complement_bits

REPEATS = 4

# measured side and flip polarity of frame f, by f % 4
ORDER = (("p", 1), ("p", -1), ("n", 1), ("n", -1))

# the following array's C4, C3, C2, C1, then trim caps 3, 2, 1, 0, in 1/8 LSB
PROBE_EIGHTHS = (64, 32, 16, 8, 8, 4, 2, 1)

SUM_TARGET_MIN = 2 * TRIM_MIN
SUM_TARGET_MAX = 2 * TRIM_MAX

# MIM mismatch at the kit's per-device figure, relative sigma x sqrt(area)
MIM_SPREAD_UM = 0.028
UNIT_AREA_UM2 = 2 * 2
UNITS = (128, 64, 32, 16, 8, 4, 2, 1, 1)
TRIM_UNITS = (8, 4, 2, 1)

# The trim caps reach the top plate through the 4.6 x 2 um coupling cap, whose node X also
# carries the extracted and reset-switch parasitics. We take both at their typical sizes in
# units (2.21 and 0.73), so a trim weight scales as C_trim Cc / (15 + Cc + Cx).
COUPLING_AREA_UM2 = 4.6 * 2
COUPLING_UNITS = 2.21
TRIM_NODE_UNITS = 0.73

SCALARS = ("vref", "vcm", "offset_v", "comparator_noise_v", "ktc_v", "settle_residue")


@dataclass(frozen=True)
class Search:
    """What one trim search found: both codes, every frame's r and both sums."""
    code_p: object
    code_n: object
    results: tuple
    sum_p: object
    sum_n: object
    repeats: int

    @property
    def error_p(self):
        return np.asarray(self.sum_p) / (64 * self.repeats)

    @property
    def error_n(self):
        return np.asarray(self.sum_n) / (64 * self.repeats)


# block results

def values_of(name, values, count):
    """A weight list as float arrays, refused unless it has `count` finite, positive entries."""
    try:
        arrays = tuple(np.asarray(value, dtype=float) for value in values)
    except (TypeError, ValueError):
        raise ModelError(f"block result '{name}' is not a list of numbers: {values!r}") from None
    if len(arrays) != count:
        raise ModelError(f"block result '{name}' has {len(arrays)} entries, not {count}")
    for array in arrays:
        if not np.all(np.isfinite(array)):
            raise ModelError(f"block result '{name}' is not finite: {values!r}")
        if not np.all(array > 0):
            raise ModelError(f"block result '{name}' has a weight that is not positive: {values!r}")
    return tuple(array if array.ndim else float(array) for array in arrays)


def checked(blocks):
    """Blocks that the search can use, or a ModelError that names the bad result."""
    if not isinstance(blocks, Blocks):
        raise ModelError(f"not a corner's block results: {blocks!r}")
    figures = {name: getattr(blocks, name) for name in SCALARS}
    scalars = {name: finite(figures, name) for name in SCALARS}
    if not 0 < scalars["vcm"] < scalars["vref"]:
        raise ModelError(f"VCM {scalars['vcm']} V does not lie between VSS and VREF {scalars['vref']} V")
    for name in ("comparator_noise_v", "ktc_v"):
        if scalars[name] < 0:
            raise ModelError(f"block result '{name}' is negative: {scalars[name]}")

    sides = {}
    for side in ("p", "n"):
        array = getattr(blocks, side)
        if not isinstance(array, Array):
            raise ModelError(f"array {side} is missing from the block results")
        sides[side] = Array(values_of(f"{side}.weights", array.weights, len(UNITS)),
                            values_of(f"{side}.trims", array.trims, len(TRIM_UNITS)))
    return dataclasses.replace(blocks, **scalars, **sides)


def load(path):
    """A corner's block results from the model bench's record, model_CORNER.json."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"no block results in {path}: {error.strerror}") from None
    try:
        blocks = from_saved(json.loads(text)["blocks"])
    except json.JSONDecodeError as error:
        raise ModelError(f"{path} is not JSON: {error}") from None
    except (KeyError, TypeError, AttributeError) as error:
        raise ModelError(f"{path} does not hold the model's block results: {error!r}") from None
    try:
        return checked(blocks)
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from None


# one frame

def frame(blocks, side, polarity, rng=None):
    """r in 1/16 LSB for one frame measuring `side` with a flip of `polarity` (+1 or -1).

    The flip moves the measured top plate by -2e LSB for polarity + and +2e for -, and the
    other array follows it on C4 ... C1 and its trim caps. r is that array's own move, so
    r(-) - r(+) = 4e on either side and the comparator's offset cancels. With rng, the top
    plates start each frame with kT/C on their difference, since they are let go at 2.5,
    and every decision sees the comparator's input noise.
    """
    measured, following = (blocks.p, blocks.n) if side == "p" else (blocks.n, blocks.p)
    facing = 1 if side == "p" else -1
    shape = np.broadcast(*measured.weights, *following.weights, *following.trims).shape

    def decide(difference, moved):
        seen = difference - blocks.settle_residue * moved
        if rng is not None:
            seen = seen + rng.normal(0.0, blocks.comparator_noise_v, shape)
        return seen > blocks.offset_v

    def follows_up(decision):
        return decision if side == "p" else ~decision

    # state A to B: C8 and C7 ... C0 swap VREF and VSS
    flip = polarity * blocks.vref * (sum(measured.weights[1:]) - measured.weights[0])
    difference = np.zeros(shape)
    if rng is not None:
        difference = difference + rng.normal(0.0, blocks.ktc_v, shape)
    difference = difference + facing * flip
    decision = decide(difference, facing * flip)

    # successive approximation on the following side
    probes = following.weights[4:8] + following.trims
    result = np.zeros(shape, dtype=int)
    for weight, eighths in zip(probes, PROBE_EIGHTHS):
        up = follows_up(decision)
        step = -facing * weight * np.where(up, blocks.vref - blocks.vcm, -blocks.vcm)
        difference = difference + step
        result = result + np.where(up, 2 * eighths, -2 * eighths)
        decision = decide(difference, step)

    return result + np.where(follows_up(decision), 1, -1)


def calibrate(blocks, repeats=REPEATS, rng=None):
    """Run the 4K measuring frames on these block results and find both codes.

    The weights may be arrays over mismatch samples, and each sample is then searched on its own.
    """
    blocks = checked(blocks)
    repeats = checked_repeats(repeats)
    sums = {"p": 0, "n": 0}
    results = []
    for index in range(4 * repeats):
        side, polarity = ORDER[index % 4]
        result = frame(blocks, side, polarity, rng)
        results.append(result)
        sums[side] = sums[side] + result if polarity < 0 else sums[side] - result

    sum_p, sum_n = np.asarray(sums["p"]), np.asarray(sums["n"])
    if sum_p.ndim == 0:
        code_p, code_n = codes(int(sum_p), int(sum_n), repeats)
        return Search(code_p, code_n, tuple(int(result) for result in results), int(sum_p), int(sum_n), repeats)
    found = np.array([codes(int(p), int(n), repeats) for p, n in zip(sum_p.ravel(), sum_n.ravel())])
    return Search(found[:, 0].reshape(sum_p.shape), found[:, 1].reshape(sum_p.shape),
                  tuple(results), sum_p, sum_n, repeats)


# codes from the sums, as the logic has them

def checked_repeats(repeats):
    if not isinstance(repeats, Integral) or isinstance(repeats, bool) or repeats < 1 \
            or repeats & (repeats - 1):
        raise ValueError(f"frames a side and polarity must be a power of two, not {repeats!r}")
    return int(repeats)


def codes(sum_p, sum_n, repeats=REPEATS):
    """(c_P, c_N) from the sums E_P and E_N (each 64K e, in 1/16 LSB over K frame pairs).

    This is integer arithmetic, as in the logic. Each code and the target sum round -8e with
    halves up and are clamped to what the trim can reach, and then one side at a time steps
    until the codes add up to the target.
    """
    repeats = checked_repeats(repeats)
    for value in (sum_p, sum_n):
        if not isinstance(value, Integral) or isinstance(value, bool):
            raise ValueError(f"a calibration sum must be an integer, not {value!r}")
    sums = {"p": int(sum_p), "n": int(sum_n)}

    def rounded(total):
        return (4 * repeats - total) // (8 * repeats)

    code = {side: min(max(rounded(total), TRIM_MIN), TRIM_MAX) for side, total in sums.items()}
    target = min(max(rounded(sums["p"] + sums["n"]), SUM_TARGET_MIN), SUM_TARGET_MAX)

    # 64K times a side's own residue, e + c/8
    def residue(side):
        return sums[side] + 8 * repeats * code[side]

    # max and min keep the first side, P, on a tie
    while code["p"] + code["n"] != target:
        if code["p"] + code["n"] > target:
            side = max((side for side in ("p", "n") if code[side] > TRIM_MIN), key=residue)
            code[side] -= 1
        else:
            side = min((side for side in ("p", "n") if code[side] < TRIM_MAX), key=residue)
            code[side] += 1
    return code["p"], code["n"]


# mismatch

def unit_sigma(area_um2):
    return MIM_SPREAD_UM / math.sqrt(area_um2)


def draw(rng, samples):
    """Relative errors of every MIM device of both arrays, per side: C8 ... C0 (the mean of
    their own units), trim caps 3 ... 0 likewise, and the coupling cap."""
    unit = unit_sigma(UNIT_AREA_UM2)
    drawn = {}
    for side in ("p", "n"):
        bits = np.stack([rng.normal(0.0, unit, (samples, units)).mean(axis=1) for units in UNITS])
        trims = np.stack([rng.normal(0.0, unit, (samples, units)).mean(axis=1) for units in TRIM_UNITS])
        coupling = rng.normal(0.0, unit_sigma(COUPLING_AREA_UM2), samples)
        drawn[side] = (bits, trims, coupling)
    return drawn


def mismatched(blocks, drawn):
    """A corner's block results with drawn relative errors applied to its own weights, so the
    extracted array's systematic error stays in. Weights become arrays over the samples."""
    blocks = checked(blocks)
    sides = {}
    for side, (bits, trims, coupling) in drawn.items():
        array = getattr(blocks, side)
        weights = [weight * (1 + error) for weight, error in zip(array.weights, bits)]
        # the top plate's total moves with its caps, and X's with the trim and coupling caps
        total = 1 + sum(weight * error for weight, error in zip(array.weights, bits))
        node = sum(TRIM_UNITS) + COUPLING_UNITS + TRIM_NODE_UNITS
        moved_node = node + sum(units * error for units, error in zip(TRIM_UNITS, trims)) \
            + COUPLING_UNITS * coupling
        trim_weights = [weight * (1 + error) * (1 + coupling) * node / moved_node
                        for weight, error in zip(array.trims, trims)]
        sides[side] = Array(tuple(weight / total for weight in weights),
                            tuple(weight / total for weight in trim_weights))
    return dataclasses.replace(blocks, **sides)


# production trim against the search

def trim_lsb(array, code):
    """What a trim code adds to its array's C8, in that array's LSB (bit 3 acts against C8)."""
    bits = twos_complement_bits(code)
    added = -bits[0] * array.trims[0]
    for bit, weight in zip(bits[1:], array.trims[1:]):
        added = added + bit * weight
    return added / array.weights[-1]


@dataclass(frozen=True)
class Trial:
    """Each sample's errors, both pairs of codes and the signed major-carry DNL each pair leaves."""
    error_p: np.ndarray
    error_n: np.ndarray
    production: tuple
    search: Search
    dnl_raw: np.ndarray
    dnl_production: np.ndarray
    dnl_search: np.ndarray

    @property
    def code_difference(self):
        return np.maximum(np.abs(self.search.code_p - self.production[0]),
                          np.abs(self.search.code_n - self.production[1]))


def trial(blocks, repeats=REPEATS, rng=None):
    """The production trim with an ideal measurement and the on-chip search, on the same arrays.

    blocks' weights are arrays over mismatch samples (mismatched()); rng gives the search's noise.
    """
    blocks = checked(blocks)
    error_p = np.atleast_1d(error_lsb(blocks.p))
    error_n = np.atleast_1d(error_lsb(blocks.n))
    codes_range = range(TRIM_MIN, TRIM_MAX + 1)
    added_p = np.stack([np.broadcast_to(trim_lsb(blocks.p, code), error_p.shape) for code in codes_range], axis=1)
    added_n = np.stack([np.broadcast_to(trim_lsb(blocks.n, code), error_n.shape) for code in codes_range], axis=1)

    def dnl(code_p, code_n):
        index = np.arange(len(error_p))
        return (error_p + error_n + added_p[index, np.asarray(code_p) - TRIM_MIN]
                + added_n[index, np.asarray(code_n) - TRIM_MIN])

    production = []
    for sample in range(len(error_p)):
        def measure(code_p, code_n, sample=sample):
            return (error_p[sample] + added_p[sample, code_p - TRIM_MIN],
                    error_n[sample] + added_n[sample, code_n - TRIM_MIN])
        production.append(production_trim(measure)[:2])
    production = tuple(np.array(codes_of) for codes_of in zip(*production))

    search = calibrate(blocks, repeats, rng)
    found = (np.broadcast_to(search.code_p, error_p.shape), np.broadcast_to(search.code_n, error_n.shape))
    search = dataclasses.replace(search, code_p=np.array(found[0]), code_n=np.array(found[1]))
    return Trial(error_p, error_n, production, search, error_p + error_n,
                 dnl(*production), dnl(*found))


def summary(dnl, limit=0.5):
    """Worst and 99th-percentile |DNL| and the count above the limit, for a sample set."""
    values = np.abs(np.asarray(dnl, dtype=float))
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError(f"no usable DNL values: {dnl!r}")
    return {"worst": float(values.max()), "p99": float(np.percentile(values, 99)),
            "over": int(np.count_nonzero(values > limit))}
