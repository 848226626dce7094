import math

import numpy as np
import pytest

from bolster_ring.model import discrete, linear, loopgain
from bolster_ring.model import filter as loop_filter

R2, C2, C3 = 8.3e3, 41e-12, 1.0e-12
FREF = 50e6
T = 1 / FREF
KVCO_OVER_N = 18.5e6
NETWORK = loop_filter.loop_filter(R2, C2, C3)


def loop(i_up, i_dn=None, **changes):
    return discrete.sampled_loop(NETWORK, T, KVCO_OVER_N, i_up, i_up if i_dn is None else i_dn, **changes)


@pytest.mark.parametrize("fc_target", [2.25e6, 3e6, 3.75e6])
def test_textbook_case_against_continuous_time(fc_target):
    ip = loopgain.pump_current(fc_target, KVCO_OVER_N, R2, C2, C3)
    fc_continuous, margin_continuous = loopgain.unity_gain(ip, KVCO_OVER_N, R2, C2, C3)
    fc, margin = linear.crossover(loop(ip))
    assert fc == pytest.approx(fc_continuous, rel=0.05)

    # sampling costs phase, but no more than the 180 fc/fref rule
    loss = margin_continuous - margin
    assert 0 < loss <= loopgain.sampled_phase_loss(fc_continuous, FREF)


def test_design_point():
    fc, margin = linear.crossover(loop(126e-6))
    assert fc == pytest.approx(3.07e6, rel=0.01)
    assert margin == pytest.approx(68.5, abs=0.5)


def test_gain_follows_the_named_current():
    model = loop(150e-6, 100e-6)
    assert linear.crossover(model, "up")[0] > linear.crossover(model, "dn")[0]
    model = loop(100e-6, 150e-6)
    assert linear.crossover(model, "up")[0] < linear.crossover(model, "dn")[0]


@pytest.mark.parametrize("currents", [(130e-6, 120e-6), (120e-6, 130e-6)])
def test_gain_takes_the_current_that_flows_at_rest(currents):
    model = loop(*currents, t_reset=150e-12)
    at_rest = "up" if model.tau_static > 0 else "dn"
    assert at_rest == ("dn" if currents[0] > currents[1] else "up")
    assert linear.open_loop_gain(model, 1e6) == linear.open_loop_gain(model, 1e6, at_rest)


def test_closed_loop_poles_are_the_recursion():
    # zeros of 1 + L(z) against the eigenvalues of one cycle of the linear model
    model = loop(126e-6)
    ip = model.i_dn
    recursion = np.zeros((3, 3))
    recursion[:2, :2] = model.phi - T * ip * np.outer(model.b, model.q)
    recursion[:2, 2] = ip * model.b
    recursion[2, :2] = -T * model.q
    recursion[2, 2] = 1.0
    for pole in np.linalg.eigvals(recursion):
        gain = linear.gain_at(model, pole, "dn")[0]
        assert abs(1 + gain) < 1e-6 * abs(gain)


@pytest.mark.parametrize("current", ["up", "dn"])
def test_closed_loop_poles_with_feedthrough(current):
    # R2 and C2 alone, so D = R2 and the pulse moves the frequency while it lasts
    network = loop_filter.StateSpace(np.zeros((1, 1)), np.array([1 / C2]), np.array([1.0]), R2)
    model = discrete.sampled_loop(network, T, KVCO_OVER_N, 150e-6, 100e-6)
    ip = model.i_up if current == "up" else model.i_dn
    direct = KVCO_OVER_N * R2 * ip * T
    phi, b, q = model.phi[0, 0], model.b[0], model.q[0]
    if current == "up":
        recursion = np.array([[phi - b * ip * T * q / (1 + direct), b * ip / (1 + direct)],
                              [-T * q / (1 + direct), 1 / (1 + direct)]])
    else:
        recursion = np.array([[phi - b * ip * T * q, b * ip * (1 - direct)], [-T * q, 1 - direct]])
    for pole in np.linalg.eigvals(recursion):
        gain = linear.gain_at(model, pole, current)[0]
        assert abs(1 + gain) < 1e-9 * max(1.0, abs(gain))


def test_transfer_functions_at_low_and_high_offset():
    model = loop(126e-6)
    n, f_out = 20, 20 * FREF
    assert abs(linear.reference_to_output(model, 1e3, n)) == pytest.approx(n, rel=1e-3)
    assert abs(linear.ring_to_output(model, 1e3)) < 1e-5
    assert abs(linear.ring_to_output(model, 20e6)) == pytest.approx(1, abs=0.3)
    assert abs(linear.reference_to_output(model, 20e6, n)) < 0.5 * n

    # a slow current is cancelled by the pump: 2 pi N/Ip radians per ampere
    assert abs(linear.pump_to_output(model, 1e3, f_out)) == pytest.approx(2 * math.pi * n / 126e-6, rel=1e-3)


def test_transfer_functions_against_continuous_time_below_the_bandwidth():
    model = loop(126e-6)
    n, f_out = 20, 20 * FREF
    f = np.array([30e3, 100e3, 300e3])
    s = 2j * np.pi * f
    gain = loopgain.open_loop_gain(f, 126e-6, KVCO_OVER_N, R2, C2, C3)
    impedance = loopgain.filter_impedance(f, R2, C2, C3)
    np.testing.assert_allclose(linear.reference_to_output(model, f, n), n * gain / (1 + gain), rtol=0.02)
    np.testing.assert_allclose(linear.ring_to_output(model, f), 1 / (1 + gain), rtol=0.02)
    pump = 2 * np.pi * n * KVCO_OVER_N * impedance / s / (1 + gain)
    np.testing.assert_allclose(np.abs(linear.pump_to_output(model, f, f_out)), np.abs(pump), rtol=0.02)

    # R2 noise reaches vctrl through C3 in series with R2 and C2, with the pump as an open circuit
    resistor = loop_filter.resistor_noise_input(R2, C2, C3)
    through = C2 / (C2 + C3) / (1 + s * R2 * C2 * C3 / (C2 + C3))
    expected = 2 * np.pi * n * KVCO_OVER_N * through / s / (1 + gain)
    np.testing.assert_allclose(np.abs(linear.resistor_to_output(model, f, f_out, resistor)), np.abs(expected),
                               rtol=0.03)


def test_no_crossing_fails():
    with pytest.raises(ValueError):
        linear.crossover(loop(1.0))
    with pytest.raises(ValueError):
        linear.open_loop_gain(loop(100e-6), 1e6, "both")


def test_zero_lag_keeps_the_figures():
    # recorded on the sampled loop before it had a lag state
    model = discrete.sampled_loop(NETWORK, 20e-9, KVCO_OVER_N, 126e-6, 120e-6, 150e-12, -1e-9, lag=0.0)
    assert linear.crossover(model, "up") == (3068918.037728303, 68.50421773727655)
    assert linear.crossover(model, "dn") == (2926294.1017783005, 68.68795482763429)
    f = np.array([1e5, 3e6])
    assert list(linear.pump_to_output(model, f, 1e9)) == [-1054187.0544840686 + 8098.074999907072j,
                                                          -396374.5350282283 + 801016.274772905j]
    resistor = loop_filter.resistor_noise_input(R2, C2, C3)
    assert list(linear.resistor_to_output(model, f, 1e9, resistor)) == [5.75226514058301 + 25.92707525200586j,
                                                                        61.308161443763865 - 86.97038946432589j]
    assert list(linear.reference_to_output(model, f, 20)) == [20.14392018727889 - 0.030217326328551387j,
                                                              9.598392868603055 - 14.65258062431857j]
    errors = discrete.response(model, np.zeros(2), 200e-12, 12)[0]
    assert errors[2] == 1.2554781645693886e-10 and errors[12] == -3.074447253244908e-11


@pytest.mark.parametrize("lag", [20e-9, 40e-9])
def test_lag_costs_its_own_phase_far_below_the_reference(lag):
    # at 300 kHz against 50 MHz the sampling costs about 1 degree, so the lag alone takes atan(2 pi fc lag)
    ip = loopgain.pump_current(0.3e6, KVCO_OVER_N, R2, C2, C3)
    fc0, margin0 = linear.crossover(loop(ip))
    fc, margin = linear.crossover(loop(ip, lag=lag))
    expected = math.degrees(math.atan(2 * math.pi * fc * lag))
    assert fc == pytest.approx(fc0, rel=0.01)
    assert margin0 - margin == pytest.approx(expected, rel=0.05)


def test_lag_holds_back_the_feedthrough():
    # with R2 straight onto vctrl the bare network feeds the ring in the same cycle, behind a lag it does not
    network = loop_filter.StateSpace(np.array([[0.0]]), np.array([1 / C2]), np.array([1.0]), R2)
    bare = discrete.sampled_loop(network, T, KVCO_OVER_N, 100e-6, 100e-6)
    lagged = discrete.sampled_loop(network, T, KVCO_OVER_N, 100e-6, 100e-6, lag=2e-9)
    assert bare.d == R2 and lagged.d == 0.0
    assert lagged.phi.shape == (2, 2) and lagged.b[1] == pytest.approx(R2 / 2e-9)
    assert linear.crossover(lagged)[1] < linear.crossover(bare)[1]
    with pytest.raises(ValueError):
        discrete.sampled_loop(network, T, KVCO_OVER_N, 100e-6, 100e-6, lag=-1e-9)
    with pytest.raises(ValueError):
        discrete.sampled_loop(network, T, KVCO_OVER_N, 100e-6, 100e-6, lag=math.nan)


def test_noise_transfers_see_the_lag():
    ip = loopgain.pump_current(3e6, KVCO_OVER_N, R2, C2, C3)
    f = np.array([1e6, 5e6])
    bare, lagged = loop(ip), loop(ip, lag=4e-9)
    resistor = loop_filter.resistor_noise_input(R2, C2, C3)
    for transfer in (lambda model: linear.pump_to_output(model, f, 1e9),
                     lambda model: linear.resistor_to_output(model, f, 1e9, resistor),
                     lambda model: linear.ring_to_output(model, f)):
        assert not np.allclose(transfer(bare), transfer(lagged), rtol=1e-3)
