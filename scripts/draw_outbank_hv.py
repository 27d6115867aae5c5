# Draw the thick-oxide output bank

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sbg_draw import Drawing, fail as drawing_fail  # noqa: E402

SCRIPT = "draw_outbank_hv"
gds_path = globals().get("out", "build/gds/sbg_outbank_hv.gds")
schematic_path = globals().get("schematic", "circuits/sbg_outbank_hv.spice")


def fail(message):
    drawing_fail(SCRIPT, message)


print(f"{SCRIPT}: reading {schematic_path}, writing {gds_path}")

# Finger rows, top and bottom, mirrored about the centre line
# Each row is symmetric on its own, and a column holds the same output in both rows, so the
# two rows share their drain columns.
rows = ["D0123321001233210D",
        "D0123321001233210D"]
outputs = "0123"
finger_w, finger_l = 8.0, 2.0
pitch = 3.6
activ_w = finger_l + 0.68
segment_w, segment_l = 1.0, 22.0
cf_size, cg_size = 44.7, 33.7

# Nets of the units' gates and of Cf's top plate
# Rf runs from VG to the gates' net, so gates on VG short it.
filter_nets = {"gates": "VGO", "cf": "VGO"}

# Rows from the bottom up, with the drain vias and the output tracks between them
bottom = 0.0
track_y = {kind: bottom + finger_w + 0.85 + 1.2 * n for n, kind in enumerate(outputs)}
top = track_y[outputs[-1]] + 0.85
row_y = [top, bottom]


def finger_centre(row, k):
    return k * pitch + activ_w / 2, row_y[row] + finger_w / 2


# Read the schematic's devices
try:
    with open(schematic_path) as schematic:
        devices = {fields[0].lower(): fields for fields in
                   (line.split() for line in schematic) if fields and fields[0][0] in "xX"}
except OSError as error:
    fail(f"cannot read {schematic_path}: {error}")


def size(fields, key):
    for field in fields:
        if field.lower().startswith(key + "="):
            return field.split("=", 1)[1].lower()
    fail(f"{fields[0]} has no {key} in {schematic_path}")


def microns(text):
    return float(text[:-1]) if text.endswith("u") else float(text) * 1e6


# Check the units and dummies against the schematic
units = {kind: devices.get(f"xmo{kind}") for kind in outputs}
for kind, fields in units.items():
    if fields is None:
        fail(f"the schematic has no xmo{kind}")
    fingers = int(size(fields, "ng"))
    drawn = sum(row.count(kind) for row in rows)
    if drawn != fingers:
        fail(f"IOUT{kind} is drawn in {drawn} fingers, the schematic's xmo{kind} has {fingers}")
    if abs(microns(size(fields, "w")) / fingers - finger_w) > 1e-6:
        fail(f"xmo{kind} has fingers of {microns(size(fields, 'w')) / fingers:g} um, "
             f"the script draws {finger_w:g} um")
    if fields[2] != filter_nets["gates"]:
        fail(f"the schematic puts xmo{kind}'s gate on {fields[2]}, "
             f"the script on {filter_nets['gates']}")
dummies = [fields for name, fields in devices.items() if name.startswith("xmd")]
drawn_dummies = sum(row.count("D") for row in rows)
if len(dummies) != drawn_dummies:
    fail(f"{drawn_dummies} dummies are drawn, the schematic has {len(dummies)}")
for fields in dummies:
    if fields[1:5] != ["VDD"] * 4 or abs(microns(size(fields, "w")) - finger_w) > 1e-6:
        fail(f"{fields[0]} is no {finger_w:g} um finger with every terminal on VDD")

# Check the filter against the schematic
segments = sorted(name for name in devices if name.startswith("xrf"))
for name in segments:
    fields = devices[name]
    if fields[4:7] != ["rppd", f"w={segment_w:g}u", f"l={segment_l:g}u"]:
        fail(f"{name} is drawn as rppd w={segment_w:g}u l={segment_l:g}u, "
             f"the schematic has {' '.join(fields[4:])}")
if len(segments) != 2:
    fail(f"Rf is drawn in 2 segments, the schematic has {len(segments)}")
if devices[segments[0]][1] != "VG" or devices[segments[-1]][2] != filter_nets["gates"]:
    fail(f"the schematic's Rf runs from {devices[segments[0]][1]} to "
         f"{devices[segments[-1]][2]}, the script's from VG to {filter_nets['gates']}")
for name, net, side in (("xcf", filter_nets["cf"], cf_size), ("xcg", "VG", cg_size)):
    fields = devices.get(name)
    if fields is None or fields[1:3] != [net, "VDD"] \
            or fields[4:6] != [f"w={side:g}u", f"l={side:g}u"]:
        fail(f"{name} is drawn as a {side:g} um cap_cmim from {net} to VDD, "
             f"the schematic has {' '.join(fields[1:]) if fields else 'none'}")
print(f"{SCRIPT}: schematic checked, Rf in {len(segments)} segments, gates on "
      f"{filter_nets['gates']}, Cf on {filter_nets['cf']}")

# Check the placement map before anything is drawn
if len(set(len(row) for row in rows)) != 1:
    fail("the rows differ in length")
for number, row in enumerate(rows, 1):
    if row[0] != "D" or row[-1] != "D" or row.count("D") != 2:
        fail(f"row {number} ({row}) does not hold exactly one dummy at each end")
    for kind in set(row) - set(outputs) - {"D"}:
        fail(f"row {number} ({row}) holds a finger {kind} that is no output and no dummy")
sites = [finger_centre(row, k) for row in range(len(rows)) for k in range(len(rows[row]))]
centre_x = (min(x for x, y in sites) + max(x for x, y in sites)) / 2
centre_y = (min(y for x, y in sites) + max(y for x, y in sites)) / 2
for kind in outputs:
    own = [finger_centre(row, k) for row in range(len(rows))
           for k, value in enumerate(rows[row]) if value == kind]
    x = sum(site[0] for site in own) / len(own)
    y = sum(site[1] for site in own) / len(own)
    if abs(x - centre_x) > 1e-6 or abs(y - centre_y) > 1e-6:
        fail("centroid of IOUT%s at (%.3f, %.3f) um is off the array's centre at (%.3f, %.3f) um"
             % (kind, x, y, centre_x, centre_y))
for k, column in enumerate(zip(*rows)):
    if len(set(column)) != 1:
        fail(f"column {k} holds {' and '.join(column)}, the rows share their drain columns")
print("%s: placement map %s over %s checked, every output centred at (%.2f, %.2f) um"
      % (SCRIPT, rows[0], rows[1], centre_x, centre_y))

drawing = Drawing("sbg_outbank_hv")
box, via = drawing.box, drawing.via
finger = drawing.pcell("pmosHV", w=f"{finger_w:g}u", l=f"{finger_l:g}u", ng=1)
segment = drawing.pcell("rppd", w=f"{segment_w:g}u", l=f"{segment_l:g}u")

# Lay out the ring around the rows and Rf
row_right = (len(rows[0]) - 1) * pitch + activ_w
ring_width = 1.0
ring_left, ring_right = -6.9, row_right + 1.0
ring_bottom, ring_top = bottom - 2.0, top + finger_w + 2.0
cell_left = ring_left - 0.24
gate_y = {top: top + finger_w + 0.6, bottom: bottom - 0.6}
drain_y = {top: top - 0.85, bottom: bottom + finger_w + 0.85}
rail_y = {top: ring_top + 0.5, bottom: ring_bottom - 0.5}

# Lay out Rf left of the rows and the filter's two nets below them
# The segments run up from the VG end of xrf1 and back down to the gates' end of xrf2.
# Every member of VG or VGO drops a Metal2 lead to its own net's lane, Metal4 for VG and
# Metal3 for VGO, so a net moved in filter_nets only moves the lead's via.
segment_x = {"xrf1": -5.0, "xrf2": -3.0}
gates_x = -1.0
lane_y = {"VGO": bottom - 1.6, "VG": bottom - 2.5}
lane_layer = {"VGO": "Metal3", "VG": "Metal4"}

# Lay out the capacitors side by side below the ring
cap_top = ring_bottom - ring_width - 1.4
cg_x = cell_left + 0.6
cf_x = cg_x + cg_size + 1.8
cell_right = cf_x + cf_size + 0.6

# Place the fingers and wire each one
gate_pads = {top: [], bottom: []}
for y0, row in zip(row_y, rows):
    up = y0 == top
    outer, inner = (y0 + finger_w, y0) if up else (y0, y0 + finger_w)
    for k, kind in enumerate(row):
        x = k * pitch
        drawing.place(finger, x, y0)
        source, drain = x + 0.15, x + finger_l + 0.53
        pad_x, pad_y = drawing.gate_contact(x + 0.34, x + finger_l + 0.34, outer, up=up)

        # Take the source out to the ring
        box("Metal1", source - 0.08, outer, source + 0.08, rail_y[y0])
        if kind == "D":
            box("Metal1", drain - 0.08, inner, drain + 0.08, rail_y[y0])
            box("Metal1", pad_x - 0.2, pad_y, pad_x + 0.2, rail_y[y0])
            continue

        # Bring the drain in to its column
        box("Metal1", drain - 0.08, inner, drain + 0.08, drain_y[y0])
        via(drain, drain_y[y0], "Metal1", "Metal2")

        # Lift the gate to the gate line
        via(pad_x, gate_y[y0], "Metal1", "Metal2")
        gate_pads[y0].append(pad_x)

# Join each drain column to its output track
for k, kind in enumerate(rows[0]):
    if kind == "D":
        continue
    drain = k * pitch + finger_l + 0.53
    box("Metal2", drain - 0.25, drain_y[bottom], drain + 0.25, drain_y[top])
    via(drain, track_y[kind], "Metal2", "Metal3")
for kind, y in track_y.items():
    first = min(k for k, value in enumerate(rows[0]) if value == kind) * pitch + finger_l + 0.53
    box("Metal3", first - 0.25, y - 0.3, cell_right, y + 0.3)
    drawing.label("Metal3", f"IOUT{kind}", cell_right - 0.3, y)

# Draw both gate lines and the lead that joins them
gates_lane = lane_y[filter_nets["gates"]]
for y0 in row_y:
    box("Metal2", gates_x - 0.25, gate_y[y0] - 0.25, max(gate_pads[y0]) + 0.25, gate_y[y0] + 0.25)
box("Metal2", gates_x - 0.25, gates_lane, gates_x + 0.25, gate_y[top] + 0.25)

# Ring the rows with well ties on VDD
drawing.tap_ring(ring_left, ring_right, ring_bottom, ring_top, ring_width)
drawing.label("Metal1", "VDD", ring_left + 0.5, ring_top + 0.5)

# Cover the ring with one NWell and the rows with one ThickGateOx box
# The ring's ties stay outside the ThickGateOx, which keeps their NWell enclosure at 0.24 um.
box("NWell", ring_left - 0.24, ring_bottom - ring_width - 0.24,
    ring_right + ring_width + 0.24, ring_top + ring_width + 0.24)
box("ThickGateOx", -0.62, bottom - 0.62, row_right + 0.62, top + finger_w + 0.62)

# Place Rf's segments in series
for x in segment_x.values():
    drawing.place(segment, x, bottom)
box("Metal1", segment_x["xrf1"] + 0.02, bottom + segment_l + 0.13,
    segment_x["xrf2"] + 0.98, bottom + segment_l + 0.43)

# Place the capacitors, each with a Metal5 tie of its bottom plate to the ring
for cell, size_um, x in ((drawing.pcell("cmim", w=f"{cg_size}u", l=f"{cg_size}u"), cg_size, cg_x),
                         (drawing.pcell("cmim", w=f"{cf_size}u", l=f"{cf_size}u"), cf_size, cf_x)):
    drawing.place(cell, x, cap_top - size_um)
    for tie_x in (x + 3.0, x + size_um - 3.0):
        box("Metal1", tie_x - 0.25, ring_bottom - ring_width / 2, tie_x + 0.25, cap_top + 0.5)
        via(tie_x, cap_top + 0.5, "Metal1", "Metal5")
        box("Metal5", tie_x - 0.5, cap_top, tie_x + 0.5, cap_top + 0.75)


# Reach a capacitor's top plate from a lane through a stack and a TopMetal1 strap
def top_plate(x, net):
    y = lane_y[net]
    via(x, y, lane_layer[net], "Metal5")
    box("Metal5", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    box("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    box("TopMetal1", x - 0.82, y + 0.82, x + 0.82, cap_top - 2.0)


# Drop the filter's leads to their lanes
members = []
for name, net in (("xrf1", "VG"), ("xrf2", filter_nets["gates"])):
    x = segment_x[name] + segment_w / 2
    via(x, bottom - 0.28, "Metal1", "Metal2")
    box("Metal2", x - 0.25, lane_y[net], x + 0.25, bottom - 0.28)
    via(x, lane_y[net], "Metal2", lane_layer[net])
    members.append((net, x))
via(gates_x, gates_lane, "Metal2", lane_layer[filter_nets["gates"]])
members.append((filter_nets["gates"], gates_x))
for x, net in ((cg_x + cg_size / 2, "VG"), (cf_x + cf_size / 2, filter_nets["cf"])):
    top_plate(x, net)
    members.append((net, x))

# Run each lane under its members, VG on out to the cell's left edge
for net, y in lane_y.items():
    xs = [x for member, x in members if member == net] + ([cell_left + 0.25] if net == "VG" else [])
    if xs:
        box(lane_layer[net], min(xs) - 0.25, y - 0.25, max(xs) + 0.25, y + 0.25)
drawing.label("Metal4", "VG", cell_left + 0.3, lane_y["VG"])

drawing.write(gds_path)
