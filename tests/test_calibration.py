"""The on-chip trim search in the model, its integer code rule and the mismatch comparison."""

import dataclasses
import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from keesar import calibration, model, trim
from keesar.model import LSB_V

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "runs" / "signoff_2026-12-25c"
GARBLED = ROOT / "tests" / "cases" / "calibration_garbled"


def with_errors(error_p, error_n, blocks=None):
    """Ideal blocks (or the given ones) with each C8 set so that error_lsb gives the error."""
    blocks = blocks or model.ideal_blocks()
    sides = {}
    for side, error in (("p", error_p), ("n", error_n)):
        array = getattr(blocks, side)
        weights = list(array.weights)
        weights[0] = sum(weights[1:]) + error * weights[-1]
        sides[side] = model.Array(tuple(weights), array.trims)
    return dataclasses.replace(blocks, **sides)


def found(error_p, error_n, repeats=calibration.REPEATS, **changes):
    search = calibration.calibrate(dataclasses.replace(with_errors(error_p, error_n), **changes), repeats)
    return search.code_p, search.code_n


# worked answers

@pytest.mark.parametrize("repeats", [1, 4])
def test_worked_answers_on_ideal_arrays(repeats):
    assert found(0.327, -0.240, repeats) == (-3, 2)
    # e resolved to 1/32 LSB lands on the sum's half-code tie, where the exact e would not
    assert found(-0.204, -0.340, repeats) == (2, 3)
    assert trim.joint_codes(-0.204, -0.340) == (1, 3)


def test_each_frame_reads_the_following_array_own_move():
    search = calibration.calibrate(with_errors(0.327, -0.240), repeats=1)
    # P's flip moves its plate by -0.654 LSB, and N follows to the nearest odd sixteenth;
    # N's flip moves by +0.48 LSB and P follows
    assert search.results == (-11, 11, 7, -7)
    assert (search.sum_p, search.sum_n) == (22, -14)


def test_twice_the_errors_move_the_codes_and_are_found():
    assert found(0.654, -0.480) == (-5, 4)
    errors = np.linspace(-1.1, 1.1, 401)
    for repeats in (1, 4):
        search = calibration.calibrate(with_errors(errors, -errors[::-1]), repeats)
        assert np.abs(search.error_p - errors).max() <= 1 / 32
        assert np.abs(search.error_n + errors[::-1]).max() <= 1 / 32
        doubled = calibration.calibrate(with_errors(2 * errors[100:300], 0.0), repeats)
        assert np.abs(doubled.error_p - 2 * errors[100:300]).max() <= 1 / 32


def test_errors_swapped_between_the_arrays_swap_the_codes():
    assert found(-0.240, 0.327) == (2, -3)
    assert found(-0.340, -0.204) == (3, 2)
    assert found(0.654, -0.480)[::-1] == found(-0.480, 0.654)


@pytest.mark.parametrize("offset_lsb", [7.5, -7.5])
def test_comparator_offset_leaves_the_codes(offset_lsb):
    blocks = dataclasses.replace(with_errors(0.327, -0.240), offset_v=offset_lsb * LSB_V)
    search = calibration.calibrate(blocks)
    assert (search.code_p, search.code_n) == (-3, 2)
    assert abs(search.error_p - 0.327) <= 1 / 32 and abs(search.error_n + 0.240) <= 1 / 32
    # each r carries the offset, 120 sixteenths, with the sign of the following side
    assert search.results[0] == pytest.approx(-11 - 120 * np.sign(offset_lsb), abs=2)
    assert search.results[2] == pytest.approx(7 + 120 * np.sign(offset_lsb), abs=2)


def test_codes_clamp_and_step_to_the_sum():
    # -8.8 and +8.3 clamp to -8 and +7, and the sum of +0.06 LSB rounds to 0, so P steps up
    assert found(1.10, -1.04) == (-7, 7)
    assert found(-1.04, 1.10) == (7, -7)
    assert trim.joint_codes(1.10, -1.04) == (-7, 7)
    # a sum of +0.12 LSB rounds to -1, which the clamped codes already give
    assert found(1.10, -0.98) == (-8, 7)
    assert found(-0.98, 1.10) == (7, -8)


# the integer rule

@pytest.mark.parametrize("sums, repeats, codes", [
    ((0, 0), 4, (0, 0)),
    ((88, -56), 4, (-3, 2)),
    ((-14, -22), 1, (2, 3)),
    ((-22, -14), 1, (3, 2)),
    # both round up at halves, so the larger residue steps down, P on a tie
    ((-20, -20), 1, (2, 3)),
    ((-20, -21), 1, (2, 3)),
    ((-21, -20), 1, (3, 2)),
    ((-80, -84), 4, (2, 3)),
    ((-84, -80), 4, (3, 2)),
    # both round down, so the smaller residue steps up, P on a tie
    ((-18, -18), 1, (3, 2)),
    ((-18, -19), 1, (2, 3)),
    ((-19, -18), 1, (3, 2)),
    ((20, 20), 1, (-3, -2)),
    # clamped codes, and a target the clamped N cannot take
    ((100, -100), 1, (-7, 7)),
    ((-100, 100), 1, (7, -7)),
    ((1000, 1000), 1, (-8, -8)),
    ((-1000, -1000), 1, (7, 7)),
])
def test_integer_rule(sums, repeats, codes):
    assert calibration.codes(*sums, repeats) == codes


def test_integer_rule_reaches_the_rounded_sum():
    rng = np.random.default_rng(3)
    for sum_p, sum_n in rng.integers(-600, 600, (300, 2)):
        code_p, code_n = calibration.codes(int(sum_p), int(sum_n), 4)
        target = min(max((16 - sum_p - sum_n) // 32, -16), 14)
        assert code_p + code_n == target
        assert -8 <= code_p <= 7 and -8 <= code_n <= 7


@pytest.mark.parametrize("sums, repeats", [((1.5, 0), 4), ((0, "3"), 4), ((0, 0), 3), ((0, 0), 0), ((0, 0), True)])
def test_integer_rule_refuses_what_the_logic_cannot_hold(sums, repeats):
    with pytest.raises(ValueError):
        calibration.codes(*sums, repeats)


# noise and mismatch

def test_comparator_noise_spreads_the_found_error():
    blocks = dataclasses.replace(model.ideal_blocks(), comparator_noise_v=0.5 * LSB_V)
    weights = [np.full(4000, weight) for weight in blocks.p.weights]
    blocks = dataclasses.replace(blocks, p=model.Array(tuple(weights), blocks.p.trims))
    search = calibration.calibrate(blocks, 4, np.random.default_rng(7))
    # 0.5 LSB a decision gives about 0.06 LSB on e; 0.25 or 1 LSB would not
    assert 0.045 < search.error_p.std() < 0.085
    assert abs(search.error_p.mean()) < 0.01
    assert calibration.calibrate(blocks, 4).error_p.std() == 0


def test_mismatch_draw_at_the_kit_figure():
    blocks = calibration.load(RUN / "model_tt.json")
    nominal = model.error_lsb(blocks.p)
    drawn = calibration.draw(np.random.default_rng(11), 4000)
    errors = model.error_lsb(calibration.mismatched(blocks, drawn).p)
    # 256 units of 1.4 % in C8 against C7 ... C0
    assert errors.std() == pytest.approx(0.014 * 16, rel=0.07)
    assert errors.mean() == pytest.approx(nominal, abs=0.015)

    still = {side: tuple(np.zeros_like(part) for part in parts) for side, parts in drawn.items()}
    same = calibration.mismatched(blocks, still)
    assert np.allclose(np.stack(same.p.weights)[:, 0], blocks.p.weights)
    assert np.allclose(np.stack(same.n.trims)[:, 0], blocks.n.trims)


def test_trim_effect_from_the_trim_weights():
    ideal = model.ideal_blocks().p
    assert [calibration.trim_lsb(ideal, code) for code in (-8, -1, 0, 1, 7)] == \
        pytest.approx([-1.0, -0.125, 0.0, 0.125, 0.875])
    # bit 3 acts against C8 with its own weight
    heavy = model.Array(ideal.weights, (ideal.trims[0] * 1.1,) + ideal.trims[1:])
    assert calibration.trim_lsb(heavy, -8) == pytest.approx(-1.1)
    assert calibration.trim_lsb(heavy, 7) == pytest.approx(0.875)


def test_trial_on_known_errors():
    result = calibration.trial(with_errors(0.327, -0.240))
    assert (int(result.search.code_p[0]), int(result.search.code_n[0])) == (-3, 2)
    assert (int(result.production[0][0]), int(result.production[1][0])) == (-3, 2)
    assert result.dnl_raw[0] == pytest.approx(0.087)
    assert result.dnl_production[0] == pytest.approx(0.087 - 0.125)
    assert result.dnl_search[0] == pytest.approx(0.087 - 0.125)

    result = calibration.trial(with_errors(-0.204, -0.340))
    assert result.dnl_production[0] == pytest.approx(-0.544 + 0.5)
    assert result.dnl_search[0] == pytest.approx(-0.544 + 0.625)
    assert int(result.code_difference[0]) == 1


def test_worst_and_counts_in_either_order():
    values = [0.3, -0.6, 0.1, 0.52]
    for order in (values, values[::-1]):
        picked = calibration.summary(order)
        assert picked["worst"] == pytest.approx(0.6)
        assert picked["over"] == 2
    assert calibration.summary(np.linspace(-1, 0, 101))["p99"] == pytest.approx(0.99)
    with pytest.raises(ValueError):
        calibration.summary([])
    with pytest.raises(ValueError):
        calibration.summary([0.1, float("nan")])


def test_code_difference_takes_the_larger_side_in_either_order():
    trial = calibration.trial(with_errors(np.array([0.0, 0.0]), np.array([0.0, 0.0])))
    for search_p, search_n in (([2, 0], [0, -2]), ([0, -2], [2, 0])):
        moved = dataclasses.replace(trial, search=dataclasses.replace(
            trial.search, code_p=np.array(search_p), code_n=np.array(search_n)))
        assert list(moved.code_difference) == [2, 2]


# refused inputs

@pytest.mark.parametrize("change", [
    lambda blocks: dataclasses.replace(blocks, offset_v=float("nan")),
    lambda blocks: dataclasses.replace(blocks, comparator_noise_v="0.2m"),
    lambda blocks: dataclasses.replace(blocks, vref=None),
    lambda blocks: dataclasses.replace(blocks, ktc_v=-1e-5),
    lambda blocks: dataclasses.replace(blocks, p=None),
    lambda blocks: dataclasses.replace(blocks, n=model.Array(blocks.n.weights[:8], blocks.n.trims)),
    lambda blocks: dataclasses.replace(blocks, p=model.Array(blocks.p.weights, blocks.p.trims[:3] + (float("inf"),))),
    lambda blocks: dataclasses.replace(blocks, p=model.Array(blocks.p.weights[:4] + ("x",) + blocks.p.weights[5:],
                                                             blocks.p.trims)),
    lambda blocks: dataclasses.replace(blocks, n=model.Array((0.0,) + blocks.n.weights[1:], blocks.n.trims)),
])
def test_a_missing_or_garbled_block_result_fails(change):
    with pytest.raises(model.ModelError):
        calibration.calibrate(change(model.ideal_blocks()))


def test_a_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no block results"):
        calibration.load(tmp_path / "model_tt.json")
    with pytest.raises(model.ModelError, match="not a number|not a list"):
        calibration.load(GARBLED / "model_tt.json")

    saved = json.loads((RUN / "model_tt.json").read_text())
    del saved["blocks"]["offset_v"]
    (tmp_path / "short.json").write_text(json.dumps(saved))
    with pytest.raises(model.ModelError):
        calibration.load(tmp_path / "short.json")
    (tmp_path / "cut.json").write_text((RUN / "model_tt.json").read_text()[:500])
    with pytest.raises(model.ModelError, match="not JSON"):
        calibration.load(tmp_path / "cut.json")


@pytest.mark.parametrize("folder", ["empty", "garbled"])
def test_script_fails_without_every_corner(tmp_path, folder):
    run = tmp_path if folder == "empty" else GARBLED
    record, figure = tmp_path / "record.md", tmp_path / "figure.png"
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "calibration_model.py"), "--run", str(run),
                             "--record", str(record), "--figure", str(figure)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "model_tt.json" in result.stderr
    assert not record.exists() and not figure.exists()
