"""The cosimulated logic loads from a run folder whose path has capitals, and a deck whose
program is missing stops with a clear message."""

import importlib.util

import pytest

from keesar import converter
from keesar.spice import SimulationError, logic_build, run_batch, root

LOGIC_SPICE = root() / "scripts" / "logic_spice.py"


def ports():
    spec = importlib.util.spec_from_file_location("logic_spice", LOGIC_SPICE)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.INPUTS, module.CONTROLS + module.CODE


def logic_deck(model_lines):
    """keesar_sar alone in d_cosim for 1 us: reset, then EN high; SAMP is read back."""
    inputs, outputs = ports()
    driven = {"CLK": "clk", "RST_N": "rst_n", "EN": "en"}
    pins = " ".join(driven.get(name, "zero") for name in inputs)
    return "\n".join([
        "* KEESAR logic alone in d_cosim",
        *model_lines,
        "Vclk clk 0 PULSE(0 1.8 10n 0.2n 0.2n 31.05n 62.5n)",
        "Vrst rst_n 0 PWL(0 0 40n 0 40.2n 1.8)",
        "Ven en 0 1.8",
        "Vzero zero 0 0",
        f"Ainputs [{pins}] [{' '.join('in_' + name for name in inputs)}] to_logic",
        ".model to_logic adc_bridge in_low=0.9 in_high=0.9",
        f"Asar [{' '.join('in_' + name for name in inputs)}] "
        f"[{' '.join('out_' + name for name in outputs)}] keesar_sar_cosim",
        "Aback [out_SAMP] [samp] to_level",
        ".model to_level dac_bridge out_low=0 out_high=1.8",
        ".control",
        "tran 1n 1000n",
        "meas tran samp_high max v(samp)",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


@pytest.fixture
def capital_folder(tmp_path):
    if not (logic_build() / converter.COSIM_PROGRAM).is_file():
        pytest.fail("build/logic has no cosimulated program: run make logic first")
    folder = tmp_path / "KeesarCheckout" / "Run"
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    return folder


def test_logic_runs_from_a_folder_with_capitals(capital_folder):
    model = [line for line in converter.logic_lines("cosim") if line.startswith(".model")]
    output = run_batch(logic_deck(model), "logic_alone", capital_folder)
    samp = [line for line in output.splitlines() if line.strip().startswith("samp_high")]
    assert samp, output[-2000:]
    assert float(samp[0].split("=")[1].split()[0]) > 1.7


def test_missing_program_stops_the_deck(capital_folder):
    model = ['.model keesar_sar_cosim d_cosim simulation="ivlng" sim_args=["absent.vvp"] delay=10p']
    with pytest.raises(SimulationError, match="cosimulated logic did not load"):
        run_batch(logic_deck(model), "logic_missing", capital_folder)
