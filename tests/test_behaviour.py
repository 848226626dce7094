import numpy as np
import pytest

from bolster_ring import behaviour

VCTRL = np.round(np.arange(0.5, 1.3001, 0.1), 3)
FREQ = 600e6 + 400e6 * (VCTRL - 0.5)


def test_lock_voltage_of_a_straight_curve():
    assert behaviour.lock_voltage(VCTRL, FREQ, 800e6) == pytest.approx(1.0, abs=1e-6)
    assert behaviour.lock_voltage(VCTRL, FREQ, 880e6) == pytest.approx(1.2, abs=1e-6)
    assert behaviour.lock_voltage(VCTRL, 2 * FREQ, 1760e6) == pytest.approx(1.2, abs=1e-6)


def test_lock_voltage_follows_curvature():
    curved = 500e6 + 300e6 * VCTRL ** 2
    v = behaviour.lock_voltage(VCTRL, curved, 800e6)
    assert v == pytest.approx(1.0, abs=1e-4)


def test_lock_voltage_outside_the_curve_fails():
    with pytest.raises(ValueError, match="outside"):
        behaviour.lock_voltage(VCTRL, FREQ, 1200e6)


@pytest.mark.parametrize("freq", [None, FREQ[:-1], FREQ[::-1], np.where(VCTRL > 1, np.nan, FREQ)])
def test_garbled_curve_fails(freq):
    with pytest.raises(ValueError):
        behaviour.lock_voltage(VCTRL, freq, 800e6)


def test_count_rate_table_is_zero_at_lock():
    grid, rates = behaviour.count_rate_table(VCTRL, FREQ, 16, 50e6, points=9)
    assert grid == pytest.approx(VCTRL)
    assert rates[5] == pytest.approx(0.0, abs=1e-12)
    assert rates[0] == pytest.approx(600 / 800 - 1)
    assert behaviour.source_table(grid[:2], rates[:2]) == "0.5, -0.25, 0.6, -0.2"


def lagged_edges(tau, f_old=900e6, f_new=940e6, t_step=30e-9, t_stop=60e-9):
    # phase of a frequency that steps at t_step and follows with a first-order lag
    t = np.linspace(0, t_stop, 600001)
    later = np.clip(t - t_step, 0, None)
    phase = f_old * t + (f_new - f_old) * (later - tau * (1 - np.exp(-later / tau)))
    cycles = np.arange(1, int(phase[-1]))
    return np.interp(cycles, phase, t)


@pytest.mark.parametrize("tau", [1e-9, 2e-9])
def test_control_lag_of_a_first_order_step(tau):
    edges = lagged_edges(tau)
    lag, lags = behaviour.control_lag(edges, [(10e-9, 28e-9), (45e-9, 59e-9)], [5e-9, 30e-9])
    assert lags.size == 1
    assert lag == pytest.approx(tau, rel=0.02)


def test_control_lag_sign_of_a_falling_step():
    edges = lagged_edges(2e-9, f_old=940e6, f_new=900e6)
    lag, _ = behaviour.control_lag(edges, [(10e-9, 28e-9), (45e-9, 59e-9)], [5e-9, 30e-9])
    assert lag == pytest.approx(2e-9, rel=0.02)


def test_control_lag_needs_a_step():
    edges = lagged_edges(2e-9, f_new=900e6)
    with pytest.raises(ValueError, match="no step"):
        behaviour.control_lag(edges, [(10e-9, 28e-9), (45e-9, 59e-9)], [5e-9, 30e-9])
    with pytest.raises(ValueError, match="outside the gap"):
        behaviour.control_lag(lagged_edges(2e-9), [(10e-9, 28e-9), (45e-9, 59e-9)], [5e-9, 50e-9])
    with pytest.raises(ValueError):
        behaviour.control_lag(lagged_edges(2e-9), [(10e-9, 28e-9)], [5e-9])


def test_divider_delay_against_the_preceding_edge():
    clock = np.arange(100) * 1e-9
    fb = clock[[19, 39, 59]] + 0.3e-9
    assert behaviour.divider_delay(clock, fb) == pytest.approx(0.3e-9)
    assert behaviour.divider_delay(clock, clock[[19, 39]] + 0.7e-9) == pytest.approx(0.7e-9)
    with pytest.raises(ValueError):
        behaviour.divider_delay(clock, [200e-9])
    with pytest.raises(ValueError):
        behaviour.divider_delay(clock, None)


def test_release_latency():
    assert behaviour.release_latency(0.4e-9, 20, 50e6) == pytest.approx(0.02 - 0.025)
    assert behaviour.release_latency(0.4e-9, 20, 50e6, ring_phase=0.0) == pytest.approx(0.02)
    with pytest.raises(ValueError):
        behaviour.release_latency(-1e-9, 20, 50e6)
    with pytest.raises(ValueError):
        behaviour.release_latency(0.4e-9, 20, 50e6, ring_phase=1.0)
