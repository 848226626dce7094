import math

import numpy as np
import pytest

from bolster_ring import measure


def irregular_time(stop, points, seed=7):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, points)
    return np.concatenate(([0.0], np.cumsum(steps))) * stop / steps.sum()


# frequency and duty

def test_sine_frequency():
    t = irregular_time(200e-9, 20000)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * 47e6 * t + 0.3)
    assert measure.frequency(t, v, 0.9, skip=1) == pytest.approx(47e6, rel=1e-4)
    assert measure.duty_cycle(t, v, 0.9) == pytest.approx(50.0, abs=0.05)


def test_square_duty_and_frequency():
    t = irregular_time(400e-9, 40000)
    phase = (t * 25e6 + 0.1) % 1.0
    v = np.where(phase < 0.3, 1.8, 0.0)
    assert measure.frequency(t, v, 0.9) == pytest.approx(25e6, rel=1e-3)
    assert measure.duty_cycle(t, v, 0.9) == pytest.approx(30.0, abs=0.1)
    assert measure.duty_cycle(t, 1.8 - v, 0.9) == pytest.approx(70.0, abs=0.1)


def test_crossing_interpolation_and_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 2.0, 2.0, 0.0, 1.0])
    assert measure.crossings(t, v, 0.5) == pytest.approx([0.25, 3.5])
    assert measure.crossings(t, v, 0.5, rising=False) == pytest.approx([2.75])


def test_skip_drops_start():
    t = irregular_time(100e-9, 10000)
    v = np.sin(2 * np.pi * 100e6 * t * (1 + (t < 20e-9)))
    assert measure.frequency(t, v, 0.0, skip=5) == pytest.approx(100e6, rel=1e-3)
    assert measure.frequency(t, v, 0.0) > 110e6


# phase errors

def test_phase_errors_constant_of_both_signs():
    ref = np.arange(10) * 20e-9 + 1e-9
    for offset in (130e-12, -2e-9):
        times, errors = measure.phase_errors(ref, ref + offset, 20e-9)
        assert times == pytest.approx(ref)
        assert errors == pytest.approx(np.full(10, offset), abs=1e-18)


def test_phase_errors_picks_nearest_edge():
    ref = np.array([10e-9, 30e-9, 50e-9])
    fb = np.array([9e-9, 12e-9, 29.5e-9, 32e-9, 52e-9, 60e-9])
    _, errors = measure.phase_errors(ref, fb, 20e-9)
    assert errors == pytest.approx([-1e-9, -0.5e-9, 2e-9])


def test_phase_errors_drops_unpaired_and_needs_two():
    ref = np.array([0.0, 20e-9, 40e-9])
    times, errors = measure.phase_errors(ref, np.array([1e-9, 43e-9]), 20e-9)
    assert times == pytest.approx([0.0, 40e-9])
    assert errors == pytest.approx([1e-9, 3e-9])
    with pytest.raises(ValueError):
        measure.phase_errors(ref, np.array([1e-9, 51e-9]), 20e-9)


# lock time

def decaying(count=200, period=20e-9, start=2e-9, settled=-15e-12, tau=10):
    times = np.arange(count) * period
    errors = settled + start * np.exp(-np.arange(count) / tau) * np.cos(np.arange(count) / 3)
    return times, errors


def test_lock_time_known():
    # the envelope times |cos(k/3)| last exceeds 50 ps at k = 31
    times, errors = decaying()
    assert measure.lock_time(times, errors) == pytest.approx(32 * 20e-9)
    assert measure.static_phase(errors) == pytest.approx(-15e-12, abs=1e-15)


def test_lock_time_step_sequence():
    times = np.arange(40) * 20e-9
    errors = np.concatenate((np.full(12, 400e-12), np.full(28, 10e-12)))
    assert measure.lock_time(times, errors) == pytest.approx(12 * 20e-9)
    assert measure.lock_time(times, errors, band=500e-12) == pytest.approx(0.0)


def test_lock_time_never_settles():
    times = np.arange(100) * 20e-9
    errors = 300e-12 * np.cos(np.arange(100) * 2.0)
    with pytest.raises(ValueError, match="not settled"):
        measure.lock_time(times, errors)


def test_lock_time_ramp_is_not_settled():
    times = np.arange(100) * 20e-9
    with pytest.raises(ValueError):
        measure.lock_time(times, np.arange(100) * 20e-12)


def tail_of_c2(count=60, settled=-108e-12, start=4.1e-9, tau=12.0):
    # a slow exponential tail, about 3 ps a cycle after 55 cycles, as C2 still charges
    k = np.arange(count)
    return k * 20e-9, settled - start * np.exp(-k / tau)


def test_decaying_ramp_is_refused():
    times, errors = tail_of_c2()
    assert np.ptp(errors[-10:]) < 50e-12
    assert measure.tail_drift(errors) == pytest.approx(3.5e-11, rel=0.15)
    with pytest.raises(ValueError, match="drift"):
        measure.lock_time(times, errors)


def test_slow_tail_within_a_fifth_is_accepted():
    times, errors = tail_of_c2(count=120)
    assert abs(measure.tail_drift(errors)) < 1e-11
    measure.lock_time(times, errors)


def test_tail_drift_sign_and_size():
    rising = np.arange(10) * 1e-12
    assert measure.tail_drift(rising) == pytest.approx(10e-12)
    assert measure.tail_drift(-rising) == pytest.approx(-10e-12)
    assert measure.tail_drift(np.concatenate((np.full(5, 9e-9), np.full(10, 3e-12)))) == pytest.approx(0.0)
    with pytest.raises(ValueError):
        measure.tail_drift(np.zeros(3))
    with pytest.raises(ValueError):
        measure.tail_drift(np.array([0.0] * 9 + [math.nan]))


# held cycles

def test_held_cycles_with_missing_edge():
    n = 20
    ref = np.arange(11) * 20e-9
    out = np.concatenate([r + 0.3e-9 + np.arange(n) * 1e-9 for r in ref])
    errors = np.zeros(ref.size)
    assert measure.held_cycles(ref, errors, out, n, 0.0) == 10

    missing = np.delete(out, 3 * n + 7)
    assert measure.held_cycles(ref, errors, missing, n, 0.0) == 9

    errors[5] = 80e-12
    assert measure.held_cycles(ref, errors, missing, n, 0.0) == 8
    assert measure.held_cycles(ref, errors, missing, n, 0.0, band=100e-12) == 9


# spur

def modulated_edges(peak, n=20, period=1e-9, cycles=20, phase=0.4):
    index = np.arange(n * cycles + 5)
    return 3e-9 + index * period + peak * np.sin(2 * np.pi * index / n + phase)


def test_spur_known_modulation():
    expected = 20 * math.log10(np.pi * 5.7e-12 / 1e-9)
    assert expected == pytest.approx(-34.9, abs=0.1)
    assert measure.spur_dbc(modulated_edges(5.7e-12), 20) == pytest.approx(expected, abs=0.5)
    assert measure.spur_dbc(modulated_edges(5.7e-12, cycles=3), 20) == pytest.approx(expected, abs=0.5)
    assert measure.spur_dbc(modulated_edges(2.85e-12), 20) == pytest.approx(expected - 6.02, abs=0.5)


def test_spur_ignores_harmonics_and_uniform_edges():
    index = np.arange(200)
    second = index * 1e-9 + 5e-12 * np.sin(4 * np.pi * index / 20)
    assert measure.spur_dbc(second, 20) < -100
    assert measure.spur_dbc(index * 1e-9, 20) < -100


def test_spur_needs_three_cycles():
    with pytest.raises(ValueError):
        measure.spur_dbc(np.arange(59) * 1e-9, 20)


# garbled input

@pytest.mark.parametrize("t, v", [
    (None, np.zeros(5)),
    (np.array([]), np.array([])),
    (np.arange(5.0), np.array([0, 1, np.nan, 1, 0])),
    (np.arange(5.0)[::-1], np.array([0, 1, 0, 1, 0])),
    (np.arange(5.0), np.array([0, 1, 0, 1])),
    (np.array([0.0, 1.0, 1.0, 2.0, 3.0]), np.array([0, 1, 0, 1, 0])),
    (np.arange(5.0), ["0", "x", "0", "1", "0"]),
])
def test_waveform_inputs_rejected(t, v):
    for function in (measure.crossings, measure.frequency, measure.duty_cycle):
        with pytest.raises(ValueError):
            function(t, v, 0.5)


def test_flat_waveform_has_no_frequency():
    t = np.arange(100) * 1e-9
    with pytest.raises(ValueError):
        measure.frequency(t, np.ones(100), 0.5)
    with pytest.raises(ValueError):
        measure.duty_cycle(t, np.ones(100), 0.5)


def test_edge_inputs_rejected():
    good = np.arange(10) * 20e-9
    errors = np.zeros(10)
    bad_lists = [None, [], good[::-1], np.where(good > 1e-7, np.inf, good)]
    for bad in bad_lists:
        with pytest.raises(ValueError):
            measure.phase_errors(bad, good, 20e-9)
        with pytest.raises(ValueError):
            measure.phase_errors(good, bad, 20e-9)
        with pytest.raises(ValueError):
            measure.lock_time(bad, errors)
        with pytest.raises(ValueError):
            measure.spur_dbc(bad, 2)
    with pytest.raises(ValueError):
        measure.phase_errors(good, good, 0.0)
    with pytest.raises(ValueError):
        measure.lock_time(good, errors[:-1])
    with pytest.raises(ValueError):
        measure.lock_time(good, np.where(good > 1e-7, np.nan, 0.0))
    with pytest.raises(ValueError):
        measure.held_cycles(good, errors[:-1], good, 1, 0.0)
    with pytest.raises(ValueError):
        measure.held_cycles(good, errors, good, 1, math.nan)
    with pytest.raises(ValueError):
        measure.static_phase([], tail=1)
    with pytest.raises(ValueError):
        measure.static_phase(np.zeros(5), tail=10)


# model against transistors

def test_step_error_known():
    times = np.arange(30) * 20e-9
    errors = 2e-9 * np.exp(-np.arange(30) / 5)
    model = errors.copy()
    model[7] += 0.3e-9
    model[12] -= 0.1e-9
    assert measure.step_error(times, errors, times, model, 20e-9) == pytest.approx(0.15)
    assert measure.step_error(times, model, times, errors, 20e-9) == pytest.approx(0.3e-9 / 2e-9)


def test_step_error_aligns_by_reference_edge():
    times = 1e-9 + np.arange(30) * 20e-9
    errors = -1e-9 * np.exp(-np.arange(30) / 5)
    # the model's track starts earlier and is shifted by 0.2 ns in time, not in cycle
    model_times = np.concatenate(([times[0] - 20e-9], times + 0.2e-9))
    model_errors = np.concatenate(([5e-9], errors + 0.05e-9))
    assert measure.step_error(times, errors, model_times, model_errors, 20e-9) == pytest.approx(0.05)


def test_step_error_refuses_bad_tracks():
    times = np.arange(30) * 20e-9
    errors = np.linspace(1e-9, 0, 30)
    with pytest.raises(ValueError):
        measure.step_error(times, errors, times[10:], errors[10:], 20e-9)
    with pytest.raises(ValueError):
        measure.step_error(times, errors, times + 8e-9, errors, 20e-9)
    with pytest.raises(ValueError):
        measure.step_error(times, errors[:-1], times, errors, 20e-9)
    with pytest.raises(ValueError):
        measure.step_error(times, np.zeros(30), times, errors, 20e-9)
    with pytest.raises(ValueError):
        measure.step_error(times, errors, times, np.full(30, math.nan), 20e-9)


def test_cycle_counts_of_a_locked_loop():
    # fb on either side of its reference edge, output edges 0.36 ns before each fb edge
    ref = np.arange(6) * 20e-9 + 0.1e-9
    fb = ref + np.array([2, -2, 3, -1, 2, -3]) * 1e-12
    out = np.arange(120) * 1e-9 + 0.1e-9 - 0.36e-9
    out_counts, fb_counts = measure.cycle_counts(ref, out, fb)
    assert list(out_counts) == [20] * 5
    assert list(fb_counts) == [1] * 6


def test_cycle_counts_see_a_missing_edge():
    ref = np.arange(6) * 20e-9 + 0.1e-9
    out = np.delete(np.arange(120) * 1e-9 - 0.26e-9, 45)
    fb = ref[[0, 1, 3, 4, 5]] + 5e-12
    out_counts, fb_counts = measure.cycle_counts(ref, out, fb)
    assert list(out_counts) == [20, 39, 20, 20]
    assert list(fb_counts) == [1, 1, 0, 1, 1, 1]
    with pytest.raises(ValueError):
        measure.cycle_counts(ref[:1], out, fb)
    with pytest.raises(ValueError):
        measure.cycle_counts(ref, None, fb)
    with pytest.raises(ValueError):
        measure.cycle_counts(ref, out, fb[:1])


@pytest.mark.parametrize("first", [100e-12, -100e-12])
def test_correction_towards_lock(first):
    assert measure.correction_sign([first, 0.6 * first, 0.3 * first, 0.1 * first], 0.0) == 1
    assert measure.correction_sign([first, 1.4 * first, 1.8 * first, 2.0 * first], 0.0) == -1


def test_correction_over_the_first_pulses():
    # a drift that outweighs the first pulse alone
    assert measure.correction_sign([49e-12, 54e-12, 48e-12, 38e-12], -26e-12) == 1
    assert measure.correction_sign([49e-12, 54e-12, 48e-12, 38e-12], -26e-12, pulses=1) == -1


def test_correction_is_taken_against_the_settled_value():
    assert measure.correction_sign([100e-12, 90e-12], 40e-12, pulses=1) == 1
    assert measure.correction_sign([100e-12, 90e-12], 150e-12, pulses=1) == -1


def test_correction_without_a_first_error_fails():
    with pytest.raises(ValueError, match="no sign"):
        measure.correction_sign([5e-12, 2e-12, 1e-12, 0.0], 0.0)
    with pytest.raises(ValueError):
        measure.correction_sign([100e-12, 90e-12, 95e-12, 100e-12], 0.0)
    with pytest.raises(ValueError):
        measure.correction_sign([100e-12, 50e-12, 20e-12], 0.0)
    with pytest.raises(ValueError):
        measure.correction_sign([100e-12, 50e-12, 20e-12, 10e-12], None)
