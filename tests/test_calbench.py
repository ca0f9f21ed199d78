import hashlib
import statistics

import pytest

from keesar import benchenv, calbench
from keesar.figures import BenchOutputError

VREF, VCM, VDD = 1.2, 0.6, 1.8


# made-up runs

def plate_reads(errors, units, frames=1, drift=0.4e-3, c4_up=(True, False)):
    """Measure lines for a search over arrays with errors {side: e} and unit steps {side: V}.

    Each measured top plate moves by -2e units for a + flip and +2e for a -, on top of a drift
    that the bench must cancel; the other side's C4 goes up in one frame and down in the next.
    """
    lines = []
    for index in range(4 * frames):
        side, polarity = calbench.ORDER[index % 4]
        other = calbench.OTHER[side]
        before = 0.6 + 0.001 * index
        after = before + drift - polarity * 2 * errors[side] * units[side]
        up = c4_up[index % 2]
        c4_before = 0.6 - 0.0003 * index
        c4_after = c4_before + (8 if up else -8) * units[other]
        high, low = (VREF, 0.0) if polarity > 0 else (0.0, VREF)
        lines += [f"before_{index} = {before!r}", f"after_{index} = {after!r}",
                  f"c4_before_{index} = {c4_before!r}", f"c4_after_{index} = {c4_after!r}",
                  f"b8_before_{index} = {high + 0.002}", f"b8_after_{index} = {low - 0.001}",
                  f"b4_before_{index} = {VCM + 0.003}", f"b4_after_{index} = {VREF if up else 0.0}"]
    return "\n".join(lines) + "\n"


def code_reads(code_p, code_n, cal_done=VDD, early=0.0, done=0.0, sign=0, mag8=0):
    """The result frame's measure lines for the codes as the logic puts them on MAG[7:0]."""
    word = (mag8 << 8) | ((code_p & 0xF) << 4) | (code_n & 0xF)
    lines = [f"cal_done_early = {early}", f"cal_done_high = {cal_done}", f"done_0 = {done}",
             f"sign_0 = {sign * VDD}"]
    lines += [f"mag{bit}_0 = {((word >> bit) & 1) * VDD}" for bit in range(9)]
    return "\n".join(lines) + "\n"


UNITS = {"p": 2.21e-3, "n": 2.27e-3}


# reference e from the flips

@pytest.mark.parametrize("errors", [{"p": 0.31, "n": -0.17}, {"p": -0.17, "n": 0.31}])
def test_reference_errors_from_the_flips(errors):
    found, units = calbench.reference_errors(plate_reads(errors, UNITS), 1, VREF, VCM)
    assert found["p"] == pytest.approx(errors["p"], abs=1e-9)
    assert found["n"] == pytest.approx(errors["n"], abs=1e-9)
    assert units == pytest.approx(UNITS, rel=1e-9)


def test_reference_errors_average_every_frame():
    found, _ = calbench.reference_errors(plate_reads({"p": 0.05, "n": 0.42}, UNITS, frames=4), 4, VREF, VCM)
    assert found == pytest.approx({"p": 0.05, "n": 0.42}, abs=1e-9)


def test_a_unit_step_too_small_fails():
    text = plate_reads({"p": 0.1, "n": 0.1}, {"p": 0.2e-3, "n": 2.2e-3})
    with pytest.raises(calbench.CalibrationError, match="array P"):
        calbench.reference_errors(text, 1, VREF, VCM)


def test_an_msb_that_did_not_flip_fails():
    text = plate_reads({"p": 0.1, "n": 0.1}, UNITS).replace("b8_after_2 = -0.001", "b8_after_2 = 1.199")
    with pytest.raises(calbench.CalibrationError, match="frame 2: C8 of N"):
        calbench.reference_errors(text, 1, VREF, VCM)


def test_a_c4_that_did_not_move_fails():
    text = plate_reads({"p": 0.1, "n": 0.1}, UNITS).replace("b4_after_1 = 0.0", "b4_after_1 = 0.6")
    with pytest.raises(calbench.CalibrationError, match="frame 1: C4 of N"):
        calbench.reference_errors(text, 1, VREF, VCM)


def test_a_missing_read_fails():
    text = plate_reads({"p": 0.1, "n": 0.1}, UNITS)
    text = "\n".join(line for line in text.splitlines() if not line.startswith("after_3 "))
    with pytest.raises(BenchOutputError, match="after_3"):
        calbench.reference_errors(text, 1, VREF, VCM)


def test_a_garbled_read_fails():
    text = plate_reads({"p": 0.1, "n": 0.1}, UNITS).replace("before_0 = 0.6", "before_0 = nan")
    with pytest.raises(BenchOutputError, match="before_0"):
        calbench.reference_errors(text, 1, VREF, VCM)


def test_frames_of_a_longer_search_must_all_be_there():
    with pytest.raises(BenchOutputError, match="_4"):
        calbench.reference_errors(plate_reads({"p": 0.1, "n": 0.1}, UNITS), 2, VREF, VCM)


# codes read back

@pytest.mark.parametrize("codes", [(3, -2), (-2, 3), (-8, 7), (7, -8), (-1, 0), (0, 0)])
def test_codes_read_back(codes):
    assert calbench.found_codes(code_reads(*codes), 1, VDD) == codes


def test_nibbles():
    assert [calbench.signed_nibble(word) for word in (0, 1, 7, 8, 14, 15)] == [0, 1, 7, -8, -2, -1]
    with pytest.raises(ValueError):
        calbench.signed_nibble(16)


def test_cal_done_missing_fails():
    with pytest.raises(calbench.CalibrationError, match="never rose"):
        calbench.found_codes(code_reads(1, -2, cal_done=0.0), 1, VDD)


def test_cal_done_too_early_fails():
    with pytest.raises(calbench.CalibrationError, match="before the result frame"):
        calbench.found_codes(code_reads(1, -2, early=VDD), 1, VDD)


def test_done_in_the_result_frame_fails():
    with pytest.raises(calbench.CalibrationError, match="DONE rose"):
        calbench.found_codes(code_reads(1, -2, done=VDD), 1, VDD)


@pytest.mark.parametrize("extra", [{"sign": 1}, {"mag8": 1}])
def test_result_word_outside_mag_7_to_0_fails(extra):
    with pytest.raises(calbench.CalibrationError, match="not 0"):
        calbench.found_codes(code_reads(1, -2, **extra), 1, VDD)


def test_code_bit_between_levels_fails():
    text = code_reads(1, -2).replace("mag5_0 = 0.0", "mag5_0 = 0.9")
    with pytest.raises(BenchOutputError, match="mag5"):
        calbench.found_codes(text, 1, VDD)


def test_missing_code_bit_fails():
    text = "\n".join(line for line in code_reads(1, -2).splitlines() if not line.startswith("mag2_0"))
    with pytest.raises(BenchOutputError, match="mag2_0"):
        calbench.found_codes(text, 1, VDD)


@pytest.mark.parametrize("found, reference, difference", [
    ((1, -2), (1, -2), 0), ((2, -2), (1, -2), 1), ((1, -2), (1, 0), 2), ((1, 0), (1, -2), 2), ((-3, 0), (0, 0), 3)])
def test_code_difference_is_the_worse_side(found, reference, difference):
    assert calbench.code_difference(found, reference) == difference


# settings and deck text

def test_settings_default_to_the_row():
    assert calbench.settings({}) == (calbench.SEED, calbench.FRAMES)
    assert calbench.settings({calbench.SEED_VARIABLE: "7", calbench.FRAMES_VARIABLE: "4"}) == (7, 4)


@pytest.mark.parametrize("variables", [{calbench.SEED_VARIABLE: "seven"}, {calbench.SEED_VARIABLE: "0"},
                                       {calbench.FRAMES_VARIABLE: "2"}, {calbench.FRAMES_VARIABLE: "1.5"}])
def test_bad_settings_fail(variables):
    with pytest.raises(benchenv.BenchSetupError):
        calbench.settings(variables)


def test_reads_fall_between_the_edges():
    lines = calbench.frame_measures(1)
    assert len(lines) == 4 * 8
    start = calbench.frame_start(2)
    # frame 2 flips N and follows it on P
    assert f"meas tran before_2 find v(xadc.xcore.topn) at={start + 2.9 * 62.5:.3f}n" in lines
    assert f"meas tran c4_after_2 find v(xadc.xcore.topp) at={start + 4.45 * 62.5:.3f}n" in lines
    # after SAMPE falls at 2.5 and before the flip at 3, then before the strobes at 3.5 and 4.5
    assert 2.5 < calbench.BEFORE_FLIP < 3 < calbench.AFTER_FLIP < 3.5
    assert 4 < calbench.AFTER_C4 < 4.5


# the arrays' capacitances

NETLIST = """* cells
.subckt keesar_cdac TOP B8 B7 B6 B5 B4 B3 B2 B1 B0 TB3 TB2 TB1 TB0 X VCM VSS
X0 TOP B8 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X1 B7 TOP sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X2 TOP B6 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X3 TOP B5 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X4 TOP B4 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X5 TOP B3 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X6 TOP B2 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X7 TOP B1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X8 TOP B0 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X9 VCM VCM sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X10 X TB3 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
Cw0 B8 TOP 1f
Cw1 B8 VCM 40f
.ends keesar_cdac
"""


def printed_capacitances(values):
    return "\n".join(f"@c.xadc.xcore.xarray_{side}.{name}.c1[capacitance] = {value!r}"
                     for (side, name), value in values.items())


def test_array_devices_from_the_netlist():
    devices = calbench.array_devices(NETLIST)
    assert [name for name, *_ in devices] == [f"X{index}" for index in range(11)] + ["Cw0", "Cw1"]
    assert devices[1] == ("X1", "B7", "TOP", None)
    assert devices[11] == ("Cw0", "B8", "TOP", pytest.approx(1e-15))
    with pytest.raises(benchenv.BenchSetupError):
        calbench.array_devices(NETLIST.replace(".ends keesar_cdac", ""))


def test_bits_and_error_from_capacitances():
    devices = calbench.array_devices(NETLIST)
    values = {(side, f"x{index}"): 9e-15 for side in "pn" for index in range(11)}
    values["p", "x0"] = 10e-15
    caps = calbench.capacitances(printed_capacitances(values), devices)
    bits, spread = calbench.bit_capacitances("p", devices, caps)
    # C8 is one MIM and its wiring, every other bit one MIM; the dummy and the trim cap stay out
    assert bits == pytest.approx([11e-15] + [9e-15] * 8)
    units = [10e-15] + [9e-15] * 8
    assert spread == pytest.approx(statistics.pstdev(units) / statistics.mean(units))
    assert calbench.capacitance_error(bits) == pytest.approx((11 - 72) / (9 / 8))
    assert calbench.capacitance_error([128 + 0.5, 64, 32, 16, 8.8, 4, 2, 1, 1]) == pytest.approx(
        (128.5 - 128.8) / 1.1)


def test_missing_capacitance_fails():
    devices = calbench.array_devices(NETLIST)
    values = {(side, f"x{index}"): 9e-15 for side in "pn" for index in range(11)}
    del values["n", "x8"]
    with pytest.raises(BenchOutputError, match="xarray_n.X8"):
        calbench.capacitances(printed_capacitances(values), devices)


@pytest.mark.parametrize("text, value", [("1f", 1e-15), ("6.85515e-14", 6.85515e-14), ("2.5pF", 2.5e-12),
                                         ("3meg", 3e6), ("-1.5e-3", -1.5e-3)])
def test_spice_numbers(text, value):
    assert calbench.spice_number(text) == pytest.approx(value)


def test_garbled_spice_number_fails():
    with pytest.raises(benchenv.BenchSetupError):
        calbench.spice_number("1.2.3f")


# a run read back by the sweep

LOG = """seed = 3
frames_averaged = 4
unit_step_p_mv = 2.20487
capacitance_e_p = -0.1293
capacitance_e_n = 0.2551
reference_e_p = -0.1289
reference_e_n = 0.2555
reference_trim_p = 1
reference_trim_n = -2
calibration_trim_p = 2
calibration_trim_n = -2
code_difference = 1
cpu_minutes = 13.2
"""


def test_record_read_back():
    record = calbench.read_record(LOG)
    assert record["seed"] == 3 and record["frames_averaged"] == 4
    assert (record["calibration_trim_p"], record["reference_trim_p"]) == (2, 1)
    assert record["reference_e_n"] == pytest.approx(0.2555)


@pytest.mark.parametrize("old, new", [("code_difference = 1", ""), ("calibration_trim_n = -2", "calibration_trim_n = x"),
                                      ("reference_trim_p = 1", "reference_trim_p = 1.5"),
                                      ("code_difference = 1", "code_difference = 0")])
def test_garbled_record_fails(old, new):
    with pytest.raises(BenchOutputError):
        calbench.read_record(LOG.replace(old, new))


def test_failure_reason():
    assert calbench.failure("x\ncalibration bench: CAL_DONE never rose in the result frame\n") == \
        "CAL_DONE never rose in the result frame"
    assert calbench.failure(LOG) is None


def balanced_array(c8_units, unit=9e-15):
    """An array's MIMs, one a bit, with C8 at `c8_units` of C4 / 8 and every other bit at its weight."""
    weights = [c8_units, 64, 32, 16, 8, 4, 2, 1, 1]
    netlist = [".subckt keesar_cdac TOP B8 B7 B6 B5 B4 B3 B2 B1 B0 TB3 TB2 TB1 TB0 X VCM VSS"]
    netlist += [f"X{8 - bit} TOP B{bit} sky130_fd_pr__cap_mim_m3_1 l=2 w=2" for bit in range(8, -1, -1)]
    values = {(side, f"x{8 - bit}"): weight * unit * (1.01 if bit == 6 else 1.0)
              for side in "pn" for bit, weight in zip(range(8, -1, -1), weights)}
    return calbench.array_devices("\n".join(netlist + [".ends"])), values


def test_capacitances_agree_with_the_flips():
    devices, values = balanced_array(128.8)
    # C6 is 1 % over its weight, so C7 ... C0 add up to 128.32 units and e = 0.48
    lines = calbench.capacitance_check({"p": 0.47, "n": 0.49}, devices, values)
    assert "capacitance_e_p = 0.4800" in lines and "reference_against_capacitance_n = 0.0100" in lines


@pytest.mark.parametrize("errors", [{"p": 0.48 + 0.04, "n": 0.48}, {"p": 0.48, "n": 0.48 - 0.04}])
def test_flips_far_from_the_capacitances_fail(errors):
    devices, values = balanced_array(128.8)
    with pytest.raises(calbench.CalibrationError, match="capacitances"):
        calbench.capacitance_check(errors, devices, values)


def test_units_without_spread_fail():
    # every MIM of NETLIST drawn alike: the kit's mismatch did not reach the arrays
    devices = calbench.array_devices(NETLIST)
    values = {(side, f"x{index}"): 9e-15 for side in "pn" for index in range(11)}
    error = (9 + 1 - 8 * 9) / (9 / 8)
    with pytest.raises(calbench.CalibrationError, match="spread"):
        calbench.capacitance_check({"p": error, "n": error}, devices, values)


# the deck

@pytest.fixture
def bench_root(tmp_path, monkeypatch):
    """A checkout with empty cells and a made-up compiled logic, and the logic's includes stood in for."""
    for name in calbench.converter.CORE_CELLS:
        (tmp_path / "cells").mkdir(exist_ok=True)
        (tmp_path / "cells" / f"{name}.spice").write_text("")
    (tmp_path / "build" / "logic").mkdir(parents=True)
    (tmp_path / "build" / "logic" / "keesar_sar_cosim_k1.vvp").write_bytes(b"k1")
    monkeypatch.setenv("KEESAR_ROOT", str(tmp_path))
    monkeypatch.setattr(calbench.converter, "logic_lines", lambda variant, program="keesar_sar_cosim.vvp": [
        f'.model keesar_sar_cosim d_cosim simulation="ivlng" sim_args=["{program}"] delay=10p'])
    return tmp_path


def test_deck_draws_its_own_seed_and_runs_the_k1_logic(bench_root):
    setup = {"vcm": 0.6, "vdd": 1.8, "header": "corner.spice", "netlist": "library.spice"}
    text = calbench.deck(setup, 5, 1, bench_root, calbench.array_devices(NETLIST))
    header = (bench_root / "calibration_header.spice").read_text().splitlines()
    # ngspice keeps the first seed it reads, so ours must come before signoff's header
    assert header.index(".option seed=5") < header.index(".include corner.spice") < \
        header.index(".param MC_MM_SWITCH=1")
    assert ".param sw_mm_cmim=0.028" in header
    assert 'sim_args=["keesar_sar_cosim_k1.vvp"]' in text
    assert (bench_root / calbench.LOGIC_RECORD).read_text().split() == [
        hashlib.sha256(b"k1").hexdigest(), "keesar_sar_cosim_k1.vvp"]
    result = calbench.frame_start(4)
    # CAL holds high through the result frame's first edge and falls inside that frame
    cal = next(line for line in text.splitlines() if line.startswith("Vcal "))
    assert f"{result + 8 * 62.5:.3f}n {{vdd}}" in cal and cal.endswith(" 0)")
    assert f"tran 1n {result + 14.6 * 62.5:.3f}n" in text
    assert "print @c.xadc.xcore.xarray_n.x8.c1[capacitance]" in text


def test_deck_needs_the_built_logic(bench_root):
    setup = {"vcm": 0.6, "vdd": 1.8, "header": "corner.spice", "netlist": "library.spice"}
    with pytest.raises(benchenv.BenchSetupError, match="keesar_sar_cosim.vvp"):
        calbench.deck(setup, 5, 4, bench_root, calbench.array_devices(NETLIST))
