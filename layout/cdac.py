# ----------------------------------------------------------------------------
# cdac.py   draws the 9-bit common-centroid MIM array
# ----------------------------------------------------------------------------
import pathlib
from collections import Counter

import klayout.db as db

from shapes import Shapes, snap, write

OUT = pathlib.Path("build/gds/cdac.gds")

# ----------------------------------------------------------------------------
# Unit cell, in um from the lower left corner of its capm
# ----------------------------------------------------------------------------
# The pitches keep every bottom plate 1.34 um from its neighbours' capm.
# The tab below the capm holds the bottom plate's via and covers the hole
# that it needs in the shield.
UNIT      = 1.50     # capm side, cap_mim_m3_1 w = l = 1.5
ENCLOSE   = 0.14     # metal3 around the capm
TAB       = 0.80     # bottom plate below the capm
PITCH_X   = 3.00
PITCH_Y   = 3.70
VIA_Y     = -0.26    # centre of the bottom-plate via stack
STRIP_W   = 0.40     # top-plate strip over each row
HOLE      = 0.28     # shield clearance around a bottom-plate pad

COLUMNS   = 32
ROWS      = 16
SPINE_GAP = 4.00     # extra space beside the outer columns for the spines
SPINE_W   = 0.40
BAR_W     = 0.40

# Bottom-plate lines run on metal1 under a metal2 shield at VSS, so that no
# top-plate edge sees them. Magic's fringe reaches 8 um, so the shield runs
# on that far past the lowest strip before the lines come out to the buses.
TRACKS     = (-1.26, -0.84, -0.42, 0.42, 0.84, 1.26)
LINE_W     = 0.23
HALO       = 8.50
BUS_W      = 0.50
BUS_PITCH  = 0.90

GROUPS = ["8a", "8b", "7a", "7b", "6a", "6b", "5a", "5b", "4a", "4b",
          "3a", "3b", "2a", "2b", "1a", "1b", "0"]
UNITS = {"8": 128, "7": 64, "6": 32, "5": 16, "4": 8, "3": 4, "2": 2, "1": 1, "0": 1}


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
# The left half is given column by column, and each unit's image through the
# array centre takes the same group, so every group's centroid is the centre.
# The single units pair as 1a with 1b and 0 with the dummy d. Whole columns
# of the three large weights alternate outwards so that their mean distance
# from the centre is the same, and halves a and b alternate down each column.
ROW_ORDER = [7, 8, 6, 9, 5, 10, 4, 11, 3, 12, 2, 13, 1, 14, 0, 15]
CENTRE = {
    15: ["1a", "2a", "2b"] + ["5b", "5a"] * 4 + ["5b"] * 3 + ["5a", "5b"],
    14: ["0", "3a", "3b", "3a", "3b"] + ["4a", "4b"] * 3 + ["5a"] * 3 + ["4a", "4b"],
}
OUTER = [8, 7, 8, 6, 8, 7, 8, 8, 7, 8, 6, 8, 7, 8]     # columns 13 down to 0
PARTNER = {"1a": "1b", "1b": "1a", "0": "d", "d": "0"}


def placement():
    groups = {}
    for column, names in CENTRE.items():
        for row, name in zip(ROW_ORDER, names):
            groups[column, row] = name
    for offset, weight in enumerate(OUTER):
        for row in range(ROWS):
            groups[13 - offset, row] = f"{weight}{'ab'[row % 2]}"
    for (column, row), name in list(groups.items()):
        groups[COLUMNS - 1 - column, ROWS - 1 - row] = PARTNER.get(name, name)

    counts = Counter(groups.values())
    expected = {name: UNITS[name[0]] for name in GROUPS} | {"d": 1}
    assert counts == expected, f"placement counts {dict(counts)}"
    return groups


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------
class Array(Shapes):
    def __init__(self, layout, cell):
        super().__init__(layout, cell)
        self.holes = []

    # ---- positions ----------------------------------------------------------
    @staticmethod
    def x(column):
        if column < 0:
            return -PITCH_X - SPINE_GAP
        if column >= COLUMNS:
            return COLUMNS * PITCH_X + SPINE_GAP
        return column * PITCH_X

    @staticmethod
    def y(row):
        return row * PITCH_Y

    # ---- one capacitor --------------------------------------------------------
    def plate(self, x, y):
        self.box("capm", x, y, x + UNIT, y + UNIT)
        self.box("met3", x - ENCLOSE, y - TAB, x + UNIT + ENCLOSE, y + UNIT + ENCLOSE)

    def unit(self, x, y):
        """An array unit: capm to its row strip, bottom plate down through
        a hole in the shield to the li jog that reaches its line."""
        self.plate(x, y)
        xc = x + UNIT / 2
        self.square("via3", xc, y + UNIT / 2, 0.20)
        self.square("via2", xc, y + VIA_Y, 0.20)
        self.square("met2", xc, y + VIA_Y, 0.37)
        self.square("via1", xc, y + VIA_Y, 0.15)
        self.square("met1", xc, y + VIA_Y, 0.32)
        self.square("mcon", xc, y + VIA_Y, 0.17)
        self.holes.append((xc, y + VIA_Y))

    def dummy(self, x, y):
        """A ring unit with both plates at VSS: capm up to a metal4 island
        that drops back onto its own tab, tab onto the shield."""
        self.plate(x, y)
        xc = x + UNIT / 2
        self.square("via3", xc, y + UNIT / 2, 0.20)
        self.square("via3", xc + 0.50, y + VIA_Y, 0.20)
        self.box("met4", xc - 0.20, y - 0.425, xc + 0.70, y + UNIT / 2 + 0.20)
        self.square("via2", xc - 0.50, y + VIA_Y, 0.20)

    def jog(self, xc, yc, track):
        """li from the pad's mcon to the line's mcon."""
        xl = xc + track
        self.box("li", min(xc, xl) - 0.085, yc - 0.165, max(xc, xl) + 0.085, yc + 0.165)
        self.square("mcon", xl, yc, 0.17)

    # ---- whole array ------------------------------------------------------------
    def draw(self, groups):
        x_left, x_right = self.x(-1), self.x(COLUMNS)
        y_high = self.y(ROWS)

        # units, and the line tracks of each column
        lines = {}
        for column in range(COLUMNS):
            names = sorted({groups[column, row] for row in range(ROWS)},
                           key=lambda name: (GROUPS + ["d"]).index(name))
            assert len(names) <= len(TRACKS), f"column {column} needs {len(names)} lines"
            order = sorted(TRACKS, key=abs)
            tracks = dict(zip(names, order))
            for row in range(ROWS):
                name = groups[column, row]
                x, y = self.x(column), self.y(row)
                self.unit(x, y)
                self.jog(x + UNIT / 2, y + VIA_Y, tracks[name])
                xl, yl = x + UNIT / 2 + tracks[name], y + VIA_Y
                if name == "d":
                    # the dummy's own line ends at once on the shield
                    self.box("met1", xl - LINE_W / 2, yl - 1.06, xl + LINE_W / 2, yl + 0.145)
                    self.box("met1", xl - 0.13, yl - 1.06, xl + 0.13, yl - 0.74)
                    self.square("via1", xl, yl - 0.90, 0.15)
                    continue
                span = lines.setdefault((column, name), [xl, yl, yl])
                span[1], span[2] = min(span[1], yl), max(span[2], yl)

        # dummy ring
        for column in range(-1, COLUMNS + 1):
            for row in (-1, ROWS):
                self.dummy(self.x(column), self.y(row))
        for row in range(ROWS):
            for column in (-1, COLUMNS):
                self.dummy(self.x(column), self.y(row))

        # top plate: a strip over each row, a spine each side, a bar above
        spine_l = (x_left + UNIT + ENCLOSE + self.x(0) - ENCLOSE) / 2
        spine_r = (self.x(COLUMNS - 1) + UNIT + ENCLOSE + x_right - ENCLOSE) / 2
        bar_y = y_high + UNIT + ENCLOSE + 1.20
        for row in range(ROWS):
            yc = self.y(row) + UNIT / 2
            self.box("met4", spine_l, yc - STRIP_W / 2, spine_r, yc + STRIP_W / 2)
        strip0 = self.y(0) + UNIT / 2 - STRIP_W / 2
        for xs in (spine_l, spine_r):
            self.box("met4", xs - SPINE_W / 2, strip0, xs + SPINE_W / 2, bar_y + BAR_W)
        self.box("met4", spine_l - SPINE_W / 2, bar_y, spine_r + SPINE_W / 2, bar_y + BAR_W)
        self.label("met4", "top", spine_l, bar_y + BAR_W / 2)

        # shield at VSS, open only under the tabs' pads
        shield_x0, shield_x1 = x_left - 3.50, x_right + UNIT + 3.50
        shield_y0 = strip0 - HALO
        shield_y1 = y_high + UNIT + ENCLOSE + 0.60
        shield = db.Region(db.DBox(shield_x0, shield_y0, shield_x1, shield_y1).to_itype(self.layout.dbu))
        for xc, yc in self.holes:
            half = 0.185 + HOLE
            shield -= db.Region(db.DBox(snap(xc - half), snap(yc - half), snap(xc + half),
                                        snap(yc + half)).to_itype(self.layout.dbu))
        self.cell.shapes(self.index["met2"]).insert(shield)
        self.label("met2", "vss", shield_x0 + 0.5, shield_y1 - 0.5)

        # substrate taps each side, under the shield
        for xt in (shield_x0 + 0.80, shield_x1 - 1.30):
            self.tap(xt, shield_y0 + 1.00, shield_y1 - 1.00)

        # lines down to one bus a group
        bus_y = {name: shield_y0 - 1.00 - index * BUS_PITCH for index, name in enumerate(GROUPS)}
        spans = {}
        for (column, name), (xl, low, high) in lines.items():
            yb = bus_y[name]
            self.box("met1", xl - LINE_W / 2, min(yb, low) - 0.16, xl + LINE_W / 2, max(yb, high) + 0.16)
            self.box("met1", xl - 0.13, yb - 0.16, xl + 0.13, yb + 0.16)
            self.square("via1", xl, yb, 0.15)
            spans.setdefault(name, []).append(xl)
        for name, xs in spans.items():
            yb = bus_y[name]
            self.box("met2", min(xs) - 0.30, yb - BUS_W / 2, max(xs) + 0.30, yb + BUS_W / 2)
            self.label("met2", f"bot{name}", min(xs) - 0.10, yb)

    def tap(self, x0, y0, y1):
        x1 = x0 + 0.50
        self.box("tap", x0, y0, x1, y1)
        self.box("psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        self.box("li", x0 + 0.04, y0 + 0.04, x1 - 0.04, y1 - 0.04)
        self.box("met1", x0 + 0.03, y0 + 0.03, x1 - 0.03, y1 - 0.03)
        xc = (x0 + x1) / 2
        count = int((y1 - y0 - 0.40) / 0.36)
        for k in range(count):
            yc = y0 + 0.30 + k * 0.36
            self.square("licon", xc, yc, 0.17)
            self.square("mcon", xc, yc, 0.17)
        for k in range(int((y1 - y0 - 0.40) / 0.60)):
            self.square("via1", xc, y0 + 0.30 + k * 0.60, 0.15)


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("cdac")
Array(layout, cell).draw(placement())

write(layout, cell, OUT)
