import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# layer: (colour, alpha), drawn from the bottom up
LAYERS = {
    (31, 0): ("#d8c8a0", 0.5),
    (1, 0): ("#3fa34d", 0.6),
    (5, 0): ("#d23c3c", 0.7),
    (128, 0): ("#8a2be2", 0.7),
    (8, 0): ("#2e6fd8", 0.45),
    (10, 0): ("#c0a000", 0.45),
    (30, 0): ("#e07020", 0.5),
    (50, 0): ("#20a0a0", 0.5),
    (67, 0): ("#909090", 0.35),
    (126, 0): ("#6b4226", 0.35),
}


def main(source, target):
    cell = gdstk.read_gds(source).top_level()[0]
    polygons = cell.get_polygons()
    figure, axes = plt.subplots(figsize=(11, 3.6), dpi=110)
    for layer, (colour, alpha) in LAYERS.items():
        found = [polygon.points for polygon in polygons if (polygon.layer, polygon.datatype) == layer]
        axes.add_collection(PolyCollection(found, facecolors=colour, edgecolors="none", alpha=alpha))
    for label in cell.labels:
        if label.text in ("VREG", "VSS", "VCTRL", "B0", "B1", "B2", "IB_RING", "OUTP", "OUTN"):
            axes.annotate(label.text, label.origin, fontsize=6, color="black")
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
