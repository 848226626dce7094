import argparse
import concurrent.futures
import pathlib
import resource

from bolster_ring import blocks, devicenoise, drift, restart, spice
from bolster_ring import corner as corners
from bolster_ring.model import figures, linear, noise, temperature, tracking, transient, trim

JITTER_N = 20
TRACK_N = 20


def noise_point(ring, calibration, fref=blocks.FREF):
    # the lock point at N = 20 as the trim leaves it, or None where the band has none
    range_, band, code = calibration["range_"], calibration["band"], calibration["code"]
    v = figures.lock_point(ring, range_, band, JITTER_N * fref)
    return None if v is None else {"range": range_, "band": band, "code": code, "lock_point_v": v}


def exit_states(ring, presets, fref=blocks.FREF):
    # band, code and lock point of every N as the trim leaves them, where the band holds a lock point
    states = {}
    for n in trim.DIVIDERS:
        calibration = trim.calibrate_ring(ring, presets, n, fref)
        range_, band = calibration["range_"], calibration["band"]
        v = figures.lock_point(ring, range_, band, n * fref)
        if v is not None:
            states[n] = {"range": range_, "band": band, "code": calibration["code"], "lock_point": v}
    return states


def charge_points(states):
    # each trimmed code's charge runs start at the mean lock point of the N that pick it
    points = {}
    for state in states.values():
        points.setdefault(state["code"], []).append(state["lock_point"])
    return {code: sum(values) / len(values) for code, values in points.items()}


def print_static(budget):
    for name in ("current_mismatch", "detector_widths", "steering", "injection", "leakage", "total"):
        print(f"static_{name}_ps = {budget[f'{name}_s'] * 1e12:.2f}")


def measure(corner, workdir, every_range=False):
    # Every block at the corner, the pump at the codes that the trim picks, and the noise sources at
    # N = 20. The ring's runs and then the impulse sensitivity lie on the critical path, so the
    # other runs are queued behind them.
    with concurrent.futures.ThreadPoolExecutor(16) as pool:
        top = pool.submit(blocks.range_tops, corner, workdir / "ring")
        started = blocks.start_detector(pool, corner, workdir)
        ring = blocks.model_ring(corner, workdir / "ring", every_range=every_range, top=top.result())

        # the ring's free run goes first so that the others queue behind its two noise runs
        presets = corner.presets()
        calibration = trim.calibrate_ring(ring, presets, JITTER_N)
        lags = blocks.ring_lags(corner, workdir / "ring", ring)
        lag = lags[calibration["range_"], calibration["band"]]
        if isinstance(lag, Exception):
            raise lag
        point = noise_point(ring, calibration)
        noise_dir = workdir / "noise"
        if point is not None:
            structure = devicenoise.ring_structure(pathlib.Path(corner.netlist).read_text(),
                                                   devicenoise.ISF_DECK.read_text())
            free = devicenoise.free_run(corner, noise_dir, structure, point["range"], point["band"],
                                        point["lock_point_v"])

        codes = set(trim.trim_codes(ring, presets).values())
        at = (calibration["range_"], calibration["band"], calibration["code"])
        states = exit_states(ring, presets)
        started.update(blocks.start_pump_and_filter(pool, corner, workdir, codes, at, charge_points(states)))
        if point is not None:
            started.update(blocks.start_static(pool, corner, workdir, point["lock_point_v"], point["code"]))
        exits = {n: blocks.submit(pool, restart.restart, corner, workdir / "exit" / f"n{n}", state, n)
                 for n, state in states.items()}
        sources = None
        if point is not None:
            divider = blocks.submit(pool, devicenoise.divider_noise, corner, noise_dir / "divider")
            pump = blocks.submit(pool, devicenoise.pump_noise, corner, noise_dir, point["code"],
                                 point["lock_point_v"])
            ring_noise = devicenoise.ring_noise(corner, noise_dir, point["range"], point["band"],
                                                point["lock_point_v"], free=free)
            sources = (point, ring_noise, pump.result(), divider.result())
        exits = {n: job.result() for n, job in exits.items()}
        if "static" in started:
            print_static(started["static"].result())
        return blocks.assemble(corner, ring, started, lag), sources, exits, lags


def jitter(corner, params, row, sources):
    # noise budget at the lock point of one N, shaped by the sampled loop
    point, ring, pump, divider = sources
    if any(point[key] != row[key] for key in point):
        raise RuntimeError(f"noise sources measured at {point}, the model's N = {JITTER_N} row differs")
    loop = figures.sampled_loop_at(params, JITTER_N, row["range"], row["band"], row["code"], row["lock_point_v"])
    shaped = noise.Loop(lambda f: linear.open_loop_gain(loop, f), JITTER_N, loop.i_up,
                        loop.kvco_over_n * JITTER_N, params.r2, params.c2, params.c3, params.fref,
                        params.ring_lag)
    return devicenoise.combine(corner, ring, pump, divider, shaped, t_on=params.t_reset,
                               static_phase=loop.tau_static)


def print_pump(params, result):
    # charge share of every code the trim picks, and the code range over N
    pump = params.pump
    used = sorted({row["code"] for row in result["per_n"].values()})
    if pump.share is not None:
        print("charge share, vctrl free over held, by late fb")
        print(f"{'code':>4} " + " ".join(f"{width * 1e12:>6.0f}ps" for width in pump.widths))
        for code in used:
            if code in pump.codes:
                print(f"{code:>4} " + " ".join(f"{value:8.4f}" for value in pump.share[pump.codes.index(code)]))
        print(f"share_spread_points = {100 * pump.share_spread():.2f}")
    shares = [row["share"] for row in result["per_n"].values() if "share" in row]
    if shares:
        print(f"share_used_min = {min(shares):.4f}")
        print(f"share_used_max = {max(shares):.4f}")
    print(f"design_share = {trim.DESIGN_SHARE}")
    print(f"k_target = {trim.K_TARGET}")
    print(f"code_min = {used[0]}")
    print(f"code_max = {used[-1]}")
    print(f"skew_ps = {(params.skew or 0.0) * 1e12:.2f}")
    for name in ("charge_share", "static_phase_ps"):
        if name in result["estimates"]:
            print(f"estimate of {name}: {result['estimates'][name]}")


def print_lag(params, result, lags):
    # one lag a corner, from the band of the N = 20 lock point, and its spread over the measured bands
    row = result["per_n"][JITTER_N]
    print(f"ring_lag_ns = {params.ring_lag * 1e9:.4g}")
    print(f"ring_lag_from = range {row['range']} band {row['band']}")
    values = {key: value for key, value in lags.items() if not isinstance(value, Exception)}
    for (range_, band), value in lags.items():
        if isinstance(value, Exception):
            print(f"no lag in range {range_} band {band}: {value}")
    if not values:
        print("no band's lag measured")
        return
    print(f"ring_lag_min_ns = {min(values.values()) * 1e9:.4g}")
    print(f"ring_lag_max_ns = {max(values.values()) * 1e9:.4g}")
    print(f"{'range':>5} " + " ".join(f"{'b' + str(band):>5}" for band in range(trim.BANDS)) + "  lag ns")
    for range_ in sorted({range_ for range_, _ in lags}):
        cells = [values.get((range_, band), float("nan")) * 1e9 for band in range(trim.BANDS)]
        print(f"{range_:>5} " + " ".join(f"{cell:5.2f}" for cell in cells))


def report(params, result, budget, exits, lags=None):
    print("model figures from block simulations at this corner; jitter is an estimate from simulated "
          "sensitivities and device noise")
    print(f"r2_kohm = {params.r2 / 1e3:.3f}")
    print(f"c2_pf = {params.c2 * 1e12:.3f}")
    print(f"c3_pf = {params.c3 * 1e12:.4f}")
    print(f"t_reset_ps = {params.t_reset * 1e12:.1f}")
    print(f"i_leak_na = {params.i_leak * 1e9:.3f}")
    print(f"slip_window_ns = {params.slip_window * 1e9:.3f}")
    print_pump(params, result)
    print_lag(params, result, lags or {})
    figures.print_table(result)
    for n, reason in result["failed"].items():
        print(f"N = {n} failed: {reason}")

    # what the relock run used, from the exit simulations
    print(f"relock_ring_start_cycles = {transient.RING_START_CYCLES}")
    print(f"{'N':>3} {'entry step mV':>13} {'first fb ps':>11} {'restart ps':>10} {'relock us':>9}")
    for n, row in result["per_n"].items():
        exit_ = exits.get(n)
        if exit_ is not None:
            print(f"{n:>3} {exit_['entry_step'] * 1e3:13.3f} {exit_['first_edge'] * 1e12:11.1f} "
                  f"{exit_['restart_error'] * 1e12:10.1f} {row.get('relock_us', float('nan')):9.3f}")
    worst = result["relock_worst_n"]
    if worst is not None:
        row = result["per_n"][worst]
        print(f"relock_worst_n = {worst}")
        print(f"relock_entry_step_mv = {row['relock_entry_step_mv']:.4g}")
        print(f"relock_restart_error_ns = {row['relock_restart_error_ps'] / 1e3:.4g}")
    for name in ("bw_min_mhz", "bw_max_mhz", "pm_min_deg", "relock_us", "cold_start_us"):
        print(f"{name} = {result[name]:.4g}")
    if budget is None:
        print(f"no noise budget: N = {JITTER_N} has no lock point")
        return
    for line in budget.budget.lines():
        print(line)


def cpu_split():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime, children.ru_utime + children.ru_stime


def print_temperatures(found):
    print(f"drift rings at {', '.join(f'{temp} C' for temp in found.rings)}, the corner's own at "
          f"{found.corner_temp} C")
    if found.references is None:
        print("drift rings: every band of every range measured at each temperature")
    else:
        for range_, (low, high) in found.references.items():
            print(f"drift rings: range {range_} measured in bands {low} and {high} at the other temperatures, its "
                  "other bands scaled by their ratios at each control point, linear in the band")
    if found.extra_ranges:
        print(f"drift rings: ranges {', '.join(map(str, found.extra_ranges))} measured at the corner for the drift "
              "alone")


def full_ramps(params, rings, margins):
    # The exact model over the whole ramp in each direction, against the static lock points, at N = 20 or, where
    # its lock point leaves the measured curve, at the N of least margin whose lock point stays on it.
    for name, direction in margins["directions"].items():
        on_curve = {n: run for n, run in direction["runs"].items() if run["exact"] is not None}
        if not on_curve:
            print(f"drift full ramp {name}: every N leaves the measured curve, no exact run")
            continue
        n = TRACK_N if TRACK_N in on_curve else min(on_curve, key=lambda n: on_curve[n]["least"]["distance"])
        run = temperature.drift_run(params, rings, n, direction["start"], direction["stop"], tail=None)
        print(f"drift_full_{name}_n = {n}")
        print(f"drift_full_{name}_cycles = {run['exact']['cycles']}")
        print(f"drift_full_{name}_exact_static_max_mv = {run['exact']['largest_difference'] * 1e3:.3g}")
        print(f"drift_full_{name}_least_v = {run['least']['distance']:.4g}")
        print(f"drift_tail_{name}_least_v = {on_curve[n]['least']['distance']:.4g}")


def drift_and_tracking(corner, params, exits, workdir, every_band=False, full=False):
    # the ring at the three temperatures, the margin after calibration at either end and the relock after a long
    # standby with and without drift tracking, with the CPU time that they add
    own_before, children_before = cpu_split()
    found = drift.measure_temperatures(corner, workdir, params.ring, every_band=every_band)
    own_simulated, children_after = cpu_split()
    print_temperatures(found)
    rings = temperature.Drifting(found.rings)

    margins = temperature.drift_margins(params, rings)
    temperature.print_margins(margins)
    extra = 0.0
    if full:
        before = cpu_split()[0]
        full_ramps(params, rings, margins)
        extra = cpu_split()[0] - before
        print(f"drift_full_cpu_s = {extra:.0f}")

    worst, _ = tracking.least_room(params, rings)
    runs = {}
    for n in sorted({TRACK_N, worst}):
        runs[n] = tuple(tracking.relock_after(params, rings, n, exits.get(n), tracking=on) for on in (True, False))
    missing = [n for n in runs if n not in exits]
    if missing:
        print(f"drift tracking at N = {', '.join(map(str, missing))} uses the plan's restart error and no entry "
              "step, since no exit was simulated there")
    tracking.print_relocks(runs)

    # the full ramps are a check outside sign-off, so they are left out of the added time
    own_after = cpu_split()[0] - extra
    print(f"drift_sim_cpu_s = {children_after - children_before:.0f}")
    print(f"drift_model_cpu_s = {own_after - own_simulated:.0f}")
    print(f"drift_cpu_s = {own_after + children_after - own_before - children_before:.0f}")


def main():
    parser = argparse.ArgumentParser(description="block measurements at a corner and the loop model on them")
    corners.add_arguments(parser)
    parser.add_argument("--write-parameters", help="also write the measured parameter set to this JSON file")
    parser.add_argument("--plot", help="PNG of the phase noise by source")
    parser.add_argument("--drift-every-band", action="store_true",
                        help="measure every band of every range at the other temperatures, not two bands a range")
    parser.add_argument("--full-ramp", action="store_true",
                        help=f"also run the exact model over the whole temperature ramp at N = {TRACK_N}")
    args = parser.parse_args()
    corner = corners.from_arguments(parser, args)

    # the controller's testbench can drive any range, so a written set holds them all
    params, sources, measured, lags = measure(corner, corner.directory, every_range=bool(args.write_parameters))
    if args.write_parameters:
        ring = "the drawn ring extracted" if args.extracted else "the schematic ring"
        made_by = (f"python -m bolster_ring.bench_model --local {args.local}{' --extracted' if args.extracted else ''} "
                   f"--write-parameters FILE, from block simulations with {ring} and the other blocks schematic"
                   ) if args.local else "bolster_ring.bench_model under signoff"
        pathlib.Path(args.write_parameters).write_text(params.to_json(made_by) + "\n")
    exits = {n: {"restart_error": value["restart_error"], "entry_step": value["entry_step"]}
             for n, value in measured.items()}
    result = figures.figures(params, exits=exits)
    row = result["per_n"][JITTER_N]
    budget = None if JITTER_N in result["failed"] or sources is None else jitter(corner, params, row, sources)
    report(params, result, budget, measured, lags)
    if budget is not None:
        noise.write_spectrum(corner.directory / "noise.csv", budget.budget)
    if args.plot and budget is not None:
        from bolster_ring import plots
        plots.phase_noise(budget.budget, args.plot, f"bench_model at {corner.name}, N = {JITTER_N}, band {row['band']}, "
                          "schematic blocks")
    drift_and_tracking(corner, params, exits, corner.directory / "drift", args.drift_every_band, args.full_ramp)
    print(f"cpu_s = {spice.cpu_seconds():.0f}")


if __name__ == "__main__":
    main()
