import math

import numpy as np
from scipy.optimize import brentq

from bolster_ring.model import filter as loop_filter


def _z(loop, f):
    return np.exp(2j * np.pi * np.asarray(f, dtype=float) * loop.period)


def _resolvent(loop, z, vector):
    # (zI - Phi)^{-1} vector at every z
    size = loop.phi.shape[0]
    z = np.atleast_1d(z)
    return np.array([np.linalg.solve(value * np.eye(size) - loop.phi, vector) for value in z])


def _marginal(loop, current):
    if current is None:
        current = "up" if loop.tau_static > 0 else "dn"
    if current not in ("up", "dn"):
        raise ValueError(f"current must be 'up', 'dn' or None, got {current!r}")
    return current


def gain_at(loop, z, current=None):
    # L(z) of the sampled loop at any z, with the pump current that flows at equilibrium unless one is named
    current = _marginal(loop, current)
    z = np.atleast_1d(np.asarray(z, dtype=complex))
    ip = loop.i_up if current == "up" else loop.i_dn
    direct = loop.kvco_over_n * loop.d * ip * loop.period
    charge_path = loop.period * ip * z * (_resolvent(loop, z, loop.b) @ loop.q)

    # Through D, a lagging fb's own pulse moves that same edge, and a leading fb's pulse the next one.
    feedthrough = direct * z if current == "up" else direct
    return (charge_path + feedthrough) / (z - 1)


def open_loop_gain(loop, f, current=None):
    gain = gain_at(loop, _z(loop, f), current)
    return gain if np.ndim(f) else gain[0]


def crossover(loop, current=None):
    # unity-gain frequency (Hz) and phase margin (degrees) below half the reference
    nyquist = 0.5 / loop.period

    def log_magnitude(log_f):
        return math.log(abs(open_loop_gain(loop, math.exp(log_f), current)))

    low, high = math.log(nyquist * 1e-6), math.log(nyquist * (1 - 1e-9))
    if log_magnitude(low) <= 0 or log_magnitude(high) >= 0:
        raise ValueError("crossover: the sampled gain does not cross unity below half the reference")
    fc = math.exp(brentq(log_magnitude, low, high, xtol=1e-12, rtol=1e-12))
    phase = math.degrees(np.angle(open_loop_gain(loop, fc, current)))
    return fc, (phase + 360.0) % 360.0 - 180.0


def reference_to_output(loop, f, n, current=None):
    # output phase per reference phase, in radians per radian (also the divider's)
    gain = open_loop_gain(loop, f, current)
    return n * gain / (1 + gain)


def ring_to_output(loop, f, current=None):
    # output phase per free-running ring phase
    return 1 / (1 + open_loop_gain(loop, f, current))


def input_to_output(loop, f, f_out, b_input, d_input=0.0, current=None):
    # Output phase in radians per unit of an input held over each reference cycle, entering the filter
    # as x' = A x + b_input u with vctrl feedthrough d_input. Evaluated at the sampling instants, so it
    # holds for offsets below half the reference.
    z = np.atleast_1d(_z(loop, f))
    b_input = np.asarray(b_input, dtype=float)
    if b_input.size == loop.phi.shape[0] - 1 and loop.lag:
        b_input, d_input = loop_filter.lagged_input(b_input, d_input, loop.lag)
    held = loop.first @ b_input
    within = loop.kvco_over_n * (loop.c @ loop.second @ b_input + d_input * loop.period)
    timing = -loop.period * (_resolvent(loop, z, held) @ loop.q + within) / (z - 1)
    gain = open_loop_gain(loop, np.atleast_1d(np.asarray(f, dtype=float)), current)
    result = 2 * np.pi * f_out * timing / (1 + gain)
    return result if np.ndim(f) else result[0]


def pump_to_output(loop, f, f_out, current=None):
    # radians per ampere of noise current into vctrl
    return input_to_output(loop, f, f_out, loop.b, loop.d, current)


def resistor_to_output(loop, f, f_out, b_resistor, current=None):
    # radians per volt of noise in series with R2
    return input_to_output(loop, f, f_out, b_resistor, 0.0, current)
