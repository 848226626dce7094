import dataclasses
import math

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq


@dataclasses.dataclass(frozen=True)
class StateSpace:
    a: np.ndarray  # (n, n)
    b: np.ndarray  # (n,) per ampere into vctrl
    c: np.ndarray  # (n,) vctrl from the state
    d: float       # ohm, vctrl per ampere of the input


def loop_filter(r2, c2, c3):
    # x = (v_C2, v_C3), u = net current into vctrl, vctrl = v_C3
    for name, value in (("r2", r2), ("c2", c2), ("c3", c3)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"loop_filter: {name} must be positive and finite, got {value!r}")
    a = np.array([[-1 / (r2 * c2), 1 / (r2 * c2)],
                  [1 / (r2 * c3), -1 / (r2 * c3)]])
    return StateSpace(a, np.array([0.0, 1 / c3]), np.array([0.0, 1.0]), 0.0)


def lagged(network, lag):
    # The ring's control as a further state behind vctrl, v_ring' = (c x + d u - v_ring) / lag, and the ring
    # reads v_ring, so the feedthrough d no longer reaches it at once. A lag of 0 leaves the network as it is.
    if not (math.isfinite(lag) and lag >= 0):
        raise ValueError(f"lagged: lag must be finite and not negative, got {lag!r}")
    if lag == 0:
        return network
    a, b, c = np.atleast_2d(network.a), np.atleast_1d(network.b), np.atleast_1d(network.c)
    size = a.shape[0]
    augmented = np.zeros((size + 1, size + 1))
    augmented[:size, :size] = a
    augmented[size, :size] = c / lag
    augmented[size, size] = -1 / lag
    output = np.zeros(size + 1)
    output[size] = 1.0
    return StateSpace(augmented, np.append(b, network.d / lag), output, 0.0)


def lagged_input(b_input, d_input, lag):
    # an input of the bare network as (b, d) of the network behind the lag
    b_input = np.atleast_1d(np.asarray(b_input, dtype=float))
    if lag == 0:
        return b_input, d_input
    return np.append(b_input, d_input / lag), 0.0


def resistor_noise_input(r2, c2, c3):
    # a voltage source in series with R2, positive towards C2
    return np.array([1 / (r2 * c2), -1 / (r2 * c3)])


def integrals(a, period):
    # e^{AT}, the integral of e^{As} over [0, T] and its second integral, by one block exponential
    n = a.shape[0]
    block = np.zeros((3 * n, 3 * n))
    block[:n, :n] = a
    block[:n, n:2 * n] = np.eye(n)
    block[n:2 * n, 2 * n:] = np.eye(n)
    exponential = expm(block * period)
    return exponential[:n, :n], exponential[:n, n:2 * n], exponential[:n, 2 * n:]


def transition(a, b, period):
    # zero-order hold over one period: Phi = e^{AT}, Gamma = int_0^T e^{As} ds B
    phi, first, _ = integrals(a, period)
    return phi, first @ b


def phase_row(a, c, kvco_over_n, period):
    # q^T = Kv C^T int_0^T e^{As} ds, in divided-output cycles per volt of state
    _, first, _ = integrals(a, period)
    return kvco_over_n * (c @ first)


def current_step(r2, c2, c3, current, t):
    # (v_C2, v_C3) from rest after a current step into vctrl
    t = np.asarray(t, dtype=float)
    total = c2 + c3
    tau = r2 * c2 * c3 / total
    difference = current * r2 * c2 / total * -np.expm1(-t / tau)
    common = current * t / total
    return common - c3 / total * difference, common + c2 / total * difference


def _phi1(rate, t):
    return t if rate == 0.0 else math.expm1(rate * t) / rate


# affine dynamics x' = M x + m of a two-element state, through the eigenvalues of M, in plain floats for speed
class Modes:
    def __init__(self, m, output):
        m = np.asarray(m, dtype=float)
        if m.shape != (2, 2):
            raise ValueError(f"Modes: needs a 2 by 2 matrix, got shape {m.shape}")
        values, vectors = np.linalg.eig(m)
        if np.any(np.abs(values.imag) > 1e-9 * np.max(np.abs(values))):
            raise ValueError("Modes: complex eigenvalues are not supported")
        values = values.real
        vectors = vectors.real
        scale = np.max(np.abs(values))

        # Set an eigenvalue within rounding of zero to zero, because the integrator's comes out as noise.
        values = np.where(np.abs(values) < 1e-9 * scale, 0.0, values)
        inverse = np.linalg.inv(vectors)
        output = np.asarray(output, dtype=float)
        self.rates = [float(value) for value in values]
        self.projectors = [np.outer(vectors[:, i], inverse[i, :]).tolist() for i in range(2)]
        self.output_rows = [(output @ np.outer(vectors[:, i], inverse[i, :])).tolist() for i in range(2)]

    def trajectory(self, x0, drive):
        return Trajectory(self, x0, drive)


def _dot(row, vector):
    return row[0] * vector[0] + row[1] * vector[1]


# v(t) = constant + slope t + sum of weight e^{rate t}
class Terms:
    def voltage(self, t):
        v = self.constant + self.slope * t
        for rate, weight in self.terms:
            v += weight * math.exp(rate * t)
        return v

    def area(self, t):
        # integral of v over [0, t]
        s = self.constant * t + 0.5 * self.slope * t * t
        for rate, weight in self.terms:
            s += weight * _phi1(rate, t)
        return s


# x(t) from x0 under a constant drive, and v(t) = c x(t)
class Trajectory(Terms):
    def __init__(self, modes, x0, drive):
        self.modes = modes
        self.x0 = x0
        self.drive = drive
        constant, slope, terms = 0.0, 0.0, []
        for rate, row in zip(modes.rates, modes.output_rows):
            start_v = _dot(row, x0)
            forced_v = _dot(row, drive)
            if rate == 0.0:
                constant += start_v
                slope += forced_v
            else:
                weight = start_v + forced_v / rate
                constant -= forced_v / rate
                terms.append((rate, weight))
        self.constant, self.slope, self.terms = constant, slope, terms

    def state(self, t):
        x0, drive = self.x0, self.drive
        first = second = 0.0
        for rate, (row0, row1) in zip(self.modes.rates, self.modes.projectors):
            growth, forcing = math.exp(rate * t), _phi1(rate, t)
            first += growth * _dot(row0, x0) + forcing * _dot(row0, drive)
            second += growth * _dot(row1, x0) + forcing * _dot(row1, drive)
        return [first, second]

    def extremum(self):
        # the one time where dv/dt = 0, if there is one (None otherwise)
        if len(self.terms) == 1:
            rate, weight = self.terms[0]
            if self.slope == 0.0 or weight == 0.0:
                return None
            ratio = -self.slope / (weight * rate)
            return math.log(ratio) / rate if ratio > 0 else None
        if len(self.terms) == 2 and self.slope == 0.0:
            (rate1, weight1), (rate2, weight2) = self.terms
            if weight1 == 0.0 or weight2 == 0.0 or rate1 == rate2:
                return None
            ratio = -(weight2 * rate2) / (weight1 * rate1)
            return math.log(ratio) / (rate1 - rate2) if ratio > 0 else None
        if not self.terms:
            return None
        raise ValueError("Trajectory: extremum needs at most two modes")

    def extrema(self, duration):
        extremum = self.extremum()
        return [extremum] if extremum is not None and 0.0 < extremum < duration else []


def _zeros(terms, stop):
    # Zeros in (0, stop) of a sum of weight e^{rate t}. Divided by its fastest-growing term, the sum has a
    # derivative with one term fewer, and between two zeros of that it holds at most one zero.
    terms = [(rate, weight) for rate, weight in terms if weight != 0.0]
    if len(terms) < 2:
        return []
    top = max(rate for rate, _ in terms)
    inner = _zeros([(rate - top, weight * (rate - top)) for rate, weight in terms if rate != top], stop)

    def value(t):
        return sum(weight * math.exp((rate - top) * t) for rate, weight in terms)

    zeros = []
    bounds = [0.0, *inner, stop]
    for start, end in zip(bounds[:-1], bounds[1:]):
        if value(start) * value(end) < 0:
            zeros.append(brentq(value, start, end, xtol=1e-18, rtol=1e-15))
    return zeros


# The ring's control voltage behind vctrl through a first-order lag, v_ring' = (vctrl - v_ring) / lag. As a
# third state of the network it feeds nothing back, so each term of vctrl passes with its own gain and the
# lag adds one mode of its own.
class Lagged(Terms):
    def __init__(self, trajectory, start, lag):
        # A lag on one of the network's own time constants has no solution of this form, so it is moved off
        # it by a few parts per million.
        if any(abs(1 + rate * lag) < 1e-6 for rate, _ in trajectory.terms):
            lag *= 1 + 4e-6
        self.constant = trajectory.constant - trajectory.slope * lag
        self.slope = trajectory.slope
        self.terms = [(rate, weight / (1 + rate * lag)) for rate, weight in trajectory.terms]
        own = start - self.constant - sum(weight for _, weight in self.terms)
        self.terms.append((-1 / lag, own))

    def extrema(self, duration):
        return _zeros([(0.0, self.slope)] + [(rate, weight * rate) for rate, weight in self.terms], duration)
