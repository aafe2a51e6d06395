"""Primitive demonstration cell"""

from pathlib import Path

from echolattice import prim

NAME = "prim_demo"


def build(kit, root="build"):
    """Draw a pair and a mirror in one p-substrate ring, with every port on a pin, and write GDS and netlist."""
    prim.set_device_root(Path(root) / "devices")

    # Draw the primitives as a user calls them
    pair = prim.diff_pair(kit, w=4, l=4, fingers=4, pattern="ABBA", dummies=1)
    mir = prim.mirror(kit, ratio=(1, 2), l=8, dummies=1)
    ring = prim.guard_ring(kit, around=[pair, mir], kind="psub")

    # Raise their ports to pins
    cell = prim.assemble(kit, [pair, mir, ring], name=NAME)
    gds, netlist = cell.write(Path(root) / kit.name / NAME)
    return gds, netlist, cell
