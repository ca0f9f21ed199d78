"""Convert bench: production trim, then six static levels through the whole converter.

At the typical corner it also converts four levels 1 LSB apart of each sign,
which must give consecutive codes, and one mid-bin level of each sign with
TRIMP = -8 and then TRIMN = -8 alone, each of which must raise MAG by one.
"""

import sys

from . import benchenv, converter
from .levels import consecutive_failures, endpoint_fit, trim_direction_failures
from .spice import run_folder, start_batches
from .trimbench import FIND_TEMP, FIND_VDD, ArrayBench
from .trim import production_trim

LEVELS = [-479.5, -288.5, -94.5, 94.5, 288.5, 479.5]
STEPS_UP = [0.5, 1.5, 2.5, 3.5]
STEPS_DOWN = [-3.5, -2.5, -1.5, -0.5]
TRIM_LEVEL = 10.5
CASE_CORNER = "tt"


def main():
    setup = benchenv.corner()
    folder = run_folder()

    array = ArrayBench(setup, folder)
    code_p, code_n, _, _ = production_trim(lambda p, n: array.measure(p, n, FIND_TEMP, FIND_VDD))

    jobs = {"levels": [(x, code_p, code_n) for x in LEVELS]}
    if setup["name"] == CASE_CORNER:
        jobs["steps"] = [(x, code_p, code_n) for x in STEPS_UP + STEPS_DOWN]
        jobs["trims"] = [(x, p, n) for x in (TRIM_LEVEL, -TRIM_LEVEL)
                         for p, n in ((0, 0), (-8, 0), (0, -8))]

    decks = [(name, converter.deck(setup, conversions, title=name))
             for name, conversions in jobs.items()]
    outputs = start_batches(decks, folder)
    codes = {name: converter.read_codes(outputs[name], len(jobs[name]), setup["vdd"])
             for name in jobs}

    print(f"trim_p = {code_p}")
    print(f"trim_n = {code_n}")
    for index, (x, (sign, mag, value)) in enumerate(zip(LEVELS, codes["levels"])):
        print(f"level_{index}_input_lsb = {x}")
        print(f"level_{index}_code_lsb = {value}")

    error, offset, gain_pct = endpoint_fit(LEVELS, [value for _, _, value in codes["levels"]])
    print(f"offset_lsb = {offset:.4f}")
    print(f"gain_error_pct = {gain_pct:.4f}")
    print(f"error_lsb = {error:.4f}")

    if "steps" in codes:
        values = [value for _, _, value in codes["steps"]]
        for index, value in enumerate(values):
            print(f"step_{index}_code_lsb = {value}")
        missed = consecutive_failures(values[:4]) + consecutive_failures(values[4:])
        print(f"consecutive_failures = {missed}")

        mags = [mag for _, mag, _ in codes["trims"]]
        for index, mag in enumerate(mags):
            print(f"trim_case_{index}_mag = {mag}")
        print(f"trim_direction_failures = {trim_direction_failures(*mags[:3]) + trim_direction_failures(*mags[3:])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
