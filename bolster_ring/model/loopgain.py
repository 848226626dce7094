import math

import numpy as np
from scipy.optimize import brentq


def _positive(name, value, allow_zero=False):
    if value is None or not np.isscalar(value) or not math.isfinite(value):
        raise ValueError(f"{name}: must be a finite number, got {value!r}")
    if value < 0 or (value == 0 and not allow_zero):
        raise ValueError(f"{name}: must be {'non-negative' if allow_zero else 'positive'}, got {value!r}")
    return float(value)


def filter_impedance(f, r2, c2, c3):
    # R2 in series with C2, all in parallel with C3
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return 1 / (s * c3 + 1 / (r2 + 1 / (s * c2)))


def open_loop_gain(f, ip, kvco_over_n, r2, c2, c3):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return ip / (2 * np.pi) * filter_impedance(f, r2, c2, c3) * 2 * np.pi * kvco_over_n / s


def unity_gain(ip, kvco_over_n, r2, c2, c3):
    ip = _positive("ip", ip)
    kvco_over_n = _positive("kvco_over_n", kvco_over_n)
    r2 = _positive("r2", r2, allow_zero=True)
    c2 = _positive("c2", c2)
    c3 = _positive("c3", c3, allow_zero=True)

    def log_magnitude(log_f):
        return math.log(abs(open_loop_gain(math.exp(log_f), ip, kvco_over_n, r2, c2, c3)))

    # |G| falls monotonically from 1 Hz to 1 THz
    low, high = math.log(1.0), math.log(1e12)
    if log_magnitude(low) <= 0 or log_magnitude(high) >= 0:
        raise ValueError("unity_gain: no crossing between 1 Hz and 1 THz")
    fc = math.exp(brentq(log_magnitude, low, high, xtol=1e-12, rtol=1e-12))

    phase = math.degrees(np.angle(open_loop_gain(fc, ip, kvco_over_n, r2, c2, c3)))
    margin = (phase + 360.0) % 360.0 - 180.0
    return fc, margin


def sampled_phase_loss(fc, fref):
    return 180.0 * _positive("fc", fc) / _positive("fref", fref)


def pump_current(fc, kvco_over_n, r2, c2, c3):
    fc = _positive("fc", fc)

    # search Ip from 1 nA to 1 A
    def miss(log_ip):
        return math.log(unity_gain(math.exp(log_ip), kvco_over_n, r2, c2, c3)[0] / fc)

    return math.exp(brentq(miss, math.log(1e-9), math.log(1.0), xtol=1e-12, rtol=1e-12))
