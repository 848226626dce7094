import functools

import numpy as np

from bolster_ring import corner as corners
from bolster_ring import measure, oscillator, spice
from bolster_ring.model import trim

DECK = spice.ROOT / "benches" / "loop.sp"
TOP = spice.ROOT / "circuits" / "pll_top.spice"
N_DIV = 20
FREF = 50e6
REF_DELAY = 10e-9
PHASE_ERROR = 2e-9
FINE_CYCLES = 20
SETTLE_CYCLES = 50
BAND = 50e-12


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def loop_deck(params, template=None):
    text = template if template is not None else DECK.read_text()
    return spice.set_params(text, params, DECK)


def preset_trim(corner, n, workdir):
    # the controller's band search and pump trim on the ring's own frequencies
    lo, mid, hi = corner.presets()

    @functools.cache
    def frequency(band, vctrl):
        return 1e6 * oscillator.measure_point(corner, band, vctrl, workdir)["f_mhz"]

    band, steps = trim.band_search(lambda b: frequency(b, mid), n)
    result = trim.calibrate(lambda b: frequency(b, lo), lambda b: frequency(b, hi), band, n)
    result["search"] = steps
    return result


def loop_params(corner, n, trimmed):
    t_div = REF_DELAY + 100e-12 + 2 * (1 / FREF) + PHASE_ERROR
    t_fine = (SETTLE_CYCLES + 3) / FREF
    params = {"n_div": n}
    params.update({f"b{index}": bit for index, bit in enumerate(bits(trimmed["band"], 3))})
    params.update({f"c{index}": bit for index, bit in enumerate(bits(trimmed["code"], 6))})
    params.update({f"n{index}": bit for index, bit in enumerate(bits(n, 5))})
    params["vlock"] = f"{trimmed['lock_point'] * corner.vdd / 1.8:.4f}"
    params["t_div"] = f"{t_div:.4e}"
    params["t_pfd"] = f"{t_div - PHASE_ERROR + 0.5 / FREF:.4e}"
    params["t_fine"] = f"{t_fine:.4e}"
    params["t_stop"] = f"{t_fine + (FINE_CYCLES + 1) / FREF + 1e-9:.4e}"
    return params, float(params["t_pfd"]), t_fine


def loop_figures(table, vdd, n, t_close, t_fine):
    t = table["time"]
    half = vdd / 2
    ref = measure.crossings(t, table["v(ref)"], half)
    fb = measure.crossings(t, table["v(fb)"], half)
    out = measure.crossings(t, table["v(clk_out)"], half)
    ref_times, errors = measure.phase_errors(ref, fb, 1 / FREF)
    settled = measure.static_phase(errors)

    fine = ref_times >= t_fine
    if np.count_nonzero(fine) < FINE_CYCLES:
        raise ValueError(f"only {np.count_nonzero(fine)} reference edges in the fine run")
    fine_ref = ref_times[fine]
    fine_out = out[(out >= fine_ref[0]) & (out < fine_ref[-1])]
    window = (t >= fine_ref[0]) & (t <= fine_ref[-1])
    current = table["i(vsense)"][window]
    energy = np.trapezoid(current, t[window]) * vdd
    return {
        "lock_us": 1e6 * (measure.lock_time(ref_times, errors, BAND) - t_close),
        "held_cycles": measure.held_cycles(fine_ref, errors[fine], fine_out, n, settled, BAND),
        "spur_dbc": measure.spur_dbc(fine_out, n),
        "power_mw": 1e3 * energy / (fine_ref[-1] - fine_ref[0]),
        "static_phase_ps": 1e12 * settled,
        "first_error_ns": 1e9 * errors[0],
    }


def main():
    corner = corners.from_environment()
    trimmed = preset_trim(corner, N_DIV, corner.directory / "oscillator")
    for band, count in trimmed["search"]:
        print(f"search band {band}: {count} of {trim.SEARCH_CYCLES}")
    if trimmed["cal_error"] or trimmed["band_error"]:
        raise SystemExit(f"calibration failed: {trimmed}")
    print(f"band = {trimmed['band']}")
    print(f"code = {trimmed['code']}")
    print(f"trim_d = {trimmed['d']}")
    print(f"lock_point_v = {trimmed['lock_point']:.4f}")

    params, t_close, t_fine = loop_params(corner, N_DIV, trimmed)
    spice.run(loop_deck(params), corner.directory / "loop", corner.header, corner.netlist,
              includes=[TOP])
    table = spice.read_table(corner.directory / "loop" / "loop.dat")
    for name, value in loop_figures(table, corner.vdd, N_DIV, t_close, t_fine).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
