import pytest

from bolster_ring import drift


def test_drift_of_a_known_set():
    assert drift.drift_pct({-40: 800e6, 27: 900e6, 125: 1000e6}) == pytest.approx(200 / 9)


def test_drift_takes_the_extremes_in_either_order():
    rising = drift.drift_pct({-40: 800e6, 27: 1000e6, 125: 1100e6})
    falling = drift.drift_pct({-40: 1100e6, 27: 1000e6, 125: 800e6})
    assert rising == falling == pytest.approx(30.0)
    assert drift.drift_pct({-40: 950e6, 27: 1000e6, 125: 1020e6}) == pytest.approx(7.0)


@pytest.mark.parametrize("frequencies", [
    {-40: 800e6, 125: 1000e6},
    {27: 900e6},
    {-40: 800e6, 27: 0.0, 125: 1000e6},
    {-40: float("nan"), 27: 900e6},
    {-40: "fast", 27: 900e6},
])
def test_drift_refuses_a_missing_or_garbled_set(frequencies):
    with pytest.raises(ValueError):
        drift.drift_pct(frequencies)
