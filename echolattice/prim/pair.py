"""Matched pairs and mirrors"""

from dataclasses import dataclass

from echolattice.prim.patterns import PatternError, interleave, pair_order, split_counts
from echolattice.prim.row import Unit, make_row

WELLS = ("shared", "split")


@dataclass
class Placement:
    """Rows of matched units, bottom to top, with the centroid of each tag in um."""

    rows: list
    order: list

    def centroid(self, tag):
        points = []
        for row in self.rows:
            for unit, x in zip(row.units, row.xs):
                if unit.tag == tag:
                    points.append((x, row.y))
        if not points:
            raise ValueError(f"no unit tagged {tag!r}")
        return (sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points))


def _check_size(w, l):
    if not (w > 0 and l > 0):
        raise PatternError(f"width and length must be positive, got w={w}, l={l}")


def _off_rail(kind, rails):
    return rails["VDD"] if kind == "pmos" else rails["VSS"]


def _dummy(device, kind, rails, island):
    rail = _off_rail(kind, rails)
    return Unit(device, rail, rail, rail, name="dummy", tag="dummy", island=rail if island else "")


def diff_pair(kit, w, l, fingers, pattern="ABBA", dummies=1, well="shared", library=None, kind="pmos",
              nets=None, rails=None, row_pitch=None, nf=1):
    """Two matched devices of `fingers` units each, in one row or two.

    Each unit is one drawn device of total width w over nf fingers.
    `nets` maps A and B to (source, drain, gate, well) net names. With well="split"
    every PMOS unit sits in its own n-well island with a tap on its side's well net,
    as a well-input pair needs. Dummies at both row ends have every terminal on the
    off rail, so their gates hold them off.
    """
    _check_size(w, l)
    if well not in WELLS:
        raise PatternError(f"unknown well style {well!r}; use one of {', '.join(WELLS)}")
    if well == "split" and kind != "pmos":
        raise PatternError("a split well needs PMOS units")
    if not isinstance(dummies, int) or dummies < 0:
        raise PatternError(f"dummy count must be a non-negative integer, got {dummies!r}")
    order = pair_order(pattern, fingers)
    if library is None:
        return Placement([], order)
    nets = nets or {"A": ("S", "DA", "GA", "WA"), "B": ("S", "DB", "GB", "WB")}
    rails = rails or {"VDD": "VDD", "VSS": "VSS"}
    device = library.get(library.mos(kind, w, l, nf))
    island = well == "split"
    rows = []
    for line in order:
        units = [_dummy(device, kind, rails, island) for _ in range(dummies)]
        for tag in line:
            source, drain, gate, bulk = nets[tag]
            units.append(Unit(device, source, drain, gate, tag=tag, island=bulk if island else ""))
        units += [_dummy(device, kind, rails, island) for _ in range(dummies)]
        rows.append(make_row(kit, units))
    _stack(rows, row_pitch)
    return Placement(rows, order)


def mirror(kit, ratio=(1, 2), l=8, w=4, dummies=1, library=None, kind="nmos", nets=None, rails=None, rows=1):
    """Current mirror of unit devices, output units spread around the reference.

    `ratio` gives the unit counts of the reference (tag A) and the output (tag B).
    The diode connection is drawn by giving the reference's drain and gate one net.
    """
    _check_size(w, l)
    if len(ratio) != 2 or any(not isinstance(n, int) or n < 1 for n in ratio):
        raise PatternError(f"ratio must be two positive unit counts, got {ratio!r}")
    if not isinstance(dummies, int) or dummies < 0:
        raise PatternError(f"dummy count must be a non-negative integer, got {dummies!r}")
    counts = {"A": ratio[0], "B": ratio[1]}
    shares = split_counts(counts, rows)
    orders = ["".join(interleave(share)) for share in shares]
    if library is None:
        return Placement([], orders)
    nets = nets or {"A": ("VSS", "REF", "REF"), "B": ("VSS", "OUT", "REF")}
    rails = rails or {"VDD": "VDD", "VSS": "VSS"}
    device = library.get(library.mos(kind, w, l, 1))
    placed = []
    for line in orders:
        units = [_dummy(device, kind, rails, False) for _ in range(dummies)]
        for tag in line:
            source, drain, gate = nets[tag]
            units.append(Unit(device, source, drain, gate, tag=tag))
        units += [_dummy(device, kind, rails, False) for _ in range(dummies)]
        placed.append(make_row(kit, units))
    _stack(placed, None)
    return Placement(placed, orders)


def _stack(rows, pitch):
    """Give rows provisional heights for centroid sums; the floorplan sets the final ones."""
    height = pitch or (max(row.top - row.bottom for row in rows) + 4.0 if rows else 0.0)
    for index, row in enumerate(rows):
        row.y = index * height
