import numpy as np
import pytest

from bolster_ring import bench_standby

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


# decks

def test_decks_carry_the_codes_and_times():
    state = {"range": 1, "band": 5, "code": 34, "lock_point": 1.0735}
    bias = {"ring_ga": 1.15011, "ring_gx": 1.12509, "ring_vb": 0.623345}
    power, standby, restart = bench_standby.decks(state, bias)
    for deck in (power, standby, restart):
        assert "vlock=1.07350 b0=1 b1=0 b2=1 r0=1 r1=0 c0=0 c1=1 c2=0 c3=0 c4=0 c5=1" in deck
        assert "n0=0 n1=0 n2=1 n3=0 n4=1" in deck
    assert "vga=1.150110 vgx=1.125090 vvb=0.623345 t_ring_off=5.03500e-08 t_pump_off=6.03500e-08" in standby
    assert "t_ring_on=5.35000e-09 t_div=4.53500e-08 t_pfd=7.53500e-08 t_stop=1.25350e-07" in restart
