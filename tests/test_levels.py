import pytest

from keesar.levels import (LevelsError, code_value, consecutive_failures, endpoint_fit,
                           trim_direction_failures)

LEVELS = [-479.5, -288.5, -94.5, 94.5, 288.5, 479.5]


def ideal_code(x):
    """Sign and magnitude an ideal KEESAR gives for an input of x LSB."""
    sign = 1 if x < 0 else 0
    return sign, min(511, int(abs(x)))


def test_code_value_is_bin_middle():
    assert code_value(0, 0) == 0.5
    assert code_value(1, 0) == -0.5
    assert code_value(0, 511) == 511.5
    assert code_value(1, 300) == -300.5


@pytest.mark.parametrize("sign, mag", [(2, 0), (0, 512), (0, -1), (1, 3.5)])
def test_code_value_refuses_garbage(sign, mag):
    with pytest.raises(LevelsError):
        code_value(sign, mag)


def test_ideal_converter_fits_exactly():
    # mid-bin levels read back exactly with the half-LSB code value
    values = [code_value(*ideal_code(x)) for x in LEVELS]
    error, offset, gain_pct = endpoint_fit(LEVELS, values)
    assert error == pytest.approx(0.0, abs=1e-9)
    assert offset == pytest.approx(0.0, abs=1e-9)
    assert gain_pct == pytest.approx(0.0, abs=1e-9)


def test_value_without_half_lsb_leaves_error():
    # taking MAG alone as the value gives a two-LSB zero bin
    inputs = [-300.1, -100.9, 100.9, 300.1]
    bare = [(-1 if s else 1) * m for s, m in (ideal_code(x) for x in inputs)]
    halved = [code_value(*ideal_code(x)) for x in inputs]
    assert endpoint_fit(inputs, bare)[0] > 0.8
    assert endpoint_fit(inputs, halved)[0] < 0.6


def test_offset_and_gain_are_reported():
    # a converter reading 3 LSB high with 2 % extra gain
    values = [1.02 * x + 3 for x in LEVELS]
    error, offset, gain_pct = endpoint_fit(LEVELS, values)
    assert error == pytest.approx(0.0, abs=1e-9)
    assert offset == pytest.approx(3.0)
    assert gain_pct == pytest.approx(2.0)


def test_worst_error_is_found_in_both_orders():
    values = [code_value(*ideal_code(x)) for x in LEVELS]
    bent = list(values)
    bent[2] += 0.7
    bent[3] -= 1.3
    assert endpoint_fit(LEVELS, bent)[0] == pytest.approx(1.3)
    bent = list(values)
    bent[2] += 1.3
    bent[3] -= 0.7
    assert endpoint_fit(LEVELS, bent)[0] == pytest.approx(1.3)
    # the order in which levels are given does not matter
    assert endpoint_fit(LEVELS[::-1], bent[::-1])[0] == pytest.approx(1.3)


def test_swapped_sign_fails():
    values = [-code_value(*ideal_code(x)) for x in LEVELS]
    with pytest.raises(LevelsError, match="gain"):
        endpoint_fit(LEVELS, values)


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_factor_of_two_fails(scale):
    values = [scale * x for x in LEVELS]
    with pytest.raises(LevelsError, match="gain"):
        endpoint_fit(LEVELS, values)


def test_too_few_levels_fail():
    with pytest.raises(LevelsError):
        endpoint_fit([1.0, 2.0], [1.0, 2.0])


def test_consecutive_codes_pass():
    inputs = [0.5, 1.5, 2.5, 3.5]
    values = [code_value(*ideal_code(x)) for x in inputs]
    assert consecutive_failures(values) == 0
    inputs = [-3.5, -2.5, -1.5, -0.5]
    values = [code_value(*ideal_code(x)) for x in inputs]
    assert consecutive_failures(values) == 0


def test_consecutive_across_zero_pass():
    # an offset of -1 LSB moves the set across the sign boundary
    assert consecutive_failures([-0.5, 0.5, 1.5, 2.5]) == 0


def test_dead_last_bit_is_caught():
    # C0 stuck at VCM: MAG[0] copies MAG[1], bins 0 1 2 3 read 0 0 3 3
    values = [code_value(0, m) for m in (0, 0, 3, 3)]
    assert consecutive_failures(values) == 3


def test_trim_direction():
    assert trim_direction_failures(10, 11, 11) == 0
    # crossed trim wiring moves MAG the other way
    assert trim_direction_failures(10, 9, 9) == 2
    assert trim_direction_failures(10, 11, 10) == 1
    assert trim_direction_failures(10, 10, 11) == 1
