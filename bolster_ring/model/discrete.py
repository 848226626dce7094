import dataclasses
import math

import numpy as np

from bolster_ring.model import filter as loop_filter


@dataclasses.dataclass(frozen=True)
class SampledLoop:
    phi: np.ndarray     # e^{AT}
    gamma: np.ndarray   # int_0^T e^{As} ds B, for a current held over the cycle
    b: np.ndarray       # B, for the pump's charge at the sampling instant
    c: np.ndarray
    d: float
    q: np.ndarray       # divided-output cycles per volt of state over one cycle
    first: np.ndarray   # int_0^T e^{As} ds
    second: np.ndarray  # int_0^T int_0^s e^{Ar} dr ds
    period: float
    kvco_over_n: float  # Hz/V at fb
    i_up: float         # A that reaches the filter, share times the DC current
    i_dn: float
    t_reset: float
    i_leak: float
    tau_static: float   # s, fb minus ref at equilibrium
    share: float = 1.0  # of the DC current's charge that reaches the filter
    skew: float = 0.0   # s that up is on beyond dn at zero phase error
    lag: float = 0.0    # s, the ring's first-order lag behind vctrl, a state of its own when not 0


def static_phase_error(i_up, i_dn, t_reset, i_leak, period, skew=0.0):
    # charge balance over one cycle: Ip(tau) tau + (i_up - i_dn) t_reset + i_up skew + i_leak T = 0,
    # with the currents that reach the filter
    if not (i_up > 0 and i_dn > 0):
        raise ValueError(f"static_phase_error: pump currents must be positive, got {i_up!r} and {i_dn!r}")
    needed = -((i_up - i_dn) * t_reset + i_up * skew + i_leak * period)
    return needed / i_up if needed > 0 else needed / i_dn


def sampled_loop(network, period, kvco_over_n, i_up, i_dn, t_reset=0.0, i_leak=0.0, share=1.0, skew=0.0, lag=0.0):
    # i_up and i_dn are the DC currents, of which share reaches the filter; the ring reads vctrl through lag
    for name, value in (("period", period), ("kvco_over_n", kvco_over_n), ("i_up", i_up), ("i_dn", i_dn),
                        ("share", share)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"sampled_loop: {name} must be positive and finite, got {value!r}")
    i_up, i_dn = share * i_up, share * i_dn
    network = loop_filter.lagged(network, lag)
    a, b, c = (np.atleast_2d(network.a), np.atleast_1d(network.b), np.atleast_1d(network.c))
    phi, first, second = loop_filter.integrals(a, period)
    return SampledLoop(phi=phi, gamma=first @ b, b=b, c=c, d=float(network.d), q=kvco_over_n * (c @ first),
                       first=first, second=second, period=period, kvco_over_n=kvco_over_n, i_up=i_up,
                       i_dn=i_dn, t_reset=t_reset, i_leak=i_leak,
                       tau_static=static_phase_error(i_up, i_dn, t_reset, i_leak, period, skew),
                       share=share, skew=skew, lag=lag)


def charge(loop, tau):
    # pump charge of one cycle beyond the reset overlap, up for a lagging fb and dn for a leading one
    return (loop.i_up if tau > 0 else loop.i_dn) * tau


def step(loop, x, tau):
    # One cycle of the linearized model around equilibrium, after equations (34) and (35) of "Linearized
    # Discrete-Time Models of Higher Order Charge-Pump PLLs", Section III. x is the state deviation at the
    # later edge of cycle k and tau the absolute error of that cycle, and both come back for cycle k+1.
    period = loop.period
    lag_gain = loop.kvco_over_n * loop.d * loop.i_up * period
    lead_gain = loop.kvco_over_n * loop.d * loop.i_dn * period
    hat = (tau - loop.tau_static) / period
    numerator = (hat if tau > 0 else (1 - lead_gain) * hat) - float(loop.q @ x)

    lagging = numerator / (1 + lag_gain)
    if loop.tau_static + period * lagging > 0:
        tau_next = loop.tau_static + period * lagging
    else:
        tau_next = loop.tau_static + period * numerator
    cases = {(True, True): "A", (False, False): "B", (True, False): "C", (False, True): "D"}
    case = cases[(tau > 0, tau_next > 0)]

    x_next = loop.phi @ x + loop.b * (charge(loop, tau_next) - charge(loop, loop.tau_static))
    return x_next, tau_next, case


def response(loop, x0, tau0, cycles):
    x = np.asarray(x0, dtype=float)
    errors, states, cases = [tau0], [x], []
    tau = tau0
    for _ in range(cycles):
        x, tau, case = step(loop, x, tau)
        errors.append(tau)
        states.append(x)
        cases.append(case)
    return np.array(errors), np.array(states), cases
