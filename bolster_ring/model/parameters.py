import dataclasses
import json
import math

import numpy as np


class ParameterError(ValueError):
    pass


def _array(name, values, shape=None, unmeasured=False):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ParameterError(f"{name}: not numeric ({error})") from None
    if shape is not None and array.shape != shape:
        raise ParameterError(f"{name}: shape {array.shape}, expected {shape}")
    allowed = np.isfinite(array) | (np.isnan(array) if unmeasured else False)
    if not np.all(allowed):
        raise ParameterError(f"{name}: holds a value that is not finite")
    return array


def _number(name, value, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{name}: must be a finite number, got {value!r}")
    if positive and value <= 0:
        raise ParameterError(f"{name}: must be positive, got {value!r}")
    return float(value)


@dataclasses.dataclass(frozen=True)
class Ring:
    vctrl: np.ndarray  # V, rising
    freq: np.ndarray   # Hz at the output, shape (ranges, bands, vctrl), NaN where a curve was not measured
    top: tuple = ()    # Hz of the top band at vref_hi in each range, from the range search's own run

    def __post_init__(self):
        vctrl = _array("ring.vctrl", self.vctrl)
        if vctrl.ndim != 1 or vctrl.size < 2 or np.any(np.diff(vctrl) <= 0):
            raise ParameterError("ring.vctrl: needs two or more rising values")
        freq = _array("ring.freq", self.freq, unmeasured=True)
        if freq.ndim != 3 or freq.shape[2] != vctrl.size:
            raise ParameterError(f"ring.freq: shape {freq.shape} does not fit {vctrl.size} control voltages")
        if np.any(freq < 0):
            raise ParameterError("ring.freq: negative frequency")
        partial = np.isnan(freq).any(axis=2) & ~np.isnan(freq).all(axis=2)
        if np.any(partial):
            raise ParameterError(f"ring.freq: curve {tuple(np.argwhere(partial)[0])} is only partly measured")
        top = tuple(_number("ring.top", value) for value in self.top)
        if top and len(top) != freq.shape[0]:
            raise ParameterError(f"ring.top: {len(top)} values for {freq.shape[0]} ranges")
        object.__setattr__(self, "vctrl", vctrl)
        object.__setattr__(self, "freq", freq)
        object.__setattr__(self, "top", top)

    def curve(self, range_, band):
        curve = self.freq[range_, band]
        if np.isnan(curve[0]):
            raise ParameterError(f"ring: range {range_} band {band} was not measured")
        return curve

    def frequency(self, range_, band, v):
        return np.interp(v, self.vctrl, self.curve(range_, band))

    def top_frequency(self, range_, vhi):
        # what the range search counts, from its own run where there is one
        if self.top:
            return self.top[range_]
        return float(self.frequency(range_, self.freq.shape[1] - 1, vhi))

    def gain(self, range_, band, v, dv=0.025):
        # local slope, Hz/V
        return (self.frequency(range_, band, v + dv) - self.frequency(range_, band, v - dv)) / (2 * dv)


@dataclasses.dataclass(frozen=True)
class Pump:
    codes: tuple       # pump codes measured
    vctrl: np.ndarray  # V, rising
    i_up: np.ndarray   # A into vctrl, shape (codes, vctrl)
    i_dn: np.ndarray   # A out of vctrl, as a magnitude, shape (codes, vctrl)
    widths: tuple = ()  # s of late fb in the charge runs, rising
    share: np.ndarray = None  # charge into a free vctrl over that into a held one, shape (codes, widths)

    def __post_init__(self):
        codes = tuple(int(code) for code in self.codes)
        vctrl = _array("pump.vctrl", self.vctrl)
        if not codes or vctrl.ndim != 1 or vctrl.size < 1:
            raise ParameterError("pump: needs at least one code and one control voltage")
        shape = (len(codes), vctrl.size)
        object.__setattr__(self, "codes", codes)
        object.__setattr__(self, "vctrl", vctrl)
        object.__setattr__(self, "i_up", _array("pump.i_up", self.i_up, shape))
        object.__setattr__(self, "i_dn", _array("pump.i_dn", self.i_dn, shape))
        widths = tuple(_number("pump.widths", value) for value in self.widths)
        if self.share is None:
            if widths:
                raise ParameterError("pump: widths without a charge share")
        else:
            if not widths or any(b <= a for a, b in zip(widths, widths[1:])):
                raise ParameterError("pump: the charge share needs rising pulse widths")
            share = _array("pump.share", self.share, (len(codes), len(widths)))
            if np.any(share <= 0):
                raise ParameterError("pump.share: a share is not positive")
            object.__setattr__(self, "share", share)
        object.__setattr__(self, "widths", widths)

    def currents(self, code, v):
        if code not in self.codes:
            raise ParameterError(f"pump: code {code} was not measured (measured: {self.codes})")
        row = self.codes.index(code)
        return float(np.interp(v, self.vctrl, self.i_up[row])), float(np.interp(v, self.vctrl, self.i_dn[row]))

    def estimate(self, code, v):
        # (i_up, i_dn, estimated): a code that was not measured is interpolated between its measured
        # neighbours, or scaled from the nearest measured code in proportion to the code
        if code in self.codes:
            return (*self.currents(code, v), False)
        if code == 0:
            return 0.0, 0.0, True
        below = [c for c in self.codes if 0 < c < code]
        above = [c for c in self.codes if c > code]
        if below and above:
            low, high = max(below), min(above)
            weight = (code - low) / (high - low)
            (up_low, dn_low), (up_high, dn_high) = self.currents(low, v), self.currents(high, v)
            return up_low + weight * (up_high - up_low), dn_low + weight * (dn_high - dn_low), True
        nearest = min((c for c in self.codes if c > 0), key=lambda c: abs(c - code), default=None)
        if nearest is None:
            raise ParameterError("pump: no measured code above 0 to scale from")
        up, dn = self.currents(nearest, v)
        return up * code / nearest, dn * code / nearest, True

    def shares(self, code):
        # (share at each width, estimated); a code that was not measured is interpolated between its
        # measured neighbours or takes the nearest one, and a set without charge runs takes 1
        if self.share is None:
            return np.ones(1), True
        if code in self.codes:
            return self.share[self.codes.index(code)], False
        order = np.argsort(self.codes)
        codes = np.array(self.codes)[order]
        return np.array([np.interp(code, codes, column[order]) for column in self.share.T]), True

    def charge_share(self, code):
        # (share, estimated) of the shortest pulse, which holds for the small errors around lock
        shares, estimated = self.shares(code)
        return float(shares[0]), estimated

    def share_steps(self, code):
        # Share of the current at each moment of a lone pulse, relative to the shortest pulse's, so that
        # a pulse of each measured width delivers its measured charge: (widths where it changes, factors).
        shares, _ = self.shares(code)
        if shares.size < 2:
            return (), (1.0,)
        charge = shares * np.array(self.widths)
        rates = np.diff(charge) / np.diff(self.widths)
        return tuple(self.widths[:-1]), (1.0, *(float(rate / shares[0]) for rate in rates))

    def share_spread(self):
        # largest change of the share over the pulse widths at any code
        if self.share is None:
            return None
        return float(np.max(self.share.max(axis=1) - self.share.min(axis=1)))


@dataclasses.dataclass(frozen=True)
class LoopParameters:
    corner: str
    vdd: float
    fref: float
    ring: Ring
    pump: Pump
    r2: float          # ohm
    c2: float          # F
    c3: float          # F, with every parasitic on vctrl
    t_reset: float     # s that both pump halves stay on in each cycle
    i_leak: float      # A into vctrl with the pump off (negative pulls vctrl down)
    presets: tuple     # vref_lo, vref_mid, vref_hi in V
    slip_window: float # s of phase error beyond which slip rises
    skew: float = None # s that up is on beyond dn at zero phase error (steering and detector widths)
    ring_lag: float = 0.0  # s, first-order lag from vctrl to the ring's frequency, none at 0

    def __post_init__(self):
        for name in ("vdd", "fref", "r2", "c2", "c3", "t_reset", "slip_window"):
            object.__setattr__(self, name, _number(name, getattr(self, name)))
        if self.skew is not None:
            skew = _number("skew", self.skew, positive=False)
            if abs(skew) >= self.t_reset:
                raise ParameterError(f"skew: {skew!r} s is not shorter than the reset overlap")
            object.__setattr__(self, "skew", skew)
        ring_lag = _number("ring_lag", self.ring_lag, positive=False)
        if ring_lag < 0:
            raise ParameterError(f"ring_lag: must not be negative, got {ring_lag!r}")
        object.__setattr__(self, "ring_lag", ring_lag)
        object.__setattr__(self, "i_leak", _number("i_leak", self.i_leak, positive=False))
        presets = tuple(_number("presets", value) for value in self.presets)
        if len(presets) != 3 or not presets[0] < presets[1] < presets[2]:
            raise ParameterError(f"presets: three rising voltages needed, got {self.presets!r}")
        object.__setattr__(self, "presets", presets)
        if not isinstance(self.ring, Ring) or not isinstance(self.pump, Pump):
            raise ParameterError("ring and pump must be Ring and Pump")

    def to_json(self, generated_by=None):
        data = {"generated_by": generated_by} if generated_by else {}
        data |= dataclasses.asdict(self)
        data["ring"] = {"vctrl": self.ring.vctrl.tolist(), "freq": self.ring.freq.tolist(), "top": list(self.ring.top)}
        data["pump"] = {"codes": list(self.pump.codes), "vctrl": self.pump.vctrl.tolist(),
                        "i_up": self.pump.i_up.tolist(), "i_dn": self.pump.i_dn.tolist()}
        if self.pump.share is not None:
            data["pump"] |= {"widths": list(self.pump.widths), "share": self.pump.share.tolist()}
        return json.dumps(data, indent=1)

    @classmethod
    def from_json(cls, text, source="parameters"):
        try:
            data = json.loads(text)
            data.pop("generated_by", None)
            ring = Ring(**data.pop("ring"))
            pump = data.pop("pump")
            pump = Pump(**pump | {"widths": tuple(pump.get("widths", ()))})
            return cls(ring=ring, pump=pump, **data)
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise ParameterError(f"{source}: not a parameter set ({error})") from None
