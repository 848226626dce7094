import pytest

from bolster_ring.model import loopgain, trim

FREF = 50e6


def table(counts, n):
    # half a count above each value so the floor lands on it exactly
    return lambda band: (counts[band] + 0.5) * n * FREF / trim.SEARCH_CYCLES


def ring(base_mhz, n_bands=8, step_mhz=80.0, gain=0.37):
    def frequency(band, v):
        return (base_mhz + step_mhz * band) * 1e6 * (1 + gain * (v - 0.9))
    return (lambda band: frequency(band, trim.VREF_LO)), (lambda band: frequency(band, trim.VREF_HI))


def test_count():
    assert trim.count(1e9, 20, 256) == 256
    assert trim.count(0.999e9, 20, 256) == 255
    assert trim.count(600e6, 12, 2048) == 2048
    assert trim.count(0.0, 12, 256) == 0
    with pytest.raises(ValueError):
        trim.count(float("nan"), 12, 256)


# band search

MONOTONIC = [200, 215, 231, 248, 262, 280, 300, 322]


@pytest.mark.parametrize("counts, expected", [
    (MONOTONIC, 4),
    ([c - 40 for c in MONOTONIC], 6),
    ([c + 50 for c in MONOTONIC], 0),
    ([c - 100 for c in MONOTONIC], 7),
    ([c + 60 for c in MONOTONIC], 0),
])
def test_band_search_targets(counts, expected):
    band, _ = trim.band_search(table(counts, 18), 18)
    assert band == expected


def test_band_search_steps():
    band, steps = trim.band_search(table(MONOTONIC, 18), 18)
    assert steps == [(4, 262), (2, 231), (3, 248), (4, 262)]
    assert band == 4


def test_band_search_bottom_counts_band_zero():
    counts = [c + 60 for c in MONOTONIC]
    band, steps = trim.band_search(table(counts, 12), 12)
    assert [step[0] for step in steps] == [4, 2, 1, 0]
    assert band == 0


def test_band_search_top_has_no_neighbour():
    counts = [c - 100 for c in MONOTONIC]
    band, steps = trim.band_search(table(counts, 20), 20)
    assert [step[0] for step in steps] == [4, 6, 7]
    assert band == 7


def test_band_search_tie_keeps_search_result():
    counts = [150, 170, 190, 210, 230, 246, 266, 290]
    band, steps = trim.band_search(table(counts, 16), 16)
    assert steps[-1] == (6, 266)
    assert band == 5


@pytest.mark.parametrize("below, above, expected", [
    (250, 270, 3),
    (240, 260, 4),
    (255, 256, 4),
    (253, 260, 3),
])
def test_band_search_nearer_count(below, above, expected):
    counts = [180, 200, 220, below, above, 300, 320, 340]
    band, _ = trim.band_search(table(counts, 14), 14)
    assert band == expected


# lock point and pump code

def test_lock_point():
    assert trim.lock_point(1900, 2200) == pytest.approx(0.7 + 0.4 * 148 / 300)
    assert trim.lock_point(2048, 2348) == pytest.approx(0.7)
    with pytest.raises(ValueError):
        trim.lock_point(2000, 2000)


def test_constants_follow_the_loop():
    d = 2048 * 18.5e6 * 0.4 / FREF
    ip = trim.K_TARGET / d * 4e-6 * trim.DESIGN_SHARE
    fc, _ = loopgain.unity_gain(ip, 18.5e6, 8.3e3, 41e-12, 1.0e-12)
    assert fc == pytest.approx(3e6, rel=2e-3)
    assert trim.D_FLOOR == 76


def test_pump_code_design_point():
    # 126 uA delivered at the design point is 130 uA of DC current at the design share
    assert trim.pump_code(303) == (32, False)


def test_pump_code_rounds_half_up():
    assert trim.pump_code(4, k_target=10, d_floor=1) == (3, False)
    assert trim.pump_code(4, k_target=9, d_floor=1) == (2, False)


def test_pump_code_clamps():
    assert trim.pump_code(100) == (63, True)
    assert trim.pump_code(20000) == (1, True)
    assert trim.K_TARGET == 9819
    assert trim.pump_code(154) == (63, True)
    assert trim.pump_code(155) == (63, False)
    assert trim.pump_code(19638) == (1, False)
    assert trim.pump_code(19639) == (1, True)


def test_pump_code_floor():
    assert trim.pump_code(trim.D_FLOOR - 1) == (31, True)
    assert trim.pump_code(trim.D_FLOOR) == (63, True)
    assert trim.pump_code(0) == (31, True)


# whole calibration

def test_calibrate_in_band():
    low, high = ring(800)
    result = trim.calibrate(low, high, 1, 18)
    assert result["band"] == 1
    assert result["lock_point"] == pytest.approx(0.961, abs=0.005)
    assert result["code"] == round(trim.K_TARGET / result["d"])
    assert not result["cal_error"] and not result["band_error"]


def test_calibrate_steps_up_and_down():
    low, high = ring(800)
    up = trim.calibrate(low, high, 0, 18)
    assert [tried["band"] for tried in up["tried"]] == [0, 1]
    assert up["band"] == 1 and not up["band_error"]

    down = trim.calibrate(low, high, 3, 18)
    assert [tried["band"] for tried in down["tried"]] == [3, 2]
    assert down["band"] == 2 and not down["band_error"]


def test_calibrate_band_error():
    low, high = ring(1000)
    result = trim.calibrate(low, high, 7, 20)
    assert result["band_error"] and result["band"] == 7

    low, high = ring(400)
    result = trim.calibrate(low, high, 7, 30)
    assert [tried["band"] for tried in result["tried"]] == [7]
    assert result["band_error"] and result["band"] == 7


def test_calibrate_dead_oscillator():
    result = trim.calibrate(lambda band: 0.0, lambda band: 0.0, 4, 20)
    assert result["d"] == 0 and result["lock_point"] is None
    assert result["code"] == 31 and result["cal_error"] and not result["band_error"]


def test_lock_window_edge_judged_in_whole_numbers():
    # count_lo 1953 and d 76 put the estimate at 1.2 V plus a rounding error, which the controller keeps
    n = 20

    def at(counts):
        return lambda band: (counts + 0.5) * n * FREF / trim.TRIM_CYCLES

    result = trim.calibrate(at(1953), at(1953 + 76), 4, n)
    assert result["lock_point"] > 1.2
    assert result["band"] == 4 and not result["band_error"]
    assert len(result["tried"]) == 1


# range search


def test_range_target_holds_the_margin_for_every_n():
    assert trim.RANGE_TARGET == 288
    for n in (12, 20):
        edge = n * FREF * 288 / 256
        assert trim.range_search(lambda trial: (edge, 2 * edge)[min(trial, 1)], n)[0] == 0
        assert trim.range_search(lambda trial: (0.999 * edge, edge)[min(trial, 1)], n)[0] == 1


def test_range_search_follows_n():
    # band 7 at vref_hi of ranges 0 to 3: 1125 MHz is needed at N = 20, 675 MHz at N = 12
    tops = [700e6, 1.0e9, 1.13e9, 1.4e9]
    assert trim.range_search(lambda trial: tops[trial], 12)[0] == 0
    assert trim.range_search(lambda trial: tops[trial], 16)[0] == 1
    range_, steps = trim.range_search(lambda trial: tops[trial], 20)
    assert range_ == 2
    assert steps == [(0, 179), (1, 256), (2, 289)]


@pytest.mark.parametrize("target, expected", [(256, 1), (289, 2), (290, 3), (None, 2)])
def test_range_search_takes_another_target(target, expected):
    # counts of 179, 256, 289 and 358 at N = 20
    tops = [700e6, 1.0e9, 1.13e9, 1.4e9]
    assert trim.range_search(lambda trial: tops[trial], 20, target=target)[0] == expected


def test_range_search_keeps_the_top_range_when_none_reaches():
    range_, steps = trim.range_search(lambda trial: 900e6, 20)
    assert range_ == trim.RANGES - 1
    assert len(steps) == trim.RANGES


# drift tracking in standby

def test_track_direction_by_the_count():
    # the 32nd fb edge before the sampling edge means a fast ring and a down pulse
    assert trim.TRACK_COUNT_CYCLES == 32
    assert trim.track_direction(31) == 1
    assert trim.track_direction(32) == -1
    assert trim.track_direction(0) == 1
    assert trim.track_direction(40) == -1
    assert trim.track_direction(15, window=16) == 1
    assert trim.track_direction(16, window=16) == -1


@pytest.mark.parametrize("count, window", [(-1, 32), (31, 0)])
def test_track_direction_refuses_bad_inputs(count, window):
    with pytest.raises(ValueError):
        trim.track_direction(count, window)


def test_track_ratio_both_ways():
    assert trim.TRACK_PULSE_CYCLES == 2
    assert trim.track_ratio(20, 1) == 22
    assert trim.track_ratio(20, -1) == 18
    assert trim.track_ratio(12, -1) == 10
    for direction in (0, 2, -2):
        with pytest.raises(ValueError):
            trim.track_ratio(16, direction)


def test_track_step_by_hand():
    # 9819 * 4 uA * 2 / (N * 50 MHz * 42 pF) is 1.870 V counts at N = 20, 3.117 at N = 12, times 4 / 0.4 V
    assert trim.track_step(20) == 19
    assert trim.track_step(12) == 31
    assert trim.track_step(16, k_target=2 * trim.K_TARGET) == 2 * trim.track_step(16) + 1
    with pytest.raises(ValueError):
        trim.track_step(0)


def test_track_stale_at_both_edges():
    # count_lo 2048 and d 300 put the lock point at 0.7 V, offset 0, window -300 to 1500
    assert not trim.track_stale(2048, 300, 0, 20)
    assert not trim.track_stale(2048, 300, 78, 20)
    assert trim.track_stale(2048, 300, 79, 20)
    assert not trim.track_stale(2048, 300, -15, 20)
    assert trim.track_stale(2048, 300, -16, 20)

    # a larger step leaves sooner
    assert trim.track_stale(2048, 300, 49, 12)
    assert not trim.track_stale(2048, 300, 48, 12)


def test_track_stale_without_a_chord():
    # a calibration whose d is zero or negative has no window, so tracking stops at the first pulse
    assert trim.track_stale(2048, 0, 1, 20)
    assert trim.track_stale(2100, -5, 0, 20)


def test_preset_offset_puts_the_presets_on_the_window_scale():
    d = 200
    assert [trim.preset_offset(name, d) for name in ("lo", "mid", "hi")] == [0, 400, 800]
    # the presets sit inside the window that the trim accepts, -d to 5 d
    assert all(not trim.track_stale(0, d, 0, 20, trim.preset_offset(name, d)) for name in ("lo", "mid", "hi"))
    with pytest.raises(ValueError):
        trim.preset_offset("top", d)


def test_track_stale_starts_from_a_given_offset():
    d, n = 200, 20
    step = trim.track_step(n)
    # from the top preset, the pulses that cross 5 d are counted from 4 d, not from the trim's estimate
    up = -(-d // step)
    assert not trim.track_stale(trim.TRIM_CYCLES, d, up - 1, n, start=4 * d)
    assert trim.track_stale(trim.TRIM_CYCLES, d, up, n, start=4 * d)
    # with no start the trim's estimate (here 0) is the origin and the same pulses stay inside
    assert not trim.track_stale(trim.TRIM_CYCLES, d, up, n)
