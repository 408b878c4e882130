import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay

WIDTH = 800
HIDDEN = {(235, 4), (81, 4), (95, 20), (93, 44), (94, 20), (65, 44), (66, 44), (67, 44), (68, 44)}


def text_chunk(key, value):
    data = key.encode("latin-1") + b"\0" + value.encode("latin-1")
    return struct.pack(">I", len(data)) + b"tEXt" + data + struct.pack(">I", zlib.crc32(b"tEXt" + data))


def add_text(path, entries):
    with open(path, "rb") as handle:
        png = handle.read()
    header_end = 8 + 8 + 13 + 4
    extra = b"".join(text_chunk(key, value) for key, value in entries)
    with open(path, "wb") as handle:
        handle.write(png[:header_end] + extra + png[header_end:])


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    layout = view.cellview(0).layout()
    for props in view.each_layer():
        info = layout.get_info(props.layer_index())
        if (info.layer, info.datatype) in HIDDEN:
            props.visible = False
    view.zoom_fit()
    box = view.box()
    height = int(WIDTH * box.height() / box.width())
    view.save_image(png, WIDTH, height)
    add_text(png, [
        ("Title", "vinull core layout"),
        ("Software", "layout/picture.py with KLayout " + lay.Application.version() if hasattr(lay, "Application") else "layout/picture.py with KLayout"),
        ("Source", gds + " written by layout/core.tcl in Magic"),
    ])


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
