"""Abstract views of the blocks"""

from echolattice.views.lef import Abstract, LefError, add_obstructions, read_block, read_lef, uncovered_metal, write_lef

__all__ = ["Abstract", "LefError", "add_obstructions", "read_block", "read_lef", "uncovered_metal", "write_lef"]
