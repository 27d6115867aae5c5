# Draw the core loop OTA of the 3.3 V variant

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sbg_draw import Drawing, fail as drawing_fail, read_devices, snap  # noqa: E402

SCRIPT = "draw_ota_hv"
gds_path = globals().get("out", "build/gds/sbg_ota_hv.gds")
schematic_path = globals().get("schematic", "circuits/sbg_ota_hv.spice")


def fail(message):
    drawing_fail(SCRIPT, message)


print(f"{SCRIPT}: reading {schematic_path}, writing {gds_path}")


# Fingers, as kit PCells with their nets
# w is the PCell's whole width, so a finger of a multi-finger PCell is w / fingers wide.
def mos(name, kind, w, l, source, gate, drain, fingers=1):
    return {"name": name, "kind": kind, "w": w, "l": l, "ng": fingers,
            "nets": {"source": source, "gate": gate, "drain": drain}}


def rail_of(kind):
    return "VSS" if kind == "nmos" else "VDD"


def group(pattern, devices, dummies):
    """The fingers of a matched pair in the order of a pattern such as DABBAD."""
    names = iter(dummies)
    fingers = []
    for letter in pattern:
        finger = dict(devices[letter])
        if letter == "D":
            finger["name"] = next(names)
        fingers.append(finger)
    return fingers


def dummy(kind, w, l):
    rail = rail_of(kind)
    return mos("", kind, w, l, rail, rail, rail)


# Matched groups
# Five load fingers a side share a centroid only around a middle dummy.
load = group("DABBAADBBABAD", {
    "A": mos("xm3", "nmos", 1.6, 2.0, "s3", "d1", "d1"),
    "B": mos("xm4", "nmos", 1.6, 2.0, "s4", "d2", "d2"),
    "D": dummy("nmos", 1.6, 2.0)}, ["xld1", "xld3", "xld2"])
mirror = group("DABBAABBAABBAABBAD", {
    "A": mos("xm5", "nmos", 1.6, 2.0, "s5", "d1", "c5"),
    "B": mos("xm6", "nmos", 1.6, 2.0, "s6", "d2", "c6"),
    "D": dummy("nmos", 1.6, 2.0)}, ["xnd1", "xnd2"])
cascode = group("DABD", {
    "A": mos("xm9", "nmos", 4.0, 4.0, "c5", "common", "OUT"),
    "B": mos("xm10", "nmos", 4.0, 4.0, "c6", "common", "p"),
    "D": dummy("nmos", 4.0, 4.0)}, ["xcd1", "xcd2"])
pair = {
    "A": mos("xm1", "pmos", 40.6, 2.0, "common", "INP", "d1", fingers=8),
    "B": mos("xm2", "pmos", 40.0, 2.0, "common", "INN", "d2", fingers=8),
    "D": dummy("pmos", 5.0, 2.0)}
pair_low = group("DABD", pair, ["xpd1", "xpd2"])
pair_high = group("DBAD", pair, ["xpd3", "xpd4"])
pmos_mirror = group("DABBAD", {
    "A": mos("xm7", "pmos", 8.0, 2.0, "s7", "p", "p"),
    "B": mos("xm8", "pmos", 8.0, 2.0, "s8", "p", "OUT"),
    "D": dummy("pmos", 8.0, 2.0)}, ["xmd1", "xmd2"])
clamps_low = [mos("xc3", "nmos", 2.0, 1.0, "VSS", "s3", "s3"),
              mos("xc4", "nmos", 2.0, 1.0, "VSS", "s4", "s4")]
clamps_high = [mos("xc5", "nmos", 2.0, 1.0, "VSS", "s5", "s5"),
               mos("xc6", "nmos", 2.0, 1.0, "VSS", "s6", "s6")]

# MOS rows from the bottom up, each a list of (left edge, fingers)
# Every row has its sources and drains below and its gates above. The rail side says
# where the rail's Metal1 ties run: down from the strips, or up from the gate ties.
# The pair's rows align their fingers at the bottom and at the top, which keeps xm1's
# and xm2's centroids equal in y with unequal finger widths and on the 5 nm grid.
finger_gap = 0.7
mos_rows = [
    {"name": "load", "rail": "down", "align": "centre", "parts": [(2.5, clamps_low), (7.56, load)]},
    {"name": "mirror", "rail": "up", "align": "centre",
     "parts": [(2.5, mirror), (67.7, cascode), (89.5, clamps_high)]},
    {"name": "pair_low", "rail": "down", "align": "bottom", "parts": [(4.8, pair_low), (67.7, pmos_mirror)]},
    {"name": "pair_high", "rail": "up", "align": "top", "parts": [(4.8, pair_high)]},
]


# Resistor rows, a letter a segment, with a chain for each letter as (instance prefix,
# net at its left end, net at its right end). Both ends of a chain face the channel.
def chain_sites(pattern, letter):
    return [k for k, value in enumerate(pattern) if value == letter]


segment_w, segment_l, segment_pitch = 1.0, 26.2, 2.0
resistor_rows = [
    {"name": "r34", "band": "low", "x": 2.3, "pattern": "D" + "ABBA" * 8 + "D",
     "chains": {"A": ("xr3_", "s3", "VSS"), "B": ("xr4_", "s4", "VSS")}, "dummies": ["xr34d1", "xr34d2"]},
    {"name": "tail", "band": "low", "x": 72.3, "pattern": "A" * 14,
     "chains": {"A": ("xrt", "common", "TAIL")}, "dummies": []},
    {"name": "r56", "band": "high", "x": 2.3, "pattern": "D" + "ABBA" * 5 + "D",
     "chains": {"A": ("xr5_", "VSS", "s5"), "B": ("xr6_", "VSS", "s6")}, "dummies": ["xr56d1", "xr56d2"]},
    {"name": "r78", "band": "high", "x": 48.3, "pattern": "D" + "ABBA" * 4 + "D",
     "chains": {"A": ("xr7_", "s7", "VDD"), "B": ("xr8_", "s8", "VDD")}, "dummies": ["xr78d1", "xr78d2"]},
]
ends_side = {"low": "top", "high": "bottom"}

# Channels between the rows, each a list of Metal3 track levels from the bottom up, and a pitch
# Nets on one level must not overlap along it. d1 and d2 are kept off neighbouring levels,
# because coupling between them counts twice for the differential signal (16 fF of it
# cost 3.6 deg of phase margin at ss_cold).
channels = {
    "low": [["d2"], ["s4"], ["s3", "TAIL"], ["d1"]],
    "load": [["s5"], ["s6"], ["c5"], ["c6"], ["OUT"], ["p"]],
    "mirror": [["p"], ["OUT"], ["d2", "s8"], ["common"], ["d1", "s7"]],
    "pair_low": [["INP"], ["INN"], ["d2"], ["common"], ["d1"]],
    "pair_high": [["INP"], ["INN"], ["s5"], ["s6"], ["s7"], ["s8"]],
}
channel_pitch = {"low": 1.0, "load": 0.8, "mirror": 1.0, "pair_low": 1.0, "pair_high": 0.8}

# Metal4 spines that join a net's tracks across channels, at free columns of the rows
# d1 and d2 rise between the mirror row's gate risers, near the middle of their tracks.
# common rises from the tail's end, which sits under its column.
spine_x = {"d1": 24.0, "d2": 31.0, "INP": 55.0, "INN": 55.9, "s7": 59.6, "s8": 60.5,
           "s5": 65.7, "s6": 66.6, "common": 72.8, "OUT": 77.6, "p": 83.0}

# Channels that carry the labels of the ports on tracks; VDD and VSS go on the rings
port_channel = {"INP": "pair_low", "INN": "pair_low", "OUT": "load", "TAIL": "low"}


# Read the schematic's devices
devices = read_devices(SCRIPT, schematic_path)

# Check the MOS fingers against the schematic
drawn = {}
for row in mos_rows:
    for _, fingers in row["parts"]:
        for finger in fingers:
            entry = drawn.setdefault(finger["name"], {"kind": finger["kind"], "l": finger["l"],
                                                      "w": 0.0, "ng": 0, "nets": finger["nets"]})
            if (entry["kind"], entry["l"], entry["nets"]) != (finger["kind"], finger["l"], finger["nets"]):
                fail(f"{finger['name']} is drawn with mixed fingers")
            if finger["w"] / finger["ng"] > 10.0:
                fail(f"{finger['name']} has fingers of {finger['w'] / finger['ng']:g} um, "
                     "over the thick-oxide PCell's 10 um")
            entry["w"] += finger["w"]
            entry["ng"] += finger["ng"]
mos_devices = {name: device for name, device in devices.items() if device["model"].startswith("sg13_hv_")}
for name, device in sorted(mos_devices.items()):
    if name not in drawn:
        fail(f"{name} is in the schematic but not drawn")
    entry = drawn[name]
    drain, gate, source, bulk = device["nodes"]
    if device["model"] != "sg13_hv_" + entry["kind"] or bulk != rail_of(entry["kind"]):
        fail(f"{name} is drawn as {entry['kind']}, the schematic has {device['model']} on {bulk}")
    if (abs(entry["w"] - device["w"]) > 1e-6 or abs(entry["l"] - device["l"]) > 1e-6
            or entry["ng"] != device["ng"]):
        fail(f"{name} is drawn {entry['w']:g}u/{entry['l']:g}u in {entry['ng']} fingers, "
             f"the schematic has {device['w']:g}u/{device['l']:g}u in {device['ng']}")
    if entry["nets"] != {"source": source, "gate": gate, "drain": drain}:
        fail(f"{name} is drawn on {entry['nets']}, the schematic has d {drain} g {gate} s {source}")
for name in drawn:
    if name not in mos_devices:
        fail(f"{name} is drawn but not in the schematic")


# Check the resistor rows against the schematic
def chain_order(prefix, start, end):
    """The schematic's segments of one chain, walked from one end net to the other."""
    segments = {name: device for name, device in devices.items()
                if device["model"] == "rppd" and name.startswith(prefix)
                and re.fullmatch(re.escape(prefix) + r"\d+", name)}
    order, net = [], start
    while net != end or not order:
        step = [name for name, device in segments.items()
                if name not in order and net in device["nodes"][:2]]
        if len(step) != 1:
            fail(f"the chain {prefix} does not run from {start} to {end} in the schematic")
        order.append(step[0])
        first, second = segments[step[0]]["nodes"][:2]
        net = second if first == net else first
    if len(order) != len(segments):
        fail(f"the chain {prefix} has segments off its path from {start} to {end}")
    for name in order:
        if (segments[name]["w"], segments[name]["l"], segments[name]["nodes"][2]) != (segment_w, segment_l, "VSS"):
            fail(f"{name} is not a {segment_w:g} by {segment_l:g} um segment on VSS")
    return order


resistors = {name: device for name, device in devices.items() if device["model"] == "rppd"}
placed = set()
for row in resistor_rows:
    pattern = row["pattern"]
    if row["dummies"] and (pattern[0] != "D" or pattern[-1] != "D" or pattern.count("D") != 2):
        fail(f"the {row['name']} row needs exactly one dummy at each end")
    for letter, (prefix, left_net, right_net) in row["chains"].items():
        order = chain_order(prefix, left_net, right_net)
        if len(order) != len(chain_sites(pattern, letter)):
            fail(f"the {row['name']} row has {len(chain_sites(pattern, letter))} segments of "
                 f"{prefix}, the schematic has {len(order)}")
        placed.update(order)
    for name in row["dummies"]:
        if name not in resistors or set(resistors[name]["nodes"]) != {"VSS"}:
            fail(f"the dummy {name} is not in the schematic with every terminal on VSS")
        placed.add(name)
for name in resistors:
    if name not in placed:
        fail(f"{name} is in the schematic but not drawn")


# Lay out every MOS row along x
def activ_width(finger):
    return finger["ng"] * finger["l"] + (finger["ng"] - 1) * 0.38 + 0.68


sites = []
for row in mos_rows:
    row["sites"] = []
    right = None
    for left, fingers in row["parts"]:
        if right is not None and left < right + finger_gap:
            fail(f"the parts of the {row['name']} row overlap at x = {left:.2f} um")
        x = left
        part = []
        for finger in fingers:
            site = dict(finger, row=row["name"], x=x)
            part.append(site)
            x += activ_width(finger) + finger_gap
        right = x - finger_gap
        row["sites"].append(part)
        sites.extend(part)


def finger_centres(site):
    """Centre of each gate finger of a site, in x only; rows set y later."""
    pitch = site["l"] + 0.38
    return [site["x"] + 0.34 + j * pitch + site["l"] / 2 for j in range(site["ng"])]


# Check the placement map before anything is drawn
# Each pair needs one centroid in x, and the quad also in y. Rows get their heights
# later, so y is checked here as row order and again once the rows are stacked.
row_index = {row["name"]: n for n, row in enumerate(mos_rows)}
matched = [("pair", "xm1", "xm2", ["pair_low", "pair_high"]),
           ("load", "xm3", "xm4", ["load"]),
           ("mirror", "xm5", "xm6", ["mirror"]),
           ("cascode", "xm9", "xm10", ["mirror"]),
           ("PMOS mirror", "xm7", "xm8", ["pair_low"])]
for label, first, second, row_names in matched:
    placed_sites = [site for site in sites if site["row"] in row_names and site["name"] in (first, second)]
    centroids = {}
    for name in (first, second):
        points = [(x, row_index[site["row"]]) for site in placed_sites if site["name"] == name
                  for x in finger_centres(site)]
        centroids[name] = (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))
        if sum(site["ng"] for site in placed_sites if site["name"] == name) != drawn[name]["ng"]:
            fail(f"the {label} group does not hold every finger of {name}")
    (x1, y1), (x2, y2) = centroids[first], centroids[second]
    parts = [part for row_name in row_names for part in mos_rows[row_index[row_name]]["sites"]
             if any(site["name"] in (first, second) for site in part)]
    single = len(placed_sites) == 2 and len(parts) == 1
    if single:
        # One finger a side can't share a centroid, so the two flank the group's centre
        part = parts[0]
        centre = (finger_centres(part[0])[0] + finger_centres(part[-1])[-1]) / 2
        if abs((x1 + x2) / 2 - centre) > 1e-6 or abs(placed_sites[0]["x"] - placed_sites[1]["x"]) > (
                activ_width(placed_sites[0]) + finger_gap + 1e-6):
            fail(f"{first} and {second} do not flank the centre of their group")
    elif abs(x1 - x2) > 1e-6 or abs(y1 - y2) > 1e-6:
        fail(f"{label}: {first} centroid at x = {x1:.3f} um, row {y1:g} differs from "
             f"{second} at x = {x2:.3f} um, row {y2:g}")
    for row_name, part in zip(row_names, parts):
        for end in (part[0], part[-1]):
            if len(set(end["nets"].values())) != 1 or end["nets"]["gate"] != rail_of(end["kind"]):
                fail(f"the {label} group in the {row_name} row needs a dummy at each end")
        run_length, longest, previous = 0, 0, None
        for site in part:
            run_length = run_length + 1 if site["name"] == previous else 1
            previous = site["name"]
            if site["name"] in (first, second):
                longest = max(longest, run_length)
        if longest > 2:
            fail(f"the {label} group in the {row_name} row has {longest} fingers of one device in a run")
    print(f"{SCRIPT}: {label} {first} and {second} at x = {x1:.2f} and {x2:.2f} um, "
          f"{'flanking the centre' if single else 'one centroid'}")

for row in resistor_rows:
    pattern = row["pattern"]
    letters = list(row["chains"])
    if len(letters) == 2:
        centres = [sum(chain_sites(pattern, letter)) / len(chain_sites(pattern, letter)) for letter in letters]
        if abs(centres[0] - centres[1]) > 1e-9:
            fail(f"the {row['name']} row's chains do not share a centroid")
        for start in range(1, len(pattern) - 1, 4):
            block = pattern[start:start + 4]
            if block not in ("ABBA", "BAAB"):
                fail(f"the {row['name']} row has {block} where an ABBA group belongs")
    print(f"{SCRIPT}: resistor row {row['name']} {pattern} checked")


# Stack the rows and channels from the bottom up
# Rails and bars are ptap or ntap strips 1 um high. The lists below give their lower edges.
width = 101.5
ring = 1.0
drawing = Drawing("sbg_ota_hv")
box, via = drawing.box, drawing.via

band_base = {"low": 3.0}
bar_y = {"low": band_base["low"] + segment_l + 0.43 + 0.82 + 0.75}
track_y = {}


def stack_tracks(channel, first):
    pitch = channel_pitch[channel]
    for n, level in enumerate(channels[channel]):
        for net in level:
            track_y[channel, net] = first + n * pitch
    return first + (len(channels[channel]) - 1) * pitch


def finger_height(site):
    return site["w"] / site["ng"]


# A row's lowest Via1 pad clears the top track below it by a space and a pad
bottom_gap = 0.5 + 0.85
top_track = stack_tracks("low", bar_y["low"] + ring + 0.9)
for row in mos_rows:
    row_sites = [site for part in row["sites"] for site in part]
    tallest = max(finger_height(site) for site in row_sites)
    if row["name"] == "pair_low":
        # The well of the pair sits above the mirror's channel, with bar and ntap between
        bar_y["middle"] = top_track + 0.6
        well_bottom = bar_y["middle"] + ring + 1.0
        ntap_bottom = well_bottom + 0.62
        bottom = snap(ntap_bottom + ring + 0.18 + 0.85)
    else:
        bottom = snap(top_track + bottom_gap)
    for site in row_sites:
        offset = {"bottom": 0.0, "centre": (tallest - finger_height(site)) / 2,
                  "top": tallest - finger_height(site)}[row["align"]]
        site["y"] = bottom + offset
        site["top"] = site["y"] + finger_height(site)
        if abs(snap(site["y"]) - site["y"]) > 1e-9:
            fail(f"{site['name']} in the {row['name']} row sits off the 5 nm grid at y = {site['y']:.4f} um")

    # Tracks above clear the gate risers' via pads, and Metal1 ties where there are no risers
    gate_top = max(site["top"] for site in row_sites) + 1.0
    if row["name"] == "pair_high":
        ntap_top = gate_top + 0.35
        well_top = ntap_top + ring + 0.62
        top_track = stack_tracks("pair_high", gate_top + 0.55)
    else:
        top_track = stack_tracks(row["name"], gate_top + 0.55)

bar_y["high"] = max(top_track + 0.6, well_top + 1.0)
band_base["high"] = bar_y["high"] + ring + 0.3 + 1.25
ring_top = band_base["high"] + segment_l + 0.43 + 0.82 + 0.5
height = ring_top + ring

# Check the quad's centroid in y now that the rows have heights
pair_sites = [site for site in sites if site["name"] in ("xm1", "xm2")]
quad_y = {name: sum(site["y"] + finger_height(site) / 2 for site in pair_sites if site["name"] == name) / 2
          for name in ("xm1", "xm2")}
if abs(quad_y["xm1"] - quad_y["xm2"]) > 1e-6:
    fail(f"the pair's centroids differ in y: {quad_y['xm1']:.4f} against {quad_y['xm2']:.4f} um")
print(f"{SCRIPT}: pair quad centred at y = {quad_y['xm1']:.3f} um for both devices")


# Keep a list of every vertical run in Metal2 and Metal4, to check them before writing
runs = []


def run(layer, net, x, y1, y2):
    low, high = min(y1, y2), max(y1, y2)
    box(layer, x - 0.15, low, x + 0.15, high)
    runs.append((layer, net, x, low - 0.25, high + 0.25))


def land(channel, net, x, layer):
    """A via from a vertical run onto the net's track, and the track's reach."""
    y = track_y[channel, net]
    if layer == "Metal2":
        via(x, y, "Metal2", "Metal3")
    else:
        via(x, y, "Metal3", "Metal4")
    reach.setdefault((channel, net), []).append(x)
    landings.setdefault((channel, net), []).append((x, layer))


reach = {}
landings = {}


# Place the MOS fingers and wire them to the channels
# Drains and sources drop in Metal2 from a Via1 below the Activ into the channel below,
# gates rise in Metal4 from their pad into the channel above. A gate on one of its
# finger's own nets is tied to that strip in Metal1 above the Activ instead.
channel_below = {"load": "low", "mirror": "load", "pair_low": "mirror", "pair_high": "pair_low"}
rail_target = {"load": bar_y["low"] + 0.5, "mirror": bar_y["middle"] + 0.5,
               "pair_low": ntap_bottom + 0.5, "pair_high": ntap_top + 0.5}
pcells = {}
for row in mos_rows:
    below = channel_below[row["name"]]
    for part in row["sites"]:
        pads = []
        for site in part:
            key = (site["kind"], site["w"], site["l"], site["ng"])
            if key not in pcells:
                device = "nmosHV" if site["kind"] == "nmos" else "pmosHV"
                pcells[key] = drawing.pcell(device, w=f"{site['w']:g}u", l=f"{site['l']:g}u", ng=site["ng"])
            drawing.place(pcells[key], site["x"], site["y"])
            pitch = site["l"] + 0.38
            nets = site["nets"]
            rail = rail_of(site["kind"])

            # Drop each strip to its track or tie it to the rail
            tied = []
            for k in range(site["ng"] + 1):
                strip = site["x"] + 0.15 + k * pitch
                net = nets["source"] if k % 2 == 0 else nets["drain"]
                if net == nets["gate"]:
                    tied.append(strip)
                if net == rail and row["rail"] == "down":
                    box("Metal1", strip - 0.08, rail_target[row["name"]], strip + 0.08, site["y"])
                elif net == rail:
                    if net != nets["gate"]:
                        box("Metal1", strip - 0.08, site["top"], strip + 0.08, rail_target[row["name"]])
                else:
                    box("Metal1", strip - 0.08, site["y"] - 0.6, strip + 0.08, site["y"])
                    via(strip, site["y"] - 0.6, "Metal1", "Metal2")
                    run("Metal2", net, strip, site["y"] - 0.6, track_y[below, net])
                    land(below, net, strip, "Metal2")

            # Contact every gate finger, and tie the gate to its own strips
            for j in range(site["ng"]):
                x1 = site["x"] + 0.34 + j * pitch
                xc, _ = drawing.gate_contact(x1, x1 + site["l"], site["top"])
                pads.append((xc, site["top"], nets["gate"], site))
            for strip in tied:
                box("Metal1", strip - 0.08, site["top"], strip + 0.08, site["top"] + 1.0)
            if tied:
                pad_x = [x for x, _, _, owner in pads if owner is site]
                box("Metal1", min(tied + pad_x) - 0.2, site["top"] + 0.6,
                    max(tied + pad_x) + 0.2, site["top"] + 1.0)
            if tied and nets["gate"] == rail and row["rail"] == "up":
                centre = sum(pad_x) / len(pad_x)
                box("Metal1", centre - 0.15, site["top"] + 0.6, centre + 0.15, rail_target[row["name"]])

        # Join the pads of neighbouring fingers on one gate, and raise gates that no strip ties
        groups = []
        for pad in pads:
            if groups and groups[-1][-1][2] == pad[2] and groups[-1][-1][1] == pad[1]:
                groups[-1].append(pad)
            else:
                groups.append([pad])
        for members in groups:
            xs = [x for x, _, _, _ in members]
            top = members[0][1]
            net = members[0][2]
            box("Metal1", min(xs) - 0.2, top + 0.6, max(xs) + 0.2, top + 1.0)
            if any(net in (owner["nets"]["source"], owner["nets"]["drain"]) for *_, owner in members):
                continue
            riser = xs[len(xs) // 2]
            via(riser, top + 0.8, "Metal1", "Metal4")
            run("Metal4", net, riser, top + 0.8, track_y[row["name"], net])
            land(row["name"], net, riser, "Metal4")


# Place the resistor rows
def terminal_y(row, end):
    base = band_base[row["band"]]
    return base - 0.28 if end == "bottom" else base + segment_l + 0.28


segment = drawing.pcell("rppd", w=f"{segment_w:g}u", l=f"{segment_l:g}u")
ring_rails = {"low": (0.0, bar_y["low"]), "high": (bar_y["high"], ring_top)}
for row in resistor_rows:
    base = band_base[row["band"]]
    xs = [row["x"] + k * segment_pitch for k in range(len(row["pattern"]))]
    for x in xs:
        drawing.place(segment, x, base)
    below_rail, above_rail = ring_rails[row["band"]]

    # Tie each dummy's ends to the rails above and below it
    for k, letter in enumerate(row["pattern"]):
        if letter == "D":
            centre = xs[k] + segment_w / 2
            box("Metal1", centre - 0.15, below_rail + 0.5, centre + 0.15, terminal_y(row, "bottom"))
            box("Metal1", centre - 0.15, terminal_y(row, "top"), centre + 0.15, above_rail + 0.5)

    # Chain each resistor at alternating ends, so that both of its ends face the channel
    # A strap that spans others sits one level further out than the deepest inside it.
    straps = {"top": [], "bottom": []}
    far_side = "bottom" if ends_side[row["band"]] == "top" else "top"
    for letter, (_, left_net, right_net) in row["chains"].items():
        chain = chain_sites(row["pattern"], letter)
        for n in range(len(chain) - 1):
            end = far_side if n % 2 == 0 else ends_side[row["band"]]
            straps[end].append((chain[n], chain[n + 1]))
        if len(chain) % 2:
            fail(f"the {row['name']} row's {letter} chain has an odd count, so its ends face apart")

        # Take each end to its net
        for k, net in ((chain[0], left_net), (chain[-1], right_net)):
            x = xs[k] + segment_w / 2
            y = terminal_y(row, ends_side[row["band"]])
            if row["band"] == "low":
                if net == "VSS":
                    box("Metal1", x - 0.15, y, x + 0.15, bar_y["low"] + 0.5)
                elif net == "common":
                    via(x, y, "Metal1", "Metal4")
                    spine_base = y
                else:
                    via(x, y, "Metal1", "Metal4")
                    run("Metal4", net, x, y, track_y["low", net])
                    land("low", net, x, "Metal4")
            else:
                if net == "VSS":
                    box("Metal1", x - 0.15, bar_y["high"] + 0.5, x + 0.15, y)
                elif net == "VDD":
                    via(x, y, "Metal1", "Metal2")
                    run("Metal2", net, x, y, ntap_top + 0.5)
                    via(x, ntap_top + 0.5, "Metal1", "Metal2")
                else:
                    via(x, y, "Metal1", "Metal2")
                    run("Metal2", net, x, y, track_y["pair_high", net])
                    land("pair_high", net, x, "Metal2")

    for end, spans in straps.items():
        for a, b in spans:
            for c, d in spans:
                if a < c < b < d:
                    fail(f"resistor straps {a}-{b} and {c}-{d} cross at the {end} of the {row['name']} row")
        depth = {}
        for a, b in sorted(spans, key=lambda span: span[1] - span[0]):
            inner = [depth[c, d] for c, d in depth if a < c and d < b]
            depth[a, b] = 1 + max(inner) if inner else (0 if b - a == 1 else 1)
        sign = 1 if end == "top" else -1
        edge = terminal_y(row, end) + sign * 0.15
        for (a, b), level in depth.items():
            left, right = xs[a] + 0.02, xs[b] + segment_w - 0.02
            if level == 0:
                box("Metal1", left, edge - sign * 0.3, right, edge)
                continue
            near = edge + sign * (0.42 + 0.8 * (level - 1))
            far = near + sign * 0.4
            box("Metal1", left, near, right, far)
            box("Metal1", left, edge, xs[a] + segment_w - 0.02, near)
            box("Metal1", xs[b] + 0.02, edge, right, near)


# Draw the spines and the tracks
spine_ends = {}
for (channel, net) in reach:
    if net in spine_x:
        spine_ends.setdefault(net, []).append(track_y[channel, net])
spine_ends["common"].append(spine_base)
for net, x in spine_x.items():
    levels = spine_ends.get(net, [])
    if len(levels) < 2:
        fail(f"the {net} spine joins {len(levels)} track")
    run("Metal4", net, x, min(levels), max(levels))
    for channel in channels:
        if (channel, net) in reach:
            via(x, track_y[channel, net], "Metal3", "Metal4")
            reach[channel, net].append(x)
            landings[channel, net].append((x, "Metal4"))

for (channel, net), xs in reach.items():
    y = track_y[channel, net]
    box("Metal3", min(xs) - 0.25, y - 0.15, max(xs) + 0.25, y + 0.15)

# Fill between landing pads of one track that sit closer than a pad and a space
for (channel, net), pads in landings.items():
    y = track_y[channel, net]
    for layer in ("Metal2", "Metal3", "Metal4"):
        xs = sorted(x for x, kind in pads if layer in ("Metal3", kind))
        for left, right in zip(xs, xs[1:]):
            if right - left < 0.5 + 0.21:
                box(layer, left, y - 0.25, right, y + 0.25)

# Keep a few um of TAIL track for its label
tail_x = min(reach["low", "TAIL"])
box("Metal3", tail_x - 0.25, track_y["low", "TAIL"] - 0.15, tail_x + 3.0, track_y["low", "TAIL"] + 0.15)


# Ring the block with ptap on VSS, with bars across it between the bands and the rows
# The side pieces stop 0.7 um short of each bar, so that the ThickGateOx box can end
# between them, and Metal1 runs along the sides over the gaps.
def tap_strip(kind, x, y, w, h):
    drawing.place(drawing.pcell(kind, w=f"{w:.2f}u", l=f"{h:.2f}u"), x, y)


bars = [0.0, bar_y["low"], bar_y["middle"], bar_y["high"], ring_top]
for y in bars:
    tap_strip("ptap1", 0.0, y, width, ring)
for lower, upper in zip(bars, bars[1:]):
    for x in (0.0, width - ring):
        tap_strip("ptap1", x, lower + ring + 0.7, ring, upper - lower - ring - 1.4)
for x in (0.0, width - ring):
    box("Metal1", x + 0.08, 0.03, x + ring - 0.08, height - 0.03)

# Ring the PMOS rows with ntap on VDD in one NWell
ntap_left, ntap_right = 2.6, width - 2.6 - ring
tap_strip("ntap1", ntap_left, ntap_bottom, ntap_right + ring - ntap_left, ring)
tap_strip("ntap1", ntap_left, ntap_top, ntap_right + ring - ntap_left, ring)
for x in (ntap_left, ntap_right):
    tap_strip("ntap1", x, ntap_bottom + ring + 0.4, ring, ntap_top - ntap_bottom - ring - 0.8)
    box("Metal1", x + 0.08, ntap_bottom + 0.11, x + ring - 0.08, ntap_top + ring - 0.11)
box("NWell", ntap_left - 0.62, ntap_bottom - 0.62, ntap_right + ring + 0.62, ntap_top + ring + 0.62)

# Cover every thick-oxide device and the taps between the bands with one ThickGateOx box
box("ThickGateOx", -0.3, bar_y["low"] - 0.3, width + 0.3, bar_y["high"] + ring + 0.3)

# Label the ports
for net, channel in port_channel.items():
    drawing.label("Metal3", net, min(reach[channel, net]), track_y[channel, net])
drawing.label("Metal1", "VDD", ntap_left + 0.5, ntap_top + 0.5)
drawing.label("Metal1", "VSS", 0.5, 0.5)


# Check the vertical runs before writing
# Runs of one layer and different nets need a via pad and a space between them.
for index, (layer1, net1, x1, low1, high1) in enumerate(runs):
    for layer2, net2, x2, low2, high2 in runs[index + 1:]:
        if (layer1 == layer2 and net1 != net2 and abs(x1 - x2) < 0.5 + 0.21
                and low1 < high2 + 0.21 and low2 < high1 + 0.21):
            fail(f"{layer1} runs of {net1} and {net2} meet at x = {x1:.2f} and {x2:.2f} um, "
                 f"y = {max(low1, low2):.2f} um")
for channel, levels in channels.items():
    for level in levels:
        spans = sorted((min(reach[channel, net]), max(reach[channel, net]), net) for net in level)
        for (_, right, net1), (left, _, net2) in zip(spans, spans[1:]):
            if left - right < 0.5 + 0.21:
                fail(f"the {net1} and {net2} tracks of the {channel} channel overlap")
print(f"{SCRIPT}: {len(runs)} vertical runs and {len(reach)} tracks checked")
print(f"{SCRIPT}: block {width:.2f} by {height:.2f} um, {width * height:.0f} um2")

drawing.write(gds_path)
