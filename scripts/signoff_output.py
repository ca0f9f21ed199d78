"""What a `signoff sim` run left in its output folder."""

from pathlib import Path


def netlist_kinds(out):
    """Each cell's netlist in the run folder `out`: "schematic" or "extracted"."""
    kinds = {}
    for path in (Path(out) / "netlists").glob("*.spice"):
        cell, _, rest = path.name.partition(".")
        kinds[cell] = "schematic" if rest == "schematic.spice" else "extracted"
    return kinds
