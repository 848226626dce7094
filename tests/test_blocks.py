import pathlib
import tempfile
import types

import numpy as np
import pytest

from bolster_ring import blocks, spice


def fake_corner(tmp_path):
    return types.SimpleNamespace(name="tt", vdd=1.8, directory=tmp_path, presets=lambda: (0.7, 0.9, 1.1))


@pytest.fixture
def leaves(monkeypatch):
    # each code gives its own current, so a row out of order shows
    runs = []

    def currents(corner, codes, points, workdir):
        runs.append(codes)
        return np.full((1, points.size), codes[0] * 4e-6), np.full((1, points.size), codes[0] * 4.1e-6)

    def shares(corner, codes, workdir, vstart=None):
        runs.append(("charge", codes[0], vstart))
        return np.array([[1 - codes[0] / 1000, 0.97, 0.96]])

    monkeypatch.setattr(blocks.pump, "pump_currents", currents)
    monkeypatch.setattr(blocks.pump, "charge_shares", shares)
    monkeypatch.setattr(blocks.pump, "leakage", lambda corner, v, workdir: 1e-10)
    monkeypatch.setattr(blocks.loopfilter, "filter_values", lambda *args: types.SimpleNamespace(
        r2=8.3e3, c2=41e-12, c3=1e-12))
    monkeypatch.setattr(blocks.detector, "reset_time", lambda corner, workdir: 480e-12)
    monkeypatch.setattr(blocks.detector, "slip_window", lambda corner, workdir: (-0.42e-9, 0.40e-9))
    monkeypatch.setattr(blocks, "LoopParameters", lambda **fields: fields)
    monkeypatch.setattr(blocks, "Pump", lambda codes, points, i_up, i_dn, widths, share: (codes, i_up, i_dn,
                                                                                          widths, share))
    return runs


def test_pump_codes_run_apart_and_stack_in_code_order(leaves, tmp_path):
    params = blocks.loop_parameters(fake_corner(tmp_path), tmp_path, "ring", {34, 29, 31}, (0, 7, 34))
    codes, i_up, i_dn, widths, share = params["pump"]
    assert codes == (29, 31, 34)
    assert sorted(run for run in leaves if run[0] != "charge") == [[29], [31], [34]]
    assert sorted(run for run in leaves if run[0] == "charge") == [("charge", code, None) for code in (29, 31, 34)]
    assert widths == (200e-12, 700e-12, 2e-9)
    assert np.allclose(share[:, 0], [0.971, 0.969, 0.966])
    assert params["skew"] is None
    assert np.allclose(i_up[:, 0], [116e-6, 124e-6, 136e-6])
    assert np.allclose(i_dn[:, 0], [118.9e-6, 127.1e-6, 139.4e-6])
    assert params["slip_window"] == pytest.approx(0.40e-9)
    assert params["t_reset"] == pytest.approx(480e-12)


def test_failed_pump_run_fails_the_parameters(leaves, monkeypatch, tmp_path):
    def broken(corner, codes, points, workdir):
        raise spice.SimulationError(f"code {codes[0]}: no results")

    monkeypatch.setattr(blocks.pump, "pump_currents", broken)
    with pytest.raises(spice.SimulationError):
        blocks.loop_parameters(fake_corner(tmp_path), tmp_path, "ring", {31}, (0, 7, 31))


def test_detector_runs_go_in_the_background(monkeypatch, tmp_path):
    seen = []
    monkeypatch.setattr(blocks.detector, "reset_time",
                        lambda corner, workdir: seen.append(spice._thread.background) or 480e-12)
    monkeypatch.setattr(blocks.detector, "slip_window", lambda corner, workdir: (-0.4e-9, 0.4e-9))
    monkeypatch.setattr(blocks.pump, "leakage", lambda corner, v, workdir: 0.0)
    import concurrent.futures
    with concurrent.futures.ThreadPoolExecutor(3) as pool:
        started = blocks.start_detector(pool, fake_corner(tmp_path), tmp_path)
        assert started["reset"].result() == pytest.approx(480e-12)
    assert seen == [True]


def test_charge_runs_start_at_each_code_lock_point_and_skew_is_carried(leaves, monkeypatch, tmp_path):
    import concurrent.futures
    budget = {"detector_widths_c": 0.9e-15, "steering_c": 0.3e-15, "slope_a": 100e-6}
    monkeypatch.setattr(blocks.detector, "static_budget", lambda corner, workdir, vctrl, code: budget)
    corner = fake_corner(tmp_path)
    with concurrent.futures.ThreadPoolExecutor(4) as pool:
        started = blocks.start_detector(pool, corner, tmp_path)
        started.update(blocks.start_pump_and_filter(pool, corner, tmp_path, {31, 40}, (0, 7, 31), {40: 1.05}))
        started.update(blocks.start_static(pool, corner, tmp_path, 1.05, 40))
        params = blocks.assemble(corner, "ring", started)
    assert sorted(run for run in leaves if run[0] == "charge") == [("charge", 31, None), ("charge", 40, 1.05)]
    assert params["skew"] == pytest.approx(12e-12)


def test_failed_charge_run_fails_the_parameters(leaves, monkeypatch, tmp_path):
    def broken(corner, codes, workdir, vstart=None):
        raise spice.SimulationError("pump_charge.txt: no results")

    monkeypatch.setattr(blocks.pump, "charge_shares", broken)
    with pytest.raises(spice.SimulationError):
        blocks.loop_parameters(fake_corner(tmp_path), tmp_path, "ring", {31}, (0, 7, 31))


def stepped_clock(corner, points, f_top, lag, workdir, range_=1, band=3):
    # a clock whose frequency follows each step of vctrl through a first-order lag, written as the band's run
    steps = blocks.oscillator.band_steps(corner, range_, band, list(points), f_top)
    edges, _ = blocks.oscillator.schedule(steps)
    t = np.arange(0.0, edges[-1] + 1e-9, 2e-12)
    target = np.full(t.size, 600e6 * (1 + 0.6 * (steps[0].vctrl - 0.5)))
    for step, edge in zip(steps[1:], edges[1:]):
        target[t >= edge + 0.5 * blocks.oscillator.RAMP] = 600e6 * (1 + 0.6 * (step.vctrl - 0.5))
    freq = np.empty(t.size)
    freq[0] = target[0]
    decay = np.exp(-2e-12 / lag)
    for index in range(1, t.size):
        freq[index] = target[index - 1] + (freq[index - 1] - target[index - 1]) * decay
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (freq[1:] + freq[:-1]) * 2e-12)])
    clock = np.where(phase % 1 < 0.5, corner.vdd, 0.0)
    path = workdir / f"range{range_}" / f"r{range_}_b{band}"
    path.mkdir(parents=True)
    np.savetxt(path / "steps.dat", np.column_stack([t, clock]), header="time v(clk_out)", comments="")


@pytest.mark.parametrize("lag", [1.0e-9, 2e-9])
def test_band_lag_from_the_curve_run(tmp_path, lag):
    corner = fake_corner(tmp_path)
    points = blocks.scaled(blocks.MODEL_GRID, corner)
    stepped_clock(corner, points, 1.0e9, lag, tmp_path)
    found, each = blocks.band_lag(corner, tmp_path, 1, 3, points, 1.0e9)
    assert each.size == points.size - 1
    assert found == pytest.approx(lag, rel=0.05)


def test_band_lag_reads_short_where_the_wait_is():
    # the 10 ns wait after a 0.2 V step leaves part of a 4 ns tail inside the window
    corner = fake_corner(pathlib.Path())
    with tempfile.TemporaryDirectory() as folder:
        points = blocks.scaled(blocks.MODEL_GRID, corner)
        stepped_clock(corner, points, 1.0e9, 4e-9, pathlib.Path(folder))
        found, _ = blocks.band_lag(corner, pathlib.Path(folder), 1, 3, points, 1.0e9)
    assert 0.85 * 4e-9 < found < 0.92 * 4e-9


def test_band_lag_needs_its_run(tmp_path):
    corner = fake_corner(tmp_path)
    points = blocks.scaled(blocks.MODEL_GRID, corner)
    with pytest.raises(spice.SimulationError):
        blocks.band_lag(corner, tmp_path, 1, 3, points, 1.0e9)
    path = tmp_path / "range1" / "r1_b3"
    path.mkdir(parents=True)
    (path / "steps.dat").write_text("time v(fb)\n0 0\n1e-9 1.8\n")
    with pytest.raises(spice.SimulationError):
        blocks.band_lag(corner, tmp_path, 1, 3, points, 1.0e9)


def test_ring_lags_cover_the_measured_bands(tmp_path):
    corner = fake_corner(tmp_path)
    points = blocks.scaled(blocks.MODEL_GRID, corner)
    stepped_clock(corner, points, 1.0e9, 2e-9, tmp_path, band=3)
    flat = tmp_path / "range1" / "r1_b5"
    flat.mkdir(parents=True)
    (flat / "steps.dat").write_text("time v(clk_out)\n0 0\n1e-6 0\n")
    freq = np.full((4, 8, points.size), np.nan)
    freq[1, 3] = freq[1, 5] = np.linspace(600e6, 700e6, points.size)
    ring = blocks.Ring(points, freq, (0.8e9, 1.0e9, 1.2e9, 1.4e9))
    lags = blocks.ring_lags(corner, tmp_path, ring)
    assert set(lags) == {(1, 3), (1, 5)}
    assert lags[1, 3] == pytest.approx(2e-9, rel=0.05)
    assert isinstance(lags[1, 5], Exception)
