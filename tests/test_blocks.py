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

    monkeypatch.setattr(blocks.pump, "pump_currents", currents)
    monkeypatch.setattr(blocks.pump, "leakage", lambda corner, v, workdir: 1e-10)
    monkeypatch.setattr(blocks.loopfilter, "filter_values", lambda *args: types.SimpleNamespace(
        r2=8.3e3, c2=41e-12, c3=1e-12))
    monkeypatch.setattr(blocks.detector, "reset_time", lambda corner, workdir: 480e-12)
    monkeypatch.setattr(blocks.detector, "slip_window", lambda corner, workdir: (-0.42e-9, 0.40e-9))
    monkeypatch.setattr(blocks, "LoopParameters", lambda **fields: fields)
    monkeypatch.setattr(blocks, "Pump", lambda codes, points, i_up, i_dn: (codes, i_up, i_dn))
    return runs


def test_pump_codes_run_apart_and_stack_in_code_order(leaves, tmp_path):
    params = blocks.loop_parameters(fake_corner(tmp_path), tmp_path, "ring", {34, 29, 31}, (0, 7, 34))
    codes, i_up, i_dn = params["pump"]
    assert codes == (29, 31, 34)
    assert sorted(leaves) == [[29], [31], [34]]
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
