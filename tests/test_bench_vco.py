import numpy as np
import pytest

from bolster_ring import bench_vco
from bolster_ring.corner import Corner

VDD = 1.71


def corner(tmp_path):
    return Corner("ss_hot", VDD, tmp_path / "h.spice", tmp_path / "n.spice", tmp_path)


def linear_table(vctrl, centres, gain=0.37):
    # band f = fc (1 + gain (v - mid)), in Hz
    mid = 0.9 * VDD / 1.8
    return np.array([c * (1 + gain * (vctrl - mid)) for c in centres])


def test_figures_of_a_known_table(tmp_path):
    vctrl = bench_vco.control_points(corner(tmp_path), bench_vco.CI_POINTS)
    centres = 500e6 * 1.12 ** np.arange(8)
    values = bench_vco.figures(corner(tmp_path), vctrl, linear_table(vctrl, centres))
    half = 0.3 * VDD / 1.8
    assert values["fmin_mhz"] == pytest.approx(500 * (1 - 0.37 * half))
    assert values["fmax_mhz"] == pytest.approx(500 * 1.12 ** 7 * (1 + 0.37 * half))
    assert values["band_step_max_pct"] == pytest.approx(12.0)
    assert values["slope_ratio_min"] == pytest.approx(1.0)
    assert values["slope_ratio_max"] == pytest.approx(1.0)
    assert values["kvco_per_v_min"] == pytest.approx(0.37)
    span = 2 * 0.37 * half
    assert values["overlap_pct"] == pytest.approx(100 * (1 + 0.37 * half - 1.12 * (1 - 0.37 * half)) / span)


def test_figures_pick_the_worst_band_in_either_order(tmp_path):
    vctrl = bench_vco.control_points(corner(tmp_path), bench_vco.CI_POINTS)
    centres = 500e6 * 1.12 ** np.arange(8)
    table = linear_table(vctrl, centres)
    table[3] = centres[3] * (1 + 0.25 * (vctrl - 0.9 * VDD / 1.8))
    low = bench_vco.figures(corner(tmp_path), vctrl, table)
    assert low["kvco_per_v_min"] == pytest.approx(0.25)
    assert low["kvco_per_v_max"] == pytest.approx(0.37)
    table[3] = centres[3] * (1 + 0.45 * (vctrl - 0.9 * VDD / 1.8))
    high = bench_vco.figures(corner(tmp_path), vctrl, table)
    assert high["kvco_per_v_min"] == pytest.approx(0.37)
    assert high["kvco_per_v_max"] == pytest.approx(0.45)


def test_power_near_interpolates_the_band_that_spans_the_target():
    freq = np.array([[0.8e9, 0.9e9, 0.95e9], [0.95e9, 1.0e9, 1.1e9]])
    power = np.array([[1e-3, 1.1e-3, 1.2e-3], [1.3e-3, 1.4e-3, 1.6e-3]])
    assert bench_vco.power_near(freq, power) == pytest.approx(1.4e-3)
    with pytest.raises(ValueError):
        bench_vco.power_near(freq * 0.5, power)


def test_table_file(tmp_path):
    vctrl = np.array([0.6, 0.9])
    bench_vco.write_table(tmp_path / "t.csv", vctrl, np.array([[500e6, 600e6], [700e6, 800e6]]))
    lines = (tmp_path / "t.csv").read_text().splitlines()
    assert lines[0] == "vctrl_v,band0_mhz,band1_mhz"
    assert lines[2] == "0.9000,600.00,800.00"


def test_figures_read_n12_and_n20_on_their_own_ranges(tmp_path):
    vctrl = bench_vco.control_points(corner(tmp_path), bench_vco.CI_POINTS)
    high = linear_table(vctrl, 700e6 * 1.12 ** np.arange(8))
    low = linear_table(vctrl, 400e6 * 1.12 ** np.arange(8))
    half = 0.3 * VDD / 1.8
    values = bench_vco.figures(corner(tmp_path), vctrl, high, low)
    assert values["fmin_mhz"] == pytest.approx(400 * (1 - 0.37 * half))
    assert values["fmax_mhz"] == pytest.approx(700 * 1.12 ** 7 * (1 + 0.37 * half))
    assert values["band_step_max_pct"] == pytest.approx(12.0)

    # a swapped pair reads the other range's ends
    swapped = bench_vco.figures(corner(tmp_path), vctrl, low, high)
    assert swapped["fmin_mhz"] == pytest.approx(700 * (1 - 0.37 * half))
    assert swapped["fmax_mhz"] == pytest.approx(400 * 1.12 ** 7 * (1 + 0.37 * half))


def test_overlap_is_the_worst_of_both_ranges_in_either_order(tmp_path):
    vctrl = bench_vco.control_points(corner(tmp_path), bench_vco.CI_POINTS)
    even = linear_table(vctrl, 700e6 * 1.12 ** np.arange(8))
    wide = linear_table(vctrl, 400e6 * np.append(1.12 ** np.arange(7), 1.12 ** 6 * 1.2))
    alone = {name: bench_vco.figures(corner(tmp_path), vctrl, table)["overlap_pct"]
             for name, table in (("even", even), ("wide", wide))}
    assert alone["wide"] < alone["even"] - 10
    assert bench_vco.figures(corner(tmp_path), vctrl, even, wide)["overlap_pct"] == pytest.approx(alone["wide"])
    assert bench_vco.figures(corner(tmp_path), vctrl, wide, even)["overlap_pct"] == pytest.approx(alone["wide"])


def test_figures_refuse_a_garbled_second_range(tmp_path):
    vctrl = bench_vco.control_points(corner(tmp_path), bench_vco.CI_POINTS)
    table = linear_table(vctrl, 700e6 * 1.12 ** np.arange(8))
    with pytest.raises(ValueError, match="differ in shape"):
        bench_vco.figures(corner(tmp_path), vctrl, table, table[:7])
    broken = table.copy()
    broken[0, 0] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        bench_vco.figures(corner(tmp_path), vctrl, table, broken)
    with pytest.raises(ValueError, match="rise"):
        bench_vco.figures(corner(tmp_path), vctrl, table, table[:, ::-1])
