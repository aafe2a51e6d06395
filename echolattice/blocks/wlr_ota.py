"""Wide-linear-range OTA layout"""

import math
from pathlib import Path

from echolattice.devices import DeviceLibrary
from echolattice.netlist import sizes as read_sizes
from echolattice.prim.draw import Canvas, new_layout
from echolattice.prim.floor import RingSpec, assemble
from echolattice.prim.pair import pair_placement
from echolattice.prim.patterns import interleave, split_counts
from echolattice.prim.row import GAP, Unit, make_row

NAME = "wlr_ota"
PORTS = ("VDD", "VSS", "INP", "INN", "OUT", "IB")
MIN_ROW_WIDTH = 60.0
ROW_WIDTH_OVER_PAIR = 1.1

# Instance groups, bottom row first
NMOS_MIRRORS = ("XND1", "XNO1", "XND2", "XNO2")
NMOS_UPPER = ("XBU1", "XBU2", "XNC1", "XNC2", "XNB")
PAIR = ("XMA", "XMB")
PMOS_ROWS = ("XPB1", "XPB2", "XPR1", "XPR2", "XPT1", "XPT2", "XPM1", "XPC1", "XPM2", "XPC2")

# Nets that sit a fixed gate voltage below VDD and so carry its ripple
SUPPLY_FOLLOWERS = ("IB", "NB", "NR", "NT", "PG", "PM1", "PM2")


def _kind(kit, model):
    kind = kit.device_kind(model)
    if kind not in ("pmos", "nmos"):
        raise ValueError(f"{model} is the kit's {kind}, not a MOS device")
    return kind


def _request(kit, library, item):
    """Request an instance's device and the one its row ends take as dummies.

    A stack's dummy is one device of its width and length, because a dummy stack as long as
    the unit would triple the row for no better match at the stack's outer gates.
    """
    kind = _kind(kit, item["model"])
    cell = library.mos(kind, item["w"], item["l"], item["nf"], stack=item["stack"])
    dummy = library.mos(kind, item["w"], item["l"], item["nf"]) if item["stack"] > 1 else cell
    return cell, dummy


def _rows_for(kit, library, sizes, names, rails, limit):
    """Interleaved rows of the named instances, folded to the row width limit.

    The limit grows to the widest row of one unit and its dummies, so that a long stack fits.
    Rows share each instance's pairs of units, with odd units in the middle row. Where no such
    fold fits, as with several long stacks, each unit goes to the shortest row instead.
    """
    devices = {}
    dummies = {}
    counts = {}
    for name in names:
        cell, dummy = _request(kit, library, sizes[name])
        devices[name] = library.get(cell)
        dummies[name] = library.get(dummy)
        counts[name] = sizes[name]["mult"]
    widths = {n: devices[n].width + GAP for n in names}
    for name in names:
        single = _one_row(kit, devices, dummies, sizes, {name: 1}, rails)
        limit = max(limit, single.width)
    total = sum(widths[n] * counts[n] for n in names)
    first = max(1, math.ceil(total / limit))

    # Add rows until the widest one fits
    for fold in (split_counts, _spread_counts):
        for rows in range(first, sum(counts.values()) + 1):
            shares = fold(counts, rows, widths)
            if any(not any(share.values()) for share in shares):
                continue
            built = [_one_row(kit, devices, dummies, sizes, share, rails) for share in shares]
            if max(row.width for row in built) <= limit:
                return built
    raise ValueError(f"no fold of {', '.join(names)} into rows fits the row width limit of {limit:.1f} um")


def _spread_counts(counts, rows, widths):
    """Give each unit in turn to the shortest row, widest instances first."""
    shares = [{tag: 0 for tag in counts} for _ in range(rows)]
    lengths = [0.0] * rows
    for tag in sorted(counts, key=lambda t: -widths[t]):
        for _ in range(counts[tag]):
            index = min(range(rows), key=lambda i: (lengths[i], i))
            shares[index][tag] += 1
            lengths[index] += widths[tag]
    return shares


def _one_row(kit, devices, dummies, sizes, share, rails):
    order = interleave({n: c for n, c in share.items() if c}, strict=False)
    units = []
    for name in order:
        d, g, s, _ = sizes[name]["nets"]
        units.append(Unit(devices[name], s, d, g, name=name, tag=name))
    rail = rails["VDD"] if _kind(kit, sizes[order[0]]["model"]) == "pmos" else rails["VSS"]
    left = Unit(dummies[order[0]], rail, rail, rail, name="dummy", tag="dummy")
    right = Unit(dummies[order[-1]], rail, rail, rail, name="dummy", tag="dummy")
    return make_row(kit, [left] + units + [right])


def _pair_rows(kit, library, sizes):
    side_a, side_b = sizes["XMA"], sizes["XMB"]
    if (side_a["w"], side_a["l"], side_a["mult"]) != (side_b["w"], side_b["l"], side_b["mult"]):
        raise ValueError("the pair's two sides differ in size in the schematic")
    if side_a["stack"] > 1 or side_b["stack"] > 1:
        raise ValueError("the pair is drawn of single devices, not of stacks")
    fingers = side_a["mult"]
    pattern = "ABBA/BAAB" if fingers % 4 == 0 and fingers >= 8 else "ABBA"
    nets = {}
    for tag, item in (("A", side_a), ("B", side_b)):
        d, g, s, b = item["nets"]
        nets[tag] = (s, d, g, b)
    placement = pair_placement(kit, side_a["w"], side_a["l"], fingers, pattern=pattern, dummies=1,
                               well="split", library=library, nets=nets, nf=side_a["nf"])
    return placement.rows


def draw(kit, netlist, library):
    """Draw the OTA from the sizes in its schematic netlist into a new layout.

    Returns the layout, the OTA's cell and its floorplan.
    """
    sizes = read_sizes(netlist)
    missing = [n for n in NMOS_MIRRORS + NMOS_UPPER + PAIR + PMOS_ROWS if n not in sizes]
    if missing:
        raise ValueError(f"{netlist} lacks instances {', '.join(missing)}")
    extra = sorted(set(sizes) - set(NMOS_MIRRORS + NMOS_UPPER + PAIR + PMOS_ROWS))
    if extra:
        raise ValueError(f"{netlist} has instances the floorplan does not place: {', '.join(extra)}")
    rails = {"VDD": "VDD", "VSS": "VSS"}

    # Request every device, then draw them in one generator run
    for name, item in sizes.items():
        _request(kit, library, item)
    library.build()

    # Fold every group to the width of the input pair's rows
    pair = _pair_rows(kit, library, sizes)
    limit = max(MIN_ROW_WIDTH, ROW_WIDTH_OVER_PAIR * max(row.width for row in pair))
    rows = []
    rows += _rows_for(kit, library, sizes, NMOS_MIRRORS, rails, limit)
    rows += _rows_for(kit, library, sizes, NMOS_UPPER, rails, limit)
    rows += pair
    p_first = len(rows)
    rows += _rows_for(kit, library, sizes, PMOS_ROWS, rails, limit)
    rings = [
        RingSpec("nmos", "psub", "VSS", 0, p_first - 1),
        RingSpec("pmos", "nwell", "VDD", p_first, len(rows) - 1),
    ]

    layout = new_layout()
    cell = layout.create_cell(NAME)
    canvas = Canvas(kit, layout, cell)
    plan = assemble(kit, layout, canvas, rows, rings, PORTS, followers=SUPPLY_FOLLOWERS)
    return layout, cell, plan


def build(kit, netlist, outdir, devices_root="build/devices"):
    """Draw the OTA from the sizes in its schematic netlist and write GDS."""
    layout, _, plan = draw(kit, netlist, DeviceLibrary(kit, devices_root))
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    gds = outdir / f"{NAME}.gds"
    layout.write(str(gds))
    return gds, plan
