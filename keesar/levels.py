"""Code values and the static levels measurement of the convert bench."""

import math

FULL_SCALE_LSB = 512
GAIN_LOW = 0.9
GAIN_HIGH = 1.1


class LevelsError(RuntimeError):
    """A conversion result that the levels measurement must refuse."""


def code_value(sign, mag):
    """Value of a sign-magnitude code in LSB: (-1)^SIGN x (MAG + 1/2)."""
    if sign not in (0, 1):
        raise LevelsError(f"SIGN must be 0 or 1, got {sign!r}")
    if not 0 <= mag < FULL_SCALE_LSB or int(mag) != mag:
        raise LevelsError(f"MAG must be an integer 0..511, got {mag!r}")
    return (-1.0 if sign else 1.0) * (mag + 0.5)


def endpoint_fit(inputs_lsb, values_lsb):
    """Fit a line through the lowest and highest input's code values.

    Returns (error_lsb, offset_lsb, gain_error_pct). error_lsb is the largest
    distance of any code value from the line. A fitted gain outside 0.9 to 1.1
    of ideal raises LevelsError, because an endpoint fit accepts an inverted or
    badly scaled transfer.
    """
    if len(inputs_lsb) != len(values_lsb):
        raise LevelsError("inputs and codes differ in number")
    if len(inputs_lsb) < 3:
        raise LevelsError("at least three levels are needed")

    pairs = sorted(zip(inputs_lsb, values_lsb))
    (x_low, y_low), (x_high, y_high) = pairs[0], pairs[-1]
    if x_high == x_low:
        raise LevelsError("the levels do not span a range")

    gain = (y_high - y_low) / (x_high - x_low)
    if not GAIN_LOW <= gain <= GAIN_HIGH:
        raise LevelsError(f"fitted gain {gain:.4f} lies outside {GAIN_LOW} to {GAIN_HIGH}")
    offset = y_low - gain * x_low

    error = max(abs(y - (offset + gain * x)) for x, y in pairs)
    return error, offset, (gain - 1.0) * 100.0


def consecutive_failures(values_lsb):
    """Count steps of a set of levels 1 LSB apart whose codes are not adjacent.

    The levels are given in rising input order, so each code value must be
    exactly 1 LSB above the one before it.
    """
    return sum(1 for low, high in zip(values_lsb, values_lsb[1:])
               if not math.isclose(high - low, 1.0))


def trim_direction_failures(mag_untrimmed, mag_trim_p, mag_trim_n):
    """Count trim settings that fail to raise MAG by exactly one.

    A trim of -8 on either array takes 1 LSB off its C8, which moves every
    threshold of both signs one LSB towards zero, so a mid-bin level must read
    one code further from zero with each trim applied alone.
    """
    return sum(1 for mag in (mag_trim_p, mag_trim_n) if mag != mag_untrimmed + 1)
