"""Convert bench: production trim, then six static levels through the whole converter."""

import sys

from . import benchenv, converter
from .levels import endpoint_fit
from .spice import run_folder
from .trimbench import ArrayBench

LEVELS = [-479.5, -288.5, -94.5, 94.5, 288.5, 479.5]
# the six levels in two decks run side by side
DECKS = {"levels_low": LEVELS[:3], "levels_high": LEVELS[3:]}


def main():
    setup = benchenv.corner()
    folder = run_folder()

    code_p, code_n, _, _ = ArrayBench(setup, folder).trim()

    jobs = {name: [(x, code_p, code_n) for x in levels] for name, levels in DECKS.items()}
    results = converter.convert(setup, jobs, folder)
    codes = [code for name in DECKS for code in results[name]]

    print(f"trim_p = {code_p}")
    print(f"trim_n = {code_n}")
    for index, (x, (sign, mag, value)) in enumerate(zip(LEVELS, codes)):
        print(f"level_{index}_input_lsb = {x}")
        print(f"level_{index}_code_lsb = {value}")

    error, offset, gain_pct = endpoint_fit(LEVELS, [value for _, _, value in codes])
    print(f"offset_lsb = {offset:.4f}")
    print(f"gain_error_pct = {gain_pct:.4f}")
    print(f"error_lsb = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
