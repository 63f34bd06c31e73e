# CSA core layout

import os
import sys

import klayout.db as db

# Device sizes, as in circuits/csa.spice (w is the total width, um)
INPUT = dict(w=20, l=1, ng=2)             # XMI1 to XMI16, one PCell each
INPUT_COUNT = 16
INPUT_CASCODE = dict(w=64, l=0.5, ng=8)   # XMIC
FOLD_UNIT = dict(w=96, l=0.5, ng=16)      # XMPS1 to XMPS4
FOLD_UNITS = 4
FOLD_RESISTOR = dict(w=2, l=7.9)          # XRPS1 to XRPS4, one a unit
OUT_CASCODE = dict(w=192, l=1, ng=16)     # XMPK
SINK_CASCODE = dict(w=96, l=2, ng=8)      # XMNK
SINK = dict(w=8, l=2, m=2)                # XMNS1 and XMNS2, one finger each in one PCell
SINK_RESISTOR = dict(w=2, l=12.7)         # XRNS, NSRC to VSS
S1 = dict(w=8, l=0.18, ng=1)              # XMS1
S2N = dict(w=2, l=0.5, ng=1)              # XMS2N
S2P = dict(w=4, l=0.5, ng=1)              # XMS2P
S3N = dict(w=4, l=0.5, ng=1)              # XMS3N
S3P = dict(w=8, l=0.5, ng=1)              # XMS3P
J1 = dict(w=2, l=0.5, ng=1)               # XMJ1
J0 = dict(w=2, l=0.5, ng=1)               # XMJ0
CC_SIDE = 25.75                           # XCC
CF_SIDE = 23.05                           # XCF
CINJ_SIDE = 11.5                          # XCINJ
DUMMY_CAP_WIDTH = 4.0                     # ring around XCF and XCINJ

# Placement (um)
DEVICE_GAP = 1.6        # active to active in a row
ARRAY_GAP = 0.44        # active to active inside the input array
CAP_GAP = 2.6           # MIM to MIM
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.3
WIRE = 0.3
RAIL = 1.0

# Channel tracks, bottom to top
# IN and FOLD lie between quiet lines, away from OUT and FB.
TRACKS = ["VSS", "IN", "NSINK", "INJP", "VINJ", "PLATE", "OUT", "FB", "NCAS", "FOLD", "PCAS", "DRN",
          "NICAS", "NSNK", "INJB", "INJ", "VST", "RST", "RSTB", "PFOLD"]
PORTS = ["IN", "OUT", "FB", "VST", "RST", "RSTB", "INJ", "INJB", "VINJ", "PFOLD", "PCAS", "NCAS", "NICAS",
         "NSINK", "VDD", "VSS"]

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "Via1": (19, 0),
          "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0), "TopVia1": (125, 0), "NWell": (31, 0)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

# Load the kit's PCells, which klayout -zz has already registered
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
os.environ.setdefault("KLAYOUT_PATH", KIT)
if "SG13_dev" not in db.Library.library_names():
    sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python/pycell4klayout-api/source/python")]
    import sg13g2_pycell_lib  # noqa: F401

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("csa")
wires = []      # (layer, box, net) of every hand-drawn wire
drops = {}      # net: x of every via onto its channel track


def snap(value):
    return round(value * 200) / 200


def rect(layer, x1, y1, x2, y2, net=None):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layout.layer(*LAYERS[layer])).insert(box)
    if net:
        wires.append((layer, box, net))
    return box


def via(cut, x, y, net=None, pads=True):
    """One cut of 0.19 um, with 0.4 um pads on both metals unless the wires already enclose it."""
    lower, upper = METALS[VIAS.index(cut)], METALS[VIAS.index(cut) + 1]
    rect(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for metal in (lower, upper) if pads else ():
        pad = 0.145 if metal == "Metal1" else 0.2
        rect(metal, x - pad, y - pad, x + pad, y + pad, net)


def stack(x, y, lowest, highest, net=None):
    for cut in VIAS[METALS.index(lowest):METALS.index(highest)]:
        via(cut, x, y, net)


def pcell(name, x, y, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
    return cell


class Mos:
    """A PCell transistor with its source (even stripes), drain and gate brought out to Metal1 bars."""

    def __init__(self, kind, x, y, w, l, ng=1):
        self.finger = w / ng
        cell = pcell(kind, x, y, w=f"{w:g}u", l=f"{l:g}u", ng=ng)
        stripes = {(s.dbbox().left, s.dbbox().right) for s in cell.each_shape(layout.layer(8, 0))}
        gates = {(s.dbbox().left, s.dbbox().right) for s in cell.each_shape(layout.layer(5, 0))}
        active = max((s.dbbox() for s in cell.each_shape(layout.layer(1, 0))), key=lambda box: box.area())
        self.stripes = [(x + a, x + b) for a, b in sorted(stripes)]
        self.gates = [(x + a, x + b) for a, b in sorted(gates)]
        self.left, self.right, self.y = x + active.left, x + active.right, y
        self.top = y + self.finger
        self.drain_y = self.top + 0.45
        self.source_y = y - 0.45
        self.gate_y = y - 1.15

    def centre(self, stripe):
        return sum(self.stripes[stripe]) / 2

    def source(self, left=None, right=None, net=None):
        """Join the even stripes below the device."""
        even = self.stripes[0::2]
        for a, b in even:
            rect("Metal1", a, self.y, b, self.source_y - 0.15, net)
        rect("Metal1", left if left is not None else even[0][0] - 0.55, self.source_y - 0.15,
             right if right is not None else even[-1][1], self.source_y + 0.15, net)

    def drain(self, left=None, right=None, net=None):
        """Join the odd stripes above the device."""
        odd = self.stripes[1::2]
        for a, b in odd:
            rect("Metal1", a, self.top, b, self.drain_y + 0.15, net)
        rect("Metal1", left if left is not None else odd[0][0], self.drain_y - 0.15,
             right if right is not None else self.stripes[-1][1] + 0.55, self.drain_y + 0.15, net)

    def gate(self, left=None, right=None, net=None):
        """Join the gate fingers by a contacted poly bar below the source bar."""
        for a, b in self.gates:
            rect("GatPoly", a, self.y - 0.18, b, self.gate_y - 0.2)
        left = left if left is not None else min(self.gates[0][0], self.centre(0) + 0.1)
        right = right if right is not None else max(self.gates[-1][1], self.centre(1) - 0.1)
        rect("GatPoly", left, self.gate_y - 0.2, right, self.gate_y + 0.2)
        places = [left + 0.2 + 0.5 * n for n in range(int((right - left - 0.5) / 0.5) + 1)] or [(left + right) / 2]
        for cx in places:
            rect("Cont", cx - 0.08, self.gate_y - 0.08, cx + 0.08, self.gate_y + 0.08)
        rect("Metal1", left + 0.02, self.gate_y - 0.13, right - 0.02, self.gate_y + 0.13, net)

    def gate_x(self):
        return (self.gates[0][0] + self.gates[-1][1]) / 2

    def source_x(self):
        return self.stripes[0][0] - 0.35

    def drain_x(self):
        return self.stripes[-1][1] + 0.35


def up(net, x, y):
    """Metal2 from a Metal1 bar at y up or down to the net's track."""
    track = TRACK_Y[net]
    via("Via1", x, y, net)
    rect("Metal2", x - WIRE / 2, min(y, track) - 0.2, x + WIRE / 2, max(y, track) + 0.2, net)
    via("Via2", x, track, net, pads=False)
    drops.setdefault(net, []).append(x)


def down(net, x, y):
    """A via stack from a Metal1 bar to Metal4, then Metal4 to the net's track."""
    track = TRACK_Y[net]
    stack(x, y, "Metal1", "Metal4", net)
    rect("Metal4", x - WIRE / 2, min(y, track) - 0.2, x + WIRE / 2, max(y, track) + 0.2, net)
    via("Via3", x, track, net, pads=False)
    drops.setdefault(net, []).append(x)


def to_rail(net, x, y):
    """Metal2 from a Metal1 bar at y to the supply rail of the net."""
    rail = RAIL_Y[net]
    via("Via1", x, y, net)
    rect("Metal2", x - WIRE / 2, min(y, rail), x + WIRE / 2, max(y, rail), net)


# Place the NMOS row, active bottoms on y = 0
x = 0.0
array = []
for _ in range(INPUT_COUNT + 2):
    array.append(Mos("nmos", x, 0, **INPUT))
    x = array[-1].right + ARRAY_GAP
x += DEVICE_GAP - ARRAY_GAP
nmos = {}
for name, size in [("MIC", INPUT_CASCODE), ("MNK", SINK_CASCODE),
                   ("MNS", dict(w=SINK["w"] * SINK["m"], l=SINK["l"], ng=SINK["m"])),
                   ("MS1", S1), ("MS2N", S2N), ("MS3N", S3N), ("MJ1", J1), ("MJ0", J0)]:
    nmos[name] = Mos("nmos", x + 0.6, 0, **size)
    x = nmos[name].right + DEVICE_GAP
nmos_right = x

# Lay the channel above the tallest NMOS, and the supply rails
nmos_top = max(device.drain_y for device in [*array, *nmos.values()]) + 1.0
TRACK_Y = {net: nmos_top + 1.0 + n * TRACK_PITCH for n, net in enumerate(TRACKS)}
channel_top = TRACK_Y[TRACKS[-1]] + 1.0
vss_rail = -2.6
RAIL_Y = {"VSS": vss_rail}

# Wire the input array: sources to VSS, drains to DRN, gates to IN, dummies shorted to VSS
real = array[1:-1]
for device in array:
    device.source(left=device.left - (0.6 if device is array[0] else ARRAY_GAP / 2 + 0.01),
                  right=device.right + (0.6 if device is array[-1] else ARRAY_GAP / 2 + 0.01), net="VSS")
for device in real:
    device.drain(left=device.left - ARRAY_GAP / 2 - 0.01 if device is not real[0] else None,
                 right=device.right + ARRAY_GAP / 2 + 0.01 if device is not real[-1] else device.right, net="DRN")
    device.gate(left=device.left + 0.1, right=device.right + ARRAY_GAP + 0.2 if device is not real[-1] else device.right - 0.1,
                net="IN")
for device, side in [(array[0], -1), (array[-1], 1)]:
    edge = device.left - 0.6 if side < 0 else device.right + 0.4
    device.drain(left=min(edge, device.centre(1) - 0.08), right=max(edge + 0.2, device.centre(1) + 0.08), net="VSS")
    device.gate(left=device.left + 0.1, right=device.right - 0.1, net="VSS")
    rect("Metal1", edge, device.gate_y - 0.13, edge + 0.2, device.drain_y + 0.15, "VSS")
    rect("Metal1", min(edge, device.left), device.gate_y - 0.13, max(edge + 0.2, device.right), device.gate_y + 0.13, "VSS")
for device in real[::3]:
    up("DRN", device.centre(1), device.drain_y)
    to_rail("VSS", device.centre(0) - 0.6, device.source_y)
for device in real[1::3]:
    up("IN", device.gate_x(), device.gate_y)
to_rail("VSS", array[0].centre(1), array[0].source_y)
to_rail("VSS", array[-1].centre(1), array[-1].source_y)

# Wire the rest of the NMOS row: (device, source net, drain net, gate net)
for name, source, drain, gate in [("MIC", "DRN", "FOLD", "NICAS"), ("MNK", "NSNK", "OUT", "NCAS"),
                                  ("MNS", "NSRC", "NSNK", "NSINK"), ("MS1", "IN", "FB", "RST"),
                                  ("MS2N", "VST", "PLATE", "RST"), ("MS3N", "FB", "PLATE", "RSTB"),
                                  ("MJ1", "VINJ", "INJP", "INJ"), ("MJ0", "VSS", "INJP", "INJB")]:
    device = nmos[name]
    device.source(net=source)
    device.drain(net=drain)
    device.gate(net=gate)
    if source == "VSS":
        to_rail("VSS", device.source_x(), device.source_y)
    elif source != "NSRC":
        up(source, device.source_x(), device.source_y)
    up(drain, device.drain_x(), device.drain_y)
    up(gate, device.gate_x(), device.gate_y)

# Tie the substrate along the VSS rail
rail_left, rail_right = array[0].left - 3.0, nmos_right
for start in range(int(rail_left), int(rail_right) - 10, 12):
    pcell("ptap1", start, vss_rail - 0.5, w="10u", l="1u")
rect("Metal1", rail_left, vss_rail - 0.42, rail_right, vss_rail + 0.42, "VSS")
rect("Metal2", rail_left, vss_rail - 0.4, rail_right, vss_rail + 0.4, "VSS")
for n in range(int((rail_right - rail_left) / 2.0)):
    cx = rail_left + 1.0 + 2.0 * n
    rect("Via1", cx - 0.095, vss_rail - 0.095, cx + 0.095, vss_rail + 0.095)
rect("Metal2", rail_left, vss_rail, rail_left + 0.6, TRACK_Y["VSS"] + 0.2, "VSS")
via("Via2", rail_left + 0.3, TRACK_Y["VSS"], "VSS", pads=False)
drops.setdefault("VSS", []).append(rail_left + 0.3)

# Stand the sink resistor below the rail, VSS end up, its foot taken to the sink's source bar on Metal3
sink = nmos["MNS"]
cx = sink.source_x()
resistor_y = vss_rail - 1.6 - SINK_RESISTOR["l"] - 0.28
pcell("rppd", cx - SINK_RESISTOR["w"] / 2, resistor_y, w=f"{SINK_RESISTOR['w']:g}u", l=f"{SINK_RESISTOR['l']:g}u")
head = resistor_y + SINK_RESISTOR["l"] + 0.28
rect("Metal1", cx - 0.5, head, cx + 0.5, vss_rail, "VSS")
foot = resistor_y - 0.13
stack(cx + 0.6, foot - 0.6, "Metal1", "Metal3", "NSRC")
rect("Metal1", cx - 0.5, foot - 0.75, cx + 0.75, foot + 0.13, "NSRC")
stack(cx, sink.source_y, "Metal1", "Metal3", "NSRC")
rect("Metal3", cx + 0.45, foot - 0.75, cx + 0.75, foot - 0.45, "NSRC")
rect("Metal3", cx - WIRE / 2 + 0.6, foot - 0.75, cx + WIRE / 2 + 0.6, sink.source_y, "NSRC")
rect("Metal3", cx - 0.2, sink.source_y - 0.2, cx + 0.75, sink.source_y + 0.2, "NSRC")

# Place the PMOS row above the channel
pmos_y = channel_top + 2.5
pmos = {}
x = 2.0
names = [f"MPS{n + 1}" for n in range(FOLD_UNITS)]
for name, size in [*((name, FOLD_UNIT) for name in names), ("MPK", OUT_CASCODE), ("MS2P", S2P), ("MS3P", S3P)]:
    pmos[name] = Mos("pmos", x, pmos_y, **size)
    x = pmos[name].right + DEVICE_GAP + 0.6
pmos_right = x
vdd_rail = max(device.drain_y for device in pmos.values()) + 1.6
well_left, well_right = 0.6, pmos_right
well_top = vdd_rail + 1.2
RAIL_Y["VDD"] = vdd_rail

# Wire the PMOS row: (device, source net, drain net, gate net)
for name, source, drain, gate in [*((name, f"PSRC{n + 1}", "FOLD", "PFOLD") for n, name in enumerate(names)),
                                  ("MPK", "FOLD", "OUT", "PCAS"), ("MS2P", "VST", "PLATE", "RSTB"),
                                  ("MS3P", "FB", "PLATE", "RST")]:
    device = pmos[name]
    device.source(net=source)
    device.drain(net=drain)
    device.gate(net=gate)
    if not source.startswith("PSRC"):
        down(source, device.source_x(), device.source_y)
    down(drain, device.drain_x(), device.drain_y)
    down(gate, device.gate_x(), device.gate_y)

# Place each folding unit's source resistor above the rail, VDD end down
resistor_y = well_top + 1.0
for n, name in enumerate(names):
    device, net = pmos[name], f"PSRC{n + 1}"
    cx = device.source_x()
    pcell("rppd", cx - FOLD_RESISTOR["w"] / 2, resistor_y, w=f"{FOLD_RESISTOR['w']:g}u", l=f"{FOLD_RESISTOR['l']:g}u")
    rect("Metal1", cx - 0.5, vdd_rail, cx + 0.5, resistor_y - 0.13, "VDD")
    head = resistor_y + FOLD_RESISTOR["l"] + 0.28
    stack(cx, head, "Metal1", "Metal3", net)
    stack(cx, device.source_y, "Metal1", "Metal3", net)
    rect("Metal3", cx - WIRE / 2, device.source_y, cx + WIRE / 2, head, net)
resistors_right = pmos[names[-1]].source_x() + FOLD_RESISTOR["w"] / 2

# Tie the well along the VDD rail
rect("NWell", well_left, pmos_y - 1.8, well_right, well_top)
for start in range(int(well_left) + 1, int(well_right) - 10, 12):
    pcell("ntap1", start, vdd_rail - 0.5, w="10u", l="1u")
rect("Metal1", well_left + 0.6, vdd_rail - 0.42, well_right - 0.6, vdd_rail + 0.42, "VDD")
rect("Metal2", well_left + 0.6, vdd_rail - 0.4, well_right - 0.6, vdd_rail + 0.4, "VDD")
for n in range(int((well_right - well_left - 2.0) / 2.0)):
    cx = well_left + 1.6 + 2.0 * n
    rect("Via1", cx - 0.095, vdd_rail - 0.095, cx + 0.095, vdd_rail + 0.095)

# Place the capacitors right of the PMOS row, above the channel
cap_left = max(pmos_right, resistors_right) + 3.0
cap_base = channel_top + 3.5
pcell("cmim", cap_left, cap_base, w=f"{CC_SIDE:g}u", l=f"{CC_SIDE:g}u")
ring_left = cap_left + CC_SIDE + CAP_GAP + 1.0
core_left = ring_left + DUMMY_CAP_WIDTH + CAP_GAP
core_base = cap_base + DUMMY_CAP_WIDTH + CAP_GAP
core_width = CF_SIDE + CAP_GAP + CINJ_SIDE
ring_right = core_left + core_width + CAP_GAP + DUMMY_CAP_WIDTH
ring_top = core_base + CF_SIDE + CAP_GAP + DUMMY_CAP_WIDTH
pcell("cmim", core_left, core_base, w=f"{CF_SIDE:g}u", l=f"{CF_SIDE:g}u")
cinj_left = core_left + CF_SIDE + CAP_GAP
pcell("cmim", cinj_left, core_base, w=f"{CINJ_SIDE:g}u", l=f"{CINJ_SIDE:g}u")

# Ring the feedback and injection capacitors with dummies
ring_width = ring_right - ring_left
side_height = ring_top - cap_base - 2 * (DUMMY_CAP_WIDTH + CAP_GAP)
dummies = [(ring_left, cap_base, ring_width, DUMMY_CAP_WIDTH),
           (ring_left, ring_top - DUMMY_CAP_WIDTH, ring_width, DUMMY_CAP_WIDTH),
           (ring_left, core_base, DUMMY_CAP_WIDTH, side_height),
           (ring_right - DUMMY_CAP_WIDTH, core_base, DUMMY_CAP_WIDTH, side_height)]
for left, bottom, width, height in dummies:
    pcell("cmim", left, bottom, w=f"{width:g}u", l=f"{height:g}u")

# Join the dummies' plates at the ring's corners
for cx in (ring_left + DUMMY_CAP_WIDTH / 2, ring_right - DUMMY_CAP_WIDTH / 2):
    for cy in (core_base - CAP_GAP / 2, ring_top - DUMMY_CAP_WIDTH - CAP_GAP / 2):
        rect("Metal5", cx - 1.0, cy - CAP_GAP / 2 - 0.7, cx + 1.0, cy + CAP_GAP / 2 + 0.7, "VSS")
        rect("TopMetal1", cx - 1.0, cy - CAP_GAP / 2 - 0.5, cx + 1.0, cy + CAP_GAP / 2 + 0.5, "VSS")
        rect("TopVia1", cx - 0.21, cy - 0.21, cx + 0.21, cy + 0.21)


def cap_plate(net, x, y):
    """Via4 on a bottom plate's margin, then Metal4 down to the track."""
    stack(x, y, "Metal4", "Metal5", net)
    rect("Metal4", x - WIRE / 2, TRACK_Y[net] - 0.2, x + WIRE / 2, y + 0.2, net)
    via("Via3", x, TRACK_Y[net], net, pads=False)
    drops.setdefault(net, []).append(x)


def cap_top_plate(net, x, y):
    """TopVia1 from a TopMetal1 tab onto a Metal5 island, then down to the track."""
    rect("Metal5", x - 0.31, y - 0.31, x + 0.31, y + 0.31, net)
    rect("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    cap_plate(net, x, y)


# Bring out the plates
cap_plate("VSS", ring_left + DUMMY_CAP_WIDTH / 2, cap_base - 0.3)
cap_plate("VSS", cap_left + 2.0, cap_base - 0.3)
tab = cap_left + CC_SIDE / 2
rect("TopMetal1", tab - 1.0, cap_base - 3.2, tab + 1.0, cap_base + 1.0, "OUT")
cap_top_plate("OUT", tab, cap_base - 2.2)
cap_plate("PLATE", core_left + 2.0, core_base - 0.3)
cap_plate("INJP", cinj_left + CINJ_SIDE - 2.0, core_base - 0.3)
bridge = core_left + CF_SIDE + CAP_GAP / 2
rect("TopMetal1", bridge - CAP_GAP / 2 - 1.0, core_base + 1.0, bridge + CAP_GAP / 2 + 1.0, core_base + 4.0, "IN")
cap_top_plate("IN", bridge, core_base + 2.5)

# Draw the channel tracks over the span of their vias
for net, xs in drops.items():
    y = TRACK_Y[net]
    rect("Metal3", min(xs) - 0.3, y - TRACK_WIDTH / 2, max(xs) + 0.3, y + TRACK_WIDTH / 2, net)

# Label the ports: supplies on their Metal2 rails, the rest on their tracks
for net in PORTS:
    if net in RAIL_Y:
        layer, point = (10, 25), db.DPoint(rail_left + 2.0 if net == "VSS" else well_left + 1.0, RAIL_Y[net])
    else:
        layer, point = (30, 25), db.DPoint(min(drops[net]), TRACK_Y[net])
    top.shapes(layout.layer(*layer)).insert(db.DText(net, db.DTrans(point - db.DPoint())))

# Check the hand wiring: no two nets on one layer closer than its spacing
clearance = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21, "TopMetal1": 1.64}
faults = 0
for index, (layer, box, net) in enumerate(wires):
    for other_layer, other, other_net in wires[index + 1:]:
        if other_layer == layer and other_net != net and box.enlarged(clearance[layer] - 0.001).overlaps(other):
            print(f"csa.py: {net} and {other_net} too close on {layer} at {box.center()}")
            faults += 1

# Write the GDS
os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/csa.gds")
box = top.dbbox()
print(f"csa.py: build/gds/csa.gds, {box.width():.1f} x {box.height():.1f} um, {faults} wiring conflicts")
