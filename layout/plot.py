import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection
from matplotlib.patches import Patch

# LAYERS DRAWN, BOTTOM FIRST
# Cuts are left out, and each layer is merged first, so the picture stays small.
LAYERS = [((31, 0), "NWell", "#c8e6c9", 0.5), ((1, 0), "Activ", "#2e8b57", 0.6), ((5, 0), "GatPoly", "#d62728", 0.5),
          ((8, 0), "Metal1", "#1e88e5", 0.35), ((10, 0), "Metal2", "#8e24aa", 0.35), ((30, 0), "Metal3", "#fb8c00", 0.35),
          ((36, 0), "MIM", "#90a4ae", 0.5), ((126, 0), "TopMetal1", "#795548", 0.3), ((134, 0), "TopMetal2", "#8c564b", 0.12)]


def main(gds, output):
    top = gdstk.read_gds(gds).top_level()[0]
    figure, axes = plt.subplots(figsize=(7.5, 5.2))
    handles = []
    for (layer, datatype), name, colour, alpha in LAYERS:
        merged = gdstk.boolean(top.get_polygons(layer=layer, datatype=datatype), [], "or")
        if merged:
            axes.add_collection(PolyCollection([p.points for p in merged], facecolor=colour, edgecolor="none", alpha=alpha))
            handles.append(Patch(facecolor=colour, alpha=min(1.0, alpha * 2), label=name))
    for label in top.labels:
        axes.annotate(label.text, label.origin, fontsize=7, ha="center", va="bottom")
    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set(xlim=(x0 - 2, x1 + 2), ylim=(y0 - 2, y1 + 2), aspect="equal", xlabel="um", ylabel="um",
             title=f"{top.name} layout, {x1 - x0:.1f} x {y1 - y0:.1f} um (layout/plot.py from {Path(gds).name})")
    axes.title.set_fontsize(9)
    axes.legend(handles=handles, fontsize=7, loc="upper left", bbox_to_anchor=(1.0, 1.0))
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    main(*sys.argv[1:])
