import argparse
import csv
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from bolster_ring import corner as corners

SIGNOFF_CORNERS = ("tt", "ss_hot", "ff_cold")
LOCK_COLUMNS = ["time_s", "phase_error_s", "vctrl_v"]


def read_columns(path, required, least_rows=2):
    # a csv table with a header line, every value a finite number
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: missing")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0][:len(required)] != required:
        raise ValueError(f"{path}: header must begin with {','.join(required)}")
    if len(rows) < least_rows + 1:
        raise ValueError(f"{path}: needs at least {least_rows} rows of data")
    try:
        data = np.array(rows[1:], dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(rows[0]) or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: rows of unequal length or values that are not finite")
    return rows[0], data


def read_tuning(path):
    # vctrl in V and one row of frequencies in Hz for each band
    header, data = read_columns(path, ["vctrl_v"])
    bands = header[1:]
    if not bands or not all(name.startswith("band") and name.endswith("_mhz") for name in bands):
        raise ValueError(f"{path}: band columns must be named bandK_mhz")
    return data[:, 0], 1e6 * data[:, 1:].T, [name.removesuffix("_mhz") for name in bands]


def read_lock(path):
    # one row a reference edge: time in s, fb minus ref in s, vctrl in V
    _, data = read_columns(path, LOCK_COLUMNS)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: time must rise")
    return data[:, 0], data[:, 1], data[:, 2]


def chosen_range(path):
    # the range search keeps its last step
    _, data = read_columns(path, ["range", "count"], least_rows=1)
    return int(data[-1, 0])


def tuning_curves(tables, out_path, title):
    # tables: (panel label, vdd, tuning csv) for each corner
    figure, axes = plt.subplots(1, len(tables), figsize=(3.2 * len(tables) + 0.6, 3.6), dpi=90,
                                sharey=True, squeeze=False)
    for axis, (label, vdd, path) in zip(axes[0], tables):
        vctrl, freq, names = read_tuning(path)
        for name, row in zip(names, freq):
            axis.plot(vctrl, 1e-6 * row, marker=".", lw=1, label=name)
        axis.axvspan(0.6 * vdd / 1.8, 1.2 * vdd / 1.8, color="0.95", zorder=0)
        axis.axhline(600, color="0.5", lw=0.8, ls="--")
        axis.axhline(1000, color="0.5", lw=0.8, ls="--")
        axis.set_xlabel("vctrl (V)")
        axis.set_title(label, fontsize=9)
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("clk_out (MHz)")
    handles, labels = axes[0][0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower center", ncol=len(labels), fontsize=7, frameon=False)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    figure.savefig(out_path)
    plt.close(figure)


def lock_transient(tracks, out_path, title):
    # tracks: (label, lock csv) for each run
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.6), dpi=90, sharex=True)
    for label, path in tracks:
        time, error, vctrl = read_lock(path)
        top.plot(1e6 * time, 1e12 * error, marker=".", ms=3, lw=0.8, label=label)
        bottom.plot(1e6 * time, vctrl, marker=".", ms=3, lw=0.8, label=label)
    top.axhspan(-50, 50, color="0.92", zorder=0)
    top.set_ylabel("fb - ref (ps)")
    top.set_title(title, fontsize=9)
    top.legend(fontsize=7)
    top.grid(alpha=0.3)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out_path)
    plt.close(figure)


def phase_noise(budget, out_path, run):
    from bolster_ring.model import noise

    figure, axis = plt.subplots(figsize=(6, 4), dpi=90)
    total = sum(budget.output.values())
    for name, psd in budget.output.items():
        axis.semilogx(budget.f, noise.dbc(psd), lw=1, label=f"{name} {1e12 * budget.jitter[name]:.2f} ps")
    axis.semilogx(budget.f, noise.dbc(total), color="k", lw=1.5, label=f"total {1e12 * budget.total:.2f} ps")
    axis.axvspan(*budget.band, color="0.94", zorder=0)
    axis.set_xlim(budget.f[0], budget.f[-1])
    axis.set_ylim(max(-200, float(np.min(noise.dbc(total))) - 20), float(np.max(noise.dbc(total))) + 10)
    axis.set_xlabel("offset from the carrier (Hz)")
    axis.set_ylabel("L(f) at clk_out (dBc/Hz)")
    axis.set_title(f"Phase noise by source, model estimate\n{run}", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out_path)
    plt.close(figure)


def bench_folder(runs, bench, corner):
    return pathlib.Path(runs) / bench / corner


def signoff_tuning(runs, out_path, run):
    tables = []
    for name in SIGNOFF_CORNERS:
        folder = bench_folder(runs, "vco", name)
        vdd = corners.CORNERS[name][2]
        tables.append((f"{name}, range {chosen_range(folder / 'range_search.csv')}", vdd, folder / "tuning.csv"))
    tuning_curves(tables, out_path, f"Tuning curves of the chosen range, extracted ring, {run}")


def signoff_lock(runs, out_path, run, corner="tt"):
    folder = bench_folder(runs, "loop", corner)
    tracks = [("settling run", folder / "lock.csv"), ("transistor run", folder / "lock_transistor.csv")]
    lock_transient(tracks, out_path, f"Lock transient at {corner}, N = 20, loop bench, {run}")


def worst_corner(budgets):
    # the corner whose integrated jitter is largest
    return max(budgets, key=lambda name: budgets[name].total)


def signoff_noise(runs, out_dir, run):
    from bolster_ring import bench_model, blocks
    from bolster_ring.model import noise

    f_out = bench_model.JITTER_N * blocks.FREF
    budgets = {name: noise.read_spectrum(bench_folder(runs, "model", name) / "noise.csv", f_out)
               for name in SIGNOFF_CORNERS}
    corner = worst_corner(budgets)
    phase_noise(budgets[corner], pathlib.Path(out_dir) / f"phase_noise_{corner}.png",
                f"model bench at {corner}, the worst corner, N = {bench_model.JITTER_N}, extracted ring\n{run}")
    return corner


def main(argv=None):
    parser = argparse.ArgumentParser(description="tuning, lock and phase-noise plots from a signoff run")
    parser.add_argument("runs", help="spec folder of the run, for example build/signoff/pll/spec")
    parser.add_argument("out", help="folder for the PNG files")
    parser.add_argument("--run", default="last sign-off run", help="the run named in each title")
    parser.add_argument("--only", choices=("tuning", "lock", "noise"), action="append",
                        help="draw only these plots")
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    drawings = {
        "tuning": lambda: signoff_tuning(args.runs, out / "tuning.png", args.run),
        "lock": lambda: signoff_lock(args.runs, out / "lock_tt.png", args.run),
        "noise": lambda: signoff_noise(args.runs, out, args.run),
    }

    # try every plot before failing
    failed = []
    for name in args.only or list(drawings):
        try:
            drawings[name]()
        except (OSError, ValueError) as error:
            failed.append(f"{name}: {error}")
    if failed:
        raise SystemExit("plots: " + "; ".join(failed))


if __name__ == "__main__":
    main()
