import argparse
import concurrent.futures
import math

import numpy as np

from bolster_ring import bench_loop, blocks, measure, restart, spice
from bolster_ring import corner as corners
from bolster_ring.model import figures

POWER_DECK = spice.ROOT / "benches" / "standby_power.sp"
STANDBY_DECK = spice.ROOT / "benches" / "standby.sp"
EXIT_DECK = spice.ROOT / "benches" / "standby_exit.sp"
TOP = spice.ROOT / "circuits" / "pll_top.spice"
N_DIV = 20
FREF = restart.FREF
STANDBY = restart.STANDBY

# power run: two stretches of 20 reference cycles from a rising edge, after 20 cycles from the operating point
POWER_START = 410.1e-9
POWER_STOP = 1210.1e-9
POWER_FLAT = 0.01

ENTRY_SETTLE = restart.ENTRY_SETTLE

# the exit run goes on to the second reference edge after the detector's release
AFTER_RELEASE_CYCLES = 2.5
RING_WINDOW = 20e-9


def settled_power(t, current, vdd, start, stop, flat=POWER_FLAT):
    # mean supply power over [start, stop], refused when its two halves differ by more than flat
    t, current = measure._waveform(t, current)
    vdd = measure._positive("vdd", vdd)
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"settled_power: stretch {start:.4g} to {stop:.4g} s lies outside the run "
                         f"({t[0]:.4g} to {t[-1]:.4g} s)")
    middle = 0.5 * (start + stop)

    def mean(begin, end):
        grid = np.concatenate(([begin], t[(t > begin) & (t < end)], [end]))
        return vdd * np.trapezoid(np.interp(grid, t, current), grid) / (end - begin)

    first, second = mean(start, middle), mean(middle, stop)
    average = 0.5 * (first + second)
    if average <= 0:
        raise ValueError(f"settled_power: mean power {average:.4g} W is not positive")
    if abs(second - first) > flat * average:
        raise ValueError(f"settled_power: the halves differ by {100 * (second - first) / average:.2f}%, "
                         f"more than {100 * flat:g}%, so the stretch is not settled")
    return float(average)


def droop(t, v, start, stop):
    # change of v from start to stop, interpolated
    t, v = measure._waveform(t, v)
    if not (math.isfinite(start) and math.isfinite(stop) and t[0] <= start < stop <= t[-1]):
        raise ValueError(f"droop: {start:.4g} to {stop:.4g} s lies outside the run "
                         f"({t[0]:.4g} to {t[-1]:.4g} s) or is reversed")
    return float(np.interp(stop, t, v) - np.interp(start, t, v))


def window_frequency(t, v, level, start, stop, minimum=5):
    # rising crossings inside [start, stop], whole periods only
    edges = measure.crossings(t, v, level)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < minimum + 1:
        raise ValueError(f"window_frequency: {max(edges.size - 1, 0)} periods from {start:.4g} to {stop:.4g} s, "
                         f"need {minimum}")
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def restart_cycles(t, clk_div, div_rstb, fb, level):
    # clk_div rising edges after the divider's release, up to and including the one before the first fb edge
    release = measure.crossings(t, div_rstb, level)
    if release.size != 1:
        raise ValueError(f"restart_cycles: div_rstb rises {release.size} times, expected once")
    fb_edges = measure.crossings(t, fb, level)
    fb_edges = fb_edges[fb_edges > release[0]]
    if fb_edges.size == 0:
        raise ValueError("restart_cycles: no fb edge after the divider's release")
    ring = measure.crossings(t, clk_div, level)
    return int(np.count_nonzero((ring > release[0]) & (ring < fb_edges[0])))


def first_error(t, ref, fb, pfd_rstb, level, period):
    # fb minus ref at the first reference edge after the detector's release
    release = measure.crossings(t, pfd_rstb, level)
    if release.size != 1:
        raise ValueError(f"first_error: pfd_rstb rises {release.size} times, expected once")
    ref_edges = measure.crossings(t, ref, level)
    ref_edges = ref_edges[ref_edges > release[0]]
    fb_edges = measure.crossings(t, fb, level)
    if ref_edges.size < 2 or fb_edges.size < 2:
        raise ValueError(f"first_error: {ref_edges.size} reference and {fb_edges.size} fb edges after the "
                         "release, need two of each")
    paired, errors = measure.phase_errors(ref_edges, fb_edges, period)
    if paired[0] != ref_edges[0]:
        raise ValueError(f"first_error: the first reference edge after the release at {ref_edges[0]:.4g} s "
                         "has no fb edge within half a period")
    return float(errors[0])


def error_share(measured, model):
    # |transistor - model| / |model|
    for name, value in (("measured", measured), ("model", model)):
        if value is None or isinstance(value, bool) or not np.isscalar(value) or not math.isfinite(value):
            raise ValueError(f"error_share: {name} first error must be a finite number, got {value!r}")
    if model == 0:
        raise ValueError("error_share: the model's first error is zero, so no share can be formed")
    return abs(measured - model) / abs(model)


def lock_state(corner, workdir):
    # the controller's search and trim at N = 20, then the lock point on that band's curve over the model's grid
    start = bench_loop.controller_start(corner, N_DIV, workdir / "oscillator")
    if start["cal_error"] or start["band_error"]:
        raise spice.SimulationError(f"calibration failed at {corner.name}: {start}")
    ring = blocks.ring_curves(corner, workdir / "ring", {start["range"]: [start["band"]]}, blocks.MODEL_GRID,
                              start["tops"])
    v = figures.lock_point(ring, start["range"], start["band"], N_DIV * FREF)
    if v is None:
        raise spice.SimulationError(f"no lock point for N = {N_DIV} in range {start['range']} band "
                                    f"{start['band']} at {corner.name}")
    return {"range": start["range"], "band": start["band"], "code": start["code"], "lock_point": v}


def code_params(state):
    params = {"vlock": f"{state['lock_point']:.5f}"}
    params.update({f"b{index}": bit for index, bit in enumerate(bench_loop.bits(state["band"], 3))})
    params.update({f"r{index}": bit for index, bit in enumerate(bench_loop.bits(state["range"], 2))})
    params.update({f"c{index}": bit for index, bit in enumerate(bench_loop.bits(state["code"], 6))})
    params.update({f"n{index}": bit for index, bit in enumerate(bench_loop.bits(N_DIV, 5))})
    return params


def decks(state, bias):
    params = code_params(state)
    power = spice.set_params(POWER_DECK.read_text(), {**params, "t_stop": f"{POWER_STOP:.5e}"}, POWER_DECK)
    t_ring_off, t_pump_off, t_end = restart.standby_times()
    standby = spice.set_params(STANDBY_DECK.read_text(), {
        **params, "vga": f"{bias['ring_ga']:.6f}", "vgx": f"{bias['ring_gx']:.6f}", "vvb": f"{bias['ring_vb']:.6f}",
        "t_ring_off": f"{t_ring_off:.5e}", "t_pump_off": f"{t_pump_off:.5e}", "t_stop": f"{t_end:.6e}"},
        STANDBY_DECK)
    t_ring_on, t_div, t_pfd = restart.exit_times()
    woken = spice.set_params(EXIT_DECK.read_text(), {
        **params, "t_ring_on": f"{t_ring_on:.5e}", "t_div": f"{t_div:.5e}", "t_pfd": f"{t_pfd:.5e}",
        "t_stop": f"{t_pfd + AFTER_RELEASE_CYCLES / FREF:.5e}"}, EXIT_DECK)
    return power, standby, woken


def table_with(path, keys):
    table = spice.read_table(path)
    missing = [key for key in keys if key not in table]
    if missing:
        raise spice.SimulationError(f"{path}: no {', '.join(missing)}")
    return table


def main():
    parser = argparse.ArgumentParser(description="pll_top in standby at the lock point of N = 20, and the exit")
    corners.add_arguments(parser)
    args = parser.parse_args()
    corner = corners.from_arguments(parser, args)
    workdir = corner.directory

    state = lock_state(corner, workdir)
    for name in ("range", "band", "code"):
        print(f"{name} = {state[name]}")
    print(f"lock_point_v = {state['lock_point']:.4f}")
    ring_log = spice.run(restart.ring_deck(state["range"], state["band"], state["lock_point"]), workdir / "ring_op",
                         corner.header, corner.netlist, name="ring_op")
    power_deck, standby_deck, exit_deck = decks(state, restart.ring_bias(ring_log))

    # The power run and the standby run side by side, then the exit from the standby run's end state. The
    # model's exit, on the blocks without the detector, runs behind them.
    run_dir = workdir / "standby"
    with concurrent.futures.ThreadPoolExecutor(3) as pool:
        model_run = pool.submit(spice.in_background, restart.restart, corner, workdir / "model_exit", state, N_DIV)
        power_run = pool.submit(spice.run, power_deck, workdir / "power", corner.header, corner.netlist,
                                [TOP], "power")
        standby_run = pool.submit(spice.run, standby_deck, run_dir, corner.header, corner.netlist, [TOP],
                                  "standby")
        restart.settled_start(power_run.result(), workdir / "power" / "power")
        restart.settled_start(standby_run.result(), run_dir / "standby")
        if not (run_dir / "standby.ic").is_file():
            raise spice.SimulationError(f"{run_dir}: the standby run wrote no end state")
        restart.settled_start(spice.run(exit_deck, run_dir, corner.header, corner.netlist, [TOP], "exit"),
                              run_dir / "exit")
        model_exit = model_run.result()

    level = corner.vdd / 2
    power = table_with(workdir / "power" / "power.dat", ("time", "i(vsense)"))
    power_w = settled_power(power["time"], power["i(vsense)"], corner.vdd, POWER_START, POWER_STOP)

    held = table_with(run_dir / "standby.dat", ("time", "v(xtop.vctrl)", "v(xtop.xvco.ga)", "v(xtop.xvco.gx)",
                                                "v(xtop.xvco.gxf)"))
    _, t_pump_off, _ = restart.standby_times()
    t_end = t_pump_off + STANDBY
    droop_v = droop(held["time"], held["v(xtop.vctrl)"], 0.0, t_end)
    entry_v = droop(held["time"], held["v(xtop.vctrl)"], 0.0, t_pump_off + ENTRY_SETTLE)
    ga_v = droop(held["time"], held["v(xtop.xvco.ga)"], t_pump_off, t_end)
    gx_v = droop(held["time"], held["v(xtop.xvco.gx)"], t_pump_off, t_end)
    gxf_v = droop(held["time"], held["v(xtop.xvco.gxf)"], t_pump_off, t_end)

    woken = table_with(run_dir / "exit.dat", ("time", "v(ref)", "v(fb)", "v(xtop.clk_div)", "v(div_rstb)",
                                              "v(pfd_rstb)"))
    cycles = restart_cycles(woken["time"], woken["v(xtop.clk_div)"], woken["v(div_rstb)"], woken["v(fb)"],
                            level)
    error = first_error(woken["time"], woken["v(ref)"], woken["v(fb)"], woken["v(pfd_rstb)"], level, 1 / FREF)
    _, _, t_pfd = restart.exit_times()
    running = window_frequency(woken["time"], woken["v(xtop.clk_div)"], level, t_pfd - RING_WINDOW, t_pfd)
    model_error = model_exit["restart_error"]

    print("transistor figures; the model's restart error is from the exit of the blocks without the detector")
    print(f"power_uw = {1e6 * power_w:.4g}")
    print(f"droop_mv = {1e3 * droop_v:.4g}")
    print(f"entry_step_mv = {1e3 * entry_v:.4g}")
    print(f"leak_droop_mv = {1e3 * (droop_v - entry_v):.4g}")
    print(f"ga_drift_mv = {1e3 * ga_v:.4g}")
    print(f"gx_drift_mv = {1e3 * gx_v:.4g}")
    print(f"gxf_drift_mv = {1e3 * gxf_v:.4g}")
    print(f"release_frequency_error_pct = {100 * (running / (N_DIV * FREF) - 1):.3g}")
    print(f"restart_cycles = {cycles}")
    print(f"first_error_ns = {1e9 * error:.4g}")
    print(f"model_entry_step_mv = {1e3 * model_exit['entry_step']:.4g}")
    print(f"model_first_error_ns = {1e9 * model_error:.4g}")
    print(f"restart_error_share = {error_share(error, model_error):.4g}")
    print(f"cpu_s = {spice.cpu_seconds():.0f}")


if __name__ == "__main__":
    main()
