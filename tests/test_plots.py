import math
import pathlib
import shutil

import numpy as np
import pytest

from bolster_ring import bench_vco, plots
from bolster_ring.model import noise

CASES = pathlib.Path(__file__).parent / "cases" / "plots"
PNG_LIMIT = 100_000


def small_png(path):
    data = path.read_bytes()
    return data[:8] == b"\x89PNG\r\n\x1a\n" and len(data) < PNG_LIMIT


def test_lock_track_of_the_case():
    time, error, vctrl = plots.read_lock(CASES / "lock.csv")
    assert time.size == 40
    assert time[0] == pytest.approx(20e-9)
    assert error[0] == pytest.approx(2e-9)
    assert vctrl[0] == pytest.approx(0.92)


def test_lock_transient_plot(tmp_path):
    out = tmp_path / "lock.png"
    plots.lock_transient([("settling run", CASES / "lock.csv"), ("transistor run", CASES / "lock_transistor.csv")],
                         out, "made-up case")
    assert small_png(out)


def test_lock_track_refuses_bad_tables(tmp_path):
    with pytest.raises(FileNotFoundError, match="missing"):
        plots.read_lock(tmp_path / "lock.csv")
    swapped = tmp_path / "swapped.csv"
    swapped.write_text("time_s,vctrl_v,phase_error_s\n0,0.9,1e-9\n2e-8,0.9,1e-9\n")
    with pytest.raises(ValueError, match="header"):
        plots.read_lock(swapped)
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("time_s,phase_error_s,vctrl_v\n0,1e-9,0.9\n2e-8,nan?,0.9\n")
    with pytest.raises(ValueError):
        plots.read_lock(garbled)
    backwards = tmp_path / "backwards.csv"
    backwards.write_text("time_s,phase_error_s,vctrl_v\n4e-8,1e-9,0.9\n2e-8,1e-9,0.9\n")
    with pytest.raises(ValueError, match="rise"):
        plots.read_lock(backwards)


def test_tuning_table_reads_back_in_hertz(tmp_path):
    path = tmp_path / "tuning.csv"
    bench_vco.write_table(path, np.array([0.6, 0.9, 1.2]), np.array([[500e6, 550e6, 600e6], [700e6, 770e6, 840e6]]))
    vctrl, freq, names = plots.read_tuning(path)
    assert vctrl.tolist() == pytest.approx([0.6, 0.9, 1.2])
    assert freq[0].tolist() == pytest.approx([500e6, 550e6, 600e6])
    assert freq[1][2] == pytest.approx(840e6)
    assert names == ["band0", "band1"]
    out = tmp_path / "tuning.png"
    plots.tuning_curves([("tt", 1.8, path), ("ss_hot", 1.71, path)], out, "made-up case")
    assert small_png(out)


def test_tuning_table_needs_band_columns(tmp_path):
    path = tmp_path / "tuning.csv"
    path.write_text("vctrl_v,f_mhz\n0.6,500\n0.9,600\n")
    with pytest.raises(ValueError, match="band"):
        plots.read_tuning(path)


def flat_budget(level):
    f = np.logspace(3, 9, 61)
    output = {"vco": np.full(f.size, level), "pump": np.full(f.size, level / 4)}
    jitter = {name: noise.jitter_rms(f, psd, 1e9) for name, psd in output.items()}
    return noise.Budget(f, 1e9, output, jitter)


def test_spectrum_round_trip_with_a_known_jitter(tmp_path):
    path = tmp_path / "noise.csv"
    noise.write_spectrum(path, flat_budget(1e-12))
    budget = noise.read_spectrum(path, 1e9)
    assert list(budget.output) == ["vco", "pump"]
    expected = math.sqrt(1e-12 * (25e6 - 10e3)) / (2 * math.pi * 1e9)
    assert budget.jitter["vco"] == pytest.approx(expected, rel=1e-5)
    assert budget.jitter["pump"] == pytest.approx(expected / 2, rel=1e-5)
    assert budget.total == pytest.approx(expected * math.sqrt(1.25), rel=1e-5)
    out = tmp_path / "noise.png"
    plots.phase_noise(budget, out, "made-up case")
    assert small_png(out)


def test_spectrum_refuses_a_wrong_total(tmp_path):
    path = tmp_path / "noise.csv"
    noise.write_spectrum(path, flat_budget(1e-12))
    lines = path.read_text().splitlines()
    lines[5] = ",".join(lines[5].split(",")[:-1] + ["2.0e-12"])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="sum"):
        noise.read_spectrum(path, 1e9)
    path.write_text("frequency_hz,vco_rad2_hz\n1e3,1e-12\n1e4,1e-12\n")
    with pytest.raises(ValueError, match="phase-noise table"):
        noise.read_spectrum(path, 1e9)


def signoff_folder(tmp_path):
    runs = tmp_path / "spec"
    for corner in plots.SIGNOFF_CORNERS:
        folder = runs / "vco" / corner
        folder.mkdir(parents=True)
        bench_vco.write_table(folder / "tuning.csv", np.array([0.6, 0.9, 1.2]),
                              np.array([[500e6, 550e6, 600e6], [580e6, 640e6, 700e6]]))
        (folder / "range_search.csv").write_text("range,count,target,band7_vref_hi_mhz\n0,197,256,771.5\n"
                                                 "1,259,256,1013.7\n")
    (runs / "loop" / "tt").mkdir(parents=True)
    for corner, level in zip(plots.SIGNOFF_CORNERS, (1e-12, 3e-12, 2e-12)):
        (runs / "model" / corner).mkdir(parents=True)
        noise.write_spectrum(runs / "model" / corner / "noise.csv", flat_budget(level))
    return runs


def test_plots_of_a_signoff_folder(tmp_path):
    runs = signoff_folder(tmp_path)
    assert plots.chosen_range(runs / "vco" / "tt" / "range_search.csv") == 1
    for name in ("lock.csv", "lock_transistor.csv"):
        shutil.copy(CASES / name, runs / "loop" / "tt" / name)
    plots.main([str(runs), str(tmp_path / "out"), "--run", "made-up run"])
    for name in ("tuning.png", "lock_tt.png", "phase_noise_ss_hot.png"):
        assert small_png(tmp_path / "out" / name)


def test_chosen_range_of_a_search_that_stops_at_once(tmp_path):
    path = tmp_path / "range_search.csv"
    path.write_text("range,count,target,band7_vref_hi_mhz\n0,301,256,1175.8\n")
    assert plots.chosen_range(path) == 0
    path.write_text("range,count,target,band7_vref_hi_mhz\n")
    with pytest.raises(ValueError, match="at least 1 rows"):
        plots.chosen_range(path)


def test_a_missing_run_fails_and_the_others_are_drawn(tmp_path):
    runs = signoff_folder(tmp_path)
    with pytest.raises(SystemExit, match="lock.csv: missing"):
        plots.main([str(runs), str(tmp_path / "out")])
    assert small_png(tmp_path / "out" / "tuning.png")
    assert small_png(tmp_path / "out" / "phase_noise_ss_hot.png")
    assert not (tmp_path / "out" / "phase_noise_tt.png").exists()
    assert not (tmp_path / "out" / "lock_tt.png").exists()


def test_worst_corner_in_either_order():
    low, high = flat_budget(1e-12), flat_budget(4e-12)
    assert plots.worst_corner({"tt": low, "ff_cold": high}) == "ff_cold"
    assert plots.worst_corner({"ff_cold": low, "tt": high}) == "tt"


def test_noise_needs_every_corner(tmp_path):
    runs = signoff_folder(tmp_path)
    (runs / "model" / "ff_cold" / "noise.csv").unlink()
    with pytest.raises(SystemExit, match="ff_cold/noise.csv"):
        plots.main([str(runs), str(tmp_path / "out"), "--only", "noise"])
