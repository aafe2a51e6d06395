"""Blocks built from the primitives"""

from echolattice.blocks.sos_lowpass import Section, SectionError, sos_lowpass

__all__ = ["Section", "SectionError", "sos_lowpass"]
