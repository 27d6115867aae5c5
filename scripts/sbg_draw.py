# Shared drawing helpers

import os
import re
import sys

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal1.text": (8, 25), "Metal2.text": (10, 25), "Metal3.text": (30, 25),
    "Metal4.text": (50, 25), "TopMetal1.text": (126, 25),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]


def fail(script, message):
    print(f"{script}: {message}", file=sys.stderr)
    sys.exit(1)


def read_devices(script, path):
    """The devices of a SPICE file by instance name: model, nodes, w and l in um, fingers."""
    devices = {}
    try:
        with open(path) as handle:
            for line in handle:
                fields = line.split()
                if not fields or not fields[0].lower().startswith("x"):
                    continue
                params = dict(re.findall(r"(\w+)=([\w.]+)", line))
                nodes = [field for field in fields[1:] if "=" not in field]
                devices[fields[0]] = {"model": nodes[-1], "nodes": nodes[:-1],
                                      "w": float(params["w"].rstrip("u")),
                                      "l": float(params["l"].rstrip("u")),
                                      "ng": int(params.get("ng", "1"))}
    except (OSError, KeyError, ValueError) as error:
        fail(script, f"cannot read {path}: {error}")
    return devices


def order_channel(script, channel, nets, terminals, middle, clearance):
    """Order a channel's nets for its tracks from the top down.

    terminals lists (net, layer, x, y) of the drops into the channel. A drop from below
    must end under any drop from above at the same x on the same layer, so those nets
    come first, and nets that only the lower row reaches go to the bottom."""
    below = {net: set() for net in nets}
    for net_up, layer_up, x_up, y_up in terminals:
        for net_down, layer_down, x_down, y_down in terminals:
            if (layer_up == layer_down and net_up != net_down and y_up < middle < y_down
                    and abs(x_up - x_down) < clearance[layer_up]):
                below[net_down].add(net_up)
    sides = {net: {y < middle for name, _, _, y in terminals if name == net} for net in nets}
    rank = {net: (0 if sides[net] == {True} else 2 if sides[net] == {False} else 1,
                  nets.index(net)) for net in nets}
    ordered = []
    while below:
        ready = [net for net, lower in below.items() if not lower - set(ordered)]
        if not ready:
            fail(script, f"the drops in the {channel} channel cross in a loop: {sorted(below)}")
        pick = max(ready, key=lambda net: (-rank[net][0], -rank[net][1]))
        ordered.append(pick)
        del below[pick]
    return ordered[::-1]


def snap(value):
    """Round to the 5 nm grid."""
    return round(value / 0.005) * 0.005


class Drawing:
    """One top cell in a fresh sg13g2 layout."""

    def __init__(self, name):
        self.name = name
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layer = {key: self.layout.layer(*value) for key, value in LAYERS.items()}

    def pcell(self, device, **params):
        """A variant of a kit PCell of SG13_dev; give sizes as strings such as '2u'."""
        cell = self.layout.create_cell(device, "SG13_dev", params)
        if cell is None:
            fail(self.name, f"the kit has no PCell {device}")
        return cell

    def place(self, cell, x, y, rotation=0, mirror=False):
        """Insert a cell with its origin at (x, y), turned by a multiple of 90 degrees."""
        trans = pya.DTrans(rotation // 90, mirror, pya.DVector(x, y))
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))

    def box(self, name, x1, y1, x2, y2):
        x1, y1, x2, y2 = (snap(value) for value in (x1, y1, x2, y2))
        self.top.shapes(self.layer[name]).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via(self, x, y, bottom, upper):
        """Stack of single 0.19 um vias with 0.5 um landing pads between two metals."""
        first, last = METALS.index(bottom), METALS.index(upper)
        for level in range(first, last + 1):
            self.box(METALS[level], x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        for level in range(first, last):
            self.box(VIAS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def gate_contact(self, x1, x2, y_edge, up=True):
        """Contact to a gate whose poly spans x1 to x2 and leaves the Activ at y_edge.

        The GatPoly runs on for 0.75 um, one 0.16 um Cont sits 0.42 um past the Activ,
        under a 0.4 by 0.8 um Metal1 pad. A gate under 0.3 um gets a 0.3 um poly head, so
        that the contact keeps its poly enclosure. Returns the pad's centre."""
        sign = 1 if up else -1
        xc = (x1 + x2) / 2
        self.box("GatPoly", x1, y_edge, x2, y_edge + sign * 0.75)
        yc = y_edge + sign * 0.5
        if x2 - x1 < 0.3:
            self.box("GatPoly", xc - 0.15, yc - 0.15, xc + 0.15, yc + 0.15)
        self.box("Cont", xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)
        self.box("Metal1", xc - 0.2, yc - 0.4 + sign * 0.1, xc + 0.2, yc + 0.4 + sign * 0.1)
        return xc, yc

    def tap_ring(self, left, right, bottom, top, width=1.0):
        """A ring of ntap1 strips whose left and right strips start at left and right and
        whose bottom and top strips end at bottom and start at top.

        The side strips stop 0.4 um short of the top and bottom strips, and Metal1 joins
        the corners."""
        across = right + width - left
        along = top - bottom - 0.8
        strip_x = self.pcell("ntap1", w=f"{across:.2f}u", l=f"{width}u")
        strip_y = self.pcell("ntap1", w=f"{width}u", l=f"{along:.2f}u")
        self.place(strip_x, left, bottom - width)
        self.place(strip_x, left, top)
        self.place(strip_y, left, bottom + 0.4)
        self.place(strip_y, right, bottom + 0.4)
        for x in (left, right):
            self.box("Metal1", x + 0.08, bottom - width + 0.11, x + width - 0.08, top + width - 0.11)
        for y in (bottom - width, top):
            self.box("Metal1", left + 0.11, y + 0.08, right + width - 0.11, y + width - 0.08)

    def label(self, metal, text, x, y):
        """A port label on a metal's text layer, in the top cell."""
        self.top.shapes(self.layer[metal + ".text"]).insert(
            pya.DText(text, pya.DTrans(pya.DVector(x, y))))

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)
        bbox = self.top.dbbox()
        print("%s: wrote %s, %.2f by %.2f um" % (self.name, path, bbox.width(), bbox.height()))
