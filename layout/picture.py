import os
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
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    for props in view.each_layer():
        if (props.source_layer, props.source_datatype) in HIDDEN:
            props.visible = False
    box = view.cellview(0).cell.dbbox().enlarged(1.0, 1.0)
    height = int(WIDTH * box.height() / box.width())
    view.resize(WIDTH, height)
    view.zoom_box(box)
    view.save_image(png, WIDTH, height)
    add_text(png, [
        ("Title", "vinull core layout"),
        ("Software", "layout/picture.py with KLayout " + db.__version__),
        ("Source", gds + " written by layout/core.tcl in Magic"),
    ])


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
