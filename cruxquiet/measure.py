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

def unwrapped_phases(gains):
    """Phases in degrees, unwrapped from the first point."""
    phases, previous = [], 0.0
    for gain in gains:
        phase = math.degrees(cmath.phase(gain))
        phase += 360.0 * round((previous - phase) / 360.0)
        phases.append(phase)
        previous = phase
    return phases


def phase_margin(frequencies, gains):
    """Phase margin and unity-gain frequency of a loop gain that is positive and real at low frequency.

    The phase is unwrapped from the lowest frequency, so a loop whose phase passes -180 degrees
    before the crossing gets a negative margin. The first crossing of unity from above counts. The
    margin means something only for a loop opened where it has no right-half-plane poles.
    """
    if len(frequencies) != len(gains) or len(gains) < 3:
        raise MeasureError("frequency and gain vectors differ in length or are too short")
    if abs(gains[0]) <= 1:
        raise MeasureError(f"the loop gain is {abs(gains[0]):.3g} at the lowest frequency, so there is no crossing of unity")
    if gains[0].real <= 0:
        raise MeasureError("the loop gain is not positive at the lowest frequency: the break or its sign is wrong")
    phases = unwrapped_phases(gains)
    for i in range(1, len(gains)):
        low, high = abs(gains[i - 1]), abs(gains[i])
        if low > 1 >= high:
            share = math.log(low) / (math.log(low) - math.log(high))
            frequency = math.exp(math.log(frequencies[i - 1]) + share * (math.log(frequencies[i]) - math.log(frequencies[i - 1])))
            phase = phases[i - 1] + share * (phases[i] - phases[i - 1])
            # A loop gain that leads at its crossing comes from a break that leaves a second loop
            # closed inside the opened one, whose right-half-plane poles add the lead. Its margin
            # says nothing about the closed loop, so it is refused rather than read.
            if phase > 0.0:
                raise MeasureError(f"the loop gain leads by {phase:.1f} degrees at its crossing of unity, so the opened "
                                   "loop has right-half-plane poles or the break is wrong, and no margin can be read")
            return 180.0 + phase, frequency
    raise MeasureError("the loop gain never falls to unity in the swept range")


def loop(path):
    rows = read_columns(path, 3)
    margin, crossing = phase_margin([row[0] for row in rows], [complex(row[1], row[2]) for row in rows])
    return {"pm_deg": margin, "ugf_hz": crossing}


def angle_to_minus_one(gain):
    """Angle in degrees between a gain and the negative real axis, 0 to 180."""
    return 180.0 - abs(math.degrees(cmath.phase(gain)))


def stability_margins(frequencies, gains):
    """Phase margin over every crossing of unity, gain margin and the lowest |1+T| above the first crossing.

    The first crossing keeps the signed margin of phase_margin. At each later crossing, up or down,
    the margin is the angle between the loop gain and -1. The gain margin is the smallest
    -20·log10|T| where T crosses the negative real axis above the first crossing.
    """
    margin, crossing = phase_margin(frequencies, gains)
    first = next(i for i in range(1, len(gains)) if abs(gains[i - 1]) > 1 >= abs(gains[i]))
    for i in range(first + 1, len(gains)):
        low, high = abs(gains[i - 1]), abs(gains[i])
        if (low - 1) * (high - 1) < 0:
            share = math.log(low) / (math.log(low) - math.log(high))
            gain = gains[i - 1] + share * (gains[i] - gains[i - 1])
            margin = min(margin, angle_to_minus_one(gain))
    gain_margins = []
    for i in range(first, len(gains)):
        before, after = gains[i - 1], gains[i]
        if before.imag * after.imag < 0 and before.real < 0 and after.real < 0:
            share = before.imag / (before.imag - after.imag)
            magnitude = math.exp(math.log(abs(before)) + share * (math.log(abs(after)) - math.log(abs(before))))
            gain_margins.append(-20.0 * math.log10(magnitude))
    if not gain_margins:
        raise MeasureError("the loop gain never crosses -180 degrees above unity gain in the swept range, so there is no gain margin")
    return_min = min(abs(1 + gain) for gain in gains[first:])
    return {"pm_deg": margin, "ugf_hz": crossing, "gm_db": min(gain_margins), "return_min": return_min}


def margins(path):
    rows = read_columns(path, 3)
    return stability_margins([row[0] for row in rows], [complex(row[1], row[2]) for row in rows])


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


# POWER-UP

def powerup(times, vin, vout, sel, vce, band=0.02, alive=0.06):
    """Figures of a power-up run with sel high first and low later.

    VIN counts as settled once it is within 0.1% of its last value. Each selection's final level is
    the mean over the last 5% of its segment. A final level more than 6% from the nominal target
    means the regulator never arrived: t_start is then the run's length, and neither the overshoot
    nor the npn voltage is printed, because a dead circuit would meet both.
    """
    if not (len(times) == len(vin) == len(vout) == len(sel) == len(vce)) or len(times) < 10:
        raise MeasureError("the power-up columns differ in length or are too short")
    settled_at = next(t for t, v in zip(times, vin) if abs(v - vin[-1]) <= 1e-3 * abs(vin[-1]))
    high = 0.5 * max(sel)
    switched = next((t for t, s in zip(times, sel) if t > settled_at and s < high), None)
    if max(sel) <= 0 or switched is None:
        raise MeasureError("sel never goes high and then low, so the two selections cannot be told apart")
    segments = [(1.2, settled_at, switched), (1.0, switched, times[-1])]
    finals = []
    for target, start, end in segments:
        tail = [v for t, v in zip(times, vout) if end - 0.05 * (end - start) <= t <= end]
        finals.append(sum(tail) / len(tail))
    figures = {"vout_v": finals, "vout_err_pct": [100.0 * (final / target - 1.0) for final, (target, _, _) in zip(finals, segments)]}
    final, (target, start, end) = finals[0], segments[0]
    if abs(final / target - 1.0) > alive:
        figures["t_start_us"] = [times[-1] * 1e6]
        return figures
    last_out = settled_at
    for t, v in zip(times, vout):
        if settled_at <= t <= end and abs(v - final) > band * final:
            last_out = t
    figures["t_start_us"] = [(last_out - settled_at) * 1e6]
    peak = max(v for t, v in zip(times, vout) if t <= end)
    figures["vout_peak_pct"] = [100.0 * (peak / final - 1.0)]
    figures["vce_max_v"] = [max(vce)]
    return figures


def powerup_file(path):
    rows = read_columns(path, 5)
    return powerup(*([row[i] for row in rows] for i in range(5)))


# BROWN-OUT

def brownout(times, vin, vout, ptat, target=1.2, band=0.02, alive=0.06, before_span=20e-6):
    """Recovery and peak of a run in which VIN settles, dips once and returns to its first level.

    The dip starts when VIN first leaves 0.1% of its highest level after settling there, and VIN is
    back when it last enters that band. The level before the dip is VOUT's mean over the 20 us
    before it. The recovery time counts from VIN's return until VOUT stays within 2% of that level,
    and a VOUT still outside at the run's end reads the whole time after the return. The circuit
    must be alive before the dip (VOUT within 6% of the target and the PTAT voltage between 0.03 and
    0.08 V), or nothing is measured.
    """
    if not (len(times) == len(vin) == len(vout) == len(ptat)) or len(times) < 10:
        raise MeasureError("the brown-out columns differ in length or are too short")
    level = max(vin)

    def inside(v):
        return abs(v - level) <= 1e-3 * abs(level)

    if not inside(vin[-1]):
        raise MeasureError("VIN does not return to its first level")
    settled = next(i for i, v in enumerate(vin) if inside(v))
    start = next((i for i in range(settled, len(vin)) if not inside(vin[i])), None)
    if start is None:
        raise MeasureError("VIN never settles and then dips")
    back = max(i for i in range(start, len(vin)) if not inside(vin[i])) + 1
    window = [i for i in range(settled, start) if times[i] >= times[start] - before_span]
    if len(window) < 3:
        raise MeasureError("too few points before the dip to read VOUT's level")
    before = sum(vout[i] for i in window) / len(window)
    ptat_before = sum(ptat[i] for i in window) / len(window)
    if abs(before / target - 1.0) > alive or not 0.03 < ptat_before < 0.08:
        raise MeasureError(f"the circuit is not alive before the dip (VOUT {before:.4g} V, PTAT {ptat_before:.4g} V)")
    last_out = times[back]
    for i in range(back, len(times)):
        if abs(vout[i] - before) > band * before:
            last_out = times[i]
    return {
        "vout_before_v": before,
        "t_recover_us": (last_out - times[back]) * 1e6,
        "vout_peak_v": max(vout[start:]),
    }


def brownout_file(path):
    rows = read_columns(path, 4)
    return brownout(*([row[i] for row in rows] for i in range(4)))


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("loop", help="file of frequency, real and imaginary loop gain")
    command.add_argument("path")
    command = commands.add_parser("margins", help="file of frequency, real and imaginary loop gain, judged at every crossing")
    command.add_argument("path")
    command = commands.add_parser("loadstep", help="file of time and VOUT")
    command.add_argument("path")
    command.add_argument("edge_start", type=float)
    command.add_argument("edge_end", type=float)
    command.add_argument("window_end", type=float)
    command = commands.add_parser("powerup", help="file of time, VIN, VOUT, sel and the highest npn VCE")
    command.add_argument("path")
    command = commands.add_parser("brownout", help="file of time, VIN, VOUT and the PTAT voltage")
    command.add_argument("path")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "loop":
            figures = loop(arguments.path)
        elif arguments.command == "margins":
            figures = margins(arguments.path)
        elif arguments.command == "powerup":
            figures = powerup_file(arguments.path)
        elif arguments.command == "brownout":
            figures = brownout_file(arguments.path)
        else:
            figures = loadstep(arguments.path, arguments.edge_start, arguments.edge_end, arguments.window_end)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, values in figures.items():
        for value in values if isinstance(values, list) else [values]:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
