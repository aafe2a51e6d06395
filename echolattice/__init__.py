"""Layout primitives and audio-band analog blocks on open PDKs."""

from echolattice.kit import Kit, KitError

__all__ = ["Kit", "KitError"]
