"""Operating-point margins of the OTA"""

import math
import os
import sys
from pathlib import Path

POINTS_FILE = "op_points.txt"
HEADER = ["point", "f0_hz", "iref_na", "gm_ns", "v_inp", "v_inn", "v_vdd", "v_vs"]
END_LINE = "done"


class PointsError(Exception):
    pass


def read_points(path):
    """Return the rows of a complete points file as dictionaries of floats."""
    if not path.is_file():
        raise PointsError(f"{path} is missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].split() != HEADER:
        raise PointsError(f"{path} does not start with the header {' '.join(HEADER)}")
    if lines[-1] != END_LINE:
        raise PointsError(f"{path} does not end with '{END_LINE}', so the run stopped early")

    points = []
    for number, line in enumerate(lines[1:-1], start=2):
        fields = line.split()
        if len(fields) != len(HEADER) or fields[0] != "point":
            raise PointsError(f"{path}:{number}: cannot read '{line}'")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise PointsError(f"{path}:{number}: cannot read '{line}'") from None
        if not all(math.isfinite(value) for value in values):
            raise PointsError(f"{path}:{number}: non-finite value in '{line}'")
        points.append(dict(zip(HEADER[1:], values)))
    if not points:
        raise PointsError(f"{path} holds no points")
    return points


def margins(points):
    """Return the point of largest forward bias and the point of least headroom."""
    for point in points:
        point["fwd_bias"] = point["v_vs"] - min(point["v_inp"], point["v_inn"])
        point["headroom"] = point["v_vdd"] - point["v_vs"]
    worst_bias = max(points, key=lambda point: point["fwd_bias"])
    worst_headroom = min(points, key=lambda point: point["headroom"])
    return worst_bias, worst_headroom


def report(worst_bias, worst_headroom):
    lines = [
        f"fwd_bias_max_v = {worst_bias['fwd_bias']:.6g}",
        f"fwd_bias_f0_hz = {worst_bias['f0_hz']:.6g}",
        f"fwd_bias_iref_na = {worst_bias['iref_na']:.6g}",
        f"fwd_bias_vin_v = {worst_bias['v_inp']:.6g}",
        f"headroom_min_v = {worst_headroom['headroom']:.6g}",
        f"headroom_f0_hz = {worst_headroom['f0_hz']:.6g}",
        f"headroom_iref_na = {worst_headroom['iref_na']:.6g}",
        f"headroom_vin_v = {worst_headroom['v_inp']:.6g}",
    ]
    return "\n".join(lines)


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("op_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        points = read_points(Path(run_dir) / POINTS_FILE)
    except PointsError as error:
        print(f"op_post: {error}", file=sys.stderr)
        return 1
    print(f"op_post: {len(points)} points read", file=sys.stderr)
    print(report(*margins(points)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
