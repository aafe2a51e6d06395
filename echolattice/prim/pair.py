"""Matched pairs and mirrors"""

from dataclasses import dataclass

from echolattice.prim.patterns import PatternError, interleave, pair_order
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


def pair_placement(kit, w, l, fingers, pattern="ABBA", dummies=1, well="shared", library=None, kind="pmos",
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


def mirror_rows(ratio, rows):
    """Unit order of each mirror row, bottom to top, with both tags centred in x and y.

    Each tag's units are shared evenly over the rows, and a remainder goes to rows
    that mirror each other about the middle. A row that holds two tags of odd count
    is not symmetric by itself, so its mirror row takes the reversed order.
    """
    if not isinstance(rows, int) or rows < 1:
        raise PatternError(f"row count must be a positive integer, got {rows!r}")
    counts = {"A": ratio[0], "B": ratio[1]}
    shares = [{tag: number // rows for tag, number in counts.items()} for _ in range(rows)]
    for tag, number in counts.items():
        rest = number % rows
        if rest % 2 and rows % 2 == 0:
            units = f"{number} unit" + ("" if number == 1 else "s")
            raise PatternError(f"{units} of {'the reference' if tag == 'A' else 'the output'} cannot be "
                               f"balanced over {rows} rows; use a unit count that {rows} divides or one more row")
        if rest % 2:
            shares[rows // 2][tag] += 1
            rest -= 1

        # Hand out the remaining pairs from the middle rows outwards
        low, high = (rows - 1) // 2, rows // 2
        if low == high:
            low, high = low - 1, high + 1
        while rest:
            shares[low][tag] += 1
            shares[high][tag] += 1
            rest -= 2
            low, high = low - 1, high + 1

    orders = []
    for index, share in enumerate(shares):
        partner = rows - 1 - index
        odd = [tag for tag, number in share.items() if number % 2]
        if len(odd) > 1 and partner == index:
            raise PatternError(f"the middle row holds odd unit counts of both tags ({share['A']} and {share['B']}), "
                               f"so it cannot be centred; use an even row count or even unit counts")
        if partner < index:
            orders.append(orders[partner][::-1])
        else:
            orders.append("".join(interleave(share, strict=False)))
    return orders


def mirror_placement(kit, ratio=(1, 2), l=8, w=4, dummies=1, library=None, kind="nmos", nets=None, rails=None, rows=1):
    """Current mirror of unit devices, output units spread around the reference.

    `ratio` gives the unit counts of the reference (tag A) and the output (tag B).
    The diode connection is drawn by giving the reference's drain and gate one net.
    With several rows each tag is shared evenly over them, and shorter rows are
    centred on the longest, so both centroids sit at the middle of the block.
    """
    _check_size(w, l)
    if not isinstance(ratio, (tuple, list)) or len(ratio) != 2 or any(
            not isinstance(n, int) or isinstance(n, bool) or n < 1 for n in ratio):
        raise PatternError(f"ratio must be two positive unit counts, got {ratio!r}")
    if kind not in ("pmos", "nmos"):
        raise PatternError(f"unknown device kind {kind!r}; use pmos or nmos")
    if not isinstance(dummies, int) or dummies < 0:
        raise PatternError(f"dummy count must be a non-negative integer, got {dummies!r}")
    orders = mirror_rows(tuple(ratio), rows)
    if library is None:
        return Placement([], orders)
    rails = rails or {"VDD": "VDD", "VSS": "VSS"}
    supply = _off_rail(kind, rails)
    nets = nets or {"A": (supply, "REF", "REF"), "B": (supply, "OUT", "REF")}
    device = library.get(library.mos(kind, w, l, 1))
    placed = []
    for line in orders:
        units = [_dummy(device, kind, rails, False) for _ in range(dummies)]
        for tag in line:
            source, drain, gate = nets[tag]
            units.append(Unit(device, source, drain, gate, tag=tag))
        units += [_dummy(device, kind, rails, False) for _ in range(dummies)]
        placed.append(make_row(kit, units))
    _centre(kit, placed)
    _stack(placed, None)
    return Placement(placed, orders)


def _centre(kit, rows):
    """Shift shorter rows right so that every row's centre lies on the longest row's centre, to the grid."""
    widest = max(row.width for row in rows)
    for row in rows:
        shift = kit.snap((widest - row.width) / 2)
        row.xs = [x + shift for x in row.xs]
        row.width += shift


def _stack(rows, pitch):
    """Give rows provisional heights for centroid sums; the floorplan sets the final ones."""
    height = pitch or (max(row.top - row.bottom for row in rows) + 4.0 if rows else 0.0)
    for index, row in enumerate(rows):
        row.y = index * height
