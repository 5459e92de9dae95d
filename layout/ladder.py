# Ladder layout

import os
import re
import sys

import pya

schematic_path = globals().get("schematic", "ip/ladder.sp")
output_path = globals().get("output", "build/gds/ladder.gds")
image_path = globals().get("image", "")


def fail(message):
    print("ladder.py: " + message, file=sys.stderr)
    sys.exit(1)


# Render the picture from the GDS
if image_path:
    view = pya.LayoutView()
    view.load_layout(output_path, True)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(image_path, 1600, 360)
    print("ladder.py: wrote " + image_path)
    sys.exit(0)

# Metal2 to Metal5 sheet resistance, ohm per square
SHEET = 0.103

# Each path from a switch to the out or dump port is widened to this resistance, and each
# link between two ladder nodes to half of it. Every arm then grows by the same amount and
# every series unit by half of that, so the R-2R ratio holds and no code sees a wire the
# others do not.
ARM_WIRE = 10.0
LINK_WIRE = ARM_WIRE / 2

GAP = 0.6
ROW_STRAP_A = (0.05, 0.80)
ROW_STRAP_B = (1.05, 1.80)
TRACK_SPACE = 0.3
COLLECTOR_WIDTH = 3.0
MIN_WIDTH = 0.2

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
}
PIN_LAYERS = {"m1": (8, 2), "m2": (10, 2), "m3": (30, 2), "m4": (50, 2), "m5": (67, 2)}
VIA_BETWEEN = {("m1", "m2"): "via1", ("m2", "m3"): "via2", ("m3", "m4"): "via3", ("m4", "m5"): "via4"}
METAL_ORDER = ["m1", "m2", "m3", "m4", "m5"]


def snap(value):
    return round(value * 200) / 200


def to_um(value):
    scale = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3}
    match = re.fullmatch(r"([0-9.eE+-]+)([a-zA-Z]*)", value)
    number = float(match.group(1))
    suffix = match.group(2).lower()
    if not suffix:
        return number * 1e6
    return number * scale[suffix[0]]


class Device:
    def __init__(self, name, nets, model, params):
        self.name = name
        self.nets = nets
        self.model = model
        self.w = to_um(params["w"])
        self.l = to_um(params["l"])
        self.ng = int(params.get("ng", "1"))


def read_ladder(path):
    lines = []
    for raw in open(path).read().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    ports, devices, inside = None, [], False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == "ladder":
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0].lower() == "x":
            params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            devices.append(Device(words[0].lower(), words[1:5], words[5], params))
    return ports, devices


# Read the schematic
ports, devices = read_ladder(schematic_path)
units = {}
drivers = {}
terms = []
dummies = []
for device in devices:
    match = re.match(r"x(leg|sw_out|sw_dump|series)(\d+)", device.name)
    if match:
        units.setdefault((match.group(1), int(match.group(2))), []).append(device)
        continue
    match = re.match(r"x(drv|buf)_([np])(\d+)", device.name)
    if match:
        drivers[(match.group(1), match.group(2), int(match.group(3)))] = device
        continue
    if device.name.startswith("xterm"):
        terms.append(device)
    elif device.name.startswith("xdummy"):
        dummies.append(device)
    else:
        fail("no place for " + device.name)

slices = sorted({key[1] for key in units}, reverse=True)
print("ladder.py: %d units in %d slices, %d terminations, %d dummies, %d driver devices"
      % (sum(len(v) for v in units.values()), len(slices), len(terms), len(dummies), len(drivers)))


def diffusion(device):
    return [device.nets[0], device.nets[2]]


def shared(first, second):
    common = set(diffusion(first[0])) & set(diffusion(second[0]))
    if len(common) != 1:
        fail("%s and %s share no single net" % (first[0].name, second[0].name))
    return common.pop()


def other(device, net):
    nets = diffusion(device)
    nets.remove(net)
    return nets[0]


# Assign strap nets by role
# Strap A of a slice's leg and switches is their common node, strap B the chain node or
# the terminal, and a series unit puts the lower chain node on A.
slots = []
for k in slices:
    leg = units[("leg", k)]
    middle = shared(leg, units[("sw_out", k)])
    if ("series", k) in units:
        series = units[("series", k)]
        upper = shared(series, leg)
        slots.append(("series", k, series, other(series[0], upper), upper))
    slots.append(("leg", k, leg, middle, other(leg[0], middle)))
    for role in ("sw_out", "sw_dump"):
        group = units[(role, k)]
        slots.append((role, k, group, middle, other(group[0], middle)))
terms.sort(key=lambda device: "dump" in diffusion(device))
term_node = shared([terms[0]], [terms[1]])
for device in terms:
    slots.append(("term", None, [device], term_node, other(device, term_node)))
dummy_slots = [("dummy", None, [device], "top", "top") for device in dummies]


class Piece:
    def __init__(self, device, fingers, slot):
        self.device = device
        self.fingers = fingers
        self.role, self.slice, _, self.net_a, self.net_b = slot
        self.width = fingers * (device.l + 0.38) + 0.30
        self.height = device.w / device.ng
        self.x = 0.0

    def columns(self):
        return [self.x + 0.15 + i * (self.device.l + 0.38) for i in range(self.fingers + 1)]


# Split every unit between the two halves
def split(slot, index):
    left, right = [], []
    single = 0
    for device in slot[2]:
        if device.ng >= 2:
            left.append(Piece(device, device.ng // 2, slot))
            right.append(Piece(device, device.ng - device.ng // 2, slot))
        else:
            (left if (single + index) % 2 == 0 else right).append(Piece(device, 1, slot))
            single += 1
    return left, right


halves = ([], [])
position = GAP / 2
for index, slot in enumerate(slots):
    left, right = split(slot, index)
    width = max(sum(p.width for p in side) + GAP * len(side) for side in (left, right))
    for sign, side in ((-1, left), (1, right)):
        offset = position
        for piece in side:
            piece.x = offset if sign > 0 else -offset - piece.width
            offset += piece.width + GAP
            halves[0 if sign < 0 else 1].append(piece)
    position += width
offsets = {-1: position, 1: position}
for index, slot in enumerate(dummy_slots):
    piece = Piece(slot[2][0], slot[2][0].ng, slot)
    sign = -1 if index < len(dummy_slots) // 2 else 1
    piece.x = offsets[sign] if sign > 0 else -offsets[sign] - piece.width
    offsets[sign] += piece.width + GAP
    halves[0 if sign < 0 else 1].append(piece)
row = sorted(halves[0] + halves[1], key=lambda p: p.x)
for piece in row:
    piece.x = snap(piece.x)
row_left = row[0].x
row_right = row[-1].x + row[-1].width
row_height = max(p.height for p in row)
if min(p.height for p in row) < ROW_STRAP_B[1] + 0.2:
    fail("a finger is too narrow for the two straps")

# Set up the layout
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("ladder")
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
pin_layer = {name: layout.layer(*spec) for name, spec in PIN_LAYERS.items()}
pcells = {}
labels = set()


def box(name, x0, y0, x1, y1):
    x0, y0, x1, y1 = snap(x0), snap(y0), snap(x1), snap(y1)
    top.shapes(layer[name]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def vias(name, x0, y0, x1, y1, enclosure=0.05, size=0.19, space=0.29):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    if name == "cont":
        size, space = 0.16, 0.18
    nx = max(1, int((x1 - x0 - 2 * enclosure + space) / (size + space) + 1e-6))
    ny = max(1, int((y1 - y0 - 2 * enclosure + space) / (size + space) + 1e-6))
    sx = x0 + (x1 - x0 - nx * size - (nx - 1) * space) / 2
    sy = y0 + (y1 - y0 - ny * size - (ny - 1) * space) / 2
    for i in range(nx):
        for j in range(ny):
            cx = snap(sx + i * (size + space))
            cy = snap(sy + j * (size + space))
            box(name, cx, cy, cx + size, cy + size)


def stack(lower, upper, x0, y0, x1, y1):
    levels = METAL_ORDER[METAL_ORDER.index(lower):METAL_ORDER.index(upper) + 1]
    grow = max(0.0, (0.15 / abs(x1 - x0) - abs(y1 - y0)) / 2)
    for metal in levels:
        box(metal, x0, min(y0, y1) - grow, x1, max(y0, y1) + grow)
    for pair in zip(levels, levels[1:]):
        vias(VIA_BETWEEN[pair], x0, y0, x1, y1)


def label(metal, text, x0, y0, x1, y1):
    x0, y0, x1, y1 = snap(x0), snap(y0), snap(x1), snap(y1)
    labels.add(text)
    top.shapes(pin_layer[metal]).insert(pya.DBox(x0, y0, x1, y1))
    top.shapes(pin_layer[metal]).insert(pya.DText(text, pya.DTrans((x0 + x1) / 2, (y0 + y1) / 2)))


def place(model, w, l, ng, x, y):
    key = (model, round(w, 4), round(l, 4), ng)
    if key not in pcells:
        name = "pmos" if "pmos" in model else "nmos"
        pcells[key] = layout.create_cell(name, "SG13_dev", {
            "w": "%gu" % w, "l": "%gu" % l, "ng": str(ng)})
    top.insert(pya.DCellInstArray(pcells[key].cell_index(), pya.DTrans(x, y)))


# Place the unit row
for piece in row:
    device = piece.device
    place(device.model, piece.height * piece.fingers, device.l, piece.fingers, piece.x, 0)
    for i, column in enumerate(piece.columns()):
        straps = [ROW_STRAP_A] if i % 2 == 0 or piece.role == "dummy" else [ROW_STRAP_B]
        for y0, y1 in straps:
            box("m1", column - 0.145, y0, column + 0.145, y1 - 0.05)
            vias("via1", column - 0.145, y0, column + 0.145, y1 - 0.05, enclosure=0.05)
    box("m2", piece.x, ROW_STRAP_A[0], piece.x + piece.width, ROW_STRAP_A[1])
    if piece.role != "dummy":
        box("m2", piece.x, ROW_STRAP_B[0], piece.x + piece.width, ROW_STRAP_B[1])

    # join the gates of each device
    bar = piece.height + 0.15
    box("poly", piece.x + 0.30, bar, piece.x + piece.width - 0.30, bar + 0.43)
    for i in range(piece.fingers):
        centre = piece.x + 0.15 + (i + 0.5) * (device.l + 0.38)
        box("cont", centre - 0.08, bar + 0.135, centre + 0.08, bar + 0.295)
    box("m1", piece.x + 0.30, bar + 0.085, piece.x + piece.width - 0.30, bar + 0.345)
    piece.gate_y = bar + 0.215
    piece.gate = device.nets[1]

# Find runs of joined straps
def runs(strap):
    found = []
    for index, piece in enumerate(row):
        if strap == "b" and piece.role == "dummy":
            continue
        net = piece.net_a if strap == "a" else piece.net_b
        joined = net == "top" or (found and found[-1][1][-1].x * piece.x > 0)
        if found and found[-1][0] == net and row.index(found[-1][1][-1]) == index - 1 and joined:
            found[-1][1].append(piece)
        else:
            found.append((net, [piece]))
    return found


strap_runs = {"a": runs("a"), "b": runs("b")}
for strap, (y0, y1) in (("a", ROW_STRAP_A), ("b", ROW_STRAP_B)):
    for net, pieces in strap_runs[strap]:
        for first, second in zip(pieces, pieces[1:]):
            box("m2", first.x + first.width, y0, second.x, y1)


# Place a stub in the gap of an even run, else in the middle piece clear of its A stub
def stub_x(strap, pieces, width):
    if len(pieces) % 2 == 0:
        first, second = pieces[len(pieces) // 2 - 1], pieces[len(pieces) // 2]
        return (first.x + first.width + second.x) / 2, width
    piece = pieces[len(pieces) // 2]
    if strap == "a":
        x = piece.x + piece.width * (0.25 if piece.x > 0 else 0.75)
        return x, min(width, piece.width / 2 - 0.3)
    low, high = piece.x + 0.15, piece.x + piece.width - 0.15
    for a_low, a_high in a_stubs:
        if a_low < high and a_high > low:
            if a_low - low > high - a_high:
                high = a_low - 0.3
            else:
                low = a_high + 0.3
    return (low + high) / 2, min(width, high - low)


def strap_vias(x0, x1):
    for net, pieces in strap_runs["b"]:
        if pieces[0].x <= x1 and pieces[-1].x + pieces[-1].width >= x0:
            x0, x1 = max(x0, pieces[0].x), min(x1, pieces[-1].x + pieces[-1].width)
            break
    vias("via2", x0, ROW_STRAP_B[0], x1, ROW_STRAP_B[1])


# Collect the stubs of every net below the row
stubs = {}
a_stubs = []
for strap in ("a", "b"):
    for net, pieces in strap_runs[strap]:
        if net == "top" and strap == "a":
            x, width = stub_x(strap, pieces, 0.6)
            stubs.setdefault("top_well", []).append((strap, x, width, pieces))
        elif net in ("out", "dump"):
            x, width = stub_x(strap, pieces, 2.0)
            key = (net, pieces[0].slice if pieces[0].slice is not None else -1)
            stubs.setdefault(key, []).append((strap, x, width, pieces))
        else:
            link = net == "top" or any(p.role == "series" for p in pieces)
            x, width = stub_x(strap, pieces, 1.0 if link else 0.6)
            stubs.setdefault(net, []).append((strap, x, width, pieces))
        if strap == "a":
            a_stubs.append((x - width / 2, x + width / 2))

chain_nets = [p.net_a for p in row if p.role == "series" and p.x > 0]
chain_nets = sorted(set(chain_nets), key=lambda net: -[p.slice for p in row if p.net_a == net][0])
strap_keys = sorted([key for key in stubs if isinstance(key, tuple)], key=lambda key: (-key[1], key[0]))
tie_nets = sorted(key for key in stubs if isinstance(key, str) and key not in chain_nets
                  and key not in ("top", "top_well"))

NTAP = (-1.25, -0.85)
FIRST_TRACK = -2.2
BAR_WIDTH = 2.0
TRACK_METAL = {"out": "m5", "dump": "m4"}
COLLECTOR = {"out": (1.0, 1.0 + COLLECTOR_WIDTH), "dump": (4.7, 4.7 + COLLECTOR_WIDTH)}


def stub_top(strap):
    return ROW_STRAP_A[0] if strap == "a" else ROW_STRAP_B[0]


def link_width(net, y_centre):
    resistance, span = 0.0, 0.0
    for side in (-1, 1):
        ends = [s for s in stubs[net] if s[1] * side > 0]
        series_end = [s for s in ends if s[3][0].role == "series"][0]
        others = sorted((s for s in ends if s is not series_end), key=lambda s: abs(s[1] - series_end[1]))
        nearest = others[0]
        resistance = sum(SHEET * (stub_top(s[0]) - y_centre) / s[2] for s in (series_end, nearest))
        span = max(span, abs(nearest[1] - series_end[1]))
    budget = max(1.0, LINK_WIRE - resistance)
    width = max(MIN_WIDTH, SHEET * span / budget)
    return width, resistance + SHEET * span / width


def arm_resistance(net, x, stub_width, width, centre, bar):
    middle = sum(COLLECTOR[net]) / 2
    return (SHEET * (stub_top("b") - centre) / stub_width
            + SHEET * (abs(x) - middle) / width
            + SHEET * (centre - bar) / COLLECTOR_WIDTH
            + SHEET * middle / BAR_WIDTH)


# Size and stack the tracks below the row
# Dump runs on Metal4 and out on Metal5 above it, one band a slice with the MSB nearest
# the row, so a stub drops only past the bands of inner slices, whose tracks end short of
# it. The MSB's paths are too short to reach the arm resistance at the least width, so
# their stubs are narrowed instead. Widths depend on depth, so the stack is laid out
# three times.
widths = {}
resistances = {}
stub_widths = {}
band_slices = sorted({key[1] for key in strap_keys}, reverse=True)
bar_estimate = FIRST_TRACK - 60.0
for _ in range(3):
    y = FIRST_TRACK
    tracks = {}
    for net in chain_nets:
        widths[net], resistances[net] = link_width(net, y - widths.get(net, 1.0) / 2)
        tracks[net] = (y - widths[net], y)
        y -= widths[net] + TRACK_SPACE
    zone = (y - 0.7, y)
    y = zone[0] - TRACK_SPACE
    band_top = y
    wide = False
    for band in band_slices:
        band_width = 0.0
        if wide or max(widths.get(k, 1.0) for k in strap_keys if k[1] == band) > 4.9:
            y -= 0.3
        for key in [k for k in strap_keys if k[1] == band]:
            centre = y - widths.get(key, 1.0) / 2
            segments = {}
            for strap, x, stub_width, _ in stubs[key]:
                side = 1 if x > 0 else -1
                middle = sum(COLLECTOR[key[0]]) / 2
                stub_width = stub_widths.get((key, side), stub_width)
                budget = max(1.0, ARM_WIRE - arm_resistance(key[0], x, stub_width, 1e9, centre, bar_estimate))
                segments[side] = max(MIN_WIDTH, SHEET * (abs(x) - middle) / budget)
                resistance = arm_resistance(key[0], x, stub_width, segments[side], centre, bar_estimate)
                if resistance < ARM_WIRE - 0.05:
                    vertical = SHEET * (stub_top("b") - centre) / stub_width
                    stub_width = max(0.6, SHEET * (stub_top("b") - centre) / (ARM_WIRE - resistance + vertical))
                    stub_widths[(key, side)] = stub_width
                    resistance = arm_resistance(key[0], x, stub_width, segments[side], centre, bar_estimate)
                resistances[(key, side)] = resistance
            widths[key] = max(segments.values())
            widths[(key, "segments")] = segments
            tracks[key] = (y - widths[key], y)
            band_width = max(band_width, widths[key])
        y -= max(band_width, 0.3) + TRACK_SPACE
        wide = band_width > 4.9
    out_bar = (y - 0.5 - BAR_WIDTH, y - 0.5)
    dump_bar = (out_bar[0] - TRACK_SPACE - BAR_WIDTH, out_bar[0] - TRACK_SPACE)
    bar_estimate = (out_bar[0] + dump_bar[1]) / 2
    y = dump_bar[0] - TRACK_SPACE
    for net in tie_nets:
        widths[net] = 0.4
        tracks[net] = (y - widths[net], y)
        y -= widths[net] + TRACK_SPACE
channel_bottom = y - 0.5
arms = [value for key, value in resistances.items() if isinstance(key[0], tuple)]
links = [resistances[net] for net in chain_nets]
print("ladder.py: arm wiring %.2f to %.2f ohm, links %.2f to %.2f ohm"
      % (min(arms), max(arms), min(links), max(links)))
if max(arms) > ARM_WIRE + 0.1 or max(links) > LINK_WIRE + 0.1:
    print("ladder.py: warning, a stub is too narrow to keep the wiring equal")

# Draw the tracks below the row
for key, (y0, y1) in tracks.items():
    ends = stubs[key]
    if key in strap_keys:
        metal = TRACK_METAL[key[0]]
        inner, outer = COLLECTOR[key[0]]
        for strap, x, stub_width, _ in ends:
            side = 1 if x > 0 else -1
            width = widths[(key, "segments")][side]
            stub_width = stub_widths.get((key, side), stub_width)
            box(metal, x + side * stub_width / 2, y1, side * inner, y1 - width)
            if metal == "m4":
                vias("via3", side * inner, y1, side * outer, y1 - width)
            elif width < 0.29:
                box("m5", side * inner, y1, side * outer, y1 - 0.3)
                stack("m3", "m5", side * inner, y1, side * outer, y1 - 0.3)
            else:
                stack("m3", "m5", side * inner, y1, side * outer, y1 - width)
            x0, x1 = x - stub_width / 2, x + stub_width / 2
            box("m3", x0, ROW_STRAP_B[1], x1, zone[0])
            strap_vias(x0, x1)
            stack("m3", metal, x0, zone[0], x1, zone[1])
            box(metal, x0, zone[0], x1, y1 - width)
        continue
    xs = [s[1] for s in ends]
    box("m4", min(xs) - 0.5, y0, max(xs) + 0.5, y1)
    for strap, x, stub_width, _ in ends:
        x0, x1 = x - stub_width / 2, x + stub_width / 2
        if strap == "a":
            box("m2", x0, ROW_STRAP_A[0], x1, y0)
            stack("m2", "m4", x0, y0, x1, y1)
        else:
            box("m3", x0, ROW_STRAP_B[1], x1, y0)
            strap_vias(x0, x1)
            stack("m3", "m4", x0, y0, x1, y1)

# Tie the n-well to top
box("nwell", row_left - 0.9, NTAP[0] - 0.35, row_right + 0.9, row_height + 0.31)
box("psd", row_left - 0.18, -0.3, row_right + 0.18, row_height + 0.3)
box("activ", row_left - 0.6, NTAP[0], row_right + 0.6, NTAP[1])
vias("cont", row_left - 0.6, NTAP[0], row_right + 0.6, NTAP[1], enclosure=0.07)
box("m1", row_left - 1.0, NTAP[0], row_right + 1.0, NTAP[1])
for strap, x, stub_width, pieces in stubs["top_well"]:
    box("m2", x - stub_width / 2, ROW_STRAP_A[0], x + stub_width / 2, NTAP[0])
    vias("via1", x - stub_width / 2, NTAP[0], x + stub_width / 2, NTAP[1])

# Bring top down the middle to its port
for strap, x, stub_width, pieces in stubs["top"]:
    x0, x1 = x - stub_width / 2, x + stub_width / 2
    strap_vias(x0, x1)
    box("m3", x0, ROW_STRAP_B[1], x1, channel_bottom)
    stack("m1", "m3", x0, NTAP[0], x1, NTAP[1])
    label("m3", "top", x0, channel_bottom, x1, channel_bottom + 1.0)

# Collect out and dump on both sides and join the sides below
for net, bar in (("out", out_bar), ("dump", dump_bar)):
    inner, outer = COLLECTOR[net]
    for side in (-1, 1):
        box("m3", side * inner, band_top, side * outer, bar[0])
        vias("via3", side * inner, bar[0], side * outer, bar[1])
    box("m4", -outer, bar[0], outer, bar[1])
    label("m4", net, -1.0, bar[0], 1.0, bar[1])

# Tie the dummy gates to top outside the row ends
for piece in row:
    if piece.role == "dummy":
        bar = piece.gate_y
        outer = row_left - 0.8 if piece.x < 0 else row_right + 0.4
        box("m1", piece.x + 0.30, bar - 0.13, outer if piece.x > 0 else outer + 0.4, bar + 0.13)
        box("m1", outer, NTAP[0], outer + 0.4, bar + 0.13)

# Gate tracks above the row
gate_nets = ["vss"]
for k in slices:
    for role in ("sw_out", "sw_dump"):
        gate_nets.append(units[(role, k)][0].nets[1])
gate_tracks = {}
y = row_height + 1.8
for net in gate_nets:
    width = 0.6 if net == "vss" else 0.3
    gate_tracks[net] = (y, y + width)
    y += width + TRACK_SPACE
gate_top = y

gate_stubs = {}
for piece in row:
    if piece.role == "dummy":
        continue
    if piece.gate not in gate_tracks:
        fail("no gate line for %s" % piece.gate)
    x = piece.x + piece.width / 2
    y0, y1 = gate_tracks[piece.gate]
    box("m2", x - 0.15, piece.gate_y - 0.13, x + 0.15, y1)
    vias("via1", x - 0.15, piece.gate_y - 0.13, x + 0.15, piece.gate_y + 0.13, enclosure=0.0)
    vias("via2", x - 0.15, y0, x + 0.15, y1, enclosure=0.0)
    gate_stubs.setdefault(piece.gate, []).append(x)

# Driver row
driver_base = gate_top + 1.0
driver_length = max(device.l for device in drivers.values())
stage_pitch = max(1.3, driver_length + 1.31)
pair_pitch = stage_pitch + max(1.5, driver_length + 1.2)
pair_count = len(slices)
driver_left = -pair_count * pair_pitch / 2
n_width = max(drivers[(kind, "n", k)].w for kind in ("drv", "buf") for k in slices)
p_width = max(drivers[(kind, "p", k)].w for kind in ("drv", "buf") for k in slices)
n_bottom = driver_base + 1.0
n_top = n_bottom + n_width
p_bottom = n_top + 1.6
p_top = p_bottom + p_width
middle_y = (n_top + p_bottom) / 2
avdd_rail = (p_top + 0.6, p_top + 1.1)
driver_x0 = driver_left - 1.5
driver_x1 = driver_left + pair_count * pair_pitch + 0.5

box("m1", driver_x0, driver_base, driver_x1, driver_base + 0.5)
box("activ", driver_x0, driver_base + 0.05, driver_x1, driver_base + 0.45)
box("psd", driver_x0 - 0.2, driver_base - 0.15, driver_x1 + 0.2, driver_base + 0.65)
vias("cont", driver_x0, driver_base + 0.05, driver_x1, driver_base + 0.45, enclosure=0.07)
box("m1", driver_x0, avdd_rail[0], driver_x1, avdd_rail[1])
box("activ", driver_x0, avdd_rail[0] + 0.05, driver_x1, avdd_rail[1] - 0.05)
vias("cont", driver_x0, avdd_rail[0] + 0.05, driver_x1, avdd_rail[1] - 0.05, enclosure=0.07)
box("nwell", driver_x0 - 0.31, p_bottom - 0.31, driver_x1 + 0.31, avdd_rail[1] + 0.31)
box("psd", driver_x0, p_bottom - 0.3, driver_x1, p_top + 0.3)
label("m1", "vss", driver_x0, driver_base, driver_x0 + 1.0, driver_base + 0.5)
label("m1", "avdd", driver_x0, avdd_rail[0], driver_x0 + 1.0, avdd_rail[1])

for index, k in enumerate(sorted(slices, reverse=True)):
    x_pair = driver_left + index * pair_pitch + 0.5
    for stage, kind in enumerate(("drv", "buf")):
        x0 = x_pair + stage * stage_pitch
        nmos, pmos = drivers[(kind, "n", k)], drivers[(kind, "p", k)]
        if nmos.ng != 1 or pmos.ng != 1 or abs(nmos.l - pmos.l) > 1e-6:
            fail("the driver row expects single-finger inverters")
        place(nmos.model, nmos.w, nmos.l, 1, x0, n_bottom)
        place(pmos.model, pmos.w, pmos.l, 1, x0, p_bottom)
        gate = (x0 + 0.34, x0 + 0.34 + nmos.l)
        drain = x0 + 0.34 + nmos.l + 0.11 + 0.08
        box("poly", gate[0], n_bottom + nmos.w + 0.1, gate[1], p_bottom - 0.1)
        box("poly", x0 + 0.0, middle_y - 0.15, gate[1], middle_y + 0.15)
        box("cont", x0 + 0.10, middle_y - 0.08, x0 + 0.26, middle_y + 0.08)
        box("m1", x0 - 0.35, middle_y - 0.13, x0 + 0.31, middle_y + 0.13)
        box("m1", x0 + 0.07, driver_base + 0.25, x0 + 0.23, n_bottom + 0.1)
        box("m1", x0 + 0.07, p_top - 0.1, x0 + 0.23, avdd_rail[0] + 0.25)
        box("m1", drain - 0.08, n_top - 0.1, drain + 0.08, p_bottom + 0.1)
        if stage == 0:
            box("via1", x0 - 0.30, middle_y - 0.095, x0 - 0.11, middle_y + 0.095)
            box("m2", x0 - 0.40, middle_y - 0.25, x0 - 0.01, middle_y + 0.25)
            label("m2", nmos.nets[1], x0 - 0.40, middle_y - 0.25, x0 - 0.01, middle_y + 0.25)
            box("m1", drain, middle_y - 0.13, x0 + stage_pitch - 0.3, middle_y + 0.13)
        output_y = p_bottom + p_width / 2
        box("m1", drain - 0.145, output_y - 0.2, drain + 0.145, output_y + 0.2)
        stack("m2", "m3", drain - 0.2, output_y - 0.2, drain + 0.2, output_y + 0.2)
        vias("via1", drain - 0.145, output_y - 0.2, drain + 0.145, output_y + 0.2, enclosure=0.05)
        net = nmos.nets[0]
        y0, y1 = gate_tracks[net]
        box("m4", drain - 0.15, y0, drain + 0.15, output_y + 0.2)
        vias("via3", drain - 0.15, output_y - 0.2, drain + 0.15, output_y + 0.2, enclosure=0.0)
        vias("via3", drain - 0.15, y0, drain + 0.15, y1, enclosure=0.0)
        gate_stubs.setdefault(net, []).append(drain)

# Draw the gate tracks
for net, (y0, y1) in gate_tracks.items():
    xs = gate_stubs[net] + ([driver_x0 + 0.5] if net == "vss" else [])
    box("m3", min(xs) - 0.3, y0, max(xs) + 0.3, y1)

# Join the gate line of vss to the driver rail
x = driver_x0 + 0.5
y0, y1 = gate_tracks["vss"]
box("m4", x - 0.25, y0, x + 0.25, driver_base + 0.5)
vias("via3", x - 0.25, y0, x + 0.25, y1)
stack("m1", "m4", x - 0.25, driver_base, x + 0.25, driver_base + 0.5)

# Check the ports
if labels != set(ports):
    fail("ports %s are not labelled" % sorted(set(ports) ^ labels))

# Write the layout
os.makedirs(os.path.dirname(output_path) or ".", exist_ok=True)
layout.write(output_path)
area = top.dbbox()
print("ladder.py: wrote %s, %.1f um by %.1f um, %.0f um2" % (output_path, area.width(), area.height(),
                                                           area.width() * area.height()))
