#!/usr/bin/env python3
"""The datasheet's curves: model DNL, INL and spectrum from a recorded run, and the MSB step.

    python3 scripts/datasheet_plots.py RUN SETTLE_FOLDER

RUN is a sign-off record under runs/ holding model_CORNER.json, as the model bench wrote
them. SETTLE_FOLDER is the run folder of `signoff sim ... settle --corner ss_cold`, whose
deck is run again here to write the waveform.
"""

import json
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from keesar import model, modelbench, records  # noqa: E402

CORNERS = {"tt": "tt, 1.8 V, 27 C", "ss_cold": "ss, 1.6 V, -20 C", "ff_hot": "ff, 1.95 V, 85 C"}
SIZE = (6.4, 3.6)


def load(run):
    found = {}
    for corner in CORNERS:
        path = run / f"model_{corner}.json"
        if not path.is_file():
            raise SystemExit(f"missing {path}")
        saved = json.loads(path.read_text())
        found[corner] = (model.from_saved(saved["blocks"]), saved["trim_p"], saved["trim_n"])
    return found


def linearity(found, run, out):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], 4.8), sharex=True)
    codes = np.arange(1, 1023) - 511.5
    for corner, (blocks, code_p, code_n) in found.items():
        dnl, inl = modelbench.ramp_record(blocks, code_p, code_n)
        top.plot(codes, dnl, linewidth=0.7, label=CORNERS[corner])
        bottom.plot(codes, inl, linewidth=0.7, label=CORNERS[corner])
    top.set_ylabel("DNL (LSB)")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code value (LSB)")
    top.legend(fontsize=7, loc="upper right")
    top.set_title(f"Model, production trim, nominal arrays ({run.name})", fontsize=9)
    for axis in (top, bottom):
        axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def spectrum(found, run, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in ("ss_cold", "tt"):
        blocks, code_p, code_n = found[corner]
        values, frequency = modelbench.spectrum_record(blocks, code_p, code_n)
        sndr = records.sndr_db(values, modelbench.SPECTRUM_CYCLES)
        bins = np.arange(1, len(values) // 2 + 1) / len(values) * 1e3
        axis.plot(bins, records.spectrum_dbfs(values), linewidth=0.5,
                  label=f"{CORNERS[corner]}: SNDR {sndr:.1f} dB")
    axis.set_xlabel("frequency (kHz), 1 MS/s")
    axis.set_ylabel("dBFS")
    axis.set_ylim(-140, 5)
    axis.set_title(f"Model, {frequency / 1e3:.1f} kHz at {modelbench.SINE_AMPLITUDE_LSB:.0f} LSB, "
                   f"{modelbench.SPECTRUM_SAMPLES} samples ({run.name})", fontsize=9)
    axis.legend(fontsize=7, loc="lower left")
    axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def settling(folder, out):
    deck = (folder / "run.sp").read_text()
    marker = "\ntran 0.1n 360n\n"
    if marker not in deck:
        raise SystemExit(f"{folder / 'run.sp'} is not the settle deck this script knows")
    deck = deck.replace(marker, marker + "wrdata settle_wave.txt v(topp) v(topn)\n")
    (folder / "settle_wave.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "settle_wave.sp"], cwd=folder, check=True,
                   stdout=subprocess.DEVNULL)
    data = np.loadtxt(folder / "settle_wave.txt")
    time_ns, difference = data[:, 0] * 1e9, data[:, 1] - data[:, 3]
    lsb = 2.4 / 1024
    final = difference[np.searchsorted(time_ns, 350.1)]

    figure, (whole, close) = plt.subplots(1, 2, figsize=SIZE)
    whole.plot(time_ns, difference, linewidth=0.8)
    whole.set_xlim(90, 200)
    whole.set_xlabel("time (ns)")
    whole.set_ylabel("top plates, P - N (V)")
    whole.axvline(131.35, linestyle=":", linewidth=0.6)
    whole.axvline(162.6, linestyle="--", linewidth=0.6)
    close.plot(time_ns, (difference - final) / lsb, linewidth=0.8)
    close.set_xlim(100, 170)
    close.set_ylim(-1, 1)
    close.set_xlabel("time (ns)")
    close.set_ylabel("error against the settled step (LSB)")
    close.axvline(131.35, linestyle=":", linewidth=0.6, label="strobe, T/2")
    close.axvline(162.6, linestyle="--", linewidth=0.6, label="one clock")
    close.legend(fontsize=7)
    for axis in (whole, close):
        axis.grid(linewidth=0.3)
    figure.suptitle("MSB step at ss, 1.6 V, -20 C (extracted array)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def main():
    run, settle = Path(sys.argv[1]), Path(sys.argv[2])
    found = load(run)
    linearity(found, run, ROOT / "doc" / "keesar_dnl_inl.png")
    spectrum(found, run, ROOT / "doc" / "keesar_spectrum.png")
    settling(settle, ROOT / "doc" / "keesar_msb_settling.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
