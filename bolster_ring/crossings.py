import argparse
import concurrent.futures
import pathlib

from bolster_ring import corner as corners
from bolster_ring import spice

CROSSINGS = ("ss_cold", "ff_hot_low_supply", "ss_hot_low_passives", "ff_cold_high_passives")

# each block's shortest bench, the figures read from it and the bounds they must keep
CHECKS = {
    "pll_bias": ("bias.sp", {"i_unit_ua": (3.0, 5.0), "ramp_error_pct": (-2, 2), "en_error_pct": (-2, 2)}),
    "pll_cp": ("cp.sp", {"i_up_ua": (100, 150), "i_dn_ua": (100, 150), "mismatch_pct": (-2, 2),
                         "up_margin_mv": (0, None), "dn_margin_mv": (0, None)}),
    "pll_cp, charge": ("pump_charge.sp", {"share": (0.95, None)}),
    "pll_pfd": ("pfd.sp", {"net_ns": (1.9, 2.1), "reset_ps": (50, None), "slip_v": (1.3, None),
                           "hold_up_v": (None, 0.2), "hold_dn_v": (None, 0.2)}),
    "pll_div": ("div.sp", {"ratio": (19.99, 20.01), "ratio_last": (19.99, 20.01), "first_edge_count": (20, 20)}),
    "pll_lf, preset": ("preset.sp", {"mid_c2_error_mv": (-5, 5), "lo_c2_error_mv": (-5, 5),
                                     "hi_c2_error_mv": (-5, 5)}),
    "pll_vco, drawn": ("ring.sp", {"fmax_mhz": (1000, None)}),
}


def judge(values, bounds):
    misses = []
    for name, (low, high) in bounds.items():
        if name not in values:
            misses.append(f"{name} missing")
        elif (low is not None and values[name] < low) or (high is not None and values[name] > high):
            misses.append(f"{name} = {values[name]:.4g}")
    return misses


def run_block(name, corner):
    deck, bounds = CHECKS[name]
    folder = corner.directory.parent / deck.removesuffix(".sp")
    try:
        log = spice.run(spice.local_deck((spice.ROOT / "benches" / deck).read_text()), folder, corner.header,
                        corner.netlist)
    except spice.SimulationError as error:
        return name, corner.name, {}, [f"simulation failed: {error}"]
    values = spice.measures(log)
    return name, corner.name, {key: values.get(key) for key in bounds}, judge(values, bounds)


def table(results):
    lines = ["| block | crossing | figures | result |", "|---|---|---|---|"]
    for name, crossing, values, misses in results:
        shown = ", ".join(f"{key} {value:.4g}" for key, value in values.items() if value is not None)
        lines.append(f"| {name} | {crossing} | {shown} | {'; '.join(misses) or 'held'} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="each block's shortest bench at the crossed corners")
    parser.add_argument("--dir", required=True)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--corners", nargs="+", default=CROSSINGS, choices=sorted(corners.CORNERS))
    parser.add_argument("--extracted", default=spice.EXTRACTED_RING, help="the drawn ring's extracted netlist")
    args = parser.parse_args()
    directory = pathlib.Path(args.dir).resolve()
    try:
        made = {name: corners.local(name, directory / name / "corner", args.extracted) for name in args.corners}
    except spice.SimulationError as error:
        raise SystemExit(str(error))
    jobs = [(name, made[crossing]) for crossing in args.corners for name in CHECKS]
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: run_block(*job), jobs))
    print(table(results))
    if any(misses for *_, misses in results):
        raise SystemExit("some blocks missed at a crossing")


if __name__ == "__main__":
    main()
