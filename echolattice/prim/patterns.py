"""Placement patterns for matched units"""

PAIR_PATTERNS = ("ABBA", "ABAB", "ABBA/BAAB")


class PatternError(ValueError):
    pass


def pair_order(pattern, fingers):
    """Unit order of a pair, as one string per row, for `fingers` units per side."""
    if pattern not in PAIR_PATTERNS:
        raise PatternError(f"unknown pattern {pattern!r}; use one of {', '.join(PAIR_PATTERNS)}")
    if not isinstance(fingers, int) or fingers < 1:
        raise PatternError(f"finger count must be a positive integer, got {fingers!r}")
    if pattern == "ABAB":
        return ["AB" * fingers]
    if pattern == "ABBA":
        if fingers % 2:
            raise PatternError(f"ABBA needs an even number of units per side, got {fingers}")
        return ["ABBA" * (fingers // 2)]
    if fingers % 4:
        raise PatternError(f"ABBA/BAAB needs a multiple of four units per side, got {fingers}")
    return ["ABBA" * (fingers // 4), "BAAB" * (fingers // 4)]


def interleave(counts, strict=True):
    """Symmetric sequence of tags with each tag spread evenly along the row.

    `counts` maps tag to unit count. The sequence reads the same from both ends,
    so every tag's centroid sits at the row's centre. At most one tag may have an
    odd count, and its odd unit takes the middle place. With strict=False the odd
    units of several tags share the middle, which leaves those tags off centre.
    """
    for tag, number in counts.items():
        if not isinstance(number, int) or number < 0:
            raise PatternError(f"unit count of {tag!r} must be a non-negative integer, got {number!r}")
    odd = [tag for tag, number in counts.items() if number % 2]
    if len(odd) > 1 and strict:
        raise PatternError(f"tags {', '.join(odd)} all have odd counts; a symmetric row allows one")
    halves = {tag: number // 2 for tag, number in counts.items()}
    total = sum(halves.values())

    # Spread each tag over the half row by largest remaining deficit
    half = []
    placed = {tag: 0 for tag in halves}
    for position in range(total):
        target = {tag: (position + 1) * halves[tag] / total - placed[tag] for tag in halves if placed[tag] < halves[tag]}
        tag = max(target, key=lambda t: (target[t], -list(halves).index(t)))
        half.append(tag)
        placed[tag] += 1
    middle = odd if odd else []
    return half + middle + half[::-1]


def split_counts(counts, rows, widths=None):
    """Share each tag's units over several rows in pairs, keeping row lengths even.

    Each pair goes to the row that is shortest so far, widest tags first, where
    `widths` gives the drawn width of one unit of each tag (1 when not given).
    A tag's odd unit goes to the middle row.
    """
    widths = widths or {}
    shares = [{tag: 0 for tag in counts} for _ in range(rows)]
    lengths = [0.0] * rows
    for tag in sorted(counts, key=lambda t: -widths.get(t, 1.0)):
        pairs, rest = divmod(counts[tag], 2)
        for _ in range(pairs):
            index = min(range(rows), key=lambda i: (lengths[i], i))
            shares[index][tag] += 2
            lengths[index] += 2 * widths.get(tag, 1.0)
        if rest:
            shares[rows // 2][tag] += 1
            lengths[rows // 2] += widths.get(tag, 1.0)
    return shares
