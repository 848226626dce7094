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
    # The controls of one half of a burst; direction is that of the pulse, from DECIDE on. buf_en rises with
    # vco_en, though the controller keeps clk_out quiet, so that a chip model that runs the ring only with both
    # still counts.
    if half < WAKE or half >= BURST_HALVES:
        return asleep
    awake = dataclasses.replace(asleep, vco_en=True, buf_en=True)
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


def standby(chip, closed, calibration, n, rings=None, ramp=RAMP, duration=STANDBY, tracking=True,
            fast=True):
    # Standby of duration from the next rising edge with the ring's curve moving linearly over ramp. A burst
    # runs after every TRACK_PERIOD_CYCLES asleep, counted from the park that begins the standby and from each
    # burst's own park, until the tracking marks the calibration stale. The asleep stretches take the fast path
    # unless fast is False.
    asleep = transient.asleep_controls(closed)
    start = chip.time
    total = round(duration * chip.params.fref)
    period = trim.TRACK_PERIOD_CYCLES
    bursts, pulses, stale_after = [], 0, None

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
        bursts.append({"time": chip.time - start, "count": count, "direction": direction,
                       "v": transient.stored_voltage(chip)})
        if trim.track_stale(calibration["count_lo"], calibration["d"], pulses, n):
            stale_after = len(bursts)
        asleep_for(PARK_CYCLES)
        done = round((chip.time - start) * chip.params.fref)
    asleep_for(total - done)
    if rings is not None:
        chip.retune(rings.at(ramp[1]))
    return {"bursts": bursts, "pulses": pulses, "stale_after": stale_after}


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
    end, _ = temperature.lock_point(rings.vctrl, rings.curve(range_, band, ramp[1]), n * params.fref)
    # the move of the lock point for one pulse as the stale test counts it, in volts at this supply
    nominal = trim.track_step(n) * (trim.VREF_HI - trim.VREF_LO) / (4 * calibration["d"]) * params.vdd / 1.8
    result = {"n": n, "range": range_, "band": band, "code": calibration["code"], "lock_point": v,
              "nominal_step": nominal,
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
          f"a burst every {trim.TRACK_PERIOD_CYCLES} reference cycles; lock V at {RAMP[0]} C and hot V at "
          f"{RAMP[1]} C on the calibrated band, exit V the stored voltage at the exit")
    print(f"{'N':>3} {'range':>5} {'band':>4} {'lock V':>6} {'hot V':>6} {'bursts':>6} {'pulses':>6} {'stale':>5} "
          f"{'exit V':>6} {'tracked':>8} {'us':>8} {'exit V':>6} {'untracked':>9} {'us':>8}")
    for n, (on, off) in runs.items():
        stale = "-" if on["stale_after"] is None else str(on["stale_after"])
        print(f"{n:>3} {on['range']:>5} {on['band']:>4} {on['lock_point']:6.3f} {on['lock_point_end']:6.3f} "
              f"{len(on['bursts']):>6} {on['pulses']:>6} {stale:>5} {on['v_exit']:6.3f} {on['path']:>8} "
              f"{on['time'] * 1e6:8.3f} {off['v_exit']:6.3f} {off['path']:>9} {off['time'] * 1e6:8.3f}")
    for n, (on, _) in runs.items():
        bursts = on["bursts"]
        steps = {direction: [after["v"] - before["v"] for before, after in zip(bursts, bursts[1:])
                             if after["direction"] == direction] for direction in (1, -1)}
        if steps[1] and steps[-1]:
            print(f"N = {n} tracked: an up pulse moves the stored voltage by {1e3 * np.mean(steps[1]):.2f} mV and a "
                  f"down pulse by {1e3 * np.mean(steps[-1]):.2f} mV, against {1e3 * on['nominal_step']:.2f} mV for "
                  "the step that the stale test counts")
        if on["stale_after"] is not None:
            print(f"N = {n} tracked: marked stale at a stored voltage of {bursts[-1]['v']:.3f} V")
    for n, (on, off) in runs.items():
        for run, label in ((on, "tracked"), (off, "untracked")):
            if run["path"] == "stale":
                print(f"N = {n} {label}: the tracking marked the calibration stale after burst {run['stale_after']}, "
                      f"so the exit searches again and the relock is the search")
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
