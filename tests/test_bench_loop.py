import dataclasses
import math
import re

import numpy as np
import pytest
from cases import synthetic_loop

from bolster_ring import bench_loop
from bolster_ring.model import trim
from bolster_ring.model.figures import lock_point

VDD = 1.8
N = 20
FREF = 50e6


def square(t, period, delay, duty=0.5):
    phase = np.mod(t - delay, period) / period
    return np.where(phase < duty, VDD, 0.0)


def synthetic_table(error_of_cycle, cycles=60, current=5e-3, step=5e-12):
    # ideal square waves; fb of cycle k lags ref by error_of_cycle(k)
    t = np.arange(0, cycles / FREF, step)
    ref = square(t, 1 / FREF, 0.25e-9)
    k = np.floor((t - 0.25e-9) / (1 / FREF))
    fb = square(t - np.vectorize(error_of_cycle)(np.clip(k, 0, None)), 1 / FREF, 0.25e-9, duty=0.2)
    out = square(t, 1 / (N * FREF), 0.25e-9)
    return {"time": t, "v(ref)": ref, "v(fb)": fb, "v(clk_out)": out,
            "v(xtop.vctrl)": np.full_like(t, 0.9), "i(vsense)": np.full_like(t, current)}


def test_known_loop_figures():
    # 1 ns error until cycle 10, then 30 ps, so lock comes at the reference edge of cycle 10
    table = synthetic_table(lambda k: 1e-9 if k < 10 else 30e-12)
    t_fine = 35 / FREF
    figures = bench_loop.loop_figures(table, VDD, N, t_close=2 / FREF, t_fine=t_fine)
    assert figures["lock_us"] == pytest.approx(1e6 * (10 / FREF + 0.25e-9 - 2 / FREF), abs=1e-3)
    assert figures["static_phase_ps"] == pytest.approx(30, abs=3)
    assert figures["power_mw"] == pytest.approx(5e-3 * VDD * 1e3, rel=1e-3)
    assert figures["held_cycles"] >= 20
    assert figures["spur_dbc"] < -60


def test_sign_of_static_phase_follows_fb():
    early = bench_loop.loop_figures(synthetic_table(lambda k: -40e-12), VDD, N, 0, 35 / FREF)
    late = bench_loop.loop_figures(synthetic_table(lambda k: 40e-12), VDD, N, 0, 35 / FREF)
    assert early["static_phase_ps"] == pytest.approx(-40, abs=3)
    assert late["static_phase_ps"] == pytest.approx(40, abs=3)


def test_unsettled_run_fails():
    table = synthetic_table(lambda k: 1e-9 * (-1) ** k)
    with pytest.raises(ValueError):
        bench_loop.loop_figures(table, VDD, N, 0, 35 / FREF)


def test_short_fine_run_fails():
    table = synthetic_table(lambda k: 0.0)
    with pytest.raises(ValueError):
        bench_loop.loop_figures(table, VDD, N, 0, 50 / FREF)


def test_deck_parameters_replace_one_line():
    template = "title\n.param n_div=20 b0=0\nr1 a 0 1\n"
    deck = bench_loop.loop_deck({"n_div": 12, "b0": 1}, template)
    assert ".param n_div=12 b0=1" in deck
    with pytest.raises(ValueError):
        bench_loop.loop_deck({"n_div": 12}, "title\nr1 a 0 1\n")


def test_release_follows_the_controller():
    t_div, t_close = bench_loop.release_times()
    # rising reference edges at 10 ns + k 20 ns, falling edges 10 ns later
    assert (t_div - bench_loop.CLOCK_TO_OUT - 10e-9) % 20e-9 == pytest.approx(0.0, abs=1e-15)
    assert t_close - t_div == pytest.approx(30e-9)
    assert (t_close - bench_loop.CLOCK_TO_OUT) % 20e-9 == pytest.approx(0.0, abs=1e-15)


def test_loop_params_carry_the_start():
    start = {"range": 2, "band": 5, "code": 37, "preset": "hi", "preset_v": 1.1}
    params, t_close, t_fine = bench_loop.loop_params(13, start)
    assert [params[f"b{i}"] for i in range(3)] == [1, 0, 1]
    assert [params[f"r{i}"] for i in range(2)] == [0, 1]
    assert [params[f"c{i}"] for i in range(6)] == [1, 0, 1, 0, 0, 1]
    assert [params[f"n{i}"] for i in range(5)] == [1, 0, 1, 1, 0]
    assert (params["p0"], params["p1"]) == (1, 1)
    assert float(params["vpreset"]) == pytest.approx(1.1)
    assert t_fine - t_close == pytest.approx((bench_loop.RUN_CYCLES - bench_loop.HELD_CYCLES + 0.5) / FREF)
    lo = bench_loop.loop_params(13, start | {"preset": "lo"})[0]
    mid = bench_loop.loop_params(13, start | {"preset": "mid"})[0]
    assert (lo["p0"], lo["p1"]) == (1, 0) and (mid["p0"], mid["p1"]) == (0, 1)


def locked_table(error_of_cycle, cycles=30, drop_out=None):
    table = synthetic_table(error_of_cycle, cycles)
    if drop_out is not None:
        # one output cycle swallowed
        t = table["time"]
        table["v(clk_out)"] = np.where((t > drop_out) & (t < drop_out + 1 / (N * FREF)), 0.0, table["v(clk_out)"])
    return table


def test_lock_figures_of_a_correcting_loop():
    table = locked_table(lambda k: 100e-12 * 0.5 ** max(k - 2, 0) + 10e-12)
    figures = bench_loop.lock_figures(table, VDD, N, t_close=2 / FREF, t_fine=4.5 / FREF)
    assert figures["lock_first_error_ps"] == pytest.approx(110, abs=3)
    assert figures["static_phase_ps"] == pytest.approx(10, abs=3)
    assert figures["correction_sign"] == 1
    assert figures["count_ok"] == 1
    assert figures["held_cycles"] >= 20
    assert figures["power_mw"] == pytest.approx(5e-3 * VDD * 1e3, rel=1e-3)


def test_lock_figures_see_a_wrong_sign_and_a_lost_count():
    away = bench_loop.lock_figures(locked_table(lambda k: {2: 100e-12, 3: 150e-12, 4: 180e-12, 5: 200e-12}.get(k, 0.0)),
                                   VDD, N, 2 / FREF, 4.5 / FREF)
    assert away["correction_sign"] == -1
    dropped = bench_loop.lock_figures(locked_table(lambda k: 100e-12 if k < 3 else 0.0, drop_out=15.3 / FREF),
                                      VDD, N, 2 / FREF, 4.5 / FREF)
    assert dropped["count_ok"] == 0
    with pytest.raises(ValueError):
        bench_loop.lock_figures(locked_table(lambda k: 100e-12, cycles=20), VDD, N, 2 / FREF, 4.5 / FREF)


def test_lock_schedule_places_the_reference_before_fb():
    t_div = 10.35e-9
    fb = np.array([5e-9, 31.4e-9, 51.4e-9])
    t_ref, t_pfd, t_fine, t_stop = bench_loop.lock_schedule(fb, t_div, 0.1e-9)
    paired = t_ref + 0.1e-9 + bench_loop.PAIRED_EDGE / FREF
    assert paired == pytest.approx(31.4e-9 - bench_loop.LOCK_ERROR)
    assert t_pfd == pytest.approx(paired - 0.1e-9 - 10e-9)
    assert t_div < t_pfd < paired
    assert t_stop - paired == pytest.approx((bench_loop.LOCK_START_CYCLES + bench_loop.HELD_CYCLES) / FREF + 2e-9)
    with pytest.raises(ValueError):
        bench_loop.lock_schedule(fb[:1], t_div, 0.1e-9)
    with pytest.raises(ValueError):
        bench_loop.lock_schedule([12e-9], t_div, 0.1e-9)


def test_lock_params_hold_no_preset():
    start = {"range": 1, "band": 7, "code": 41}
    params, t_div = bench_loop.lock_params(20, start, 1.1463)
    assert (params["p0"], params["p1"], params["cp0"]) == (0, 0, 1)
    assert float(params["vpreset"]) == pytest.approx(1.1463)
    assert float(params["t_pfd"]) > float(params["t_stop"])
    assert t_div == pytest.approx(10e-9 + bench_loop.CLOCK_TO_OUT)


def test_settle_deck_carries_the_table():
    template = "title\n.param n_div=20 c0=0\nbring 0 offset i=1*(time > 1 ? pwl(v(lag), 0.5, 0, 1.3, 0) : 0)\n"
    deck = bench_loop.settle_deck({"n_div": 16, "c0": 1}, [0.5, 0.9], [-0.1, 0.02], template)
    assert ".param n_div=16 c0=1" in deck
    assert "pwl(v(lag), 0.5, -0.1, 0.9, 0.02)" in deck
    with pytest.raises(ValueError):
        bench_loop.settle_deck({"n_div": 16}, [0.5, 0.9], [-0.1, 0.02], "title\n.param n_div=20\n")


def test_input_capacitance_in_its_band():
    f = np.array([1e6, 2e6, 5e6, 10e6, 100e6])
    assert bench_loop.input_capacitance(f, [5e-15, 5e-15, 5.1e-15, 5.2e-15, 9e-15]) == pytest.approx(5.05e-15)
    with pytest.raises(ValueError):
        bench_loop.input_capacitance(f, [0, 0, 0, 0, 0])
    with pytest.raises(ValueError):
        bench_loop.input_capacitance(f, None)


def test_edge_rows_written_with_the_header(tmp_path):
    table = {"time": np.array([0.0, 1e-6]), "v(vctrl)": np.array([0.9, 1.0])}
    rows = bench_loop.edge_rows(table, np.array([0.5e-6]), np.array([20e-12]), "v(vctrl)")
    path = tmp_path / "lock.csv"
    bench_loop.write_edges(path, rows)
    lines = path.read_text().splitlines()
    assert lines[0] == "time_s,phase_error_s,vctrl_v"
    assert [float(x) for x in lines[1].split(",")] == pytest.approx([0.5e-6, 20e-12, 0.95])
    with pytest.raises(ValueError):
        bench_loop.edge_rows(table, np.array([0.5e-6]), np.array([20e-12]), "v(xtop.vctrl)")


def test_run_from_lock_drops_bypass():
    deck = bench_loop.without_bypass(".option method=trap klu abstol=1e-10 bypass=1\n.tran 20p 1u\n")
    assert ".option method=trap klu abstol=1e-10 bypass=0" in deck
    assert "bypass=1" not in bench_loop.without_bypass(bench_loop.DECK.read_text())
    with pytest.raises(ValueError):
        bench_loop.without_bypass(".option method=trap klu\n")


# model from the transistor run's start

def synthetic_start(n=16):
    params = synthetic_loop.parameters(i_leak=0.0)
    calibration = trim.calibrate_ring(params.ring, params.presets, n)
    start = {"range": calibration["range_"], "band": calibration["band"], "code": calibration["code"]}
    return params, start, lock_point(params.ring, start["range"], start["band"], n * FREF)


@pytest.mark.parametrize("first", [50e-12, -50e-12])
def test_model_from_lock_starts_with_the_run(first):
    params, start, v_lock = synthetic_start()
    times, errors = bench_loop.model_from_lock(params, start, 16, v_lock, first, 26 / FREF)
    assert times[:27] == pytest.approx(np.arange(27) / FREF, abs=1e-12)
    assert errors[0] == pytest.approx(first, abs=0.01e-12)

    # the first pulses move the error towards zero, and it has not crossed zero after one of them
    assert 0 < errors[1] / first < 0.9
    assert abs(errors[26]) < 0.2 * abs(first)


def test_model_from_lock_against_known_tracks():
    params, start, v_lock = synthetic_start()
    model_times, model_errors = bench_loop.model_from_lock(params, start, 16, v_lock, 50e-12, 26 / FREF)
    ref_times = 10e-9 + model_times[:27]
    errors = model_errors[:27]

    # the model's own track agrees, a 5 ps offset after the first edge is 10% of a 50 ps start
    same = bench_loop.compare_from_lock(params, start, 16, v_lock, ref_times, errors, 9e-9)
    assert same["transistor_step_error_pct"] == pytest.approx(0.0, abs=0.01)
    offset = errors + np.where(np.arange(27) > 0, 5e-12, 0.0)
    shifted = bench_loop.compare_from_lock(params, start, 16, v_lock, ref_times, offset, 9e-9)
    assert shifted["transistor_step_error_pct"] == pytest.approx(10.0, abs=0.01)
    assert shifted["transistor_model_static_phase_ps"] == pytest.approx(1e12 * np.mean(errors[-10:]), abs=0.01)

    # a correction of the wrong sign, and the edges before the detector's release left out
    away = bench_loop.compare_from_lock(params, start, 16, v_lock, ref_times, 2 * errors[0] - errors, 9e-9)
    assert away["transistor_step_error_pct"] > 100
    late = bench_loop.compare_from_lock(params, start, 16, v_lock, ref_times, offset, ref_times[0] + 1e-9)
    assert late["transistor_step_error_pct"] > 10.5

    # a missing edge in the middle still leaves the run's own cycles to compare
    kept = np.arange(27) != 13
    gap = bench_loop.compare_from_lock(params, start, 16, v_lock, ref_times[kept], offset[kept], 9e-9)
    assert gap["transistor_step_error_pct"] == pytest.approx(10.0, abs=0.01)


def test_model_from_lock_needs_its_inputs():
    params, start, v_lock = synthetic_start()
    ref_times = 10e-9 + np.arange(27) / FREF
    errors = np.full(27, 50e-12)
    with pytest.raises(ValueError):
        bench_loop.compare_from_lock(params, start, 16, v_lock, ref_times, errors, ref_times[-1])
    with pytest.raises(ValueError):
        bench_loop.compare_from_lock(params, start, 16, math.nan, ref_times, errors, 9e-9)
    with pytest.raises(ValueError):
        bench_loop.compare_from_lock(params, start, 16, v_lock, ref_times, errors[:-1], 9e-9)
    with pytest.raises(ValueError):
        bench_loop.compare_from_lock(params, start, 16, v_lock, ref_times, np.zeros(27), 9e-9)
    with pytest.raises(ValueError):
        bench_loop.model_from_lock(params, start, 16, v_lock, 50e-12, 0.0)


def test_lag_reaches_the_model_runs():
    params, start, v_lock = synthetic_start()
    lagged_params = dataclasses.replace(params, ring_lag=5e-9)
    plain = bench_loop.model_from_lock(params, start, 16, v_lock, 50e-12, 26 / FREF)[1]
    lagged = bench_loop.model_from_lock(lagged_params, start, 16, v_lock, 50e-12, 26 / FREF)[1]
    assert lagged[0] == pytest.approx(plain[0], abs=0.01e-12)
    assert np.max(np.abs(lagged - plain)) > 0.1e-12
    preset = dict(start, preset="hi", preset_v=1.1)
    plain = bench_loop.model_track(params, preset, 16, 600e-12, 40 / FREF)[1]
    lagged = bench_loop.model_track(lagged_params, preset, 16, 600e-12, 40 / FREF)[1]
    assert plain[0] == pytest.approx(600e-12, abs=0.01e-12) and lagged[0] == pytest.approx(600e-12, abs=0.01e-12)
    assert np.max(np.abs(lagged - plain)) > 0.1e-12


def test_figures_without_the_lag_take_their_own_names():
    seen = []

    def compare(model, *args):
        seen.append(model.ring_lag)
        return {"step_error_pct": 3.0, "transistor_step_error_pct": 4.0, "transistor_model_static_phase_ps": 1.0}

    params = dataclasses.replace(synthetic_start()[0], ring_lag=2e-9)
    figures = bench_loop.without_lag(compare, params, 1, 2)
    assert seen == [0.0]
    assert figures == {"nolag_step_error_pct": 3.0, "transistor_nolag_step_error_pct": 4.0,
                       "transistor_nolag_model_static_phase_ps": 1.0}
    assert {"model_nolag", "model_transistor_nolag", "model_full_nolag"} <= set(bench_loop.RUNS)


FIGURE_LINE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S*)")


def test_unbound_figures_print_whatever_their_value(capsys):
    assert bench_loop.print_unbound(lambda: {"transistor_step_error_pct": 612.5,
                                             "transistor_model_static_phase_ps": -31.0}, "model_transistor")
    lines = capsys.readouterr().out.splitlines()
    assert lines[:2] == ["transistor_step_error_pct = 612.5", "transistor_model_static_phase_ps = -31"]
    assert lines[2].endswith(bench_loop.RUNS["model_transistor"])


def test_unbound_figures_that_fail_are_reported_not_printed(capsys):
    def broken():
        raise ValueError("step_error: the tracks share 3 of 27 reference edges")

    assert bench_loop.print_unbound(broken, "model_nolag") is None
    out = capsys.readouterr().out
    assert "no figures from the " + bench_loop.RUNS["model_nolag"] in out
    assert not any(FIGURE_LINE.match(line) for line in out.splitlines())
    with pytest.raises(KeyError):
        bench_loop.print_unbound(broken, "no_such_run")
