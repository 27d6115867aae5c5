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
segment_w, segment_l = 1.0, 20.0
segment = drawing.pcell("rppd", w=f"{segment_w}u", l=f"{segment_l}u")

# Lay out the ring and the output tracks around the row
row_left, row_right = 0.0, (len(row_map) - 1) * pitch + activ_w
ring_left, ring_right = row_left - 1.9, row_right + 0.9
ring_bottom, ring_top = -2.4, finger_w + 2.0
gate_y = finger_w + 0.6
vdd_y = ring_top + 0.5
track_y = {kind: ring_bottom - 1.0 - 1.2 * n for n, kind in enumerate(outputs)}

# Lay out Rf above the ring and Cf on the right
# The segments share the ring's NWell, which is their body on VDD. They run from VG at the
# top down to VGO next to the gate line, 2 um apart to keep their SalBlocks 0.6 um apart.
ring_width = 1.0
segment_x = row_left + 0.6
segment_y = {"xrf1": ring_top + 6.0, "xrf2": ring_top + 4.0, "xrf3": ring_top + 2.0}
left_end, right_end = segment_x - 0.28, segment_x + segment_l + 0.28
well_top = segment_y["xrf1"] + 1.0
band_centre = (track_y[outputs[-1]] - 0.3 + well_top) / 2
cf_size = 21.6
cf_stack_x = ring_right + ring_width + 1.4
cf_x, cf_y = cf_stack_x + 2.1, band_centre - cf_size / 2
tie_y = ring_bottom + 1.0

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

    # Lift the gate to the VGO line
    via(pad_x, gate_y, "Metal1", "Metal2")
    gate_pads.append(pad_x)

# Draw the VGO line out to Cf and the output tracks
box("Metal2", min(gate_pads) - 0.25, gate_y - 0.25, cf_stack_x + 0.25, gate_y + 0.25)
for kind, y in track_y.items():
    box("Metal3", ring_left, y - 0.3, ring_right + 1.0, y + 0.3)
    drawing.label("Metal3", f"IOUT{kind}", ring_right + 0.7, y)

# Ring the row with well ties on VDD
# The NWell runs on over Rf.
drawing.tap_ring(ring_left, ring_right, ring_bottom, ring_top, ring_width)
box("NWell", ring_left - 0.24, ring_bottom - ring_width - 0.24,
    ring_right + ring_width + 0.24, well_top)
drawing.label("Metal1", "VDD", ring_left + 0.5, ring_top + 0.5)

# Place Rf's segments in series
for y in segment_y.values():
    drawing.place(segment, segment_x, y + segment_w / 2, rotation=270)
box("Metal1", right_end - 0.15, segment_y["xrf2"], right_end + 0.15, segment_y["xrf1"])
box("Metal1", left_end - 0.15, segment_y["xrf3"], left_end + 0.15, segment_y["xrf2"])

# Drop Rf's VGO end to the gate line
vgo_x, vgo_y = right_end + 0.4, segment_y["xrf3"]
box("Metal1", right_end - 0.15, vgo_y - 0.25, vgo_x, vgo_y + 0.25)
via(vgo_x, vgo_y, "Metal1", "Metal2")
box("Metal2", vgo_x - 0.25, gate_y, vgo_x + 0.25, vgo_y)

# Run VG from Rf out to the cell's left edge
vg_y = segment_y["xrf1"]
box("Metal1", ring_left, vg_y - 0.25, left_end, vg_y + 0.25)
drawing.label("Metal1", "VG", ring_left + 0.3, vg_y)


# Reach a capacitor's top plate through a stack beside it
def top_plate_strap(stack_x, y, plate_x):
    box("Metal5", stack_x - 0.5, y - 0.5, stack_x + 0.5, y + 0.5)
    box("TopVia1", stack_x - 0.21, y - 0.21, stack_x + 0.21, y + 0.21)
    box("TopMetal1", min(stack_x - 0.82, plate_x), y - 0.82, max(stack_x + 0.82, plate_x), y + 0.82)


# Tie a capacitor's bottom plate to the ring
def bottom_plate_tie(stack_x, ring_x, plate_x):
    box("Metal1", ring_x, tie_y - 0.25, stack_x, tie_y + 0.25)
    via(stack_x, tie_y, "Metal1", "Metal5")
    box("Metal5", stack_x, tie_y - 0.5, plate_x, tie_y + 0.5)


# Place Cf on the right, top plate on VGO
cf = drawing.pcell("cmim", w=f"{cf_size}u", l=f"{cf_size}u")
drawing.place(cf, cf_x, cf_y)
via(cf_stack_x, gate_y, "Metal2", "Metal5")
top_plate_strap(cf_stack_x, gate_y, cf_x + 1.5)
bottom_plate_tie(cf_stack_x, ring_right + 0.5, cf_x)

# Check Rf's segments against the schematic before writing
schematic_path = globals().get("schematic", "circuits/sbg_outbank.spice")
try:
    with open(schematic_path) as schematic:
        listed = [line.split() for line in schematic if line.lower().startswith("xrf")]
except OSError as error:
    fail("draw_outbank", f"cannot read {schematic_path}: {error}")
drawn = sum(1 for item in drawing.top.each_inst() if item.cell_index == segment.cell_index())
if drawn != len(listed):
    fail("draw_outbank", f"Rf is drawn in {drawn} segments, the schematic has {len(listed)}")
for fields in listed:
    if fields[4:7] != ["rppd", f"w={segment_w:g}u", f"l={segment_l:g}u"]:
        fail("draw_outbank", f"{fields[0]} is drawn as rppd w={segment_w:g}u l={segment_l:g}u, "
             f"the schematic has {' '.join(fields[4:])}")
print("draw_outbank: Rf drawn as %d segments of %g by %g um" % (drawn, segment_w, segment_l))

drawing.write(gds_path)
