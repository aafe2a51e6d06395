"""Gate contact pads for MOS cells"""

import klayout.db as db


class PadError(ValueError):
    pass


def _region(layout, cell, kit, key):
    index = layout.layer(*kit.layer(key))
    return db.Region(cell.begin_shapes_rec(index)).merged(), index


def add_gate_pads(kit, layout, cell):
    """Draw a contacted poly pad below each finger of a MOS cell, with the sizes of the kit's [gate_pad] table.

    Each finger's poly is extended down past the diffusion into a GatPoly pad that holds one
    contact under a Metal1 pad of the same size. All pads share one top edge, so a Metal1 bar
    drawn under them joins the gates. Returns the pad boxes in um, left to right.
    """
    if "gate_pad" not in kit.data:
        raise PadError(f"kit {kit.name} has no [gate_pad] table")
    sizes = kit.data["gate_pad"]
    dbu = layout.dbu
    grid = round(kit.grid / dbu)

    def units(key):
        return round(sizes[key] / dbu)

    diff, _ = _region(layout, cell, kit, "diff")
    poly, poly_index = _region(layout, cell, kit, "poly")
    cont, cont_index = _region(layout, cell, kit, "cont")
    met1, met1_index = _region(layout, cell, kit, "met1")
    channel = diff & poly
    if channel.is_empty():
        raise PadError(f"cell {cell.name} has no gate over diffusion")

    # Place the pads' top edge below the diffusion and the source and drain metal
    sd_metal = met1.interacting((cont & diff) - poly)
    diff_bottom = diff.bbox().bottom
    metal_bottom = sd_metal.bbox().bottom if not sd_metal.is_empty() else diff_bottom
    top = min(diff_bottom - units("diff_space"), metal_bottom - units("met1_space"))
    top = (top // grid) * grid
    bottom = top - units("height")
    half = units("width") // 2
    contact = units("contact")

    # Draw one pad per finger
    pads = []
    for finger in sorted((polygon.bbox() for polygon in channel.each()), key=lambda box: box.left):
        centre = round((finger.left + finger.right) / 2 / grid) * grid
        poly_left = min(finger.left, centre - half)
        poly_right = max(finger.right, centre + half)
        cell.shapes(poly_index).insert(db.Box(finger.left, top, finger.right, finger.bottom))
        cell.shapes(poly_index).insert(db.Box(poly_left, bottom, poly_right, top))
        pad = db.Box(centre - half, bottom, centre + half, top)
        cell.shapes(met1_index).insert(pad)
        middle = (top + bottom) // 2
        cell.shapes(cont_index).insert(db.Box(centre - contact // 2, middle - contact // 2,
                                              centre + contact // 2, middle + contact // 2))
        pads.append(pad.to_dtype(dbu))
    return pads
