"""Operating-point margins of the OTA"""

import math
import os
import sys
from pathlib import Path

# Take the shared table reader from benches/, since signoff runs this script by its path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from points import PointsError, read_points as points_table  # noqa: E402

POINTS_FILE = "op_points.txt"
HEADER = ["point", "f0_hz", "iref_na", "gm_ns", "v_inp", "v_inn", "v_vdd", "v_vs"]
END_LINE = "done"


def read_points(path):
    """Return the rows of a complete points file as dictionaries of floats."""
    return [values for _, _, values in points_table(path, HEADER, END_LINE)]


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
