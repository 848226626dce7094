import concurrent.futures

import numpy as np

from bolster_ring import behaviour, detector, loopfilter, measure, oscillator, pump, spice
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

    def measure(range_):
        return oscillator.band_curves(corner, range_, curves[range_], points, workdir / f"range{range_}",
                                      f_top=top[range_])

    ranges = sorted(curves)
    with concurrent.futures.ThreadPoolExecutor(len(ranges)) as pool:
        for range_, found in zip(ranges, pool.map(spice.carried(measure), ranges)):
            freq[range_, curves[range_]] = found
    return Ring(points, freq, top)


def band_lag(corner, workdir, range_, band, points, f_top):
    # The ring's lag behind vctrl from the run that ring_curves made for this band, with the steps rebuilt
    # as that run placed them. Returns the median and the lag of every step.
    steps = oscillator.band_steps(corner, range_, band, list(points), f_top)
    edges, windows = oscillator.schedule(steps)
    step_times = np.array(edges[1:len(windows) + 1]) + 0.5 * oscillator.RAMP
    path = workdir / f"range{range_}" / f"r{range_}_b{band}" / "steps.dat"
    table = spice.read_table(path)
    if "v(clk_out)" not in table:
        raise spice.SimulationError(f"{path}: no v(clk_out)")
    clock = measure.crossings(table["time"], table["v(clk_out)"], corner.vdd / 2)
    return behaviour.control_lag(clock, windows, step_times)


def ring_lags(corner, workdir, ring):
    # {(range, band): lag, or the reason there is none} of every band that ring_curves measured
    lags = {}
    for range_, band in np.argwhere(~np.isnan(ring.freq[:, :, 0])):
        try:
            lags[int(range_), int(band)] = band_lag(corner, workdir, int(range_), int(band), ring.vctrl,
                                                    ring.top[range_])[0]
        except ValueError as error:
            lags[int(range_), int(band)] = error
    return lags


def model_ring(corner, workdir, dividers=trim.DIVIDERS, every_range=False, top=None):
    # every band of the ranges that the search picks for some N, or of every range
    top = range_tops(corner, workdir) if top is None else top
    picked = {trim.range_search(lambda trial: top[trial], n)[0] for n in dividers}
    if every_range:
        picked = set(range(trim.RANGES))
    return ring_curves(corner, workdir, {range_: list(range(trim.BANDS)) for range_ in picked}, MODEL_GRID, top)


def submit(pool, function, *args):
    return pool.submit(spice.in_background, function, *args)


def start_detector(pool, corner, workdir):
    # what needs no ring curve: detector reset and slip window, leakage on vctrl
    presets = corner.presets()
    return {
        "reset": submit(pool, detector.reset_time, corner, workdir / "reset"),
        "window": submit(pool, lambda: min(abs(edge) for edge in detector.slip_window(corner, workdir / "slip"))),
        "leak": submit(pool, pump.leakage, corner, presets[1], workdir / "leakage"),
    }


def start_pump_and_filter(pool, corner, workdir, codes, filter_at, lock_points=None):
    # The pump at each code in a run of its own, since every operating point is solved afresh. Its charge
    # runs start vctrl at the code's lock point where one is given, else at the deck's own vstart.
    points = scaled(PUMP_GRID, corner)
    range_, band, code = filter_at
    codes = sorted(codes)
    lock_points = lock_points or {}
    return {
        "codes": codes,
        "points": points,
        "currents": [submit(pool, pump.pump_currents, corner, [one], points, workdir / "pump" / f"code{one}")
                     for one in codes],
        "shares": [submit(pool, pump.charge_shares, corner, [one], workdir / "charge" / f"code{one}",
                          lock_points.get(one)) for one in codes],
        "values": submit(pool, loopfilter.filter_values, corner, workdir / "filter", corner.presets()[1], range_,
                         band, code),
    }


def start_static(pool, corner, workdir, vctrl, code):
    # steering and detector-width terms at one lock point
    return {"static": submit(pool, detector.static_budget, corner, workdir / "static", vctrl, code)}


def assemble(corner, ring, started, ring_lag=0.0):
    currents = [job.result() for job in started["currents"]]
    shares = np.vstack([job.result() for job in started["shares"]])
    values = started["values"].result()
    static = started["static"].result() if "static" in started else None
    return LoopParameters(
        corner=corner.name, vdd=corner.vdd, fref=FREF, ring=ring,
        pump=Pump(tuple(started["codes"]), started["points"], np.vstack([up for up, _ in currents]),
                  np.vstack([dn for _, dn in currents]), pump.CHARGE_WIDTHS, shares),
        r2=values.r2, c2=values.c2, c3=values.c3, t_reset=started["reset"].result(),
        i_leak=started["leak"].result(), presets=corner.presets(), slip_window=started["window"].result(),
        skew=None if static is None else detector.on_time_skew(static), ring_lag=ring_lag)


def loop_parameters(corner, workdir, ring, codes, filter_at, lock_points=None, static_at=None, ring_lag=0.0):
    # the pump, filter and detector around a measured ring, each behind the bench's critical runs, and the
    # steering and detector-width budget at static_at, a (vctrl, code) pair
    with concurrent.futures.ThreadPoolExecutor(8) as pool:
        started = start_detector(pool, corner, workdir)
        started.update(start_pump_and_filter(pool, corner, workdir, codes, filter_at, lock_points))
        if static_at is not None:
            started.update(start_static(pool, corner, workdir, *static_at))
        return assemble(corner, ring, started, ring_lag)
