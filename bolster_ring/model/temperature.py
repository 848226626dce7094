import bisect
import collections
import dataclasses
import json
import math

import numpy as np

from bolster_ring.model import transient, trim
from bolster_ring.model.parameters import ParameterError, Ring

TEMPERATURES = (-40, 27, 125)
RAMP_RATE = 100 / 1e-3
STATIC_STEP = 0.5
EXACT_TAIL = 10e-6
RETUNE_CYCLES = 10


class Drifting:
    # a ring's curves measured at a few temperatures, linear in temperature between them
    def __init__(self, rings):
        if not isinstance(rings, dict) or len(rings) < 2:
            raise ParameterError("Drifting: needs rings at two or more temperatures")
        for temp, ring in rings.items():
            if isinstance(temp, bool) or not isinstance(temp, (int, float)) or not math.isfinite(temp):
                raise ParameterError(f"Drifting: temperature {temp!r} is not a finite number")
            if not isinstance(ring, Ring):
                raise ParameterError(f"Drifting: the ring at {temp} C is not a Ring")
        self.temps = sorted(rings)
        first = rings[self.temps[0]]
        for temp in self.temps[1:]:
            ring = rings[temp]
            if ring.freq.shape != first.freq.shape or not np.array_equal(ring.vctrl, first.vctrl):
                raise ParameterError(f"Drifting: the ring at {temp} C is not on the grid of the one at "
                                     f"{self.temps[0]} C")
        self.rings = [rings[temp] for temp in self.temps]
        self.vctrl = first.vctrl
        self.freq = np.stack([ring.freq for ring in self.rings])
        self.tops = np.array([ring.top for ring in self.rings]) if all(ring.top for ring in self.rings) else None

    def _segment(self, temp):
        if isinstance(temp, bool) or not isinstance(temp, (int, float)) or not math.isfinite(temp):
            raise ValueError(f"Drifting: temperature {temp!r} is not a finite number")
        if not self.temps[0] <= temp <= self.temps[-1]:
            raise ValueError(f"Drifting: {temp} C lies outside the measured {self.temps[0]} to {self.temps[-1]} C")
        index = min(bisect.bisect_right(self.temps, temp) - 1, len(self.temps) - 2)
        return index, (temp - self.temps[index]) / (self.temps[index + 1] - self.temps[index])

    def _blend(self, values, temp):
        # a value measured at a temperature on the grid is taken as it is, so that a curve missing at the
        # neighbour does not spoil it
        index, weight = self._segment(temp)
        if weight == 0.0:
            return values[index]
        if weight == 1.0:
            return values[index + 1]
        return (1 - weight) * values[index] + weight * values[index + 1]

    def curve(self, range_, band, temp):
        curve = self._blend(self.freq[:, range_, band], temp)
        if np.isnan(curve).any():
            raise ParameterError(f"Drifting: range {range_} band {band} was not measured on both sides of {temp} C")
        return curve

    def at(self, temp):
        top = () if self.tops is None else tuple(float(value) for value in self._blend(self.tops, temp))
        return Ring(self.vctrl, self._blend(self.freq, temp), top)

    def to_json(self, generated_by=None, **fields):
        data = {"generated_by": generated_by} if generated_by else {}
        data |= fields
        data["rings"] = {str(temp): {"vctrl": ring.vctrl.tolist(), "freq": ring.freq.tolist(), "top": list(ring.top)}
                         for temp, ring in zip(self.temps, self.rings)}
        return json.dumps(data, indent=1)

    @classmethod
    def from_json(cls, text, source="rings"):
        # (Drifting, the other fields)
        try:
            data = json.loads(text)
            data.pop("generated_by", None)
            rings = {float(temp): Ring(**ring) for temp, ring in data.pop("rings").items()}
        except (json.JSONDecodeError, KeyError, TypeError, ValueError, AttributeError) as error:
            raise ParameterError(f"{source}: not a set of rings by temperature ({error})") from None
        return cls({int(temp) if temp.is_integer() else temp: ring for temp, ring in rings.items()}), data


def reference_bands(ring, presets, ranges, dividers=trim.DIVIDERS):
    # Per range, the band below the lowest and the band above the highest that the calibration picks for some N,
    # or the middle bands of a range that none picks. The drift of a band changes with its capacitance by up to
    # 6% across a range at 125 C, smoothly, so the other bands are interpolated between these two.
    picked = collections.defaultdict(list)
    for n in dividers:
        calibration = trim.calibrate_ring(ring, presets, n)
        picked[calibration["range_"]].append(calibration["band"])
    references = {}
    for range_ in sorted(ranges):
        bands = picked.get(range_, [trim.BANDS // 2])
        low, high = max(min(bands) - 1, 0), min(max(bands) + 1, trim.BANDS - 1)
        references[range_] = (low, high)
    return references


def extended(x, points, values):
    # values at points, linear between them and carried on along the outer two at either end
    points, values = np.asarray(points, dtype=float), np.asarray(values, dtype=float)
    result = np.interp(x, points, values)
    below, above = x < points[0], x > points[-1]
    result[below] = values[0] + (x[below] - points[0]) * (values[1] - values[0]) / (points[1] - points[0])
    result[above] = values[-1] + (x[above] - points[-1]) * (values[-1] - values[-2]) / (points[-1] - points[-2])
    return result


def preset_points(ring, presets):
    # Indices of the presets on the ring's control grid. The reference bands are measured there, since every
    # calibration reads those points, and their ratio is carried on to the grid's ends.
    index = [int(np.argmin(np.abs(ring.vctrl - preset))) for preset in presets]
    if any(abs(ring.vctrl[i] - preset) > 1e-9 for i, preset in zip(index, presets)):
        raise ValueError(f"preset_points: the presets {presets} are not on the control grid {ring.vctrl}")
    return tuple(index)


def scaled_ring(ring, references, measured, top=(), points=None):
    # Every band of each range takes the ratio to ring that the two measured reference bands give, linear in the
    # band between them and carried on beyond them. measured holds {range: (curve of the lower band, curve of
    # the upper one)} on the control points of ring at the indices points (every one by default), and the ratio
    # is carried on linearly in vctrl to the others. A range without curves is left unmeasured.
    index = np.arange(ring.vctrl.size) if points is None else np.asarray(points)
    if index.size < 2 or np.any(np.diff(index) <= 0) or index[0] < 0 or index[-1] >= ring.vctrl.size:
        raise ValueError(f"scaled_ring: bad control points {points!r}")
    freq = np.full(ring.freq.shape, np.nan)
    for range_, curves in measured.items():
        (low, high), ratios = references[range_], []
        for band, curve in zip((low, high), curves):
            curve = np.asarray(curve, dtype=float)
            base = ring.curve(range_, band)[index]
            if curve.shape != base.shape or not np.all(np.isfinite(curve)) or np.any(curve <= 0):
                raise ValueError(f"scaled_ring: range {range_} band {band} needs {base.size} positive frequencies, "
                                 f"got {curve!r}")
            ratios.append(extended(ring.vctrl, ring.vctrl[index], curve / base))
        if len(ratios) != 2 or not low < high:
            raise ValueError(f"scaled_ring: range {range_} needs two reference bands, got {references[range_]}")
        weights = (np.arange(ring.freq.shape[1]) - low) / (high - low)
        freq[range_] = ring.freq[range_] * (ratios[0] + weights[:, None] * (ratios[1] - ratios[0]))
    return Ring(ring.vctrl, freq, top)


def window(vdd):
    # the lock points that the trim accepts, scaled with the supply as the presets are
    return tuple(value * vdd / 1.8 for value in trim.LOCK_WINDOW)


def window_distance(v, edges):
    # distance of a control voltage from the nearer edge of the window, negative outside it
    low, high = edges
    if not (math.isfinite(v) and low < high):
        raise ValueError(f"window_distance: bad voltage {v!r} or window {edges!r}")
    return min(v - low, high - v)


def lock_point(vctrl, curve, target):
    # (vctrl where the curve reaches target, inside the measured span), piecewise linear between the measured
    # points and carried on along the end segments beyond them
    vctrl = np.asarray(vctrl, dtype=float)
    curve = np.asarray(curve, dtype=float)
    if curve.shape != vctrl.shape or curve.size < 2 or not np.all(np.isfinite(curve)) or np.any(np.diff(curve) <= 0):
        raise ValueError(f"lock_point: the curve must rise over {vctrl.size} points, got {curve!r}")
    if not (math.isfinite(target) and target > 0):
        raise ValueError(f"lock_point: bad target {target!r}")
    if target < curve[0] or target > curve[-1]:
        end = slice(0, 2) if target < curve[0] else slice(-2, None)
        (v0, v1), (f0, f1) = vctrl[end], curve[end]
        return float(v0 + (target - f0) * (v1 - v0) / (f1 - f0)), False
    return float(np.interp(target, curve, vctrl)), True


def ramp_temperatures(start, stop, measured=(), step=STATIC_STEP):
    # start to stop in steps of at most step, with the measured temperatures in between, where a lock point
    # may turn
    count = max(2, math.ceil(abs(stop - start) / step) + 1)
    temps = set(np.linspace(start, stop, count).tolist())
    temps |= {temp for temp in measured if min(start, stop) < temp < max(start, stop)}
    return sorted(temps, reverse=stop < start)


def least(rows):
    # the row of least distance, the first of equals
    if not rows:
        raise ValueError("least: no rows")
    return min(rows, key=lambda row: row["distance"])


def exact_ramp(params, rings, closed, target, begin, stop, rate=RAMP_RATE):
    # The exact model from begin to stop at the ramp's rate, started in lock at the static lock point of begin,
    # with the ring's curve moved every RETUNE_CYCLES. Returns (temperature, stored voltage) at each rising edge.
    sign = 1 if stop >= begin else -1
    cycles = round(abs(stop - begin) / rate * params.fref)
    per_cycle = sign * rate / params.fref
    v, inside = lock_point(rings.vctrl, rings.curve(closed.range_, closed.band, begin), target)
    if not inside:
        raise ValueError(f"exact_ramp: the lock point at {begin} C lies beyond the measured curve")
    chip = transient.locked_chip(dataclasses.replace(params, ring=rings.at(begin)), closed, v)
    samples = []
    for cycle in range(cycles + 1):
        temp = begin + per_cycle * cycle
        if cycle % RETUNE_CYCLES == 0 and cycle:
            middle = temp + per_cycle * 0.5 * min(RETUNE_CYCLES, cycles - cycle)
            chip.retune(rings.at(min(max(middle, rings.temps[0]), rings.temps[-1])))
        samples.append((temp, transient.stored_voltage(chip)))
        if cycle < cycles:
            chip.half(closed)
            chip.half(closed)
    return samples, chip


def trial_calibration(ring, presets, n, fref=trim.FREF, range_target=None, accepted=None, centred=False,
                      prefer=None):
    # The controller's calibration with other settings, for trials on measured curves: another range target, a
    # narrower accepted window for the estimated lock point (in volts at 1.8 V), the band among the searched one
    # and its neighbours whose estimated lock point lies nearest the middle of the window, or the one with the
    # highest or lowest estimate inside the window (prefer "high" or "low").
    if accepted is None and not centred and prefer is None:
        return trim.calibrate_ring(ring, presets, n, fref, range_target=range_target)
    vlo, vmid, vhi = presets
    range_ = trim.range_search(lambda trial: ring.top_frequency(trial, vhi), n, fref, range_target)[0]
    band = trim.band_search(lambda trial: float(ring.frequency(range_, trial, vmid)), n, fref)[0]

    def estimate(trial):
        count_lo = trim.count(float(ring.frequency(range_, trial, vlo)), n, trim.TRIM_CYCLES, fref)
        count_hi = trim.count(float(ring.frequency(range_, trial, vhi)), n, trim.TRIM_CYCLES, fref)
        d = count_hi - count_lo
        point = trim.lock_point(count_lo, count_hi) if d >= trim.D_FLOOR else None
        return {"band": trial, "count_lo": count_lo, "d": d, "lock_point": point}

    low, high = accepted or trim.LOCK_WINDOW
    middle = 0.5 * (low + high)
    chosen, band_error = estimate(band), False
    if centred or prefer:
        trials = [estimate(trial) for trial in (band - 1, band, band + 1) if 0 <= trial < trim.BANDS]
        trials = [trial for trial in trials if trial["lock_point"] is not None]
        if prefer:
            sign = {"high": 1, "low": -1}[prefer]
            inside = [trial for trial in trials if low <= trial["lock_point"] <= high]
            trials = [max(inside or trials, key=lambda trial: sign * trial["lock_point"])] if trials else []
        if trials:
            chosen = min(trials, key=lambda trial: abs(trial["lock_point"] - middle))
    elif chosen["lock_point"] is not None and not low <= chosen["lock_point"] <= high:
        neighbour = band + 1 if chosen["lock_point"] > high else band - 1
        other = estimate(neighbour) if 0 <= neighbour < trim.BANDS else None
        if other is not None and other["lock_point"] is not None and low <= other["lock_point"] <= high:
            chosen = other
        else:
            band_error = True
    code, cal_error = trim.pump_code(chosen["d"])
    return {**chosen, "range_": range_, "code": code, "cal_error": cal_error, "band_error": band_error}


def drift_run(params, rings, n, start, stop, tail=EXACT_TAIL, rate=RAMP_RATE, settings=None, exact=True):
    # Calibration at start on that temperature's curves, then the ramp to stop with the loop locked: static lock
    # points on the interpolated curve up to the last tail seconds, which the exact model runs (the whole ramp
    # for a tail of None, none without exact). settings are those of trial_calibration.
    edges = window(params.vdd)
    settings = dict(settings or {})
    if settings.pop("against_drift", False):
        # A trial that knows where the die will go: a ring that runs faster there pulls the lock point down, so
        # the calibration starts it high, and the reverse.
        plain = trial_calibration(rings.at(start), params.presets, n, params.fref, **settings)
        curves = [rings.curve(plain["range_"], plain["band"], temp) for temp in (start, stop)]
        settings["prefer"] = "high" if np.mean(curves[1] / curves[0]) > 1 else "low"
    calibration = trial_calibration(rings.at(start), params.presets, n, params.fref, **settings)
    range_, band, code = calibration["range_"], calibration["band"], calibration["code"]
    target = n * params.fref
    sign = 1 if stop > start else -1
    exact_from = stop - sign * min(tail, abs(stop - start) / rate) * rate if tail is not None else start

    def static_row(temp):
        v, inside = lock_point(rings.vctrl, rings.curve(range_, band, temp), target)
        return {"temp": temp, "v": v, "inside": inside, "distance": window_distance(v, edges), "source": "static"}

    static = [static_row(temp) for temp in ramp_temperatures(start, stop, rings.temps)]
    result = {"n": n, "start": start, "stop": stop, "range": range_, "band": band, "code": code,
              "band_error": calibration["band_error"], "cal_error": calibration["cal_error"],
              "v_start": static[0]["v"], "v_stop": static[-1]["v"],
              "beyond_curve": [row["temp"] for row in static if not row["inside"]]}
    later = [row for row in static if sign * (row["temp"] - exact_from) >= 0]
    if not exact:
        result.update(least=least(static), exact=None)
        return result
    if not all(row["inside"] for row in later):
        # the exact model can't follow a lock point beyond its measured curve
        result.update(least=least(static), exact=None)
        return result

    closed = transient.loop_controls(range_, band, code, n)
    samples, chip = exact_ramp(params, rings, closed, target, exact_from, stop, rate)
    exact = []
    for temp, v in samples:
        expected = static_row(temp)["v"]
        exact.append({"temp": temp, "v": v, "inside": True, "distance": window_distance(v, edges),
                      "source": "exact", "difference": v - expected})
    errors = [abs(error) for _, error in chip.errors]
    earlier = [row for row in static if sign * (row["temp"] - exact_from) < 0]
    result.update(least=least(earlier + exact), exact={
        "from": exact_from, "cycles": len(samples) - 1,
        "largest_difference": max(abs(row["difference"]) for row in exact),
        "largest_error": max(errors) if errors else math.nan,
        "estimated_codes": sorted(chip.estimated_codes), "samples": exact})
    return result


def directions(rings):
    # calibrated at the cold end and warmed to the hot one, and the reverse
    cold, hot = rings.temps[0], rings.temps[-1]
    return {"warming": (cold, hot), "cooling": (hot, cold)}


def drift_margins(params, rings, dividers=trim.DIVIDERS, tail=EXACT_TAIL, settings=None, exact=True):
    # every N in both directions; the margin is the least distance over them, and each direction keeps its worst N
    found = {"directions": {}}
    for name, (start, stop) in directions(rings).items():
        runs = {n: drift_run(params, rings, n, start, stop, tail, settings=settings, exact=exact) for n in dividers}
        worst = min(runs, key=lambda n: runs[n]["least"]["distance"])
        found["directions"][name] = {"start": start, "stop": stop, "runs": runs, "worst_n": worst,
                                     "margin_v": runs[worst]["least"]["distance"]}
    found["margin_v"] = min(direction["margin_v"] for direction in found["directions"].values())
    exact = [run["exact"] for direction in found["directions"].values() for run in direction["runs"].values()
             if run["exact"] is not None]
    found["largest_difference"] = max((run["largest_difference"] for run in exact), default=math.nan)
    found["largest_error"] = max((run["largest_error"] for run in exact), default=math.nan)
    found["static_only"] = [(name, n) for name, direction in found["directions"].items()
                            for n, run in direction["runs"].items() if run["exact"] is None and exact]
    return found


def print_margins(found):
    for name, direction in found["directions"].items():
        print(f"drift {name}: calibrated at {direction['start']} C, ramp of {RAMP_RATE * 1e-3:g} C a millisecond "
              f"to {direction['stop']} C")
        print(f"{'N':>3} {'range':>5} {'band':>4} {'code':>4} {'start V':>7} {'end V':>7} {'least V':>8} "
              f"{'at C':>6} {'from':>6}")
        for n, run in direction["runs"].items():
            row = run["least"]
            flags = [text for flag, text in ((run["band_error"], "band_error"), (run["cal_error"], "cal_error"),
                                             (run["beyond_curve"], "lock point beyond the measured curve"))
                     if flag]
            print(f"{n:>3} {run['range']:>5} {run['band']:>4} {run['code']:>4} {run['v_start']:7.3f} "
                  f"{run['v_stop']:7.3f} {row['distance']:8.4f} {row['temp']:6.1f} {row['source']:>6}"
                  + (f"  {', '.join(flags)}" if flags else ""))
        print(f"drift_{name}_margin_v = {direction['margin_v']:.4g}")
        print(f"drift_{name}_worst_n = {direction['worst_n']}")
    for name, n in found["static_only"]:
        print(f"drift {name} N = {n}: static lock points only, since the lock point leaves the measured curve")
    estimated = sorted({code for direction in found["directions"].values() for run in direction["runs"].values()
                        if run["exact"] for code in run["exact"]["estimated_codes"]})
    if estimated:
        print(f"drift: pump codes {', '.join(map(str, estimated))} were not measured and are interpolated in the "
              "exact runs")
    if math.isnan(found["largest_difference"]):
        print("drift: no exact tail, since every lock point leaves the measured curve or none was run")
    else:
        print(f"drift_exact_static_max_mv = {found['largest_difference'] * 1e3:.3g}")
        print(f"drift_exact_error_max_ps = {found['largest_error'] * 1e12:.3g}")
    print(f"drift_margin_v = {found['margin_v']:.4g}")


def scaled_from(rings, own, references, points):
    # rings at the other temperatures rebuilt from two bands a range at the given control points, as the model
    # bench measures them
    base = rings.rings[rings.temps.index(own)]
    built = {}
    for temp, ring in zip(rings.temps, rings.rings):
        measured = {range_: tuple(ring.curve(range_, band)[list(points)] for band in bands)
                    for range_, bands in references.items()}
        built[temp] = ring if temp == own else scaled_ring(base, references, measured, ring.top, points)
    return Drifting(built)


def main(argv=None):
    import argparse
    import types
    from fractions import Fraction

    parser = argparse.ArgumentParser(description="static drift margins on a set of rings from bolster_ring.drift "
                                                 "--rings, with trial calibration settings")
    parser.add_argument("rings")
    parser.add_argument("--range-margin", type=Fraction, help="m of the range target N·fref·(1 + m), as a fraction")
    parser.add_argument("--accepted", type=float, nargs=2, metavar=("LOW", "HIGH"),
                        help="narrower window for the trim's estimated lock point, in V at 1.8 V")
    parser.add_argument("--centred", action="store_true", help="the band whose estimated lock point is nearest "
                        "the window's middle, among the searched one and its neighbours")
    parser.add_argument("--against-drift", action="store_true", help="a calibration that knows the ramp's "
                        "direction and starts the lock point at the edge away from the drift")
    parser.add_argument("--scaled", action="store_true", help="the other temperatures' bands scaled from the "
                        "band of each range that the model bench measures")
    args = parser.parse_args(argv)
    with open(args.rings) as handle:
        rings, fields = Drifting.from_json(handle.read(), args.rings)
    vdd = fields.get("vdd")
    if not isinstance(vdd, (int, float)) or not 1.0 < vdd < 2.5:
        parser.error(f"{args.rings}: no supply")
    params = types.SimpleNamespace(vdd=vdd, fref=trim.FREF, presets=tuple(vdd * share / 18 for share in (7, 9, 11)))
    if args.scaled:
        own = fields.get("own_temp", 27)
        references = reference_bands(rings.at(own), params.presets, range(trim.RANGES))
        rings = scaled_from(rings, own, references, preset_points(rings.at(own), params.presets))
    settings = {"accepted": args.accepted, "centred": args.centred, "against_drift": args.against_drift}
    if args.range_margin is not None:
        settings["range_target"] = math.ceil(trim.SEARCH_CYCLES * (1 + args.range_margin))
    found = drift_margins(params, rings, settings=settings, exact=False)
    print_margins(found)


if __name__ == "__main__":
    main()
