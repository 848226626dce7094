import math

import numpy as np
import pytest

from bolster_ring import restart, spice

VDD = 1.8
FREF = restart.FREF
PERIOD = 1 / FREF
LEVEL = VDD / 2


def square(t, period, delay, duty=0.5):
    phase = np.mod(t - delay, period) / period
    return np.where((t >= delay) & (phase < duty), VDD, 0.0)


def exit_waves(first, second, release=45.35e-9):
    # reference rising at 5 ns, fb rising at the given offsets one and two periods after the divider's edge
    t = np.arange(0, 100e-9, 5e-12)
    ref = square(t, PERIOD, 5e-9)
    fb = np.zeros_like(t)
    edge = 45e-9
    for offset, cycles in ((first, 1), (second, 2)):
        rise = edge + cycles * PERIOD + offset
        fb = np.where((t >= rise) & (t < rise + 2e-9), VDD, fb)
    return t, ref, fb, release


# timing

def test_entry_parks_the_pump_before_the_ring():
    t_pump_off, t_ring_off, _ = restart.standby_times()
    assert t_ring_off - t_pump_off == pytest.approx(0.5 * PERIOD)
    # the pump on a falling reference edge, the ring on the next rising one
    assert (t_pump_off - restart.CLOCK_TO_OUT - restart.REF_DELAY) * FREF == pytest.approx(1.5)
    assert (t_ring_off - restart.CLOCK_TO_OUT - restart.REF_DELAY) * FREF == pytest.approx(2.0)


def test_standby_ends_before_a_reference_edge():
    _, t_ring_off, t_end = restart.standby_times()
    assert t_end >= t_ring_off + restart.STANDBY
    edge = (t_end + restart.EXIT_REF_DELAY - restart.REF_DELAY) * FREF
    assert edge == pytest.approx(round(edge), abs=1e-6)
    assert t_end - (t_ring_off + restart.STANDBY) < PERIOD


def test_model_entry_step_is_read_after_the_ring_stops():
    text = restart.STANDBY_DECK.read_text()
    assert ".meas tran v_entry find v(vctrl) at={t_ring_off+1u}" in text


def test_exit_follows_the_controller():
    t_ring_on, t_div, t_pfd = restart.exit_times()
    assert restart.RING_START_CYCLES == 2
    assert t_div - t_ring_on == pytest.approx(restart.RING_START_CYCLES * PERIOD)
    assert t_pfd - t_div == pytest.approx(1.5 * PERIOD)
    assert (t_div - restart.CLOCK_TO_OUT - restart.EXIT_REF_DELAY) * FREF == pytest.approx(2.0)


# fb offsets

@pytest.mark.parametrize("first, second", [(60e-12, -150e-12), (-150e-12, 60e-12), (1.2e-9, 2.5e-9)])
def test_fb_offsets_of_known_edges(first, second):
    t, ref, fb, release = exit_waves(first, second)
    found = restart.fb_offsets(t, ref, fb, release, LEVEL, PERIOD, 20)
    assert found == pytest.approx((first, second), abs=5e-12)


def test_fb_offsets_need_two_edges():
    t, ref, _, release = exit_waves(0.0, 0.0)
    fb = np.where((t > 65e-9) & (t < 67e-9), VDD, 0.0)
    with pytest.raises(ValueError, match="need one and two"):
        restart.fb_offsets(t, ref, fb, release, LEVEL, PERIOD, 20)


def test_fb_offsets_refuse_a_wrong_count():
    t, ref, fb, release = exit_waves(0.0, 11e-9)
    with pytest.raises(ValueError, match="did not count 20"):
        restart.fb_offsets(t, ref, fb, release, LEVEL, PERIOD, 20)


@pytest.mark.parametrize("release", [float("nan"), 1e-9])
def test_fb_offsets_refuse_a_bad_release(release):
    t, ref, fb, _ = exit_waves(0.0, 0.0)
    with pytest.raises(ValueError):
        restart.fb_offsets(t, ref, fb, release, LEVEL, PERIOD, 20)


def test_fb_offsets_refuse_garbled_waves():
    t, ref, fb, release = exit_waves(0.0, 0.0)
    with pytest.raises(ValueError):
        restart.fb_offsets(t, ref[:-5], fb, release, LEVEL, PERIOD, 20)


# decks and logs

def test_decks_carry_the_codes_and_times():
    state = {"range": 1, "band": 5, "code": 34, "lock_point": 1.0735}
    bias = {"ring_ga": 1.15011, "ring_gx": 1.12509, "ring_vb": 0.623345}
    asleep, woken = restart.restart_decks(state, 20, bias)
    codes = "b0=1 b1=0 b2=1 r0=1 r1=0 n0=0 n1=0 n2=1 n3=0 n4=1 c0=0 c1=1 c2=0 c3=0 c4=0 c5=1"
    assert f".param vlock=1.07350 {codes} vga=1.150110 vgx=1.125090 vvb=0.623345 t_ring_off=5.03500e-08 " \
           "t_pump_off=4.03500e-08 t_stop=1.000650e-04\n" in asleep
    assert f".param {codes} t_ring_on=5.35000e-09 t_div=4.53500e-08 t_pfd=7.53500e-08 t_stop=8.83500e-08\n" in woken
    assert "vlock=1.07350 b0=1 b1=0 b2=1 r0=1 r1=0\n" in restart.ring_deck(1, 5, 1.0735)


def test_ring_bias_read_from_the_log():
    log = "Doing analysis\nring_ga = 1.15011\nring_gx = 1.12509\nring_vb = 0.623345\n"
    assert restart.ring_bias(log) == {"ring_ga": 1.15011, "ring_gx": 1.12509, "ring_vb": 0.623345}


def test_ring_bias_missing_value_fails():
    with pytest.raises(Exception, match="ring_vb"):
        restart.ring_bias("ring_ga = 1.15\nring_gx = 1.12\n")


SETTLED = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nring_ga = 1.15\n"
FELL_BACK = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
             "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n")


def test_settled_start_passes_a_converged_log():
    assert restart.settled_start(SETTLED, "run") == SETTLED


@pytest.mark.parametrize("log", [
    FELL_BACK,
    SETTLED + "Warning: source stepping failed\n",
    "Note: Starting dynamic gmin stepping\n",
    "",
    "garbage \x00 ring_ga = 1.15\n",
])
def test_settled_start_refuses_a_fallback_or_missing_start(log):
    with pytest.raises(Exception, match="run"):
        restart.settled_start(log, "run")


def test_standby_decks_share_the_solver_settings():
    # the exits of pll_top and of the blocks without the detector are compared in restart_error
    for deck in (restart.STANDBY_DECK, restart.RESTART_DECK, spice.ROOT / "benches" / "standby.sp",
                 spice.ROOT / "benches" / "standby_exit.sp"):
        options = [line for line in deck.read_text().splitlines() if line.startswith(".option")]
        assert len(options) == 1 and " bypass=0 " in options[0] + " ", deck
    for deck in (restart.STANDBY_DECK, spice.ROOT / "benches" / "standby.sp"):
        assert "itl1=1000" in deck.read_text(), deck


def test_power_deck_starts_as_the_standby_deck():
    # the standby power is read from its own run, which starts from the same kind of operating point
    options = [line for line in (spice.ROOT / "benches" / "standby_power.sp").read_text().splitlines()
               if line.startswith(".option")]
    assert len(options) == 1 and " bypass=0 " in options[0] + " " and "itl1=1000" in options[0]


def test_bits_of_a_code():
    assert restart.bits(41, 6) == [1, 0, 0, 1, 0, 1]
    assert math.fsum(bit << index for index, bit in enumerate(restart.bits(20, 5))) == 20
