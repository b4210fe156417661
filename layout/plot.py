# ----------------------------------------------------------------------------
# plot.py  picture of the fessa_slice layout
# ----------------------------------------------------------------------------
import os
import struct
import sys
import zlib

import klayout.lay as lay

LAYER_PROPERTIES = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")
PIXELS_PER_UM    = 16
MARGIN_UM        = 0.5
SOURCE_NOTE      = "made by layout/plot.py from the GDS that layout/slice.py writes"


def note(png):
    """Put the source note into the PNG as a text chunk after its header."""
    with open(png, "rb") as file:
        data = file.read()
    body = b"Comment\0" + SOURCE_NOTE.encode()
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    header_end = 8 + 4 + 4 + 13 + 4
    with open(png, "wb") as file:
        file.write(data[:header_end] + chunk + data[header_end:])


def main(gds, png, cell="fessa_slice"):
    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    layout = view.active_cellview().layout()
    view.select_cell(layout.cell(cell).cell_index(), 0)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    # Each dimension of the picture follows the cell, so the long slice is not squeezed.
    box = layout.cell(cell).dbbox().enlarged(MARGIN_UM, MARGIN_UM)
    view.zoom_box(box)
    width, height = int(box.width() * PIXELS_PER_UM), int(box.height() * PIXELS_PER_UM)
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
    note(png)


if __name__ == "__main__":
    main(*sys.argv[1:])
