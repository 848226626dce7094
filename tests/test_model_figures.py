import json
import math

import numpy as np
import pytest
from cases import synthetic_loop

from bolster_ring.model import figures, linear, rtl_constants, transient, trim
from bolster_ring.model.parameters import LoopParameters, ParameterError, Pump, Ring

DIVIDERS = list(trim.DIVIDERS)


@pytest.fixture(scope="module")
def result():
    return figures.figures(synthetic_loop.parameters())


# settling

@pytest.mark.parametrize("sign", [1, -1])
def test_settling_of_a_known_decay(sign):
    # 1 ns decaying by e every 10 cycles onto 5 ps is within 50 ps from cycle 30 on
    k = np.arange(200)
    errors = sign * 1e-9 * np.exp(-k / 10) + 5e-12
    index, settled = transient.settling(errors)
    assert index == 30
    assert settled == pytest.approx(5e-12, abs=1e-15)


def test_settling_refuses_a_drifting_tail():
    errors = 100e-12 - 2e-12 * np.arange(100)
    with pytest.raises(transient.Unsettled):
        transient.settling(errors)
    with pytest.raises(transient.Unsettled):
        transient.settling(5e-12 + 0.02e-12 * np.arange(100), drift_limit=0.1e-12)


@pytest.mark.parametrize("errors", [np.full(20, 1e-12), np.append(np.zeros(99), np.nan), np.zeros((60, 2))])
def test_settling_refuses_short_or_garbled_input(errors):
    with pytest.raises(transient.Unsettled):
        transient.settling(errors)


def test_calibration_time():
    calibration = {"range_steps": [(0, 1), (1, 2)], "band_steps": [(4, 1), (2, 1), (3, 1), (4, 1)],
                   "tried": [{}, {}]}
    expected = (rtl_constants.controller_constant("BiasCycles") + 6 * 256 + 4 * 2048) / 50e6
    assert transient.calibration_time(calibration, 50e6) == pytest.approx(expected)


# figures of the model bench

def test_every_divider_has_its_figures(result):
    assert result["source"] == "model"
    assert list(result["per_n"]) == DIVIDERS
    assert result["failed"] == {}
    for row in result["per_n"].values():
        assert 0.6 <= row["lock_point_v"] <= 1.2
        assert not row["cal_error"] and not row["band_error"]
        assert row["relock_us"] > 0 and row["cold_start_us"] > 100
        assert row["outside_measured_span"] == (row["vctrl_low_v"] < 0.5 or row["vctrl_high_v"] > 1.3)
    assert result["outside_measured_span"] == [n for n, row in result["per_n"].items() if row["vctrl_high_v"] > 1.3]


def test_bandwidth_and_margin_of_the_plan(result):
    assert 2.9 < result["bw_min_mhz"] <= result["bw_max_mhz"] < 3.2
    assert 67 < result["pm_min_deg"] < 70


def test_relock_and_cold_start(result):
    assert 0.5 < result["relock_us"] < 2
    assert result["relock_n20_us"] <= result["relock_us"]
    assert result["per_n"][result["relock_worst_n"]]["relock_us"] == result["relock_us"]
    assert 100 < result["cold_start_us"] < 200
    assert set(result["estimates"]) == {"relock_us", "cold_start_us"}

    # 100 us of 1 nA out of 42 pF
    for row in result["per_n"].values():
        assert row["droop_mv"] == pytest.approx(-1e-9 * 100e-6 / 42e-12 * 1e3, rel=0.01)


@pytest.mark.parametrize("step", [0.6e-3, -0.6e-3])
def test_relock_takes_the_simulated_exit(step):
    # The entry step adds to the 2.4 mV of leakage droop, and the restart error replaces the plan's 3 ns. The
    # first error also holds the drift at the droop, which a run with no restart error gives.
    params = synthetic_loop.parameters()
    exits = {20: {"restart_error": -0.2e-9, "entry_step": step}}
    row = figures.figures(params, dividers=[20], exits=exits)["per_n"][20]
    plain = figures.figures(params, dividers=[20])["per_n"][20]
    prompt = figures.figures(params, dividers=[20], exits={20: {"restart_error": 0.0, "entry_step": step}})
    assert row["droop_mv"] - plain["droop_mv"] == pytest.approx(step * 1e3, rel=0.01)
    assert row["relock_entry_step_mv"] == pytest.approx(step * 1e3)
    assert row["relock_restart_error_ps"] == pytest.approx(-200.0)
    assert row["relock_ring_start_cycles"] == 2
    drift = prompt["per_n"][20]["relock_first_error_ps"]
    assert row["relock_first_error_ps"] - drift == pytest.approx(-200.0, abs=5.0)
    assert plain["relock_first_error_ps"] > 2500
    assert row["relock_us"] < plain["relock_us"]


def test_relock_without_a_simulated_exit_fails_its_row():
    params = synthetic_loop.parameters()
    result = figures.figures(params, dividers=[12, 20], exits={20: {"restart_error": 0.1e-9, "entry_step": 0.0}})
    assert result["failed"] == {12: "no simulated standby exit"}
    assert math.isnan(result["relock_us"])
    assert "relock_us" not in result["estimates"]


def test_codes_from_the_ring_alone(result):
    codes = trim.trim_codes(synthetic_loop.ring(), (0.7, 0.9, 1.1))
    assert codes == {n: row["code"] for n, row in result["per_n"].items()}


@pytest.mark.parametrize("shares, sign", [((1.01, 0.99), -1), ((0.99, 1.01), 1)])
def test_static_phase_error_follows_the_pump(shares, sign):
    params = synthetic_loop.parameters(pump=synthetic_loop.pump(up_share=shares[0], dn_share=shares[1]),
                                       i_leak=0.0)
    loop = figures.sampled_loop_at(params, 16, 1, 4, 30, 0.75)
    i_up, i_dn = params.pump.currents(30, 0.75)
    assert loop.tau_static == pytest.approx(-(i_up - i_dn) * 150e-12 / (i_dn if sign < 0 else i_up))
    assert np.sign(loop.tau_static) == sign


@pytest.mark.parametrize("v, ratio", [(0.6, 0.5), (0.9, 1.0), (1.2, 1.5)])
def test_sampled_loop_takes_the_local_slope(v, ratio):
    # square law about 0.3 V, whose chord over the trim's 0.7 to 1.1 V is 1.2 GHz/V
    vctrl = synthetic_loop.VCTRL
    freq = np.broadcast_to(1e9 * (vctrl - 0.3) ** 2, (4, 8, vctrl.size))
    params = synthetic_loop.parameters(ring=Ring(vctrl, freq))
    loop = figures.sampled_loop_at(params, 20, 1, 4, 31, v)
    kvco = loop.kvco_over_n * 20
    assert kvco == pytest.approx(2e9 * (v - 0.3), rel=1e-9)
    assert kvco / 1.2e9 == pytest.approx(ratio, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_rows_in_both_orders(order):
    rows = [{"bw_mhz": 2.5, "bw_other_mhz": 3.0, "pm_deg": 60.0, "pm_other_deg": 62.0},
            {"bw_mhz": 3.5, "bw_other_mhz": 3.2, "pm_deg": 66.0, "pm_other_deg": 57.0}][::order]
    assert figures.worst(rows) == (2.5, 3.5, 57.0)
    assert all(math.isnan(value) for value in figures.worst(rows + [{"band": 3}]))


def test_lock_point_of_a_curve():
    ring = synthetic_loop.ring()
    v = figures.lock_point(ring, 1, 4, 800e6)
    assert float(ring.frequency(1, 4, v)) == pytest.approx(800e6, rel=1e-9)
    assert figures.lock_point(ring, 1, 4, 5e9) is None


# parameter sets

def test_missing_pump_codes_are_named():
    params = synthetic_loop.parameters(pump=synthetic_loop.pump(codes=(32, 34)))
    with pytest.raises(ParameterError, match=r"codes \[31, 33\]"):
        figures.figures(params)


def test_a_ring_that_cannot_reach_every_divider_fails_its_rows():
    slow = synthetic_loop.ring(scales=(0.5, 0.55, 0.6, 0.65))
    params = synthetic_loop.parameters(ring=slow)
    result = figures.figures(params, dividers=[12, 20])
    assert 20 in result["failed"]
    assert math.isnan(result["bw_min_mhz"]) and math.isnan(result["relock_us"])


def test_round_trip_through_json():
    params = synthetic_loop.parameters()
    again = LoopParameters.from_json(params.to_json())
    assert again.r2 == params.r2 and np.array_equal(again.ring.freq, params.ring.freq)
    text = params.to_json("a generator")
    assert json.loads(text)["generated_by"] == "a generator"
    assert LoopParameters.from_json(text).c3 == params.c3


@pytest.mark.parametrize("damage", ["missing", "garbled", "nan", "shape", "presets", "text"])
def test_damaged_parameter_sets_fail(damage):
    data = json.loads(synthetic_loop.parameters().to_json())
    if damage == "missing":
        del data["c2"]
    elif damage == "garbled":
        data["r2"] = "8.3k"
    elif damage == "nan":
        data["ring"]["freq"][0][0][0] = float("nan")
    elif damage == "shape":
        data["pump"]["i_up"] = data["pump"]["i_up"][:-1]
    elif damage == "presets":
        data["presets"] = [0.9, 0.7, 1.1]
    text = "{corner: tt" if damage == "text" else json.dumps(data)
    with pytest.raises(ParameterError):
        LoopParameters.from_json(text)


def test_figures_need_a_parameter_set():
    with pytest.raises(ParameterError):
        figures.figures({"corner": "tt"})
    ring = synthetic_loop.ring()
    four_bands = type(ring)(ring.vctrl, ring.freq[:, :4])
    with pytest.raises(ParameterError, match="4 bands"):
        figures.figures(synthetic_loop.parameters(ring=four_bands))


def test_unmeasured_curves_refuse_use():
    freq = np.full((2, 8, 3), np.nan)
    freq[1] = 1e9
    freq[0, 7] = 0.8e9
    ring = Ring([0.5, 0.9, 1.3], freq)
    assert ring.frequency(0, 7, 0.9) == pytest.approx(0.8e9)
    with pytest.raises(ParameterError, match="not measured"):
        ring.frequency(0, 3, 0.9)
    partly = freq.copy()
    partly[0, 2, 1] = 1e9
    with pytest.raises(ParameterError, match="partly"):
        Ring([0.5, 0.9, 1.3], partly)
    with pytest.raises(ParameterError):
        Ring([0.5, 0.9, 1.3], np.where(np.isnan(freq), np.inf, freq))


def test_range_search_reads_its_own_run():
    freq = np.full((4, 8, 3), np.nan)
    freq[2] = np.linspace(0.5e9, 1.3e9, 8)[:, None] * np.array([0.9, 1.0, 1.1])
    top = (0.7e9, 0.9e9, 1.2e9, 1.5e9)
    ring = Ring([0.7, 0.9, 1.1], freq, top)
    assert ring.top_frequency(1, 1.1) == 0.9e9
    result = trim.calibrate_ring(ring, (0.7, 0.9, 1.1), 20)
    assert result["range_"] == 2
    assert [step[0] for step in result["range_steps"]] == [0, 1, 2]
    with pytest.raises(ParameterError):
        Ring([0.7, 0.9, 1.1], freq, top[:3])
    with pytest.raises(ParameterError):
        Ring([0.7, 0.9, 1.1], freq, (0.7e9, math.nan, 1.2e9, 1.5e9))
    again = LoopParameters.from_json(synthetic_loop.parameters().to_json())
    assert again.ring.top == ()


# charge share and on-time skew

def shared_pump():
    base = synthetic_loop.pump(codes=(20, 30, 40))
    share = np.array([[0.70, 0.69, 0.68], [0.80, 0.79, 0.78], [0.96, 0.95, 0.95]])
    return Pump(base.codes, base.vctrl, base.i_up, base.i_dn, (200e-12, 700e-12, 2e-9), share)


@pytest.mark.parametrize("code, expected", [(30, (0.80, False)), (25, (0.75, True)), (36, (0.896, True)),
                                            (12, (0.70, True)), (55, (0.96, True))])
def test_charge_share_takes_the_nearest_measured_codes(code, expected):
    share, estimated = shared_pump().charge_share(code)
    assert (share, estimated) == (pytest.approx(expected[0]), expected[1])


def test_charge_share_spread_and_a_set_without_charge_runs():
    assert shared_pump().share_spread() == pytest.approx(0.02)
    bare = synthetic_loop.pump(charge=None)
    assert bare.charge_share(31) == (1.0, True) and bare.share_spread() is None
    with pytest.raises(ParameterError):
        Pump(bare.codes, bare.vctrl, bare.i_up, bare.i_dn, (700e-12, 200e-12, 2e-9), np.ones((63, 3)))
    with pytest.raises(ParameterError):
        Pump(bare.codes, bare.vctrl, bare.i_up, bare.i_dn, (200e-12, 700e-12, 2e-9), np.ones((63, 2)))


def test_sampled_loop_takes_the_share_of_its_code():
    params = synthetic_loop.parameters(pump=synthetic_loop.pump(charge=0.5), skew=10e-12)
    halved = synthetic_loop.pump(charge=None)
    halved = Pump(halved.codes, halved.vctrl, 0.5 * halved.i_up, 0.5 * halved.i_dn)
    loop = figures.sampled_loop_at(params, 20, 1, 4, 31, 0.9)
    same = figures.sampled_loop_at(synthetic_loop.parameters(pump=halved, skew=10e-12), 20, 1, 4, 31, 0.9)
    assert loop.share == 0.5 and loop.skew == 10e-12
    assert linear.crossover(loop) == pytest.approx(linear.crossover(same), rel=1e-12)
    whole = synthetic_loop.parameters(pump=synthetic_loop.pump(charge=None), skew=10e-12)
    assert linear.crossover(loop)[0] < 0.75 * linear.crossover(figures.sampled_loop_at(whole, 20, 1, 4, 31, 0.9))[0]


def test_share_and_skew_round_trip_and_an_older_set_reads():
    params = synthetic_loop.parameters(pump=shared_pump(), skew=-12e-12)
    again = LoopParameters.from_json(params.to_json())
    assert again.skew == -12e-12 and again.pump.widths == (200e-12, 700e-12, 2e-9)
    assert np.array_equal(again.pump.share, params.pump.share)

    older = json.loads(synthetic_loop.parameters().to_json())
    for key in ("share", "widths"):
        del older["pump"][key]
    del older["skew"]
    older = LoopParameters.from_json(json.dumps(older))
    assert older.skew is None and older.pump.share is None
    notes = figures.pump_estimates(older)
    assert set(notes) == {"charge_share", "static_phase_ps"}
    assert figures.pump_estimates(synthetic_loop.parameters(pump=synthetic_loop.pump(charge=(0.80, 0.78, 0.77)),
                                                            skew=0.0)) == {}


def test_a_skew_beyond_the_overlap_is_refused():
    with pytest.raises(ParameterError, match="skew"):
        synthetic_loop.parameters(skew=200e-12)
