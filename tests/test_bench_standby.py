import numpy as np
import pytest

from bolster_ring import bench_standby
from bolster_ring.model import trim

VDD = 1.8
FREF = 50e6
LEVEL = VDD / 2


def square(t, period, delay, duty=0.5):
    phase = np.mod(t - delay, period) / period
    return np.where((t >= delay) & (phase < duty), VDD, 0.0)


def step(t, at):
    return np.where(t >= at, VDD, 0.0)


# power

def test_power_of_a_known_current():
    t = np.linspace(0, 1.2e-6, 2401)
    current = 25e-6 + 5e-6 * np.sin(2 * np.pi * FREF * t)
    power = bench_standby.settled_power(t, current, VDD, 0.4e-6, 1.2e-6)
    assert power == pytest.approx(25e-6 * VDD, rel=1e-3)


def test_power_scales_with_supply():
    t = np.linspace(0, 1e-6, 101)
    current = np.full_like(t, 10e-6)
    low = bench_standby.settled_power(t, current, 1.71, 0.2e-6, 1e-6)
    high = bench_standby.settled_power(t, current, 1.89, 0.2e-6, 1e-6)
    assert high / low == pytest.approx(1.89 / 1.71)


@pytest.mark.parametrize("slope", [30e-6 / 1e-6, -30e-6 / 1e-6])
def test_drifting_power_is_refused_either_way(slope):
    t = np.linspace(0, 1e-6, 1001)
    current = 20e-6 + slope * t
    with pytest.raises(ValueError, match="not settled"):
        bench_standby.settled_power(t, current, VDD, 0.2e-6, 1e-6)


def test_power_outside_the_run_is_refused():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError, match="outside"):
        bench_standby.settled_power(t, np.full_like(t, 1e-6), VDD, 0.5e-6, 2e-6)


def test_reversed_current_is_refused():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError, match="not positive"):
        bench_standby.settled_power(t, np.full_like(t, -1e-6), VDD, 0.2e-6, 1e-6)


@pytest.mark.parametrize("current", [None, "abc", [1e-6] * 3])
def test_garbled_current_is_refused(current):
    with pytest.raises(ValueError):
        bench_standby.settled_power(np.linspace(0, 1e-6, 11), current, VDD, 0.2e-6, 1e-6)


# droop

@pytest.mark.parametrize("rate", [-20.0, 20.0])
def test_droop_of_a_ramp_keeps_its_sign(rate):
    t = np.linspace(0, 120e-6, 1201)
    v = 1.07 + rate * t
    assert bench_standby.droop(t, v, 10e-6, 110e-6) == pytest.approx(rate * 100e-6, rel=1e-9)


def test_droop_starts_at_the_given_time():
    t = np.linspace(0, 120e-6, 1201)
    v = np.where(t < 5e-6, 1.0, 0.99)
    assert bench_standby.droop(t, v, 10e-6, 110e-6) == pytest.approx(0.0, abs=1e-12)
    assert bench_standby.droop(t, v, 0.0, 100e-6) == pytest.approx(-0.01, abs=1e-12)


@pytest.mark.parametrize("start, stop", [(0.0, 100e-6), (20e-6, 10e-6), (float("nan"), 10e-6)])
def test_short_or_reversed_stretch_is_refused(start, stop):
    t = np.linspace(0, 50e-6, 51)
    with pytest.raises(ValueError, match="outside"):
        bench_standby.droop(t, np.ones_like(t), start, stop)


def test_garbled_droop_input_is_refused():
    with pytest.raises(ValueError):
        bench_standby.droop([0, 1e-6, 1e-6], [1, 1, 1], 0, 1e-7)


# running ring

@pytest.mark.parametrize("period", [0.99e-9, 1.01e-9])
def test_window_frequency_of_a_square_wave(period):
    t = np.arange(0, 60e-9, 2e-12)
    ring = square(t, period, 0.3e-9)
    assert bench_standby.window_frequency(t, ring, LEVEL, 30e-9, 50e-9) == pytest.approx(1 / period, rel=1e-3)


def test_window_frequency_needs_whole_periods():
    t = np.arange(0, 60e-9, 2e-12)
    with pytest.raises(ValueError, match="periods"):
        bench_standby.window_frequency(t, square(t, 10e-9, 0.3e-9), LEVEL, 30e-9, 50e-9)


# restart

def divider_run(cycles_to_fb, ring_period=1e-9, release=65.35e-9, latency=0.3e-9, stop=170e-9):
    # the ring from time zero, a divider that raises fb latency after its counted edge and then
    # every cycles_to_fb edges
    t = np.arange(0, stop, 5e-12)
    ring = square(t, ring_period, 0.1e-9)
    edges = 0.1e-9 + ring_period * np.arange(int(stop / ring_period) + 1)
    counted = edges[edges > release]
    launches = counted[cycles_to_fb - 1::cycles_to_fb] + latency
    fb = np.zeros_like(t)
    for launch in launches:
        fb[(t >= launch) & (t < launch + 5e-9)] = VDD
    return t, ring, step(t, release), fb


@pytest.mark.parametrize("n", [12, 20])
def test_restart_cycles_counts_the_divider(n):
    t, ring, rstb, fb = divider_run(n)
    assert bench_standby.restart_cycles(t, ring, rstb, fb, LEVEL) == n


def test_restart_cycles_without_fb_fails():
    t, ring, rstb, _ = divider_run(20)
    with pytest.raises(ValueError, match="no fb edge"):
        bench_standby.restart_cycles(t, ring, rstb, np.zeros_like(t), LEVEL)


def test_restart_cycles_without_release_fails():
    t, ring, _, fb = divider_run(20)
    with pytest.raises(ValueError, match="div_rstb rises 0 times"):
        bench_standby.restart_cycles(t, ring, np.zeros_like(t), fb, LEVEL)


def exit_run(error, release=95.35e-9, stop=170e-9):
    # reference rising at 5 ns and every 20 ns, fb late on it by error
    t = np.arange(0, stop, 5e-12)
    ref = square(t, 1 / FREF, 5e-9)
    fb = square(t, 1 / FREF, 5e-9 + 1 / FREF + error, duty=0.25)
    return t, ref, fb, step(t, release)


@pytest.mark.parametrize("error", [1.2e-9, -0.7e-9])
def test_first_error_keeps_its_sign(error):
    t, ref, fb, rstb = exit_run(error)
    assert bench_standby.first_error(t, ref, fb, rstb, LEVEL, 1 / FREF) == pytest.approx(error, abs=10e-12)


def test_first_error_takes_the_edge_after_the_release():
    t, ref, fb, _ = exit_run(0.5e-9)
    # a late fb edge paired with the reference edge at 105 ns only
    fb = np.where((t > 106e-9) & (t < 110e-9), VDD, 0.0) + np.where((t > 126e-9) & (t < 130e-9), VDD, 0.0)
    rstb = step(t, 95.35e-9)
    assert bench_standby.first_error(t, ref, fb, rstb, LEVEL, 1 / FREF) == pytest.approx(1e-9, abs=10e-12)


def test_first_error_without_a_partner_fails():
    t, ref, _, rstb = exit_run(0.0)
    fb = np.where((t > 115e-9) & (t < 118e-9), VDD, 0.0) + np.where((t > 135e-9) & (t < 138e-9), VDD, 0.0)
    with pytest.raises(ValueError):
        bench_standby.first_error(t, ref, fb, rstb, LEVEL, 1 / FREF)


def test_first_error_without_release_fails():
    t, ref, fb, _ = exit_run(0.0)
    with pytest.raises(ValueError, match="pfd_rstb rises 0 times"):
        bench_standby.first_error(t, ref, fb, np.zeros_like(t), LEVEL, 1 / FREF)


def test_error_share_against_the_model():
    assert bench_standby.error_share(2.4e-9, 3e-9) == pytest.approx(0.2)
    assert bench_standby.error_share(3.6e-9, 3e-9) == pytest.approx(0.2)
    assert bench_standby.error_share(1.5e-9, 3e-9) == pytest.approx(0.5)


def test_error_share_of_a_negative_model_error():
    assert bench_standby.error_share(-0.18e-9, -0.15e-9) == pytest.approx(0.2)
    assert bench_standby.error_share(0.15e-9, -0.15e-9) == pytest.approx(2.0)


@pytest.mark.parametrize("measured, model", [(float("nan"), 3e-9), (None, 3e-9), (1e-9, 0.0), (1e-9, None),
                                            (1e-9, float("inf")), (True, 3e-9)])
def test_error_share_refuses_bad_input(measured, model):
    with pytest.raises(ValueError):
        bench_standby.error_share(measured, model)


# stored voltage

def test_stored_voltage_weights_c2_and_c3():
    t = np.linspace(0, 1e-6, 11)
    vctrl, v_c2 = np.full_like(t, 1.0), np.full_like(t, 0.9)
    assert bench_standby.stored_voltage(t, vctrl, v_c2, 40e-12, 1e-12, 0.5e-6) == pytest.approx(37 / 41)
    assert bench_standby.stored_voltage(t, vctrl, v_c2, 1e-12, 40e-12, 0.5e-6) == pytest.approx(40.9 / 41)


def test_stored_voltage_ignores_charge_sharing_through_r2():
    # a pulse's charge on c3 spreading onto c2 leaves the weighted voltage where the charge put it
    c2, c3, tau = 40e-12, 1e-12, 8e-9
    t = np.linspace(0, 100e-9, 1001)
    final = 0.8 + 160e-15 / (c2 + c3)
    vctrl = final + (0.8 + 160e-15 / c3 - final) * np.exp(-t / tau)
    v_c2 = final - (final - 0.8) * np.exp(-t / tau)
    for at in (1e-9, 20e-9, 90e-9):
        assert bench_standby.stored_voltage(t, vctrl, v_c2, c2, c3, at) == pytest.approx(final, abs=1e-6)


@pytest.mark.parametrize("c2, c3, at", [(0.0, 1e-12, 1e-7), (40e-12, None, 1e-7), (40e-12, 1e-12, 2e-6),
                                         (40e-12, 1e-12, float("nan"))])
def test_stored_voltage_refuses_bad_input(c2, c3, at):
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        bench_standby.stored_voltage(t, np.ones_like(t), np.ones_like(t), c2, c3, at)


def test_stored_voltage_refuses_a_short_node():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        bench_standby.stored_voltage(t, np.ones_like(t), np.ones(5), 40e-12, 1e-12, 0.5e-6)


# lagging entry

def test_lag_schedule_places_the_reference_ahead_of_fb():
    fb = [31.2e-9, 51.2e-9]
    times = bench_standby.lag_schedule(fb, 10.35e-9, 0.1e-9, lag=1e-9)
    # the second reference edge crosses 1 ns before the first fb edge
    assert times["t_ref"] + 0.1e-9 + 1 / FREF == pytest.approx(30.2e-9)
    assert times["t_pfd"] - times["t_ref"] == pytest.approx(0.5 / FREF + bench_standby.CLOCK_TO_OUT)
    assert times["t_pump_off"] - times["t_ref"] == pytest.approx(1.5 / FREF + bench_standby.CLOCK_TO_OUT)
    assert times["t_ring_off"] - times["t_pump_off"] == pytest.approx(0.5 / FREF)


def test_lag_schedule_follows_the_lag():
    early = bench_standby.lag_schedule([31.2e-9], 10.35e-9, 0.1e-9, lag=0.5e-9)
    late = bench_standby.lag_schedule([31.2e-9], 10.35e-9, 0.1e-9, lag=2e-9)
    assert early["t_ref"] - late["t_ref"] == pytest.approx(1.5e-9)


@pytest.mark.parametrize("fb, lag", [([], 1e-9), ([5e-9], 1e-9), ([22e-9], 1e-9), ([31.2e-9], -1e-9),
                                     ([31.2e-9], 6e-9)])
def test_lag_schedule_refuses_what_it_cannot_place(fb, lag):
    with pytest.raises(ValueError):
        bench_standby.lag_schedule(fb, 10.35e-9, 0.1e-9, lag=lag)


def lag_waves(lag, park=40.35e-9):
    t = np.arange(0, 60e-9, 5e-12)
    ref = square(t, 1 / FREF, 10e-9)
    fb = square(t, 1 / FREF, 10e-9 + lag, duty=0.25)
    return t, ref, fb, park


@pytest.mark.parametrize("lag", [1e-9, -0.6e-9])
def test_entry_lag_keeps_its_sign(lag):
    t, ref, fb, park = lag_waves(lag)
    assert bench_standby.entry_lag(t, ref, fb, park, LEVEL) == pytest.approx(lag, abs=10e-12)


def test_entry_lag_without_fb_fails():
    t, ref, _, park = lag_waves(1e-9)
    with pytest.raises(ValueError, match="0 fb edges"):
        bench_standby.entry_lag(t, ref, np.zeros_like(t), park, LEVEL)


# tracking burst

def test_burst_parts_follow_the_tracking_constants():
    parts = bench_standby.burst_parts(20, 1)
    period = 1 / FREF
    lead, c2o = bench_standby.BURST_LEAD, bench_standby.CLOCK_TO_OUT
    count, nudge = parts["count"], parts["nudge"]
    assert (count["t_vco_on"] - c2o - lead) * FREF == pytest.approx(0.5)
    assert count["t_div_on"] - count["t_vco_on"] == pytest.approx(trim.TRACK_WAKE_CYCLES * period)
    assert parts["sample"] - (count["t_div_on"] - c2o) == pytest.approx(trim.TRACK_COUNT_CYCLES * period)
    assert count["t_div_off"] == pytest.approx(parts["sample"] + c2o)
    assert count["t_stop"] > count["t_div_off"] and count["t_pfd_on"] > count["t_stop"]

    # the next part starts lead before the rising edge that releases the nudge
    assert count["t_stop"] * FREF == pytest.approx(round(count["t_stop"] * FREF))
    assert (nudge["t_div_on"] - c2o - lead) * FREF == pytest.approx(0.0, abs=1e-9)
    assert nudge["t_pfd_on"] - nudge["t_div_on"] == pytest.approx(0.5 * period)
    assert nudge["t_pfd_off"] - nudge["t_pfd_on"] == pytest.approx(period)
    assert nudge["t_vco_off"] - nudge["t_pfd_off"] == pytest.approx(0.5 * period)
    assert nudge["t_div_off"] == nudge["t_vco_off"] and nudge["vco_start"] == 1
    assert nudge["t_stop"] > nudge["t_vco_off"]
    assert parts["settled"] == pytest.approx(nudge["t_vco_off"] + 1e-6 - nudge["t_stop"])
    tail = parts["tail"]
    assert tail["t_stop"] >= parts["settled"] and tail["t_max"] > nudge["t_max"]
    assert min(tail[name] for name in ("t_vco_on", "t_div_on", "t_pfd_on", "t_ref")) > tail["t_stop"]


@pytest.mark.parametrize("n, direction, ratio", [(20, 1, 22), (20, -1, 18), (12, -1, 10)])
def test_burst_nudges_at_their_ratio(n, direction, ratio):
    assert bench_standby.burst_parts(n, direction)["ratio"] == ratio


def count_waves(fb_period, release=95.35e-9, sample=735e-9, delay=0.7e-9):
    t = np.arange(0, 740e-9, 10e-12)
    ref = square(t, 1 / FREF, 5e-9)
    fb = np.zeros_like(t)
    for k in range(1, 40):
        edge = release + delay + k * fb_period
        fb = np.where((t >= edge) & (t < edge + 3e-9), VDD, fb)
    return t, fb, ref, release, sample


@pytest.mark.parametrize("fb_period, count, last", [
    (19.9e-9, 32, 95.35e-9 + 0.7e-9 + 32 * 19.9e-9 - 735e-9),
    (20.1e-9, 31, 95.35e-9 + 0.7e-9 + 31 * 20.1e-9 - 735e-9),
    (40e-9, 15, 95.35e-9 + 0.7e-9 + 15 * 40e-9 - 735e-9)])
def test_fb_count_over_the_window(fb_period, count, last):
    t, fb, ref, release, sample = count_waves(fb_period)
    found, edge, following = bench_standby.fb_count(t, fb, ref, release, sample, LEVEL)
    assert found == count
    assert edge == pytest.approx(last, abs=20e-12)
    assert following == pytest.approx(last + fb_period, abs=20e-12)


def test_fb_count_projects_a_swallowed_edge():
    # the divider's reset after the sample leaves no edge after it, and the projection still finds it
    t, fb, ref, release, sample = count_waves(20.1e-9)
    fb = np.where(t > 736e-9, 0.0, fb)
    _, edge, following = bench_standby.fb_count(t, fb, ref, release, sample, LEVEL)
    assert following - edge == pytest.approx(20.1e-9, abs=20e-12)
    assert following > 0 > edge


def test_fb_count_without_fb_or_sampling_edge_fails():
    t, fb, ref, release, sample = count_waves(20e-9)
    with pytest.raises(ValueError, match="0 fb edges"):
        bench_standby.fb_count(t, np.zeros_like(t), ref, release, sample, LEVEL)
    with pytest.raises(ValueError, match="falling reference edges"):
        bench_standby.fb_count(t, fb, np.zeros_like(t), release, sample, LEVEL)


def test_pulse_width_of_a_known_pulse():
    t = np.arange(0, 40e-9, 5e-12)
    up = np.where((t >= 25.1e-9) & (t < 27.3e-9), VDD, 0.0)
    assert bench_standby.pulse_width(t, up, LEVEL, 15e-9, 35e-9) == pytest.approx(2.2e-9, abs=10e-12)


@pytest.mark.parametrize("windows", [[], [(20e-9, 21e-9), (25e-9, 26e-9)], [(30e-9, 45e-9)]])
def test_pulse_width_refuses_none_two_or_an_open_pulse(windows):
    t = np.arange(0, 40e-9, 5e-12)
    v = np.zeros_like(t)
    for start, stop in windows:
        v = np.where((t >= start) & (t < stop), VDD, v)
    with pytest.raises(ValueError):
        bench_standby.pulse_width(t, v, LEVEL, 15e-9, 35e-9)


def test_supply_energy_above_a_floor():
    t = np.linspace(0, 200e-9, 2001)
    current = np.where((t > 50e-9) & (t < 150e-9), 1e-3, 0.0) + 30e-6
    energy = bench_standby.supply_energy(t, current, VDD, 10e-9, 190e-9, 30e-6 * VDD)
    assert energy == pytest.approx(1e-3 * VDD * 100e-9, rel=1e-3)
    assert bench_standby.supply_energy(t, np.full_like(t, 20e-6), VDD, 0, 100e-9, 30e-6 * VDD) \
        == pytest.approx(-10e-6 * VDD * 100e-9)


@pytest.mark.parametrize("start, stop, floor", [(0, 300e-9, 0.0), (100e-9, 50e-9, 0.0), (0, 100e-9, -1e-6),
                                                 (0, 100e-9, float("nan"))])
def test_supply_energy_refuses_bad_input(start, stop, floor):
    t = np.linspace(0, 200e-9, 11)
    with pytest.raises(ValueError):
        bench_standby.supply_energy(t, np.ones_like(t), VDD, start, stop, floor)


@pytest.mark.parametrize("energies", [[3.2e-9, 2.0e-9], [2.0e-9, 3.2e-9]])
def test_tracked_power_takes_the_costlier_burst(energies):
    power = bench_standby.tracked_power(50e-6, energies, 8192, FREF)
    assert power == pytest.approx(50e-6 + 3.2e-9 * FREF / 8192)


@pytest.mark.parametrize("standby, energies", [(-1e-6, [1e-9]), (50e-6, []), (50e-6, [float("nan")]),
                                               (None, [1e-9])])
def test_tracked_power_refuses_bad_input(standby, energies):
    with pytest.raises(ValueError):
        bench_standby.tracked_power(standby, energies)


# decks

def test_decks_carry_the_codes_and_times():
    state = {"range": 1, "band": 5, "code": 34, "lock_point": 1.0735}
    bias = {"ring_ga": 1.15011, "ring_gx": 1.12509, "ring_vb": 0.623345}
    power, standby, restart = bench_standby.decks(state, bias)
    for deck in (power, standby, restart):
        assert "vlock=1.07350 b0=1 b1=0 b2=1 r0=1 r1=0 c0=0 c1=1 c2=0 c3=0 c4=0 c5=1" in deck
        assert "n0=0 n1=0 n2=1 n3=0 n4=1" in deck
    assert "vga=1.150110 vgx=1.125090 vvb=0.623345 t_ring_off=5.03500e-08 t_pump_off=4.03500e-08" in standby
    assert "div_on=0" in standby and "pfd_on=0" in standby
    assert "t_ring_on=5.35000e-09 t_div=4.53500e-08 t_pfd=7.53500e-08 t_stop=1.25350e-07" in restart


def test_lagging_entry_deck_releases_the_divider_and_detector():
    state = {"range": 1, "band": 5, "code": 34, "lock_point": 1.0735}
    bias = {"ring_ga": 1.15011, "ring_gx": 1.12509, "ring_vb": 0.623345}
    times = {"t_ref": 9.9e-9, "t_div": 10.35e-9, "t_pfd": 20.25e-9, "t_pump_off": 40.25e-9, "t_ring_off": 50.25e-9}
    deck = bench_standby.standby_params(state, bias, times, 1.1e-6, lagging=True)
    assert "t_ring_off=5.02500e-08 t_pump_off=4.02500e-08 t_stop=1.100000e-06 t_ref=9.90000e-09 ref_pulses=3 " \
           "div_on=1 t_div=1.03500e-08 pfd_on=1 t_pfd=2.02500e-08" in deck


def test_burst_decks_carry_the_ratios():
    state = {"range": 1, "band": 5, "code": 34, "lock_point": 1.0735}
    parts = bench_standby.burst_parts(20, -1)
    deck = bench_standby.burst_deck(state, parts["ratio"], parts["nudge"])
    assert ".param b0=1 b1=0 b2=1 r0=1 r1=0 c0=0 c1=1 c2=0 c3=0 c4=0 c5=1 n0=0 n1=0 n2=1 n3=0 n4=1 " \
           "m0=0 m1=1 m2=0 m3=0 m4=1 vco_start=1 " in deck
    assert "t_pfd_on=1.53500e-08 t_pfd_off=3.53500e-08 t_ref=5.00000e-09 t_stop=5.03500e-08 t_max=2.00000e-11" in deck
