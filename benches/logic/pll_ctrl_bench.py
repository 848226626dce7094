import copy
import dataclasses
import json
import math
import os
import pathlib
import random
import traceback
import typing

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.handle import Immediate
from cocotb.triggers import ClockCycles, Event, ReadOnly, ReadWrite, RisingEdge, FallingEdge, Timer
from cocotb.utils import get_sim_time

from bolster_ring.model import chip as chip_model
from bolster_ring.model import trim
from bolster_ring.model.parameters import LoopParameters, Ring

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"

PERIOD_NS = 20
FB_PULSE_PS = 1000
FB_SLOTS = 8
FB_DELAY_BITS = 16
SLIP_SETUP_PS = 500

# The divider's first fb edge after a release comes this much late, the worst restart error of the plan.
RESTART_ERROR = 3e-9

# A drift burst releases the divider with the ring already running, so its restart error is the divider's
# latency and part of a ring period. 0.5 ns lies within the first errors of -0.19 to 0.82 ns that the
# standby bench measured after an exit on transistors, while the plan's 3 ns would exceed the two ring
# cycles of a down pulse at 1000 MHz and turn it into an up pulse.
DRIFT_RESTART_ERROR = 0.5e-9

# ring drift per tracking period in the drift scenarios, far faster than any die warms, so that a few
# periods show what a long standby would
DRIFT_SLOWER = (-0.002, -0.002, -0.002)
DRIFT_FASTER = (0.0012, 0.0012, 0.0012)
DRIFT_STALE_STEP = -0.003

# scale of the ring's curves that leaves the chosen band of the tt cold start without a lock point
LEFT_BAND_SCALE = 0.85

# fb late at the standby entry, as after an exit or a loss of lock
FB_LAG = 1e-9

ADDR_N, ADDR_BAND, ADDR_RANGE, ADDR_CODE, ADDR_STANDBY, ADDR_STATUS = range(6)
STANDBY_BIT, TRACK_BIT = 1, 2
LOOP, LO, MID, HI = range(4)
PRESET = {"lo": LO, "mid": MID, "hi": HI}
STATES = ("bias", "range", "band", "trim_lo", "trim_hi", "code", "hold", "release", "track", "standby", "wake",
          "park", "drift_wake", "drift_count", "drift_ratio", "drift_release", "drift_pulse")
STATE = {name: index for index, name in enumerate(STATES)}
MEAS_COUNT = 2
MEASURING = {STATE[name] for name in ("range", "band", "trim_lo", "trim_hi", "track")}
DRIFT_STATES = {STATE[name] for name in ("drift_wake", "drift_count", "drift_ratio", "drift_release", "drift_pulse")}

BIAS_CYCLES = math.ceil(chip_model.BIAS_SETTLE_ESTIMATE * trim.FREF)
HOLD_CYCLES = 150
LOCK_CYCLES = 64
LOCK_SLIPS = 8
SLIP_IGNORE_CYCLES = 24

# budgets in reference cycles, well above the longest legal sequence
CALIBRATION_LIMIT = 16000
LOCK_LIMIT = 20 * LOCK_CYCLES

OUTPUTS = ("band_o", "range_o", "code_o", "n_o", "preset_o", "pfd_rstb_o", "cp_en_o", "vco_en_o",
           "buf_en_o", "div_rstb_o", "bias_en_o", "lock_o", "cal_error_o", "band_error_o", "state_q")
INPUTS = ("rst_ni", "slip_i", "standby_req_i", "reg_we_i", "reg_addr_i", "reg_wdata_i")
SCOPES = ("", "u_fb_counter.")

# cold starts recorded at their waypoints, by parameter set and then by waypoint
CHECKPOINTS = {}


# a named tuple, because a frozen dataclass costs several microseconds to build on every half
class Sample(typing.NamedTuple):
    half: int
    rising: bool
    band: int
    range_: int
    code: int
    n: int
    preset: int
    pfd_rstb: int
    cp_en: int
    vco_en: int
    buf_en: int
    div_rstb: int
    bias_en: int
    lock: int
    cal_error: int
    band_error: int
    state: int
    time_ps: int


@dataclasses.dataclass(frozen=True)
class Checkpoint:
    waypoint: str
    sample: Sample
    signals: dict
    chip: chip_model.Chip
    history: dict
    slip_level: int
    reset_half: int
    pulses: list


def number(bits):
    try:
        return int(bits, 2)
    except ValueError:
        return -1


def value_of(handle):
    # Read the raw bit string, because building a LogicArray for every output of every half costs more than the
    # chip model does.
    return number(handle._handle.get_signal_val_binstr())


def signed_value_of(handle):
    bits = handle._handle.get_signal_val_binstr()
    value = number(bits)
    if value < 0:
        raise ValueError(f"{handle._name} reads {bits}, not a number")
    return value - (1 << len(bits)) if bits[0] == "1" else value


def signal_handles(ctrl):
    # every signal of the controller and its fb counter, constants left out
    found = {}
    for prefix in SCOPES:
        scope = ctrl.u_fb_counter if prefix else ctrl
        for handle in scope:
            if hasattr(handle, "is_const") and not handle.is_const:
                found[prefix + handle._name] = handle
    return found


def parameter_set(corner):
    # written by the model bench from block simulations at the corner (make chip-cases)
    name = f"chip_{corner}.json"
    path = CASES / name
    if not path.is_file():
        raise FileNotFoundError(f"no chip parameter set for {corner}: {path} is missing; run make chip-cases")
    return LoopParameters.from_json(path.read_text(), str(path)), name


def with_ring(params, freq):
    return dataclasses.replace(params, ring=Ring(vctrl=params.ring.vctrl, freq=freq))


def flat_ring(params):
    # Kvco/f of 0.02 per volt gives d of about 16, far below D_FLOOR
    freq = np.array(params.ring.freq)
    centre = np.interp(params.presets[1], params.ring.vctrl, np.arange(len(params.ring.vctrl)))
    middle = freq[:, :, int(round(centre))][:, :, None]
    tuning = 1 + 0.02 * (params.ring.vctrl - params.presets[1])[None, None, :]
    return with_ring(params, middle * tuning)


def bent_bands(params, range_, lower, upper, lower_points, upper_points):
    # two bands redrawn through given frequencies at vref_lo, vref_mid and vref_hi
    freq = np.array(params.ring.freq)
    lo, mid, hi = params.presets
    v = params.ring.vctrl
    span = [v[0], lo, mid, hi, v[-1]]
    for band, points in ((lower, lower_points), (upper, upper_points)):
        f_lo, f_mid, f_hi = points
        ends = [f_lo - (f_mid - f_lo) * (lo - v[0]) / (mid - lo), f_lo, f_mid, f_hi,
                f_hi + (f_hi - f_mid) * (v[-1] - hi) / (hi - mid)]
        freq[range_, band] = np.interp(v, span, ends)
    return with_ring(params, freq)


class Bench:
    def __init__(self, dut, name, params, n, shared=None):
        self.dut = dut
        self.name = name
        self.params = params
        self.n = n
        self.recording = shared
        self.touched = False
        self.passed = set()
        self.fb_pulses = []
        self.restored = None
        self.chip = chip_model.Chip(params, restart_error=RESTART_ERROR)
        self.samples = []
        self.measurements = []
        self.lock_windows = []
        self.chip_slips = []
        self.fb_times = []
        self.charges = {}
        self.ring_frequencies = {}
        self.watchers = []
        self._force_slip = False
        self.mask_slip = False
        self.slip_level = 0
        self.half_slip = False
        self.half_start_ps = 0
        self.slip_pending = False
        self.offset_ps = 0
        self.straddle = None
        self.extra_fb = 0
        self.dropped_fb = 0
        self.checks = 0
        self.failures = []
        self.figures = {}
        self.ctrl = dut.u_ctrl
        self.handles = [getattr(self.ctrl, name) for name in OUTPUTS]
        self.readers = [handle._handle.get_signal_val_binstr for handle in self.handles]
        self.clock = dut.clk_ref_i
        self.internal = {name: getattr(self.ctrl, name) for name in ("meas_q", "timer_q", "window_count",
                                                                     "window_open_q")}
        self.fb_strobe = 0

    # checks

    def check(self, condition, message):
        self.checks += 1
        if not condition:
            self.failures.append(message)
            self.dut._log.error("check failed in %s: %s", self.name, message)
        return bool(condition)

    def figure(self, key, value):
        self.figures[key] = value

    # start-up

    async def start(self, standby_req=0, reset_cycles=4):
        dut = self.dut
        if standby_req:
            self.touched = True
        await self.drain()
        dut.rst_ni.value = 0
        dut.fb.value = 0
        dut.fb_count_i.value = 0
        dut.fb_strobe_i.value = self.fb_strobe
        dut.slip_i.value = 0
        dut.standby_req_i.value = standby_req
        dut.reg_we_i.value = 0
        dut.reg_addr_i.value = 0
        dut.reg_wdata_i.value = 0
        await Timer(1, "ns")
        self.start_clock()
        await RisingEdge(self.clock)
        cocotb.start_soon(self.drive())
        await ClockCycles(self.clock, reset_cycles)
        await FallingEdge(self.clock)
        dut.rst_ni.value = 1
        await RisingEdge(self.clock)
        await Timer(1, "ns")
        self.reset_half = len(self.samples) - 2

    async def drain(self):
        # fb transitions of an earlier scenario can still be due in the bench top, so let them pass first
        await Timer(1 << FB_DELAY_BITS, "ps")

    def start_clock(self):
        # The GPI clock toggles without waking Python, which the default clock does twice a cycle.
        Clock(self.clock, PERIOD_NS, unit="ns", impl="gpi").start(start_high=False)

    # closed loop around the chip model

    async def drive(self, rising=True):
        while True:
            await ReadOnly()
            now_ps = get_sim_time("ps") - self.offset_ps
            bits = [read() for read in self.readers]
            try:
                values = [int(value, 2) for value in bits]
            except ValueError:
                values = [number(value) for value in bits]
            sample = Sample(len(self.samples), rising, *values, now_ps)
            if self.restored is not None:
                self.check_restored(sample)
            if self.recording is not None:
                self.note_waypoints(sample)
            self.samples.append(sample)
            if not rising and sample.state in MEASURING:
                self.note_measurement(sample)

            controls = chip_model.Controls(
                range_=max(sample.range_, 0), band=max(sample.band, 0), code=max(sample.code, 0),
                preset=max(sample.preset, 0), pfd_rstb=sample.pfd_rstb == 1, cp_en=sample.cp_en == 1,
                vco_en=sample.vco_en == 1, buf_en=sample.buf_en == 1, div_rstb=sample.div_rstb == 1,
                bias_en=sample.bias_en == 1, n=max(sample.n, 1))
            half = self.chip.half(controls)
            self.chip_slips.append(bool(half.slip))
            self.note_filter(sample)
            edges = [now_ps + max(1, round(t * 1e12)) for t in half.fb]
            if self.dropped_fb and edges:
                edges.pop(0)
                self.dropped_fb -= 1
            if self.extra_fb and rising:
                # a glitch on fb halfway between reference edges, clear of the locked loop's own edges
                edges = sorted(edges + [now_ps + PERIOD_NS * 250])
                self.extra_fb -= 1
            if self.straddle is not None:
                # each edge delayed by close to one period, to either side of the next rising edge
                edges = [edge + PERIOD_NS * 1000 + self.straddle.choice((-300, -100, 100, 300)) for edge in edges]
            self.fb_times.extend(edges)
            transitions = pulse_transitions(now_ps, edges)
            if transitions and self.recording is not None:
                self.fb_pulses.append(transitions)

            # slip only needs a task when its level can change in this half
            self.half_start_ps = now_ps
            self.half_slip = bool(half.slip)
            self.slip_pending = False
            if self.half_slip or self._force_slip or self.slip_level:
                self.schedule_slip()

            for watcher in list(self.watchers):
                predicate, deadline, event, _ = watcher
                if predicate(sample):
                    watcher[3] = sample
                elif sample.half < deadline:
                    continue
                self.watchers.remove(watcher)
                event.set()

            # fb is handed to the bench top 1 ps after the edge, because no signal can be written at ReadOnly
            if transitions:
                await Timer(1, "ps")
                self.schedule_fb(transitions, now_ps + 1)

            await (FallingEdge(self.clock) if rising else RisingEdge(self.clock))
            rising = not rising

    def schedule_fb(self, transitions, now_ps):
        delays = [round(time_ps - now_ps) for time_ps, _ in transitions]
        if len(transitions) > FB_SLOTS or not 0 <= min(delays) <= max(delays) < 1 << FB_DELAY_BITS:
            raise ValueError(f"fb transitions {transitions} at {now_ps} ps do not fit the bench top")
        dut = self.dut
        dut.fb_delay_i.set(Immediate(sum(delay << (FB_DELAY_BITS * slot) for slot, delay in enumerate(delays))))
        dut.fb_level_i.set(Immediate(sum(level << slot for slot, (_, level) in enumerate(transitions))))
        dut.fb_count_i.set(Immediate(len(transitions)))
        self.fb_strobe ^= 1
        dut.fb_strobe_i.set(Immediate(self.fb_strobe))

    # slip is set up SLIP_SETUP_PS before the next reference edge, from the flags as they stand then

    @property
    def force_slip(self):
        return self._force_slip

    @force_slip.setter
    def force_slip(self, value):
        self._force_slip = value
        if not self.slip_pending and self.samples and self.now_ps() < self.slip_time_ps():
            self.schedule_slip()

    def now_ps(self):
        return get_sim_time("ps") - self.offset_ps

    def slip_time_ps(self):
        return self.half_start_ps + PERIOD_NS * 500 - SLIP_SETUP_PS

    def schedule_slip(self):
        self.slip_pending = True
        cocotb.start_soon(self.slip_at(self.slip_time_ps() - self.now_ps(), self.half_slip))

    async def slip_at(self, delay_ps, slip):
        await Timer(delay_ps, "ps")
        level = int((slip and not self.mask_slip) or self._force_slip)
        if level != self.slip_level:
            self.dut.slip_i.value = level
            self.slip_level = level

    # checkpoints of a cold start

    def untouched(self):
        chip = self.chip
        return not (self.touched or self.force_slip or self.mask_slip or self.extra_fb or self.dropped_fb
                    or self.straddle is not None or chip.fb_dead or chip.force_slip or chip.frequency_scale != 1.0
                    or chip.frequency_offset != 0.0)

    def note_waypoints(self, sample):
        # Record the state at the first sample of every waypoint, taken at ReadOnly before the sample is used,
        # so that a later scenario that restores it goes on exactly as this cold start did.
        if not self.untouched():
            self.recording = None
            return
        recorded = CHECKPOINTS.setdefault(self.recording, {})
        for waypoint, predicate in WAYPOINTS.items():
            if waypoint in self.passed or not predicate(sample):
                continue
            self.passed.add(waypoint)
            if waypoint in recorded:
                continue
            signals = {name: handle._handle.get_signal_val_binstr()
                       for name, handle in signal_handles(self.ctrl).items()}
            if not all(set(signals[name]) <= {"0", "1"} for name in registers(signals)):
                continue
            self.fb_pulses = [pulses for pulses in self.fb_pulses if pulses[-1][0] > sample.time_ps]
            pending = [[(time, level) for time, level in pulses if time > sample.time_ps] for pulses in self.fb_pulses]
            history = {name: list(getattr(self, name)) for name in HISTORY}
            recorded[waypoint] = Checkpoint(waypoint, sample, signals, copy.deepcopy(self.chip), history,
                                            self.slip_level, self.reset_half, pending)
        if len(self.passed) == len(WAYPOINTS):
            self.recording = None

    async def restore(self, checkpoint):
        # inputs first, then a clock, then every register at the waypoint's edge, before its ReadOnly
        dut = self.dut
        signals = checkpoint.signals
        await self.drain()
        for name in INPUTS:
            getattr(dut, name).value = int(signals[name], 2)
        dut.fb.value = int(signals["fb_i"], 2)
        dut.fb_count_i.value = 0
        dut.fb_strobe_i.value = self.fb_strobe
        await Timer(1, "ns")
        self.start_clock()
        await RisingEdge(self.clock)
        if not checkpoint.sample.rising:
            await FallingEdge(self.clock)
        await ReadWrite()
        handles = signal_handles(self.ctrl)
        for name in registers(signals):
            handles[name].value = int(signals[name], 2)

        self.offset_ps = get_sim_time("ps") - checkpoint.sample.time_ps
        for name, values in checkpoint.history.items():
            setattr(self, name, list(values))
        self.chip = copy.deepcopy(checkpoint.chip, {id(checkpoint.chip.params): self.params})
        self.slip_level = checkpoint.slip_level
        self.reset_half = checkpoint.reset_half
        self.half_start_ps = checkpoint.sample.time_ps - PERIOD_NS * 500
        for transitions in checkpoint.pulses:
            self.schedule_fb(transitions, checkpoint.sample.time_ps)
        self.restored = checkpoint
        self.figure("resumed_at", checkpoint.waypoint)
        cocotb.start_soon(self.drive(checkpoint.sample.rising))

    def note_filter(self, sample):
        # charge on the filter at the end of every half, and the ring's frequency there in bursts
        chip = self.chip
        self.charges[sample.half] = chip.params.c2 * chip.v_c2 + chip.params.c3 * chip.vctrl
        if sample.state in DRIFT_STATES or sample.state == STATE["park"]:
            self.ring_frequencies[sample.half] = float(chip.curve(chip.v_ring))

    def check_restored(self, sample):
        checkpoint = self.restored
        self.restored = None
        differ = sorted(name for name, handle in signal_handles(self.ctrl).items()
                        if handle._handle.get_signal_val_binstr() != checkpoint.signals.get(name))
        self.check(sample == checkpoint.sample and not differ,
                   f"state restored at the {checkpoint.waypoint} waypoint differs in {differ or 'the sample'}")

    def note_measurement(self, sample):
        timer = value_of(self.internal["timer_q"])
        if timer != 0:
            return
        if sample.state == STATE["track"]:
            if value_of(self.internal["window_open_q"]) == 1:
                self.lock_windows.append((sample.half, value_of(self.internal["window_count"])))
        elif value_of(self.internal["meas_q"]) == MEAS_COUNT:
            count = value_of(self.internal["window_count"])
            self.measurements.append((STATES[sample.state], sample.range_, sample.band, sample.preset,
                                      sample.n, count))

    # waiting

    async def until(self, predicate, cycles, what):
        event = Event()
        watcher = [predicate, len(self.samples) + 2 * cycles, event, None]
        self.watchers.append(watcher)
        await event.wait()
        await Timer(1, "ns")
        found = watcher[3]
        self.check(found is not None, f"{what}: not seen within {cycles} reference cycles")
        return found

    async def cycles(self, count):
        await ClockCycles(self.clock, count)
        await Timer(1, "ns")

    @property
    def last(self):
        return self.samples[-1]

    # register port

    async def write(self, address, value):
        self.touched = True
        self.dut.reg_addr_i.value = address
        self.dut.reg_wdata_i.value = value
        self.dut.reg_we_i.value = 1
        await RisingEdge(self.clock)
        await Timer(1, "ns")
        self.dut.reg_we_i.value = 0

    async def read(self, address):
        self.dut.reg_addr_i.value = address
        await Timer(1, "ns")
        return value_of(self.dut.reg_rdata_o)

    # chip faults

    def request_standby(self, level):
        self.touched = True
        self.dut.standby_req_i.value = level

    def inject(self, fb_dead=None, frequency_scale=None):
        if fb_dead is not None:
            self.chip.fb_dead = fb_dead
        if frequency_scale is not None:
            self.chip.frequency_scale = frequency_scale

    # trace queries

    def changes(self, field, start=0, stop=None):
        samples = self.samples[start:stop]
        found = []
        for before, after in zip(samples, samples[1:]):
            if getattr(before, field) != getattr(after, field):
                found.append((after.half, getattr(before, field), getattr(after, field)))
        return found

    def rises(self, field, start=0, stop=None):
        return [half for half, old, new in self.changes(field, start, stop) if old == 0 and new == 1]

    def fb_count(self, first_half, last_half):
        # between the falling edges at or before two halves, as the controller's windows count
        start_ps = self.samples[first_half - (1 if self.samples[first_half].rising else 0)].time_ps
        stop_ps = self.samples[last_half - (1 if self.samples[last_half].rising else 0)].time_ps
        return sum(1 for t in self.fb_times if start_ps <= t < stop_ps)

    def cycles_since_reset(self, half):
        return (half - self.reset_half) / 2

    def record(self):
        return {"scenario": self.name, "checks": self.checks, "failures": self.failures, "figures": self.figures}


def pulse_transitions(start_ps, edges):
    # fb pulses as (time, level), each at least 1 ps after the last so that none is lost
    transitions = []
    now = start_ps
    for edge in edges:
        rise = max(now + 1, edge)
        transitions += [(rise, 1), (rise + FB_PULSE_PS, 0)]
        now = rise + FB_PULSE_PS
    return transitions


# expected calibration from trim.py

def table_frequency(params, range_, band, preset, scale=1.0):
    return scale * float(params.ring.frequency(range_, band, params.presets[preset - 1]))


def trim_on_table(params, n, scale=1.0, shifts=(0, 0, 0)):
    # shifts: counts added to every search, vref_lo and vref_hi window
    lo, mid, hi = (1, 2, 3)
    search, low, high = (shift * n * params.fref / cycles for shift, cycles in
                         zip(shifts, (trim.SEARCH_CYCLES, trim.TRIM_CYCLES, trim.TRIM_CYCLES)))
    range_, _ = trim.range_search(lambda r: table_frequency(params, r, trim.RANGE_BAND, hi, scale) + search, n,
                                  params.fref)
    band, _ = trim.band_search(lambda b: table_frequency(params, range_, b, mid, scale) + search, n, params.fref)
    result = trim.calibrate(lambda b: table_frequency(params, range_, b, lo, scale) + low,
                            lambda b: table_frequency(params, range_, b, hi, scale) + high, band, n, params.fref)
    return {"range": range_, "band": result["band"], "code": result["code"], "cal_error": result["cal_error"],
            "band_error": result["band_error"], "count_lo": result["count_lo"], "d": result["d"]}


def table_outcomes(params, n, scale=1.0):
    # A window can hold one fb edge more than trim.count's floor, so each kind of count may read one higher.
    outcomes = set()
    for shifts in ((0, 0, 0), (1, 0, 0), (0, 1, 0), (0, 0, 1), (0, 1, 1), (1, 1, 1), (1, 1, 0), (1, 0, 1)):
        result = trim_on_table(params, n, scale, shifts)
        outcomes.add(tuple(int(result[key]) for key in OUTCOME))
    return outcomes


def trim_on_counts(measurements, n, fref):
    # trim.py fed with the counts the controller took, so every decision can be compared
    counted = {}
    for state, range_, band, preset, _, count in measurements:
        counted[(state, range_, band)] = count
    asked = []

    def frequency(state, range_, band, cycles):
        asked.append((state, range_, band))
        if (state, range_, band) not in counted:
            raise KeyError(f"trim.py asks for {state} at range {range_}, band {band}, which was never counted")
        return (counted[(state, range_, band)] + 0.5) * n * fref / cycles

    range_, _ = trim.range_search(lambda r: frequency("range", r, trim.RANGE_BAND, trim.SEARCH_CYCLES), n, fref)
    band, _ = trim.band_search(lambda b: frequency("band", range_, b, trim.SEARCH_CYCLES), n, fref)
    result = trim.calibrate(lambda b: frequency("trim_lo", range_, b, trim.TRIM_CYCLES),
                            lambda b: frequency("trim_hi", range_, b, trim.TRIM_CYCLES), band, n, fref)
    return {"range": range_, "band": result["band"], "code": result["code"], "cal_error": result["cal_error"],
            "band_error": result["band_error"], "count_lo": result["count_lo"], "d": result["d"],
            "asked": asked}


def calibration_measurements(bench, start_index):
    # the measurements of the last calibration that began at or after start_index
    found = bench.measurements[start_index:]
    for index in range(len(found) - 1, -1, -1):
        if found[index][0] == "range" and found[index][1] == 0:
            return found[index:]
    return found


OUTCOME = ("range", "band", "code", "cal_error", "band_error")


def check_counts(bench, measurements):
    # every count lies within one of the ring table's own count at the preset voltage
    params = bench.params
    worst = 0.0
    for state, range_, band, preset, n, count in measurements:
        cycles = trim.TRIM_CYCLES if state.startswith("trim") else trim.SEARCH_CYCLES
        f_ring = table_frequency(params, range_, band, preset, bench.chip.frequency_scale) + bench.chip.frequency_offset
        if bench.chip.fb_dead:
            f_ring = 0.0
        exact = cycles * f_ring / (n * params.fref)
        error = count - exact
        worst = max(worst, abs(error))
        bench.check(-1 < error < 1 + 1e-9,
                    f"{state} count {count} at range {range_}, band {band} against {exact:.2f} from the ring table")
    bench.figure("worst_count_error", round(worst, 3))


def check_calibration(bench, n, start_index=0, expect_table=True):
    measurements = calibration_measurements(bench, start_index)
    check_counts(bench, measurements)
    last = bench.last
    try:
        from_counts = trim_on_counts(measurements, n, bench.params.fref)
    except KeyError as error:
        bench.check(False, str(error))
        return None
    order = [(state, range_, band) for state, range_, band, *_ in measurements]
    bench.check(order == from_counts["asked"],
                f"measurement order {order} differs from trim.py's {from_counts['asked']}")
    for key, value in (("range", last.range_), ("band", last.band), ("code", last.code),
                       ("cal_error", last.cal_error), ("band_error", last.band_error)):
        bench.check(int(from_counts[key]) == value,
                    f"{key} {value} differs from trim.py's {int(from_counts[key])} on the same counts")
    if expect_table:
        scale = 0.0 if bench.chip.fb_dead else bench.chip.frequency_scale
        outcomes = table_outcomes(bench.params, n, scale)
        got = (last.range_, last.band, last.code, last.cal_error, last.band_error)
        bench.check(got in outcomes, f"{dict(zip(OUTCOME, got))} is none of trim.py's results on the ring table "
                                     f"{sorted(outcomes)}")
        bench.figure("table_outcomes", len(outcomes))
    bench.figure("range", last.range_)
    bench.figure("band", last.band)
    bench.figure("code", last.code)
    bench.figure("cal_error", last.cal_error)
    bench.figure("band_error", last.band_error)
    return from_counts


# sequences

def check_bias_wait(bench, start_half=None):
    # no ring and no count before the chip model's bias has settled
    start = bench.reset_half if start_half is None else start_half
    bias = bench.rises("bias_en", start)
    ring = bench.rises("vco_en", start)
    if not bench.check(bias and ring, "bias_en or vco_en never rose"):
        return
    wait = (ring[0] - bias[0]) / 2
    bench.figure("bias_to_ring_cycles", wait)
    bench.check(wait >= BIAS_CYCLES, f"ring enabled {wait} cycles after bias_en, before bias_ready")


def check_release(bench, start_half, expected_preset):
    # nearest preset held, divider on a rising edge, PFD and pump 1.5 cycles later on a falling edge
    closes = bench.rises("cp_en", start_half)
    releases = [half for half in bench.rises("div_rstb", start_half) if closes and half < closes[0]]
    if not bench.check(releases and closes, "divider release or loop closure not seen"):
        return None
    closed = closes[0]
    released = releases[-1]
    samples = bench.samples
    bench.check(samples[released].rising, "divider released on a falling edge")
    bench.check(not samples[closed].rising, "pump enabled on a rising edge")
    bench.check(closed - released == 3, f"pump enabled {(closed - released) / 2} cycles after the divider")
    bench.check(samples[closed].pfd_rstb == 1 and samples[closed - 1].pfd_rstb == 0,
                "PFD reset not released together with cp_en")
    bench.check(samples[closed].preset == LOOP, "preset not returned to the loop at cp_en")

    held = released - 1
    hold_start = held
    while hold_start > 0 and samples[hold_start - 1].preset == samples[held].preset \
            and samples[hold_start - 1].div_rstb == 0:
        hold_start -= 1
    hold = (released - hold_start) / 2
    bench.figure("preset_hold_cycles", hold)
    bench.check(hold >= HOLD_CYCLES, f"preset held {hold} cycles before the divider release")
    bench.check(samples[held].preset == expected_preset,
                f"preset {samples[held].preset} held before release, trim.py gives {expected_preset}")
    bench.check(all(s.vco_en == 1 and s.buf_en == 1 for s in samples[hold_start:closed + 1]),
                "ring or buffer off during the preset hold")
    return closed


def check_lock(bench, closed, windows, n):
    lock = bench.rises("lock", closed)
    if not bench.check(lock, "lock never asserted"):
        return None
    cycles = (lock[0] - closed) / 2
    bench.figure("lock_cycles_after_release", cycles)
    bench.check(cycles >= windows * LOCK_CYCLES - 1,
                f"lock asserted {cycles} cycles after release, before {windows} windows")
    last_window = bench.fb_count(lock[0] - 2 * LOCK_CYCLES, lock[0])
    bench.check(last_window == LOCK_CYCLES, f"{last_window} fb edges in the last window before lock")
    return lock[0]


def check_locked_frequency(bench, n, cycles=LOCK_CYCLES * 2):
    stop = len(bench.samples) - 1
    edges = bench.fb_count(stop - 2 * cycles, stop)
    bench.figure("fb_edges_per_window", edges * LOCK_CYCLES / cycles)
    bench.check(abs(edges - cycles) <= 1, f"{edges} fb edges in {cycles} cycles while locked")
    bench.check(bench.last.n == n, f"divider at N {bench.last.n}, expected {n}")


def nearest_preset_of(result):
    return PRESET[trim.nearest_preset(result["count_lo"], result["d"])]


async def calibrate_and_lock(bench, n, start_half, start_measurement, windows=4, expect_table=True):
    closed = await bench.until(WAYPOINTS["closed"], CALIBRATION_LIMIT, "loop closure after calibration")
    if closed is None:
        return None
    result = check_calibration(bench, n, start_measurement, expect_table)
    if result is None:
        return None
    closed_half = check_release(bench, start_half, nearest_preset_of(result))
    if closed_half is None:
        return None
    locked = await bench.until(lambda s: s.lock == 1, LOCK_LIMIT, "lock after release")
    if locked is None:
        return None
    lock_half = check_lock(bench, closed_half, windows, n)
    await bench.cycles(2 * LOCK_CYCLES)
    check_locked_frequency(bench, n)
    bench.check(bench.last.lock == 1, "lock dropped in the two windows after it was declared")
    return lock_half


async def cold_start(dut, name, params, n, standby_req=0, shared=None):
    bench = Bench(dut, name, params, n, shared)
    await bench.start(standby_req=standby_req)
    if n != 20:
        await bench.write(ADDR_N, n)
    return bench


def state_is(*names):
    codes = {STATE[name] for name in names}
    return lambda s: s.state in codes


def registers(signals):
    return [name for name in signals if name.endswith("_q")]


HISTORY = ("samples", "measurements", "lock_windows", "chip_slips", "fb_times")

# A scenario that starts from the cold start at N = 20 on a corner's own parameter set takes it over at the
# first sample of one of these, restored from an earlier scenario's run when one has recorded it.
WAYPOINTS = {
    "range": state_is("range"),
    "band": state_is("band"),
    "trim_lo": state_is("trim_lo"),
    "trim_hi": state_is("trim_hi"),
    "hold": state_is("hold"),
    "track": state_is("track"),
    "closed": lambda s: s.cp_en == 1,
}


async def start_at(dut, name, waypoint, corner="tt"):
    params, source = parameter_set(corner)
    checkpoint = CHECKPOINTS.get(source, {}).get(waypoint)
    if checkpoint is None:
        return await cold_start(dut, name, params, 20, shared=source)
    bench = Bench(dut, name, params, 20)
    await bench.restore(checkpoint)
    return bench


async def recalibrated(bench, n, start_half):
    # a restart goes back through the range search and locks at the new N
    start_measurement = len(bench.measurements)
    if not any(s.state == STATE["bias"] for s in bench.samples[start_half:]):
        seen = await bench.until(state_is("bias"), 8, "restart of the search")
        if seen is None:
            return None
    return await calibrate_and_lock(bench, n, start_half, start_measurement)


def frozen_snapshot(ctrl):
    return tuple(value_of(getattr(ctrl, name)) for name in ("state_q", "timer_q", "start_q", "meas_q", "lock_q",
                                                           "streak_q", "slip_count_q", "ring_en_q"))


async def check_standby(bench, held):
    # everything off but the bias, codes held, lock cleared, sequencer held by its enable
    await bench.cycles(4)
    first = frozen_snapshot(bench.ctrl)
    await bench.cycles(40)
    last = bench.last
    for field, value in (("cp_en", 0), ("pfd_rstb", 0), ("vco_en", 0), ("buf_en", 0), ("div_rstb", 0),
                         ("bias_en", 1), ("lock", 0), ("preset", LOOP), ("state", STATE["standby"])):
        bench.check(getattr(last, field) == value, f"{field} is {getattr(last, field)} in standby")
    for field, value in held.items():
        bench.check(getattr(last, field) == value, f"{field} changed from {value} to {getattr(last, field)} "
                                                   "in standby")
    bench.check(frozen_snapshot(bench.ctrl) == first, "sequencer registers moved in standby")


def codes_of(sample):
    return {"band": sample.band, "range_": sample.range_, "code": sample.code, "n": sample.n}


async def fast_exit(bench, exit_half, slips_after_release=0):
    # ring first, divider on a rising edge, PFD and pump 1.5 cycles later, lock after one exact window
    closed = await bench.until(lambda s: s.cp_en == 1, 20, "loop closure after standby exit")
    if closed is None:
        return None
    samples = bench.samples
    ring = bench.rises("vco_en", exit_half)
    released = bench.rises("div_rstb", exit_half)
    if not bench.check(ring and released, "ring or divider not enabled at the exit"):
        return None
    bench.check(ring[0] < released[0], "divider released before the ring was enabled")
    bench.check(samples[released[0]].rising, "divider released on a falling edge at the exit")
    bench.check(closed.half - released[0] == 3,
                f"pump enabled {(closed.half - released[0]) / 2} cycles after the divider at the exit")
    bench.check(closed.pfd_rstb == 1 and not closed.rising, "PFD reset not released with the pump")
    bench.check(value_of(bench.ctrl.slip_q) == 0 and value_of(bench.ctrl.slip_meta_q) == 0,
                "slip synchroniser not cleared at the release")
    bench.check(not any(s.state in (STATE["bias"], STATE["range"]) for s in samples[exit_half:]),
                "fast exit went through a new search")
    if slips_after_release:
        bench.force_slip = True
        await bench.cycles(slips_after_release)
        bench.force_slip = False
    locked = await bench.until(lambda s: s.lock == 1, 4 * LOCK_CYCLES, "lock after standby exit")
    if locked is None:
        return None
    cycles = (locked.half - closed.half) / 2
    bench.figure("exit_lock_cycles", cycles)
    bench.figure("chip_slip_halves_after_exit", sum(bench.chip_slips[closed.half:closed.half + 2 * SLIP_IGNORE_CYCLES]))
    bench.check(LOCK_CYCLES - 1 <= cycles <= LOCK_CYCLES + 2,
                f"lock {cycles} cycles after the exit release, expected one window")
    return locked


# scenario harness

def scenario(function):
    @cocotb.test(name=function.__name__)
    async def wrapped(dut):
        record = {"scenario": function.__name__, "checks": 0, "failures": [], "figures": {}}
        try:
            bench = await function(dut)
            record = bench.record()
        except Exception:
            record["failures"].append("scenario raised: " + traceback.format_exc(limit=4).strip().splitlines()[-1])
            dut._log.error(traceback.format_exc())
        finally:
            results = os.environ.get("LOGIC_RESULTS")
            if results:
                with open(results, "a") as stream:
                    stream.write(json.dumps(record) + "\n")
            dut._log.info("scenario %s: %d checks, %d failures, %s", record["scenario"], record["checks"],
                          len(record["failures"]), record["figures"])
        assert not record["failures"], record["failures"]
    wrapped.__name__ = function.__name__
    return wrapped


# scenarios

async def cold_start_at(dut, corner, n):
    params, source = parameter_set(corner)
    bench = await cold_start(dut, f"cold_start_{corner}", params, n, shared=source)
    bench.figure("parameters", source)
    await calibrate_and_lock(bench, n, bench.reset_half, 0)
    check_bias_wait(bench)
    lock = bench.rises("lock")
    if lock:
        bench.figure("lock_us_after_reset", round(bench.cycles_since_reset(lock[0]) * PERIOD_NS / 1000, 2))
    return bench


@scenario
async def cold_start_tt(dut):
    return await cold_start_at(dut, "tt", 20)


@scenario
async def cold_start_ss_hot(dut):
    return await cold_start_at(dut, "ss_hot", 17)


@scenario
async def cold_start_ff_cold(dut):
    return await cold_start_at(dut, "ff_cold", 13)


@scenario
async def band_step(dut):
    # band 5 wins the search on its count but its chord puts the lock point above 1.2 V
    params, _ = parameter_set("tt")
    range_ = trim_on_table(params, 20)["range"]
    params = bent_bands(params, range_, 5, 6, (930e6, 975e6, 978e6), (990e6, 1030e6, 1070e6))
    bench = await cold_start(dut, "band_step", params, 20)
    await calibrate_and_lock(bench, 20, bench.reset_half, 0)
    trims = [m for m in bench.measurements if m[0] == "trim_lo"]
    bench.check([m[2] for m in trims] == [5, 6], f"trim bands {[m[2] for m in trims]}, expected 5 then 6")
    return bench


@scenario
async def band_gap(dut):
    # neither band 5 nor its neighbour holds 1000 MHz inside the lock window
    params, _ = parameter_set("tt")
    range_ = trim_on_table(params, 20)["range"]
    params = bent_bands(params, range_, 5, 6, (930e6, 975e6, 978e6), (1040e6, 1080e6, 1120e6))
    bench = await cold_start(dut, "band_gap", params, 20)
    closed = await bench.until(lambda s: s.cp_en == 1, CALIBRATION_LIMIT, "release after a failed band step")
    if closed is not None:
        check_calibration(bench, 20)
        bench.check(closed.band_error == 1 and closed.band == 5, f"band_error {closed.band_error} with band "
                                                                  f"{closed.band}, expected band_error at band 5")
    return bench


@scenario
async def d_below_floor(dut):
    params, _ = parameter_set("tt")
    bench = await cold_start(dut, "d_below_floor", flat_ring(params), 20)
    closed = await bench.until(lambda s: s.cp_en == 1, CALIBRATION_LIMIT, "release after a flat ring")
    if closed is not None:
        result = check_calibration(bench, 20)
        if result is not None:
            bench.figure("d", result["d"])
            bench.check(result["d"] < trim.D_FLOOR, f"d {result['d']} not below D_FLOOR")
        bench.check(closed.cal_error == 1 and closed.code == trim.CODE_DEFAULT,
                    f"cal_error {closed.cal_error} and code {closed.code} with d below its floor")
    return bench


@scenario
async def dead_fb(dut):
    params, _ = parameter_set("tt")
    bench = Bench(dut, "dead_fb", params, 20)
    bench.inject(fb_dead=True)
    await bench.start()
    closed = await bench.until(lambda s: s.cp_en == 1, CALIBRATION_LIMIT, "release with a dead fb")
    if closed is not None:
        check_calibration(bench, 20)
        bench.check((closed.range_, closed.band, closed.code, closed.cal_error) == (3, 7, trim.CODE_DEFAULT, 1),
                    f"range {closed.range_}, band {closed.band}, code {closed.code}, cal_error {closed.cal_error}")
        await bench.cycles(10 * LOCK_CYCLES)
        bench.check(not bench.rises("lock"), "lock asserted with a dead fb")
        bench.check(bench.last.state == STATE["track"], "sequencer left tracking with a dead fb")
    return bench


@scenario
async def n_written_after_reset(dut):
    params, _ = parameter_set("tt")
    bench = Bench(dut, "n_written_after_reset", params, 16)
    await bench.start()
    await bench.cycles(4)
    await bench.write(ADDR_N, 16)
    await calibrate_and_lock(bench, 16, bench.reset_half, 0)
    check_bias_wait(bench)
    return bench


@scenario
async def standby_at_reset(dut):
    params, _ = parameter_set("tt")
    bench = Bench(dut, "standby_at_reset", params, 20)
    await bench.start(standby_req=1)
    await bench.cycles(30)
    bench.check(bench.last.state == STATE["standby"] and bench.last.vco_en == 0, "not in standby while requested")
    bench.request_standby(0)
    await calibrate_and_lock(bench, 20, bench.reset_half, 0)
    check_bias_wait(bench)
    return bench


async def restart_in(dut, name, waypoint, cycles_after=0, reached=None):
    bench = await start_at(dut, name, waypoint)
    seen = await bench.until(reached or WAYPOINTS[waypoint], CALIBRATION_LIMIT, f"{name}: state before the write")
    if seen is None:
        return bench
    await bench.cycles(cycles_after)
    write_half = len(bench.samples)
    await bench.write(ADDR_N, 15)
    await recalibrated(bench, 15, write_half)
    return bench


@scenario
async def restart_in_range_search(dut):
    return await restart_in(dut, "restart_in_range_search", "range", 200)


@scenario
async def restart_in_band_search(dut):
    return await restart_in(dut, "restart_in_band_search", "band", 500)


@scenario
async def restart_in_trim(dut):
    return await restart_in(dut, "restart_in_trim", "trim_hi", 1000)


@scenario
async def restart_in_release(dut):
    return await restart_in(dut, "restart_in_release", "hold", 100)


@scenario
async def restart_before_lock(dut):
    return await restart_in(dut, "restart_before_lock", "track", 70)


@scenario
async def restart_when_locked(dut):
    return await restart_in(dut, "restart_when_locked", "closed", 10, lambda s: s.lock == 1)


@scenario
async def n_refused(dut):
    bench = await start_at(dut, "n_refused", "closed")
    await calibrate_and_lock(bench, 20, bench.reset_half, 0)
    for value in (11, 21, 0, 31, 255):
        await bench.write(ADDR_N, value)
        await bench.cycles(2)
        n = await bench.read(ADDR_N)
        status = await bench.read(ADDR_STATUS)
        bench.check(n == 20 and bench.last.n == 20, f"N {n} after a write of {value}")
        bench.check(status & 0x8, f"refused flag clear after a write of {value}")
        bench.check(status & 0x1 and bench.last.lock == 1, f"lock lost after a refused write of {value}")
        bench.check(bench.last.state == STATE["track"], f"search restarted by a refused write of {value}")
    write_half = len(bench.samples)
    await bench.write(ADDR_N, 18)
    await bench.cycles(2)
    status = await bench.read(ADDR_STATUS)
    bench.check(not status & 0x8, "refused flag still set after an accepted write")
    await recalibrated(bench, 18, write_half)
    return bench


async def enter_standby(bench, through, tracking=False):
    request_half = len(bench.samples)
    if through == "pin":
        bench.request_standby(1)
    else:
        await bench.write(ADDR_STANDBY, STANDBY_BIT | (TRACK_BIT if tracking else 0))
    if await bench.until(state_is("standby"), 6, "standby entry") is not None:
        check_entry(bench, request_half)


async def leave_standby(bench, through, tracking=False):
    exit_half = len(bench.samples)
    if through == "pin":
        bench.request_standby(0)
    else:
        await bench.write(ADDR_STANDBY, TRACK_BIT if tracking else 0)
    return exit_half


def check_entry(bench, request_half):
    # detector, pump and preset off on a falling edge, ring, buffer and divider on the next rising edge
    samples = bench.samples
    parks = [half for half in range(request_half, len(samples)) if samples[half].state == STATE["park"]]
    if not bench.check(parks and parks[0] + 2 < len(samples), "no park state at the standby entry"):
        return
    park = parks[0]
    before, pump_off, ring_off = samples[park], samples[park + 1], samples[park + 2]
    bench.check(before.rising, "park state entered on a falling edge")
    bench.check(pump_off.cp_en == 0 and pump_off.pfd_rstb == 0 and pump_off.preset == LOOP,
                "pump, detector or preset still on at the falling edge of the entry")
    bench.check((pump_off.vco_en, pump_off.buf_en, pump_off.div_rstb) == (before.vco_en, before.buf_en,
                                                                          before.div_rstb),
                "ring, buffer or divider changed with the pump at the entry")
    bench.check(ring_off.vco_en == 0 and ring_off.buf_en == 0 and ring_off.div_rstb == 0
                and ring_off.state == STATE["standby"],
                "ring, buffer or divider not off on the rising edge after the pump at the entry")


async def standby_when_locked(dut, name, through):
    bench = await start_at(dut, name, "closed")
    await calibrate_and_lock(bench, 20, bench.reset_half, 0)
    held = codes_of(bench.last)
    await enter_standby(bench, through)
    if through == "register":
        bench.check(await bench.read(ADDR_STANDBY) == 1, "standby bit does not read back")
    await check_standby(bench, held)
    exit_half = await leave_standby(bench, through)
    await fast_exit(bench, exit_half)
    bench.check(codes_of(bench.last) == held, "codes changed over a standby")
    await bench.cycles(2 * LOCK_CYCLES)
    check_locked_frequency(bench, 20)
    return bench


@scenario
async def standby_pin_locked(dut):
    return await standby_when_locked(dut, "standby_pin_locked", "pin")


@scenario
async def standby_bit_locked(dut):
    return await standby_when_locked(dut, "standby_bit_locked", "register")


async def standby_during(dut, name, through, waypoint, cycles_after):
    bench = await start_at(dut, name, waypoint)
    await bench.until(WAYPOINTS[waypoint], CALIBRATION_LIMIT, f"{name}: state before standby")
    await bench.cycles(cycles_after)
    held = codes_of(bench.last)
    await enter_standby(bench, through)
    await check_standby(bench, held)
    exit_half = await leave_standby(bench, through)
    await recalibrated(bench, 20, exit_half)
    return bench


@scenario
async def standby_pin_in_band_search(dut):
    return await standby_during(dut, "standby_pin_in_band_search", "pin", "band", 300)


@scenario
async def standby_bit_in_trim(dut):
    return await standby_during(dut, "standby_bit_in_trim", "register", "trim_lo", 700)


@scenario
async def writes_in_standby(dut):
    bench = await start_at(dut, "writes_in_standby", "closed")
    await calibrate_and_lock(bench, 20, bench.reset_half, 0)
    n = 20
    for address, value, field in ((ADDR_N, 14, "n"), (ADDR_BAND, 2, "band"), (ADDR_RANGE, 3, "range_"),
                                  (ADDR_CODE, 50, "code")):
        held = codes_of(bench.last)
        await enter_standby(bench, "pin")
        await bench.cycles(10)
        await bench.write(address, value)
        await bench.cycles(2)
        held[field] = value
        bench.check(await bench.read(address) == value, f"{field} write in standby does not read back")
        await check_standby(bench, held)
        if address == ADDR_N:
            n = value
        exit_half = await leave_standby(bench, "pin")
        await recalibrated(bench, n, exit_half)
    return bench


@scenario
async def standby_exit_timing(dut):
    # A slip left in the synchroniser at entry and slips in the first cycles after the exit must not count.
    bench = await start_at(dut, "standby_exit_timing", "closed")
    await calibrate_and_lock(bench, 20, bench.reset_half, 0)
    bench.request_standby(1)
    bench.force_slip = True
    await bench.until(state_is("standby"), 6, "standby entry")
    bench.force_slip = False
    await bench.cycles(4)
    bench.check(value_of(bench.ctrl.slip_q) == 1, "no stale slip held in the synchroniser for this test")
    await bench.cycles(200)
    exit_half = await leave_standby(bench, "pin")
    await fast_exit(bench, exit_half, slips_after_release=SLIP_IGNORE_CYCLES)
    return bench


async def frequency_step(dut, name, scale, mask_slip=False):
    # The scale puts N times the reference outside the band's whole tuning range.
    bench = await start_at(dut, name, "closed")
    await calibrate_and_lock(bench, 20, bench.reset_half, 0)
    step_half = len(bench.samples)
    bench.mask_slip = mask_slip
    bench.inject(frequency_scale=scale)
    lost = await bench.until(lambda s: s.lock == 0, 3 * LOCK_CYCLES, "loss of lock at a wrong frequency")
    if lost is not None:
        cycles = (lost.half - step_half) / 2
        edges = bench.fb_count(lost.half - 2 * LOCK_CYCLES, lost.half)
        bench.figure("loss_cycles", cycles)
        bench.figure("fb_edges_last_window", edges)
        if mask_slip:
            # without slip only a window count off by two or more can drop lock
            bench.check(abs(edges - LOCK_CYCLES) >= 2, f"lock lost on a window of {edges} fb edges")
        else:
            bench.check(cycles < LOCK_CYCLES, f"lock lost {cycles} cycles after the step, later than eight slips")
        error = bench.chip.phase_error
        if bench.check(error is not None, "no phase error from the chip model"):
            bench.figure("phase_error_ns", round(1e9 * error, 2))
            bench.check((error < 0) == (scale > 1), f"phase error {error:.3g} s has the wrong sign for a "
                                                    f"frequency scale of {scale}")
    await bench.cycles(8 * LOCK_CYCLES)
    bench.check(not bench.rises("lock", step_half), "lock asserted again at a wrong frequency")
    return bench


@scenario
async def wrong_frequency_fast(dut):
    return await frequency_step(dut, "wrong_frequency_fast", 1.6)


@scenario
async def wrong_frequency_slow(dut):
    return await frequency_step(dut, "wrong_frequency_slow", 0.6)


@scenario
async def wrong_frequency_without_slip(dut):
    return await frequency_step(dut, "wrong_frequency_without_slip", 1.6, mask_slip=True)


@scenario
async def count_errors(dut):
    # a window off by one keeps lock, one off by two drops it
    bench = await start_at(dut, "count_errors", "closed")
    await calibrate_and_lock(bench, 20, bench.reset_half, 0)
    for extra, dropped, keeps in ((1, 0, True), (0, 1, True), (2, 0, False), (0, 2, False)):
        if bench.last.lock == 0:
            relocked = await bench.until(lambda s: s.lock == 1, 8 * LOCK_CYCLES, "lock again after a bad window")
            if relocked is None:
                return bench
        await bench.until(lambda s: value_of(bench.ctrl.timer_q) == 40, 2 * LOCK_CYCLES, "window start")
        bench.extra_fb, bench.dropped_fb = extra, dropped
        await bench.cycles(LOCK_CYCLES)
        bench.check((bench.last.lock == 1) == keeps,
                    f"lock {bench.last.lock} after a window with {extra} extra and {dropped} missing fb edges")
    return bench


@scenario
async def fb_at_reference_edge(dut):
    # fb edges on either side of the rising reference edge must still give exact windows
    params, _ = parameter_set("tt")
    bench = Bench(dut, "fb_at_reference_edge", params, 20)
    bench.straddle = random.Random(5)
    await bench.start()
    locked = await calibrate_and_lock(bench, 20, bench.reset_half, 0)
    if locked is not None:
        await bench.cycles(8 * LOCK_CYCLES)
        counts = [count for half, count in bench.lock_windows if half > locked]
        bench.figure("windows_after_lock", len(counts))
        bench.check(len(counts) >= 8 and all(count == LOCK_CYCLES for count in counts),
                    f"lock window counts {sorted(set(counts))} with fb at the rising edge")
        bench.check(bench.last.lock == 1, "lock lost with fb at the rising edge")
    return bench


@scenario
async def slips_in_a_window(dut):
    # seven slips in one window keep lock, the eighth drops it
    bench = await start_at(dut, "slips_in_a_window", "closed")
    await calibrate_and_lock(bench, 20, bench.reset_half, 0)
    for slips, keeps in ((7, True), (8, False)):
        await bench.until(lambda s: value_of(bench.ctrl.timer_q) == 50, 2 * LOCK_CYCLES, "window start")
        bench.force_slip = True
        await bench.cycles(slips)
        bench.force_slip = False
        slipped = len(bench.samples) - 1
        bench.check(bench.fb_count(slipped - 2 * LOCK_CYCLES, slipped) == LOCK_CYCLES,
                    "fb count moved while slips were forced")
        await bench.cycles(LOCK_CYCLES)
        bench.check((bench.last.lock == 1) == keeps,
                    f"lock {bench.last.lock} after {slips} slips in a window")
        if keeps:
            continue
        relocked = await bench.until(lambda s: s.lock == 1, 8 * LOCK_CYCLES, "lock again after the slips")
        if relocked is not None:
            bench.figure("relock_cycles", (relocked.half - slipped) / 2)
    return bench


@scenario
async def standby_with_fb_late(dut):
    # Standby comes in the first cycles after an exit, while fb lags its reference edge by about 1 ns. The
    # detector must stop before the divider so that this fb edge still ends the up pulse.
    bench = await start_at(dut, "standby_with_fb_late", "closed")
    await calibrate_and_lock(bench, 20, bench.reset_half, 0)
    await enter_standby(bench, "pin")
    await bench.cycles(10)
    bench.chip.restart_error = FB_LAG

    # The bit is written on the rising edge after the divider's release, so the sequencer sees it on the
    # loop's first reference edge, whose fb edge is the divider's first.
    exit_half = await leave_standby(bench, "pin")
    released = await bench.until(lambda s: s.half > exit_half and s.div_rstb == 1, 20, "divider release at the exit")
    if released is None:
        return bench
    request_half = len(bench.samples)
    await enter_standby(bench, "register")
    samples = bench.samples
    parks = [half for half in range(request_half, len(samples)) if samples[half].state == STATE["park"]]
    if not parks:
        return bench
    park = parks[0]

    # the last reference edge that the detector sees is the one of the park state
    chip = bench.chip
    half_period = 0.5 / bench.params.fref
    compared = [(up_time, error) for up_time, error in chip.errors if up_time > (park - 1) * half_period]
    if not bench.check(len(compared) == 1 and abs(compared[0][0] - park * half_period) < 1e-12,
                       f"detector comparisons {compared} after the entry, expected one at the park state's edge"):
        return bench
    error = compared[0][1]
    bench.figure("entry_phase_error_ns", round(1e9 * error, 3))
    bench.check(0.5 * FB_LAG < error < 1.5 * FB_LAG, f"fb lagged by {1e9 * error:.3f} ns at the entry, "
                                                     f"expected about {1e9 * FB_LAG:.1f} ns")
    edge_ps = samples[park].time_ps + 1e12 * error
    bench.check(any(abs(time - edge_ps) <= 2 for time in bench.fb_times),
                "the fb edge that ended the entry's up pulse never reached fb_i")
    bench.check(not chip.up and not chip.dn, "detector left set after the entry")

    # the charge of that one pulse, where a swallowed fb edge would leave up on until the falling edge
    step = bench.charges[park + 1] - bench.charges[park - 1]
    pulse = chip._pump(bench.last.code)[0](chip.vctrl) * error
    bench.figure("entry_step_mv", round(1e3 * step / (chip.params.c2 + chip.params.c3), 3))
    bench.check(0.7 < step / pulse < 1.3, f"entry moved {1e15 * step:.1f} fC against {1e15 * pulse:.1f} fC "
                                          "of the lagging fb edge's up pulse")
    return bench


# loss of lock

@scenario
async def lasting_loss_of_lock(dut):
    # the ring's curve moves out of the band, so the loop cannot lock again until a new search
    bench = await start_at(dut, "lasting_loss_of_lock", "closed")
    await calibrate_and_lock(bench, 20, bench.reset_half, 0)
    last = bench.last
    band = LEFT_BAND_SCALE * np.asarray(bench.params.ring.curve(last.range_, last.band))
    bench.check(band.max() < 20 * bench.params.fref or band.min() > 20 * bench.params.fref,
                f"a scale of {LEFT_BAND_SCALE} leaves 1000 MHz inside band {last.band}")
    bench.inject(frequency_scale=LEFT_BAND_SCALE)
    lost = await bench.until(lambda s: s.lock == 0, 3 * LOCK_CYCLES, "loss of lock")
    if lost is None:
        return bench
    search = await bench.until(state_is("bias", "range"), (trim.LOSS_WINDOWS + 3) * LOCK_CYCLES,
                               "new search after a lasting loss of lock")
    if search is None:
        return bench
    cycles = (search.half - lost.half) / 2
    bench.figure("loss_to_search_cycles", cycles)
    bench.check((trim.LOSS_WINDOWS - 1) * LOCK_CYCLES < cycles <= (trim.LOSS_WINDOWS + 1) * LOCK_CYCLES,
                f"search {cycles} cycles after the loss of lock, expected {trim.LOSS_WINDOWS} windows")
    bench.check(not bench.rises("lock", lost.half, search.half), "lock declared outside the band")
    await recalibrated(bench, 20, lost.half)
    return bench


@scenario
async def short_upset(dut):
    # eight forced slips drop lock while the ring's curve steps by 1%, which the loop follows, so lock
    # returns and no search follows
    bench = await start_at(dut, "short_upset", "closed")
    await calibrate_and_lock(bench, 20, bench.reset_half, 0)
    held = codes_of(bench.last)
    await bench.until(lambda s: value_of(bench.ctrl.timer_q) == 50, 2 * LOCK_CYCLES, "window start")
    upset_half = len(bench.samples)
    bench.inject(frequency_scale=1.01)
    bench.force_slip = True
    await bench.cycles(LOCK_SLIPS)
    bench.force_slip = False
    lost = await bench.until(lambda s: s.lock == 0, LOCK_CYCLES, "loss of lock at the slips")
    if lost is None:
        return bench
    relocked = await bench.until(lambda s: s.lock == 1, trim.LOSS_WINDOWS * LOCK_CYCLES, "lock after the upset")
    if relocked is None:
        return bench
    bench.figure("relock_cycles", (relocked.half - lost.half) / 2)
    await bench.cycles((trim.LOSS_WINDOWS + 2) * LOCK_CYCLES - (len(bench.samples) - lost.half) // 2)
    bench.check(not any(s.state in (STATE["bias"], STATE["range"]) for s in bench.samples[upset_half:]),
                "a search followed an upset that the loop recovered from")
    bench.check(bench.last.lock == 1, "lock not held after the upset")
    bench.check(codes_of(bench.last) == held, "codes changed after the upset")
    return bench


# drift tracking in standby

def pin_changes(bench, field, start, stop, rising_to):
    return [half for half, old, new in bench.changes(field, start, stop) if (old, new) == (1 - rising_to, rising_to)]


def check_burst(bench, wake, n):
    # One burst from the ring's wake: the pin order and timing, the count and the direction that trim.py
    # gives for it. Returns (direction, release half), or None when the burst cannot be read.
    samples = bench.samples
    stops = [half for half in range(wake + 1, len(samples)) if samples[half].vco_en == 0]
    if not bench.check(stops, "burst never ended"):
        return None
    stop = stops[0]
    parked = wake
    while parked > 0 and samples[parked - 1].state == STATE["standby"]:
        parked -= 1
    bench.check((wake - parked) == 2 * trim.TRACK_PERIOD_CYCLES,
                f"burst after {(wake - parked) / 2} cycles parked, expected {trim.TRACK_PERIOD_CYCLES}")
    bench.check(samples[wake].rising and samples[wake].state == STATE["drift_wake"], "burst woke on a falling edge")
    burst = samples[wake:stop + 1]
    bench.check(all(s.buf_en == 0 and s.preset == LOOP and s.bias_en == 1 and s.lock == 0 for s in burst),
                "buffer, preset, bias or lock off its standby level in a burst")

    span = (wake, stop + 1)
    divider_on = pin_changes(bench, "div_rstb", *span, 1)
    divider_off = pin_changes(bench, "div_rstb", *span, 0)
    closes = pin_changes(bench, "cp_en", *span, 1)
    opens = pin_changes(bench, "cp_en", *span, 0)
    ratios = bench.changes("n", *span)
    if not bench.check(len(divider_on) == 2 and len(divider_off) == 2 and divider_off[1] == stop
                       and len(closes) == 1 and len(opens) == 1 and len(ratios) == 2,
                       f"burst pins: divider on {divider_on}, off {divider_off}, pump on {closes}, off {opens}, "
                       f"n {ratios}"):
        return None
    count_start, release = divider_on
    sampled = count_start + 2 * trim.TRACK_COUNT_CYCLES

    # count from a falling edge at N, sampled on the falling edge TRACK_COUNT_CYCLES later
    bench.check(count_start - wake == 2 * trim.TRACK_WAKE_CYCLES + 1 and not samples[count_start].rising,
                f"divider released {(count_start - wake) / 2} cycles after the ring, expected "
                f"{trim.TRACK_WAKE_CYCLES + 0.5} on a falling edge")
    bench.check(all(s.n == n for s in samples[wake:divider_off[0] + 1]), "n changed during the count")
    bench.check(divider_off[0] > sampled, "divider reset before the count was sampled")
    count = sum(1 for t in bench.fb_times if samples[count_start].time_ps <= t < samples[sampled].time_ps)
    direction = trim.track_direction(count)
    ratio = trim.track_ratio(n, direction)

    # pulse at the ratio: reset, ratio, release on a rising edge, detector and pump for one cycle
    (set_half, old, new), (back_half, back_old, back_new) = ratios
    bench.check((old, new, back_old, back_new) == (n, ratio, ratio, n),
                f"n went {old}, {new}, {back_new} for a count of {count}, trim.py gives the ratio {ratio}")
    bench.check(divider_off[0] < set_half < release and samples[set_half].rising and samples[release].rising,
                "ratio not set with the divider in reset, or divider released on a falling edge")
    bench.check(closes[0] == release + 1 and opens[0] == closes[0] + 2,
                f"pump on {(closes[0] - release) / 2} cycles after the release for {(opens[0] - closes[0]) / 2}")
    bench.check(all(samples[half].pfd_rstb == samples[half].cp_en for half in range(wake, stop + 1)),
                "detector reset and pump enable part company in a burst")
    bench.check(stop == opens[0] + 1 and back_half == stop and samples[stop].state == STATE["standby"],
                "ring, divider and n not back at their standby levels on the rising edge after the pump")
    bench.figure("counts", bench.figures.get("counts", "") + f"{count} ")
    return direction, release


def check_pulse(bench, direction, release, restart_error):
    # The divider counts the changed ratio from its release, and the detector and the pump turn the
    # reference edge and that fb edge into charge on the filter.
    samples = bench.samples
    chip = bench.chip
    ratio = samples[release].n
    frequency = bench.ring_frequencies[release]
    release_ps = samples[release].time_ps
    edges = [t for t in bench.fb_times if t > release_ps]
    if not bench.check(edges, "no fb edge after the pulse's release"):
        return
    expected_ps = release_ps + 1e12 * (restart_error + ratio / frequency)
    # a tenth of a ring period, as the up pulse speeds the ring before its fb edge
    bench.check(abs(edges[0] - expected_ps) < 0.1e12 / frequency,
                f"fb edge {edges[0] - release_ps} ps after the release at ratio {ratio}, expected "
                f"{expected_ps - release_ps:.0f} ps")

    half_period = 0.5 / bench.params.fref
    reference = release + 2
    compared = [error for up_time, error in chip.errors if abs(up_time - reference * half_period) < 1e-12]
    if not bench.check(len(compared) == 1, "detector saw no pulse at the reference edge after the release"):
        return
    error = compared[0]
    bench.check((error > 0) == (direction > 0), f"pulse of {1e9 * error:.3f} ns for a direction of {direction}")
    bench.check(abs(1e12 * error - (edges[0] - samples[reference].time_ps)) <= 2,
                "the pulse did not end at the divider's fb edge")
    step = bench.charges[reference + 1] - bench.charges[release]
    up, down = chip._pump(samples[release].code)[:2]
    pulse = (up if direction > 0 else down)(chip.vctrl) * error
    bench.check(0.7 < step / pulse < 1.3, f"pulse moved {1e15 * step:.1f} fC against {1e15 * pulse:.1f} fC of "
                                          "pump current over its width")
    return step / (chip.params.c2 + chip.params.c3)


async def drift_bursts(bench, steps, n, restart_error):
    # one burst for each step of the ring's scale, applied in standby before it
    results = []
    for step in steps:
        bench.inject(frequency_scale=bench.chip.frequency_scale * (1 + step))
        wake = await bench.until(state_is("drift_wake"), trim.TRACK_PERIOD_CYCLES + 100, "drift burst")
        if wake is None:
            return results
        if await bench.until(state_is("standby"), 60, "end of a drift burst") is None:
            return results
        burst = check_burst(bench, wake.half, n)
        if burst is None:
            return results
        direction, release = burst
        moved = check_pulse(bench, direction, release, restart_error)
        results.append((direction, moved, bench.ring_frequencies[release] / (n * bench.params.fref) - 1))
    return results


def check_tracked(bench, net, n, start=None):
    # the controller's tracked lock point, the trim's offset (or start) moved by track_step(N) for each net pulse
    calibration = trim_on_counts(calibration_measurements(bench, 0), n, bench.params.fref)
    origin = 4 * (trim.TRIM_CYCLES - calibration["count_lo"]) if start is None else start
    expected = origin + net * trim.track_step(n)
    tracked = signed_value_of(bench.ctrl.tracked_q)
    bench.check(tracked == expected, f"tracked lock point {tracked} after {net} net pulses, expected {expected}")


def signs(results):
    return "".join("+" if direction > 0 else "-" for direction, *_ in results)


@scenario
async def drift_tracked(dut):
    # The ring slows, then speeds up, over a standby with tracking on. Each pulse follows its count, the
    # pulses follow the drift, and the exit, in the middle of a burst, relocks fast.
    bench = await start_at(dut, "drift_tracked", "closed")
    await calibrate_and_lock(bench, 20, bench.reset_half, 0)
    held = codes_of(bench.last)
    bench.chip.restart_error = DRIFT_RESTART_ERROR
    await bench.write(ADDR_STANDBY, TRACK_BIT)
    bench.check(await bench.read(ADDR_STANDBY) == TRACK_BIT, "tracking bit does not read back")
    await enter_standby(bench, "pin")

    slower = await drift_bursts(bench, DRIFT_SLOWER, 20, DRIFT_RESTART_ERROR)
    faster = await drift_bursts(bench, DRIFT_FASTER, 20, DRIFT_RESTART_ERROR)
    bench.figure("pulses", signs(slower) + signs(faster))
    bench.figure("ring_error_pct", " ".join(f"{100 * error:+.3f}" for *_, error in slower + faster))
    bench.figure("pulse_mv", " ".join(f"{1e3 * moved:+.2f}" for _, moved, _ in slower + faster if moved))
    bench.check(len(slower) == len(DRIFT_SLOWER) and all(direction > 0 for direction, *_ in slower),
                f"pulses {signs(slower)} while the ring slowed, expected every one up")
    bench.check(len(faster) == len(DRIFT_FASTER) and all(direction < 0 for direction, *_ in faster),
                f"pulses {signs(faster)} while the ring sped up, expected every one down")
    check_tracked(bench, sum(direction for direction, *_ in slower + faster), 20)

    if await bench.until(state_is("drift_count"), trim.TRACK_PERIOD_CYCLES + 100, "burst before the exit") is None:
        return bench
    exit_half = await leave_standby(bench, "pin")
    await fast_exit(bench, exit_half)
    bench.check(codes_of(bench.last) == held, "codes changed over a tracked standby")
    await bench.cycles(2 * LOCK_CYCLES)
    check_locked_frequency(bench, 20)
    return bench


def check_calibration_in_standby(bench, wake, start_half, expected_preset):
    # From the stale burst's wake on, the buffer stays off. The search from start_half holds the nearest
    # preset with the ring on and the divider in reset, then parks in the entry's order instead of a
    # release. Returns the half of the park, or None.
    samples = bench.samples
    parks = [half for half in range(start_half, len(samples)) if samples[half].state == STATE["park"]]
    if not bench.check(parks, "calibration in standby never parked"):
        return None
    park = parks[0]
    held = park
    while held > start_half and samples[held - 1].preset == expected_preset and samples[held - 1].div_rstb == 0 \
            and samples[held - 1].vco_en == 1:
        held -= 1
    hold = (park + 1 - held) / 2
    bench.figure("preset_hold_cycles", hold)
    bench.check(hold >= HOLD_CYCLES, f"preset {expected_preset} held {hold} cycles before the park, trim.py gives "
                                     "the preset of the new lock point")
    bench.check(not any(s.cp_en or s.pfd_rstb for s in samples[start_half:park + 3]),
                "pump or detector on during the calibration in standby")
    bench.check(not any(s.buf_en for s in samples[wake:]), "buffer on during the calibration in standby")
    check_entry(bench, park)
    return park


async def track_until_stale(bench, params, step):
    # bursts with the ring slowed by step before each, up to the one whose pulse makes trim.track_stale true;
    # returns (count_lo, d, pulses, wake half of the last burst)
    calibration = trim_on_counts(calibration_measurements(bench, 0), 20, params.fref)
    count_lo, d = calibration["count_lo"], calibration["d"]
    bench.figure("lock_point_v", round(trim.lock_point(count_lo, count_lo + d), 3))
    bench.figure("count_lo", count_lo)
    bench.figure("d", d)
    bench.chip.restart_error = DRIFT_RESTART_ERROR
    await enter_standby(bench, "register", tracking=True)

    pulses, wake = 0, None
    while not trim.track_stale(count_lo, d, pulses, 20) and abs(pulses) < 8:
        wake = len(bench.samples)
        results = await drift_bursts(bench, (step,), 20, DRIFT_RESTART_ERROR)
        if not bench.check(results and results[0][0] > 0, f"burst gave {signs(results)} while the ring slowed"):
            return None
        pulses += 1
        stale = trim.track_stale(count_lo, d, pulses, 20)
        if not stale:
            check_tracked(bench, pulses, 20)
        bench.check(value_of(bench.ctrl.calibrated_q) == int(not stale),
                    f"calibration mark {value_of(bench.ctrl.calibrated_q)} after {pulses} pulses")
    bench.figure("pulses_to_stale", pulses)
    bench.check(pulses <= 4, f"stale only after {pulses} pulses")
    return count_lo, d, pulses, wake


def stale_parameters():
    # bands 5 and 6 redrawn so that the trim's lock point at N = 20 lies 0.021 V below the top of the window
    params, _ = parameter_set("tt")
    range_ = trim_on_table(params, 20)["range"]
    return bent_bands(params, range_, 5, 6, (832e6, 902e6, 972e6), (990e6, 1110e6, 1230e6))


async def stale_search(dut, name, fb_dead=False):
    # calibrated and locked at N = 20, tracked in standby up to the burst that leaves the window, then the
    # start of the calibration in standby; None in place of the rest where a step failed
    params = stale_parameters()
    bench = await cold_start(dut, name, params, 20)
    if await calibrate_and_lock(bench, 20, bench.reset_half, 0) is None:
        return bench, None
    before = codes_of(bench.last)
    stale = await track_until_stale(bench, params, DRIFT_STALE_STEP)
    if stale is None:
        return bench, None
    *_, wake = stale

    if fb_dead:
        bench.inject(fb_dead=True)
    start_measurement = len(bench.measurements)
    search = await bench.until(state_is("bias"), 8, "calibration in standby after the stale burst")
    if search is None:
        return bench, None
    return bench, (before, wake, start_measurement, search)


@scenario
async def drift_stale(dut):
    # A lock point 0.021 V below the top of the window, then a ring that slows. A few up pulses take the
    # tracked point out of the window, and the controller calibrates again in standby with clk_out quiet,
    # parks at the new band, tracks on from there, and the exit relocks fast.
    # the search follows the stale burst's park
    bench, started = await stale_search(dut, "drift_stale")
    if started is None:
        return bench
    before, wake, start_measurement, search = started
    parked = await bench.until(state_is("park"), CALIBRATION_LIMIT, "park after the calibration in standby")
    if parked is None:
        return bench
    await bench.cycles(2)
    result = check_calibration(bench, 20, start_measurement)
    if result is None:
        return bench
    park = check_calibration_in_standby(bench, wake, search.half, nearest_preset_of(result))
    if park is None:
        return bench
    bench.figure("calibration_in_standby_cycles", (park - search.half) / 2)
    bench.figure("band_before", before["band"])
    bench.check(bench.last.band != before["band"], f"band {bench.last.band} unchanged by the calibration in standby")
    bench.check(value_of(bench.ctrl.calibrated_q) == 1, "calibration in standby not marked fresh")
    preset_start = trim.preset_offset(trim.nearest_preset(result["count_lo"], result["d"]), result["d"])
    check_tracked(bench, 0, 20, preset_start)
    held = codes_of(bench.last)
    await check_standby(bench, held)

    # tracking goes on from the new calibration, a period after the park
    results = await drift_bursts(bench, (0.0,), 20, DRIFT_RESTART_ERROR)
    if not bench.check(len(results) == 1, "no burst after the calibration in standby"):
        return bench
    check_tracked(bench, results[0][0], 20, preset_start)
    bench.check(not any(s.buf_en for s in bench.samples[wake:]), "buffer on in standby")

    exit_half = await leave_standby(bench, "register", tracking=True)
    locked = await fast_exit(bench, exit_half)
    if locked is not None:
        bench.figure("exit_to_lock_cycles", (locked.half - exit_half) / 2)
    bench.check(codes_of(bench.last) == held, "codes changed between the calibration in standby and the exit")
    await bench.cycles(2 * LOCK_CYCLES)
    check_locked_frequency(bench, 20)
    return bench


@scenario
async def drift_stale_fb_dead(dut):
    # As drift_stale, but fb is dead during the calibration in standby, which ends with cal_error. The
    # calibration stays stale, tracking stops, and the exit searches again.
    bench, started = await stale_search(dut, "drift_stale_fb_dead", fb_dead=True)
    if started is None:
        return bench
    _, wake, start_measurement, search = started
    if await bench.until(state_is("park"), CALIBRATION_LIMIT, "park after the calibration in standby") is None:
        return bench
    await bench.cycles(2)
    result = check_calibration(bench, 20, start_measurement)
    bench.check(bench.last.cal_error == 1, "no cal_error from a calibration in standby with a dead fb")
    bench.figure("cal_error_in_standby", bench.last.cal_error)
    if result is not None:
        check_calibration_in_standby(bench, wake, search.half, nearest_preset_of(result))
    bench.check(value_of(bench.ctrl.calibrated_q) == 0, "failed calibration in standby marked fresh")

    # no burst after the failed calibration
    parked_half = len(bench.samples)
    await bench.cycles(trim.TRACK_PERIOD_CYCLES * 5 // 4)
    bench.check(all(s.vco_en == 0 and s.state == STATE["standby"] for s in bench.samples[parked_half:]),
                "tracking went on after a failed calibration in standby")
    bench.inject(fb_dead=False)
    exit_half = await leave_standby(bench, "register", tracking=True)
    await recalibrated(bench, 20, exit_half)
    bench.check(bench.last.cal_error == 0, "cal_error not cleared by the search after the exit")
    return bench


@scenario
async def drift_stale_exit_in_search(dut):
    # As drift_stale, but the exit is requested during the band search in standby. The search goes on to
    # an ordinary release with the buffer on from the exit, and the loop locks after four windows.
    bench, started = await stale_search(dut, "drift_stale_exit_in_search")
    if started is None:
        return bench
    _, wake, start_measurement, search = started
    if await bench.until(state_is("band"), CALIBRATION_LIMIT, "band search in standby") is None:
        return bench
    await bench.cycles(100)
    exit_half = await leave_standby(bench, "register", tracking=True)
    await calibrate_and_lock(bench, 20, search.half, start_measurement)
    samples = bench.samples
    buffer_on = bench.rises("buf_en", wake)
    if bench.check(len(buffer_on) == 1, f"buffer switched on {len(buffer_on)} times after the stale burst"):
        # the request passes the synchroniser and the register, so the buffer follows within four cycles
        bench.figure("buffer_after_exit_cycles", (buffer_on[0] - exit_half) / 2)
        bench.check(0 < buffer_on[0] - exit_half <= 8 and all(s.buf_en for s in samples[buffer_on[0]:]),
                    f"buffer on {(buffer_on[0] - exit_half) / 2} cycles after the exit, or off again")
    bench.check(not any(s.state == STATE["park"] for s in samples[search.half:]), "search parked after the exit")
    return bench


@scenario
async def standby_long_without_tracking(dut):
    # with the tracking bit clear, every pin keeps its standby level for longer than a tracking period
    bench = await start_at(dut, "standby_long_without_tracking", "closed")
    await calibrate_and_lock(bench, 20, bench.reset_half, 0)
    held = codes_of(bench.last)
    await enter_standby(bench, "register")
    start = len(bench.samples)
    bench.inject(frequency_scale=0.99)
    await check_standby(bench, held)
    await bench.cycles(trim.TRACK_PERIOD_CYCLES * 5 // 4)
    moved = [s.half for s in bench.samples[start:] if (s.cp_en, s.pfd_rstb, s.vco_en, s.buf_en, s.div_rstb, s.bias_en,
                                                      s.preset, s.n, s.state) != (0, 0, 0, 0, 0, 1, LOOP, 20,
                                                                                   STATE["standby"])]
    bench.figure("standby_cycles", (len(bench.samples) - start) / 2)
    bench.check(not moved, f"a pin left its standby level at half {moved[:1]}")
    bench.check(value_of(bench.ctrl.drift_timer_q) == 0, "drift timer ran with tracking off")
    exit_half = await leave_standby(bench, "register")
    await fast_exit(bench, exit_half)
    return bench
