# Draw the branch mirror of either block

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sbg_draw import Drawing, fail  # noqa: E402

cell_name = globals().get("cell", "sbg_mirror")
gds_path = globals().get("out", f"build/gds/{cell_name}.gds")

# Finger rows, one 8/2 um finger a letter
# MA and MB share the centroid of the row and MC sits on it. The variant's units are eight
# fingers and MC four, in a row that reads the same from both ends.
variants = {
    "sbg_mirror": {
        "device": "pmos", "row": "DABCBAD", "tail": "IBN",
        "counts": {"A": 2, "B": 2, "C": 1, "D": 2},
    },
    "sbg_mirror_hv": {
        "device": "pmosHV", "row": "D" + "ABCABABCAB" + "BACBABACBA" + "D", "tail": "TAIL",
        "counts": {"A": 8, "B": 8, "C": 4, "D": 2},
    },
}
if cell_name not in variants:
    fail("draw_mirror", f"no table for the cell {cell_name}")
variant = variants[cell_name]
row_map = variant["row"]
drains = {"A": "VA", "B": "VB", "C": variant["tail"]}
finger_w, finger_l = 8.0, 2.0
pitch = 3.6
activ_w = finger_l + 0.68


def finger_centre(k):
    return k * pitch + activ_w / 2


# Check the placement map before anything is drawn
expected = variant["counts"]
for kind, count in expected.items():
    if row_map.count(kind) != count:
        fail("draw_mirror", f"row {row_map} has {row_map.count(kind)} fingers of {kind}, "
             f"the schematic has {count}")
if len(row_map) != sum(expected.values()):
    fail("draw_mirror", f"row {row_map} holds a finger that is none of A, B, C or D")
if row_map[0] != "D" or row_map[-1] != "D":
    fail("draw_mirror", f"row {row_map} does not end in a dummy on each side")
centroids = {}
for kind in "ABC":
    sites = [finger_centre(k) for k, value in enumerate(row_map) if value == kind]
    centroids[kind] = sum(sites) / len(sites)
for kind in "BC":
    if abs(centroids[kind] - centroids["A"]) > 1e-6:
        fail("draw_mirror", "centroid of %s at %.3f um differs from the centroid of A at %.3f um"
             % (kind, centroids[kind], centroids["A"]))
print("draw_mirror: placement map %s of %s checked, centroids of A, B and C at %.2f um"
      % (row_map, cell_name, centroids["A"]))

drawing = Drawing(cell_name)
box, via = drawing.box, drawing.via
finger = drawing.pcell(variant["device"], w=f"{finger_w}u", l=f"{finger_l}u", ng=1)

# Lay out the ring, the drain tracks and the capacitor around the row
row_left, row_right = 0.0, (len(row_map) - 1) * pitch + activ_w
ring_left, ring_right = row_left - 1.9, row_right + 0.9
ring_bottom, ring_top = -2.4, finger_w + 2.0
gate_y = finger_w + 0.6
vdd_y = ring_top + 0.5
track_y = {variant["tail"]: ring_bottom - 1.0, "VB": ring_bottom - 2.2, "VA": ring_bottom - 3.4}
mim_size = 25.8
mim_x, mim_y = ring_right + 1.0 + 4.6, ring_bottom + 0.6
stack_x = mim_x - 0.6 - 1.5

# Place the fingers and wire each one
gate_pads = []
for k, kind in enumerate(row_map):
    x = k * pitch
    drawing.place(finger, x, 0)
    source, drain = x + 0.15, x + finger_l + 0.53
    pad_x, pad_y = drawing.gate_contact(x + 0.34, x + finger_l + 0.34, finger_w)

    # Take the source up to the VDD side of the ring
    box("Metal1", source - 0.08, finger_w, source + 0.08, vdd_y)
    if kind == "D":
        box("Metal1", drain - 0.08, finger_w, drain + 0.08, vdd_y)
        box("Metal1", pad_x - 0.2, pad_y, pad_x + 0.2, vdd_y)
        continue

    # Drop the drain to its Metal3 track
    box("Metal1", drain - 0.08, -0.85, drain + 0.08, 0)
    via(drain, -0.85, "Metal1", "Metal2")
    track = track_y[drains[kind]]
    box("Metal2", drain - 0.25, track, drain + 0.25, -0.85)
    via(drain, track, "Metal2", "Metal3")

    # Lift the gate to the VG line
    via(pad_x, gate_y, "Metal1", "Metal2")
    gate_pads.append(pad_x)

# Run the VG line out to the capacitor
box("Metal2", min(gate_pads) - 0.25, gate_y - 0.25, stack_x + 0.25, gate_y + 0.25)
drawing.label("Metal2", "VG", min(gate_pads), gate_y)

# Draw the drain tracks
for net, y in track_y.items():
    xs = [k * pitch + finger_l + 0.53 for k, kind in enumerate(row_map) if drains.get(kind) == net]
    box("Metal3", ring_left, y - 0.3, max(xs) + 0.25, y + 0.3)
    drawing.label("Metal3", net, ring_left + 0.3, y)

# Ring the row with well ties on VDD
ring_width = 1.0
drawing.tap_ring(ring_left, ring_right, ring_bottom, ring_top, ring_width)
box("NWell", ring_left - 0.24, ring_bottom - ring_width - 0.24,
    ring_right + ring_width + 0.24, ring_top + ring_width + 0.24)
drawing.label("Metal1", "VDD", ring_left + 0.5, ring_top + 0.5)

# Cover the thick-oxide row with one marker, because the fingers' own markers leave gaps
if variant["device"] == "pmosHV":
    box("ThickGateOx", row_left - 0.62, -0.62, row_right + 0.62, finger_w + 0.62)

# Place the compensation capacitor, top plate on VG
cap = drawing.pcell("cmim", w=f"{mim_size}u", l=f"{mim_size}u")
drawing.place(cap, mim_x, mim_y)
via(stack_x, gate_y, "Metal2", "Metal5")
box("Metal5", stack_x - 0.5, gate_y - 0.5, stack_x + 0.5, gate_y + 0.5)
box("TopVia1", stack_x - 0.21, gate_y - 0.21, stack_x + 0.21, gate_y + 0.21)
box("TopMetal1", stack_x - 0.82, gate_y - 0.82, mim_x + 1.5, gate_y + 0.82)

# Tie the bottom plate to the ring
tie_y = ring_bottom + 1.0
box("Metal1", ring_right + 0.5, tie_y - 0.25, stack_x + 0.25, tie_y + 0.25)
via(stack_x, tie_y, "Metal1", "Metal5")
box("Metal5", stack_x - 0.25, tie_y - 0.5, mim_x, tie_y + 0.5)

drawing.write(gds_path)
