import copy

import numpy as np
import pytest
from cases import synthetic_loop
from scipy.linalg import expm

from bolster_ring.model import discrete, transient, trim
from bolster_ring.model import filter as loop_filter
from bolster_ring.model.chip import Chip
from bolster_ring.model.figures import lock_point

N = 16

# (vctrl step in V, divider phase step in ring cycles) that walk the error through every case
STEPS = {
    (1.1, 0.9): [(0.0, -0.006), (-0.005, 0.003), (-0.003, 0.0), (0.005, -0.03), (0.0, 0.006)],
    (0.9, 1.1): [(0.0, 0.006), (0.005, -0.003), (0.003, 0.0), (-0.005, 0.03), (0.0, -0.006)],
}


def settle(params, halves=1201):
    # the exact loop at N = 16 from its lock point, stopped on a falling reference edge, with the curve's
    # own slope there
    calibration = trim.calibrate_ring(params.ring, params.presets, N)
    range_, band, code = calibration["range_"], calibration["band"], calibration["code"]
    v = lock_point(params.ring, range_, band, N * params.fref)
    closed = transient.loop_controls(range_, band, code, N)
    chip = Chip(params)
    chip.preload(v, v, closed)
    chip.divider = 0.5 * N
    for _ in range(halves):
        chip.half(closed)
    curve = chip.curve
    slope = curve.lines[curve.interval(v)][1]
    network = loop_filter.loop_filter(params.r2, params.c2, params.c3)
    return chip, closed, code, v, slope, network


def locked(up_share, dn_share):
    # the exact loop settled at N = 16 with unequal pump halves, stopped on a falling reference edge
    params = synthetic_loop.parameters(pump=synthetic_loop.pump(up_share=up_share, dn_share=dn_share, slope=0.0))
    chip, closed, code, v, slope, network = settle(params)
    i_up, i_dn = params.pump.currents(code, v)
    share, _ = params.pump.charge_share(code)
    model = discrete.sampled_loop(network, 1 / params.fref, slope / N, i_up, i_dn, params.t_reset, params.i_leak,
                                  share)
    swapped = discrete.sampled_loop(network, 1 / params.fref, slope / N, i_dn, i_up, params.t_reset, params.i_leak,
                                    share)
    return chip, closed, model, swapped, network


def trajectories(chip, closed, model, network, dv, dphase, cycles=30):
    exact_chip = copy.deepcopy(chip)
    exact_chip.x = [chip.x[0] + dv, chip.x[1] + dv]
    exact_chip.divider += dphase
    first = len(exact_chip.errors)
    for _ in range(2 * cycles):
        exact_chip.half(closed)
    exact = np.array([error for _, error in exact_chip.errors[first:]])

    # the step, carried half a cycle to the next reference edge, plus the first cycle's own charge
    carried = expm(network.a * 0.5 * model.period) @ np.array([dv, dv])
    x0 = carried + model.b * (discrete.charge(model, exact[0]) - discrete.charge(model, model.tau_static))
    linear, _, cases = discrete.response(model, x0, exact[0], len(exact) - 1)
    return exact, linear, cases


@pytest.mark.parametrize("shares", list(STEPS))
def test_exact_loop_follows_the_linear_model(shares):
    chip, closed, model, swapped, network = locked(*shares)
    assert chip.errors[-1][1] == pytest.approx(model.tau_static, abs=0.05e-12)
    seen = set()
    for dv, dphase in STEPS[shares]:
        exact, linear, cases = trajectories(chip, closed, model, network, dv, dphase)
        assert np.max(np.abs(exact - linear)) < 0.3e-12
        seen.update(cases)

        # the same steps with up and dn swapped in the linear model miss by far more
        wrong = trajectories(chip, closed, swapped, network, dv, dphase)[1]
        assert np.max(np.abs(exact - wrong)) > 20e-12
    assert seen == {"A", "B", "C", "D"}


def test_exact_loop_settles_to_the_static_phase_error():
    for shares in STEPS:
        chip, closed, model, _, _ = locked(*shares)
        tail = np.array([error for _, error in chip.errors[-20:]])
        assert np.ptp(tail) < 1e-15
        assert np.sign(tail[-1]) == np.sign(shares[1] - shares[0])


def settled(params, halves=1201):
    # the last error of the settled loop and the pump's currents where it stopped
    chip, _, code, _, _, _ = settle(params, halves)
    return chip.errors[-1][1], params.pump.currents(code, chip.vctrl)


@pytest.mark.parametrize("halves, skew", [((1.0, 1.0), 20e-12), ((1.1, 0.9), 20e-12), ((1.1, 0.9), -20e-12),
                                          ((0.9, 1.1), 20e-12), ((0.9, 1.1), -20e-12)])
def test_settled_phase_moves_by_the_steering_offset(halves, skew):
    # S is the current of the half that runs alone at the settled error
    pump = synthetic_loop.pump(up_share=halves[0], dn_share=halves[1], slope=0.0, charge=0.8)
    before, (i_up, i_dn) = settled(synthetic_loop.parameters(pump=pump, i_leak=0.0))
    after, _ = settled(synthetic_loop.parameters(pump=pump, i_leak=0.0, skew=skew))
    slope = i_dn if after < 0 else i_up
    assert after - before == pytest.approx(-skew * i_up / slope, abs=0.05e-12)
    model = discrete.static_phase_error(0.8 * i_up, 0.8 * i_dn, 150e-12, 0.0, 20e-9, skew)
    assert after == pytest.approx(model, abs=0.05e-12)


def test_exact_loop_follows_the_linear_model_with_a_charge_share():
    pump = synthetic_loop.pump(up_share=1.1, dn_share=0.9, slope=0.0, charge=(0.78, 0.77, 0.76))
    params = synthetic_loop.parameters(pump=pump, skew=15e-12)
    chip, closed, code, v, slope, network = settle(params)
    i_up, i_dn = params.pump.currents(code, v)
    model = discrete.sampled_loop(network, 1 / params.fref, slope / N, i_up, i_dn, params.t_reset, params.i_leak,
                                  0.78, 15e-12)
    whole = discrete.sampled_loop(network, 1 / params.fref, slope / N, i_up, i_dn, params.t_reset, params.i_leak,
                                  1.0, 15e-12)
    assert chip.errors[-1][1] == pytest.approx(model.tau_static, abs=0.05e-12)
    misses = []
    for dv, dphase in STEPS[(1.1, 0.9)]:
        exact, linear, _ = trajectories(chip, closed, model, network, dv, dphase)
        assert np.max(np.abs(exact - linear)) < 0.3e-12

        # the DC current taken whole misses the exact loop
        wrong = trajectories(chip, closed, whole, network, dv, dphase)[1]
        misses.append(np.max(np.abs(exact - wrong)))
    assert max(misses) > 10e-12


def measured_charge(charge, width, widths=(200e-12, 700e-12, 2e-9)):
    # the measured charges joined by straight lines, and the last line carried on
    points = np.array(charge) * np.array(widths)
    if width <= widths[0]:
        return charge[0] * width
    index = min(np.searchsorted(widths, width), len(widths) - 1)
    rate = (points[index] - points[index - 1]) / (widths[index] - widths[index - 1])
    return points[index - 1] + rate * (width - widths[index - 1])


@pytest.mark.parametrize("charge", [(0.8, 0.8, 0.8), (0.797, 0.782, 0.774), (0.70, 0.78, 0.74)])
@pytest.mark.parametrize("late", [150e-12, 450e-12, 1.5e-9, 3e-9])
def test_a_late_fb_delivers_the_measured_charge_of_its_width(charge, late):
    # equal halves cancel over the overlap, so the filter keeps only up's lone charge
    pump = synthetic_loop.pump(up_share=1.0, dn_share=1.0, slope=0.0, charge=charge)
    params = synthetic_loop.parameters(pump=pump, i_leak=0.0)
    closed = transient.loop_controls(1, 4, 31, N)
    chip = Chip(params)
    chip.preload(0.9, 0.9, closed)
    chip.divider = N - late * float(params.ring.frequency(1, 4, 0.9))
    stored = params.c2 * chip.v_c2 + params.c3 * chip.vctrl
    chip.half(closed)
    width = chip.errors[-1][1]
    assert width == pytest.approx(late, rel=0.05)
    delivered = params.c2 * chip.v_c2 + params.c3 * chip.vctrl - stored
    assert delivered == pytest.approx(measured_charge(charge, width) * 4e-6 * 31, rel=1e-6)
