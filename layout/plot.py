import argparse
import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

# bottom to top, with the colours of a usual layer table
LAYERS = [
    ("NWell", (31, 0), "#a0a0a0", 0.25),
    ("Activ", (1, 0), "#00cc66", 0.5),
    ("GatPoly", (5, 0), "#e03030", 0.6),
    ("PolyRes", (128, 0), "#ff9900", 0.6),
    ("Metal1", (8, 0), "#3060ff", 0.45),
    ("Metal2", (10, 0), "#c040c0", 0.45),
    ("Metal3", (30, 0), "#20b0b0", 0.55),
    ("Metal5", (67, 0), "#d0b000", 0.25),
    ("TopMetal1", (126, 0), "#806040", 0.3),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", help="top cell, default the file's name")
    arguments = parser.parse_args()

    library = gdstk.read_gds(arguments.gds)
    cell_name = arguments.cell or Path(arguments.gds).stem
    tops = [cell for cell in library.top_level() if cell.name == cell_name]
    if not tops:
        sys.exit(f"plot: no top cell {cell_name} in {arguments.gds}")
    top = tops[0]
    (x1, y1), (x2, y2) = top.bounding_box()

    figure, axes = plt.subplots(figsize=(7, 7 * (y2 - y1) / (x2 - x1) + 0.6), dpi=110)
    handles = []
    for layer_name, (layer, datatype), colour, alpha in LAYERS:
        polygons = top.get_polygons(layer=layer, datatype=datatype)
        if not polygons:
            continue
        axes.add_collection(PolyCollection([p.points for p in polygons], facecolors=colour,
                                           edgecolors="none", alpha=alpha))
        handles.append(Patch(color=colour, alpha=alpha, label=layer_name))
    for label in top.labels:
        axes.text(label.origin[0], label.origin[1], label.text, fontsize=6, ha="center", va="center",
                  bbox={"facecolor": "white", "edgecolor": "none", "pad": 0.5, "alpha": 0.8})

    axes.set_xlim(x1, x2)
    axes.set_ylim(y1, y2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{cell_name}, {x2 - x1:.1f} x {y2 - y1:.1f} um, from {arguments.gds}", fontsize=8)
    axes.legend(handles=handles, fontsize=6, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    figure.tight_layout()
    figure.savefig(arguments.png)


if __name__ == "__main__":
    main()
