"""keesar_sar's calibration against the model's rule, over decisions drawn at random."""

import subprocess

import pytest

from keesar import calibration
from keesar.spice import root

SOURCES = ["tb/keesar_sar_random_cal_tb.sv", "rtl/keesar_sar.sv"]


def simulate(folder, repeats, seed, count):
    program = folder / "random_cal.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(program),
                            f"-Pkeesar_sar_random_cal_tb.K={repeats}",
                            f"-Pkeesar_sar_random_cal_tb.SEED={seed}",
                            f"-Pkeesar_sar_random_cal_tb.CALIBRATIONS={count}",
                            *[str(root() / source) for source in SOURCES]],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    ran = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    assert ran.returncode == 0, ran.stderr
    return ran.stdout


def calibrations(text, repeats):
    """Each calibration's decisions by frame, the logic's results and its codes."""
    decisions, results = {}, {}
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "decision":
            frame, _, decision = map(int, fields[1:])
            if frame == 0 and frame in results:
                decisions, results = {}, {}
            decisions.setdefault(frame, []).append(decision)
        elif fields[0] == "result":
            results[int(fields[1])] = int(fields[2])
        elif fields[0] == "codes":
            assert sorted(results) == list(range(4 * repeats)), "a calibration lost a frame"
            yield decisions, results, (int(fields[1]), int(fields[2]))
            decisions, results = {}, {}


def model_result(frame, decisions):
    """r of one frame from its nine decisions, as the model's frame forms it."""
    side, _ = calibration.ORDER[frame % 4]
    ups = [decision if side == "p" else 1 - decision for decision in decisions]
    moves = sum(2 * eighths if up else -2 * eighths
                for up, eighths in zip(ups, calibration.PROBE_EIGHTHS))
    return moves + (1 if ups[-1] else -1)


@pytest.mark.parametrize("repeats, seed", [(4, 1), (4, 7), (1, 3)])
def test_codes_follow_the_models_rule(tmp_path, repeats, seed):
    found = list(calibrations(simulate(tmp_path, repeats, seed, 200), repeats))
    assert len(found) == 200
    for decisions, results, codes in found:
        sums = {"p": 0, "n": 0}
        for frame in range(4 * repeats):
            assert len(decisions[frame]) == 9
            result = model_result(frame, decisions[frame])
            assert results[frame] == result
            side, polarity = calibration.ORDER[frame % 4]
            sums[side] += result if polarity < 0 else -result
        assert codes == calibration.codes(sums["p"], sums["n"], repeats)
    assert len({codes for _, _, codes in found}) > 20


def test_a_garbled_record_is_refused():
    text = "decision 0 3 1\nresult 0 5\ncodes 1 2\n"
    with pytest.raises(AssertionError):
        list(calibrations(text, 1))
