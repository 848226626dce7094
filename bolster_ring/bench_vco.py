import argparse
import csv
import pathlib
import resource

import numpy as np

from bolster_ring import corner as corners
from bolster_ring import oscillator, spice, tuning
from bolster_ring.model import trim

LOW_N, HIGH_N = min(trim.DIVIDERS), max(trim.DIVIDERS)
CI_POINTS = (0.6, 0.75, 0.9, 1.05, 1.2)
CURVE_POINTS = tuple(np.round(np.arange(0.5, 1.3001, 0.05), 3))

# Band 7 of range 2 at ff, -40 C with high passives rings for about 15 ns after a 0.16 V step (1% at a
# 10 ns period), beyond the scaled wait, so every step of this bench waits 16 ns.
STEP_SETTLE = 16e-9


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
            writer.writerow([code, count, trim.RANGE_TARGET,
                             f"{1e-6 * oscillator.top_frequency(count, n):.1f}"])


def power_near(freq, power, target=1e9):
    # ring power where the band whose span holds the target crosses it
    for row_f, row_p in zip(freq, power):
        if row_f[0] <= target <= row_f[-1]:
            return float(np.interp(target, row_f, row_p))
    raise ValueError(f"no band reaches {target / 1e6:.0f} MHz within the swept control points")


def figures(corner, vctrl, freq, low_freq=None):
    # freq: the bands of N = 20's range; low_freq: those of N = 12's range when the search picks another
    window = corner.accepted_window()
    lo, mid, hi = corner.presets()
    low_freq = freq if low_freq is None else low_freq
    if np.shape(low_freq) != np.shape(freq):
        raise ValueError(f"tables of N = {LOW_N} and N = {HIGH_N} differ in shape: "
                         f"{np.shape(low_freq)} against {np.shape(freq)}")
    bottom, _ = tuning.band_ranges(vctrl, low_freq, window)
    _, top = tuning.band_ranges(vctrl, freq, window)
    overlap = min(tuning.overlaps(vctrl, table, window).min() for table in (freq, low_freq))
    ratios = tuning.slope_ratios(vctrl, freq, window, (lo, hi))
    gains = tuning.gain_ratios(vctrl, freq, mid)
    return {
        "fmin_mhz": 1e-6 * bottom[0],
        "fmax_mhz": 1e-6 * top[-1],
        "overlap_pct": overlap,
        "band_step_max_pct": tuning.steps(vctrl, freq, mid).max(),
        "slope_ratio_min": ratios.min(),
        "slope_ratio_max": ratios.max(),
        "kvco_per_v_min": gains.min(),
        "kvco_per_v_max": gains.max(),
    }


def run(corner, points, out):
    # every band of N = 20's range, and of N = 12's only when the search picks another
    out = pathlib.Path(out)
    searches = oscillator.choose_ranges(corner, (LOW_N, HIGH_N), corner.directory)
    ranges, tops = {}, {}
    for n, (range_, steps) in searches.items():
        write_search(out / ("range_search.csv" if n == HIGH_N else f"range_search_n{n}.csv"), steps, n)
        for code, count in steps:
            print(f"N = {n}, range {code}: {count} of {trim.RANGE_TARGET}")
        ranges[n], tops[n] = range_, oscillator.top_frequency(steps[-1][1], n)

    vctrl = control_points(corner, points)
    bands = range(oscillator.BANDS)
    freq, power = oscillator.band_measurements(corner, ranges[HIGH_N], bands, vctrl, corner.directory, tops[HIGH_N],
                                               STEP_SETTLE)
    write_table(out / "tuning.csv", vctrl, freq)
    low_freq = None
    if ranges[LOW_N] != ranges[HIGH_N]:
        low_freq, _ = oscillator.band_measurements(corner, ranges[LOW_N], bands, vctrl, corner.directory, tops[LOW_N],
                                                   STEP_SETTLE)
        write_table(out / f"tuning_n{LOW_N}.csv", vctrl, low_freq)
    return ranges, vctrl, freq, power, low_freq


def main():
    parser = argparse.ArgumentParser(description="oscillator bench: range search for N = 12 and 20 and every "
                                                 "band of the ranges chosen over the window")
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
        corner = corners.local(args.local, pathlib.Path(folder).resolve(), args.extracted)
    else:
        if args.curves:
            parser.error("--curves needs --local")
        corner = corners.from_environment()

    if args.curves:
        from bolster_ring import plots

        ranges, vctrl, freq, _, _ = run(corner, CURVE_POINTS, args.curves)
        folder = pathlib.Path(args.curves)
        plots.tuning_curves([(f"{corner.name}, range {ranges[HIGH_N]}", corner.vdd, folder / "tuning.csv")],
                            folder / f"tuning_{corner.name}.png", "bench_vco --curves, schematic ring")
        return

    ranges, vctrl, freq, power, low_freq = run(corner, CI_POINTS, corner.directory)
    print(f"range_n{LOW_N} = {ranges[LOW_N]}")
    print(f"range_n{HIGH_N} = {ranges[HIGH_N]}")
    for name, value in figures(corner, vctrl, freq, low_freq).items():
        print(f"{name} = {value:.4g}")
    print(f"power_1ghz_mw = {1e3 * power_near(freq, power):.3f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")


if __name__ == "__main__":
    main()
