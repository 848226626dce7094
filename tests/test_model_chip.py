import dataclasses
import json
import math
import pathlib
import random

import pytest
from cases import synthetic_loop

from bolster_ring.model import chip as chip_model
from bolster_ring.model import transient, trim
from bolster_ring.model.figures import lock_point
from bolster_ring.model.chip import BIAS_SETTLE_ESTIMATE, Chip, Controls
from bolster_ring.model.parameters import LoopParameters, ParameterError

FREF = 50e6
T = 1 / FREF
HALF = T / 2
RUNNING = Controls(range_=1, band=4, code=31, vco_en=True, buf_en=True, bias_en=True, n=16)


def quiet_parameters():
    return synthetic_loop.parameters(i_leak=0.0)


LOCKED = lock_point(quiet_parameters().ring, 1, 4, 16 * FREF)


def edges(chip, controls, halves):
    times = []
    for _ in range(halves):
        start = chip.time
        times.extend(start + t for t in chip.half(controls).fb)
    return times


# divider

@pytest.mark.parametrize("restart_error", [0.0, 2.5e-9])
def test_divider_release_on_a_rising_edge(restart_error):
    params = quiet_parameters()
    chip = Chip(params, restart_error=restart_error)
    chip.preload(0.9, 0.9, RUNNING)
    edges(chip, RUNNING, 4)
    release = chip.time
    period = 16 / float(params.ring.frequency(1, 4, 0.9))
    times = edges(chip, dataclasses.replace(RUNNING, div_rstb=True), 12)
    assert times[0] - release == pytest.approx(restart_error + period, abs=1e-15)
    assert times[1] - times[0] == pytest.approx(period, abs=1e-15)


def test_divider_held_or_ring_stopped_gives_no_fb():
    chip = Chip(quiet_parameters())
    chip.preload(0.9, 0.9, RUNNING)
    assert edges(chip, RUNNING, 20) == []
    for stopped in (dict(vco_en=False), dict(bias_en=False)):
        chip = Chip(quiet_parameters())
        chip.preload(0.9, 0.9, RUNNING)
        assert edges(chip, dataclasses.replace(RUNNING, div_rstb=True, **stopped), 20) == []



def test_divider_counts_with_the_buffer_off():
    counted = []
    for buffer in (True, False):
        chip = Chip(quiet_parameters())
        chip.preload(0.9, 0.9, RUNNING)
        counted.append(edges(chip, dataclasses.replace(RUNNING, div_rstb=True, buf_en=buffer), 20))
    assert len(counted[0]) >= 9 and counted[1] == counted[0]

def test_fb_times_lie_within_their_half():
    chip = Chip(quiet_parameters())
    chip.preload(0.9, 0.9, RUNNING)
    controls = dataclasses.replace(RUNNING, div_rstb=True)
    for _ in range(40):
        for t in chip.half(controls).fb:
            assert 0 <= t < HALF


# bias

def test_nothing_runs_before_the_bias_settles():
    chip = Chip(quiet_parameters())
    controls = dataclasses.replace(RUNNING, div_rstb=True)
    early = edges(chip, controls, chip.bias_halves - 2)
    assert early == [] and not chip.bias_ready
    late = edges(chip, controls, 40)
    assert late and late[0] >= BIAS_SETTLE_ESTIMATE


def test_bias_off_means_no_preset():
    chip = Chip(quiet_parameters())
    controls = dataclasses.replace(RUNNING, preset=2, bias_en=False)
    edges(chip, controls, 200)
    assert chip.vctrl == 0.0


# preset amplifier and droop

def test_preset_slews_then_settles():
    params = synthetic_loop.parameters()
    chip = Chip(params)
    controls = dataclasses.replace(RUNNING, preset=2, vco_en=False, buf_en=False)
    chip.preload(0.0, 0.0, controls)

    # 50 ns into a step from 0 V the amplifier is at its limit
    edges(chip, controls, 5)
    stored = params.c2 * chip.v_c2 + params.c3 * chip.vctrl
    assert stored == pytest.approx((chip_model.PRESET_SLEW_ESTIMATE + params.i_leak) * 50e-9, rel=0.01)

    edges(chip, controls, 295)
    assert chip.vctrl == pytest.approx(0.9, abs=1e-3)
    assert chip.v_c2 == pytest.approx(0.9, abs=1e-3)


def test_open_loop_droops_by_leakage():
    params = synthetic_loop.parameters(i_leak=-2e-9)
    chip = Chip(params)
    chip.preload(0.9, 0.9, RUNNING)
    edges(chip, RUNNING, 100)
    stored = (params.c2 * chip.v_c2 + params.c3 * chip.vctrl) / (params.c2 + params.c3)
    assert stored - 0.9 == pytest.approx(-2e-9 * 1e-6 / (params.c2 + params.c3), rel=1e-9)


def test_pump_needs_its_enable():
    chip, closed = closed_chip(3e-9, pump=False)
    edges(chip, closed, 20)
    assert chip.vctrl == LOCKED and chip.phase_error == pytest.approx(3e-9, abs=1e-15)


# detector

def closed_chip(restart_error, pump=True, params=None):
    # divider released on a rising edge, detector and pump closed 1.5 cycles later
    chip = Chip(params or quiet_parameters(), restart_error=restart_error)
    chip.preload(LOCKED, LOCKED, RUNNING)
    released = dataclasses.replace(RUNNING, div_rstb=True)
    for _ in range(3):
        chip.half(released)
    return chip, dataclasses.replace(released, pfd_rstb=True, cp_en=pump)


@pytest.mark.parametrize("restart_error, slip", [(1.3e-9, False), (1.5e-9, True), (-1.3e-9, False),
                                                 (-1.5e-9, True)])
def test_slip_follows_the_window(restart_error, slip):
    chip, closed = closed_chip(restart_error, pump=False)
    levels = [chip.half(closed).slip for _ in range(3)]
    assert chip.errors[0][1] == pytest.approx(restart_error, abs=1e-15)
    assert levels[-1] == slip


@pytest.mark.parametrize("restart_error", [1e-9, -1e-9])
def test_phase_error_sign(restart_error):
    # positive when fb comes after ref, and the pump then raises vctrl
    chip, closed = closed_chip(restart_error)
    chip.half(closed)
    chip.half(closed)
    assert chip.errors[0][1] == pytest.approx(restart_error, rel=0.05)
    assert (chip.vctrl - LOCKED) * restart_error > 0


def test_dead_fb_slips_until_the_detector_is_reset():
    chip, closed = closed_chip(0.0)
    chip.fb_dead = True
    assert [chip.half(closed).slip for _ in range(4)][-1]
    assert not chip.half(dataclasses.replace(closed, pfd_rstb=False)).slip


def test_pump_stops_at_the_rails():
    # with fb dead, up stays on and drives vctrl to the supply, and no further
    chip, closed = closed_chip(0.0)
    chip.fb_dead = True
    for _ in range(2000):
        chip.half(closed)
    assert 1.8 - 0.02 < chip.vctrl <= 1.8
    assert chip.v_c2 > 1.7

    # the ring far too fast: dn pulls vctrl to ground
    chip, closed = closed_chip(0.0)
    chip.frequency_scale = 3.0
    for _ in range(4000):
        chip.half(closed)
    assert -1e-3 < chip.vctrl < 0.02


def test_random_controls_keep_vctrl_within_the_supply():
    rng = random.Random(1)
    chip = Chip(synthetic_loop.parameters(), restart_error=2e-9)
    controls = Controls(range_=1, band=4, code=31, n=16, bias_en=True)
    for _ in range(6000):
        if rng.random() < 0.02:
            name = rng.choice(["range_", "band", "code", "preset", "n", "pfd_rstb", "cp_en", "vco_en", "buf_en",
                               "div_rstb", "bias_en"])
            limits = {"range_": (0, 4), "band": (0, 8), "code": (0, 64), "preset": (0, 4), "n": (12, 21)}
            value = rng.randrange(*limits[name]) if name in limits else not getattr(controls, name)
            controls = dataclasses.replace(controls, **{name: value})
        for t in chip.half(controls).fb:
            assert 0 <= t < HALF
    assert -0.01 < chip.vctrl_low and chip.vctrl_high <= 1.8


def test_forced_slip():
    chip, closed = closed_chip(0.0)
    chip.force_slip = True
    assert chip.half(closed).slip


# fault hooks

def test_frequency_offset_moves_the_count():
    counts = []
    for offset in (0.0, 8e6):
        chip = Chip(quiet_parameters())
        chip.frequency_offset = offset
        chip.preload(0.9, 0.9, RUNNING)
        counts.append(len(edges(chip, dataclasses.replace(RUNNING, div_rstb=True), 1000)))
    expected = 8e6 / 16 * 10e-6
    assert counts[1] - counts[0] == pytest.approx(expected, abs=1)


# interface

@pytest.mark.parametrize("changes", [dict(band=8), dict(range_=4), dict(code=64), dict(preset=4), dict(n=1),
                                     dict(band=-1), dict(code=3.0)])
def test_controls_out_of_range(changes):
    chip = Chip(quiet_parameters())
    with pytest.raises(ValueError):
        chip.half(dataclasses.replace(RUNNING, **changes))


def test_needs_a_parameter_set():
    with pytest.raises(ParameterError):
        Chip({"r2": 8.3e3})


def test_unmeasured_code_is_estimated():
    params = synthetic_loop.parameters(pump=synthetic_loop.pump(codes=(16, 32)))
    up, dn, estimated = params.pump.estimate(24, 0.9)
    assert estimated and up == pytest.approx(4e-6 * 24 * 1.01) and dn == pytest.approx(4e-6 * 24 * 0.99)
    up, _, _ = params.pump.estimate(48, 0.9)
    assert up == pytest.approx(4e-6 * 48 * 1.01)
    assert params.pump.estimate(32, 0.9) == (*params.pump.currents(32, 0.9), False)

    chip, closed = closed_chip(1e-9, params=params)
    for _ in range(4):
        chip.half(dataclasses.replace(closed, code=24))
    assert chip.estimated_codes == {24}


# ring lag

LAGGED_RUNNING = dataclasses.replace(RUNNING, div_rstb=True)


@pytest.mark.parametrize("lag", [0.0, HALF])
def test_ring_follows_a_vctrl_step_through_its_lag(lag):
    # vctrl and C2 held at 1.0 V, the ring's voltage left at 0.8 V
    params = dataclasses.replace(quiet_parameters(), ring_lag=lag)
    chip = Chip(params)
    chip.preload(1.0, 1.0, LAGGED_RUNNING)
    if lag:
        chip.x[2] = 0.8
    chip.half(LAGGED_RUNNING)
    low, high = (float(params.ring.frequency(1, 4, v)) for v in (0.8, 1.0))
    share = 1 - math.exp(-1) if lag else 1.0
    assert chip.vctrl == pytest.approx(1.0, abs=1e-12)
    assert chip.curve(chip.v_ring) == pytest.approx(low + share * (high - low), rel=1e-12)
    assert chip.divider == pytest.approx(high * HALF - (high - low) * lag * share, rel=1e-12)


def test_zero_lag_keeps_the_trajectory(monkeypatch):
    # Cold start and relock at tt, N = 20, with the lag set to 0. The figures come from the same scenario
    # on the model of commit 9bf4cb6, which had no lag, run on this chip_tt.json without its ring_lag.
    # That model's range search asked 256 counts of band 7 at N = 20.
    monkeypatch.setattr(trim, "RANGE_TARGET", 256)
    params = LoopParameters.from_json((pathlib.Path(__file__).parent / "cases" / "chip_tt.json").read_text())
    assert params.ring_lag > 0
    params = dataclasses.replace(params, ring_lag=0.0)
    start = transient.cold_start(params, 20, restart_error=1e-9)
    errors = start["lock"]["errors"]
    assert len(errors) == 200 and start["lock"]["lock_time"] == 8.999999999999999e-07
    assert [float(errors[k]) for k in (0, 1, 2, 5, 10, 20, 50, 100, 199)] == [
        5.414910594228411e-10, 1.270486666975951e-10, -1.698577908922834e-10, -5.262087612226079e-10,
        -5.042551819970073e-10, -2.587866179088613e-10, -2.8872606325366316e-11, -1.1371276277432935e-12,
        -4.1984171181801274e-13]
    assert (start["chip"].vctrl, start["chip"].v_c2) == (1.060101447014137, 1.0600980573306802)
    relock = transient.relock(start["chip"], start["closed"], standby=2e-6, restart_error=1e-9, entry_step=2e-3)
    assert (relock["time"], relock["droop"]) == (6.000000000000015e-07, 0.0019999993558217355)
    assert (float(relock["lock"]["errors"][0]), float(relock["lock"]["errors"][-1])) == (
        9.559512849974234e-10, -4.194974615346226e-13)
    assert start["chip"].vctrl == 1.0601014462594556


def test_a_short_lag_approaches_none():
    params = LoopParameters.from_json((pathlib.Path(__file__).parent / "cases" / "chip_tt.json").read_text())
    tracks = []
    for lag in (0.0, 0.5e-12, 2e-9):
        start = transient.cold_start(dataclasses.replace(params, ring_lag=lag), 20, restart_error=1e-9)
        tracks.append(start["lock"]["errors"][:100])
    none, short, long = tracks
    assert max(abs(none - short)) < 0.05e-12
    assert max(abs(none - long)) > 1e-12


@pytest.mark.parametrize("lag", [-1e-9, math.nan, math.inf, "2n"])
def test_bad_lag_is_refused(lag):
    with pytest.raises(ParameterError):
        dataclasses.replace(quiet_parameters(), ring_lag=lag)


def test_lag_in_the_parameter_file():
    params = dataclasses.replace(quiet_parameters(), ring_lag=1.89e-9)
    assert LoopParameters.from_json(params.to_json()).ring_lag == 1.89e-9
    data = json.loads(params.to_json())
    del data["ring_lag"]
    assert LoopParameters.from_json(json.dumps(data)).ring_lag == 0.0


# fast path and a drifting ring

ASLEEP = dataclasses.replace(RUNNING, vco_en=False, buf_en=False)


@pytest.mark.parametrize("lag", [0.0, 2.4e-9])
def test_sleep_matches_plain_halves(lag):
    params = synthetic_loop.parameters(i_leak=-2e-9, ring_lag=lag)
    plain, fast = Chip(params), Chip(params)
    for chip in (plain, fast):
        chip.preload(0.9, 0.95, RUNNING)
    for _ in range(3000):
        plain.half(ASLEEP)
    fast.sleep(3000, ASLEEP)
    assert fast.halves == plain.halves == 3000
    assert fast.x == pytest.approx(plain.x, abs=1e-12)

    # the charge moves by the leakage alone
    stored = (params.c2 * fast.v_c2 + params.c3 * fast.vctrl) / (params.c2 + params.c3)
    start = (params.c2 * 0.9 + params.c3 * 0.95) / (params.c2 + params.c3)
    assert stored - start == pytest.approx(-2e-9 * 30e-6 / (params.c2 + params.c3), rel=1e-9)


@pytest.mark.parametrize("changes", [dict(pfd_rstb=True), dict(preset=2), dict(vco_en=True, buf_en=True,
                                                                              div_rstb=True)])
def test_sleep_refuses_controls_that_make_events(changes):
    chip = Chip(quiet_parameters())
    chip.preload(0.9, 0.9, RUNNING)
    with pytest.raises(ValueError):
        chip.sleep(10, dataclasses.replace(ASLEEP, **changes))


@pytest.mark.parametrize("halves", [-1, 2.5, True])
def test_sleep_refuses_a_bad_length(halves):
    chip = Chip(quiet_parameters())
    chip.preload(0.9, 0.9, RUNNING)
    with pytest.raises(ValueError):
        chip.sleep(halves, ASLEEP)


@pytest.mark.parametrize("scale", [1.05, 0.95])
def test_retune_moves_the_ring_to_the_new_curve(scale):
    params = quiet_parameters()
    chip = Chip(params)
    chip.preload(0.9, 0.9, RUNNING)
    edges(chip, RUNNING, 2)
    chip.retune(dataclasses.replace(params.ring, freq=scale * params.ring.freq))
    release = chip.time
    times = edges(chip, dataclasses.replace(RUNNING, div_rstb=True), 12)
    period = 16 / (scale * float(params.ring.frequency(1, 4, 0.9)))
    assert times[0] - release == pytest.approx(period, abs=1e-15)
    assert times[1] - times[0] == pytest.approx(period, abs=1e-15)


def test_retune_refuses_another_shape():
    chip = Chip(quiet_parameters())
    with pytest.raises(ParameterError):
        chip.retune(synthetic_loop.ring(scales=(1.0, 1.1)))
    with pytest.raises(ParameterError):
        chip.retune("ring")
