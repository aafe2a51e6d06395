"""Layout primitives"""

from echolattice.prim.capacitors import mim_array
from echolattice.prim.guard import guard_ring, tap_strip
from echolattice.prim.pair import diff_pair, mirror
from echolattice.prim.patterns import PatternError
from echolattice.prim.route import shielded_route

__all__ = ["PatternError", "diff_pair", "guard_ring", "mim_array", "mirror", "shielded_route", "tap_strip"]
