import math

import numpy as np


def _series(name, values, minimum=1):
    if values is None:
        raise ValueError(f"{name}: missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not a numeric series ({error})") from None
    if array.ndim != 1:
        raise ValueError(f"{name}: expected one dimension, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name}: {array.size} values, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: non-finite value at index {np.flatnonzero(~np.isfinite(array))[0]}")
    return array


def _increasing(name, values, minimum=1):
    array = _series(name, values, minimum)
    steps = np.diff(array)
    if np.any(steps <= 0):
        raise ValueError(f"{name}: not strictly increasing at index {np.flatnonzero(steps <= 0)[0] + 1}")
    return array


def _positive(name, value):
    if value is None or not np.isscalar(value) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name}: must be a positive finite number, got {value!r}")
    return float(value)


def _count(name, value, minimum):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < minimum:
        raise ValueError(f"{name}: must be an integer of at least {minimum}, got {value!r}")
    return int(value)


def _waveform(t, v):
    t = _increasing("t", t, 2)
    v = _series("v", v, 2)
    if t.size != v.size:
        raise ValueError(f"t has {t.size} samples but v has {v.size}")
    return t, v


def crossings(t, v, level, rising=True):
    t, v = _waveform(t, v)
    if level is None or not np.isscalar(level) or not math.isfinite(level):
        raise ValueError(f"level: must be a finite number, got {level!r}")

    below = v < level
    if rising:
        index = np.flatnonzero(below[:-1] & ~below[1:])
    else:
        index = np.flatnonzero(~below[:-1] & below[1:])

    # linear interpolation inside the sample pair
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(t, v, level, skip=0):
    skip = _count("skip", skip, 0)
    edges = crossings(t, v, level)[skip:]
    if edges.size < 2:
        raise ValueError(f"frequency: {edges.size} rising crossings of {level} after skipping {skip}, need 2")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty_cycle(t, v, level, skip=0):
    skip = _count("skip", skip, 0)
    rises = crossings(t, v, level)[skip:]
    falls = crossings(t, v, level, rising=False)
    if rises.size < 2:
        raise ValueError(f"duty_cycle: {rises.size} rising crossings of {level} after skipping {skip}, need 2")

    # one falling crossing must sit inside every whole period
    slot = np.searchsorted(rises, falls, side="right") - 1
    inside = (slot >= 0) & (slot < rises.size - 1)
    slot, falls = slot[inside], falls[inside]
    if slot.size != rises.size - 1 or np.any(slot != np.arange(rises.size - 1)):
        raise ValueError("duty_cycle: periods without exactly one falling crossing")

    high = falls - rises[:-1]
    return 100.0 * high.sum() / (rises[-1] - rises[0])


def phase_errors(ref_edges, fb_edges, period):
    ref_edges = _increasing("ref_edges", ref_edges)
    fb_edges = _increasing("fb_edges", fb_edges)
    period = _positive("period", period)

    # nearest fb edge on either side of each reference edge
    after = np.clip(np.searchsorted(fb_edges, ref_edges), 0, fb_edges.size - 1)
    before = np.clip(after - 1, 0, fb_edges.size - 1)
    late = fb_edges[after] - ref_edges
    early = fb_edges[before] - ref_edges
    errors = np.where(np.abs(early) < np.abs(late), early, late)

    paired = np.abs(errors) <= period / 2
    if np.count_nonzero(paired) < 2:
        raise ValueError(f"phase_errors: {np.count_nonzero(paired)} reference edges have an fb edge "
                         f"within half a period, need 2")
    return ref_edges[paired], errors[paired]


def _error_sequence(ref_times, errors):
    ref_times = _increasing("ref_times", ref_times)
    errors = _series("errors", errors)
    if ref_times.size != errors.size:
        raise ValueError(f"ref_times has {ref_times.size} values but errors has {errors.size}")
    return ref_times, errors


def tail_drift(errors, tail=10):
    # fitted slope of the last errors, as the move over that many cycles
    tail = _count("tail", tail, 2)
    errors = _series("errors", errors, tail)
    slope = np.polyfit(np.arange(tail), errors[-tail:], 1)[0]
    return float(slope * tail)


def lock_time(ref_times, errors, band=50e-12, tail=10):
    ref_times, errors = _error_sequence(ref_times, errors)
    band = _positive("band", band)
    tail = _count("tail", tail, 1)
    if errors.size < tail:
        raise ValueError(f"lock_time: {errors.size} errors, fewer than the tail of {tail}")

    settled = np.median(errors[-tail:])
    outside = np.abs(errors - settled) > band
    if np.any(outside[-tail:]):
        raise ValueError(f"lock_time: the last {tail} errors spread beyond {band:g} s, the run has not settled")
    drift = tail_drift(errors, tail)
    if abs(drift) > band / 5:
        raise ValueError(f"lock_time: the last {tail} errors still drift by {drift:.3g} s over {tail} cycles, "
                         f"more than a fifth of the {band:g} s band, so the run has not settled")

    last_outside = np.flatnonzero(outside)
    start = last_outside[-1] + 1 if last_outside.size else 0
    return float(ref_times[start])


def held_cycles(ref_times, errors, out_edges, n, settled, band=50e-12):
    ref_times, errors = _error_sequence(ref_times, errors)
    if ref_times.size < 2:
        raise ValueError("held_cycles: need at least two reference edges for one cycle")
    out_edges = _increasing("out_edges", out_edges)
    n = _count("n", n, 1)
    band = _positive("band", band)
    if settled is None or not np.isscalar(settled) or not math.isfinite(settled):
        raise ValueError(f"settled: must be a finite number, got {settled!r}")

    # output edges in [ref_k, ref_k+1)
    first = np.searchsorted(out_edges, ref_times[:-1], side="left")
    last = np.searchsorted(out_edges, ref_times[1:], side="left")
    counted = (last - first) == n
    aligned = np.abs(errors[:-1] - settled) <= band
    return int(np.count_nonzero(counted & aligned))


def spur_dbc(out_edges, n):
    out_edges = _increasing("out_edges", out_edges)
    n = _count("n", n, 2)
    cycles = out_edges.size // n
    if cycles < 3:
        raise ValueError(f"spur_dbc: {out_edges.size} edges make {cycles} whole reference cycles of {n}, need 3")
    edges = out_edges[:cycles * n]

    # Fit the line to the cycle means, because a fit to every edge leans on the
    # modulation itself and leaks into the fundamental when there are few cycles.
    means = edges.reshape(cycles, n).mean(axis=1)
    per_cycle, offset = np.polyfit(np.arange(cycles), means, 1)
    period = per_cycle / n
    index = np.arange(cycles * n)
    residual = edges - (offset + period * (index - (n - 1) / 2))

    # fold by edge index and take the first harmonic
    folded = residual.reshape(cycles, n).mean(axis=0)
    harmonic = np.sum(folded * np.exp(-2j * np.pi * np.arange(n) / n))
    dt_peak = 2 * np.abs(harmonic) / n

    beta = 2 * np.pi * dt_peak / period
    if beta == 0:
        return -math.inf
    return 20 * math.log10(beta / 2)


def static_phase(errors, tail=10):
    tail = _count("tail", tail, 1)
    errors = _series("errors", errors, tail)
    return float(np.mean(errors[-tail:]))


def step_error(times, errors, model_times, model_errors, period):
    # largest gap between two phase-error tracks on the same reference edges, over the first error
    times, errors = _error_sequence(times, errors)
    model_times, model_errors = _error_sequence(model_times, model_errors)
    period = _positive("period", period)
    cycles = np.round(times / period)
    model_cycles = np.round(model_times / period)
    if np.any(np.abs(times / period - cycles) > 0.25) or np.any(np.abs(model_times / period - model_cycles) > 0.25):
        raise ValueError("step_error: an edge lies more than a quarter period from a reference edge")
    shared, index, model_index = np.intersect1d(cycles, model_cycles, return_indices=True)
    if shared.size < 2 or shared[0] != cycles[0] or shared.size < 0.9 * cycles.size:
        raise ValueError(f"step_error: the tracks share {shared.size} of {cycles.size} reference edges, "
                         f"starting at cycle {shared[0] if shared.size else None} against {cycles[0]}")
    first = errors[index[0]]
    if first == 0:
        raise ValueError("step_error: the first error is zero, so no share can be taken")
    return float(np.max(np.abs(errors[index] - model_errors[model_index])) / abs(first))


def cycle_counts(ref_times, out_edges, fb_edges):
    # fb edges within half a cycle of each reference edge, and output edges between successive fb edges
    ref_times = _increasing("ref_times", ref_times, 2)
    out_edges = _increasing("out_edges", out_edges)
    fb_edges = _increasing("fb_edges", fb_edges)
    half = np.diff(ref_times) / 2
    low = np.concatenate(([ref_times[0] - half[0]], ref_times[:-1] + half))
    high = np.concatenate((ref_times[:-1] + half, [ref_times[-1] + half[-1]]))
    fb_counts = np.searchsorted(fb_edges, high, side="left") - np.searchsorted(fb_edges, low, side="left")
    inside = fb_edges[(fb_edges >= low[0]) & (fb_edges < high[-1])]
    if inside.size < 2:
        raise ValueError(f"cycle_counts: {inside.size} fb edges among the reference edges, need 2")
    out_counts = np.searchsorted(out_edges, inside[1:], side="left") - np.searchsorted(out_edges, inside[:-1], side="left")
    return out_counts, fb_counts


def correction_sign(errors, settled, minimum=20e-12, pulses=3):
    # +1 when the first pump pulses move the error towards the settled value, -1 when they move it away.
    # Several pulses are taken because a residual frequency error of the start adds a drift of its own,
    # which at ss_hot outweighed the first pulse of a 50 ps start.
    pulses = _count("pulses", pulses, 1)
    errors = _series("errors", errors, pulses + 1)
    minimum = _positive("minimum", minimum)
    if settled is None or not np.isscalar(settled) or not math.isfinite(settled):
        raise ValueError(f"settled: must be a finite number, got {settled!r}")
    start = errors[0] - settled
    if abs(start) < minimum:
        raise ValueError(f"correction_sign: the first error lies {start:.3g} s from the settled value, "
                         f"within {minimum:g} s, so no sign can be read")
    step = errors[pulses] - errors[0]
    if step == 0:
        raise ValueError(f"correction_sign: the error after {pulses} pulses equals the first")
    return 1 if step * start < 0 else -1
