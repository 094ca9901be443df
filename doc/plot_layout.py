import argparse
from pathlib import Path

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# LAYERS DRAWN
# GDS layer, datatype, colour and name, bottom first
LAYERS = [
    (64, 20, "#c8a2c8", "nwell"),
    (65, 20, "#2e8b57", "diff"),
    (65, 44, "#6b8e23", "tap"),
    (86, 20, "#f4a460", "rpm"),
    (66, 20, "#d62728", "poly"),
    (68, 20, "#1f77b4", "met1"),
    (69, 20, "#e377c2", "met2"),
    (70, 20, "#17becf", "met3"),
    (71, 20, "#bcbd22", "met4"),
    (89, 44, "#8c564b", "capm"),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--cell", default="faltrim_core")
    args = parser.parse_args()
    layout = db.Layout()
    layout.read(str(args.gds))
    if not layout.has_cell(args.cell):
        raise SystemExit(f"{args.gds}: no cell {args.cell}")
    cell = layout.cell(args.cell)
    box = cell.dbbox()
    figure, axes = plt.subplots(figsize=(7, 7 * box.height() / box.width() + 0.6), dpi=110)
    for number, datatype, colour, name in LAYERS:
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        shapes = [[(point.x * layout.dbu, point.y * layout.dbu) for point in polygon.resolved_holes().each_point_hull()] for polygon in region.each()]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.45, label=name))
    axes.set_xlim(box.left, box.right)
    axes.set_ylim(box.bottom, box.top)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{args.cell}, drawn ({box.width():.0f} um by {box.height():.0f} um)")
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
