"""Layout primitives"""

from echolattice.prim.capacitors import mim_array
from echolattice.prim.guard import tap_strip
from echolattice.prim.patterns import PatternError
from echolattice.prim.placed import Primitive, PrimitiveError, assemble, diff_pair, guard_ring, mirror, set_device_root
from echolattice.prim.route import shielded_route

__all__ = ["PatternError", "Primitive", "PrimitiveError", "assemble", "diff_pair", "guard_ring", "mim_array", "mirror",
           "set_device_root", "shielded_route", "tap_strip"]
