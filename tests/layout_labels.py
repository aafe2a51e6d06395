"""Top-cell labels of a GDS file"""

import klayout.db as db


def top_labels(gds):
    """The top cell's name and the texts on any of its layers."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    return top.name, {shape.text_string for index in layout.layer_indexes()
                      for shape in top.shapes(index).each() if shape.is_text()}
