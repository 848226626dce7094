import numpy as np
import pytest

from bolster_ring import detector, spice

VDD = 1.8
STEP = 1e-12
T_UP = 0.5e-9
T_DN = 0.45e-9
I_UP = 120e-6
I_DN = 100e-6


def square(t, edges, width, ramp=100e-12):
    # a pulse of the given width whose vdd/2 crossings lie exactly at each edge and edge + width
    v = np.zeros_like(t)
    for edge in edges:
        rise = np.clip((t - edge) / ramp + 0.5, 0, 1)
        fall = np.clip((t - edge - width) / ramp + 0.5, 0, 1)
        v += VDD * (rise - fall)
    return v


def pulse(t, start, width, amplitude):
    return np.where((t >= start) & (t < start + width), amplitude, 0.0)


def synthetic(phases, slip_threshold=None, leak=0.0):
    # reference cycles at 30.1, 50.1 ... ns; each up pulse starts at its ref edge and each dn
    # pulse at its fb edge, and the earlier one lasts longer by the phase error
    cycles = len(phases)
    t = np.arange(0, 30.1e-9 + cycles * 20e-9 + 0.2e-9, STEP)
    ref = np.array([10.1e-9 + 20e-9 * k for k in range(cycles + 1)])
    fb = ref[1:] + np.asarray(phases)
    table = {"time": t, "v(ref)": square(t, ref, 10e-9), "v(fb)": square(t, fb, 2e-9),
             "v(up)": np.zeros_like(t), "v(dn)": np.zeros_like(t), "v(slip)": np.zeros_like(t)}
    i_up = np.zeros_like(t)
    i_dn = np.zeros_like(t)
    for edge, late in zip(ref[1:], fb):
        end = max(edge, late) + 0.4e-9
        i_up += pulse(t, edge, end - edge, I_UP)
        i_dn += pulse(t, late, end - late, I_DN)
        if slip_threshold is not None and abs(late - edge) > slip_threshold:
            table["v(slip)"] += square(t, [edge + 1.5e-9], 18e-9)
    table["i_up"] = i_up
    table["i_dn"] = i_dn
    table["i_ctrl"] = i_up - i_dn + leak
    table["i_up_dump"] = np.full_like(t, I_UP)
    table["i_dn_dump"] = np.full_like(t, I_DN)
    return table


def test_cycle_charges_known_answer():
    phases = [-60e-12, 0.0, 90e-12]
    charges = detector.cycle_charges(synthetic(phases), VDD)
    assert np.allclose(charges["phase"], phases, atol=0.5e-12)
    widths = 0.4e-9 + np.maximum(np.array(phases), 0)
    assert np.allclose(charges["up"], I_UP * widths, rtol=0.01)
    widths = 0.4e-9 + np.maximum(-np.array(phases), 0)
    assert np.allclose(charges["dn"], I_DN * widths, rtol=0.01)
    assert np.allclose(charges["net"], charges["up"] - charges["dn"], atol=1e-17)


def test_cycle_charges_count_leakage_once_per_cycle():
    leak = 1e-6
    charges = detector.cycle_charges(synthetic([0.0, 0.0], leak=leak), VDD)
    assert np.allclose(charges["net"] - (charges["up"] - charges["dn"]), leak * 20e-9, rtol=1e-3)


def test_cycle_charges_need_two_cycles():
    table = synthetic([0.0])
    with pytest.raises(ValueError):
        detector.cycle_charges(table, VDD)


def test_idle_currents_and_on_times():
    table = synthetic([-50e-12, 50e-12])
    currents = detector.idle_currents(table)
    assert currents == pytest.approx((I_UP, I_DN))
    phase = np.array([120e-12, -120e-12, 80e-12, -80e-12])
    charges = {"phase": phase,
               "up": I_UP * (0.5e-9 + np.maximum(phase, 0)),
               "dn": I_DN * (0.45e-9 + np.maximum(-phase, 0))}
    assert detector.on_times(charges, currents) == pytest.approx((0.5e-9, 0.45e-9))


def test_plateau_reads_the_fit_at_zero():
    phase = np.array([-160e-12, -120e-12, -80e-12, 0.0, 80e-12])
    values = 7.0 + 1e10 * phase + np.where(phase > -40e-12, 100.0, 0.0)
    assert detector.plateau(phase, values, -1) == pytest.approx(7.0)
    with pytest.raises(ValueError):
        detector.plateau(phase, values, 1)


def test_idle_currents_reject_a_dead_half():
    table = synthetic([0.0, 0.0])
    table["i_dn_dump"] = np.zeros_like(table["time"])
    with pytest.raises(ValueError):
        detector.idle_currents(table)


@pytest.mark.parametrize("offset", [-23e-12, 37e-12])
def test_balance_phase_finds_either_sign(offset):
    phase = np.linspace(-200e-12, 200e-12, 9)
    net = I_UP * (phase - offset)
    assert detector.balance_phase(phase, net) == pytest.approx(offset, abs=1e-15)
    order = np.random.default_rng(1).permutation(phase.size)
    assert detector.balance_phase(phase[order], net[order]) == pytest.approx(offset, abs=1e-15)


def test_balance_phase_across_a_kink():
    # the slope changes from I_DN to I_UP at the crossing, which bounds the interpolation error
    phase = np.linspace(-200e-12, 200e-12, 9)
    net = np.where(phase > -23e-12, I_UP, I_DN) * (phase + 23e-12)
    error = (I_UP / I_DN - 1) * 50e-12 / 4
    assert detector.balance_phase(phase, net) == pytest.approx(-23e-12, abs=error)


def test_balance_phase_rejects_bad_sweeps():
    phase = np.linspace(-100e-12, 100e-12, 5)
    with pytest.raises(ValueError):
        detector.balance_phase(phase, -I_UP * phase)
    with pytest.raises(ValueError):
        detector.balance_phase(phase, I_UP * (phase + 200e-12))
    with pytest.raises(ValueError):
        detector.balance_phase(phase, [1, 2, np.nan, 4, 5])


def test_at_zero_phase_needs_zero_inside():
    assert detector.at_zero_phase([-1e-12, 3e-12], [1.0, 5.0]) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        detector.at_zero_phase([1e-12, 3e-12], [1.0, 5.0])


def test_end_to_end_balance_of_a_synthetic_sweep():
    # up on 30 ps longer than dn at zero error and 20% stronger, so the loop settles with fb early
    phases = np.linspace(-150e-12, 150e-12, 7)
    charges = detector.cycle_charges(synthetic(phases), VDD)
    charges["up"] += I_UP * 30e-12
    charges["net"] += I_UP * 30e-12
    expected = -(I_UP * 0.43e-9 - I_DN * 0.4e-9) / I_DN
    assert detector.balance_phase(charges["phase"], charges["net"]) == pytest.approx(expected, abs=0.5e-12)


def test_slip_samples_and_edges():
    phases = [-0.6e-9, -0.4e-9, -0.2e-9, 0.2e-9, 0.4e-9, 0.6e-9]
    phase, slipped = detector.slip_samples(synthetic(phases, slip_threshold=0.45e-9), VDD)
    assert list(slipped) == [True, False, False, False, False, True]
    assert np.allclose(detector.slip_edges(phase, slipped), [(0.4e-9, 0.6e-9), (0.4e-9, 0.6e-9)], rtol=0, atol=1e-15)


def test_slip_edges_unequal_sides_in_both_orders():
    phase = np.array([-0.5, -0.4, -0.3, 0.3, 0.4, 0.5]) * 1e-9
    slipped = np.array([True, True, False, False, False, True])
    assert np.allclose(detector.slip_edges(phase, slipped), [(0.3e-9, 0.4e-9), (0.4e-9, 0.5e-9)], rtol=0, atol=1e-15)
    assert np.allclose(detector.slip_edges(-phase, slipped), [(0.4e-9, 0.5e-9), (0.3e-9, 0.4e-9)], rtol=0, atol=1e-15)


@pytest.mark.parametrize("slipped", [
    [False, False, False, False, False, False],
    [True, True, True, False, False, True],
    [True, False, True, False, False, True],
])
def test_slip_edges_reject_bad_sweeps(slipped):
    phase = np.array([-0.5, -0.4, -0.3, 0.3, 0.4, 0.5]) * 1e-9
    with pytest.raises(ValueError):
        detector.slip_edges(phase, slipped)


def test_slip_samples_reject_a_half_level():
    table = synthetic([0.0, 0.0])
    table["v(slip)"] = np.full_like(table["time"], VDD / 2)
    with pytest.raises(ValueError):
        detector.slip_samples(table, VDD)


def test_sweep_deck_places_each_fb_edge():
    deck = detector.sweep_deck(0.8, 29, [-100e-12, 50e-12])
    line = next(line for line in deck.splitlines() if line.startswith("vfb fb_source 0 "))
    first = 10e-9 + 20e-9 + 0.1e-9 - 100e-12 - detector.FB_LATENCY
    assert f"{first - 30e-12:.5e} {{vdd}} {first + 30e-12:.5e} 0" in line
    second = 10e-9 + 40e-9 + 0.1e-9 + 50e-12 - detector.FB_LATENCY
    assert f"{second + 30e-12:.5e} 0" in line
    assert ".param vctrl_v=0.8000 code=29" in deck
    assert "cycles=2" in deck
    with pytest.raises(ValueError):
        detector.sweep_deck(0.8, 29, [0.0], template=deck)
    with pytest.raises(ValueError):
        detector.sweep_deck(0.8, 29, [0.0, 1e-12], template=deck.replace("vfb fb_source", "vfb2 x"))


def test_sweep_deck_sets_the_step_limit():
    assert "max_step=2.0000e-10" in detector.sweep_deck(0.8, 29, [0.0, 1e-12])
    assert "max_step=1.0000e-09" in detector.sweep_deck(0.8, 29, [0.0, 1e-12], max_step=1e-9)
    for step in (0.0, -1e-9, 5e-9):
        with pytest.raises(ValueError):
            detector.sweep_deck(0.8, 29, [0.0, 1e-12], max_step=step)


def test_reset_time_and_slip_runs_take_the_fast_step(tmp_path, monkeypatch):
    steps = []

    def run_sweep(corner, phases, workdir, vctrl=None, code=31, name="pfd_cp", max_step=None):
        steps.append(max_step)
        raise spice.SimulationError("stop")
    monkeypatch.setattr(detector, "run_sweep", run_sweep)
    for function in (detector.reset_time, detector.slip_window):
        with pytest.raises(spice.SimulationError):
            function(None, tmp_path)
    assert steps == [detector.FAST_STEP, detector.FAST_STEP]


def test_run_sweep_fails_on_a_missing_column(tmp_path, monkeypatch):
    def run(deck, workdir, header, netlist, includes=(), name="run"):
        (tmp_path / "pfd_cp.dat").write_text(" time v(ref) v(fb)\n 0 0 0\n 1e-9 1 1\n")
        return ""
    monkeypatch.setattr(spice, "run", run)
    corner = type("C", (), {"vdd": 1.8, "header": "h", "netlist": "n"})()
    with pytest.raises(spice.SimulationError, match="i_ctrl"):
        detector.run_sweep(corner, [0.0, 1e-12], tmp_path)


def test_budget_parts_add_up():
    # 20 ps of extra up steering, 2% more up current, 1 fC of injection and 0.1 uA of leakage
    phase = np.linspace(-100e-12, 100e-12, 21)
    i_up, i_dn = 102e-6, 100e-6
    w_up = 0.5e-9 + np.maximum(phase, 0)
    w_dn = 0.5e-9 + np.maximum(-phase, 0)
    up = i_up * (w_up + 20e-12)
    dn = i_dn * w_dn
    charges = {"phase": phase, "up": up, "dn": dn, "net": up - dn + 1e-15}
    result = detector.budget(charges, w_up, w_dn, (i_up, i_dn), leak=0.1e-6)
    assert result["current_mismatch_c"] == pytest.approx(2e-6 * 0.51e-9)
    assert result["steering_c"] == pytest.approx(101e-6 * 20e-12)
    assert result["detector_widths_c"] == pytest.approx(0.0, abs=1e-20)
    assert result["injection_c"] == pytest.approx(1e-15)
    assert result["leakage_c"] == pytest.approx(2e-15)
    assert result["slope_a"] == pytest.approx(i_dn)
    parts = ("current_mismatch", "detector_widths", "steering", "injection", "leakage")
    assert sum(result[f"{name}_s"] for name in parts) == pytest.approx(result["total_s"])
    # the sweep holds no leakage, so the bench balances where the other causes do
    expected = -(i_up * 0.52e-9 - i_dn * 0.5e-9 + 1e-15) / i_dn
    assert result["balance_s"] == pytest.approx(expected, abs=0.1e-12)
    assert result["total_s"] - result["leakage_s"] == pytest.approx(expected, abs=1e-12)


def test_output_widths_need_whole_pulses():
    table = synthetic([-40e-12, 40e-12])
    charges = detector.cycle_charges(table, VDD)
    table["v(up)"] = square(table["time"], charges["ref"], 0.5e-9)
    assert np.allclose(detector.output_widths(table, VDD, charges["ref"], "v(up)"), 0.5e-9, atol=1e-13)
    with pytest.raises(ValueError):
        detector.output_widths(table, VDD, charges["ref"], "v(dn)")


@pytest.mark.parametrize("steering, widths", [(20e-12, 0.0), (-15e-12, 6e-12), (0.0, -8e-12)])
def test_on_time_skew_gives_the_phase_of_steering_and_widths(steering, widths):
    # dn runs alone at the balance, so S is its 100 uA; the skew is the up on-time that those terms add
    phase = np.linspace(-100e-12, 100e-12, 21)
    i_up, i_dn = 102e-6, 100e-6
    w_up = 0.5e-9 + widths + np.maximum(phase, 0)
    w_dn = 0.5e-9 + np.maximum(-phase, 0)
    up = i_up * (w_up + steering)
    dn = i_dn * w_dn
    result = detector.budget({"phase": phase, "up": up, "dn": dn, "net": up - dn}, w_up, w_dn, (i_up, i_dn))
    skew = detector.on_time_skew(result)
    assert skew == pytest.approx((steering + widths) * 101e-6 / 100e-6, abs=1e-16)
    assert skew == pytest.approx(-(result["steering_s"] + result["detector_widths_s"]), abs=1e-16)
