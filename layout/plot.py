#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# layout/plot.py  PNG of a drawn cell for the datasheet
# ----------------------------------------------------------------------------
"""Draw the top cell of a GDS file as a PNG.

Usage: python3 layout/plot.py build/gds/sh_core.gds doc/sh_core_layout.png
"""

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# drawing order and colour of each layer/datatype
COLOURS = [
    ((64, 20), "#ffff0040", "nwell"),
    ((65, 20), "#00a00080", "diff"),
    ((65, 44), "#00606080", "tap"),
    ((66, 20), "#ff000090", "poly"),
    ((67, 20), "#9000ff50", "li"),
    ((68, 20), "#0000ff50", "met1"),
    ((69, 20), "#ff00ff50", "met2"),
    ((70, 20), "#00c0c060", "met3"),
    ((89, 44), "#80808060", "capm"),
    ((71, 20), "#ff800050", "met4"),
    ((75, 20), "#00000020", "hvi"),
]


def main(argv):
    if len(argv) != 3:
        sys.stderr.write(__doc__)
        return 2
    library = gdstk.read_gds(argv[1])
    tops = library.top_level()
    if len(tops) != 1:
        sys.stderr.write(f"{argv[1]} has {len(tops)} top cells, one expected\n")
        return 1
    top = tops[0]
    polygons = top.get_polygons()

    figure, axes = plt.subplots(figsize=(6.4, 6.4), dpi=100)
    for key, colour, name in COLOURS:
        shapes = [polygon.points for polygon in polygons if (polygon.layer, polygon.datatype) == key]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", label=name))
    for label in top.get_labels():
        axes.text(*label.origin, label.text, fontsize=6)
    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_ylabel("um")
    axes.set_title(f"{top.name}, {x1 - x0:.1f} um by {y1 - y0:.1f} um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, frameon=False)
    figure.text(0.01, 0.01, f"drawn by layout/plot.py from {argv[1]}", fontsize=6, color="grey")
    figure.tight_layout()
    figure.savefig(argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
