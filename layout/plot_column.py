#!/usr/bin/env python3
# SRAM column layout plot
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# layer, colour, opacity, drawn in this order
LAYERS = [
    ((64, 20), "#c8e6c9", 0.6, "nwell"),
    ((65, 20), "#4caf50", 0.8, "diff"),
    ((65, 44), "#2e7d32", 0.8, "tap"),
    ((66, 20), "#e53935", 0.7, "poly"),
    ((67, 20), "#8e24aa", 0.35, "li"),
    ((68, 20), "#1e88e5", 0.3, "met1"),
    ((69, 20), "#fb8c00", 0.25, "met2"),
]

# views: title and window (x0, x1, y0, y1) in um, or None for the whole column
VIEWS = [
    ("whole column", None),
    ("cell pairs, rows 14 to 17", (-4.3, 4.3, 25.0, 33.5)),
    ("amplifier mirror and input pair", (-4.3, 4.3, -48.5, -30.0)),
]


def main(gds, png):
    print(f"plot_column: reading {gds}")
    cell = gdstk.read_gds(gds).top_level()[0]
    (x0, y0), (x1, y1) = cell.bounding_box()
    figure, axes = plt.subplots(1, len(VIEWS), figsize=(9, 7), gridspec_kw={"width_ratios": [0.6, 1, 1]})
    for axis, (title, window) in zip(axes, VIEWS):
        for layer, colour, alpha, _ in LAYERS:
            shapes = [p.points for p in cell.polygons if (p.layer, p.datatype) == layer]
            axis.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
        left, right, bottom, top = window or (x0, x1, y0, y1)
        axis.set_xlim(left, right)
        axis.set_ylim(bottom, top)
        axis.set_aspect("equal")
        axis.set_title(title, fontsize=9)
        axis.tick_params(labelsize=7)
        if window is None:
            axis.set_xticks([-4, 0, 4])
        axis.set_xlabel("x (um)", fontsize=8)
    axes[0].set_ylabel("y (um)", fontsize=8)
    handles = [plt.Rectangle((0, 0), 1, 1, color=colour, alpha=alpha) for _, colour, alpha, _ in LAYERS]
    figure.legend(handles, [name for *_, name in LAYERS], loc="lower center", ncol=len(LAYERS), fontsize=8)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(png, dpi=80)
    print(f"plot_column: wrote {png}")


if __name__ == "__main__":
    main(*(sys.argv[1:3] if len(sys.argv) > 2 else ("build/layout/sram_column.gds", "doc/column_layout.png")))
