"""Datasheet plots, drawn from the run folders that the last signoff run left in build/."""

import argparse
import math
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from cruxquiet.measure import unwrapped_phases

RUNS = Path("build/signoff/cruxquiet/spec")
CORNERS = ("tt", "slow_cold", "fast_hot")


def columns(path, count):
    rows = [[float(word) for word in line.split()] for line in Path(path).read_text().splitlines() if line.strip()]
    if not rows or any(len(row) != count for row in rows):
        raise SystemExit(f"{path}: expected {count} columns")
    return [[row[i] for row in rows] for i in range(count)]


def powerup(folder, output):
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        time, vin, vout, _, _ = columns(folder / "powerup" / f"{corner}_ramp_10u" / "powerup.txt", 5)
        axes.plot([t * 1e6 for t in time], vout, label=f"VOUT, {corner}")
    axes.plot([t * 1e6 for t in time], vin, "k:", label="VIN, fast_hot")
    axes.set(xlabel="time (us)", ylabel="V", title="Power-up, 10 us ramp, 1.2 kOhm, code 1000, sel falls at 610 us")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output / "powerup.png", dpi=110)


def loop(folder, output):
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2))
    for condition in ("iload_100u", "iload_20m"):
        frequency, real, imaginary = columns(folder / "loop" / f"tt_cload_40p_{condition}_vsel_1" / "loop.txt", 3)
        gains = [complex(a, b) for a, b in zip(real, imaginary)]
        unwrapped = unwrapped_phases(gains)
        label = condition.replace("iload_", "") + "A"
        magnitude.semilogx(frequency, [20 * math.log10(abs(g)) for g in gains], label=label)
        phase.semilogx(frequency, unwrapped, label=label)
    magnitude.set(ylabel="|T| (dB)", title="Regulator loop gain by double injection at tt, 40 pF, 1.2 V")
    phase.set(xlabel="frequency (Hz)", ylabel="phase (deg)")
    for axes in (magnitude, phase):
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output / "loop_gain.png", dpi=110)


def trim_codes(folder, output):
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for sample in sorted((folder / "trim").glob("tt_sample_*")):
        readings = [float(value) for value in re.findall(r"^feedback_v = (\S+)", (sample / "command.log").read_text(), re.M)]
        if len(readings) == 16:
            axes.plot(range(16), readings, ".-", lw=0.8)
    axes.axhline(0.9, color="k", lw=0.8)
    axes.set(xlabel="trim code", ylabel="feedback node (V)", title="Feedback node against trim code, tt, 12 mismatch samples")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output / "trim_codes.png", dpi=110)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--output", type=Path, default=Path("doc/plots"))
    arguments = parser.parse_args()
    arguments.output.mkdir(parents=True, exist_ok=True)
    powerup(arguments.runs, arguments.output)
    loop(arguments.runs, arguments.output)
    trim_codes(arguments.runs, arguments.output)


if __name__ == "__main__":
    main()
