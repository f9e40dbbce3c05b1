"""Picture of the drawn Cherry-Hooper core, from its GDS and the kit's layer colours."""

import os
import struct
import sys
import zlib

import klayout.lay as lay


def add_comment(png, text):
    with open(png, "rb") as stream:
        data = stream.read()
    body = b"Comment\0" + text.encode()
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF)
    # the comment goes straight after the 33-byte signature and header chunk
    with open(png, "wb") as stream:
        stream.write(data[:33] + chunk + data[33:])


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds)
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(png, 1000, 700)
    add_comment(png, f"Made by layout/plot_core.py from {os.path.basename(gds)}")
    print(f"layout/plot_core.py made {png} from {gds}")


if __name__ == "__main__":
    main(*sys.argv[1:3])
