# Render a drawn block to PNG

import math
import os
import struct
import sys
import zlib

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LONG_SIDE = 800
MARGIN = 0.04
BAR_ROOM = 0.09
BACKGROUND = 0xFFFFFF
COVER_LIMIT = 0.9
MIN_DRAWN = 0.001

# Treat the stock hollow pattern as see-through
HOLLOW = 1

# Always show the layers that carry the devices and the wiring
STRUCTURE = {
    (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0),
    (49, 0), (50, 0), (14, 0), (28, 0), (128, 0), (33, 0), (40, 0),
    (66, 0), (67, 0), (36, 0), (125, 0), (126, 0),
}

# Hide the recognition, extraction and white TEXT layers by number
MARKER_LAYERS = {111, 26, 51, 52, 24, 99, 148, 16, 60, 48, 62, 63}

# Hide the fill blockers and the npn's nSD block
MARKER_SOURCES = {(7, 21), (1, 23), (5, 23), (8, 23), (10, 23), (30, 23), (50, 23)}

# Draw Substrate in grey because the kit's white vanishes on a white background
RECOLOUR = {(40, 0): 0x808080}


def fail(message):
    sys.stderr.write("render_block: error: %s\n" % message)
    sys.exit(1)


def shown_path(path):
    relative = os.path.relpath(path, ROOT)
    return path if relative.startswith("..") else relative


def variable(name, default):
    value = globals().get(name)
    if value:
        return os.path.abspath(value)
    return os.path.join(ROOT, default)


def pick_top(layout, gds_name, wanted):
    tops = layout.top_cells()
    if wanted:
        cell = layout.cell(wanted)
        if cell is None:
            fail("%s has no cell named %s" % (gds_name, wanted))
        return cell
    if not tops:
        fail("%s has no top cell" % gds_name)
    if len(tops) == 1:
        return tops[0]

    # Prefer the cell named after the file when unplaced library cells are left as tops
    stem = os.path.splitext(os.path.basename(gds_name))[0]
    for cell in tops:
        if cell.name == stem:
            return cell
    fail("%s has %d top cells (%s), choose one with -rd cell=NAME"
         % (gds_name, len(tops), ", ".join(c.name for c in tops)))


def bar_length(width):
    target = width / 4.0
    step = 10 ** math.floor(math.log10(target))
    for factor in (5, 2, 1):
        if factor * step <= target:
            return factor * step
    return step


def format_um(value):
    return ("%.2f" % value).rstrip("0").rstrip(".")


def paints_cell(layout, cell, node, box_area):
    if node.dither_pattern == HOLLOW:
        return False
    region = pya.Region(cell.begin_shapes_rec(node.layer_index()))
    area = region.merged().area() * layout.dbu * layout.dbu
    return area >= COVER_LIMIT * box_area


def drawn_fraction(pixels):
    drawn = 0
    for y in range(pixels.height()):
        for x in range(pixels.width()):
            if pixels.pixel(x, y) & 0xFFFFFF != BACKGROUND:
                drawn += 1
    return drawn / float(pixels.width() * pixels.height())


def add_comment(png_path, text):
    with open(png_path, "rb") as handle:
        data = handle.read()
    if data[:8] != b"\x89PNG\r\n\x1a\n":
        fail("%s is not a PNG file" % png_path)

    # Walk the chunks to find IEND rather than searching the bytes
    offset = 8
    while offset + 8 <= len(data):
        length, kind = struct.unpack(">I4s", data[offset:offset + 8])
        if kind == b"IEND":
            break
        offset += 12 + length
    else:
        fail("%s has no IEND chunk" % png_path)

    body = b"Comment\x00" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF)
    with open(png_path, "wb") as handle:
        handle.write(data[:offset] + chunk + data[offset:])


def main():
    gds_path = variable("gds", "build/gds/sbg_core.gds")
    png_path = variable("png", "doc/sbg_core.png")
    wanted = globals().get("cell") or ""
    gds_name = shown_path(gds_path)
    png_name = shown_path(png_path)

    # Find the kit's layer colours
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        fail("PDK_ROOT is not set, the layer colours come from the kit")
    lyp_path = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(lyp_path):
        fail("layer properties not found at %s" % lyp_path)

    # Read the layout
    print("render_block: reading %s" % gds_name)
    if not os.path.isfile(gds_path):
        fail("%s does not exist, draw the block first" % gds_name)
    layout = pya.Layout()
    try:
        layout.read(gds_path)
    except RuntimeError as error:
        fail("cannot read %s: %s" % (gds_name, error))
    top = pick_top(layout, gds_name, wanted)
    box = top.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        fail("top cell %s of %s is empty" % (top.name, gds_name))
    box_area = box.width() * box.height()
    print("render_block: top cell %s, %s x %s um"
          % (top.name, format_um(box.width()), format_um(box.height())))

    # Set up a view without a window
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("ruler-color", "#000000")
    view.set_config("default-font-size", "2")

    # Leave texts off because the device labels are unreadable at this scale and crowd the wiring
    view.set_config("text-visible", "false")

    # Load the cell with the kit's colours at all levels
    index = view.show_layout(layout, False)
    view.active_cellview().cell = top
    view.load_layer_props(lyp_path, index, True)
    view.max_hier()

    # Show the structure, hide the markers and any layer that paints the whole cell
    hidden = []
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        source = (node.source_layer, node.source_datatype)
        layer_index = node.layer_index()
        present = layer_index >= 0 and not top.bbox_per_layer(layer_index).empty()
        if present and not node.has_children():
            if source in STRUCTURE:
                node.visible = True
            elif (source[0] in MARKER_LAYERS or source in MARKER_SOURCES
                  or paints_cell(layout, top, node, box_area)):
                if node.visible:
                    hidden.append("%s %d/%d" % (node.name or "layer", source[0], source[1]))
                node.visible = False
            if source in RECOLOUR:
                node.frame_color = RECOLOUR[source]
                node.fill_color = RECOLOUR[source]
        iterator.next()
    if hidden:
        print("render_block: hidden %s" % ", ".join(hidden))

    # Fit the view with room for the scale bar below
    margin = MARGIN * max(box.width(), box.height())
    room = BAR_ROOM * max(box.width(), box.height())
    target = pya.DBox(box.left - margin, box.bottom - margin - room,
                      box.right + margin, box.top + margin)
    if target.width() >= target.height():
        width = LONG_SIDE
        height = max(1, round(LONG_SIDE * target.height() / target.width()))
    else:
        height = LONG_SIDE
        width = max(1, round(LONG_SIDE * target.width() / target.height()))

    # Check the layers drew something
    pixels = view.get_pixels_with_options(width, height, 1, 1, 0, target)
    drawn = drawn_fraction(pixels)
    if drawn < MIN_DRAWN:
        fail("the rendered image of %s is blank (%.3f %% of pixels drawn)" % (top.name, 100 * drawn))
    print("render_block: layers cover %.1f %% of the image" % (100 * drawn))

    # Draw the scale bar and state the cell size beside it
    length = bar_length(box.width())
    bar_y = box.bottom - margin - 0.45 * room
    bar = pya.Annotation()
    bar.p1 = pya.DPoint(box.left, bar_y)
    bar.p2 = pya.DPoint(box.left + length, bar_y)
    bar.style = pya.Annotation.StyleRuler
    bar.outline = pya.Annotation.OutlineDiag
    bar.fmt = "%s um" % format_um(length)
    view.insert_annotation(bar)
    size = pya.Annotation()
    size.p1 = pya.DPoint(box.left + length + 2 * margin, bar_y)
    size.p2 = size.p1
    size.style = pya.Annotation.StyleLine
    size.outline = pya.Annotation.OutlineDiag
    size.fmt = "%s  %s x %s um" % (top.name, format_um(box.width()), format_um(box.height()))
    view.insert_annotation(size)

    # Write the image with its origin note
    pixels = view.get_pixels_with_options(width, height, 1, 1, 0, target)
    try:
        os.makedirs(os.path.dirname(png_path), exist_ok=True)

        # Remove the old image first because write_png fails without raising
        if os.path.lexists(png_path):
            os.remove(png_path)
        pixels.write_png(png_path)
    except (OSError, RuntimeError) as error:
        fail("cannot write %s: %s" % (png_name, error))
    if not os.path.isfile(png_path) or os.path.getsize(png_path) == 0:
        fail("%s was not written" % png_name)
    try:
        add_comment(png_path, "Generated by scripts/render_block.py from %s; do not edit" % gds_name)
    except OSError as error:
        fail("cannot add the comment to %s: %s" % (png_name, error))
    print("render_block: wrote %s (%d x %d px)" % (png_name, width, height))


main()
