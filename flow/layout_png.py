"""layout_png.py: a PNG of balro_ctrl's routed layout (6_final.gds of a bench/flow run).

Usage: $PYTHON_EXE flow/layout_png.py RUN_GDS OUT_PNG "CAPTION"

Draws the die outline and M1..M7 in fixed colours with solid fill (KLayout's own renderer,
klayout.lay), with the caption (the run that made the layout) written below the die as
polygons from KLayout's text generator. The picture has nine colours and is written as a
4-bit palette PNG with zlib and struct alone, so that no image library is needed. An RGB file
of it would be over 200 kB.
"""
import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay

# (layer, datatype, colour, dither pattern) of the kit's GDS map (asap7 layer properties).
# Solid fill (pattern 0): a hatch would add noise that no PNG compresses.
LAYERS = [
    (100, 0, 0x808080, 1),   # BOUNDARY: the die outline
    (19, 0, 0x5e8ab4, 0),    # M1 (cells' pins and rails)
    (20, 0, 0x2e7d32, 0),    # M2
    (30, 0, 0xc62828, 0),    # M3
    (40, 0, 0x6a1b9a, 0),    # M4
    (50, 0, 0xef6c00, 0),    # M5
    (60, 0, 0x00838f, 0),    # M6
    (70, 0, 0xad1457, 0),    # M7
]
CAPTION_LAYER = (255, 0)
WIDTH_PX = 900


def png_chunk(kind, data):
    return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data))


def write_palette_png(pixels, path):
    width, height = pixels.width(), pixels.height()
    palette = {}
    rows = [[palette.setdefault(pixels.pixel(x, y) & 0xFFFFFF, len(palette)) for x in range(width)]
            for y in range(height)]
    if len(palette) > 16:
        sys.exit(f"layout_png: {len(palette)} colours, the 4-bit palette holds 16")

    # Two pixels a byte, each line led by its filter type (0, none).
    data = bytearray()
    for row in rows:
        row = row + [0] * (width % 2)
        data.append(0)
        data += bytes((row[i] << 4) | row[i + 1] for i in range(0, width, 2))

    colours = sorted(palette, key=palette.get)
    header = struct.pack(">IIBBBBB", width, height, 4, 3, 0, 0, 0)
    with open(path, "wb") as out:
        out.write(b"\x89PNG\r\n\x1a\n")
        out.write(png_chunk(b"IHDR", header))
        out.write(png_chunk(b"PLTE", b"".join(c.to_bytes(3, "big") for c in colours)))
        out.write(png_chunk(b"IDAT", zlib.compress(bytes(data), 9)))
        out.write(png_chunk(b"IEND", b""))


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: layout_png.py RUN_GDS OUT_PNG CAPTION")
    gds, png, caption = sys.argv[1:]

    layout = db.Layout()
    layout.read(gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"layout_png: {gds} has {len(tops)} top cells, expected 1")
    top = tops[0]
    box = top.dbbox()
    if box.empty():
        sys.exit(f"layout_png: {gds} is empty")

    # The caption: text polygons below the die, scaled so that its longest line spans the
    # die's width.
    cap_li = layout.layer(*CAPTION_LAYER)
    gen = db.TextGenerator.default_generator()
    lines = [gen.text(line, layout.dbu) for line in caption.split("\\n")]
    widest = max(r.bbox().width() for r in lines) * layout.dbu
    mag = box.width() / widest
    line_h = gen.dheight() * mag
    for i, region in enumerate(lines):
        y = box.bottom - (i + 1.5) * line_h * 1.5
        shifted = region.transformed(db.ICplxTrans(mag, 0, False, int(box.left / layout.dbu), int(y / layout.dbu)))
        top.shapes(cap_li).insert(shifted)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    idx = view.create_layout(True)
    view.cellview(idx).layout().assign(layout)
    view.cellview(idx).cell = view.cellview(idx).layout().top_cells()[0]

    for ln, dt, colour, dither in LAYERS + [(CAPTION_LAYER[0], CAPTION_LAYER[1], 0x000000, 0)]:
        lp = lay.LayerPropertiesNode()
        lp.source = f"{ln}/{dt}@1"
        lp.fill_color = colour
        lp.frame_color = colour
        lp.dither_pattern = dither
        lp.width = 1
        view.insert_layer(view.end_layers(), lp)

    view.max_hier()
    full = top.dbbox().enlarged(box.width() * 0.03, box.width() * 0.03)
    view.zoom_box(full)
    height_px = int(WIDTH_PX * full.height() / full.width())
    write_palette_png(view.get_pixels(WIDTH_PX, height_px), png)


if __name__ == "__main__":
    main()
