"""Whole-converter cases near zero, kept apart from the levels so that a fault reruns only its own.

steps: production trim, then four levels 1 LSB apart from mid-bin near zero, each sign,
which must give consecutive codes.
trims: one mid-bin level of each sign with both trims at 0, then TRIMP = -8 alone, then
TRIMN = -8 alone; each trim alone must raise MAG by one.
"""

import argparse
import sys

from . import benchenv, converter
from .levels import consecutive_failures, trim_direction_failures
from .spice import run_folder
from .trimbench import ArrayBench

STEPS_UP = [0.5, 1.5, 2.5, 3.5]
STEPS_DOWN = [-3.5, -2.5, -1.5, -0.5]
TRIM_LEVEL = 10.5


def steps(setup, folder):
    code_p, code_n, _, _ = ArrayBench(setup, folder).trim()
    print(f"trim_p = {code_p}")
    print(f"trim_n = {code_n}")

    # one deck a sign, run side by side
    jobs = {"steps_up": [(x, code_p, code_n) for x in STEPS_UP],
            "steps_down": [(x, code_p, code_n) for x in STEPS_DOWN]}
    missed = 0
    for name, codes in converter.convert(setup, jobs, folder).items():
        values = [value for _, _, value in codes]
        for index, value in enumerate(values):
            print(f"{name}_{index}_code_lsb = {value}")
        missed += consecutive_failures(values)
    print(f"consecutive_failures = {missed}")


def trims(setup, folder):
    jobs = {f"trims_{label}": [(x, p, n) for p, n in ((0, 0), (-8, 0), (0, -8))]
            for label, x in (("positive", TRIM_LEVEL), ("negative", -TRIM_LEVEL))}
    failures = 0
    for name, codes in converter.convert(setup, jobs, folder).items():
        mags = [mag for _, mag, _ in codes]
        for index, mag in enumerate(mags):
            print(f"{name}_{index}_mag = {mag}")
        failures += trim_direction_failures(*mags)
    print(f"trim_direction_failures = {failures}")


def main():
    parser = argparse.ArgumentParser(description="whole-converter cases near zero")
    parser.add_argument("case", choices=["steps", "trims"])
    args = parser.parse_args()

    setup = benchenv.corner()
    {"steps": steps, "trims": trims}[args.case](setup, run_folder())
    return 0


if __name__ == "__main__":
    sys.exit(main())
