# ----------------------------------------------------------------------------
# comparator.py   draws the preamplifier and latch as one cell
# ----------------------------------------------------------------------------
import pathlib

import klayout.db as db

from shapes import Shapes, snap, write

OUT = pathlib.Path("build/gds/comparator.gds")

# ----------------------------------------------------------------------------
# Floorplan, in um
# ----------------------------------------------------------------------------
# The cell is mirror-symmetric about x = 0. From the bottom: bias mirror,
# enable switches, input quad, load resistors under the two output
# capacitors, latch. The p side (midp, xn, qb) is on the left. Supplies and
# the two preamplifier outputs run up each side on metal3.
SD          = 0.30     # source/drain strip
PITCH       = 0.60     # metal2 track pitch
TRACK_W     = 0.30
RAIL        = (-0.90, -0.49)    # tap rail, from the diffusion edge

# side verticals on metal3, inner and outer edge
VSS_X       = (12.40, 13.20)
VDD_X       = (13.60, 14.40)
OUT_X       = (14.80, 15.30)
EDGE_X      = 15.80

# bias mirror: ten w=2 l=2 fingers, xmb in the middle
BIAS_Y      = 0.0
Y_IBIAS     = 2.95
Y_TAIL      = 3.55
Y_ENABLE    = 4.15
SWITCH_Y    = 5.00     # bottom of the switch row diffusion
Y_VDD_LOW   = 7.65

# input quad: each row holds one half of xm1 and one of xm2, six w=6
# fingers each, with a dummy finger at both ends
QUAD_W      = 6.0
QUAD_L      = 0.40
QUAD_FINGERS = 6
Y_QUAD_LOW  = 10.05    # bottom row diffusion
CHANNEL     = 3.20     # bottom row top edge to top row bottom edge
TAP_X       = (6.20, 6.61)
COMMON_X    = 5.70     # metal3 link of the two row commons
# Strips are contacted to metal1 only over their outer end, which keeps the
# metal away from the gate edges and takes about 1 fF off each input.
STRAP_L     = 1.00

# load resistors: res_high_po w=1, seven segments each, interleaved
RES_SEGMENTS = 7
RES_W       = 1.0
RES_PITCH   = 1.50
# LVS sums the segments to the schematic's l=111. Every segment brings its
# own contact head of the kit model (about 300 ohm), so the chain reads
# about 6% above the schematic's single resistor.
RES_SEG_L   = 15.855

# output capacitors, cap_mim_m3_1 w=5.5 l=5.5
CAP_SIDE    = 5.5
CAP_X       = 2.00     # inner edge of the capm


# ----------------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------------
class Canvas(Shapes):
    def __init__(self, layout, cell):
        super().__init__(layout, cell)
        self.tracks = {}
        self.frame = (0.0, 0.0, 1, 1)

    # ---- local frame of one device --------------------------------------------
    def gx(self, x):
        ox, _, sx, _ = self.frame
        return ox + sx * x

    def gy(self, y):
        _, oy, _, sy = self.frame
        return oy + sy * y

    def local_y(self, y):
        _, oy, _, sy = self.frame
        return (y - oy) * sy

    def lbox(self, layer, x0, y0, x1, y1):
        self.box(layer, self.gx(x0), self.gy(y0), self.gx(x1), self.gy(y1))

    def lsquare(self, layer, xc, yc, side):
        self.lbox(layer, xc - side / 2, yc - side / 2, xc + side / 2, yc + side / 2)

    def cuts(self, layer, xc, y0, y1, pitch, margin=0.0):
        count = max(1, int((y1 - y0 - 2 * margin - 0.17) / pitch + 1e-6) + 1)
        span = 0.17 + (count - 1) * pitch
        first = snap(y0 + (y1 - y0 - span) / 2)
        for k in range(count):
            self.lsquare(layer, xc, first + 0.085 + k * pitch, 0.17)
        return first, first + span

    def column(self, xc, w):
        # licon and li on a contacted strip
        first, last = self.cuts("licon", xc, 0.0, w, 0.34, margin=0.06)
        li0, li1 = first - 0.08, last + 0.08
        if li1 - li0 < 0.40:
            middle = (li0 + li1) / 2
            li0, li1 = middle - 0.20, middle + 0.20
        self.lbox("li", xc - 0.085, li0, xc + 0.085, li1)
        return li0, li1

    # ---- tracks ---------------------------------------------------------------
    def track(self, key, y, *xs):
        entry = self.tracks.setdefault(key, {"y": y, "drops": [], "ends": []})
        entry["ends"].extend(xs)

    def drop(self, key, x):
        self.tracks[key]["drops"].append(x)

    def strap(self, xc, y_from, key):
        # metal1 from y_from, in the local frame, to the track
        y = self.local_y(self.tracks[key]["y"])
        self.lbox("met1", xc - 0.115, y_from, xc + 0.115, y)
        self.drop(key, self.gx(xc))

    def draw_tracks(self):
        for key, entry in self.tracks.items():
            y = entry["y"]
            xs = entry["drops"] + entry["ends"]
            x0 = min(xs) - (0.25 if min(xs) in entry["drops"] else 0.0)
            x1 = max(xs) + (0.25 if max(xs) in entry["drops"] else 0.0)
            self.box("met2", x0, y - TRACK_W / 2, x1, y + TRACK_W / 2)

            # Straps closer than a via pitch land on one metal1 bar.
            clusters = []
            for xc in sorted(set(entry["drops"])):
                if clusters and xc - clusters[-1][-1] < 0.45:
                    clusters[-1].append(xc)
                else:
                    clusters.append([xc])
            for group in clusters:
                self.box("met1", group[0] - 0.13, y - 0.16, group[-1] + 0.13, y + 0.16)
                last = None
                for xc in group:
                    if last is None or xc - last >= 0.36:
                        self.square("via1", xc, y, 0.15)
                        last = xc

    # ---- stacked vias ---------------------------------------------------------
    def via12(self, xc, yc):
        self.box("met1", xc - 0.13, yc - 0.16, xc + 0.13, yc + 0.16)
        self.square("via1", xc, yc, 0.15)
        self.box("met2", xc - 0.16, yc - 0.16, xc + 0.16, yc + 0.16)

    def via23(self, xc, yc):
        self.box("met2", xc - 0.185, yc - 0.185, xc + 0.185, yc + 0.185)
        self.square("via2", xc, yc, 0.20)
        self.box("met3", xc - 0.2, yc - 0.2, xc + 0.2, yc + 0.2)

    def via34(self, xc, yc):
        self.box("met3", xc - 0.2, yc - 0.2, xc + 0.2, yc + 0.2)
        self.square("via3", xc, yc, 0.20)
        self.box("met4", xc - 0.2, yc - 0.2, xc + 0.2, yc + 0.2)

    # ---- transistor -----------------------------------------------------------
    def mos(self, origin, device, tracks, rail=None):
        """A device in the frame (x, y, sx, sy). Locally the diffusion
        starts at x = 0 and spans y from 0 to w, the gate bar and pads lie
        above it and the rail below. A strip of net None is not contacted."""
        self.frame = origin
        w, l, strips, gates = (device[key] for key in ("w", "l", "strips", "gates"))
        pads = device.get("pads", "left")
        fingers = len(gates)
        pitch = SD + l
        width = fingers * l + (fingers + 1) * SD
        self.lbox("diff", 0, 0, width, w)
        bar0, bar1 = w + 0.20, w + 0.40
        for k in range(fingers):
            left = SD + k * pitch
            self.lbox("poly", left, -0.13, left + l, bar1)

        # gate bars, one a run of equal gates, padded at its end
        groups = []
        for k, net in enumerate(gates):
            if groups and groups[-1][0] == net:
                groups[-1][2] = k
            else:
                groups.append([net, k, k])
        pad_y = bar0 + 0.165
        ends = []
        for index, (net, first, last) in enumerate(groups):
            x0, x1 = SD + first * pitch, SD + last * pitch + l
            sides = []
            if index == 0 and pads in ("left", "both"):
                sides.append(-0.265)
            if index == len(groups) - 1 and (pads in ("right", "both") or len(groups) > 1):
                sides.append(width + 0.265)
            for pad_x in sides:
                if pad_x < 0:
                    self.lbox("poly", -0.43, bar0, x1, bar1)
                else:
                    self.lbox("poly", x0, bar0, width + 0.43, bar1)
                ends.append((pad_x, net))
        for pad_x, net in ends:
            self.lsquare("poly", pad_x, pad_y, 0.33)
            self.lsquare("licon", pad_x, pad_y, 0.17)
            self.lsquare("npc", pad_x, pad_y, 0.37)
            self.lsquare("li", pad_x, pad_y, 0.33)
            self.lsquare("mcon", pad_x, pad_y, 0.17)
            self.strap(pad_x, pad_y - 0.145, tracks[net])

        # source and drain strips
        for k, net in enumerate(strips):
            if net is None:
                continue
            xc = k * pitch + SD / 2
            li0, li1 = self.column(xc, w)
            if rail and net == rail:
                self.lbox("li", xc - 0.085, RAIL[1] - 0.1, xc + 0.085, li0 + 0.1)
                continue
            first, last = self.cuts("mcon", xc, li0, li1, 0.36)
            y = self.local_y(self.tracks[tracks[net]]["y"])
            if y > last:
                self.strap(xc, first - 0.06, tracks[net])
            else:
                self.strap(xc, last + 0.06, tracks[net])
        self.frame = (0.0, 0.0, 1, 1)
        return width

    # ---- tap rail -------------------------------------------------------------
    def rail(self, x0, x1, y0, y1, implant, metal=(None, None)):
        self.box("tap", x0, y0, x1, y1)
        self.box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        ym = (y0 + y1) / 2
        count = int((x1 - x0 - 0.24 - 0.17) / 0.34) + 1
        span = 0.17 + (count - 1) * 0.34
        start = (x0 + x1 - span) / 2
        for k in range(count):
            self.square("licon", start + 0.085 + k * 0.34, ym, 0.17)
        self.box("li", x0 + 0.04, y0 + 0.04, x1 - 0.04, y1 - 0.04)
        m0, m1 = metal
        if m0 is not None:
            count = int((x1 - x0 - 0.4) / 0.36) + 1
            span = 0.17 + (count - 1) * 0.36
            start = (x0 + x1 - span) / 2
            for k in range(count):
                self.square("mcon", start + 0.085 + k * 0.36, ym, 0.17)
            self.box("met1", m0, ym - 0.145, m1, ym + 0.145)

    def tap_column(self, x0, x1, y0, y1):
        x0, x1 = min(x0, x1), max(x0, x1)
        self.box("tap", x0, y0, x1, y1)
        self.box("psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        self.box("li", x0 + 0.04, y0 + 0.04, x1 - 0.04, y1 - 0.04)
        xc = (x0 + x1) / 2
        self.cuts("licon", xc, y0, y1, 0.34, margin=0.06)
        self.cuts("mcon", xc, y0 + 0.04, y1 - 0.04, 0.36, margin=0.03)
        self.box("met1", xc - 0.145, y0 + 0.01, xc + 0.145, y1 - 0.01)


# ----------------------------------------------------------------------------
# Preamplifier
# ----------------------------------------------------------------------------
def bias(canvas):
    """Mirror row, tracks, and the enable switch row above it."""
    mirror = {"w": 2.0, "l": 2.0, "pads": "both",
              "strips": ["vss", "tail", "vss", "tail", "vss", "ibias",
                         "vss", "tail", "vss", "tail", "vss"],
              "gates": ["ibias"] * 10}
    width = 10 * 2.0 + 11 * SD
    keys = {"ibias": "ibias", "tail": "tail"}
    canvas.mos((-width / 2, BIAS_Y, 1, 1), mirror, keys, rail="vss")
    x_rail = width / 2 + 0.3
    canvas.box("nsdm", -width / 2 - 0.125, BIAS_Y - 0.125, width / 2 + 0.125, BIAS_Y + 2.125)
    canvas.rail(-x_rail, x_rail, BIAS_Y + RAIL[0], BIAS_Y + RAIL[1], "psdm",
                metal=(-VSS_X[1], VSS_X[1]))
    for side in (-1, 1):
        canvas.via12(side * sum(VSS_X) / 2, BIAS_Y + sum(RAIL) / 2)
        canvas.via23(side * sum(VSS_X) / 2, BIAS_Y + sum(RAIL) / 2)

    # Enable switches. xmsh sits on the axis between the two outputs, xmen
    # is split into one finger each side, and xmoff shares the well of xmsh.
    keys = {"enable": "enable", "tail": "tail", "common": "common_low",
            "outp": "outp_low", "outn": "outn_low", "vdd": "vdd_low"}
    switch = {"w": 2.0, "l": 0.15, "strips": ["tail", "common"], "gates": ["enable"]}
    for side in (-1, 1):
        canvas.mos((side * 3.65, SWITCH_Y + 2.0, -side, -1), switch, keys)
    canvas.box("nsdm", -3.775, SWITCH_Y - 0.125, -2.775, SWITCH_Y + 2.125)
    canvas.box("nsdm", 2.775, SWITCH_Y - 0.125, 3.775, SWITCH_Y + 2.125)

    short = {"w": 1.0, "l": 0.15, "strips": ["outp", "outn"], "gates": ["enable"]}
    canvas.mos((-0.375, SWITCH_Y + 1.0, 1, -1), short, keys)
    pull = {"w": 0.42, "l": 0.15, "strips": ["common", "vdd"], "gates": ["enable"]}
    canvas.mos((1.10, SWITCH_Y + 0.42, 1, -1), pull, keys)
    canvas.box("psdm", -0.5, SWITCH_Y - 0.125, 0.5, SWITCH_Y + 1.125)
    canvas.box("psdm", 0.975, SWITCH_Y - 0.125, 1.975, SWITCH_Y + 0.545)

    # well tap above the two pfets, reaching vdd at its left end
    tap_y = SWITCH_Y + 1.40
    canvas.rail(-1.10, 2.10, tap_y, tap_y + 0.41, "nsdm")
    canvas.square("mcon", -0.75, tap_y + 0.205, 0.17)
    canvas.box("met1", -0.865, tap_y + 0.06, -0.635, Y_VDD_LOW)
    canvas.drop("vdd_low", -0.75)
    canvas.box("nwell", -1.30, SWITCH_Y - 0.60, 2.30, tap_y + 0.41 + 0.18)


def quad(canvas):
    """Input pair as a common-centroid quad, A B over B A, where A is xm1
    (inp, outn) and B is xm2 (inn, outp). Gates meet in the channel
    between the rows, drains and sources leave on the outer sides."""
    fingers = 2 * QUAD_FINGERS + 2
    pitch = QUAD_L + SD
    x0 = -(fingers * QUAD_L + (fingers + 1) * SD) / 2
    low_top = Y_QUAD_LOW + QUAD_W
    high_bottom = low_top + CHANNEL

    def strip_x(k):
        return x0 + k * pitch + SD / 2

    def finger_x(k):
        return x0 + SD + k * pitch + QUAD_L / 2

    rows = [
        # channel edge, direction away from it, gates and drain tracks
        # left and right, common track
        (low_top, -1, "inn", "inp", "outp_low", "outn_low", "common_low"),
        (high_bottom, 1, "inp", "inn", "outn_high", "outp_high", "common_high"),
    ]
    total = fingers * QUAD_L + (fingers + 1) * SD
    for edge, away, gate_left, gate_right, drain_left, drain_right, common in rows:
        canvas.frame = (0.0, edge, 1, away)
        canvas.lbox("diff", x0, 0, x0 + total, QUAD_W)
        canvas.lbox("nsdm", x0 - 0.125, -0.125, x0 + total + 0.125, QUAD_W + 0.125)
        for k in range(fingers):
            left = x0 + SD + k * pitch
            canvas.lbox("poly", left, -0.53, left + QUAD_L, QUAD_W + 0.13)

        # gate bars in the channel, one a half device
        canvas.lbox("npc", x0 - 0.45, -0.55, x0 + total + 0.45, -0.18)
        for first, last, net in ((1, QUAD_FINGERS, gate_left),
                                 (QUAD_FINGERS + 1, 2 * QUAD_FINGERS, gate_right)):
            bar0 = x0 + SD + first * pitch
            bar1 = x0 + SD + last * pitch + QUAD_L
            canvas.lbox("poly", bar0, -0.53, bar1, -0.20)
            canvas.lbox("li", bar0, -0.53, bar1, -0.20)
            for k in range(first, last + 1):
                canvas.lsquare("licon", finger_x(k), -0.365, 0.17)

        # dummy fingers at both ends, gate tied to the outer strip
        for k, pad_x, strip in ((0, x0 - 0.265, 0), (fingers - 1, x0 + total + 0.265, fingers)):
            left = x0 + SD + k * pitch
            canvas.lbox("poly", min(left, pad_x), -0.53, max(left + QUAD_L, pad_x), -0.20)
            canvas.lsquare("poly", pad_x, -0.365, 0.33)
            canvas.lsquare("licon", pad_x, -0.365, 0.17)
            canvas.lbox("li", min(pad_x - 0.165, strip_x(strip) - 0.085), -0.53,
                        max(pad_x + 0.165, strip_x(strip) + 0.085), -0.20)
            canvas.lbox("li", strip_x(strip) - 0.085, -0.53, strip_x(strip) + 0.085, 0.2)

        # drains on the even strips inside the dummies, common elsewhere
        for k in range(fingers + 1):
            xc = strip_x(k)
            if k % 2 == 0 and 2 <= k <= fingers - 2:
                key = drain_left if xc < 0 else drain_right
            else:
                key = common
            li0, li1 = canvas.column(xc, QUAD_W)
            first, last = canvas.cuts("mcon", xc, li1 - STRAP_L, li1, 0.36)
            canvas.strap(xc, first - 0.06, key)
    canvas.frame = (0.0, 0.0, 1, 1)

    # Gates. The two halves of each input join in one cross on the axis,
    # inp on metal1 and inn on metal2, and each input leaves from the outer
    # end of its upper bar. Tracks through the channel crossed each other's
    # jogs and added about 1 fF between the inputs.
    y_top_bar = high_bottom - 0.365
    y_low_bar = low_top + 0.365
    inner, outer = abs(finger_x(QUAD_FINGERS)), abs(finger_x(QUAD_FINGERS - 1))
    y_inp, y_inn = low_top + 1.90, low_top + 1.30
    for xc, yc in ((-inner, y_top_bar), (inner, y_low_bar),
                   (outer, y_top_bar), (-outer, y_low_bar)):
        canvas.square("mcon", xc, yc, 0.17)
    canvas.box("met1", -inner - 0.115, y_inp - 0.115, -inner + 0.115, y_top_bar + 0.145)
    canvas.box("met1", -inner - 0.115, y_inp - 0.115, inner + 0.115, y_inp + 0.115)
    canvas.box("met1", inner - 0.115, y_low_bar - 0.145, inner + 0.115, y_inp + 0.115)
    for xc, yc in ((outer, y_top_bar), (-outer, y_low_bar)):
        canvas.via12(xc, yc)
    canvas.box("met2", outer - 0.15, y_inn - 0.15, outer + 0.15, y_top_bar)
    canvas.box("met2", -outer - 0.15, y_inn - 0.15, outer + 0.15, y_inn + 0.15)
    canvas.box("met2", -outer - 0.15, y_low_bar, -outer + 0.15, y_inn + 0.15)
    exit_x = abs(finger_x(1))
    for side in (-1, 1):
        canvas.square("mcon", side * exit_x, y_top_bar, 0.17)
        canvas.via12(side * exit_x, y_top_bar)
        canvas.box("met2", side * exit_x, y_top_bar - 0.15, side * EDGE_X, y_top_bar + 0.15)

    # substrate taps beside the rows
    y0, y1 = Y_QUAD_LOW, high_bottom + QUAD_W
    for side in (-1, 1):
        canvas.tap_column(side * TAP_X[0], side * TAP_X[1], y0, y1)
        for y in (y0 + 2.0, y1 - 2.0):
            canvas.box("met1", side * sum(TAP_X) / 2, y - 0.15, side * sum(VSS_X) / 2, y + 0.15)
            canvas.via12(side * sum(VSS_X) / 2, y)
            canvas.via23(side * sum(VSS_X) / 2, y)
    return y_top_bar


# ----------------------------------------------------------------------------
# Load resistors and output capacitors
# ----------------------------------------------------------------------------
def resistors(canvas, y, y_top_rail):
    """Fourteen segments, A (vdd to outn) on the even places from the left
    and B (vdd to outp) on the odd ones. Both start at the top on the outer
    places and end at the bottom next to them."""
    count = 2 * RES_SEGMENTS
    lefts = [(k - (count - 1) / 2) * RES_PITCH - RES_W / 2 for k in range(count)]
    top = y + RES_SEG_L
    for left in lefts:
        canvas.box("polyres", left, y, left + RES_W, top)
        canvas.box("poly", left, y - 2.1, left + RES_W, top + 2.1)
        for head in (y - 2.08, top + 0.08):
            for slot in (0.20, 0.61):
                canvas.box("licon", left + slot, head, left + slot + 0.19, head + 2.0)
        canvas.box("li", left, y - 2.16, left + RES_W, y)
        canvas.box("li", left, top, left + RES_W, top + 2.16)
    x0, x1 = lefts[0], lefts[-1] + RES_W
    canvas.box("psdm", x0 - 0.11, y - 2.21, x1 + 0.11, top + 2.21)
    canvas.box("npc", x0 - 0.095, y - 2.195, x1 + 0.095, top + 2.195)
    canvas.box("rpm", x0 - 0.29, y - 2.3, x1 + 0.29, top + 2.3)

    def centre(k):
        return lefts[k] + RES_W / 2

    def head(k, end):
        # four mcons in the head, metal1 over them; returns the far end
        xc = centre(k)
        if end == "bottom":
            ys = [y - 0.30 - i * 0.36 for i in range(4)]
        else:
            ys = [top + 0.30 + i * 0.36 for i in range(4)]
        for yc in ys:
            canvas.square("mcon", xc, yc, 0.17)
        canvas.box("met1", xc - 0.115, min(ys) - 0.145, xc + 0.115, max(ys) + 0.145)
        return min(ys) - 0.145 if end == "bottom" else max(ys) + 0.145

    # chains, each a list of places in the order of the current
    chain_a = list(range(0, count, 2))
    chain_b = list(range(count - 1, 0, -2))
    jumpers = {"bottom": [], "top": []}
    for chain in (chain_a, chain_b):
        for index in range(len(chain) - 1):
            end = "bottom" if index % 2 == 0 else "top"
            jumpers[end].append(tuple(sorted((chain[index], chain[index + 1]))))

    # Jumpers of the two chains overlap by one place. The one nearer the
    # axis takes the level nearer the heads, so that the two chains stay
    # mirror images except for the pair that straddles the axis.
    axis = (count - 1) / 2
    levels = {}
    for end, pairs in jumpers.items():
        for pair in sorted(pairs, key=lambda p: (abs(sum(p) / 2 - axis), p[0])):
            taken = {levels[other] for other in pairs
                     if other in levels and other[0] < pair[1] and pair[0] < other[1]}
            levels[pair] = min(level for level in (0, 1, 2) if level not in taken)
    for end, pairs in jumpers.items():
        for pair in pairs:
            if end == "bottom":
                yl = y - 2.45 - 0.60 * levels[pair]
            else:
                yl = top + 2.45 + 0.60 * levels[pair]
            for k in pair:
                far = head(k, end)
                canvas.box("met1", centre(k) - 0.115, far, centre(k) + 0.115, yl)
                canvas.square("via1", centre(k), yl, 0.15)
                canvas.box("met1", centre(k) - 0.13, yl - 0.16, centre(k) + 0.13, yl + 0.16)
            canvas.box("met2", centre(pair[0]) - 0.16, yl - 0.15, centre(pair[1]) + 0.16, yl + 0.15)

    # supply ends up to the latch rail, outputs down to their tracks
    for k in (chain_a[0], chain_b[0]):
        far = head(k, "top")
        canvas.box("met1", centre(k) - 0.115, far, centre(k) + 0.115, y_top_rail)
    for k, key in ((chain_a[-1], "outn_high"), (chain_b[-1], "outp_high")):
        far = head(k, "bottom")
        canvas.box("met1", centre(k) - 0.115, far, centre(k) + 0.115, canvas.tracks[key]["y"])
        canvas.drop(key, centre(k))
    return y - 2.3, top + 2.3


def capacitors(canvas, y):
    """Both capacitors, top plate on the output, bottom plate on vss."""
    side = CAP_SIDE
    for sign in (-1, 1):
        x0 = sign * CAP_X
        x1 = sign * (CAP_X + side)
        xl, xr = min(x0, x1), max(x0, x1)
        canvas.box("capm", xl, y, xr, y + side)
        canvas.box("met3", xl - 0.14, y - 0.14, xr + 0.14, y + side + 0.14)
        canvas.box("met4", xl + 0.2, y + 0.2, xr - 0.2, y + side - 0.2)
        steps = int((side - 1.0) / 1.0) + 1
        for i in range(steps):
            for j in range(steps):
                canvas.square("via3", xl + 0.75 + i * 1.0, y + 0.75 + j * 1.0, 0.2)

        # bottom plate out to the vss vertical along the lower edge
        outer = sign * VSS_X[1]
        canvas.box("met3", x1, y - 0.14, outer, y + 1.2)

        # top plate out over the supplies to the output vertical
        xo = sign * sum(OUT_X) / 2
        canvas.box("met4", x1 - sign * 0.2, y + side - 1.6, xo + sign * 0.25, y + side - 0.6)
        canvas.via34(xo, y + side - 1.1)
        canvas.box("met3", xo - 0.25, y + side - 1.35, xo + 0.25, y + side - 0.85)


# ----------------------------------------------------------------------------
# Latch
# ----------------------------------------------------------------------------
# Roles of the nets on one side, the right (n) side first. X is this side's
# latch node and XO the other's, O this side's set-reset output and OO the
# other's; both pairs swap at the axis.
ROLES = {
    1:  {"IN": "midn", "D": "dn", "X": "xp", "XO": "xn", "S": "sp", "O": "q", "OO": "qb"},
    -1: {"IN": "midp", "D": "dp", "X": "xn", "XO": "xp", "S": "sn", "O": "qb", "OO": "q"},
}

# track order in the channel, from the pfet row up
LATCH_TRACKS = ["O", "OO", "S", "X", "XO", "D", "strobe", "tail", "IN"]

# pfet row, outwards from the axis: xr2 and xr4, xm6, xip1, xq1 and xq2.
# The positions stagger the straps of the two rows. The reset pair keeps its
# strobe pad on the outer end: on the inner end it coupled strobe more onto
# the crossover's metal1 net than onto its metal3 net, which read 0.27 mV
# of offset at ff_hot.
PFETS = [
    {"x": 1.535, "w": 1.0, "l": 0.15, "strips": ["X", "vdd", "D"],
     "gates": ["strobe", "strobe"], "pads": "right"},
    {"x": 3.850, "w": 2.0, "l": 0.15, "strips": ["X", "vdd"], "gates": ["XO"]},
    {"x": 5.450, "w": 1.0, "l": 0.15, "strips": ["vdd", "S"], "gates": ["X"]},
    {"x": 7.200, "w": 2.0, "l": 0.15, "strips": ["vdd", None, "O"], "gates": ["S", "OO"]},
]
# nfet row, outwards from the tail device: xm2, xm4, xip2, xq3 and xq4
NFETS = [
    {"x": 1.800, "w": 4.0, "l": 0.30, "strips": ["tail", "D"], "gates": ["IN"]},
    {"x": 3.700, "w": 2.0, "l": 0.15, "strips": ["D", "X"], "gates": ["XO"]},
    {"x": 5.450, "w": 0.5, "l": 0.15, "strips": ["vss", "S"], "gates": ["X"]},
    {"x": 7.200, "w": 0.5, "l": 0.15, "strips": ["vss", "O", "vss"], "gates": ["S", "OO"]},
]
CROSS_X = 0.45


def right_pad(device):
    return device.get("pads") in ("right", "both") or len(set(device["gates"])) > 1


def latch(canvas, y_pfet):
    y_first = y_pfet + 2.0 + 0.53 + 0.57
    y_track = {role: y_first + index * PITCH for index, role in enumerate(LATCH_TRACKS)}
    y_nfet = y_track["IN"] + 0.57 + 0.53 + 4.0

    # tracks: own roles per side, shared nets across
    for side in (-1, 1):
        for role in ("O", "OO", "X", "XO"):
            canvas.track((side, role), y_track[role], side * (CROSS_X - 0.20))
        for role in ("S", "D", "IN"):
            canvas.track((side, role), y_track[role])
        canvas.track((side, "IN"), y_track["IN"], side * sum(OUT_X) / 2)
    canvas.track("strobe", y_track["strobe"])
    canvas.track("tail_latch", y_track["tail"])

    def keys(side):
        table = {role: (side, role) for role in ROLES[side]}
        table.update({"strobe": "strobe", "tail": "tail_latch"})
        return table

    # rows, mirrored
    x_far = 0.0
    for side in (-1, 1):
        for device in PFETS:
            x = device["x"]
            width = canvas.mos((side * x, y_pfet, side, 1), device, keys(side), rail="vdd")
            canvas.box("psdm", side * (x - 0.125), y_pfet - 0.125,
                       side * (x + width + 0.125), y_pfet + device["w"] + 0.125)
            x_far = max(x_far, x + width + (0.43 if right_pad(device) else 0.0))
        for device in NFETS:
            x = device["x"]
            width = canvas.mos((side * x, y_nfet, side, -1), device, keys(side), rail="vss")
            canvas.box("nsdm", side * (x - 0.125), y_nfet + 0.125,
                       side * (x + width + 0.125), y_nfet - device["w"] - 0.125)
            x_far = max(x_far, x + width + (0.43 if right_pad(device) else 0.0))

    # clocked tail xmt on the axis, one finger each side of the tail strip
    tail = {"w": 2.0, "l": 0.15, "strips": ["vss", "tail", "vss"],
            "gates": ["strobe", "strobe"], "pads": "both"}
    canvas.mos((-0.60, y_nfet, 1, -1), tail, {"strobe": "strobe", "tail": "tail_latch"}, rail="vss")
    canvas.box("nsdm", -0.725, y_nfet + 0.125, 0.725, y_nfet - 2.125)

    # rails: n-tap under the pfets, p-tap over the nfets
    x_rail = x_far + 0.30
    canvas.rail(-x_rail, x_rail, y_pfet + RAIL[0], y_pfet + RAIL[1], "nsdm",
                metal=(-VDD_X[1], VDD_X[1]))
    canvas.box("nwell", -x_rail - 0.30, y_pfet + RAIL[0] - 0.30, x_rail + 0.30, y_pfet + 2.0 + 0.60)
    canvas.rail(-x_rail, x_rail, y_nfet - RAIL[1], y_nfet - RAIL[0], "psdm",
                metal=(-VSS_X[1], VSS_X[1]))
    y_vdd = y_pfet + sum(RAIL) / 2
    y_vss = y_nfet - sum(RAIL) / 2
    for side in (-1, 1):
        for xc, yc in ((sum(VDD_X) / 2, y_vdd), (sum(VSS_X) / 2, y_vss)):
            canvas.via12(side * xc, yc)
            canvas.via23(side * xc, yc)

    # crossovers: the right X and O step over on metal3, XO and OO on metal1
    for low, high in (("X", "XO"), ("O", "OO")):
        y0, y1 = y_track[low], y_track[high]
        ym = (y0 + y1) / 2
        c = CROSS_X
        canvas.square("via2", c, y0, 0.2)
        canvas.box("met3", c - 0.2, y0 - 0.2, c + 0.2, ym + 0.2)
        canvas.box("met3", -c - 0.2, ym - 0.2, c + 0.2, ym + 0.2)
        canvas.box("met3", -c - 0.2, ym - 0.2, -c + 0.2, y1 + 0.2)
        canvas.square("via2", -c, y1, 0.2)
        canvas.square("via1", c, y1, 0.15)
        canvas.box("met1", c - 0.13, ym - 0.13, c + 0.13, y1 + 0.16)
        canvas.box("met1", -c - 0.13, ym - 0.13, c + 0.13, ym + 0.13)
        canvas.box("met1", -c - 0.13, y0 - 0.16, -c + 0.13, ym + 0.13)
        canvas.square("via1", -c, y0, 0.15)

    # inputs from the output verticals
    for side in (-1, 1):
        canvas.via23(side * sum(OUT_X) / 2, y_track["IN"])
    return y_track, y_vdd, y_vss


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("comparator")
canvas = Canvas(layout, cell)

# ---- tracks below and above the quad -----------------------------------------
x_out = sum(OUT_X) / 2
canvas.track("ibias", Y_IBIAS, -EDGE_X)
canvas.track("tail", Y_TAIL)
canvas.track("enable", Y_ENABLE, -EDGE_X)
canvas.track("vdd_low", Y_VDD_LOW, -sum(VDD_X) / 2, sum(VDD_X) / 2)
quad_top = Y_QUAD_LOW + 2 * QUAD_W + CHANNEL
for index, (low, high) in enumerate((("outn_low", "common_high"), ("outp_low", "outn_high"),
                                     ("common_low", "outp_high"))):
    canvas.track(low, Y_VDD_LOW + (index + 1) * PITCH)
    canvas.track(high, quad_top + (index + 1) * PITCH)
for key in ("outp_low", "outp_high"):
    canvas.track(key, canvas.tracks[key]["y"], -x_out)
for key in ("outn_low", "outn_high"):
    canvas.track(key, canvas.tracks[key]["y"], x_out)
for key in ("common_low", "common_high"):
    canvas.track(key, canvas.tracks[key]["y"], -COMMON_X, COMMON_X)

# ---- blocks -------------------------------------------------------------------
bias(canvas)
y_inputs = quad(canvas)
res_y = canvas.tracks["outp_high"]["y"] + 1.0 + 2.3 + 2.1
y_pfet = res_y + RES_SEG_L + 2.1 + 2.6 + 1.20
resistors(canvas, res_y, y_pfet + sum(RAIL) / 2)
capacitors(canvas, res_y + RES_SEG_L / 2 - CAP_SIDE / 2)
y_track, y_vdd, y_vss = latch(canvas, y_pfet)

# ---- verticals ----------------------------------------------------------------
for side, key_low, key_high in ((-1, "outp_low", "outp_high"), (1, "outn_low", "outn_high")):
    canvas.box("met3", side * OUT_X[0], canvas.tracks[key_low]["y"] - 0.2, side * OUT_X[1],
               y_track["IN"] + 0.2)
    for key in (key_low, key_high):
        canvas.via23(side * x_out, canvas.tracks[key]["y"])

# supplies
y_vss_low = BIAS_Y + sum(RAIL) / 2
for side in (-1, 1):
    canvas.box("met3", side * VSS_X[0], y_vss_low - 0.4, side * VSS_X[1], y_vss + 0.4)
    canvas.box("met3", side * VDD_X[0], Y_VDD_LOW - 0.4, side * VDD_X[1], y_vdd + 0.4)
    canvas.via23(side * sum(VDD_X) / 2, Y_VDD_LOW)

canvas.draw_tracks()

# the two quad commons, joined beside the rows
for side in (-1, 1):
    xc = side * COMMON_X
    canvas.via23(xc, canvas.tracks["common_low"]["y"])
    canvas.via23(xc, canvas.tracks["common_high"]["y"])
    canvas.box("met3", xc - 0.2, canvas.tracks["common_low"]["y"], xc + 0.2,
               canvas.tracks["common_high"]["y"])

# ---- ports ------------------------------------------------------------------
ports = [
    ("inp",    "met2", -EDGE_X + 0.3, y_inputs),
    ("inn",    "met2",  EDGE_X - 0.3, y_inputs),
    ("ibias",  "met2", -EDGE_X + 0.3, Y_IBIAS),
    ("enable", "met2", -EDGE_X + 0.3, Y_ENABLE),
    ("midp",   "met2", -x_out, canvas.tracks["outp_high"]["y"]),
    ("midn",   "met2",  x_out, canvas.tracks["outn_high"]["y"]),
    ("strobe", "met2",  0.0, y_track["strobe"]),
    ("q",      "met2",  2.0, y_track["O"]),
    ("qb",     "met2", -2.0, y_track["O"]),
    ("vdd",    "met1",  0.0, y_vdd),
    ("vss",    "met1",  0.0, y_vss_low),
]
for text, layer, x, y in ports:
    canvas.label(layer, text, x, y)

# merge each layer
for index in canvas.index.values():
    region = db.Region(cell.shapes(index))
    cell.shapes(index).clear()
    cell.shapes(index).insert(region.merged())

write(layout, cell, OUT)
