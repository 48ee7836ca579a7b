"""Figures that the benches print, computed from the data files that ngspice writes."""

import argparse
import cmath
import math
import sys
from pathlib import Path


class MeasureError(Exception):
    pass


def read_columns(path, count):
    """Rows of exactly count numbers; a missing file, a short row or a word that is no number fails."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path}: no such data file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != count:
            raise MeasureError(f"{path}:{number}: {len(words)} columns where {count} were expected")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: '{line.strip()}' is not a row of numbers") from None
        if not all(math.isfinite(value) for value in rows[-1]):
            raise MeasureError(f"{path}:{number}: a value is not finite")
    if len(rows) < 3:
        raise MeasureError(f"{path}: {len(rows)} rows, too few to measure")
    return rows


# LOOP GAIN

def phase_margin(frequencies, gains):
    """Phase margin and unity-gain frequency of a loop gain that is positive and real at low frequency.

    The phase is unwrapped from the lowest frequency, so a loop whose phase passes -180 degrees
    before the crossing gets a negative margin. The first crossing of unity from above counts.
    """
    if len(frequencies) != len(gains) or len(gains) < 3:
        raise MeasureError("frequency and gain vectors differ in length or are too short")
    if abs(gains[0]) <= 1:
        raise MeasureError(f"the loop gain is {abs(gains[0]):.3g} at the lowest frequency, so there is no crossing of unity")
    if gains[0].real <= 0:
        raise MeasureError("the loop gain is not positive at the lowest frequency: the break or its sign is wrong")
    phases, previous = [], 0.0
    for gain in gains:
        phase = math.degrees(cmath.phase(gain))
        phase += 360.0 * round((previous - phase) / 360.0)
        phases.append(phase)
        previous = phase
    for i in range(1, len(gains)):
        low, high = abs(gains[i - 1]), abs(gains[i])
        if low > 1 >= high:
            share = math.log(low) / (math.log(low) - math.log(high))
            frequency = math.exp(math.log(frequencies[i - 1]) + share * (math.log(frequencies[i]) - math.log(frequencies[i - 1])))
            phase = phases[i - 1] + share * (phases[i] - phases[i - 1])
            return 180.0 + phase, frequency
    raise MeasureError("the loop gain never falls to unity in the swept range")


def loop(path):
    rows = read_columns(path, 3)
    margin, crossing = phase_margin([row[0] for row in rows], [complex(row[1], row[2]) for row in rows])
    return {"pm_deg": margin, "ugf_hz": crossing}


# LOAD STEP

def step_response(times, values, edge_start, edge_end, window_end, band=0.01):
    """Undershoot below the level before the edge, and settling into a band around the final level.

    The final level is the mean over the last 5% of the window. Settling time counts from the end
    of the edge; a response still outside the band at the window's end reads the whole window.
    """
    before = [v for t, v in zip(times, values) if t <= edge_start]
    inside = [(t, v) for t, v in zip(times, values) if edge_start <= t <= window_end]
    if not before or len(inside) < 3:
        raise MeasureError("the data do not cover the edge and its window")
    tail = [v for t, v in inside if t >= window_end - 0.05 * (window_end - edge_start)]
    final = sum(tail) / len(tail)
    undershoot = before[-1] - min(v for t, v in inside)
    last_out = edge_end
    for t, v in inside:
        if t >= edge_end and abs(v - final) > band * abs(final):
            last_out = t
    return undershoot, last_out - edge_end, final


def loadstep(path, edge_start, edge_end, window_end):
    rows = read_columns(path, 2)
    undershoot, settle, _ = step_response([row[0] for row in rows], [row[1] for row in rows], edge_start, edge_end, window_end)
    return {"undershoot_mv": undershoot * 1e3, "settle_us": settle * 1e6}


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("loop", help="file of frequency, real and imaginary loop gain")
    command.add_argument("path")
    command = commands.add_parser("loadstep", help="file of time and VOUT")
    command.add_argument("path")
    command.add_argument("edge_start", type=float)
    command.add_argument("edge_end", type=float)
    command.add_argument("window_end", type=float)
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "loop":
            figures = loop(arguments.path)
        else:
            figures = loadstep(arguments.path, arguments.edge_start, arguments.edge_end, arguments.window_end)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
