"""Layout primitives"""

from echolattice.prim.guard import guard_ring, tap_strip
from echolattice.prim.pair import diff_pair, mirror
from echolattice.prim.patterns import PatternError

__all__ = ["PatternError", "diff_pair", "guard_ring", "mirror", "tap_strip"]
