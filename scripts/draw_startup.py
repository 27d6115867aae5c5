# Draw the start-up cell

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sbg_draw import Drawing, fail as drawing_fail  # noqa: E402

SCRIPT = "draw_startup"
gds_path = globals().get("out", "build/gds/sbg_startup.gds")
schematic_path = globals().get("schematic", "circuits/sbg_startup.spice")


def fail(message):
    drawing_fail(SCRIPT, message)


print(f"{SCRIPT}: reading {schematic_path}, writing {gds_path}")

# MOS rows, left to right, as (instance, kind, finger w, l, drain, gate, source)
# Each finger is its own PCell, and a device drawn in several fingers repeats its name.
# Dummies carry every terminal on their rail.
# A tap sits at least every 40 um, so that no Activ is more than 20 um from one (LU.a, LU.b).
TAP = "tap"
keep_row = [TAP]
for n in range(1, 9):
    keep_row.append(("xkeep%d" % n, "nmos", 0.15, 15.0,
                     "sense" if n == 1 else "keep_%d" % (n - 1), "pdk",
                     "VSS" if n == 8 else "keep_%d" % n))
    if n % 2 == 0:
        keep_row.append(TAP)

comparator_pair = [
    ("xcnd1", "nmos", 2.0, 4.0, "VSS", "VSS", "VSS"),
    ("xcn1", "nmos", 2.0, 4.0, "cm", "tap", "ctail"),
    ("xcn2", "nmos", 2.0, 4.0, "sense", "VA", "ctail"),
    ("xcn2", "nmos", 2.0, 4.0, "sense", "VA", "ctail"),
    ("xcn1", "nmos", 2.0, 4.0, "cm", "tap", "ctail"),
    ("xcnd2", "nmos", 2.0, 4.0, "VSS", "VSS", "VSS"),
]
nmos_row = [
    TAP,
    ("xinv1n", "nmos", 0.3, 0.13, "pdb", "PD", "VSS"),
    ("xinv2n", "nmos", 0.3, 0.13, "pdi", "pdb", "VSS"),
    ("xinv3n", "nmos", 0.3, 0.13, "pdk", "pdi", "VSS"),
    ("xpdi", "nmos", 1.0, 0.13, "IBN", "pdi", "VSS"),
    ("xrst", "nmos", 0.5, 0.13, "sense", "pdi", "VSS"),
    ("xgr", "nmos", 0.5, 0.13, "kick_g", "pdi", "VSS"),
    ("xvr", "nmos", 0.5, 0.13, "det", "pdi", "VSS"),
    TAP,
] + comparator_pair + [
    TAP,
    ("xct", "nmos", 4.0, 2.0, "ctail", "IBN", "VSS"),
    ("xgn", "nmos", 2.0, 1.0, "kick_g", "IBN", "VSS"),
    ("xkick", "nmos", 1.0, 0.5, "VG", "kick_g", "kick_s"),
    ("xken", "nmos", 1.0, 0.5, "kick_s", "pdb", "kick_r"),
    ("xvin", "nmos", 0.3, 0.13, "pre_g", "det", "VSS"),
    ("xpre", "nmos", 1.0, 0.13, "pre_tap", "pre_g", "VSS"),
    TAP,
]
for n in range(1, 5):
    nmos_row.append(("xvp%d" % n, "nmos", 0.15, 15.0, "det" if n == 1 else "dp_%d" % n, "pdk",
                     "VSS" if n == 4 else "dp_%d" % (n + 1)))
    if n % 2 == 0:
        nmos_row.append(TAP)

load_pair = [
    ("xcpd1", "pmos", 2.0, 4.0, "VDD", "VDD", "VDD"),
    ("xcp1", "pmos", 2.0, 4.0, "cm", "cm", "VDD"),
    ("xcp2", "pmos", 2.0, 4.0, "sense", "cm", "VDD"),
    ("xcp2", "pmos", 2.0, 4.0, "sense", "cm", "VDD"),
    ("xcp1", "pmos", 2.0, 4.0, "cm", "cm", "VDD"),
    ("xcpd2", "pmos", 2.0, 4.0, "VDD", "VDD", "VDD"),
]
pmos_row = [
    TAP,
    ("xinv1p", "pmos", 0.15, 8.0, "pdb", "PD", "VDD"),
    ("xinv2p", "pmos", 0.6, 0.13, "pdi", "pdb", "VDD"),
    ("xinv3p", "pmos", 0.15, 1.0, "pdk", "pdi", "VDD"),
    ("xpug", "pmos", 2.0, 0.13, "VG", "pdb", "VDD"),
    ("xcmr", "pmos", 0.5, 0.13, "cm", "pdb", "VDD"),
    ("xgs", "pmos", 1.0, 0.13, "gate_s", "pdi", "VDD"),
    ("xgp", "pmos", 1.0, 0.5, "kick_g", "sense", "gate_s"),
    TAP,
] + load_pair + [TAP] + [("xms", "pmos", 4.0, 4.0, "srep", "VG", "VDD")] * 4 + [
    ("xvd", "pmos", 4.0, 0.5, "det", "VG", "VDD"),
    ("xvip", "pmos", 0.3, 0.13, "pre_g", "det", "VDD"),
    TAP,
]

# Resistor rows, as (instance, l) in row order, None for an end dummy
replica_row = ([None] + [("xrr%d" % n, 26.2) for n in range(1, 8)]
               + [("xrr8a", 13.1), ("xrr8b", 13.1)]
               + [("xrr%d" % n, 26.2) for n in range(9, 33)] + [None])
kick_short_row = [None] + [("xrk%d" % n, 26.2) for n in range(1, 9)] + [None]
kick_long_row = [None] + [("xrk%d" % n, 104.8) for n in range(9, 27)] + [None]
dummy_length = {"replica": 26.2, "kick_short": 26.2, "kick_long": 104.8}

# Read the schematic's devices
devices = {}
try:
    with open(schematic_path) as handle:
        for line in handle:
            fields = line.split()
            if not fields or not fields[0].lower().startswith("x"):
                continue
            params = dict(re.findall(r"(\w+)=([\w.]+)", line))
            nodes = [field for field in fields[1:] if "=" not in field]
            devices[fields[0]] = {"model": nodes[-1], "w": float(params["w"].rstrip("u")),
                                  "l": float(params["l"].rstrip("u")),
                                  "nodes": nodes[:-1]}
except (OSError, KeyError) as error:
    fail(f"cannot read {schematic_path}: {error}")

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
if halves[0] % 2:
    fail("the tap's halves must meet at their tops, so the first half needs an even position")
short = [item for item in kick_short_row[1:-1] if item[1] == 26.2]
long = [item for item in kick_long_row[1:-1] if item[1] == 104.8]
if len(short) != 8 or len(long) != 18:
    fail(f"the kick has {len(short)} short and {len(long)} long segments, not 8 and 18")
dummies = {name for name, device in resistors.items() if set(device["nodes"]) == {"VSS"}}
if len(dummies) != 6:
    fail(f"the schematic has {len(dummies)} resistor dummies, the rows draw 6")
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
# Every net has one Metal3 track in the channel below its row. Drains and sources
# drop to it in Metal2, gates in Metal4, and nets of several rows meet on Metal4 columns.
track_pitch = 0.6
track_width = 0.3
column_pitch = 0.8
device_gap = 1.0
terminals = {}


def cut(name, x, y):
    box(name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def add_terminal(channel, net, layer, x, y):
    terminals.setdefault(channel, []).append((net, layer, x, y))


def draw_mos(channel, item, x, y):
    """One finger with its Activ's lower left corner at (x, y); returns its width."""
    name, kind, w, l, drain, gate, source = item
    narrow = w < 0.3
    height = 0.3 if narrow else w
    drawing.place(drawing.pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng=1), x, y)
    gate_x1 = x + (0.37 if narrow else 0.34)
    right = x + l + (0.59 if narrow else 0.53)

    # Take drain and source down in Metal2 from mid-strip
    for net, strip_x in ((drain, x + 0.15), (source, right)):
        box("Metal1", strip_x - 0.15, y + height / 2 - 0.155, strip_x + 0.15, y + height / 2 + 0.155)
        cut("Via1", strip_x, y + height / 2)
        add_terminal(channel, net, "Metal2", strip_x, y + height / 2)

    # Contact the gate above the Activ and take it down in Metal4
    # A gate under 0.3 um gets a poly head, so that the contact keeps its poly enclosure.
    xc, yc = drawing.gate_contact(gate_x1, gate_x1 + l, y + height)
    if l < 0.3:
        box("GatPoly", xc - 0.15, yc - 0.15, xc + 0.15, yc + 0.15)
    via(xc, yc + 0.3, "Metal1", "Metal4")
    add_terminal(channel, gate, "Metal4", xc, yc + 0.3)
    return (l + 0.74 if narrow else l + 0.68), y + height + 1.2


def draw_tap(channel, kind, net, x, y):
    drawing.place(drawing.pcell(kind, w="1u", l="1u"), x, y)
    cut("Via1", x + 0.5, y + 0.5)
    add_terminal(channel, net, "Metal2", x + 0.5, y + 0.5)
    return 1.0


def draw_mos_row(channel, row, tap_kind, tap_net, x, y):
    """A row of fingers and taps; returns its right edge and its top."""
    cursor, top = x, y
    for item in row:
        if item == TAP:
            cursor += draw_tap(channel, tap_kind, tap_net, cursor, y) + device_gap
            continue
        width, height = draw_mos(channel, item, cursor, y)
        cursor += width + device_gap
        top = max(top, height)
    return cursor - device_gap, top


segment_pitch = 2.0


def draw_resistor_row(channel, row_name, row, start_net, end_net, start_end, x, y):
    """A chain of rppd segments, strapped at alternating ends, with a dummy at each end.

    Returns the row's right edge and the x of each site."""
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

    # Strap the chain at alternating ends
    end = start_end
    cut("Via1", sites[1] + 0.5, terminal_y(1, end))
    add_terminal(channel, start_net, "Metal2", sites[1] + 0.5, terminal_y(1, end))
    for k in range(1, len(row) - 2):
        end = "top" if end == "bottom" else "bottom"
        if terminal_y(k, end) != terminal_y(k + 1, end):
            fail(f"the strap from {row[k][0]} to {row[k + 1][0]} joins ends at different heights")
        level = terminal_y(k, end)
        box("Metal1", sites[k] + 0.02, level - 0.15, sites[k + 1] + 0.98, level + 0.15)
        if row[k][0] == "xrr8a":
            cut("Via1", sites[k] + 1.5, level)
            add_terminal(channel, "tap", "Metal2", sites[k] + 1.5, level)
    end = "top" if end == "bottom" else "bottom"
    last = len(row) - 2
    cut("Via1", sites[last] + 0.5, terminal_y(last, end))
    add_terminal(channel, end_net, "Metal2", sites[last] + 0.5, terminal_y(last, end))
    return sites[-1] + 1.2, sites


def channel_tracks(channel, top):
    """Assign one track to each net of a channel, from the top down."""
    nets = []
    for net, *_ in terminals[channel]:
        if net not in nets:
            nets.append(net)
    return {net: top - index * track_pitch for index, net in enumerate(nets)}


def channel_height(count):
    return 1.0 + (count - 1) * track_pitch + 0.5


def net_count(row, extra):
    nets = set(extra)
    for item in row:
        if item != TAP:
            nets.update(item[4:])
    return len(nets)


# Place the long kick row at the left, its channel below the whole cell
long_x, long_y = 0.0, 0.0
long_right, _ = draw_resistor_row("long", "kick_long", kick_long_row, "pre_tap", "VSS", "bottom",
                                  long_x, long_y)

# Stack the MOS rows and the short resistor rows to its right
column_x = long_right + 4.0
keep_y = channel_height(net_count(keep_row, ["VSS"]))
keep_right, keep_top = draw_mos_row("keep", keep_row, "ptap1", "VSS", column_x, keep_y)

nmos_y = keep_top + 1.0 + channel_height(net_count(nmos_row, ["VSS"]))
nmos_right, nmos_top = draw_mos_row("nmos", nmos_row, "ptap1", "VSS", column_x, nmos_y)

pmos_y = nmos_top + 1.0 + channel_height(net_count(pmos_row, ["VDD"]))
pmos_right, pmos_top = draw_mos_row("pmos", pmos_row, "ntap1", "VDD", column_x, pmos_y)
box("NWell", column_x - 0.8, pmos_y - 0.8, pmos_right + 0.8, pmos_top - 0.3)

band_y = pmos_top + 1.0 + channel_height(6) + 0.43
band_x = column_x + 2.0
draw_tap("band", "ptap1", "VSS", column_x, band_y)
replica_right, _ = draw_resistor_row("band", "replica", replica_row, "srep", "VSS", "top",
                                     band_x, band_y)
short_x = replica_right + 4.0
short_right, _ = draw_resistor_row("band", "kick_short", kick_short_row, "kick_r", "pre_tap",
                                   "top", short_x, band_y)
draw_tap("band", "ptap1", "VSS", short_right + 1.0, band_y)
draw_tap("long", "ptap1", "VSS", long_right + 1.0, long_y)

# Lay the tracks of each channel just below its row
channel_top = {"long": long_y - 1.2, "keep": keep_y - 1.0, "nmos": nmos_y - 1.0,
               "pmos": pmos_y - 1.0, "band": band_y - 1.43}
tracks = {channel: channel_tracks(channel, top) for channel, top in channel_top.items()}
rows_of = {}
for channel, assigned in tracks.items():
    for net in assigned:
        rows_of.setdefault(net, []).append(channel)
shared = sorted(net for net, channels in rows_of.items() if len(channels) > 1)
right_edge = max(keep_right, nmos_right, pmos_right, short_right + 2.0)
column_of = {net: right_edge + 2.0 + index * column_pitch for index, net in enumerate(shared)}
for channel, assigned in tracks.items():
    for net, track_y in assigned.items():
        xs = [x for name, _, x, _ in terminals[channel] if name == net]
        if net in column_of:
            xs.append(column_of[net])
        box("Metal3", min(xs) - 0.25, track_y - track_width / 2, max(xs) + 0.25,
            track_y + track_width / 2)
        if net in column_of:
            cut("Via3", column_of[net], track_y)

    # Drop every terminal to its track
    for net, layer, x, y in terminals[channel]:
        track_y = assigned[net]
        if layer == "Metal2":
            box("Metal2", x - 0.12, track_y - 0.145, x + 0.12, y + 0.145)
            cut("Via2", x, track_y)
        else:
            box("Metal4", x - 0.15, track_y - 0.15, x + 0.15, y)
            cut("Via3", x, track_y)

# Run the shared nets up their Metal4 columns
for net, x in column_of.items():
    levels = [tracks[channel][net] for channel in rows_of[net]]
    box("Metal4", x - 0.15, min(levels) - 0.15, x + 0.15, max(levels) + 0.15)

# Label the ports and the probed nets on their tracks
for net in ("PD", "VG", "VA", "IBN", "VDD", "VSS", "kick_g", "sense", "tap"):
    channel = rows_of[net][0]
    x = min(x for name, _, x, _ in terminals[channel] if name == net)
    drawing.label("Metal3", net, x, tracks[channel][net])

# Check the wiring grid before writing
for channel, assigned in tracks.items():
    xs = sorted((x, layer, net) for net, layer, x, _ in terminals[channel])
    for (x1, layer1, net1), (x2, layer2, net2) in zip(xs, xs[1:]):
        if layer1 == layer2 and net1 != net2 and x2 - x1 < 0.45:
            fail(f"{layer1} drops of {net1} and {net2} in the {channel} channel are "
                 f"{x2 - x1:.2f} um apart")

drawing.write(gds_path)
