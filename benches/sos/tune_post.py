"""Tuning range of the section"""

import math
import os
import sys
from pathlib import Path

# Take the shared table reader from benches/, since signoff runs this script by its path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from points import PointsError, read_points as points_table  # noqa: E402

POINTS_FILE = "tune_points.txt"
HEADER = ["point", "iref_na", "crossed", "f0_hz", "peak_db"]
END_LINE = "done"
PEAK_MIN_DB = 0.25
PEAK_MAX_DB = 2.25
F0_CENTRE_HZ = 1000.0
NO_RANGE_HZ = (1e9, 0.0)


def read_points(path):
    """Return the rows of a complete table as dictionaries, in order of rising bias."""
    points = []
    for number, line, point in points_table(path, HEADER, END_LINE):
        if point["iref_na"] <= 0 or point["crossed"] not in (0, 1) or point["crossed"] and point["f0_hz"] <= 0:
            raise PointsError(f"{path}:{number}: bias, crossing flag or f0 out of range in '{line}'")
        points.append(point)

    # Sort by bias, since the run is contiguous in bias and not in the order of the file
    points.sort(key=lambda point: point["iref_na"])
    for low, high in zip(points, points[1:]):
        if low["iref_na"] == high["iref_na"]:
            raise PointsError(f"{path} holds the bias {low['iref_na']:g} nA twice")
    return points


def qualifies(point):
    return point["crossed"] == 1 and PEAK_MIN_DB <= point["peak_db"] <= PEAK_MAX_DB


def tuning_range(points):
    """Lowest and highest f0 over the run of qualifying points around the point nearest 1 kHz."""
    crossing = [index for index, point in enumerate(points) if point["crossed"] == 1]
    if not crossing:
        return NO_RANGE_HZ
    centre = min(crossing, key=lambda index: abs(math.log(points[index]["f0_hz"] / F0_CENTRE_HZ)))
    if not qualifies(points[centre]):
        return NO_RANGE_HZ

    # Widen the run while its neighbours qualify
    first = last = centre
    while first > 0 and qualifies(points[first - 1]):
        first -= 1
    while last < len(points) - 1 and qualifies(points[last + 1]):
        last += 1
    frequencies = [point["f0_hz"] for point in points[first:last + 1]]
    return min(frequencies), max(frequencies)


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("tune_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        points = read_points(Path(run_dir) / POINTS_FILE)
    except PointsError as error:
        print(f"tune_post: {error}", file=sys.stderr)
        return 1
    f0_min, f0_max = tuning_range(points)
    print(f"tune_post: {len(points)} points read, peak row {PEAK_MIN_DB} dB to {PEAK_MAX_DB} dB", file=sys.stderr)
    print(f"f0_min_hz = {f0_min:.6g}")
    print(f"f0_max_hz = {f0_max:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
