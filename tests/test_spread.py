import pytest

from cruxquiet import spread


def log(*values):
    return "".join(f"ratio_err_pct = {value}\n" for value in values)


def test_each_place_gets_its_own_spread():
    logs = [("a", log(1.0, 10.0)), ("b", log(3.0, 10.0)), ("c", log(5.0, 16.0))]
    first, second = spread.spread(logs, "ratio_err_pct")
    assert first == (3, 3.0, 2.0, 1.0, 5.0)
    assert second[1] == pytest.approx(12.0)
    assert second[2] == pytest.approx(3 ** 0.5 * 2)
    assert (second[3], second[4]) == (10.0, 16.0)


def test_order_of_samples_does_not_matter():
    logs = [("a", log(-2.0)), ("b", log(4.0)), ("c", log(1.0))]
    assert spread.spread(logs, "ratio_err_pct") == spread.spread(list(reversed(logs)), "ratio_err_pct")


def test_other_figures_are_not_counted():
    logs = [("a", log(1.0) + "ratio_err_pct_max = 9\n"), ("b", log(2.0) + "other = 7\n")]
    assert spread.spread(logs, "ratio_err_pct")[0][1] == pytest.approx(1.5)


def test_missing_uneven_and_garbled_samples_fail():
    with pytest.raises(spread.SpreadError, match="not printed"):
        spread.spread([("a", log(1.0)), ("b", "other = 1\n")], "ratio_err_pct")
    with pytest.raises(spread.SpreadError, match="printed 1 times"):
        spread.spread([("a", log(1.0, 2.0)), ("b", log(1.0))], "ratio_err_pct")
    with pytest.raises(spread.SpreadError, match="no number"):
        spread.spread([("a", "ratio_err_pct = nan_x\n"), ("b", log(1.0))], "ratio_err_pct")
    with pytest.raises(spread.SpreadError, match="fewer than two"):
        spread.spread([("a", log(1.0))], "ratio_err_pct")
