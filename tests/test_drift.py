import pytest

from bolster_ring import drift


def test_drift_of_a_known_set():
    assert drift.drift_pct({-40: 800e6, 27: 900e6, 125: 1000e6}) == pytest.approx(200 / 9)


def test_drift_takes_the_extremes_in_either_order():
    rising = drift.drift_pct({-40: 800e6, 27: 1000e6, 125: 1100e6})
    falling = drift.drift_pct({-40: 1100e6, 27: 1000e6, 125: 800e6})
    assert rising == falling == pytest.approx(30.0)
    assert drift.drift_pct({-40: 950e6, 27: 1000e6, 125: 1020e6}) == pytest.approx(7.0)


@pytest.mark.parametrize("frequencies", [
    {-40: 800e6, 125: 1000e6},
    {27: 900e6},
    {-40: 800e6, 27: 0.0, 125: 1000e6},
    {-40: float("nan"), 27: 900e6},
    {-40: "fast", 27: 900e6},
])
def test_drift_refuses_a_missing_or_garbled_set(frequencies):
    with pytest.raises(ValueError):
        drift.drift_pct(frequencies)


# rings at the other temperatures for the model bench

import pathlib

import numpy as np
from cases import synthetic_loop

from bolster_ring import corner as corners
from bolster_ring import spice
from bolster_ring.model import temperature, trim
from bolster_ring.model.parameters import Ring

HEADER = "* run at tt\n.include models.spice\n.option seed=1\n.temp 27\n.param vdd=1.8\n"


def test_header_temperature_and_its_change():
    assert drift.header_temperature(HEADER) == 27
    changed = drift.header_at(HEADER, -40)
    assert drift.header_temperature(changed) == -40
    assert changed.replace(".temp -40", ".temp 27") == HEADER


@pytest.mark.parametrize("text", [HEADER.replace(".temp 27\n", ""), HEADER + ".temp 125\n",
                                  HEADER.replace(".temp 27", ".temp hot")])
def test_header_without_one_temperature_is_refused(text):
    with pytest.raises(ValueError):
        drift.header_temperature(text)
    with pytest.raises(ValueError):
        drift.header_at(text, 125)


def corner(tmp_path, temp=27):
    header = tmp_path / "header.spice"
    header.write_text(HEADER.replace(".temp 27", f".temp {temp}"))
    return corners.Corner("tt", 1.8, header, tmp_path / "cells.spice", tmp_path)


def test_corner_at_temperature_keeps_everything_but_the_temperature(tmp_path):
    own = corner(tmp_path)
    cold = drift.corner_at_temperature(own, -40, tmp_path / "cold")
    assert cold.netlist == own.netlist and cold.vdd == 1.8 and cold.name == "tt_-40C"
    text = cold.header.read_text()
    assert drift.header_temperature(text) == -40
    assert text.splitlines()[1:] == drift.header_at(HEADER, -40).splitlines()


def test_reference_bands_bracket_the_bands_that_the_calibration_picks():
    ring = synthetic_loop.ring()
    picked = {}
    for n in trim.DIVIDERS:
        calibration = trim.calibrate_ring(ring, (0.7, 0.9, 1.1), n)
        picked.setdefault(calibration["range_"], []).append(calibration["band"])
    references = temperature.reference_bands(ring, (0.7, 0.9, 1.1), {0, 1, 3})
    for range_, bands in picked.items():
        assert references[range_] == (max(min(bands) - 1, 0), min(max(bands) + 1, trim.BANDS - 1))
    assert references[3] == (3, 5) and 3 not in picked


def test_scaled_ring_interpolates_the_ratio_between_the_reference_bands():
    # 1.02 in band 2 and 1.08 in band 5 give 1.04 in band 3 and 1.10 in band 6, at every point
    ring = synthetic_loop.ring()
    tilt = np.linspace(0.99, 1.01, ring.vctrl.size)
    measured = {1: (ring.curve(1, 2) * 1.02 * tilt, ring.curve(1, 5) * 1.08 * tilt)}
    scaled = temperature.scaled_ring(ring, {1: (2, 5)}, measured, (1, 2, 3, 4))
    for band, ratio in ((0, 0.98), (2, 1.02), (3, 1.04), (5, 1.08), (6, 1.10), (7, 1.12)):
        assert np.allclose(scaled.freq[1, band], ring.freq[1, band] * ratio * tilt, rtol=1e-12)
    assert np.isnan(scaled.freq[[0, 2, 3]]).all() and scaled.top == (1, 2, 3, 4)


def test_scaled_ring_from_three_points_carries_a_straight_ratio_to_the_ends():
    ring = synthetic_loop.ring()
    points = temperature.preset_points(ring, (0.7, 0.9, 1.1))
    tilt = 1.05 + 0.1 * (ring.vctrl - 0.9)
    measured = {2: tuple(ring.curve(2, band)[list(points)] * tilt[list(points)] for band in (3, 6))}
    scaled = temperature.scaled_ring(ring, {2: (3, 6)}, measured, points=points)
    assert np.allclose(scaled.freq[2], ring.freq[2] * tilt, rtol=1e-12)
    with pytest.raises(ValueError):
        temperature.scaled_ring(ring, {2: (3, 6)}, measured, points=(3, 2, 1))


@pytest.mark.parametrize("curve", [np.full(3, 1e9), np.full(synthetic_loop.VCTRL.size, np.nan),
                                   -np.ones(synthetic_loop.VCTRL.size)])
def test_scaled_ring_refuses_a_garbled_curve(curve):
    ring = synthetic_loop.ring()
    with pytest.raises(ValueError):
        temperature.scaled_ring(ring, {1: (4, 6)}, {1: (ring.curve(1, 4), curve)})


def test_scaled_ring_needs_two_bands():
    ring = synthetic_loop.ring()
    with pytest.raises(ValueError):
        temperature.scaled_ring(ring, {1: (5, 5)}, {1: (ring.curve(1, 5), ring.curve(1, 5))})
    with pytest.raises(ValueError):
        temperature.scaled_ring(ring, {1: (4, 6)}, {1: (ring.curve(1, 4),)})


@pytest.fixture
def runs(monkeypatch):
    # each temperature scales the synthetic ring by its own factor, as the oscillator runs would report it
    ring = synthetic_loop.ring()
    scale = {-40: 0.9, 27: 1.0, 125: 1.1}
    made = []

    def temp_of(where):
        return drift.header_temperature(pathlib.Path(where.header).read_text())

    def range_tops(where, workdir):
        made.append(("tops", temp_of(where)))
        return tuple(scale[temp_of(where)] * ring.freq[:, -1, -1])

    def band_curves(where, range_, bands, points, workdir, f_top=None):
        made.append(("band", temp_of(where), range_, tuple(bands)))
        assert np.allclose(points, (0.7, 0.9, 1.1))
        index = [int(np.argmin(abs(ring.vctrl - v))) for v in points]
        return np.array([scale[temp_of(where)] * ring.curve(range_, band)[index] for band in bands])

    def ring_curves(where, workdir, curves, grid, top):
        made.append(("ring", temp_of(where), tuple(sorted(curves))))
        freq = np.full(ring.freq.shape, np.nan)
        for range_, bands in curves.items():
            freq[range_, bands] = scale[temp_of(where)] * ring.freq[range_, bands]
        return Ring(ring.vctrl, freq, top)

    monkeypatch.setattr(drift.blocks, "range_tops", range_tops)
    monkeypatch.setattr(drift.oscillator, "band_curves", band_curves)
    monkeypatch.setattr(drift.blocks, "ring_curves", ring_curves)
    return ring, made


def measured_ring(ring, ranges):
    freq = np.full(ring.freq.shape, np.nan)
    freq[list(ranges)] = ring.freq[list(ranges)]
    return Ring(ring.vctrl, freq, tuple(ring.freq[:, -1, -1]))


@pytest.mark.parametrize("own", [27, -40])
def test_other_temperatures_measure_one_band_a_range(runs, tmp_path, own):
    ring, made = runs
    factor = {-40: 0.9, 27: 1.0, 125: 1.1}[own]
    here = measured_ring(Ring(ring.vctrl, factor * ring.freq), range(4))
    found = drift.measure_temperatures(corner(tmp_path, own), tmp_path, here)
    others = sorted({-40, 27, 125} - {own})
    assert sorted(temp for kind, temp, *_ in made if kind == "tops") == others
    bands = [entry for entry in made if entry[0] == "band"]
    assert all(len(entry[3]) == 2 for entry in bands)
    assert sorted({entry[1] for entry in bands}) == others
    assert found.corner_temp == own and list(found.rings) == [-40, 27, 125]
    for temp, scale in ((-40, 0.9), (27, 1.0), (125, 1.1)):
        measured = ~np.isnan(found.rings[temp].freq[:, 0, 0])
        assert np.allclose(found.rings[temp].freq[measured], scale * ring.freq[measured], rtol=1e-12)
    assert found.rings[own] is here


def test_a_range_in_use_that_the_corner_lacks_is_measured_here(runs, tmp_path):
    ring, made = runs
    used = set()
    for scale in (0.9, 1.0, 1.1):
        used |= drift.ranges_in_use(tuple(scale * ring.freq[:, -1, -1]))
    assert used - {0}
    found = drift.measure_temperatures(corner(tmp_path), tmp_path, measured_ring(ring, {0}))
    assert found.extra_ranges == tuple(sorted(used - {0}))
    assert ("ring", 27, found.extra_ranges) in made
    assert np.allclose(found.rings[27].freq[list(used)], ring.freq[list(used)])


def test_every_band_mode_measures_whole_ranges(runs, tmp_path):
    ring, made = runs
    found = drift.measure_temperatures(corner(tmp_path), tmp_path, measured_ring(ring, range(4)), every_band=True)
    assert found.references is None
    assert sorted(entry[1] for entry in made if entry[0] == "ring") == [-40, 125]
    assert np.allclose(found.rings[125].freq, 1.1 * ring.freq)


def test_a_corner_at_another_temperature_is_refused(runs, tmp_path):
    ring, _ = runs
    with pytest.raises(ValueError, match="85"):
        drift.measure_temperatures(corner(tmp_path, 85), tmp_path, measured_ring(ring, range(4)))


def test_a_failed_run_fails_the_drift(runs, monkeypatch, tmp_path):
    ring, _ = runs

    def broken(*args, **kwargs):
        raise spice.SimulationError("no clock")

    monkeypatch.setattr(drift.oscillator, "band_curves", broken)
    with pytest.raises(spice.SimulationError):
        drift.measure_temperatures(corner(tmp_path), tmp_path, measured_ring(ring, range(4)))
