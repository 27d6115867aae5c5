# Draw the start-up cell

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sbg_draw import Drawing, fail as drawing_fail, order_channel, read_devices  # noqa: E402

SCRIPT = "draw_startup"
gds_path = globals().get("out", "build/gds/sbg_startup.gds")
schematic_path = globals().get("schematic", "circuits/sbg_startup.spice")


def fail(message):
    drawing_fail(SCRIPT, message)


print(f"{SCRIPT}: reading {schematic_path}, writing {gds_path}")

# MOS rows, left to right, as (instance, kind, finger w, l, left strip, gate, right strip)
# Each finger is its own PCell, and a device drawn in several fingers repeats its name.
# Dummies carry every terminal on their rail. The rows end at the Metal4 columns on the
# right, so the comparator, its second stage and the kick sit at the right-hand ends.
# A tap sits at least every 40 um, so that no Activ is more than 20 um from one (LU.a, LU.b).
TAP = "tap"
keep_row = [TAP]
for n in range(8, 0, -1):
    keep_row.append(("xkeep%d" % n, "nmos", 0.15, 15.0, "VSS" if n == 8 else "keep_%d" % n,
                     "pdk", "sense" if n == 1 else "keep_%d" % (n - 1)))
    if n % 2 == 1:
        keep_row.append(TAP)

comparator_pair = [
    ("xcnd1", "nmos", 2.0, 4.0, "VSS", "VSS", "VSS"),
    ("xcn1", "nmos", 2.0, 4.0, "cm", "tap", "ctail"),
    ("xcn2", "nmos", 2.0, 4.0, "sense", "VA", "ctail"),
    ("xcn2", "nmos", 2.0, 4.0, "sense", "VA", "ctail"),
    ("xcn1", "nmos", 2.0, 4.0, "cm", "tap", "ctail"),
    ("xcnd2", "nmos", 2.0, 4.0, "VSS", "VSS", "VSS"),
]
nmos_row = [TAP]
for n in range(4, 0, -1):
    nmos_row.append(("xvp%d" % n, "nmos", 0.15, 15.0, "VSS" if n == 4 else "dp_%d" % (n + 1),
                     "pdk", "det" if n == 1 else "dp_%d" % n))
    if n % 2 == 1:
        nmos_row.append(TAP)
nmos_row += [
    ("xinv1n", "nmos", 0.3, 0.13, "pdb", "PD", "VSS"),
    ("xinv2n", "nmos", 0.3, 0.13, "pdi", "pdb", "VSS"),
    ("xinv3n", "nmos", 0.3, 0.13, "pdk", "pdi", "VSS"),
    ("xpdi", "nmos", 1.0, 0.13, "IBN", "pdi", "VSS"),
    ("xvr", "nmos", 0.5, 0.13, "det", "pdi", "VSS"),
    ("xvin", "nmos", 0.3, 0.13, "pre_g", "det", "VSS"),
    ("xpre", "nmos", 1.0, 0.13, "pre_tap", "pre_g", "VSS"),
    TAP,
] + comparator_pair + [
    TAP,
    ("xct", "nmos", 4.0, 2.0, "ctail", "IBN", "VSS"),
    ("xrst", "nmos", 0.5, 0.13, "sense", "pdi", "VSS"),
    ("xgn", "nmos", 2.0, 1.0, "kick_g", "IBN", "VSS"),
    ("xgr", "nmos", 0.5, 0.13, "kick_g", "pdi", "VSS"),
    ("xkick", "nmos", 1.0, 0.5, "VG", "kick_g", "kick_s"),
    ("xken", "nmos", 1.0, 0.5, "kick_s", "pdb", "kick_r"),
    TAP,
]

load_pair = [
    ("xcpd1", "pmos", 2.0, 4.0, "VDD", "VDD", "VDD"),
    ("xcp1", "pmos", 2.0, 4.0, "cm", "cm", "VDD"),
    ("xcp2", "pmos", 2.0, 4.0, "sense", "cm", "VDD"),
    ("xcp2", "pmos", 2.0, 4.0, "sense", "cm", "VDD"),
    ("xcp1", "pmos", 2.0, 4.0, "cm", "cm", "VDD"),
    ("xcpd2", "pmos", 2.0, 4.0, "VDD", "VDD", "VDD"),
]
# The copy's fingers are 8 um wide, as MA's are. In 4 um fingers it carried 2.3 % more
# current against MA than in the schematic, which moved the kick's release 1.5 points down.
pmos_row = [
    TAP,
    ("xinv1p", "pmos", 0.15, 8.0, "pdb", "PD", "VDD"),
    ("xinv2p", "pmos", 0.6, 0.13, "pdi", "pdb", "VDD"),
    ("xinv3p", "pmos", 0.15, 1.0, "pdk", "pdi", "VDD"),
    ("xpug", "pmos", 2.0, 0.13, "VG", "pdb", "VDD"),
    ("xvd", "pmos", 4.0, 0.5, "det", "VG", "VDD"),
    ("xvip", "pmos", 0.3, 0.13, "pre_g", "det", "VDD"),
    ("xcmr", "pmos", 0.5, 0.13, "cm", "pdb", "VDD"),
    TAP,
] + load_pair + [TAP] + [("xms", "pmos", 8.0, 4.0, "srep", "VG", "VDD")] * 2 + [
    TAP,
    ("xgs", "pmos", 1.0, 0.13, "gate_s", "pdi", "VDD"),
    ("xgp", "pmos", 1.0, 0.5, "kick_g", "sense", "gate_s"),
    TAP,
]

# Resistor rows, as (instance, l) in row order, None for an end dummy
# The replica runs from VSS on the left to srep on the right, so that srep and the tap
# come out next to the Metal4 columns.
replica_chain = ([("xrr%d" % n, 26.2) for n in range(1, 8)] + [("xrr8a", 13.1), ("xrr8b", 13.1)]
                 + [("xrr%d" % n, 26.2) for n in range(9, 33)])
replica_row = [None] + replica_chain[::-1] + [None]
kick_short_row = [None] + [("xrk%d" % n, 26.2) for n in range(1, 9)] + [None]
kick_long_row = [None] + [("xrk%d" % n, 104.8) for n in range(9, 27)] + [None]
dummy_length = {"replica": 26.2, "kick_short": 26.2, "kick_long": 104.8}
chain_start = {"replica": "bottom", "kick_short": "top", "kick_long": "bottom"}


def strap_end(row_name, k):
    """The end at which segment k of a row meets segment k + 1."""
    flips = k if chain_start[row_name] == "bottom" else k - 1
    return "top" if flips % 2 else "bottom"


# Read the schematic's devices
devices = read_devices(SCRIPT, schematic_path)

# Check the MOS fingers against the schematic
drawn = {}
for row in (keep_row, nmos_row, pmos_row):
    for name, kind, w, l, *_ in (item for item in row if item != TAP):
        entry = drawn.setdefault(name, {"kind": kind, "w": 0.0, "l": l, "fingers": 0})
        entry["w"] += w
        entry["fingers"] += 1
        if entry["l"] != l or entry["kind"] != kind:
            fail(f"{name} is drawn with mixed fingers")
mos = {name: device for name, device in devices.items() if device["model"].startswith("sg13_lv_")}
for name, device in sorted(mos.items()):
    if name not in drawn:
        fail(f"{name} is in the schematic but not drawn")
    entry = drawn[name]
    if device["model"] != "sg13_lv_" + entry["kind"]:
        fail(f"{name} is drawn as {entry['kind']}, the schematic has {device['model']}")
    if abs(entry["w"] - device["w"]) > 1e-6 or abs(entry["l"] - device["l"]) > 1e-6:
        fail(f"{name} is drawn {entry['w']:g}u/{entry['l']:g}u in {entry['fingers']} fingers, "
             f"the schematic has {device['w']:g}u/{device['l']:g}u")
for name in drawn:
    if name not in mos:
        fail(f"{name} is drawn but not in the schematic")

# Check the resistor rows against the schematic
rows = {"replica": replica_row, "kick_short": kick_short_row, "kick_long": kick_long_row}
resistors = {name: device for name, device in devices.items() if device["model"] == "rppd"}
placed = set()
for row_name, row in rows.items():
    if row[0] is not None or row[-1] is not None or None in row[1:-1]:
        fail(f"the {row_name} row needs exactly one dummy at each end")
    for name, l in row[1:-1]:
        if name not in resistors:
            fail(f"{name} in the {row_name} row is not in the schematic")
        if abs(resistors[name]["l"] - l) > 1e-6 or resistors[name]["w"] != 1.0:
            fail(f"{name} is drawn 1u x {l:g}u, the schematic has "
                 f"{resistors[name]['w']:g}u x {resistors[name]['l']:g}u")
        placed.add(name)
full = [name for name, l in replica_row[1:-1] if l == 26.2]
halves = [position for position, item in enumerate(replica_row) if item and item[1] == 13.1]
if len(full) != 31 or len(halves) != 2:
    fail(f"the replica row has {len(full)} full segments and {len(halves)} halves, not 31 and 2")
if halves[1] != halves[0] + 1:
    fail("the tap's two halves are not next to each other in the replica row")
if strap_end("replica", halves[0]) != "top":
    fail("the tap's halves must meet at their tops, in the middle of the row")
short = [item for item in kick_short_row[1:-1] if item[1] == 26.2]
long = [item for item in kick_long_row[1:-1] if item[1] == 104.8]
if len(short) != 8 or len(long) != 18:
    fail(f"the kick has {len(short)} short and {len(long)} long segments, not 8 and 18")
dummies = {name for name, device in resistors.items() if set(device["nodes"]) == {"VSS"}}
drawn_dummies = sorted(dummy_length[name] for name in rows for _ in range(2))
schematic_dummies = sorted(resistors[name]["l"] for name in dummies)
if drawn_dummies != schematic_dummies:
    fail(f"the schematic's resistor dummies are {schematic_dummies} um long, "
         f"the rows draw {drawn_dummies}")
for name in resistors:
    if name not in placed and name not in dummies:
        fail(f"{name} is in the schematic but not drawn")


# Check the shared centroids of the comparator and load pairs
def centroid(row, name):
    sites = [index for index, item in enumerate(row) if item[0] == name]
    return sum(sites) / len(sites)


for row, first, second in ((comparator_pair, "xcn1", "xcn2"), (load_pair, "xcp1", "xcp2")):
    if len({(item[2], item[3]) for item in row}) != 1:
        fail(f"the {first}/{second} pair mixes finger sizes")
    if abs(centroid(row, first) - centroid(row, second)) > 1e-9:
        fail(f"{first} and {second} do not share a centroid")
    ends = (row[0][4:], row[-1][4:])
    if any(len(set(terminals)) != 1 for terminals in ends):
        fail(f"the {first}/{second} pair needs a dummy at each end")
print(f"{SCRIPT}: map checked, {len(mos)} MOS in {sum(e['fingers'] for e in drawn.values())} "
      f"fingers, replica 31 + 2 halves at positions {halves[0]} and {halves[1]}, "
      f"kick 8 + 18, 6 resistor dummies, pair centroids shared")


drawing = Drawing("sbg_startup")
box = drawing.box
via = drawing.via

# Grid of the wiring
# Every net has one Metal3 track in its row's channel. Drains and sources reach it in Metal2,
# gates in Metal4, and nets of several channels meet on Metal4 columns at the right.
# The NMOS and PMOS rows face each other across one channel, which keeps the
# comparator's and the second stage's nets short.
track_pitch = 0.9
track_width = 0.3
column_pitch = 1.5
device_gap = 1.0
terminals = {}


def cut(name, x, y):
    box(name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def add_terminal(channel, net, layer, x, y):
    terminals.setdefault(channel, []).append((net, layer, x, y))


def finger_width(item):
    return item[3] + (0.74 if item[2] < 0.3 else 0.68)


def row_width(row):
    widths = [1.0 if item == TAP else finger_width(item) for item in row]
    return sum(widths) + device_gap * (len(widths) - 1)


def draw_mos(channel, item, x, y, gate_up):
    """One finger with its Activ's lower left corner at (x, y)."""
    name, kind, w, l, left, gate, right = item
    narrow = w < 0.3
    height = 0.3 if narrow else w
    drawing.place(drawing.pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng=1), x, y)
    gate_x1 = x + (0.37 if narrow else 0.34)

    # Widen each strip at mid-height for its Via1
    for net, strip_x in ((left, x + 0.15), (right, x + l + (0.59 if narrow else 0.53))):
        box("Metal1", strip_x - 0.15, y + height / 2 - 0.155, strip_x + 0.15, y + height / 2 + 0.155)
        cut("Via1", strip_x, y + height / 2)
        add_terminal(channel, net, "Metal2", strip_x, y + height / 2)

    # Contact the gate on the side away from the channel
    edge = y + height if gate_up else y
    xc, yc = drawing.gate_contact(gate_x1, gate_x1 + l, edge, up=gate_up)
    pad_y = yc + 0.3 if gate_up else yc - 0.3
    via(xc, pad_y, "Metal1", "Metal4")
    add_terminal(channel, gate, "Metal4", xc, pad_y)
    return finger_width(item), height


def draw_tap(channel, kind, net, x, y):
    drawing.place(drawing.pcell(kind, w="1u", l="1u"), x, y)
    cut("Via1", x + 0.5, y + 0.5)
    add_terminal(channel, net, "Metal2", x + 0.5, y + 0.5)
    return 1.0


def draw_mos_row(channel, row, tap_kind, tap_net, right_edge, y, gate_up):
    """A row of fingers and taps ending at right_edge; returns its tallest finger."""
    cursor, tallest = right_edge - row_width(row), 0.3
    for item in row:
        if item == TAP:
            cursor += draw_tap(channel, tap_kind, tap_net, cursor, y) + device_gap
            continue
        width, height = draw_mos(channel, item, cursor, y, gate_up)
        cursor += width + device_gap
        tallest = max(tallest, height)
    return tallest


segment_pitch = 2.0


def draw_resistor_row(channel, row_name, row, start_net, end_net, x, y):
    """A chain of rppd segments, strapped at alternating ends, with a dummy at each end."""
    sites = [x + k * segment_pitch for k in range(len(row))]
    lengths = [dummy_length[row_name] if item is None else item[1] for item in row]
    for site, length in zip(sites, lengths):
        drawing.place(drawing.pcell("rppd", w="1u", l=f"{length:g}u"), site, y)

    def terminal_y(k, end):
        return y - 0.28 if end == "bottom" else y + lengths[k] + 0.28

    # Tie each dummy's ends together and to VSS
    for k in (0, len(row) - 1):
        for end in ("bottom", "top"):
            cut("Via1", sites[k] + 0.5, terminal_y(k, end))
        box("Metal2", sites[k] + 0.38, terminal_y(k, "bottom"), sites[k] + 0.62,
            terminal_y(k, "top") + 0.145)
        add_terminal(channel, "VSS", "Metal2", sites[k] + 0.5, terminal_y(k, "bottom"))

    # Strap the chain at alternating ends, and take the tap from between its halves
    end = chain_start[row_name]
    cut("Via1", sites[1] + 0.5, terminal_y(1, end))
    add_terminal(channel, start_net, "Metal2", sites[1] + 0.5, terminal_y(1, end))
    for k in range(1, len(row) - 2):
        end = strap_end(row_name, k)
        if terminal_y(k, end) != terminal_y(k + 1, end):
            fail(f"the strap from {row[k][0]} to {row[k + 1][0]} joins ends at different heights")
        level = terminal_y(k, end)
        box("Metal1", sites[k] + 0.02, level - 0.15, sites[k + 1] + 0.98, level + 0.15)
        if row[k][1] == row[k + 1][1] == 13.1:
            cut("Via1", sites[k] + 1.5, level)
            add_terminal(channel, "tap", "Metal2", sites[k] + 1.5, level)
    last = len(row) - 2
    end = strap_end(row_name, last)
    cut("Via1", sites[last] + 0.5, terminal_y(last, end))
    add_terminal(channel, end_net, "Metal2", sites[last] + 0.5, terminal_y(last, end))
    return sites[-1] + 1.2


def net_count(rows, extra):
    nets = set(extra)
    for row in rows:
        for item in row:
            if item != TAP:
                nets.update(item[4:])
    return len(nets)


def span(count):
    return (count - 1) * track_pitch


# Place the long kick row at the left, its channel below the whole cell
long_right = draw_resistor_row("long", "kick_long", kick_long_row, "pre_tap", "VSS", 0.0, 0.0)
draw_tap("long", "ptap1", "VSS", long_right + 1.0, 0.0)

# Stack the MOS rows and the band of short resistors to its right, all ending at one edge
column_x = long_right + 4.0
right_edge = column_x + max(row_width(keep_row), row_width(nmos_row), row_width(pmos_row),
                            2.0 + 2.0 * len(kick_short_row) + 4.0 + 2.0 * len(replica_row))
channel_top = {"long": -1.2}
keep_y = 1.0 + span(net_count([keep_row], ["VSS"])) + 1.5
channel_top["keep"] = keep_y - 1.0
draw_mos_row("keep", keep_row, "ptap1", "VSS", right_edge, keep_y, gate_up=True)

nmos_y = keep_y + 0.3 + 1.2 + 1.0 + 1.2
nmos_height = draw_mos_row("main", nmos_row, "ptap1", "VSS", right_edge, nmos_y, gate_up=False)
main_count = net_count([nmos_row, pmos_row], ["VSS", "VDD"])
pmos_y = nmos_y + nmos_height + 1.0 + span(main_count) + 1.0
channel_top["main"] = pmos_y - 1.0
pmos_height = draw_mos_row("main", pmos_row, "ntap1", "VDD", right_edge, pmos_y, gate_up=True)
box("NWell", right_edge - row_width(pmos_row) - 0.8, pmos_y - 0.8, right_edge + 0.8,
    pmos_y + pmos_height + 0.9)

band_y = pmos_y + pmos_height + 1.2 + 1.0 + span(5) + 1.5 + 0.43
channel_top["band"] = band_y - 1.43
replica_x = right_edge - 2.0 * len(replica_row) + 0.8
short_x = replica_x - 4.0 - 2.0 * len(kick_short_row)
draw_resistor_row("band", "replica", replica_row, "VSS", "srep", replica_x, band_y)
draw_resistor_row("band", "kick_short", kick_short_row, "kick_r", "pre_tap", short_x, band_y)
draw_tap("band", "ptap1", "VSS", short_x - 2.0, band_y)
draw_tap("band", "ptap1", "VSS", right_edge + 1.0, band_y)

# Lay each channel's tracks from its top down, in order of first use
# In the main channel a run from below must end under any run from above at the same x,
# so those nets are ordered first, and nets of the NMOS row alone go to the bottom.
clearance = {"Metal2": 0.45, "Metal4": 0.51}


def order_tracks(channel, middle):
    nets = []
    for net, *_ in terminals[channel]:
        if net not in nets:
            nets.append(net)
    return order_channel(SCRIPT, channel, nets, terminals[channel], middle, clearance)


tracks = {}
for channel, top in channel_top.items():
    middle = (nmos_y + pmos_y) / 2 if channel == "main" else top + 100.0
    nets = order_tracks(channel, middle)
    tracks[channel] = {net: top - index * track_pitch for index, net in enumerate(nets)}
if min(tracks["main"].values()) < nmos_y + nmos_height + 0.9:
    fail("the main channel runs into the NMOS row")
channels_of = {}
for channel, assigned in tracks.items():
    for net in assigned:
        channels_of.setdefault(net, []).append(channel)
shared = sorted(net for net, channels in channels_of.items() if len(channels) > 1)
column_of = {net: right_edge + 2.0 + index * column_pitch for index, net in enumerate(shared)}

for channel, assigned in tracks.items():
    for net, track_y in assigned.items():
        xs = [x for name, _, x, _ in terminals[channel] if name == net]
        if net in column_of:
            xs.append(column_of[net])
            cut("Via3", column_of[net], track_y)
        box("Metal3", min(xs) - 0.25, track_y - track_width / 2, max(xs) + 0.25,
            track_y + track_width / 2)

    # Run every terminal to its track
    # Two gate drops of one net that land closer than a via space share the first one's Via3.
    landed = {}
    for net, layer, x, y in terminals[channel]:
        track_y = assigned[net]
        low, high = min(y, track_y), max(y, track_y)
        if layer == "Metal2":
            box("Metal2", x - 0.12, low - 0.145, x + 0.12, high + 0.145)
            cut("Via2", x, track_y)
            continue
        box("Metal4", x - 0.15, low - 0.15, x + 0.15, high + 0.15)
        near = [other for other in landed.get(track_y, []) if abs(other - x) < 0.41]
        if near:
            box("Metal4", min(near[0], x) - 0.15, track_y - 0.15, max(near[0], x) + 0.15, track_y + 0.15)
            continue
        cut("Via3", x, track_y)
        landed.setdefault(track_y, []).append(x)

# Run the shared nets along their Metal4 columns
for net, x in column_of.items():
    levels = [tracks[channel][net] for channel in channels_of[net]]
    box("Metal4", x - 0.15, min(levels) - 0.15, x + 0.15, max(levels) + 0.15)

# Label the ports and the probed nets on their tracks
for net in ("PD", "VG", "VA", "IBN", "VDD", "VSS", "kick_g", "sense", "tap"):
    channel = channels_of[net][0]
    x = min(x for name, _, x, _ in terminals[channel] if name == net)
    drawing.label("Metal3", net, x, tracks[channel][net])

# Check the wiring before writing
# Drops of one layer in one channel overlap where they meet the tracks, so any two of
# different nets need a full wire and space between them.
for channel, assigned in tracks.items():
    runs = [(layer, x, min(y, assigned[net]) - 0.15, max(y, assigned[net]) + 0.15, net)
            for net, layer, x, y in terminals[channel]]
    for index, (layer1, x1, low1, high1, net1) in enumerate(runs):
        for layer2, x2, low2, high2, net2 in runs[index + 1:]:
            if (layer1 == layer2 and net1 != net2 and abs(x1 - x2) < clearance[layer1]
                    and low1 < high2 + 0.21 and low2 < high1 + 0.21):
                fail(f"{layer1} runs of {net1} and {net2} in the {channel} channel "
                     f"meet at x = {x1:.2f} um")

drawing.write(gds_path)
