"""Production trim of CruxQuietLDO: read the feedback node on atest and pick the trim code."""

import math
from dataclasses import dataclass

TARGET_FEEDBACK_V = 0.900
ISOLATION_OHM = 6.0e6
SETTLE_S = 5e-3
CODES = range(16)
PINS = ("sel", "trim3", "trim2", "trim1", "trim0", "test_en", "test_sel1", "test_sel0")


class TrimError(Exception):
    pass


@dataclass
class TrimResult:
    code: int
    readings: list
    verified: float

    @property
    def steps_pct(self):
        return [100.0 * (high / low - 1.0) for low, high in zip(self.readings, self.readings[1:])]

    @property
    def cover_margin_pct(self):
        """Distance from the target to the nearer end of the trim range, in percent of the target."""
        return 100.0 * min(self.readings[-1] / TARGET_FEEDBACK_V - 1.0, 1.0 - self.readings[0] / TARGET_FEEDBACK_V)


def code_pins(code):
    if code not in CODES:
        raise TrimError(f"trim code {code} is outside 0 to 15")
    return {f"trim{bit}": bool(code >> bit & 1) for bit in range(4)}


def feedback_from_atest(volts, tester_ohm):
    """The feedback node's voltage, less the division of R_iso into the tester's calibrated input resistance."""
    if not isinstance(volts, (int, float)) or isinstance(volts, bool) or not math.isfinite(volts):
        raise TrimError(f"atest reading {volts!r} is not a number")
    if not 0.0 < volts < 2.0:
        raise TrimError(f"atest reading {volts:.4g} V is outside the feedback node's range")
    if isinstance(tester_ohm, bool) or not isinstance(tester_ohm, (int, float)) or not math.isfinite(tester_ohm) or tester_ohm <= 0.0:
        raise TrimError(f"the tester's input resistance {tester_ohm!r} is not a positive number")
    return volts * (ISOLATION_OHM + tester_ohm) / tester_ohm


# PROCEDURE

def read_feedback(tester, code, tester_ohm):
    tester.set_pins(**code_pins(code))
    tester.wait(SETTLE_S)
    return feedback_from_atest(tester.read_atest(), tester_ohm)


def check_range(readings, best):
    """A die whose target lies more than half a step beyond an end code cannot be trimmed."""
    if best == CODES[-1]:
        left = TARGET_FEEDBACK_V - readings[best]
        step = readings[best] - readings[best - 1]
    elif best == CODES[0]:
        left = readings[best] - TARGET_FEEDBACK_V
        step = readings[best + 1] - readings[best]
    else:
        return
    if left > step / 2:
        direction = "below" if best == CODES[-1] else "above"
        raise TrimError(f"the die is out of the trim range: code {best} reads {readings[best]:.5f} V, "
                        f"{100.0 * left / TARGET_FEEDBACK_V:.2f}% {direction} the target, more than half a step")


def trim(tester, tester_ohm):
    """Reads the feedback node in 1.2 V mode at every code and returns the code nearest the target.

    tester_ohm is the tester's input resistance as calibrated on the tester itself. test_sel changes
    only while test_en is low, so the mux never passes through another mode, and every reading waits
    for the filter and the tester's capacitance to settle. The chosen code is read once more, and a
    reading that moved by half a step or more since the sweep refuses the die.
    """
    tester.set_pins(test_en=False)
    tester.set_pins(sel=True, test_sel1=False, test_sel0=True, **code_pins(0))
    tester.set_pins(test_en=True)
    try:
        readings = [read_feedback(tester, code, tester_ohm) for code in CODES]
        for code, (low, high) in enumerate(zip(readings, readings[1:])):
            if high <= low:
                raise TrimError(f"the feedback node does not rise from code {code} to {code + 1} ({low:.5f} V then {high:.5f} V)")
        best = min(CODES, key=lambda code: abs(readings[code] - TARGET_FEEDBACK_V))
        check_range(readings, best)
        verified = read_feedback(tester, best, tester_ohm)
    finally:
        tester.set_pins(test_en=False)
    neighbour = best - 1 if best == CODES[-1] else best + 1
    half_step = abs(readings[neighbour] - readings[best]) / 2
    if abs(verified - readings[best]) >= half_step:
        raise TrimError(f"code {best} read {readings[best]:.5f} V in the sweep and {verified:.5f} V once chosen")
    return TrimResult(best, readings, verified)
