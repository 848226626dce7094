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
