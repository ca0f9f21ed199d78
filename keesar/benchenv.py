"""What signoff gives a command bench: corner, paths and the run folder."""

import os
from pathlib import Path

from .spice import root


class BenchSetupError(RuntimeError):
    """The bench was started without what it needs."""


def corner():
    """The corner's name, supply, temperature, references and the two files signoff writes."""
    needed = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VREF", "SIGNOFF_VCM",
              "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise BenchSetupError("not started by signoff: " + ", ".join(missing) + " unset")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise BenchSetupError(f"{name} names a missing file: {os.environ[name]}")
    return {
        "name": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "vref": float(os.environ["SIGNOFF_VREF"]),
        "vcm": float(os.environ["SIGNOFF_VCM"]),
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "seed": os.environ.get("SIGNOFF_SEED", ""),
    }


def board_supplies():
    """VDD, and VREF and VCM as the board gives them: 10 ohm of trace to 100 nF of decoupling.

    Vvref_pin and Vvcm_pin read the current at the macro's pins, after the decoupling.
    """
    return ["* supplies, and the reference pins through the board",
            "Vvdd vdd 0 {vdd}",
            "Vvref vref_board 0 {vref}",
            "Rvref vref_board vref_decoupled 10",
            "Cvref vref_decoupled 0 100n",
            "Vvref_pin vref_decoupled vref 0",
            "Vvcm vcm_board 0 {vcm}",
            "Rvcm vcm_board vcm_decoupled 10",
            "Cvcm vcm_decoupled 0 100n",
            "Vvcm_pin vcm_decoupled vcm 0"]


def cell_file(name):
    path = root() / "cells" / f"{name}.spice"
    if not path.is_file():
        raise BenchSetupError(f"missing cell file {path}")
    return path
