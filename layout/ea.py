import json
import os
import subprocess
from pathlib import Path

import gdstk

BUILD = Path("build/layout")
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"

ACTIV, POLY, CONT, NWELL, THICK_OXIDE = (1, 0), (5, 0), (6, 0), (31, 0), (44, 0)
M1, VIA1, M2, VIA2, M3, VIA3, M4, VIA4, M5, TOPVIA1, TM1 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0), (125, 0), (126, 0)
LABEL = 25  # the text type that names a net

# DEVICES
# Each schematic device is drawn as equal units of its own finger width, so the fingers match ip/ea.sp.
DEVICES = {
    "hold_up": ("pmosHV", "0.3u", "100u", 1),
    "top": ("pmosHV", "15u", "1u", 1),  # xtop_* in two units each
    "load": ("pmosHV", "24u", "1u", 2),  # xload_* in two units each
    "tail": ("pmosHV", "72u", "1u", 6),
    "bias_p": ("pmosHV", "6u", "1u", 1),
    "cascode_n_feed": ("pmosHV", "2.4u", "1u", 1),
    "cascode_p_diode": ("pmosHV", "1.5u", "1u", 1),
    "input": ("pmosHV", "80u", "0.5u", 2),  # xinput_* in four units each
    "cascode": ("nmosHV", "14u", "1u", 1),  # xcascode_* in two units each
    "boost": ("nmosHV", "4u", "2u", 1),
    "hold": ("nmosHV", "2u", "1u", 1),
    "sink": ("nmosHV", "28u", "4u", 2),  # xsink_* in four units each
    "bias": ("nmosHV", "16u", "4u", 1),
    "cascode_n_diode": ("nmosHV", "0.7u", "4u", 1),
    "cascode_p_feed": ("nmosHV", "6.4u", "4u", 1),
    "hold_release": ("nmosHV", "3.2u", "4u", 1),
}
CAP = ("cmim", "50u", "50u")  # Cp as four units, since MIM.g allows 5625 um2 a device
TAPS = {"ntap1_40": ("ntap1", "1u", "40u"), "ntap1_15": ("ntap1", "1u", "15u"), "ptap1_14": ("ptap1", "1u", "14u"),
        "ptap1_16": ("ptap1", "1u", "16u"), "ntap1_long": ("ntap1", "96u", "1u")}

# ROWS
# Top to bottom. A unit is (device, gate, source/drain stripes left to right), a dummy ("dummy", device, net)
# has every terminal on net, a tap is ("tap", cell, net). A row's well net is None for NMOS.
A, B = "A", "B"


def pair(device, pattern, a, b):
    """Units in a common-centroid pattern; a and b are (gate, stripes)."""
    return [(device, *(a if unit == A else b)) for unit in pattern]


ROWS = [
    ("vin", [("hold_up", "vss", ["vin", "hold"])]),
    ("vin", [("tap", "ntap1_15", "vin"), ("dummy", "top", "vin"),
             *pair("top", "ABBA", ("mirror", ["vin", "top_mirror"]), ("mirror", ["vin", "top_out"])),
             ("dummy", "top", "vin"), ("tap", "ntap1_15", "vin"), ("dummy", "load", "vin"),
             *pair("load", "ABBA", ("cascode_p", ["top_mirror", "mirror", "top_mirror"]), ("cascode_p", ["top_out", "out", "top_out"])),
             ("dummy", "load", "vin"), ("tap", "ntap1_15", "vin"),
             ("tail", "pbias", ["vin", "tail"] * 3 + ["vin"]), ("tap", "ntap1_15", "vin"),
             ("bias_p", "pbias", ["vin", "pbias"]), ("cascode_n_feed", "pbias", ["vin", "cascode_n"]),
             ("cascode_p_diode", "cascode_p", ["vin", "cascode_p"]), ("tap", "ntap1_15", "vin")]),
    ("tail", [("tap", "ntap1_40", "tail"), ("dummy", "input", "tail"),
              *pair("input", "ABBA", ("inp", ["tail", "fold_mirror", "tail"]), ("inn", ["tail", "fold_out", "tail"])),
              ("tap", "ntap1_40", "tail"),
              *pair("input", "ABBA", ("inp", ["tail", "fold_mirror", "tail"]), ("inn", ["tail", "fold_out", "tail"])),
              ("dummy", "input", "tail"), ("tap", "ntap1_40", "tail")]),
    (None, [("tap", "ptap1_14", "vss"), ("dummy", "cascode", "vss"),
            *pair("cascode", "ABBA", ("cascode_n", ["fold_mirror", "mirror"]), ("cascode_n", ["fold_out", "out"])),
            ("dummy", "cascode", "vss"), ("tap", "ptap1_14", "vss"),
            ("boost", "fold_out", ["vss", "mirror"]), ("boost", "fold_mirror", ["vss", "out"]),
            ("hold", "hold", ["vss", "out"]), ("tap", "ptap1_14", "vss")]),
    (None, [("tap", "ptap1_14", "vss"), ("dummy", "sink", "vss"), *pair("sink", "A", ("ibias", ["vss", "fold_mirror", "vss"]), None),
            ("tap", "ptap1_14", "vss"), *pair("sink", "BB", None, ("ibias", ["vss", "fold_out", "vss"])),
            ("tap", "ptap1_14", "vss"), *pair("sink", "AA", ("ibias", ["vss", "fold_mirror", "vss"]), None),
            ("tap", "ptap1_14", "vss"), *pair("sink", "BB", None, ("ibias", ["vss", "fold_out", "vss"])),
            ("tap", "ptap1_14", "vss"), *pair("sink", "A", ("ibias", ["vss", "fold_mirror", "vss"]), None),
            ("dummy", "sink", "vss"), ("tap", "ptap1_14", "vss")]),
    (None, [("tap", "ptap1_16", "vss"), ("bias", "ibias", ["vss", "ibias"]), ("bias", "ibias", ["vss", "pbias"]),
            ("tap", "ptap1_16", "vss"), ("cascode_n_diode", "cascode_n", ["vss", "cascode_n"]),
            ("cascode_p_feed", "ibias", ["vss", "cascode_p"]), ("hold_release", "ibias", ["vss", "hold"]),
            ("tap", "ptap1_16", "vss")]),
]
PORTS = ["vin", "vss", "inp", "inn", "out", "ibias"]

# RULES USED (um)
GAP = 1.0  # between the Activ of neighbouring cells in a row
TRACK, PITCH = 0.5, 1.2  # Metal2 tracks and Metal3 trunks
WIDE = 2.0  # supply and output trunks
STRIPE = 0.3  # Metal1 over a source/drain stripe, wide enough for Via1
VIA, VIA_SPACE = 0.19, 0.29  # the space inside arrays of more than three by three
TOP_VIA = 0.42


def make_pcells():
    """Every PCell that the layout places, made by the kit's KLayout library into one GDS."""
    devices = {name: [pcell, {"w": w, "l": l, "ng": str(ng)}] for name, (pcell, w, l, ng) in DEVICES.items()}
    devices["cap"] = [CAP[0], {"w": CAP[1], "l": CAP[2]}]
    for name, (kind, w, l) in TAPS.items():
        devices[name] = [kind, {"w": w, "l": l}]
    (BUILD / "pcells.json").write_text(json.dumps(devices, indent=1))
    subprocess.run(["klayout", "-zz", "-rd", f"spec={BUILD / 'pcells.json'}", "-rd", f"out={BUILD / 'pcells.gds'}",
                    "-r", "layout/pcells.py"], check=True, env=os.environ | {"KLAYOUT_PATH": str(KIT)})
    return {cell.name: cell for cell in gdstk.read_gds(BUILD / "pcells.gds").cells}


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), *layer))


def vias(cell, layer, x0, y0, x1, y1, size=VIA, space=VIA_SPACE, margin=0.06):
    """An array of vias filling a box, with margin left for the metal's end cap."""
    nx, ny = (max(1, int((span - 2 * margin + space) / (size + space))) for span in (x1 - x0, y1 - y0))
    left, bottom = (x0 + x1 - nx * size - (nx - 1) * space) / 2, (y0 + y1 - ny * size - (ny - 1) * space) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = left + i * (size + space), bottom + j * (size + space)
            box(cell, layer, x, y, x + size, y + size)


def shapes(cell, layer):
    return sorted((tuple(map(tuple, p.bounding_box())) for p in cell.get_polygons(layer=layer[0], datatype=layer[1])),
                  key=lambda b: b[0][0])


def activ(cell):
    """The largest Activ box: the device's own, not the PCell's small marks."""
    return max(shapes(cell, ACTIV), key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))


def cell_of(pcells, item):
    return pcells[item[1] if item[0] in ("tap", "dummy") else item[0]]


def draw_row(top, pcells, items, y):
    """Place one row with its Activ bottom at y. Returns its pins (net, x, y, "up" or "down") and the Activ boxes."""
    x, pins, extent = 0.0, [], []
    for item in items:
        kind, cell = item[0], cell_of(pcells, item)
        (ax0, ay0), (ax1, ay1) = activ(cell)
        top.add(gdstk.Reference(cell, (x - ax0, y - ay0)))
        extent.append((x, y, x + ax1 - ax0, y + ay1 - ay0))
        stripes = [(x - ax0 + (b[0][0] + b[1][0]) / 2, b) for b in shapes(cell, M1)]
        if kind == "tap":
            middle = stripes[0][0]
            box(top, M1, middle - STRIPE / 2, y + 0.2, middle + STRIPE / 2, y - 0.3)
            pins.append((item[2], middle, y, "down"))
        else:
            fingers = [(x - ax0 + b[0][0], x - ax0 + b[1][0]) for b in shapes(cell, POLY)]
            height = ay1 - ay0
            nets = [item[2]] * len(stripes) if kind == "dummy" else item[2]
            gate = item[2] if kind == "dummy" else item[1]
            assert len(nets) == len(stripes), f"{cell.name}: {len(stripes)} stripes"
            # The HV PCells draw no gate contact, so a poly bar joins the finger ends, one contact a finger.
            box(top, POLY, fingers[0][0], y + height + 0.10, fingers[-1][1], y + height + 0.62)
            centres = [(a + b) / 2 for a, b in fingers]
            for c in centres:
                box(top, CONT, c - 0.08, y + height + 0.30, c + 0.08, y + height + 0.46)
            box(top, M1, centres[0] - 0.15, y + height + 0.25, centres[-1] + 0.15, y + height + 0.51)
            if kind == "dummy":  # gate and stripes tied together over the top of the Activ
                box(top, M1, stripes[0][0] - 0.08, y + height - 0.4, stripes[-1][0] + 0.08, y + height + 0.51)
            else:
                pins.append((gate, (centres[0] + centres[-1]) / 2, y + height, "up"))
            for (middle, _), net in zip(stripes, nets):
                box(top, M1, middle - STRIPE / 2, y + min(0.3, height / 2), middle + STRIPE / 2, y - 0.3)
                pins.append((net, middle, y, "down"))
        x += ax1 - ax0 + GAP
    return pins, extent


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    pcells = make_pcells()
    library = gdstk.Library("ea", unit=1e-6, precision=1e-9)
    for cell in pcells.values():
        library.add(cell)
    top = library.new_cell("ea")

    # PLACEMENT AND CHANNELS
    # Each row has its gate tracks above and its source/drain tracks below, all on Metal2 and running
    # left to the Metal3 trunks of the nets that leave the channel.
    channels, y, wells, row_extents = [], 0.0, [], []
    for number, (well, items) in enumerate(ROWS):
        height = max(activ(cell_of(pcells, item))[1][1] - activ(cell_of(pcells, item))[0][1] for item in items)
        gate_nets = list(dict.fromkeys(item[1] for item in items if item[0] not in ("tap", "dummy")))
        y -= len(gate_nets) * PITCH + height + 1.2
        pins, extent = draw_row(top, pcells, items, y)
        gate_tracks = {net: y + height + 1.3 + i * PITCH for i, net in enumerate(gate_nets)}
        clear = 1.0
        if number == 0:  # the 100 um device gets its n-well tie along its length, for LU.a
            (tx0, ty0), (tx1, ty1) = activ(pcells["ntap1_long"])
            left, middle = (extent[0][2] - (tx1 - tx0)) / 2, extent[0][2] / 2
            top.add(gdstk.Reference(pcells["ntap1_long"], (left - tx0, y - 2.0 - ty0)))
            extent.append((left, y - 2.0, left + tx1 - tx0, y - 1.0))
            box(top, M1, middle - STRIPE / 2, y - 1.5, middle + STRIPE / 2, y - 2.3)
            pins.append(("vin", middle, y - 2.0, "down"))
            clear = 3.0
        sd_nets = list(dict.fromkeys(net for net, _, _, way in pins if way == "down"))
        sd_tracks = {net: y - clear - i * PITCH for i, net in enumerate(sd_nets)}
        channels += [(gate_tracks, [p for p in pins if p[3] == "up"]), (sd_tracks, [p for p in pins if p[3] == "down"])]
        wells.append(well)
        row_extents.append(extent)
        y = y - clear - len(sd_nets) * PITCH + 0.6

    # JUMPERS AND VIAS FROM THE ROWS TO THEIR TRACKS
    for tracks, pins in channels:
        for net, x, edge, way in pins:
            track = tracks[net]
            if way == "up":
                box(top, M1, x - 0.15, edge + 0.25, x + 0.15, track + 0.3)
            else:
                box(top, M1, x - 0.15, edge - 0.3, x + 0.15, track - 0.3)
            vias(top, VIA1, x - 0.15, track - 0.25, x + 0.15, track + 0.25, margin=0.05)

    # TRUNKS
    # Left of the rows: signal trunks nearest, then vin, out and vss, which the Cp straps reach across the rows.
    used = {}
    for index, (tracks, pins) in enumerate(channels):
        for net in tracks:
            used.setdefault(net, []).append(index)
    wide = ["vin", "out", "vss"]
    trunk_nets = [net for net in used if (len(used[net]) > 1 or net == "ibias") and net not in wide] + wide
    trunks, x = {}, -2.0
    for net in trunk_nets:
        width = WIDE if net in wide else TRACK
        trunks[net] = (x - width / 2, width)
        x -= width + PITCH - TRACK
    for tracks, pins in channels:
        for net, track in tracks.items():
            xs = [p[1] for p in pins if p[0] == net]
            start = trunks[net][0] - 0.25 if net in trunks else min(xs) - 0.3
            box(top, M2, start, track - TRACK / 2, max(xs) + 0.3, track + TRACK / 2)
            if net in trunks:
                centre = trunks[net][0]
                vias(top, VIA2, centre - 0.25, track - 0.25, centre + 0.25, track + 0.25, margin=0.05)

    # CP
    # Four MIM units in a square, right of the narrow rows 1 to 3, below the tracks of row 0 and above the
    # devices of row 4. Their Metal5 bottom plates touch and make vss; TopMetal1 straps join the top plates
    # across the gaps, crossing every MIM edge at right angles, and bring out to its trunk.
    cap = pcells["cap"]
    size, gap = 50.0, 1.2
    span = 2 * size + gap
    cap_x = max(e[2] for extent in row_extents[1:4] for e in extent) + 4.0
    cap_y = min(channels[1][0].values()) - 1.5 - span
    assert cap_y > max(e[3] for e in row_extents[4]) + 2.0, "Cp reaches the sinks"
    for i in range(2):
        for j in range(2):
            top.add(gdstk.Reference(cap, (cap_x + i * (size + gap), cap_y + j * (size + gap))))
    for i in range(2):
        middle = cap_x + i * (size + gap) + size / 2
        box(top, TM1, middle - 2.5, cap_y + 10, middle + 2.5, cap_y + span - 10)
    out_y = cap_y + size / 2
    box(top, TM1, trunks["out"][0] - 1.5, out_y - 2.5, cap_x + span - 10, out_y + 2.5)
    vss_y = cap_y + size + gap + size / 2
    box(top, M5, trunks["vss"][0] - 1.5, vss_y - 2.5, cap_x, vss_y + 2.5)

    # via stacks down to the trunks
    for net, level, y_at in (("out", TM1, out_y), ("vss", M5, vss_y)):
        centre = trunks[net][0]
        x0, x1, y0, y1 = centre - 1.0, centre + 1.0, y_at - 1.0, y_at + 1.0
        if level == TM1:
            box(top, M5, x0 - 0.5, y0 - 0.5, x1 + 0.5, y1 + 0.5)
            vias(top, TOPVIA1, x0 - 0.4, y0 - 0.4, x1 + 0.4, y1 + 0.4, size=TOP_VIA, space=TOP_VIA, margin=0.1)
        vias(top, VIA4, x0, y0, x1, y1)
        box(top, M4, x0, y0, x1, y1)
        vias(top, VIA3, x0, y0, x1, y1)
        box(top, M3, x0, y0, x1, y1)

    for net, (centre, width) in trunks.items():
        ys = [track for tracks, _ in channels for n, track in tracks.items() if n == net]
        ys += {"out": [out_y], "vss": [vss_y]}.get(net, [])
        box(top, M3, centre - width / 2, min(ys) - 0.3, centre + width / 2, max(ys) + 0.3)

    # WELLS AND THICK OXIDE
    for well, extent in zip(wells, row_extents):
        if well:
            box(top, NWELL, min(e[0] for e in extent) - 1.0, min(e[1] for e in extent) - 1.0,
                max(e[2] for e in extent) + 1.0, max(e[3] for e in extent) + 1.0)
    # One ThickGateOx over every row, so that no two devices' oxide edges come closer than TGO.e.
    everything = [e for extent in row_extents for e in extent]
    box(top, THICK_OXIDE, min(e[0] for e in everything) - 1.5, min(e[1] for e in everything) - 1.5,
        max(e[2] for e in everything) + 1.5, max(e[3] for e in everything) + 1.5)

    # PORT LABELS
    for net in PORTS:
        if net in trunks:
            centre = trunks[net][0]
            ys = [track for tracks, _ in channels for n, track in tracks.items() if n == net]
            top.add(gdstk.Label(net, (centre, max(ys)), layer=M3[0], texttype=LABEL))
        else:
            tracks, pins = next(c for c in channels if net in c[0])
            xs = [p[1] for p in pins if p[0] == net]
            top.add(gdstk.Label(net, (min(xs), tracks[net]), layer=M2[0], texttype=LABEL))

    library.write_gds(BUILD / "ea.gds")
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"ea: {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
