import bisect
import dataclasses
import math

import numpy as np
from scipy.optimize import brentq

from bolster_ring.model import filter as loop_filter
from bolster_ring.model.parameters import LoopParameters, ParameterError

# The preset amplifier is not measured by a block bench. Its slew is the plan's figure, and its 100 ohm
# output resistance in closed loop is assumed. The bias time is the slowest corner of the bias_settle deck
# (5.85 us at ss_hot, schematic), which the model bench does not run.
PRESET_SLEW_ESTIMATE = 80e-6
PRESET_GM_ESTIMATE = 10e-3
BIAS_SETTLE_ESTIMATE = 5.9e-6
RAIL_CONDUCTANCE = 10e-3
BOUNDARY = 1e-9

BANDS = 8
CODES = 64


@dataclasses.dataclass
class Controls:
    range_: int = 0
    band: int = 0
    code: int = 31
    preset: int = 0
    pfd_rstb: bool = False
    cp_en: bool = False
    vco_en: bool = False
    buf_en: bool = False
    div_rstb: bool = False
    bias_en: bool = False
    n: int = 20


@dataclasses.dataclass
class Half:
    fb: list
    slip: bool


class Curve:
    # piecewise-linear in vctrl and flat outside the knots, as numpy.interp
    def __init__(self, knots, values, scale=1.0, offset=0.0):
        self.knots = [float(v) for v in knots]
        values = [scale * float(f) + offset for f in values]
        self.lines = [(values[0], 0.0, self.knots[0])]
        for i in range(len(self.knots) - 1):
            slope = (values[i + 1] - values[i]) / (self.knots[i + 1] - self.knots[i])
            self.lines.append((values[i], slope, self.knots[i]))
        self.lines.append((values[-1], 0.0, self.knots[-1]))

    def interval(self, v):
        return bisect.bisect_right(self.knots, v)

    def __call__(self, v):
        value, slope, reference = self.lines[self.interval(v)]
        return value + slope * (v - reference)


def _crossing(trajectory, level, start, stop):
    return brentq(lambda t: trajectory.voltage(t) - level, start, stop, xtol=1e-18, rtol=1e-15)


class Phase:
    # ring cycles over [0, t] of one segment, exact for a piecewise-linear curve
    def __init__(self, trajectory, curve, duration):
        self.trajectory = trajectory
        self.curve = curve
        v_start, v_stop = trajectory.voltage(0.0), trajectory.voltage(duration)
        extrema = trajectory.extrema(duration)
        interval = curve.interval(v_start)
        if not extrema and interval == curve.interval(v_stop):
            self.pieces = [(0.0, duration, 0.0, curve.lines[interval], 0.0)]
            self.total = self._within(self.pieces[0], duration)
            return

        bounds = [0.0, *extrema, duration]

        # split where vctrl crosses a knot
        times = [0.0]
        for start, stop in zip(bounds[:-1], bounds[1:]):
            v_start, v_stop = trajectory.voltage(start), trajectory.voltage(stop)
            low, high = sorted((v_start, v_stop))
            knots = curve.knots[bisect.bisect_right(curve.knots, low):bisect.bisect_left(curve.knots, high)]
            crossings = [_crossing(trajectory, v, start, stop) for v in knots]
            times.extend(sorted(crossings))
            times.append(stop)

        self.pieces = []
        total = 0.0
        for start, stop in zip(times[:-1], times[1:]):
            if stop <= start:
                continue
            line = curve.lines[curve.interval(trajectory.voltage(0.5 * (start + stop)))]
            self.pieces.append((start, stop, total, line, trajectory.area(start)))
            total = self._within(self.pieces[-1], stop)
        self.total = total

    def _within(self, piece, t):
        start, _, before, (value, slope, reference), area_start = piece
        return before + (value - slope * reference) * (t - start) + slope * (self.trajectory.area(t) - area_start)

    def time_at(self, target):
        # Newton inside the piece that holds the target, kept inside its bracket
        for piece in self.pieces:
            if self._within(piece, piece[1]) >= target:
                break
        start, stop, before, (value, slope, reference), _ = piece
        low, high = start, stop
        t = start + (target - before) / max(self.curve(self.trajectory.voltage(start)), 1.0)
        for _ in range(60):
            if not low <= t <= high:
                t = 0.5 * (low + high)
            miss = self._within(piece, t) - target
            if miss > 0:
                high = t
            else:
                low = t
            rate = value + slope * (self.trajectory.voltage(t) - reference)
            if rate <= 0:
                t = 0.5 * (low + high)
                continue
            step = miss / rate
            t -= step
            if abs(step) < 1e-19 or high - low < 1e-19:
                break
        return min(max(t, start), stop)


class Chip:
    def __init__(self, params, restart_error=0.0, preset_gm=PRESET_GM_ESTIMATE,
                 preset_slew=PRESET_SLEW_ESTIMATE, bias_settle=BIAS_SETTLE_ESTIMATE):
        if not isinstance(params, LoopParameters):
            raise ParameterError(f"Chip: needs LoopParameters, got {type(params).__name__}")
        self.params = params
        self.period = 1.0 / params.fref
        self.restart_error = float(restart_error)
        self.preset_gm = preset_gm
        self.preset_slew = preset_slew
        self.bias_halves = math.ceil(bias_settle / (0.5 * self.period) - 1e-9)

        self.network = loop_filter.loop_filter(params.r2, params.c2, params.c3)
        self.b = self.network.b.tolist()
        self.lag = params.ring_lag
        self._modes_by_conductance = {}

        # fault hooks
        self.fb_dead = False
        self.force_slip = False
        self.frequency_offset = 0.0
        self.frequency_scale = 1.0

        self.x = [0.0, 0.0, 0.0] if self.lag else [0.0, 0.0]
        self.halves = 0
        self.divider = 0.0
        self.divider_running = False
        self.bias_since = None
        self.up = self.dn = False
        self.up_time = self.dn_time = 0.0
        self.reset_at = None
        self.skew = params.skew or 0.0
        self.pumping_up = False
        self.up_stop = None
        self.share_at = []
        self.share_index = 0
        self.sample_at = None
        self.slip = False
        self.phase_error = None
        self.errors = []
        self.vctrl_low = math.inf
        self.vctrl_high = -math.inf
        self.estimated_codes = set()
        self.controls = Controls()
        self._curves = {}
        self._pumps = {}

    def preload(self, v_c2, v_c3, controls):
        # start with the bias settled, the filter charged and these controls already in force
        self._check(controls)
        self.x = [float(v_c2), float(v_c3)] + ([float(v_c3)] if self.lag else [])
        self.controls = dataclasses.replace(controls)
        self.bias_since = self.halves - self.bias_halves if controls.bias_en else None
        self.divider_running = controls.div_rstb

    @property
    def vctrl(self):
        return float(self.x[1])

    @property
    def v_c2(self):
        return float(self.x[0])

    @property
    def v_ring(self):
        # the voltage that sets the ring's frequency, vctrl itself without a lag
        return float(self.x[2]) if self.lag else self.vctrl

    @property
    def time(self):
        return self.halves * 0.5 * self.period

    @property
    def bias_ready(self):
        return self.bias_since is not None and self.halves - self.bias_since >= self.bias_halves

    def _curve(self, range_, band):
        key = (range_, band, self.frequency_scale, self.frequency_offset)
        if key not in self._curves:
            ring = self.params.ring
            self._curves[key] = Curve(ring.vctrl, ring.curve(range_, band), self.frequency_scale,
                                      self.frequency_offset)
        return self._curves[key]

    def _pump(self, code):
        if code not in self._pumps:
            pump = self.params.pump
            up, dn, estimated = zip(*(pump.estimate(code, v) for v in pump.vctrl))
            share, share_estimated = pump.charge_share(code)
            if any(estimated) or (share_estimated and pump.share is not None):
                self.estimated_codes.add(code)
            steps = pump.share_steps(code)
            self._pumps[code] = (Curve(pump.vctrl, up, share), Curve(pump.vctrl, dn, share), *steps)
        return self._pumps[code]

    def _check(self, controls):
        ranges = self.params.ring.freq.shape[0]
        limits = (("range_", ranges), ("band", BANDS), ("code", CODES), ("preset", 4), ("n", 32))
        for name, limit in limits:
            value = getattr(controls, name)
            if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < limit:
                raise ValueError(f"Controls.{name} = {value!r} is outside 0..{limit - 1}")
        if controls.n < 2:
            raise ValueError(f"Controls.n = {controls.n} is below 2")

    def _apply(self, controls):
        previous = self.controls
        if controls != previous:
            self._check(controls)
            self.controls = dataclasses.replace(controls)
        controls = self.controls
        if controls.bias_en and not previous.bias_en:
            self.bias_since = self.halves
        if not controls.bias_en:
            self.bias_since = None
        if not controls.pfd_rstb:
            self.up = self.dn = self.pumping_up = False
            self.reset_at = self.sample_at = self.up_stop = None
            self.share_at, self.share_index = [], 0
            self.slip = False
        self.curve = self._curve(controls.range_, controls.band)
        # clk_div is gated by the ring and the divider's reset only, so a drift count runs with the buffer off
        self.ring_running = self.bias_ready and controls.vco_en
        if not controls.div_rstb:
            self.divider_running = False
            self.divider = 0.0
        elif not self.divider_running:
            # the restart error delays the first count by that much ring phase
            self.divider_running = True
            self.divider = -self.restart_error * self.curve(self.v_ring)

    def _modes(self, conductance):
        if conductance not in self._modes_by_conductance:
            network = self.network
            m = network.a - conductance * np.outer(network.b, network.c)
            self._modes_by_conductance[conductance] = loop_filter.Modes(m, network.c)
        return self._modes_by_conductance[conductance]

    def _drive(self):
        # Every source is a current clip(g (target - vctrl), low, high): the preset amplifier, and the pump
        # halves, which stop at the supply rails. Within its limits a source adds its conductance to the
        # filter, beyond them it is a constant current, and the segment ends where that changes.
        controls = self.controls
        ready = self.bias_ready
        v = self.vctrl
        sources = []
        if ready and controls.cp_en and (self.pumping_up or self.dn):
            # a half on alone takes the share of the pulse width it has reached
            up, dn, _, factors = self._pump(controls.code)
            factor = factors[self.share_index]
            if self.pumping_up:
                sources.append((self.params.vdd, 0.0, up(v) * factor, RAIL_CONDUCTANCE))
            if self.dn:
                sources.append((0.0, -dn(v) * factor, 0.0, RAIL_CONDUCTANCE))
        if ready and controls.preset:
            target = self.params.presets[controls.preset - 1]
            sources.append((target, -self.preset_slew, self.preset_slew, self.preset_gm))

        # A source sitting on a limit takes the side that vctrl is moving into, to avoid stepping on the spot.
        total = self.params.i_leak + sum(min(max(gm * (target - v), low), high) for target, low, high, gm in sources)
        rising = total > (v - self.v_c2) / self.params.r2
        current, conductance, boundaries = self.params.i_leak, 0.0, []
        for target, low, high, gm in sources:
            upper, lower = target - low / gm, target - high / gm
            if v < lower - BOUNDARY or (abs(v - lower) <= BOUNDARY and not rising):
                current += high
            elif v > upper + BOUNDARY or (abs(v - upper) <= BOUNDARY and rising):
                current += low
            else:
                current += gm * target
                conductance += gm
            boundaries.extend(value for value in (lower, upper) if abs(v - value) > BOUNDARY)
        return self._modes(conductance), [b * current for b in self.b], boundaries

    def retune(self, ring):
        # the ring's curves from here on, for a ring that drifts during a run
        if not isinstance(ring, type(self.params.ring)) or ring.freq.shape != self.params.ring.freq.shape:
            raise ParameterError("Chip.retune: needs a Ring of the same ranges, bands and control points")
        self.params = dataclasses.replace(self.params, ring=ring)
        self._curves = {}
        self.curve = self._curve(self.controls.range_, self.controls.band)

    def sleep(self, halves, controls):
        # Whole halves with the loop idle, in one closed-form step of the filter that only the leakage drives.
        # The controls must leave the detector in reset, the preset off and the divider without a running ring,
        # so that nothing happens within the stretch.
        if isinstance(halves, bool) or not isinstance(halves, int) or halves < 0:
            raise ValueError(f"Chip.sleep: halves must be a whole number, got {halves!r}")
        self._apply(controls)
        if self.controls.pfd_rstb or self.controls.preset or (self.ring_running and self.controls.div_rstb):
            raise ValueError("Chip.sleep: the detector, the preset or a counting divider is on")
        duration = halves * 0.5 * self.period
        modes, drive, _ = self._drive()
        trajectory = modes.trajectory(self.x, drive)
        ring = loop_filter.Lagged(trajectory, self.x[2], self.lag) if self.lag else trajectory
        self.x = trajectory.state(duration) + ([ring.voltage(duration)] if self.lag else [])
        self.vctrl_low = min(self.vctrl_low, self.x[1])
        self.vctrl_high = max(self.vctrl_high, self.x[1])
        self.halves += halves

    # phase detector
    def _ref_edge(self, t):
        if not self.controls.pfd_rstb or self.reset_at is not None or self.up:
            return
        self.up = self.pumping_up = True
        self.up_time = self.time + t
        self._edge(t)

    def _fb_edge(self, t):
        if not self.controls.pfd_rstb or self.reset_at is not None or self.dn:
            return
        self.dn = True
        self.dn_time = self.time + t
        self._edge(t)

    def _edge(self, t):
        if self.up and self.dn:
            self.reset_at = t + self.params.t_reset
            self.up_stop = self.reset_at + self.skew
            self.share_at, self.share_index = [], 0
            self.phase_error = self.dn_time - self.up_time
            self.errors.append((self.up_time, self.phase_error))
        else:
            self.sample_at = t + self.params.slip_window
            self.share_index = 0
            self.share_at = [t + width for width in self._pump(self.controls.code)[2]] if self.controls.cp_en else []

    def half(self, controls):
        self._apply(controls)
        end = 0.5 * self.period
        rising = self.halves % 2 == 0
        if rising:
            self._ref_edge(0.0)
        fb = []
        counting = self.ring_running and self.divider_running
        t = 0.0
        while t < end:
            pending = [time for time in (self.reset_at, self.sample_at, self.up_stop, *self.share_at[:1])
                       if time is not None and time < end]
            event = min(pending, default=end)
            modes, drive, boundaries = self._drive()
            trajectory = modes.trajectory(self.x, drive)
            ring = loop_filter.Lagged(trajectory, self.x[2], self.lag) if self.lag else trajectory
            step = event - t

            # a source that reaches or leaves its limit ends the segment
            start, stop = trajectory.voltage(0.0), trajectory.voltage(step)
            for boundary in boundaries:
                if (start - boundary) * (stop - boundary) < 0:
                    step = _crossing(trajectory, boundary, 0.0, step)
                    stop = trajectory.voltage(step)

            full = step == event - t
            edge = False
            if counting and not self.fb_dead:
                need = self.controls.n - self.divider
                phase = Phase(ring, self.curve, step)
                if phase.total < 0:
                    raise ValueError("Chip: the ring frequency went negative (check frequency_offset)")
                if need <= 0:
                    step, edge = 0.0, True
                elif phase.total >= need:
                    step, edge = phase.time_at(need), True
                else:
                    self.divider += phase.total

            self.x = trajectory.state(step) + ([ring.voltage(step)] if self.lag else [])
            self.vctrl_low = min(self.vctrl_low, self.x[1])
            self.vctrl_high = max(self.vctrl_high, self.x[1])
            t = event if full and not edge else t + step
            if edge:
                self.divider = 0.0
                fb.append(t)
                self._fb_edge(t)
            if self.reset_at is not None and self.reset_at <= t:
                self.up = self.dn = False
                self.reset_at = None
            if self.up_stop is not None and self.up_stop <= t:
                self.pumping_up = False
                self.up_stop = None
            while self.share_at and self.share_at[0] <= t:
                self.share_at.pop(0)
                self.share_index += 1
            if self.sample_at is not None and self.sample_at <= t:
                self.slip = self.up != self.dn
                self.sample_at = None

        # pending detector events move to the next half's time base
        if self.reset_at is not None:
            self.reset_at -= end
        if self.sample_at is not None:
            self.sample_at -= end
        if self.up_stop is not None:
            self.up_stop -= end
        self.share_at = [time - end for time in self.share_at]
        self.halves += 1
        return Half(fb, self.slip or self.force_slip)
