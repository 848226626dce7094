import numpy as np
import pytest

from bolster_ring import oscillator, spice
from bolster_ring.corner import Corner
from bolster_ring.model import trim

VDD = 1.8


def stepped_square(frequencies, windows, step=2e-12, seed=3):
    # a square wave whose frequency changes at each window's start, sampled unevenly
    rng = np.random.default_rng(seed)
    stop = windows[-1][1] + 1e-9
    t = np.cumsum(rng.uniform(0.5, 1.5, int(stop / step)) * step)
    t = np.concatenate(([0.0], t[t < stop]))
    starts = np.array([begin for begin, _ in windows])
    index = np.clip(np.searchsorted(starts, t, side="right") - 1, 0, None)
    rate = np.asarray(frequencies)[index]
    phase = np.concatenate(([0.0], np.cumsum(rate[:-1] * np.diff(t))))
    return t, np.where(np.mod(phase, 1.0) < 0.5, VDD, 0.0)


def windows_for(frequencies, periods=12, settle=2e-9):
    windows, begin = [], 1e-9
    for f in frequencies:
        windows.append((begin + settle, begin + settle + periods / f))
        begin = windows[-1][1]
    return windows


@pytest.mark.parametrize("frequencies", [[500e6, 700e6, 1.0e9], [1.0e9, 700e6, 500e6]])
def test_step_frequencies_known_values_in_both_orders(frequencies):
    windows = windows_for(frequencies)
    t, v = stepped_square(frequencies, windows)
    measured = oscillator.step_frequencies(t, v, VDD / 2, windows)
    assert measured == pytest.approx(frequencies, rel=2e-4)


def test_step_frequencies_needs_whole_periods():
    windows = windows_for([600e6], periods=5)
    t, v = stepped_square([600e6], windows)
    with pytest.raises(ValueError, match="whole periods"):
        oscillator.step_frequencies(t, v, VDD / 2, windows, periods=10)


def test_step_frequencies_refuses_a_drifting_step():
    # frequency rising by 3% across the window, as a step that has not settled
    t = np.linspace(0, 40e-9, 40001)
    f = 1e9 * (1 + 0.03 * t / 40e-9)
    phase = np.cumsum(f) * (t[1] - t[0])
    v = np.where(np.mod(phase, 1.0) < 0.5, VDD, 0.0)
    with pytest.raises(ValueError, match="not settled"):
        oscillator.step_frequencies(t, v, VDD / 2, [(5e-9, 39e-9)])


def test_step_frequencies_bad_windows_and_waveforms():
    windows = windows_for([800e6])
    t, v = stepped_square([800e6], windows)
    with pytest.raises(ValueError, match="outside the waveform"):
        oscillator.step_frequencies(t, v, VDD / 2, [(windows[0][0], t[-1] + 1e-9)])
    with pytest.raises(ValueError, match="begins"):
        oscillator.step_frequencies(t, v, VDD / 2, [(20e-9, 10e-9)])
    garbled = v.copy()
    garbled[100] = np.nan
    with pytest.raises(ValueError):
        oscillator.step_frequencies(t, garbled, VDD / 2, windows)
    with pytest.raises(ValueError):
        oscillator.step_frequencies(t[::-1], v, VDD / 2, windows)


def test_step_means():
    t = np.linspace(0, 10e-9, 1001)
    x = np.where(t < 5e-9, 1e-3, 3e-3)
    assert oscillator.step_means(t, x, [(0, 4e-9), (6e-9, 10e-9)]) == pytest.approx([1e-3, 3e-3])
    with pytest.raises(ValueError):
        oscillator.step_means(t, x, [(11e-9, 12e-9)])


def test_schedule_gives_each_step_its_periods():
    steps = [oscillator.Step(0.6, 0, 500e6, 700e6), oscillator.Step(0.7, 0, 1e9, 1.3e9)]
    edges, windows = oscillator.schedule(steps, start=20e-9, settle=5e-9, periods=10)
    assert edges[1] == pytest.approx(20e-9 + 12 / 500e6)
    assert windows[1][0] == pytest.approx(edges[1] + 5e-9)
    assert windows[1][1] - windows[1][0] == pytest.approx(12 / 1e9)
    with pytest.raises(ValueError):
        oscillator.schedule([oscillator.Step(0.6, 0, 0.0, 1e9)])


def test_schedule_lead_in_is_not_timed():
    steps = [oscillator.Step(0.5, 0, 500e6, 700e6), oscillator.Step(0.6, 0, 500e6, 700e6)]
    edges, windows = oscillator.schedule(steps, start=5e-9, settle=4e-9, periods=6, lead_in=True)
    assert edges[1] == pytest.approx(5e-9)
    assert len(windows) == 1
    assert windows[0] == pytest.approx((9e-9, 9e-9 + 8 / 500e6))


def test_lead_in_control_is_one_spacing_below():
    assert oscillator.lead_in_control([0.6, 0.75, 0.9], 1.8) == pytest.approx(0.5)
    assert oscillator.lead_in_control([0.7, 0.95, 1.2], 1.8) == pytest.approx(0.5)
    assert oscillator.lead_in_control([0.7, 0.75], 1.8) == pytest.approx(0.65)
    assert oscillator.lead_in_control([0.9], 1.8) == pytest.approx(0.9)


def test_pwl_holds_then_ramps():
    text = oscillator.pwl([0.0, 10e-9, 20e-9], [0.6, 0.7], ramp=0.5e-9)
    assert text == "pwl(0 0.6 1e-08 0.6 1.05e-08 0.7)"


def test_stepped_deck_replaces_sources_and_measures():
    steps = [oscillator.Step(0.6, 2, 400e6, 600e6), oscillator.Step(0.7, 3, 400e6, 600e6)]
    deck, windows = oscillator.stepped_deck(5, steps, VDD)
    assert ".param b0=1 b1=0 b2=1 " in deck
    assert "vctrl_src ctrl_src 0 pwl(0 0.6 " in deck
    # range 2 then 3: bit 0 rises at the second step, bit 1 stays high
    assert "vr0_src r0_src 0 pwl(0 0 " in deck and "vr1_src r1_src 0 pwl(0 1.8 " in deck
    assert ".meas" not in deck.lower()
    assert "wrdata steps.dat v(clk_out) i(vsense)" in deck
    assert len(windows) == 2
    with pytest.raises(ValueError):
        oscillator.stepped_deck(8, steps, VDD)
    with pytest.raises(ValueError):
        oscillator.stepped_deck(0, [oscillator.Step(0.6, 4, 400e6, 600e6)], VDD)
    with pytest.raises(ValueError, match="vctrl_src"):
        oscillator.stepped_deck(0, steps, VDD, template=".param b0=0 b1=0 b2=0 t_stop=1n t_max=1p\n.end\n")


def fake_corner(tmp_path):
    return Corner("tt", VDD, tmp_path / "h.spice", tmp_path / "n.spice", tmp_path)


@pytest.mark.parametrize("frequencies, expected", [
    ([700e6, 900e6, 1.1e9, 1.3e9], 2),
    ([1.05e9, 1.3e9, 1.6e9, 2.0e9], 0),
    ([500e6, 600e6, 700e6, 800e6], 3),
])
def test_choose_range_takes_the_lowest_range_reaching_the_top(monkeypatch, tmp_path, frequencies, expected):
    monkeypatch.setattr(oscillator, "range_frequencies", lambda corner, workdir: list(frequencies))
    range_, steps = oscillator.choose_range(fake_corner(tmp_path), 20, tmp_path)
    assert range_ == expected
    assert [code for code, _ in steps] == list(range(min(expected + 1, trim.RANGES)))
    assert steps[-1][1] == trim.count(frequencies[steps[-1][0]], 20, trim.SEARCH_CYCLES)


def test_choose_range_raises_only_for_a_range_it_needs(monkeypatch, tmp_path):
    failure = spice.SimulationError("range 1 could not be timed")
    monkeypatch.setattr(oscillator, "range_frequencies", lambda corner, workdir: [1.1e9, failure, 2e9, 3e9])
    assert oscillator.choose_range(fake_corner(tmp_path), 20, tmp_path)[0] == 0
    monkeypatch.setattr(oscillator, "range_frequencies", lambda corner, workdir: [0.8e9, failure, 2e9, 3e9])
    with pytest.raises(spice.SimulationError, match="range 1"):
        oscillator.choose_range(fake_corner(tmp_path), 20, tmp_path)


def test_top_frequency_inverts_the_count():
    for f in (1.0e9, 1.234e9):
        count = trim.count(f, 20, trim.SEARCH_CYCLES)
        assert oscillator.top_frequency(count, 20) == pytest.approx(f, rel=20 * trim.FREF / trim.SEARCH_CYCLES / f)


def test_band_curves_refuses_bad_points(tmp_path):
    with pytest.raises(ValueError):
        oscillator.band_curves(fake_corner(tmp_path), 0, [7], [], tmp_path, f_top=1e9)
    with pytest.raises(ValueError):
        oscillator.band_curves(fake_corner(tmp_path), 0, [7], [0.9, float("nan")], tmp_path, f_top=1e9)
