# ==============================================================================
# plot.py: slicer pair layout drawn to PNG
# ==============================================================================

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.patches import Polygon

# ------------------------------------------------------------------------------
# Layers drawn, bottom first
# ------------------------------------------------------------------------------

# (layer, datatype)  name        face colour  alpha
LAYERS = [
    ((31, 0),            "NWell",    "#c8e6c9",   0.6),
    ((14, 0),            "pSD",      "#ffe0b2",   0.5),
    ((1, 0),             "Activ",    "#43a047",   0.7),
    ((111, 0),           "EXTBlock", "#b0bec5",   0.4),
    ((5, 0),             "GatPoly",  "#e53935",   0.8),
    ((128, 0),           "PolyRes",  "#6d4c41",   0.8),
    ((8, 0),             "Metal1",   "#1e88e5",   0.45),
    ((10, 0),            "Metal2",   "#8e24aa",   0.45),
    ((30, 0),            "Metal3",   "#fb8c00",   0.5),
    ((6, 0),             "Cont",     "#212121",   0.9),
    ((19, 0),            "Via1",     "#4a148c",   0.9),
    ((29, 0),            "Via2",     "#bf360c",   0.9),
]


def main(source, target):
    library = gdstk.read_gds(source)
    top = [cell for cell in library.top_level() if cell.name == "slicer_pair"][0]
    flat = top.copy("flat").flatten()
    (x0, y0), (x1, y1) = flat.bounding_box()

    figure, axes = plt.subplots(figsize=(4.2, 9.0), dpi=160)
    for (layer, datatype), name, colour, alpha in LAYERS:
        shapes = [p for p in flat.polygons if p.layer == layer and p.datatype == datatype]
        merged = gdstk.boolean(shapes, [], "or", layer=layer, datatype=datatype)
        for polygon in merged:
            axes.add_patch(Polygon(polygon.points, closed=True, facecolor=colour,
                                   edgecolor="none", alpha=alpha))
        axes.plot([], [], "s", color=colour, alpha=min(1.0, alpha + 0.2), label=name)

    for label in top.labels:
        axes.text(label.origin[0], label.origin[1], label.text, fontsize=6,
                  ha="center", va="center", color="black",
                  bbox=dict(boxstyle="round,pad=0.15", facecolor="white", alpha=0.8, linewidth=0))

    # 2 um scale bar under the cell
    bar_y = y0 - 1.2
    axes.plot([x0, x0 + 2.0], [bar_y, bar_y], color="black", linewidth=2)
    axes.text(x0 + 1.0, bar_y - 0.5, "2 um", fontsize=7, ha="center", va="top")

    axes.set_xlim(x0 - 0.5, x1 + 0.5)
    axes.set_ylim(y0 - 2.5, y1 + 0.5)
    axes.set_aspect("equal")
    axes.axis("off")
    axes.set_title(f"slicer_pair, {x1 - x0:.2f} x {y1 - y0:.2f} um", fontsize=8)
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=6, frameon=False)
    figure.savefig(target, bbox_inches="tight")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
