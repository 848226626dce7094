import math

import numpy as np
from scipy.optimize import brentq

from bolster_ring.model import discrete, linear, transient, trim
from bolster_ring.model import filter as loop_filter
from bolster_ring.model.parameters import LoopParameters, ParameterError

RELOCK_N = 20

ESTIMATES = {
    "relock_us": "the restart error is the plan's 3 ns and the entry step is left out, because no exit was "
                 "simulated for this run",
    "cold_start_us": "count windows are placed back to back without the controller's own overhead, and the "
                     "preset amplifier (80 uA slew, 100 ohm assumed), the 2 us bias wait and the 3 ns restart "
                     "error at the release are the plan's figures",
}


def lock_point(ring, range_, band, target):
    # vctrl where the measured curve gives the target frequency, or None outside the measured span
    v = ring.vctrl
    miss = ring.curve(range_, band) - target
    if miss[0] > 0 or miss[-1] < 0:
        return None
    return brentq(lambda value: float(ring.frequency(range_, band, value)) - target, v[0], v[-1], xtol=1e-9)


def sampled_loop_at(params, n, range_, band, code, v):
    kvco = float(params.ring.gain(range_, band, v))
    i_up, i_dn = params.pump.currents(code, v)
    share, _ = params.pump.charge_share(code)
    network = loop_filter.loop_filter(params.r2, params.c2, params.c3)
    return discrete.sampled_loop(network, 1 / params.fref, kvco / n, i_up, i_dn, params.t_reset, params.i_leak,
                                 share, params.skew or 0.0, params.ring_lag)


def loop_figures(loop):
    # bandwidth and margin with the current that flows at equilibrium, then with the other one
    at_rest = "up" if loop.tau_static > 0 else "dn"
    other = "dn" if at_rest == "up" else "up"
    (fc, margin), (fc_other, margin_other) = linear.crossover(loop, at_rest), linear.crossover(loop, other)
    return {"bw_mhz": fc / 1e6, "pm_deg": margin, "bw_other_mhz": fc_other / 1e6, "pm_other_deg": margin_other}


def worst(rows):
    # extremes over every N and both pump currents, or NaN when any N has no figure
    if any("bw_mhz" not in row for row in rows):
        return math.nan, math.nan, math.nan
    bandwidths = [value for row in rows for value in (row["bw_mhz"], row["bw_other_mhz"])]
    margins = [value for row in rows for value in (row["pm_deg"], row["pm_other_deg"])]
    return min(bandwidths), max(bandwidths), min(margins)


def figures(params, dividers=trim.DIVIDERS, exits=None):
    # exits: {n: {"restart_error": s, "entry_step": V}} from simulations of the standby exit at each N
    if not isinstance(params, LoopParameters):
        raise ParameterError(f"figures: needs LoopParameters, got {type(params).__name__}")
    if params.ring.freq.shape[1] != trim.BANDS:
        bands = params.ring.freq.shape[1]
        raise ParameterError(f"figures: the ring has {bands} bands, the controller {trim.BANDS}")
    codes = trim.trim_codes(params.ring, params.presets, params.fref, dividers)
    missing = sorted(set(codes.values()) - set(params.pump.codes))
    if missing:
        raise ParameterError(f"figures: the pump was not measured at codes {missing}, which the trim picks")

    rows, failed = {}, {}
    for n in dividers:
        calibration = trim.calibrate_ring(params.ring, params.presets, n, params.fref)
        range_, band, code = calibration["range_"], calibration["band"], calibration["code"]
        row = {"range": range_, "band": band, "code": code, "cal_error": calibration["cal_error"],
               "band_error": calibration["band_error"], "trim_d": calibration["d"]}
        rows[n] = row
        if calibration["lock_point"] is not None:
            vlo, _, vhi = params.presets
            row["lock_point_estimate_v"] = vlo + (vhi - vlo) * (calibration["lock_point"] - trim.VREF_LO) / (
                trim.VREF_HI - trim.VREF_LO)
        v = lock_point(params.ring, range_, band, n * params.fref)
        if v is None:
            failed[n] = f"no lock point in range {range_} band {band} over the measured vctrl"
            continue

        loop = sampled_loop_at(params, n, range_, band, code, v)
        row.update(lock_point_v=v, kvco_mhz_per_v=loop.kvco_over_n * n / 1e6, i_up_ua=loop.i_up / loop.share * 1e6,
                   i_dn_ua=loop.i_dn / loop.share * 1e6, share=loop.share, static_phase_ps=loop.tau_static * 1e12)
        try:
            row.update(loop_figures(loop))
        except ValueError as error:
            failed[n] = str(error)
            continue

        if exits is not None and n not in exits:
            failed[n] = "no simulated standby exit"
            continue
        try:
            start = transient.cold_start(params, n)
            standby = transient.relock(start["chip"], start["closed"], **({} if exits is None else exits[n]))
        except (ValueError, transient.Unsettled) as error:
            failed[n] = f"transient: {error}"
            continue

        # The curves are held flat outside their measured vctrl, so a run that leaves that span is marked.
        chip = start["chip"]
        low = max(params.ring.vctrl[0], params.pump.vctrl[0])
        high = min(params.ring.vctrl[-1], params.pump.vctrl[-1])
        row.update(vctrl_low_v=chip.vctrl_low, vctrl_high_v=chip.vctrl_high,
                   outside_measured_span=bool(chip.vctrl_low < low or chip.vctrl_high > high))
        row.update(cold_start_us=start["time"] * 1e6, lock_after_release_us=start["lock"]["lock_time"] * 1e6,
                   first_error_ps=float(start["lock"]["errors"][0]) * 1e12, relock_us=standby["time"] * 1e6,
                   relock_first_error_ps=float(standby["lock"]["errors"][0]) * 1e12,
                   droop_mv=standby["droop"] * 1e3, settled_ps=standby["lock"]["settled"] * 1e12,
                   relock_restart_error_ps=standby["restart_error"] * 1e12,
                   relock_entry_step_mv=standby["entry_step"] * 1e3,
                   relock_ring_start_cycles=standby["ring_start_cycles"])

    bw_min, bw_max, pm_min = worst(list(rows.values()))
    relocks = {n: row["relock_us"] for n, row in rows.items() if "relock_us" in row}
    cold = {n: row["cold_start_us"] for n, row in rows.items() if "cold_start_us" in row}
    complete = len(relocks) == len(rows)
    worst_relock = max(relocks, key=relocks.get) if relocks else None
    return {
        "source": "model",
        "corner": params.corner,
        "bw_min_mhz": bw_min,
        "bw_max_mhz": bw_max,
        "pm_min_deg": pm_min,
        "relock_us": relocks[worst_relock] if complete else math.nan,
        "relock_n20_us": relocks.get(RELOCK_N, math.nan),
        "relock_worst_n": worst_relock,
        "cold_start_us": max(cold.values()) if complete else math.nan,
        "lock_point_min_v": min((row["lock_point_v"] for row in rows.values() if "lock_point_v" in row),
                                default=math.nan),
        "lock_point_max_v": max((row["lock_point_v"] for row in rows.values() if "lock_point_v" in row),
                                default=math.nan),
        "per_n": rows,
        "failed": failed,
        "outside_measured_span": [n for n, row in rows.items() if row.get("outside_measured_span")],
        "estimates": {name: text for name, text in ESTIMATES.items()
                      if exits is None or name != "relock_us"} | pump_estimates(params),
    }


def pump_estimates(params):
    # what the pump and detector terms rest on where the parameter set lacks their runs
    notes = {}
    if params.pump.share is None:
        notes["charge_share"] = "no charge run on the real filter, so the DC current is taken whole"
    if params.skew is None:
        notes["static_phase_ps"] = "no static budget run, so the steering and detector-width terms are left out"
    return notes


def print_table(result):
    print(f"{'N':>3} {'range':>5} {'band':>4} {'code':>4} {'lock V':>7} {'BW MHz':>7} {'PM deg':>7} "
          f"{'static ps':>9} {'relock us':>9} {'cold us':>8}")
    for n, row in result["per_n"].items():
        cells = [row.get(key, np.nan) for key in ("lock_point_v", "bw_mhz", "pm_deg", "static_phase_ps",
                                                   "relock_us", "cold_start_us")]
        print(f"{n:>3} {row['range']:>5} {row['band']:>4} {row['code']:>4} {cells[0]:7.3f} {cells[1]:7.2f} "
              f"{cells[2]:7.1f} {cells[3]:9.1f} {cells[4]:9.3f} {cells[5]:8.1f}")
