import pytest

from keesar.trim import (initial_code, production_trim, stepped_code, twos_complement_bits)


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


@pytest.mark.parametrize("error, code", [(0.0, 0), (0.3, -2), (-0.3, 2), (0.26, -2),
                                          (1.0, -8), (1.5, -8), (-0.875, 7), (-2.0, 7),
                                          (0.06, 0), (-0.07, 1)])
def test_initial_code(error, code):
    assert initial_code(error) == code


def test_codes_at_both_ends():
    measure, _ = bench(Array(1.0), Array(-0.875))
    code_p, code_n, _, _ = production_trim(measure)
    assert (code_p, code_n) == (-8, 7)


def test_each_array_gets_its_own_code():
    # unequal errors in both orders, so a swapped side shows
    measure, _ = bench(Array(0.3), Array(-0.5))
    assert production_trim(measure)[:2] == (-2, 4)
    measure, _ = bench(Array(-0.5), Array(0.3))
    assert production_trim(measure)[:2] == (4, -2)


def test_step_once_on_large_residue():
    # the real step is 15 % weak, so -2 leaves 0.3 - 0.2125 = 0.0875 LSB
    measure, calls = bench(Array(0.3, step=0.85 / 8), Array(0.0))
    code_p, code_n, first, second = production_trim(measure)
    assert code_p == -3
    assert code_n == 0
    assert calls == [(0, 0), (-2, 0)]
    assert second[0] == pytest.approx(0.0875)


def test_no_step_on_small_residue():
    assert stepped_code(-2, 0.05) == -2
    assert stepped_code(-2, -0.05) == -2
    assert stepped_code(-2, 0.07) == -3
    assert stepped_code(-2, -0.07) == -1
    assert stepped_code(-8, 0.5) == -8
    assert stepped_code(7, -0.5) == 7


def test_twos_complement():
    assert twos_complement_bits(-8) == [1, 0, 0, 0]
    assert twos_complement_bits(7) == [0, 1, 1, 1]
    assert twos_complement_bits(-1) == [1, 1, 1, 1]
    assert twos_complement_bits(0) == [0, 0, 0, 0]
    with pytest.raises(ValueError):
        twos_complement_bits(8)
