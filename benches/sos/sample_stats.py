"""Mean and sigma of a figure over mismatch samples"""

import math
import re
import statistics
import sys
from pathlib import Path

FIGURE = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
USAGE = "usage: sample_stats.py SAMPLES_FOLDER FIGURE COUNT"


class SampleError(Exception):
    pass


def sample_value(log, name):
    """The one value that a sample's log prints for the figure."""
    if not log.is_file():
        raise SampleError(f"{log} is missing")
    lines = [line.strip() for line in log.read_text(errors="replace").splitlines()
             if re.match(rf"\s*{name}\s*=", line)]
    if len(lines) != 1:
        raise SampleError(f"{log} prints {len(lines)} lines of {name}, expected one")
    match = re.fullmatch(rf"{name}\s*=\s*({FIGURE})", lines[0])
    if match is None or not math.isfinite(float(match.group(1))):
        raise SampleError(f"{log}: cannot read '{lines[0]}'")
    return float(match.group(1))


def read_samples(folder, name, count):
    """Values by sample number from signoff's folders NAME_sample_N, which must number exactly count."""
    folder = Path(folder)
    if not folder.is_dir():
        raise SampleError(f"{folder} is missing")
    samples = {}
    for path in folder.iterdir():
        match = re.fullmatch(r"\w+_sample_(\d+)", path.name)
        if match and path.is_dir():
            samples[int(match.group(1))] = sample_value(path / "run.log", name)
    if sorted(samples) != list(range(1, count + 1)):
        raise SampleError(f"{folder} holds {len(samples)} samples, expected samples 1 to {count}")
    return samples


def summary(values):
    """Mean and sigma as signoff takes them, sigma with n - 1, and the extremes."""
    values = list(values)
    if len(values) < 2:
        raise SampleError(f"{len(values)} samples give no sigma")
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    return {"mean": mean, "sigma": sigma, "low": min(values), "high": max(values),
            "minus_3sigma": mean - 3 * sigma, "plus_3sigma": mean + 3 * sigma}


def main(argv):
    if len(argv) != 3 or not re.fullmatch(r"\w+", argv[1]) or not argv[2].isdigit():
        print(USAGE, file=sys.stderr)
        return 2
    folder, name, count = argv[0], argv[1], int(argv[2])
    try:
        samples = read_samples(folder, name, count)
        figures = summary(samples.values())
    except SampleError as error:
        print(f"sample_stats: {error}", file=sys.stderr)
        return 1

    # Print the sample numbers of the extremes, so that their logs can be read
    lowest = min(samples, key=samples.get)
    highest = max(samples, key=samples.get)
    print(f"sample_stats: {name} over {count} samples in {folder}")
    print(f"{name}_mean = {figures['mean']:.6g}")
    print(f"{name}_sigma = {figures['sigma']:.6g}")
    print(f"{name}_low = {figures['low']:.6g} (sample {lowest})")
    print(f"{name}_high = {figures['high']:.6g} (sample {highest})")
    print(f"{name}_minus_3sigma = {figures['minus_3sigma']:.6g}")
    print(f"{name}_plus_3sigma = {figures['plus_3sigma']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
