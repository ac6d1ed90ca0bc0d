# ----------------------------------------------------------------------------
# plot.py  layout picture of the drawn core
# ----------------------------------------------------------------------------
"""Draw a GDS cell's main layers into a small PNG.

    python3 -m layout.plot [build/gds/integ1.gds] [doc/integ1_layout.png]
"""

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt                      # noqa: E402
from matplotlib.collections import PolyCollection   # noqa: E402

# layer, datatype, colour, opacity, name; drawn in this order
LAYERS = (
    (64, 20, "#c8c8c8", 0.35, "nwell"),
    (65, 20, "#2e9b3a", 0.55, "diff"),
    (66, 20, "#d33c3c", 0.60, "poly"),
    (68, 20, "#3a66c8", 0.35, "met1"),
    (69, 20, "#c83ab8", 0.30, "met2"),
    (70, 20, "#2ab3b3", 0.30, "met3"),
    (89, 44, "#e0a020", 0.45, "capm"),
    (71, 20, "#7a4f2a", 0.25, "met4"),
    (72, 20, "#555555", 0.20, "met5"),
)


def draw(gds, png, cell_name=None):
    library = gdstk.read_gds(gds)
    tops = library.top_level()
    if cell_name:
        tops = [cell for cell in library.cells if cell.name == cell_name]
    if len(tops) != 1:
        raise SystemExit("{}: expected one top cell, found {}".format(gds, len(tops)))
    top = tops[0]
    (x0, y0), (x1, y1) = top.bounding_box()

    figure, axes = plt.subplots(figsize=(8, 8 * (y1 - y0) / max(x1 - x0, 1e-9) + 0.6), dpi=110)
    handles = []
    for layer, datatype, colour, alpha, name in LAYERS:
        polygons = top.get_polygons(layer=layer, datatype=datatype)
        if not polygons:
            continue
        axes.add_collection(PolyCollection([p.points for p in polygons], facecolors=colour,
                                           edgecolors="none", alpha=alpha))
        handles.append(plt.Rectangle((0, 0), 1, 1, color=colour, alpha=min(1, alpha * 2), label=name))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("{}: {:.0f} x {:.0f} um".format(top.name, x1 - x0, y1 - y0))
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.01, 1), fontsize=8)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main(argv):
    gds = argv[1] if len(argv) > 1 else "build/gds/integ1.gds"
    png = argv[2] if len(argv) > 2 else "doc/integ1_layout.png"
    draw(gds, png)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
