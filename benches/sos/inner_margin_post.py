"""Source-well margin at the section's inner nodes"""

import math
import os
import sys
from pathlib import Path

TARGETS = {1000: "1khz", 10000: "10khz"}
WAVE_FILES = {label: f"inner_{label}.txt" for label in TARGETS.values()}
END_LINE = "done"
SETTLE_CYCLES = 8
CYCLE_POINTS = 1000
FAILED_BIAS_V = 99.0

# Allow the kept cycle twice the trim's tolerance of 0.5 % about the target's period, since the tone runs at the
# trimmed f0 and not at the target
PERIOD_TOLERANCE = 0.01

# Probes in the order the deck writes them, each OTA's source with its two wells
TIME = "time"
VS_OTA1 = "v(xdut.x1.vs)"
VIN = "v(vin)"
VOUT = "v(vout)"
VS_OTA2 = "v(xdut.x2.vs)"
V1 = "v(xdut.v1)"
PROBES = [VS_OTA1, VIN, VOUT, VS_OTA2, V1]
OTAS = {1: (VS_OTA1, VIN, VOUT), 2: (VS_OTA2, V1, VOUT)}

# Take no cycle of fewer points. At 100 points a sine's largest sample lies within 0.05 % of its amplitude
# under its peak, and the deck writes CYCLE_POINTS.
MIN_POINTS = 100


class WaveError(Exception):
    pass


def column_name(name):
    """The schematic spelling of a column, since signoff renames xdut.x1.vs to xdut.x1_vs in an extracted cell."""
    name = name.lower()
    for instance in ("x1", "x2"):
        name = name.replace(f"(xdut.{instance}_", f"(xdut.{instance}.")
    return name


def read_wave(path, target_hz):
    """Return {column: values} of one complete settled cycle written by wrdata, times strictly rising."""
    if not path.is_file():
        raise WaveError(f"{path} is missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise WaveError(f"{path} is empty")

    # Check the header's columns
    header = [column_name(name) for name in lines[0].split()]
    expected = [TIME, *PROBES]
    missing = [name for name in expected if name not in header]
    if missing:
        raise WaveError(f"{path} has no column {', '.join(missing)} in its header '{lines[0]}'")
    if sorted(header) != sorted(expected):
        raise WaveError(f"{path} has the header '{lines[0]}', expected the columns {' '.join(expected)} once each")
    if lines[-1] != END_LINE:
        raise WaveError(f"{path} does not end with '{END_LINE}', so the run stopped early")

    # Read the rows
    columns = {name: [] for name in header}
    for number, line in enumerate(lines[1:-1], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise WaveError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}, in '{line}'")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveError(f"{path}:{number}: cannot read '{line}'") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveError(f"{path}:{number}: non-finite value in '{line}'")
        times = columns[TIME]
        if times and values[header.index(TIME)] <= times[-1]:
            raise WaveError(f"{path}:{number}: time does not rise in '{line}'")
        for name, value in zip(header, values):
            columns[name].append(value)

    # Check that the rows cover one settled cycle of the target
    times = columns[TIME]
    if len(times) < MIN_POINTS:
        raise WaveError(f"{path} holds {len(times)} points, fewer than {MIN_POINTS}")
    cycles = (times[-1] - times[0]) * target_hz
    if abs(cycles - 1) > PERIOD_TOLERANCE:
        raise WaveError(f"{path} spans {cycles:.4g} cycles of {target_hz:g} Hz, expected one")
    if times[0] * target_hz < SETTLE_CYCLES * (1 - PERIOD_TOLERANCE):
        raise WaveError(f"{path} starts at {times[0]:.6g} s, within the first {SETTLE_CYCLES} cycles of {target_hz:g} Hz")
    return columns


def forward_bias(columns, ota):
    """The largest v(VS) - min(well A, well B) over the cycle, with its time and the lower well there."""
    source, well_a, well_b = OTAS[ota]
    biases = [vs - min(a, b) for vs, a, b in zip(columns[source], columns[well_a], columns[well_b])]
    k = max(range(len(biases)), key=biases.__getitem__)
    lower = well_a if columns[well_a][k] <= columns[well_b][k] else well_b
    return biases[k], columns[TIME][k], lower


def swing(values):
    return max(values) - min(values)


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("inner_margin_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        waves = {label: read_wave(Path(run_dir) / WAVE_FILES[label], target) for target, label in TARGETS.items()}
    except WaveError as error:
        print(f"inner_margin_post: {error}", file=sys.stderr)
        return 1

    # Take each OTA's largest forward bias at each target
    figures, worst = {}, None
    for target, label in TARGETS.items():
        columns = waves[label]
        swings = ", ".join(f"{name} {swing(columns[name]) * 1e3:.1f} mV" for name in (VIN, V1, VOUT, VS_OTA1, VS_OTA2))
        print(f"inner_margin_post: {label} cycle of {len(columns[TIME])} points from {columns[TIME][0]:.6g} s, "
              f"peak to peak {swings}", file=sys.stderr)
        for ota in OTAS:
            bias, time, lower = forward_bias(columns, ota)
            print(f"inner_margin_post: {label}, OTA{ota} peaks at {bias:.6g} V at {time:.6g} s over {lower}",
                  file=sys.stderr)
            figures[f"fwd_bias_ota{ota}_{label}_v"] = bias
            if worst is None or bias > worst[0]:
                worst = (bias, ota, target)

    # Report the largest of the four and where it happened
    bias, ota, target = worst
    print(f"fwd_bias_max_v = {bias:.6g}")
    print(f"fwd_bias_ota = {ota}")
    print(f"fwd_bias_f0_hz = {target}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
