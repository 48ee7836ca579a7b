"""Datasheet curves, drawn from the run folders that make curves leaves under build/signoff/curves.

The PNGs in doc/plots are generated files: make curves writes them with this module, and each
title names the run. The layout pictures come from layout/plot.py instead.
"""

import argparse
import math
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from cruxquiet.measure import unwrapped_phases

RUNS = Path("build/signoff/curves")
RUN_NAME = "make curves"
CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "C0", "slow_cold": "C1", "fast_hot": "C3"}
SIZE = (6, 3.2)
DPI = 110


def columns(path, count):
    rows = [[float(word) for word in line.split()] for line in Path(path).read_text().splitlines() if line.strip()]
    if not rows or any(len(row) != count for row in rows):
        raise SystemExit(f"{path}: expected {count} columns")
    return [[row[i] for row in rows] for i in range(count)]


def quantity(value, unit):
    """A SPICE value such as 40p as 40 pF."""
    return f"{value[:-1]} {value[-1]}{unit}"


def run_file(runs, bench, condition, name):
    """A data file of one run. Every make curves bench has its own output folder under runs."""
    path = runs / bench / "spec" / bench / condition / name
    if not path.exists():
        raise SystemExit(f"{path}: missing, so the run printed nothing or failed (see its run.log)")
    return path


def title(axes, text, corners="tt"):
    axes.set_title(f"{text}\n{RUN_NAME}, {corners}, extracted", fontsize=9)


def finish(figure, output, name):
    figure.tight_layout()
    figure.savefig(output / name, dpi=DPI)
    plt.close(figure)


def window(times, values, start, end):
    """Times in us and the values, cut to start..end seconds."""
    kept = [(t, v) for t, v in zip(times, values) if start <= t <= end]
    return [t * 1e6 for t, _ in kept], [v for _, v in kept]


# SUPPLY REJECTION

def psrr(runs, output):
    """The transistors' sweep at both loads, and the model bench's curve at 40 pF of each corner."""
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        for cload, style in (("40p", "-"), ("5p", "--")):
            frequency, rejection = columns(run_file(runs, "psrr_sweep", f"{corner}_cload_{cload}", "psrr.txt"), 2)
            axes.semilogx(frequency, rejection, style, color=COLOURS[corner], lw=1, label=f"{corner}, {quantity(cload, 'F')}")
        frequency, rejection = columns(run_file(runs, "model", corner, "psrr_model.txt"), 2)
        axes.semilogx(frequency, rejection, ":", color=COLOURS[corner], lw=2, label=f"model, {corner}, 40 pF")
    axes.set(xlabel="frequency (Hz)", ylabel="PSRR (dB)")
    title(axes, "Supply rejection, 20 mA, 1.2 V, transistors and model", "three corners")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=6, ncol=3)
    finish(figure, output, "psrr.png")


# LOOP GAIN

def loop(runs, output):
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2))
    for condition in ("iload_100u", "iload_20m"):
        frequency, real, imaginary = columns(run_file(runs, "loop", f"tt_cload_40p_{condition}_vsel_1.0", "loop.txt"), 3)
        gains = [complex(a, b) for a, b in zip(real, imaginary)]
        label = quantity(condition.replace("iload_", ""), "A")
        magnitude.semilogx(frequency, [20 * math.log10(abs(g)) for g in gains], label=label)
        phase.semilogx(frequency, unwrapped_phases(gains), label=label)
    magnitude.set(ylabel="|T| (dB)")
    title(magnitude, "Regulator loop gain by double injection, 40 pF, 1.2 V")
    phase.set(xlabel="frequency (Hz)", ylabel="phase (deg)")
    for axes in (magnitude, phase):
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7)
    finish(figure, output, "loop_gain.png")


# LOAD AND LINE EDGES

def edge_panels(panels, text, output, name, same_scale=True, corners="three corners", legend="best"):
    """VOUT in panels side by side, each a time window of its own runs.

    A panel is (heading, start, end, series) with times in seconds, and a series entry is
    (path, column count, VOUT column, label, colour, style). Time is the first column of every file.
    """
    figure, axes_row = plt.subplots(1, len(panels), sharey=same_scale, figsize=SIZE)
    for axes, (heading, start, end, series) in zip(axes_row, panels):
        for path, count, column, label, colour, style in series:
            data = columns(path, count)
            times, volts = window(data[0], data[column], start, end)
            axes.plot(times, volts, style, color=colour, lw=1, label=label)
        axes.set_title(heading, fontsize=8)
        axes.set_xlabel("time (us)")
        axes.ticklabel_format(axis="y", useOffset=False)
        axes.grid(alpha=0.3)
    axes_row[0].set_ylabel("VOUT (V)")
    axes_row[0].legend(fontsize=6, loc=legend, ncol=1 if legend == "best" else 2)
    figure.suptitle(f"{text}, {RUN_NAME}, {corners}, extracted", fontsize=9)
    finish(figure, output, name)


def corner_series(runs, bench, conditions, name, columns):
    """A series for each corner and condition, where a condition is (folder suffix, label, line style)."""
    series = []
    for corner in CORNERS:
        for suffix, label, style in conditions:
            path = run_file(runs, bench, f"{corner}_{suffix}", name)
            series.append((path, *columns, f"{corner}, {label}", COLOURS[corner], style))
    return series


LOADS = (("cload_40p", quantity("40p", "F"), "-"), ("cload_5p", quantity("5p", "F"), "--"))


def loadstep(runs, output):
    series = corner_series(runs, "loadstep", LOADS, "loadstep.txt", (2, 1))
    panels = (("100 uA to 10 mA from 10 us", 9e-6, 16e-6, series), ("10 mA to 100 uA from 40 us", 39e-6, 46e-6, series))
    edge_panels(panels, "Load step in 1 us, 1.2 V", output, "loadstep.png")


def release(runs, output):
    panels = [(heading, 599.5e-6, 603e-6, corner_series(runs, "release", LOADS, f"release_{level}.txt", (3, 1)))
              for level, heading in (("1v2", "sel high, 1.2 V"), ("1v0", "sel low, 1.0 V"))]
    edge_panels(panels, "Load release, 20 mA to 100 uA in 20 ns from 600 us", output, "release.png", same_scale=False)


def linestep(runs, output):
    conditions = (("cload_40p_iload_20m_vdd_3.0", quantity("20m", "A"), "-"),
                  ("cload_40p_iload_100u_vdd_3.0", quantity("100u", "A"), "--"))
    series = corner_series(runs, "linestep", conditions, "linestep.txt", (3, 2))
    panels = (("VIN 3.0 to 3.6 V from 10 us", 9e-6, 30e-6, series), ("VIN 3.6 to 3.0 V from 110 us", 109e-6, 130e-6, series))
    edge_panels(panels, "Line step in 1 us, 40 pF, 1.2 V", output, "linestep.png", legend="lower right")


# POWER-UP AND TRIM

def powerup(runs, output):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        time, vin, vout, _, _ = columns(run_file(runs, "powerup", f"{corner}_ramp_10u", "powerup.txt"), 5)
        axes.plot([t * 1e6 for t in time], vout, color=COLOURS[corner], lw=1, label=f"VOUT, {corner}")
    axes.plot([t * 1e6 for t in time], vin, "k:", lw=1, label="VIN, fast_hot")
    axes.set(xlabel="time (us)", ylabel="V")
    title(axes, "Power-up, 10 us ramp, 1.2 kOhm, code 1000, sel falls at 610 us", "three corners")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    finish(figure, output, "powerup.png")


def trim_codes(runs, output):
    figure, axes = plt.subplots(figsize=SIZE)
    samples = sorted((runs / "trim" / "spec" / "trim").glob("tt_sample_*"))
    drawn = 0
    for sample in samples:
        readings = [float(value) for value in re.findall(r"^feedback_v = (\S+)", (sample / "command.log").read_text(), re.M)]
        if len(readings) == 16:
            axes.plot(range(16), readings, ".-", lw=0.8)
            drawn += 1
    if drawn == 0:
        raise SystemExit(f"{runs / 'trim'}: no sample with 16 feedback readings")
    axes.axhline(0.9, color="k", lw=0.8)
    axes.set(xlabel="trim code", ylabel="feedback node (V)")
    title(axes, f"Feedback node against trim code, {drawn} mismatch samples")
    axes.grid(alpha=0.3)
    finish(figure, output, "trim_codes.png")


# LOAD-CURRENT MONITOR

def monitor_ratio(runs, output):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        for vsel, style, selection in (("1.0", "-", "1.2 V"), ("0.0", "--", "1.0 V")):
            path = run_file(runs, "imon_sweep", f"{corner}_atest_level_0.0_vsel_{vsel}", "imon_sweep.txt")
            load, monitor = columns(path, 2)
            axes.plot([i * 1e3 for i in load], [i / m for i, m in zip(load, monitor)], style, marker=".",
                      color=COLOURS[corner], lw=1, label=f"{corner}, {selection}")
    axes.axhline(20, color="k", lw=0.8)
    axes.set(xlabel="load current (mA)", ylabel="load / monitor current")
    title(axes, "Monitor ratio in test mode 10, atest held at 0 V, no mismatch", "three corners")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    finish(figure, output, "monitor_ratio.png")


# COMMAND LINE

CURVES = {
    "psrr": psrr,
    "loop": loop,
    "loadstep": loadstep,
    "release": release,
    "linestep": linestep,
    "powerup": powerup,
    "trim": trim_codes,
    "monitor": monitor_ratio,
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("curves", nargs="*", help=f"some of {', '.join(CURVES)}, all by default")
    parser.add_argument("--runs", type=Path, default=RUNS, help="the folder that make curves names")
    parser.add_argument("--output", type=Path, default=Path("doc/plots"))
    arguments = parser.parse_args()
    unknown = [name for name in arguments.curves if name not in CURVES]
    if unknown:
        parser.error(f"no curve named {', '.join(unknown)}")
    arguments.output.mkdir(parents=True, exist_ok=True)
    for name in arguments.curves or CURVES:
        CURVES[name](arguments.runs, arguments.output)


if __name__ == "__main__":
    main()
