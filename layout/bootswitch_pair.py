# ----------------------------------------------------------------------------
# bootswitch_pair.py   draws the mirrored bootstrapped switch pair
# ----------------------------------------------------------------------------
import pathlib

import klayout.db as db

from layers import LABELS, LAYERS
from shapes import Shapes, snap, write

OUT = pathlib.Path("build/gds/bootswitch_pair.gds")

# ----------------------------------------------------------------------------
# Floorplan of one half, in um
# ----------------------------------------------------------------------------
# Devices sit in one row on y = 0, every terminal rises on metal1 to a
# metal2 track of its net, and the capacitor and resistor sit above the
# tracks. The half is mirrored about x = 0, where the shared tracks meet.
SD          = 0.30    # source/drain strip beside each finger
DEV_GAP     = 1.00    # diffusion to diffusion, gate pad included
TRACK_Y0    = 3.60
TRACK_PITCH = 0.60
TRACK_W     = 0.30
RAIL_Y      = (-0.90, -0.49)    # substrate and well tap rails

# Track order, bottom up. The quiet input and supply tracks keep the clock
# edges off gmid and pgate, which sit near the device limit. vinx carries the
# other half's input to xcancel and sits above gmid, because below it the
# gmid and sample_b straps would run side by side for one more pitch. hold,
# the local clock of xgoff, runs on top beside boost, whose edges go the
# same way.
TRACKS = ["gate", "vin", "gmid", "vinx", "vdd", "pgate", "cbbot", "csrc",
          "cbtop", "sample_b", "sample", "boost", "hold"]
SHARED = {"sample", "sample_b", "boost", "vdd"}

# Input-to-output coupling on the main switch feeds the moving input onto
# the held sample, and drain-to-source coupling on the cascode kicks gmid
# when the gate rises. Both get wider strips, and the output leaves the main
# switch downwards to a track under the tap rail, so that its straps run
# beside the input straps only over the diffusion. The strips of xcancel
# are 0.04 um narrower than those of xmain, which brings its extracted vinx
# to vout coupling to the vin to vout coupling of xmain.
WIDE_STRIPS = {"xmain": 0.60, "xcancel": 0.56, "xgcas": 0.60}
BELOW       = {"vout": -1.60}
CROSS_X     = 0.45    # input crossover legs, each side of the centre line

# boost is lifted off the sample track. At the usual pitch over the longer
# row, the sample edge kicked the booster's kick node past the gmid peak.
LIFT        = {"boost": 0.15, "hold": 0.15}

# The strip beside the gate pad takes the drain, except on the three pgate
# devices and the two hold devices, where pgate and hold take the far strip to
# keep them off the sample and gate straps, whose edges otherwise kick them
# above the device limit.
# xcancel is xmain held off, from the other half's input to this output. It
# couples vinx onto vout as xmain couples vin, so the input feedthrough
# cancels in the differential held sample. A drawn copy tracks that coupling
# over process, where a metal capacitor would not.
# name        w     l     fingers  drain    gate        source
NMOS = [
    ("xcancel", 2.5,  0.15, 4,       "vinx",  "vss",      "vout"),
    ("xmain",   2.5,  0.15, 4,       "vin",   "gate",     "vout"),
    ("xinbot",  2.0,  0.15, 1,       "vin",   "gate",     "cbbot"),
    ("xinkick", 0.5,  0.50, 1,       "vin",   "sample",   "cbbot"),
    ("xpghold", 0.42, 0.15, 1,       "cbbot", "gate",     "pgate"),
    ("xpgon",   0.42, 0.15, 1,       "cbbot", "sample",   "pgate"),
    ("xbotrst", 1.0,  0.15, 1,       "cbbot", "sample_b", "vss"),
    ("xgoff",   2.0,  0.50, 3,       "gmid",  "hold",     "vss"),
    ("xgcas",   2.5,  0.15, 4,       "gate",  "vdd",      "gmid"),
    ("xcharge", 1.0,  0.15, 1,       "vdd",   "boost",    "cbtop"),
    ("xholdn",  0.5,  0.15, 1,       "vss",   "sample",   "hold"),
]
PMOS_VDD = [
    ("xgpre",   0.42, 0.15, 1,       "gmid",  "sample_b", "vdd"),
    ("xpgup",   0.42, 0.15, 1,       "vdd",   "sample",   "pgate"),
    ("xholdp",  0.55, 0.15, 1,       "vdd",   "sample",   "hold"),
]
PMOS_TOP = ("xtop", 2.0,  0.15, 1,       "gate",  "pgate",    "csrc")

# Thick-oxide devices get hvi and the n-tip implant, each 0.185 um round the
# diffusion as Magic writes them. The neighbours' diffusion stays 1 um away,
# well clear of the 0.36 um between thin and thick diffusion.
THICK       = {"xgoff"}
HV_MARGIN   = 0.185

RES_SEGMENTS = 4        # res_high_po w=0.35 l=40 as four 10 um segments
RES_W        = 0.35
RES_SEG_L    = 10.0
RES_PITCH    = 0.80
RES_X        = 19.60
RES_Y        = 13.00    # bottom of the lowest body
CAP_SIDE     = 13.0     # cap_mim_m3_1 w=13 l=13
CAP_X        = 5.60
CAP_Y        = 12.00


def track_y(net):
    if net in BELOW:
        return BELOW[net]
    return TRACK_Y0 + TRACKS.index(net) * TRACK_PITCH + LIFT.get(net, 0.0)


class Half(Shapes):
    def __init__(self, layout, cell):
        super().__init__(layout, cell)
        self.drops = {net: [] for net in TRACKS + list(BELOW)}
        self.reach = {net: [] for net in TRACKS + list(BELOW)}
        self.crossings = []

    # ---- primitives ---------------------------------------------------------
    def strap(self, xc, y0, net):
        # metal1 from y0 to the net's track, via added with the tracks
        self.box("met1", xc - 0.115, y0, xc + 0.115, track_y(net))
        self.drops[net].append(xc)

    def cuts(self, layer, xc, y0, y1, pitch):
        # 0.17 um cuts on a pitch, as many as fit, centred in y
        count = max(1, int((y1 - y0 - 0.17) / pitch) + 1)
        span = 0.17 + (count - 1) * pitch
        first = snap(y0 + (y1 - y0 - span) / 2)
        for k in range(count):
            self.square(layer, xc, first + 0.085 + k * pitch, 0.17)
        return first, first + span

    def column(self, xc, y0, y1):
        # licon and li column on a contacted strip, 0.04 um inside the diffusion
        first, last = self.cuts("licon", xc, y0 + 0.04, y1 - 0.04, 0.34)
        li0, li1 = first - 0.08, last + 0.08
        if li1 - li0 < 0.40:
            middle = (li0 + li1) / 2
            li0, li1 = middle - 0.20, middle + 0.20
        self.box("li", xc - 0.085, li0, xc + 0.085, li1)
        return li0, li1

    def mcons(self, xc, y0, y1):
        first, last = self.cuts("mcon", xc, y0, y1, 0.36)
        return first - 0.06, last + 0.06

    # ---- transistor ---------------------------------------------------------
    def mos(self, x, device, rail_net):
        name, w, l, fingers, drain, gate, source = device
        sd = WIDE_STRIPS.get(name, SD)
        pitch = sd + l
        width = fingers * l + (fingers + 1) * sd
        self.box("diff", x, 0, x + width, w)
        if name in THICK:
            for layer in ("hvi", "hvntm"):
                self.box(layer, x - HV_MARGIN, -HV_MARGIN,
                         x + width + HV_MARGIN, w + HV_MARGIN)
        bar0, bar1 = w + 0.20, w + 0.40
        for k in range(fingers):
            left = x + sd + k * pitch
            self.box("poly", left, -0.13, left + l, bar1)

        # gate bar and contact pad left of the diffusion
        pad_x, pad_y = x - 0.265, bar0 + 0.165
        self.box("poly", x - 0.43, bar0, x + sd + (fingers - 1) * pitch + l, bar1)
        self.square("poly", pad_x, pad_y, 0.33)
        self.square("licon", pad_x, pad_y, 0.17)
        self.square("npc", pad_x, pad_y, 0.37)
        self.square("li", pad_x, pad_y, 0.33)
        self.square("mcon", pad_x, pad_y, 0.17)
        if gate == "vss":
            self.box("met1", pad_x - 0.115, sum(RAIL_Y) / 2, pad_x + 0.115, pad_y + 0.145)
        else:
            self.strap(pad_x, pad_y - 0.145, gate)

        # source and drain strips
        for k in range(fingers + 1):
            xc = x + k * pitch + sd / 2
            net = drain if k % 2 == 0 else source
            li0, li1 = self.column(xc, 0, w)
            if net == rail_net:
                self.box("li", xc - 0.085, RAIL_Y[1] - 0.1, xc + 0.085, li0 + 0.1)
            bottom, top = self.mcons(xc, li0, li1) if net != "vss" else (0, 0)
            if net in BELOW:
                self.strap(xc, top, net)
                self.crossings.append(xc)
            elif net != "vss":
                self.strap(xc, bottom, net)
        return x + width

    # ---- tap rail -----------------------------------------------------------
    def rail(self, x0, x1, implant, metal=True):
        y0, y1 = RAIL_Y
        self.box("tap", x0, y0, x1, y1)
        self.box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        count = int((x1 - x0 - 0.24 - 0.17) / 0.34) + 1
        for k in range(count):
            self.square("licon", x0 + 0.205 + k * 0.34, (y0 + y1) / 2, 0.17)
        # a rail on the centre line runs on into its mirror image
        inset = 0.0 if x0 == 0.0 else 0.04
        self.box("li", x0 + inset, y0 + 0.04, x1 - 0.04, y1 - 0.04)
        if metal:
            # metal1 and its mcons stop where an output strap crosses
            ym = (y0 + y1) / 2
            for k in range(int((x1 - x0 - 0.4) / 0.36) + 1):
                xc = x0 + 0.205 + k * 0.36
                if all(abs(xc - cross) > 0.55 for cross in self.crossings):
                    self.square("mcon", xc, ym, 0.17)
            start = x0
            for cross in sorted(self.crossings) + [x1 + 0.4]:
                if cross - 0.4 > start:
                    self.box("met1", start, ym - 0.145, min(cross - 0.4, x1), ym + 0.145)
                start = cross + 0.4

    # ---- poly resistor ------------------------------------------------------
    def resistor(self, x, y):
        # Each head carries one 0.19 x 2.0 um licon slot, the only contact
        # the high-ohmic poly allows.
        lefts = []
        for k in range(RES_SEGMENTS):
            left = x + k * RES_PITCH
            self.box("polyres", left, y, left + RES_W, y + RES_SEG_L)
            self.box("poly", left, y - 2.1, left + RES_W, y + RES_SEG_L + 2.1)
            for head in (y - 2.08, y + RES_SEG_L + 0.08):
                self.box("licon", left + 0.08, head, left + 0.27, head + 2.0)
            self.box("li", left, y - 2.16, left + RES_W, y)
            self.box("li", left, y + RES_SEG_L, left + RES_W, y + RES_SEG_L + 2.16)
            lefts.append(left)
        right = x + (RES_SEGMENTS - 1) * RES_PITCH + RES_W
        self.box("psdm", x - 0.11, y - 2.21, right + 0.11, y + RES_SEG_L + 2.21)
        self.box("npc", x - 0.095, y - 2.195, right + 0.095, y + RES_SEG_L + 2.195)
        self.box("rpm", x - 0.29, y - 2.3, right + 0.29, y + RES_SEG_L + 2.3)

        # series jumpers, top then bottom
        for k in range(0, RES_SEGMENTS - 1, 2):
            self.box("li", lefts[k], y + RES_SEG_L + 1.0, lefts[k + 1] + RES_W,
                     y + RES_SEG_L + 1.5)
        for k in range(1, RES_SEGMENTS - 1, 2):
            self.box("li", lefts[k], y - 1.5, lefts[k + 1] + RES_W, y - 1.0)

        # ends down to the tracks
        for left, net in ((lefts[0], "cbtop"), (lefts[-1], "csrc")):
            xc = left + RES_W / 2
            for k in range(4):
                self.square("mcon", xc, y - 0.3 - k * 0.36, 0.17)
            self.box("met1", xc - 0.115, track_y(net), xc + 0.115, y - 0.155)
            self.drops[net].append(xc)

    # ---- MIM capacitor ------------------------------------------------------
    def capacitor(self, x, y):
        side = CAP_SIDE
        self.box("capm", x, y, x + side, y + side)
        self.box("met3", x - 0.14, y - 0.14, x + side + 0.14, y + side + 0.14)
        self.box("met4", x + 0.2, y + 0.2, x + side - 0.2, y + side - 0.2)
        steps = int((side - 1.0) / 1.0) + 1
        for i in range(steps):
            for j in range(steps):
                self.square("via3", x + 0.5 + i * 1.0 + 0.1, y + 0.5 + j * 1.0 + 0.1, 0.2)

        # bottom plate down to its track on metal3
        yb = track_y("cbbot")
        self.box("met3", x + 1.0, yb - 0.2, x + 5.0, y)
        for k in range(8):
            xc = x + 1.3 + k * 0.5
            self.square("via2", xc, yb, 0.2)
            self.reach["cbbot"].append(xc)

        # top plate down to its track on metal4
        yt = track_y("cbtop")
        xs = x + 9.0
        self.box("met4", xs - 0.4, yt - 0.3, xs + 0.4, y + 0.5)
        self.square("via3", xs, yt, 0.2)
        self.square("via2", xs, yt, 0.2)
        self.box("met3", xs - 0.3, yt - 0.2, xs + 0.3, yt + 0.2)
        self.reach["cbtop"].append(xs)

    # ---- tracks -------------------------------------------------------------
    def tracks(self):
        for net, xs in self.drops.items():
            ends = xs + self.reach[net]
            y = track_y(net)
            x0 = 0.0 if net in SHARED else min(ends) - 0.25
            self.box("met2", x0, y - TRACK_W / 2, max(ends) + 0.25, y + TRACK_W / 2)
            for xc in xs:
                self.square("via1", xc, y, 0.15)
                self.box("met1", xc - 0.13, y - 0.16, xc + 0.13, y + 0.16)

    # ---- whole half ---------------------------------------------------------
    def draw(self):
        x = 0.80
        for device in NMOS:
            right = self.mos(x, device, "vss")
            x = right + DEV_GAP
        nmos_end = right
        self.box("nsdm", 0.0, -0.125, nmos_end + 0.125,
                 max(device[1] for device in NMOS) + 0.125)
        self.rail(0.0, nmos_end + 0.3, "psdm")

        # vdd well: the sources reach the rail on li
        well0 = nmos_end + 0.70
        x = well0 + 0.70
        first = x
        for device in PMOS_VDD:
            right = self.mos(x, device, "vdd")
            x = right + DEV_GAP
        self.box("psdm", first - 0.125, -0.125, right + 0.125,
                 max(device[1] for device in PMOS_VDD) + 0.125)
        self.rail(well0 + 0.35, right + 0.2, "nsdm", metal=False)
        well1 = right + 0.55
        self.box("nwell", well0, RAIL_Y[0] - 0.3, well1, 1.2)

        # cbtop well around the top switch, tapped on its right
        well0 = well1 + 1.40
        x = well0 + 0.70
        right = self.mos(x, PMOS_TOP, None)
        self.box("psdm", x - 0.125, -0.125, right + 0.125, PMOS_TOP[1] + 0.125)
        tap_x = right + 0.55
        self.rail(well0 + 0.35, tap_x + 0.3, "nsdm", metal=False)
        self.square("mcon", tap_x, sum(RAIL_Y) / 2, 0.17)
        self.strap(tap_x, sum(RAIL_Y) / 2 - 0.145, "cbtop")
        self.box("nwell", well0, RAIL_Y[0] - 0.3, tap_x + 0.65, PMOS_TOP[1] + 0.8)

        self.capacitor(CAP_X, CAP_Y)
        self.resistor(RES_X, RES_Y)
        self.reach["vin"].append(CROSS_X)
        self.reach["vinx"].append(CROSS_X)
        self.tracks()


# ----------------------------------------------------------------------------
# Pair
# ----------------------------------------------------------------------------
layout = db.Layout()
layout.dbu = 0.001
half_cell = layout.create_cell("bootswitch_half")
half = Half(layout, half_cell)
half.draw()

top = layout.create_cell("bootswitch_pair")
top.insert(db.DCellInstArray(half_cell.cell_index(), db.DTrans(db.DTrans.R0, 0, 0)))
top.insert(db.DCellInstArray(half_cell.cell_index(), db.DTrans(db.DTrans.M90, 0, 0)))
top.flatten(True)
layout.cleanup()


def box(layer, x0, y0, x1, y1):
    top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x0, y0, x1, y1))


# ---- input crossover --------------------------------------------------------
# Each input steps from its own vin track to the other half's vinx track:
# vinp on metal3 and vinn on metal1, mirror images apart from the layer.
y_in, y_cross = track_y("vin"), track_y("vinx")
y_mid = (y_in + y_cross) / 2
for x in (CROSS_X, -CROSS_X):
    box("via2", x - 0.1, (y_in if x > 0 else y_cross) - 0.1,
        x + 0.1, (y_in if x > 0 else y_cross) + 0.1)
    box("via1", x - 0.075, (y_cross if x > 0 else y_in) - 0.075,
        x + 0.075, (y_cross if x > 0 else y_in) + 0.075)
box("met3", CROSS_X - 0.2, y_in - 0.2, CROSS_X + 0.2, y_mid + 0.2)
box("met3", -CROSS_X - 0.2, y_mid - 0.2, CROSS_X + 0.2, y_mid + 0.2)
box("met3", -CROSS_X - 0.2, y_mid - 0.2, -CROSS_X + 0.2, y_cross + 0.2)
box("met1", -CROSS_X - 0.13, y_in - 0.16, -CROSS_X + 0.13, y_mid + 0.13)
box("met1", -CROSS_X - 0.13, y_mid - 0.13, CROSS_X + 0.13, y_mid + 0.13)
box("met1", CROSS_X - 0.13, y_mid - 0.13, CROSS_X + 0.13, y_cross + 0.16)

# ports: xp on the right, xn on the left
ports = [
    ("vinp",     "met2",  half.drops["vin"][0],  track_y("vin")),
    ("vinn",     "met2", -half.drops["vin"][0],  track_y("vin")),
    ("topp",     "met2",  half.drops["vout"][0], track_y("vout")),
    ("topn",     "met2", -half.drops["vout"][0], track_y("vout")),
    ("sample",   "met2",  0.5,                   track_y("sample")),
    ("sample_b", "met2",  0.5,                   track_y("sample_b")),
    ("boost",    "met2",  0.5,                   track_y("boost")),
    ("vdd",      "met2",  0.5,                   track_y("vdd")),
    ("vss",      "met1",  0.5,                   sum(RAIL_Y) / 2),
]
for text, layer, x, y in ports:
    top.shapes(layout.layer(*LABELS[layer])).insert(db.DText(text, db.DTrans(x, y)))

write(layout, top, OUT)
