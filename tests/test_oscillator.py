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
    steps = [oscillator.Step(0.5, 0, 500e6, 700e6, timed=False), oscillator.Step(0.6, 0, 500e6, 700e6)]
    edges, windows = oscillator.schedule(steps, start=5e-9, settle=4e-9, periods=6)
    assert edges[1] == pytest.approx(5e-9)
    assert len(windows) == 1
    assert windows[0] == pytest.approx((9e-9, 9e-9 + 8 / 500e6))


def test_schedule_waits_in_proportion_to_the_step():
    steps = [oscillator.Step(v, 0, 500e6, 700e6) for v in (0.5, 0.6, 0.8, 0.4)]
    edges, windows = oscillator.schedule(steps, start=5e-9, periods=6)
    waits = [begin - edge for (begin, _), edge in zip(windows, edges)]
    expected = [5e-9] + [oscillator.SETTLE + oscillator.SETTLE_PER_VOLT * dv for dv in (0.1, 0.2, 0.4)]
    assert waits == pytest.approx(expected)
    assert oscillator.settling_time(-0.8) == pytest.approx(oscillator.settling_time(0.8))
    assert oscillator.settling_time(0.8) > 5 * oscillator.settling_time(0.0)


def test_schedule_untimed_step_inside_the_run():
    # the untimed first step of a later band waits for its own fall, then the first point waits for its step
    steps = [oscillator.Step(1.3, 0, 500e6, 700e6), oscillator.Step(0.5, 0, 500e6, 700e6, timed=False),
             oscillator.Step(0.7, 0, 500e6, 700e6)]
    edges, windows = oscillator.schedule(steps, start=5e-9, periods=6)
    assert len(windows) == 2
    assert edges[2] - edges[1] == pytest.approx(oscillator.settling_time(0.8))
    assert windows[1][0] - edges[2] == pytest.approx(oscillator.settling_time(0.2))


def test_schedule_new_band_waits_for_the_bank():
    steps = [oscillator.Step(0.9, 0, 500e6, 700e6, 3), oscillator.Step(0.9, 0, 500e6, 700e6, 4),
             oscillator.Step(0.95, 0, 500e6, 700e6, 4)]
    edges, windows = oscillator.schedule(steps, start=5e-9, periods=6)
    assert windows[1][0] - edges[1] == pytest.approx(oscillator.BAND_SETTLE)
    assert windows[2][0] - edges[2] == pytest.approx(oscillator.settling_time(0.05))
    assert oscillator.BAND_SETTLE > oscillator.settling_time(0.05)


def test_lead_in_control_is_one_spacing_below():
    assert oscillator.lead_in_control([0.6, 0.75, 0.9], 1.8) == pytest.approx(0.5)
    assert oscillator.lead_in_control([0.7, 0.95, 1.2], 1.8) == pytest.approx(0.5)
    assert oscillator.lead_in_control([0.7, 0.75], 1.8) == pytest.approx(0.65)
    assert oscillator.lead_in_control([0.9], 1.8) == pytest.approx(0.9)


def test_pwl_holds_then_ramps():
    text = oscillator.pwl([0.0, 10e-9, 20e-9], [0.6, 0.7], ramp=0.5e-9)
    assert text == "pwl(0 0.6 1e-08 0.6 1.05e-08 0.7)"


def test_stepped_deck_replaces_sources_and_measures():
    steps = [oscillator.Step(0.6, 2, 400e6, 600e6, 5), oscillator.Step(0.7, 3, 400e6, 600e6, 6)]
    deck, windows = oscillator.stepped_deck(steps, VDD)
    assert ".param b0=1 b1=0 b2=1 " in deck
    assert "vctrl_src ctrl_src 0 pwl(0 0.6 " in deck
    # range 2 then 3: bit 0 rises at the second step, bit 1 stays high
    assert "vr0_src r0_src 0 pwl(0 0 " in deck and "vr1_src r1_src 0 pwl(0 1.8 " in deck
    # band 5 then 6: bit 0 falls, bit 1 rises, bit 2 stays high
    assert "vb0 b0_src 0 pwl(0 1.8 " in deck and deck.split("vb0 ")[1].split(")")[0].endswith(" 0")
    assert "vb1 b1_src 0 pwl(0 0 " in deck and deck.split("vb1 ")[1].split(")")[0].endswith(" 1.8")
    assert "vb2 b2_src 0 pwl(0 1.8 " in deck
    assert ".meas" not in deck.lower()
    assert "wrdata steps.dat v(clk_out) i(vsense)" in deck
    assert len(windows) == 2
    with pytest.raises(ValueError):
        oscillator.stepped_deck([oscillator.Step(0.6, 0, 400e6, 600e6, 8)], VDD)
    with pytest.raises(ValueError):
        oscillator.stepped_deck([oscillator.Step(0.6, 4, 400e6, 600e6)], VDD)
    with pytest.raises(ValueError, match="vctrl_src"):
        oscillator.stepped_deck(steps, VDD, template=".param b0=0 b1=0 b2=0 t_stop=1n t_max=1p\n.end\n")


def fake_corner(tmp_path):
    return Corner("tt", VDD, tmp_path / "h.spice", tmp_path / "n.spice", tmp_path)


@pytest.mark.parametrize("frequencies, expected", [
    ([700e6, 900e6, 1.13e9, 1.3e9], 2),
    ([1.13e9, 1.3e9, 1.6e9, 2.0e9], 0),
    ([700e6, 900e6, 1.1e9, 1.3e9], 3),
    ([500e6, 600e6, 700e6, 800e6], 3),
])
def test_choose_range_takes_the_lowest_range_reaching_the_top(monkeypatch, tmp_path, frequencies, expected):
    monkeypatch.setattr(oscillator, "range_frequencies", lambda corner, workdir: list(frequencies))
    range_, steps = oscillator.choose_range(fake_corner(tmp_path), 20, tmp_path)
    assert range_ == expected
    assert [code for code, _ in steps] == list(range(min(expected + 1, trim.RANGES)))
    assert steps[-1][1] == trim.count(frequencies[steps[-1][0]], 20, trim.SEARCH_CYCLES)


def test_choose_ranges_follow_n_from_one_run(monkeypatch, tmp_path):
    # 1.125 N fref is 675 MHz at N = 12 and 1125 MHz at N = 20
    runs = []
    monkeypatch.setattr(oscillator, "range_frequencies", lambda corner, workdir: runs.append(1) or
                        [600e6, 700e6, 1.1e9, 1.2e9])
    chosen = oscillator.choose_ranges(fake_corner(tmp_path), (12, 20), tmp_path)
    assert {n: value[0] for n, value in chosen.items()} == {12: 1, 20: 3}
    assert len(runs) == 1


def test_choose_range_raises_only_for_a_range_it_needs(monkeypatch, tmp_path):
    failure = spice.SimulationError("range 1 could not be timed")
    monkeypatch.setattr(oscillator, "range_frequencies", lambda corner, workdir: [1.2e9, failure, 2e9, 3e9])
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


def fake_run(frequencies_of, captured):
    # a run_steps that returns a square wave at the frequency each step asks for
    def run_steps(corner, steps, workdir, name, settle=None):
        captured.append(steps)
        edges, windows = oscillator.schedule(steps, settle=settle)
        rates = [frequencies_of(step) for step in steps]
        t, v = stepped_square(rates, list(zip(edges, edges[1:])))
        current = np.full_like(t, 1e-3)
        return {"time": t, "v(clk_out)": v, "i(vsense)": current}, windows
    return run_steps


@pytest.mark.parametrize("bands", [[0, 3, 7], [7, 3, 0]])
def test_band_measurements_one_run_a_band_in_band_order(monkeypatch, tmp_path, bands):
    captured = []
    monkeypatch.setattr(oscillator, "run_steps",
                        fake_run(lambda step: 400e6 * (1 + 0.2 * step.band) * (1 + 0.4 * step.vctrl), captured))
    points = [0.5, 0.7, 0.9, 1.1, 1.3]
    freq, power = oscillator.band_measurements(fake_corner(tmp_path), 1, bands, points, tmp_path, f_top=1.2e9)
    assert len(captured) == len(bands)
    runs = sorted(captured, key=lambda steps: bands.index(steps[0].band))
    for band, steps in zip(bands, runs):
        assert [(step.vctrl, step.band) for step in steps if step.timed] == [(v, band) for v in points]
        assert [step.band for step in steps if not step.timed] == [band]
    expected = [[400e6 * (1 + 0.2 * band) * (1 + 0.4 * v) for v in points] for band in bands]
    assert freq == pytest.approx(np.array(expected), rel=1e-3)
    assert power == pytest.approx(np.full((3, 5), VDD * 1e-3))


def test_band_measurements_name_the_unsettled_band(monkeypatch, tmp_path):
    # a window of band 3 whose frequency jumps halfway through
    def run_steps(corner, steps, workdir, name, settle=None):
        edges, windows = oscillator.schedule(steps, settle=settle)
        starts, rates = [], []
        for step, edge, following in zip(steps, edges, edges[1:]):
            if step.band == 3 and step.vctrl == 0.9 and step.timed:
                middle = windows[-1][0] + 0.5 * (windows[-1][1] - windows[-1][0])
                starts += [(edge, middle), (middle, following)]
                rates += [800e6, 830e6]
            else:
                starts.append((edge, following))
                rates.append(800e6)
        t, v = stepped_square(rates, starts)
        return {"time": t, "v(clk_out)": v, "i(vsense)": np.ones_like(t)}, windows

    monkeypatch.setattr(oscillator, "run_steps", run_steps)
    with pytest.raises(spice.SimulationError, match="range 1 band 3 at tt: window 2: .*not settled"):
        oscillator.band_curves(fake_corner(tmp_path), 1, [2, 3], [0.5, 0.7, 0.9], tmp_path, f_top=1e9)


def test_band_curves_refuses_a_falling_grid(tmp_path):
    with pytest.raises(ValueError, match="rise"):
        oscillator.band_curves(fake_corner(tmp_path), 0, [7], [0.9, 0.7], tmp_path, f_top=1e9)
    with pytest.raises(ValueError, match="no band"):
        oscillator.band_curves(fake_corner(tmp_path), 0, [], [0.7, 0.9], tmp_path, f_top=1e9)
