import math
import re

import numpy as np

from bolster_ring import bench_loop, measure, spice
from bolster_ring.model import rtl_constants

RING_DECK = spice.ROOT / "benches" / "standby_ring_op.sp"
STANDBY_DECK = spice.ROOT / "benches" / "ring_standby.sp"
RESTART_DECK = spice.ROOT / "benches" / "ring_restart.sp"
FREF = 50e6
CLOCK_TO_OUT = bench_loop.CLOCK_TO_OUT
STANDBY = 100e-6
RING_START_CYCLES = rtl_constants.controller_constant("RingStartCycles")

# entry in the park order: the reference rises at 10 ns and every 20 ns after it, the detector and pump stop
# on the falling edge before the third rising edge and the ring, buffer and divider on that edge
REF_DELAY = 10e-9
ENTRY_EDGE = 2
ENTRY_SETTLE = 1e-6

# exit: the reference rises at 5 ns, the ring starts on that edge, the divider RING_START_CYCLES later and
# the detector and pump on the falling edge 1.5 cycles after that
EXIT_REF_DELAY = 5e-9
AFTER_RELEASE = 3e-9


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def standby_times(standby=STANDBY):
    # pump off, ring off, and the end of a standby run, EXIT_REF_DELAY before the first rising reference edge
    # that follows the standby, where the exit run starts
    t_ring_off = REF_DELAY + ENTRY_EDGE / FREF + CLOCK_TO_OUT
    t_pump_off = t_ring_off - 0.5 / FREF
    edge = math.ceil((t_ring_off + standby - REF_DELAY) * FREF - 1e-6)
    return t_pump_off, t_ring_off, REF_DELAY + edge / FREF - EXIT_REF_DELAY


def exit_times():
    t_ring_on = EXIT_REF_DELAY + CLOCK_TO_OUT
    t_div = t_ring_on + RING_START_CYCLES / FREF
    return t_ring_on, t_div, t_div + 1.5 / FREF


def ring_deck(range_, band, vlock):
    params = {"vlock": f"{vlock:.5f}"}
    params.update({f"b{index}": bit for index, bit in enumerate(bits(band, 3))})
    params.update({f"r{index}": bit for index, bit in enumerate(bits(range_, 2))})
    return spice.set_params(RING_DECK.read_text(), params, RING_DECK)


def settled_start(log, run):
    # After a failed gmin stepping ngspice falls back and takes whatever state the fallback ends on, which
    # at ff_cold had the bias and pump enables at mid-rail. Such a start is refused.
    failed = [line.strip() for line in log.splitlines() if re.search(r"stepping failed", line, re.IGNORECASE)]
    if failed:
        raise spice.SimulationError(f"{run}: the operating point fell back ({'; '.join(failed)})")
    if not re.search(r"dynamic gmin stepping completed", log, re.IGNORECASE):
        raise spice.SimulationError(f"{run}: the log shows no completed gmin stepping")
    return log


def ring_bias(log):
    # the gate lines and reference of the running ring, from the operating point's printout
    values = spice.measures(log)
    names = ("ring_ga", "ring_gx", "ring_vb")
    missing = [name for name in names if name not in values]
    if missing:
        raise spice.SimulationError(f"ring operating point: no {', '.join(missing)} in the log")
    return {name: values[name] for name in names}


def restart_decks(state, n, bias, standby=STANDBY):
    # state: range, band, code and lock_point as the trim leaves them
    codes = {**{f"b{index}": bit for index, bit in enumerate(bits(state["band"], 3))},
             **{f"r{index}": bit for index, bit in enumerate(bits(state["range"], 2))},
             **{f"n{index}": bit for index, bit in enumerate(bits(n, 5))},
             **{f"c{index}": bit for index, bit in enumerate(bits(state["code"], 6))}}
    t_pump_off, t_ring_off, t_end = standby_times(standby)
    asleep = spice.set_params(STANDBY_DECK.read_text(), {
        "vlock": f"{state['lock_point']:.5f}", **codes, "vga": f"{bias['ring_ga']:.6f}",
        "vgx": f"{bias['ring_gx']:.6f}", "vvb": f"{bias['ring_vb']:.6f}", "t_ring_off": f"{t_ring_off:.5e}",
        "t_pump_off": f"{t_pump_off:.5e}", "t_stop": f"{t_end:.6e}"}, STANDBY_DECK)
    t_ring_on, t_div, t_pfd = exit_times()
    t_stop = t_pfd + 0.5 / FREF + AFTER_RELEASE
    woken = spice.set_params(RESTART_DECK.read_text(), {**codes, "t_ring_on": f"{t_ring_on:.5e}",
                             "t_div": f"{t_div:.5e}", "t_pfd": f"{t_pfd:.5e}", "t_stop": f"{t_stop:.5e}"},
                             RESTART_DECK)
    return asleep, woken


def fb_offsets(t, ref, fb, release, level, period, n):
    # first and second fb edges after the divider's release against the reference edges one and two
    # periods after it
    if not math.isfinite(release):
        raise ValueError(f"fb_offsets: release time {release!r} is not finite")
    ref_edges = measure.crossings(t, ref, level)
    fb_edges = measure.crossings(t, fb, level)
    released = ref_edges[(ref_edges < release) & (ref_edges > release - 0.5 * period)]
    fb_edges = fb_edges[fb_edges > release]
    if released.size != 1 or fb_edges.size < 2:
        raise ValueError(f"fb_offsets: {released.size} reference edges within half a period before the "
                         f"release and {fb_edges.size} fb edges after it, need one and two")
    offsets = fb_edges[:2] - released[0] - period * np.arange(1, 3)
    if np.any(np.abs(offsets) > 0.5 * period):
        raise ValueError(f"fb_offsets: fb edges {offsets * 1e9} ns from the reference, more than half a "
                         f"period, so the divider did not count {n}")
    return float(offsets[0]), float(offsets[1])


def restart(corner, workdir, state, n, standby=STANDBY):
    # Standby and exit of pll_top's blocks without the detector, from the lock point with the controller's
    # timing. The entry step is vctrl 1 us after the ring-off edge. The restart error is fb's second edge
    # after the divider's release, which the detector compares first.
    workdir.mkdir(parents=True, exist_ok=True)
    for stale in ("ring_standby.ic", "ring_restart.dat"):
        (workdir / stale).unlink(missing_ok=True)
    bias = ring_bias(spice.run(ring_deck(state["range"], state["band"], state["lock_point"]), workdir,
                               corner.header, corner.netlist, name="ring_op"))
    asleep, woken = restart_decks(state, n, bias, standby)
    log = spice.run(asleep, workdir, corner.header, corner.netlist, name="ring_standby")
    values = spice.measures(settled_start(log, workdir / "ring_standby"))
    if "entry_step_mv" not in values:
        raise spice.SimulationError(f"{workdir}: the standby run gave no entry_step_mv")
    if not (workdir / "ring_standby.ic").is_file():
        raise spice.SimulationError(f"{workdir}: the standby run wrote no end state")
    settled_start(spice.run(woken, workdir, corner.header, corner.netlist, name="ring_restart"),
                  workdir / "ring_restart")
    table = spice.read_table(workdir / "ring_restart.dat")
    missing = [key for key in ("time", "v(ref)", "v(fb)") if key not in table]
    if missing:
        raise spice.SimulationError(f"{workdir / 'ring_restart.dat'}: no {', '.join(missing)}")
    _, t_div, _ = exit_times()
    try:
        first, second = fb_offsets(table["time"], table["v(ref)"], table["v(fb)"], t_div, corner.vdd / 2,
                                   1 / FREF, n)
    except ValueError as error:
        raise spice.SimulationError(f"{workdir}: {error}") from None
    return {"entry_step": 1e-3 * values["entry_step_mv"], "first_edge": first, "restart_error": second}
