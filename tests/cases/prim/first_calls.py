"""The library's first calls, as a new user writes them"""

from echolattice import Kit, prim, blocks

kit = Kit("sky130A")
pair = prim.diff_pair(kit, w=4, l=4, fingers=4, pattern="ABBA", dummies=1)
mir = prim.mirror(kit, ratio=(1, 2), l=8, dummies=1)
ring = prim.guard_ring(kit, around=[pair, mir], kind="psub")
