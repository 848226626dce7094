import argparse
import concurrent.futures
import math
import shutil

import numpy as np

from bolster_ring import bench_loop, blocks, loopfilter, measure, restart, spice
from bolster_ring import corner as corners
from bolster_ring.model import figures, trim

POWER_DECK = spice.ROOT / "benches" / "standby_power.sp"
STANDBY_DECK = spice.ROOT / "benches" / "standby.sp"
EXIT_DECK = spice.ROOT / "benches" / "standby_exit.sp"
BURST_DECK = spice.ROOT / "benches" / "track_burst.sp"
TOP = spice.ROOT / "circuits" / "pll_top.spice"
N_DIV = 20
FREF = restart.FREF
STANDBY = restart.STANDBY
CLOCK_TO_OUT = restart.CLOCK_TO_OUT

# power run: two stretches of 20 reference cycles from a rising edge, after 20 cycles from the operating point
POWER_START = 410.1e-9
POWER_STOP = 1210.1e-9
POWER_FLAT = 0.01

ENTRY_SETTLE = restart.ENTRY_SETTLE

# the exit run goes on to the second reference edge after the detector's release
AFTER_RELEASE_CYCLES = 2.5
RING_WINDOW = 20e-9

# Entry from a lagging fb: the divider runs from LAG_DIV, and the reference is placed so that its edge before
# the park edge leads the first fb edge by ENTRY_LAG. The stored voltage is taken ENTRY_BEFORE ahead of the
# first entry edge, after that cycle's pump pulse.
ENTRY_LAG = 1e-9
LAG_DIV = restart.REF_DELAY + CLOCK_TO_OUT
ENTRY_BEFORE = 0.5e-9

# The count and the nudge start BURST_LEAD before a rising reference edge, as the exit run does, and the
# nudge goes on NUDGE_AFTER past the ring-off edge.
BURST_LEAD = restart.EXIT_REF_DELAY
NUDGE_AFTER = 5e-9

# The burst runs at tt alone, where the standby power row binds. Its count is the longest run of the bench,
# and at ss_hot and ff_cold it would add about 700 s of CPU time to CI.
BURST_CORNERS = ("tt",)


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


def stored_voltage(t, vctrl, v_c2, c2, c3, at):
    # (c2 v_c2 + c3 vctrl) / (c2 + c3) at the given time, which the charge sharing through R2 leaves alone
    t, vctrl = measure._waveform(t, vctrl)
    _, v_c2 = measure._waveform(t, v_c2)
    c2 = measure._positive("c2", c2)
    c3 = measure._positive("c3", c3)
    if not (math.isfinite(at) and t[0] <= at <= t[-1]):
        raise ValueError(f"stored_voltage: {at:.4g} s lies outside the run ({t[0]:.4g} to {t[-1]:.4g} s)")
    return float((c2 * np.interp(at, t, v_c2) + c3 * np.interp(at, t, vctrl)) / (c2 + c3))


def lag_schedule(fb_edges, t_div, ref_offset, lag=ENTRY_LAG):
    # Reference start, detector release, park edge and ring-off edge for an entry with fb lagging by lag. The
    # reference's second rising edge crosses lag before the first fb edge, the detector is released on the
    # falling edge before it, and the entry follows on the next falling and rising edges. ref_offset is the
    # source's delay to its crossing.
    fb_edges = np.asarray(fb_edges, dtype=float)
    after = fb_edges[fb_edges > t_div]
    if after.size < 1:
        raise ValueError("lag schedule: no fb edge after the divider's release")
    if not 0 < lag < 0.25 / FREF:
        raise ValueError(f"lag schedule: lag {lag!r} s is not a positive share of a quarter period")
    t_ref = after[0] - lag - ref_offset - 1 / FREF
    t_pfd = t_ref + 0.5 / FREF + CLOCK_TO_OUT
    if t_ref < 0 or t_pfd < t_div + 2e-9:
        raise ValueError(f"lag schedule: the first fb edge at {after[0]:.4g} s comes too early for a release "
                         "before its reference edge")
    return {"t_ref": t_ref, "t_pfd": t_pfd, "t_pump_off": t_pfd + 1 / FREF, "t_ring_off": t_pfd + 1.5 / FREF}


def entry_lag(t, ref, fb, park, level):
    # fb minus ref at the last reference edge before the park edge
    ref_edges = measure.crossings(t, ref, level)
    ref_edges = ref_edges[ref_edges < park]
    if ref_edges.size == 0:
        raise ValueError("entry_lag: no reference edge before the park edge")
    fb_edges = measure.crossings(t, fb, level)
    fb_edges = fb_edges[(fb_edges > ref_edges[-1] - 0.5 / FREF) & (fb_edges < park)]
    if fb_edges.size != 1:
        raise ValueError(f"entry_lag: {fb_edges.size} fb edges within half a period of the reference edge at "
                         f"{ref_edges[-1]:.4g} s before the park edge, expected one")
    return float(fb_edges[0] - ref_edges[-1])


def burst_parts(n=N_DIV, direction=1):
    # Count, nudge and tail of one tracking burst, each timed from its own start. The ring wakes on a falling
    # edge, the divider runs from the falling edge TRACK_WAKE_CYCLES later and is reset on the sampling edge
    # TRACK_COUNT_CYCLES after that. The nudge starts BURST_LEAD before the rising edge that releases the
    # divider at its own ratio, the detector and pump run for the one cycle from the next falling edge, and
    # the ring and divider stop on the rising edge after that. The tail goes on without the reference until
    # ENTRY_SETTLE after the ring has stopped.
    ratio = trim.track_ratio(n, direction)
    wake = BURST_LEAD + 0.5 / FREF + CLOCK_TO_OUT
    sample = BURST_LEAD + (0.5 + trim.TRACK_WAKE_CYCLES + trim.TRACK_COUNT_CYCLES) / FREF
    count_stop = sample + 0.5 / FREF - BURST_LEAD
    count = {"vco_start": 0, "t_vco_on": wake, "t_vco_off": 2 * count_stop,
             "t_div_on": wake + trim.TRACK_WAKE_CYCLES / FREF, "t_div_off": sample + CLOCK_TO_OUT,
             "t_ratio": 2 * count_stop, "t_ratio_back": 3 * count_stop, "t_pfd_on": 2 * count_stop,
             "t_pfd_off": 3 * count_stop, "t_ref": BURST_LEAD, "t_stop": count_stop, "t_max": 20e-12}
    release = BURST_LEAD + CLOCK_TO_OUT
    ring_off = release + 2 / FREF
    nudge_stop = ring_off + NUDGE_AFTER
    nudge = {"vco_start": 1, "t_vco_on": CLOCK_TO_OUT, "t_vco_off": ring_off,
             "t_div_on": release, "t_div_off": ring_off, "t_ratio": CLOCK_TO_OUT, "t_ratio_back": ring_off,
             "t_pfd_on": release + 0.5 / FREF, "t_pfd_off": release + 1.5 / FREF, "t_ref": BURST_LEAD,
             "t_stop": nudge_stop, "t_max": 20e-12}
    settled = ring_off + restart.ENTRY_SETTLE - nudge_stop
    tail_stop = settled + NUDGE_AFTER
    tail = {"vco_start": 0, "t_vco_on": 2 * tail_stop, "t_vco_off": 3 * tail_stop,
            "t_div_on": 2 * tail_stop, "t_div_off": 3 * tail_stop, "t_ratio": 2 * tail_stop,
            "t_ratio_back": 3 * tail_stop, "t_pfd_on": 2 * tail_stop, "t_pfd_off": 3 * tail_stop,
            "t_ref": 2 * tail_stop, "t_stop": tail_stop, "t_max": 20e-9}
    return {"ratio": ratio, "sample": sample, "settled": settled, "count": count, "nudge": nudge, "tail": tail}


def fb_count(t, fb, ref, release, sample, level):
    # fb edges from the divider's release to the sampling falling edge of the reference nearest sample, the
    # last of them against that edge, and the next one projected by their mean period, since the divider's
    # reset at the sample can swallow it
    falls = measure.crossings(t, ref, level, rising=False)
    near = falls[np.abs(falls - sample) < 0.25 / FREF]
    if near.size != 1:
        raise ValueError(f"fb_count: {near.size} falling reference edges within a quarter period of "
                         f"{sample:.4g} s, expected one")
    edges = measure.crossings(t, fb, level)
    counted = edges[(edges > release) & (edges < near[0])]
    if counted.size < 2:
        raise ValueError(f"fb_count: {counted.size} fb edges between the release and the sampling edge, "
                         "need two")
    period = (counted[-1] - counted[0]) / (counted.size - 1)
    return int(counted.size), float(counted[-1] - near[0]), float(counted[-1] + period - near[0])


def pulse_width(t, v, level, start, stop):
    # the one high pulse of v that starts inside [start, stop]
    rises = measure.crossings(t, v, level)
    falls = measure.crossings(t, v, level, rising=False)
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size != 1:
        raise ValueError(f"pulse_width: {rises.size} pulses from {start:.4g} to {stop:.4g} s, expected one")
    ends = falls[falls > rises[0]]
    if ends.size == 0:
        raise ValueError(f"pulse_width: the pulse at {rises[0]:.4g} s does not end in the run")
    return float(ends[0] - rises[0])


def supply_energy(t, current, vdd, start, stop, floor_power):
    # energy drawn over [start, stop] above floor_power
    t, current = measure._waveform(t, current)
    vdd = measure._positive("vdd", vdd)
    if not (math.isfinite(floor_power) and floor_power >= 0):
        raise ValueError(f"supply_energy: floor power {floor_power!r} must be finite and not negative")
    if not (math.isfinite(start) and math.isfinite(stop) and t[0] <= start < stop <= t[-1]):
        raise ValueError(f"supply_energy: {start:.4g} to {stop:.4g} s lies outside the run "
                         f"({t[0]:.4g} to {t[-1]:.4g} s) or is reversed")
    grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    return float(vdd * np.trapezoid(np.interp(grid, t, current), grid) - floor_power * (stop - start))


def tracked_power(standby_power, energies, period_cycles=trim.TRACK_PERIOD_CYCLES, fref=FREF):
    # standby power with the costlier burst every period_cycles reference cycles
    measure._positive("standby power", standby_power)
    energies = measure._series("burst energies", energies)
    period_cycles = measure._count("period_cycles", period_cycles, 1)
    return float(standby_power + np.max(energies) * fref / period_cycles)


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


def standby_params(state, bias, times, t_stop, lagging=False):
    # times: t_pump_off and t_ring_off, and for a lagging entry also t_ref, t_div and t_pfd
    params = {**code_params(state), "vga": f"{bias['ring_ga']:.6f}", "vgx": f"{bias['ring_gx']:.6f}",
              "vvb": f"{bias['ring_vb']:.6f}", "t_ring_off": f"{times['t_ring_off']:.5e}",
              "t_pump_off": f"{times['t_pump_off']:.5e}", "t_stop": f"{t_stop:.6e}",
              "t_ref": f"{times.get('t_ref', restart.REF_DELAY):.5e}", "ref_pulses": 3,
              "div_on": int(lagging), "t_div": f"{times.get('t_div', LAG_DIV):.5e}",
              "pfd_on": int(lagging and "t_pfd" in times),
              "t_pfd": f"{times.get('t_pfd', times['t_pump_off'] - 0.5 / FREF):.5e}"}
    return spice.set_params(STANDBY_DECK.read_text(), params, STANDBY_DECK)


def decks(state, bias):
    params = code_params(state)
    power = spice.set_params(POWER_DECK.read_text(), {**params, "t_stop": f"{POWER_STOP:.5e}"}, POWER_DECK)
    t_pump_off, t_ring_off, t_end = restart.standby_times()
    standby = standby_params(state, bias, {"t_pump_off": t_pump_off, "t_ring_off": t_ring_off}, t_end)
    t_ring_on, t_div, t_pfd = restart.exit_times()
    woken = spice.set_params(EXIT_DECK.read_text(), {
        **params, "t_ring_on": f"{t_ring_on:.5e}", "t_div": f"{t_div:.5e}", "t_pfd": f"{t_pfd:.5e}",
        "t_stop": f"{t_pfd + AFTER_RELEASE_CYCLES / FREF:.5e}"}, EXIT_DECK)
    return power, standby, woken


def burst_deck(state, ratio, part):
    params = {f"b{index}": bit for index, bit in enumerate(bench_loop.bits(state["band"], 3))}
    params.update({f"r{index}": bit for index, bit in enumerate(bench_loop.bits(state["range"], 2))})
    params.update({f"c{index}": bit for index, bit in enumerate(bench_loop.bits(state["code"], 6))})
    params.update({f"n{index}": bit for index, bit in enumerate(bench_loop.bits(N_DIV, 5))})
    params.update({f"m{index}": bit for index, bit in enumerate(bench_loop.bits(ratio, 5))})
    params.update({name: value if name == "vco_start" else f"{value:.5e}" for name, value in part.items()})
    return spice.set_params(BURST_DECK.read_text(), params, BURST_DECK)


def table_with(path, keys):
    table = spice.read_table(path)
    missing = [key for key in keys if key not in table]
    if missing:
        raise spice.SimulationError(f"{path}: no {', '.join(missing)}")
    return table


def run_from(deck, workdir, start_state, corner, name):
    # a run that starts from the node voltages that another run left
    workdir.mkdir(parents=True, exist_ok=True)
    if not start_state.is_file():
        raise spice.SimulationError(f"{start_state}: no state to start from")
    shutil.copyfile(start_state, workdir / "start.ic")
    (workdir / "burst.ic").unlink(missing_ok=True)
    restart.settled_start(spice.run(deck, workdir, corner.header, corner.netlist, [TOP], name), workdir / name)
    if not (workdir / "burst.ic").is_file():
        raise spice.SimulationError(f"{workdir}: the run wrote no end state")
    return workdir / "burst.ic"


def lagging_entry(corner, workdir, state, bias):
    # A short run finds the first fb edge after the divider's release, then the entry run places the
    # reference against it.
    probe = {"t_pump_off": 4 / FREF, "t_ring_off": 4.5 / FREF, "t_div": LAG_DIV}
    first = standby_params(state, bias, probe, LAG_DIV + 1.6 / FREF, lagging=True)
    restart.settled_start(spice.run(first, workdir / "entry_start", corner.header, corner.netlist, [TOP],
                                    "standby"), workdir / "entry_start" / "standby")
    table = table_with(workdir / "entry_start" / "standby.dat", ("time", "v(ref)", "v(fb)"))
    level = corner.vdd / 2
    ref = measure.crossings(table["time"], table["v(ref)"], level)
    if ref.size < 1:
        raise spice.SimulationError(f"{workdir / 'entry_start'}: no reference edge")
    times = lag_schedule(measure.crossings(table["time"], table["v(fb)"], level), LAG_DIV,
                         ref[0] - restart.REF_DELAY)
    times["t_div"] = LAG_DIV
    deck = standby_params(state, bias, times, times["t_ring_off"] + restart.ENTRY_SETTLE + 10e-9, lagging=True)
    restart.settled_start(spice.run(deck, workdir / "entry", corner.header, corner.netlist, [TOP], "standby"),
                          workdir / "entry" / "standby")
    return times


def burst_chain(corner, workdir, state, start_state):
    # the count once, then the up and the down nudge from its end state, each with its tail
    parts = {direction: burst_parts(N_DIV, direction) for direction in (1, -1)}
    count_state = run_from(burst_deck(state, N_DIV, parts[1]["count"]), workdir / "count", start_state, corner,
                           "burst")

    def nudge(direction):
        name = "up" if direction > 0 else "down"
        part = parts[direction]
        ended = run_from(burst_deck(state, part["ratio"], part["nudge"]), workdir / name, count_state, corner,
                         "burst")
        run_from(burst_deck(state, N_DIV, part["tail"]), workdir / f"{name}_tail", ended, corner, "burst")

    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        for done in [pool.submit(spice.carried(nudge), direction) for direction in (1, -1)]:
            done.result()
    return parts


def main():
    parser = argparse.ArgumentParser(description="pll_top in standby at the lock point of N = 20: entry, power, "
                                     "the exit and a drift tracking burst")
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
    bias = restart.ring_bias(ring_log)
    power_deck, standby_deck, exit_deck = decks(state, bias)

    # The standby run leads, since the exit and the burst start from its end state. The power run, the
    # lagging entry, the filter's values and the model's exit on the blocks without the detector run beside
    # and behind it.
    run_dir = workdir / "standby"
    with concurrent.futures.ThreadPoolExecutor(6) as pool:
        model_run = pool.submit(spice.in_background, restart.restart, corner, workdir / "model_exit", state, N_DIV)
        filter_run = pool.submit(spice.in_background, loopfilter.filter_values, corner, workdir / "filter",
                                 state["lock_point"], state["range"], state["band"], state["code"])
        lag_run = pool.submit(spice.in_background, lagging_entry, corner, workdir, state, bias)
        power_run = pool.submit(spice.run, power_deck, workdir / "power", corner.header, corner.netlist,
                                [TOP], "power")
        restart.settled_start(spice.run(standby_deck, run_dir, corner.header, corner.netlist, [TOP], "standby"),
                              run_dir / "standby")
        if not (run_dir / "standby.ic").is_file():
            raise spice.SimulationError(f"{run_dir}: the standby run wrote no end state")
        exit_run = pool.submit(spice.run, exit_deck, run_dir, corner.header, corner.netlist, [TOP], "exit")
        parts = (burst_chain(corner, workdir / "burst", state, run_dir / "standby.ic")
                 if corner.name in BURST_CORNERS else None)
        restart.settled_start(exit_run.result(), run_dir / "exit")
        restart.settled_start(power_run.result(), workdir / "power" / "power")
        lag_times = lag_run.result()
        filter_values = filter_run.result()
        model_exit = model_run.result()

    level = corner.vdd / 2
    c2, c3 = filter_values.c2, filter_values.c3
    power = table_with(workdir / "power" / "power.dat", ("time", "i(vsense)"))
    power_w = settled_power(power["time"], power["i(vsense)"], corner.vdd, POWER_START, POWER_STOP)

    # held entry and 100 us of standby
    held = table_with(run_dir / "standby.dat", ("time", "v(xtop.vctrl)", "v(xtop.xvco.ga)", "v(xtop.xvco.gx)",
                                                "v(xtop.xvco.gxf)"))
    _, t_ring_off, _ = restart.standby_times()
    t_end = t_ring_off + STANDBY
    droop_v = droop(held["time"], held["v(xtop.vctrl)"], 0.0, t_end)
    held_entry_v = droop(held["time"], held["v(xtop.vctrl)"], 0.0, t_ring_off + ENTRY_SETTLE)
    # the gate lines step as the ring stops, so their drift is taken from half a cycle after that
    asleep = t_ring_off + 0.5 / FREF
    ga_v = droop(held["time"], held["v(xtop.xvco.ga)"], asleep, t_end)
    gx_v = droop(held["time"], held["v(xtop.xvco.gx)"], asleep, t_end)
    gxf_v = droop(held["time"], held["v(xtop.xvco.gxf)"], asleep, t_end)

    # entry from a lagging fb
    lagged = table_with(workdir / "entry" / "standby.dat", ("time", "v(ref)", "v(fb)", "v(xtop.vctrl)",
                                                            "v(xtop.xlf.nz)"))
    lag = entry_lag(lagged["time"], lagged["v(ref)"], lagged["v(fb)"], lag_times["t_pump_off"], level)
    charge = (lagged["time"], lagged["v(xtop.vctrl)"], lagged["v(xtop.xlf.nz)"], c2, c3)
    entry_v = (stored_voltage(*charge, lag_times["t_ring_off"] + ENTRY_SETTLE)
               - stored_voltage(*charge, lag_times["t_pump_off"] - ENTRY_BEFORE))

    # exit
    woken = table_with(run_dir / "exit.dat", ("time", "v(ref)", "v(fb)", "v(xtop.clk_div)", "v(div_rstb)",
                                              "v(pfd_rstb)"))
    cycles = restart_cycles(woken["time"], woken["v(xtop.clk_div)"], woken["v(div_rstb)"], woken["v(fb)"],
                            level)
    error = first_error(woken["time"], woken["v(ref)"], woken["v(fb)"], woken["v(pfd_rstb)"], level, 1 / FREF)
    _, _, t_pfd = restart.exit_times()
    running = window_frequency(woken["time"], woken["v(xtop.clk_div)"], level, t_pfd - RING_WINDOW, t_pfd)
    model_error = model_exit["restart_error"]

    # burst: the count, then each nudge with its tail
    if parts is not None:
        keys = ("time", "v(ref)", "v(fb)", "v(xtop.clk_div)", "v(xtop.up)", "v(xtop.dn)", "v(xtop.vctrl)",
                "v(xtop.xlf.nz)", "i(vsense)")
        count = table_with(workdir / "burst" / "count" / "burst.dat", keys)
        counted = parts[1]["count"]
        sample = parts[1]["sample"]
        fb_edges, last_edge, next_edge = fb_count(count["time"], count["v(fb)"], count["v(ref)"], counted["t_div_on"],
                                                  sample, level)
        counting = window_frequency(count["time"], count["v(xtop.clk_div)"], level, counted["t_div_on"], sample)
        waking = window_frequency(count["time"], count["v(xtop.clk_div)"], level, counted["t_div_on"] - 1 / FREF,
                                  counted["t_div_on"])
        running_w = supply_energy(count["time"], count["i(vsense)"], corner.vdd, counted["t_div_on"], sample,
                                  power_w) / (sample - counted["t_div_on"])
        before = counted["t_vco_on"] - ENTRY_BEFORE
        count_j = supply_energy(count["time"], count["i(vsense)"], corner.vdd, before, counted["t_stop"], power_w)
        start_v = stored_voltage(count["time"], count["v(xtop.vctrl)"], count["v(xtop.xlf.nz)"], c2, c3, before)
        # The tail runs without the reference, so its supply energy is not held against the standby power and is
        # left out. With the reference running it added below 1 pJ at tt.
        nudges = {}
        for direction, name in ((1, "up"), (-1, "down")):
            part = parts[direction]
            nudge = table_with(workdir / "burst" / name / "burst.dat", keys)
            tail = table_with(workdir / "burst" / f"{name}_tail" / "burst.dat", keys)
            window = (part["nudge"]["t_pfd_on"], part["nudge"]["t_pfd_off"])
            energy = count_j + supply_energy(nudge["time"], nudge["i(vsense)"], corner.vdd, 0.0,
                                             part["nudge"]["t_stop"], power_w)
            nudges[name] = {
                "up_ns": pulse_width(nudge["time"], nudge["v(xtop.up)"], level, *window),
                "dn_ns": pulse_width(nudge["time"], nudge["v(xtop.dn)"], level, *window),
                "step": stored_voltage(tail["time"], tail["v(xtop.vctrl)"], tail["v(xtop.xlf.nz)"], c2, c3,
                                       part["settled"]) - start_v,
                "energy": energy}

    print("transistor figures; the model's restart error is from the exit of the blocks without the detector")
    print(f"c2_pf = {1e12 * c2:.4g}")
    print(f"c3_pf = {1e12 * c3:.4g}")
    print(f"untracked_power_uw = {1e6 * power_w:.4g}")
    if parts is not None:
        print(f"power_uw = {1e6 * tracked_power(power_w, [one['energy'] for one in nudges.values()]):.4g}")
    print(f"droop_mv = {1e3 * droop_v:.4g}")
    print(f"held_entry_step_mv = {1e3 * held_entry_v:.4g}")
    print(f"leak_droop_mv = {1e3 * (droop_v - held_entry_v):.4g}")
    print(f"entry_lag_ns = {1e9 * lag:.4g}")
    print(f"entry_step_mv = {1e3 * entry_v:.4g}")
    print(f"ga_drift_mv = {1e3 * ga_v:.4g}")
    print(f"gx_drift_mv = {1e3 * gx_v:.4g}")
    print(f"gxf_drift_mv = {1e3 * gxf_v:.4g}")
    print(f"release_frequency_error_pct = {100 * (running / (N_DIV * FREF) - 1):.3g}")
    print(f"restart_cycles = {cycles}")
    print(f"first_error_ns = {1e9 * error:.4g}")
    print(f"model_entry_step_mv = {1e3 * model_exit['entry_step']:.4g}")
    print(f"model_first_error_ns = {1e9 * model_error:.4g}")
    print(f"restart_error_share = {error_share(error, model_error):.4g}")
    if parts is not None:
        print(f"track_fb_count = {fb_edges}")
        print(f"track_last_edge_ns = {1e9 * last_edge:.4g}")
        print(f"track_next_edge_ns = {1e9 * next_edge:.4g}")
        print(f"track_frequency_error_pct = {100 * (counting / (N_DIV * FREF) - 1):.3g}")
        print(f"track_wake_frequency_error_pct = {100 * (waking / counting - 1):.3g}")
        print(f"track_running_power_mw = {1e3 * running_w:.4g}")
        for name, result in nudges.items():
            print(f"track_{name}_up_width_ns = {1e9 * result['up_ns']:.4g}")
            print(f"track_{name}_dn_width_ns = {1e9 * result['dn_ns']:.4g}")
            print(f"track_{name}_step_mv = {1e3 * result['step']:.4g}")
            print(f"track_{name}_energy_nj = {1e9 * result['energy']:.4g}")
    print(f"cpu_s = {spice.cpu_seconds():.0f}")


if __name__ == "__main__":
    main()
