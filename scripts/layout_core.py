# Churm core layout

import os

import pya

# device sizes, as in cells/churm_core.spice
SIZES = {
    "low": {"w": "56u", "l": "5u", "ng": 2},
    "high": {"w": "343u", "l": "0.7u", "ng": 16},
    "cascode": {"w": "40u", "l": "1u", "ng": 2},
    "switch": {"w": "24u", "l": "1u", "ng": 4},
    "m4": {"w": "40u", "l": "0.5u", "ng": 8},
    "m5": {"w": "20u", "l": "0.5u", "ng": 4},
    "var": {"w": "96u", "l": "4u", "ng": 4},
}

# common-centroid order of each segment, dummies at the ends
SEGMENT = ["dummy", "M1", "M3", "M1", "M3", "M2", "M3", "M1", "M3", "M1", "dummy"]

# matched VAR halves, ABBA
VAR_ORDER = [None, ("VR1", "G1", "MID1"), ("VR2", "GX", "MID2"), ("VR2", "MID2", "G2"), ("VR1", "MID1", "GX"), None]

GAP = 1.0
BUS_PITCH = 1.0
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0),
    "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "tgo": (44, 0),
}
TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25)}

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("churm_core")
index = {name: layout.layer(*number) for name, number in {**LAYERS, **{"t" + k: v for k, v in TEXT.items()}}.items()}


def nm(value):
    return int(round(value * 200)) * 5


class Device:
    def __init__(self, size):
        print(f"drawing nmosHV w={size['w']} l={size['l']} ng={size['ng']}")
        self.cell = layout.create_cell("nmosHV", "SG13_dev", {"w": size["w"], "l": size["l"], "ng": str(size["ng"])})
        stripes = [shape.bbox() for shape in self.cell.shapes(index["m1"]).each()]
        self.stripes = sorted(box.center().x / 1000 for box in stripes)
        self.poly = sorted((box.left / 1000, box.right / 1000) for box in (s.bbox() for s in self.cell.shapes(index["poly"]).each()))
        activ = pya.Region(self.cell.begin_shapes_rec(index["activ"])).bbox()
        self.width, self.height = activ.width() / 1000, activ.height() / 1000


class Frame:
    """Draws into the top cell through one placement of a block."""

    def __init__(self, trans):
        self.trans = trans

    def box(self, layer, x0, y0, x1, y1):
        box = pya.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1)))
        top.shapes(index[layer]).insert(box.transformed(self.trans))

    def square(self, layer, x, y, half):
        x, y = nm(x) / 1000, nm(y) / 1000
        self.box(layer, x - half, y - half, x + half, y + half)

    def place(self, cell, x, y):
        top.insert(pya.CellInstArray(cell.cell_index(), self.trans * pya.Trans(nm(x), nm(y))))

    def label(self, layer, text, x, y):
        point = self.trans * pya.Point(nm(x), nm(y))
        top.shapes(index["t" + layer]).insert(pya.Text(text, pya.Trans(point)))

    def via1(self, x, y, stripe=False):
        self.square("via1", x, y, 0.095)
        if stripe:
            self.box("m1", x - 0.145, y - 0.195, x + 0.145, y + 0.195)

    def via2(self, x, y):
        self.square("via2", x, y, 0.095)

    def drop(self, x, y, bus):
        self.via2(x, y)
        self.via2(x, bus)
        self.box("m3", x - 0.15, min(y, bus) - 0.2, x + 0.15, max(y, bus) + 0.2)

    def bus(self, y, x0, x1, layer="m2"):
        self.box(layer, x0, y - 0.18, x1, y + 0.18)

    def ptap(self, x, y, width, height):
        cell = layout.create_cell("ptap1", "SG13_dev", {"w": f"{width:.3f}u", "l": f"{height:.3f}u"})
        self.place(cell, x, y)


class Sketch(Frame):
    """Records where the drops land, and draws nothing."""

    def box(self, *args):
        pass

    def place(self, *args):
        pass

    def label(self, *args):
        pass

    def ptap(self, *args):
        pass


def unit(frame, device, x, y, gate, drain, source, buses, vss_y, drops, avoid=()):
    """One device with its gate bar, straps and drops. gate None makes a dummy."""
    frame.place(device.cell, x, y)
    top_y = y + device.height
    stripes = [x + s for s in device.stripes]
    sources, drains = stripes[0::2], stripes[1::2]
    left, right = x + device.poly[0][0], x + device.poly[-1][1]
    centre = x + device.width / 2

    # join the fingers above the active area
    frame.box("poly", left, top_y + 0.12, right, top_y + 0.62)
    count = int((right - left - 0.32) / 0.36) + 1
    start = (left + right) / 2 - (count - 1) * 0.18
    for k in range(count):
        frame.square("cont", start + k * 0.36, top_y + 0.37, 0.08)
    if gate is None:
        frame.box("m1", sources[0] - 0.08, top_y + 0.24, sources[-1] + 0.08, top_y + 0.5)
        for s in (sources[0], sources[-1]):
            frame.box("m1", s - 0.08, top_y - 0.3, s + 0.08, top_y + 0.5)
        for s in stripes:
            frame.via1(s, vss_y, stripe=True)
        return
    frame.box("m1", left, top_y + 0.24, right, top_y + 0.5)

    # take the gate up to its bus, clear of the other segment's drops
    if gate in buses:
        places = [centre + sign * 0.25 * k for k in range(int((right - left) / 0.5)) for sign in (1, -1)]
        places = [p for p in places if left + 0.3 <= p <= right - 0.3 and all(abs(p - a) >= 1.0 for a in avoid)]
        if not places:
            raise RuntimeError(f"no room for the gate drop of the device at {x:.2f}")
        place = places[0]
        frame.via1(place, top_y + 0.37)
        frame.box("m2", place - 0.2, top_y + 0.17, place + 0.2, top_y + 0.57)
        frame.drop(place, top_y + 0.37, buses[gate])
        drops.setdefault(gate, []).append(place)

    # strap the drains low in the active area
    for d in drains:
        frame.via1(d, y + 0.8, stripe=True)
    frame.box("m2", drains[0] - 0.3, y + 0.62, drains[-1] + 0.3, y + 0.98)
    nearest = min(drains, key=lambda d: abs(d - centre))
    frame.drop(nearest, y + 0.8, buses[drain])
    drops.setdefault(drain, []).append(nearest)

    # strap the sources high, or onto the ground strap
    if source == "VSS":
        for s in sources:
            frame.via1(s, vss_y, stripe=True)
        return
    for s in sources:
        frame.via1(s, top_y - 1.6, stripe=True)
    frame.box("m2", sources[0] - 0.3, top_y - 1.78, sources[-1] + 0.3, top_y - 1.42)
    frame.drop(sources[0], top_y - 1.6, buses[source])
    drops.setdefault(source, []).append(sources[0])


def block(frame, x0, y0, x1, y1, vss_y):
    """Thick-oxide cover, substrate ring and ground strap around devices in x0..x1, y0..y1."""
    frame.box("tgo", x0 - 0.27, y0 - 0.52, x1 + 0.27, y1 + 1.0)
    left, right, bottom, top_y = x0 - 1.6, x1 + 1.6, y0 - 1.8, y1 + 1.6
    frame.ptap(left - 1.0, bottom - 1.0, right - left + 2.0, 1.0)
    frame.ptap(left - 1.0, top_y, right - left + 2.0, 1.0)
    frame.ptap(left - 1.0, bottom + 0.4, 1.0, top_y - bottom - 0.8)
    frame.ptap(right, bottom + 0.4, 1.0, top_y - bottom - 0.8)

    # bridge the ring corners in Metal1
    for x in (left - 0.92, right + 0.08):
        frame.box("m1", x, bottom - 0.5, x + 0.84, bottom + 0.6)
        frame.box("m1", x, top_y - 0.6, x + 0.84, top_y + 0.5)

    # ground strap across the block onto both sides of the ring
    frame.bus(vss_y, left - 0.92, right + 0.92)
    for x in (left - 0.5, right + 0.5):
        frame.via1(x, vss_y)


def segment(frame, array, extra, buses, drops, avoid=(), source="VSS"):
    """A common-centroid array of one segment and the devices at its right end."""
    gates = {"M1": "G1", "M2": "G2", "M3": "GX"}
    vss_y = array.height - 0.8
    x = 0.0
    for role in SEGMENT:
        drain = buses["drains"].get(role)
        unit(frame, array, x, 0.0, gates.get(role), drain, source, buses, vss_y, drops, avoid)
        x += array.width + GAP
    width = x - GAP
    for device, dx, y, gate, drain, source in extra:
        unit(frame, device, x + dx, y, gate, drain, source, buses, vss_y, drops)
        width = max(width, x + dx + device.width)
    block(frame, 0.0, 0.0, width, array.height, vss_y)
    return width


def build():
    low, high = Device(SIZES["low"]), Device(SIZES["high"])
    cascode, switch = Device(SIZES["cascode"]), Device(SIZES["switch"])
    m4, m5, var = Device(SIZES["m4"]), Device(SIZES["m5"]), Device(SIZES["var"])
    if switch.height + 2.0 > high.height - max(m4.height, m5.height):
        raise RuntimeError("the followers overlap the range switches")

    # floor plan in x: VAR column, its buses, then both segments
    below = {name: -3.6 - k * BUS_PITCH for k, name in enumerate(["s1", "s2", "OD", "D1", "D2"])}
    var_x = var.height + 3.4 + 2 * BUS_PITCH + 1.0
    channel_start = var_x + 3.6 + 4 * BUS_PITCH + 0.8
    array_x = channel_start + 2.6

    # floor plan in y: high segment, gate channel, low segment mirrored
    high_y = 3.6 + 6 * BUS_PITCH + 1.0
    source_bus = -3.6 - 5 * BUS_PITCH
    channel = {name: high_y + high.height + 3.4 + k * BUS_PITCH for k, name in enumerate(["VDD", "G1", "GX", "G2"])}
    low_y = channel["G2"] + 3.4 + low.height

    # low segment with its loop cascodes
    low_frame = Frame(pya.Trans(pya.Trans.M0, nm(array_x), nm(low_y)))
    low_drops = {}
    buses = {name: low_y - y for name, y in channel.items()}
    buses.update({name + ("l" if name in ("s1", "s2") else "L" if name == "OD" else ""): y for name, y in below.items()})
    buses["drains"] = {"M1": "s1l", "M2": "s2l", "M3": "ODL"}
    extra = [
        (cascode, GAP, 0.0, "VCASL", "D1", "s1l"),
        (cascode, 2 * GAP + cascode.width, 0.0, "VCASL", "D2", "s2l"),
    ]
    low_width = segment(low_frame, low, extra, buses, low_drops)
    print(f"low segment drawn, {low_width:.1f} um wide")
    start = len(SEGMENT) * (low.width + GAP)
    join_gates(low_frame, cascode, start + GAP, start + 2 * GAP + cascode.width, "VCASL")

    # high segment with its range switches and followers
    buses = {name: y - high_y for name, y in channel.items()}
    buses.update({name + ("h" if name in ("s1", "s2") else "H" if name == "OD" else ""): y for name, y in below.items()})
    buses["drains"] = {"M1": "s1h", "M2": "s2h", "M3": "ODH"}
    buses["SH"] = source_bus

    # move the followers along until their drops into the channel clear those of the low segment
    taken = [x for name in channel for x in low_drops.get(name, [])]
    for step in range(40):
        follower_x = GAP + 0.25 * step
        extra = [
            (switch, GAP, 0.0, "VCASH", "D1", "s1h"),
            (switch, 2 * GAP + switch.width, 0.0, "VCASH", "D2", "s2h"),
            (m4, follower_x, high.height - m4.height, "F1", "VDD", "G1"),
            (m5, follower_x + GAP + m4.width, high.height - m5.height, "F2", "VDD", "G2"),
        ]
        trial = {}
        segment(Sketch(pya.Trans()), high, extra, buses, trial, taken, "SH")
        ours = [x for name in channel for x in trial.get(name, [])]
        if min(abs(a - b) for a in ours for b in taken) >= 1.0:
            break
    else:
        raise RuntimeError("no place for the followers clears the channel drops")
    high_frame = Frame(pya.Trans(nm(array_x), nm(high_y)))
    high_drops = {}
    high_width = segment(high_frame, high, extra, buses, high_drops, taken, "SH")
    print(f"high segment drawn, {high_width:.1f} um wide")
    start = len(SEGMENT) * (high.width + GAP)
    join_gates(high_frame, switch, start + GAP, start + 2 * GAP + switch.width, "VCASH")
    high_frame.label("m1", "F1", start + follower_x + m4.width / 2, high.height + 0.37)
    high_frame.label("m1", "F2", start + follower_x + GAP + m4.width + m5.width / 2, high.height + 0.37)

    # drain buses of both segments; D1 and D2 run up the right side in Metal3
    right = array_x + max(high_width, low_width)
    line_x = {"D1": right + 4.0, "D2": right + 5.2}
    for frame, drops, suffix in ((high_frame, high_drops, "h"), (low_frame, low_drops, "l")):
        for name, y in below.items():
            net = {"s1": "s1" + suffix, "s2": "s2" + suffix, "OD": "OD" + suffix.upper()}.get(name, name)
            xs = drops[net]
            frame.bus(y, min(xs) - 0.6, line_x[name] - array_x + 0.3 if name in line_x else max(xs) + 0.6)
            if name == "OD":
                frame.label("m2", net, min(xs), y)

    # common source of the high segment, below its drain buses
    xs = high_drops["SH"]
    high_frame.bus(source_bus, min(xs) - 0.6, max(xs) + 0.6)
    high_frame.label("m2", "SH", min(xs), source_bus)
    top_frame = Frame(pya.Trans())
    for name, x in line_x.items():
        bottom, upper = high_y + below[name], low_y - below[name]
        top_frame.drop(x, bottom, upper)
        top_frame.label("m3", name, x, (bottom + upper) / 2)

    # tie the two rings together across the channel and label ground
    top_frame.box("m1", array_x - 2.52, high_y + high.height + 1.5, array_x - 1.68, low_y - low.height - 1.5)
    top_frame.label("m1", "VSS", array_x - 2.1, (channel["VDD"] + channel["G2"]) / 2)

    # VAR halves, turned so that their buses face the channel
    var_length = len(VAR_ORDER) * (var.width + GAP) - GAP
    window = 2 * (var.width + GAP) + (var.stripes[0] + var.stripes[1]) / 2
    var_y = (channel["G1"] + channel["G2"]) / 2 - window
    var_frame = Frame(pya.Trans(pya.Trans.R90, nm(var_x), nm(var_y)))
    var_buses = {name: -3.6 - k * BUS_PITCH for k, name in enumerate(["MID1", "MID2", "G1", "GX", "G2"])}
    var_buses.update({"VR1": var.height + 3.4, "VR2": var.height + 3.4 + BUS_PITCH})
    vss_y = var.height - 0.8
    var_drops = {}
    for k, nets in enumerate(VAR_ORDER):
        gate, drain, source = nets if nets else (None, None, None)
        unit(var_frame, var, k * (var.width + GAP), 0.0, gate, drain, source, var_buses, vss_y, var_drops)
    block(var_frame, 0.0, 0.0, var_length, var.height, vss_y)
    for name, y in var_buses.items():
        var_frame.bus(y, -0.6, var_length + 0.6)
    for name in ["MID1", "MID2", "VR1", "VR2"]:
        var_frame.label("m2", name, var_length / 2, var_buses[name])
    print(f"VAR group drawn, {var_length:.1f} um long")

    # gate channel, reached from the VAR buses through Metal3
    for name, y in channel.items():
        xs = [array_x + x for x in high_drops.get(name, []) + low_drops.get(name, [])]
        if name == "VDD":
            top_frame.bus(y, min(xs) - 0.6, max(xs) + 0.6)
            top_frame.label("m2", name, min(xs), y)
            continue
        top_frame.bus(y, channel_start, max(xs) + 0.6)
        top_frame.via2(channel_start + 0.3, y)
        top_frame.via2(var_x - var_buses[name], y)
        top_frame.box("m3", var_x - var_buses[name] - 0.2, y - 0.15, channel_start + 0.5, y + 0.15)
        top_frame.label("m2", name, channel_start + 2.0, y)

    box = top.bbox()
    print(f"churm_core {box.width() / 1000:.1f} x {box.height() / 1000:.1f} um, {box.width() * box.height() / 1e6:.0f} um2")


def join_gates(frame, device, first, second, name):
    left = first + device.poly[-1][1] - 0.1
    right = second + device.poly[0][0] + 0.1
    frame.box("m1", left, device.height + 0.24, right, device.height + 0.5)
    frame.label("m1", name, (left + right) / 2, device.height + 0.37)


def write(path):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(path, options)
    print(f"wrote {path}")


build()
write(os.path.join("build", "gds", "churm_core.gds"))
