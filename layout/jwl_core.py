import os
import re

import pya

# layers, GDS numbers
LAYER = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0),
         "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0)}
LABEL = {"m2": (10, 25), "m3": (30, 25), "m4": (50, 25)}
METALS = ["m1", "m2", "m3", "m4", "m5"]

PITCH = 0.6  # bus and track pitch
SPACE = 1.0  # pitch of the buses along a row of fingers, wide to keep their coupling down
BUS = 0.29  # bus and track width

TRACKS = {}  # cell: {net: x of its port track}
SPANS = {}  # cell: {net: (bottom, top) of its port track}
SUPPLIES = {"VSS", "VDD", "VBN"}
LINE = {}  # the line's units, and the height of their row

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
made = {}


# netlists

def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    number, unit = re.fullmatch(r"([-+.\deE]+?)(meg|[fpnumk])?", text.lower()).groups()
    return float(number) * scale.get(unit, 1)


def read_cells(folder="cells"):
    found = {}
    for file in sorted(os.listdir(folder)):
        if not file.endswith(".spice"):
            continue
        text = re.sub(r"\n\+", " ", open(os.path.join(folder, file)).read())
        for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends", text):
            elements = []
            for line in match[3].split("\n"):
                words = line.split()
                if not words or words[0][0] in "*.":
                    continue
                nodes = [word for word in words[1:] if "=" not in word]
                params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                elements.append({"name": words[0], "nodes": nodes[:-1], "model": nodes[-1], "params": params})
            found[match[1]] = {"ports": match[2].split(), "elements": elements}
    return found


CELLS = read_cells()


def size(element, key):
    return value(element["params"][key]) * 1e6


# shapes, in um

def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(ly.layer(*LAYER[layer])).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, layer, x, y, half):
    rect(cell, layer, x - half, y - half, x + half, y + half)


def via(cell, x, y, bottom, top):
    """A stack of vias from metal index bottom to top (1 is Metal1), with pads on the metals between."""
    for level in range(bottom, top):
        square(cell, f"via{level}", x, y, 0.095)
    for level in range(bottom + 1, top):
        square(cell, METALS[level - 1], x, y, 0.2)


def label(cell, layer, text, x, y):
    cell.shapes(ly.layer(*LABEL[layer])).insert(pya.DText(text, pya.DTrans(pya.DVector(x, y))))


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in made:
        made[key] = ly.create_cell(name, "SG13_dev", dict(params))
        if made[key] is None:
            raise RuntimeError(f"the kit has no PCell {name}")
    return made[key]


def shapes_of(cell, layer):
    return sorted((shape.bbox().to_dtype(ly.dbu) for shape in pya.Region(cell.begin_shapes_rec(ly.layer(*LAYER[layer]))).each()),
                  key=lambda box: (box.left, box.bottom))


def place(parent, child, x, y, mirror=False):
    parent.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(0, mirror, x, y)))


def um(number):
    return f"{round(number, 4):g}u"


# transistor rows

def row(cell, x0, y0, width, length, strips, gates):
    """One nmos with len(gates) fingers at (x0, y0). strips[i] names the net of source/drain strip i and gates[i]
    the gate of finger i. Gate buses lie above the row, source and drain buses below; returns {net: [[y, x1, x2]]}."""
    fingers = len(gates)
    device = pcell("nmos", w=um(width * fingers), l=um(length), ng=str(fingers))
    place(cell, device, x0, y0)
    metal = [box for box in shapes_of(device, "m1") if box.height() > 0.5 * width]
    poly = shapes_of(device, "poly")
    assert len(metal) == fingers + 1 and len(poly) == fingers, (len(metal), len(poly), fingers)
    buses = {}

    # gates, one bus per net, the nets with the most fingers nearest the row
    for level, net in enumerate(sorted(dict.fromkeys(gates), key=lambda net: -gates.count(net))):
        y = y0 + width + 0.45 + SPACE * level
        xs = []
        for finger, gate in enumerate(gates):
            if gate != net:
                continue
            x = x0 + poly[finger].center().x
            half = max(length / 2, 0.15)
            rect(cell, "poly", x - length / 2, y0 + width + 0.1, x + length / 2, y)
            rect(cell, "poly", x - half, y - 0.15, x + half, y + 0.15)
            square(cell, "cont", x, y, 0.08)
            rect(cell, "m1", x - 0.145, y - 0.17, x + 0.145, y + 0.17)
            square(cell, "via1", x, y, 0.095)
            xs.append(x)
        buses.setdefault(net, []).append([y, min(xs) - 0.2, max(xs) + 0.2])

    # sources and drains, one bus per net, the outputs in the middle so that each sees the same neighbours
    nets = [net for net in dict.fromkeys(strips) if not net.startswith("OUT")]
    half = (len(nets) + 1) // 2
    for level, net in enumerate(nets[:half] + sorted(net for net in set(strips) if net.startswith("OUT")) + nets[half:]):
        y = y0 - 0.45 - SPACE * level
        xs = []
        for strip, name in enumerate(strips):
            if name != net:
                continue
            x = x0 + metal[strip].center().x
            rect(cell, "m1", x - 0.08, y, x + 0.08, y0 + 0.05)
            rect(cell, "m1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
            square(cell, "via1", x, y, 0.095)
            xs.append(x)
        buses.setdefault(net, []).append([y, min(xs) - 0.2, max(xs) + 0.2])
    return buses


def row_extent(width, strips, gates):
    """(depth below the row's diffusion, height above it) that its buses take."""
    return 0.45 + SPACE * (len(set(strips)) - 1) + 0.3, width + 0.45 + SPACE * (len(set(gates)) - 1) + 0.3


def row_width(length, fingers):
    return fingers * (length + 0.38) + 0.3 - 0.08


def spread(counts):
    """A sequence holding each key counts[key] times, as evenly spread as can be."""
    total, placed, found = sum(counts.values()), dict.fromkeys(counts, 0), []
    for step in range(total):
        key = max(counts, key=lambda key: counts[key] * (step + 1) / total - placed[key])
        placed[key] += 1
        found.append(key)
    return found


def pair_pattern(devices, outputs, ends=None):
    """Fingers for the devices whose drains are on outputs: drains alternate between the two outputs, and
    each source strip feeds one twin finger on either side. ends names the twin group on the outer strips."""
    groups, spare = [], list(devices)
    for one in [device for device in devices if device["nodes"][0] == outputs[0]]:
        twin = next(other for other in spare if other["nodes"][0] == outputs[1] and other["nodes"][2] == one["nodes"][2]
                    and other["params"]["ng"] == one["params"]["ng"])
        spare.remove(twin)
        groups.append((one, twin))
    counts = {n: int(one["params"]["ng"]) for n, (one, _) in enumerate(groups)}
    side = sum(counts.values())
    if side % 2:
        raise RuntimeError(f"{devices[0]['name']}: an odd number of fingers on each side does not fit the pattern")
    end = ends if ends is not None else max(counts, key=counts.get)
    inner = dict(counts)
    inner[end] -= 1
    order = [end] + spread(inner) + [end]
    strips, gates = [], []
    for position in range(side):
        drain = position % 2
        strips += [groups[order[position]][0]["nodes"][2], outputs[drain]]
        gates += [groups[order[position]][drain]["nodes"][1], groups[order[position + 1]][drain]["nodes"][1]]
    strips.append(groups[order[side]][0]["nodes"][2])
    return strips, gates


def tail_pattern(devices):
    """Fingers for current sources that share one source net, each device's fingers together. A device with
    an odd number of fingers ends on its drain, so two such devices go to the ends of the row."""
    odd = [device for device in devices if int(device["params"]["ng"]) % 2]
    if len(odd) == 2:
        devices = odd[:1] + [device for device in devices if device not in odd] + odd[1:]
    strips, gates = [], []
    for device in devices:
        drain, gate, source = device["nodes"][:3]
        fingers = int(device["params"]["ng"])
        if strips:
            first = source if strips[-1] == source else drain
        else:
            first = drain if fingers % 2 and device is not devices[-1] else source
        if strips and strips[-1] != first:
            raise RuntimeError(f"{device['name']} can't share a strip with the device before it")
        pattern = [first] + [drain if (first == source) == (n % 2 == 0) else source for n in range(fingers)]
        strips = strips + pattern[1:] if strips else pattern
        gates += [gate] * fingers
    return strips, gates


def finger_size(device):
    return round(size(device, "w") / int(device["params"]["ng"]), 4), round(size(device, "l"), 4)


# cells

def ptap(cell, x1, x2, y):
    tie = pcell("ptap1", w=um(x2 - x1), l=um(0.6))
    place(cell, tie, x1, y)
    metal = shapes_of(tie, "m1")[-1]
    middle = y + metal.center().y
    for step in range(int((x2 - x1 - 0.6) / 1.0) + 1):
        square(cell, "via1", x1 + 0.4 + step * 1.0, middle, 0.095)
    return middle


def upper_tie(cell, buses, width, y):
    """A second substrate tie above the rows of a cell taller than 16 um, for LU.b's 20 um from a
    diffusion to a tie; returns the height above it."""
    if y > 16.0:
        buses["VSS"].append([ptap(cell, 0, width, y), -0.1, width])
        y += 1.0
    return y


def channel(cell, buses, ports, x, bottom, top, reach, avoid=()):
    """One Metal3 track for each port and each net that has more than one bus, with a via on each of its buses.
    Buses run from their own connections to their track; a track spans its buses, a supply the whole cell,
    and reach names the ports whose tracks go on to the top or the bottom."""
    tracks, spans = {}, {}
    nets = ports + [net for net in buses if net not in ports and len(buses[net]) > 1]
    signal = [net in ports and net not in SUPPLIES for net in nets]
    xt = x - PITCH
    for n, net in enumerate(nets):
        xt += 2 * PITCH if signal[n] or (n and signal[n - 1]) else PITCH
        while any(abs(xt - other) < 0.75 for other in avoid):
            xt += PITCH
        found = buses.get(net) or buses[ports[0]]
        low, high = min(bus[0] for bus in found), max(bus[0] for bus in found)
        if net in SUPPLIES or reach.get(net) in ("top", "both"):
            high = top
        if net in SUPPLIES or reach.get(net) in ("bottom", "both"):
            low = bottom
        rect(cell, "m3", xt - BUS / 2, low - BUS / 2, xt + BUS / 2, high + BUS / 2)
        for y, x1, x2 in buses.get(net, []):
            square(cell, "via2", xt, y, 0.095)
            rect(cell, "m2", min(x1, xt - 0.2), y - BUS / 2, max(x2, xt + 0.2), y + BUS / 2)
        tracks[net], spans[net] = xt, (low, high)
        if net in ports:
            label(cell, "m3", net, xt, (low + high) / 2)
    for net in buses:
        if net not in tracks:
            for y, x1, x2 in buses[net]:
                rect(cell, "m2", x1, y - BUS / 2, x2, y + BUS / 2)
    TRACKS[cell.name], SPANS[cell.name] = tracks, spans
    return tracks


def direction(ports):
    """Inputs are reached from above and outputs from below."""
    return {net: "bottom" if net.startswith("OUT") else "top" for net in ports if net not in SUPPLIES}


def amplifier(name, dummies=False, reach=None):
    """A resistor-loaded nmos stage: rows of fingers from the tails up, the loads above them, and a Metal3
    track over the rows for each port."""
    spec = CELLS[name]
    ports = spec["ports"]
    outputs = [net for net in ports if net.startswith("OUT")]
    outputs = [next(net for net in outputs if net.endswith("N")), next(net for net in outputs if net.endswith("P"))]
    mos = [one for one in spec["elements"] if one["model"] == "sg13_lv_nmos"]
    loads = [one for one in spec["elements"] if one["model"] == "rppd"]

    # pairs first: one row, or for the interpolators two rows of interleaved positions, each
    # with a dummy finger at both ends
    pairs = [one for one in mos if one["nodes"][0] in outputs]
    tails = [one for one in mos if one not in pairs]
    width, length = finger_size(pairs[0])
    end = None
    if dummies:
        groups = [one for one in pairs if one["nodes"][0] == outputs[0]]
        end = next((n for n, one in enumerate(groups) if one["nodes"][2] == "VSS"), 0)
    strips, gates = pair_pattern(pairs, outputs, end)
    pair_rows = []
    halves = 2 if dummies else 1
    side = len(gates) // 2
    for half in range(halves):
        first, last = 2 * (side // halves) * half, 2 * (side // halves) * (half + 1) if half < halves - 1 else len(gates)
        row_strips, row_gates = strips[first:last + 1], gates[first:last]
        if dummies:
            row_strips = [row_strips[0]] + row_strips + [row_strips[-1]]
            row_gates = [row_strips[0]] + row_gates + [row_strips[-1]]
        pair_rows.append((width, length, row_strips, row_gates))
    reference = max(row_width(length, len(row_gates)) for width, length, row_strips, row_gates in pair_rows)

    # tails by finger size, packed into rows no wider than the pair
    packed = {}
    for device in sorted(tails, key=lambda one: -int(one["params"]["ng"])):
        width, length = finger_size(device)
        level = 0
        while True:
            fingers = sum(int(one["params"]["ng"]) for one in packed.get((width, length, level), [])) + int(device["params"]["ng"])
            if row_width(length, fingers) <= max(reference, row_width(length, int(device["params"]["ng"]))) + 2.0:
                break
            level += 1
        packed.setdefault((width, length, level), []).append(device)
    drawn = [(width, length) + tail_pattern(devices) for (width, length, level), devices in sorted(packed.items(), key=lambda item: (-item[0][1], item[0][2]))]
    drawn += pair_rows

    widest = max(row_width(length, len(gates)) for width, length, strips, gates in drawn)
    cell = ly.create_cell(name)
    buses, y = {}, 0.0
    tie = ptap(cell, 0, widest, y)
    buses.setdefault("VSS", []).append([tie, -0.1, widest])
    y += 1.0
    for width, length, strips, gates in drawn:
        below, above = row_extent(width, strips, gates)
        y0 = y + below
        x0 = (widest - row_width(length, len(gates))) / 2
        for net, found in row(cell, x0, y0, width, length, strips, gates).items():
            buses.setdefault(net, []).extend(found)
        y = y0 + above + 1.0
    pair_bus = {net: max(buses[net], key=lambda bus: bus[0]) for net in outputs}

    y = upper_tie(cell, buses, widest, y)

    # loads
    y += 1.0
    spacing = 2.0
    lengths = {size(one, "l") for one in loads}
    risers = []
    for n, load in enumerate(sorted(loads, key=lambda one: outputs.index(one["nodes"][1]))):
        width, length = size(load, "w"), size(load, "l")
        x = widest / 2 + (n - 0.5) * (spacing + width) - width / 2
        body = pcell("rppd", w=um(width), l=um(length), b="0")
        place(cell, body, x, y + 0.61)
        xc = x + width / 2
        risers.append(xc)
        bus = pair_bus[load["nodes"][1]]
        via(cell, xc, y + 0.61 - 0.28, 1, 3)
        rect(cell, "m3", xc - BUS / 2, bus[0] - BUS / 2, xc + BUS / 2, y + 0.61 - 0.28 + 0.2)
        square(cell, "via2", xc, bus[0], 0.095)
        bus[1], bus[2] = min(bus[1], xc - 0.2), max(bus[2], xc + 0.2)
        square(cell, "via1", xc, y + 0.61 + length + 0.28, 0.095)
    top = y + 0.61 + max(lengths) + 0.28
    buses.setdefault(loads[0]["nodes"][0], []).append([top, -0.1, widest])

    # port tracks over the rows, clear of the load risers
    channel(cell, buses, ports, 0.6, -0.3, top + 0.3, direction(ports) if reach is None else reach, risers)
    return cell


def resistor(cell, part, x, base, bus):
    """An rppd standing on base, each end down to its net's bus on Metal3; returns its right edge."""
    width, length = size(part, "w"), size(part, "l")
    place(cell, pcell("rppd", w=um(width), l=um(length), b="0"), x, base + 0.61)
    low, high = base + 0.61 - 0.28, base + 0.61 + length + 0.28
    middle, beside = x + width / 2, x + width + 0.2 + 0.6
    via(cell, middle, low, 1, 3)
    rect(cell, "m3", middle - BUS / 2, bus(part["nodes"][0], middle) - BUS / 2, middle + BUS / 2, low + 0.2)
    square(cell, "via1", middle, high, 0.095)
    rect(cell, "m2", middle - 0.2, high - 0.2, beside + 0.2, high + 0.2)
    square(cell, "via2", beside, high, 0.095)
    rect(cell, "m3", beside - BUS / 2, bus(part["nodes"][1], beside) - BUS / 2, beside + BUS / 2, high + 0.2)
    return beside + 1.0, high + 0.3


def capacitor(cell, part, x, base, bus):
    """A MIM capacitor above base, both plates down to their buses on Metal3; returns its right edge."""
    width, length = size(part, "w"), size(part, "l")
    plate = pcell("cmim", w=um(width), l=um(length))
    bottom = base + 2.6
    place(cell, plate, x, bottom)
    inner = shapes_of(plate, "tm1")[0]

    # bottom plate, through Metal5's margin
    xb = x + 1.0
    via(cell, xb, bottom - 0.3, 3, 5)
    rect(cell, "m3", xb - BUS / 2, bus(part["nodes"][1], xb) - BUS / 2, xb + BUS / 2, bottom - 0.3 + 0.2)

    # top plate, on a TopMetal1 tab past the bottom plate
    xt, land = x + width - 1.6, bottom - 0.6 - 0.3 - 0.31
    rect(cell, "tm1", xt - 0.82, land - 0.82, xt + 0.82, bottom + inner.bottom + 0.5)
    square(cell, "topvia1", xt, land, 0.21)
    square(cell, "m5", xt, land, 0.31)
    via(cell, xt, land, 3, 5)
    rect(cell, "m3", xt - BUS / 2, bus(part["nodes"][0], xt) - BUS / 2, xt + BUS / 2, land + 0.2)
    return x + width + 0.6 + 2.4, bottom + length + 0.6


def network(name):
    """Resistors and MIM capacitors in two bands, the P side's parts below and the N side's above (resistors and
    capacitors where there are no sides), with a short bus for each net between the bands. Parts on ports
    stand next to the port tracks on the right."""
    spec = CELLS[name]
    ports = spec["ports"]
    parts = [one for one in spec["elements"] if one["model"] in ("rppd", "cap_cmim")]

    def side(part):
        ends = [net[-1] for net in part["nodes"][:2] if net not in SUPPLIES and net[-1] in "PN"]
        return ends[0] if ends else None

    if all(side(part) for part in parts):
        bands = [[one for one in parts if side(one) == "P"], [one for one in parts if side(one) == "N"]]
    else:
        bands = [[one for one in parts if one["model"] == "rppd"], [one for one in parts if one["model"] == "cap_cmim"]]

    def rank(part):
        touched = [ports.index(net) for net in part["nodes"][:2] if net in ports and net not in SUPPLIES]
        return min(touched) if touched else len(ports)

    # each band in its own cell, the lower one mirrored, so that every bus lies in the middle
    drawn = []
    for k, band in enumerate(bands):
        child = ly.create_cell(f"{name}_band{k}")
        order = sorted(band, key=rank)
        nets = list(dict.fromkeys(net for one in order for net in one["nodes"][:2]))
        level = {net: SPACE * n for n, net in enumerate(nets)}
        found = {net: [level[net], 1e9, -1e9] for net in nets}
        base = max(level.values()) + 1.2

        def bus(net, x):
            found[net][1], found[net][2] = min(found[net][1], x - 0.2), max(found[net][2], x + 0.2)
            square(child, "via2", x, level[net], 0.095)
            return level[net]

        # right to left, the parts on ports first
        widths = [size(one, "w") + (1.8 if one["model"] == "rppd" else 3.0) for one in order]
        x, top = sum(widths) + 0.5, base
        for part, width in zip(order, widths):
            x -= width
            draw = resistor if part["model"] == "rppd" else capacitor
            top = max(top, draw(child, part, x, base, bus)[1])
        drawn.append((child, found, top, sum(widths) + 0.5))

    cell = ly.create_cell(name)
    right = max(width for child, found, top, width in drawn)
    tie = ptap(cell, 0, 1.0, 0.0)
    buses = {"VSS": [[tie, -0.1, right]]}
    middle = drawn[0][2] + 1.2
    for k, (child, found, top, width) in enumerate(drawn):
        offset = middle if k == 0 else middle + 1.0
        place(cell, child, 0.0, offset, mirror=k == 0)
        for net, (y, x1, x2) in found.items():
            buses.setdefault(net, []).append([offset - y if k == 0 else offset + y, x1, x2])
    height = middle + 1.0 + drawn[-1][2]
    channel(cell, buses, ports, right + 0.6, -0.3, height + 0.3, direction(ports))
    return cell


def capacitors(name):
    """Nmos gates in inversion over sources and drains on VSS, a row of fingers for each device, and a
    Metal3 track over the rows for each port."""
    spec = CELLS[name]
    mos = [one for one in spec["elements"] if one["model"] == "sg13_lv_nmos"]
    widest = max(row_width(finger_size(one)[1], int(one["params"]["ng"])) for one in mos)
    cell = ly.create_cell(name)
    buses, y = {"VSS": [[ptap(cell, 0, widest, 0.0), -0.1, widest]]}, 1.0
    for device in mos:
        width, length = finger_size(device)
        fingers = int(device["params"]["ng"])
        strips, gates = [device["nodes"][0]] * (fingers + 1), [device["nodes"][1]] * fingers
        below, above = row_extent(width, strips, gates)
        y0 = y + below
        for net, found in row(cell, (widest - row_width(length, fingers)) / 2, y0, width, length, strips, gates).items():
            buses.setdefault(net, []).extend(found)
        y = y0 + above + 1.0

    y = upper_tie(cell, buses, widest, y)
    channel(cell, buses, spec["ports"], 0.6, -0.3, y + 0.3, direction(spec["ports"]))
    return cell


# placement and wiring between cells

class Placed:
    """An instance, with its port tracks in the parent's coordinates."""

    def __init__(self, parent, cell, x, y, mirror=False):
        x, y = round(x, 2), round(y, 2)  # the kit's grid is 5 nm
        box = cell.dbbox()
        self.cell, self.mirror = cell, mirror
        self.left = x - box.right if mirror else x + box.left
        self.right = x - box.left if mirror else x + box.right
        self.bottom, self.top = y + box.bottom, y + box.top
        self.x = x
        self.y = y
        parent.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(2 if mirror else 0, mirror, x, y)))

    def track(self, net):
        local = TRACKS[self.cell.name][net]
        return self.x - local if self.mirror else self.x + local

    def span(self, net):
        low, high = SPANS[self.cell.name][net]
        return self.y + low, self.y + high


def riser(cell, x, y1, y2):
    """A Metal3 wire that carries a track on from y1 to y2."""
    rect(cell, "m3", x - BUS / 2, min(y1, y2) - BUS / 2, x + BUS / 2, max(y1, y2) + BUS / 2)


def across(cell, y, xs, extend=()):
    """A Metal4 wire at y, with a via down to the Metal3 track at each of xs."""
    ends = list(xs) + list(extend)
    rect(cell, "m4", min(ends) - BUS / 2, y - BUS / 2, max(ends) + BUS / 2, y + BUS / 2)
    for x in xs:
        square(cell, "via3", x, y, 0.095)


def drop(cell, x, y1, y2):
    """A Metal5 wire from y1 to y2, with a via down to Metal4 at each end."""
    rect(cell, "m5", x - BUS / 2, min(y1, y2) - 0.2, x + BUS / 2, max(y1, y2) + 0.2)
    for y in (y1, y2):
        square(cell, "via4", x, y, 0.095)
        square(cell, "m4", x, y, 0.19)


def line():
    """D0 to D1 in one row of identical units, each tap's load under the unit that drives it."""
    spec = CELLS["jwl_line"]
    cell = ly.create_cell("jwl_line")
    unit, load = ly.cell("jwl_cml_unit"), ly.cell("jwl_tap")

    # pitch and row height from the quadrature stages, which sit in the load row under a and b
    stage = ly.cell("jwl_pi17").dbbox()
    pitch = max(unit.dbbox().width(), stage.width()) + 2.0
    chain = [one for one in spec["elements"] if one["model"] == "jwl_cml_unit"]
    loads = [one for one in spec["elements"] if one["model"] == "jwl_tap"]
    rise = stage.height() + 12.0
    units = {one["name"]: Placed(cell, unit, pitch * n, rise) for n, one in enumerate(chain)}
    LINE.update(units, rise=rise)
    driver = {one["nodes"][2]: one["name"] for one in chain}
    tied, base = {}, stage.top - load.dbbox().top
    for one in loads:
        if one["nodes"][0] in driver:
            x = units[driver[one["nodes"][0]]].x
        else:
            x = -pitch
        tied[one["name"]] = Placed(cell, load, x + unit.dbbox().center().x - load.dbbox().center().x, base)
        tied[one["name"]].name = one["name"]

    # supplies, one rail each along both rows
    left = -2.0
    for n, net in enumerate(["VSS", "VDD", "VBN"]):
        across(cell, rise + 1.0 + PITCH * n, [one.track(net) for one in units.values()], [left - PITCH * n])
    for n, net in enumerate(["VSS", "VDD", "VBN"]):
        xs = [one.track(port) for one in tied.values() for port in CELLS["jwl_tap"]["ports"] if one_net(spec, one, port) == net]
        if xs:
            across(cell, base + 1.0 + PITCH * n, xs, [left - PITCH * n])
            drop(cell, left - PITCH * n, rise + 1.0 + PITCH * n, base + 1.0 + PITCH * n)

    # chain, each unit's outputs to the next unit's inputs
    for one in chain:
        here = units[one["name"]]
        for n, net in enumerate(one["nodes"][2:4]):
            y = rise + 3.4 + 3.0 * n
            ends = [here.track(["OUTP", "OUTN"][n])]
            for other in chain:
                if net in other["nodes"][:2]:
                    port = ["INP", "INN"][other["nodes"].index(net)]
                    riser(cell, units[other["name"]].track(port), y, units[other["name"]].span(port)[0])
                    ends.append(units[other["name"]].track(port))
            if len(ends) > 1:
                across(cell, y, ends)

            # tap to its load, down on Metal5
            for other in loads:
                if net in other["nodes"][:4]:
                    x, y = here.track(["OUTP", "OUTN"][n]), stage.top + 1.0 + 2.0 * n
                    square(cell, "via3", x, rise + 0.4, 0.095)
                    drop(cell, x, rise + 0.4, y)
                    ports = [port for port, node in zip(CELLS["jwl_tap"]["ports"], other["nodes"]) if node == net]
                    for port in ports:
                        riser(cell, tied[other["name"]].track(port), tied[other["name"]].span(port)[1], y)
                    across(cell, y, [tied[other["name"]].track(port) for port in ports], [x])

    # the line input's load, left of D0, from the top of D0's input tracks
    first = units[chain[0]["name"]]
    for other in loads:
        if other["nodes"][0] in driver:
            continue
        for n, net in enumerate(other["nodes"][:2]):
            local = ["INP", "INN"][chain[0]["nodes"].index(net)]
            ports = [port for port, node in zip(CELLS["jwl_tap"]["ports"], other["nodes"]) if node == net]
            x = tied[other["name"]].track(ports[0])
            high, low = first.span(local)[1] - 1.0 - 1.5 * n, stage.top + 1.0 + 2.0 * n
            across(cell, high, [first.track(local)], [x])
            drop(cell, x, high, low)
            for port in ports:
                riser(cell, tied[other["name"]].track(port), tied[other["name"]].span(port)[1], low)
            across(cell, low, [tied[other["name"]].track(port) for port in ports], [x])

    # ports
    for port in spec["ports"]:
        for one in chain:
            if port in one["nodes"]:
                here = units[one["name"]]
                local = CELLS["jwl_cml_unit"]["ports"][one["nodes"].index(port)]
                label(cell, "m3", port, here.track(local), sum(here.span(local)) / 2)
                break
    return cell


def one_net(spec, placed, port):
    """The net of the parent that a placed cell's port is on."""
    element = next(one for one in spec["elements"] if one["name"] == placed.name)
    return element["nodes"][CELLS[element["model"]]["ports"].index(port)]


def core():
    """The line on top with the quadrature stages in its load row, the I path below in a column on the left and
    the Q path mirrored on the right, each stage under the one that drives it, then the trunks and the row of
    interpolators. Supplies come down Metal5 spines beside each column."""
    spec = CELLS["jwl_core"]
    cell = ly.create_cell("jwl_core")
    element = {one["name"]: one for one in spec["elements"]}
    placed = {}

    def put(name, x, y, mirror=False):
        placed[name] = Placed(cell, ly.cell(element[name]["model"]), x, y, mirror)
        return placed[name]

    def ports_of(name):
        return CELLS[element[name]["model"]]["ports"]

    def net_of(name, port):
        return element[name]["nodes"][ports_of(name).index(port)]

    def pins(net, names):
        return [(name, port) for name in names for port in ports_of(name) if net_of(name, port) == net]

    def outputs(name):
        return [net_of(name, port) for port in ports_of(name) if port.startswith("OUT")]

    # line, centred on the axis
    unit = ly.cell("jwl_cml_unit").dbbox()
    middle = (LINE["xd0"].x + LINE["xd1"].x) / 2 + unit.center().x
    line = put("xline", -middle, 0.0)
    rise = LINE["rise"]

    def line_track(name, port):
        return line.x + LINE[name].track(port)

    # quadrature stages in the line's load row, under the units that drive their a inputs
    qs = ly.cell("jwl_pi17").dbbox()
    driver = {net: one["name"] for one in CELLS["jwl_line"]["elements"] if one["model"] == "jwl_cml_unit" for net in one["nodes"][2:4]}
    a_tap = driver[net_of("xline", "AP")]
    x_qs = line.x + LINE[a_tap].x + unit.center().x - qs.center().x
    put("xqi", x_qs, 0.0)
    put("xqq", -x_qs, 0.0, True)

    # both paths, stage by stage from the quadrature stage to the trunks
    trunks = ["IDP", "QDP", "QDN", "IDN"]
    paths = {}
    for side, start in (("i", "xqi"), ("q", "xqq")):
        groups, last = [], [start]
        while not set(outputs(last[0])) <= set(trunks):
            feed = outputs(last[0])
            last = [one["name"] for one in spec["elements"] if one["nodes"][:2] == feed and ly.cell(one["model"]) is not None]
            groups.append(last)
        paths[side] = groups

    x0 = placed["xqi"].track(ports_of("xqi")[0])
    gap = 4.5

    def hop(upper, lower):
        """The outputs of the upper group down to the inputs of the lower one, on a Metal4 jog in the gap."""
        base = min(placed[name].bottom for name in upper)
        for n, net in enumerate(outputs(upper[0])):
            y = base - 1.0 - 2.0 * n
            ends = []
            for name, port in pins(net, upper + lower):
                x = placed[name].track(port)
                low, high = placed[name].span(port)
                riser(cell, x, y, low if name in upper else high)
                ends.append(x)
            across(cell, y, ends)

    for side, sign in (("i", 1), ("q", -1)):
        upper = ["xqi" if side == "i" else "xqq"]
        for group in paths[side]:
            top = min(placed[name].bottom for name in upper) - gap
            for k, name in enumerate(group):
                box = ly.cell(element[name]["model"]).dbbox()
                local = TRACKS[element[name]["model"]][ports_of(name)[0]]
                step = k * (box.width() + 1.0)
                put(name, sign * (x0 - local - step), top - box.top, sign < 0)
            hop(upper, group)
            upper = group

    # supply spines right of the i column, clear of the line's Metal5 drops to its taps and rails
    drops = [line_track(name, port) for name in LINE if name != "rise" for port in ("OUTP", "OUTN")]
    drops += [line.x - 2.0 - PITCH * n for n in range(3)]
    x = max(placed[name].right for group in paths["i"] for name in group) + 1.5
    spines = {}
    for net in ["VSS", "VDD", "VBN"]:
        while any(abs(x - other) < 1.0 or abs(-x - other) < 1.0 for other in drops):
            x += 0.5
        spines[net] = x
        x += 1.0

    # trunks under the paths, with equal lengths and equal crossings for every interpolator
    interpolators = [name for name in element if element[name]["model"].startswith("jwl_pi") and element[name]["nodes"][0] in trunks]
    step = max(ly.cell(element[name]["model"]).dbbox().width() for name in interpolators) + 3.0
    bottom = min(one.bottom for one in placed.values())
    trunk_y = {net: bottom - 2.0 - 3.0 * n for n, net in enumerate(reversed(trunks))}
    row_top = min(trunk_y.values()) - 2.0
    height = max(ly.cell(element[name]["model"]).dbbox().top for name in interpolators)
    middle = len(interpolators) // 2
    feeds = [(placed[name].track(port), trunk_y[net]) for net in trunks for name, port in pins(net, paths["i"][-1] + paths["q"][-1])]

    def slots(shift):
        found = []
        for n, name in enumerate(interpolators):
            x = -6.0 - (middle - n) * step if n < middle else 6.0 + (n - middle) * step
            model = element[name]["model"]
            found.append((name, round(x + shift, 2), [(x + shift + TRACKS[model][port], trunk_y[net_of(name, port)]) for port in ports_of(name)[:4]]))
        return found

    def clear(found):
        """Feeds come down to their trunk and interpolator tracks rise to theirs; none may meet."""
        return all(abs(x - feed) > 0.8 or y < low - 0.6 for name, _, xs in found for x, y in xs for feed, low in feeds)

    # the row moves until no interpolator track meets a feed from the drivers
    shift = next(sign * shift / 20 for shift in range(round(step * 40)) for sign in (1, -1) if clear(slots(sign * shift / 20)))
    for name, x, xs in slots(shift):
        put(name, x, row_top - height)
    low = min(placed[name].left for name in interpolators)
    high = max(placed[name].right for name in interpolators)
    for net, y in trunk_y.items():
        rect(cell, "m4", min([low] + [x - 0.5 for x, _ in feeds]), y - BUS / 2, max([high] + [x + 0.5 for x, _ in feeds]), y + BUS / 2)
        for name, port in pins(net, interpolators + paths["i"][-1] + paths["q"][-1]):
            x = placed[name].track(port)
            square(cell, "via3", x, y, 0.095)
            span = placed[name].span(port)
            if name in interpolators:
                riser(cell, x, span[1], y)
            else:
                riser(cell, x, span[0], y)

    # supplies: a stub from each cell's track to its spine, the spines down to the interpolator rails
    rails = {}
    for n, net in enumerate(["VSS", "VDD", "VBN"]):
        y = placed[interpolators[0]].bottom + 3.4 + PITCH * n
        across(cell, y, [placed[name].track(port) for name, port in pins(net, interpolators)], [low, high])
        rails[net] = y
    reach = {}
    for name in placed:
        if name in interpolators or name == "xline":
            continue
        one = placed[name]
        sign = -1 if one.mirror else 1
        nets = [net_of(name, port) for port in ports_of(name) if net_of(name, port) in spines]
        for n, net in enumerate(nets):
            y = round((one.bottom + one.top) / 2 + PITCH * (n - len(nets) / 2), 2)
            across(cell, y, [one.track(port) for port in ports_of(name) if net_of(name, port) == net], [sign * spines[net]])
            reach.setdefault((net, sign), []).append(y)

    for (net, sign), ys in reach.items():
        x = sign * spines[net]
        if net in rails:
            ys = ys + [rails[net], line.y + rise + 1.0 + PITCH * ["VSS", "VDD", "VBN"].index(net)]
        rect(cell, "m5", x - BUS / 2, min(ys) - 0.2, x + BUS / 2, max(ys) + 0.2)
        for y in ys:
            square(cell, "via4", x, y, 0.095)
            square(cell, "m4", x, y, 0.19)

    # line taps down to both quadrature stages, the outer pair of runs for a and its complement
    order = ["AP", "BP", "BN", "AN"]
    for n, port in enumerate(order):
        net = net_of("xline", port)
        unit_name = driver[net]
        unit_port = "OUTP" if port.endswith("P") else "OUTN"
        x = line_track(unit_name, unit_port)
        y = line.y + qs.top + 5.2 + 2.0 * n
        square(cell, "via3", x, line.y + rise + 0.4, 0.095)
        drop(cell, x, line.y + rise + 0.4, y)
        ends = []
        for name, qs_port in pins(net, ["xqi", "xqq"]):
            riser(cell, placed[name].track(qs_port), placed[name].span(qs_port)[1], y)
            ends.append(placed[name].track(qs_port))
        across(cell, y, ends, [x])

    # ports
    for port in spec["ports"]:
        if port in ("INP", "INN", "DP", "DN"):
            name, local = ("xd0", ["INP", "INN"][port == "INN"]) if port in ("INP", "INN") else ("xd1", ["OUTP", "OUTN"][port == "DN"])
            label(cell, "m3", port, line_track(name, local), line.y + sum(LINE[name].span(local)) / 2)
        elif port in ("VBN", "VDD", "VSS"):
            label(cell, "m4", port, low + 1.0, rails[port])
        else:
            name, local = pins(port, interpolators)[0]
            label(cell, "m3", port, placed[name].track(local), sum(placed[name].span(local)) / 2)
    return cell


def main():
    os.makedirs("build/layout", exist_ok=True)
    amplifier("jwl_cml_unit")
    for name in ["jwl_pi24", "jwl_pi22", "jwl_pi17"]:
        amplifier(name, dummies=True)
    network("jwl_lpf")
    capacitors("jwl_tap")
    line()
    core()
    ly.write("build/layout/jwl_core.gds")


main()
