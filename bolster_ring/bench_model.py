import argparse
import pathlib

from bolster_ring import blocks, devicenoise, spice
from bolster_ring import corner as corners
from bolster_ring.model import figures, linear, noise, trim

JITTER_N = 20


def measure(corner, workdir, every_range=False):
    # every block at the corner, the pump at the codes that the trim picks
    ring = blocks.model_ring(corner, workdir / "ring", every_range=every_range)
    codes = set(trim.trim_codes(ring, corner.presets()).values())
    calibration = trim.calibrate_ring(ring, corner.presets(), JITTER_N)
    at = (calibration["range_"], calibration["band"], calibration["code"])
    return blocks.loop_parameters(corner, workdir, ring, codes, at)


def jitter(corner, workdir, params, row):
    # noise budget at the lock point of one N, shaped by the sampled loop
    loop = figures.sampled_loop_at(params, JITTER_N, row["range"], row["band"], row["code"], row["lock_point_v"])
    shaped = noise.Loop(lambda f: linear.open_loop_gain(loop, f), JITTER_N, loop.i_up,
                        loop.kvco_over_n * JITTER_N, params.r2, params.c2, params.c3, params.fref)
    return devicenoise.measure_budget(corner, workdir / "noise", row["range"], row["band"], row["lock_point_v"],
                                      row["code"], shaped, t_on=params.t_reset, static_phase=loop.tau_static)


def report(params, result, budget):
    print("model figures from block simulations at this corner; jitter is an estimate from simulated "
          "sensitivities and device noise")
    print(f"r2_kohm = {params.r2 / 1e3:.3f}")
    print(f"c2_pf = {params.c2 * 1e12:.3f}")
    print(f"c3_pf = {params.c3 * 1e12:.4f}")
    print(f"t_reset_ps = {params.t_reset * 1e12:.1f}")
    print(f"i_leak_na = {params.i_leak * 1e9:.3f}")
    print(f"slip_window_ns = {params.slip_window * 1e9:.3f}")
    figures.print_table(result)
    for n, reason in result["failed"].items():
        print(f"N = {n} failed: {reason}")
    for name in ("bw_min_mhz", "bw_max_mhz", "pm_min_deg", "relock_us", "cold_start_us"):
        print(f"{name} = {result[name]:.4g}")
    if budget is None:
        print(f"no noise budget: N = {JITTER_N} has no lock point")
        return
    for line in budget.budget.lines():
        print(line)


def main():
    parser = argparse.ArgumentParser(description="block measurements at a corner and the loop model on them")
    corners.add_arguments(parser)
    parser.add_argument("--write-parameters", help="also write the measured parameter set to this JSON file")
    parser.add_argument("--plot", help="PNG of the phase noise by source")
    args = parser.parse_args()
    corner = corners.from_arguments(parser, args)

    # the controller's testbench can drive any range, so a written set holds them all
    params = measure(corner, corner.directory, every_range=bool(args.write_parameters))
    if args.write_parameters:
        made_by = (f"python -m bolster_ring.bench_model --local {args.local} --write-parameters FILE, "
                   "from schematic block simulations") if args.local else "bolster_ring.bench_model under signoff"
        pathlib.Path(args.write_parameters).write_text(params.to_json(made_by) + "\n")
    result = figures.figures(params)
    row = result["per_n"][JITTER_N]
    budget = None if JITTER_N in result["failed"] else jitter(corner, corner.directory, params, row)
    report(params, result, budget)
    if args.plot and budget is not None:
        from bolster_ring import plots
        plots.phase_noise(budget.budget, args.plot, f"bench_model at {corner.name}, N = {JITTER_N}, band {row['band']}, "
                          "schematic blocks")
    print(f"cpu_s = {spice.cpu_seconds():.0f}")


if __name__ == "__main__":
    main()
