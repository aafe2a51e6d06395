"""Points tables written by bench decks"""

import math


class PointsError(Exception):
    pass


def read_points(path, header, end_line="done"):
    """Return the rows of a complete points table as dictionaries of floats, in file order."""
    if not path.is_file():
        raise PointsError(f"{path} is missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].split() != header:
        raise PointsError(f"{path} does not start with the header {' '.join(header)}")
    if lines[-1] != end_line:
        raise PointsError(f"{path} does not end with '{end_line}', so the run stopped early")

    points = []
    for number, line in enumerate(lines[1:-1], start=2):
        fields = line.split()
        if len(fields) != len(header) or fields[0] != "point":
            raise PointsError(f"{path}:{number}: cannot read '{line}'")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise PointsError(f"{path}:{number}: cannot read '{line}'") from None
        if not all(math.isfinite(value) for value in values):
            raise PointsError(f"{path}:{number}: non-finite value in '{line}'")
        points.append((number, line, dict(zip(header[1:], values))))
    if not points:
        raise PointsError(f"{path} holds no points")
    return points
