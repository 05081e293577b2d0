# ----------------------------------------------------------------------------
# shapes.py   grid and shape primitives of the layout scripts
# ----------------------------------------------------------------------------
import klayout.db as db

from layers import LABELS, LAYERS


def snap(value):
    return round(value * 200) / 200


class Shapes:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.index[layer]).insert(
            db.DBox(snap(min(x0, x1)), snap(min(y0, y1)),
                    snap(max(x0, x1)), snap(max(y0, y1))))

    def square(self, layer, xc, yc, side):
        self.box(layer, xc - side / 2, yc - side / 2, xc + side / 2, yc + side / 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*LABELS[layer])).insert(
            db.DText(text, db.DTrans(snap(x), snap(y))))
