"""Plan of the drawn output core from build/gds/core.gds and its placement record (make layout-plot)."""
import datetime
import json
import os
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
GDS = os.path.join(ROOT, "build", "gds", "core.gds")
OUT = os.path.join(ROOT, "doc", "plots", "core_layout.png")

# layer, datatype, colour, opacity; drawn in this order
LAYERS = [
    ((64, 20), "#f2e6a0", 0.5),
    ((86, 20), "#ead8f0", 0.6),
    ((65, 20), "#9a9a9a", 0.5),
    ((65, 44), "#6a5a3a", 0.8),
    ((66, 20), "#c04040", 0.35),
    ((69, 20), "#40a040", 0.25),
    ((70, 20), "#4060c0", 0.3),
    ((71, 20), "#30a0c0", 0.15),
]
MAIN = "#1f5fbf"
REPLICA = "#e07000"
DUMMY = "#808080"


def load(path):
    if not os.path.exists(path):
        raise SystemExit(f"plot_layout: {path} is missing; run make layout first")
    library = gdstk.read_gds(path)
    cells = [cell for cell in library.top_level() if cell.name == "core"]
    if not cells:
        raise SystemExit(f"plot_layout: {path} has no top cell core")
    placement_path = os.path.splitext(path)[0] + ".json"
    if not os.path.exists(placement_path):
        raise SystemExit(f"plot_layout: {placement_path} is missing; run make layout first")
    with open(placement_path) as handle:
        return cells[0], json.load(handle)


def outline(axis, item, colour, text=None, size=5.5):
    x0, y0, x1, y1 = item["box"]
    axis.add_patch(Rectangle((x0, y0), x1 - x0, y1 - y0, facecolor=colour, alpha=0.45, edgecolor=colour,
                             linewidth=0.8))
    if text:
        vertical = (y1 - y0) > 2 * (x1 - x0)
        axis.text((x0 + x1) / 2, (y0 + y1) / 2, text, ha="center", va="center", fontsize=size, color="black",
                  rotation=90 if vertical else 0)


def draw(cell, placement, path):
    polygons = cell.get_polygons(depth=None)
    figure, axis = plt.subplots(figsize=(9.0, 9.0))
    for (layer, datatype), colour, alpha in LAYERS:
        shapes = [polygon.points for polygon in polygons if (polygon.layer, polygon.datatype) == (layer, datatype)]
        axis.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))

    for device in placement["devices"]:
        if device["dummy"]:
            outline(axis, device, DUMMY)
        else:
            outline(axis, device, REPLICA if device["replica"] else MAIN, device["label"])
    for resistor in placement["resistors"]:
        colour = DUMMY if resistor["label"] == "dummy" else REPLICA if resistor["replica"] else MAIN
        outline(axis, resistor, colour, resistor["label"])
    for capacitor in placement["capacitors"]:
        outline(axis, capacitor, REPLICA if capacitor["replica"] else MAIN, capacitor["label"], 9)
    for row in placement["rows"]:
        axis.text(row["right"] + 2, sum(row["y"]) / 2, row["name"], va="center", fontsize=8, fontweight="bold")

    width, height = placement["size"]
    left = placement["left"]
    axis.set_xlim(left - 2, left + width + 25)
    axis.set_ylim(-2, height + 2)
    axis.set_aspect("equal")
    axis.set_xlabel("x (um)")
    axis.set_ylabel("y (um)")
    axis.set_title(f"core as drawn (GDS, not extracted), {width:.0f} um x {height:.0f} um: main amplifier blue, "
                   f"replica orange, dummies grey\nmake layout-plot, {datetime.date.today().isoformat()}", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def main(argv):
    gds = argv[1] if len(argv) > 1 else GDS
    out = argv[2] if len(argv) > 2 else OUT
    cell, placement = load(gds)
    draw(cell, placement, out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main(sys.argv)
