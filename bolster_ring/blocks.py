import concurrent.futures

import numpy as np

from bolster_ring import detector, loopfilter, oscillator, pump
from bolster_ring.model import trim
from bolster_ring.model.parameters import LoopParameters, Pump, Ring

FREF = 50e6

# control voltages at 1.8 V, scaled with the supply as the presets are
RING_GRID = np.round(np.arange(0.4, 1.5001, 0.1), 3)
PUMP_GRID = np.round(np.arange(0.1, 1.7001, 0.1), 3)


def scaled(grid, corner):
    return grid * corner.vdd / 1.8


def ring_curves(corner, workdir, range_, bands, freq=None):
    # every other curve stays unmeasured (NaN)
    points = scaled(RING_GRID, corner)
    freq = np.full((trim.RANGES, trim.BANDS, points.size), np.nan) if freq is None else freq.copy()
    freq[range_, list(bands)] = oscillator.band_curves(corner, range_, list(bands), points,
                                                       workdir / f"range{range_}")
    return Ring(points, freq)


def model_ring(corner, workdir, dividers=trim.DIVIDERS):
    # the top band of every range for the range search, then every band of the ranges it picks
    ring = None
    for range_ in range(trim.RANGES):
        ring = ring_curves(corner, workdir / "top", range_, [trim.RANGE_BAND], None if ring is None else ring.freq)
    vhi = corner.presets()[2]
    picked = {trim.range_search(lambda trial: ring.frequency(trial, trim.RANGE_BAND, vhi), n)[0] for n in dividers}
    for range_ in sorted(picked):
        ring = ring_curves(corner, workdir, range_, range(trim.RANGE_BAND), ring.freq)
    return ring


def loop_parameters(corner, workdir, ring, codes, filter_at):
    # the pump, filter and detector around a measured ring, side by side
    presets = corner.presets()
    points = scaled(PUMP_GRID, corner)
    range_, band, code = filter_at
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        currents = pool.submit(pump.pump_currents, corner, sorted(codes), points, workdir / "pump")
        values = pool.submit(loopfilter.filter_values, corner, workdir / "filter", presets[1], range_, band, code)
        reset = pool.submit(detector.reset_time, corner, workdir / "reset")
        window = pool.submit(detector.slip_window, corner, workdir / "slip")
        leak = pool.submit(pump.leakage, corner, presets[1], workdir / "leakage")
        i_up, i_dn = currents.result()
        values = values.result()
        return LoopParameters(
            corner=corner.name, vdd=corner.vdd, fref=FREF, ring=ring,
            pump=Pump(tuple(sorted(codes)), points, i_up, i_dn),
            r2=values.r2, c2=values.c2, c3=values.c3, t_reset=reset.result(), i_leak=leak.result(),
            presets=presets, slip_window=window.result())
