"""Production trim of CruxQuietLDO: read the feedback node on atest and pick the trim code."""

import math
from dataclasses import dataclass

TARGET_FEEDBACK_V = 0.900
ISOLATION_OHM = 6.0e6
CODES = range(16)
PINS = ("sel", "trim3", "trim2", "trim1", "trim0", "test_en", "test_sel1", "test_sel0")

# SETTLING
# A code change moves vbg at once. vref follows through the reference filter, the loop holds fb on
# vref, and atest follows fb through R_iso into the tester's capacitance: two first-order lags.
# Both constants are their slowest, and every wait holds what is left of every earlier move under
# the tolerance.
# filter_r·filter_c of the model bench at slow_cold, 97.49 MOhm and 35.53 pF
# (signoff sim signoff/cruxquiet.toml model --corner slow_cold). The trimsettle bench fits 3.43 ms to vref there.
FILTER_S = 97.49e6 * 35.53e-12
# R_iso at the kit's wcs sheet resistance (rppd 286 against 260 Ohm a square) reads 6.48 MOhm in the
# trimsettle bench at slow_cold, -20 C. rppd's +170 ppm/K raise it to about 6.6 MOhm at 85 C, which we take.
ISOLATION_HIGH_OHM = 6.6e6
TESTER_FARAD = 100e-12
# The tester's 1 GOhm beside R_iso shortens this by 0.6%, more than the pad's 0.2 pF lengthens it.
TESTER_S = ISOLATION_HIGH_OHM * TESTER_FARAD
# The largest step that the trim_step row allows, and a tenth of the 0.72% step.
STEP_MAX_PCT = 0.8
TOLERANCE_PCT = 0.07
# Before test entry atest may sit anywhere from 0 V to VIN (3.6 V at most), and it settles through
# R_iso alone. The lowest feedback level of a die in the trim range, code 0000 with the target
# 15.5 steps of 0.8% above it, is 0.795 V, so the entry moves atest by at most 355% of its level.
LOWEST_FEEDBACK_V = 0.79
ENTRY_MOVE_PCT = 100.0 * (3.6 - LOWEST_FEEDBACK_V) / LOWEST_FEEDBACK_V
# Waits are whole tenths of a millisecond.
WAIT_GRAIN_S = 1e-4


class TrimError(Exception):
    pass


@dataclass
class TrimResult:
    code: int
    readings: list
    verified: float
    waits: list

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


def time_constant(seconds, name):
    if isinstance(seconds, bool) or not isinstance(seconds, (int, float)) or not math.isfinite(seconds) or seconds < 0.0:
        raise TrimError(f"the {name} time constant {seconds!r} is not a number of seconds of at least 0")
    return float(seconds)


def decay(seconds, tau):
    """What is left of a lag's own error after the given time."""
    if tau == 0.0:
        return 0.0 if seconds > 0.0 else 1.0
    return math.exp(-seconds / tau)


def coupling(seconds, first, second):
    """The share of the first lag's error that the second lag holds after the given time.

    τ1/(τ1 − τ2)·(exp(−t/τ1) − exp(−t/τ2)), written so that it stays exact as τ1 nears τ2.
    """
    if first == 0.0 or seconds == 0.0:
        return 0.0
    if second == 0.0:
        return math.exp(-seconds / first)
    spread = seconds * (first - second) / (first * second)
    share = 1.0 if spread == 0.0 else -math.expm1(-spread) / spread
    return math.exp(-seconds / first) * seconds / second * share


def lag_residual(seconds, first, second):
    """The share of a step still to go after the given time through two first-order lags in cascade."""
    first, second = time_constant(first, "first"), time_constant(second, "second")
    if isinstance(seconds, bool) or not isinstance(seconds, (int, float)) or not math.isfinite(seconds) or seconds < 0.0:
        raise TrimError(f"the time {seconds!r} is not a number of seconds of at least 0")
    return decay(seconds, second) + coupling(seconds, first, second)


class Schedule:
    """The waits of one trim. Each wait lets every earlier move settle to within the tolerance.

    A move is a size in percent of the feedback level and the lags it passes: a code move passes the
    filter and the tester's lag, the test entry the tester's lag alone. Moves of either sign are
    added as magnitudes, which bounds what is left of them.
    """

    def __init__(self, filter_s=FILTER_S, tester_s=TESTER_S):
        self.filter_s, self.tester_s = time_constant(filter_s, "filter"), time_constant(tester_s, "tester")
        self.moves = []
        self.now = 0.0
        self.code = None
        self.waits = []

    def left_pct(self, time):
        return sum(size * lag_residual(time - start, first, self.tester_s) for start, size, first in self.moves)

    def enter(self):
        self.moves.append((self.now, ENTRY_MOVE_PCT, 0.0))

    def move_to(self, code):
        """Returns the wait after setting the code. The code before test entry is unknown, so the first move is the largest."""
        steps = CODES[-1] if self.code is None else abs(code - self.code)
        self.code = code
        if steps:
            # Steps compound, and a move down ends at the lower level, so its share is the larger one.
            self.moves.append((self.now, 100.0 * ((1 + STEP_MAX_PCT / 100) ** steps - 1), self.filter_s))
        if self.left_pct(self.now) <= TOLERANCE_PCT:
            self.waits.append(0.0)
            return 0.0
        low, high = 0.0, WAIT_GRAIN_S
        while self.left_pct(self.now + high) > TOLERANCE_PCT:
            low, high = high, 2.0 * high
        while high - low > WAIT_GRAIN_S / 100:
            middle = (low + high) / 2
            low, high = (low, middle) if self.left_pct(self.now + middle) <= TOLERANCE_PCT else (middle, high)
        wait = round(math.ceil(high / WAIT_GRAIN_S - 1e-9) * WAIT_GRAIN_S, 9)
        self.now += wait
        self.waits.append(wait)
        return wait


def move_wait_s(steps):
    """The wait after a lone code move of the given steps from a settled code, the shortest for that move."""
    schedule = Schedule()
    schedule.code = 0
    return schedule.move_to(steps)


def trim_time_s(code):
    """The sum of the waits of one trim that chooses the given code."""
    if code not in CODES:
        raise TrimError(f"trim code {code} is outside 0 to 15")
    schedule = Schedule()
    schedule.enter()
    for each in CODES:
        schedule.move_to(each)
    schedule.move_to(code)
    return sum(schedule.waits)


# PROCEDURE

def read_feedback(tester, code, tester_ohm, schedule):
    tester.set_pins(**code_pins(code))
    tester.wait(schedule.move_to(code))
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
    for the filter and the tester's capacitance to settle (Schedule). The chosen code is read once
    more, and a reading that moved by half a step or more since the sweep refuses the die.
    """
    schedule = Schedule()
    tester.set_pins(test_en=False)
    tester.set_pins(sel=True, test_sel1=False, test_sel0=True, **code_pins(0))
    tester.set_pins(test_en=True)
    schedule.enter()
    try:
        readings = [read_feedback(tester, code, tester_ohm, schedule) for code in CODES]
        for code, (low, high) in enumerate(zip(readings, readings[1:])):
            if high <= low:
                raise TrimError(f"the feedback node does not rise from code {code} to {code + 1} ({low:.5f} V then {high:.5f} V)")
        best = min(CODES, key=lambda code: abs(readings[code] - TARGET_FEEDBACK_V))
        check_range(readings, best)
        verified = read_feedback(tester, best, tester_ohm, schedule)
    finally:
        tester.set_pins(test_en=False)
    neighbour = best - 1 if best == CODES[-1] else best + 1
    half_step = abs(readings[neighbour] - readings[best]) / 2
    if abs(verified - readings[best]) >= half_step:
        raise TrimError(f"code {best} read {readings[best]:.5f} V in the sweep and {verified:.5f} V once chosen")
    return TrimResult(best, readings, verified, schedule.waits)
