import math

import numpy as np
import pytest

from bolster_ring.model import discrete
from bolster_ring.model import filter as loop_filter

R2, C2, C3 = 8.3e3, 41e-12, 1.0e-12
T = 20e-9
KVCO_OVER_N = 18.5e6
NETWORK = loop_filter.loop_filter(R2, C2, C3)


def loop(i_up, i_dn, t_reset=0.0, i_leak=0.0, network=NETWORK):
    return discrete.sampled_loop(network, T, KVCO_OVER_N, i_up, i_dn, t_reset, i_leak)


# static phase error

def test_static_phase_error_follows_the_stronger_half():
    # up stronger: the overlap adds charge, so fb must lead and dn takes it back
    assert discrete.static_phase_error(130e-6, 120e-6, 150e-12, 0.0, T) == pytest.approx(-10e-6 * 150e-12 / 120e-6)
    # dn stronger: fb must lag, and up makes up the difference
    assert discrete.static_phase_error(120e-6, 130e-6, 150e-12, 0.0, T) == pytest.approx(10e-6 * 150e-12 / 120e-6)


def test_static_phase_error_of_leakage():
    # 1 nA out of vctrl for 20 ns is 20 aC, which up must return
    assert discrete.static_phase_error(100e-6, 100e-6, 150e-12, -1e-9, T) == pytest.approx(0.2e-12)
    assert discrete.static_phase_error(100e-6, 50e-6, 0.0, 1e-9, T) == pytest.approx(-0.4e-12)


@pytest.mark.parametrize("skew, expected", [(20e-12, -20e-12 * 130 / 120), (-20e-12, 20e-12)])
def test_static_phase_error_of_an_on_time_skew(skew, expected):
    # up on 20 ps longer gives 2.6 fC that dn must take back; 20 ps shorter, up makes it up itself
    assert discrete.static_phase_error(130e-6, 120e-6, 0.0, 0.0, T, skew) == pytest.approx(expected)


def test_sampled_loop_delivers_the_share_of_the_dc_current():
    shared = discrete.sampled_loop(NETWORK, T, KVCO_OVER_N, 150e-6, 140e-6, 150e-12, -1e-9, share=0.5, skew=10e-12)
    whole = discrete.sampled_loop(NETWORK, T, KVCO_OVER_N, 75e-6, 70e-6, 150e-12, -1e-9, skew=10e-12)
    assert (shared.i_up, shared.i_dn, shared.share) == (75e-6, 70e-6, 0.5)
    assert shared.tau_static == pytest.approx(whole.tau_static, rel=1e-12)
    assert shared.tau_static == pytest.approx(-(5e-6 * 150e-12 + 75e-6 * 10e-12 - 1e-9 * T) / 70e-6)
    with pytest.raises(ValueError):
        discrete.sampled_loop(NETWORK, T, KVCO_OVER_N, 150e-6, 140e-6, share=0.0)


def test_static_phase_error_rejects_a_dead_pump():
    with pytest.raises(ValueError):
        discrete.static_phase_error(0.0, 100e-6, 150e-12, 0.0, T)


# the four cases

def common_mode(shift):
    # state deviation that moves the next edge by shift (positive: later)
    return -shift / (T * KVCO_OVER_N * T) * np.ones(2)


CASES = [
    ("A", 40e-12, 10e-12, 50e-12),
    ("B", -40e-12, -10e-12, -50e-12),
    ("C", 40e-12, -60e-12, -20e-12),
    ("D", -40e-12, 60e-12, 20e-12),
]


@pytest.mark.parametrize("currents", [(150e-6, 100e-6), (100e-6, 150e-6)])
@pytest.mark.parametrize("name, tau, shift, expected", CASES)
def test_four_cases(name, tau, shift, expected, currents):
    i_up, i_dn = currents
    model = loop(i_up, i_dn)
    x = common_mode(shift)
    x_next, tau_next, case = discrete.step(model, x, tau)
    assert case == name
    assert tau_next == pytest.approx(expected, abs=1e-18)

    # the charge of the next cycle is carried by up for a lagging fb and by dn for a leading one
    current = i_up if expected > 0 else i_dn
    charge = (x_next - model.phi @ x)[1] * C3
    assert charge == pytest.approx(current * expected, rel=1e-9)
    swapped = i_dn if expected > 0 else i_up
    assert abs(charge - swapped * expected) > 0.3 * abs(charge)


@pytest.mark.parametrize("currents", [(150e-6, 100e-6), (100e-6, 150e-6)])
def test_four_cases_around_an_offset_equilibrium(currents):
    # with unequal halves the overlap moves the equilibrium off zero, and deviations are taken from it
    i_up, i_dn = currents
    model = loop(i_up, i_dn, t_reset=150e-12)
    rest = model.tau_static
    assert rest == pytest.approx(-(i_up - i_dn) * 150e-12 / (i_up if i_dn > i_up else i_dn))
    x_next, tau_next, _ = discrete.step(model, np.zeros(2), rest)
    assert tau_next == pytest.approx(rest, abs=1e-20)
    np.testing.assert_allclose(x_next, 0.0, atol=1e-12)

    tau = rest + 30e-12
    x_next, tau_next, _ = discrete.step(model, np.zeros(2), tau)
    assert tau_next == pytest.approx(tau, abs=1e-20)
    expected = (i_up if tau > 0 else i_dn) * tau - (i_up if rest > 0 else i_dn) * rest
    assert x_next[1] * C3 == pytest.approx(expected, rel=1e-9)


# feedthrough of the paper's general output matrix D

SECOND_ORDER = loop_filter.StateSpace(np.zeros((1, 1)), np.array([1 / C2]), np.array([1.0]), R2)


@pytest.mark.parametrize("currents", [(150e-6, 100e-6), (100e-6, 150e-6)])
@pytest.mark.parametrize("tau, x", [(40e-12, 0.1e-3), (-40e-12, -0.1e-3), (40e-12, 1e-3), (-40e-12, -1e-3)])
def test_feedthrough_by_hand(tau, x, currents):
    i_up, i_dn = currents
    model = loop(i_up, i_dn, network=SECOND_ORDER)
    lag = KVCO_OVER_N * R2 * i_up * T
    lead = KVCO_OVER_N * R2 * i_dn * T
    q = KVCO_OVER_N * T
    numerator = (tau / T if tau > 0 else (1 - lead) * tau / T) - q * x
    expected = T * numerator / (1 + lag) if numerator > 0 else T * numerator
    _, tau_next, case = discrete.step(model, np.array([x]), tau)
    assert tau_next == pytest.approx(expected, rel=1e-12)
    assert case == {(True, True): "A", (False, False): "B", (True, False): "C", (False, True): "D"}[
        (tau > 0, expected > 0)]


# a known step response

def test_integrating_capacitor_response():
    # one capacitor and equal currents: tau(k+2) = (2 - K) tau(k+1) - tau(k), a sampled oscillator
    capacitor = 40e-12
    network = loop_filter.StateSpace(np.zeros((1, 1)), np.array([1 / capacitor]), np.array([1.0]), 0.0)
    current = 100e-6
    kvco_over_n = 0.1 * capacitor / (T * T * current)
    model = discrete.sampled_loop(network, T, kvco_over_n, current, current)
    gain = T * T * kvco_over_n * current / capacitor
    theta = math.acos(1 - gain / 2)

    tau0 = 10e-12
    errors, _, _ = discrete.response(model, np.array([current * tau0 / capacitor]), tau0, 30)
    k = np.arange(31)
    expected = tau0 * (np.cos(k * theta) - gain / (2 * math.sin(theta)) * np.sin(k * theta))
    np.testing.assert_allclose(errors, expected, rtol=0, atol=1e-18)


def test_loop_settles_from_a_phase_step():
    # the first state holds the first cycle's own charge
    model = loop(126e-6, 126e-6)
    errors, states, cases = discrete.response(model, model.b * 126e-6 * 100e-12, 100e-12, 200)
    assert abs(errors[-1]) < 1e-15
    assert errors[1] < errors[0]
    assert len(states) == len(errors) == len(cases) + 1


@pytest.mark.parametrize("values", [(0.0, 100e-6), (100e-6, -1e-6), (math.nan, 100e-6)])
def test_bad_currents(values):
    with pytest.raises(ValueError):
        loop(*values)
