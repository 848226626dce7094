import pathlib
import re

import numpy as np

from bolster_ring import measure, spice

DECK = spice.ROOT / "benches" / "pfd_cp.sp"
PERIOD = 20e-9
REF_DELAY = 10e-9
RELEASE = 15.2e-9
COLUMNS = ("v(ref)", "v(fb)", "v(up)", "v(dn)", "v(slip)", "i_ctrl", "i_up", "i_dn", "i_up_dump", "i_dn_dump")

# fb's source edge leads its pin crossing by the output stage copy, about 0.15 ns at tt
FB_LATENCY = 0.15e-9
SWEEP_SPAN = 0.6e-9
SWEEP_CYCLES = 20
SLIP_COARSE = np.arange(0.15e-9, 1.25e-9, 0.15e-9)
SLIP_FINE = 15e-12


def sweep_deck(vctrl, code, phases, template=None):
    # one fb edge per reference cycle, each at its own phase against ref
    text = template if template is not None else DECK.read_text()
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or phases.size < 2:
        raise ValueError("phases: need at least two reference cycles")
    text = spice.set_params(text, {"vctrl_v": f"{vctrl:.4f}", "code": int(code),
                                   "t_fb": f"{REF_DELAY + 2 * PERIOD:.4e}", "drift": "0",
                                   "cycles": phases.size}, DECK)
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


def run_sweep(corner, phases, workdir, vctrl=None, code=31, name="pfd_cp"):
    vctrl = corner.vdd / 2 if vctrl is None else vctrl
    workdir = pathlib.Path(workdir)
    spice.run(sweep_deck(vctrl, code, phases), workdir, corner.header, corner.netlist, name=name)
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
    result = {"phase": phase}
    for key, column in (("net", "i_ctrl"), ("up", "i_up"), ("dn", "i_dn")):
        result[key] = np.array([_integral(t, table[column], edge - period / 4, edge + 0.75 * period)
                                for edge in ref_times])
    return result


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


def on_times(charges, currents):
    # each half's charge at zero phase error over its own current
    q_up = at_zero_phase(charges["phase"], charges["up"], "up")
    q_dn = at_zero_phase(charges["phase"], charges["dn"], "dn")
    i_up, i_dn = currents
    return q_up / i_up, q_dn / i_dn


def sweep_phases(span=SWEEP_SPAN, cycles=SWEEP_CYCLES):
    return np.linspace(-span / 2, span / 2, cycles)


def static_balance(corner, workdir, vctrl=None, code=31):
    table = run_sweep(corner, sweep_phases(), workdir, vctrl, code)
    charges = cycle_charges(table, corner.vdd)
    currents = idle_currents(table)
    t_up, t_dn = on_times(charges, currents)
    return {"balance_phase": balance_phase(charges["phase"], charges["net"]),
            "t_up": t_up, "t_dn": t_dn, "i_up": currents[0], "i_dn": currents[1],
            "net_at_zero": at_zero_phase(charges["phase"], charges["net"], "net"),
            "charges": charges}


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
    # coarse steps on both sides, then fine steps across each bracket
    workdir = pathlib.Path(workdir)
    coarse = np.concatenate((-SLIP_COARSE[::-1], SLIP_COARSE))
    table = run_sweep(corner, coarse, workdir / "coarse")
    brackets = slip_edges(*slip_samples(table, corner.vdd))
    fine = []
    for side, (low, high) in zip((-1, 1), brackets):
        fine.append(side * np.arange(low, high + SLIP_FINE / 2, SLIP_FINE))
    table = run_sweep(corner, np.concatenate(fine), workdir / "fine")
    (low_neg, high_neg), (low_pos, high_pos) = slip_edges(*slip_samples(table, corner.vdd))
    return -0.5 * (low_neg + high_neg), 0.5 * (low_pos + high_pos)
