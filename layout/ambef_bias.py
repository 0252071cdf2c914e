# usage: python3 layout/ambef_bias.py build/gds/ambef_bias.gds (the klayout module is needed)

import sys

from ambef_ota import CUT, CUT_PITCH, RING, Drawing, channel_tracks, check_fingers, connect, draw_ring, draw_rows, snap

# device sizes: model, w, l, nf, then drain, gate and source
DEVICES = {
    "mn1": ("nlvt", 20, 2, 1, "vbn", "vbn", "vss"),
    "mn2": ("nlvt", 80, 2, 4, "vbp", "vbn", "vr"),
    "mp1": ("p", 16, 2, 4, "vbp", "vbp", "vdd"),
    "mp2": ("p", 16, 2, 4, "vbn", "vbp", "vdd"),
    "mp3": ("p", 16, 2, 4, "ib", "vbp", "vdd"),
    "ms1": ("p", 0.42, 20, 1, "st", "vss", "vdd"),
    "ms2": ("nlvt", 20, 2, 1, "st", "vbn", "vss"),
    "ms3": ("n", 1, 1, 1, "vbp", "st", "vss"),
}

# res_high_po: w, l, then its two ends; the body is the substrate, on vss
RESISTOR = (2, 96.5, "vr", "vss")

PORTS = ["vdd", "vss", "ib"]

# the 1:4 pair with mn1 at its centre, the mirror as pairs of fingers in the order 1 2 3 3 2 1
ROWS = [
    ("n", [["ms3"], ["mn2"] * 2 + ["mn1"] + ["mn2"] * 2, ["ms2"]]),
    ("p", [["mp1"] * 2 + ["mp2"] * 2 + ["mp3"] * 4 + ["mp2"] * 2 + ["mp1"] * 2, ["ms1"]]),
]

HEAD = 2.16           # contacted poly at each end of the resistor body
IMPLANT = 0.2         # rpm around the resistor poly
RES_RING_GAP = 0.8    # resistor poly to its tap ring


def cuts_across(drawing, layers, x1, y1, x2, y2):
    """An array of cuts centred in the box; returns the corners of the span that they cover."""
    count = max(1, int((x2 - x1 - CUT) / CUT_PITCH + 1e-9) + 1)
    start = (x1 + x2) / 2 - ((count - 1) * CUT_PITCH + CUT) / 2
    for index in range(count):
        x = snap(start + index * CUT_PITCH + CUT / 2)
        low, high = drawing.cuts(layers, x, y1, y2)
    return (x - (count - 1) * CUT_PITCH - CUT / 2, low), (x + CUT / 2, high)


def draw_resistor(drawing, x0, y0):
    """The resistor body along x with its bottom left corner at (x0, y0); returns the terminals on its heads."""
    w, l, left_net, right_net = RESISTOR
    x1 = x0 + l
    drawing.box("poly", x0 - HEAD, y0, x1 + HEAD, y0 + w)
    drawing.box("polyres", x0, y0, x1, y0 + w)
    drawing.box("rpm", x0 - HEAD - IMPLANT, y0 - IMPLANT, x1 + HEAD + IMPLANT, y0 + w + IMPLANT)
    drawing.box("psdm", x0 - HEAD - 0.11, y0 - 0.11, x1 + HEAD + 0.11, y0 + w + 0.11)
    drawing.box("npc", x0 - HEAD - 0.095, y0 - 0.095, x1 + HEAD + 0.095, y0 + w + 0.095)
    terminals = []
    for net, start in ((left_net, x0 - HEAD), (right_net, x1)):
        drawing.box("li", start, y0, start + HEAD, y0 + w)
        (left, bottom), (right, top) = cuts_across(drawing, ["licon", "mcon"], start + 0.08, y0 + 0.08, start + HEAD - 0.08, y0 + w - 0.08)
        drawing.box("met1", left - 0.06, bottom - 0.06, right + 0.06, top + 0.06)
        terminals.append((net, snap(start + HEAD / 2), top + 0.06))
    return terminals


def bias(path):
    drawing = Drawing("ambef_bias")
    check_fingers(ROWS, DEVICES)
    channels, y = draw_rows(drawing, ROWS, DEVICES)

    # resistor above the rows, in a ring of its own
    w, l, left_net, right_net = RESISTOR
    tracks, y = channel_tracks({left_net, right_net, "vss"}, y)
    y += 0.5
    margin = IMPLANT + RES_RING_GAP
    x0 = snap(-l / 2)
    y0 = y + RING + margin
    terminals = draw_resistor(drawing, x0, y0)
    inner = (x0 - HEAD - margin, y0 - margin, x0 + l + HEAD + margin, y0 + w + margin)
    ring_terminals, _ = draw_ring(drawing, "n", *inner, [inner[0] - RING / 2, inner[2] + RING / 2])
    channels.append({"tracks": tracks, "terminals": terminals + ring_terminals, "layer": "met1"})

    connect(drawing, channels, [], PORTS)
    drawing.save(path)


if __name__ == "__main__":
    bias(sys.argv[1])
