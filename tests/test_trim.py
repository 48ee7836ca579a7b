import math

import pytest

from cruxquiet import trim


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
        assert seconds > 0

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
