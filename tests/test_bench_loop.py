import numpy as np
import pytest

from bolster_ring import bench_loop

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
