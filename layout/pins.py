import sys
from pathlib import Path

import gdstk

LABEL = 25  # the text type that names a net
LAYER_NAMES = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5", 126: "TopMetal1", 134: "TopMetal2"}


def pins(gds):
    """The top cell's name and its net labels, placed from the lower-left corner of its bounding box."""
    top = gdstk.read_gds(gds).top_level()[0]
    (x0, y0), _ = top.bounding_box()
    labels = [(label.text, LAYER_NAMES.get(label.layer, str(label.layer)), label.origin[0] - x0, label.origin[1] - y0)
              for label in top.labels if label.texttype == LABEL]
    return top.name, labels


def table(gds_files):
    lines = [".. Written by python3 layout/pins.py (make layout-pins) from the GDS of make layout.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Cell", "     - Pin", "     - Layer", "     - x, y from the lower-left corner"]
    for gds in gds_files:
        name, labels = pins(gds)
        for net, layer, x, y in labels:
            lines += [f"   * - {name}", f"     - {net}", f"     - {layer}", f"     - {x:.2f}, {y:.2f} um"]
    return lines


if __name__ == "__main__":
    if len(sys.argv) < 2 or not all(Path(gds).exists() for gds in sys.argv[1:]):
        sys.exit("pins: give the GDS files that make layout wrote")
    print("\n".join(table(sys.argv[1:])))
