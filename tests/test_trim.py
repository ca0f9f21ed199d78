import math

import pytest

from keesar.trim import (TrimError, joint_codes, production_trim, stepped_codes,
                         twos_complement_bits)


class Array:
    """A short array bench with a known C8 error and trim step."""

    def __init__(self, error, step=1 / 8):
        self.error = error
        self.step = step

    def measure(self, code):
        return self.error + code * self.step


def bench(array_p, array_n):
    calls = []

    def measure(code_p, code_n):
        calls.append((code_p, code_n))
        return array_p.measure(code_p), array_n.measure(code_n)
    return measure, calls


def test_sum_is_cancelled_where_each_side_alone_rounds_to_zero():
    # each side alone rounds -8 x 0.06 to 0 and leaves 0.12 LSB at the major carry
    measure, _ = bench(Array(0.06), Array(0.06))
    code_p, code_n, _, _ = production_trim(measure)
    assert code_p + code_n == -1
    assert abs(0.12 + (code_p + code_n) / 8) == pytest.approx(0.005)


@pytest.mark.parametrize("error_p, error_n, codes", [
    (0.0, 0.0, (0, 0)),
    (0.3, -0.5, (-2, 4)),
    (1.0, 0.5, (-8, -4)),
    (1.0, -0.875, (-8, 7)),
    (2.0, 2.0, (-8, -8)),
    (-2.0, -2.0, (7, 7)),
])
def test_known_codes(error_p, error_n, codes):
    assert joint_codes(error_p, error_n) == codes


def test_unequal_errors_in_both_orders():
    # the larger error's side takes the code, so a swapped side shows
    assert joint_codes(0.05, 0.07) == (0, -1)
    assert joint_codes(0.07, 0.05) == (-1, 0)
    measure, _ = bench(Array(0.3), Array(-0.5))
    assert production_trim(measure)[:2] == (-2, 4)
    measure, _ = bench(Array(-0.5), Array(0.3))
    assert production_trim(measure)[:2] == (4, -2)


def test_summed_residue_within_a_sixteenth_over_a_grid():
    for error_p in [x / 40 for x in range(-36, 36)]:
        for error_n in (-0.43, -0.11, 0.0, 0.27, 0.4):
            code_p, code_n = joint_codes(error_p, error_n)
            assert abs(error_p + error_n + (code_p + code_n) / 8) <= 1 / 16 + 1e-12


def test_step_once_on_large_residue():
    # the real steps are 15 % weak, so the first codes leave 0.3 - 0.2125 = 0.0875 LSB
    measure, calls = bench(Array(0.3, step=0.85 / 8), Array(0.0, step=0.85 / 8))
    code_p, code_n, first, second = production_trim(measure)
    assert calls == [(0, 0), (-2, 0)]
    assert sum(second) == pytest.approx(0.0875)
    assert (code_p, code_n) == (-3, 0)


def test_step_goes_to_the_side_furthest_the_sum_way():
    assert stepped_codes(0, 0, 0.02, 0.06) == (0, -1)
    assert stepped_codes(0, 0, 0.06, 0.02) == (-1, 0)
    assert stepped_codes(0, 0, -0.02, -0.06) == (0, 1)
    assert stepped_codes(0, 0, -0.06, -0.02) == (1, 0)
    assert stepped_codes(0, 0, 0.03, 0.03) == (0, 0)


def test_step_stops_at_the_ends():
    assert stepped_codes(-8, -8, 0.5, 0.5) == (-8, -8)
    assert stepped_codes(7, 7, -0.5, -0.5) == (7, 7)
    assert stepped_codes(-8, 0, 0.5, 0.1) == (-8, -1)


@pytest.mark.parametrize("reading", [None, (0.1,), (0.1, 0.2, 0.3), (0.1, "failed"),
                                     (math.nan, 0.0), (0.0, math.inf), "0.1 0.2"])
def test_missing_or_garbled_measurement_fails(reading):
    with pytest.raises(TrimError):
        production_trim(lambda code_p, code_n: reading)


def test_garbled_second_measurement_fails():
    readings = iter([(0.3, 0.0), (math.nan, 0.0)])
    with pytest.raises(TrimError, match="-2"):
        production_trim(lambda code_p, code_n: next(readings))


def test_twos_complement():
    assert twos_complement_bits(-8) == [1, 0, 0, 0]
    assert twos_complement_bits(7) == [0, 1, 1, 1]
    assert twos_complement_bits(-1) == [1, 1, 1, 1]
    assert twos_complement_bits(0) == [0, 0, 0, 0]
    with pytest.raises(ValueError):
        twos_complement_bits(8)
