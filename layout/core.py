"""Draws rampnet and cmp from the kit's rules with klayout.db and writes build/layout/rampnet.gds and
build/layout/cmp.gds (or the folder given)."""

import sys
from pathlib import Path

import klayout.db as db

# SIZES (um) of one drawn finger, as in the schematics
SIZE = {
    "switch": (2.0, 0.15),    # XMs1, XMs2: two fingers each
    "dummy": (1.5, 0.15),     # XMd1, XMd2: two fingers each
    "bottom": (4.0, 0.15),    # XMs3 to XMs6: two fingers each
    "boot": (0.84, 0.15),     # XMc, XMt, XMb, XMi, XMoa, XMob
    "z": (0.42, 0.15),        # XMzp, XMzn
    "n": (0.42, 0.15),
    "p": (0.84, 0.15),
    "n_slow": (0.42, 0.5),    # XMdan, XMdbn
    "n_fall": (0.42, 2.0),    # XMr1a
    "p_slow": (0.84, 0.5),    # XMdap, XMdbp
    "nor_p": (1.68, 0.15),    # NOR pull-ups, two in series
    "source": (4.0, 1.0),     # XMt: three fingers; XM8
    "source3": (3.0, 1.0),    # XM6, XM10
    "load": (0.42, 6.0),      # XMr1, in triode
    "cut": (4.0, 0.15),       # XMts
    "pair": (2.0, 0.25),      # XM1, XM2: four fingers each
    "mirror": (3.0, 2.0),     # XM3, XM4: two fingers each
    "stage": (1.0, 0.5),      # XM5, XM9, XMca
    "series": (1.0, 0.15),    # XM5s to XM10s
    "az": (0.42, 0.3),        # XMsw, XMsw3
    "last": (0.42, 1.0),      # XM7
    "clamp": (4.0, 0.25),     # XMcb: four fingers
    "cancel": (0.84, 0.75),   # XMkc
    "sink": (2.0, 1.0),       # XMct
    "sink_cut": (2.0, 0.15),  # XMcts
}
UNIT_CAP = 15.65              # XC11 to XC28
BOOT_CAP = 8.7                # XCb1, XCb2
PLATE_CAP = 22.1              # XCp1, XCp2

# RAMPNET ROW: kind, size, nets along the diffusion (drain or source, gate, ...), well
# "-" is an uncontacted node between two gates in series.
SIDE = [  # S1 side, from the outer end inwards; the S2 side is its mirror image
    ("ntap", None, "t1", "t1"),
    ("pmos", "boot", "VDDA g1 t1 z1 g1", "t1"),                  # XMc1, XMt1
    ("ptap", None, "VSS", None),
    ("nmos", "boot", "VSS lkd bs1 g1 RAMPC", None),              # XMb1, XMi1
    ("nmos", "z", "bs1 lockb z1", None),                         # XMzn1
    ("ptap", None, "VSS", None),
    ("nmos", "switch", "RAMPC g1 X1 g1 RAMPC", None),            # XMs1
    ("nmos", "dummy", "X1 lk X1 lk X1", None),                   # XMd1
    ("ptap", None, "VSS", None),
    ("nmos", "boot", "g1 VDDA - lk VSS", None),                  # XMoa1, XMob1
    ("nmos", "bottom", "bot1 ramp_on RAMPF ramp_on bot1 ref_on VREF ref_on bot1", None),  # XMs5, XMs3
    ("ptap", None, "VSS", None),
]
MIRROR = {"t1": "t2", "g1": "g2", "z1": "z2", "bs1": "bs2", "X1": "X2", "bot1": "bot2", "VREF": "VREFH"}
CENTRE = [
    ("nmos", "n", "lockb LOCK VSS lockb lk", None),                                     # XMlan, XMlbn
    ("nmos", "n_slow", "lkd1 lk VSS lkd1 lkd", None),                                   # XMdan, XMdbn
    ("ptap", None, "VSS", None),
    ("nmos", "n", "lkdb lkd VSS lkdb ramp_on ref_on VSS ramp_on ref_on", None),         # XMdcn, XMr2a/b, XMr1b
    ("nmos", "n_fall", "ref_on lkd VSS", None),                                         # XMr1a
    ("ntap", None, "VDDA", "VDDA"),
    ("pmos", "p", "lockb LOCK VDDA lockb lk", "VDDA"),                                  # XMlap, XMlbp
    ("pmos", "p_slow", "lkd1 lk VDDA lkd1 lkd", "VDDA"),                                # XMdap, XMdbp
    ("pmos", "z", "z1 lockb VDDA lockb z2", "VDDA"),                                    # XMzp1, XMzp2
    ("pmos", "nor_p", "ref_on ramp_on - lkd VDDA lkdb - ref_on ramp_on", "VDDA"),       # XMr1d/c, XMr2c/d
    ("pmos", "p", "lkdb lkd VDDA", "VDDA"),                                             # XMdcp
    ("ntap", None, "VDDA", "VDDA"),
]
CENTRE_AXIS = "z1 lockb VDDA lockb z2"   # this string sits on the mirror axis

# Wiring tracks over the row, bottom up; nets on one track never overlap. X comes first and its
# bottom plate next, so that X is short where it runs beside the gate lines of S1, S2 and their
# dummies, and shielded from the tracks above.
TRACKS = [
    "X1 X2", "bot1 bot2", "VSS", "g1 lkdb g2", "lk", "lkd", "lockb", "ref_on", "ramp_on",
    "RAMPC", "RAMPF", "VDDA", "z1 z2", "t1 LOCK t2", "bs1 lkd1 bs2", "VREF VREFH",
]
PROBED = ["lk", "lkd", "ref_on", "ramp_on", "g1", "g2", "bot1", "bot2", "t1", "t2", "bs1", "bs2"]
PORTS = ["RAMPC", "RAMPF", "VREF", "VREFH", "X1", "X2", "LOCK", "VDDA", "VSS"]

# C1 (A) and C2 (B) units, bottom row first
ARRAY = ["ABAB", "BABA", "ABAB", "BABA"]

# LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
}
LABEL_PURPOSE = 5

# RULES (um), from the kit's DRC decks
CONTACT = 0.17          # licon, mcon
CONTACT_PITCH = 0.34
MCON_PITCH = 0.36
DIFF_END = 0.145        # diff edge to the centre of its end contact
GATE_GAP = 0.325        # gate edge to the centre of a source or drain contact; keeps met1 columns 0.4 apart
ENDCAP = 0.13
GATE_Y = 0.33           # gate contact centre above the diffusion (licon.9 with psdm.5a)
TAP_W = 0.41
TAP_H = 0.84
WELL_ENCLOSURE = 0.18
IMPLANT_ENCLOSURE = 0.125
TRACK_Y = 1.0
TRACK_PITCH = 0.48
TRACK_W = 0.32
# cut: (size, pad below, pad above), pads as (width, height)
CUTS = {
    "mcon": (0.17, ("li", 0.17, 0.34), ("met1", 0.23, 0.29)),
    "via1": (0.15, ("met1", 0.26, 0.34), ("met2", 0.26, 0.34)),
    "via2": (0.2, ("met2", 0.28, 0.37), ("met3", 0.5, 0.5)),
    "via3": (0.2, ("met3", 0.5, 0.5), ("met4", 0.5, 0.5)),
}
STACK = ["li", "met1", "met2", "met3", "met4"]
CUT_ABOVE = {"li": "mcon", "met1": "via1", "met2": "via2", "met3": "via3"}

# MIM ARRAY (um)
PLATE_SIDE = 0.6        # bottom plate beyond capm, left and right, for the via2 columns
PLATE_END = 0.14
GAP_Y = 1.5
LINE_W = 0.4
RING_W = 1.0
STUB_H = 2.4
STRIP = 1.05            # half width of the bottom-plate strip under an X line, flanks included
X_CLEAR = 0.35          # met4 flank to X
PLATE_CLEAR = 1.25      # strip to a plate of the other capacitor: Magic wants 1.34 from its capm (capm.11)
STRIP_SPACE = 0.5       # between two strips in one gap
RING_CLEAR = 0.45
BUS_HALF = 1.0          # X bus on met1 between met1 flanks, li below and met2 above
C1_SIDE = ["left", "right", "right", "left"]   # each column's C1 units join the gap on this side, C2 the other

# CMP GROUPS, left to right: each an NMOS row at the bottom and a PMOS row above it, drawn facing
# one shared channel. Groups start level in both rows.
CMP_GROUPS = [
    (  # first stage
        [
            ("ptap", None, "VSS", None),
            # XM3 and XM4 as ABBA. Their dummies are poly lines beyond the diffusion, because a dummy
            # transistor on d1 either stays in LVS (gate on VSS) or loads d1 (gate on d1).
            ("nmos", "mirror", "d1 d1 VSS d1 o1 d1 VSS d1 d1", None, "VSS"),
            ("nmos", "load", "o1 VDDA d1", None),             # XMr1
            ("ptap", None, "VSS", None),
        ],
        [
            ("ntap", None, "tail", "tail"),
            # XM1 (G) and XM2 (VREF) as AABBBBAA between dummies
            ("pmos", "pair", "tail tail tail G d1 G tail VREF o1 VREF tail VREF o1 VREF tail G d1 G tail tail tail",
             "tail"),
            ("ntap", None, "tail", "tail"),
            ("pmos", "cut", "tail PD tsrc", "VDDA"),                         # XMts
            ("pmos", "source", "tsrc VBP VDDA VBP tsrc VBP VDDA", "VDDA"),   # XMt
            ("ntap", None, "VDDA", "VDDA"),
        ],
    ),
    (  # second stage
        [
            ("nmos", "az", "a2 az_on n2", None),              # XMsw
            ("nmos", "stage", "n2 a2 s5", None),              # XM5
            ("nmos", "series", "s5 pdb VSS", None),           # XM5s
            ("ptap", None, "VSS", None),
            ("nmos", "n", "VBN PD n2", None),                 # XMph
            ("nmos", "stage", "n2 n2 tc", None),              # XMca
        ],
        [
            ("gap", 4.33, None, None),                        # XM6s over XMph
            ("pmos", "source3", "VDDA VBP p6", "VDDA"),       # XM6
            ("pmos", "series", "p6 PD n2", "VDDA"),           # XM6s
        ],
    ),
    (  # clamp tail
        [
            ("nmos", "clamp", "tc VBN VDDA VBN tc VBN VDDA VBN tc", None),   # XMcb
            ("nmos", "sink", "tc VBN st", None),              # XMct
            ("nmos", "sink_cut", "st pdb VSS", None),         # XMcts
            ("nmos", "cancel", "VBN pdb VBN", None),          # XMkc
            ("ptap", None, "VSS", None),
        ],
        [
            ("ntap", None, "VDDA", "VDDA"),
        ],
    ),
    (  # switch drives
        [
            ("nmos", "n", "az_on azb VSS AZ azb", None),      # XMazn, XMazbn
            ("nmos", "n", "pdb PD VSS", None),                # XMpdbn
            ("ptap", None, "VSS", None),
        ],
        [
            ("pmos", "p", "az_on azb VDDA AZ azb", "VDDA"),   # XMazp, XMazbp
            ("pmos", "p", "pdb PD VDDA", "VDDA"),             # XMpdbp
        ],
    ),
    (  # third stage
        [
            ("nmos", "az", "a3 az_on n3", None),              # XMsw3
            ("nmos", "stage", "n3 a3 s9", None),              # XM9
            ("nmos", "series", "s9 pdb VSS", None),           # XM9s
            ("ptap", None, "VSS", None),
            ("nmos", "n", "VBN PD n3", None),                 # XMph3
        ],
        [
            ("gap", 2.13, None, None),                        # XM10s over XMph3
            ("ntap", None, "VDDA", "VDDA"),
            ("pmos", "source3", "VDDA VBP p10", "VDDA"),      # XM10
            ("pmos", "series", "p10 PD n3", "VDDA"),          # XM10s
        ],
    ),
    (  # fourth stage and the output inverter
        [
            ("nmos", "series", "VSS pdb s7", None),           # XM7s
            ("nmos", "last", "s7 n3 n4", None),               # XM7
            ("nmos", "n", "VSS n4 OUT", None),                # XMon
            ("ptap", None, "VSS", None),
        ],
        [
            ("pmos", "source", "VDDA VBP p8", "VDDA"),        # XM8
            ("pmos", "series", "p8 PD n4", "VDDA"),           # XM8s
            ("pmos", "z", "n4 pdb VDDA", "VDDA"),             # XM4pd
            ("pmos", "p", "VDDA n4 OUT", "VDDA"),             # XMop
            ("ntap", None, "VDDA", "VDDA"),
        ],
    ),
]
CMP_RAILS = {"VSS": 0, "VDDA": 1}   # net: row whose outer edge carries it on met1
CMP_CAPS = [("a2", "o1", 8.5), ("a3", "n2", 5.0)]   # XCc, XCc3: top plate, bottom plate, side
CMP_LOW = ["n2", "a2", "a3", "n3", "o1"]   # nets given the lowest free tracks
# Nets kept off the track beside VBN. PD's swing at wake coupled 3 fF onto VBN, whose dip held the
# clamp tails' current off for 70 ns.
CMP_APART = {"VBN": ["PD", "pdb", "az_on", "azb", "AZ"]}
CMP_PROBED = ["a2", "n2", "o1", "d1", "n3", "a3", "n4", "tail"]
CMP_PORTS = ["G", "VREF", "AZ", "PD", "VBP", "VBN", "OUT"]


def snap(value):
    return round(value / 0.005) * 0.005


class Canvas:
    """Draws into cell, with y mirrored about dy when flip is set."""

    def __init__(self, cell, dy=0, flip=False):
        self.cell = cell
        self.dy, self.flip = dy, flip
        layout = cell.layout()
        self.layers = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
        self.labels = {name: layout.layer(spec[0], LABEL_PURPOSE) for name, spec in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        if self.flip:
            y1, y2 = self.dy - y1, self.dy - y2
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.layers[layer]).insert(db.DBox(x1, y1, x2, y2))

    def rect(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.labels[layer]).insert(db.DText(text, snap(x), snap(y)))

    def region(self, layer):
        return db.Region(self.cell.shapes(self.layers[layer]))

    def replace(self, layer, region):
        self.cell.shapes(self.layers[layer]).clear()
        self.cell.shapes(self.layers[layer]).insert(region)


# DRAWING HELPERS

def via(canvas, x, y, lower, upper):
    """Cuts from layer lower up to layer upper, centred on (x, y), with their pads."""
    for layer in STACK[STACK.index(lower):STACK.index(upper)]:
        name = CUT_ABOVE[layer]
        size, below, above = CUTS[name]
        canvas.rect(name, x, y, size, size)
        for pad, width, height in (below, above):
            canvas.rect(pad, x, y, width, height)


def wire(canvas, layer, x1, y1, x2, y2, width):
    """A straight horizontal or vertical wire between two centre points, its ends flush with them."""
    if x1 != x2 and y1 != y2:
        raise ValueError(f"{layer} wire from ({x1}, {y1}) to ({x2}, {y2}) is not straight")
    half = width / 2
    if x1 == x2:
        canvas.box(layer, x1 - half, y1, x1 + half, y2)
    else:
        canvas.box(layer, x1, y1 - half, x2, y1 + half)


def implant(canvas, kind, x1, y1, x2, y2):
    """nsdm over an nmos or ntap, psdm over a pmos or ptap."""
    grow = IMPLANT_ENCLOSURE
    canvas.box("nsdm" if kind in ("nmos", "ntap") else "psdm", x1 - grow, y1 - grow, x2 + grow, y2 + grow)


def contact_column(canvas, x, top, height):
    """licon column on diffusion or tap, li over it and mcons on the li. Returns the lowest mcon's bottom."""
    count = max(1, int((height - 2 * 0.06 + CONTACT) / CONTACT_PITCH + 1e-9))
    span = count * CONTACT_PITCH - CONTACT
    first = top - height / 2 - span / 2
    for index in range(count):
        canvas.rect("licon", x, first + CONTACT / 2 + index * CONTACT_PITCH, CONTACT, CONTACT)
    canvas.box("li", x - CONTACT / 2, first - 0.085, x + CONTACT / 2, first + span + 0.085)
    mcons = max(1, int((span + 0.19) / MCON_PITCH + 1e-9))
    start = first + span / 2 - (mcons - 1) * MCON_PITCH / 2
    for index in range(mcons):
        canvas.rect("mcon", x, start + index * MCON_PITCH, CONTACT, CONTACT)
    return start - CONTACT / 2


def gate(canvas, x, width, length, net):
    """A poly line across a diffusion of this width, contacted above it. Returns its pin."""
    canvas.box("poly", x - length / 2, -width - ENDCAP, x + length / 2, GATE_Y)
    canvas.rect("poly", x, GATE_Y, max(0.33, length), 0.27)
    canvas.rect("licon", x, GATE_Y, CONTACT, CONTACT)
    canvas.rect("npc", x, GATE_Y, 0.37, 0.37)
    via(canvas, x, GATE_Y, "li", "met1")
    return (x, GATE_Y - 0.145, net)


def mosfet(canvas, x0, kind, nets, width, length, dummy=None):
    """A diffusion string from x0, top at y = 0, and with dummy a poly line on that net at the gate
    pitch beyond each end of the diffusion. Returns its pins [(x, y, net)] and right edge."""
    names = nets.split()
    reach = length + GATE_GAP - DIFF_END if dummy else 0
    pins, x = [], x0 + reach + DIFF_END
    if dummy:
        pins.append(gate(canvas, x0 + length / 2, width, length, dummy))
    for index, net in enumerate(names):
        if index % 2:
            pins.append(gate(canvas, x, width, length, net))
            x += length / 2 + GATE_GAP
        else:
            if net != "-":
                pins.append((x, contact_column(canvas, x, 0, width) - 0.06, net))
            if index + 1 < len(names):
                x += GATE_GAP + length / 2
    right = x + DIFF_END
    canvas.box("diff", x0 + reach, -width, right, 0)
    implant(canvas, kind, x0 + reach, -width, right, 0)
    if dummy:
        pins.append(gate(canvas, right + reach - length / 2, width, length, dummy))
    return pins, right + reach


def tap(canvas, x0, kind, net):
    """A substrate (ptap) or well (ntap) tap from x0, top at y = 0."""
    x = x0 + TAP_W / 2
    canvas.box("tap", x0, -TAP_H, x0 + TAP_W, 0)
    implant(canvas, kind, x0, -TAP_H, x0 + TAP_W, 0)
    return [(x, contact_column(canvas, x, 0, TAP_H) - 0.06, net)], x0 + TAP_W


def nwell(canvas, left, bottom, right, top):
    """An n-well round the diffusions and taps within (left, bottom, right, top)."""
    canvas.box("nwell", left - WELL_ENCLOSURE, bottom - WELL_ENCLOSURE, right + WELL_ENCLOSURE, top + WELL_ENCLOSURE)


def mim(canvas, x0, y0, side, top):
    """A cap_mim_m3_1 with capm's lower left corner at (x0, y0). Its bottom plate reaches PLATE_SIDE
    beyond capm on the left and right for via2; its top plate is taken up by a via3 column under a
    met4 strap at the side top (0 left, 1 right). Returns the x of the via2 columns and of the strap."""
    canvas.box("capm", x0, y0, x0 + side, y0 + side)
    canvas.box("met3", x0 - PLATE_SIDE, y0 - PLATE_END, x0 + side + PLATE_SIDE, y0 + side + PLATE_END)
    strap = (x0 + 0.45, x0 + side - 0.45)[top]
    count = int((side - 0.9) / 0.5) + 1
    for index in range(count):
        canvas.rect("via3", strap, y0 + 0.45 + index * 0.5, 0.2, 0.2)
    canvas.box("met4", strap - 0.2, y0 + 0.25, strap + 0.2, y0 + 0.65 + (count - 1) * 0.5)
    return (x0 - PLATE_SIDE + 0.2, x0 + side + PLATE_SIDE - 0.2), strap


def merge_implants(canvas):
    """Implants, npc and wells merged where closer than their spacing."""
    for layer in ("nsdm", "psdm", "npc", "nwell"):
        canvas.replace(layer, canvas.region(layer).merged().sized(190).sized(-190))


def spacing(left, right):
    """Space between the diffusions of two row elements, each (kind, well)."""
    if left[1] == right[1]:
        same = (left[0] in ("nmos", "ntap")) == (right[0] in ("nmos", "ntap"))
        return 0.3 if same else 0.4
    if left[1] and right[1]:
        return 1.7
    outside = left if not left[1] else right
    return 0.6 if outside[0] == "nmos" else 0.45


def place(canvas, elements, x0, mirror=False):
    """Draws row elements from x0 rightwards, a mirrored list reversed and with S2 names. Neighbours
    with the same well share one n-well, also across a ("gap", width, None, None) element. Returns the pins,
    each element's (left, right) and the right end."""
    if mirror:
        rename = MIRROR.get
        elements = [(kind, size, " ".join(rename(net, net) for net in reversed(nets.split())), rename(well, well),
                     *dummy) for kind, size, nets, well, *dummy in reversed(elements)]
    pins, spans, wells, x, last = [], [], [], x0, None
    for kind, size, nets, well, *dummy in elements:
        if kind == "gap":
            spans.append((x, x + size))
            x += size
            continue
        if last:
            x += spacing(last, (kind, well))
        start = x
        if kind in ("ptap", "ntap"):
            found, x = tap(canvas, x, kind, nets)
            bottom = -TAP_H
        else:
            width, length = SIZE[size]
            found, x = mosfet(canvas, x, kind, nets, width, length, *dummy)
            bottom = -width
        pins += found
        spans.append((start, x))
        if well and last and well == last[1]:
            wells[-1][1], wells[-1][2] = min(wells[-1][1], bottom), x
        elif well:
            wells.append([start, bottom, x])
        last = (kind, well)
    for left, bottom, right in wells:
        nwell(canvas, left, bottom, right, 0)
    return pins, spans, x


def track_heights(tracks):
    return {net: TRACK_Y + index * TRACK_PITCH for index, nets in enumerate(tracks) for net in nets.split()}


def channel(canvas, pins, landings, tracks):
    """Met2 tracks over a row, each as long as its net's pins and landings need, and a met1 riser
    from every pin to its track. Returns the x positions of each net."""
    track_y = track_heights(tracks)
    ends = {}
    for x, _, net in pins:
        ends.setdefault(net, []).append(x)
    for x, net, _ in landings:
        ends.setdefault(net, []).append(x)
    for nets in tracks:
        spans = sorted((min(ends[net]) - 0.2, max(ends[net]) + 0.2, net) for net in nets.split())
        for (_, right, net), (left, _, other) in zip(spans, spans[1:]):
            if left - right < 0.3:
                raise ValueError(f"{net} and {other} overlap on their track")
        for left, right, net in spans:
            canvas.box("met2", left, track_y[net] - TRACK_W / 2, right, track_y[net] + TRACK_W / 2)
    for x, y, net in pins:
        canvas.box("met1", x - 0.115, y, x + 0.115, track_y[net] + 0.17)
        canvas.rect("met1", x, track_y[net], 0.26, 0.34)
        canvas.rect("via1", x, track_y[net], 0.15, 0.15)
    for x, net, cut in landings:
        size = CUTS[cut][0]
        canvas.rect(cut, x, track_y[net], size, size)
    return ends


class Shield:
    """X1 and X2 wiring, each wrapped in its own bottom-plate net. X shapes and bottom-plate outlines
    are collected by layer and net; finish() clears the outlines round every X shape, draws both and
    ties each bottom-plate net's layers together with fields of cuts."""

    CLEAR = {"li": 0.3, "met1": 0.3, "met2": 0.2, "met3": 0.3, "met4": X_CLEAR}
    FIELDS = {  # cut: layers, size, enclosure, spacing
        "mcon": ("li", "met1", 0.17, 0.06, 0.19),
        "via1": ("met1", "met2", 0.15, 0.085, 0.17),
        "via2": ("met2", "met3", 0.2, 0.085, 0.2),
        "via3": ("met3", "met4", 0.2, 0.09, 0.2),
    }
    PITCH = 0.8

    def __init__(self, canvas):
        self.canvas = canvas
        self.scale = 1 / canvas.cell.layout().dbu
        self.shapes = {"x": {}, "bot": {}}

    def add(self, kind, layer, net, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        box = db.Box(*(round(value * self.scale) for value in (x1, y1, x2, y2)))
        self.shapes[kind].setdefault((layer, net), db.Region()).insert(box)

    def stack(self, number, x, y, lower):
        """X cuts from met4 down to lower at (x, y), with their pads."""
        pads = {"met4": (LINE_W, 0.5), "met3": (0.5, 0.5), "met2": (0.4, 0.4), "met1": (0.3, 0.34)}
        for layer in STACK[STACK.index(lower):STACK.index("met4")]:
            cut = CUT_ABOVE[layer]
            self.canvas.rect(cut, x, y, CUTS[cut][0], CUTS[cut][0])
            for pad in (layer, STACK[STACK.index(layer) + 1]):
                width, height = pads[pad]
                self.add("x", pad, "X" + number, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def line(self, number, x, y1, y2, below=X_CLEAR + 0.5, above=X_CLEAR + 0.5):
        """A vertical X line on met4 over its bottom-plate strip, the strip reaching below and above its ends."""
        self.add("x", "met4", "X" + number, x - LINE_W / 2, y1, x + LINE_W / 2, y2)
        for layer in ("met3", "met4"):
            self.add("bot", layer, "bot" + number, x - STRIP, y1 - below, x + STRIP, y2 + above)

    def bus(self, number, x1, x2, y):
        """A horizontal X bus on met1 with bottom-plate flanks, li below and met2 above."""
        self.add("x", "met1", "X" + number, x1 - 0.17, y - 0.17, x2 + 0.17, y + 0.17)
        for layer, half in (("li", BUS_HALF), ("met1", BUS_HALF - 0.1), ("met2", BUS_HALF)):
            self.add("bot", layer, "bot" + number, x1 - half, y - half, x2 + half, y + half)

    def finish(self):
        scale, shapes = self.scale, self.shapes
        clear = {}
        for (layer, _), region in shapes["x"].items():
            clear[layer] = clear.get(layer, db.Region()) + region
        bot = {}
        for (layer, net), outline in shapes["bot"].items():
            region = outline.merged()
            if layer in clear:
                region -= clear[layer].sized(round(self.CLEAR[layer] * scale))
            opening = round(0.15 * scale)
            bot[layer, net] = region.sized(-opening).sized(opening)
        for layer in STACK:
            if ((layer, "bot1") in bot and (layer, "bot2") in bot
                    and not (bot[layer, "bot1"] & bot[layer, "bot2"].sized(round(0.14 * scale))).is_empty()):
                raise ValueError(f"bot1 and bot2 touch on {layer}")
        for kind in ("x", "bot"):
            for (layer, _), region in (shapes["x"] if kind == "x" else bot).items():
                self.canvas.cell.shapes(self.canvas.layers[layer]).insert(region)
        for cut, (lower, upper, size, enclosure, space) in self.FIELDS.items():
            for net in ("bot1", "bot2"):
                if (lower, net) in bot and (upper, net) in bot:
                    area = bot[lower, net] & bot[upper, net]
                    if cut == "via3":  # on capm it would join the shield to the top plate
                        area -= self.canvas.region("capm").sized(round(0.3 * scale))
                    self.field(cut, size, space, area.sized(-round((enclosure + size / 2) * scale)))

    def field(self, cut, size, space, centres):
        """Cuts along each rectangle of the region that their centres may take."""
        pitch, reach = round(self.PITCH * self.scale), round((size + space) * self.scale)
        placed = []
        for piece in centres.decompose_trapezoids_to_region().each():
            box = piece.bbox()
            rows = []
            for low, high in ((box.left, box.right), (box.bottom, box.top)):
                count = (high - low) // pitch + 1
                start = (low + high - (count - 1) * pitch) // 2
                rows.append([5 * round((start + index * pitch) / 5) for index in range(count)])
            for x in rows[0]:
                for y in rows[1]:
                    if all(abs(x - px) >= reach or abs(y - py) >= reach for px, py in placed):
                        placed.append((x, y))
                        self.canvas.rect(cut, x / self.scale, y / self.scale, size, size)


def array(canvas, shield, base, drop):
    """C1 and C2 as one common-centroid array of units above base, with a dummy ring round it. Each
    unit joins a strip in the gap beside it: its bottom plate through met3 and its top plate through
    a met4 stub to the X line over the strip. The X buses run below the ring, X1 above X2, and the
    drops leave them at -drop and drop. The array is its own mirror image with C1 and C2 exchanged,
    and each net's lines cross the other net's bus equally often."""
    plate = UNIT_CAP + 2 * PLATE_END
    pitch_y = plate + GAP_Y
    columns = len(ARRAY[0])

    # gaps: the net each neighbouring column sends in, left and right
    sends = [{C1_SIDE[column]: "1", ("right" if C1_SIDE[column] == "left" else "left"): "2"}
             for column in range(columns)]
    gaps = [(sends[gap - 1]["right"] if gap else None, sends[gap]["left"] if gap < columns else None)
            for gap in range(columns + 1)]
    widths = []
    for left, right in gaps:
        inner = [PLATE_CLEAR if net else RING_CLEAR for net in (left, right)]
        strips = 2 if left and right and left != right else 1
        widths.append(sum(inner) + strips * 2 * STRIP + (strips - 1) * STRIP_SPACE)
    half = (sum(widths) + columns * plate) / 2

    # strip centres, and the strip each column side joins
    lines, joins, x = [], {}, -half
    for gap, (left, right) in enumerate(gaps):
        start = x + (PLATE_CLEAR if left else RING_CLEAR) + STRIP
        if left and right and left != right:
            places = [(start, left, "left"), (start + 2 * STRIP + STRIP_SPACE, right, "right")]
        else:
            places = [(start, left, "left"), (start, right, "right")]
        for centre, number, part in places:
            if number:
                joins[gap - 1 if part == "left" else gap, "right" if part == "left" else "left"] = centre
                if (centre, number) not in lines:
                    lines.append((centre, number))
        x += widths[gap] + plate
    at = {"2": base + BUS_HALF}
    at["1"] = at["2"] + 2 * BUS_HALF + 0.3
    at["ring_bottom"] = at["1"] + BUS_HALF + 0.6
    bottom = at["ring_bottom"] + RING_W + GAP_Y
    top = bottom + len(ARRAY) * pitch_y - GAP_Y
    left_edges = [-half + sum(widths[:column + 1]) + column * plate for column in range(columns)]

    # units: bottom plate bridged to its strip, top plate stubbed to its line
    for row, letters in enumerate(ARRAY):
        for column, letter in enumerate(letters):
            number = "1" if letter == "A" else "2"
            side = C1_SIDE[column] if number == "1" else ("right" if C1_SIDE[column] == "left" else "left")
            x0, y0 = left_edges[column] + PLATE_END, bottom + PLATE_END + row * pitch_y
            canvas.box("capm", x0, y0, x0 + UNIT_CAP, y0 + UNIT_CAP)
            shield.add("bot", "met3", "bot" + number, x0 - PLATE_END, y0 - PLATE_END,
                       x0 + UNIT_CAP + PLATE_END, y0 + UNIT_CAP + PLATE_END)
            line = joins[column, side]
            edge = x0 - PLATE_END if side == "left" else x0 + UNIT_CAP + PLATE_END
            shield.add("bot", "met3", "bot" + number, edge, y0 - PLATE_END, line, y0 + UNIT_CAP + PLATE_END)
            column_x = x0 + 0.45 if side == "left" else x0 + UNIT_CAP - 0.45
            middle = y0 + UNIT_CAP / 2
            for index in range(5):
                canvas.rect("via3", column_x, middle + (index - 2) * 0.5, 0.2, 0.2)
            far = column_x + (LINE_W / 2 if side == "left" else -LINE_W / 2)
            shield.add("x", "met4", "X" + number, far, middle - STUB_H / 2, line, middle + STUB_H / 2)

            # Magic sends the fringe of a met4 edge with no met4 beside it to the substrate, even over
            # met3, so the stub is ringed with bottom-plate met4 as the lines are.
            reach = X_CLEAR + 0.5
            shield.add("bot", "met4", "bot" + number, far + (reach if side == "left" else -reach),
                       middle - STUB_H / 2 - reach, line, middle + STUB_H / 2 + reach)
    for number in ("1", "2"):
        ends = [x for x, owner in lines if owner == number] + [drop if number == "2" else -drop]
        shield.bus(number, min(ends), max(ends), at[number])
    if -drop + STRIP + 0.3 > min(x for x, owner in lines if owner == "2") - BUS_HALF:
        raise ValueError(f"the X1 drop at {-drop} crosses the X2 bus")

    # lines from below the lower bus to the top units, each with its cuts to its own bus
    line_top = top - plate / 2 + STUB_H / 2
    for x, number in lines:
        shield.line(number, x, at["2"] - BUS_HALF - 0.3, line_top)
        shield.stack(number, x, at[number], "met1")
    for sign, number in ((-1, "1"), (1, "2")):
        shield.stack(number, sign * drop, at[number], "met1")

    # dummy metal: a ring at the spacing of the plates. Its bottom side is cut where the strips pass,
    # and each piece between two strips joins the outer one.
    outer = half + RING_W
    ring_top = top + GAP_Y + RING_W
    canvas.box("met3", -outer, ring_top - RING_W, outer, ring_top)
    for x1 in (-outer, half):
        canvas.box("met3", x1, at["ring_bottom"], x1 + RING_W, ring_top)
    places = sorted(lines)
    bar = at["ring_bottom"], at["ring_bottom"] + RING_W
    for x1, x2 in ((-half, places[0][0] - STRIP - RING_CLEAR), (places[-1][0] + STRIP + RING_CLEAR, half)):
        if x2 - x1 > 0.3:
            canvas.box("met3", x1, bar[0], x2, bar[1])
    for (left, left_number), (right, right_number) in zip(places, places[1:]):
        if right - left - 2 * STRIP - RING_CLEAR >= 1.0:
            joins_left = left + right < 0
            number = left_number if joins_left else right_number
            x1 = left + STRIP + (0 if joins_left else RING_CLEAR)
            x2 = right - STRIP - (RING_CLEAR if joins_left else 0)
            shield.add("bot", "met3", "bot" + number, x1, bar[0], x2, bar[1])
    return dict(at, half=half, outer=outer)


# RAMPNET

def rampnet(layout):
    cell = layout.create_cell("rampnet")
    canvas = Canvas(cell)
    trial = db.Layout()
    sketch = Canvas(trial.create_cell("sketch"))

    # row: centre block on the axis, S1 side left of it and its mirror image right
    _, spans, end = place(sketch, CENTRE, 0)
    axis = next(index for index, element in enumerate(CENTRE) if element[2] == CENTRE_AXIS)
    middle = snap(sum(spans[axis]) / 2)
    reach = max(middle, end - middle) + 1.0
    side = place(sketch, SIDE, 0)[2]
    pins = place(canvas, CENTRE, -middle)[0]
    pins += place(canvas, SIDE, -reach - side)[0]
    pins += place(canvas, SIDE, reach, mirror=True)[0]

    # array over the wiring tracks, its X drops above S1, S2 and their dummies
    track_y = track_heights(TRACKS)
    top_track = TRACK_Y + (len(TRACKS) - 1) * TRACK_PITCH
    x1 = [x for x, _, net in pins if net == "X1"]
    drop = -snap(sum(x1) / len(x1))
    shield = Shield(canvas)
    at = array(canvas, shield, top_track + 0.5, drop)

    # drops into the tracks: X in its strip, which lands on the bottom-plate track above X's own,
    # and the ring's VSS
    landings = []
    for sign, number in ((-1, "1"), (1, "2")):
        x, low = sign * drop, track_y["X" + number]
        shield.line(number, x, low, at[number], below=low - track_y["bot" + number] + 0.2, above=BUS_HALF + 0.1)
        shield.stack(number, x, low, "met3")
        landings.append((x, "X" + number, "via2"))
        landings += [(x + offset, "bot" + number, "via2") for offset in (-0.775, 0.775)]
        x = sign * (at["half"] + RING_W / 2)
        wire(canvas, "met3", x, track_y["VSS"] - 0.2, x, at["ring_bottom"] + RING_W / 2, RING_W)
        landings.append((x, "VSS", "via2"))
    shield.finish()

    # bootstrap capacitors beyond the ends of the row, top plates through a met3 island
    edge = max(reach + side, at["outer"] + 0.8) + 1.25
    for sign, (top_net, bottom_net) in ((-1, ("t1", "bs1")), (1, ("t2", "bs2"))):
        near = 1 if sign < 0 else 0
        island = sign * edge
        x0 = island + sign * 1.6 - near * BOOT_CAP
        y0 = TRACK_Y - 0.16
        plate, strap = mim(canvas, x0, y0, BOOT_CAP, near)
        wire(canvas, "met4", strap, track_y[top_net], island, track_y[top_net], 0.5)
        via(canvas, island, track_y[top_net], "met3", "met4")
        landings.append((island, top_net, "via2"))
        landings.append((plate[near], bottom_net, "via2"))

        # the bottom plate's capacitor beyond it, its bottom plate on bot and its top on VSS
        island = x0 - PLATE_SIDE - 1.0 if sign < 0 else x0 + BOOT_CAP + PLATE_SIDE + 1.0
        x0 = island + sign * 1.6 - near * PLATE_CAP
        plate, strap = mim(canvas, x0, y0, PLATE_CAP, near)
        wire(canvas, "met4", strap, track_y["VSS"], island, track_y["VSS"], 0.5)
        via(canvas, island, track_y["VSS"], "met3", "met4")
        landings.append((island, "VSS", "via2"))
        landings.append((plate[near], "bot" + ("1" if sign < 0 else "2"), "via2"))

    ends = channel(canvas, pins, landings, TRACKS)

    # each bottom-plate track reaches over X's
    for number in ("1", "2"):
        xs, y = ends["X" + number], track_y["bot" + number]
        canvas.box("met2", min(xs) - 0.2, y - TRACK_W / 2, max(xs) + 0.2, y + TRACK_W / 2)

    # labels on the tracks
    for net in PORTS + PROBED:
        canvas.label("met2", net, (min(ends[net]) + max(ends[net])) / 2, track_y[net])

    merge_implants(canvas)
    return cell


# CMP

def align(groups):
    """The bottom and top rows of groups, with gaps so that each group starts level in both."""
    trial = db.Layout()
    sketch = Canvas(trial.create_cell("sketch"))
    rows = ([], [])
    for group in groups:
        starts = [place(sketch, row + elements, 0)[1][len(row)][0] for row, elements in zip(rows, group)]
        for row, elements, start in zip(rows, group, starts):
            if max(starts) > start:
                row.append(("gap", max(starts) - start, None, None))
            row.extend(elements)
    return rows


def split(found, rails):
    """Pins of the bottom (0) and top (1) rows as straps to their rail and pins for the channel,
    each (x, y, net, side). A rail net met on a gate or in the other row gets a channel net of its
    own, which its nearest strap also joins."""
    straps, routed = [], []
    for side, pins in enumerate(found):
        for x, y, net in pins:
            (straps if rails.get(net) == side and y < 0 else routed).append((x, y, net, side))
    joined = []
    for index, (x, y, net, side) in enumerate(routed):
        if net in rails:
            near = min((pin for pin in straps if pin[2] == net), key=lambda pin: abs(pin[0] - x))
            name = f"{net}@{near[0]:.3f}"
            routed[index] = (x, y, name, side)
            if (near[0], near[1], name, near[3]) not in joined:
                joined.append((near[0], near[1], name, near[3]))
    return straps, routed + joined


def assign(pins, landings, first=()):
    """Track of each net in a channel fed from both sides, packed from the left edge up, the nets in
    first before the others on each track. A net whose riser from below passes within 0.4 um of
    another net's riser from above takes a lower track."""
    ends = {}
    for x, _, net, _ in pins:
        ends.setdefault(net, []).append(x)
    for x, net in landings:
        ends.setdefault(net, []).append(x)
    spans = {net: (min(xs) - 0.2, max(xs) + 0.2) for net, xs in ends.items()}
    below = {net: set() for net in spans}
    for low_x, _, low, side in pins:
        for high_x, _, high, other in pins:
            if side == 0 and other == 1 and low != high and abs(low_x - high_x) < 0.395:
                below[high].add(low)
    tracks, done = {}, set()
    while len(tracks) < len(spans):
        placed = []
        for net in sorted(spans, key=lambda net: (net not in first, spans[net])):
            if net in tracks or not below[net] <= done:
                continue
            if all(spans[net][0] - spans[other][1] >= 0.3 or spans[other][0] - spans[net][1] >= 0.3
                   for other in placed):
                placed.append(net)
        if not placed:
            raise ValueError(f"risers cross in a cycle among {sorted(set(spans) - done)}")
        level = len(set(tracks.values()))
        for net in placed:
            tracks[net] = level
        done.update(placed)
    return tracks, spans


def plan(groups):
    """Rows, pins, capacitors and tracks of the comparator, before any drawing."""
    trial = db.Layout()
    sketch = Canvas(trial.create_cell("sketch"))
    bottom, top = align(groups)
    found = [place(sketch, row, 0)[0] for row in (bottom, top)]
    right = max(place(sketch, row, 0)[2] for row in (bottom, top))
    straps, pins = split(found, CMP_RAILS)

    # capacitors: bottom-plate tab under the last pin of its net, top plate to a met3 island beyond
    plates = []
    for top_net, bottom_net, side in CMP_CAPS:
        tab = max(x for x, _, net, _ in pins if net == bottom_net)
        x0 = tab - 0.2 + PLATE_SIDE
        plates.append((x0, side, tab, x0 + side + 1.6, top_net, bottom_net))
    for first, second in zip(plates, plates[1:]):
        if second[0] - PLATE_SIDE - first[3] < 1.0:
            raise ValueError("the capacitors overlap")
    landings = [(x, net) for x0, side, tab, island, top_net, bottom_net in plates
                for x, net in ((tab, bottom_net), (island, top_net))]
    index, spans = assign(pins, landings, CMP_LOW)
    index = separate(index, spans, CMP_APART)
    return bottom, top, right, straps, pins, plates, index, spans


def separate(index, spans, apart):
    """Tracks with an empty one inserted wherever a net of apart runs beside one of its aggressors."""
    index = dict(index)
    while True:
        for victim, aggressors in apart.items():
            clash = [net for net in aggressors if net in index and victim in index
                     and abs(index[net] - index[victim]) == 1
                     and spans[net][0] < spans[victim][1] and spans[victim][0] < spans[net][1]]
            if clash:
                level = max(index[victim], index[clash[0]])
                index = {net: track + (track >= level) for net, track in index.items()}
                break
        else:
            return index


def cmp(layout):
    cell = layout.create_cell("cmp")
    canvas = Canvas(cell)

    # The first stage's risers can cross in a cycle for some sizes of the pair and the mirror. The
    # pair is then moved right in 50 nm steps until the channel can be routed.
    for step in range(40):
        bottom_first, top_first = CMP_GROUPS[0]
        shifted = [(bottom_first, [("gap", 0.05 * step, None, None)] * bool(step) + top_first)] + CMP_GROUPS[1:]
        try:
            bottom, top, right, straps, pins, plates, index, spans = plan(shifted)
            break
        except ValueError as error:
            failure = error
    else:
        raise failure
    place(canvas, bottom, 0)

    # channel between the rows, the top row drawn mirrored above it
    track_y = {net: TRACK_Y + track * TRACK_PITCH for net, track in index.items()}
    base = max(track_y.values()) + TRACK_Y
    place(Canvas(cell, base, flip=True), top, 0)
    pins = [(x, base - y if side else y, net, side) for x, y, net, side in pins]
    for net, (left, end) in spans.items():
        canvas.box("met2", left, track_y[net] - TRACK_W / 2, end, track_y[net] + TRACK_W / 2)
    cuts = {}
    for x, y, net, side in sorted(pins):
        reach = track_y[net] + (-0.17 if side else 0.17)
        canvas.box("met1", x - 0.115, y, x + 0.115, reach)
        canvas.rect("met1", x, track_y[net], 0.26, 0.34)
        near = [cut for cut in cuts.get(net, []) if x - cut < 0.4]
        if near:  # risers from both sides met: one cut, pads bridged
            canvas.box("met1", near[-1], track_y[net] - 0.17, x, track_y[net] + 0.17)
        else:
            canvas.rect("via1", x, track_y[net], 0.15, 0.15)
            cuts.setdefault(net, []).append(x)

    # rails beyond the rows
    depth = [max(SIZE[size][0] if size else TAP_H for kind, size, *_ in row if kind != "gap") for row in (bottom, top)]
    rails = {"VSS": -depth[0] - 0.6, "VDDA": base + depth[1] + 0.6}
    for net, y in rails.items():
        canvas.box("met1", -0.3, y - 0.25, right + 0.3, y + 0.25)
        canvas.label("met1", net, right / 2, y)
    for x, y, net, side in straps:
        edge = base if side else 0
        canvas.box("met1", x - 0.115, edge, x + 0.115, rails[net])

    # capacitors below the bottom rail, tops level
    for x0, side, tab, island, top_net, bottom_net in plates:
        y0 = rails["VSS"] - 0.25 - 1.0 - PLATE_END - side
        _, strap = mim(canvas, x0, y0, side, 1)
        join = y0 + side - 0.45
        wire(canvas, "met4", strap, join, island, join, 0.5)
        via(canvas, island, join, "met3", "met4")
        wire(canvas, "met3", island, join, island, track_y[top_net] + 0.2, 0.4)
        wire(canvas, "met3", tab, y0 + side, tab, track_y[bottom_net] + 0.2, 0.4)
        canvas.rect("via2", tab, track_y[bottom_net], 0.2, 0.2)
        canvas.rect("via2", island, track_y[top_net], 0.2, 0.2)

    for net in CMP_PORTS + CMP_PROBED:
        canvas.label("met2", net, sum(spans[net]) / 2, track_y[net])

    merge_implants(canvas)
    return cell


CELLS = {"rampnet": rampnet, "cmp": cmp}


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
    folder.mkdir(parents=True, exist_ok=True)
    for name, draw in CELLS.items():
        layout = db.Layout()
        layout.dbu = 0.001
        draw(layout)
        layout.write(str(folder / f"{name}.gds"))


if __name__ == "__main__":
    main()
