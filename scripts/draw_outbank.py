# Draw the output bank

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sbg_draw import Drawing, fail  # noqa: E402

gds_path = globals().get("out", "build/gds/sbg_outbank.gds")

# Finger row, two fingers of each output mirrored about the centre
row_map = "D01233210D"
outputs = "0123"
finger_w, finger_l = 7.55, 2.0
pitch = 3.6
activ_w = finger_l + 0.68


def finger_centre(k):
    return k * pitch + activ_w / 2


# Check the placement map before anything is drawn
for kind in outputs:
    if row_map.count(kind) != 2:
        fail("draw_outbank", f"row {row_map} has {row_map.count(kind)} fingers of IOUT{kind}, "
             "the schematic has 2")
if row_map.count("D") != 2 or row_map[0] != "D" or row_map[-1] != "D":
    fail("draw_outbank", f"row {row_map} does not hold exactly one dummy at each end")
if len(row_map) != 2 * len(outputs) + 2:
    fail("draw_outbank", f"row {row_map} holds a finger that is no output and no dummy")
row_centre = (finger_centre(0) + finger_centre(len(row_map) - 1)) / 2
for kind in outputs:
    sites = [finger_centre(k) for k, value in enumerate(row_map) if value == kind]
    centroid = sum(sites) / len(sites)
    if abs(centroid - row_centre) > 1e-6:
        fail("draw_outbank", "centroid of IOUT%s at %.3f um is off the row's centre at %.3f um"
             % (kind, centroid, row_centre))
print("draw_outbank: placement map %s checked, every output centred at %.2f um"
      % (row_map, row_centre))

drawing = Drawing("sbg_outbank")
box, via = drawing.box, drawing.via
finger = drawing.pcell("pmos", w=f"{finger_w}u", l=f"{finger_l}u", ng=1)

# Lay out the ring and the output tracks around the row
row_left, row_right = 0.0, (len(row_map) - 1) * pitch + activ_w
ring_left, ring_right = row_left - 1.9, row_right + 0.9
ring_bottom, ring_top = -2.4, finger_w + 2.0
gate_y = finger_w + 0.6
vdd_y = ring_top + 0.5
track_y = {kind: ring_bottom - 1.0 - 1.2 * n for n, kind in enumerate(outputs)}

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

    # Drop the drain to its output track
    box("Metal1", drain - 0.08, -0.85, drain + 0.08, 0)
    via(drain, -0.85, "Metal1", "Metal2")
    track = track_y[kind]
    box("Metal2", drain - 0.25, track, drain + 0.25, -0.85)
    via(drain, track, "Metal2", "Metal3")

    # Lift the gate to the VG line
    via(pad_x, gate_y, "Metal1", "Metal2")
    gate_pads.append(pad_x)

# Draw the VG line and the output tracks
box("Metal2", ring_left, gate_y - 0.25, max(gate_pads) + 0.25, gate_y + 0.25)
drawing.label("Metal2", "VG", ring_left + 0.3, gate_y)
for kind, y in track_y.items():
    box("Metal3", ring_left, y - 0.3, ring_right + 1.0, y + 0.3)
    drawing.label("Metal3", f"IOUT{kind}", ring_right + 0.7, y)

# Ring the row with well ties on VDD
# The side strips stop 0.4 um short of the top and bottom strips, and Metal1 joins the corners.
ring_width = 1.0
across = ring_right + ring_width - ring_left
along = ring_top - ring_bottom - 0.8
strip_x = drawing.pcell("ntap1", w=f"{across:.2f}u", l=f"{ring_width}u")
strip_y = drawing.pcell("ntap1", w=f"{ring_width}u", l=f"{along:.2f}u")
drawing.place(strip_x, ring_left, ring_bottom - ring_width)
drawing.place(strip_x, ring_left, ring_top)
drawing.place(strip_y, ring_left, ring_bottom + 0.4)
drawing.place(strip_y, ring_right, ring_bottom + 0.4)
for x in (ring_left, ring_right):
    box("Metal1", x + 0.08, ring_bottom - ring_width + 0.11, x + ring_width - 0.08,
        ring_top + ring_width - 0.11)
for y in (ring_bottom - ring_width, ring_top):
    box("Metal1", ring_left + 0.11, y + 0.08, ring_right + ring_width - 0.11, y + ring_width - 0.08)
box("NWell", ring_left - 0.24, ring_bottom - ring_width - 0.24,
    ring_right + ring_width + 0.24, ring_top + ring_width + 0.24)
drawing.label("Metal1", "VDD", ring_left + 0.5, ring_top + 0.5)

drawing.write(gds_path)
