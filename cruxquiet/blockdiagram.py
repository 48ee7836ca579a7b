import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.patches import FancyArrowPatch, Rectangle

# BLOCKS
# Centre x, centre y, width and height, in the drawing's own units.
BLOCKS = {
    "bgr_core": ("Bandgap core\nand amplifier", 2.9, 6.0, 2.6, 0.9),
    "bgr_trim": ("Trim resistor R3\n4-bit binary", 2.9, 4.4, 2.6, 0.9),
    "ref_filter": ("Reference filter\nRC, 80 Hz", 2.9, 2.8, 2.6, 0.9),
    "ea": ("Error amplifier, Cp,\nand gate capacitor", 6.2, 4.4, 2.6, 0.9),
    "divider": ("Divider\n1.2 V and 1.0 V taps", 6.2, 2.8, 2.6, 0.9),
    "pass_sense": ("Pass and sense array\n80 pass, 4 sense units", 10.4, 6.0, 2.8, 0.9),
    "imon": ("Load-current\nmonitor, 1/20", 10.4, 4.0, 2.2, 0.9),
    "clamp": ("Clamp\nshunt at VOUT", 13.2, 4.4, 1.6, 0.9),
    "test_mux": ("Test mux\nfollower, R_iso, switches", 8.2, 1.3, 3.0, 0.9),
}

# PINS
# Name, side of the frame and position along it.
FRAME = (0.8, 0.4, 14.6, 7.2)
PINS = [
    ("vin", "top", 10.4), ("vss", "bottom", 2.9), ("vout", "right", 6.0), ("atest", "right", 1.1),
    ("sel", "bottom", 5.4), ("trim3..trim0", "left", 4.4), ("test_en", "left", 1.6), ("test_sel1..0", "left", 1.0),
]

# CONNECTIONS
# From, to, label, and where the arrow leaves and arrives: a side of the block and a shift along it.
LINKS = [
    ("bgr_core", "bgr_trim", "current", ("bottom", 0), ("top", 0)),
    ("bgr_trim", "ref_filter", "vbg", ("bottom", 0), ("top", 0)),
    ("ref_filter", "ea", "vref", ("right", 0.2), ("left", -0.2)),
    ("ref_filter", "test_mux", "vref", ("bottom", 0.6), ("left", 0)),
    ("ea", "pass_sense", "gate", ("top", 0.6), ("left", 0)),
    ("pass_sense", "divider", "Kelvin tap", ("bottom", -1.1), ("right", 0)),
    ("divider", "ea", "fb", ("top", 0), ("bottom", 0)),
    ("divider", "test_mux", "fb", ("bottom", 0.8), ("top", -0.6)),
    ("pass_sense", "imon", "sense", ("bottom", 0.4), ("top", 0.4)),
    ("imon", "test_mux", "mon_out", ("bottom", -0.4), ("top", 0.5)),
    ("test_mux", "imon", "enable", ("right", 0.2), ("bottom", 0.8)),
]


def anchor(name, side, shift=0.0):
    _, x, y, width, height = BLOCKS[name]
    return {"top": (x + shift, y + height / 2), "bottom": (x + shift, y - height / 2),
            "left": (x - width / 2, y + shift), "right": (x + width / 2, y + shift)}[side]


def pin_point(side, along):
    x0, y0, x1, y1 = FRAME
    return {"top": (along, y1), "bottom": (along, y0), "left": (x0, along), "right": (x1, along)}[side]


def arrow(axes, start, end, label="", dashed=False, bend=0.0):
    axes.add_patch(FancyArrowPatch(start, end, arrowstyle="-|>", mutation_scale=10, linewidth=1.0, color="#333333",
                                   linestyle="--" if dashed else "-", connectionstyle=f"arc3,rad={bend}"))
    if label:
        axes.annotate(label, (0.6 * start[0] + 0.4 * end[0], 0.6 * start[1] + 0.4 * end[1]), fontsize=7, ha="left", va="bottom",
                      xytext=(2, 1), textcoords="offset points", color="#1a4d80")


def draw(output):
    figure, axes = plt.subplots(figsize=(9.0, 4.8))
    x0, y0, x1, y1 = FRAME
    axes.add_patch(Rectangle((x0, y0), x1 - x0, y1 - y0, fill=False, linewidth=1.4, edgecolor="#555555"))
    axes.annotate("cruxquiet_ldo", (x0 + 0.1, y1 - 0.1), fontsize=8, ha="left", va="top", color="#555555")

    # BLOCK BOXES
    for name, (text, x, y, width, height) in BLOCKS.items():
        axes.add_patch(Rectangle((x - width / 2, y - height / 2), width, height, facecolor="#e8eef5",
                                 edgecolor="#1a4d80", linewidth=1.0))
        axes.annotate(text, (x, y), fontsize=7.5, ha="center", va="center")

    # PINS AT THE EDGE
    for name, side, along in PINS:
        x, y = pin_point(side, along)
        axes.add_patch(Rectangle((x - 0.09, y - 0.09), 0.18, 0.18, facecolor="#333333"))
        offset = {"top": (0, 6), "bottom": (0, -6), "left": (-6, 0), "right": (6, 0)}[side]
        alignment = {"top": ("center", "bottom"), "bottom": ("center", "top"), "left": ("right", "center"),
                     "right": ("left", "center")}[side]
        axes.annotate(name, (x, y), xytext=offset, textcoords="offset points", fontsize=8, fontweight="bold",
                      ha=alignment[0], va=alignment[1])

    # SIGNALS BETWEEN BLOCKS
    for start, end, label, leaving, arriving in LINKS:
        arrow(axes, anchor(start, *leaving), anchor(end, *arriving), label, dashed=label == "enable")

    # PIN CONNECTIONS
    arrow(axes, pin_point("top", 10.4), anchor("pass_sense", "top"), "drains")
    arrow(axes, anchor("pass_sense", "right"), pin_point("right", 6.0))
    arrow(axes, (13.2, 6.0), anchor("clamp", "top"))
    arrow(axes, pin_point("bottom", 5.4), anchor("divider", "bottom", -0.8))
    arrow(axes, pin_point("left", 4.4), anchor("bgr_trim", "left"))
    arrow(axes, pin_point("left", 1.6), (anchor("test_mux", "left")[0], 1.6))
    arrow(axes, pin_point("left", 1.0), (anchor("test_mux", "left")[0], 1.0))
    arrow(axes, anchor("test_mux", "right", -0.2), pin_point("right", 1.1))

    axes.set(xlim=(x0 - 1.6, x1 + 1.1), ylim=(y0 - 0.6, y1 + 0.5), aspect="equal")
    axes.axis("off")
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=100, bbox_inches="tight")


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "doc/plots/block_diagram.png")
