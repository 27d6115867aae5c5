# Draw the thick-oxide start-up cell

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sbg_draw import Drawing, fail as drawing_fail, order_channel, read_devices, snap  # noqa: E402

SCRIPT = "draw_startup_hv"
gds_path = globals().get("out", "build/gds/sbg_startup_hv.gds")
schematic_path = globals().get("schematic", "circuits/sbg_startup_hv.spice")
mirror_path = globals().get("mirror", "circuits/sbg_mirror_hv.spice")


def fail(message):
    drawing_fail(SCRIPT, message)


print(f"{SCRIPT}: reading {schematic_path} and {mirror_path}, writing {gds_path}")


def mos(name, w, l, gates=1, flip=False):
    """One PCell of a device: finger width, length, gates in the PCell, drain on the left unless flipped."""
    return {"name": name, "w": w, "l": l, "gates": gates, "flip": flip}


def tap(net):
    return {"tap": "ntap1" if net != "VSS" else "ptap1", "net": net}


# MOS rows, left to right
# The band row sits in the kick's NWell under the first channel. The N row faces that channel
# and the P row the second one; they stand back to back, each contacting its gates on the
# far side. Terminals come from the schematic, the drawn sizes from here.
band_row = [mos("xvu", 0.15, 40.0), mos("xkg", 0.15, 60.0)]
n_row = [
    tap("VDD"), mos("xinv1p", 2.0, 0.4), mos("xinv2p", 1.0, 0.4), mos("xpug", 8.0, 0.4),
    mos("xvd", 8.0, 0.5, gates=4), mos("xvip", 0.5, 1.0),
    tap("VSS"), mos("xgr", 0.5, 0.45), mos("xkick", 1.0, 0.45), mos("xpre", 2.0, 0.45),
    mos("xken", 2.0, 0.45), tap("VSS"), mos("xinv1n", 1.0, 0.45), mos("xinv2n", 0.5, 0.45),
    mos("xvin", 2.0, 0.45), mos("xvr", 0.5, 0.45), mos("xvp", 0.15, 40.0), tap("VSS"),
]
# The pair is ABBA with a dummy at each end, in a well of its own on ctail. Every P+ Activ
# keeps an ntap of its well within 20 um (LU.a), so the pair has one at each end.
comparator_pair = [mos("xcid1", 8.0, 4.0), mos("xci1", 8.0, 4.0), mos("xci2", 8.0, 4.0),
                   mos("xci2", 8.0, 4.0), mos("xci1", 8.0, 4.0), mos("xcid2", 8.0, 4.0)]
# The P row's short NMOS stand over the N row's tall PMOS, so the rows nest. The second stage
# sits beside them, over the kick switch, to keep kick_g short. The copy's fingers are as wide
# as MA's, whose width sets the copy's current against MA's.
p_row = [tap("VSS"), mos("xrst", 0.5, 0.45), mos("xkeep", 0.15, 8.5, flip=True), mos("xgn", 0.3, 3.0),
         mos("xgs", 4.0, 0.4), mos("xgp", 8.0, 2.0), tap("VDD"), tap("ctail")] + comparator_pair + [
    tap("ctail"), tap("VDD"), mos("xct", 10.0, 2.0, gates=2), mos("xms", 8.0, 2.0, gates=4),
]

# Load column, bottom to top, each 1u/20u finger lying along the row
# Each load is drawn as two 1u fingers of its 2u, so that the column is ABBA.
load_column = ["xcld1", "xcl1", "xcl2", "xcl2", "xcl1", "xcld2"]
load_w, load_l = 1.0, 20.0

# Resistor rows as (instance, l) in row order
# The replica runs from srep at its left, next to the load column, to VSS at its right. The
# tap's halves hang from the top of the row and meet at their lower ends, so the chain's
# straps alternate between the full segments' tops and bottoms around them.
replica_row = ([("xrrd1", 26.2)] + [("xrr%d" % n, 26.2) for n in range(1, 6)]
               + [("xrr6a", 13.1), ("xrr6b", 13.1)] + [("xrr%d" % n, 26.2) for n in range(7, 33)]
               + [("xrrd2", 26.2)])
# The kick's long segments lie across the cell, bottom up, and the short ones in an island
# beside the MOS rows, from pre_tap at its bottom to VG at its top.
kick_long = ["xrk%d" % n for n in range(9, 17)]
kick_short = ["xrk%d" % n for n in range(8, 0, -1)]

# Read the schematics' devices
devices = read_devices(SCRIPT, schematic_path)
mirror = read_devices(SCRIPT, mirror_path)
if "xma" not in mirror:
    fail(f"{mirror_path} has no xma")
ma_finger = mirror["xma"]["w"] / mirror["xma"]["ng"]

# Check the MOS fingers against the schematic
mos_items = [item for row in (band_row, n_row, p_row) for item in row if "name" in item]
mos_items += [mos(name, load_w, load_l) for name in load_column]
drawn = {}
for item in mos_items:
    name = item["name"]
    if name not in devices:
        fail(f"{name} is drawn but not in the schematic")
    entry = drawn.setdefault(name, {"w": 0.0, "l": item["l"], "fingers": 0, "finger_w": set()})
    entry["w"] += item["w"] * item["gates"]
    entry["fingers"] += item["gates"]
    entry["finger_w"].add(item["w"])
    if entry["l"] != item["l"]:
        fail(f"{name} is drawn with mixed lengths")
    item["model"] = devices[name]["model"]
    item["drain"], item["gate"], item["source"], item["bulk"] = devices[name]["nodes"]
    item["kind"] = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}.get(item["model"])
    if item["kind"] is None:
        fail(f"{name} is a {item['model']}, not a thick-oxide MOS")
    if item["kind"] == "nmosHV" and item["bulk"] != "VSS":
        fail(f"{name} has its bulk on {item['bulk']}, and the substrate is VSS")
    if item["w"] > 10.0:
        fail(f"{name} is drawn in {item['w']:g} um fingers, and the thick-oxide PCells stop at 10 um")
mos_names = {name for name, device in devices.items() if device["model"].startswith("sg13_hv_")}
for name in sorted(mos_names):
    if name not in drawn:
        fail(f"{name} is in the schematic but not drawn")
    device, entry = devices[name], drawn[name]
    if abs(entry["w"] - device["w"]) > 1e-6 or abs(entry["l"] - device["l"]) > 1e-6:
        fail(f"{name} is drawn {entry['w']:g}u/{entry['l']:g}u in {entry['fingers']} fingers, "
             f"the schematic has {device['w']:g}u/{device['l']:g}u")
if drawn["xms"]["finger_w"] != {ma_finger}:
    fail(f"the copy xms is drawn in {sorted(drawn['xms']['finger_w'])} um fingers, "
         f"MA's are {ma_finger:g} um")


# Check the pair and the loads against their centroids and dummies
def check_matched(label, names, first, second):
    """A dummy at each end of equal sites, and one centroid for both devices."""
    for end in (0, -1):
        if len(set(devices[names[end]]["nodes"])) != 1:
            fail(f"the {label} needs a dummy at each end, {names[end]} is not one")
    centroids = []
    for name in (first, second):
        positions = [index for index, other in enumerate(names) if other == name]
        if len(positions) != 2:
            fail(f"the {label} draws {name} in {len(positions)} fingers, not 2")
        centroids.append(sum(positions) / len(positions))
    if abs(centroids[0] - centroids[1]) > 1e-6:
        fail(f"{first} and {second} do not share a centroid in the {label} "
             f"(sites {centroids[0]:g} against {centroids[1]:g})")


# Check the resistor chains against the schematic
resistors = {name: device for name, device in devices.items() if device["model"] == "rppd"}
placed = [name for name, _ in replica_row] + kick_long + kick_short
for name in placed:
    if name not in resistors:
        fail(f"{name} is drawn but is no rppd of the schematic")
    if placed.count(name) != 1:
        fail(f"{name} is drawn {placed.count(name)} times")
for name in resistors:
    if name not in placed:
        fail(f"{name} is in the schematic but not drawn")
for name, length in replica_row:
    if abs(resistors[name]["l"] - length) > 1e-6 or resistors[name]["w"] != 1.0:
        fail(f"{name} is drawn 1u x {length:g}u, the schematic has "
             f"{resistors[name]['w']:g}u x {resistors[name]['l']:g}u")


def chain_nets(names, start):
    """Follow a chain of segments from its start net; returns the net at each joint."""
    nets = [start]
    for name in names:
        ends = resistors[name]["nodes"][:2]
        if nets[-1] not in ends:
            fail(f"{name} does not continue the chain at {nets[-1]}")
        nets.append(ends[1] if ends[0] == nets[-1] else ends[0])
    return nets


replica_chain = [name for name, _ in replica_row[1:-1]]
replica_nets = chain_nets(replica_chain, "srep")
if replica_nets[-1] != "VSS":
    fail(f"the replica row ends at {replica_nets[-1]}, not VSS")
full = [name for name, length in replica_row[1:-1] if length == 26.2]
halves = [index for index, (name, length) in enumerate(replica_row) if length == 13.1]
if len(full) != 31 or len(halves) != 2 or halves[1] != halves[0] + 1:
    fail("the replica row needs 31 full segments and the tap's two halves side by side")
if replica_nets[halves[0]] != "tap":
    fail(f"the halves meet at {replica_nets[halves[0]]}, not at the tap")
for name in (replica_row[0][0], replica_row[-1][0]):
    if set(resistors[name]["nodes"]) != {"VSS"}:
        fail(f"the replica row's end {name} is not a dummy on VSS")
long_nets = chain_nets(kick_long, "pre_tap")
short_nets = chain_nets(kick_short, "pre_tap")
if long_nets[-1] != "kick_r" or short_nets[-1] != "VG":
    fail("the kick's segments do not run from VG through pre_tap to kick_r")
for name in kick_long + kick_short:
    expected = 104.8 if name in kick_long else 26.2
    if abs(resistors[name]["l"] - expected) > 1e-6 or resistors[name]["nodes"][2] != "VDD":
        fail(f"{name} is not a {expected:g} um segment over the VDD well")

if len({(item["w"], item["l"], item["gates"]) for item in comparator_pair}) != 1:
    fail("the comparator pair is drawn in fingers of different sizes")
check_matched("comparator pair", [item["name"] for item in comparator_pair], "xci1", "xci2")
check_matched("load column", load_column, "xcl1", "xcl2")
print(f"{SCRIPT}: map checked, {len(mos_names)} MOS in {sum(e['fingers'] for e in drawn.values())} "
      f"fingers, copy in {ma_finger:g} um fingers as MA, pair and loads on shared centroids, "
      f"replica 31 + 2 halves at sites {halves[0]} and {halves[1]}, kick 8 + 8")


drawing = Drawing("sbg_startup_hv")
box = drawing.box
via = drawing.via

# Grid of the wiring
# Every net of a channel has one Metal3 track there. Drains, sources and taps reach it in
# Metal2, gates in Metal4, and nets of both channels meet on Metal4 columns that cross the
# rows wherever no gate rises.
track_pitch = 0.6
# sense sets most of the kick's release delay, about 0.9 ns for each fF at tt, so its tracks
# keep a free pitch on either side.
guarded = {"sense"}
track_width = 0.3
device_gap = 0.6
terminals = {"low": [], "high": []}


def cut(name, x, y):
    box(name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def add_terminal(channel, net, layer, x, y):
    terminals[channel].append((net, layer, x, y))


def item_width(item):
    if "tap" in item:
        return 1.0
    if item["w"] < 0.3:
        return item["l"] + 0.74
    return 0.3 + item["gates"] * (item["l"] + 0.38)


def item_height(item):
    if "tap" in item:
        return 1.0
    return max(item["w"], 0.3)


def well_of(item):
    if "tap" in item:
        return item["net"] if item["tap"] == "ntap1" else None
    return item["bulk"] if item["kind"] == "pmosHV" else None


def spacing(left, right):
    """Activ to Activ between neighbours: one well, a well edge, or two wells of different nets."""
    left_well, right_well = well_of(left), well_of(right)
    if left_well == right_well:
        if left.get("tap") == "ntap1" or right.get("tap") == "ntap1":
            return 1.0
        return device_gap
    if left_well is None or right_well is None:
        return 1.4
    return 3.2


def row_layout(row, x0):
    """The x of each item's Activ and the row's right edge."""
    xs, x = [], x0
    for index, item in enumerate(row):
        if index:
            x += spacing(row[index - 1], item)
        xs.append(x)
        x += item_width(item)
    return xs, x


def strips(item):
    """Source and drain strips, left to right, as (offset, net)."""
    if item["w"] < 0.3:
        nets = [item["drain"], item["source"]]
        offsets = [0.15, item["l"] + 0.59]
    else:
        pitch = item["l"] + 0.38
        offsets = [0.15 + k * pitch for k in range(item["gates"] + 1)]
        if item["gates"] == 1:
            nets = [item["drain"], item["source"]]
        else:
            nets = [item["source"] if k % 2 == 0 else item["drain"] for k in range(item["gates"] + 1)]
    if item["flip"]:
        nets = nets[::-1]
    return list(zip(offsets, nets))


def gate_contact(x1, x2, y_edge, up):
    """The shared gate contact, or for a long gate the same contact on a stub at its middle.

    The shared helper runs the poly on along the whole gate, which on 20 to 60 um gates adds
    several fF of poly over the well or substrate to light nodes such as pre_g and cm."""
    if x2 - x1 < 1.5:
        return drawing.gate_contact(x1, x2, y_edge, up=up)
    sign = 1 if up else -1
    xc, yc = snap((x1 + x2) / 2), y_edge + sign * 0.5
    box("GatPoly", xc - 0.25, y_edge, xc + 0.25, y_edge + sign * 0.75)
    box("Cont", xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)
    box("Metal1", xc - 0.2, yc - 0.4 + sign * 0.1, xc + 0.2, yc + 0.4 + sign * 0.1)
    return xc, yc


def draw_item(channel, item, x, y, gate_up):
    """One PCell or tap with its Activ's lower left corner at (x, y)."""
    height = item_height(item)
    if "tap" in item:
        drawing.place(drawing.pcell(item["tap"], w="1u", l="1u"), x, y)
        cut("Via1", x + 0.5, y + 0.5)
        add_terminal(channel, item["net"], "Metal2", x + 0.5, y + 0.5)
        return
    cell = drawing.pcell(item["kind"], w=f"{item['w'] * item['gates']:g}u", l=f"{item['l']:g}u",
                         ng=item["gates"])
    drawing.place(cell, x, y)

    # Widen each strip at mid-height for its Via1
    for offset, net in strips(item):
        strip_x = x + offset
        box("Metal1", strip_x - 0.15, y + height / 2 - 0.155, strip_x + 0.15, y + height / 2 + 0.155)
        cut("Via1", strip_x, y + height / 2)
        add_terminal(channel, net, "Metal2", strip_x, y + height / 2)

    # Contact each gate on the side away from the channel
    edge = y + height if gate_up else y
    first = x + (0.37 if item["w"] < 0.3 else 0.34)
    for k in range(item["gates"]):
        gate_x1 = first + k * (item["l"] + 0.38)
        xc, yc = gate_contact(gate_x1, gate_x1 + item["l"], edge, up=gate_up)
        pad_y = yc + 0.3 if gate_up else yc - 0.3
        via(xc, pad_y, "Metal1", "Metal4")
        add_terminal(channel, item["gate"], "Metal4", xc, pad_y)


def draw_row(channel, row, x0, y_edge, facing):
    """A row whose Activ edges line up on y_edge, on the side of the channel it faces."""
    xs, right = row_layout(row, x0)
    wells, implants = [], []
    for item, x in zip(row, xs):
        height = item_height(item)
        y = y_edge if facing == "down" else y_edge - height
        draw_item(channel, item, x, y, gate_up=(facing == "down"))
        for runs, key in ((wells, well_of(item)), (implants, item.get("kind") == "pmosHV")):
            if runs and runs[-1][0] == key:
                runs[-1][2] = x + item_width(item)
                runs[-1][3] = max(runs[-1][3], height)
            else:
                runs.append([key, x, x + item_width(item), height])

    # Merge each run of one well into one NWell box, and each run of PMOS under one pSD box
    def extent(height, margin):
        if facing == "down":
            return y_edge - margin, y_edge + height + margin
        return y_edge - height - margin, y_edge + margin

    for well, left, right_x, height in wells:
        if well is not None:
            low, high = extent(height, 0.62)
            well_box(well, left - 0.62, low, right_x + 0.62, high)
    for is_pmos, left, right_x, height in implants:
        if is_pmos:
            low, high = extent(height, 0.4)
            box("pSD", left - 0.18, low, right_x + 0.18, high)
    return right, max(item_height(item) for item in row)


well_boxes = []


def well_box(net, x1, y1, x2, y2):
    box("NWell", x1, y1, x2, y2)
    well_boxes.append((net, x1, y1, x2, y2))


def reach(row):
    """What each row puts toward its back-to-back neighbour: pads, substrate Activ, wells, buried layer."""
    xs, _ = row_layout(row, 0.0)
    shapes, run = [], None
    for item, x in zip(row, xs):
        height, width = item_height(item), item_width(item)
        shapes.append(("pad", None, x, x + width, height + (0 if "tap" in item else 1.05)))
        well = well_of(item)
        if well is None:
            shapes.append(("substrate", None, x, x + width, height))
            run = None
        elif run is not None and run[1] == well:
            run[3] = x + width + 0.62
            run[4] = max(run[4], height + 0.62)
        else:
            run = ["well", well, x - 0.62, x + width + 0.62, height + 0.62]
            shapes.append(run)
        if item.get("tap") == "ntap1":
            shapes.append(("buried", item["net"], x - 0.24, x + width + 0.24, height + 0.24))
    return shapes


def nesting_distance(lower, upper):
    """The least distance from the lower row's Activ edge to the upper row's, by shapes that face."""
    def rule(first, second):
        kinds = {first[0], second[0]}
        same = first[1] == second[1]
        if kinds == {"pad"}:
            return 0.3
        if kinds == {"well", "substrate"}:
            return 0.62
        if kinds == {"well"}:
            return 0.62 if same else 1.8
        if kinds == {"buried", "well"} and not same:
            return 2.2
        if kinds == {"buried", "substrate"}:
            return 1.0
        return None

    distance = 0.0
    for first in reach(lower):
        for second in reach(upper):
            space = rule(first, second)
            if space is not None and first[2] < second[3] + space and second[2] < first[3] + space:
                distance = max(distance, first[4] + second[4] + space)
    return distance


def span(count, nets=()):
    return (count - 1 + 2 * len(guarded & set(nets))) * track_pitch


def row_nets(row):
    nets = set()
    for item in row:
        if "tap" in item:
            nets.add(item["net"])
        else:
            nets.update(net for _, net in strips(item))
            nets.add(item["gate"])
    return nets


# Size the channels and find the nets that both of them carry
low_nets = row_nets(band_row) | row_nets(n_row) | {"pre_tap", "kick_r", "VG"}
high_nets = row_nets(p_row) | {"srep", "tap", "VSS", "cm", "sense", "VDD"}
shared = sorted(low_nets & high_nets)
for channel, nets in (("low", low_nets), ("high", high_nets)):
    print(f"{SCRIPT}: {channel} channel carries {len(nets)} nets")

# Place the long kick segments across the cell, bottom up
# Each segment turns by 270 degrees, so it runs from x to x + l with its heads at mid-height.
long_l = 104.8
long_x = 0.61
lying_pitch = 2.0
long_base = 0.5
long_cell = drawing.pcell("rppd", w="1u", l=f"{long_l:g}u")
for index in range(len(kick_long)):
    drawing.place(long_cell, long_x, long_base + index * lying_pitch + 1.0, rotation=270)
left_head, right_head = long_x - 0.28, long_x + long_l + 0.28


def head_y(index):
    return long_base + index * lying_pitch + 0.5


# Strap the long segments into a serpentine from pre_tap at the bottom right
for index in range(len(kick_long) - 1):
    head = left_head if index % 2 == 0 else right_head
    box("Metal1", head - 0.15, head_y(index) - 0.48, head + 0.15, head_y(index + 1) + 0.48)

# Take both ends up past the band row's right end
riser_start = max(right_head, row_layout(band_row, 0.0)[1]) + 0.9
riser_x = {"pre_tap": riser_start, "kick_r": riser_start + 0.8}
for net, index in (("pre_tap", 0), ("kick_r", len(kick_long) - 1)):
    if (index % 2 == 0) != (net == "pre_tap"):
        fail(f"the long segments' {net} end is not at the right")
    box("Metal1", right_head - 0.15, head_y(index) - 0.15, riser_x[net] + 0.15, head_y(index) + 0.15)
    cut("Via1", riser_x[net], head_y(index))
    add_terminal("low", net, "Metal2", riser_x[net], head_y(index))
long_top = head_y(len(kick_long) - 1) + 0.7

# Place the band row over the long segments, in their NWell
band_y = long_top + 0.3 + 1.05 + 0.3
band_right, band_height = draw_row("low", band_row, 0.0, band_y + 0.3, "up")

# Tie the band's well above the row, close enough to every part of its long gates (LU.a)
# A tap in line with the row would leave the middle of a 40 or 60 um channel over 20 um away.
band_tap_count = int(band_right // 36.0) + 1
band_tap_y = band_y + 0.3 + 0.8
for index in range(band_tap_count):
    x = snap((index + 0.5) * band_right / band_tap_count - 0.5)
    drawing.place(drawing.pcell("ntap1", w="1u", l="1u"), x, band_tap_y)
    cut("Via1", x + 0.5, band_tap_y + 0.5)
    add_terminal("low", "VDD", "Metal2", x + 0.5, band_tap_y + 0.5)
band_top = band_tap_y + 1.0
box("ThickGateOx", -0.62, band_y + 0.3 - band_height - 0.62, band_right + 0.62, band_top + 0.3)
well_box("VDD", -0.5, 0.0, max(band_right, right_head + 0.5) + 0.62, band_top + 0.62)

# Stack the N and P rows over the first channel, back to back
low_bottom = band_top + 0.9
n_y = low_bottom + span(len(low_nets), low_nets) + 1.0
low_top = n_y - 1.0
p_y = n_y + nesting_distance(n_row, p_row)
n_right, _ = draw_row("low", n_row, 0.0, n_y, "down")
p_right, _ = draw_row("high", p_row, 0.0, p_y, "up")
box("ThickGateOx", -0.62, n_y - 0.62, max(n_right, p_right) + 0.62, p_y + 0.62)

# Tie the substrate under the middle of each long NMOS of the N row, at the channel's top
# The row's own taps leave the middle of a 40 um channel over 20 um away (LU.b). The tap
# keeps the TGO.b space below the ThickGateOx and drops to VSS like the row's taps, from a
# Metal2 pad, because the VSS track can lie just under it and a bare drop would then be
# under the Metal2 minimum area (M2.d).
for item, x in zip(n_row, row_layout(n_row, 0.0)[0]):
    if item.get("kind") == "nmosHV" and item_width(item) > 20.0:
        tap_x = snap(x + item_width(item) / 2 - 0.5)
        tap_y = n_y - 0.62 - 0.4 - 1.0
        drawing.place(drawing.pcell("ptap1", w="1u", l="1u"), tap_x, tap_y)
        via(tap_x + 0.5, tap_y + 0.5, "Metal1", "Metal2")
        add_terminal("low", "VSS", "Metal2", tap_x + 0.5, tap_y + 0.5)
high_bottom = p_y + 0.9
high_top = high_bottom + span(len(high_nets), high_nets)

# Place the island of short kick segments right of the rows
# It rises into the second channel's height, where only that channel's Metal3 passes over it.
island_riser = {"pre_tap": max(n_right, p_right) + 1.2}
island_riser["VG"] = island_riser["pre_tap"] + 0.8
short_l = 26.2
short_x = island_riser["VG"] + 1.2
short_base = n_y + 0.5
short_cell = drawing.pcell("rppd", w="1u", l=f"{short_l:g}u")
for index in range(len(kick_short)):
    drawing.place(short_cell, short_x, short_base + index * lying_pitch + 1.0, rotation=270)
short_left, short_right = short_x - 0.28, short_x + short_l + 0.28


def short_head_y(index):
    return short_base + index * lying_pitch + 0.5


# Strap the island from pre_tap at its bottom left to VG at its top left
for index in range(len(kick_short) - 1):
    head = short_right if index % 2 == 0 else short_left
    box("Metal1", head - 0.15, short_head_y(index) - 0.48, head + 0.15, short_head_y(index + 1) + 0.48)
for net, index in (("pre_tap", 0), ("VG", len(kick_short) - 1)):
    box("Metal1", island_riser[net] - 0.15, short_head_y(index) - 0.15, short_left + 0.15,
        short_head_y(index) + 0.15)
    cut("Via1", island_riser[net], short_head_y(index))
    add_terminal("low", net, "Metal2", island_riser[net], short_head_y(index))

# Tie the island's well above its top segment
island_tap_y = short_head_y(len(kick_short) - 1) + 1.4
island_tap_x = short_right - 1.0
drawing.place(drawing.pcell("ntap1", w="1u", l="1u"), island_tap_x, island_tap_y)
cut("Via1", island_tap_x + 0.5, island_tap_y + 0.5)
add_terminal("high", "VDD", "Metal2", island_tap_x + 0.5, island_tap_y + 0.5)
well_box("VDD", short_x - 0.9, short_base - 0.6, short_right + 0.9, island_tap_y + 1.0 + 0.62)
island_top = island_tap_y + 1.0 + 0.62

# Place the load column over the comparator, its gates up and its terminals down
# The column moves right towards the pair's centre as far as the replica row beside it
# stays inside the island's right edge.
segment_pitch = 2.0
replica_offset = load_l + 3.6
replica_width = (len(replica_row) - 1) * segment_pitch + 1.2
p_xs = row_layout(p_row, 0.0)[0]
first_site = p_row.index(comparator_pair[0])
pair_centre = (p_xs[first_site] + p_xs[first_site + len(comparator_pair) - 1]
               + item_width(comparator_pair[-1])) / 2
load_x = snap(max(2.0, min(pair_centre - 0.34 - load_l / 2,
                           short_right + 0.9 - replica_offset - replica_width)))
load_y0 = high_top + 1.2
load_pitch = 2.2
load_cell = drawing.pcell("nmosHV", w=f"{load_w:g}u", l=f"{load_l:g}u", ng=1)
load_lines = {"cm_gate": load_x + 0.34 + load_l / 2, "cm": load_x + load_l + 1.4,
              "sense": load_x + load_l + 2.2}
gate_vias = []
for index, name in enumerate(load_column):
    y = load_y0 + index * load_pitch
    drawing.place(load_cell, load_x, y)
    xc, yc = gate_contact(load_x + 0.34, load_x + 0.34 + load_l, y + load_w, up=True)
    drain_x = load_x + load_l + 0.53
    if set(devices[name]["nodes"]) == {"VSS"}:
        # Tie the dummy's gate and drain to its source across its top
        box("Metal1", load_x + 0.07, y + 1.2, drain_x + 0.08, y + 1.5)
        box("Metal1", drain_x - 0.08, y, drain_x + 0.08, y + 1.5)
        continue
    cut("Via1", xc, yc + 0.3)
    gate_vias.append(yc + 0.3)
    line = load_lines[devices[name]["nodes"][0]]
    box("Metal1", drain_x - 0.08, y + 0.35, line + 0.15, y + 0.65)
    cut("Via1", line, y + 0.5)
box("Metal1", load_x + 0.07, load_y0, load_x + 0.23, load_y0 + (len(load_column) - 1) * load_pitch + 1.5)
for net, x in load_lines.items():
    if net == "cm_gate":
        levels = gate_vias
    else:
        levels = [load_y0 + index * load_pitch + 0.5 for index, name in enumerate(load_column)
                  if devices[name]["nodes"][0] == net]
    box("Metal2", x - 0.12, min(levels) - 0.145, x + 0.12, max(levels) + 0.145)
    add_terminal("high", "cm" if net == "cm_gate" else net, "Metal2", x, min(levels))
load_tap_x = load_x - 1.8
drawing.place(drawing.pcell("ptap1", w="1u", l="1u"), load_tap_x, load_y0)
box("Metal1", load_tap_x + 0.5, load_y0 + 0.35, load_x + 0.23, load_y0 + 0.65)
cut("Via1", load_tap_x + 0.5, load_y0 + 0.5)
add_terminal("high", "VSS", "Metal2", load_tap_x + 0.5, load_y0 + 0.5)
load_top = load_y0 + (len(load_column) - 1) * load_pitch + 1.0

# Tie the substrate across the column's top as well, in Metal1 to the top dummy's tie
# The tap at the bottom left leaves the fingers' right ends over 20 um from a tie (LU.b).
load_cap_y = load_top + 0.75 + 0.4
drawing.place(drawing.pcell("ptap1", w=f"{load_l + 0.68:.2f}u", l="1u"), load_x, load_cap_y)
box("Metal1", load_x + 0.07, load_top + 0.2, load_x + load_l + 0.61, load_cap_y + 0.5)
box("ThickGateOx", load_tap_x - 0.3, load_y0 - 0.62, load_x + load_l + 0.68 + 0.62, load_top + 0.62)

# Place the replica row beside the load column, its ends at the bottom
replica_x = load_x + replica_offset
replica_y = load_y0 + 0.61
sites = [replica_x + k * segment_pitch for k in range(len(replica_row))]
for site, (name, length) in zip(sites, replica_row):
    offset = 26.2 - length
    drawing.place(drawing.pcell("rppd", w="1u", l=f"{length:g}u"), site, replica_y + offset)


def replica_head(k, end):
    length = replica_row[k][1]
    offset = 26.2 - length
    return replica_y + offset - 0.28 if end == "bottom" else replica_y + 26.2 + 0.28


# Tie each dummy's ends together and to VSS
for k in (0, len(replica_row) - 1):
    for end in ("bottom", "top"):
        cut("Via1", sites[k] + 0.5, replica_head(k, end))
    box("Metal2", sites[k] + 0.38, replica_head(k, "bottom") - 0.145, sites[k] + 0.62,
        replica_head(k, "top") + 0.145)
    add_terminal("high", "VSS", "Metal2", sites[k] + 0.5, replica_head(k, "bottom"))

# Strap the chain at alternating ends, from srep at the bottom of its first segment
# Segment k leaves at the top when k is odd, so the halves meet at their lower ends.
cut("Via1", sites[1] + 0.5, replica_head(1, "bottom"))
add_terminal("high", "srep", "Metal2", sites[1] + 0.5, replica_head(1, "bottom"))
for k in range(1, len(replica_row) - 1):
    end = "top" if k % 2 else "bottom"
    level = replica_head(k, end)
    if level != replica_head(k + 1, end):
        fail(f"the strap from {replica_row[k][0]} to {replica_row[k + 1][0]} joins ends at "
             "different heights")
    box("Metal1", sites[k] + 0.02, level - 0.15, sites[k + 1] + 0.98, level + 0.15)
    if k + 1 == halves[1]:
        cut("Via1", sites[k] + 1.5, level)
        add_terminal("high", "tap", "Metal2", sites[k] + 1.5, level)
replica_right = sites[-1] + 1.2
replica_top = replica_y + 26.2 + 0.61
if island_top > load_y0 - 0.62 and short_x - 0.9 < replica_right:
    fail("the short kick island runs into the replica row")

# Lay each channel's tracks from its top down, in order of first use
# A drop from below must end under any drop from above at the same x, so those nets are
# ordered first, and nets of the lower row alone go to the bottom.
clearance = {"Metal2": 0.45, "Metal4": 0.51}
channel_span = {"low": (low_bottom, low_top), "high": (high_bottom, high_top)}


def order_tracks(channel):
    middle = sum(channel_span[channel]) / 2
    nets = []
    for net, *_ in terminals[channel]:
        if net not in nets:
            nets.append(net)
    nets += [net for net in shared if net not in nets]
    return order_channel(SCRIPT, channel, nets, terminals[channel], middle, clearance)


# Cross the rows with a Metal4 column for each net of both channels
# A column stands where both channels' tracks of its net overlap, clear of every other
# net's gate drop, and enters each channel as one more drop of its net.
def free_column(target, taken):
    others = [x for channel in terminals for net, layer, x, _ in terminals[channel]
              if layer == "Metal4"]
    for step in range(2000):
        x = snap(target + (step // 2) * 0.05 * (1 if step % 2 else -1))
        if all(abs(x - other) >= 0.65 for other in others + taken):
            return x
    fail(f"no room for a column near x = {target:.2f} um")


column_of = {}
for net in shared:
    spans = [[x for name, _, x, _ in terminals[channel] if name == net] for channel in ("low", "high")]
    low_end = max(min(xs) for xs in spans)
    high_end = min(max(xs) for xs in spans)
    column_of[net] = free_column((low_end + high_end) / 2, list(column_of.values()))
for net, x in column_of.items():
    add_terminal("low", net, "Metal4", x, low_top + 0.5)
    add_terminal("high", net, "Metal4", x, high_bottom - 0.5)

tracks = {}
for channel, (bottom, top) in channel_span.items():
    nets = order_tracks(channel)
    if top - span(len(nets), nets) < bottom - 1e-6:
        fail(f"the {channel} channel holds {len(nets)} tracks, sized for fewer")
    tracks[channel], level = {}, top
    for net in nets:
        level -= track_pitch if net in guarded and level < top else 0.0
        tracks[channel][net] = level
        level -= track_pitch * (2 if net in guarded else 1)

for channel, assigned in tracks.items():
    for net, track_y in assigned.items():
        xs = [x for name, _, x, _ in terminals[channel] if name == net]
        box("Metal3", min(xs) - 0.25, track_y - track_width / 2, max(xs) + 0.25,
            track_y + track_width / 2)

    # Run every terminal to its track
    # Two drops of one net and layer that land closer than a via space share the first one's via.
    landed = {}
    for net, layer, x, y in terminals[channel]:
        track_y = assigned[net]
        low, high = min(y, track_y), max(y, track_y)
        half, end = (0.12, 0.145) if layer == "Metal2" else (0.15, 0.15)
        box(layer, x - half, low - end, x + half, high + end)
        near = [other for other in landed.get((layer, track_y), []) if abs(other - x) < 0.41]
        if near:
            box(layer, min(near[0], x) - half, track_y - end, max(near[0], x) + half, track_y + end)
            continue
        cut("Via2" if layer == "Metal2" else "Via3", x, track_y)
        landed.setdefault((layer, track_y), []).append(x)

# Run the shared nets along their Metal4 columns
for net, x in column_of.items():
    box("Metal4", x - 0.15, low_top + 0.5, x + 0.15, high_bottom - 0.5)

# Label the ports and the probed nets on their tracks
for net in ("PD", "VG", "VA", "VDD", "VSS", "tap", "sense", "kick_g"):
    channel = "high" if net in tracks["high"] else "low"
    x = min(x for name, _, x, _ in terminals[channel] if name == net)
    drawing.label("Metal3", net, x, tracks[channel][net])

# Check that wells of different nets keep 1.8 um of substrate between them
for index, (net1, *first) in enumerate(well_boxes):
    for net2, *second in well_boxes[index + 1:]:
        dx = max(first[0] - second[2], second[0] - first[2], 0.0)
        dy = max(first[1] - second[3], second[1] - first[3], 0.0)
        if net1 != net2 and (dx * dx + dy * dy) ** 0.5 < 1.8:
            fail(f"the {net1} and {net2} wells come within 1.8 um of each other")

# Check the wiring before writing
# Drops of one layer in one channel overlap where they meet the tracks, so any two of
# different nets need a full wire and space between them. Columns also pass every gate.
for net, x in column_of.items():
    for channel in terminals:
        for other, layer, other_x, _ in terminals[channel]:
            if layer == "Metal4" and other != net and abs(other_x - x) < 0.61:
                fail(f"the {net} column at x = {x:.2f} um passes the {other} drop")
for channel, assigned in tracks.items():
    runs = [(layer, x, min(y, assigned[net]) - 0.15, max(y, assigned[net]) + 0.15, net)
            for net, layer, x, y in terminals[channel]]
    for index, (layer1, x1, low1, high1, net1) in enumerate(runs):
        for layer2, x2, low2, high2, net2 in runs[index + 1:]:
            if (layer1 == layer2 and net1 != net2 and abs(x1 - x2) < clearance[layer1]
                    and low1 < high2 + 0.21 and low2 < high1 + 0.21):
                fail(f"{layer1} drops of {net1} and {net2} in the {channel} channel "
                     f"meet at x = {x1:.2f} um")

drawing.write(gds_path)
bbox = drawing.top.dbbox()
print(f"{SCRIPT}: {bbox.width() * bbox.height():.0f} um2, load column and replica up to "
      f"x = {replica_right:.1f} um, top at {replica_top:.1f} um")
