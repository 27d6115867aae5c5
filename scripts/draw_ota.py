# Draw the core loop OTA

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sbg_draw import Drawing, fail  # noqa: E402

SCRIPT = "draw_ota"
gds_path = globals().get("out", "build/gds/sbg_ota.gds")

# Finger sizes in um, and the nets of each device's source, drain and gate
# xm2 is 6 % wider than xm1 in the schematic, so its fingers are 5.3 um.
fingers = {
    "xm1": ("nmos", 5.0, 8.0), "xm2": ("nmos", 5.3, 8.0),
    "xm3": ("pmos", 4.0, 4.0), "xm4": ("pmos", 4.0, 4.0),
    "xm5": ("nmos", 4.0, 2.0), "xm6": ("nmos", 4.0, 2.0),
    "xm7": ("pmos", 4.0, 4.0), "xm8": ("pmos", 4.0, 4.0),
    "xm9": ("nmos", 4.0, 2.0), "xm10": ("nmos", 4.0, 2.0),
}
nets = {
    "xm1": ("tail", "dp", "INP"), "xm2": ("tail", "OUT", "INN"),
    "xm3": ("VDD", "dp", "dp"), "xm4": ("VDD", "OUT", "dp"),
    "xm5": ("VSS", "IBN", "IBN"), "xm6": ("VSS", "tail", "IBN"),
    "xm7": ("VDD", "VDD", "VDD"), "xm8": ("VDD", "VDD", "VDD"),
    "xm9": ("VSS", "VSS", "VSS"), "xm10": ("VSS", "VSS", "VSS"),
}
expected_fingers = {"xm1": 2, "xm2": 2, "xm3": 2, "xm4": 2, "xm5": 2, "xm6": 2,
                    "xm7": 1, "xm8": 1, "xm9": 1, "xm10": 1}

# Placement map, rows from the bottom up
# The tail mirror and the load are ABBA rows with end dummies. The input pair is a
# quad, A B over B A, so that xm1 and xm2 share its centre in both axes.
rows = [
    {"name": "tail", "sites": ["xm9", "xm5", "xm6", "xm6", "xm5", "xm10"], "gap": 1.0,
     "drain_tracks": ["VSS", "IBN", "tail"], "gate_tracks": ["IBN", "VSS"]},
    {"name": "pair_low", "sites": ["xm1", "xm2"], "gap": 1.5,
     "drain_tracks": ["tail", "dp", "OUT"], "gate_tracks": ["INP", "INN"]},
    {"name": "pair_high", "sites": ["xm2", "xm1"], "gap": 1.5,
     "drain_tracks": ["tail", "dp", "OUT"], "gate_tracks": ["INP", "INN"]},
    {"name": "load", "sites": ["xm7", "xm3", "xm4", "xm4", "xm3", "xm8"], "gap": 1.0,
     "drain_tracks": ["VDD", "dp", "OUT"], "gate_tracks": ["dp", "VDD"]},
]
matched = [(["pair_low", "pair_high"], "xm1", "xm2"),
           (["tail"], "xm5", "xm6"),
           (["load"], "xm3", "xm4")]

# Metal3 spines at the left, one for each net but VSS, which runs in Metal2 to the ring
spine_order = ["IBN", "tail", "INP", "INN", "dp", "OUT", "VDD"]
ring_left, ring_width = 0.0, 1.0
spine_x = {net: 2.5 + 1.0 * n for n, net in enumerate(spine_order)}
rows_left = spine_x[spine_order[-1]] + 2.0
track_pitch = 0.9
first_drain_track, first_gate_track = 0.8, 1.5

# Lay the rows out, every row centred on the widest
def finger_size(name):
    kind, width, length = fingers[name]
    return kind, width, length, length + 0.68


row_widths = []
for row in rows:
    sizes = [finger_size(name)[3] for name in row["sites"]]
    row_widths.append(sum(sizes) + row["gap"] * (len(sizes) - 1))
centre_x = rows_left + max(row_widths) / 2

sites = []
cursor = ring_left + ring_width + 1.5
for row, width in zip(rows, row_widths):
    tallest = max(fingers[name][1] for name in row["sites"])
    bottom = cursor + first_drain_track + track_pitch * (len(row["drain_tracks"]) - 1) + 0.25 + 0.6
    row["centre_y"] = bottom + tallest / 2
    x = centre_x - width / 2
    for name in row["sites"]:
        kind, finger_w, length, finger_x = finger_size(name)
        sites.append({"row": row["name"], "name": name, "x": x, "y": row["centre_y"] - finger_w / 2,
                      "centre": (x + finger_x / 2, row["centre_y"])})
        x += finger_x + row["gap"]
    row["top"] = bottom + tallest
    cursor = row["top"] + first_gate_track + track_pitch * (len(row["gate_tracks"]) - 1) + 0.25 + 0.3

# Check the placement map before anything is drawn
for name, count in expected_fingers.items():
    placed = sum(1 for site in sites if site["name"] == name)
    if placed != count:
        fail(SCRIPT, f"placement map has {placed} fingers of {name}, expected {count}")
for site in sites:
    if site["name"] not in expected_fingers:
        fail(SCRIPT, f"placement map has an unknown device {site['name']}")


def centroid(names, row_names):
    points = [site["centre"] for site in sites if site["name"] in names and site["row"] in row_names]
    return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))


for row_names, first, second in matched:
    a, b = centroid([first], row_names), centroid([second], row_names)
    if abs(a[0] - b[0]) > 1e-6 or abs(a[1] - b[1]) > 1e-6:
        fail(SCRIPT, "%s centroid (%.3f, %.3f) um differs from %s centroid (%.3f, %.3f) um"
             % ((first,) + a + (second,) + b))
    print("%s: %s and %s share a centroid at (%.2f, %.2f) um" % ((SCRIPT, first, second) + a))

# Place the fingers
drawing = Drawing("sbg_ota")
cells = {}
for name, (kind, finger_w, length) in fingers.items():
    key = (kind, finger_w, length)
    if key not in cells:
        cells[key] = drawing.pcell(kind, w="%gu" % finger_w, l="%gu" % length, ng=1)
for site in sites:
    kind, finger_w, length = fingers[site["name"]]
    drawing.place(cells[kind, finger_w, length], site["x"], site["y"])

# Route each row to its tracks
# Sources and drains drop in Metal1 to Metal2 tracks below the row, gates rise to tracks above.
track_ends = {}


def track_via(net, x, y):
    drawing.via(x, y, "Metal1", "Metal2")
    low, high = track_ends.get((net, y), (x, x))
    track_ends[net, y] = (min(low, x), max(high, x))


for row in rows:
    bottom = min(site["y"] for site in sites if site["row"] == row["name"])
    drain_y = {net: bottom - first_drain_track - track_pitch * n
               for n, net in enumerate(row["drain_tracks"])}
    gate_y = {net: row["top"] + first_gate_track + track_pitch * n
              for n, net in enumerate(row["gate_tracks"])}
    for site in sites:
        if site["row"] != row["name"]:
            continue
        kind, finger_w, length = fingers[site["name"]]
        source, drain, gate = nets[site["name"]]
        x, y = site["x"], site["y"]
        for net, strip in ((source, x + 0.15), (drain, x + length + 0.53)):
            drawing.box("Metal1", strip - 0.08, drain_y[net], strip + 0.08, y + 0.1)
            track_via(net, strip, drain_y[net])
        xc, yc = drawing.gate_contact(x + 0.34, x + 0.34 + length, y + finger_w)
        drawing.box("Metal1", xc - 0.2, yc, xc + 0.2, gate_y[gate])
        track_via(gate, xc, gate_y[gate])

# Draw the tracks out to their spines, and VSS on to the ring
spine_ends = {}
for (net, y), (low, high) in track_ends.items():
    left = ring_left + 0.5 if net == "VSS" else spine_x[net]
    drawing.box("Metal2", left - 0.25, y - 0.25, high + 0.25, y + 0.25)
    if net == "VSS":
        continue
    drawing.via(spine_x[net], y, "Metal2", "Metal3")
    bottom, top = spine_ends.get(net, (y, y))
    spine_ends[net] = (min(bottom, y), max(top, y))

# Tie the load well to VDD through an ntap above the load row
load = rows[-1]
load_sites = [site for site in sites if site["row"] == "load"]
load_left = min(site["x"] for site in load_sites)
load_right = max(site["x"] + finger_size(site["name"])[3] for site in load_sites)
tap_y = load["top"] + first_gate_track + track_pitch * len(load["gate_tracks"]) + 0.2
tap_left = spine_x["VDD"] - 0.6
tap = drawing.pcell("ntap1", w="%.2fu" % (load_right - tap_left), l="1u")
drawing.place(tap, tap_left, tap_y)
drawing.via(spine_x["VDD"], tap_y + 0.5, "Metal1", "Metal3")
bottom, top = spine_ends["VDD"]
spine_ends["VDD"] = (bottom, tap_y + 0.5)
well_bottom = min(site["y"] for site in load_sites) - 0.6
drawing.box("NWell", tap_left - 0.6, well_bottom, load_right + 0.6, tap_y + 1.6)

# Draw the spines and label the ports on them
for net, (bottom, top) in spine_ends.items():
    drawing.box("Metal3", spine_x[net] - 0.25, bottom - 0.25, spine_x[net] + 0.25, top + 0.25)
    drawing.label("Metal3", net, spine_x[net], (bottom + top) / 2)

# Ring the block with substrate ties on VSS, Metal2 over the ptap strips
ring_right = max(load_right, centre_x + max(row_widths) / 2) + 2.5
ring_bottom, ring_top = ring_left, tap_y + 1.6 + 2.0
length_x = ring_right + ring_width - ring_left
length_y = ring_top - ring_bottom - 2 * (ring_width + 0.4)
strip_x = drawing.pcell("ptap1", w="%.2fu" % length_x, l="%gu" % ring_width)
strip_y = drawing.pcell("ptap1", w="%gu" % ring_width, l="%.2fu" % length_y)
drawing.place(strip_x, ring_left, ring_bottom)
drawing.place(strip_x, ring_left, ring_top - ring_width)
drawing.place(strip_y, ring_left, ring_bottom + ring_width + 0.4)
drawing.place(strip_y, ring_right, ring_bottom + ring_width + 0.4)
drawing.box("Metal2", ring_left, ring_bottom, ring_right + ring_width, ring_bottom + ring_width)
drawing.box("Metal2", ring_left, ring_top - ring_width, ring_right + ring_width, ring_top)
drawing.box("Metal2", ring_left, ring_bottom, ring_left + ring_width, ring_top)
drawing.box("Metal2", ring_right, ring_bottom, ring_right + ring_width, ring_top)
steps_x = int(length_x // 4)
for n in range(steps_x + 1):
    x = ring_left + 0.5 + n * (length_x - 1.0) / steps_x
    for y in (ring_bottom + 0.5, ring_top - 0.5):
        drawing.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
steps_y = int(length_y // 4)
for n in range(steps_y + 1):
    y = ring_bottom + ring_width + 0.4 + 0.5 + n * (length_y - 1.0) / steps_y
    for x in (ring_left + 0.5, ring_right + 0.5):
        drawing.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
drawing.label("Metal2", "VSS", ring_left + 0.5, ring_bottom + 0.5)

# Tie the substrate beside the pair, one strip on each side at the same distance
# The ring is over 20 um from part of each pair row's left finger (LU.b). A strip on each
# side keeps the quad's surroundings the same for xm1 and xm2. Each strip spans both pair
# rows and joins its side of the ring in Metal1 between them.
pair_sites = [site for site in sites if site["row"] in ("pair_low", "pair_high")]
pair_left = min(site["x"] for site in pair_sites)
pair_right = max(site["x"] + finger_size(site["name"])[3] for site in pair_sites)
pair_bottom = min(site["y"] for site in pair_sites)
pair_top = max(site["y"] + fingers[site["name"]][1] for site in pair_sites)
bridge_y = (rows[1]["top"] + min(site["y"] for site in sites if site["row"] == "pair_high")) / 2
pair_tap = drawing.pcell("ptap1", w="1u", l="%.2fu" % (pair_top - pair_bottom))
for tap_x, ring_x in ((pair_left - 2.0, ring_left + 0.5), (pair_right + 1.0, ring_right + 0.5)):
    drawing.place(pair_tap, tap_x, pair_bottom)
    drawing.box("Metal1", min(ring_x, tap_x + 0.5), bridge_y - 0.25,
                max(ring_x, tap_x + 0.5), bridge_y + 0.25)

drawing.write(gds_path)
