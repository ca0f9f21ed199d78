"""Power bench: the whole converter at 1 MS/s with the logic as transistors.

Cosimulated logic draws no current, so this bench runs the synthesised logic
as sky130_fd_sc_hd transistors on a supply of its own, at the same voltage.
"""

import math
import sys

from . import benchenv, converter
from .spice import run_folder, run_batch
from .figures import read_figures

CONVERSIONS = 3
AMPLITUDE_LSB = 256
# cycles of the sine over the conversions, so the codes spread over mid-scale
SINE_TURNS = 0.9


def main():
    setup = benchenv.corner()
    folder = run_folder()

    inputs = [AMPLITUDE_LSB * math.sin(2 * math.pi * SINE_TURNS * k / CONVERSIONS)
              for k in range(CONVERSIONS)]
    # average over whole conversions after the first, which starts from reset
    begin = converter.start_ns(1)
    end = converter.start_ns(CONVERSIONS - 1) + converter.CYCLES * converter.PERIOD_NS
    measures = [
        f"meas tran i_vdd_avg avg i(Vvdd) from={begin:.3f}n to={end:.3f}n",
        f"meas tran i_vref_avg avg i(Vvref_pin) from={begin:.3f}n to={end:.3f}n",
        f"meas tran i_vcm_avg avg i(Vvcm_pin) from={begin:.3f}n to={end:.3f}n",
        f"meas tran i_logic_avg avg i(Vvdd_logic) from={begin:.3f}n to={end:.3f}n",
    ]
    text = converter.deck(setup, [(x, 0, 0) for x in inputs], variant="transistors",
                          split_logic_supply=True, title="power", stop=end, measures=measures,
                          saves=["i(Vvdd)", "i(Vvref_pin)", "i(Vvcm_pin)", "i(Vvdd_logic)"])
    output = run_batch(text, "power", folder)

    figures = read_figures(output, ["i_vdd_avg", "i_vref_avg", "i_vcm_avg", "i_logic_avg"])
    # A source delivering current reads negative in ngspice. The pin ammeters carry the
    # current from the decoupled node into the macro, so they read positive.
    i_vdd = -figures["i_vdd_avg"] * 1e6
    i_vref = figures["i_vref_avg"] * 1e6
    i_vcm = figures["i_vcm_avg"] * 1e6
    i_logic = -figures["i_logic_avg"] * 1e6
    print(f"i_vdd_ua = {i_vdd:.3f}")
    print(f"i_vref_ua = {i_vref:.3f}")
    print(f"i_vcm_ua = {i_vcm:.3f}")
    print(f"i_logic_ua = {i_logic:.3f}")
    print(f"current_ua = {i_vdd + i_logic + i_vref:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
