# ----------------------------------------------------------------------------
# shapes.py   grid and shape primitives of the layout scripts
# ----------------------------------------------------------------------------
import klayout.db as db

from layers import LABELS, LAYERS


def snap(value):
    return round(value * 200) / 200


def unimplanted(layout, cell):
    # Boxes round the diffusion and tap of the cell and its children that lie
    # under neither nsdm nor psdm. The kit needs each under one implant.
    def region(name):
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index)).merged()
    implant = region("nsdm") + region("psdm")
    return [(name, polygon.bbox().to_dtype(layout.dbu))
            for name in ("diff", "tap")
            for polygon in (region(name) - implant).each()]


def write(layout, cell, path):
    # The GDS is written only if every diffusion and tap has its implant
    bare = unimplanted(layout, cell)
    if bare:
        where = "; ".join(f"{name} {box}" for name, box in bare)
        raise SystemExit(f"{cell.name}: {len(bare)} diffusion or tap shapes "
                         f"outside nsdm and psdm: {where}")
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    print(f"wrote {path}")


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
