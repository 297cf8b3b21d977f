#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_core.py    Picture of the drawn core
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw_core import LAYERS  # noqa: E402

# drawn bottom to top
STYLE = (
    ("nwell", "#e8e0a0"),
    ("psd",   "#f4c890"),
    ("activ", "#3c9a3c"),
    ("poly",  "#d03030"),
    ("m1",    "#2060c0"),
    ("m2",    "#9050c0"),
    ("m3",    "#806040"),
)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw lvr_core as a PNG.")
    parser.add_argument("gds")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--cell", default="lvr_core")
    args = parser.parse_args(argv)

    library = gdstk.read_gds(args.gds)
    cells = {cell.name: cell for cell in library.cells}
    if args.cell not in cells:
        raise SystemExit(f"{args.gds}: no cell {args.cell}")
    top = cells[args.cell]
    by_layer = {}
    for shape in top.get_polygons():
        by_layer.setdefault((shape.layer, shape.datatype), []).append(shape)

    figure, axes = plt.subplots(figsize=(6.4, 5.6))
    for key, colour in STYLE:
        shapes = by_layer.get(LAYERS[key], [])
        axes.add_collection(PolyCollection([shape.points for shape in shapes], facecolors=colour,
                                           edgecolors="none", alpha=0.55, label=key))
    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{args.cell}, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.12), fontsize=6, ncol=7, frameon=False)
    figure.tight_layout()
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output, dpi=110)
    return 0


if __name__ == "__main__":
    sys.exit(main())
