"""Section operating-point decks"""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent

sys.path.insert(0, str(HERE))
from deck_parts import TRIM_SETTINGS, deck, indent, trim  # noqa: E402

FAILED_IDD_NA = 999
FAILED_VOS_MV = 999
OTAS = ("x1", "x2")

# VDD branches of one OTA by the device at their top, in the OTA's netlist
BRANCHES = (
    ("bias", "xpb1"),
    ("copy", "xpr1"),
    ("tail", "xpt1"),
    ("mirror", "xpm1"),
    ("out", "xpm2"),
)
PFET = "msky130_fd_pr__pfet_01v8"

TRIM_REPORT = """\
let iref_na = iset*1e9
echo "trim_steps = $&step"
echo "f0_hz = $&f0"
echo "iref_na = $&iref_na"
"""

OP = """\
* take the trimmed operating point
op
"""

SUPPLY = """\
* read the supply and bias pins
* A source's current is positive from its plus node through the source, so VDD delivers -i(vsup)
* and the VIN pin takes in -i(vin).
let idd_na = -i(vsup)*1e9
let ib1_na = @i1[current]*1e9
let ib2_na = @i2[current]*1e9
let iin_na = -i(vin)*1e9
let core_na = idd_na - ib1_na - ib2_na
echo "idd_na = $&idd_na"
echo "ib1_na = $&ib1_na"
echo "ib2_na = $&ib2_na"
echo "iin_na = $&iin_na"
echo "core_na = $&core_na"
"""


def measured(*parts):
    """The trimmed branch of a deck, from the operating point to its figures."""
    return "\n".join(["if trimmed = 1", indent(OP), *(indent(part).rstrip("\n") for part in parts)])


def failed(name, value, unit):
    return "\n".join([
        "else",
        "  * Print a figure far outside the row, so that a failed trim can never pass it.",
        f'  echo "trim to 1 kHz failed at step $&step, {name} is set to {value} {unit}"',
        f'  echo "{name} = {value}"',
        "end",
    ])


def op_deck():
    body = "\n".join([
        trim(1000),
        TRIM_REPORT,
        measured(SUPPLY),
        failed("idd_na", FAILED_IDD_NA, "nA"),
    ])
    title = "sos_lowpass op: supply current and bias pin currents, f0 trimmed to 1 kHz"
    return deck(title, TRIM_SETTINGS, body)


def branch_lines():
    lines = [
        "* sum the VDD branches",
        "* Read each branch at its top device. ngspice gives a PMOS drain current positive from source to drain,",
        "* already multiplied by m.",
        "let branch_sum_na = 0",
    ]
    for ota in OTAS:
        lines.append(f"let {ota}_sum_na = 0")
        for name, device in BRANCHES:
            figure = f"{ota}_{name}_na"
            lines += [
                f"let {figure} = @m.xdut.{ota}.{device}.{PFET}[id]*1e9",
                f'echo "{figure} = $&{figure}"',
                f"let {ota}_sum_na = {ota}_sum_na + {figure}",
            ]
        lines += [f'echo "{ota}_sum_na = $&{ota}_sum_na"', f"let branch_sum_na = branch_sum_na + {ota}_sum_na", ""]
    lines += [
        "let idd_na = -i(vsup)*1e9",
        'echo "branch_sum_na = $&branch_sum_na"',
        'echo "idd_na = $&idd_na"',
    ]
    return "\n".join(lines) + "\n"


def op_branches_deck():
    body = "\n".join([
        trim(1000),
        TRIM_REPORT,
        measured(branch_lines()),
        failed("idd_na", FAILED_IDD_NA, "nA"),
    ])
    title = "sos_lowpass op_branches: VDD current of each OTA branch from the schematic's devices, f0 trimmed to 1 kHz"
    return deck(title, TRIM_SETTINGS, body)


OFFSET = """\
* take the signed offset
let vos_mv = 1000*(v(vout) - v(vin))
echo "vos_mv = $&vos_mv"
"""


def offset_deck():
    body = "\n".join([
        trim(1000),
        TRIM_REPORT,
        measured(OFFSET),
        failed("vos_mv", FAILED_VOS_MV, "mV"),
    ])
    title = "sos_lowpass offset: DC output minus DC input, f0 trimmed to 1 kHz"
    return deck(title, TRIM_SETTINGS, body)


def decks():
    return {"op.sp": op_deck(), "op_branches.sp": op_branches_deck(), "offset.sp": offset_deck()}
