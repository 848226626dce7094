import dataclasses

import numpy as np

from bolster_ring.model import rtl_constants, trim
from bolster_ring.model.chip import Chip, Controls

LOCK_BAND = 50e-12
TAIL_CYCLES = 50
DRIFT_CYCLES = 10
DRIFT_LIMIT = 0.1e-12
CHUNK_CYCLES = 100
MAX_CYCLES = 3000
STANDBY = 100e-6
HOLD_CYCLES = rtl_constants.controller_constant("HoldCycles")
BIAS_WAIT = rtl_constants.controller_constant("BiasCycles") / trim.FREF

# preset pins of the trim's named presets
PRESET_PINS = {"lo": 1, "mid": 2, "hi": 3}
RING_START_CYCLES = rtl_constants.controller_constant("RingStartCycles")

# The restart error of a run without a measured one is the top of the plan's range. The model bench takes
# it from a simulation of the exit at the corner.
RESTART_ERROR_ESTIMATE = 3e-9


class Unsettled(RuntimeError):
    pass


def loop_controls(range_, band, code, n, **changes):
    closed = Controls(range_=range_, band=band, code=code, preset=0, pfd_rstb=True, cp_en=True, vco_en=True,
                      buf_en=True, div_rstb=True, bias_en=True, n=n)
    return dataclasses.replace(closed, **changes)


def settling(errors, band=LOCK_BAND, tail=TAIL_CYCLES, drift_limit=None):
    # index of the first error from which every later one stays within the band of the settled value
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < tail + 1 or not np.all(np.isfinite(errors)):
        raise Unsettled(f"settling: needs more than {tail} finite errors, got {errors.size}")
    last = errors[-tail:]
    settled = float(np.median(last))

    # Bound the fitted drift of the tail, by a fifth of the band unless a limit is given, because a tail
    # that still drifts would hide slow settling.
    drift = np.polyfit(np.arange(tail), last, 1)[0] * DRIFT_CYCLES
    if abs(drift) > (band / 5 if drift_limit is None else drift_limit):
        raise Unsettled(f"settling: the tail drifts {drift * 1e12:.1f} ps over {DRIFT_CYCLES} cycles")
    outside = np.nonzero(np.abs(errors - settled) > band)[0]
    index = int(outside[-1]) + 1 if outside.size else 0
    if index > errors.size - tail:
        raise Unsettled("settling: the last errors leave the band")
    return index, settled


def run_until_settled(chip, controls, start, max_cycles=MAX_CYCLES):
    first = len(chip.errors)
    for _ in range(0, max_cycles, CHUNK_CYCLES):
        for _ in range(2 * CHUNK_CYCLES):
            chip.half(controls)
        times, errors = zip(*chip.errors[first:]) if len(chip.errors) > first else ((), ())
        try:
            index, settled = settling(errors, drift_limit=DRIFT_LIMIT)
        except Unsettled:
            continue
        return {"lock_time": times[index] - start, "settled": settled, "times": np.array(times) - start,
                "errors": np.array(errors)}
    raise Unsettled(f"no lock within {max_cycles} reference cycles")


def release(chip, closed, preset=0):
    # divider released on a rising edge, detector and pump on the falling edge 1.5 cycles later
    if chip.halves % 2:
        raise ValueError("release: must start on a rising reference edge")
    start = chip.time
    held = dataclasses.replace(closed, pfd_rstb=False, cp_en=False, preset=preset)
    for _ in range(3):
        chip.half(held)
    return run_until_settled(chip, closed, start)


def locked_chip(params, closed, v, restart_error=0.0):
    # The loop in lock at v. The divider counts from a rising edge and the detector closes on the falling edge
    # 1.5 cycles later, so that the first edges that it compares come together.
    held = dataclasses.replace(closed, pfd_rstb=False, cp_en=False)
    chip = Chip(params, restart_error=restart_error)
    chip.preload(v, v, held)
    for _ in range(3):
        chip.half(held)
    return chip


def calibration_cycles(calibration):
    # the count windows of the range and band searches and the trim, back to back
    searches = len(calibration["range_steps"]) + len(calibration["band_steps"])
    trims = 2 * len(calibration["tried"])
    return searches * trim.SEARCH_CYCLES + trims * trim.TRIM_CYCLES


def calibration_time(calibration, fref):
    return BIAS_WAIT + calibration_cycles(calibration) / fref


def start_from_preset(params, closed, preset, hold_cycles=HOLD_CYCLES, restart_error=RESTART_ERROR_ESTIMATE,
                      v_start=None):
    # hold a preset (1 lo, 2 mid, 3 hi) from v_start, which is vref_hi after the last trim count, then release
    hold = dataclasses.replace(closed, pfd_rstb=False, cp_en=False, div_rstb=False, preset=preset)
    v_start = params.presets[2] if v_start is None else v_start
    chip = Chip(params, restart_error=restart_error)
    chip.preload(v_start, v_start, hold)
    for _ in range(2 * hold_cycles):
        chip.half(hold)
    held_at = chip.vctrl
    lock = release(chip, closed, preset)
    return {"chip": chip, "lock": lock, "held_at": held_at, "release": hold_cycles / params.fref}


def cold_start(params, n, restart_error=RESTART_ERROR_ESTIMATE):
    # Counting is taken from the curves and the count windows are placed back to back, so the
    # controller's own overhead cycles are left out. The hold and the lock are simulated.
    calibration = trim.calibrate_ring(params.ring, params.presets, n, params.fref)
    if calibration["lock_point"] is None:
        raise ValueError(f"cold_start: no lock-point estimate at N = {n} (d = {calibration['d']})")
    closed = loop_controls(calibration["range_"], calibration["band"], calibration["code"], n)
    preset = PRESET_PINS[calibration["preset"]]
    start = start_from_preset(params, closed, preset, restart_error=restart_error)
    before = calibration_time(calibration, params.fref) + start["release"]
    return {**start, "closed": closed, "calibration": calibration, "time": before + start["lock"]["lock_time"]}


def stored_voltage(chip):
    # charge-weighted mean of the two capacitors, which a pump pulse in progress does not disturb
    c2, c3 = chip.params.c2, chip.params.c3
    return (c2 * chip.v_c2 + c3 * chip.vctrl) / (c2 + c3)


def asleep_controls(closed):
    # pump tristated and the ring, divider and detector off, every code held
    return dataclasses.replace(closed, pfd_rstb=False, cp_en=False, vco_en=False, buf_en=False, div_rstb=False)


def enter_standby(chip, closed, entry_step=0.0):
    # Standby from the next rising edge. The entry step is charge that the pump puts on vctrl as it switches
    # off. It is placed on C3, so that it spreads onto C2 through R2 as it does on the chip. Returns the stored
    # voltage before the step.
    if chip.halves % 2:
        chip.half(closed)
    entry = stored_voltage(chip)
    c2, c3 = chip.params.c2, chip.params.c3
    chip.x = [chip.x[0], chip.x[1] + entry_step * (c2 + c3) / c3, *chip.x[2:]]
    return entry


def exit_standby(chip, closed, restart_error=RESTART_ERROR_ESTIMATE):
    # the ring enabled RING_START_CYCLES before the divider's release, then the release and the lock
    ring_on = dataclasses.replace(asleep_controls(closed), vco_en=True, buf_en=True)
    for _ in range(2 * RING_START_CYCLES):
        chip.half(ring_on)
    chip.restart_error = restart_error
    lock = release(chip, closed)
    return {"time": RING_START_CYCLES / chip.params.fref + lock["lock_time"], "lock": lock}


def relock(chip, closed, standby=STANDBY, restart_error=RESTART_ERROR_ESTIMATE, entry_step=0.0):
    entry = enter_standby(chip, closed, entry_step)
    asleep = asleep_controls(closed)
    for _ in range(round(standby * 2 * chip.params.fref)):
        chip.half(asleep)
    droop = stored_voltage(chip) - entry

    start = chip.time
    woken = exit_standby(chip, closed, restart_error)
    return {"time": woken["time"], "droop": droop, "lock": woken["lock"], "start": start,
            "restart_error": restart_error, "entry_step": entry_step, "ring_start_cycles": RING_START_CYCLES}
