import numpy as np
import pytest

from bolster_ring import tuning

VCTRL = np.round(np.arange(0.5, 1.3001, 0.05), 3)


def linear_bands(centres, gain=0.4):
    # each band f = fc * (1 + gain * (v - 0.9))
    return np.array([c * (1 + gain * (VCTRL - 0.9)) for c in centres])


def test_ranges_at_window_edges():
    table = linear_bands([500, 600])
    bottom, top = tuning.band_ranges(VCTRL, table, (0.6, 1.2))
    assert bottom == pytest.approx([500 * 0.88, 600 * 0.88])
    assert top == pytest.approx([500 * 1.12, 600 * 1.12])


def test_overlap_share_of_narrower_band():
    table = linear_bands([500, 600])
    # band 0 tops at 560, band 1 starts at 528; band 0 spans 120
    assert tuning.overlaps(VCTRL, table, (0.6, 1.2)) == pytest.approx([100 * 32 / 120])


def test_overlap_negative_for_a_gap():
    table = linear_bands([500, 700])
    assert tuning.overlaps(VCTRL, table, (0.6, 1.2))[0] < 0


def test_steps_in_both_orders():
    up = linear_bands([500, 550, 660])
    assert tuning.steps(VCTRL, up, 0.9) == pytest.approx([10, 20])
    assert tuning.steps(VCTRL, up, 0.9).max() == pytest.approx(20)
    swapped = linear_bands([500, 600, 660])
    assert tuning.steps(VCTRL, swapped, 0.9).max() == pytest.approx(20)


def test_slope_ratio_of_square_law():
    # f = 1000 (v - 0.3)^2: chord slope over 0.7 to 1.1 is 1000 * 1.2, local at 1.2 is about 1800
    table = np.array([1000 * (VCTRL - 0.3) ** 2, 500 * (VCTRL - 0.3) ** 2])
    ratios = tuning.slope_ratios(VCTRL, table, (0.6, 1.2), (0.7, 1.1))
    assert ratios.max() == pytest.approx(1000 * 2 * (1.175 - 0.3) / 1200, rel=1e-6)
    assert ratios.min() == pytest.approx(1000 * 2 * (0.625 - 0.3) / 1200, rel=1e-6)


def test_linear_curve_has_unit_slope_ratio():
    ratios = tuning.slope_ratios(VCTRL, linear_bands([500, 600]), (0.6, 1.2), (0.7, 1.1))
    assert ratios == pytest.approx(np.ones_like(ratios))


def test_bad_tables_fail():
    table = linear_bands([500, 600])
    with pytest.raises(ValueError):
        tuning.at(VCTRL, table, 1.5)
    with pytest.raises(ValueError):
        tuning.at(VCTRL[::-1], table, 0.9)
    broken = table.copy()
    broken[1, 3] = np.nan
    with pytest.raises(ValueError):
        tuning.at(VCTRL, broken, 0.9)
    with pytest.raises(ValueError):
        tuning.at(VCTRL[:-1], table, 0.9)
    falling = table[:, ::-1]
    with pytest.raises(ValueError):
        tuning.overlaps(VCTRL, falling, (0.6, 1.2))


def test_gain_ratio_of_linear_bands():
    # f = fc (1 + 0.4 (v - 0.9)) has Kvco/f of exactly 0.4 per volt at 0.9 V
    ratios = tuning.gain_ratios(VCTRL, linear_bands([500, 800], gain=0.4), 0.9)
    assert ratios == pytest.approx([0.4, 0.4])
    steeper = np.array([500 * (1 + 0.4 * (VCTRL - 0.9)), 800 * (1 + 0.2 * (VCTRL - 0.9))])
    assert tuning.gain_ratios(VCTRL, steeper, 0.9) == pytest.approx([0.4, 0.2])
    assert tuning.gain_ratios(VCTRL, steeper[::-1], 0.9) == pytest.approx([0.2, 0.4])


def test_gain_ratio_needs_points_on_both_sides():
    with pytest.raises(ValueError):
        tuning.gain_ratios(VCTRL, linear_bands([500, 600]), VCTRL[0])
