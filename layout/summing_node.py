# Summing node layout

import os
import re
import sys

import pya

schematic_path = globals().get("schematic", "ip/summing_node.sp")
ota_path = globals().get("ota", "ip/ota.sp")
output_path = globals().get("output", "build/gds/summing_node.gds")
image_path = globals().get("image", "")


def fail(message):
    print("summing_node.py: " + message, file=sys.stderr)
    sys.exit(1)


# Render the picture from the GDS
if image_path:
    view = pya.LayoutView()
    view.load_layout(output_path, True)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(image_path, 1600, 420)
    print("summing_node.py: wrote " + image_path)
    sys.exit(0)

KIT_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim")
SLOT = 0.7
STUB = 0.3
GAP = 0.6
RUN_GAP = 3.0
GROUP_GAP = 4.0
TRACK_SPACE = 0.3
QUIET_SPACE = 1.7
WIDE_NETS = ("avdd", "vss", "out", "dump", "cmp", "node_a")
TOP_PORTS = ("out", "dump")
BOTTOM_PORTS = ("cmp", "node_a")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
}
PIN_LAYERS = {"m4": (50, 2)}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def snap(value):
    return round(value * 200) / 200


def number(text, params):
    def value(match):
        if match.group(3):
            return repr(params[match.group(3)])
        suffix = match.group(2).lower()
        factor = SCALE.get("meg" if suffix.startswith("meg") else suffix[:1], 1.0) if suffix else 1.0
        return repr(float(match.group(1)) * factor)

    text = re.sub(r"([0-9]*\.?[0-9]+(?:[eE][+-]?[0-9]+)?)([a-zA-Z]*)|([A-Za-z_]\w*)", value, text.strip("{}' "))
    return eval(text, {"__builtins__": {}})


def read_subcircuits(paths):
    found = {}
    for path in paths:
        lines = []
        for raw in open(path).read().splitlines():
            line = raw.split("$")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.lstrip().startswith("+"):
                lines[-1] += " " + line.lstrip()[1:]
            else:
                lines.append(line.strip())
        current = None
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                ports = [w for w in words[2:] if "=" not in w]
                defaults = dict(w.split("=", 1) for w in words[2:] if "=" in w)
                current = found[words[1]] = {"ports": ports, "defaults": defaults, "lines": []}
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and words[0][0].lower() in "xrc":
                current["lines"].append(words)
    return found


class Device:
    def __init__(self, path, model, nets, w, l, ng):
        self.path, self.model, self.nets = path, model, nets
        self.w, self.l, self.ng = w, l, ng
        self.group = path.split(".")[0] if "." in path else "master"


def flatten(subcircuits, name, nets, params, prefix, devices):
    cell = subcircuits[name]
    scope = {k: number(v, {}) for k, v in cell["defaults"].items()}
    scope.update(params)
    mapping = dict(zip(cell["ports"], nets))
    for words in cell["lines"]:
        if words[0][0].lower() != "x":
            fail("ideal element %s in %s" % (words[0], name))
        terms = [w for w in words[1:] if "=" not in w]
        values = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        model = terms[-1]
        local = [mapping.get(n, prefix + n) for n in terms[:-1]]
        if model in KIT_MODELS:
            w = number(values["w"], scope) * 1e6
            l = number(values["l"], scope) * 1e6
            ng = int(number(values.get("ng", "1"), scope))
            devices.append(Device(prefix + words[0].lower(), model, local, w, l, ng))
        elif model in subcircuits:
            inner = {k: number(v, scope) for k, v in values.items()}
            flatten(subcircuits, model, local, inner, prefix + words[0].lower() + ".", devices)
        else:
            fail("unknown subcircuit " + model)


# Read the schematic
subcircuits = read_subcircuits([schematic_path, ota_path])
ports = subcircuits["summing_node"]["ports"]
devices = []
flatten(subcircuits, "summing_node", ports, {}, "", devices)
for device in devices:
    device.nets = [n.replace(".", "_") for n in device.nets]
print("summing_node.py: %d devices, %d fingers" % (len(devices), sum(d.ng for d in devices if "cmim" not in d.model)))

# Set up the layout
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("summing_node")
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
    if name == "topvia1":
        size, space = 0.42, 0.42
    nx = max(1, int((x1 - x0 - 2 * enclosure + space) / (size + space) + 1e-6))
    ny = max(1, int((y1 - y0 - 2 * enclosure + space) / (size + space) + 1e-6))
    sx = snap(x0 + (x1 - x0 - nx * size - (nx - 1) * space) / 2)
    sy = snap(y0 + (y1 - y0 - ny * size - (ny - 1) * space) / 2)
    for i in range(nx):
        for j in range(ny):
            cx = sx + i * (size + space)
            cy = sy + j * (size + space)
            box(name, cx, cy, cx + size, cy + size)


def pcell(device):
    name = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd", "cap_cmim": "cmim"}[device.model]
    params = {"w": "%gu" % round(device.w, 4), "l": "%gu" % round(device.l, 4)}
    if name in ("nmos", "pmos"):
        params["ng"] = str(device.ng)
    if name == "rppd":
        params["b"] = "0"
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    return pcells[key]


def shapes_of(cell, name):
    found = []
    iterator = cell.begin_shapes_rec(layer[name])
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_box() or shape.is_polygon():
            found.append(shape.dbbox().transformed(iterator.dtrans()))
        iterator.next()
    return found


class Item:
    def __init__(self, device=None, tap=None, stubbed=True):
        self.device, self.tap, self.stubbed = device, tap, stubbed
        self.x = 0.0
        self.mirrored = False
        self.stubs = []
        if tap:
            self.width = SLOT
            return
        cell = pcell(device)
        self.cell = cell
        self.bbox = cell.dbbox()
        if device.model == "cap_cmim":
            self.width = 0.0
            return
        if device.model == "rppd":
            self.pcell_width = self.bbox.right
            self.height = self.bbox.top
            self.width = max(self.pcell_width, 2 * SLOT)
            return
        active = shapes_of(cell, "activ")
        self.pcell_width = max(b.right for b in active)
        self.height = max(b.top for b in active)
        self.width = max(self.pcell_width, 3 * SLOT)


def kind(device):
    if device.model == "sg13_lv_pmos":
        return ("pmos", device.nets[3])
    if device.model == "sg13_lv_nmos":
        return ("nmos", "vss")
    return (device.model, None)


def run_order(key):
    order = {"pmos": 0, "rppd": 2, "nmos": 3}
    return (order[key[0]] + (0 if key[1] not in ("avdd", None, "vss") else 1), str(key[1]))


# Build the runs of each group
# A run holds the devices of one well or of the substrate with a tap column at its start.
# Devices taller than TALL get a tap column beside them for the latch-up distance (LU.a, LU.b).
TALL = 14.0
group_names = ["xreg_dump", "xreg_out", "xreg_a", "master"]
runs = {}
caps = {}
for device in devices:
    if device.group not in group_names:
        fail("no group for " + device.path)
    if device.model == "cap_cmim":
        caps.setdefault(device.group, []).append(Item(device))
        continue
    runs.setdefault(device.group, {}).setdefault(kind(device), []).append(device)

row = []
run_boxes = []
x = 0.0
for group in group_names:
    ordered = sorted(runs[group].items(), key=lambda item: run_order(item[0]))
    group_start = x
    group_runs = []
    for key, members in ordered:
        items = []
        if key[0] in ("nmos", "pmos"):
            items.append(Item(tap=key))
        for device in members:
            items.append(Item(device))
            if key[0] in ("nmos", "pmos") and items[-1].height > TALL:
                items.append(Item(tap=key, stubbed=False))
        group_runs.append((key, items))

    # mirror the DUMP group about the axis it shares with OUT
    if group == "xreg_dump":
        group_runs = [(key, list(reversed(items))) for key, items in reversed(group_runs)]
        for key, items in group_runs:
            for item in items:
                item.mirrored = True
    for key, items in group_runs:
        start = x
        for item in items:
            item.x = snap(x)
            x += item.width + GAP
            row.append(item)
        run_boxes.append((key, start, x - GAP, items))
        x += RUN_GAP - GAP
    if group == "xreg_dump":
        axis = x - RUN_GAP + GROUP_GAP / 2
    x += GROUP_GAP - RUN_GAP
    for item in caps.get(group, []):
        item.group_span = (group_start, x - GROUP_GAP)
row_right = x - GROUP_GAP

# Tap columns reach as high as their neighbours
for index, item in enumerate(row):
    if item.tap:
        neighbours = [row[j] for j in (index - 1, index + 1) if 0 <= j < len(row) and not row[j].tap
                      and row[j].device.model != "rppd"]
        item.height = max([n.height for n in neighbours] + [0.0])


def bar_base(item):
    return max(item.height, 1.0)


row_height = max(bar_base(i) + 0.6 if i.device.model != "rppd" else i.height
                 for i in row if not i.tap)
TAP = (-1.5, -1.0)
SOURCE_BAR = (-0.6, -0.3)


def slot(item, index):
    if item.mirrored:
        return item.x + item.width - SLOT / 2 - index * SLOT
    return item.x + SLOT / 2 + index * SLOT


def add_stub(item, net, x, y, lower, metal="m3", grow=0):
    item.stubs.append((net, x, y, lower, metal, grow))


# Draw the devices and their terminals
for item in row:
    if item.tap:
        kind_name, net = item.tap
        x0 = item.x + 0.15
        box("activ", x0, TAP[0], x0 + 0.4, max(TAP[1], item.height))
        if item.height > TAP[1] + 0.6:
            vias("cont", x0, TAP[1] + 0.2, x0 + 0.4, item.height, enclosure=0.07)
        box("m1", x0 - 0.05, TAP[0], x0 + 0.45, max(TAP[1], item.height))
        if kind_name == "nmos":
            box("psd", x0 - 0.15, TAP[0] - 0.15, x0 + 0.55, max(TAP[1], item.height) + 0.15)
        if item.stubbed:
            add_stub(item, net, slot(item, 0), sum(TAP) / 2, "m1", grow=-1)
        continue
    device = item.device
    top.insert(pya.DCellInstArray(item.cell.cell_index(), pya.DTrans(item.x, 0)))
    x0, x1 = item.x, item.x + item.width
    if device.model == "rppd":
        pads = sorted(shapes_of(item.cell, "m1"), key=lambda b: b.bottom)
        for index, pad in enumerate((pads[0], pads[-1])):
            box("m1", x0, pad.bottom, x1, pad.top)
            add_stub(item, device.nets[index], slot(item, index), (pad.bottom + pad.top) / 2, "m1",
                     grow=-1 if index == 0 else 1)
        continue
    columns = sorted({round((b.left + b.right) / 2, 3) for b in shapes_of(item.cell, "m1")})
    polys = shapes_of(item.cell, "poly")
    gates = sorted({(round(b.left, 3), round(b.right, 3)) for b in polys})
    if len(columns) != device.ng + 1 or len(gates) != device.ng:
        fail("unexpected PCell for " + device.path)
    columns = [item.x + c for c in columns]
    gates = [(item.x + a, item.x + b) for a, b in gates]
    poly_top = max(b.top for b in polys)
    drain, gate, source = device.nets[0], device.nets[1], device.nets[2]
    h = item.height

    # source columns down to a bar below the device
    box("m1", x0, SOURCE_BAR[0], x1, SOURCE_BAR[1])
    for column in columns[0::2]:
        box("m1", column - 0.08, SOURCE_BAR[1] - 0.05, column + 0.08, min(0.1, h / 2))
    add_stub(item, source, slot(item, 0), sum(SOURCE_BAR) / 2, "m1", grow=-1)

    # drain columns to a Metal2 strap
    mid = h / 2
    drains = columns[1::2]
    for column in drains:
        box("m1", column - 0.145, mid - 0.17, column + 0.145, mid + 0.17)
        vias("via1", column - 0.145, mid - 0.145, column + 0.145, mid + 0.145, enclosure=0.05)
    strap = (min(drains + [slot(item, 1)]) - 0.15, max(drains + [slot(item, 1)]) + 0.15)
    if strap[1] - strap[0] < 0.5:
        strap = (strap[0], strap[0] + 0.5) if strap[0] + 0.5 < x1 else (strap[1] - 0.5, strap[1])
    box("m2", strap[0], mid - 0.15, strap[1], mid + 0.15)
    add_stub(item, drain, slot(item, 1), mid, "m2")

    # join the gates on a poly bar above the device
    base = bar_base(item)
    centres = [(a + b) / 2 for a, b in gates]
    left = min(gates[0][0], centres[0] - 0.15)
    right = max(gates[-1][1], centres[-1] + 0.15)
    if right - left < 0.5:
        middle = (left + right) / 2
        left, right = middle - 0.25, middle + 0.25
    box("poly", left, poly_top - 0.03, right, base + 0.58)
    for centre in centres:
        box("cont", centre - 0.08, base + 0.285, centre + 0.08, base + 0.445)
    box("m1", min(left, slot(item, 2) - 0.15), base + 0.235, max(right, slot(item, 2) + 0.15), base + 0.495)
    add_stub(item, gate, slot(item, 2), base + 0.365, "m1", grow=1)

# Wells and implants of each run
for key, start, end, items in run_boxes:
    kind_name, net = key
    if kind_name not in ("nmos", "pmos"):
        continue
    tallest = max(i.height for i in items)
    box("activ", start + 0.15, TAP[0], end - 0.15, TAP[1])
    vias("cont", start + 0.15, TAP[0], end - 0.15, TAP[1], enclosure=0.07)
    box("m1", start + 0.1, TAP[0], end - 0.1, TAP[1])
    if kind_name == "pmos":
        box("nwell", start - 0.5, TAP[0] - 0.4, end + 0.5, tallest + 0.4)

        # close the pSD gaps between neighbouring devices
        for first, second in zip(items, items[1:]):
            if not first.tap and not second.tap:
                box("psd", first.x + first.pcell_width, -0.3, second.x, min(first.height, second.height) + 0.3)
    else:
        box("psd", start, TAP[0] - 0.15, end, TAP[1] + 0.15)

# Place the capacitors over their groups
# Each store sits over the row of its own regulated cascode, the smallest nearest the axis,
# so the two halves keep the same offsets. The top plate leaves the MIM upward on
# TopMetal1 near the inner edge and drops to a Metal5 pad, and the bottom plate leaves
# near the outer edge, so both reach the upper channel on Metal5 above every Metal3 stub.
cap_top = row_height
lead_top = cap_top + 5.0
for group in group_names:
    items = sorted(caps.get(group, []), key=lambda item: item.device.w)
    if not items:
        continue
    span = items[0].group_span
    offset = 1.6
    for item in items:
        side = item.device.w
        if group == "xreg_dump":
            x0 = snap(span[1] - offset - side)
            lead = (x0 + side - 3.0, x0 + side - 1.0)
            bottom_x = x0 + 1.0
        else:
            x0 = snap(span[0] + offset)
            lead = (x0 + 1.0, x0 + 3.0)
            bottom_x = x0 + side - 1.0
        offset += side + 2.0
        y0 = snap(cap_top - item.device.l)
        item.x = x0
        top.insert(pya.DCellInstArray(item.cell.cell_index(), pya.DTrans(x0, y0)))
        box("topmetal1", lead[0], cap_top - 3.0, lead[1], lead_top)
        box("m5", lead[0], lead_top - 2.0, lead[1], lead_top)
        vias("topvia1", lead[0], lead_top - 2.0, lead[1], lead_top, enclosure=0.42)
        add_stub(item, item.device.nets[0], (lead[0] + lead[1]) / 2, lead_top - 1.0, "m5", metal="m5")
        add_stub(item, item.device.nets[1], bottom_x, cap_top + 0.3, "m5", metal="m5")
        if x0 < span[0] or x0 + side > span[1]:
            fail("capacitor %s does not fit over its group" % item.device.path)

# Sort every net into a channel
stubs = {}
for item in row + [c for group in caps.values() for c in group]:
    for net, x, y, lower, metal, grow in item.stubs:
        stubs.setdefault(net, []).append((x, y, lower, metal, grow))


def span(net):
    xs = [end[0] for end in stubs[net]]
    return min(xs) - 0.5, max(xs) + 0.5


def twin(net):
    for a, b in (("xreg_dump_", "xreg_out_"), ("hold_dump", "hold_out"), ("vt_dump", "vt_out"), ("az_dump", "az_out"), ("dump", "out")):
        if net.startswith(a):
            return b + net[len(a):]
    return None


# A DUMP net whose twin lies wholly in the OUT half follows that twin's channel and track,
# so the two halves see the same wiring.
mirrored = {}
for net in stubs:
    other = twin(net)
    if other in stubs and net not in TOP_PORTS and span(other)[0] > axis and span(net)[1] < axis:
        mirrored[net] = other

channel = {}
for net, ends in stubs.items():
    if net in TOP_PORTS or any(end[3] == "m5" for end in ends):
        channel[net] = "top"
    elif net in BOTTOM_PORTS:
        channel[net] = "bottom"
both = ["avdd", "vss"]
for net in both:
    channel[net] = "both"

# Keep the auto-zero controls in the lower channel, away from the stores in the upper one.
# Stubs that rise together beside a store's stub couple the switch edges into it.
for net in stubs:
    if re.search(r"(^|_)az(_|$)", net) and net not in mirrored:
        channel[net] = "bottom"

load = {"top": [], "bottom": []}
for net in channel:
    if channel[net] in load:
        load[channel[net]].append(span(net))
for net in sorted((n for n in stubs if n not in channel and n not in mirrored), key=lambda n: span(n)[0] - span(n)[1]):
    low, high = span(net)
    depth = {side: sum(1 for a, b in load[side] if a < high and b > low) for side in load}
    side = min(load, key=lambda s: (depth[s], s))
    channel[net] = side
    load[side].append((low, high))
for net, other in mirrored.items():
    channel[net] = channel[other]

# Pack the tracks of each channel
# Nets are packed left edge first, and each DUMP net takes its twin's track. The wide ports
# take the outermost tracks, so out and dump face the ladder and cmp and node_a the far side.
riser_x = {net: row_right + 1.0 + index * 2.0 for index, net in enumerate(both)}
tracks = {}
for side in ("top", "bottom"):
    nets = [n for n in stubs if channel[n] in (side, "both")]
    spans = {n: span(n) for n in nets}
    for net in both:
        spans[net] = (min(spans[net][0], -1.0), riser_x[net] + 1.0)
    outer = [n for n in (TOP_PORTS if side == "top" else BOTTOM_PORTS) if n in nets]
    packed = []
    where = {}
    for net in sorted((n for n in nets if n not in outer and n not in mirrored), key=lambda n: spans[n][0]):
        for index, track in enumerate(packed):
            if track[-1][1] + TRACK_SPACE + 0.4 < spans[net][0]:
                track.append((net, spans[net][1]))
                where[net] = index
                break
        else:
            packed.append([(net, spans[net][1])])
            where[net] = len(packed) - 1
    for net in nets:
        if net in mirrored:
            track = packed[where[mirrored[net]]]
            if any(not (spans[n][1] + TRACK_SPACE + 0.4 < spans[net][0] or spans[net][1] + TRACK_SPACE + 0.4 < spans[n][0])
                   for n, _ in track):
                fail("no mirrored track for " + net)
            track.append((net, spans[net][1]))
    packed += [[(net, spans[net][1])] for net in outer]
    y = lead_top + 1.5 if side == "top" else TAP[0] - 1.0
    for track in packed:
        width = max(1.0 if net in WIDE_NETS else 0.4 for net, _ in track)
        quiet = any(re.match(r"hold_|vt_(out|dump)$|.*comp_held", net) for net, _ in track)
        if quiet:
            y += QUIET_SPACE if side == "top" else -QUIET_SPACE
        y0, y1 = (y, y + width) if side == "top" else (y - width, y)
        for net, _ in track:
            tracks[(net, side)] = (y0, y1, spans[net])
        y = y1 + TRACK_SPACE if side == "top" else y0 - TRACK_SPACE
        if quiet:
            y += QUIET_SPACE if side == "top" else -QUIET_SPACE
print("summing_node.py: %d DUMP nets mirror their OUT twins" % len(mirrored))

# Draw the stubs and tracks
for (net, side), (y0, y1, (low, high)) in tracks.items():
    box("m4", low, y0, high, y1)
for net, ends in stubs.items():
    for x, y, lower, metal, grow in ends:
        side = channel[net]
        if side == "both":
            side = "top" if metal == "m5" or y > row_height / 2 else "bottom"
        y0, y1, _ = tracks[(net, side)]
        if metal == "m5":
            box("m5", x - 0.5, y, x + 0.5, y1)
            vias("via4", x - 0.5, y0, x + 0.5, y1)
            continue

        # drop from the terminal to the track on Metal3
        if lower == "m1":
            box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            box("m2", x - 0.15, y - (0.35 if grow < 0 else 0.15), x + 0.15, y + (0.35 if grow > 0 else 0.15))
        box("via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        box("m3", x - STUB / 2, y - 0.15 if side == "top" else y + 0.15, x + STUB / 2, y1 if side == "top" else y0)
        vias("via3", x - STUB / 2, y0, x + STUB / 2, y1)

# Join the two tracks of each supply at the row end
for net in both:
    x = riser_x[net]
    top_track, bottom_track = tracks[(net, "top")], tracks[(net, "bottom")]
    box("m3", x - 0.5, bottom_track[0], x + 0.5, top_track[1])
    vias("via3", x - 0.5, top_track[0], x + 0.5, top_track[1])
    vias("via3", x - 0.5, bottom_track[0], x + 0.5, bottom_track[1])


# Label the ports on their tracks
def label(net, side):
    y0, y1, (low, high) = tracks[(net, side)]
    x0 = min(max(axis - 1.0, low), high - 2.0) if net in TOP_PORTS else low
    top.shapes(pin_layer["m4"]).insert(pya.DBox(snap(x0), snap(y0), snap(x0 + 2.0), snap(y1)))
    top.shapes(pin_layer["m4"]).insert(pya.DText(net, pya.DTrans(snap(x0 + 1.0), snap((y0 + y1) / 2))))
    labels.add(net)


for net in ports:
    if net not in stubs:
        fail("port %s reaches no device" % net)
    label(net, "top" if channel[net] in ("top", "both") else "bottom")

# Check the ports
if labels != set(ports):
    fail("ports %s are not labelled" % sorted(set(ports) ^ labels))

# Write the layout
os.makedirs(os.path.dirname(output_path) or ".", exist_ok=True)
layout.write(output_path)
area = top.dbbox()
print("summing_node.py: %d tracks, wrote %s, %.1f um by %.1f um, %.0f um2"
      % (len(tracks), output_path, area.width(), area.height(), area.width() * area.height()))
