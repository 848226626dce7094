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
