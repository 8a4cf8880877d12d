import os
import re

import pya

# layers, GDS numbers
LAYER = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0),
         "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0)}
LABEL = {"m2": (10, 25), "m3": (30, 25), "m4": (50, 25)}
METALS = ["m1", "m2", "m3", "m4", "m5"]

PITCH = 0.6  # bus and track pitch
BUS = 0.29  # bus and track width

TRACKS = {}  # cell: {net: x of its port track}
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

def row(cell, x0, y0, width, length, strips, gates, x_left, x_right):
    """One nmos with len(gates) fingers at (x0, y0). strips[i] names the net of source/drain strip i and gates[i]
    the gate of finger i. Gate buses lie above the row, source and drain buses below; returns {net: [bus y]}."""
    fingers = len(gates)
    device = pcell("nmos", w=um(width * fingers), l=um(length), ng=str(fingers))
    place(cell, device, x0, y0)
    metal = [box for box in shapes_of(device, "m1") if box.height() > 0.5 * width]
    poly = shapes_of(device, "poly")
    assert len(metal) == fingers + 1 and len(poly) == fingers, (len(metal), len(poly), fingers)
    buses = {}

    # gates, one bus per net
    for level, net in enumerate(dict.fromkeys(gates)):
        y = y0 + width + 0.45 + PITCH * level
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
        rect(cell, "m2", x_left, y - BUS / 2, x_right, y + BUS / 2)
        buses.setdefault(net, []).append(y)

    # sources and drains, one bus per net
    for level, net in enumerate(dict.fromkeys(strips)):
        y = y0 - 0.45 - PITCH * level
        for strip, name in enumerate(strips):
            if name != net:
                continue
            x = x0 + metal[strip].center().x
            rect(cell, "m1", x - 0.08, y, x + 0.08, y0 + 0.05)
            rect(cell, "m1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
            square(cell, "via1", x, y, 0.095)
        rect(cell, "m2", x_left, y - BUS / 2, x_right, y + BUS / 2)
        buses.setdefault(net, []).append(y)
    return buses


def row_extent(width, strips, gates):
    """(depth below the row's diffusion, height above it) that its buses take."""
    return 0.45 + PITCH * (len(set(strips)) - 1) + 0.3, width + 0.45 + PITCH * (len(set(gates)) - 1) + 0.3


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
    """Fingers for current sources that share one source net, each device's fingers together."""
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


def channel(cell, buses, ports, x, bottom, top):
    """One Metal3 track for each port and each net that has more than one bus, with a via on each of its buses."""
    tracks, nets = {}, [net for net in ports] + [net for net in buses if net not in ports and len(buses[net]) > 1]
    for n, net in enumerate(nets):
        xt = x + PITCH * n
        low, high = (bottom, top) if net in ports else (min(buses[net]), max(buses[net]))
        rect(cell, "m3", xt - BUS / 2, low - BUS / 2, xt + BUS / 2, high + BUS / 2)
        for y in buses.get(net, []):
            square(cell, "via2", xt, y, 0.095)
        tracks[net] = xt
        if net in ports:
            label(cell, "m3", net, xt, (low + high) / 2)
    TRACKS[cell.name] = tracks
    return tracks, x + PITCH * len(nets)


def amplifier(name, dummies=False):
    """A resistor-loaded nmos stage: rows of fingers from the tails up, the loads above them, and a Metal3
    track on the right for each port."""
    spec = CELLS[name]
    ports = spec["ports"]
    outputs = [net for net in ports if net.startswith("OUT")]
    outputs = [next(net for net in outputs if net.endswith("N")), next(net for net in outputs if net.endswith("P"))]
    mos = [one for one in spec["elements"] if one["model"] == "sg13_lv_nmos"]
    loads = [one for one in spec["elements"] if one["model"] == "rppd"]

    # rows by finger size, the pair with the shortest fingers on top
    rows = {}
    for device in mos:
        rows.setdefault(finger_size(device), []).append(device)
    drawn = []
    for (width, length), devices in sorted(rows.items(), key=lambda item: -item[0][1]):
        if all(device["nodes"][0] in outputs for device in devices):
            shortest = length == min(key[1] for key in rows)
            end = None
            groups = [one for one in devices if one["nodes"][0] == outputs[0]]
            if dummies and shortest:
                end = next((n for n, one in enumerate(groups) if one["nodes"][2] == "VSS"), 0)
            strips, gates = pair_pattern(devices, outputs, end)
            if dummies and shortest:
                strips, gates = [strips[0]] + strips + [strips[-1]], [strips[0]] + gates + [strips[-1]]
        else:
            strips, gates = tail_pattern(devices)
        drawn.append((width, length, strips, gates))

    widest = max(row_width(length, len(gates)) for width, length, strips, gates in drawn)
    cell = ly.create_cell(name)
    count = {}
    for width, length, strips, gates in drawn:
        for net in set(strips) | set(gates):
            count[net] = count.get(net, 0) + 1
    tracks = len(ports) + len([net for net in count if net not in ports and count[net] > 1])
    x_right = widest + 0.9 + PITCH * tracks
    buses, y = {}, 0.0
    tie = ptap(cell, 0, widest, y)
    rect(cell, "m2", -0.1, tie - BUS / 2, x_right, tie + BUS / 2)
    buses.setdefault("VSS", []).append(tie)
    y += 1.0
    for width, length, strips, gates in drawn:
        below, above = row_extent(width, strips, gates)
        y0 = y + below
        x0 = (widest - row_width(length, len(gates))) / 2
        for net, found in row(cell, x0, y0, width, length, strips, gates, -0.1, x_right).items():
            buses.setdefault(net, []).extend(found)
        y = y0 + above + 0.2
    pair_bus = {net: max(buses[net]) for net in outputs}

    # loads
    y += 1.0
    spacing = 2.0
    lengths = {size(one, "l") for one in loads}
    for n, load in enumerate(sorted(loads, key=lambda one: outputs.index(one["nodes"][1]))):
        width, length = size(load, "w"), size(load, "l")
        x = widest / 2 + (n - 0.5) * (spacing + width) - width / 2
        body = pcell("rppd", w=um(width), l=um(length), b="0")
        place(cell, body, x, y + 0.61)
        xc = x + width / 2
        via(cell, xc, y + 0.61 - 0.28, 1, 3)
        rect(cell, "m3", xc - BUS / 2, pair_bus[load["nodes"][1]] - BUS / 2, xc + BUS / 2, y + 0.61 - 0.28 + 0.2)
        square(cell, "via2", xc, pair_bus[load["nodes"][1]], 0.095)
        square(cell, "via1", xc, y + 0.61 + length + 0.28, 0.095)
    top = y + 0.61 + max(lengths) + 0.28
    rect(cell, "m2", -0.1, top - BUS / 2, x_right, top + BUS / 2)
    buses.setdefault(loads[0]["nodes"][0], []).append(top)

    channel(cell, buses, ports, widest + 0.9, -0.3, top + 0.3)
    return cell


def network(name):
    """Resistors and MIM capacitors in a row over a bus for each net, with the port tracks on the right."""
    spec = CELLS[name]
    ports = spec["ports"]
    parts = [one for one in spec["elements"] if one["model"] in ("rppd", "cap_cmim")]
    nets = list(dict.fromkeys(net for one in parts for net in one["nodes"][:2]))
    nets = [net for net in ports if net in nets or net == "VSS"] + [net for net in nets if net not in ports]
    bus = {net: 1.2 + PITCH * n for n, net in enumerate(nets)}
    base = max(bus.values()) + 1.2
    cell = ly.create_cell(name)

    x, top = 0.5, base
    for part in [one for one in parts if one["model"] == "rppd"]:
        width, length = size(part, "w"), size(part, "l")
        place(cell, pcell("rppd", w=um(width), l=um(length), b="0"), x, base + 0.61)
        low, high = base + 0.61 - 0.28, base + 0.61 + length + 0.28
        middle, beside = x + width / 2, x + width + 0.2 + 0.6
        via(cell, middle, low, 1, 3)
        rect(cell, "m3", middle - BUS / 2, bus[part["nodes"][0]] - BUS / 2, middle + BUS / 2, low + 0.2)
        square(cell, "via2", middle, bus[part["nodes"][0]], 0.095)
        square(cell, "via1", middle, high, 0.095)
        rect(cell, "m2", middle - 0.2, high - 0.2, beside + 0.2, high + 0.2)
        square(cell, "via2", beside, high, 0.095)
        rect(cell, "m3", beside - BUS / 2, bus[part["nodes"][1]] - BUS / 2, beside + BUS / 2, high + 0.2)
        square(cell, "via2", beside, bus[part["nodes"][1]], 0.095)
        x, top = beside + 1.0, max(top, high + 0.3)

    x += 1.0
    for part in [one for one in parts if one["model"] == "cap_cmim"]:
        width, length = size(part, "w"), size(part, "l")
        plate = pcell("cmim", w=um(width), l=um(length))
        bottom = base + 2.6
        place(cell, plate, x, bottom)
        inner = shapes_of(plate, "tm1")[0]

        # bottom plate, through Metal5's margin
        xb = x + 1.0
        via(cell, xb, bottom - 0.3, 3, 5)
        rect(cell, "m3", xb - BUS / 2, bus[part["nodes"][1]] - BUS / 2, xb + BUS / 2, bottom - 0.3 + 0.2)
        square(cell, "via2", xb, bus[part["nodes"][1]], 0.095)

        # top plate, on a TopMetal1 tab past the bottom plate
        xt, land = x + width - 1.6, bottom - 0.6 - 0.3 - 0.31
        rect(cell, "tm1", xt - 0.82, land - 0.82, xt + 0.82, bottom + inner.bottom + 0.5)
        square(cell, "topvia1", xt, land, 0.21)
        square(cell, "m5", xt, land, 0.31)
        via(cell, xt, land, 3, 5)
        rect(cell, "m3", xt - BUS / 2, bus[part["nodes"][0]] - BUS / 2, xt + BUS / 2, land + 0.2)
        square(cell, "via2", xt, bus[part["nodes"][0]], 0.095)
        x, top = x + width + 0.6 + 2.4, max(top, bottom + length + 0.6)

    widest = x
    x_right = widest + 0.6 + PITCH * len(ports)
    tie = ptap(cell, 0, widest, 0.0)
    rect(cell, "m2", -0.1, tie - BUS / 2, x_right, tie + BUS / 2)
    buses = {net: [y] for net, y in bus.items()}
    buses["VSS"] = buses.get("VSS", []) + [tie]
    for net, y in bus.items():
        rect(cell, "m2", -0.1, y - BUS / 2, x_right, y + BUS / 2)
    channel(cell, buses, ports, widest + 0.6, -0.3, top + 0.3)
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
        parent.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(2 if mirror else 0, mirror, x, y)))

    def track(self, net):
        local = TRACKS[self.cell.name][net]
        return self.x - local if self.mirror else self.x + local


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
    unit, load = ly.cell("jwl_cml_unit"), ly.cell("jwl_qs")
    pitch = max(unit.dbbox().width(), load.dbbox().width()) + 2.0
    chain = [one for one in spec["elements"] if one["model"] == "jwl_cml_unit"]
    loads = [one for one in spec["elements"] if one["model"] == "jwl_qs"]
    rise = load.dbbox().height() + 4.0
    units = {one["name"]: Placed(cell, unit, pitch * n, rise) for n, one in enumerate(chain)}
    LINE.update(units, rise=rise)
    driver = {one["nodes"][2]: one["name"] for one in chain}
    tied = {}
    for one in loads:
        source = units[driver[one["nodes"][0]]]
        tied[one["name"]] = Placed(cell, load, source.x, 0.0)
        tied[one["name"]].name = one["name"]

    # supplies, one rail each along both rows
    left = -2.0
    for n, net in enumerate(["VSS", "VDD", "VBN"]):
        across(cell, rise + 1.0 + PITCH * n, [one.track(net) for one in units.values()], [left - PITCH * n])
    for n, net in enumerate(["VSS", "VDD"]):
        across(cell, 1.0 + PITCH * n, [one.track(port) for one in tied.values() for port in CELLS["jwl_qs"]["ports"]
                                      if one_net(spec, one, port) == net], [left - PITCH * n])
        drop(cell, left - PITCH * n, rise + 1.0 + PITCH * n, 1.0 + PITCH * n)

    # chain, each unit's outputs to the next unit's inputs
    for one in chain:
        here = units[one["name"]]
        for n, net in enumerate(one["nodes"][2:4]):
            ends = [here.track(["OUTP", "OUTN"][n])]
            ends += [units[other["name"]].track(["INP", "INN"][other["nodes"].index(net)]) for other in chain if net in other["nodes"][:2]]
            if len(ends) > 1:
                across(cell, rise + 3.4 + PITCH * n, ends)

            # tap to its load, down on Metal5
            for other in loads:
                if net in other["nodes"][:4]:
                    x, y = here.track(["OUTP", "OUTN"][n]), 2.8 + PITCH * n
                    square(cell, "via3", x, rise + 0.4, 0.095)
                    drop(cell, x, rise + 0.4, y)
                    ports = [port for port, node in zip(CELLS["jwl_qs"]["ports"], other["nodes"]) if node == net]
                    across(cell, y, [tied[other["name"]].track(port) for port in ports], [x])

    # ports
    for port in spec["ports"]:
        for one in chain:
            if port in one["nodes"]:
                here = units[one["name"]]
                local = CELLS["jwl_cml_unit"]["ports"][one["nodes"].index(port)]
                label(cell, "m3", port, here.track(local), rise + 0.5 * unit.dbbox().height())
                break
    return cell


def one_net(spec, placed, port):
    """The net of the parent that a placed cell's port is on."""
    element = next(one for one in spec["elements"] if one["name"] == placed.name)
    return element["nodes"][CELLS[element["model"]]["ports"].index(port)]


def core():
    """Rows from the interpolators up to the line, I on the left and Q mirrored on the right; Metal4 runs
    along the rows and Metal5 between them, in a gap on the I/Q axis and in columns at the left edge."""
    spec = CELLS["jwl_core"]
    cell = ly.create_cell("jwl_core")
    element = {one["name"]: one for one in spec["elements"]}
    gap, space = 12.0, 6.0
    placed = {}

    def put(name, x, y, mirror=False):
        model = element[name]["model"]
        placed[name] = Placed(cell, ly.cell(model), x, y, mirror)
        placed[name].name = name
        return placed[name]

    def pin(name, port):
        """x of the track that carries a port of an instance."""
        return placed[name].track(port)

    def net_of(name, port):
        return element[name]["nodes"][CELLS[element[name]["model"]]["ports"].index(port)]

    def pins(net, names):
        return [pin(name, port) for name in names for port in CELLS[element[name]["model"]]["ports"] if net_of(name, port) == net]

    # interpolators
    interpolators = [f"xp{n}" for n in range(8)]
    step = max(ly.cell(element[name]["model"]).dbbox().width() for name in interpolators) + 3.0
    for n, name in enumerate(interpolators):
        x = -gap / 2 - (4 - n) * step if n < 4 else gap / 2 + (n - 4) * step
        put(name, x + 0.1, 0.0)
    y1 = 0.0
    top1 = max(placed[name].top for name in interpolators)

    # low-pass into the trunks
    y2 = top1 + space
    lpfd = ly.cell("jwl_lpfd").dbbox()
    put("xfi", -gap / 2 - lpfd.right, y2)
    put("xfq", gap / 2 + lpfd.right, y2, True)
    top2 = y2 + lpfd.height()

    # drivers
    y3 = top2 + space
    drivers = {"i": ["xdi"] + [f"xdi{n}" for n in range(1, 6)], "q": ["xdq"] + [f"xdq{n}" for n in range(1, 6)]}
    limiters = {"i": ["xli5", "xci5", "xli4", "xci4", "xli3", "xci3", "xli2", "xci2", "xli1", "xci1"],
                "q": ["xlq5", "xcq5", "xlq4", "xcq4", "xlq3", "xcq3", "xlq2", "xcq2", "xlq1", "xcq1"]}
    last = {"i": ["xli5"], "q": ["xlq5"]}

    def height(names):
        return max(ly.cell(element[name]["model"]).dbbox().height() for name in names)

    y4 = y3 + height(drivers["i"]) + space
    y5 = y4 + height(limiters["i"]) + space
    for side, sign in (("i", -1), ("q", 1)):
        for y, names in ((y3, drivers[side]), (y4, limiters[side])):
            x = gap / 2
            for name in names:
                box = ly.cell(element[name]["model"]).dbbox()
                put(name, sign * (x + box.right), y, sign > 0)
                x += box.width() + 1.5

    # quadrature stage, its low-pass and the common-mode string
    vcm = ly.cell("jwl_vcm").dbbox()
    put("xvcm", -vcm.center().x, y5)
    qs, lpf = ly.cell("jwl_qs").dbbox(), ly.cell("jwl_lpf").dbbox()
    inner = vcm.width() / 2 + 2.0
    put("xqi", -inner - qs.right, y5)
    put("xqq", inner + qs.right, y5, True)
    put("xfi0", -inner - qs.width() - 2.0 - lpf.right, y5)
    put("xfq0", inner + qs.width() + 2.0 + lpf.right, y5, True)
    y6 = y5 + vcm.height() + space

    # line
    line_box = ly.cell("jwl_line").dbbox()
    line_x = -line_box.center().x
    line_x = put("xline", line_x, y6).x

    left = min(one.left for one in placed.values()) - 3.0
    right = max(one.right for one in placed.values()) + 3.0
    columns = {"VSS": left, "VDD": left - PITCH, "VBN": left - 2 * PITCH}
    rails = {}

    def rail(y, net, names, ends=()):
        across(cell, y, pins(net, names), [columns[net]] + list(ends))
        rails.setdefault(net, []).append(y)

    # row 1: trunks of equal length across every interpolator, fed on the axis
    trunks = ["ITP", "ITN", "QTP", "QTN"]
    low, high = min(one.left for one in map(placed.get, interpolators)), max(one.right for one in map(placed.get, interpolators))
    feed = {"ITP": -2.4, "ITN": -3.0, "QTP": 2.4, "QTN": 3.0}
    for n, net in enumerate(trunks):
        across(cell, y1 + 1.0 + PITCH * n, pins(net, interpolators), [low, high])
    for n, net in enumerate(["VSS", "VDD", "VBN"]):
        rail(y1 + 3.4 + PITCH * n, net, interpolators)

    # row 2: drivers' low-pass, from the axis down to the trunks
    for name, nets in (("xfi", ("ITP", "ITN")), ("xfq", ("QTP", "QTN"))):
        for n, net in enumerate(nets):
            y = y2 + 2.2 + PITCH * n
            across(cell, y, pins(net, [name]), [feed[net]])
            drop(cell, feed[net], y, y1 + 1.0 + PITCH * trunks.index(net))
    rail(y2 + 4.0, "VSS", ["xfi", "xfq"])
    across(cell, y2 + 3.4, pins("VCMT", ["xfi", "xfq"]), [0.0])

    # row 3: coupling into the drivers, drivers into the low-pass
    for side, sign in (("i", -1), ("q", 1)):
        names = drivers[side]
        out = net_of(names[1], "OUTP"), net_of(names[1], "OUTN")
        for n, net in enumerate(out):
            x = sign * (1.2 + PITCH * n)
            y = y3 + 3.4 + PITCH * n
            across(cell, y, pins(net, names), [x])
            drop(cell, x, y, y2 + 1.0 + PITCH * n)
            across(cell, y2 + 1.0 + PITCH * n, pins(net, ["xfi" if side == "i" else "xfq"]), [x])
        for n, port in enumerate(["OUTP", "OUTN"]):
            across(cell, y3 + 4.6 + PITCH * n, pins(net_of(names[0], port), names))
    for n, net in enumerate(["VSS", "VDD", "VBN"]):
        rail(y3 + 1.0 + PITCH * n, net, drivers["i"] + drivers["q"])
    across(cell, y3 + 2.8, pins("VCML", drivers["i"] + drivers["q"]), [-0.6])

    # row 4: limiters, each through its coupling cell; the last one's output down the axis
    for side, sign in (("i", -1), ("q", 1)):
        names = limiters[side]
        for name in names:
            for n, port in enumerate(["OUTP", "OUTN"]):
                net = net_of(name, port)
                users = [other for other in names if net in element[other]["nodes"][:2]]
                if users:
                    across(cell, y4 + 3.4 + PITCH * n, pins(net, [name] + users))
        for n, port in enumerate(["OUTP", "OUTN"]):
            net = net_of(last[side][0], port)
            x = sign * (1.2 + PITCH * n)
            across(cell, y4 + 8.5 + PITCH * n, pins(net, last[side]), [x])
            drop(cell, x, y4 + 8.5 + PITCH * n, y3 + 8.5 + PITCH * n)
            across(cell, y3 + 8.5 + PITCH * n, pins(net, [drivers[side][0]]), [x])
    for n, net in enumerate(["VSS", "VDD", "VBN"]):
        rail(y4 + 1.0 + PITCH * n, net, limiters["i"] + limiters["q"])
    across(cell, y4 + 2.8, pins("VCML", limiters["i"] + limiters["q"]), [-0.6])

    # row 5: quadrature stage, its low-pass, and the outer drop to the first coupling cells
    for side, sign, quad, filt in (("i", -1, "xqi", "xfi0"), ("q", 1, "xqq", "xfq0")):
        for n, port in enumerate(["OUTP", "OUTN"]):
            across(cell, y5 + 5.2 + PITCH * n, pins(net_of(quad, port), [quad, filt]))
            net = net_of(filt, port)
            x = (left + 1.6 - PITCH * n) if sign < 0 else (right - 1.6 + PITCH * n)
            across(cell, y5 + 6.4 + PITCH * n, pins(net, [filt]), [x])
            drop(cell, x, y5 + 6.4 + PITCH * n, y4 + 4.6 + PITCH * n)
            across(cell, y4 + 4.6 + PITCH * n, pins(net, [limiters[side][-1]]), [x])
    for n, net in enumerate(["VSS", "VDD", "VBN"]):
        names = ["xqi", "xqq", "xvcm"] + (["xfi0", "xfq0"] if net == "VSS" else [])
        rail(y5 + 1.0 + PITCH * n, net, names)
    for x, net, rows in ((0.0, "VCMT", [y2 + 3.4]), (-0.6, "VCML", [y4 + 2.8, y3 + 2.8])):
        y = y5 + (7.6 if net == "VCMT" else 8.2)
        across(cell, y, pins(net, ["xvcm"]), [x])
        drop(cell, x, y, rows[-1])
        for other in rows[:-1]:
            square(cell, "via4", x, other, 0.095)

    # row 6: the line's taps down to the quadrature stage
    rise = LINE["rise"]
    for n, (unit, port) in enumerate([("xbuf", "OUTP"), ("xbuf", "OUTN"), ("xu4", "OUTP"), ("xu4", "OUTN")]):
        net = net_of("xline", ["AP", "AN", "BP", "BN"][n])
        x = line_x + LINE[unit].track(port)
        square(cell, "via3", x, y6 + rise + 5.0, 0.095)
        drop(cell, x, y6 + rise + 5.0, y5 + 2.8 + PITCH * n)
        across(cell, y5 + 2.8 + PITCH * n, pins(net, ["xqi", "xqq"]), [x])
    for n, net in enumerate(["VSS", "VDD", "VBN"]):
        y = y6 + rise + 6.0 + PITCH * n
        across(cell, y, [line_x + LINE["xd0"].track(net)], [columns[net]])
        rails.setdefault(net, []).append(y)

    # supply columns
    for net, x in columns.items():
        drop(cell, x, min(rails[net]), max(rails[net]))
        for y in rails[net]:
            square(cell, "via4", x, y, 0.095)

    # ports
    for port in spec["ports"]:
        if port in ("INP", "INN", "DP", "DN"):
            unit, local = ("xd0", ["INP", "INN"][port == "INN"]) if port in ("INP", "INN") else ("xd1", ["OUTP", "OUTN"][port == "DN"])
            label(cell, "m3", port, line_x + LINE[unit].track(local), y6 + rise + 8.0)
        elif port == "VCML":
            label(cell, "m3", port, pin("xvcm", "VCML"), y5 + 10.0)
        elif port in ("VBN", "VDD", "VSS"):
            label(cell, "m4", port, columns[port] + 1.0, rails[port][0])
        else:
            name = next(one for one in interpolators if port in element[one]["nodes"])
            local = CELLS[element[name]["model"]]["ports"][element[name]["nodes"].index(port)]
            label(cell, "m3", port, pin(name, local), y1 + 10.0)
    return cell


def main():
    os.makedirs("build/layout", exist_ok=True)
    for name in ["jwl_cml_unit", "jwl_qs", "jwl_pi24", "jwl_pi22", "jwl_pi17"]:
        amplifier(name, dummies=name.startswith("jwl_pi"))
    for name in ["jwl_acc", "jwl_accd", "jwl_lpf", "jwl_lpfd", "jwl_vcm"]:
        network(name)
    line()
    core()
    ly.write("build/layout/jwl_core.gds")


main()
