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
