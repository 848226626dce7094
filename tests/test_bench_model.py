import dataclasses

import pytest
from cases import synthetic_loop

from bolster_ring import bench_model
from bolster_ring.model import figures, trim


def test_noise_point_is_the_model_row_at_n20():
    params = synthetic_loop.parameters()
    calibration = trim.calibrate_ring(params.ring, params.presets, bench_model.JITTER_N, params.fref)
    point = bench_model.noise_point(params.ring, calibration, params.fref)
    row = figures.figures(params, dividers=[bench_model.JITTER_N])["per_n"][bench_model.JITTER_N]
    assert point == {key: row[key] for key in ("range", "band", "code", "lock_point_v")}
    assert point["lock_point_v"] == pytest.approx(row["lock_point_v"], abs=0)


def test_no_noise_point_where_the_band_cannot_reach():
    slow = synthetic_loop.ring(scales=(0.5, 0.55, 0.6, 0.65))
    calibration = trim.calibrate_ring(slow, synthetic_loop.parameters().presets, bench_model.JITTER_N)
    assert bench_model.noise_point(slow, calibration) is None


def test_sources_at_another_point_are_refused():
    params = synthetic_loop.parameters()
    row = figures.figures(params, dividers=[bench_model.JITTER_N])["per_n"][bench_model.JITTER_N]
    point = {key: row[key] for key in ("range", "band", "code", "lock_point_v")}
    point["band"] = (point["band"] + 1) % trim.BANDS
    with pytest.raises(RuntimeError, match="differs"):
        bench_model.jitter(None, params, row, (point, None, None, None))


def test_exit_states_follow_the_trim():
    params = synthetic_loop.parameters()
    states = bench_model.exit_states(params.ring, params.presets, params.fref)
    row = figures.figures(params, dividers=[bench_model.JITTER_N])["per_n"][bench_model.JITTER_N]
    state = states[bench_model.JITTER_N]
    assert (state["range"], state["band"], state["code"]) == (row["range"], row["band"], row["code"])
    assert state["lock_point"] == pytest.approx(row["lock_point_v"], abs=0)
    assert set(states) == set(trim.DIVIDERS)


def test_report_prints_what_the_relock_used(capsys):
    params = synthetic_loop.parameters()
    measured = {n: {"entry_step": 0.5e-3, "first_edge": 60e-12, "restart_error": -150e-12} for n in (12, 20)}
    exits = {n: {"restart_error": value["restart_error"], "entry_step": value["entry_step"]}
             for n, value in measured.items()}
    result = figures.figures(params, dividers=[12, 20], exits=exits)
    bench_model.report(params, result, None, measured)
    out = capsys.readouterr().out
    assert "relock_ring_start_cycles = 2" in out
    assert "relock_entry_step_mv = 0.5\n" in out
    assert "relock_restart_error_ns = -0.15\n" in out
    assert " 20         0.500        60.0     -150.0" in out


def test_charge_runs_start_at_the_mean_lock_point_of_their_code():
    states = {12: {"code": 35, "lock_point": 0.80}, 14: {"code": 35, "lock_point": 0.78},
              20: {"code": 42, "lock_point": 1.14}}
    assert bench_model.charge_points(states) == {35: pytest.approx(0.79), 42: 1.14}


def test_report_prints_the_share_code_range_and_skew(capsys):
    pump = synthetic_loop.pump(charge=(0.80, 0.78, 0.75))
    params = synthetic_loop.parameters(pump=pump, skew=-0.5e-12)
    result = figures.figures(params, dividers=[12, 20], exits={n: {"restart_error": 0.0, "entry_step": 0.0}
                                                               for n in (12, 20)})
    bench_model.report(params, result, None, {})
    out = capsys.readouterr().out
    codes = sorted(row["code"] for row in result["per_n"].values())
    assert f"code_min = {codes[0]}\n" in out and f"code_max = {codes[-1]}\n" in out
    assert f"{codes[-1]:>4}   0.8000   0.7800   0.7500\n" in out
    assert "share_spread_points = 5.00\n" in out
    assert "share_used_min = 0.8000\n" in out and "share_used_max = 0.8000\n" in out
    assert f"k_target = {trim.K_TARGET}\n" in out and "skew_ps = -0.50\n" in out
    assert "estimate of" not in out
    for name in ("bw_min_mhz", "bw_max_mhz", "pm_min_deg", "relock_us", "cold_start_us", "slip_window_ns"):
        assert f"\n{name} = " in out


def test_report_says_when_the_set_lacks_charge_and_static_runs(capsys):
    params = synthetic_loop.parameters(pump=synthetic_loop.pump(charge=None), skew=None)
    result = figures.figures(params, dividers=[20])
    bench_model.report(params, result, None, {})
    out = capsys.readouterr().out
    assert "estimate of charge_share: no charge run" in out
    assert "estimate of static_phase_ps: no static budget run" in out


def test_static_terms_in_picoseconds(capsys):
    budget = {f"{name}_s": value for name, value in (
        ("current_mismatch", 3.71e-12), ("detector_widths", 6.22e-12), ("steering", -5.62e-12),
        ("injection", 0.05e-12), ("leakage", 0.0), ("total", 4.36e-12))}
    bench_model.print_static(budget)
    out = capsys.readouterr().out
    assert "static_steering_ps = -5.62\n" in out and "static_detector_widths_ps = 6.22\n" in out
    assert "static_total_ps = 4.36\n" in out


@pytest.mark.parametrize("order", [1, -1])
def test_report_prints_the_lag_and_its_spread(capsys, order):
    params = dataclasses.replace(synthetic_loop.parameters(), ring_lag=2.1e-9)
    result = figures.figures(params, dividers=[20])
    row = result["per_n"][20]
    lags = dict(list({(1, 2): 1.9e-9, (row["range"], row["band"]): 2.1e-9, (1, 3): 2.4e-9,
                      (1, 4): ValueError("control_lag: no step moved the frequency")}.items())[::order])
    bench_model.report(params, result, None, {}, lags)
    out = capsys.readouterr().out
    assert "ring_lag_ns = 2.1\n" in out
    assert f"ring_lag_from = range {row['range']} band {row['band']}\n" in out
    assert "ring_lag_min_ns = 1.9\n" in out and "ring_lag_max_ns = 2.4\n" in out
    assert "no lag in range 1 band 4: control_lag: no step moved the frequency" in out


def test_lag_reaches_the_model_figures():
    params = synthetic_loop.parameters()
    bare = figures.figures(params, dividers=[20])
    lagged = figures.figures(dataclasses.replace(params, ring_lag=4e-9), dividers=[20])
    assert lagged["pm_min_deg"] < bare["pm_min_deg"] - 1
    assert lagged["per_n"][20]["first_error_ps"] != bare["per_n"][20]["first_error_ps"]


# drift and tracking

def drift_rings(cold, hot):
    from bolster_ring import drift
    from bolster_ring.model.parameters import Ring

    ring = synthetic_loop.ring()
    ring = Ring(ring.vctrl, ring.freq, tuple(ring.freq[:, -1, -1]))
    rings = {temp: Ring(ring.vctrl, scale * ring.freq, tuple(scale * f for f in ring.top))
             for temp, scale in ((-40, cold), (27, 1.0), (125, hot))}
    return drift.Temperatures(27, rings, {0: (4, 7), 1: (3, 6)}, ())


@pytest.mark.parametrize("cold, hot", [(0.97, 1.03), (0.9, 1.12)])
def test_drift_phase_prints_its_figures(monkeypatch, capsys, tmp_path, cold, hot):
    from bolster_ring.model import temperature

    monkeypatch.setattr(bench_model.drift, "measure_temperatures", lambda *args, **kwargs: drift_rings(cold, hot))
    params = synthetic_loop.parameters()
    exits = {20: {"entry_step": 0.2e-3, "restart_error": 0.3e-9}}
    bench_model.drift_and_tracking(None, params, exits, tmp_path)
    out = capsys.readouterr().out
    figures_printed = dict(line.split(" = ") for line in out.splitlines() if " = " in line)

    expected = temperature.drift_margins(params, temperature.Drifting(drift_rings(cold, hot).rings))
    assert float(figures_printed["drift_margin_v"]) == pytest.approx(expected["margin_v"], abs=1e-4)
    for name in ("warming", "cooling"):
        assert int(figures_printed[f"drift_{name}_worst_n"]) == expected["directions"][name]["worst_n"]
    assert "range 0 measured in bands 4 and 7 at the other temperatures" in out
    assert float(figures_printed["track_relock_us"]) > 0 and float(figures_printed["untracked_relock_us"]) > 0
    assert "drift_cpu_s" in figures_printed
    if hot > 1.1:
        assert float(figures_printed["drift_margin_v"]) < 0
        assert "calibrated again after burst" in out or "did not lock" in out
    recalibrations = out.count("calibrated again after burst")
    assert int(figures_printed["track_recalibrations"]) == recalibrations
    assert int(figures_printed["track_recalibration_ring_cycles"]) >= recalibrations * 5000


def test_full_ramps_run_n20_or_the_worst_n_on_the_curve(capsys):
    from bolster_ring.model import temperature

    # a span of 4 C keeps the whole ramps at 2000 reference cycles
    params = synthetic_loop.parameters()
    measured = drift_rings(0.99, 1.01).rings
    rings = temperature.Drifting({-40: measured[-40], -38: measured[27], -36: measured[125]})
    margins = temperature.drift_margins(params, rings, dividers=[16, 20], tail=1e-6)
    margins["directions"]["cooling"]["runs"][20]["exact"] = None
    bench_model.full_ramps(params, rings, margins)
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert out["drift_full_warming_n"] == "20" and out["drift_full_cooling_n"] == "16"
    for name in ("warming", "cooling"):
        assert float(out[f"drift_full_{name}_exact_static_max_mv"]) < 1.0
        assert float(out[f"drift_full_{name}_least_v"]) == pytest.approx(float(out[f"drift_tail_{name}_least_v"]),
                                                                          abs=1e-4)
