import sys
import pya

required_keys = (
    "l_um", "tail_w_um", "tail_ng", "input_w_um", "input_ng", "dummy_w_um", "dummy_ng",
    "latchn_w_um", "latchn_ng", "latchp_w_um", "latchp_ng", "resetl_w_um", "resetl_ng",
    "resetx_w_um", "resetx_ng", "invn_w_um", "invn_ng", "invp_w_um", "invp_ng",
)

# drawing rules in um
grid = 0.005
pitch = 0.5
edge = 0.4
device_gap = 0.5
center_gap = 0.6
track_end = 0.15
twist_via = 0.51
gate_pad = (-0.48, -0.2)
ring_width = 0.42
rail_height = 0.36

layer_numbers = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0),
    "Metal1.text": (8, 25), "Metal2.text": (10, 25), "Metal3.text": (30, 25),
}

partners = {"xp": "xn", "xn": "xp", "latp": "latn", "latn": "latp",
            "inp": "inn", "inn": "inp", "outp": "outn", "outn": "outp"}


def fail(message):
    print(f"sar8_comparator: {message}", file=sys.stderr)
    sys.exit(1)


def snap(value, step=grid):
    return round(round(value / step) * step, 4)


def read_sizes(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        fail(f"cannot read sizes file {path}: {error.strerror}")
    words = {}
    for number, line in enumerate(lines, 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) < 2:
            fail(f"{path}:{number}: expected a key and a value")
        words[fields[0]] = fields[1:]
    sizes = {}
    for key in required_keys:
        if key not in words:
            fail(f"{path}: missing key {key}")
        try:
            if len(words[key]) != 1:
                raise ValueError
            value = float(words[key][0])
        except ValueError:
            fail(f"{path}: {key} is not a single number")
        if value <= 0 or (key.endswith("_ng") and value != int(value)):
            fail(f"{path}: {key} = {words[key][0]} is out of range")
        sizes[key] = int(value) if key.endswith("_ng") else value
    return sizes


class Variant:
    """one PCell variant and the geometry the router needs, in the PCell's own frame"""

    def __init__(self, cell):
        shapes = lambda name: [s.dbbox() for s in cell.shapes(layers[name]).each() if s.is_box()]
        self.cell = cell
        self.activ = pya.DBox()
        for box in shapes("Activ"):
            self.activ += box
        self.columns = sorted({snap(b.center().x) for b in shapes("Metal1")})
        self.fingers = sorted({snap(b.center().x) for b in shapes("GatPoly")})
        self.m1_top = max(b.top for b in shapes("Metal1"))
        self.poly_bottom = min(b.bottom for b in shapes("GatPoly"))


def pcell(kind, width, fingers):
    finger = width / fingers
    finger = snap(finger, 0.01 if finger < 0.3 else grid)
    if finger < 0.15 or abs(finger * fingers - width) > 0.01 * width:
        fail(f"{kind} w={width}u ng={fingers} gives fingers of {finger}u")
    key = (kind, finger, fingers)
    if key not in variants:
        params = {"w": f"{finger * fingers:.3f}u", "l": f"{length:.3f}u", "ng": str(fingers)}
        cell = layout.create_cell(kind, "SG13_dev", params)
        if cell is None:
            fail(f"library SG13_dev has no PCell {kind}; is KLAYOUT_PATH set?")
        variants[key] = Variant(cell)
    return variants[key]


def rect(name, x0, y0, x1, y1):
    top.shapes(layers[name]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def label(name, text, x, y):
    top.shapes(layers[name + ".text"]).insert(pya.DText(text, pya.DTrans(x, y)))


def via1(x, y):
    rect("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    rect("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via2(x, y):
    rect("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via3(x, y):
    # the Metal3 landing is drawn tall enough for the minimum metal area
    via2(x, y)
    rect("Metal3", x - 0.1, y - 0.4, x + 0.1, y + 0.4)
    rect("Via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def contacts(box, margin):
    # a single row or column of contacts centred along the long side of box
    along_x = box.width() >= box.height()
    length = box.width() if along_x else box.height()
    count = int((length - 2 * margin + 0.18) / 0.34)
    start = snap((length - count * 0.34 + 0.18) / 2)
    for i in range(count):
        c = start + i * 0.34 + 0.08
        x, y = (box.left + c, box.center().y) if along_x else (box.center().x, box.bottom + c)
        rect("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def draw_guard_ring(inner, ties):
    outer = inner.enlarged(ring_width, ring_width)
    sides = [pya.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
             pya.DBox(outer.left, inner.top, outer.right, outer.top),
             pya.DBox(outer.left, inner.bottom, inner.left, inner.top),
             pya.DBox(inner.right, inner.bottom, outer.right, inner.top)]
    for side in sides:
        rect("Activ", side.left, side.bottom, side.right, side.top)
        rect("Metal1", side.left, side.bottom, side.right, side.top)
        implant = side.enlarged(0.03, 0.03)
        rect("pSD", implant.left, implant.bottom, implant.right, implant.top)
        contacts(side, 0.2)
    for x, y in ties:
        rect("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


# devices

def place(kind, width, fingers, left, row, mirror, nets):
    v = pcell(kind, width, fingers)
    sx, sy = (-1 if mirror else 1), -row["gate_dir"]
    dx = left - v.activ.left if sx > 0 else left + v.activ.right
    base = row["base"]
    rot, flip = {(1, 1): (0, False), (-1, 1): (2, True), (1, -1): (0, True), (-1, -1): (2, False)}[sx, sy]
    top.insert(pya.DCellInstArray(v.cell.cell_index(), pya.DTrans(rot, flip, dx, base)))
    y = lambda local: snap(base + sy * local)

    half = max(0.15, length / 2)
    for fx in v.fingers:
        x = snap(dx + sx * fx)
        rect("GatPoly", x - half, y(gate_pad[0]), x + half, y(v.poly_bottom))
        rect("Cont", x - 0.08, y(-0.41), x + 0.08, y(-0.25))
        risers.append((x, y(gate_pad[1]), row["gate_dir"], nets["G"]))
    for i, cx in enumerate(v.columns):
        risers.append((snap(dx + sx * cx), y(v.m1_top - 0.1), -row["gate_dir"], nets["SD"[i % 2]]))
    return v


def mirrored_row(specs):
    # specs run from the axis outwards; the left copy is drawn as is and the right one mirrored
    items, inner = [], center_gap
    for kind, width, fingers, left_nets, right_nets in specs:
        v = pcell(kind, width, fingers)
        items.append((kind, width, fingers, -inner - v.activ.width(), False, left_nets))
        items.append((kind, width, fingers, inner, True, right_nets))
        inner += v.activ.width() + device_gap
    return items


def input_row():
    # single-finger units share their columns in pairs of one side around a drain, so the row ends on
    # tail and xp and xn get the same junctions; the pair order mirrors about the axis
    fingers = sizes["input_ng"]
    if fingers % 4:
        fail("input_ng must be a multiple of 4 for a common-centroid pair")
    half = ("ABBA" * fingers)[:fingers // 2]
    order = "".join(letter * 2 for letter in half + half[::-1])
    unit = pcell("nmos", sizes["input_w_um"] / fingers, 1)
    step = unit.columns[1] - unit.columns[0]
    inset = unit.columns[0] - unit.activ.left
    start = -fingers * step
    items = []
    for k, letter in enumerate(order):
        nets = {"G": "inp", "D": "xp", "S": "tail"} if letter == "A" else {"G": "inn", "D": "xn", "S": "tail"}
        items.append(("nmos", sizes["input_w_um"] / fingers, 1, snap(start + k * step - inset), k % 2 == 1, nets))
    dummy = pcell("nmos", sizes["dummy_w_um"], sizes["dummy_ng"])
    pair_edge = -start + inset
    dummy_nets = {"G": "vss", "D": "tail", "S": "tail"}
    items.append(("nmos", sizes["dummy_w_um"], sizes["dummy_ng"], -pair_edge - device_gap - dummy.activ.width(), False, dummy_nets))
    items.append(("nmos", sizes["dummy_w_um"], sizes["dummy_ng"], pair_edge + device_gap, True, dummy_nets))
    return items


def stack_rows():
    # channels and rows alternate from the bottom; a row's base is its Activ edge on the gate side
    cursor, placed = 0.0, []
    for index, (lower, upper) in enumerate(channels):
        ys = [snap(cursor + edge + i * pitch) for i in range(len(lower) + len(upper))]
        channel_tracks.append([(y, tokens) for y, tokens in zip(ys, lower + upper)])
        split_y.append(snap((ys[len(lower) - 1] + ys[len(lower)]) / 2) if lower and upper else None)
        cursor = ys[-1] + edge
        if index == len(rows):
            break
        row = rows[index]
        side = max(pcell(kind, width, fingers).m1_top for kind, width, fingers, *_ in row["items"])
        below, above = (-gate_pad[0], side) if row["gate_dir"] < 0 else (side, -gate_pad[0])
        row["base"] = snap(cursor + below)
        row["sd"] = side
        cursor = row["base"] + above
        for kind, width, fingers, left, mirror, nets in row["items"]:
            v = place(kind, width, fingers, left, row, mirror, nets)
            placed.append((left, left + v.activ.width(), index))
        risers_by_row.append(len(risers))
    return placed


def token_side(token, x):
    # a star spans the axis, < and > hold one half only, and a bare name takes the half it is reached from
    marks = {"*": 0, "<": -1, ">": 1}
    if token[-1] in marks:
        return marks[token[-1]]
    return 1 if x > 0 else -1


def find_token(tokens, net, x):
    for token in tokens:
        if token.rstrip("*<>") == net and token_side(token, x) in (0, 1 if x > 0 else -1):
            return token
    return None


def nearest(channel, direction, net, x):
    tracks = channel_tracks[channel] if direction > 0 else channel_tracks[channel][::-1]
    for position, (y, tokens) in enumerate(tracks):
        if find_token(tokens, net, x):
            return y, position
    return None, None


def route():
    groups, by_channel, landings, twisted = {}, {}, {}, set()
    first = 0
    for row_index, last in enumerate(risers_by_row):
        for x, start, direction, net in sorted(set(risers[first:last])):
            channel = row_index + 1 if direction > 0 else row_index
            if net == "vdd" and channel == len(rows):
                track, end = None, rail_y
            else:
                track, order = nearest(channel, direction, net, x)
                if track is None:
                    fail(f"no track for net {net} in channel {channel}")
                end = track
                other, other_order = nearest(channel, direction, partners.get(net, net), x)
                if other is not None and other_order > order:
                    end = other
            rect("Metal1", x - 0.08, start, x + 0.08, end)
            by_channel.setdefault(channel, []).append((x, start, end, direction, net))
            if track is not None:
                landings.setdefault((channel, track), set()).add((x, net))
                token = next(find_token(tokens, net, x) for y, tokens in channel_tracks[channel] if y == track)
                side = token_side(token, x)
                groups.setdefault((channel, track, net, side), []).append(x)
        first = last

    # risers meeting head on from two rows keep Metal1 space
    for channel, items in by_channel.items():
        for x, s, e, d, net in items:
            for x2, s2, e2, d2, net2 in items:
                if d > 0 > d2 and net != net2 and abs(x - x2) < 0.4 and max(s, e) + 0.325 > min(s2, e2):
                    fail(f"risers of {net} and {net2} collide at x={x} in channel {channel}")

    # risers from both rows that land close together on a shared track share one via
    for (channel, y), points in landings.items():
        last = None
        for x, net in sorted(points):
            if last is None or x - last[0] >= 0.41:
                via1(x, y)
                last = (x, net)
                continue
            if net != last[1]:
                fail(f"vias of {net} and {last[1]} collide at y={y}")
            rect("Metal1", last[0], y - 0.145, x + 0.105, y + 0.145)
            for x2, s2, e2, d2, net2 in by_channel[channel]:
                if net2 != net and last[0] - 0.4 < x2 < x + 0.4 and min(s2, e2) - 0.325 < y < max(s2, e2) + 0.325:
                    fail(f"Metal1 bridge of {net} at y={y} meets {net2}")

    # verticals; a pair spans the union of both so the two nets stay alike
    for net, x in ties:
        for key in groups:
            if key[2] == net and key[0] == 1:
                groups[key].append(x)
    spans = {}
    for net, x, layer in verticals:
        side = 1 if x > 0 else -1
        ys = []
        for key, points in groups.items():
            if key[2] == net and key[3] in (0, side):
                points.append(x)
                ys.append(key[1])
                (via3 if layer == "Metal4" else via2)(x, key[1])
        if len(ys) < 2:
            fail(f"vertical {net} reaches {len(ys)} tracks")
        spans[net, x, layer] = (min(ys), max(ys))
    for (net, x, layer), (low, high) in spans.items():
        mate = [span for (n, _, _), span in spans.items() if n == partners.get(net)]
        for m_low, m_high in mate:
            low, high = min(low, m_low), max(high, m_high)
        rect(layer, x - 0.1, low - track_end, x + 0.1, high + track_end)

    # twisted pairs swap tracks at the axis: the net on the left of the upper track jogs down in
    # Metal2 and the other one bridges over it in Metal3, so each net has one half on each track.
    # The bridge crosses the axis at mid height to keep its overlap with clk above it small.
    for channel, tracks in enumerate(channel_tracks):
        for (low, lower), (high, upper) in zip(tracks, tracks[1:]):
            left = [t[:-1] for t in lower if t.endswith("<")]
            jog = [t[:-1] for t in upper if t.endswith("<")]
            if not left or not jog or f"{left[0]}>" not in upper or f"{jog[0]}>" not in lower:
                continue
            bridge, jog = left[0], jog[0]
            for key, point in (((channel, high, jog, -1), -0.05), ((channel, low, jog, 1), 0.05),
                               ((channel, low, bridge, -1), -twist_via), ((channel, high, bridge, 1), twist_via)):
                if key not in groups:
                    fail(f"twisted net {key[2]} has no landing on track {key[1]}")
                groups[key].append(point)
                twisted.add(key)
            middle = snap((low + high) / 2)
            rect("Metal2", -0.1, low - 0.1, 0.1, high + 0.1)
            via2(-twist_via, low)
            via2(twist_via, high)
            rect("Metal3", -twist_via - 0.1, low - track_end, -twist_via + 0.1, middle + 0.1)
            rect("Metal3", -twist_via - 0.1, middle - 0.1, twist_via + 0.1, middle + 0.1)
            rect("Metal3", twist_via - 0.1, middle - 0.1, twist_via + 0.1, high + track_end)

    # a pair of nets on tracks of their own gets the same length on both, and a twisted pair the
    # same outer ends on each half
    extents = {key: [min(points), max(points)] for key, points in groups.items()}
    for (channel, y, net, side), extent in extents.items():
        for (c, _, n, s), other in extents.items():
            if side == s == 0 and c == channel and n == partners.get(net):
                extent[:] = [min(extent[0], other[0]), max(extent[1], other[1])]
    for key in twisted:
        for other in twisted:
            if other[0] == key[0] and other[3] == key[3]:
                outer = 0 if key[3] < 0 else 1
                extents[key][outer] = (min if outer == 0 else max)(extents[key][outer], extents[other][outer])

    segments = {}
    for (channel, y, net, side), (x0, x1) in extents.items():
        x0, x1 = x0 - track_end, x1 + track_end
        if x1 - x0 < 0.8 and (channel, y, net, side) in twisted:
            x0, x1 = (snap(x1 - 0.8), x1) if side < 0 else (x0, snap(x0 + 0.8))
        elif x1 - x0 < 0.8:
            middle = (x0 + x1) / 2
            x0, x1 = snap(middle - 0.4), snap(middle + 0.4)
        segments.setdefault(y, []).append((x0, x1, net))
        rect("Metal2", x0, y - 0.1, x1, y + 0.1)
    for y, items in segments.items():
        items.sort()
        for (a0, a1, a), (b0, b1, b) in zip(items, items[1:]):
            if a != b and b0 - a1 < 0.21:
                fail(f"Metal2 segments of {a} and {b} collide at y={y}")
    return segments


for key in ("sizes", "out"):
    if key not in globals():
        fail(f"pass -rd {key}=PATH")
out_path = out
sizes = read_sizes(sizes)
length = sizes["l_um"]

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("sar8_comparator")
layers = {name: layout.layer(*numbers) for name, numbers in layer_numbers.items()}
variants, risers, risers_by_row, channel_tracks, split_y = {}, [], [], [], []


def nets(drain, gate, source):
    return {"D": drain, "G": gate, "S": source}


def size(name):
    return sizes[name + "_w_um"], sizes[name + "_ng"]


tail = pcell("nmos", *size("tail"))
rows = [
    {"gate_dir": -1, "items": [("nmos", *size("tail"), snap(-tail.activ.width() / 2), False, nets("tail", "clk", "vss"))]},
    {"gate_dir": -1, "items": input_row()},
    {"gate_dir": 1, "items": mirrored_row([
        ("nmos", *size("latchn"), nets("latp", "latn", "xp"), nets("latn", "latp", "xn")),
        ("nmos", *size("invn"), nets("outp", "latp", "vss"), nets("outn", "latn", "vss"))])},
    {"gate_dir": -1, "items": mirrored_row([
        ("pmos", *size("latchp"), nets("latp", "latn", "vdd"), nets("latn", "latp", "vdd")),
        ("pmos", *size("resetl"), nets("latp", "clk", "vdd"), nets("latn", "clk", "vdd")),
        ("pmos", *size("resetx"), nets("xp", "clk", "vdd"), nets("xn", "clk", "vdd")),
        ("pmos", *size("invp"), nets("outp", "latp", "vdd"), nets("outn", "latn", "vdd"))])},
]

# tracks from the bottom, split into those reached from the row below and from the row above;
# a star marks a net drawn as one segment across the axis. The pair and the latch face each other
# across one channel, so xp and xn need no vertical below the latch, and the gates of both latch
# rows share the channel between them. A differential pair that crosses the axis is twisted there,
# because two stacked full-width tracks give the upper and the lower net different neighbours.
# xn takes the bridge of its twist: the bridge's extra coupling to clk then offsets the extra
# coupling to vss of xp, whose drains are the outer ones of the pair.
channels = [
    ([], [["clk*"]]),
    ([["vss*"], ["tail*"]], [["vss*"], ["inp<", "inn>"], ["inn<", "inp>"], ["vss*"]]),
    ([["tail*"], ["vss*"], ["xn<", "xp>"], ["xp<", "xn>"], ["vss*"]],
     [["xp", "xn"], ["latp", "latn", "outp", "outn"], ["vss*"]]),
    ([["vss*"], ["latp<", "latn>"], ["latn<", "latp>"], ["vss*"]], [["vss*"], ["clk*"]]),
    ([["xp", "xn"], ["latp", "latn", "outp", "outn"]], []),
]

placed = stack_rows()
rail_y = snap(channel_tracks[-1][-1][0] + 0.6)
half_width = max(max(abs(left), abs(right)) for left, right, _ in placed)
out_x, vss_x = snap(half_width + 0.4), snap(half_width + 0.9)
ring_inner = pya.DBox(-(half_width + 1.4), channel_tracks[0][0][0] - 0.6, half_width + 1.4, rail_y + rail_height / 2 + 0.9)
vss_track = channel_tracks[1][0][0]
ties = [("vss", -(ring_inner.right + ring_width / 2)), ("vss", ring_inner.right + ring_width / 2)]
# tail drops over the two tail columns next to the middle one, so it passes over xp and xn alike
unit = pcell("nmos", sizes["input_w_um"] / sizes["input_ng"], 1)
tail_x = snap(2 * (unit.columns[1] - unit.columns[0]))
# clk climbs the axis in Metal4 so that the twists below it can bridge in Metal3
verticals = [("clk", 0.0, "Metal4"), ("tail", -tail_x, "Metal3"), ("tail", tail_x, "Metal3"),
             ("xp", -2.2, "Metal3"), ("xn", 2.2, "Metal3"), ("latp", -1.2, "Metal3"), ("latn", 1.2, "Metal3"),
             ("outp", -out_x, "Metal3"), ("outn", out_x, "Metal3"), ("vss", -vss_x, "Metal3"), ("vss", vss_x, "Metal3")]
segments = route()

# n-well with its vdd rail
pmos_row = rows[3]
pmos_left = min(left for left, right, index in placed if index == 3)
rect("pSD", pmos_left - 0.18, pmos_row["base"] - 0.55, -pmos_left + 0.18, pmos_row["base"] + pmos_row["sd"] + 0.3)
rect("NWell", -(half_width + 0.6), split_y[3], half_width + 0.6, rail_y + rail_height / 2 + 0.4)
rail = pya.DBox(-(half_width + 0.3), rail_y - rail_height / 2, half_width + 0.3, rail_y + rail_height / 2)
for name in ("Activ", "Metal1"):
    rect(name, rail.left, rail.bottom, rail.right, rail.top)
contacts(rail, 0.1)

draw_guard_ring(ring_inner, [(x, vss_track) for _, x in ties])

# port labels
label("Metal1", "vdd", 0, rail_y)
label("Metal3", "vss", -vss_x, vss_track)
label("Metal3", "clk", 0, channel_tracks[0][0][0])
label("Metal3", "outp", -out_x, channel_tracks[4][-1][0])
label("Metal3", "outn", out_x, channel_tracks[4][-1][0])
for net in ("inp", "inn"):
    y, _ = nearest(1, -1, net, -1)
    x0 = min(x0 for x0, x1, n in segments[y] if n == net)
    label("Metal2", net, x0 + 0.2, y)

# subcells get the block's prefix so that they cannot clash with other blocks' PCell variants
for cell in list(layout.each_cell()):
    if cell.cell_index() != top.cell_index():
        layout.rename_cell(cell.cell_index(), f"sar8_comparator_{cell.name.replace('$', '_')}")
options = pya.SaveLayoutOptions()
options.write_context_info = False

outer = ring_inner.enlarged(ring_width, ring_width)
print(f"sar8_comparator: {outer.width():.2f} x {outer.height():.2f} um = {outer.area():.1f} um2")
layout.write(out_path, options)
