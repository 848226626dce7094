import argparse
import csv
import pathlib
import resource

import numpy as np

from bolster_ring import corner as corners
from bolster_ring import oscillator, spice, tuning
from bolster_ring.model import trim

RANGE_N = 20
CI_POINTS = (0.6, 0.75, 0.9, 1.05, 1.2)
CURVE_POINTS = tuple(np.round(np.arange(0.5, 1.3001, 0.05), 3))


def control_points(corner, points):
    return np.array([corner.vdd * v / 1.8 for v in points])


def write_table(path, vctrl, freq):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["vctrl_v"] + [f"band{band}_mhz" for band in range(len(freq))])
        for index, v in enumerate(vctrl):
            writer.writerow([f"{v:.4f}"] + [f"{1e-6 * row[index]:.2f}" for row in freq])


def write_search(path, steps, n):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["range", "count", "target", "band7_vref_hi_mhz"])
        for code, count in steps:
            writer.writerow([code, count, trim.range_target(n),
                             f"{1e-6 * oscillator.top_frequency(count, n):.1f}"])


def power_near(freq, power, target=1e9):
    # ring power where the band whose span holds the target crosses it
    for row_f, row_p in zip(freq, power):
        if row_f[0] <= target <= row_f[-1]:
            return float(np.interp(target, row_f, row_p))
    raise ValueError(f"no band reaches {target / 1e6:.0f} MHz within the swept control points")


def figures(corner, vctrl, freq):
    window = corner.accepted_window()
    lo, mid, hi = corner.presets()
    bottom, top = tuning.band_ranges(vctrl, freq, window)
    ratios = tuning.slope_ratios(vctrl, freq, window, (lo, hi))
    gains = tuning.gain_ratios(vctrl, freq, mid)
    return {
        "fmin_mhz": 1e-6 * bottom[0],
        "fmax_mhz": 1e-6 * top[-1],
        "overlap_pct": tuning.overlaps(vctrl, freq, window).min(),
        "band_step_max_pct": tuning.steps(vctrl, freq, mid).max(),
        "slope_ratio_min": ratios.min(),
        "slope_ratio_max": ratios.max(),
        "kvco_per_v_min": gains.min(),
        "kvco_per_v_max": gains.max(),
    }


def run(corner, points, out):
    out = pathlib.Path(out)
    range_, steps = oscillator.choose_range(corner, RANGE_N, corner.directory)
    write_search(out / "range_search.csv", steps, RANGE_N)
    for code, count in steps:
        print(f"range {code}: {count} of {trim.range_target(RANGE_N)}")
    f_top = oscillator.top_frequency(steps[-1][1], RANGE_N)

    vctrl = control_points(corner, points)
    freq, power = oscillator.band_measurements(corner, range_, range(oscillator.BANDS), vctrl,
                                               corner.directory, f_top)
    write_table(out / "tuning.csv", vctrl, freq)
    return range_, vctrl, freq, power


def main():
    parser = argparse.ArgumentParser(description="oscillator bench: range search and every band over the window")
    parser.add_argument("--local", help="corner run outside signoff, for example ss_cold")
    parser.add_argument("--dir", help="run folder for --local")
    parser.add_argument("--curves", help="write the 50 mV tuning curves and their plot to this folder")
    parser.add_argument("--extracted", nargs="?", const=spice.EXTRACTED_RING,
                        help="with --local, simulate this extracted pll_vco, by default the one that make layout writes")
    args = parser.parse_args()
    if args.extracted and not args.local:
        parser.error("--extracted needs --local; under signoff the configuration chooses the ring")

    if args.local:
        if args.local not in corners.CORNERS:
            parser.error(f"unknown corner {args.local}; known: {', '.join(corners.CORNERS)}")
        folder = args.curves or args.dir
        if not folder:
            parser.error("--local needs --dir or --curves")
        corner = corners.local(args.local, folder, args.extracted)
    else:
        if args.curves:
            parser.error("--curves needs --local")
        corner = corners.from_environment()

    if args.curves:
        from bolster_ring import plots

        range_, vctrl, freq, _ = run(corner, CURVE_POINTS, args.curves)
        folder = pathlib.Path(args.curves)
        plots.tuning_curves([(f"{corner.name}, range {range_}", corner.vdd, folder / "tuning.csv")],
                            folder / f"tuning_{corner.name}.png", "bench_vco --curves, schematic ring")
        return

    range_, vctrl, freq, power = run(corner, CI_POINTS, corner.directory)
    print(f"range = {range_}")
    for name, value in figures(corner, vctrl, freq).items():
        print(f"{name} = {value:.4g}")
    print(f"power_1ghz_mw = {1e3 * power_near(freq, power):.3f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")


if __name__ == "__main__":
    main()
