import math

import numpy as np
import pytest
from scipy.integrate import quad, solve_ivp
from scipy.linalg import expm

from bolster_ring.model import filter as loop_filter

R2, C2, C3 = 8.3e3, 41e-12, 1.0e-12
T = 20e-9
TAU = R2 * C2 * C3 / (C2 + C3)


def test_matrices():
    network = loop_filter.loop_filter(R2, C2, C3)
    assert network.a[0, 0] == pytest.approx(-1 / (R2 * C2))
    assert network.a[0, 1] == pytest.approx(1 / (R2 * C2))
    assert network.a[1, 0] == pytest.approx(1 / (R2 * C3))
    assert network.a[1, 1] == pytest.approx(-1 / (R2 * C3))
    assert network.b.tolist() == [0.0, 1 / C3]
    assert network.c.tolist() == [0.0, 1.0]
    assert network.d == 0.0


def test_current_step_by_hand():
    # 10 uA for 20 ns: 0.2 pC shared by 42 pF, and C3 above C2 by I R2 C2/(C2+C3) (1 - e^{-t/tau})
    v2, v3 = loop_filter.current_step(R2, C2, C3, 10e-6, T)
    common = 10e-6 * T / (C2 + C3)
    difference = 10e-6 * R2 * C2 / (C2 + C3) * (1 - math.exp(-T / TAU))
    assert v3 - v2 == pytest.approx(difference, rel=1e-12)
    assert C2 * v2 + C3 * v3 == pytest.approx(10e-6 * T, rel=1e-12)
    assert common == pytest.approx(4.7619e-3, rel=1e-4)
    assert difference == pytest.approx(7.416e-2, rel=1e-3)


def test_current_step_against_integration():
    network = loop_filter.loop_filter(R2, C2, C3)
    times = np.linspace(0, 5 * T, 11)
    solution = solve_ivp(lambda t, x: network.a @ x + network.b * 25e-6, (0, times[-1]), [0.0, 0.0],
                         t_eval=times, rtol=1e-10, atol=1e-14, method="Radau")
    v2, v3 = loop_filter.current_step(R2, C2, C3, 25e-6, times)
    np.testing.assert_allclose(solution.y[0], v2, atol=1e-9)
    np.testing.assert_allclose(solution.y[1], v3, atol=1e-9)


def test_transition_holds_the_step():
    network = loop_filter.loop_filter(R2, C2, C3)
    phi, gamma = loop_filter.transition(network.a, network.b, T)
    np.testing.assert_allclose(gamma * 10e-6, loop_filter.current_step(R2, C2, C3, 10e-6, T), rtol=1e-10)

    # equal voltages stay, a difference decays with tau
    np.testing.assert_allclose(phi @ [0.9, 0.9], [0.9, 0.9], rtol=1e-12)
    difference = phi @ [0.0, 1.0]
    assert difference[1] - difference[0] == pytest.approx(math.exp(-T / TAU), rel=1e-9)


def test_phase_row_by_hand():
    network = loop_filter.loop_filter(R2, C2, C3)
    kvco = 18.5e6
    q = loop_filter.phase_row(network.a, network.c, kvco, T)

    # common mode: Kv T per volt; C3 alone: v3 relaxes to C3/(C2+C3) of its step with tau
    assert q @ [1.0, 1.0] == pytest.approx(kvco * T, rel=1e-10)
    total = C2 + C3
    by_hand = kvco * (C3 / total * T + C2 / total * TAU * (1 - math.exp(-T / TAU)))
    assert q @ [0.0, 1.0] == pytest.approx(by_hand, rel=1e-10)


def test_integrals():
    network = loop_filter.loop_filter(R2, C2, C3)
    phi, first, second = loop_filter.integrals(network.a, T)
    np.testing.assert_allclose(phi, expm(network.a * T), rtol=1e-10)
    for i in range(2):
        for j in range(2):
            value = quad(lambda s: expm(network.a * s)[i, j], 0, T, epsabs=1e-22)[0]
            assert first[i, j] == pytest.approx(value, rel=1e-8, abs=1e-20)
            value = quad(lambda s: (T - s) * expm(network.a * s)[i, j], 0, T, epsabs=1e-30)[0]
            assert second[i, j] == pytest.approx(value, rel=1e-8, abs=1e-28)


@pytest.mark.parametrize("amplifier", [False, True])
def test_modes_follow_the_matrix_exponential(amplifier):
    network = loop_filter.loop_filter(R2, C2, C3)
    m = network.a - 1e-3 * np.outer(network.b, network.c) if amplifier else network.a
    drive = network.b * 40e-6
    modes = loop_filter.Modes(m, network.c)
    path = modes.trajectory([0.3, 0.8], drive.tolist())
    for t in (0.0, 1e-9, 7e-9, 30e-9):
        block = np.zeros((3, 3))
        block[:2, :2], block[:2, 2] = m, drive
        expected = expm(block * t)[:2] @ [0.3, 0.8, 1.0]
        np.testing.assert_allclose(path.state(t), expected, rtol=1e-9, atol=1e-12)
        assert path.voltage(t) == pytest.approx(expected[1], rel=1e-9)
    area = quad(path.voltage, 0, 30e-9, epsabs=1e-20)[0]
    assert path.area(30e-9) == pytest.approx(area, rel=1e-9)


def test_extremum():
    network = loop_filter.loop_filter(R2, C2, C3)
    modes = loop_filter.Modes(network.a, network.c)

    # C3 above C2 and a pull-down: vctrl falls throughout
    falling = modes.trajectory([0.9, 1.0], (network.b * -10e-6).tolist())
    assert falling.extremum() is None

    # C3 below C2 with a pull-down: vctrl first rises towards C2, then the pull-down wins
    turning = modes.trajectory([0.9, 0.8], (network.b * -1e-6).tolist())
    t = turning.extremum()
    assert t is not None and t > 0
    step = 1e-12
    assert turning.voltage(t) >= turning.voltage(t - step)
    assert turning.voltage(t) >= turning.voltage(t + step)


@pytest.mark.parametrize("values", [(0.0, C2, C3), (R2, -C2, C3), (R2, C2, math.nan), (R2, C2, math.inf)])
def test_bad_values(values):
    with pytest.raises(ValueError):
        loop_filter.loop_filter(*values)


# ring lag

def lagged_reference(m, drive, x0, lag, t):
    # the network with the lag as a third state, v_ring' = (vctrl - v_ring) / lag, and the drive as a fourth
    block = np.zeros((4, 4))
    block[:2, :2], block[:2, 3] = m, drive
    block[2, 1], block[2, 2] = 1 / lag, -1 / lag
    return (expm(block * t) @ [*x0, 1.0])[2]


@pytest.mark.parametrize("amplifier", [False, True])
@pytest.mark.parametrize("lag", [0.5e-9, 1.89e-9, 20e-9])
def test_lag_follows_the_extra_state(amplifier, lag):
    network = loop_filter.loop_filter(R2, C2, C3)
    m = network.a - 1e-3 * np.outer(network.b, network.c) if amplifier else network.a
    drive = network.b * 40e-6
    path = loop_filter.Modes(m, network.c).trajectory([0.3, 0.8], drive.tolist())
    ring = loop_filter.Lagged(path, 0.5, lag)
    for t in (0.0, 0.3e-9, 2e-9, 9e-9, 30e-9):
        assert ring.voltage(t) == pytest.approx(lagged_reference(m, drive, [0.3, 0.8, 0.5], lag, t), rel=1e-9)
    area = quad(ring.voltage, 0, 30e-9, epsabs=1e-20, limit=200)[0]
    assert ring.area(30e-9) == pytest.approx(area, rel=1e-9)


def test_lag_on_a_filter_mode_stays_finite():
    network = loop_filter.loop_filter(R2, C2, C3)
    path = loop_filter.Modes(network.a, network.c).trajectory([0.3, 0.8], [0.0, 0.0])
    ring = loop_filter.Lagged(path, 0.5, TAU)
    for t in (1e-9, 10e-9):
        assert ring.voltage(t) == pytest.approx(lagged_reference(network.a, [0.0, 0.0], [0.3, 0.8, 0.5],
                                                                 TAU, t), rel=1e-6)


def test_lag_of_a_held_step():
    # vctrl held at 1 V, the ring's voltage from 0.5 V: 1 - 1/e of the way after one lag
    network = loop_filter.loop_filter(R2, C2, C3)
    path = loop_filter.Modes(network.a, network.c).trajectory([1.0, 1.0], [0.0, 0.0])
    ring = loop_filter.Lagged(path, 0.5, 2e-9)
    assert ring.voltage(2e-9) == pytest.approx(0.5 + 0.5 * (1 - math.exp(-1)), rel=1e-12)
    assert ring.area(2e-9) == pytest.approx(2e-9 - 0.5 * 2e-9 * (1 - math.exp(-1)), rel=1e-12)
    assert ring.extrema(20e-9) == []


def test_lag_extrema():
    # vctrl overshoots and returns, so the ring's voltage turns once, later than vctrl does
    network = loop_filter.loop_filter(R2, C2, C3)
    path = loop_filter.Modes(network.a, network.c).trajectory([0.9, 0.8], (network.b * -10e-6).tolist())
    ring = loop_filter.Lagged(path, 0.8, 2e-9)
    turns = ring.extrema(40e-9)
    assert len(turns) == 1 and turns[0] > path.extremum()
    step = 1e-12
    assert ring.voltage(turns[0]) >= max(ring.voltage(turns[0] - step), ring.voltage(turns[0] + step))

    # started above vctrl, the ring's voltage falls first and then follows vctrl up and down
    ring = loop_filter.Lagged(path, 0.95, 2e-9)
    turns = ring.extrema(40e-9)
    assert len(turns) == 2 and turns[0] < turns[1]
    assert ring.voltage(turns[0]) < ring.voltage(0.0) and ring.voltage(turns[1]) > ring.voltage(turns[0])


def test_zeros_of_exponential_sums():
    # (e^{-t/a} - 0.5)(e^{-t/b} - 0.25) has zeros at a ln 2 and b ln 4
    a, b = 3e-9, 5e-9
    terms = [(-1 / a - 1 / b, 1.0), (-1 / a, -0.25), (-1 / b, -0.5), (0.0, 0.125)]
    zeros = loop_filter._zeros(terms, 20e-9)
    assert zeros == pytest.approx([a * math.log(2), b * math.log(4)], rel=1e-9)
    assert loop_filter._zeros(terms, 5e-9) == pytest.approx([a * math.log(2)], rel=1e-9)
    assert loop_filter._zeros([(-1e8, 1.0), (0.0, 1.0)], 20e-9) == []
