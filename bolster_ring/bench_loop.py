import argparse
import concurrent.futures
import dataclasses
import functools
import math
import re
import sys

import numpy as np

from bolster_ring import behaviour, blocks
from bolster_ring import corner as corners
from bolster_ring import measure, oscillator, spice
from bolster_ring.model import figures as model_figures
from bolster_ring.model import transient, trim
from bolster_ring.model.chip import Chip

DECK = spice.ROOT / "benches" / "loop.sp"
SETTLE_DECK = spice.ROOT / "benches" / "loop_settle.sp"
INPUT_DECK = spice.ROOT / "benches" / "ring_input.sp"
TOP = spice.ROOT / "circuits" / "pll_top.spice"
N_DIV = 20
FREF = 50e6
REF_DELAY = 10e-9
CLOCK_TO_OUT = 0.35e-9
RELEASE_EDGE = 2
RUN_CYCLES = 110
HELD_CYCLES = 20
BAND = 50e-12
PRESET_BITS = {"lo": (1, 0), "mid": (0, 1), "hi": (1, 1)}
INPUT_BAND = (1e6, 10e6)
EDGE_HEADER = "time_s,phase_error_s,vctrl_v"

# transistor run from lock
LOCK_RELEASE_EDGE = 0
LOCK_START_CYCLES = 6
LOCK_ERROR = 50e-12
PAIRED_EDGE = 1

RUNS = {
    "settling": "settling run, pll_pfd, pll_cp, pll_lf and pll_bias on transistors with a behavioural ring and "
                "divider fitted at this corner",
    "transistor": "transistor run, pll_top with every block on transistors, started in lock",
    "full": "full transistor loop, pll_top with every block on transistors, from the preset and release",
    "model": "model with the ring's fitted lag against the settling run",
    "model_nolag": "model without the ring's lag against the settling run",
    "model_transistor": "model with the ring's fitted lag from the start of the transistor run from lock, "
                        "against that run",
    "model_transistor_nolag": "model without the ring's lag from the start of the transistor run from lock, "
                              "against that run",
    "model_full": "model with the ring's fitted lag against the full transistor loop",
    "model_full_nolag": "model without the ring's lag against the full transistor loop",
}


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def loop_deck(params, template=None):
    text = template if template is not None else DECK.read_text()
    return spice.set_params(text, params, DECK)


def without_bypass(deck):
    # The run from lock must hold the ring exactly on its curve. With bypass the schematic ring ran at
    # 751 MHz against 1001 MHz without it at the same vctrl, and the extracted ring 0.25% fast.
    deck, count = re.subn(r"^(\.option .*)\bbypass=1\b", r"\1bypass=0", deck, flags=re.MULTILINE)
    if count != 1:
        raise ValueError(f"{DECK.name}: expected one .option line with bypass=1, found {count}")
    return deck


def controller_start(corner, n, workdir):
    # the controller's range search, band search and trim on the ring's own frequencies
    presets = corner.presets()
    tops = blocks.range_tops(corner, workdir)
    range_, range_steps = trim.range_search(lambda trial: tops[trial], n)

    # one run a band, only for the bands that the search and trim visit
    @functools.cache
    def curve(index):
        return oscillator.band_curves(corner, range_, [index], presets, workdir / "bands", f_top=tops[range_])[0]

    lo, mid, hi = (lambda index, column=column: curve(index)[column] for column in range(3))

    band, steps = trim.band_search(mid, n)
    result = trim.calibrate(lo, hi, band, n)
    result["range"] = range_
    result["tops"] = tops
    result["search"] = range_steps + steps
    result["preset"] = trim.nearest_preset(result["count_lo"], result["d"])
    result["preset_v"] = dict(zip(("lo", "mid", "hi"), presets))[result["preset"]]
    return result


def release_times():
    # divider on a rising reference edge, detector and pump on the falling edge 1.5 cycles later
    t_div = REF_DELAY + RELEASE_EDGE / FREF + CLOCK_TO_OUT
    return t_div, t_div + 1.5 / FREF


def code_params(n, start):
    params = {"n_div": n}
    params.update({f"b{index}": bit for index, bit in enumerate(bits(start["band"], 3))})
    params.update({f"r{index}": bit for index, bit in enumerate(bits(start["range"], 2))})
    params.update({f"c{index}": bit for index, bit in enumerate(bits(start["code"], 6))})
    params.update({f"n{index}": bit for index, bit in enumerate(bits(n, 5))})
    return params


def loop_params(n, start):
    t_div, t_close = release_times()
    # the last cycles of the same run give the held count, spur and power
    t_fine = t_close + (RUN_CYCLES - HELD_CYCLES + 0.5) / FREF
    params = code_params(n, start)
    params["p0"], params["p1"] = PRESET_BITS[start["preset"]]
    params["vpreset"] = f"{start['preset_v']:.4f}"
    params["t_ref"] = f"{REF_DELAY:.5e}"
    params["t_div"] = f"{t_div:.5e}"
    params["t_pfd"] = f"{t_close:.5e}"
    params["cp0"] = 0
    params["t_stop"] = f"{t_fine + (HELD_CYCLES + 1) / FREF + 1e-9:.5e}"
    return params, t_close, t_fine



def settle_deck(params, grid, rates, template=None):
    text = template if template is not None else SETTLE_DECK.read_text()
    text = spice.set_params(text, params, SETTLE_DECK)
    table = behaviour.source_table(grid, rates)
    text, count = re.subn(r"pwl\(v\(lag\), [^)]*\)", f"pwl(v(lag), {table})", text)
    if count != 1:
        raise ValueError(f"{SETTLE_DECK.name}: expected one frequency table on v(lag), found {count}")
    return text


def settle_params(n, start, fit, c_ring):
    # the same codes, preset and release as the full loop, with the ring and divider's fitted values
    t_div, t_close = release_times()
    params = {"n_div": n}
    params.update({f"c{index}": bit for index, bit in enumerate(bits(start["code"], 6))})
    params["p0"], params["p1"] = PRESET_BITS[start["preset"]]
    params["vpreset"] = f"{start['preset_v']:.4f}"
    params["t_div"] = f"{t_div:.5e}"
    params["t_pfd"] = f"{t_close:.5e}"
    params["t_stop"] = f"{t_close + (RUN_CYCLES + 1) / FREF:.5e}"
    params["c_ring"] = f"{c_ring:.4e}"
    params["lag"] = f"{fit['lag']:.4e}"
    params["latency"] = f"{behaviour.release_latency(fit['delay'], n, FREF):.6f}"
    params["fref"] = f"{FREF:.6e}"
    return params, t_close


def lock_params(n, start, v_lock, t_ref=REF_DELAY, t_pfd=None, t_stop=None):
    # codes held, no preset, vctrl and c2 at the lock point, the divider released on the first edge
    t_div = REF_DELAY + LOCK_RELEASE_EDGE / FREF + CLOCK_TO_OUT
    params = code_params(n, start)
    params["p0"], params["p1"] = 0, 0
    params["vpreset"] = f"{v_lock:.5f}"
    params["cp0"] = 1
    params["t_ref"] = f"{t_ref:.5e}"
    params["t_div"] = f"{t_div:.5e}"
    if t_stop is None:
        t_stop = t_div + 1 / FREF + 3e-9
    params["t_pfd"] = f"{t_stop + 1e-9 if t_pfd is None else t_pfd:.5e}"
    params["t_stop"] = f"{t_stop:.5e}"
    return params, t_div


def lock_schedule(fb_edges, t_div, ref_offset, error=LOCK_ERROR):
    # Reference placed so that its edge PAIRED_EDGE crosses the given error before the first fb edge, with
    # the detector released on the falling edge before it. ref_offset is the source's delay to its crossing.
    fb_edges = np.asarray(fb_edges, dtype=float)
    after = fb_edges[fb_edges > t_div]
    if after.size < 1:
        raise ValueError("lock start: no fb edge after the divider's release")
    paired = after[0] - error
    t_ref = paired - ref_offset - PAIRED_EDGE / FREF
    if t_ref < 0:
        raise ValueError(f"lock start: the reference would start at {t_ref:.4g} s")
    t_pfd = t_ref + (PAIRED_EDGE - 0.5) / FREF
    if not t_pfd > t_div + 2e-9:
        raise ValueError("lock start: the first fb edge comes too early for a release before its reference edge")
    t_fine = paired + (LOCK_START_CYCLES - 0.25) / FREF
    t_stop = paired + (LOCK_START_CYCLES + HELD_CYCLES) / FREF + 2e-9
    return t_ref, t_pfd, t_fine, t_stop


def ring_fit(corner, start, workdir):
    # the chosen band's curve on the ring, and from the same run its lag and the divider's delay
    range_, band = start["range"], start["band"]
    ring = blocks.ring_curves(corner, workdir, {range_: [band]}, blocks.CURVE_GRID, start["tops"])
    lag, lags = blocks.band_lag(corner, workdir, range_, band, ring.vctrl, start["tops"][range_])
    path = workdir / f"range{range_}" / f"r{range_}_b{band}" / "steps.dat"
    table = spice.read_table(path)
    if "v(fb)" not in table:
        raise spice.SimulationError(f"{path}: no v(fb)")
    level = corner.vdd / 2
    clock = measure.crossings(table["time"], table["v(clk_out)"], level)
    fb = measure.crossings(table["time"], table["v(fb)"], level)
    return {"ring": ring, "vctrl": ring.vctrl, "freq": ring.curve(start["range"], start["band"]), "lag": lag,
            "lags": lags, "delay": behaviour.divider_delay(clock, fb)}


def ring_input(corner, start, v_lock, workdir):
    params = {"vlock": f"{v_lock:.4f}"}
    params.update({f"b{index}": bit for index, bit in enumerate(bits(start["band"], 3))})
    params.update({f"r{index}": bit for index, bit in enumerate(bits(start["range"], 2))})
    deck = spice.set_params(INPUT_DECK.read_text(), params, INPUT_DECK)
    spice.run(deck, workdir, corner.header, corner.netlist, name="ring_input")
    table = spice.read_table(workdir / "ring_input.dat")
    return input_capacitance(table.get("frequency"), table.get("capacitance"))


def input_capacitance(f, c, band=INPUT_BAND):
    f = measure._increasing("frequency", f, 2)
    c = measure._series("capacitance", c, 2)
    if f.size != c.size:
        raise ValueError(f"input capacitance: {f.size} frequencies against {c.size} values")
    inside = (f >= band[0]) & (f <= band[1])
    if np.count_nonzero(inside) < 2 or np.any(c[inside] <= 0):
        raise ValueError("input capacitance: needs two or more positive values between "
                         f"{band[0]:g} and {band[1]:g} Hz")
    return float(np.median(c[inside]))


def model_parameters(corner, start, n, workdir):
    # what the model needs for this band and code, measured again at the corner, with the pump's charge and
    # static terms at the band's lock point
    ring = blocks.ring_curves(corner, workdir / "ring", {start["range"]: [start["band"]]}, blocks.CURVE_GRID,
                              start["tops"])
    lag, _ = blocks.band_lag(corner, workdir / "ring", start["range"], start["band"], ring.vctrl,
                             start["tops"][start["range"]])
    v_lock = model_figures.lock_point(ring, start["range"], start["band"], n * FREF)
    if v_lock is None:
        raise ValueError(f"model parameters: band {start['band']} has no lock point at N = {n}")
    code = start["code"]
    return blocks.loop_parameters(corner, workdir, ring, {code}, (start["range"], start["band"], code),
                                  {code: v_lock}, (v_lock, code), lag)


def restart_for(run, first_of, first_error, floor=-math.inf):
    # The first pump pulse already speeds the ring before fb arrives, so the first error is not quite linear
    # in the restart delay, and the delay is found in a few steps.
    restart, result = 0.0, run(0.0)
    for _ in range(4):
        miss = first_of(result) - first_error
        if abs(miss) < 1e-15:
            break
        restart = max(floor, restart - miss)
        result = run(restart)
    return result


def model_track(params, start, n, first_error, duration):
    # The model from the bench's own start: preset held from the same voltage, the same release, and a
    # restart delay that gives the run's first error. It runs on past its lock for as long as the run.
    closed = transient.loop_controls(start["range"], start["band"], start["code"], n)
    preset = transient.PRESET_PINS[start["preset"]]

    def run(restart):
        return transient.start_from_preset(params, closed, preset, hold_cycles=RELEASE_EDGE,
                                           restart_error=restart, v_start=start["preset_v"])

    result = restart_for(run, lambda trial: trial["lock"]["errors"][0], first_error, floor=0.0)
    chip = result["chip"]
    while chip.time < result["release"] + duration + 2 / params.fref:
        chip.half(closed)
    times, errors = (np.array(column) for column in zip(*chip.errors))
    after = times >= result["release"]
    return times[after] - result["release"], errors[after]


def model_from_lock(params, start, n, v_lock, first_error, duration):
    # The model from the transistor run's start: filter at v_lock, divider released on a reference edge,
    # detector on the falling edge before the paired one, and a restart delay that gives the run's first
    # error. Times count from the paired edge.
    if not (math.isfinite(v_lock) and math.isfinite(first_error) and duration > 0):
        raise ValueError(f"model from lock: needs a finite start and a duration, got {v_lock!r}, {first_error!r}, "
                         f"{duration!r}")
    closed = transient.loop_controls(start["range"], start["band"], start["code"], n)
    held = dataclasses.replace(closed, pfd_rstb=False, div_rstb=False)
    released = dataclasses.replace(held, div_rstb=True)
    paired = PAIRED_EDGE / params.fref

    def run(restart):
        chip = Chip(params, restart_error=restart)
        chip.preload(v_lock, v_lock, held)
        for _ in range(2 * PAIRED_EDGE - 1):
            chip.half(released)
        while chip.time < paired + duration + 1.5 / params.fref:
            chip.half(closed)
        if not chip.errors:
            raise ValueError("model from lock: no phase error in the run")
        return chip.errors

    errors = restart_for(run, lambda trial: trial[0][1], first_error)
    if not abs(errors[0][1] - first_error) <= 0.01e-12:
        raise ValueError(f"model from lock: first error {errors[0][1]:.4g} s against {first_error:.4g} s")
    times, errors = (np.array(column) for column in zip(*errors))
    return times - paired, errors


def compare_from_lock(model, start, n, v_lock, ref_times, errors, t_pfd):
    # the model over the cycles of the transistor run, which is shorter than the settling run
    ref_times, errors = measure._error_sequence(ref_times, errors)
    closed = ref_times > t_pfd
    if np.count_nonzero(closed) < 2:
        raise ValueError(f"model from lock: {np.count_nonzero(closed)} phase errors after the detector's release")
    times = ref_times[closed] - ref_times[closed][0]
    model_times, model_errors = model_from_lock(model, start, n, v_lock, errors[closed][0], times[-1])
    share = measure.step_error(times, errors[closed], model_times, model_errors, 1 / FREF)
    shared = model_times <= times[-1] + 0.25 / FREF
    return {"transistor_step_error_pct": 100 * share,
            "transistor_model_static_phase_ps": 1e12 * measure.static_phase(model_errors[shared])}


def phase_error_track(table, vdd):
    # fb minus ref at every reference edge that has a partner
    t = table["time"]
    ref = measure.crossings(t, table["v(ref)"], vdd / 2)
    fb = measure.crossings(t, table["v(fb)"], vdd / 2)
    return measure.phase_errors(ref, fb, 1 / FREF)


def edge_rows(table, ref_times, errors, vctrl_key):
    if vctrl_key not in table:
        raise ValueError(f"edge rows: no {vctrl_key} in the run's table")
    vctrl = np.interp(ref_times, table["time"], table[vctrl_key])
    return np.column_stack([ref_times, errors, vctrl])


def write_edges(path, rows):
    np.savetxt(path, rows, delimiter=",", header=EDGE_HEADER, comments="", fmt="%.9e")


def loop_figures(table, vdd, n, t_close, t_fine):
    t = table["time"]
    ref_times, errors = phase_error_track(table, vdd)
    out = measure.crossings(t, table["v(clk_out)"], vdd / 2)

    # the whole run from the release
    settling = ref_times > t_close
    if np.count_nonzero(settling) < 20:
        raise ValueError(f"only {np.count_nonzero(settling)} reference edges in the settling run")
    lock = measure.lock_time(ref_times[settling], errors[settling], BAND)
    settled = measure.static_phase(errors[settling])

    # its last cycles
    fine = ref_times >= t_fine
    if np.count_nonzero(fine) < HELD_CYCLES:
        raise ValueError(f"only {np.count_nonzero(fine)} reference edges in the fine run")
    fine_ref = ref_times[fine]
    fine_out = out[(out >= fine_ref[0]) & (out < fine_ref[-1])]
    window = (t >= fine_ref[0]) & (t <= fine_ref[-1])
    energy = np.trapezoid(table["i(vsense)"][window], t[window]) * vdd
    return {
        "lock_us": 1e6 * (lock - t_close),
        "held_cycles": measure.held_cycles(fine_ref, errors[fine], fine_out, n, settled, BAND),
        "spur_dbc": measure.spur_dbc(fine_out, n),
        "power_mw": 1e3 * energy / (fine_ref[-1] - fine_ref[0]),
        "static_phase_ps": 1e12 * settled,
        "first_error_ns": 1e9 * errors[settling][0],
    }


def settling_figures(table, vdd, t_close):
    ref_times, errors = phase_error_track(table, vdd)
    settling = ref_times > t_close
    if np.count_nonzero(settling) < 20:
        raise ValueError(f"only {np.count_nonzero(settling)} reference edges in the settling run")
    lock = measure.lock_time(ref_times[settling], errors[settling], BAND)
    return {
        "lock_us": 1e6 * (lock - t_close),
        "settle_static_phase_ps": 1e12 * measure.static_phase(errors[settling]),
        "settle_first_error_ns": 1e9 * errors[settling][0],
    }


def lock_figures(table, vdd, n, t_close, t_fine):
    # held count, spur, power and the first correction of the transistor run from lock
    t = table["time"]
    ref_times, errors = phase_error_track(table, vdd)
    out = measure.crossings(t, table["v(clk_out)"], vdd / 2)
    fb = measure.crossings(t, table["v(fb)"], vdd / 2)
    closed = ref_times > t_close
    fine = ref_times >= t_fine
    if np.count_nonzero(fine) < HELD_CYCLES + 1:
        raise ValueError(f"only {np.count_nonzero(fine)} reference edges in the held cycles, "
                         f"{HELD_CYCLES + 1} needed")
    settled = measure.static_phase(errors[closed])
    fine_ref = ref_times[fine]
    fine_out = out[(out >= fine_ref[0]) & (out < fine_ref[-1])]
    out_counts, fb_counts = measure.cycle_counts(fine_ref, out, fb)
    window = (t >= fine_ref[0]) & (t <= fine_ref[-1])
    energy = np.trapezoid(table["i(vsense)"][window], t[window]) * vdd
    return {
        "held_cycles": measure.held_cycles(fine_ref, errors[fine], fine_out, n, settled, BAND),
        "spur_dbc": measure.spur_dbc(fine_out, n),
        "power_mw": 1e3 * energy / (fine_ref[-1] - fine_ref[0]),
        "static_phase_ps": 1e12 * settled,
        "lock_first_error_ps": 1e12 * errors[closed][0],
        "correction_sign": measure.correction_sign(errors[closed], settled),
        "count_ok": int(np.all(out_counts == n) and np.all(fb_counts == 1)),
    }


def print_figures(figures, run):
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"{', '.join(figures)} come from the {RUNS[run]}")


def print_unbound(compute, run):
    # Figures that no row judges. One that can't be computed is reported and does not stop the bench,
    # because the rows printed beside it would be lost with it.
    try:
        figures = compute()
    except (ValueError, transient.Unsettled) as error:
        print(f"no figures from the {RUNS[run]}: {error}")
        return None
    print_figures(figures, run)
    return figures


def transistor_from_lock(corner, start, n, v_lock, workdir):
    # A short run finds where the divider's fb edges fall, then the reference is placed against them. The
    # pump is on from the start with the detector held in reset, because its enable step moved vctrl by
    # 7 mV at tt, enough to move the error by 65 ps before the first pulse could correct it.
    params, t_div = lock_params(n, start, v_lock)
    spice.run(without_bypass(loop_deck(params)), workdir / "start", corner.header, corner.netlist, includes=[TOP])
    first = spice.read_table(workdir / "start" / "loop.dat")
    fb = measure.crossings(first["time"], first["v(fb)"], corner.vdd / 2)
    ref = measure.crossings(first["time"], first["v(ref)"], corner.vdd / 2)
    if ref.size < 1:
        raise ValueError("lock start: no reference edge in the short run")
    t_ref, t_pfd, t_fine, t_stop = lock_schedule(fb, t_div, ref[0] - REF_DELAY)
    params, _ = lock_params(n, start, v_lock, t_ref, t_pfd, t_stop)
    spice.run(without_bypass(loop_deck(params)), workdir / "run", corner.header, corner.netlist, includes=[TOP])
    return spice.read_table(workdir / "run" / "loop.dat"), t_pfd, t_fine


def settling_run(corner, start, n, fit, c_ring, workdir):
    params, t_close = settle_params(n, start, fit, c_ring)
    grid, rates = behaviour.count_rate_table(fit["vctrl"], fit["freq"], n, FREF)
    spice.run(settle_deck(params, grid, rates), workdir, corner.header, corner.netlist)
    return spice.read_table(workdir / "settle.dat"), t_close


def print_start(start):
    for step, count in start["search"]:
        print(f"search step {step}: {count} of {trim.SEARCH_CYCLES}")
    if start["cal_error"] or start["band_error"]:
        raise SystemExit(f"calibration failed: {start}")
    for name in ("range", "band", "code", "d", "preset"):
        print(f"{name} = {start[name]}" if name != "preset" else f"preset_v = {start['preset_v']:.4f}")


def compare_with_model(model, start, n, ref_times, errors, t_close):
    # the model's response to the same phase and frequency step
    settling = ref_times > t_close
    release_edge = REF_DELAY + RELEASE_EDGE / FREF
    times = ref_times[settling] - release_edge
    model_times, model_errors = model_track(model, start, n, errors[settling][0], times[-1])
    share = measure.step_error(times, errors[settling], model_times, model_errors, 1 / FREF)
    return {"model_static_phase_ps": 1e12 * model_errors[-1], "step_error_pct": 100 * share}


def full_loop(corner, start, n):
    params, t_close, t_fine = loop_params(n, start)
    # the model's block runs take the slots that the transistor loop leaves
    with concurrent.futures.ThreadPoolExecutor(1) as pool:
        measured = pool.submit(spice.in_background, model_parameters, corner, start, n, corner.directory / "model")
        spice.run(loop_deck(params), corner.directory / "loop", corner.header, corner.netlist, includes=[TOP])
        model = measured.result()
    (corner.directory / "model" / "parameters.json").write_text(model.to_json("bolster_ring.bench_loop") + "\n")
    table = spice.read_table(corner.directory / "loop" / "loop.dat")
    figures = loop_figures(table, corner.vdd, n, t_close, t_fine)
    print_figures(figures, "full")
    ref_times, errors = phase_error_track(table, corner.vdd)
    print(f"ring_lag_ns = {1e9 * model.ring_lag:.4g}")
    print_figures(compare_with_model(model, start, n, ref_times, errors, t_close), "model_full")
    print_unbound(lambda: without_lag(compare_with_model, model, start, n, ref_times, errors, t_close),
                  "model_full_nolag")


def without_lag(compare, model, *args):
    # the same comparison on the model with the ring following vctrl at once, for reference
    figures = compare(dataclasses.replace(model, ring_lag=0.0), *args)
    return {(name.replace("transistor_", "transistor_nolag_", 1) if name.startswith("transistor_")
             else f"nolag_{name}"): value for name, value in figures.items()}


def two_runs(corner, start, n):
    workdir = corner.directory

    fit = ring_fit(corner, start, workdir / "model" / "ring")
    v_lock = behaviour.lock_voltage(fit["vctrl"], fit["freq"], n * FREF)

    c_ring = ring_input(corner, start, v_lock, workdir / "ring_input")
    print(f"ring_lock_v = {v_lock:.5g}")
    print(f"ring_input_ff = {1e15 * c_ring:.4g}")
    print(f"ring_lag_ns = {1e9 * fit['lag']:.4g}")
    print(f"divider_delay_ps = {1e12 * fit['delay']:.4g}")

    # the model's block runs at the lock point take the slots that the two runs leave
    code = start["code"]
    with concurrent.futures.ThreadPoolExecutor(3) as pool:
        measured = pool.submit(spice.in_background, blocks.loop_parameters, corner, workdir / "model", fit["ring"],
                               {code}, (start["range"], start["band"], code), {code: v_lock}, (v_lock, code),
                               fit["lag"])
        settle = pool.submit(settling_run, corner, start, n, fit, c_ring, workdir / "settle")
        locked = pool.submit(transistor_from_lock, corner, start, n, v_lock, workdir / "lock")
        settle_table, t_close = settle.result()
        lock_table, t_pfd, t_fine = locked.result()
        model = measured.result()
    (workdir / "model" / "parameters.json").write_text(model.to_json("bolster_ring.bench_loop") + "\n")

    # settling run
    figures = settling_figures(settle_table, corner.vdd, t_close)
    print_figures(figures, "settling")
    ref_times, errors = phase_error_track(settle_table, corner.vdd)
    settling = ref_times > t_close
    write_edges(workdir / "lock.csv", edge_rows(settle_table, ref_times[settling], errors[settling], "v(vctrl)"))
    print_figures(compare_with_model(model, start, n, ref_times, errors, t_close), "model")
    print_unbound(lambda: without_lag(compare_with_model, model, start, n, ref_times, errors, t_close),
                  "model_nolag")

    # transistor run
    figures = lock_figures(lock_table, corner.vdd, n, t_pfd, t_fine)
    print_figures(figures, "transistor")
    ref_times, errors = phase_error_track(lock_table, corner.vdd)
    closed = ref_times > t_pfd
    write_edges(workdir / "lock_transistor.csv",
                edge_rows(lock_table, ref_times[closed], errors[closed], "v(xtop.vctrl)"))
    print_unbound(lambda: compare_from_lock(model, start, n, v_lock, ref_times, errors, t_pfd), "model_transistor")
    print_unbound(lambda: without_lag(compare_from_lock, model, start, n, v_lock, ref_times, errors, t_pfd),
                  "model_transistor_nolag")
    failures = []
    if figures["correction_sign"] != 1:
        failures.append("the first pump pulses move the error away from lock")
    if figures["count_ok"] != 1:
        failures.append(f"a held cycle lacks {n} output edges or one fb edge")
    return failures


def main():
    parser = argparse.ArgumentParser(description="the loop's settling run and its transistor run from lock, "
                                                 "or the full transistor loop, against the model")
    corners.add_arguments(parser)
    parser.add_argument("--n", type=int, default=N_DIV, choices=trim.DIVIDERS)
    parser.add_argument("--full", action="store_true", help="the whole transistor loop from the preset")
    args = parser.parse_args()
    corner = corners.from_arguments(parser, args)
    n = args.n

    start = controller_start(corner, n, corner.directory / "oscillator")
    print_start(start)
    # the trim's estimate is in the nominal preset scale
    vlo, _, vhi = corner.presets()
    estimate = vlo + (vhi - vlo) * (start["lock_point"] - trim.VREF_LO) / (trim.VREF_HI - trim.VREF_LO)
    print(f"lock_point_v = {estimate:.4f}")

    failures = []
    if args.full:
        full_loop(corner, start, n)
    else:
        failures = two_runs(corner, start, n)
    print(f"cpu_s = {spice.cpu_seconds():.0f}")
    if failures:
        print("loop bench failed: " + "; ".join(failures), file=sys.stderr)
        raise SystemExit(1)


if __name__ == "__main__":
    main()
