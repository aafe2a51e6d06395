"""GDS file reading"""

from pathlib import Path

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"


class GdsError(ValueError):
    pass


def read_gds(path):
    """Read a GDS file into a new layout, refusing a missing, foreign or garbled file."""
    path = Path(path)
    if not path.is_file():
        raise GdsError(f"GDS file {path} does not exist")
    try:
        with open(path, "rb") as handle:
            head = handle.read(4)
    except OSError as error:
        raise GdsError(f"GDS file {path} cannot be read: {error}") from error
    if head != GDS_HEADER:
        raise GdsError(f"{path} is not a GDS stream (no HEADER record at its start)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GdsError(f"GDS file {path} is garbled: {error}") from error
    return layout
