"""flow/plot_layout.py: a PNG of the routed logic from the stock flow's final GDS (make plot-flow).

Run with the Python that carries the klayout module ($PYTHON_EXE):
    $PYTHON_EXE flow/plot_layout.py GDS LYP OUT.png [WIDTH_PX]
GDS is the flow's 6_final.gds, LYP the platform's layer properties (asap7.lyp). Draws the top cell with
every level of hierarchy, the routing metals M2 to M7 only, and writes OUT.png; fails (exit 1) on a missing input, an empty layout or an
image that was not written. Not part of CI.
"""
import os
import sys

import klayout.lay as klay


# One colour a routing metal (GDS layer/datatype), so that the layers read apart on black.
COLOURS = {
    "20/0": 0x3070FF,  # M2
    "30/0": 0xFF4040,  # M3
    "40/0": 0x40D040,  # M4
    "50/0": 0xFFC020,  # M5
    "60/0": 0xC060FF,  # M6
    "70/0": 0x30D0D0,  # M7
}


def main(argv):
    if len(argv) not in (4, 5):
        print("usage: plot_layout.py GDS LYP OUT.png [WIDTH_PX]", file=sys.stderr)
        return 2
    gds, lyp, out = argv[1], argv[2], argv[3]
    width = int(argv[4]) if len(argv) == 5 else 900
    for path in (gds, lyp):
        if not os.path.isfile(path):
            print(f"plot_layout: no file {path}", file=sys.stderr)
            return 1
    view = klay.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(lyp)
    layout = view.cellview(0).layout()
    top = layout.top_cell()
    if top is None or top.bbox().empty():
        print(f"plot_layout: {gds} has no top cell or an empty one", file=sys.stderr)
        return 1
    view.max_hier()
    # Only the routing metals M2..M7 (GDS layers 20, 30, 40, 50, 60, 70, datatype 0) are drawn: the cells'
    # own M1 and diffusion shapes would hide the routes.
    shown = 0
    it = view.begin_layers()
    while not it.at_end():
        lp = it.current()
        src = lp.source.split("@")[0]
        visible = src in COLOURS
        lp.visible = visible
        if visible:
            lp.fill_color = lp.frame_color = COLOURS[src]
            lp.dither_pattern = 0  # solid
            lp.transparent = False
        shown += visible
        view.set_layer_properties(it, lp)
        it.next()
    if shown == 0:
        print(f"plot_layout: {lyp} names none of the routing layers", file=sys.stderr)
        return 1
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = top.dbbox()
    height = max(1, int(round(width * box.height() / box.width())))
    if os.path.exists(out):
        os.remove(out)
    view.save_image(out, width, height)
    if not os.path.isfile(out) or os.path.getsize(out) == 0:
        print(f"plot_layout: no image written to {out}", file=sys.stderr)
        return 1
    print(f"plot_layout: {out} ({width} x {height} px, {os.path.getsize(out)} bytes) from {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
