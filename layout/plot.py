"""Generates the layout pictures of the drawn cells, doc/CELL.png from build/gds/CELL.gds."""

import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection
from matplotlib.patches import Patch

CELLS = ["sitbias_diamond", "sitbias_divider"]

# Drawn from the bottom up, as (GDS layer, datatype): name, colour, opacity
LAYERS = {
    (64, 18): ("dnwell", "#9e9e9e", 0.25),
    (64, 20): ("nwell", "#7fbf7f", 0.35),
    (65, 20): ("diff", "#e0a030", 0.7),
    (65, 44): ("tap", "#b06020", 0.7),
    (66, 20): ("poly", "#c02020", 0.6),
    (66, 13): ("poly resistor", "#f4b6b6", 0.8),
    (68, 20): ("met1", "#3060d0", 0.45),
    (69, 20): ("met2", "#a040c0", 0.45),
}


def plot(cell_name, gds, png):
    library = gdstk.read_gds(str(gds))
    tops = [cell for cell in library.top_level() if cell.name == cell_name] or library.top_level()
    top = tops[0]
    polygons = top.get_polygons()
    (x0, y0), (x1, y1) = top.bounding_box()

    width = 7.0
    height = min(9.0, max(3.0, width * (y1 - y0) / (x1 - x0) + 0.8))
    figure, axes = plt.subplots(figsize=(width, height), dpi=90)
    handles = []
    for key, (name, colour, alpha) in LAYERS.items():
        shapes = [p.points for p in polygons if (p.layer, p.datatype) == key]
        if not shapes:
            continue
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
        handles.append(Patch(facecolor=colour, alpha=alpha, label=name))

    for label in top.labels:
        if 64 <= label.layer <= 72:
            axes.annotate(label.text, label.origin, fontsize=8, ha="center", va="bottom",
                          bbox=dict(boxstyle="round,pad=0.15", facecolor="white", alpha=0.8, linewidth=0))

    margin = 0.03 * max(x1 - x0, y1 - y0)
    axes.set_xlim(x0 - margin, x1 + margin)
    axes.set_ylim(y0 - margin, y1 + margin)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{cell_name}, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    figure.legend(handles=handles, loc="lower center", ncol=len(handles), fontsize=8, frameon=False)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png, dpi=90)
    plt.close(figure)
    print(f"{png}: {png.stat().st_size / 1024:.0f} kB")


def main(names):
    missing = [name for name in names if not Path(f"build/gds/{name}.gds").is_file()]
    if missing:
        sys.exit("layout/plot.py: no GDS for " + ", ".join(missing)
                 + " (build/gds/CELL.gds); run 'make layout' first")
    for name in names:
        plot(name, Path(f"build/gds/{name}.gds"), Path(f"doc/{name}.png"))


if __name__ == "__main__":
    main(sys.argv[1:] or CELLS)
