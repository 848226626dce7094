import argparse
import concurrent.futures
import functools

import numpy as np

from bolster_ring import blocks
from bolster_ring import corner as corners
from bolster_ring import measure, oscillator, spice
from bolster_ring.model import transient, trim

DECK = spice.ROOT / "benches" / "loop.sp"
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


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def loop_deck(params, template=None):
    text = template if template is not None else DECK.read_text()
    return spice.set_params(text, params, DECK)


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


def loop_params(n, start):
    t_div, t_close = release_times()
    # the last cycles of the same run give the held count, spur and power
    t_fine = t_close + (RUN_CYCLES - HELD_CYCLES + 0.5) / FREF
    params = {"n_div": n}
    params.update({f"b{index}": bit for index, bit in enumerate(bits(start["band"], 3))})
    params.update({f"r{index}": bit for index, bit in enumerate(bits(start["range"], 2))})
    params.update({f"c{index}": bit for index, bit in enumerate(bits(start["code"], 6))})
    params.update({f"n{index}": bit for index, bit in enumerate(bits(n, 5))})
    params["p0"], params["p1"] = PRESET_BITS[start["preset"]]
    params["vpreset"] = f"{start['preset_v']:.4f}"
    params["t_div"] = f"{t_div:.5e}"
    params["t_pfd"] = f"{t_close:.5e}"
    params["t_stop"] = f"{t_fine + (HELD_CYCLES + 1) / FREF + 1e-9:.5e}"
    return params, t_close, t_fine


def model_parameters(corner, start, workdir):
    # what the model needs for this band and code, measured again at the corner
    ring = blocks.ring_curves(corner, workdir / "ring", {start["range"]: [start["band"]]}, blocks.CURVE_GRID,
                              start["tops"])
    return blocks.loop_parameters(corner, workdir, ring, {start["code"]},
                                  (start["range"], start["band"], start["code"]))


def model_track(params, start, n, first_error):
    # the model from the bench's own start: preset held from the same voltage, the same release, and a
    # restart delay that gives the transistor loop's first error
    closed = transient.loop_controls(start["range"], start["band"], start["code"], n)
    preset = {"lo": 1, "mid": 2, "hi": 3}[start["preset"]]

    def run(restart):
        return transient.start_from_preset(params, closed, preset, hold_cycles=RELEASE_EDGE,
                                           restart_error=restart, v_start=start["preset_v"])["lock"]

    trial = run(0.0)
    lock = run(max(0.0, first_error - trial["errors"][0]))
    return lock["times"], lock["errors"]


def phase_error_track(table, vdd):
    # fb minus ref at every reference edge that has a partner
    t = table["time"]
    ref = measure.crossings(t, table["v(ref)"], vdd / 2)
    fb = measure.crossings(t, table["v(fb)"], vdd / 2)
    return measure.phase_errors(ref, fb, 1 / FREF)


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


def main():
    parser = argparse.ArgumentParser(description="the transistor loop from the controller's release, and the model")
    corners.add_arguments(parser)
    parser.add_argument("--n", type=int, default=N_DIV, choices=trim.DIVIDERS)
    args = parser.parse_args()
    corner = corners.from_arguments(parser, args)
    n = args.n

    start = controller_start(corner, n, corner.directory / "oscillator")
    for step, count in start["search"]:
        print(f"search step {step}: {count} of {trim.SEARCH_CYCLES}")
    if start["cal_error"] or start["band_error"]:
        raise SystemExit(f"calibration failed: {start}")
    for name in ("range", "band", "code", "d", "preset"):
        print(f"{name} = {start[name]}" if name != "preset" else f"preset_v = {start['preset_v']:.4f}")
    # the trim's estimate is in the nominal preset scale
    vlo, _, vhi = corner.presets()
    estimate = vlo + (vhi - vlo) * (start["lock_point"] - trim.VREF_LO) / (trim.VREF_HI - trim.VREF_LO)
    print(f"lock_point_v = {estimate:.4f}")

    params, t_close, t_fine = loop_params(n, start)
    # the model's block runs take the slots that the transistor loop leaves
    with concurrent.futures.ThreadPoolExecutor(1) as pool:
        measured = pool.submit(spice.in_background, model_parameters, corner, start, corner.directory / "model")
        spice.run(loop_deck(params), corner.directory / "loop", corner.header, corner.netlist, includes=[TOP])
        model = measured.result()
    (corner.directory / "model" / "parameters.json").write_text(model.to_json("bolster_ring.bench_loop") + "\n")
    table = spice.read_table(corner.directory / "loop" / "loop.dat")
    figures = loop_figures(table, corner.vdd, n, t_close, t_fine)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")

    # the model's response to the same phase and frequency step
    ref_times, errors = phase_error_track(table, corner.vdd)
    settling = ref_times > t_close
    release_edge = REF_DELAY + RELEASE_EDGE / FREF
    model_times, model_errors = model_track(model, start, n, errors[settling][0])
    share = measure.step_error(ref_times[settling] - release_edge, errors[settling], model_times, model_errors,
                               1 / FREF)
    print(f"model_static_phase_ps = {1e12 * model_errors[-1]:.4g}")
    print(f"step_error_pct = {100 * share:.4g}")
    print(f"cpu_s = {spice.cpu_seconds():.0f}")


if __name__ == "__main__":
    main()
