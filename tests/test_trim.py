import math

import pytest

from cruxquiet import trim


class ModelDie:
    """A die whose feedback node moves by a fixed share of the target with each code."""

    def __init__(self, error_pct, step_pct=0.72, readings=None):
        self.error_pct, self.step_pct, self.readings = error_pct, step_pct, readings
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
        return feedback * trim.TESTER_OHM / (trim.ISOLATION_OHM + trim.TESTER_OHM)


@pytest.mark.parametrize("error_pct, expected", [(0.0, 7), (3.0, 3), (-3.0, 12), (0.5, 7), (-0.5, 8), (20.0, 0), (-20.0, 15)])
def test_code_nearest_the_target(error_pct, expected):
    die = ModelDie(error_pct)
    assert trim.trim(die).code == expected
    assert not die.misuse and die.levels["test_en"] is False


def test_isolation_division_is_corrected():
    die = ModelDie(0.0)
    result = trim.trim(die)
    assert result.readings[7] == pytest.approx(0.9 * (1 - 0.5 * 0.0072), rel=1e-9)
    assert trim.feedback_from_atest(0.9) == pytest.approx(0.9 * 1.006, rel=1e-12)


def test_steps_and_cover_margin():
    result = trim.trim(ModelDie(1.0))
    assert all(step == pytest.approx(0.72 / (1 + (1.0 + (k - 7.5) * 0.72) / 100), rel=1e-6) for k, step in enumerate(result.steps_pct))
    assert result.cover_margin_pct == pytest.approx(7.5 * 0.72 - 1.0, abs=1e-9)
    assert trim.trim(ModelDie(-1.0)).cover_margin_pct == pytest.approx(7.5 * 0.72 - 1.0, abs=1e-9)


def test_non_monotonic_die_gives_no_code():
    readings = [0.87 + 0.004 * k for k in range(16)]
    readings[8] = readings[7] - 0.001
    with pytest.raises(trim.TrimError, match="does not rise from code 7 to 8"):
        trim.trim(ModelDie(0.0, readings=readings))


@pytest.mark.parametrize("bad", [float("nan"), None, "0.9", 0.0, 5.0, math.inf])
def test_garbled_reading_gives_no_code(bad):
    readings = [0.87 + 0.004 * k for k in range(16)]
    readings[5] = bad
    die = ModelDie(0.0, readings=readings)
    with pytest.raises(trim.TrimError):
        trim.trim(die)
    assert die.levels["test_en"] is False


def test_missing_reading_gives_no_code():
    class Silent(ModelDie):
        def read_atest(self):
            raise trim.TrimError("no reading")
    with pytest.raises(trim.TrimError):
        trim.trim(Silent(0.0))


def test_code_pins_are_binary_and_bounded():
    assert trim.code_pins(8) == {"trim0": False, "trim1": False, "trim2": False, "trim3": True}
    assert trim.code_pins(5) == {"trim0": True, "trim1": False, "trim2": True, "trim3": False}
    with pytest.raises(trim.TrimError):
        trim.code_pins(16)
