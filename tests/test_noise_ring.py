import math

import numpy as np
import pytest

from bolster_ring import devicenoise, spice

PERIOD = 1.0e-9


def synthetic_edges(schedule, shift_of, count=260, curvature=0.0):
    # rising edges of a ring that drifts slowly and steps at every kick
    n = np.arange(count)
    edges = 2e-9 + n * PERIOD + 40e-12 * (n / count) ** 2 + 5e-12 * (n / count) ** 3
    phases = []
    for time, node, sign in schedule:
        phases.append(((time - edges[edges < time][-1]) / PERIOD) % 1.0)
        edges = edges + np.where(edges > time, sign * shift_of(node, phases[-1]) + curvature, 0.0)
    return edges, np.array(phases)


def shift_of(node, phase):
    # delay per unit of signed charge, in seconds
    # delay in seconds, a different shape for each node
    return (1.5e-12 * math.sin(2 * math.pi * (phase + node / 3)) - 0.2e-12 * (node + 1))


def test_kicks_recover_shifts_phases_and_sign():
    schedule = devicenoise.kick_schedule(6.3e-9, PERIOD, ("a", "b", "c"), kicks_per_node=20)
    assert [sign for _, _, sign in schedule[:7]] == [1, 1, 1, -1, -1, -1, 1]
    edges, _ = synthetic_edges(schedule, shift_of)
    isf = devicenoise.isf_from_edges(edges, schedule, PERIOD, 3, charge=2e-15)
    assert isf.residual < 1e-15
    for node in range(3):
        expected_delay = np.array([shift_of(node, phase) for phase in isf.phases[node]])
        # a delay is a negative phase advance
        expected = -2 * math.pi * expected_delay / PERIOD / 2e-15
        assert isf.sensitivity[node] == pytest.approx(expected, rel=1e-6, abs=1e6)
    assert isf.dc(2) == pytest.approx(-2 * math.pi * -0.6e-12 / PERIOD / 2e-15, rel=0.02)


def test_kick_phases_step_through_the_cycle():
    schedule = devicenoise.kick_schedule(6.3e-9, PERIOD, ("a", "b", "c"), kicks_per_node=20)
    edges, expected = synthetic_edges(schedule, shift_of)
    _, phases, _ = devicenoise.kick_shifts(edges, [time for time, _, _ in schedule], PERIOD)
    assert phases == pytest.approx(expected, abs=1e-12)
    steps = np.diff(phases[::3]) % 1.0
    assert steps == pytest.approx(np.full(steps.size, 1 / 20), abs=5e-3)


def test_even_order_response_cancels():
    # the same delay whatever the sign of the kick is no response to the charge at all
    schedule = devicenoise.kick_schedule(6.3e-9, PERIOD, ("a", "b", "c"), kicks_per_node=20)
    edges, _ = synthetic_edges(schedule, shift_of, curvature=0.1e-12)
    isf = devicenoise.isf_from_edges(edges, schedule, PERIOD, 3, charge=2e-15)
    clean = devicenoise.isf_from_edges(synthetic_edges(schedule, shift_of)[0], schedule, PERIOD, 3, charge=2e-15)
    assert isf.dc(0) == pytest.approx(clean.dc(0), abs=0.02 * clean.rms(0))
    assert isf.rms(0) == pytest.approx(clean.rms(0), rel=0.02)


def test_kick_charge_in_sources():
    schedule = [(5e-9, 0, 1), (8e-9, 1, -1)]
    lines = devicenoise.kick_sources(schedule, ("ring", "xvco.n2"), charge=2e-15, width=10e-12, edge=5e-12)
    assert lines[0].startswith("ikick0 0 ring pwl(")
    values = np.array(lines[1][lines[1].index("(") + 1:-1].split(), dtype=float).reshape(-1, 2)
    assert np.trapezoid(values[:, 1], values[:, 0]) == pytest.approx(-2e-15, rel=1e-9)


def test_large_kick_refused():
    schedule = devicenoise.kick_schedule(6.3e-9, PERIOD, ("a", "b", "c"), kicks_per_node=20)
    edges, _ = synthetic_edges(schedule, lambda node, phase: 30e-12)
    with pytest.raises(ValueError, match="linear"):
        devicenoise.isf_from_edges(edges, schedule, PERIOD, 3)


@pytest.mark.parametrize("edges, kicks", [
    (np.array([3.0, 2.0, 4.0]), [2.5]),
    (np.arange(10.0), [-1.0]),
    (np.arange(10.0), [5.0, 4.0]),
    (np.arange(10.0), [5.0, 5.1]),
])
def test_garbled_kick_input_rejected(edges, kicks):
    with pytest.raises(ValueError):
        devicenoise.kick_shifts(edges, kicks, 1.0)


RING = """
.subckt pll_vco vctrl en ring vdd vss
xbias nb vctrl vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
xmirror nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 $ diode
xs1_n ring n3 s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xs1_ns s1 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3
xs1_p ring n3 vdd vdd sky130_fd_pr__pfet_01v8 w=2
+ l=0.15
xs1_c k1 ring sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xs1_sw k1 enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xs2 ring n2 vdd vss nb stage
xs3 n2 n3 vdd vss nb stage
xinv enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
cw_ring ring vss 4f
.ends
.subckt stage in out vdd vss bias
xn out in s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xns s bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends
"""
DECK = "title\nxvco vctrl en ring vdd 0 pll_vco\n.end\n"


def test_ring_structure_assigns_devices_to_nodes():
    structure = devicenoise.ring_structure(RING, DECK)
    assert structure.nodes == ("ring", "xvco.n2", "xvco.n3")
    assert structure.owner["xvco.xs1_ns"] == 0
    assert structure.owner["xvco.xs1_sw"] == 0
    assert structure.owner["xvco.xs2.xns"] == 1
    assert structure.owner["xvco.xs3.xp"] == 2
    assert "xvco.xmirror" not in structure.owner
    assert "xvco.xinv" not in structure.owner
    assert structure.gate_nets == ("xvco.enb", "xvco.nb")


def test_ring_structure_refuses_a_device_across_two_nodes():
    netlist = RING.replace("cw_ring ring vss 4f", "rw_ring ring n2 1k")
    with pytest.raises(ValueError, match="ring node"):
        devicenoise.ring_structure(netlist, DECK)


def test_ring_structure_passes_wiring_capacitance_between_nodes():
    netlist = RING.replace("cw_ring ring vss 4f", "cw_ring ring n2 4f")
    structure = devicenoise.ring_structure(netlist, DECK)
    assert structure.owner == devicenoise.ring_structure(RING, DECK).owner


def test_ring_structure_needs_the_ring_nodes():
    with pytest.raises(ValueError, match="not found"):
        devicenoise.ring_structure(RING.replace("n3", "n4"), DECK)
    with pytest.raises(ValueError, match="no subcircuit"):
        devicenoise.ring_structure(RING.replace("pll_vco", "pll_other"), DECK)


def frozen(points, f, node_white=None, node_flicker=None, slopes=None, total=None, flicker=None):
    lines = 1 if slopes is not None else 0
    return devicenoise.FrozenNoise(
        np.arange(points) / points, f, ("xvco.nb",) * lines, node_white or {}, node_flicker or {},
        slopes if slopes is not None else np.zeros((points, 0, 3)), np.zeros((points, 3)),
        total or {}, flicker or {})


def isf_of(function, samples=64):
    phases = np.arange(samples) / samples
    values = function(phases)
    return devicenoise.Isf((phases,) * 3, (values,) * 3, 0.0)


def test_stage_white_takes_the_rms_and_flicker_the_mean():
    points, f = 32, np.array([1e4, 1e6])
    phase = np.arange(points) / points
    data = frozen(points, f, {"xvco.xa": np.full(points, 4e-24)}, {"xvco.xa": np.full((points, 2), 1e-20)})
    owner = {"xvco.xa": 0}

    # an isf with no mean leaves constant flicker with nothing to upconvert
    white, flicker = devicenoise.phase_rate_spectra(isf_of(lambda p: 1e13 * np.sin(2 * np.pi * p)), data, owner, 1e9)
    assert white["xvco.xa"] == pytest.approx(np.full(2, 0.5 * 1e26 * 4e-24), rel=1e-2)
    assert flicker["xvco.xa"] == pytest.approx(np.zeros(2), abs=1e-3 * 1e26 * 1e-20)

    # the flicker only flows while the device conducts, half the cycle here, in phase with the isf
    gated = np.where(phase < 0.5, 1e-20, 0.0)
    data = frozen(points, f, {"xvco.xa": np.zeros(points)}, {"xvco.xa": np.repeat(gated[:, None], 2, axis=1)})
    _, flicker = devicenoise.phase_rate_spectra(isf_of(lambda p: 1e13 * np.sin(2 * np.pi * p)), data, owner, 1e9)
    mean = np.mean(1e13 * np.sin(2 * np.pi * phase) * np.sqrt(gated))
    assert flicker["xvco.xa"] == pytest.approx(np.full(2, mean**2), rel=1e-9)
    assert mean**2 == pytest.approx((1e13 * 1e-10 / math.pi) ** 2, rel=0.01)


def test_line_weight_is_summed_over_nodes_before_squaring():
    points, f = 16, np.array([1e4, 1e6, 1e9])
    slopes = np.full((points, 1, 3), 2e-3)
    total = {"xvco.xb": np.full((3, 1, 1), 3e-15)}
    flicker = {"xvco.xb": np.full((3, 1, 1), 1e-15)}
    data = frozen(points, f, slopes=slopes, total=total, flicker=flicker)
    white, slow = devicenoise.phase_rate_spectra(isf_of(lambda p: np.full(p.shape, 5e12)), data, {}, 1e9)
    weight = 3 * 5e12 * 2e-3
    assert slow["xvco.xb"] == pytest.approx(np.full(3, weight**2 * 1e-15))
    assert white["xvco.xb"] == pytest.approx(np.full(3, weight**2 * 2e-15))


def test_isf_gain():
    points = 8
    data = frozen(points, np.array([1e4, 1e6]))
    data = devicenoise.FrozenNoise(data.phases, data.f, (), {}, {}, data.line_slopes,
                                   np.full((points, 3), -1e-4), {}, {})
    gain = devicenoise.isf_gain(isf_of(lambda p: np.full(p.shape, 4e12)), data)
    assert gain == pytest.approx(3 * 4e12 * -1e-4 / (2 * math.pi))


def test_figure_of_merit_of_a_white_ring():
    f = np.array([1e4, 1e6, 1e8])
    level = 1e3
    ring = devicenoise.RingNoise(1e9, 2e-3, f, {"a": np.full(3, level)}, {"a": np.zeros(3)},
                                 isf_of(np.zeros_like), 0.0)
    l_1mhz = 10 * math.log10(level / (8 * math.pi**2 * 1e12))
    assert ring.figure_of_merit() == pytest.approx(l_1mhz + 10 * math.log10(2) - 60, abs=1e-9)


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.6e}" for v in row) for row in rows) + "\n")


def test_noise_contributions_group_by_device(tmp_path):
    f = np.array([1e3, 1e6])
    mos = "onoise.m.xvco.xs1_n.msky130_fd_pr__nfet_01v8"
    path = tmp_path / "noise.dat"
    write_table(path, {
        "frequency": f, "inoise_spectrum": f, "onoise_spectrum": f,
        mos: np.array([5.0, 2.0]), mos + ".1overf": np.array([4.0, 1.0]), mos + ".id": np.array([1.0, 1.0]),
        "onoise_r.xvco.xr.rbody": np.array([1.0, 1.0]), "onoise_r.xvco.xr.rbody_1overf": np.array([0.5, 0.0]),
        "onoise_r.xvco.xr.rbody_thermal": np.array([0.5, 1.0]), "onoise_r.xvco.xr.rhead": np.array([2.0, 2.0]),
    })
    grid, total, flicker = devicenoise.noise_contributions(path)
    assert grid == pytest.approx(f)
    assert set(total) == {"xvco.xs1_n", "xvco.xr"}
    assert total["xvco.xs1_n"] == pytest.approx([5.0, 2.0])
    assert flicker["xvco.xs1_n"] == pytest.approx([4.0, 1.0])
    assert total["xvco.xr"] == pytest.approx([3.0, 3.0])
    assert flicker["xvco.xr"] == pytest.approx([0.5, 0.0])


def test_noise_contributions_missing_or_empty(tmp_path):
    with pytest.raises(spice.SimulationError):
        devicenoise.noise_contributions(tmp_path / "none.dat")
    path = tmp_path / "empty.dat"
    write_table(path, {"frequency": np.array([1e3, 1e6]), "onoise_spectrum": np.array([1.0, 1.0])})
    with pytest.raises(spice.SimulationError, match="no device"):
        devicenoise.noise_contributions(path)


def test_line_covariance_signs(tmp_path):
    f = np.array([1e3, 1e7])
    # a = 2 and b = -1 volts per unit of the source, so a - b = 3
    for name, value in (("a.dat", 4.0), ("b.dat", 1.0), ("ab.dat", 9.0)):
        write_table(tmp_path / name, {"frequency": f, "onoise.m.xvco.xq.mn": np.full(2, value)})
    total, flicker = devicenoise.line_covariance(
        f, {0: tmp_path / "a.dat", 1: tmp_path / "b.dat"}, {(0, 1): tmp_path / "ab.dat"}, 2)
    assert total["xvco.xq"][0] == pytest.approx(np.array([[4.0, -2.0], [-2.0, 1.0]]))
    assert flicker["xvco.xq"][0] == pytest.approx(np.zeros((2, 2)))


def test_corner_temperature(tmp_path):
    header = tmp_path / "h.spice"
    header.write_text(".param vdd=1.71\n.temp 125\n")
    assert devicenoise.corner_temperature(header) == 125
    header.write_text(".param vdd=1.71\n")
    with pytest.raises(ValueError, match="temp"):
        devicenoise.corner_temperature(header)


def test_with_tail():
    assert devicenoise.with_tail("t\nr1 a 0 1\n.end\n", [".op"]) == "t\nr1 a 0 1\n.op\n.end\n"
    with pytest.raises(ValueError):
        devicenoise.with_tail("t\nr1 a 0 1\n", [".op"])


def test_source_spectra_units():
    f = np.array([1e4, 1e6, 1e8])
    ring = devicenoise.RingNoise(1e9, 2e-3, f, {"a": np.full(3, 1e3)}, {"a": np.zeros(3)},
                                 isf_of(np.zeros_like), 0.0)
    pump = devicenoise.PumpNoise(f, {"both": 2e-23, "up": 1e-23, "dn": 3e-23},
                                 {"both": np.array([1e-18, 1e-20, 1e-22]), "up": np.zeros(3), "dn": np.zeros(3)},
                                 {"both": 0.0, "up": 1e-4, "dn": -1e-4})
    divider = devicenoise.DividerNoise(1e10, 1e-13, f, np.zeros(3))
    spectra = devicenoise.source_spectra(f, ring, pump, divider, 8e3, 26.85, 200e-12)
    assert spectra["vco_phase"] == pytest.approx(1e3 / (2 * np.pi * f) ** 2)
    duty = 200e-12 * 50e6
    assert spectra["pump_current"] == pytest.approx(duty * 2e-23 + duty**2 * np.array([1e-18, 1e-20, 1e-22]))
    assert spectra["r2_voltage"] == pytest.approx(np.full(3, 4 * 1.380649e-23 * 300 * 8e3))
    assert spectra["reference_phase"] == pytest.approx(np.full(3, 2e-15))
    assert spectra["divider_phase"] == pytest.approx(np.full(3, (2 * np.pi * 50e6) ** 2 * 2e-26 / 50e6))

    # an early fb leaves the down half on alone for the static error
    early = devicenoise.source_spectra(f, ring, pump, divider, 8e3, 26.85, 200e-12, static_phase=-100e-12)
    late = devicenoise.source_spectra(f, ring, pump, divider, 8e3, 26.85, 200e-12, static_phase=100e-12)
    extra = 100e-12 * 50e6
    assert early["pump_current"] - spectra["pump_current"] == pytest.approx(np.full(3, extra * 3e-23))
    assert late["pump_current"] - spectra["pump_current"] == pytest.approx(np.full(3, extra * 1e-23))
