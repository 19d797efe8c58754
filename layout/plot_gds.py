# ============================================================================
# plot_gds.py   small PNG of a GDS top cell
# ============================================================================
"""Usage: python3 layout/plot_gds.py GDS PNG"""

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt                   # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# Drawn bottom to top: (layer, datatype), colour, opacity
LAYERS = [
    ((32, 0),  "#9c6ade", 0.25),    # nBuLay
    ((31, 0),  "#5aa9e6", 0.30),    # NWell
    ((14, 0),  "#f4a259", 0.35),    # pSD
    ((1, 0),   "#3a9e4f", 0.70),    # Activ
    ((5, 0),   "#d1495b", 0.70),    # GatPoly
    ((8, 0),   "#4d4d4d", 0.35),    # Metal1
    ((10, 0),  "#2e86ab", 0.45),    # Metal2
    ((30, 0),  "#8f2d56", 0.55),    # Metal3
    ((50, 0),  "#e0a100", 0.70),    # Metal4
]


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    cells = gdstk.read_gds(argv[1]).top_level()
    if len(cells) != 1:
        print(f"plot_gds: {argv[1]}: {len(cells)} top cells", file=sys.stderr)
        return 2
    polygons = cells[0].get_polygons()
    figure, axes = plt.subplots(figsize=(5.5, 7.5), dpi=90)
    for layer, colour, alpha in LAYERS:
        shapes = [polygon.points for polygon in polygons if (polygon.layer, polygon.datatype) == layer]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
    for label in cells[0].labels:
        axes.annotate(label.text, label.origin, fontsize=6, rotation=90, ha="center", va="bottom")
    (x0, y0), (x1, y1) = cells[0].bounding_box()
    axes.set_xlim(x0 - 2, x1 + 12)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(cells[0].name, fontsize=9)
    figure.tight_layout()
    figure.savefig(argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
