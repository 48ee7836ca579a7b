import math
import re
from pathlib import Path

import pytest

from cruxquiet import testers, trim

ROOT = Path(__file__).resolve().parent.parent


class ModelDie:
    """A die whose feedback node moves by a fixed share of the target with each code."""

    def __init__(self, error_pct, step_pct=0.72, readings=None, tester_ohm=1.0e9):
        self.error_pct, self.step_pct, self.readings, self.tester_ohm = error_pct, step_pct, readings, tester_ohm
        self.levels = {pin: False for pin in trim.PINS}
        self.misuse = []

    def set_pins(self, **levels):
        if self.levels["test_en"] and any(name.startswith("test_sel") and levels[name] != self.levels[name] for name in levels):
            self.misuse.append(levels)
        self.levels.update(levels)

    def wait(self, seconds):
        assert seconds >= 0

    def code(self):
        return sum(self.levels[f"trim{bit}"] << bit for bit in range(4))

    def read_atest(self):
        assert self.levels["test_en"] and (self.levels["test_sel1"], self.levels["test_sel0"]) == (False, True)
        if self.readings is not None:
            return self.readings[self.code()]
        feedback = trim.TARGET_FEEDBACK_V * (1 + (self.error_pct + (self.code() - 7.5) * self.step_pct) / 100)
        return feedback * self.tester_ohm / (trim.ISOLATION_OHM + self.tester_ohm)


def run(die):
    return trim.trim(die, die.tester_ohm)


@pytest.mark.parametrize("error_pct, expected", [(0.0, 7), (3.0, 3), (-3.0, 12), (0.5, 7), (-0.5, 8), (5.7, 0), (-5.7, 15)])
def test_code_nearest_the_target(error_pct, expected):
    die = ModelDie(error_pct)
    result = run(die)
    assert result.code == expected
    assert result.verified == pytest.approx(result.readings[expected], rel=1e-12)
    assert not die.misuse and die.levels["test_en"] is False


# The range reaches 7.5 steps of 0.72% each way, and half a step more is still trimmed.
@pytest.mark.parametrize("error_pct, code, direction", [(5.8, 0, "above"), (20.0, 0, "above"), (-5.8, 15, "below"), (-20.0, 15, "below")])
def test_die_out_of_range_is_refused(error_pct, code, direction):
    die = ModelDie(error_pct)
    with pytest.raises(trim.TrimError, match=f"out of the trim range: code {code} .* {direction} the target"):
        run(die)
    assert die.levels["test_en"] is False


def test_two_tester_resistances_give_the_same_code():
    results = [run(ModelDie(2.0, tester_ohm=ohm)) for ohm in (1.0e9, 1.0e8)]
    assert results[0].code == results[1].code == 5
    assert results[0].readings == pytest.approx(results[1].readings, rel=1e-12)


def test_uncalibrated_tester_moves_the_code():
    die = ModelDie(2.0, tester_ohm=1.0e8)
    assert trim.trim(die, 1.0e9).code != 5


@pytest.mark.parametrize("bad", [None, 0.0, -1.0e9, math.nan, "1e9", True])
def test_garbled_tester_resistance_gives_no_code(bad):
    die = ModelDie(0.0)
    with pytest.raises(trim.TrimError, match="input resistance"):
        trim.trim(die, bad)
    assert die.levels["test_en"] is False


class DriftingDie(ModelDie):
    """Reads the chosen code a given share of a step away the second time it is read."""

    def __init__(self, drift_steps):
        super().__init__(0.0)
        self.drift_steps, self.seen = drift_steps, set()

    def read_atest(self):
        volts = super().read_atest()
        if self.code() in self.seen:
            volts *= 1 + self.drift_steps * self.step_pct / 100
        self.seen.add(self.code())
        return volts


def test_chosen_code_is_read_again():
    result = run(DriftingDie(0.3))
    assert result.code == 7
    assert result.verified / result.readings[7] == pytest.approx(1.003 * 0.72 / 0.72, rel=1e-3)
    with pytest.raises(trim.TrimError, match="code 7 read .* once chosen"):
        run(DriftingDie(0.6))
    with pytest.raises(trim.TrimError, match="once chosen"):
        run(DriftingDie(-0.6))


def test_isolation_division_is_corrected():
    die = ModelDie(0.0)
    result = run(die)
    assert result.readings[7] == pytest.approx(0.9 * (1 - 0.5 * 0.0072), rel=1e-9)
    assert trim.feedback_from_atest(0.9, 1.0e9) == pytest.approx(0.9 * 1.006, rel=1e-12)
    assert trim.feedback_from_atest(0.9, 1.0e8) == pytest.approx(0.9 * 1.06, rel=1e-12)


def test_steps_and_cover_margin():
    result = run(ModelDie(1.0))
    assert all(step == pytest.approx(0.72 / (1 + (1.0 + (k - 7.5) * 0.72) / 100), rel=1e-6) for k, step in enumerate(result.steps_pct))
    assert result.cover_margin_pct == pytest.approx(7.5 * 0.72 - 1.0, abs=1e-9)
    assert run(ModelDie(-1.0)).cover_margin_pct == pytest.approx(7.5 * 0.72 - 1.0, abs=1e-9)


def test_non_monotonic_die_gives_no_code():
    readings = [0.87 + 0.004 * k for k in range(16)]
    readings[8] = readings[7] - 0.001
    with pytest.raises(trim.TrimError, match="does not rise from code 7 to 8"):
        run(ModelDie(0.0, readings=readings))


@pytest.mark.parametrize("bad", [float("nan"), None, "0.9", 0.0, 5.0, math.inf])
def test_garbled_reading_gives_no_code(bad):
    readings = [0.87 + 0.004 * k for k in range(16)]
    readings[5] = bad
    die = ModelDie(0.0, readings=readings)
    with pytest.raises(trim.TrimError):
        run(die)
    assert die.levels["test_en"] is False


def test_missing_reading_gives_no_code():
    class Silent(ModelDie):
        def read_atest(self):
            raise trim.TrimError("no reading")
    with pytest.raises(trim.TrimError):
        run(Silent(0.0))


def test_code_pins_are_binary_and_bounded():
    assert trim.code_pins(8) == {"trim0": False, "trim1": False, "trim2": False, "trim3": True}
    assert trim.code_pins(5) == {"trim0": True, "trim1": False, "trim2": True, "trim3": False}
    with pytest.raises(trim.TrimError):
        trim.code_pins(16)


# SETTLING

MS = 1e-3


def test_lag_residual_known_answers():
    # One constant alone: exp(-t/τ), whichever lag it sits in.
    assert trim.lag_residual(2 * MS, 2 * MS, 0.0) == pytest.approx(math.exp(-1), rel=1e-12)
    assert trim.lag_residual(2 * MS, 0.0, 2 * MS) == pytest.approx(math.exp(-1), rel=1e-12)
    # Two equal ones: (1 + t/τ)·exp(-t/τ), twice the single lag's at t = τ.
    assert trim.lag_residual(2 * MS, 2 * MS, 2 * MS) == pytest.approx(2 * math.exp(-1), rel=1e-12)
    # Two unequal ones, in both orders: (τ1·exp(-t/τ1) - τ2·exp(-t/τ2))/(τ1 - τ2).
    expected = 2 * math.exp(-1) - math.exp(-2)
    assert trim.lag_residual(2 * MS, 2 * MS, 1 * MS) == pytest.approx(expected, rel=1e-12)
    assert trim.lag_residual(2 * MS, 1 * MS, 2 * MS) == pytest.approx(expected, rel=1e-12)
    # Nearly equal ones meet the equal case, and no time leaves the whole step.
    assert trim.lag_residual(2 * MS, 2 * MS * (1 + 1e-9), 2 * MS) == pytest.approx(2 * math.exp(-1), rel=1e-8)
    assert trim.lag_residual(0.0, 2 * MS, 1 * MS) == 1.0


class LinearDie:
    """A regulator whose feedback level rises by a fixed share of its own with each code, as the trim_step row reads it."""

    def __init__(self, error_pct, step_pct=trim.STEP_MAX_PCT):
        self.error_pct, self.step_pct = error_pct, step_pct

    def feedback(self, code, temp_c, supply_v, high=True):
        return trim.TARGET_FEEDBACK_V * (1 + self.error_pct / 100) * (1 + self.step_pct / 100) ** (code - 7.5)

    def vout(self, code, temp_c, supply_v, high=True):
        return self.feedback(code, temp_c, supply_v, high) / 0.75


def model_tester(die, filter_s=trim.FILTER_S, tester_s=trim.TESTER_S, start_code=15):
    return testers.ModelTester(die, 3.3, 27.0, trim.ISOLATION_OHM, trim.ISOLATION_OHM * 1e3 / 6, filter_s, tester_s, start_code)


def mode_01(tester, code):
    tester.set_pins(sel=True, test_en=True, test_sel1=False, test_sel0=True, **trim.code_pins(code))


@pytest.mark.parametrize("filter_s, tester_s", [(2 * MS, 1 * MS), (1 * MS, 2 * MS), (2 * MS, 2 * MS), (2 * MS, 0.0), (0.0, 2 * MS)])
def test_model_tester_follows_the_two_lags(filter_s, tester_s):
    tester = model_tester(LinearDie(0.0), filter_s, tester_s, start_code=3)
    mode_01(tester, 3)
    tester.wait(1.0)
    before = tester.read_atest()
    tester.set_pins(**trim.code_pins(12))
    after = tester.settled_atest()
    tester.wait(1.5 * MS)
    tester.wait(0.5 * MS)
    assert tester.read_atest() - after == pytest.approx((before - after) * trim.lag_residual(2 * MS, filter_s, tester_s), rel=1e-9)


def test_model_tester_enters_mode_01_through_the_tester_lag_alone():
    tester = model_tester(LinearDie(0.0), 2 * MS, 1 * MS, start_code=7)
    mode_01(tester, 7)
    tester.wait(1 * MS)
    assert tester.read_atest() == pytest.approx(tester.settled_atest() * (1 - math.exp(-1)), rel=1e-12)


def test_model_tester_holds_atest_outside_mode_01():
    tester = model_tester(LinearDie(0.0), 2 * MS, 1 * MS, start_code=7)
    mode_01(tester, 7)
    tester.wait(1.0)
    held = tester.read_atest()
    tester.set_pins(test_en=False, **trim.code_pins(15))
    tester.wait(1.0)
    tester.set_pins(test_en=True)
    assert tester.read_atest() == pytest.approx(held, rel=1e-12)
    # The filter settled meanwhile, so atest now moves through the tester's lag alone.
    settled = tester.settled_atest()
    tester.wait(1 * MS)
    assert tester.read_atest() - settled == pytest.approx((held - settled) * math.exp(-1), rel=1e-9)


@pytest.mark.parametrize("start_code", [0, 15])
@pytest.mark.parametrize("step_pct", [trim.STEP_MAX_PCT, 0.72])
@pytest.mark.parametrize("error_pct", [-5.5, -3.3, -1.1, -0.1, 0.35, 1.7, 4.2, 5.5])
def test_slowest_lags_leave_every_reading_settled(error_pct, step_pct, start_code):
    die = LinearDie(error_pct, step_pct)
    tester = model_tester(die, start_code=start_code)
    result = trim.trim(tester, tester.tester_ohm)
    settled = [die.feedback(code, 27.0, 3.3) for code in trim.CODES]
    for reading, level in zip(result.readings + [result.verified], settled + [settled[result.code]]):
        assert abs(100 * (reading / level - 1)) <= trim.TOLERANCE_PCT
    still = model_tester(die, 0.0, 0.0, start_code=start_code)
    assert result.code == trim.trim(still, still.tester_ohm).code
    assert sum(result.waits) == pytest.approx(trim.trim_time_s(result.code), rel=1e-12)


@pytest.mark.parametrize("error_pct", [-3.3, -1.1, 0.0, 0.35, 1.7, 4.2])
def test_the_old_five_millisecond_wait_moves_or_refuses_the_die(error_pct, monkeypatch):
    die = LinearDie(error_pct, 0.72)
    still = model_tester(die, 0.0, 0.0)
    settled_code = trim.trim(still, still.tester_ohm).code
    monkeypatch.setattr(trim.Schedule, "move_to", lambda self, code: 5e-3)
    tester = model_tester(die)
    try:
        code = trim.trim(tester, tester.tester_ohm).code
    except trim.TrimError:
        return
    assert code != settled_code


@pytest.mark.parametrize("steps", [1, 15])
def test_a_lone_move_waits_until_a_tenth_of_a_step_is_left(steps):
    wait = trim.move_wait_s(steps)
    left = [100 * ((1 + trim.STEP_MAX_PCT / 100) ** steps - 1) * trim.lag_residual(time, trim.FILTER_S, trim.TESTER_S) for time in (wait, wait - trim.WAIT_GRAIN_S)]
    assert left[0] <= trim.TOLERANCE_PCT < left[1]


def test_every_wait_of_the_sweep_covers_what_came_before():
    schedule = trim.Schedule()
    schedule.enter()
    waits = [schedule.move_to(code) for code in trim.CODES]
    assert waits[0] >= trim.move_wait_s(15)
    assert all(wait >= trim.move_wait_s(1) for wait in waits[1:])
    # Every reading keeps the sum of every earlier move under the tolerance, the entry of 300% included.
    assert schedule.left_pct(schedule.now) <= trim.TOLERANCE_PCT
    assert schedule.moves[0][1] == pytest.approx(100 * (3.6 - 0.79) / 0.79)
    assert trim.trim_time_s(0) > trim.trim_time_s(7) > trim.trim_time_s(15) == pytest.approx(sum(waits), rel=1e-12)


def test_bench_reads_at_the_procedures_waits():
    deck = (ROOT / "benches" / "trimsettle.sp").read_text()
    waits = {name: float(value) * 1e-3 for name, value in re.findall(r"^\.param (wait_\w+) = ([0-9.]+)m$", deck, re.M)}
    assert waits == pytest.approx({"wait_largest": trim.move_wait_s(15), "wait_one_step": trim.move_wait_s(1)}, rel=1e-9)


@pytest.mark.parametrize("bad", [-1e-3, math.nan, math.inf, "3m", None, True])
def test_garbled_or_negative_time_constants_fail(bad):
    with pytest.raises(trim.TrimError, match="time constant"):
        model_tester(LinearDie(0.0), filter_s=bad)
    with pytest.raises(trim.TrimError, match="time constant"):
        model_tester(LinearDie(0.0), tester_s=bad)
    with pytest.raises(trim.TrimError, match="time constant"):
        trim.Schedule(filter_s=bad)
    with pytest.raises(trim.TrimError, match="time constant"):
        trim.lag_residual(1 * MS, 2 * MS, bad)
    with pytest.raises(trim.TrimError, match="wait"):
        model_tester(LinearDie(0.0)).wait(bad)
