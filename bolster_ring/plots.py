import argparse
import csv
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np



def tuning_curves(table_path, out_path, vdd, run):
    with open(table_path) as handle:
        rows = list(csv.reader(handle))
    header, data = rows[0], np.array(rows[1:], dtype=float)
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for column, name in enumerate(header[1:], start=1):
        axis.plot(data[:, 0], data[:, column], marker=".", label=name.replace("_mhz", ""))
    axis.axvspan(0.6 * vdd / 1.8, 1.2 * vdd / 1.8, color="0.92", zorder=0)
    axis.axhline(600, color="0.5", lw=0.8, ls="--")
    axis.axhline(1000, color="0.5", lw=0.8, ls="--")
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("clk_out (MHz)")
    axis.set_title(f"Tuning curves, schematic, {run}")
    axis.legend(fontsize=7, ncol=2)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out_path)
    plt.close(figure)


def lock_transient(csv_path, out_path, run):
    # one row a reference edge: time_s, phase_error_s, vctrl_v
    data = np.loadtxt(csv_path, delimiter=",", skiprows=1, ndmin=2)
    if data.shape[1] != 3 or data.shape[0] < 2:
        raise ValueError(f"{csv_path}: expected rows of time, phase error and vctrl")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    top.plot(1e6 * data[:, 0], 1e12 * data[:, 1], marker=".", lw=0.8)
    top.set_ylabel("fb - ref (ps)")
    top.set_title(f"Lock transient, {run}", fontsize=9)
    top.grid(alpha=0.3)
    bottom.plot(1e6 * data[:, 0], data[:, 2], marker=".", lw=0.8)
    bottom.set_ylabel("vctrl at each reference edge (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out_path)
    plt.close(figure)


def phase_noise(budget, out_path, run):
    from bolster_ring.model import noise

    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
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


def main():
    parser = argparse.ArgumentParser(description="lock transient of the loop bench at tt from a signoff run")
    parser.add_argument("runs", help="folder holding the loop run at tt")
    parser.add_argument("out")
    args = parser.parse_args()
    runs, out = pathlib.Path(args.runs), pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    lock_transient(runs / "loop" / "tt" / "lock.csv", out / "lock_tt.png",
                   "settling run of the loop bench at tt,\nbehavioural ring and divider fitted to the extracted ring")


if __name__ == "__main__":
    main()
