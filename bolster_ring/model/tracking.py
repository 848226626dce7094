import dataclasses

import numpy as np

from bolster_ring.model import temperature, transient, trim
from bolster_ring.model.chip import Chip

STANDBY = 10e-3
RAMP = (27, 125)
LOSS_CYCLES = trim.LOSS_WINDOWS * 64

# Halves of a burst from the rising edge where the controller leaves standby for it. The ring wakes on that edge
# and the divider runs at N from the falling edge TRACK_WAKE_CYCLES later. The count holds the fb edges up to
# the sample of the falling edge TRACK_COUNT_CYCLES after that, which reaches the sequencer 2.5 cycles later.
# The divider stops on the next falling edge, takes the pulse's ratio on the rising edge after it and starts
# again on the next one, and the detector and pump run for the cycle from the falling edge after that. The
# ring stops on the rising edge after the pump, and the controller parks for one cycle.
WAKE = 0
RELEASE = WAKE + 2 * trim.TRACK_WAKE_CYCLES + 1
SAMPLE = RELEASE + 2 * trim.TRACK_COUNT_CYCLES
DECIDE = SAMPLE + 5
HOLD = DECIDE + 1
RATIO = HOLD + 1
PULSE_RELEASE = RATIO + 2
PUMP_ON = PULSE_RELEASE + 1
PUMP_OFF = PUMP_ON + 2
BURST_HALVES = PUMP_OFF + 1
BURST_CYCLES = BURST_HALVES // 2
PARK_CYCLES = 1


def burst_controls(asleep, half, n, direction=None):
    # the controls of one half of a burst; direction is that of the pulse, from DECIDE on
    if half < WAKE or half >= BURST_HALVES:
        return asleep
    awake = dataclasses.replace(asleep, vco_en=True)
    if RELEASE <= half < HOLD:
        return dataclasses.replace(awake, div_rstb=True, n=n)
    if half < RATIO:
        return awake
    if direction is None:
        raise ValueError("burst_controls: the pulse needs the count's direction")
    ratio = trim.track_ratio(n, direction)
    if half < PULSE_RELEASE:
        return dataclasses.replace(awake, n=ratio)
    pulsing = dataclasses.replace(awake, div_rstb=True, n=ratio)
    if PUMP_ON <= half < PUMP_OFF:
        return dataclasses.replace(pulsing, pfd_rstb=True, cp_en=True)
    return pulsing


def burst(chip, asleep, n):
    # one burst from a rising edge; returns the fb count and the pulse's direction
    if chip.halves % 2:
        raise ValueError("burst: must start on a rising reference edge")
    count, direction = 0, None
    for half in range(BURST_HALVES):
        edges = chip.half(burst_controls(asleep, half, n, direction)).fb
        if RELEASE <= half < SAMPLE:
            count += len(edges)
        if half == DECIDE - 1:
            direction = trim.track_direction(count)
    return count, direction


def failed(calibration):
    return calibration["band_error"] or calibration["cal_error"] or calibration["lock_point"] is None


def recalibrate(chip, closed, n):
    # The controller's calibration on the ring's curves of this moment, with the pump off and the detector in
    # reset, then the hold at the nearest preset. Starts and ends on a rising edge and returns the calibration,
    # the new loop controls and the ring's running cycles.
    if chip.halves % 2:
        raise ValueError("recalibrate: must start on a rising reference edge")
    params = chip.params
    calibration = trim.calibrate_ring(params.ring, params.presets, n, params.fref)
    windows = transient.calibration_cycles(calibration)

    # The count windows are not stepped. The searches and the trim hold vctrl on the presets for thousands of
    # cycles, far longer than R2 C2, and the trim ends at vref_hi, so the filter and the ring's lagged voltage
    # are set there at the end of the windows.
    chip.sleep(2 * windows, transient.asleep_controls(closed))
    vhi = params.presets[2]
    chip.x = [vhi, vhi] + ([vhi] if chip.lag else [])
    if failed(calibration):
        return calibration, closed, windows

    closed = transient.loop_controls(calibration["range_"], calibration["band"], calibration["code"], n)
    preset = transient.PRESET_PINS[calibration["preset"]]
    hold = dataclasses.replace(transient.asleep_controls(closed), vco_en=True, preset=preset)
    for _ in range(2 * transient.HOLD_CYCLES):
        chip.half(hold)
    return calibration, closed, windows + transient.HOLD_CYCLES


def standby(chip, closed, calibration, n, rings=None, ramp=RAMP, duration=STANDBY, tracking=True,
            fast=True):
    # Standby of duration from the next rising edge with the ring's curve moving linearly over ramp. A burst
    # runs after every TRACK_PERIOD_CYCLES asleep, counted from the park that begins the standby and from each
    # burst's own park. A burst whose stale test fails calibrates the ring again, and the bursts go on with the
    # new calibration and a pulse count of 0, until a calibration fails and leaves it stale. A standby that
    # ends during a calibration lasts until it is done. The asleep stretches take the fast path unless fast is
    # False.
    asleep = transient.asleep_controls(closed)
    start = chip.time
    total = round(duration * chip.params.fref)
    period = trim.TRACK_PERIOD_CYCLES
    bursts, recalibrations, pulses, stale_after = [], [], 0, None
    start_offset = None

    def temp_at(time):
        share = min(max((time - start) / duration, 0.0), 1.0)
        return ramp[0] + share * (ramp[1] - ramp[0])

    def asleep_for(cycles):
        if fast:
            chip.sleep(2 * cycles, asleep)
        else:
            for _ in range(2 * cycles):
                chip.half(asleep)

    # the standby itself begins with the park
    asleep_for(PARK_CYCLES)
    done = PARK_CYCLES
    while tracking and stale_after is None and done + period + BURST_CYCLES + PARK_CYCLES <= total:
        asleep_for(period)
        if rings is not None:
            chip.retune(rings.at(temp_at(chip.time)))
        count, direction = burst(chip, asleep, n)
        pulses += direction
        stale = trim.track_stale(calibration["count_lo"], calibration["d"], pulses, n, start_offset)
        bursts.append({"time": chip.time - start, "count": count, "direction": direction,
                       "v": transient.stored_voltage(chip), "stale": stale})
        if stale:
            temp = temp_at(chip.time)
            calibration, closed, cycles = recalibrate(chip, closed, n)
            asleep = transient.asleep_controls(closed)
            recalibrations.append({"after": len(bursts), "temp": temp, "range": closed.range_, "band": closed.band,
                                   "code": closed.code, "preset": calibration.get("preset"),
                                   "estimate": calibration["lock_point"], "cycles": cycles,
                                   "v": transient.stored_voltage(chip), "failed": failed(calibration)})
            pulses = 0
            if failed(calibration):
                stale_after = len(bursts)
            else:
                start_offset = trim.preset_offset(calibration["preset"], calibration["d"])
        asleep_for(PARK_CYCLES)
        done = round((chip.time - start) * chip.params.fref)
    asleep_for(max(total - done, 0))
    if rings is not None:
        chip.retune(rings.at(ramp[1]))
    return {"bursts": bursts, "pulses": pulses, "stale_after": stale_after, "recalibrations": recalibrations,
            "closed": closed}


def search_time(params, rings, n, temp):
    # a new range and band search, trim, preset and lock at temp, with the bias already settled
    start = transient.cold_start(dataclasses.replace(params, ring=rings.at(temp)), n)
    return start["time"] - transient.BIAS_WAIT


def relock_after(params, rings, n, exit_=None, tracking=True, ramp=RAMP, duration=STANDBY, settle_cycles=100):
    # Calibration and lock at ramp[0], standby while the ring drifts to ramp[1], then the exit. exit_ holds the
    # entry step and restart error of a simulated exit at N, which the bursts' releases take as well.
    exit_ = exit_ or {"entry_step": 0.0, "restart_error": transient.RESTART_ERROR_ESTIMATE}
    ring = rings.at(ramp[0])
    calibration = trim.calibrate_ring(ring, params.presets, n, params.fref)
    range_, band = calibration["range_"], calibration["band"]
    closed = transient.loop_controls(range_, band, calibration["code"], n)
    v, inside = temperature.lock_point(ring.vctrl, ring.curve(range_, band), n * params.fref)
    if not inside:
        raise ValueError(f"relock_after: N = {n} has no lock point on its band's curve at {ramp[0]} C")
    chip = transient.locked_chip(dataclasses.replace(params, ring=ring), closed, v)
    for _ in range(2 * settle_cycles):
        chip.half(closed)

    transient.enter_standby(chip, closed, exit_["entry_step"])
    chip.restart_error = exit_["restart_error"]
    held = standby(chip, closed, calibration, n, rings, ramp, duration, tracking)
    closed = held["closed"]
    end, _ = temperature.lock_point(rings.vctrl, rings.curve(closed.range_, closed.band, ramp[1]), n * params.fref)
    # the move of the lock point for one pulse as the stale test counts it, in volts at this supply
    nominal = trim.track_step(n) * (trim.VREF_HI - trim.VREF_LO) / (4 * calibration["d"]) * params.vdd / 1.8
    result = {"n": n, "range": range_, "band": band, "code": calibration["code"], "lock_point": v,
              "nominal_step": nominal, "range_end": closed.range_, "band_end": closed.band,
              "lock_point_end": end, "v_exit": transient.stored_voltage(chip), "tracking": tracking, **held}
    if held["stale_after"] is not None:
        return {**result, "path": "stale", "time": search_time(params, rings, n, ramp[1])}
    try:
        woken = transient.exit_standby(chip, closed, exit_["restart_error"])
    except transient.Unsettled:
        # the controller searches again after LOSS_WINDOWS lock windows without lock
        return {**result, "path": "lost", "time": LOSS_CYCLES / params.fref + search_time(params, rings, n, ramp[1])}
    return {**result, "path": "relock", "time": woken["time"], "first_error": float(woken["lock"]["errors"][0])}


def least_room(params, rings, ramp=RAMP, dividers=trim.DIVIDERS):
    # the N whose lock point ends nearest an edge of the window, on the band calibrated at the ramp's start
    edges = temperature.window(params.vdd)
    start = rings.at(ramp[0])
    room = {}
    for n in dividers:
        calibration = trim.calibrate_ring(start, params.presets, n, params.fref)
        curve = rings.curve(calibration["range_"], calibration["band"], ramp[1])
        room[n] = temperature.window_distance(temperature.lock_point(rings.vctrl, curve, n * params.fref)[0], edges)
    return min(room, key=room.get), room


def print_relocks(runs):
    # runs: {n: (tracked, untracked)}
    print(f"drift tracking: {STANDBY * 1e3:g} ms of standby while the ring drifts from {RAMP[0]} to {RAMP[1]} C, "
          f"a burst every {trim.TRACK_PERIOD_CYCLES} reference cycles; lock V at {RAMP[0]} C on the calibrated "
          f"band, hot V at {RAMP[1]} C on the band of the exit, recal the calibrations in standby, pulses counted "
          "since the last, exit V the stored voltage at the exit")
    print(f"{'N':>3} {'range':>5} {'band':>4} {'lock V':>6} {'hot V':>6} {'bursts':>6} {'recal':>5} {'pulses':>6} "
          f"{'stale':>5} {'exit V':>6} {'tracked':>8} {'us':>8} {'exit V':>6} {'untracked':>9} {'us':>8}")
    for n, (on, off) in runs.items():
        stale = "-" if on["stale_after"] is None else str(on["stale_after"])
        print(f"{n:>3} {on['range']:>5} {on['band']:>4} {on['lock_point']:6.3f} {on['lock_point_end']:6.3f} "
              f"{len(on['bursts']):>6} {len(on['recalibrations']):>5} {on['pulses']:>6} {stale:>5} "
              f"{on['v_exit']:6.3f} {on['path']:>8} {on['time'] * 1e6:8.3f} {off['v_exit']:6.3f} {off['path']:>9} "
              f"{off['time'] * 1e6:8.3f}")
    for n, (on, _) in runs.items():
        if not on["recalibrations"]:
            print(f"N = {n} tracked: no calibration in standby")
        for run in on["recalibrations"]:
            outcome = ("failed, so the calibration is stale" if run["failed"] else
                       f"range {run['range']}, band {run['band']}, code {run['code']}, estimated lock point "
                       f"{run['estimate']:.3f} V, held at the {run['preset']} preset")
            print(f"N = {n} tracked: calibrated again after burst {run['after']} at {run['temp']:.1f} C, {outcome}, "
                  f"the ring running {run['cycles']} reference cycles")
    recalibrations = [run for on, _ in runs.values() for run in on["recalibrations"]]
    print(f"track_recalibrations = {len(recalibrations)}")
    print(f"track_recalibration_ring_cycles = {sum(run['cycles'] for run in recalibrations)}")
    for n, (on, _) in runs.items():
        # a step across a calibration in standby is the preset's, not a pulse's
        bursts = on["bursts"]
        steps = {direction: [after["v"] - before["v"] for before, after in zip(bursts, bursts[1:])
                             if after["direction"] == direction and not before["stale"]] for direction in (1, -1)}
        if steps[1] and steps[-1]:
            print(f"N = {n} tracked: an up pulse moves the stored voltage by {1e3 * np.mean(steps[1]):.2f} mV and a "
                  f"down pulse by {1e3 * np.mean(steps[-1]):.2f} mV, against {1e3 * on['nominal_step']:.2f} mV for "
                  "the step that the stale test counts")
        if on["stale_after"] is not None:
            print(f"N = {n} tracked: the calibration failed after burst {on['stale_after']} at a stored voltage of "
                  f"{bursts[on['stale_after'] - 1]['v']:.3f} V")
    for n, (on, off) in runs.items():
        for run, label in ((on, "tracked"), (off, "untracked")):
            if run["path"] == "stale":
                print(f"N = {n} {label}: the calibration in standby failed after burst {run['stale_after']}, so the "
                      f"exit searches again and the relock is the search")
            elif run["path"] == "lost":
                print(f"N = {n} {label}: the exit did not lock, so the controller searches again after "
                      f"{trim.LOSS_WINDOWS} lock windows")
    if 20 in runs:
        print(f"track_relock_n20_us = {runs[20][0]['time'] * 1e6:.4g}")
        print(f"untracked_relock_n20_us = {runs[20][1]['time'] * 1e6:.4g}")
    slowest = max(runs, key=lambda n: runs[n][0]["time"])
    print(f"track_relock_n = {slowest}")
    print(f"track_relock_us = {runs[slowest][0]['time'] * 1e6:.4g}")
    print(f"untracked_relock_us = {runs[slowest][1]['time'] * 1e6:.4g}")
