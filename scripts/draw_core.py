# Draw the Banba core

import os
import sys

import pya


def fail(message):
    print(f"draw_core: {message}", file=sys.stderr)
    sys.exit(1)


# Read the unit counts shared with gen_core.tcl
units_path = globals().get("units", "scripts/sbg_core.units")
gds_path = globals().get("out", "build/gds/sbg_core.gds")
units = {}
try:
    with open(units_path) as handle:
        for line in handle:
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            fields = text.split()
            if len(fields) != 2:
                fail(f"unreadable line in {units_path}: {line.rstrip()}")
            units[fields[0]] = fields[1]
except OSError as error:
    fail(f"cannot read {units_path}: {error}")
for key in ("rb_segments", "ra_segments", "res_dummies", "segment_w", "segment_l",
            "qa_units", "qb_units", "npn_dummies"):
    if key not in units:
        fail(f"{units_path} has no {key}")
rb = int(units["rb_segments"])
ra = int(units["ra_segments"])
res_dummies = int(units["res_dummies"])
segment_w = float(units["segment_w"].rstrip("u"))
segment_l = float(units["segment_l"].rstrip("u"))

print(f"draw_core: {rb} segments for each Rb, {ra} for Ra, writing {gds_path}")

# npn placement map, 8 rows of 9 active units inside a ring of dummies
# QA sits at the corners of two rectangles about the array centre, so it shares
# QB's centroid in both axes and sees a linear gradient as QB does.
active_columns, active_rows = 9, 8
qa_sites = {(1, 1), (7, 1), (1, 6), (7, 6), (3, 3), (5, 3), (3, 4), (5, 4)}
columns, rows = active_columns + 2, active_rows + 2
npn_map = {}
for i in range(columns):
    for j in range(rows):
        if i in (0, columns - 1) or j in (0, rows - 1):
            npn_map[i, j] = "D"
        else:
            npn_map[i, j] = "A" if (i - 1, j - 1) in qa_sites else "B"

# Resistor row, ABBA groups so that each chain's straps nest in Metal1
half = ("ABBA" * rb)[:rb]
row_map = ("D" * (res_dummies // 2) + half + "R" * ra + half[::-1]
           + "D" * (res_dummies - res_dummies // 2))

# npn units abut at the PCell's outline, which keeps their collectors apart
# A 2 um segment pitch leaves 0.6 um between SalBlock edges and 1.04 um between strap legs.
pitch_x, pitch_y = 6.70, 7.11
segment_pitch = 2.0


def npn_centre(i, j):
    return i * pitch_x, j * pitch_y


# Check the placement map before anything is drawn
counts = {kind: list(npn_map.values()).count(kind) for kind in "ABD"}
expected = {"A": int(units["qa_units"]), "B": int(units["qb_units"]),
            "D": int(units["npn_dummies"])}
for kind, name in (("A", "QA"), ("B", "QB"), ("D", "npn dummy")):
    if counts[kind] != expected[kind]:
        fail(f"placement map has {counts[kind]} {name} units, the netlist has {expected[kind]}")


def centroid(kind):
    sites = [npn_centre(i, j) for (i, j), value in npn_map.items() if value == kind]
    return (sum(x for x, _ in sites) / len(sites), sum(y for _, y in sites) / len(sites))


qa_centroid, qb_centroid = centroid("A"), centroid("B")
if abs(qa_centroid[0] - qb_centroid[0]) > 1e-6 or abs(qa_centroid[1] - qb_centroid[1]) > 1e-6:
    fail("QA centroid (%.3f, %.3f) um differs from QB centroid (%.3f, %.3f) um"
         % (qa_centroid + qb_centroid))
for kind, count, name in (("A", rb, "RbA"), ("B", rb, "RbB"), ("R", ra, "Ra"),
                          ("D", res_dummies, "resistor dummy")):
    if row_map.count(kind) != count:
        fail(f"resistor row has {row_map.count(kind)} {name} segments, the netlist has {count}")
if rb % 2 or ra % 2:
    fail("each chain needs an even segment count, so that both its ends face the array")
print("draw_core: placement map checked, QA %d, QB %d, dummies %d, centroids at (%.2f, %.2f) um"
      % (counts["A"], counts["B"], counts["D"], qa_centroid[0], qa_centroid[1]))

# Layout and layers
layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("sbg_core")
layer = {name: layout.layer(number, datatype) for name, (number, datatype) in {
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0),
    "Metal1.text": (8, 25), "Metal2.text": (10, 25)}.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def box(name, x1, y1, x2, y2):
    x1, y1, x2, y2 = (snap(value) for value in (x1, y1, x2, y2))
    top.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))


metals = ["Metal1", "Metal2", "Metal3", "Metal4"]
vias = ["Via1", "Via2", "Via3"]


def via(x, y, bottom, upper):
    """Stack of single 0.19 um vias with 0.5 um landing pads from one metal to another."""
    first, last = metals.index(bottom), metals.index(upper)
    for level in range(first, last + 1):
        box(metals[level], x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    for level in range(first, last):
        box(vias[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def label(name, text, x, y):
    top.shapes(layer[name]).insert(pya.DText(text, pya.DTrans(pya.DVector(x, y))))


# Place the npn array
npn_unit = layout.create_cell("npn13G2", "SG13_dev", {"Nx": 1})
for (i, j), kind in sorted(npn_map.items()):
    x, y = npn_centre(i, j)
    place(npn_unit, x, y)

    # Join collector and base on both sides of the emitter, diode connection
    box("Metal1", x + 0.6, y - 1.26, x + 0.925, y + 1.25)
    box("Metal1", x - 0.925, y - 1.26, x - 0.6, y + 1.25)

    # Take VA and VC up on a tab above the collector, clear of the emitter's Metal2
    if kind == "D":
        box("Metal1", x - 0.25, y + 1.25, x + 0.25, y + 1.75)
        via(x, y + 1.5, "Metal1", "Metal2")
        box("Metal2", x - 0.25, y + 0.7, x + 0.25, y + 1.75)
    else:
        tab = x - 0.6 if kind == "A" else x + 0.6
        box("Metal1", tab - 0.25, y + 1.25, tab + 0.25, y + 1.75)
        via(tab, y + 1.5, "Metal1", "Metal3")

# Resistor row above the array, with its Metal1 straps and the buses under it
row_base = 75.0
row_x0 = (columns - 1) * pitch_x / 2 - len(row_map) * segment_pitch / 2 + (segment_pitch - segment_w) / 2
bus_va = (row_base - 6.1, row_base - 5.3)
bus_vc = (row_base - 4.6, row_base - 3.8)
bus_low = (row_base - 3.1, row_base - 2.5)
spine_left, spine_right = -6.0, (columns - 1) * pitch_x + 5.0
ring_bottom, ring_top = -6.0, row_base + segment_l + 3.5

# Tie every emitter row to the VSS spines in Metal2
for j in range(rows):
    _, y = npn_centre(0, j)
    box("Metal2", spine_left, y - 0.785, spine_right + 1.0, y + 0.77)

# Run VA and VC in Metal3 columns up to their Metal4 buses
va_lines, vc_lines = [], []
for i in range(1, columns - 1):
    x, _ = npn_centre(i, 0)
    for kind, offset, bus, lines in (("A", -0.6, bus_va, va_lines), ("B", 0.6, bus_vc, vc_lines)):
        members = [j for j in range(rows) if npn_map[i, j] == kind]
        if not members:
            continue
        _, lowest = npn_centre(i, min(members))
        line = x + offset
        box("Metal3", line - 0.35, lowest + 1.15, line + 0.35, bus[1])
        via(line, (bus[0] + bus[1]) / 2, "Metal3", "Metal4")
        lines.append(line)

# Place the resistor segments
segment = layout.create_cell("rppd", "SG13_dev", {"w": units["segment_w"], "l": units["segment_l"]})
segment_x = [row_x0 + k * segment_pitch for k in range(len(row_map))]
for x in segment_x:
    place(segment, x, row_base)
terminal_bottom = (row_base - 0.43, row_base - 0.13)
terminal_top = (row_base + segment_l + 0.13, row_base + segment_l + 0.43)


def terminal_centre(k, end):
    y = terminal_bottom if end == "bottom" else terminal_top
    return segment_x[k] + segment_w / 2, (y[0] + y[1]) / 2


# Chain each resistor from segment to segment at alternating ends
# A strap that spans others sits one level further out than the deepest inside it.
# ABBA keeps the spans nested; any crossing would short two chains in Metal1.
straps = {"top": [], "bottom": []}
chain_ends = {}
for kind in "ABR":
    sites = [k for k, value in enumerate(row_map) if value == kind]
    for n in range(len(sites) - 1):
        end = "top" if n % 2 == 0 else "bottom"
        straps[end].append((sites[n], sites[n + 1]))
    chain_ends[kind] = (sites[0], sites[-1])
for end, spans in straps.items():
    for a, b in spans:
        for c, d in spans:
            if a < c < b < d:
                fail(f"resistor straps {a}-{b} and {c}-{d} cross at the {end} of the row")
    depth = {}
    for a, b in sorted(spans, key=lambda span: span[1] - span[0]):
        inner = [depth[c, d] for c, d in depth if a < c and d < b]
        depth[a, b] = 1 + max(inner) if inner else (0 if b - a == 1 else 1)
    terminal = terminal_bottom if end == "bottom" else terminal_top
    sign = -1 if end == "bottom" else 1
    edge = terminal[0] if end == "bottom" else terminal[1]
    for (a, b), level in depth.items():
        left, right = segment_x[a] + 0.02, segment_x[b] + segment_w - 0.02
        if level == 0:
            box("Metal1", left, terminal[0], right, terminal[1])
            continue
        near = edge + sign * (0.42 + 0.8 * (level - 1))
        far = near + sign * 0.4
        box("Metal1", left, near, right, far)
        box("Metal1", left, edge, segment_x[a] + segment_w - 0.02, near)
        box("Metal1", segment_x[b] + 0.02, edge, right, near)

# Connect the chain ends
# RbA runs from VA to VSS, RbB from VSS to VB, Ra from VB to VC.
va_end, rba_vss = chain_ends["A"]
rbb_vss, vb_end = chain_ends["B"]
ra_vb, ra_vc = chain_ends["R"]
vss_ends = [rba_vss, rbb_vss] + [k for k, value in enumerate(row_map) if value == "D"]

va_drop, y = terminal_centre(va_end, "bottom")
via(va_drop, y, "Metal1", "Metal4")
box("Metal4", va_drop - 0.3, y, va_drop + 0.3, bus_va[0])
va_lines.append(va_drop)
label("Metal1.text", "VA", va_drop, y)

x, y = terminal_centre(ra_vc, "bottom")
via(x, y, "Metal1", "Metal4")
box("Metal4", x - 0.3, y, x + 0.3, bus_vc[0])
vc_lines.append(x)

vb_x = []
for k in (ra_vb, vb_end):
    x, y = terminal_centre(k, "bottom")
    via(x, y, "Metal1", "Metal3")
    box("Metal3", x - 0.3, y, x + 0.3, bus_low[0])
    vb_x.append(x)
box("Metal3", min(vb_x) - 0.3, bus_low[0], max(vb_x) + 0.3, bus_low[1])
label("Metal1.text", "VB", *terminal_centre(ra_vb, "bottom"))

for k in vss_ends:
    x, y = terminal_centre(k, "bottom")
    via(x, y, "Metal1", "Metal2")
    box("Metal2", x - 0.3, y, x + 0.3, bus_low[0])
for k in (0, len(row_map) - 1):
    x, y = terminal_centre(k, "top")
    via(x, y, "Metal1", "Metal2")
    spine = spine_left if k == 0 else spine_right + 1.0
    box("Metal2", spine, y - 0.3, x, y + 0.3)
box("Metal2", spine_left, bus_low[0], spine_right + 1.0, bus_low[1])

# Draw the VA and VC buses
# VC is the upper bus, so the VA end of RbA must lie outside its span.
if min(vc_lines) - 1.0 < va_drop < max(vc_lines) + 1.0:
    fail("the VA drop from RbA would cross the VC bus")
box("Metal4", min(va_lines) - 0.35, bus_va[0], max(va_lines) + 0.35, bus_va[1])
box("Metal4", min(vc_lines) - 0.35, bus_vc[0], max(vc_lines) + 0.35, bus_vc[1])

# Ring the core with substrate ties on VSS, Metal2 over the ptap strips
ring_width = 1.0
ring_length_x = spine_right + 1.0 - spine_left
ring_length_y = ring_top - ring_bottom - 2 * (ring_width + 0.4)
strip_x = layout.create_cell("ptap1", "SG13_dev", {"w": f"{ring_length_x:.2f}u", "l": f"{ring_width}u"})
strip_y = layout.create_cell("ptap1", "SG13_dev", {"w": f"{ring_width}u", "l": f"{ring_length_y:.2f}u"})
place(strip_x, spine_left, ring_bottom)
place(strip_x, spine_left, ring_top - ring_width)
place(strip_y, spine_left, ring_bottom + ring_width + 0.4)
place(strip_y, spine_right, ring_bottom + ring_width + 0.4)
box("Metal2", spine_left, ring_bottom, spine_right + 1.0, ring_bottom + ring_width)
box("Metal2", spine_left, ring_top - ring_width, spine_right + 1.0, ring_top)
box("Metal2", spine_left, ring_bottom, spine_left + ring_width, ring_top)
box("Metal2", spine_right, ring_bottom, spine_right + ring_width, ring_top)
steps_x = int(ring_length_x // 4)
for n in range(steps_x + 1):
    x = spine_left + 0.5 + n * (ring_length_x - 1.0) / steps_x
    for y in (ring_bottom + 0.5, ring_top - 0.5):
        box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
steps_y = int(ring_length_y // 4)
for n in range(steps_y + 1):
    y = ring_bottom + ring_width + 0.4 + 0.5 + n * (ring_length_y - 1.0) / steps_y
    for x in (spine_left + 0.5, spine_right + 0.5):
        box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
label("Metal2.text", "VSS", spine_left + 0.5, ring_bottom + 0.5)

# Write the GDS
os.makedirs(os.path.dirname(gds_path) or ".", exist_ok=True)
layout.write(gds_path)
bbox = top.dbbox()
print("draw_core: wrote %s, %.2f by %.2f um" % (gds_path, bbox.width(), bbox.height()))
