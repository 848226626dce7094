import csv
import dataclasses
import math
from typing import Callable

import numpy as np
from scipy import constants

JITTER_BAND = (10e3, 25e6)
ESTIMATE_NOTE = ("jitter is a model estimate from simulated sensitivities and device noise, "
                 "not a measurement of a noisy run")

# A plain 50 MHz crystal oscillator reaches about -150 dBc/Hz far from the carrier. The
# reference source is outside the IP, so an ordinary part is assumed rather than a premium one.
REFERENCE_FLOOR_DBC = -150.0


def _grid(f):
    f = np.asarray(f, dtype=float)
    if f.ndim != 1 or f.size < 2:
        raise ValueError("offset grid: needs two or more frequencies")
    if not np.all(np.isfinite(f)) or np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ValueError("offset grid: frequencies must be positive, finite and rising")
    return f


def _spectrum(name, f, psd):
    psd = np.broadcast_to(np.asarray(psd, dtype=float), f.shape)
    if not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise ValueError(f"{name}: spectrum must be finite and non-negative on the grid")
    return np.array(psd)


def _positive(name, value):
    if value is None or not np.isscalar(value) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name}: must be a positive finite number, got {value!r}")
    return float(value)


def power_law_integral(f, psd, f_low, f_high):
    # exact where the spectrum is a power law between neighbouring grid points
    f = _grid(f)
    psd = _spectrum("spectrum", f, psd)
    if not f[0] <= f_low < f_high <= f[-1]:
        raise ValueError(f"band {f_low:g} to {f_high:g} Hz lies outside the grid {f[0]:g} to {f[-1]:g} Hz")
    edges = np.unique(np.concatenate([[f_low, f_high], f[(f > f_low) & (f < f_high)]]))
    log_f = np.log(f)
    with np.errstate(divide="ignore"):
        log_psd = np.log(psd)
    values = np.exp(np.interp(np.log(edges), log_f, log_psd))

    total = 0.0
    for f0, f1, s0, s1 in zip(edges[:-1], edges[1:], values[:-1], values[1:]):
        if s0 == 0 or s1 == 0:
            total += 0.5 * (s0 + s1) * (f1 - f0)
            continue
        slope = math.log(s1 / s0) / math.log(f1 / f0)
        if abs(slope + 1) < 1e-9:
            total += s0 * f0 * math.log(f1 / f0)
        else:
            total += s0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return total


def jitter_rms(f, phase_psd, f_out, band=JITTER_BAND):
    # phase_psd is the one-sided S_phi in rad^2/Hz, twice the single-sideband L(f)
    variance = power_law_integral(f, phase_psd, *band)
    return math.sqrt(variance) / (2 * math.pi * _positive("f_out", f_out))


def dbc(phase_psd):
    with np.errstate(divide="ignore"):
        return 10 * np.log10(np.asarray(phase_psd) / 2)


def phase_psd_from_dbc(level_dbc):
    return 2 * 10 ** (np.asarray(level_dbc, dtype=float) / 10)


def resistor_voltage_psd(r, temperature_c):
    kelvin = constants.zero_Celsius + temperature_c
    if kelvin <= 0:
        raise ValueError(f"temperature {temperature_c} C is below absolute zero")
    return 4 * constants.k * kelvin * _positive("r", r)


def pump_current_psd(f, white_on, flicker_on, t_on, fref):
    # A current switched on for t_on of every reference period keeps t_on/T of its white
    # density, while a slow flicker component is scaled in amplitude by the same duty.
    f = _grid(f)
    duty = _positive("t_on", t_on) * _positive("fref", fref)
    if duty >= 1:
        raise ValueError(f"pump on-time {t_on:g} s is not shorter than the reference period")
    white = _spectrum("pump white", f, white_on)
    flicker = _spectrum("pump flicker", f, flicker_on)
    return duty * white + duty**2 * flicker


def sampled_edge_phase_psd(f, sigma_white, timing_flicker, fref):
    # Edge-to-edge white jitter sampled at fref folds into a flat density 2 sigma^2 / fref,
    # slow timing noise stays at baseband. Both are turned into reference phase.
    f = _grid(f)
    fref = _positive("fref", fref)
    if sigma_white is None or not math.isfinite(sigma_white) or sigma_white < 0:
        raise ValueError(f"sigma_white: must be a finite non-negative number, got {sigma_white!r}")
    timing = 2 * sigma_white**2 / fref + _spectrum("edge flicker", f, timing_flicker)
    return (2 * math.pi * fref) ** 2 * timing


@dataclasses.dataclass(frozen=True)
class Loop:
    open_loop_gain: Callable  # G(f), fb phase per error phase
    n: int
    ip: float     # A
    kvco: float   # Hz/V at the output
    r2: float
    c2: float
    c3: float
    fref: float = 50e6
    ring_lag: float = 0.0  # s from vctrl to the ring's frequency

    def __post_init__(self):
        if not callable(self.open_loop_gain):
            raise ValueError("open_loop_gain: must be a function of offset frequency")
        if isinstance(self.n, bool) or not isinstance(self.n, (int, np.integer)) or self.n < 1:
            raise ValueError(f"n: must be a positive integer, got {self.n!r}")
        for name in ("ip", "kvco", "r2", "c2", "c3", "fref"):
            object.__setattr__(self, name, _positive(name, getattr(self, name)))
        if not (math.isfinite(self.ring_lag) and self.ring_lag >= 0):
            raise ValueError(f"ring_lag: must be finite and not negative, got {self.ring_lag!r}")

    @property
    def f_out(self):
        return self.n * self.fref

    def gain(self, f):
        g = np.asarray(self.open_loop_gain(f), dtype=complex)
        if g.shape != np.shape(f) or not np.all(np.isfinite(g)):
            raise ValueError("open_loop_gain: returned values that are not finite or not one per frequency")
        return g


def vco_transfer(loop, f):
    return 1 / (1 + loop.gain(f))


def reference_transfer(loop, f):
    g = loop.gain(f)
    return loop.n * g / (1 + g)


def pump_transfer(loop, f):
    # a current i in the pump reads as a phase error of 2 pi i / Ip
    return 2 * math.pi / loop.ip * reference_transfer(loop, f)


def r2_transfer(loop, f):
    # R2's noise voltage in series with C2, divided onto vctrl by C3
    s = 2j * math.pi * np.asarray(f, dtype=float)
    divider = loop.c2 / (loop.c2 + loop.c3 + s * loop.r2 * loop.c2 * loop.c3) / (1 + s * loop.ring_lag)
    return divider * 2 * math.pi * loop.kvco / s * vco_transfer(loop, f)


@dataclasses.dataclass(frozen=True)
class Budget:
    f: np.ndarray
    f_out: float
    output: dict     # source -> one-sided output phase density, rad^2/Hz
    jitter: dict     # source -> s rms over the band
    band: tuple = JITTER_BAND

    @property
    def total(self):
        return math.sqrt(sum(value**2 for value in self.jitter.values()))

    def shares(self):
        total = self.total**2
        return {name: value**2 / total for name, value in self.jitter.items()}

    def lines(self):
        lines = [ESTIMATE_NOTE]
        lines.append(f"jitter_ps = {1e12 * self.total:.3f}")
        for name, value in self.jitter.items():
            lines.append(f"jitter_{name}_ps = {1e12 * value:.3f}")
        for name, share in self.shares().items():
            lines.append(f"jitter_{name}_share_pct = {100 * share:.1f}")
        return lines


def budget(f, loop, vco_phase, pump_current, r2_voltage, reference_phase, divider_phase, band=JITTER_BAND):
    # each source's density at its own input, one-sided: rad^2/Hz, A^2/Hz, V^2/Hz
    f = _grid(f)
    inputs = {
        "vco": (_spectrum("vco", f, vco_phase), vco_transfer),
        "pump": (_spectrum("pump", f, pump_current), pump_transfer),
        "r2": (_spectrum("r2", f, r2_voltage), r2_transfer),
        "reference": (_spectrum("reference", f, reference_phase), reference_transfer),
        "divider": (_spectrum("divider", f, divider_phase), reference_transfer),
    }
    output = {name: np.abs(transfer(loop, f)) ** 2 * psd for name, (psd, transfer) in inputs.items()}
    jitter = {name: jitter_rms(f, psd, loop.f_out, band) for name, psd in output.items()}
    return Budget(f, loop.f_out, output, jitter, band)


def write_spectrum(path, budget):
    # output phase density by source and in total, rad^2/Hz against offset
    names = list(budget.output)
    total = sum(budget.output.values())
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz"] + [f"{name}_rad2_hz" for name in names] + ["total_rad2_hz"])
        for index, f in enumerate(budget.f):
            values = [budget.output[name][index] for name in names] + [total[index]]
            writer.writerow([f"{f:.6e}"] + [f"{value:.6e}" for value in values])


def read_spectrum(path, f_out, band=JITTER_BAND):
    # the budget that write_spectrum wrote, its jitter integrated again from the table
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 3 or not rows[0] or rows[0][0] != "frequency_hz" or rows[0][-1] != "total_rad2_hz":
        raise ValueError(f"{path}: not a phase-noise table (frequency_hz, sources, total_rad2_hz)")
    names = [name.removesuffix("_rad2_hz") for name in rows[0][1:-1]]
    if not names:
        raise ValueError(f"{path}: no source columns")
    try:
        data = np.array(rows[1:], dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(rows[0]):
        raise ValueError(f"{path}: rows of unequal length")
    f = _grid(data[:, 0])
    output = {name: _spectrum(name, f, data[:, column]) for column, name in enumerate(names, start=1)}
    total = _spectrum("total", f, data[:, -1])
    if not np.allclose(sum(output.values()), total, rtol=1e-5, atol=0):
        raise ValueError(f"{path}: total_rad2_hz is not the sum of the sources")
    jitter = {name: jitter_rms(f, psd, f_out, band) for name, psd in output.items()}
    return Budget(f, _positive("f_out", f_out), output, jitter, band)
