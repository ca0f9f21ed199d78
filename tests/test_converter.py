import pytest

from keesar import converter
from keesar.figures import BenchOutputError


def printed(codes, vdd=1.8, done=None):
    """ngspice measure lines for codes given as (sign, mag)."""
    lines = []
    for index, (sign, mag) in enumerate(codes):
        lines.append(f"done_{index} = {vdd if done is None else done}")
        lines.append(f"sign_{index} = {sign * vdd}")
        for bit in range(9):
            lines.append(f"mag{bit}_{index} = {((mag >> bit) & 1) * vdd}")
    return "\n".join(lines)


def test_codes_read_back():
    codes = converter.read_codes(printed([(0, 94), (1, 288), (1, 0), (0, 511)]), 4, 1.8)
    assert codes == [(0, 94, 94.5), (1, 288, -288.5), (1, 0, -0.5), (0, 511, 511.5)]


def test_bit_order_is_not_reversed():
    # 1 and 256 differ only in which end of MAG is set
    assert converter.read_codes(printed([(0, 1)]), 1, 1.8)[0][1] == 1
    assert converter.read_codes(printed([(0, 256)]), 1, 1.8)[0][1] == 256


def test_missing_done_fails():
    with pytest.raises(BenchOutputError, match="DONE"):
        converter.read_codes(printed([(0, 5)], done=0.0), 1, 1.8)


def test_half_level_bit_fails():
    text = printed([(0, 5)]).replace("mag3_0 = 0.0", "mag3_0 = 0.9")
    with pytest.raises(BenchOutputError, match="mag3"):
        converter.read_codes(text, 1, 1.8)


def test_missing_conversion_fails():
    with pytest.raises(BenchOutputError, match="_1"):
        converter.read_codes(printed([(0, 5)]), 2, 1.8)


def test_schedule():
    # reset leaves the counter idle: conversions open at the 4th, 20th, ... clock edge
    assert converter.start_ns(0) == pytest.approx(10 + 4 * 62.5)
    assert converter.start_ns(1) - converter.start_ns(0) == pytest.approx(1000.0)


def test_input_changes_between_samples():
    input_changes, _ = converter.change_times([converter.start_ns(k) for k in range(3)])
    points = converter.held_levels(["a", "b", "c"], input_changes)
    assert points[0] == (0.0, "a")
    # each change comes at cycle 8 of the conversion before, after its sample and before the next
    change = points[1][0]
    assert converter.start_ns(0) + 3 * 62.5 < change < converter.start_ns(1)
    assert points[2][1] == "b"
