# layout/png.py: a small PNG of each drawn cell for the datasheet, from the
# GDS that layout/core.py wrote (doc/lna_input.png, doc/lna_bias.png).
# Generated pictures: rerun `make png` after a change to the drawing.
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#      klayout -zz -r layout/png.py [-rd cells=lna_input,lna_bias]
import os

import pya

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
LYP = os.path.join(KIT, "libs.tech", "klayout", "tech", "sg13g2.lyp")

for name in (globals().get("cells") or "lna_input,lna_bias").split(","):
    gds = os.path.join("build", "gds", f"{name}.gds")
    if not os.path.exists(gds):
        raise RuntimeError(f"png.py: no {gds}; run make gds first")
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LYP)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    bbox = view.cellview(0).cell.dbbox()
    # about 4 px per um, at most 640 px wide: small enough to commit
    width = min(640, int(bbox.width() * 4) + 20)
    height = int(width * bbox.height() / max(bbox.width(), 1e-3)) + 20
    out = os.path.join("doc", f"{name}.png")
    view.save_image(out, width, height)
    print(f"png.py: wrote {out} ({width} x {height} px, cell {bbox.width():.1f} x {bbox.height():.1f} um)")
