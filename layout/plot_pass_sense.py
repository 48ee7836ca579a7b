import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection
from matplotlib.patches import Patch

ROOT = Path(__file__).resolve().parent.parent

# LAYERS SHOWN
# Cuts are left out, so the figure stays small and readable.
LAYERS = [
    ((1, 0), "Activ", "#2e8b57", 0.6),
    ((14, 0), "pSD", "#ffd700", 0.5),
    ((5, 0), "GatPoly", "#d62728", 0.5),
    ((10, 0), "Metal2", "#1f77b4", 0.35),
    ((126, 0), "TopMetal1", "#9467bd", 0.3),
    ((134, 0), "TopMetal2", "#8c564b", 0.12),
]


def main(gds, output):
    library = gdstk.read_gds(str(gds))
    top = next(cell for cell in library.top_level() if cell.name == "pass_sense")
    figure, axes = plt.subplots(figsize=(7.5, 5.0))
    handles = []
    for (layer, datatype), name, colour, alpha in LAYERS:
        merged = gdstk.boolean(top.get_polygons(layer=layer, datatype=datatype), [], "or")
        axes.add_collection(PolyCollection([p.points for p in merged], facecolor=colour, edgecolor="none", alpha=alpha))
        handles.append(Patch(facecolor=colour, alpha=min(1.0, alpha * 2), label=name))
    for text in top.labels:
        if text.texttype == 25:
            axes.annotate(text.text, text.origin, fontsize=7, ha="center", va="top", color="black")
    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set(xlim=(x0 - 2, x1 + 2), ylim=(y0 - 4, y1 + 2), aspect="equal", xlabel="um", ylabel="um",
             title=f"pass_sense, {x1 - x0:.1f} um x {y1 - y0:.1f} um")
    axes.legend(handles=handles, fontsize=7, loc="upper left", bbox_to_anchor=(1.0, 1.0))
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    main(ROOT / "build" / "layout" / "pass_sense.gds",
         Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "doc" / "plots" / "layout_pass_sense.png")
