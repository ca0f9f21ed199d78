import re

import pytest

from keesar import benchenv, casebench, converter
from keesar.figures import BenchOutputError
from test_converter import printed

SETUP = {"vcm": 0.6, "vdd": 1.8, "header": "corner.spice", "netlist": "library.spice"}


def figures(lines):
    return dict(line.split(" = ") for line in lines)


def pin_points(text, pin):
    """(ns, volts) of a pin's input source in a deck."""
    line = next(line for line in text.splitlines() if line.startswith(f"Vvin_{pin} "))
    return [(float(time), float(level)) for time, level in re.findall(r"([\d.]+)n ([\d.]+)", line)]


@pytest.fixture
def no_logic(monkeypatch):
    # the deck's text without build/logic
    monkeypatch.setattr(converter, "logic_lines", lambda variant, program=None: [])


def test_swap_lands_while_the_bottom_plates_float():
    # SAMPE's buffer sees its fall 2.5 T + 0.125 ns after the start, and the swap a tenth of a clock later
    points = casebench.swap_points([1000.0, 2000.0], [510.5, -510.5])
    assert points == [(0.0, 510.5), (pytest.approx(1162.625), 510.5), (pytest.approx(1163.625), -510.5),
                      (pytest.approx(2162.625), -510.5), (pytest.approx(2163.625), 510.5)]
    for start, (time, _) in zip([1000.0, 2000.0], points[1::2]):
        assert start + 2.5 * 62.5 < time < time + 1.0 < start + 3 * 62.5


def test_swap_from_the_negative_side():
    points = casebench.swap_points([1000.0, 2000.0], [-510.5, 510.5])
    assert [x for _, x in points] == [-510.5, -510.5, 510.5, 510.5, -510.5]


def test_swap_needs_each_conversion_to_hold_the_last_swap():
    with pytest.raises(benchenv.BenchSetupError):
        casebench.swap_points([1000.0, 2000.0], [510.5, 510.5])
    with pytest.raises(benchenv.BenchSetupError):
        casebench.swap_points([1000.0], [510.5, -510.5])


def test_swap_deck_drives_the_pins_apart(no_logic):
    starts = [converter.start_ns(index) for index in range(2)]
    points = casebench.swap_points(starts, casebench.SWAP_HELD)
    text = converter.deck(SETUP, [(x, 0, 0) for x in casebench.SWAP_HELD], input_points=points)
    high, low = 0.6 + 510.5 * 2.4 / 1024 / 2, 0.6 - 510.5 * 2.4 / 1024 / 2
    # INP falls at the first swap and rises at the second, INN the other way
    assert pin_points(text, "inp") == [(t, pytest.approx(v, abs=1e-7)) for t, v in
                                       [(0.0, high), (422.625, high), (423.625, low),
                                        (1422.625, low), (1423.625, high)]]
    assert pin_points(text, "inn") == [(t, pytest.approx(v, abs=1e-7)) for t, v in
                                       [(0.0, low), (422.625, low), (423.625, high),
                                        (1422.625, high), (1423.625, low)]]


def test_deck_refuses_bad_input_points(no_logic):
    conversions = [(None, 0, 0)]
    with pytest.raises(benchenv.BenchSetupError):
        converter.deck(SETUP, conversions, input_points=[(0.0, 1.0), (0.0, 2.0)])
    with pytest.raises(benchenv.BenchSetupError):
        converter.deck(SETUP, conversions, input_points=[(0.0, 1.0)], sine=converter.Sine(1.0, 1e3, 0.0))


def test_held_codes_are_right():
    found = figures(casebench.swap_report(printed([(0, 510), (1, 510)]), 1.8))
    assert found == {"swap_0_code_lsb": "510.5", "swap_1_code_lsb": "-510.5",
                     "largest_error_lsb": "0.0", "wrong_codes": "0"}


@pytest.mark.parametrize("codes", [[(0, 482), (1, 496)], [(0, 496), (1, 482)]])
def test_largest_error_in_either_order(codes):
    found = figures(casebench.swap_report(printed(codes), 1.8))
    assert found["largest_error_lsb"] == "28.0"
    assert found["wrong_codes"] == "2"


@pytest.mark.parametrize("codes, largest", [([(0, 509), (1, 510)], "1.0"), ([(0, 510), (1, 511)], "1.0"),
                                             ([(0, 510), (0, 510)], "1021.0")])
def test_one_wrong_code(codes, largest):
    # a code one LSB off counts as much as one of the wrong sign
    found = figures(casebench.swap_report(printed(codes), 1.8))
    assert found["wrong_codes"] == "1"
    assert found["largest_error_lsb"] == largest


def test_missing_conversion_fails():
    with pytest.raises(BenchOutputError, match="_1"):
        casebench.swap_report(printed([(0, 510)]), 1.8)


@pytest.mark.parametrize("bad", ["sign_1 = garbage", "mag4_0 = nan", "mag4_0 = 0.9"])
def test_garbled_code_fails(bad):
    name = bad.split(" = ")[0]
    text = re.sub(rf"^{name} = .*$", bad, printed([(0, 510), (1, 510)]), flags=re.M)
    with pytest.raises(BenchOutputError):
        casebench.swap_report(text, 1.8)
