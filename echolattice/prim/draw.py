"""Drawing helpers in um on a klayout.db cell"""

import klayout.db as db

DBU = 0.001


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


class Canvas:
    """Draws rectangles, vias and labels of one kit into one cell, in um."""

    def __init__(self, kit, layout, cell):
        self.kit = kit
        self.layout = layout
        self.cell = cell

    def layer(self, key):
        layer, datatype = self.kit.layer(key)
        return self.layout.layer(layer, datatype)

    def cell_region(self, cell, key):
        """Merged shapes of one layer in a cell and its children, in the cell's own frame."""
        return db.Region(cell.begin_shapes_rec(self.layer(key))).merged()

    def to_dbu(self, value):
        return int(round(self.kit.snap(value) / self.layout.dbu))

    def rect(self, key, x1, y1, x2, y2):
        left, right = sorted((x1, x2))
        bottom, top = sorted((y1, y2))
        box = db.Box(self.to_dbu(left), self.to_dbu(bottom), self.to_dbu(right), self.to_dbu(top))
        if box.width() <= 0 or box.height() <= 0:
            raise ValueError(f"empty {key} rectangle at ({x1}, {y1}, {x2}, {y2})")
        self.cell.shapes(self.layer(key)).insert(box)
        return box

    def square(self, key, x, y, size):
        half = size / 2
        return self.rect(key, x - half, y - half, x + half, y + half)

    def via1(self, x, y):
        """met1 to met2 via with square pads."""
        rules = self.kit.rules
        size = rules["via1_size"]
        self.square("via1", x, y, size)
        self.square("met1", x, y, size + 2 * rules["met1_enclose_via1"])
        self.square("met2", x, y, size + 2 * rules["met2_enclose_via1"])

    def via2(self, x, y):
        """met2 to met3 via with square pads."""
        rules = self.kit.rules
        size = rules["via2_size"]
        self.square("via2", x, y, size)
        self.square("met2", x, y, size + 2 * rules["met2_enclose_via2"])
        self.square("met3", x, y, max(size + 2 * rules["met3_enclose_via2"], rules["met3_width"]))

    def via3(self, x, y):
        """met3 to met4 via with pads of at least the metals' minimum area."""
        rules = self.kit.rules
        size = rules["via3_size"]
        self.square("via3", x, y, size)
        for metal in ("met3", "met4"):
            side = max(size + 2 * rules[f"{metal}_enclose_via3"], rules[f"{metal}_width"], rules[f"{metal}_min_area"] ** 0.5)
            self.square(metal, x, y, self.kit.snap(side + self.kit.grid))

    def label(self, key, text, x, y):
        self.cell.shapes(self.layer(key)).insert(db.Text(text, db.Trans(db.Point(self.to_dbu(x), self.to_dbu(y)))))

    def pin(self, metal, text, x1, y1, x2, y2):
        """Port: drawn metal, pin shape and text label on the same metal."""
        self.rect(metal, x1, y1, x2, y2)
        self.rect(f"{metal}_pin", x1, y1, x2, y2)
        self.label(f"{metal}_label", text, (x1 + x2) / 2, (y1 + y2) / 2)

    def place(self, child, x, y):
        trans = db.Trans(db.Point(self.to_dbu(x), self.to_dbu(y)))
        return self.cell.insert(db.CellInstArray(child.cell_index(), trans))
