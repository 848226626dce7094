import math
from fractions import Fraction

from bolster_ring.model import loopgain

FREF = 50e6
SEARCH_CYCLES = 256
TRIM_CYCLES = 2048
BANDS = 8
RANGES = 4
RANGE_BAND = BANDS - 1
F_TOP = 1000e6
CODE_MIN, CODE_MAX, CODE_DEFAULT = 1, 63, 31
I_UNIT = 4e-6
VREF_LO, VREF_HI = 0.7, 1.1
LOCK_WINDOW = (0.6, 1.2)

# design point
R2, C2, C3 = 8.3e3, 41e-12, 1.0e-12
KVCO_OVER_N = 18.5e6
FC_TARGET = 3e6

# Share of each pulse's charge that reaches pll_lf with vctrl free, against a held vctrl. 0.97 is the aim of
# the cascoded pump; it stands until the pump charge bench has been run at tt on that pump.
DESIGN_SHARE = 0.97


def _design_d():
    return TRIM_CYCLES * KVCO_OVER_N * (VREF_HI - VREF_LO) / FREF


def _design_k():
    # the DC current whose delivered share gives the design bandwidth
    ip = loopgain.pump_current(FC_TARGET, KVCO_OVER_N, R2, C2, C3) / DESIGN_SHARE
    return ip / I_UNIT * _design_d()


# Round both to integers, since the controller holds them as constants.
K_TARGET = round(_design_k())
D_FLOOR = math.ceil(_design_d() / 4)


def count(f_vco, n, cycles, fref=FREF):
    if not math.isfinite(f_vco) or f_vco < 0:
        raise ValueError(f"count: oscillator frequency must be finite and non-negative, got {f_vco!r}")
    if n < 1 or cycles < 1 or not fref > 0:
        raise ValueError(f"count: bad n={n!r}, cycles={cycles!r} or fref={fref!r}")
    return math.floor(cycles * f_vco / (n * fref))


# Range margin. At a held vctrl the ring runs faster hot: band 7 at vref_hi of the ranges that N = 20
# uses (drawn ring; ss 1.71 V, tt 1.8 V, ff 1.89 V) falls by 5 to 12% from 27 C to -40 C and moves by 5
# to 23% over -40 to 125 C. A top band that just meets its target puts N = 20 in band 7, where m and the
# 0.1 V from vref_hi to the top of the window must hold the worst fall from 27 C to -40 C (11.6%, ss,
# range 2; 1.125 times 1.02 at Kvco/f of 0.2 per volt covers 1/0.884). A range met with more to spare
# puts the lock point within half a band step of vref_mid, as for every N, and its room is then set by
# the band overlap. The full swing over temperature exceeds any band's window and needs a new search.
# 1/8 keeps the count whole (288).
RANGE_MARGIN = Fraction(1, 8)
RANGE_TARGET = math.ceil(SEARCH_CYCLES * (1 + RANGE_MARGIN))


def range_search(freq_at, n, fref=FREF, target=None):
    # lowest ring current whose top band at vref_hi reaches N·fref·(1 + m), counted at fb
    steps = []
    target = RANGE_TARGET if target is None else target
    for trial in range(RANGES):
        value = count(freq_at(trial), n, SEARCH_CYCLES, fref)
        steps.append((trial, value))
        if value >= target:
            return trial, steps
    return RANGES - 1, steps


def band_search(freq_at, n, fref=FREF):
    steps = []

    def counted(band):
        value = count(freq_at(band), n, SEARCH_CYCLES, fref)
        steps.append((band, value))
        return value

    # binary search, MSB first
    band = 0
    result = None
    for bit in (4, 2, 1):
        trial = band | bit
        value = counted(trial)
        if value < SEARCH_CYCLES:
            band, result = trial, value

    # Band 0 is never tried when every bit is cleared, so it is counted here.
    if result is None:
        result = counted(band)

    # neighbour on the other side of the target
    neighbour = band + 1 if result < SEARCH_CYCLES else band - 1
    if 0 <= neighbour < BANDS:
        other = counted(neighbour)
        if abs(other - SEARCH_CYCLES) < abs(result - SEARCH_CYCLES):
            band = neighbour
    return band, steps


def lock_point(count_lo, count_hi, vlo=VREF_LO, vhi=VREF_HI):
    d = count_hi - count_lo
    if d <= 0:
        raise ValueError(f"lock_point: count_hi {count_hi} is not above count_lo {count_lo}")
    return vlo + (vhi - vlo) * (TRIM_CYCLES - count_lo) / d


def lock_point_ok(count_lo, d):
    # 0.6 V <= 0.7 V + 0.4 V (2048 - count_lo) / d <= 1.2 V, in whole numbers
    offset = 4 * (TRIM_CYCLES - count_lo)
    return -d <= offset <= 5 * d


def nearest_preset(count_lo, d):
    # lo below 0.8 V, mid below 1.0 V, hi above, in whole numbers
    offset = 4 * (TRIM_CYCLES - count_lo)
    if offset < d:
        return "lo"
    return "mid" if offset < 3 * d else "hi"


def pump_code(d, k_target=K_TARGET, d_floor=D_FLOOR):
    if d < d_floor:
        return CODE_DEFAULT, True

    # round half up, not to even
    code = math.floor(k_target / d + 0.5)
    clamped = min(max(code, CODE_MIN), CODE_MAX)
    return clamped, clamped != code


def calibrate(freq_at_lo, freq_at_hi, band, n, fref=FREF, k_target=K_TARGET, d_floor=D_FLOOR,
              vlo=VREF_LO, vhi=VREF_HI):
    def trim_counts(trial):
        count_lo = count(freq_at_lo(trial), n, TRIM_CYCLES, fref)
        count_hi = count(freq_at_hi(trial), n, TRIM_CYCLES, fref)
        return count_lo, count_hi

    def estimate(trial):
        count_lo, count_hi = trim_counts(trial)
        d = count_hi - count_lo
        point = lock_point(count_lo, count_hi, vlo, vhi) if d >= d_floor else None
        return {"band": trial, "count_lo": count_lo, "count_hi": count_hi, "d": d, "lock_point": point}

    tried = [estimate(band)]
    chosen = tried[0]
    band_error = False

    # A lock point outside the window steps one band toward it, once. The window is judged in
    # whole numbers, as the controller does, so that a point on its edge goes the same way.
    def inside(estimate):
        return estimate["lock_point"] is not None and lock_point_ok(estimate["count_lo"], estimate["d"])

    point = chosen["lock_point"]
    if point is not None and not inside(chosen):
        neighbour = band + 1 if point > LOCK_WINDOW[1] else band - 1
        if 0 <= neighbour < BANDS:
            tried.append(estimate(neighbour))
            if inside(tried[-1]):
                chosen = tried[-1]
            else:
                band_error = True
        else:
            band_error = True

    code, cal_error = pump_code(chosen["d"], k_target, d_floor)
    return {**chosen, "code": code, "cal_error": cal_error, "band_error": band_error, "tried": tried}


DIVIDERS = range(12, 21)


def calibrate_ring(ring, presets, n, fref=FREF, range_target=None):
    # the controller's whole calibration on a ring's curves: range search at vref_hi in the top band,
    # band search at vref_mid, then the trim at vref_lo and vref_hi
    ranges = ring.freq.shape[0]
    vlo, vmid, vhi = presets

    def at(range_, band, v):
        if not 0 <= range_ < ranges:
            raise ValueError(f"calibrate_ring: the search reached range {range_} but the ring has {ranges}")
        return float(ring.frequency(range_, band, v))

    def top(trial):
        if not 0 <= trial < ranges:
            raise ValueError(f"calibrate_ring: the search reached range {trial} but the ring has {ranges}")
        return ring.top_frequency(trial, vhi)

    range_, range_steps = range_search(top, n, fref, range_target)
    band, band_steps = band_search(lambda trial: at(range_, trial, vmid), n, fref)
    result = calibrate(lambda trial: at(range_, trial, vlo), lambda trial: at(range_, trial, vhi), band, n, fref)
    result.update(range_=range_, range_steps=range_steps, band_steps=band_steps)
    if result["lock_point"] is not None:
        result["preset"] = nearest_preset(result["count_lo"], result["d"])
    return result


def trim_codes(ring, presets, fref=FREF, dividers=DIVIDERS):
    return {n: calibrate_ring(ring, presets, n, fref)["code"] for n in dividers}


# Loss of lock. A loop that lost lock but stays in its band locks again within about five 64-cycle lock
# windows, four exact ones after a pull-in of a microsecond or so (297 cycles after the loss in the logic
# bench's short_upset). One that has not locked again after LOSS_WINDOWS windows has left its band, so the
# controller searches again. 16 windows (20.5 us) leave more than three times that recovery, and cost
# little beside the search that follows.
LOSS_WINDOWS = 16

# Drift tracking in standby. Every TRACK_PERIOD_CYCLES of standby the ring wakes for TRACK_WAKE_CYCLES,
# the divider is released on a falling reference edge and the fb count is sampled TRACK_COUNT_CYCLES later
# on a falling edge. If the count has not reached TRACK_COUNT_CYCLES the ring is slow and the pump gives
# one up pulse, else one down pulse. A pulse lasts TRACK_PULSE_CYCLES ring cycles: the divider is released
# at N + TRACK_PULSE_CYCLES (up) or N - TRACK_PULSE_CYCLES (down) on a rising edge, and the detector and
# pump are enabled for the one cycle from the next falling edge, so the pulse runs between that cycle's
# reference edge and its fb edge.
TRACK_PERIOD_CYCLES = 8192
TRACK_WAKE_CYCLES = 4
TRACK_COUNT_CYCLES = 32
TRACK_PULSE_CYCLES = 2


def track_direction(fb_count, window=TRACK_COUNT_CYCLES):
    # +1 asks for an up pulse, -1 for a down pulse
    if fb_count < 0 or window < 1:
        raise ValueError(f"track_direction: bad fb count {fb_count!r} or window {window!r}")
    return 1 if fb_count < window else -1


def track_ratio(n, direction):
    if direction not in (1, -1):
        raise ValueError(f"track_ratio: direction must be +1 or -1, got {direction!r}")
    return n + direction * TRACK_PULSE_CYCLES


def track_step(n, k_target=K_TARGET, c_total=C2 + C3):
    if n < 1:
        raise ValueError(f"track_step: bad divide ratio {n!r}")
    # Nominal move of the lock point for one pulse, in the controller's units of ChordScale * (TRIM_CYCLES
    # - count_lo) against d. The trim holds code * d near K_TARGET, so the move in those units is the same
    # for every band: code * I_UNIT * TRACK_PULSE_CYCLES / (N fref) of charge on the filter, over 0.4 V / 4.
    volts_times_d = k_target * I_UNIT * TRACK_PULSE_CYCLES / (n * FREF * c_total)
    return round(4 * volts_times_d / (VREF_HI - VREF_LO))


def preset_offset(preset, d):
    # vref_lo, vref_mid and vref_hi in the units of the window test
    shares = {"lo": 0, "mid": 2, "hi": 4}
    if preset not in shares:
        raise ValueError(f"preset_offset: preset must be lo, mid or hi, got {preset!r}")
    return shares[preset] * d


def track_stale(count_lo, d, pulses, n, start=None):
    # pulses is the net number of up pulses since the calibration; the tracked lock point must stay in
    # the window that the trim accepted.
    # When this is true at the end of a burst, the controller calibrates again in standby on the curves of
    # that moment (range search, band search, trim and code, with the pump off and clk_out quiet). It then
    # holds the preset nearest the new lock point for HoldCycles and parks instead of releasing. vctrl is
    # then at that preset rather than at the lock point, so tracking goes on from the preset's offset
    # (start, preset_offset) with pulses back at 0. A calibration in standby that ends with cal_error or
    # band_error leaves the calibration stale and stops tracking, so the exit searches again.
    offset = (4 * (TRIM_CYCLES - count_lo) if start is None else start) + pulses * track_step(n)
    return not (-d <= offset <= 5 * d)
