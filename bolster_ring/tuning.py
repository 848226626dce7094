import numpy as np


def _check(vctrl, freq):
    vctrl = np.asarray(vctrl, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if vctrl.ndim != 1 or vctrl.size < 3:
        raise ValueError("tuning curve needs at least three control voltages")
    if freq.ndim != 2 or freq.shape[1] != vctrl.size or freq.shape[0] < 2:
        raise ValueError(f"frequency table of shape {freq.shape} does not fit {vctrl.size} voltages")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(freq))):
        raise ValueError("tuning table holds a non-finite value")
    if np.any(np.diff(vctrl) <= 0):
        raise ValueError("control voltages must rise")
    return vctrl, freq


def at(vctrl, freq, v):
    vctrl, freq = _check(vctrl, freq)
    if not vctrl[0] <= v <= vctrl[-1]:
        raise ValueError(f"{v:.3f} V lies outside the swept window")
    return np.array([np.interp(v, vctrl, row) for row in freq])


def band_ranges(vctrl, freq, window):
    low, high = window
    return at(vctrl, freq, low), at(vctrl, freq, high)


def overlaps(vctrl, freq, window):
    # share of the narrower band that its faster neighbour also covers
    bottom, top = band_ranges(vctrl, freq, window)
    spans = top - bottom
    if np.any(spans <= 0):
        raise ValueError("a band does not rise with vctrl")
    shared = top[:-1] - bottom[1:]
    return 100 * shared / np.minimum(spans[:-1], spans[1:])


def steps(vctrl, freq, v):
    centre = at(vctrl, freq, v)
    return 100 * (centre[1:] / centre[:-1] - 1)


def slope_ratios(vctrl, freq, window, chord):
    # local 50 mV slope against the chord between the trim presets
    vctrl, freq = _check(vctrl, freq)
    chord_slope = (at(vctrl, freq, chord[1]) - at(vctrl, freq, chord[0])) / (chord[1] - chord[0])
    middle = 0.5 * (vctrl[1:] + vctrl[:-1])
    local = np.diff(freq, axis=1) / np.diff(vctrl)
    inside = (middle >= window[0]) & (middle <= window[1])
    return local[:, inside] / chord_slope[:, None]


def gain_ratios(vctrl, freq, v):
    # Kvco/f per volt at v, from the nearest points on either side
    vctrl, freq = _check(vctrl, freq)
    below = np.flatnonzero(vctrl < v)
    above = np.flatnonzero(vctrl > v)
    if below.size == 0 or above.size == 0:
        raise ValueError(f"{v:.3f} V needs a control point on either side")
    low, high = below[-1], above[0]
    slope = (freq[:, high] - freq[:, low]) / (vctrl[high] - vctrl[low])
    return slope / at(vctrl, freq, v)
