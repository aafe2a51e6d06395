"""Bias ratio and ring-down of the section"""

import math
import os
import statistics
import sys
from pathlib import Path

# Take the shared table reader from benches/, since signoff runs this script by its path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from points import PointsError, read_points as points_table  # noqa: E402

POINTS_FILE = "ratio_points.txt"
HEADER = ["point", "end_hz", "trimmed", "ratio", "safe", "crossed", "f0_hz", "q", "peak_db"]
END_LINE = "done"
ENDS = {100: "100hz", 10000: "10khz"}
RING_FILES = {label: f"ring_{label}.txt" for label in ENDS.values()}
RING_HEADER = ["time", "v(vout)"]
PEAK_LIMIT_DB = 6.0
FIRST_PERIOD = 1
LAST_PERIOD = 10
MIN_WINDOW_SAMPLES = 20
VOLTAGE_TOLERANCE_V = 1e-6
FAILED_PEAK_DB = 99.0
FAILED_RATIO = 0.0
FAILED_DECAY = 99.0


class RingError(Exception):
    pass


# Points table

def read_points(path):
    """Return {end label: points in order of rising ratio} from a complete table holding both ends."""
    ends = {label: [] for label in ENDS.values()}
    for number, line, point in points_table(path, HEADER, END_LINE):
        flags = [point[name] for name in ("trimmed", "safe", "crossed")]
        if point["end_hz"] not in ENDS or any(flag not in (0, 1) for flag in flags):
            raise PointsError(f"{path}:{number}: end or flag out of range in '{line}'")
        if point["ratio"] <= 0 or point["f0_hz"] < 0 or point["crossed"] and point["f0_hz"] == 0:
            raise PointsError(f"{path}:{number}: ratio or f0 out of range in '{line}'")
        ends[ENDS[point["end_hz"]]].append(point)

    # Check that both ends ran the same ratios, each once, with one safe ratio and equal bias among them
    lists = {}
    for label, points in ends.items():
        points.sort(key=lambda point: point["ratio"])
        ratios = [point["ratio"] for point in points]
        if not ratios:
            raise PointsError(f"{path} holds no points at the {label} end")
        if len(set(ratios)) != len(ratios):
            raise PointsError(f"{path} holds a ratio twice at the {label} end")
        if 1.0 not in ratios:
            raise PointsError(f"{path} holds no point at equal bias at the {label} end")
        if sum(point["safe"] for point in points) != 1:
            raise PointsError(f"{path} marks {sum(point['safe'] for point in points):g} safe ratios at the {label} end, expected one")
        if len({point["trimmed"] for point in points}) != 1:
            raise PointsError(f"{path} mixes trimmed and untrimmed points at the {label} end")
        lists[label] = ratios
    first, second = lists.values()
    if first != second:
        raise PointsError(f"{path} holds different ratios at the two ends")
    return ends


def damped(point):
    """A point whose phase falls through -90 degrees with a positive slope Q, so its poles may lie in the left half."""
    return point["crossed"] == 1 and point["q"] > 0


def ratio_6db(points):
    """The first ratio from equal bias upward at which the peak reaches the limit, and a note on how it was found."""
    before = None
    for point in points:
        if point["ratio"] < 1:
            continue
        if not damped(point):
            return point["ratio"], f"no damped crossing at ratio {point['ratio']:g}, taken as the limit"
        if point["peak_db"] >= PEAK_LIMIT_DB:
            if before is None:
                return point["ratio"], "the peak is past the limit at equal bias"
            share = (PEAK_LIMIT_DB - before["peak_db"]) / (point["peak_db"] - before["peak_db"])
            ratio = before["ratio"] + share * (point["ratio"] - before["ratio"])
            return ratio, f"interpolated between ratios {before['ratio']:g} and {point['ratio']:g}"
        before = point
    return points[-1]["ratio"], f"the peak stays under {PEAK_LIMIT_DB:g} dB up to the last ratio {points[-1]['ratio']:g}"


def safe_peak(points):
    point = next(point for point in points if point["safe"] == 1)
    return point["peak_db"] if damped(point) else FAILED_PEAK_DB


# Ring-down waveform

def read_waveform(path):
    """Return the times and voltages of a complete wrdata file, times strictly rising."""
    if not path.is_file():
        raise RingError(f"{path} is missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].split() != RING_HEADER:
        raise RingError(f"{path} does not start with the header {' '.join(RING_HEADER)}")
    if lines[-1] != END_LINE:
        raise RingError(f"{path} does not end with '{END_LINE}', so the run stopped early")

    times, values = [], []
    for number, line in enumerate(lines[1:-1], start=2):
        fields = line.split()
        try:
            time, value = (float(field) for field in fields)
        except ValueError:
            raise RingError(f"{path}:{number}: cannot read '{line}'") from None
        if not (math.isfinite(time) and math.isfinite(value)):
            raise RingError(f"{path}:{number}: non-finite value in '{line}'")
        if times and time <= times[-1]:
            raise RingError(f"{path}:{number}: time does not rise in '{line}'")
        times.append(time)
        values.append(value)
    if len(times) < 2:
        raise RingError(f"{path} holds fewer than two samples")
    return times, values


def crossings(times, values, level):
    """Interpolated times at which the waveform passes through LEVEL, in either direction."""
    found = []
    for i in range(1, len(times)):
        low, high = values[i - 1] - level, values[i] - level
        if (low < 0) != (high < 0):
            found.append(times[i - 1] + low * (times[i] - times[i - 1]) / (low - high))
    return found


def period(times, values, level):
    """The time from the first to the third crossing of LEVEL, where the ringing is largest."""
    found = crossings(times, values, level)
    if len(found) < 3:
        raise RingError(f"the waveform crosses its final value {len(found)} times, too few for one ringing period")
    return found[2] - found[0]


def value_at(times, values, time):
    i = next(i for i in range(1, len(times)) if times[i] >= time)
    share = (time - times[i - 1]) / (times[i] - times[i - 1])
    return values[i - 1] + share * (values[i] - values[i - 1])


def mean_over_last(times, values, span):
    """The time-weighted mean over the last SPAN of the record."""
    start = times[-1] - span
    kept = [(start, value_at(times, values, start))]
    kept += [(time, value) for time, value in zip(times, values) if time > start]
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(kept, kept[1:]))
    return area / span


def largest_deviation(times, values, final, start, stop):
    window = [abs(value - final) for time, value in zip(times, values) if start <= time <= stop]
    if len(window) < MIN_WINDOW_SAMPLES:
        raise RingError(f"{len(window)} samples from {start:.6g} s to {stop:.6g} s, fewer than {MIN_WINDOW_SAMPLES}")
    return max(window)


def ring_decay(times, values):
    """Largest deviation from the final value over the tenth ringing period after the step over that of the first.

    The step is at the first sample. The final value is the mean over the last whole ringing period, found
    twice: first about the median of the second half of the record, then about that mean.
    """
    middle = times[0] + (times[-1] - times[0]) / 2
    final = statistics.median(value for time, value in zip(times, values) if time >= middle)
    for _ in range(2):
        ring = period(times, values, final)
        if times[-1] - times[0] < (LAST_PERIOD + 1) * ring:
            raise RingError(f"the record holds {(times[-1] - times[0]) / ring:.3g} ringing periods, "
                            f"fewer than the {LAST_PERIOD + 1} needed")
        final = mean_over_last(times, values, ring)

    # Compare the first and the tenth period after the step
    start = times[0]
    first = largest_deviation(times, values, final, start + (FIRST_PERIOD - 1) * ring, start + FIRST_PERIOD * ring)
    last = largest_deviation(times, values, final, start + (LAST_PERIOD - 1) * ring, start + LAST_PERIOD * ring)
    if first <= 0:
        raise RingError("the waveform does not move from its final value over the first period")

    # Take no deviation below ngspice's default voltage tolerance, since the simulator does not resolve it
    if last < VOLTAGE_TOLERANCE_V:
        print(f"ratio_post: the tenth period stays within {last:.3g} V of the final value, so it is taken as "
              f"{VOLTAGE_TOLERANCE_V:g} V, the voltage tolerance", file=sys.stderr)
        last = VOLTAGE_TOLERANCE_V
    return last / first, ring, final


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("ratio_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    run_dir = Path(run_dir)
    try:
        ends = read_points(run_dir / POINTS_FILE)

        # Read the waveform of each trimmed end, since an untrimmed one fails its figures anyway
        rings = {label: ring_decay(*read_waveform(run_dir / RING_FILES[label]))
                 for label, points in ends.items() if points[0]["trimmed"] == 1}
    except (PointsError, RingError) as error:
        print(f"ratio_post: {error}", file=sys.stderr)
        return 1

    # Report each end, with failing figures where its trim failed
    figures = {}
    for label, points in ends.items():
        print(f"ratio_post: {label} end, ratio, q, peak dB", file=sys.stderr)
        for point in points:
            print(f"  {point['ratio']:<6g} {point['q']:<9.4g} {point['peak_db']:.3f}", file=sys.stderr)
        if label in rings:
            decay, ring, final = rings[label]
            print(f"ratio_post: {label} end rings with a period of {ring:.5g} s about {final:.6g} V", file=sys.stderr)
            figures[f"ratio_6db_{label}"], note = ratio_6db(points)
            print(f"ratio_post: {label} end, ratio_6db {note}", file=sys.stderr)
            figures[f"peak_safe_{label}_db"] = safe_peak(points)
            figures[f"ring_decay_{label}"] = decay
        else:
            print(f"ratio_post: the {label} end did not trim, so its figures are set to fail", file=sys.stderr)
            figures[f"ratio_6db_{label}"] = FAILED_RATIO
            figures[f"peak_safe_{label}_db"] = FAILED_PEAK_DB
            figures[f"ring_decay_{label}"] = FAILED_DECAY

    # Take the worse end of each figure
    labels = list(ENDS.values())
    figures["ratio_6db"] = min(figures[f"ratio_6db_{label}"] for label in labels)
    figures["peak_safe_db"] = max(figures[f"peak_safe_{label}_db"] for label in labels)
    figures["ring_decay"] = max(figures[f"ring_decay_{label}"] for label in labels)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
