import dataclasses

import numpy as np
import pytest
from cases import synthetic_loop

from bolster_ring.model import temperature, tracking, transient, trim
from bolster_ring.model.parameters import Ring

N = 16
FREF = 50e6
T = 1 / FREF


def base_ring():
    ring = synthetic_loop.ring()
    return Ring(ring.vctrl, ring.freq, tuple(ring.freq[:, -1, -1]))


def drifting(hot):
    ring = base_ring()
    return temperature.Drifting({27: ring, 125: Ring(ring.vctrl, hot * ring.freq, tuple(hot * f for f in ring.top))})


def asleep_chip(params, restart_error=0.3e-9):
    # N = 16 locked at its lock point, then asleep from a rising edge
    calibration = trim.calibrate_ring(params.ring, params.presets, N, params.fref)
    closed = transient.loop_controls(calibration["range_"], calibration["band"], calibration["code"], N)
    v, _ = temperature.lock_point(params.ring.vctrl, params.ring.curve(closed.range_, closed.band), N * FREF)
    chip = transient.locked_chip(params, closed, v)
    for _ in range(200):
        chip.half(closed)
    transient.enter_standby(chip, closed)
    chip.restart_error = restart_error
    return chip, closed, calibration


def test_burst_halves_fall_on_the_controller_edges():
    # even halves start on a rising reference edge, odd ones on a falling edge
    assert tracking.WAKE == 0
    assert tracking.RELEASE == 1 + 2 * trim.TRACK_WAKE_CYCLES and tracking.RELEASE % 2 == 1
    assert tracking.SAMPLE - tracking.RELEASE == 2 * trim.TRACK_COUNT_CYCLES and tracking.SAMPLE % 2 == 1
    assert tracking.DECIDE == tracking.SAMPLE + 5 and tracking.DECIDE % 2 == 0
    assert tracking.HOLD % 2 == 1 and tracking.RATIO % 2 == 0 and tracking.PULSE_RELEASE == tracking.RATIO + 2
    assert tracking.PUMP_ON == tracking.PULSE_RELEASE + 1 and tracking.PUMP_OFF - tracking.PUMP_ON == 2
    assert tracking.BURST_HALVES % 2 == 0

    # the ring and divider run for 43 cycles, as the controller counts a burst
    assert tracking.BURST_CYCLES == 43


def test_burst_controls_follow_the_sequence():
    asleep = transient.asleep_controls(transient.loop_controls(1, 4, 31, N))
    controls = [tracking.burst_controls(asleep, half, N, -1) for half in range(tracking.BURST_HALVES + 1)]
    assert controls[-1] == asleep
    assert all(c.vco_en and not c.buf_en for c in controls[:-1])
    counting = [half for half, c in enumerate(controls) if c.div_rstb and c.n == N]
    assert counting == list(range(tracking.RELEASE, tracking.HOLD))
    ratio = [half for half, c in enumerate(controls) if c.n == N - trim.TRACK_PULSE_CYCLES]
    assert ratio == list(range(tracking.RATIO, tracking.BURST_HALVES))
    released = [half for half, c in enumerate(controls) if c.div_rstb and c.n != N]
    assert released == list(range(tracking.PULSE_RELEASE, tracking.BURST_HALVES))
    pumping = [half for half, c in enumerate(controls) if c.pfd_rstb or c.cp_en]
    assert pumping == [tracking.PUMP_ON, tracking.PUMP_ON + 1]
    assert all(c.pfd_rstb and c.cp_en for c in controls if c.pfd_rstb or c.cp_en)


def test_burst_controls_need_the_direction_for_the_pulse():
    asleep = transient.asleep_controls(transient.loop_controls(1, 4, 31, N))
    tracking.burst_controls(asleep, tracking.HOLD, N)
    with pytest.raises(ValueError):
        tracking.burst_controls(asleep, tracking.RATIO, N)


@pytest.mark.parametrize("scale, direction", [(0.99, 1), (1.01, -1), (0.995, 1), (1.005, -1)])
def test_burst_counts_and_pulses_towards_the_reference(scale, direction):
    # a long ring lag keeps the ring's frequency through the pulse's spike on vctrl, so the pulse lasts its
    # nominal width
    params = synthetic_loop.parameters(i_leak=0.0, skew=0.0, ring_lag=100e-9)
    chip, closed, _ = asleep_chip(params)
    chip.retune(Ring(params.ring.vctrl, scale * params.ring.freq))
    before = transient.stored_voltage(chip)
    f = scale * float(params.ring.frequency(closed.range_, closed.band, chip.v_ring))
    count, found = tracking.burst(chip, transient.asleep_controls(closed), N)

    # the count misses one edge for a ring slower than N fref by more than the restart delay allows
    assert found == direction
    assert count == (31 if direction > 0 else 32)

    # one pulse of about TRACK_PULSE_CYCLES ring cycles, the restart delay added to fb
    ratio = N + direction * trim.TRACK_PULSE_CYCLES
    width = abs(ratio / f + chip.restart_error - T)
    i_up, i_dn = params.pump.currents(closed.code, before)
    current = 0.97 * (i_up if direction > 0 else i_dn)
    chip.sleep(200, transient.asleep_controls(closed))
    moved = transient.stored_voltage(chip) - before
    overlap = 0.97 * (i_up - i_dn) * params.t_reset
    assert moved == pytest.approx(direction * current * width / (params.c2 + params.c3)
                                  + overlap / (params.c2 + params.c3), rel=0.03)


def test_burst_must_start_on_a_rising_edge():
    params = synthetic_loop.parameters()
    chip, closed, _ = asleep_chip(params)
    chip.half(transient.asleep_controls(closed))
    with pytest.raises(ValueError):
        tracking.burst(chip, transient.asleep_controls(closed), N)


def test_fast_standby_matches_plain_halves():
    # one burst and the stretch around it, with the ring drifting 3% over the standby
    params = synthetic_loop.parameters(i_leak=-2e-9, ring_lag=2e-9)
    rings = drifting(1.03)
    duration = (trim.TRACK_PERIOD_CYCLES + tracking.BURST_CYCLES + tracking.PARK_CYCLES + 500) * T
    results = []
    for fast in (True, False):
        chip, closed, calibration = asleep_chip(dataclasses.replace(params, ring=rings.at(27)))
        held = tracking.standby(chip, closed, calibration, N, rings, duration=duration, fast=fast)
        results.append((chip.x, chip.halves, held["bursts"]))
    (fast_x, fast_halves, fast_bursts), (plain_x, plain_halves, plain_bursts) = results
    assert fast_halves == plain_halves
    assert len(fast_bursts) == len(plain_bursts) == 1
    assert fast_bursts[0]["count"] == plain_bursts[0]["count"]
    assert fast_x == pytest.approx(plain_x, abs=1e-9)


def test_bursts_come_every_period():
    params = synthetic_loop.parameters(i_leak=0.0)
    chip, closed, calibration = asleep_chip(params)
    held = tracking.standby(chip, closed, calibration, N, duration=4 * trim.TRACK_PERIOD_CYCLES * T)

    # each burst ends 8192 asleep cycles, its own 43 and the park before it after the last one's park
    times = [burst["time"] for burst in held["bursts"]]
    every = trim.TRACK_PERIOD_CYCLES + tracking.BURST_CYCLES + tracking.PARK_CYCLES
    assert times == pytest.approx([(k * every) * T for k in (1, 2, 3)], abs=1e-12)


def test_tracking_follows_a_slow_drift_and_relocks_fast():
    params = synthetic_loop.parameters()
    rings = drifting(1.02)
    exit_ = {"entry_step": 0.2e-3, "restart_error": 0.3e-9}
    on = tracking.relock_after(params, rings, N, exit_, tracking=True)
    off = tracking.relock_after(params, rings, N, exit_, tracking=False)
    assert on["path"] == "relock" and on["stale_after"] is None
    assert len(on["bursts"]) == 60
    assert off["pulses"] == 0 and not off["bursts"]

    # 2% of frequency is about 0.05 V of vctrl, which the tracking takes off before the exit
    lock = temperature.lock_point(rings.vctrl, rings.curve(on["range"], on["band"], 125), N * FREF)[0]
    assert abs(on["v_exit"] - lock) < 0.015 < abs(off["v_exit"] - lock)
    assert on["time"] < off["time"]


def stepped(hot, flat=False):
    # the ring moves to its hot curves within the first 0.1 ms and stays there; a flat ring has no gain
    ring = base_ring()
    freq = hot * ring.freq
    if flat:
        freq = np.repeat(freq[:, :, [8]], ring.vctrl.size, axis=2)
    hot_ring = Ring(ring.vctrl, freq, tuple(hot * f for f in ring.top))
    return temperature.Drifting({27: ring, 28: hot_ring, 124: hot_ring, 125: Ring(ring.vctrl, hot * ring.freq,
                                                                                  tuple(hot * f for f in ring.top))})


def test_a_lock_point_that_leaves_the_window_calibrates_again_in_standby():
    # 22% faster puts N = 16 at 0.536 V on band 6, and the 3 ns restart delay leaves every pulse too short to
    # follow, so each burst asks for a down pulse until the count leaves the window
    params = synthetic_loop.parameters()
    rings = stepped(1.22)
    on = tracking.relock_after(params, rings, N, tracking=True)
    start = trim.calibrate_ring(rings.at(27), params.presets, N, FREF)
    assert (on["range"], on["band"]) == (start["range_"], start["band"]) == (0, 6)
    assert all(burst["direction"] == -1 for burst in on["bursts"][:57])
    expected = (4 * (trim.TRIM_CYCLES - start["count_lo"]) + start["d"]) // trim.track_step(N) + 1
    assert expected == 57

    # one calibration after that burst, to the band below, held at the preset nearest its lock point
    assert len(on["recalibrations"]) == 1
    run = on["recalibrations"][0]
    hot = trim.calibrate_ring(rings.at(100), params.presets, N, FREF)
    assert run["after"] == expected and not run["failed"]
    assert (run["range"], run["band"], run["code"]) == (0, 5, hot["code"])
    assert (on["range_end"], on["band_end"]) == (0, 5)
    assert run["preset"] == "mid" and run["estimate"] == pytest.approx(hot["lock_point"])
    assert run["v"] == pytest.approx(params.presets[1], abs=1e-3)
    assert run["cycles"] == transient.calibration_cycles(hot) + transient.HOLD_CYCLES == 5526

    # the bursts go on with a fresh count and the exit relocks on the new band
    assert on["stale_after"] is None and len(on["bursts"]) == 60
    assert on["pulses"] == sum(burst["direction"] for burst in on["bursts"][57:])
    assert on["path"] == "relock" and on["time"] < 2e-6
    lock = temperature.lock_point(rings.vctrl, rings.curve(0, 5, 125), N * FREF)[0]
    assert on["lock_point_end"] == pytest.approx(lock)


def test_without_tracking_there_is_no_calibration_in_standby():
    params = synthetic_loop.parameters()
    off = tracking.relock_after(params, stepped(1.22), N, tracking=False)
    assert not off["bursts"] and not off["recalibrations"] and off["stale_after"] is None
    assert (off["range_end"], off["band_end"]) == (off["range"], off["band"]) == (0, 6)
    assert off["path"] != "stale"


def test_a_calibration_that_fails_in_standby_leaves_it_stale():
    # a ring without gain has no trim, so the calibration ends with cal_error and the exit searches again
    params = synthetic_loop.parameters()
    rings = stepped(1.22, flat=True)
    on = tracking.relock_after(params, rings, N, tracking=True)
    assert len(on["recalibrations"]) == 1 and on["recalibrations"][0]["failed"]
    assert on["path"] == "stale" and on["stale_after"] == len(on["bursts"]) == 57
    assert on["time"] == pytest.approx(tracking.search_time(params, rings, N, 125))
    assert on["time"] > 50e-6


def test_a_calibration_in_standby_must_start_on_a_rising_edge():
    params = synthetic_loop.parameters()
    chip, closed, _ = asleep_chip(params)
    chip.half(transient.asleep_controls(closed))
    with pytest.raises(ValueError):
        tracking.recalibrate(chip, closed, N)


def test_least_room_is_the_n_nearest_an_edge():
    params = synthetic_loop.parameters()
    worst, room = tracking.least_room(params, drifting(1.04))
    assert worst == min(room, key=room.get) and set(room) == set(trim.DIVIDERS)
    assert len(set(round(value, 6) for value in room.values())) > 3
