# ==============================================================================
# layout_png.py: routed logic drawn to PNG with KLayout
# ==============================================================================

# Generates doc/img/logic_layout.png from the flow's final GDS. Run with
# $PYTHON_EXE, whose Python has the klayout module.

import os
import sys
from pathlib import Path

import klayout.lay as lay

PLATFORM = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2"

# Fill and the cells' inner layers hide the routing at this size
HIDDEN = ("Activ", "GatPoly", "Cont", "pSD", "nSD", "NWell", "PWell", "ThickGateOx", "filler", "nofill")


def main(source, target, width=720):
    view = lay.LayoutView()
    view.load_layout(str(source), True)
    view.load_layer_props(str(PLATFORM / "sg13g2.lyp"))
    view.max_hier()

    for layer in view.each_layer():
        if any(name.lower() in layer.name.lower() for name in HIDDEN):
            layer.visible = False

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.cellview(0).cell.dbbox()
    height = round(width * box.height() / box.width())
    view.save_image_with_options(str(target), width, height, 0, 1, 0, box, False)


if __name__ == "__main__":
    main(Path(sys.argv[1]), Path(sys.argv[2]))
