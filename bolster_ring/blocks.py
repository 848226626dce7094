import concurrent.futures

import numpy as np

from bolster_ring import detector, loopfilter, oscillator, pump
from bolster_ring.model import trim
from bolster_ring.model.parameters import LoopParameters, Pump, Ring

FREF = 50e6

# control voltages at 1.8 V, scaled with the supply as the presets are; the model grid holds the presets
MODEL_GRID = np.round(np.arange(0.5, 1.3001, 0.2), 3)
CURVE_GRID = np.round(np.arange(0.5, 1.3001, 0.1), 3)
PUMP_GRID = np.round(np.arange(0.1, 1.7001, 0.1), 3)


def scaled(grid, corner):
    return grid * corner.vdd / 1.8


def range_tops(corner, workdir):
    # the top band at vref_hi in every range, from one run, as the range search counts it
    tops = oscillator.range_frequencies(corner, workdir)
    for top in tops:
        if isinstance(top, Exception):
            raise top
    return tuple(tops)


def ring_curves(corner, workdir, curves, grid, top):
    # curves: {range: [bands]}; every other curve stays unmeasured (NaN)
    points = scaled(grid, corner)
    freq = np.full((trim.RANGES, trim.BANDS, points.size), np.nan)
    for range_, bands in sorted(curves.items()):
        freq[range_, bands] = oscillator.band_curves(corner, range_, bands, points, workdir / f"range{range_}",
                                                     f_top=top[range_])
    return Ring(points, freq, top)


def model_ring(corner, workdir, dividers=trim.DIVIDERS, every_range=False):
    # every band of the ranges that the search picks for some N, or of every range
    top = range_tops(corner, workdir)
    picked = {trim.range_search(lambda trial: top[trial], n)[0] for n in dividers}
    if every_range:
        picked = set(range(trim.RANGES))
    return ring_curves(corner, workdir, {range_: list(range(trim.BANDS)) for range_ in picked}, MODEL_GRID, top)


def loop_parameters(corner, workdir, ring, codes, filter_at):
    # the pump, filter and detector around a measured ring, side by side
    presets = corner.presets()
    points = scaled(PUMP_GRID, corner)
    range_, band, code = filter_at
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        currents = pool.submit(pump.pump_currents, corner, sorted(codes), points, workdir / "pump")
        values = pool.submit(loopfilter.filter_values, corner, workdir / "filter", presets[1], range_, band, code)
        reset = pool.submit(detector.reset_time, corner, workdir / "reset")
        window = pool.submit(lambda: min(abs(edge) for edge in detector.slip_window(corner, workdir / "slip")))
        leak = pool.submit(pump.leakage, corner, presets[1], workdir / "leakage")
        i_up, i_dn = currents.result()
        values = values.result()
        return LoopParameters(
            corner=corner.name, vdd=corner.vdd, fref=FREF, ring=ring,
            pump=Pump(tuple(sorted(codes)), points, i_up, i_dn),
            r2=values.r2, c2=values.c2, c3=values.c3, t_reset=reset.result(), i_leak=leak.result(),
            presets=presets, slip_window=window.result())
