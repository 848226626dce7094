import concurrent.futures
import dataclasses
import math
import pathlib
import re

import numpy as np

from bolster_ring import measure, spice
from bolster_ring.model import trim

DECK = spice.ROOT / "benches" / "vco.sp"
BANDS = trim.BANDS
RANGES = trim.RANGES

# step timing
START = 5e-9
SETTLE = 4e-9
SETTLE_PER_VOLT = 30e-9
BAND_SETTLE = 30e-9
RAMP = 0.5e-9
BIT_RAMP = 0.2e-9
PERIODS = 5
POINTS_PER_PERIOD = 50
DRIFT = 0.005
TAIL = 0.2e-9
LEAD_FLOOR = 0.5

# Expected frequency against band 7 at vref_hi in the same range, used only to size each
# step and the time step. A step sized from a low guess holds more periods than needed.
BAND_RATIO = (0.514, 0.546, 0.591, 0.635, 0.728, 0.796, 0.896, 1.0)
SPAN_VOLTS = 1.2
GUESS_LOW, GUESS_HIGH = 0.88, 1.05

# range search: band 7 at vref_hi, from the slowest schematic corner in range 0; the time step
# serves up to RANGE_CEILING, and a range above the one chosen may be timed more coarsely
RANGE_FLOOR = 550e6
RANGE_STEP = 1.3
RANGE_CEILING = 1.7e9
RANGE_SETTLE = 10e-9


@dataclasses.dataclass(frozen=True)
class Step:
    vctrl: float
    range_: int
    floor: float
    ceiling: float
    band: int = BANDS - 1
    timed: bool = True


def frequency_guess(f_top, band, vctrl, vdd):
    # vctrl scaled to a 1.8 V supply, as the presets are
    relative = (SPAN_VOLTS + vctrl * 1.8 / vdd) / (SPAN_VOLTS + trim.VREF_HI)
    return f_top * BAND_RATIO[band] * relative


def settling_time(change):
    # A large step of vctrl slews the pass and copy gates, so the wait grows with the step. A 0.8 V
    # fall from the top of one band to the bottom of the next took 28 ns to settle within 0.1% at ss_hot.
    return SETTLE + SETTLE_PER_VOLT * abs(change)


def waiting_time(before, after):
    # A band change leaves a tail of 0.1 to 0.3% in frequency that decays over about 100 ns at ss_hot,
    # so a new band waits at least BAND_SETTLE.
    wait = settling_time(after.vctrl - before.vctrl)
    if after.band != before.band:
        wait = max(wait, BAND_SETTLE)
    return wait


def schedule(steps, start=None, settle=None, periods=None):
    # Step k runs from edges[k] to edges[k + 1]. A timed step waits, then holds its window of whole
    # periods; an untimed step only waits, so it brings the next one near its value.
    start = START if start is None else start
    periods = PERIODS if periods is None else periods
    edges = [0.0]
    windows = []
    for index, step in enumerate(steps):
        if not step.floor > 0:
            raise ValueError(f"step {index}: frequency floor must be positive, got {step.floor!r}")
        if index == 0:
            wait = start
        elif settle is not None:
            wait = settle
        else:
            wait = waiting_time(steps[index - 1], step)
        begin = edges[-1] + wait
        if step.timed:
            end = begin + (periods + 2) / step.floor
            windows.append((begin, end))
        else:
            end = begin
        edges.append(end)
    return edges, windows


def pwl(edges, values, ramp=RAMP):
    points = [(0.0, values[0])]
    for edge, before, after in zip(edges[1:-1], values[:-1], values[1:]):
        points += [(edge, before), (edge + ramp, after)]
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def _replace_line(text, name, line):
    text, count = re.subn(rf"^{re.escape(name)} .*$", line, text, flags=re.MULTILINE)
    if count != 1:
        raise ValueError(f"{DECK.name}: expected one '{name}' line, found {count}")
    return text


def stepped_deck(steps, vdd, template=None, settle=None):
    text = template if template is not None else DECK.read_text()
    if any(not 0 <= step.band < BANDS for step in steps):
        raise ValueError(f"band outside 0..{BANDS - 1}")
    if any(not 0 <= step.range_ < RANGES for step in steps):
        raise ValueError(f"range outside 0..{RANGES - 1}")
    edges, windows = schedule(steps, settle=settle)
    t_max = 1 / (POINTS_PER_PERIOD * max(step.ceiling for step in steps))

    first = steps[0].band
    text = spice.set_params(text, {"b0": first & 1, "b1": (first >> 1) & 1, "b2": first >> 2,
                                   "t_stop": f"{edges[-1] + TAIL:.6g}", "t_max": f"{t_max:.4g}"}, DECK)
    text = _replace_line(text, "vctrl_src", "vctrl_src ctrl_src 0 " + pwl(edges, [s.vctrl for s in steps]))
    for bit in (0, 1):
        levels = [vdd * ((s.range_ >> bit) & 1) for s in steps]
        text = _replace_line(text, f"vr{bit}_src", f"vr{bit}_src r{bit}_src 0 " + pwl(edges, levels, BIT_RAMP))
    for bit in (0, 1, 2):
        levels = [vdd * ((s.band >> bit) & 1) for s in steps]
        text = _replace_line(text, f"vb{bit}", f"vb{bit} b{bit}_src 0 " + pwl(edges, levels, BIT_RAMP))

    # the deck's own measures time one operating point, so a stepped run writes its waveform instead
    body = [line for line in text.splitlines() if not line.lower().startswith(".meas")]
    end = max(index for index, line in enumerate(body) if line.strip().lower() == ".end")
    control = [".control", "set wr_singlescale", "set wr_vecnames", "run",
               "wrdata steps.dat v(clk_out) i(vsense) v(fb)", ".endc"]
    return "\n".join(body[:end] + control + body[end:]) + "\n", windows


def step_frequencies(t, v, level, windows, periods=None, drift=None):
    # whole periods of rising crossings inside each window
    periods = PERIODS if periods is None else periods
    drift = DRIFT if drift is None else drift
    edges = measure.crossings(t, v, level)
    result = []
    for index, (begin, end) in enumerate(windows):
        if not begin < end:
            raise ValueError(f"window {index}: begins at {begin!r} but ends at {end!r}")
        if begin < t[0] or end > t[-1]:
            raise ValueError(f"window {index}: {begin:.4g} to {end:.4g} s lies outside the waveform")
        inside = edges[(edges >= begin) & (edges <= end)]
        if inside.size < periods + 1:
            raise ValueError(f"window {index}: {inside.size - 1 if inside.size else 0} whole periods "
                             f"from {begin:.4g} to {end:.4g} s, need {periods}")

        # a frequency still moving after the step differs between the two halves of the window
        middle = inside.size // 2
        first = middle / (inside[middle] - inside[0])
        second = (inside.size - 1 - middle) / (inside[-1] - inside[middle])
        if abs(second / first - 1) > drift:
            raise ValueError(f"window {index}: frequency moved by {100 * (second / first - 1):.2f}% "
                             f"within the window, not settled")
        result.append((inside.size - 1) / (inside[-1] - inside[0]))
    return np.array(result)


def step_means(t, x, windows):
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    means = []
    for index, (begin, end) in enumerate(windows):
        inside = (t >= begin) & (t <= end)
        if np.count_nonzero(inside) < 2:
            raise ValueError(f"window {index}: fewer than two samples")
        means.append(np.trapezoid(x[inside], t[inside]) / (t[inside][-1] - t[inside][0]))
    return np.array(means)


def run_steps(corner, steps, workdir, name, settle=None):
    deck, windows = stepped_deck(steps, corner.vdd, settle=settle)
    workdir = pathlib.Path(workdir) / name
    spice.run(deck, workdir, corner.header, corner.netlist)
    table = spice.read_table(workdir / "steps.dat")
    for key in ("time", "v(clk_out)", "i(vsense)"):
        if key not in table:
            raise spice.SimulationError(f"{workdir / 'steps.dat'}: no {key}")
    return table, windows


def lead_in_control(vctrl_points, vdd):
    # One step below the first point, so that every timed point follows a step of the same size and
    # the amplifier's residual error shifts the curve along vctrl instead of bending it.
    if len(vctrl_points) < 2:
        return vctrl_points[0]
    return max(2 * vctrl_points[0] - vctrl_points[1], LEAD_FLOOR * vdd / 1.8)


def timed(corner, table, windows, label):
    try:
        return step_frequencies(table["time"], table["v(clk_out)"], corner.vdd / 2, windows)
    except ValueError as error:
        raise spice.SimulationError(f"{label} at {corner.name}: {error}") from None


def check_points(vctrl_points):
    vctrl_points = [float(v) for v in vctrl_points]
    if not vctrl_points or any(not math.isfinite(v) for v in vctrl_points):
        raise ValueError(f"control points must be finite numbers, got {vctrl_points!r}")
    if any(b <= a for a, b in zip(vctrl_points, vctrl_points[1:])):
        raise ValueError(f"control points must rise, got {vctrl_points!r}")
    return vctrl_points


def band_steps(corner, range_, band, vctrl_points, f_top):
    # an untimed lead-in, then every point in rising order
    controls = [lead_in_control(vctrl_points, corner.vdd)] + list(vctrl_points)
    guesses = [frequency_guess(f_top, band, v, corner.vdd) for v in controls]
    return [Step(v, range_, GUESS_LOW * g, GUESS_HIGH * g, band, timed=index > 0)
            for index, (v, g) in enumerate(zip(controls, guesses))]


def band_measurements(corner, range_, bands, vctrl_points, workdir, f_top=None, settle=None):
    # One transient a band, as many at a time as the bench's slots allow. A run of every band in turn
    # cost more, because band 7 set the time step throughout and vctrl fell back by the whole window
    # before each band. settle, if given, is the wait after every step in place of the scaled one.
    vctrl_points = check_points(vctrl_points)
    bands = [int(band) for band in bands]
    if not bands:
        raise ValueError("no band to measure")
    if f_top is None:
        f_top = probe(corner, range_, workdir)

    def measure_band(band):
        steps = band_steps(corner, range_, band, vctrl_points, f_top)
        table, windows = run_steps(corner, steps, workdir, f"r{range_}_b{band}", settle)
        return (timed(corner, table, windows, f"range {range_} band {band}"),
                corner.vdd * step_means(table["time"], table["i(vsense)"], windows))

    with concurrent.futures.ThreadPoolExecutor(len(bands)) as pool:
        results = list(pool.map(spice.carried(measure_band), bands))
    return np.array([freq for freq, _ in results]), np.array([power for _, power in results])


def band_curves(corner, range_, bands, vctrl_points, workdir, f_top=None):
    return band_measurements(corner, range_, bands, vctrl_points, workdir, f_top)[0]


def range_frequencies(corner, workdir):
    # band 7 at vref_hi with the range code stepped up; a range that can't be timed keeps its error
    vref_hi = corner.presets()[2]
    steps = [Step(vref_hi, code, RANGE_FLOOR * RANGE_STEP ** code, RANGE_CEILING) for code in range(RANGES)]
    table, windows = run_steps(corner, steps, workdir, "range", settle=RANGE_SETTLE)
    results = []
    for code, window in enumerate(windows):
        try:
            results.append(float(timed(corner, table, [window], f"range {code}")[0]))
        except spice.SimulationError as error:
            results.append(error)
    return results


def choose_ranges(corner, dividers, workdir):
    # {n: (range, steps)} of the controller's search for each N, from one run of the four ranges
    results = range_frequencies(corner, workdir)

    def frequency(code):
        if isinstance(results[code], Exception):
            raise results[code]
        return results[code]

    return {n: trim.range_search(frequency, n) for n in dividers}


def choose_range(corner, n, workdir):
    return choose_ranges(corner, (n,), workdir)[n]


def top_frequency(count, n, fref=trim.FREF):
    # band 7 at vref_hi from the range search count, within one count
    return (count + 0.5) * n * fref / trim.SEARCH_CYCLES


def probe(corner, range_, workdir, band=BANDS - 1, vctrl=None):
    # one operating point; the floor allows for band and vctrl down to the bottom of the window
    vctrl = corner.presets()[2] if vctrl is None else vctrl
    floor = RANGE_FLOOR * RANGE_STEP ** range_ * BAND_RATIO[band] / 1.4
    table, windows = run_steps(corner, [Step(vctrl, range_, floor, RANGE_CEILING, band)], workdir,
                               f"probe_r{range_}_b{band}_{vctrl:.4f}")
    return float(timed(corner, table, windows, f"range {range_} band {band}")[0])


def measure_point(corner, band, vctrl, workdir, range_=0):
    return {"f_mhz": 1e-6 * probe(corner, range_, workdir, band, vctrl)}
