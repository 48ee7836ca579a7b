"""gm/ID tables of the kit's HV MOS devices, built from ngspice sweeps."""

import argparse
import csv
import os
import subprocess
import sys
import tempfile
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
CORNERS = {"tt": ("mos_tt", 27), "slow_cold": ("mos_ss", -20), "fast_hot": ("mos_ff", 85)}
DEVICES = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
LENGTHS_UM = [0.45, 0.5, 0.6, 1.0, 2.0, 4.0]
WIDTH_UM = 10.0
VDS = 1.0
COLUMNS = ["l_um", "vgs", "id_per_um", "gm_id", "gm_gds", "cgg_per_um", "cgd_per_um", "vth"]


def deck(device, section, temp, length_um):
    """One sweep of |VGS| at |VDS| = 1 V with source and bulk grounded.

    PSP reports the gate-drain overlap apart from the intrinsic cgd, so the table adds the two.
    """
    sign = 1 if device == "nmos" else -1
    probe = f"@n.xm.n{DEVICES[device]}"
    quantities = ["ids", "gm", "gds", "cgg", "cgd", "cgdol", "vth"]
    return "\n".join([
        f"gm/ID sweep {device} L={length_um}u",
        f".lib {KIT}/models/cornerMOShv.lib {section}",
        f".temp {temp}",
        f"vd d 0 {sign * VDS}",
        "vg g 0 0",
        f"xm d g 0 0 {DEVICES[device]} w={WIDTH_UM}u l={length_um}u ng=1",
        ".control",
        f"pre_osdi {KIT}/osdi/psp103.osdi",
        "save " + " ".join(f"{probe}[{name}]" for name in quantities),
        f"dc vg 0 {sign * 2.0} {sign * 0.01}",
        "wrdata sweep.txt " + " ".join(f"{probe}[{name}]" for name in quantities),
        ".endc",
        ".end",
    ]) + "\n"


def sweep(device, corner, length_um):
    """Rows of the table for one device, corner and length."""
    section, temp = CORNERS[corner]
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, "sweep.sp").write_text(deck(device, section, temp, length_um))
        run = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True)
        data = Path(folder, "sweep.txt")
        if run.returncode or not data.exists():
            raise RuntimeError(f"ngspice failed for {device} {corner} L={length_um}: {run.stderr[-500:]}")
        lines = data.read_text().split("\n")
    rows = []
    for line in lines:
        words = line.split()
        if len(words) != 14:
            continue
        vgs, ids, gm, gds, cgg, cgd, overlap, vth = (float(words[i]) for i in (0, 1, 3, 5, 7, 9, 11, 13))
        current = abs(ids)
        if current < 1e-12 or gm <= 0 or gds <= 0:
            continue
        rows.append({"l_um": length_um, "vgs": abs(vgs), "id_per_um": current / WIDTH_UM, "gm_id": gm / current,
                     "gm_gds": gm / gds, "cgg_per_um": cgg / WIDTH_UM, "cgd_per_um": (overlap - cgd) / WIDTH_UM, "vth": abs(vth)})
    if not rows:
        raise RuntimeError(f"no usable points for {device} {corner} L={length_um}")
    return rows


def build(folder):
    """Writes one CSV for each device and corner."""
    folder.mkdir(parents=True, exist_ok=True)
    for device in DEVICES:
        for corner in CORNERS:
            rows = [row for length in LENGTHS_UM for row in sweep(device, corner, length)]
            with open(folder / f"{device}_{corner}.csv", "w", newline="") as handle:
                writer = csv.DictWriter(handle, COLUMNS)
                writer.writeheader()
                writer.writerows(rows)


def lookup(folder, device, corner, length_um, gm_id):
    """The table point nearest the wanted gm/ID at the wanted length."""
    with open(folder / f"{device}_{corner}.csv") as handle:
        rows = [row for row in csv.DictReader(handle) if abs(float(row["l_um"]) - length_um) < 1e-9]
    if not rows:
        raise ValueError(f"no rows at L = {length_um} um; the table has {LENGTHS_UM}")
    return min(rows, key=lambda row: abs(float(row["gm_id"]) - gm_id))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=Path("build/gmid"))
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("build")
    point = commands.add_parser("lookup")
    point.add_argument("device", choices=DEVICES)
    point.add_argument("corner", choices=CORNERS)
    point.add_argument("length_um", type=float)
    point.add_argument("gm_id", type=float)
    arguments = parser.parse_args(argv)
    if arguments.command == "build":
        build(arguments.folder)
        return 0
    row = lookup(arguments.folder, arguments.device, arguments.corner, arguments.length_um, arguments.gm_id)
    print(" ".join(f"{name}={float(row[name]):.4g}" for name in COLUMNS))
    return 0


if __name__ == "__main__":
    sys.exit(main())
