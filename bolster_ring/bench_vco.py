import concurrent.futures
import csv

import numpy as np

from bolster_ring import corner as corners
from bolster_ring import oscillator, tuning

WINDOW = np.round(np.arange(0.5, 1.3001, 0.05), 3)
WORKERS = 2


def sweep(corner):
    jobs = [(band, v) for band in range(oscillator.BANDS) for v in WINDOW]
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda job: oscillator.measure_point(corner, *job, corner.directory),
                                jobs))
    table = np.array([r["f_mhz"] for r in results]).reshape(oscillator.BANDS, WINDOW.size)
    power = np.array([r["power_mw"] for r in results]).reshape(oscillator.BANDS, WINDOW.size)
    return table, power


def write_table(path, table):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["vctrl_v"] + [f"band{band}_mhz" for band in range(len(table))])
        for index, v in enumerate(WINDOW):
            writer.writerow([f"{v:.3f}"] + [f"{row[index]:.2f}" for row in table])


def main():
    corner = corners.from_environment()
    table, power = sweep(corner)
    write_table(corner.directory / "tuning.csv", table)

    window = corner.accepted_window()
    lo, mid, hi = corner.presets()
    bottom, top = tuning.band_ranges(WINDOW, table, window)
    ratios = tuning.slope_ratios(WINDOW, table, window, (lo, hi))
    print(f"fmin_mhz = {bottom[0]:.2f}")
    print(f"fmax_mhz = {top[-1]:.2f}")
    print(f"overlap_pct = {tuning.overlaps(WINDOW, table, window).min():.2f}")
    print(f"band_step_max_pct = {tuning.steps(WINDOW, table, mid).max():.2f}")
    print(f"slope_ratio_min = {ratios.min():.3f}")
    print(f"slope_ratio_max = {ratios.max():.3f}")
    band = int(np.argmin(np.abs(tuning.at(WINDOW, table, mid) - 1000)))
    print(f"power_1ghz_band_mw = {np.interp(mid, WINDOW, power[band]):.3f}")


if __name__ == "__main__":
    main()
