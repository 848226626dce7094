import math

import numpy as np
import pytest
from cases import synthetic_loop

from bolster_ring.model import temperature, trim
from bolster_ring.model.parameters import ParameterError, Ring

VCTRL = synthetic_loop.VCTRL


def scaled(ring, scale):
    return Ring(ring.vctrl, ring.freq * scale, tuple(scale * value for value in ring.top))


def rings(cold=0.9, hot=1.1, base=None):
    # the synthetic ring at 27 C, scaled at the two ends
    base = base or synthetic_loop.ring()
    base = Ring(base.vctrl, base.freq, tuple(base.freq[:, -1, -1]))
    return temperature.Drifting({-40: scaled(base, cold), 27: base, 125: scaled(base, hot)})


# interpolation in temperature

@pytest.mark.parametrize("temp, scale", [(-40, 0.9), (27, 1.0), (125, 1.1), (-6.5, 0.95), (76, 1.05),
                                         (100.5, 1.075)])
def test_curve_is_linear_between_the_measured_temperatures(temp, scale):
    drifting = rings()
    base = synthetic_loop.ring()
    assert np.allclose(drifting.curve(1, 4, temp), scale * base.curve(1, 4), rtol=1e-12)
    assert np.allclose(drifting.at(temp).freq, scale * base.freq, rtol=1e-12)
    assert drifting.at(temp).top == pytest.approx(scale * base.freq[:, -1, -1], rel=1e-12)


def test_a_curve_missing_on_one_side_stays_usable_at_the_other():
    base = synthetic_loop.ring()
    partial = base.freq.copy()
    partial[3] = np.nan
    drifting = temperature.Drifting({27: base, 125: Ring(base.vctrl, partial)})
    assert np.array_equal(drifting.curve(3, 2, 27), base.curve(3, 2))
    with pytest.raises(ParameterError, match="range 3 band 2"):
        drifting.curve(3, 2, 50)
    assert np.isnan(drifting.at(50).freq[3]).all() and drifting.at(50).top == ()


@pytest.mark.parametrize("temp", [-41, 125.5, math.nan, "hot", True])
def test_a_temperature_outside_the_measured_ones_is_refused(temp):
    with pytest.raises(ValueError):
        rings().at(temp)


@pytest.mark.parametrize("measured", [
    {27: synthetic_loop.ring()},
    {27: synthetic_loop.ring(), math.inf: synthetic_loop.ring()},
    {27: synthetic_loop.ring(), 125: "ring"},
    {27: synthetic_loop.ring(), 125: Ring(VCTRL + 0.01, synthetic_loop.ring().freq)},
    {27: synthetic_loop.ring(), 125: synthetic_loop.ring(scales=(1.0, 1.1))},
    [synthetic_loop.ring(), synthetic_loop.ring()],
])
def test_garbled_rings_are_refused(measured):
    with pytest.raises(ParameterError):
        temperature.Drifting(measured)


def test_rings_survive_json():
    drifting = rings()
    again, fields = temperature.Drifting.from_json(drifting.to_json("made here", corner="tt", vdd=1.8))
    assert again.temps == [-40, 27, 125] and fields == {"corner": "tt", "vdd": 1.8}
    assert np.array_equal(again.freq, drifting.freq)


@pytest.mark.parametrize("text", ["", "{}", '{"rings": {"hot": {"vctrl": [0.5, 0.9], "freq": [[[1, 2]]]}}}',
                                  '{"rings": {"27": {"vctrl": [0.5, 0.9]}}}'])
def test_json_without_rings_is_refused(text):
    with pytest.raises(ParameterError):
        temperature.Drifting.from_json(text)


# window and lock point

@pytest.mark.parametrize("v, distance", [(0.9, 0.3), (0.7, 0.1), (1.15, 0.05), (0.55, -0.05), (1.3, -0.1)])
def test_window_distance_of_known_points(v, distance):
    assert temperature.window_distance(v, (0.6, 1.2)) == pytest.approx(distance, abs=1e-12)


def test_window_scales_with_the_supply():
    assert temperature.window(1.71) == pytest.approx((0.57, 1.14))


@pytest.mark.parametrize("v, edges", [(math.nan, (0.6, 1.2)), (0.9, (1.2, 0.6))])
def test_window_distance_refuses_bad_input(v, edges):
    with pytest.raises(ValueError):
        temperature.window_distance(v, edges)


@pytest.mark.parametrize("target, v, inside", [(150, 0.7, True), (100, 0.5, True), (300, 1.3, True),
                                               (50, 0.3, False), (350, 1.5, False)])
def test_lock_point_inside_and_beyond_the_curve(target, v, inside):
    # 100 MHz at 0.5 V rising to 200 at 0.9 V and 300 at 1.3 V
    found = temperature.lock_point([0.5, 0.9, 1.3], [100, 200, 300], target)
    assert found == (pytest.approx(v, abs=1e-12), inside)


@pytest.mark.parametrize("curve, target", [([300, 200, 100], 150), ([100, np.nan, 300], 150), ([100, 200], 150),
                                           ([100, 200, 300], -1)])
def test_lock_point_refuses_a_bad_curve(curve, target):
    with pytest.raises(ValueError):
        temperature.lock_point([0.5, 0.9, 1.3], curve, target)


# drift margin

def linear_rings(hot, cold=1.0):
    # every band of a range rises 37% a volt about 0.9 V, and the ring runs hot times faster at 125 C
    base = synthetic_loop.ring()
    return rings(cold=cold, hot=hot, base=base)


def expected_end(n, drifting, start, stop):
    calibration = trim.calibrate_ring(drifting.at(start), (0.7, 0.9, 1.1), n)
    curve = drifting.curve(calibration["range_"], calibration["band"], stop)
    return float(np.interp(n * 50e6, curve, VCTRL))


@pytest.mark.parametrize("n, hot", [(16, 1.04), (16, 0.96), (17, 1.05), (17, 0.95), (13, 1.03), (19, 0.97)])
def test_margin_is_the_least_distance_over_a_monotonic_ramp(n, hot):
    # the ring speeds up or slows down steadily from -40 to 125 C, so the least distance lies at one end
    params = synthetic_loop.parameters(i_leak=0.0)
    drifting = linear_rings(hot, cold=2 - hot)
    run = temperature.drift_run(params, drifting, n, -40, 125, tail=2e-6)
    ends = {-40: expected_end(n, drifting, -40, -40), 125: expected_end(n, drifting, -40, 125)}
    distances = {temp: min(v - 0.6, 1.2 - v) for temp, v in ends.items()}
    temp = min(distances, key=distances.get)
    assert (run["v_start"], run["v_stop"]) == (pytest.approx(ends[-40], abs=1e-9), pytest.approx(ends[125], abs=1e-9))
    assert abs(ends[125] - ends[-40]) > 0.05
    assert run["least"]["temp"] == pytest.approx(temp, abs=0.01)
    assert run["least"]["distance"] == pytest.approx(distances[temp], abs=2e-4)
    assert run["exact"]["largest_difference"] < 2e-4


def test_margin_takes_a_lock_point_that_leaves_the_window():
    # A ring 30% faster hot puts the lock point of N = 16 below the curve. The synthetic curves are straight,
    # so the lock point carried on along the end segment is exact.
    params = synthetic_loop.parameters(i_leak=0.0)
    drifting = linear_rings(1.3)
    run = temperature.drift_run(params, drifting, 16, -40, 125, tail=2e-6)
    rise = 1 + synthetic_loop.GAIN * (run["v_start"] - 0.9)
    v = 0.9 + (rise / 1.3 - 1) / synthetic_loop.GAIN
    assert v < 0.5 and run["v_stop"] == pytest.approx(v, abs=1e-9)
    assert run["least"]["distance"] == pytest.approx(v - 0.6, abs=1e-9)
    assert run["exact"] is None and run["beyond_curve"]


def test_margin_finds_a_turn_between_the_ends():
    # the ring is fastest at 27 C, so the lock point of a part cooled from 125 C is lowest there
    base = synthetic_loop.ring()
    base = Ring(base.vctrl, base.freq, tuple(base.freq[:, -1, -1]))
    drifting = temperature.Drifting({-40: base, 27: scaled(base, 1.05), 125: base})
    params = synthetic_loop.parameters(i_leak=0.0)
    run = temperature.drift_run(params, drifting, 13, 125, -40, tail=2e-6)
    v = expected_end(13, temperature.Drifting({27: scaled(base, 1.05), 125: base}), 125, 27)
    assert v < run["v_start"] - 0.1 and run["v_stop"] == pytest.approx(run["v_start"], abs=1e-12)
    assert run["least"]["temp"] == 27
    assert run["least"]["distance"] == pytest.approx(min(v - 0.6, 1.2 - v), abs=1e-9)


@pytest.mark.parametrize("order", [(12, 16), (16, 12)])
def test_worst_n_is_picked_in_either_order(order):
    params = synthetic_loop.parameters(i_leak=0.0)
    drifting = linear_rings(1.04, cold=0.97)
    found = temperature.drift_margins(params, drifting, dividers=order, tail=1e-6)
    for direction in found["directions"].values():
        margins = {n: run["least"]["distance"] for n, run in direction["runs"].items()}
        assert margins[12] != pytest.approx(margins[16], abs=1e-3)
        assert direction["worst_n"] == min(margins, key=margins.get)
        assert direction["margin_v"] == min(margins.values())
    assert found["margin_v"] == min(direction["margin_v"] for direction in found["directions"].values())


@pytest.mark.parametrize("duration", [20e-6, 40e-6])
def test_exact_run_lags_the_static_lock_point_in_proportion_to_the_rate(duration):
    # A ramp 50 and 25 times faster than the drift test's keeps the run short. The loop follows a steady ramp
    # with a constant lag, which halves with the rate.
    params = synthetic_loop.parameters()
    drifting = linear_rings(1.03, cold=0.98)
    run = temperature.drift_run(params, drifting, 16, -40, 125, tail=None, rate=100 / duration)
    assert run["exact"]["cycles"] == round(165 * duration / 100 * 50e6)
    lag = np.median([row["difference"] for row in run["exact"]["samples"][200:]])
    assert lag * duration / 20e-6 == pytest.approx(1.3e-3, rel=0.1)
    assert run["exact"]["largest_error"] < 100e-12


def test_ramp_temperatures_hold_the_measured_ones():
    temps = temperature.ramp_temperatures(125, -40, (-40, 27, 125), step=10)
    assert temps[0] == 125 and temps[-1] == -40 and 27 in temps
    assert all(b < a for a, b in zip(temps, temps[1:]))
    assert max(a - b for a, b in zip(temps, temps[1:])) <= 10


# trial calibrations and the offline margins

def test_trial_calibration_with_the_controller_settings_is_the_controller_calibration():
    ring = rings().at(27)
    for n in trim.DIVIDERS:
        ours = temperature.trial_calibration(ring, (0.7, 0.9, 1.1), n)
        theirs = trim.calibrate_ring(ring, (0.7, 0.9, 1.1), n)
        assert (ours["range_"], ours["band"], ours["code"]) == (theirs["range_"], theirs["band"], theirs["code"])


def test_trial_calibration_in_a_narrower_window():
    ring = rings().at(27)
    moved = 0
    for n in trim.DIVIDERS:
        plain = temperature.trial_calibration(ring, (0.7, 0.9, 1.1), n)
        trial = temperature.trial_calibration(ring, (0.7, 0.9, 1.1), n, accepted=(0.7, 1.04))
        assert 0.7 <= trial["lock_point"] <= 1.04 or (trial["band_error"] and trial["band"] == plain["band"])
        moved += trial["band"] != plain["band"]
    assert moved


def test_centred_trial_calibration_takes_the_band_nearest_the_middle():
    ring = rings().at(27)
    moved = 0
    for n in trim.DIVIDERS:
        plain = temperature.trial_calibration(ring, (0.7, 0.9, 1.1), n)
        trial = temperature.trial_calibration(ring, (0.7, 0.9, 1.1), n, centred=True)
        assert abs(trial["lock_point"] - 0.9) <= abs(plain["lock_point"] - 0.9) + 1e-12
        moved += trial["band"] != plain["band"]
    assert moved


def test_a_higher_range_target_moves_n_to_a_faster_range():
    ring = rings().at(27)
    plain = [temperature.trial_calibration(ring, (0.7, 0.9, 1.1), n)["range_"] for n in trim.DIVIDERS]
    higher = [temperature.trial_calibration(ring, (0.7, 0.9, 1.1), n, range_target=384)["range_"]
              for n in trim.DIVIDERS]
    assert all(b >= a for a, b in zip(plain, higher)) and higher != plain


def test_scaled_rings_match_a_ring_whose_bands_drift_alike():
    drifting = rings(cold=0.93, hot=1.06)
    points = temperature.preset_points(drifting.at(27), (0.7, 0.9, 1.1))
    scaled = temperature.scaled_from(drifting, 27, {0: (4, 6), 1: (2, 7), 2: (0, 7), 3: (3, 5)}, points)
    assert np.allclose(scaled.freq, drifting.freq, rtol=1e-12)


def test_preset_points_lie_on_the_grid():
    ring = synthetic_loop.ring()
    assert ring.vctrl[list(temperature.preset_points(ring, (0.7, 0.9, 1.1)))] == pytest.approx([0.7, 0.9, 1.1])
    with pytest.raises(ValueError):
        temperature.preset_points(ring, (0.71, 0.9, 1.1))


def test_extended_is_linear_beyond_the_points():
    x = np.array([0.5, 0.6, 0.7, 0.9, 1.1, 1.3])
    assert temperature.extended(x, [0.7, 0.9, 1.1], [1.0, 2.0, 2.5]) == pytest.approx([0.0, 0.5, 1.0, 2.0, 2.5, 3.0])


def test_offline_margins_from_a_file(tmp_path, capsys):
    path = tmp_path / "rings.json"
    path.write_text(rings(cold=0.95, hot=1.04).to_json("test", vdd=1.8, own_temp=27))
    temperature.main([str(path), "--range-margin", "1/4"])
    out = capsys.readouterr().out
    margin = float(out.split("drift_margin_v = ")[1].split()[0])
    params = synthetic_loop.parameters()
    expected = temperature.drift_margins(params, rings(cold=0.95, hot=1.04), settings={"range_target": 320},
                                         exact=False)
    assert margin == pytest.approx(expected["margin_v"], abs=1e-4)


def test_offline_margins_need_the_supply(tmp_path):
    path = tmp_path / "rings.json"
    path.write_text(rings().to_json("test"))
    with pytest.raises(SystemExit):
        temperature.main([str(path)])


@pytest.mark.parametrize("prefer, sign", [("high", 1), ("low", -1)])
def test_trial_calibration_can_prefer_one_side(prefer, sign):
    ring = rings().at(27)
    moved = 0
    for n in trim.DIVIDERS:
        plain = temperature.trial_calibration(ring, (0.7, 0.9, 1.1), n)
        trial = temperature.trial_calibration(ring, (0.7, 0.9, 1.1), n, prefer=prefer)
        assert sign * (trial["lock_point"] - plain["lock_point"]) >= -1e-12
        assert 0.6 <= trial["lock_point"] <= 1.2
        moved += trial["band"] != plain["band"]
    assert moved


def test_a_calibration_against_the_drift_starts_high_when_warming_speeds_the_ring():
    params = synthetic_loop.parameters()
    drifting = linear_rings(1.04, cold=0.96)
    for n in (13, 16, 19):
        plain = temperature.drift_run(params, drifting, n, -40, 125, exact=False)
        trial = temperature.drift_run(params, drifting, n, -40, 125, exact=False, settings={"against_drift": True})
        assert trial["v_start"] >= plain["v_start"] - 1e-12
        back = temperature.drift_run(params, drifting, n, 125, -40, exact=False, settings={"against_drift": True})
        plain_back = temperature.drift_run(params, drifting, n, 125, -40, exact=False)
        assert back["v_start"] <= plain_back["v_start"] + 1e-12
