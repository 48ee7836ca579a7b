import json
import math
import os
import re
import subprocess
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
THICK_OXIDE = (44, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOP_VIA1 = (125, 0)
TOP_METAL1 = (126, 0)
TOP_VIA2 = (133, 0)
TOP_METAL2 = (134, 0)
TOP_METAL2_SLIT = (134, 24)
PIN = 2
TEXT = 25

# ARRAY
ROWS = 7
COLUMNS = 12
SENSE = {(2, 5), (2, 6), (4, 5), (4, 6)}
UNIT_PITCH = 18.6
ROW_PITCH = 22.0
CHANNEL = 18.0

# ROW BANDS
# Heights are from the bottom of the unit's diffusion. Each band holds one net's via stack.
SOURCE_BAND = (0.8, 7.2)
DRAIN_BAND = (10.8, 17.2)
GATE_POLY = (18.18, 18.68)
GATE_LINE = (18.30, 18.80)
TIE = (-2.2, -1.4)
BOTTOM = -12.0

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def vias(cell, layer, size, pitch, x0, y0, x1, y1):
    """Fills a rectangle with a centred grid of square cuts, returns the count."""
    across = int((x1 - x0 - size) / pitch + 1e-9) + 1
    up = int((y1 - y0 - size) / pitch + 1e-9) + 1
    left = (x0 + x1 - (across - 1) * pitch - size) / 2
    bottom = (y0 + y1 - (up - 1) * pitch - size) / 2
    for i in range(across):
        for j in range(up):
            x = left + i * pitch
            y = bottom + j * pitch
            box(cell, layer, x, y, x + size, y + size)
    return across * up


def label(cell, layer, text, x0, y0, x1, y1):
    box(cell, (layer[0], PIN), x0, y0, x1, y1)
    cell.add(gdstk.Label(text, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=layer[0], texttype=TEXT))


# KIT FIGURES
# Typical sheet and via resistances from the kit's parasitic technology file,
# libs.tech/parasitics/itf/sg13g2_typ.itf (RPSQ in ohm per square, RPV in ohm per cut).
def kit_resistances():
    text = (KIT / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf").read_text()
    sheet = {name: float(value) for name, value in re.findall(r"CONDUCTOR\s+(\w+)\s*\{[^}]*RPSQ=([\d.]+)", text)}
    cut = {name: float(value) for name, value in re.findall(r"VIA\s+(\w+)\s*\{[^}]*RPV=([\d.]+)", text)}
    return sheet, cut


# KIT DEVICES
# The pass unit and the Kelvin tap's resistor, made by the kit's PCells in one KLayout run.
KELVIN_RESISTOR = {"w": "6u", "l": "0.5u"}


def kit_cells():
    spec, path = BUILD / "pass_sense_devices.json", BUILD / "pass_sense_devices.gds"
    spec.write_text(json.dumps({"pass_sense_unit": ["nmosHV", {"w": "216u", "l": "1u", "ng": "12"}],
                                "pass_sense_kelvin": ["rsil", KELVIN_RESISTOR]}))
    environment = dict(os.environ, KLAYOUT_PATH=str(KIT / "libs.tech" / "klayout"))
    subprocess.run(["klayout", "-zz", "-rd", f"spec={spec}", "-rd", f"out={path}", "-r", str(ROOT / "layout" / "pcells.py")],
                   check=True, env=environment)
    cells = {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}
    unit, resistor = cells["pass_sense_unit"], cells["pass_sense_kelvin"]
    unit.remove(*unit.labels)
    resistor.remove(*resistor.labels)
    (left, bottom), (right, top) = gdstk.Cell("bounds").add(
        *[p for p in unit.polygons if (p.layer, p.datatype) == ACTIV]).bounding_box()
    strips = sorted({round(p.bounding_box()[0][0], 3) for p in unit.polygons if (p.layer, p.datatype) == METAL1})
    heads = sorted(tuple(map(tuple, p.bounding_box())) for p in resistor.polygons if (p.layer, p.datatype) == METAL1)
    return unit, right - left, top - bottom, strips, resistor, heads


# Cut layer, size, pitch and inset from the pad edge between each metal and the next one up.
CUTS = {
    METAL2: (VIA2, "Via2", 0.19, 1.0, 0.3),
    METAL3: (VIA3, "Via3", 0.19, 1.0, 0.3),
    METAL4: (VIA4, "Via4", 0.19, 1.0, 0.3),
    METAL5: (TOP_VIA1, "TopVia1", 0.42, 1.2, 0.5),
    TOP_METAL1: (TOP_VIA2, "TopVia2", 0.9, 2.2, 0.6),
}
STACK = [METAL2, METAL3, METAL4, METAL5, TOP_METAL1, TOP_METAL2]


def stack(cell, x0, y0, x1, y1, highest):
    """Pads from Metal2 up to the highest metal over one band, returns the cuts of each via layer."""
    found = {}
    for metal in STACK[:STACK.index(highest) + 1]:
        box(cell, metal, x0, y0, x1, y1)
        if metal != highest:
            layer, name, size, pitch, inset = CUTS[metal]
            found[name] = vias(cell, layer, size, pitch, x0 + inset, y0 + inset, x1 - inset, y1 - inset)
    return found


def stack_resistance(cuts, cut):
    return sum(cut[name] / count for name, count in cuts.items())


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    sheet, cut = kit_resistances()
    unit, width, height, strips, resistor, heads = kit_cells()
    strip_width = 0.29
    centres = [x + 0.08 for x in strips]

    library = gdstk.Library(unit=1e-6, precision=5e-9)
    library.add(unit, resistor)
    top = gdstk.Cell("pass_sense")
    library.add(top)

    def column_x(column):
        return column * UNIT_PITCH + (CHANNEL if column >= COLUMNS // 2 else 0.0)

    right_edge = column_x(COLUMNS - 1) + width
    channel_left = column_x(COLUMNS // 2 - 1) + width
    channel_right = column_x(COLUMNS // 2)
    centre = (channel_left + channel_right) / 2
    sense_left = (channel_left + 0.6, centre - 1.8)
    sense_right = (centre + 1.8, channel_right - 0.6)
    array_top = (ROWS - 1) * ROW_PITCH + GATE_LINE[1]
    join = (-9.5, -5.5)

    # UNITS
    for row in range(ROWS):
        y = row * ROW_PITCH
        for column in range(COLUMNS):
            x = column_x(column)
            top.add(gdstk.Reference(unit, (x, y)))

            # Widened strips, Via1 on sources in the source band and on drains in the drain band
            for index, centre_x in enumerate(centres):
                left = x + centre_x - strip_width / 2
                band = SOURCE_BAND if index % 2 == 0 else DRAIN_BAND
                box(top, METAL1, left, y, left + strip_width, y + height)
                via1_per_strip = vias(top, VIA1, 0.19, 0.48, left, y + band[0] + 0.1, left + strip_width, y + band[1] - 0.1)

            # Gate strap over the finger ends
            box(top, GATPOLY, x + strips[0] + 0.27, y + GATE_POLY[0], x + strips[-1] - 0.11, y + GATE_POLY[1])
            for finger in range(len(centres) - 1):
                middle = x + (centres[finger] + centres[finger + 1]) / 2
                box(top, CONT, middle - 0.08, y + 18.35, middle + 0.08, y + 18.51)

            # Sources of pass units up to the plate, of sense units into the channel trunk
            if (row, column) not in SENSE:
                source_cuts = stack(top, x, y + SOURCE_BAND[0], x + width, y + SOURCE_BAND[1], TOP_METAL2)
            elif column < COLUMNS // 2:
                sense_cuts = stack(top, x, y + SOURCE_BAND[0], sense_left[0] + 1.0, y + SOURCE_BAND[1], METAL5)
            else:
                stack(top, sense_right[1] - 1.0, y + SOURCE_BAND[0], x + width, y + SOURCE_BAND[1], METAL5)
            drain_cuts = stack(top, x, y + DRAIN_BAND[0], x + width, y + DRAIN_BAND[1], TOP_METAL1)

    # ROWS
    for row in range(ROWS):
        y = row * ROW_PITCH
        box(top, THICK_OXIDE, -0.27, y - 0.52, right_edge + 0.27, y + 19.0)
        box(top, METAL1, -1.2, y + GATE_LINE[0], right_edge + 3.0, y + GATE_LINE[1])
        vias(top, VIA1, 0.19, 0.48, right_edge + 1.0, y + GATE_LINE[0], right_edge + 3.0, y + GATE_LINE[1])
        box(top, TOP_METAL1, -16.0, y + DRAIN_BAND[0], right_edge, y + DRAIN_BAND[1])

    # SUBSTRATE TIES
    # A tie under every row and one over the top row keep all N+ within 11 um of a tie (LU.b allows 20 um).
    for stripe in range(ROWS + 1):
        y = stripe * ROW_PITCH
        box(top, ACTIV, -3.8, y + TIE[0], right_edge + 0.5, y + TIE[1])
        box(top, PSD, -4.1, y + TIE[0] - 0.3, right_edge + 0.8, y + TIE[1] + 0.3)
        box(top, METAL1, -4.0, y + TIE[0], right_edge + 0.5, y + TIE[1])
        vias(top, CONT, 0.16, 0.36, -3.7, y + TIE[0] + 0.1, right_edge + 0.4, y + TIE[1] - 0.1)
    box(top, METAL1, -4.0, TIE[0], -2.0, ROWS * ROW_PITCH + TIE[1])

    # GATE, DRAIN AND SOURCE BUSES
    box(top, METAL2, right_edge + 1.0, BOTTOM, right_edge + 3.0, array_top)
    drain_trunk = (-16.0, -6.0)
    box(top, TOP_METAL1, drain_trunk[0], DRAIN_BAND[0], drain_trunk[1], (ROWS - 1) * ROW_PITCH + DRAIN_BAND[1])
    plate = (-0.5, right_edge + 0.5)
    box(top, TOP_METAL2, plate[0], BOTTOM, plate[1], array_top)

    # PLATE SLITS
    # The kit wants a slit wherever TopMetal2 is over 30 um wide. A row of 3 um slits in every drain band,
    # clear of the TopVia2 arrays, leaves no solid square of 30 um.
    slit = 3.0
    slits = math.ceil((plate[1] - plate[0]) / 24.0)
    slit_pitch = (plate[1] - plate[0]) / slits
    slit_y = (DRAIN_BAND[0] + DRAIN_BAND[1] - slit) / 2
    for row in range(ROWS):
        for index in range(slits):
            x = plate[0] + (index + 0.5) * slit_pitch - slit / 2
            box(top, TOP_METAL2_SLIT, x, row * ROW_PITCH + slit_y, x + slit, row * ROW_PITCH + slit_y + slit)

    # SENSE TRUNK
    # Two halves on Metal2 to Metal5 in the channel, joined under the array on Metal3 to Metal5.
    # Metal2 stays open under the join for the Kelvin line.
    trunk_top = 4 * ROW_PITCH + SOURCE_BAND[1]
    for x0, x1 in (sense_left, sense_right):
        stack(top, x0, join[0], x1, trunk_top, METAL5)
    for layer in (METAL3, METAL4, METAL5):
        box(top, layer, sense_left[0], join[0], sense_right[1], join[1])
    for layer in (VIA3, VIA4):
        vias(top, layer, 0.19, 1.0, sense_left[1], join[0] + 0.3, sense_right[0], join[1] - 0.3)

    # KELVIN TAP
    # Taken from the plate at the array's centre through its own via stack, then a Metal2 line down the
    # channel to a salicided poly resistor under the array. The resistor makes kelvin a net of its own,
    # which LVS tells from vout. The route carries only the monitor's and the divider's input current.
    kelvin_y = 3 * ROW_PITCH + (SOURCE_BAND[0] + SOURCE_BAND[1]) / 2
    tap = (centre - 1.2, kelvin_y - 3.0, centre + 1.2, kelvin_y + 3.0)
    box(top, TOP_METAL1, centre - 3.0, kelvin_y - 3.0, centre + 3.0, kelvin_y + 3.0)
    tap_cuts = {"TopVia2": vias(top, TOP_VIA2, 0.9, 2.2, centre - 2.4, kelvin_y - 2.4, centre + 2.4, kelvin_y + 2.4),
                "TopVia1": vias(top, TOP_VIA1, 0.42, 0.9, tap[0] + 0.5, tap[1] + 0.5, tap[2] - 0.5, tap[3] - 0.5)}
    for layer in (METAL3, METAL4, METAL5):
        box(top, layer, *tap)
    for layer, name in ((VIA2, "Via2"), (VIA3, "Via3"), (VIA4, "Via4")):
        tap_cuts[name] = vias(top, layer, 0.19, 0.48, tap[0] + 0.3, tap[1] + 0.3, tap[2] - 0.3, tap[3] - 0.3)

    # Resistor under the channel, below the row 0 ties, with Via1 arrays on pads over its heads
    resistor_y = -7.5
    resistor_width = heads[0][1][0] - heads[0][0][0]
    top.add(gdstk.Reference(resistor, (centre - resistor_width / 2 - heads[0][0][0], resistor_y)))
    lower_head = (resistor_y + heads[0][0][1], resistor_y + heads[0][1][1])
    upper_head = (resistor_y + heads[1][0][1], resistor_y + heads[1][1][1])
    head_pad = 2.0
    box(top, METAL1, tap[0], upper_head[0], tap[2], upper_head[0] + head_pad)
    box(top, METAL1, tap[0], lower_head[1] - head_pad, tap[2], lower_head[1])
    upper_via1 = vias(top, VIA1, 0.19, 0.48, tap[0] + 0.1, upper_head[1] + 0.1, tap[2] - 0.1, upper_head[0] + head_pad - 0.1)
    lower_via1 = vias(top, VIA1, 0.19, 0.48, tap[0] + 0.1, lower_head[1] - head_pad + 0.1, tap[2] - 0.1, lower_head[0] - 0.1)
    box(top, METAL2, tap[0], upper_head[0], tap[2], tap[3])
    box(top, METAL2, tap[0], BOTTOM, tap[2], lower_head[1])

    # PORTS
    # The level above joins vout along the plate's whole bottom edge.
    label(top, METAL2, "gate", right_edge + 1.0, BOTTOM, right_edge + 3.0, BOTTOM + 2.0)
    label(top, METAL1, "vss", -4.0, TIE[0], -2.0, TIE[1])
    label(top, TOP_METAL1, "vin", drain_trunk[0], 3 * ROW_PITCH + DRAIN_BAND[0], drain_trunk[0] + 2.0, 3 * ROW_PITCH + DRAIN_BAND[1])
    label(top, TOP_METAL2, "vout", centre - 5.0, BOTTOM, centre + 5.0, BOTTOM + 2.0)
    label(top, METAL2, "kelvin", tap[0], BOTTOM, tap[2], BOTTOM + 1.0)
    label(top, METAL3, "sense", centre - 1.0, join[0], centre + 1.0, join[1])

    library.write_gds(str(BUILD / "pass_sense.gds"))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"area: {x1 - x0:.2f} um x {y1 - y0:.2f} um")

    # BUS RESISTANCE
    # Each unit is taken to carry the same current, entering its stack at its centre. A figure is the mean
    # drop from the units to the pin over the total current, so the level above can carry it as one resistor.
    pass_units = [(r, c) for r in range(ROWS) for c in range(COLUMNS) if (r, c) not in SENSE]
    unit_x = {c: column_x(c) + width / 2 for c in range(COLUMNS)}
    band_middle = (SOURCE_BAND[0] + SOURCE_BAND[1]) / 2
    via1_source = cut["Via1"] / (via1_per_strip * ((len(centres) + 1) // 2))
    via1_drain = cut["Via1"] / (via1_per_strip * (len(centres) // 2))

    # The plate is fed from its whole bottom edge, so its current runs straight down.
    plate_width = plate[1] - plate[0]
    plate_drop = []
    drop = 0.0
    for row in range(ROWS):
        length = row * ROW_PITCH + band_middle - (BOTTOM if row == 0 else (row - 1) * ROW_PITCH + band_middle)
        squares = length / plate_width
        if row > 0:
            squares += slit / (plate_width - slits * slit) - slit / plate_width
        above = sum(1 for r, c in pass_units if r >= row)
        drop += sheet["TopMetal2"] * squares * above
        plate_drop.append(drop)
    source_stack = via1_source + stack_resistance(source_cuts, cut)
    source = sum(plate_drop[r] + source_stack for r, c in pass_units) / len(pass_units) / len(pass_units)
    kelvin = plate_drop[3] / len(pass_units)

    # The drain trunk is fed at row 3's finger and each finger runs from the trunk to the right.
    units = [(r, c) for r in range(ROWS) for c in range(COLUMNS)]
    trunk_width = drain_trunk[1] - drain_trunk[0]
    finger_width = DRAIN_BAND[1] - DRAIN_BAND[0]
    trunk_drop = {3: 0.0}
    for row in list(range(4, ROWS)) + list(range(2, -1, -1)):
        beyond = sum(1 for r, c in units if (r >= row if row > 3 else r <= row))
        nearer = row - 1 if row > 3 else row + 1
        trunk_drop[row] = trunk_drop[nearer] + sheet["TopMetal1"] * ROW_PITCH / trunk_width * beyond
    finger_drop = {}
    drop, position = 0.0, drain_trunk[1]
    for column in range(COLUMNS):
        drop += sheet["TopMetal1"] * (unit_x[column] - position) / finger_width * (COLUMNS - column)
        finger_drop[column] = drop
        position = unit_x[column]
    drain_stack = via1_drain + stack_resistance(drain_cuts, cut)
    drain = sum(trunk_drop[r] + finger_drop[c] + drain_stack for r, c in units) / len(units) / len(units)

    # Sense units feed the trunk halves through their own pads, four metals in parallel.
    parallel = 1.0 / sum(1.0 / sheet[name] for name in ("Metal2", "Metal3", "Metal4", "Metal5"))
    joined = 1.0 / sum(1.0 / sheet[name] for name in ("Metal3", "Metal4", "Metal5"))
    half_width = sense_left[1] - sense_left[0]
    half_middle = (sense_left[0] + sense_left[1]) / 2
    join_drop = joined * (centre - half_middle) / (join[1] - join[0]) * 2
    lower = parallel * (2 * ROW_PITCH + band_middle - (join[0] + join[1]) / 2) / half_width * 2
    upper = lower + parallel * 2 * ROW_PITCH / half_width
    pad = parallel * (channel_left + 0.6 + half_width / 2 - unit_x[COLUMNS // 2 - 1]) / (SOURCE_BAND[1] - SOURCE_BAND[0])
    sense_stack = via1_source + stack_resistance(sense_cuts, cut) + pad
    sense = (join_drop + sense_stack + (lower + upper) / 2) / 4

    # Kelvin route, from the plate through the tap's stack, the Metal2 line and the resistor's pads.
    # The resistor itself is a device of the netlist.
    line_width = tap[2] - tap[0]
    line = sheet["Metal2"] * ((kelvin_y - upper_head[1]) + (lower_head[0] - BOTTOM)) / line_width
    kelvin_route = stack_resistance(tap_cuts, cut) + line + cut["Via1"] / upper_via1 + cut["Via1"] / lower_via1

    print(f"drain bus, vin pin to the units: {drain:.4f} ohm")
    print(f"source bus, units to the vout plate edge: {source:.4f} ohm")
    print(f"Kelvin tap to the vout plate edge: {kelvin:.4f} ohm")
    print(f"sense route, sense units to the sense pin: {sense:.4f} ohm")
    print(f"Kelvin route, plate to the kelvin pin beside its resistor: {kelvin_route:.4f} ohm")


if __name__ == "__main__":
    main()
