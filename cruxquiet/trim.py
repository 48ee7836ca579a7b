"""Production trim of CruxQuietLDO: read the feedback node on atest and pick the trim code."""

import math
from dataclasses import dataclass

TARGET_FEEDBACK_V = 0.900
ISOLATION_OHM = 6.0e6
TESTER_OHM = 1.0e9
SETTLE_S = 5e-3
CODES = range(16)
PINS = ("sel", "trim3", "trim2", "trim1", "trim0", "test_en", "test_sel1", "test_sel0")


class TrimError(Exception):
    pass


@dataclass
class TrimResult:
    code: int
    readings: list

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


def feedback_from_atest(volts):
    """The feedback node's voltage, less the known division of R_iso into the tester's input resistance."""
    if not isinstance(volts, (int, float)) or isinstance(volts, bool) or not math.isfinite(volts):
        raise TrimError(f"atest reading {volts!r} is not a number")
    if not 0.0 < volts < 2.0:
        raise TrimError(f"atest reading {volts:.4g} V is outside the feedback node's range")
    return volts * (ISOLATION_OHM + TESTER_OHM) / TESTER_OHM


# PROCEDURE

def trim(tester):
    """Reads the feedback node in 1.2 V mode at every code and returns the code nearest the target.

    test_sel changes only while test_en is low, so the mux never passes through another mode, and
    every reading waits for the filter and the tester's capacitance to settle.
    """
    tester.set_pins(test_en=False)
    tester.set_pins(sel=True, test_sel1=False, test_sel0=True, **code_pins(0))
    tester.set_pins(test_en=True)
    readings = []
    try:
        for code in CODES:
            tester.set_pins(**code_pins(code))
            tester.wait(SETTLE_S)
            readings.append(feedback_from_atest(tester.read_atest()))
    finally:
        tester.set_pins(test_en=False)
    for code, (low, high) in enumerate(zip(readings, readings[1:])):
        if high <= low:
            raise TrimError(f"the feedback node does not rise from code {code} to {code + 1} ({low:.5f} V then {high:.5f} V)")
    best = min(CODES, key=lambda code: abs(readings[code] - TARGET_FEEDBACK_V))
    return TrimResult(best, readings)
