import argparse
import concurrent.futures
import dataclasses
import math
import pathlib
import re
import resource

import numpy as np

from bolster_ring import measure, spice
from bolster_ring.model import noise

ISF_DECK = spice.ROOT / "benches" / "ring_isf.sp"
RING_DECK = spice.ROOT / "benches" / "ring_noise.sp"
PUMP_DECK = spice.ROOT / "benches" / "pump_noise.sp"
DIVIDER_DECK = spice.ROOT / "benches" / "div_edge.sp"

RING_CELL = "pll_vco"
RING_INSTANCE = "xvco"
RING_NODES = ("ring", "n2", "n3")
SUPPLY_NETS = ("vdd", "vdd_ring", "0")

FREE_RUN_STOP = 15e-9
TIME_STEP = 5e-12
KICKS_PER_NODE = 30
KICK_SPACING = 3
KICK_CHARGE = 2e-15
KICK_WIDTH = 10e-12
KICK_EDGE = 5e-12
KICK_SETTLE = 1.2
DRIFT_DEGREE = 5
FREEZE_POINTS = 30
NOISE_SWEEP = "dec 3 1e3 1e9"
F_WHITE = 10e6
FREF = 50e6


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def with_tail(deck, lines):
    # put the run's own cards in front of the deck's closing .end
    head, found, _ = deck.rpartition("\n.end")
    if not found:
        raise ValueError("deck has no closing .end")
    return head + "\n" + "\n".join(lines) + "\n.end\n"


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def ring_params(range_, band, vctrl):
    params = {"vctrl_v": f"{vctrl:.4f}"}
    params.update({f"b{index}": bit for index, bit in enumerate(bits(band, 3))})
    params.update({f"r{index}": bit for index, bit in enumerate(bits(range_, 2))})
    return params


# netlist of the ring

@dataclasses.dataclass(frozen=True)
class Device:
    path: str
    model: str
    nets: tuple

    def channel(self):
        # the nets that current flows between, gates and bulks excluded
        if "fet" in self.model:
            return self.nets[0], self.nets[2]
        return self.nets[0], self.nets[1]

    def gate(self):
        return self.nets[1] if "fet" in self.model else None


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s[$;].*$", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    cells, name = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1].lower()
            cells[name] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            name = None
        elif name is not None:
            cells[name][1].append(words)
    return cells


def flatten(cells, cell, nets, prefix):
    ports, body = cells[cell]
    if len(ports) != len(nets):
        raise ValueError(f"{prefix}: {cell} has {len(ports)} ports, the instance gives {len(nets)}")
    mapping = dict(zip(ports, nets))

    def net(name):
        name = name.lower()
        if name in ("0", "gnd"):
            return "0"
        return mapping.get(name, f"{prefix}.{name}")

    devices = []
    for words in body:
        name = words[0].lower()
        nodes = [word for word in words[1:] if "=" not in word]
        if name.startswith("x"):
            model, terminals = nodes[-1].lower(), nodes[:-1]
            if model in cells:
                devices += flatten(cells, model, [net(t) for t in terminals], f"{prefix}.{name}")
            else:
                devices.append(Device(f"{prefix}.{name}", model, tuple(net(t) for t in terminals)))
        elif name[0] in "cr":
            devices.append(Device(f"{prefix}.{name}", name[0], (net(nodes[0]), net(nodes[1]))))
    return devices


def instance_nets(deck, instance, cell):
    for line in logical_lines(deck):
        words = line.split()
        if words[0].lower() == instance and words[-1].lower() == cell:
            return [word.lower() for word in words[1:-1]]
    raise ValueError(f"deck has no instance {instance} of {cell}")


@dataclasses.dataclass(frozen=True)
class RingStructure:
    nodes: tuple        # bench names of the ring nodes, in ring order
    owner: dict         # device path -> index of the ring node it drives
    gate_nets: tuple    # gates of ring devices that are not ring nodes or fixed levels


def ring_structure(netlist_text, deck_text):
    cells = subcircuits(netlist_text)
    if RING_CELL not in cells:
        raise ValueError(f"netlist has no subcircuit {RING_CELL}")
    ports = cells[RING_CELL][0]
    nets = instance_nets(deck_text, RING_INSTANCE, RING_CELL)
    # Plain capacitors carry no current and no noise, and an extracted ring couples its nodes through
    # wiring capacitance, so they are left out of the search.
    devices = [device for device in flatten(cells, RING_CELL, nets, RING_INSTANCE) if device.model != "c"]
    mapping = dict(zip(ports, nets))
    nodes = tuple(mapping.get(node, f"{RING_INSTANCE}.{node}") for node in RING_NODES)
    known = {net for device in devices for net in device.nets}
    missing = [node for node in nodes if node not in known]
    if missing:
        raise ValueError(f"ring nodes {missing} not found in {RING_CELL}")

    # ports other than the ring output are held by the bench, so they stop the search
    stops = set(SUPPLY_NETS) | {net for port, net in mapping.items() if net not in nodes}
    owner = {}
    for index, start in enumerate(nodes):
        frontier, seen = [start], {start}
        while frontier:
            net = frontier.pop()
            for device in devices:
                ends = device.channel()
                if net not in ends:
                    continue
                if owner.setdefault(device.path, index) != index:
                    raise ValueError(f"{device.path} connects two ring nodes")
                for other in ends:
                    if other in nodes and other != start:
                        raise ValueError(f"{device.path} connects ring nodes {start} and {other}")
                    if other not in seen and other not in stops:
                        seen.add(other)
                        frontier.append(other)

    gates = {device.gate() for device in devices if device.path in owner and device.gate()}
    gate_nets = tuple(sorted(gates - set(nodes) - stops))
    return RingStructure(nodes, owner, gate_nets)


# free-running ring

@dataclasses.dataclass(frozen=True)
class FreeRun:
    period: float
    power: float
    time: np.ndarray
    voltages: dict      # bench net -> waveform over the last whole cycle
    edge: float         # rising crossing of the first ring node that starts that cycle

    @property
    def frequency(self):
        return 1 / self.period

    def freeze(self, phases, nodes):
        times = self.edge + np.asarray(phases) * self.period
        return np.array([np.interp(times, self.time, self.voltages[node]) for node in nodes]).T


def free_run(corner, workdir, structure, range_, band, vctrl, t_stop=FREE_RUN_STOP, name="free"):
    probes = list(structure.nodes) + list(structure.gate_nets)
    deck = spice.set_params(ISF_DECK.read_text(), ring_params(range_, band, vctrl) | {
        "t_stop": f"{t_stop:.4e}", "t_step": f"{TIME_STEP:.3e}"}, ISF_DECK)
    vectors = " ".join(f"v({net})" for net in probes) + " i(vdd_ring)"
    deck = with_tail(deck, [".control", f"save {vectors}", "run", "set wr_singlescale", "set wr_vecnames",
                            f"wrdata free.dat {vectors}", "quit", ".endc"])
    workdir = pathlib.Path(workdir) / name
    spice.run(deck, workdir, corner.header, corner.netlist)
    table = spice.read_table(workdir / "free.dat")
    time = table["time"]
    edges = measure.crossings(time, table[f"v({structure.nodes[0]})"], corner.vdd / 2)
    if edges.size < 7:
        raise spice.SimulationError(f"{workdir}: {edges.size} ring edges in {t_stop:g} s, the ring is not running")

    period = float(np.mean(np.diff(edges[-5:])))
    cycle = (time >= edges[-6]) & (time <= edges[-1])
    power = -float(np.trapezoid(table["i(vdd_ring)"][cycle], time[cycle])) * corner.vdd / (edges[-1] - edges[-6])
    last = (time >= edges[-3] - period) & (time <= edges[-2] + period)
    voltages = {net: table[f"v({net})"][last] for net in probes}
    return FreeRun(period, power, time[last], voltages, float(edges[-3]))


# impulse sensitivity from charge kicks

def kick_schedule(start, period, nodes, kicks_per_node=KICKS_PER_NODE, spacing=KICK_SPACING):
    # One kick every few periods, stepping one node and 1/(3K) of a cycle each time. The sign
    # alternates from one kick of a node to the next, so the response's even-order part cancels.
    count = len(nodes) * kicks_per_node
    step = (spacing + 1 / count) * period
    return [(start + index * step, index % len(nodes), 1 if (index // len(nodes)) % 2 == 0 else -1)
            for index in range(count)]


def kick_sources(schedule, nodes, charge=KICK_CHARGE, width=KICK_WIDTH, edge=KICK_EDGE):
    amplitude = charge / (width + edge)
    points = {index: ["0 0"] for index in range(len(nodes))}
    for time, index, sign in schedule:
        corners = (time - width / 2 - edge, time - width / 2, time + width / 2, time + width / 2 + edge)
        points[index] += [f"{corners[0]:.6e} 0", f"{corners[1]:.6e} {sign * amplitude:.6e}",
                          f"{corners[2]:.6e} {sign * amplitude:.6e}", f"{corners[3]:.6e} 0"]
    return [f"ikick{index} 0 {node} pwl({' '.join(points[index])})" for index, node in enumerate(nodes)]


def kick_shifts(edges, kick_times, period, settle=KICK_SETTLE, degree=DRIFT_DEGREE):
    # edges fitted as a slow drift plus one step for every kick, leaving out edges just after a kick
    edges = np.asarray(edges, dtype=float)
    kick_times = np.asarray(kick_times, dtype=float)
    if edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise ValueError("kick fit: edges must be rising and at least two")
    if kick_times.size == 0 or np.any(np.diff(kick_times) <= 0):
        raise ValueError("kick fit: kick times must be rising")
    if kick_times[0] <= edges[0] or kick_times[-1] >= edges[-1]:
        raise ValueError("kick fit: every kick needs edges before and after it")

    keep = np.ones(edges.size, dtype=bool)
    for time in kick_times:
        keep &= ~((edges > time) & (edges <= time + settle * period))
    for before, after in zip(kick_times[:-1], kick_times[1:]):
        if not np.any(keep & (edges > before) & (edges < after)):
            raise ValueError(f"kick fit: no settled edge between the kicks at {before:.4g} and {after:.4g} s")

    # fitted against a plain period so that the solve works on picoseconds, not the whole run time
    index = np.arange(edges.size)
    offset = edges - edges[0] - index * period
    x = (index - index.mean()) / edges.size
    columns = [x**power for power in range(degree + 1)]
    columns += [(edges > time).astype(float) for time in kick_times]
    matrix = np.column_stack(columns)[keep]
    solution, _, rank, _ = np.linalg.lstsq(matrix, offset[keep], rcond=None)
    if rank < matrix.shape[1]:
        raise ValueError("kick fit: kicks and drift cannot be told apart")
    residual = float(np.std(offset[keep] - matrix @ solution))

    phases = np.empty(kick_times.size)
    for number, time in enumerate(kick_times):
        phases[number] = ((time - edges[edges < time][-1]) / period) % 1.0
    return solution[degree + 1:], phases, residual


@dataclasses.dataclass(frozen=True)
class Isf:
    phases: tuple       # per ring node, kick phases after the first node's rising edge
    sensitivity: tuple  # per ring node, phase advance per charge injected, rad/C
    residual: float     # rms misfit of the edge fit, s

    def at(self, node, phases):
        order = np.argsort(self.phases[node])
        return np.interp(phases, self.phases[node][order], self.sensitivity[node][order], period=1.0)

    def rms(self, node):
        grid = np.arange(512) / 512
        return float(np.sqrt(np.mean(self.at(node, grid) ** 2)))

    def dc(self, node):
        grid = np.arange(512) / 512
        return float(np.mean(self.at(node, grid)))


def isf_from_edges(edges, schedule, period, node_count, charge=KICK_CHARGE):
    times = np.array([time for time, _, _ in schedule])
    which = np.array([index for _, index, _ in schedule])
    signs = np.array([sign for _, _, sign in schedule])
    shifts, phases, residual = kick_shifts(edges, times, period)
    advance = -2 * math.pi * shifts / period
    if np.max(np.abs(advance)) > 0.1:
        raise ValueError(f"kick of {charge:g} C moved the phase by {np.max(np.abs(advance)):.3f} rad, "
                         "too far for a linear response")
    sensitivity = advance / (signs * charge)
    return Isf(tuple(phases[which == node] for node in range(node_count)),
               tuple(sensitivity[which == node] for node in range(node_count)), residual)


def measure_isf(corner, workdir, structure, range_, band, vctrl, period):
    start = FREE_RUN_STOP
    schedule = kick_schedule(start, period, structure.nodes)
    t_stop = schedule[-1][0] + 2.5 * period
    deck = spice.set_params(ISF_DECK.read_text(), ring_params(range_, band, vctrl) | {
        "t_stop": f"{t_stop:.4e}", "t_step": f"{TIME_STEP:.3e}"}, ISF_DECK)
    first = structure.nodes[0]
    deck = with_tail(deck, kick_sources(schedule, structure.nodes) + [
        ".control", f"save v({first})", "run", "set wr_singlescale", "set wr_vecnames",
        f"wrdata kicks.dat v({first})", "quit", ".endc"])
    workdir = pathlib.Path(workdir) / "isf"
    spice.run(deck, workdir, corner.header, corner.netlist)
    return read_isf(workdir / "kicks.dat", first, corner.vdd, schedule, period, len(structure.nodes))


def read_isf(path, node, vdd, schedule, period, node_count):
    table = spice.read_table(path)
    edges = measure.crossings(table["time"], table[f"v({node})"], vdd / 2)
    edges = edges[edges > schedule[0][0] / 2]
    return isf_from_edges(edges, schedule, period, node_count)


# noise tables written by ngspice

def noise_contributions(path):
    # per device: total and flicker density at the output, from a wrdata of a .noise plot
    table = spice.read_table(path)
    if "frequency" not in table:
        raise spice.SimulationError(f"{path}: no frequency column")
    elements = {name[len("onoise") + 1:] for name in table
                if name.startswith("onoise") and name != "onoise_spectrum"}
    if not elements:
        raise spice.SimulationError(f"{path}: no device contributions, was .noise run with a summary count?")

    def extends_another(name):
        return any(name[:position] in elements for position, char in enumerate(name) if char in "._")

    total, flicker = {}, {}
    zero = np.zeros(table["frequency"].size)
    for element in sorted(elements):
        if extends_another(element):
            continue
        parts = element.split(".")
        device = ".".join(parts[1:-1]) if len(parts) >= 3 else element
        prefix = "onoise." if f"onoise.{element}" in table else "onoise_"
        total[device] = total.get(device, zero) + table[prefix + element]
        for suffix in (".1overf", "_1overf"):
            if prefix + element + suffix in table:
                flicker[device] = flicker.get(device, zero) + table[prefix + element + suffix]
    return table["frequency"], total, flicker


def white_part(f, total, flicker, at=F_WHITE):
    white = np.clip(total - flicker, 0, None)
    return float(np.exp(np.interp(math.log(at), np.log(f), np.log(np.maximum(white, 1e-300)))))


# ring noise with the ring frozen at points of its cycle

@dataclasses.dataclass(frozen=True)
class FrozenNoise:
    phases: np.ndarray
    f: np.ndarray
    lines: tuple
    node_white: dict      # device -> density into its node at each phase, A^2/Hz
    node_flicker: dict    # device -> (phases, f) flicker density into its node
    line_slopes: np.ndarray   # (phases, lines, nodes) current into each node per volt on each line
    vctrl_slopes: np.ndarray  # (phases, nodes) current into each node per volt on vctrl
    line_total: dict      # device -> (f, lines, lines) covariance of line voltages, V^2/Hz
    line_flicker: dict    # device -> (f, lines, lines), its flicker part


def frozen_deck(structure, free, range_, band, vctrl, phases, lines):
    voltages = free.freeze(phases, structure.nodes)
    deck = spice.set_params(RING_DECK.read_text(), ring_params(range_, band, vctrl), RING_DECK)
    tail = []
    for index, node in enumerate(structure.nodes):
        tail += [f"vhold{index} hold{index} 0 dc {voltages[0, index]:.5f}",
                 f"vsense{index} hold{index} {node} 0",
                 f"hsense{index} sense{index} 0 vsense{index} 1"]
    tail += [f"iline{index} 0 {line} dc 0 ac 0" for index, line in enumerate(lines)]
    tail += [".control", "set sqrnoise", "set wr_singlescale", "set wr_vecnames"]

    # line voltage noise, the bias being the same at every point of the cycle
    for index, line in enumerate(lines):
        tail += [f"noise v({line}) vctrl {NOISE_SWEEP} 1", "setplot previous", f"wrdata line{index}.dat all",
                 "destroy all"]
    for first in range(len(lines)):
        for second in range(first + 1, len(lines)):
            tail += [f"noise v({lines[first]},{lines[second]}) vctrl {NOISE_SWEEP} 1", "setplot previous",
                     f"wrdata pair{first}_{second}.dat all", "destroy all"]

    probes = [f"v({line})" for line in lines] + [f"i(vsense{index})" for index in range(len(structure.nodes))]
    names = [f"line{index}" for index in range(len(lines))] + [f"node{index}" for index in range(len(structure.nodes))]
    for point in range(len(phases)):
        tail += [f"alter vhold{index} dc={voltages[point, index]:.5f}" for index in range(len(structure.nodes))]

        # slopes at 1 kHz, one source at a time, with the ac input of .noise on vctrl turned off
        tail += ["alter vctrl acmag=0"]
        for index in range(len(lines)):
            tail += [f"alter iline{index} acmag=1", "ac lin 1 1e3 1e3"]
            tail += [f"let {name} = real({probe})" for name, probe in zip(names, probes)]
            tail += [f"wrdata point{point}_line{index}.dat {' '.join(names)}", f"alter iline{index} acmag=0",
                     "destroy all"]
        tail += ["alter vctrl acmag=1", "ac lin 1 1e3 1e3"]
        tail += [f"let {name} = real({probe})" for name, probe in zip(names, probes)]
        tail += [f"wrdata point{point}_vctrl.dat {' '.join(names)}", "destroy all"]

        for index in range(len(structure.nodes)):
            tail += [f"noise v(sense{index}) vctrl {NOISE_SWEEP} 1", "setplot previous",
                     f"wrdata point{point}_node{index}.dat all", "destroy all"]
    tail += ["quit", ".endc"]
    return with_tail(deck, tail)


def analog_lines(structure, free, vdd):
    # gates held at a rail carry no bias noise worth following
    lines = []
    for net in structure.gate_nets:
        level = float(np.mean(free.voltages[net]))
        if 0.05 * vdd < level < 0.95 * vdd:
            lines.append(net)
    return tuple(lines)


def line_covariance(f, line_files, pair_files, count):
    # Re(a b*) from the densities of a, b and a - b, total and flicker
    tables = {(index, index): noise_contributions(path) for index, path in line_files.items()}
    tables.update({key: noise_contributions(path) for key, path in pair_files.items()})
    devices = set()
    for _, total, _ in tables.values():
        devices |= set(total)
    zero = np.zeros(f.size)
    totals, flickers = {}, {}
    for device in devices:
        covariance = {"total": np.zeros((f.size, count, count)), "flicker": np.zeros((f.size, count, count))}
        for part, column in (("total", 1), ("flicker", 2)):
            matrix = covariance[part]
            for index in range(count):
                matrix[:, index, index] = tables[(index, index)][column].get(device, zero)
            for (first, second), table in tables.items():
                if first != second:
                    difference = table[column].get(device, zero)
                    cross = 0.5 * (matrix[:, first, first] + matrix[:, second, second] - difference)
                    matrix[:, first, second] = matrix[:, second, first] = cross
        totals[device], flickers[device] = covariance["total"], covariance["flicker"]
    return totals, flickers


def frozen_noise(corner, workdir, structure, free, range_, band, vctrl, points=FREEZE_POINTS):
    phases = np.arange(points) / points
    lines = analog_lines(structure, free, corner.vdd)
    workdir = pathlib.Path(workdir) / "frozen"
    spice.run(frozen_deck(structure, free, range_, band, vctrl, phases, lines), workdir,
              corner.header, corner.netlist)
    return read_frozen(workdir, structure, phases, lines)


def read_frozen(workdir, structure, phases, lines):
    workdir = pathlib.Path(workdir)
    points = len(phases)
    count = len(structure.nodes)
    f = None
    node_white, node_flicker = {}, {}
    for point in range(points):
        for node in range(count):
            f, total, flicker = noise_contributions(workdir / f"point{point}_node{node}.dat")
            for device, index in structure.owner.items():
                if index != node or device not in total:
                    continue
                zero = np.zeros(f.size)
                node_white.setdefault(device, np.zeros(points))[point] = white_part(
                    f, total[device], flicker.get(device, zero))
                node_flicker.setdefault(device, np.zeros((points, f.size)))[point] = flicker.get(device, zero)

    slopes = np.zeros((points, len(lines), count))
    vctrl_slopes = np.zeros((points, count))
    for point in range(points):
        table = spice.read_table(workdir / f"point{point}_vctrl.dat")
        vctrl_slopes[point] = [-table[f"node{node}"][0] for node in range(count)]
        volts, currents = [], []
        for index in range(len(lines)):
            table = spice.read_table(workdir / f"point{point}_line{index}.dat")
            volts.append([table[f"line{line}"][0] for line in range(len(lines))])
            # the holding source takes what the circuit pushes into the node
            currents.append([-table[f"node{node}"][0] for node in range(count)])
        if lines:
            slopes[point] = np.linalg.solve(np.array(volts), np.array(currents))

    line_total, line_flicker = line_covariance(
        f, {index: workdir / f"line{index}.dat" for index in range(len(lines))},
        {(a, b): workdir / f"pair{a}_{b}.dat" for a in range(len(lines)) for b in range(a + 1, len(lines))},
        len(lines))
    for device in structure.owner:
        line_total.pop(device, None)
        line_flicker.pop(device, None)
    return FrozenNoise(phases, f, lines, node_white, node_flicker, slopes, vctrl_slopes, line_total, line_flicker)


def phase_rate_spectra(isf, frozen, owner, carrier):
    # per device, white and flicker spectra of the phase rate on frozen.f, (rad/s)^2/Hz
    h = np.array([isf.at(node, frozen.phases) for node in range(len(isf.phases))])
    white, flicker = {}, {}
    for device, density in frozen.node_white.items():
        weight = h[owner[device]]
        white[device] = np.full(frozen.f.size, np.mean(weight**2 * density))
        flicker[device] = np.mean(weight[:, None] * np.sqrt(frozen.node_flicker[device]), axis=0) ** 2

    # Lines reach every node, so a line's weight is summed over the nodes before it is squared.
    # Its slow part takes the line noise at the offset, the rest the line noise near the carrier.
    weights = np.einsum("jp,plj->pl", h, frozen.line_slopes)
    mean_weight = weights.mean(axis=0)
    for device, total in frozen.line_total.items():
        near_carrier = np.array([[np.interp(math.log(carrier), np.log(frozen.f), total[:, a, b])
                                  for b in range(total.shape[2])] for a in range(total.shape[1])])
        folded = (np.mean(np.einsum("pl,lk,pk->p", weights, near_carrier, weights))
                  - mean_weight @ near_carrier @ mean_weight)
        slow = frozen.line_flicker[device]
        white[device] = np.einsum("l,flk,k->f", mean_weight, total - slow, mean_weight) + max(folded, 0.0)
        flicker[device] = np.einsum("l,flk,k->f", mean_weight, slow, mean_weight)
    return white, flicker


def isf_gain(isf, frozen):
    # frequency per volt on vctrl, predicted from the ISF and the frozen node currents
    h = np.array([isf.at(node, frozen.phases) for node in range(len(isf.phases))])
    return float(np.mean(np.einsum("jp,pj->p", h, frozen.vctrl_slopes))) / (2 * math.pi)


@dataclasses.dataclass(frozen=True)
class RingNoise:
    frequency: float      # Hz
    power: float          # W drawn by pll_vco
    f: np.ndarray
    white: dict           # device -> phase-rate white part on f
    flicker: dict         # device -> phase-rate flicker part on f
    isf: Isf
    isf_gain: float       # Hz/V predicted from the ISF, to hold against the measured gain

    def device_phase_psd(self, f):
        # one-sided S_phi of the free-running ring for each device, white and flicker parts
        f = np.asarray(f, dtype=float)
        scale = 1 / (2 * math.pi * f) ** 2

        def on_grid(values):
            if not np.any(values > 0):
                return np.zeros(f.size)
            return np.exp(np.interp(np.log(f), np.log(self.f), np.log(np.maximum(values, 1e-300))))

        return {device: (on_grid(self.white[device]) * scale, on_grid(self.flicker[device]) * scale)
                for device in self.white}

    def phase_psd(self, f):
        return sum(white + flick for white, flick in self.device_phase_psd(f).values())

    def figure_of_merit(self, offset=1e6, white_only=False):
        spectra = self.device_phase_psd(np.array([offset]))
        psd = sum(white + (0 if white_only else flick) for white, flick in spectra.values())[0]
        return float(noise.dbc(psd) + 10 * math.log10(self.power / 1e-3) - 20 * math.log10(self.frequency / offset))


def ring_noise(corner, workdir, range_, band, vctrl, parallel=True, free=None):
    deck = ISF_DECK.read_text()
    structure = ring_structure(pathlib.Path(corner.netlist).read_text(), deck)
    free = free_run(corner, workdir, structure, range_, band, vctrl) if free is None else free
    with concurrent.futures.ThreadPoolExecutor(2 if parallel else 1) as pool:
        isf_job = pool.submit(spice.carried(measure_isf), corner, workdir, structure, range_, band, vctrl, free.period)
        frozen_job = pool.submit(spice.carried(frozen_noise), corner, workdir, structure, free, range_, band, vctrl)
        isf, frozen = isf_job.result(), frozen_job.result()
    white, flicker = phase_rate_spectra(isf, frozen, structure.owner, free.frequency)
    return RingNoise(free.frequency, free.power, frozen.f, white, flicker, isf, isf_gain(isf, frozen))


def ring_gain(corner, workdir, range_, band, vctrl, step=0.025):
    structure = ring_structure(pathlib.Path(corner.netlist).read_text(), ISF_DECK.read_text())
    low = free_run(corner, workdir, structure, range_, band, vctrl - step, name="gain_low")
    high = free_run(corner, workdir, structure, range_, band, vctrl + step, name="gain_high")
    return (high.frequency - low.frequency) / (2 * step)


# pump

@dataclasses.dataclass(frozen=True)
class PumpNoise:
    f: np.ndarray
    white: dict      # state -> white density into vctrl, A^2/Hz
    flicker: dict    # state -> flicker density on f
    current: dict    # state -> current into vctrl, A


def pump_noise(corner, workdir, code, vctrl):
    deck = spice.set_params(PUMP_DECK.read_text(), {"vctrl_v": f"{vctrl:.4f}", "code": code}, PUMP_DECK)
    workdir = pathlib.Path(workdir) / "pump"
    log = spice.run(deck, workdir, corner.header, corner.netlist)
    values = [float(value) for value in re.findall(r"^i\(vsense\)\s*=\s*(\S+)", log, re.MULTILINE)]
    if len(values) != 3:
        raise spice.SimulationError(f"{workdir}: expected three pump currents in the log, found {len(values)}")

    white, flicker, current = {}, {}, {}
    for state, value in zip(("both", "up", "dn"), values):
        f, total, flick = noise_contributions(workdir / f"{state}.dat")
        summed_total, summed_flicker = sum(total.values()), sum(flick.values())
        white[state] = white_part(f, summed_total, summed_flicker)
        flicker[state] = summed_flicker
        current[state] = -value
    if not current["up"] > 0 > current["dn"]:
        raise spice.SimulationError(f"{workdir}: pump currents {current} have the wrong signs")
    return PumpNoise(f, white, flicker, current)


# divider

@dataclasses.dataclass(frozen=True)
class DividerNoise:
    slew: float          # V/s of fb at vdd/2
    sigma_white: float   # s rms per edge
    f: np.ndarray
    timing_flicker: np.ndarray  # s^2/Hz


def divider_noise(corner, workdir, n=12, fin=1e9):
    # the slew of fb does not depend on N, so the shortest count keeps the transient short
    workdir = pathlib.Path(workdir)
    base = spice.set_params(DIVIDER_DECK.read_text(), {"fin_mhz": f"{fin / 1e6:g}", "nval": n}, DIVIDER_DECK)
    edge = with_tail(base, [
        ".option method=trap klu",
        ".tran 10p {tstop} 0 10p",
        ".meas tran t_low when v(fb)='0.4*vdd' rise=1 td={trel}",
        ".meas tran t_high when v(fb)='0.6*vdd' rise=1 td={trel}",
        ".meas tran slew param='0.2*vdd/(t_high-t_low)'"])
    values = spice.measures(spice.run(edge, workdir / "divider_edge", corner.header, corner.netlist))
    if not values.get("slew", 0) > 0:
        raise spice.SimulationError(f"{workdir / 'divider_edge'}: no fb slew measured")

    # The output inverter is held at its switching point through its input, found on a slow ramp
    # with the clock stopped, because a dc sweep of the whole divider's dynamic nodes converges slowly.
    half = corner.vdd / 2
    held = with_tail(base, [
        f"vhold xdut.fbb 0 dc 0 pwl(0 {0.3 * corner.vdd:.4f} 2u {0.7 * corner.vdd:.4f})",
        ".control", "set sqrnoise", "set wr_singlescale", "set wr_vecnames",
        "alter @vclk[pulse] = [ 0 0 0 50p 50p 1 2 ]",
        "tran 2n 2u",
        f"meas tran crossing when v(fb)={half:.4f}",
        "meas tran trip find v(xdut.fbb) at=crossing",
        "set level = $&trip",
        "alter vhold dc=$level",
        "op", "print v(fb)",
        "noise v(fb) vclk dec 5 1e3 1e11 1", "setplot previous", "wrdata fb.dat all",
        "quit", ".endc"])
    log = spice.run(held, workdir / "divider_noise", corner.header, corner.netlist)
    match = re.search(r"^v\(fb\)\s*=\s*(\S+)", log, re.MULTILINE)
    if not match or abs(float(match.group(1)) - half) > 0.02 * corner.vdd:
        raise spice.SimulationError(f"{workdir / 'divider_noise'}: fb not held at its switching point")
    f, total, flicker = noise_contributions(workdir / "divider_noise" / "fb.dat")
    summed_total, summed_flicker = sum(total.values()), sum(flicker.values())
    white = np.clip(summed_total - summed_flicker, 0, None)

    # the held stage's own pole limits the white band
    variance = noise.power_law_integral(f, white, f[0], f[-1])
    slew = values["slew"]
    return DividerNoise(slew, math.sqrt(variance) / slew, f, summed_flicker / slew**2)


# the budget at one operating point

def source_spectra(f, ring, pump, divider, r2, temperature, t_on, fref=FREF, static_phase=0.0):
    # static_phase is fb minus ref, so a late fb keeps the up half on alone for that long
    def on_grid(grid, values):
        positive = np.maximum(values, 1e-300)
        return np.exp(np.interp(np.log(f), np.log(grid), np.log(positive)))

    pump_current = noise.pump_current_psd(f, pump.white["both"], on_grid(pump.f, pump.flicker["both"]), t_on, fref)
    if static_phase != 0:
        half = "up" if static_phase > 0 else "dn"
        pump_current = pump_current + noise.pump_current_psd(
            f, pump.white[half], on_grid(pump.f, pump.flicker[half]), abs(static_phase), fref)
    timing_flicker = on_grid(divider.f, divider.timing_flicker)
    return {
        "vco_phase": ring.phase_psd(f),
        "pump_current": pump_current,
        "r2_voltage": np.full(f.size, noise.resistor_voltage_psd(r2, temperature)),
        "reference_phase": np.full(f.size, noise.phase_psd_from_dbc(noise.REFERENCE_FLOOR_DBC)),
        "divider_phase": noise.sampled_edge_phase_psd(f, divider.sigma_white, timing_flicker, fref),
    }


def vco_device_jitter(ring, loop, f):
    # each ring device's share of the vco term after the loop's high-pass
    shaping = np.abs(noise.vco_transfer(loop, f)) ** 2
    shares = {}
    for device, (white, flick) in ring.device_phase_psd(f).items():
        shares[device] = (noise.jitter_rms(f, shaping * white, loop.f_out),
                          noise.jitter_rms(f, shaping * flick, loop.f_out))
    return shares


def corner_temperature(header_path):
    text = pathlib.Path(header_path).read_text()
    match = re.search(r"^\s*\.temp\s+([-+0-9.eE]+)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        match = re.search(r"^\s*\.option.*\btemp\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ValueError(f"{header_path}: no .temp card")
    return float(match.group(1))


@dataclasses.dataclass(frozen=True)
class NoiseResult:
    budget: noise.Budget
    ring: RingNoise
    pump: PumpNoise
    divider: DividerNoise


def combine(corner, ring, pump, divider, loop, t_on, static_phase=0.0, f=None):
    # Every source at one lock point shaped by the loop given, a model estimate. loop.open_loop_gain can
    # be the sampled loop's gain; the pump current is loop.ip.
    f = np.logspace(3, 9, 121) if f is None else f
    spectra = source_spectra(f, ring, pump, divider, loop.r2, corner_temperature(corner.header), t_on, loop.fref,
                             static_phase)
    return NoiseResult(noise.budget(f, loop, **spectra), ring, pump, divider)


def measure_budget(corner, workdir, range_, band, vctrl, code, loop, t_on, static_phase=0.0, f=None):
    workdir = pathlib.Path(workdir)
    ring = ring_noise(corner, workdir, range_, band, vctrl)
    pump = pump_noise(corner, workdir, code, vctrl)
    divider = divider_noise(corner, workdir / "divider")
    return combine(corner, ring, pump, divider, loop, t_on, static_phase, f)


def main():
    from bolster_ring import corner as corners
    from bolster_ring import loopfilter, plots
    from bolster_ring.model import loopgain, trim

    parser = argparse.ArgumentParser(description="noise budget at one lock point, model estimate")
    parser.add_argument("--corner", help="a corner name for a run outside signoff")
    parser.add_argument("--dir", help="work folder for a run outside signoff")
    parser.add_argument("--range", type=int, default=0, dest="range_")
    parser.add_argument("--band", type=int, help="the band nearest 1000 MHz at the lock point if left out")
    parser.add_argument("--vctrl", type=float, help="lock point, 0.9 V scaled by VDD/1.8 if left out")
    parser.add_argument("--t-on", type=float, default=150e-12, help="pump overlap each cycle, s")
    parser.add_argument("--static-phase", type=float, default=0.0, help="fb minus ref in lock, s")
    parser.add_argument("--plot", help="PNG of the phase noise by source")
    args = parser.parse_args()
    if args.corner:
        if not args.dir:
            parser.error("--corner needs --dir")
        corner = corners.local(args.corner, args.dir)
    else:
        corner = corners.from_environment()
    workdir = corner.directory
    vctrl = args.vctrl if args.vctrl is not None else 0.9 * corner.vdd / 1.8
    temperature = corner_temperature(corner.header)
    cpu = {}

    start = cpu_seconds()
    structure = ring_structure(pathlib.Path(corner.netlist).read_text(), ISF_DECK.read_text())
    if args.band is None:
        bands = {band: free_run(corner, workdir, structure, args.range_, band, vctrl, name=f"band{band}").frequency
                 for band in range(8)}
        args.band = min(bands, key=lambda band: abs(bands[band] - trim.F_TOP))
        for band, frequency in bands.items():
            print(f"band {band}: {frequency / 1e6:.1f} MHz")
    cpu["band_choice"] = cpu_seconds() - start

    start = cpu_seconds()
    filter_values = loopfilter.filter_values(corner, workdir / "filter", vctrl, args.range_, args.band)
    cpu["filter"] = cpu_seconds() - start

    start = cpu_seconds()
    ring = ring_noise(corner, workdir, args.range_, args.band, vctrl)
    kvco = ring_gain(corner, workdir, args.range_, args.band, vctrl)
    lo, _, hi = corner.presets()
    f_lo = free_run(corner, workdir, structure, args.range_, args.band, lo, name="trim_lo").frequency
    f_hi = free_run(corner, workdir, structure, args.range_, args.band, hi, name="trim_hi").frequency
    cpu["ring"] = cpu_seconds() - start

    n = round(ring.frequency / FREF)
    d = trim.count(f_hi, n, trim.TRIM_CYCLES) - trim.count(f_lo, n, trim.TRIM_CYCLES)
    code, _ = trim.pump_code(d)

    start = cpu_seconds()
    pump = pump_noise(corner, workdir, code, vctrl)
    cpu["pump"] = cpu_seconds() - start
    start = cpu_seconds()
    divider = divider_noise(corner, workdir / "divider")
    cpu["divider"] = cpu_seconds() - start

    ip = pump.current["up"]
    loop = noise.Loop(lambda f: loopgain.open_loop_gain(f, ip, kvco / n, *filter_values), n, ip, kvco,
                      *filter_values)
    f = np.logspace(3, 9, 121)
    spectra = source_spectra(f, ring, pump, divider, filter_values.r2, temperature, args.t_on, FREF,
                             args.static_phase)
    result = noise.budget(f, loop, **spectra)
    fc, margin = loopgain.unity_gain(ip, kvco / n, *filter_values)

    print(f"lock point: corner {corner.name}, range {args.range_}, band {args.band}, vctrl {vctrl:.3f} V, "
          f"N {n}, pump code {code}")
    print(f"r2_kohm = {filter_values.r2 / 1e3:.3f}")
    print(f"c2_pf = {filter_values.c2 * 1e12:.3f}")
    print(f"c3_pf = {filter_values.c3 * 1e12:.4f}")
    print(f"ring_mhz = {ring.frequency / 1e6:.2f}")
    print(f"ring_power_mw = {ring.power * 1e3:.3f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"kvco_from_isf_mhz_per_v = {ring.isf_gain / 1e6:.1f}")
    print(f"pump_up_ua = {pump.current['up'] * 1e6:.2f}")
    print(f"pump_dn_ua = {-pump.current['dn'] * 1e6:.2f}")
    print("loop shaped by the continuous-time open-loop gain")
    print(f"loop_fc_mhz = {fc / 1e6:.3f}")
    print(f"loop_margin_deg = {margin:.1f}")
    print(f"isf_fit_residual_fs = {ring.isf.residual * 1e15:.1f}")
    for node, name in enumerate(RING_NODES):
        print(f"isf_{name}: rms {ring.isf.rms(node):.4g} rad/C, dc {ring.isf.dc(node):.4g} rad/C")
    print("ring figure of merit at 1 MHz, against -152 dBc/Hz in the plan's jitter budget")
    print(f"ring_fom_dbc = {ring.figure_of_merit():.1f}")
    print(f"ring_fom_white_dbc = {ring.figure_of_merit(white_only=True):.1f}")
    for offset, label in ((1e5, "100khz"), (1e6, "1mhz"), (1e7, "10mhz")):
        print(f"ring_l_{label}_dbc = {noise.dbc(ring.phase_psd(np.array([offset])))[0]:.1f}")
    print(f"divider_edge_fs = {divider.sigma_white * 1e15:.1f}")
    print(f"divider_slew_v_per_ns = {divider.slew / 1e9:.2f}")
    for line in result.lines():
        print(line)

    devices = vco_device_jitter(ring, loop, f)
    ranked = sorted(devices.items(), key=lambda item: -(item[1][0] ** 2 + item[1][1] ** 2))
    for device, (white, flick) in ranked[:12]:
        print(f"vco device {device}: white {white * 1e12:.3f} ps, flicker {flick * 1e12:.3f} ps")
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    if args.plot:
        plots.phase_noise(result, args.plot, f"devicenoise at {corner.name}, band {args.band}, "
                          f"{ring.frequency / 1e6:.0f} MHz, schematic blocks")


if __name__ == "__main__":
    main()
