"""Production trim of the MSBs of both arrays.

Each array's error e = (C8 - (C7 + ... + C0)) / C_unit is measured on a short
array bench in LSB, and the major-carry DNL is e_P + e_N. A signed 4-bit code t
adds t/8 LSB to its own array's C8, so we pick both codes together: the pair
whose sum cancels e_P + e_N best, and among those the pair that leaves each
array nearest its own zero. The pair is then measured again with the codes
applied, and one code is stepped once if the summed residue is above 1/16 LSB.
"""

import math

TRIM_MIN = -8
TRIM_MAX = 7
STEP_LSB = 1.0 / 8.0
RESIDUE_LSB = 1.0 / 16.0
CODES = range(TRIM_MIN, TRIM_MAX + 1)


class TrimError(RuntimeError):
    """A measurement that the trim cannot use."""


def checked(measurement, codes):
    """The two errors of one measurement, refused unless both are finite numbers."""
    try:
        error_p, error_n = measurement
        values = float(error_p), float(error_n)
    except (TypeError, ValueError):
        raise TrimError(f"measurement at codes {codes} is not a pair of numbers: {measurement!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise TrimError(f"measurement at codes {codes} is not finite: {measurement!r}")
    return values


def joint_codes(error_p, error_n):
    """Codes (t_p, t_n) for errors measured with the trim at zero."""
    def residues(pair):
        code_p, code_n = pair
        own_p = error_p + code_p * STEP_LSB
        own_n = error_n + code_n * STEP_LSB
        # ties on the sum go to the pair with the smaller worse side, then to the larger error's side
        return (round(abs(own_p + own_n), 12), round(max(abs(own_p), abs(own_n)), 12),
                abs(code_n) if error_p >= error_n else abs(code_p), abs(code_p) + abs(code_n))
    return min(((p, n) for p in CODES for n in CODES), key=residues)


def stepped_codes(code_p, code_n, residue_p, residue_n):
    """One step of one code against a summed residue measured with the codes applied."""
    total = residue_p + residue_n
    if total > RESIDUE_LSB:
        sides = [side for side in ("p", "n") if (code_p, code_n)[side == "n"] > TRIM_MIN]
        direction = -1
    elif total < -RESIDUE_LSB:
        sides = [side for side in ("p", "n") if (code_p, code_n)[side == "n"] < TRIM_MAX]
        direction = 1
    else:
        return code_p, code_n
    if not sides:
        return code_p, code_n

    # the side whose own residue lies furthest the way of the sum takes the step
    own = {"p": residue_p, "n": residue_n}
    side = max(sides, key=lambda name: -direction * own[name])
    if side == "p":
        return code_p + direction, code_n
    return code_p, code_n + direction


def production_trim(measure):
    """Find both arrays' codes.

    measure(code_p, code_n) returns (e_p, e_n), each array's C8 error in LSB
    with those codes applied. Returns (code_p, code_n, first, second), where
    first and second are the measurements at zero and at the first codes.
    """
    first = checked(measure(0, 0), (0, 0))
    code_p, code_n = joint_codes(*first)
    second = checked(measure(code_p, code_n), (code_p, code_n))
    return (*stepped_codes(code_p, code_n, *second), first, second)


def twos_complement_bits(code):
    """Bits 3..0 of a signed 4-bit code, most significant first."""
    if not TRIM_MIN <= code <= TRIM_MAX:
        raise ValueError(f"trim code {code} lies outside {TRIM_MIN} to {TRIM_MAX}")
    word = code & 0xF
    return [(word >> bit) & 1 for bit in (3, 2, 1, 0)]
