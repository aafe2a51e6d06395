"""Inner-margin post script cases"""

import math
from pathlib import Path

OUT = Path(__file__).resolve().parent
SCHEMATIC = ["time", "v(xdut.x1.vs)", "v(vin)", "v(vout)", "v(xdut.x2.vs)", "v(xdut.v1)"]
EXTRACTED = ["time", "v(xdut.x1_vs)", "v(vin)", "v(vout)", "v(xdut.x2_vs)", "v(xdut.v1)"]
ROWS = 101


def baseline(target, k):
    """Row K of a settled cycle at TARGET Hz with every source 0.15 V or more under its wells."""
    period = 1 / target
    t = 8 * period + k * period / (ROWS - 1)
    theta = 2 * math.pi * k / (ROWS - 1)
    return {"time": t, "vs1": 1.0, "vin": 1.2 + 0.1 * math.sin(theta), "vout": 1.2 + 0.1 * math.sin(theta - math.pi / 2),
            "vs2": 1.0, "v1": 1.2 + 0.1 * math.sin(theta - math.pi / 4)}


def spike(row, ota, bias, lower="a"):
    """Set one OTA's source BIAS over its lower well, wells 1.15 V and 1.25 V."""
    low, high = 1.15, 1.25
    a, b = (low, high) if lower == "a" else (high, low)
    if ota == 1:
        row.update(vin=a, vout=b, vs1=low + bias)
    else:
        row.update(v1=a, vout=b, vs2=low + bias)


def write(name, target, spikes, header=SCHEMATIC, rows=ROWS, edit=None):
    lines = [" ".join(f"{name:<15}" for name in header)]
    for k in range(rows):
        row = baseline(target, k * (ROWS - 1) // (rows - 1)) if rows != ROWS else baseline(target, k)
        for index, ota, bias, lower in spikes:
            if index % rows == k:
                spike(row, ota, bias, lower)
        lines.append(" ".join(f"{row[key]:.8e}" for key in ("time", "vs1", "vin", "vout", "vs2", "v1")))
    lines.append("done")
    if edit:
        lines = edit(lines)
    (OUT / name).write_text("\n".join(lines) + "\n")
    print(f"make_cases: wrote {name}, {len(lines) - 1} lines")


# Files that must pass
write("nominal_1khz.txt", 1000, [(30, 1, -0.05, "a"), (60, 2, -0.03, "b")])
write("nominal_10khz.txt", 10000, [(40, 1, 0.12, "b"), (70, 2, 0.13, "a")], header=EXTRACTED)
write("past_limit_10khz.txt", 10000, [(40, 1, 0.12, "b"), (70, 2, 0.2501, "a")])
write("inside_limit_10khz.txt", 10000, [(40, 1, 0.12, "b"), (70, 2, 0.2499, "a")])
write("worst_first_10khz.txt", 10000, [(0, 1, 0.20, "a"), (50, 1, 0.19, "b"), (70, 2, 0.13, "a")])
write("worst_last_10khz.txt", 10000, [(50, 1, 0.19, "a"), (100, 1, 0.20, "b"), (70, 2, 0.13, "a")])
write("worst_1khz.txt", 1000, [(30, 1, 0.22, "a"), (60, 2, -0.03, "b")])
write("worst_ota2_1khz.txt", 1000, [(30, 1, -0.05, "a"), (60, 2, 0.23, "b")])
write("well_a_lower_10khz.txt", 10000, [(20, 1, 0.22, "a"), (80, 2, 0.21, "a")])
write("well_b_lower_10khz.txt", 10000, [(20, 1, 0.22, "b"), (80, 2, 0.21, "b")])

# Files that must fail
write("missing_column_10khz.txt", 10000, [(70, 2, 0.13, "a")],
      edit=lambda lines: [" ".join(line.split()[:4] + line.split()[5:]) if line != "done" else line for line in lines])
write("short_line_10khz.txt", 10000, [(70, 2, 0.13, "a")],
      edit=lambda lines: lines[:51] + [" ".join(lines[51].split()[:4])] + lines[52:])
write("garbled_line_10khz.txt", 10000, [(70, 2, 0.13, "a")],
      edit=lambda lines: lines[:51] + ["8.5e-04 1.0e+00 1.2e+00 1.2O000e+00 1.0e+00 1.2e+00"] + lines[52:])
write("few_points_10khz.txt", 10000, [(70, 2, 0.13, "a")], rows=51)
write("no_end_10khz.txt", 10000, [(70, 2, 0.13, "a")], edit=lambda lines: lines[:-1])
(OUT / "empty_10khz.txt").write_text("")
print("make_cases: wrote empty_10khz.txt")


def shift_to_start(lines):
    """Move the cycle to start at 0 s, before any cycle has settled."""
    start = float(lines[1].split()[0])
    out = [lines[0]]
    for line in lines[1:-1]:
        fields = line.split()
        out.append(" ".join([f"{float(fields[0]) - start:.8e}", *fields[1:]]))
    return out + [lines[-1]]


def time_falls(lines):
    """Swap the times of two neighbouring rows in the middle of the cycle."""
    first, second = lines[51].split(), lines[52].split()
    first[0], second[0] = second[0], first[0]
    return lines[:51] + [" ".join(first), " ".join(second)] + lines[53:]


write("unsettled_10khz.txt", 10000, [(70, 2, 0.13, "a")], edit=shift_to_start)
write("time_falls_10khz.txt", 10000, [(70, 2, 0.13, "a")], edit=time_falls)
