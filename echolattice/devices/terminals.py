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


def _series(cell, columns, channel):
    """Tell parallel fingers from gates in series by the contact columns between them.

    Parallel fingers have a column on each side of every finger, series gates a column at
    the two ends only. A cell of one finger counts as parallel.
    """
    centres = sorted(polygon.bbox().center().x for polygon in channel.each())
    places = [sum(1 for x in centres if x < column[0].center().x) for column in columns]
    fingers = len(centres)
    if places == list(range(fingers + 1)):
        return False
    if fingers > 1 and places == [0, fingers]:
        return True
    raise TerminalError(f"cell {cell.name}: {len(columns)} contact columns for {fingers} fingers, "
                        f"with {places} fingers left of each")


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


def _finder_layers(kit):
    """The kit's [terminals] table, which names the layers the finder reads."""
    table = kit.data.get("terminals")
    if not isinstance(table, dict) or "contact" not in table or not table.get("metals"):
        raise TerminalError(f"kit {kit.name} has no [terminals] table with a contact layer and metals")
    return table


def find_terminals(kit, layout, cell, kind):
    """Find source, drain, gate and bulk shapes of one MOS cell from its geometry.

    Contact columns over the channel's diffusion alternate source and drain from
    the left, contacted poly outside the diffusion is the gate, and contacted tap
    is the bulk. Fingers with no column between them are gates in series, whose
    source is the leftmost column and drain the rightmost, and series is then set. Each terminal is a list of (layer name, metal box in um), on the
    first of the kit's finder metals that the generator drew there. A kit whose
    finder table names no tap layer has no bulk shapes.
    """
    dbu = layout.dbu
    layers = _finder_layers(kit)
    diff = _region(layout, cell, kit, "diff")
    poly = _region(layout, cell, kit, "poly")
    tap = _region(layout, cell, kit, layers["tap"]) if "tap" in layers else db.Region()
    contacts = _region(layout, cell, kit, layers["contact"])
    metals = [(name, _region(layout, cell, kit, name)) for name in layers["metals"]]
    if diff.is_empty() or poly.is_empty():
        raise TerminalError(f"cell {cell.name} has no diffusion or no poly")
    channel = diff & poly
    if channel.is_empty():
        raise TerminalError(f"cell {cell.name} has no gate over diffusion")

    # Split contacts by what they land on
    diff_contacts = (contacts & diff) - poly
    gate_contacts = (contacts & poly) - diff
    tap_contacts = contacts & tap

    # Order diffusion contacts into columns, a contact's width apart at most
    size = min((polygon.bbox().width() for polygon in diff_contacts.each()), default=0)
    columns = _columns(diff_contacts, size)
    fingers = channel.count()
    series = _series(cell, columns, channel)

    # Collect metal over each column
    terminals = {"source": [], "drain": [], "gate": [], "bulk": []}
    for index, boxes in enumerate(columns):
        name = "source" if index % 2 == 0 else "drain"
        if series:
            name = "source" if index == 0 else "drain"
        for layer_name, conductor in metals:
            found = _conductor_over(conductor, boxes)
            if not found.is_empty():
                terminals[name] += [(layer_name, p.bbox().to_dtype(dbu)) for p in found.each()]
                break
        else:
            raise TerminalError(f"cell {cell.name}: contact column {index} has no metal over it")

    # Collect gate and bulk metal
    for name, found_contacts in (("gate", gate_contacts), ("bulk", tap_contacts)):
        if found_contacts.is_empty():
            continue
        for layer_name, conductor in metals:
            found = _conductor_over(conductor, [p.bbox() for p in found_contacts.each()])
            if not found.is_empty():
                terminals[name] += [(layer_name, box) for box in _boxes(found, dbu)]
                break
    if not terminals["gate"]:
        raise TerminalError(f"cell {cell.name}: no contacted gate found")
    terminals["fingers"] = fingers
    terminals["series"] = series
    terminals["channel"] = [p.bbox().to_dtype(dbu) for p in channel.each()]
    return terminals


def find_plates(kit, layout, cell):
    """Find the plates of one MIM capacitor cell from its geometry.

    The dielectric is the one rectangle on the kit's MIM dielectric layer, the top
    plate is the metal above that covers it, and the bottom plate is the metal
    below. Metal above that does not touch the dielectric reaches the bottom plate
    through vias. Boxes are in um. The layers come from the kit's [terminals] table.
    """
    dbu = layout.dbu
    layers = _finder_layers(kit)
    missing = [key for key in ("mim_dielectric", "mim_bottom", "mim_top") if key not in layers]
    if missing:
        raise TerminalError(f"kit {kit.name} names no {', '.join(missing)} in its [terminals] table")
    dielectric_name = layers["mim_dielectric"]
    capm = _region(layout, cell, kit, dielectric_name)
    below = _region(layout, cell, kit, layers["mim_bottom"])
    above = _region(layout, cell, kit, layers["mim_top"])
    dielectric = list(capm.each())
    if len(dielectric) != 1 or not dielectric[0].is_box():
        raise TerminalError(f"cell {cell.name} has {len(dielectric)} {dielectric_name} shapes, a MIM unit has one rectangle")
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
