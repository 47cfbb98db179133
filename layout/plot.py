# Layout picture
#
# Writes doc/tia_layout.png from build/gds/tia.gds (make layout-plot).
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

# drawing order, bottom first: (layer, datatype), colour, name
LAYERS = [
    ((31, 0), "#d8e8c8", "NWell"),
    ((1, 0), "#3fa34d", "Activ"),
    ((5, 0), "#d1342f", "GatPoly"),
    ((128, 0), "#8a4f9e", "PolyRes"),
    ((8, 0), "#4a6fd1", "Metal1"),
    ((10, 0), "#9bb8f0", "Metal2"),
    ((30, 0), "#c0a040", "Metal3"),
    ((50, 0), "#40a0a0", "Metal4"),
    ((67, 0), "#a0a0a0", "Metal5"),
    ((36, 0), "#f0c0c0", "MIM"),
    ((126, 0), "#e07030", "TopMetal1"),
]


def main(source="build/gds/tia.gds", target="doc/tia_layout.png"):
    print(f"plot: reading {source}")
    cell = gdstk.read_gds(source).top_level()[0]
    figure, axes = plt.subplots(figsize=(7.0, 6.0), dpi=110)
    for (layer, datatype), colour, _ in LAYERS:
        for polygon in cell.get_polygons(layer=layer, datatype=datatype):
            points = polygon.points
            axes.fill(points[:, 0], points[:, 1], color=colour, alpha=0.55, linewidth=0)
    for text in cell.get_labels(apply_repetitions=True):
        if text.texttype == 25:
            axes.annotate(text.text, text.origin, fontsize=5, ha="center", va="bottom", rotation=90)
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 9)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"tia, {x1 - x0:.0f} um x {y1 - y0:.0f} um")
    axes.legend(handles=[Patch(color=colour, alpha=0.55, label=name) for _, colour, name in LAYERS],
                fontsize=6, loc="upper left", bbox_to_anchor=(1.0, 1.0))
    figure.tight_layout()
    figure.savefig(target)
    print(f"plot: wrote {target}")


if __name__ == "__main__":
    main(*sys.argv[1:])
