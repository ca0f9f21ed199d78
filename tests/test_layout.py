import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build/extracted/keesar_cdac.spice"
DRAWN = ROOT / "build/layout/keesar_cdac.units"
MAP = ROOT / "build/layout/keesar_cdac.map"
SCHEMATIC = ROOT / "cells/keesar_cdac.spice"
MIM = "sky130_fd_pr__cap_mim_m3_1"


def read(path, how):
    if not path.exists():
        pytest.fail(f"{path.relative_to(ROOT)} is missing: {how}")
    return path.read_text()


def extracted():
    return read(EXTRACTED, "run `signoff extract signoff/keesar_cdac.toml keesar_cdac`")


def mim_lines(text):
    return [line for line in text.splitlines() if MIM in line and not line.startswith("*")]


def ports(text):
    return re.search(r"^\.subckt\s+keesar_cdac\s+(.*)$", text, re.M | re.I).group(1).split()


def drawn_units():
    counts = dict(line.split() for line in read(DRAWN, "run `make layout`").splitlines())
    return {name: int(count) for name, count in counts.items()}


def test_every_drawn_unit_is_one_extracted_device():
    drawn = sum(drawn_units().values())
    assert len(mim_lines(extracted())) == drawn


def test_schematic_lists_the_drawn_devices():
    assert len(mim_lines(SCHEMATIC.read_text())) == sum(drawn_units().values())


def test_no_device_is_multiplied():
    # A multiplied line draws one mismatch sample for all its copies.
    multiplied = [line for line in mim_lines(extracted()) if re.search(r"\b(m|mult)\s*=", line, re.I)]
    assert multiplied == []


def test_each_bit_has_its_units_and_top_plate_first():
    drawn = drawn_units()
    pairs = [tuple(line.split()[1:3]) for line in mim_lines(extracted())]
    for bit in range(9):
        assert pairs.count(("TOP", f"B{bit}")) == drawn[f"B{bit}"]
    for bit in range(4):
        assert pairs.count(("X", f"TB{bit}")) == drawn[f"TB{bit}"]
    assert pairs.count(("X", "TOP")) == drawn["CC"]
    assert pairs.count(("VCM", "VCM")) == drawn["dummy"]


def test_units_are_two_by_two_but_the_coupling_cap():
    sizes = [tuple(sorted(re.findall(r"\b[wl]=([\d.]+)", line))) for line in mim_lines(extracted())]
    odd = [size for size in sizes if size != ("2", "2")]
    assert len(odd) == drawn_units()["CC"]


def test_binary_bits_are_point_symmetric():
    # Rows of the map run from the top; the binary block is the 16 x 16 above the bottom ring.
    rows = [line.split() for line in read(MAP, "run `make layout`").splitlines()]
    block = [row[1:17] for row in rows[-17:-1]]
    turned = {"B1": "B0", "B0": "B1"}
    for row in range(16):
        for column in range(16):
            net = block[row][column]
            assert block[15 - row][15 - column] == turned.get(net, net), (row, column)


def test_ports_keep_the_schematic_order():
    assert ports(extracted()) == ports(SCHEMATIC.read_text())
