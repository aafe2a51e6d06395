"""Series stacks from multi-gate MOS cells"""

import klayout.db as db


class StackError(ValueError):
    pass


def _index(layout, kit, key):
    return layout.layer(*kit.layer(key))


def _region(cell, index):
    return db.Region(cell.begin_shapes_rec(index)).merged()


def series_stack(kit, layout, cell, count):
    """Turn a flat cell of COUNT gates over one diffusion into COUNT devices in series.

    The inner contact columns between the gates go, with the Metal1 strips and pins over
    them and the Activ pads around them, so that only the first column (source) and the last
    (drain) remain and each inner diffusion joins two gates. The gates keep their pitch.
    Returns the number of contacts removed.
    """
    diff_index = _index(layout, kit, "diff")
    cont_index = _index(layout, kit, "cont")
    metal_indexes = [_index(layout, kit, key) for key in ("met1", "met1_pin") if key in kit.data["layers"]]
    diff = _region(cell, diff_index)
    poly = _region(cell, _index(layout, kit, "poly"))
    fingers = sorted((polygon.bbox() for polygon in (diff & poly).each()), key=lambda box: box.left)
    if len(fingers) != count:
        raise StackError(f"cell {cell.name} has {len(fingers)} gates over diffusion, a stack of {count} needs {count}")
    if count < 2:
        return 0

    # Mark the gaps between neighbouring gates
    gaps = db.Region()
    for left, right in zip(fingers, fingers[1:]):
        if right.left <= left.right:
            raise StackError(f"cell {cell.name}: gates at x = {left.left} and {right.left} overlap")
        gaps.insert(db.Box(left.right, diff.bbox().bottom, right.left, diff.bbox().top))

    # Delete the contacts in the gaps
    removed = db.Region()
    for shape in list(cell.shapes(cont_index).each()):
        if (db.Region(shape.bbox()) - gaps).is_empty():
            removed.insert(shape.bbox())
            cell.shapes(cont_index).erase(shape)
    if removed.count() == 0:
        raise StackError(f"cell {cell.name} has no contacts between its gates to remove")
    kept = _region(cell, cont_index)

    # Delete the Metal1 strips and pins over them, and the Activ pads around them
    for index in metal_indexes:
        for shape in list(cell.shapes(index).each()):
            if not shape.is_box() and not shape.is_polygon():
                continue
            piece = db.Region(shape.polygon)
            if not piece.interacting(removed).is_empty() and piece.interacting(kept).is_empty():
                cell.shapes(index).erase(shape)
    for shape in list(cell.shapes(diff_index).each()):
        if (shape.is_box() or shape.is_polygon()) and (db.Region(shape.polygon) - gaps).is_empty():
            cell.shapes(diff_index).erase(shape)

    # Check one diffusion is left under every gate
    left = _region(cell, diff_index)
    if left.count() != 1 or not ((diff & poly) - left).is_empty():
        raise StackError(f"cell {cell.name}: the diffusion falls apart once the inner contacts go")
    return removed.count()
