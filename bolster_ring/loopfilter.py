import math
import pathlib
from typing import NamedTuple

import numpy as np
from scipy.optimize import least_squares

from bolster_ring import spice

DECK = spice.ROOT / "benches" / "loopfilter.sp"
TOP = spice.ROOT / "circuits" / "pll_top.spice"
RESIDUAL_LIMIT = 0.15


class FilterValues(NamedTuple):
    r2: float  # ohm
    c2: float  # F
    c3: float  # F, with every parasitic on vctrl


def admittance(f, r2, c2, c3, conductance=0.0):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return conductance + s * c3 + s * c2 / (1 + s * r2 * c2)


def _measured(f, y):
    f = np.asarray(f, dtype=float)
    y = np.asarray(y, dtype=complex)
    if f.ndim != 1 or f.shape != y.shape or f.size < 8:
        raise ValueError(f"filter fit: needs eight or more frequencies with one admittance each, "
                         f"got {f.shape} and {y.shape}")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(y))):
        raise ValueError("filter fit: admittance or frequency not finite")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ValueError("filter fit: frequencies must be positive and rising")
    if np.any(y.imag <= 0):
        raise ValueError("filter fit: vctrl does not look capacitive at every frequency")
    return f, y


def fit_filter(f, y):
    # Y = G0 + s C3 + s C2 / (1 + s R2 C2), fitted in relative error
    f, y = _measured(f, y)
    omega = 2 * np.pi * f
    c_total = y.imag[0] / omega[0]
    c3_guess = y.imag[-1] / omega[-1]
    r2_guess = 1 / max(y.real[-1] - y.real[0], 1e-12)
    start = np.log([max(y.real[0], 1e-12), r2_guess, max(c_total - c3_guess, 1e-15), c3_guess])

    def misfit(log_values):
        conductance, r2, c2, c3 = np.exp(log_values)
        error = (admittance(f, r2, c2, c3, conductance) - y) / np.abs(y)
        return np.concatenate([error.real, error.imag])

    result = least_squares(misfit, start, method="lm", xtol=1e-12, ftol=1e-12)
    conductance, r2, c2, c3 = np.exp(result.x)
    residual = float(np.max(np.abs(misfit(result.x))))

    # the zero and the pole must both fall inside the band, or R2 is not resolved
    zero = 1 / (2 * math.pi * r2 * c2)
    pole = (c2 + c3) / (2 * math.pi * r2 * c2 * c3)
    if not (f[0] < zero < f[-1] and f[0] < pole < f[-1]):
        raise ValueError(f"filter fit: zero {zero:.3g} Hz or pole {pole:.3g} Hz outside "
                         f"{f[0]:.3g} to {f[-1]:.3g} Hz")

    # A plain capacitor can also fit as a vanishing C2 behind a huge R2, with its zero and pole together.
    if pole < 2 * zero:
        raise ValueError(f"filter fit: pole over zero (1 + C2/C3) is {pole / zero:.3g}, outside the 2 or more "
                         "that resolves R2")
    return FilterValues(float(r2), float(c2), float(c3)), residual


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def filter_deck(vdd, vctrl, range_, band, code, template=None):
    text = template if template is not None else DECK.read_text()
    params = {"vlock": f"{vctrl:.4f}"}
    params.update({f"b{index}": bit for index, bit in enumerate(bits(band, 3))})
    params.update({f"r{index}": bit for index, bit in enumerate(bits(range_, 2))})
    params.update({f"c{index}": bit for index, bit in enumerate(bits(code, 6))})
    return spice.set_params(text, params, DECK)


def filter_values(corner, workdir, vctrl=None, range_=0, band=7, code=31):
    # small-signal admittance of vctrl in pll_top with the pump idle and the ring biased
    if vctrl is None:
        vctrl = 0.9 * corner.vdd / 1.8
    workdir = pathlib.Path(workdir)
    spice.run(filter_deck(corner.vdd, vctrl, range_, band, code), workdir, corner.header,
              corner.netlist, includes=[TOP], name="loopfilter")
    table = spice.read_table(workdir / "admittance.dat")
    for key in ("frequency", "conductance", "susceptance"):
        if key not in table:
            raise spice.SimulationError(f"{workdir}: no {key} in admittance.dat")
    values, residual = fit_filter(table["frequency"], table["conductance"] + 1j * table["susceptance"])
    if residual > RESIDUAL_LIMIT:
        raise ValueError(f"filter fit: worst relative misfit {residual:.2f} exceeds {RESIDUAL_LIMIT}")
    return values
