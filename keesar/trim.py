"""Production trim of the MSB of each array.

Each array's error e = (C8 - (C7 + ... + C0)) / C_unit is measured on a short
array bench in LSB. The signed 4-bit code t adds t/8 LSB to that C8, so the
code that cancels e is round(-8 e). The code is then measured again with the
trim applied and stepped once if the residue is above 1/16 LSB.
"""

TRIM_MIN = -8
TRIM_MAX = 7
STEP_LSB = 1.0 / 8.0
RESIDUE_LSB = 1.0 / 16.0


def clip(code):
    return max(TRIM_MIN, min(TRIM_MAX, code))


def initial_code(error_lsb):
    """Code that cancels an error measured with the trim at zero."""
    code = -error_lsb / STEP_LSB
    rounded = int(code + 0.5) if code >= 0 else -int(-code + 0.5)
    return clip(rounded)


def stepped_code(code, residue_lsb):
    """One step against a residue measured with the code applied."""
    if residue_lsb > RESIDUE_LSB:
        return clip(code - 1)
    if residue_lsb < -RESIDUE_LSB:
        return clip(code + 1)
    return code


def production_trim(measure):
    """Find both arrays' codes.

    measure(code_p, code_n) returns (e_p, e_n), each array's C8 error in LSB
    with those codes applied. Returns (code_p, code_n, first, second), where
    first and second are the measurements at zero and at the first codes.
    """
    first = measure(0, 0)
    code_p, code_n = initial_code(first[0]), initial_code(first[1])
    second = measure(code_p, code_n)
    return stepped_code(code_p, second[0]), stepped_code(code_n, second[1]), first, second


def twos_complement_bits(code):
    """Bits 3..0 of a signed 4-bit code, most significant first."""
    if not TRIM_MIN <= code <= TRIM_MAX:
        raise ValueError(f"trim code {code} lies outside {TRIM_MIN} to {TRIM_MAX}")
    word = code & 0xF
    return [(word >> bit) & 1 for bit in (3, 2, 1, 0)]
