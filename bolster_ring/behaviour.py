import math

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from bolster_ring import measure

TABLE_POINTS = 33
LAG_MIN_STEP = 0.005


def _curve(vctrl, freq):
    vctrl = measure._increasing("vctrl", vctrl, 3)
    freq = measure._series("freq", freq, 3)
    if vctrl.size != freq.size:
        raise ValueError(f"curve: {vctrl.size} control voltages against {freq.size} frequencies")
    if np.any(freq <= 0):
        raise ValueError("curve: frequencies must be positive")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("curve: frequency must rise with vctrl")
    return CubicSpline(vctrl, freq, bc_type="not-a-knot")


def lock_voltage(vctrl, freq, target):
    # vctrl at which the ring's curve gives the target frequency
    spline = _curve(vctrl, freq)
    target = measure._positive("target", target)
    low, high = float(vctrl[0]), float(vctrl[-1])
    if not spline(low) <= target <= spline(high):
        raise ValueError(f"lock_voltage: {target:.6g} Hz lies outside the curve's "
                         f"{float(spline(low)):.6g} to {float(spline(high)):.6g} Hz")
    return float(brentq(lambda v: spline(v) - target, low, high, xtol=1e-9))


def count_rate_table(vctrl, freq, n, fref, points=TABLE_POINTS):
    # f/(n fref) - 1 on an even grid over the measured span, for a piecewise-linear source
    spline = _curve(vctrl, freq)
    n = measure._count("n", n, 1)
    fref = measure._positive("fref", fref)
    grid = np.linspace(float(vctrl[0]), float(vctrl[-1]), measure._count("points", points, 2))
    return grid, spline(grid) / (n * fref) - 1


def source_table(grid, values):
    return ", ".join(f"{v:.6g}, {y:.8g}" for v, y in zip(grid, values))


def control_lag(clock_edges, windows, step_times, min_step=LAG_MIN_STEP):
    # Delay of the ring's frequency behind a step of vctrl, as the phase it loses against an instant
    # step, over the frequency step. Each window holds one settled point and follows its step.
    edges = measure._increasing("clock_edges", clock_edges, 4)
    step_times = measure._series("step_times", step_times)
    if len(windows) != step_times.size or len(windows) < 2:
        raise ValueError(f"control_lag: {len(windows)} windows against {step_times.size} step times, "
                         f"need two or more of each")
    index = np.arange(edges.size)
    lines = []
    for number, (begin, end) in enumerate(windows):
        inside = (edges >= begin) & (edges <= end)
        if np.count_nonzero(inside) < 3:
            raise ValueError(f"control_lag: window {number} holds {np.count_nonzero(inside)} edges, need 3")
        lines.append(np.polyfit(edges[inside], index[inside], 1))

    lags = []
    for number in range(1, len(windows)):
        (f_old, a_old), (f_new, a_new) = lines[number - 1], lines[number]
        t_step = step_times[number]
        if not windows[number - 1][1] <= t_step <= windows[number][0]:
            raise ValueError(f"control_lag: step {number} at {t_step:.4g} s lies outside the gap between "
                             f"its windows")
        if abs(f_new / f_old - 1) < min_step:
            continue
        deficit = a_old + f_old * t_step - f_new * t_step - a_new
        lags.append(deficit / (f_new - f_old))
    if not lags:
        raise ValueError(f"control_lag: no step moved the frequency by {100 * min_step:g}% or more")
    return float(np.median(lags)), np.array(lags)


def divider_delay(clock_edges, fb_edges):
    # fb against the clock edge that last preceded it
    clock_edges = measure._increasing("clock_edges", clock_edges, 2)
    fb_edges = measure._increasing("fb_edges", fb_edges)
    slot = np.searchsorted(clock_edges, fb_edges, side="left") - 1
    inside = (slot >= 0) & (slot < clock_edges.size - 1)
    if not np.any(inside):
        raise ValueError("divider_delay: no fb edge lies within the clock's run")
    delays = fb_edges[inside] - clock_edges[slot[inside]]
    return float(np.median(delays))


def release_latency(delay, n, fref, ring_phase=0.5):
    # count offset at which the first fb edge comes: n ring cycles less the ring's phase at the
    # release, plus the divider's delay, in reference cycles
    delay = float(delay)
    if not math.isfinite(delay) or delay < 0:
        raise ValueError(f"release_latency: delay must be a finite non-negative time, got {delay!r}")
    if not 0 <= ring_phase < 1:
        raise ValueError(f"release_latency: ring phase must lie in [0, 1), got {ring_phase!r}")
    n = measure._count("n", n, 1)
    return delay * measure._positive("fref", fref) - ring_phase / n
