#!/usr/bin/env python3
"""Picture of a drawn GDS for the docs: main layers of its top cell, with the port labels."""

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Polygon  # noqa: E402

# (layer, datatype): colour, opacity
STYLE = {
    (64, 20): ("#e8e0c0", 0.5),   # n-well
    (65, 20): ("#3cb371", 0.8),   # diffusion
    (66, 20): ("#d62728", 0.8),   # poly
    (67, 20): ("#9467bd", 0.4),   # li1
    (68, 20): ("#1f77b4", 0.35),  # met1
    (69, 20): ("#ff7f0e", 0.35),  # met2
    (70, 20): ("#17becf", 0.35),  # met3
    (89, 44): ("#8c564b", 0.6),   # MIM
    (71, 20): ("#bcbd22", 0.3),   # met4
}
LABEL_LAYERS = (68, 69, 70, 71)


def main(gds, png):
    cell = gdstk.read_gds(gds).top_level()[0]
    figure, axes = plt.subplots(figsize=(9, 5.5))
    for (layer, datatype), (colour, alpha) in STYLE.items():
        for polygon in cell.get_polygons(layer=layer, datatype=datatype):
            axes.add_patch(Polygon(polygon.points, closed=True, fc=colour, ec="none", alpha=alpha))
    (x1, y1), (x2, y2) = cell.bounding_box()
    axes.set_xlim(x1 - 2, x2 + 2)
    axes.set_ylim(y1 - 2, y2 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_ylabel("um")
    axes.set_title(f"{cell.name}, {x2 - x1:.0f} x {y2 - y1:.0f} um")
    for label in cell.labels:
        if label.layer in LABEL_LAYERS:
            axes.annotate(label.text, label.origin, fontsize=6)
    figure.tight_layout()
    figure.savefig(png, dpi=100)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py GDS PNG")
    main(sys.argv[1], sys.argv[2])
