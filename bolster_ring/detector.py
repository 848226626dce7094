import argparse
import pathlib
import re

import numpy as np

from bolster_ring import corner as corners
from bolster_ring import measure, pump, spice

DECK = spice.ROOT / "benches" / "pfd_cp.sp"
PERIOD = 20e-9
REF_DELAY = 10e-9
RELEASE = 15.2e-9
COLUMNS = ("v(ref)", "v(fb)", "v(up)", "v(dn)", "v(slip)", "i_ctrl", "i_up", "i_dn", "i_up_dump", "i_dn_dump")

# fb's source edge leads its pin crossing by about 0.19 ns at tt, and by 0.15 to 0.25 ns elsewhere
FB_LATENCY = 0.19e-9
SWEEP_SPAN = 0.4e-9
SWEEP_CYCLES = 7
PLATEAU = 40e-12
BUDGET_SPAN = 0.3e-9
BUDGET_CYCLES = 21
SLIP_COARSE = np.arange(0.2e-9, 1.25e-9, 0.2e-9)
SLIP_FINE = 40e-12

# the static budget keeps 200 ps steps between edges; reset_time and slip_window allow 1 ns there,
# which moves them by less than 0.5% and saves 15 to 40% of their run time
BUDGET_STEP = 200e-12
FAST_STEP = 1e-9


def sweep_deck(vctrl, code, phases, template=None, max_step=BUDGET_STEP):
    # one fb edge per reference cycle, each at its own phase against ref
    text = template if template is not None else DECK.read_text()
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or phases.size < 2:
        raise ValueError("phases: need at least two reference cycles")
    if not 0 < max_step <= 2e-9:
        raise ValueError(f"max_step: {max_step!r} s is outside 0 to 2 ns")
    text = spice.set_params(text, {"vctrl_v": f"{vctrl:.4f}", "code": int(code),
                                   "t_fb": f"{REF_DELAY + 2 * PERIOD:.4e}", "drift": "0",
                                   "cycles": phases.size, "max_step": f"{max_step:.4e}"}, DECK)
    points = ["0 {vdd}"]
    for index, phase in enumerate(phases):
        edge = REF_DELAY + (index + 1) * PERIOD + 0.1e-9 + phase - FB_LATENCY
        points.append(f"{edge - 30e-12:.5e} {{vdd}} {edge + 30e-12:.5e} 0 "
                      f"{edge + 2e-9:.5e} 0 {edge + 2.06e-9:.5e} {{vdd}}")
    source = "vfb fb_source 0 pwl(" + " ".join(points) + ")"
    text, count = re.subn(r"^vfb fb_source 0 .*$", source, text, flags=re.MULTILINE)
    if count != 1:
        raise ValueError(f"{DECK}: expected one 'vfb fb_source 0' line, found {count}")
    return text


def run_sweep(corner, phases, workdir, vctrl=None, code=31, name="pfd_cp", max_step=BUDGET_STEP):
    vctrl = corner.vdd / 2 if vctrl is None else vctrl
    workdir = pathlib.Path(workdir)
    spice.run(sweep_deck(vctrl, code, phases, max_step=max_step), workdir, corner.header, corner.netlist, name=name)
    table = spice.read_table(workdir / "pfd_cp.dat")
    missing = [column for column in COLUMNS if column not in table]
    if missing:
        raise spice.SimulationError(f"{workdir / 'pfd_cp.dat'}: no {', '.join(missing)}")
    return table


def _integral(t, y, start, stop):
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return np.trapezoid(values, times)


def cycle_charges(table, vdd, period=PERIOD, release=RELEASE):
    # charge of each reference cycle, from a quarter period before the ref edge to 3/4 after
    t = table["time"]
    ref = measure.crossings(t, table["v(ref)"], vdd / 2)
    fb = measure.crossings(t, table["v(fb)"], vdd / 2)
    ref = ref[(ref > release) & (ref + 0.75 * period <= t[-1])]
    if ref.size < 2:
        raise ValueError(f"cycle_charges: {ref.size} whole reference cycles after the release, need 2")
    ref_times, phase = measure.phase_errors(ref, fb, period)
    result = {"ref": ref_times, "phase": phase}
    for key, column in (("net", "i_ctrl"), ("up", "i_up"), ("dn", "i_dn")):
        result[key] = np.array([_integral(t, table[column], edge - period / 4, edge + 0.75 * period)
                                for edge in ref_times])
    return result


def output_widths(table, vdd, ref_times, column, period=PERIOD):
    # width of the detector pulse that starts nearest each reference edge, at vdd/2
    t = table["time"]
    rises = measure.crossings(t, table[column], vdd / 2)
    falls = measure.crossings(t, table[column], vdd / 2, rising=False)
    widths = []
    for edge in ref_times:
        if rises.size == 0:
            raise ValueError(f"output_widths: {column} never rises")
        start = rises[np.argmin(np.abs(rises - edge))]
        after = falls[falls > start]
        if abs(start - edge) > period / 4 or after.size == 0 or after[0] - start > period / 4:
            raise ValueError(f"output_widths: no whole {column} pulse at the reference edge {edge:.4g} s")
        widths.append(after[0] - start)
    return np.array(widths)


def idle_currents(table, release=RELEASE):
    # both halves steer to the dump node while the detector is held in reset
    t = table["time"]
    idle = (t > release / 2) & (t < release - 0.5e-9)
    if np.count_nonzero(idle) < 2:
        raise ValueError("idle_currents: no samples before the detector release")
    i_up = float(np.mean(table["i_up_dump"][idle]))
    i_dn = float(np.mean(table["i_dn_dump"][idle]))
    if not (i_up > 0 and i_dn > 0):
        raise ValueError(f"idle_currents: pump currents {i_up:g} A up and {i_dn:g} A dn, expected both positive")
    return i_up, i_dn


def _bracket(phase, values, name):
    phase = measure._series("phase", phase, 2)
    values = measure._series(name, values, 2)
    if phase.size != values.size:
        raise ValueError(f"{name}: {values.size} values against {phase.size} phases")
    order = np.argsort(phase)
    return phase[order], values[order]


def at_zero_phase(phase, values, name="values"):
    phase, values = _bracket(phase, values, name)
    if not phase[0] <= 0 <= phase[-1]:
        raise ValueError(f"{name}: phases {phase[0]:.3g} to {phase[-1]:.3g} s do not include zero")
    return float(np.interp(0.0, phase, values))


def balance_phase(phase, net):
    # the phase error at which the net charge of a cycle changes sign, where the loop settles
    phase, net = _bracket(phase, net, "net")
    if np.any(np.diff(net) <= 0):
        raise ValueError("balance_phase: net charge does not rise with phase error")
    if not net[0] < 0 < net[-1]:
        raise ValueError(f"balance_phase: net charge {net[0]:.3g} to {net[-1]:.3g} C does not change sign")
    return float(np.interp(0.0, net, phase))


def plateau(phase, values, side, margin=PLATEAU, name="values"):
    # the later half is on for the reset time alone; fit its charge on that side and read it at zero
    phase, values = _bracket(phase, values, name)
    used = side * phase > margin
    if np.count_nonzero(used) < 2:
        raise ValueError(f"{name}: {np.count_nonzero(used)} cycles beyond {side * margin:+.3g} s, need 2")
    return float(np.polyfit(phase[used], values[used], 1)[1])


def on_times(charges, currents):
    # up is the later half when fb leads (negative phase error), dn when fb lags
    q_up = plateau(charges["phase"], charges["up"], -1, name="up")
    q_dn = plateau(charges["phase"], charges["dn"], 1, name="dn")
    i_up, i_dn = currents
    return q_up / i_up, q_dn / i_dn


def sweep_phases(span=SWEEP_SPAN, cycles=SWEEP_CYCLES):
    return np.linspace(-span / 2, span / 2, cycles)


def static_balance(corner, workdir, vctrl=None, code=31):
    table = run_sweep(corner, sweep_phases(), workdir, vctrl, code, max_step=FAST_STEP)
    charges = cycle_charges(table, corner.vdd)
    currents = idle_currents(table)
    t_up, t_dn = on_times(charges, currents)
    return {"balance_phase": balance_phase(charges["phase"], charges["net"]),
            "t_up": t_up, "t_dn": t_dn, "i_up": currents[0], "i_dn": currents[1], "charges": charges}


def local_slope(phase, net, at):
    # charge gained per second of phase error between the two cycles around the given phase
    phase, net = _bracket(phase, net, "net")
    index = np.searchsorted(phase, at)
    if not 0 < index < phase.size:
        raise ValueError(f"local_slope: {at:.3g} s lies outside the sweep")
    return float((net[index] - net[index - 1]) / (phase[index] - phase[index - 1]))


def budget(charges, up_widths, dn_widths, currents, leak=0.0, period=PERIOD):
    # charge of each cause at zero phase error; each turns into phase through the local slope
    phase = charges["phase"]
    i_up, i_dn = currents
    t_up = at_zero_phase(phase, charges["up"], "up") / i_up
    t_dn = at_zero_phase(phase, charges["dn"], "dn") / i_dn
    w_up = at_zero_phase(phase, up_widths, "up_widths")
    w_dn = at_zero_phase(phase, dn_widths, "dn_widths")
    mean = 0.5 * (i_up + i_dn)
    parts = {
        "current_mismatch": (i_up - i_dn) * 0.5 * (t_up + t_dn),
        "detector_widths": mean * (w_up - w_dn),
        "steering": mean * ((t_up - w_up) - (t_dn - w_dn)),
        "injection": at_zero_phase(phase, charges["net"] - (charges["up"] - charges["dn"]), "injection"),
        "leakage": leak * period,
    }
    balance = balance_phase(phase, charges["net"])
    slope = local_slope(phase, charges["net"], balance)
    result = {f"{name}_c": value for name, value in parts.items()}
    result.update({f"{name}_s": -value / slope for name, value in parts.items()})
    result.update({"total_s": -sum(parts.values()) / slope, "balance_s": balance,
                   "slope_a": slope, "t_up_s": t_up, "t_dn_s": t_dn, "w_up_s": w_up, "w_dn_s": w_dn})
    return result


def on_time_skew(result):
    # Steering and detector-width charge over the local slope S. A loop model whose slope is the pump current
    # then settles where these two terms put the bench, although S is not the pump current at every corner.
    return (result["detector_widths_c"] + result["steering_c"]) / result["slope_a"]


def static_budget(corner, workdir, vctrl, code):
    workdir = pathlib.Path(workdir)
    phases = np.linspace(-BUDGET_SPAN / 2, BUDGET_SPAN / 2, BUDGET_CYCLES)
    table = run_sweep(corner, phases, workdir / "sweep", vctrl, code)
    charges = cycle_charges(table, corner.vdd)
    widths = [output_widths(table, corner.vdd, charges["ref"], column) for column in ("v(up)", "v(dn)")]
    leak = pump.leakage(corner, vctrl, workdir / "leakage", pump_enabled=True)
    return budget(charges, *widths, idle_currents(table), leak)


def reset_time(corner, workdir, vctrl=None, code=31):
    result = static_balance(corner, workdir, vctrl, code)
    return 0.5 * (result["t_up"] + result["t_dn"])


def slip_samples(table, vdd, period=PERIOD, release=RELEASE, delay=5e-9):
    # slip is read 5 ns after each reference edge, long after the sampler has fired
    t = table["time"]
    ref = measure.crossings(t, table["v(ref)"], vdd / 2)
    fb = measure.crossings(t, table["v(fb)"], vdd / 2)
    ref = ref[(ref > release) & (ref + delay <= t[-1])]
    ref_times, phase = measure.phase_errors(ref, fb, period)
    level = np.interp(ref_times + delay, t, table["v(slip)"])
    if np.any((level > 0.2 * vdd) & (level < 0.8 * vdd)):
        raise ValueError("slip_samples: slip is neither low nor high 5 ns after a reference edge")
    return phase, level > vdd / 2


def slip_edges(phase, slipped):
    # the largest quiet phase and the smallest slipping phase on each side of zero
    phase, slipped = _bracket(phase, np.asarray(slipped, dtype=float), "slipped")
    slipped = slipped > 0.5
    edges = []
    for side in (-1, 1):
        mask = side * phase > 0
        magnitude = side * phase[mask]
        flags = slipped[mask]
        order = np.argsort(magnitude)
        magnitude, flags = magnitude[order], flags[order]
        if flags.size == 0 or not flags[-1]:
            raise ValueError(f"slip_edges: no slip at any phase error of sign {side:+d}")
        if flags[0]:
            raise ValueError(f"slip_edges: slip already at the smallest phase error of sign {side:+d}")
        first = np.flatnonzero(flags)[0]
        if not np.all(flags[first:]):
            raise ValueError(f"slip_edges: slip is not monotonic in the phase error of sign {side:+d}")
        edges.append((magnitude[first - 1], magnitude[first]))
    return edges


def slip_window(corner, workdir):
    # coarse steps on both sides, then fine steps inside each bracket
    workdir = pathlib.Path(workdir)
    coarse = np.concatenate((-SLIP_COARSE[::-1], SLIP_COARSE))
    table = run_sweep(corner, coarse, workdir / "coarse", max_step=FAST_STEP)
    phase, slipped = slip_samples(table, corner.vdd)
    if phase.size != coarse.size:
        raise ValueError(f"slip_window: {phase.size} cycles measured of {coarse.size} placed")
    brackets = slip_edges(phase, slipped)

    # fb's own latency at this corner moves every placed edge alike
    latency = float(np.median(phase - coarse))
    fine = [side * np.arange(low + SLIP_FINE, high - SLIP_FINE / 2, SLIP_FINE)
            for side, (low, high) in zip((-1, 1), brackets)]
    table = run_sweep(corner, np.concatenate(fine) - latency, workdir / "fine", max_step=FAST_STEP)
    phase, slipped = slip_samples(table, corner.vdd)

    # the coarse brackets close the fine sweep at both ends
    ends = [side * value for side, bracket in zip((-1, 1), brackets) for value in bracket]
    phase = np.concatenate((phase, ends))
    slipped = np.concatenate((slipped, [False, True, False, True]))
    (low_neg, high_neg), (low_pos, high_pos) = slip_edges(phase, slipped)
    return -0.5 * (low_neg + high_neg), 0.5 * (low_pos + high_pos)


def main():
    parser = argparse.ArgumentParser(description="static phase budget of pll_pfd and pll_cp at one lock point")
    parser.add_argument("--corner", required=True, choices=sorted(corners.CORNERS))
    parser.add_argument("--vctrl", type=float, required=True, help="lock point in volts at the corner's supply")
    parser.add_argument("--code", type=int, required=True)
    parser.add_argument("--dir", required=True)
    args = parser.parse_args()
    corner = corners.local(args.corner, args.dir)
    result = static_budget(corner, args.dir, args.vctrl, args.code)
    for name, value in result.items():
        scale, unit = {"c": (1e15, "fc"), "s": (1e12, "ps"), "a": (1e6, "ua")}[name[-1]]
        print(f"{name[:-2]}_{unit} = {value * scale:.2f}")


if __name__ == "__main__":
    main()
