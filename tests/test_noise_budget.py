import math

import numpy as np
import pytest

from bolster_ring.model import loopgain, noise

N, IP, KVCO = 20, 126e-6, 370e6
R2, C2, C3 = 8.3e3, 41e-12, 1.0e-12
GRID = np.logspace(3, 9, 19)


def design_loop():
    return noise.Loop(lambda f: loopgain.open_loop_gain(f, IP, KVCO / N, R2, C2, C3), N, IP, KVCO, R2, C2, C3)


@pytest.mark.parametrize("exponent", [0, -1, -2, -3])
def test_power_law_integral_matches_closed_form(exponent):
    # band ends fall between grid points
    a, f1, f2 = 3e-12, 1.3e4, 2.2e7
    psd = a * GRID**exponent
    if exponent == -1:
        exact = a * math.log(f2 / f1)
    else:
        exact = a * (f2 ** (exponent + 1) - f1 ** (exponent + 1)) / (exponent + 1)
    assert noise.power_law_integral(GRID, psd, f1, f2) == pytest.approx(exact, rel=1e-9)


def test_white_plus_flicker_against_closed_form():
    # a sum of power laws is not one between grid points, so ten points a decade
    f = np.logspace(3, 9, 61)
    white, corner = 1e-14, 1e6
    psd = white * (1 + corner / f)
    exact = white * ((25e6 - 10e3) + corner * math.log(25e6 / 10e3))
    assert noise.power_law_integral(f, psd, 10e3, 25e6) == pytest.approx(exact, rel=1e-3)


def test_jitter_of_a_flat_floor():
    # L = -100 dBc/Hz is S_phi = 2e-10 rad^2/Hz
    psd = noise.phase_psd_from_dbc(np.full(GRID.shape, -100.0))
    sigma = math.sqrt(2e-10 * (25e6 - 10e3)) / (2 * math.pi * 1e9)
    assert noise.jitter_rms(GRID, psd, 1e9) == pytest.approx(sigma, rel=1e-9)
    assert noise.dbc(psd) == pytest.approx(-100.0)


def test_band_outside_grid_rejected():
    with pytest.raises(ValueError, match="outside the grid"):
        noise.power_law_integral(np.logspace(5, 9, 9), np.ones(9), 10e3, 25e6)


@pytest.mark.parametrize("psd", [np.full(19, np.nan), -np.ones(19), np.ones(5)])
def test_garbled_spectrum_rejected(psd):
    with pytest.raises(ValueError):
        noise.power_law_integral(GRID, psd, 10e3, 25e6)


def test_vco_transfer_limits():
    loop = design_loop()
    low, high = 1e3, 1e9
    assert abs(noise.vco_transfer(loop, np.array([high]))[0]) == pytest.approx(1, abs=1e-3)
    # type-II loop: 1/(1+G) falls as f^2 below the bandwidth
    expected = N * (C2 + C3) * (2 * math.pi * low) ** 2 / (IP * KVCO)
    assert abs(noise.vco_transfer(loop, np.array([low]))[0]) == pytest.approx(expected, rel=1e-2)


def test_reference_and_pump_transfer_limits():
    loop = design_loop()
    low, high = np.array([1e3]), np.array([1e9])
    assert abs(noise.reference_transfer(loop, low)[0]) == pytest.approx(N, rel=1e-4)
    assert abs(noise.reference_transfer(loop, high)[0]) == pytest.approx(N * abs(loop.gain(high)[0]), rel=1e-3)
    assert abs(noise.pump_transfer(loop, low)[0]) == pytest.approx(2 * math.pi * N / IP, rel=1e-4)
    assert abs(noise.pump_transfer(loop, high)[0]) < 1e-3 * 2 * math.pi * N / IP


def test_r2_transfer_limits():
    loop = design_loop()
    low, high = 1e3, 1e9
    expected_low = 2 * math.pi * N * C2 * 2 * math.pi * low / IP
    expected_high = 2 * math.pi * KVCO / ((2 * math.pi * high) ** 2 * R2 * C3)
    assert abs(noise.r2_transfer(loop, np.array([low]))[0]) == pytest.approx(expected_low, rel=1e-2)
    assert abs(noise.r2_transfer(loop, np.array([high]))[0]) == pytest.approx(expected_high, rel=1e-2)


def test_pump_duty_weights_white_and_flicker_differently():
    t_on, fref = 200e-12, 50e6
    duty = t_on * fref
    psd = noise.pump_current_psd(GRID, 1e-23, 4e-20, t_on, fref)
    assert psd == pytest.approx(duty * 1e-23 + duty**2 * 4e-20)
    with pytest.raises(ValueError, match="not shorter"):
        noise.pump_current_psd(GRID, 1e-23, 0.0, 25e-9, fref)


def test_sampled_edge_jitter():
    psd = noise.sampled_edge_phase_psd(GRID, 1e-12, 0.0, 50e6)
    assert psd == pytest.approx((2 * math.pi * 50e6) ** 2 * 2 * 1e-24 / 50e6)


def test_resistor_noise():
    assert noise.resistor_voltage_psd(1e3, 26.85) == pytest.approx(1.6568e-17, rel=1e-4)
    with pytest.raises(ValueError):
        noise.resistor_voltage_psd(1e3, -300)


def test_budget_shares_and_note():
    loop = design_loop()
    vco = noise.phase_psd_from_dbc(-60 - 20 * np.log10(GRID / 1e4))
    zero = np.zeros(GRID.shape)
    result = noise.budget(GRID, loop, vco, zero, zero, zero, zero)
    direct = noise.jitter_rms(GRID, np.abs(noise.vco_transfer(loop, GRID)) ** 2 * vco, loop.f_out)
    assert result.jitter["vco"] == pytest.approx(direct)
    assert result.total == pytest.approx(direct)
    assert result.shares()["vco"] == pytest.approx(1.0)
    lines = result.lines()
    assert "estimate" in lines[0]
    assert lines[1] == f"jitter_ps = {1e12 * direct:.3f}"


def test_budget_rejects_missing_source():
    loop = design_loop()
    zero = np.zeros(GRID.shape)
    with pytest.raises(ValueError):
        noise.budget(GRID, loop, None, zero, zero, zero, zero)


@pytest.mark.parametrize("arguments", [
    dict(n=0), dict(ip=-1e-6), dict(kvco=math.nan), dict(open_loop_gain=3.0),
])
def test_loop_rejects_bad_values(arguments):
    values = dict(open_loop_gain=lambda f: np.ones(np.shape(f)), n=N, ip=IP, kvco=KVCO, r2=R2, c2=C2, c3=C3)
    values.update(arguments)
    with pytest.raises(ValueError):
        noise.Loop(**values)


def test_r2_reaches_the_ring_through_its_lag():
    # the same loop gain, so only the path from R2 to the ring's control changes
    bare = design_loop()
    lagged = noise.Loop(bare.open_loop_gain, N, IP, KVCO, R2, C2, C3, ring_lag=10e-9)
    f = np.array([1e6, 16e6])
    ratio = np.abs(noise.r2_transfer(lagged, f) / noise.r2_transfer(bare, f))
    assert ratio == pytest.approx(1 / np.sqrt(1 + (2 * math.pi * f * 10e-9) ** 2), rel=1e-9)
    for value in (-1e-9, math.nan):
        with pytest.raises(ValueError):
            noise.Loop(bare.open_loop_gain, N, IP, KVCO, R2, C2, C3, ring_lag=value)
