# usage: python3 layout/ambef_ota.py build/gds/ambef_ota.gds (the klayout module is needed)

import itertools
import math
import sys

import klayout.db as db

# device sizes: model, w, l, nf, then drain, gate and source
DEVICES = {
    "m1ap": ("nlvt", 77.6, 0.5, 8, "fp", "inp", "tail"),
    "m1bp": ("nlvt", 77.6, 0.5, 8, "dp", "inp", "tail"),
    "m1an": ("nlvt", 77.6, 0.5, 8, "fn", "inn", "tail"),
    "m1bn": ("nlvt", 77.6, 0.5, 8, "dn", "inn", "tail"),
    "mtail": ("n", 174.6, 1, 36, "tail", "ib", "vss"),
    "m3ap": ("p", 46.65, 0.75, 3, "dp", "dp", "vdd"),
    "m3an": ("p", 46.65, 0.75, 3, "dn", "dn", "vdd"),
    "m3bp": ("p", 93.3, 0.75, 6, "fp", "dn", "vdd"),
    "m3bn": ("p", 93.3, 0.75, 6, "fn", "dp", "vdd"),
    "m4p": ("p", 77.6, 1, 4, "outn", "vbpc", "fp"),
    "m4n": ("p", 77.6, 1, 4, "outp", "vbpc", "fn"),
    "m5p": ("n", 38.8, 1, 2, "outn", "vbnc", "sp"),
    "m5n": ("n", 38.8, 1, 2, "outp", "vbnc", "sn"),
    "m6p": ("n", 9.7, 1, 2, "sp", "ib", "vss"),
    "m6n": ("n", 9.7, 1, 2, "sn", "ib", "vss"),
    "m7p": ("n", 19.4, 1, 4, "sp", "cmc", "vss"),
    "m7n": ("n", 19.4, 1, 4, "sn", "cmc", "vss"),
    "mib": ("n", 4.85, 1, 1, "ib", "ib", "vss"),
    "mb1": ("n", 2.42, 1, 1, "pd", "ib", "vss"),
    "mb2": ("n", 2.42, 1, 1, "vbpc", "ib", "vss"),
    "mb3": ("p", 3.88, 1, 1, "pd", "pd", "vdd"),
    "mb4": ("p", 3.88, 1, 1, "vbnc", "pd", "vdd"),
    "mb5": ("p", 3.88, 1, 1, "cmref", "pd", "vdd"),
    "mb6": ("p", 0.82, 2.4, 1, "vbpc", "vbpc", "vdd"),
    "mb7": ("n", 0.82, 3.5, 1, "vbnc", "vbnc", "vss"),
    "mb8": ("n", 2.42, 1, 1, "cmref", "cmref", "vss"),
}

# transmission gates of the common-mode feedback: a, b, en, enb, and the size of each side
TGATE = {"n": ("nlvt", 2, 0.15, 4), "p": ("p", 2, 0.15, 4)}
TGATES = {
    "sap": ("cap", "vcm", "p2", "p2_b"),
    "sbp": ("cbp", "cmref", "p2", "p2_b"),
    "scp": ("cap", "outp", "p1", "p1_b"),
    "sdp": ("cbp", "cmc", "p1", "p1_b"),
    "san": ("can", "vcm", "p2", "p2_b"),
    "sbn": ("cbn", "cmref", "p2", "p2_b"),
    "scn": ("can", "outn", "p1", "p1_b"),
    "sdn": ("cbn", "cmc", "p1", "p1_b"),
}

# mim capacitors: w, l, top plate, bottom plate
CAPS = {
    "ccp": (9, 9, "outp", "cmc"),
    "csp": (6, 6, "cap", "cbp"),
    "ccn": (9, 9, "outn", "cmc"),
    "csn": (6, 6, "can", "cbn"),
}

PORTS = "vdd vss inp inn outp outn vcm ib p1 p1_b p2 p2_b".split()
PROBED = ["cmc", "cmref"]
SUPPLIES = {"vdd", "vss"}
CLOCKS = {"p1", "p1_b", "p2", "p2_b"}

# input pair dummies, drawn only: gate and diffusion are all on tail, so the schematic has no such device
pair_model, pair_w, pair_l, pair_nf = DEVICES["m1ap"][:4]
DEVICES["m1d"] = (pair_model, 2 * pair_w / pair_nf, pair_l, 2, "tail", "tail", "tail")

for name, (a, b, en, enb) in TGATES.items():
    DEVICES[f"{name}_n"] = (*TGATE["n"], a, en, b)
    DEVICES[f"{name}_p"] = (*TGATE["p"], a, enb, b)


def fingers(name, count=None):
    return [name] * (DEVICES[name][3] if count is None else count)


def interleaved(sides):
    """The left half of a strip shared by p and n devices of one source, in pairs of fingers about a common drain.
    Each side's fingers are split between the halves so that as few drains as possible are left with an odd finger."""
    partners = [(name, name[:-1] + "n") for name in sides]
    best = None
    for split in itertools.product(*[range(DEVICES[name][3] + 1) for name, _ in partners]):
        counts = {}
        for (p_side, n_side), left in zip(partners, split):
            counts[p_side], counts[n_side] = left, DEVICES[p_side][3] - left
        drains = {}
        for name, count in counts.items():
            drains[DEVICES[name][4]] = drains.get(DEVICES[name][4], 0) + count
        score = (sum(count % 2 for count in drains.values()), sum(abs(left - DEVICES[name][3] / 2) for (name, _), left in zip(partners, split)))
        if best is None or score < best[0]:
            best = (score, counts)
    groups = {}
    for name, count in best[1].items():
        groups.setdefault(DEVICES[name][4], []).extend([name] * count)
    pairs = {drain: [group[index:index + 2] for index in range(0, len(group), 2)] for drain, group in groups.items()}
    singles = [pieces.pop()[0] for pieces in pairs.values() if pieces and len(pieces[-1]) == 1]
    order, forward = [], True
    while any(pairs.values()):
        for drain in list(pairs) if forward else reversed(list(pairs)):
            if pairs[drain]:
                order += pairs[drain].pop(0)
        forward = not forward
    return singles[:1] + order + singles[1:]


def mirrored(left):
    """The left half and its mirror image, p and n exchanged, about the axis x = 0."""
    swap = {"p": "n", "n": "p"}
    right = [name[:-1] + swap[name[-1]] if name[-1] in swap and name[:-1] + swap[name[-1]] in DEVICES else name for name in reversed(left)]
    return left + right


SWITCH_ORDER = ["sap", "sbp", "scp", "sdp", "sdn", "scn", "sbn", "san"]

# rows from the bottom, each a list of strips (one diffusion each, a device name a finger)
ROWS = [
    ("n", [fingers("mtail")]),
    ("n", [fingers("mb7"), fingers("mb1"), fingers("mb2"), ["m1d"] + mirrored(interleaved(["m1ap", "m1bp"])) + ["m1d"],
           fingers("mib"), fingers("mb8")]),
    ("n", [fingers("m5p"), mirrored(interleaved(["m6p", "m7p"])), fingers("m5n")]),
    ("p", [fingers("m4p"), fingers("m4n")]),
    ("p", [fingers("mb6"), fingers("mb3"), fingers("mb4"), mirrored(interleaved(["m3ap", "m3bp"])),
           fingers("mb5")]),
    ("n", [fingers(f"{name}_n") for name in SWITCH_ORDER]),
    ("p", [fingers(f"{name}_p") for name in SWITCH_ORDER]),
]
CAP_ROW = ["csp", "ccp", "ccn", "csn"]

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "capm": (89, 44), "polyres": (66, 13), "rpm": (86, 20),
}

# pitches and clearances in um, from the kit's rules
CUT = 0.17            # licon and mcon
CUT_PITCH = 0.36
STUB = 0.26           # met1 drop from a contact to its track
COLUMN = 0.30         # least diffusion between gates
GATE_PITCH = 0.80     # a met1 drop over every column and every gate
GATE_END = 0.10       # clocked switches' gate drop, past the diffusion's end
STRIP_GAP = 1.2
RING = 0.41           # tap ring
RING_GAP = 0.4
TRACK, SUPPLY_TRACK, TRACK_PITCH = 0.30, 0.50, 0.60
TRUNK, TRUNK_SPACE = 0.34, 0.30
PLATE_CLEAR = 1.4     # unrelated met3 from a mim bottom plate


def snap(value):
    return round(value * 200) / 200


def nm(value):
    return int(round(value * 200)) * 5


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        box = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(box)

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.Text(text, nm(x), nm(y)))

    def cuts(self, layers, x, y1, y2):
        """A column of licon or mcon squares centred between y1 and y2; returns the span that they cover."""
        count = max(1, int((y2 - y1 - CUT) / CUT_PITCH + 1e-9) + 1)
        start = (y1 + y2) / 2 - ((count - 1) * CUT_PITCH + CUT) / 2
        for index in range(count):
            for layer in layers:
                self.box(layer, x - CUT / 2, start + index * CUT_PITCH, x + CUT / 2, start + index * CUT_PITCH + CUT)
        return start, start + (count - 1) * CUT_PITCH + CUT

    def save(self, path):
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        self.layout.write(path, options)


def oriented(names, devices=DEVICES):
    """(columns, gates) of one diffusion strip: each finger's drain and source put so that neighbours share a column."""
    ends = [(devices[name][4], devices[name][6]) for name in names]
    cost = [[0, 0]]
    back = [[None, None]]
    for index in range(1, len(names)):
        row, came = [], []
        for turn in (0, 1):
            left = ends[index][turn]
            options = [cost[-1][prior] + (ends[index - 1][1 - prior] != left) for prior in (0, 1)]
            row.append(min(options))
            came.append(options.index(min(options)))
        cost.append(row)
        back.append(came)
    turn = cost[-1].index(min(cost[-1]))
    turns = [turn]
    for index in range(len(names) - 1, 0, -1):
        turn = back[index][turn]
        turns.append(turn)
    turns.reverse()
    pieces, columns, gates = [], [], []
    for name, (drain, source), turn in zip(names, ends, turns):
        left, right = (drain, source)[turn], (drain, source)[1 - turn]
        if columns and columns[-1] != left:
            pieces.append((columns, gates))
            columns, gates = [], []
        columns = columns or [left]
        columns.append(right)
        gates.append(devices[name][5])
    return pieces + [(columns, gates)]


def clocked(names, devices=DEVICES):
    return all(devices[name][5] in CLOCKS for name in names)


def strip_width(names, devices=DEVICES):
    model, w, length, nf = devices[names[0]][:4]
    column = max(COLUMN, GATE_PITCH - length)
    return sum(len(gates) * (length + column) + column + STRIP_GAP for _, gates in oriented(names, devices)) - STRIP_GAP


def draw_strip(drawing, names, x0, y0, devices=DEVICES):
    """Diffusion, gates and contacts of one strip with its bottom left at (x0, y0); returns its terminals."""
    model, w, length, nf = devices[names[0]][:4]
    width = round(w / nf, 3)
    if any((devices[name][0], round(devices[name][1] / devices[name][3], 3), devices[name][2]) != (model, width, length) for name in names):
        raise ValueError(f"a strip mixes finger sizes: {names}")
    switch = clocked(names, devices)
    column = max(COLUMN, GATE_PITCH - length)
    pitch = length + column
    terminals = []
    for columns, gates in oriented(names, devices):
        x1 = x0 + len(gates) * pitch + column
        drawing.box("diff", x0, y0, x1, y0 + width)
        drawing.box("nsdm" if model.startswith("n") else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + width + 0.125)
        if model == "nlvt":
            drawing.box("lvtn", x0 - 0.18, y0 - 0.18, x1 + 0.18, y0 + width + 0.18)
        for index, net in enumerate(columns):
            x = x0 + column / 2 + index * pitch
            low, high = drawing.cuts(["licon", "mcon"], x, y0 + 0.08, y0 + width - 0.08)
            drawing.box("li", x - CUT / 2, low - 0.09, x + CUT / 2, high + 0.09)
            drawing.box("met1", x - STUB / 2, low - 0.06, x + STUB / 2, high + 0.06)
            terminals.append((net, x, high + 0.06))
        for index, net in enumerate(gates):
            x = x0 + column + index * pitch + length / 2
            pad = max(length, 0.27)
            drawing.box("poly", x - length / 2, y0 - 0.17, x + length / 2, y0 + width + 0.13)
            drawing.box("poly", x - pad / 2, y0 - 0.50, x + pad / 2, y0 - 0.17)
            drawing.square("licon", x, y0 - 0.335, CUT)
            drawing.box("li", x - CUT / 2, y0 - 0.51, x + CUT / 2, y0 - 0.16)
            if not switch:
                drawing.square("mcon", x, y0 - 0.335, CUT)
                drawing.box("met1", x - STUB / 2, y0 - 0.51, x + STUB / 2, y0 - 0.19)
                terminals.append((net, x, y0 - 0.19))
        first, last = x0 + column + length / 2, x0 + column + (len(gates) - 1) * pitch + length / 2
        drawing.box("npc", first - 0.2, y0 - 0.52, last + 0.2, y0 - 0.15)

        # clocked switches join their gates on li and take a single drop past the diffusion, so that no clock
        # drop runs 0.14 um beside a cmref, cmc or plate drop
        if switch:
            x = x1 + GATE_END
            drawing.box("li", first - CUT / 2, y0 - 0.51, x + CUT / 2, y0 - 0.16)
            drawing.square("mcon", x, y0 - 0.335, CUT)
            drawing.box("met1", x - STUB / 2, y0 - 0.51, x + STUB / 2, y0 - 0.19)
            terminals.append((gates[0], x, y0 - 0.19))
        x0 = x1 + STRIP_GAP
    return terminals


def draw_ring(drawing, kind, x1, y1, x2, y2, ties):
    """Tap ring outside the box, contacted on li all round and on met1 at the given x on its bottom side."""
    net, implant = ("vss", "psdm") if kind == "n" else ("vdd", "nsdm")
    a1, b1, a2, b2 = x1 - RING, y1 - RING, x2 + RING, y2 + RING
    for left, bottom, right, top in ((a1, b1, a2, y1), (a1, y2, a2, b2), (a1, y1, x1, y2), (x2, y1, a2, y2)):
        drawing.box("tap", left, bottom, right, top)
        drawing.box("li", left, bottom, right, top)
    drawing.box(implant, a1 - 0.125, b1 - 0.125, a2 + 0.125, y1 + 0.125)
    drawing.box(implant, a1 - 0.125, y2 - 0.125, a2 + 0.125, b2 + 0.125)
    drawing.box(implant, a1 - 0.125, b1 - 0.125, x1 + 0.125, b2 + 0.125)
    drawing.box(implant, x2 - 0.125, b1 - 0.125, a2 + 0.125, b2 + 0.125)
    middle = RING / 2
    along_x = _spread(a1 + middle, a2 - middle)
    along_y = _spread(b1 + middle, b2 - middle)[1:-1]
    for x in along_x:
        drawing.square("licon", x, b1 + middle, CUT)
        drawing.square("licon", x, b2 - middle, CUT)
    for y in along_y:
        drawing.square("licon", a1 + middle, y, CUT)
        drawing.square("licon", a2 - middle, y, CUT)
    terminals = []
    for x in ties:
        drawing.square("mcon", x, b1 + middle, CUT)
        drawing.box("met1", x - STUB / 2, b1 + middle - 0.145, x + STUB / 2, b1 + middle + 0.145)
        terminals.append((net, x, b1 + middle + 0.145))
    if kind == "p":
        drawing.box("nwell", a1 - 0.2, b1 - 0.2, a2 + 0.2, b2 + 0.2)
    return terminals, (a1, b1, a2, b2)


def _spread(start, end, pitch=0.6):
    count = max(2, int((end - start) / pitch) + 1)
    return [start + (end - start) * index / (count - 1) for index in range(count)]


def draw_cap(drawing, name, x0, y0, flip):
    """One mim capacitor with its bottom left corner of capm at (x0, y0); returns (terminals, met3 keep-outs)."""
    w, l, top, bottom = CAPS[name]
    drawing.box("capm", x0, y0, x0 + w, y0 + l)
    drawing.box("met3", x0 - 0.2, y0 - 0.2, x0 + w + 0.2, y0 + l + 0.2)
    drawing.box("met4", x0, y0, x0 + w, y0 + l)
    for x in _spread(x0 + 0.4, x0 + w - 0.4, 0.5):
        for y in _spread(y0 + 0.4, y0 + l - 0.4, 0.5):
            drawing.square("via3", x, y, 0.2)
    near, far = x0 + 0.6, x0 + w - 0.6
    plate_x, top_x = (far, near) if flip else (near, far)
    plate_bottom = y0 - 0.2
    landing = plate_bottom - PLATE_CLEAR - 0.3
    drawing.box("met4", top_x - 0.3, landing - 0.5, top_x + 0.3, y0 + 0.5)
    drawing.square("via3", top_x, landing - 0.3, 0.2)
    keep_outs = [((x0 - 0.2, plate_bottom, x0 + w + 0.2, y0 + l + 0.2), PLATE_CLEAR)]
    return [(bottom, plate_x, plate_bottom, "plate"), (top, top_x, landing, "landing")], keep_outs


def check_fingers(rows, devices):
    placed = {}
    for _, strips in rows:
        for names in strips:
            for name in names:
                placed[name] = placed.get(name, 0) + 1
    wrong = {name: (placed.get(name, 0), devices[name][3]) for name in devices if placed.get(name, 0) != devices[name][3]}
    if wrong or set(placed) - set(devices):
        raise ValueError(f"placed fingers differ from the table: {wrong or set(placed) - set(devices)}")


def channel_tracks(nets, y):
    """Tracks for the nets of a channel starting at y, supplies and then clocks nearest the row above;
    returns them and the channel's top."""
    # clock tracks go next to the row to keep the switches' gate drops short, since clock charge coupled onto
    # cmref, cmc or the cs plates before a switch opens is sampled as an offset of the output common mode
    order = sorted(nets, key=lambda net: (net not in CLOCKS, net not in SUPPLIES, net), reverse=True)
    tracks, extra = {}, 0.0
    for index, net in enumerate(order):
        if index and {net, order[index - 1]} <= SUPPLIES:
            extra += SUPPLY_TRACK - TRACK
        tracks[net] = y + 0.5 + index * TRACK_PITCH + extra
    return tracks, y + 0.5 + len(order) * TRACK_PITCH + extra


def draw_rows(drawing, rows, devices, y=0.0):
    """Device rows from y upwards, each with its channel below and its own tap ring; returns the channels and the top."""
    channels = []
    for kind, strips in rows:
        nets = set()
        for names in strips:
            for columns, gates in oriented(names, devices):
                nets.update(columns + gates)
        nets.add("vss" if kind == "n" else "vdd")
        tracks, y = channel_tracks(nets, y)
        y += 0.5
        widths = [strip_width(names, devices) for names in strips]
        total = sum(widths) + STRIP_GAP * (len(strips) - 1)
        left = x = snap(-total / 2)
        base = y + RING + 0.2 + RING_GAP + 0.52
        terminals, edges = [], []
        for names, width in zip(strips, widths):
            terminals += draw_strip(drawing, names, x, base, devices)
            edges.append((x, x + width))
            x += width + STRIP_GAP
        height = max(devices[names[0]][1] / devices[names[0]][3] for names in strips)
        inner = (left - RING_GAP, base - 0.52 - RING_GAP, left + total + RING_GAP, snap(base + height + 0.13 + RING_GAP))
        ties = [inner[0] - RING / 2, inner[2] + RING / 2] + [snap((edges[i][1] + edges[i + 1][0]) / 2) for i in range(len(edges) - 1)]
        ring_terminals, outer = draw_ring(drawing, kind, *inner, ties)
        channels.append({"tracks": tracks, "terminals": terminals + ring_terminals, "layer": "met1"})
        y = outer[3] + (0.6 if kind == "n" else 0.8)
    return channels, y


def connect(drawing, channels, occupied, labels):
    """Met3 trunks join a net's tracks in every channel, then tracks, drops and vias; labels the given nets."""
    spans = {}
    for index, channel in enumerate(channels):
        for net in channel["tracks"]:
            spans.setdefault(net, []).append(index)
    trunks = {}
    for net in sorted(spans, key=lambda net: (net not in SUPPLIES, -len(spans[net]), net)):
        if len(spans[net]) < 2:
            continue
        low = min(channels[index]["tracks"][net] for index in spans[net]) - 0.2
        high = max(channels[index]["tracks"][net] for index in spans[net]) + 0.2
        xs = [x for channel in channels for name, x, *_ in channel["terminals"] if name == net]
        wanted = [min(xs) - 1.5, max(xs) + 1.5] if net in SUPPLIES else [sum(xs) / len(xs)]
        trunks[net] = []
        for prefer in wanted:
            x = free_slot(occupied, prefer, low, high)
            drawing.box("met3", x - TRUNK / 2, low, x + TRUNK / 2, high)
            occupied.append(((x - TRUNK / 2, low, x + TRUNK / 2, high), TRUNK_SPACE))
            trunks[net].append(x)

    labelled = set()
    for channel in channels:
        for net, track in channel["tracks"].items():
            drops = [(x, top) for name, x, top, *_ in channel["terminals"] if name == net]
            xs = [x for x, _ in drops] + trunks.get(net, [])
            width = SUPPLY_TRACK if net in SUPPLIES else TRACK
            left, right = min(xs) - 0.3, max(xs) + 0.3
            drawing.box("met2", left, track - width / 2, right, track + width / 2)
            for x, top in drops:
                if channel["layer"] == "met1":
                    drawing.box("met1", x - STUB / 2, track - 0.16, x + STUB / 2, top)
                    drawing.square("via", x, track, 0.15)
                else:
                    drawing.square("via2", x, track, 0.2)
            for x in trunks.get(net, []):
                drawing.square("via2", x, track, 0.2)
            if net in labels and net not in labelled:
                drawing.label("met2", net, (left + right) / 2, track)
                labelled.add(net)
    missing = set(labels) - labelled
    if missing:
        raise ValueError(f"no track to label for {sorted(missing)}")


def ota(path):
    drawing = Drawing("ambef_ota")
    check_fingers(ROWS, DEVICES)
    channels, y = draw_rows(drawing, ROWS, DEVICES)

    # mim capacitors above the last row
    nets = sorted({net for name in CAP_ROW for net in CAPS[name][2:]})
    tracks = {net: y + 0.5 + (len(nets) - 1 - index) * TRACK_PITCH for index, net in enumerate(nets)}
    y += 0.5 + len(nets) * TRACK_PITCH + 0.3
    gap = 2.0
    total = sum(CAPS[name][0] + 0.4 for name in CAP_ROW) + gap * (len(CAP_ROW) - 1)
    x = snap(-total / 2)
    base = y + PLATE_CLEAR + 0.2 + 0.9
    cap_terminals, keep_outs = [], []
    for index, name in enumerate(CAP_ROW):
        found, kept = draw_cap(drawing, name, x + 0.2, base, index >= len(CAP_ROW) / 2)
        cap_terminals += found
        keep_outs += kept
        x += CAPS[name][0] + 0.4 + gap
    channels.append({"tracks": tracks, "terminals": cap_terminals, "layer": "met3"})

    # plates drop to their tracks on met3
    occupied = list(keep_outs)
    for net, x, top, role in cap_terminals:
        low = tracks[net] - 0.2
        drawing.box("met3", x - 0.3, low, x + 0.3, top)
        occupied.append(((x - 0.3, low, x + 0.3, top), PLATE_CLEAR if role == "plate" else TRUNK_SPACE))

    connect(drawing, channels, occupied, PORTS + PROBED)
    drawing.save(path)


def free_slot(occupied, prefer, low, high):
    """The x nearest prefer where a trunk from low to high keeps its clearance to every met3 already placed."""
    prefer = snap(prefer)
    for step in range(2000):
        for x in (prefer + step * 0.05, prefer - step * 0.05):
            box = (x - TRUNK / 2, low, x + TRUNK / 2, high)
            if all(_distance(box, other) >= clear - 1e-6 for other, clear in occupied):
                return snap(x)
    raise ValueError(f"no room for a trunk near x = {prefer:.2f}")


def _distance(a, b):
    dx = max(a[0] - b[2], b[0] - a[2], 0)
    dy = max(a[1] - b[3], b[1] - a[3], 0)
    return math.hypot(dx, dy)


if __name__ == "__main__":
    ota(sys.argv[1])
