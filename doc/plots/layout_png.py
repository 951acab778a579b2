"""PNG views of the drawn CVC core, run by KLayout: klayout -zz -r doc/plots/layout_png.py."""

import os
import pathlib

import pya

ROOT = pathlib.Path(os.environ.get("SORVANE_ROOT", ".")).resolve()
if not os.environ.get("PDK_ROOT"):
    raise SystemExit("PDK_ROOT is unset: set it to the folder that holds the ihp-sg13g2 kit")
LAYERS = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
CELLS = {"opamp": 900, "cvc_switch": 900, "cvc_caps": 700}

for cell, width in CELLS.items():
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    if not gds.exists():
        raise SystemExit(f"no {gds}; run make layout first")
    view = pya.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = int(width * box.height() / box.width())
    out = ROOT / "doc" / f"layout_{cell}.png"
    view.save_image(str(out), width, height)
    print(f"wrote {out.relative_to(ROOT)} ({out.stat().st_size // 1024} kB)")
