"""Terminal finder for generated MOS devices"""

import klayout.db as db


class TerminalError(ValueError):
    pass


def _region(layout, cell, kit, key):
    layer, datatype = kit.layer(key)
    index = layout.find_layer(layer, datatype)
    region = db.Region()
    if index is not None:
        region.insert(cell.begin_shapes_rec(index))
    return region.merged()


def _columns(contacts, tolerance):
    """Group contact squares into columns by their centre x, left to right."""
    columns = []
    for box in sorted((polygon.bbox() for polygon in contacts.each()), key=lambda b: b.center().x):
        if columns and abs(box.center().x - columns[-1][0]) <= tolerance:
            columns[-1][1].append(box)
        else:
            columns.append([box.center().x, [box]])
    return [boxes for _, boxes in columns]


def _boxes(region, dbu):
    """Rectangles that make up a region, so a ring comes back as its sides."""
    found = []
    for polygon in region.each():
        if polygon.is_box():
            found.append(polygon.bbox().to_dtype(dbu))
        else:
            found += [piece.bbox().to_dtype(dbu) for piece in polygon.decompose_trapezoids()]
    return found


def _conductor_over(conductors, boxes):
    """The conductor shapes that cover any of the given contact boxes."""
    probe = db.Region()
    for box in boxes:
        probe.insert(box)
    return conductors.interacting(probe)


def find_terminals(kit, layout, cell, kind):
    """Find source, drain, gate and bulk shapes of one MOS cell from its geometry.

    Contact columns over the channel's diffusion alternate source and drain from
    the left, contacted poly outside the diffusion is the gate, and contacted tap
    is the bulk. Each terminal is a list of metal boxes in um, on met1 where the
    generator drew it and on li1 otherwise.
    """
    dbu = layout.dbu
    diff = _region(layout, cell, kit, "diff")
    poly = _region(layout, cell, kit, "poly")
    tap = _region(layout, cell, kit, "tap")
    licon = _region(layout, cell, kit, "licon")
    li1 = _region(layout, cell, kit, "li1")
    met1 = _region(layout, cell, kit, "met1")
    if diff.is_empty() or poly.is_empty():
        raise TerminalError(f"cell {cell.name} has no diffusion or no poly")
    channel = diff & poly
    if channel.is_empty():
        raise TerminalError(f"cell {cell.name} has no gate over diffusion")

    # Split contacts by what they land on
    diff_contacts = (licon & diff) - poly
    gate_contacts = (licon & poly) - diff
    tap_contacts = licon & tap

    # Order diffusion contacts into columns
    size = kit.rule("licon_size") / dbu
    columns = _columns(diff_contacts, size)
    fingers = channel.count()
    if len(columns) != fingers + 1:
        raise TerminalError(f"cell {cell.name}: {len(columns)} contact columns for {fingers} fingers")

    # Collect metal over each column
    terminals = {"source": [], "drain": [], "gate": [], "bulk": []}
    for index, boxes in enumerate(columns):
        name = "source" if index % 2 == 0 else "drain"
        for layer_name, conductor in (("met1", met1), ("li1", li1)):
            found = _conductor_over(conductor, boxes)
            if not found.is_empty():
                terminals[name] += [(layer_name, p.bbox().to_dtype(dbu)) for p in found.each()]
                break
        else:
            raise TerminalError(f"cell {cell.name}: contact column {index} has no metal over it")

    # Collect gate and bulk metal
    for name, contacts in (("gate", gate_contacts), ("bulk", tap_contacts)):
        if contacts.is_empty():
            continue
        for layer_name, conductor in (("met1", met1), ("li1", li1)):
            found = _conductor_over(conductor, [p.bbox() for p in contacts.each()])
            if not found.is_empty():
                terminals[name] += [(layer_name, box) for box in _boxes(found, dbu)]
                break
    if not terminals["gate"]:
        raise TerminalError(f"cell {cell.name}: no contacted gate found")
    terminals["fingers"] = fingers
    terminals["channel"] = [p.bbox().to_dtype(dbu) for p in channel.each()]
    return terminals


def find_plates(kit, layout, cell):
    """Find the plates of one MIM capacitor cell from its geometry.

    The dielectric is the capm rectangle, the top plate is the metal above that
    covers it, and the bottom plate is the metal below. Metal above that does not
    touch the dielectric reaches the bottom plate through vias. Boxes are in um.
    """
    dbu = layout.dbu
    capm = _region(layout, cell, kit, "capm")
    below = _region(layout, cell, kit, "met3")
    above = _region(layout, cell, kit, "met4")
    dielectric = list(capm.each())
    if len(dielectric) != 1 or not dielectric[0].is_box():
        raise TerminalError(f"cell {cell.name} has {len(dielectric)} capm shapes, a MIM unit has one rectangle")
    top = list(above.interacting(capm).each())
    if len(top) != 1:
        raise TerminalError(f"cell {cell.name}: {len(top)} top plate shapes over the dielectric, expected one")
    plate = list(below.interacting(capm).each())
    if len(plate) != 1 or not (capm - below).is_empty():
        raise TerminalError(f"cell {cell.name}: the bottom plate does not cover the dielectric")
    return {
        "dielectric": dielectric[0].bbox().to_dtype(dbu),
        "top": top[0].bbox().to_dtype(dbu),
        "bottom": plate[0].bbox().to_dtype(dbu),
        "bottom_strap": [p.bbox().to_dtype(dbu) for p in above.not_interacting(capm).each()],
    }
