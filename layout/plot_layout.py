"""Draw a layout into a small PNG with KLayout, in the kit's layer colours.

    $PYTHON_EXE layout/plot_layout.py [build/layout/mirror_array.gds] [doc/figures/mirror_array_layout.png]

The mirror array is the default; the tuning register's routed GDS from the flow is drawn
the same way.

Run with the Python that has the klayout module ($PYTHON_EXE). The image shows the
diffusion, poly, Metal1 to Metal3 and the n-well, from the layout's whole extent.
"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LAYER_PROPERTIES = PDK_ROOT / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
# drawn layers shown: NWell, Activ, GatPoly, Cont, Metal1, Via1, Metal2, Via2, Metal3
SHOWN = {(31, 0), (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)}
WIDTH_PX = 900
MAX_BYTES = 150_000


def main(argv):
    gds = Path(argv[1]) if len(argv) > 1 else ROOT / "build/layout/mirror_array.gds"
    png = Path(argv[2]) if len(argv) > 2 else ROOT / "doc/figures/mirror_array_layout.png"
    if not gds.is_file():
        print(f"plot_layout: {gds}: no such file (make layout first)", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    layout = view.cellview(0).layout()
    for props in view.each_layer():
        info = layout.get_info(props.layer_index()) if props.layer_index() >= 0 else None
        props.visible = bool(info) and (info.layer, info.datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height_px = max(200, round(WIDTH_PX * box.height() / box.width()))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), WIDTH_PX, height_px)
    size = png.stat().st_size
    print(f"plot_layout: wrote {png} ({WIDTH_PX}x{height_px} px, {size // 1000} kB)")
    if size > MAX_BYTES:
        print(f"plot_layout: {png} is over {MAX_BYTES // 1000} kB", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
