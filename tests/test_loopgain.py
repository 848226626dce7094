import math

import pytest

from bolster_ring.model import loopgain

R2, C2, C3 = 8.3e3, 41e-12, 1.0e-12
KVCO_OVER_N = 18.5e6


def test_second_order_analytic():
    # with C3 = 0, |G| = K sqrt(1 + (w tau)^2) / (w^2 C2) and K = Ip Kvco/N
    ip = 100e-6
    gain = ip * KVCO_OVER_N
    tau = R2 * C2
    w2 = (gain**2 * tau**2 + math.sqrt(gain**4 * tau**4 + 4 * C2**2 * gain**2)) / (2 * C2**2)
    fc, margin = loopgain.unity_gain(ip, KVCO_OVER_N, R2, C2, 0.0)
    assert fc == pytest.approx(math.sqrt(w2) / (2 * math.pi), rel=1e-9)
    assert margin == pytest.approx(math.degrees(math.atan(math.sqrt(w2) * tau)), abs=1e-6)


def test_no_zero_has_no_margin():
    ip = 50e-6
    fc, margin = loopgain.unity_gain(ip, KVCO_OVER_N, 0.0, C2, C3)
    assert fc == pytest.approx(math.sqrt(ip * KVCO_OVER_N / (C2 + C3)) / (2 * math.pi), rel=1e-9)
    assert margin == pytest.approx(0.0, abs=1e-6)


def test_design_point():
    fc, margin = loopgain.unity_gain(126e-6, KVCO_OVER_N, R2, C2, C3)
    assert fc == pytest.approx(3.0e6, rel=0.01)
    assert margin == pytest.approx(72.5, abs=0.2)
    assert loopgain.sampled_phase_loss(fc, 50e6) == pytest.approx(10.8, abs=0.1)


def test_doubling_pump_current_raises_fc():
    low, _ = loopgain.unity_gain(63e-6, KVCO_OVER_N, R2, C2, C3)
    high, _ = loopgain.unity_gain(126e-6, KVCO_OVER_N, R2, C2, C3)
    assert math.sqrt(2) < high / low < 2


def test_pump_current_inverts_unity_gain():
    ip = loopgain.pump_current(3e6, KVCO_OVER_N, R2, C2, C3)
    assert loopgain.unity_gain(ip, KVCO_OVER_N, R2, C2, C3)[0] == pytest.approx(3e6, rel=1e-9)
    assert 120e-6 < ip < 130e-6


@pytest.mark.parametrize("arguments", [
    (0.0, KVCO_OVER_N, R2, C2, C3),
    (-1e-6, KVCO_OVER_N, R2, C2, C3),
    (126e-6, math.nan, R2, C2, C3),
    (126e-6, KVCO_OVER_N, R2, 0.0, C3),
    (126e-6, KVCO_OVER_N, -R2, C2, C3),
    (None, KVCO_OVER_N, R2, C2, C3),
])
def test_bad_values_rejected(arguments):
    with pytest.raises(ValueError):
        loopgain.unity_gain(*arguments)
