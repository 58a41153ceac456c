"""ridgeband.corners: the worst result over corners, independent of input order."""

import pytest

from ridgeband.corners import worst

RESULTS = [("tt", 17.2), ("slow_hot", 15.3), ("slow_cold", 16.1), ("fast_cold", 18.0)]


@pytest.mark.parametrize("order", [RESULTS, RESULTS[::-1]])
def test_worst_both_orders(order):
    results = dict(order)
    assert worst(results, "min") == ("slow_hot", 15.3)   # a min-limit: the smallest is worst
    assert worst(results, "max") == ("fast_cold", 18.0)  # a max-limit: the largest is worst


@pytest.mark.parametrize("order", [[("b", 1.0), ("a", 1.0), ("c", 2.0)],
                                   [("c", 2.0), ("a", 1.0), ("b", 1.0)]])
def test_ties_are_deterministic(order):
    assert worst(dict(order), "min") == ("a", 1.0)
    assert worst(dict((k, -v) for k, v in order), "max") == ("a", -1.0)


def test_bad_input_raises():
    with pytest.raises(ValueError):
        worst({}, "min")
    with pytest.raises(ValueError, match="NaN"):
        worst({"tt": 1.0, "slow_hot": float("nan")}, "max")
    with pytest.raises(ValueError):
        worst({"tt": "high"}, "min")
    with pytest.raises(ValueError):
        worst({"tt": 1.0}, "lowest")
