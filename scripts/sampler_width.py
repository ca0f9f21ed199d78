#!/usr/bin/env python3
"""Model SNDR at ss_cold with the sampler's track gates widened, on a copy of the project.

    python3 scripts/sampler_width.py FACTOR [FACTOR ...]

Each factor scales the width (and junction areas) of every track gate of keesar_sampler and of
its two SAMP drivers in a copy under build/sampler_width/, and runs the model bench there at
ss_cold. The committed sampler is not touched.
"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "sampler_width"
KEPT = ["cells", "benches", "keesar", "signoff", "rtl", "tests", "Makefile", "mk", "scripts"]
TRACK = re.compile(r"^(XM[np]\d|XMsa[12][np]) ")


def widened(text, factor):
    lines = []
    for line in text.splitlines():
        if TRACK.match(line):
            line = re.sub(r"\b(W|ad|as)=([0-9.]+)", lambda m: f"{m.group(1)}={float(m.group(2)) * factor:g}", line)
            # perimeters are 2 W + 0.58 for these gates
            line = re.sub(r"\b(pd|ps)=([0-9.]+)",
                          lambda m: f"{m.group(1)}={(float(m.group(2)) - 0.58) * factor + 0.58:g}", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def main():
    for factor in map(float, sys.argv[1:]):
        copy = OUT / f"x{factor:g}"
        shutil.rmtree(copy, ignore_errors=True)
        copy.mkdir(parents=True)
        for name in KEPT:
            source = ROOT / name
            (shutil.copytree if source.is_dir() else shutil.copy)(source, copy / name)
        (copy / "build").mkdir()
        for built in ("logic", "layout"):
            shutil.copytree(ROOT / "build" / built, copy / "build" / built)
        sampler = copy / "cells" / "keesar_sampler.spice"
        sampler.write_text(widened(sampler.read_text(), factor))
        print(f"x{factor:g}: signoff sim signoff/keesar.toml model --corner ss_cold", flush=True)
        subprocess.run(["signoff", "sim", "signoff/keesar.toml", "model", "--corner", "ss_cold",
                        "--out", "build/model_ss_cold"], cwd=copy, check=False)
    return 0


if __name__ == "__main__":
    sys.exit(main())
