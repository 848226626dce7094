import pytest

from bolster_ring import spice

DECK = spice.ROOT / "benches" / "clk_gate.sp"
VDD = 1.8
PERIOD = 1e-9
EDGE = 20e-12
STOP = 103e-9

FIRST = 0.3e-9

# ring gated by en with no latch, which cuts a pulse
PLAIN_AND = "bout clk_out vss v = v(ring,vss)*(0.5+0.5*tanh(50*(v(en,vss)-0.9)))"


def starts():
    return [FIRST + index * PERIOD for index in range(int((STOP - FIRST) / PERIOD))]


def events():
    # as the deck places them: k/8 of a period after the third ring rise from 17 ns + k·10 ns, less
    # the 100 ps that buf_en takes to reach mid-supply
    times = []
    for k in range(8):
        rises = [start + EDGE / 2 for start in starts() if start + EDGE / 2 > 17e-9 + k * 10e-9]
        times.append(rises[2] + k * PERIOD / 8 - 100e-12)
    return times


def pwl(high_share, gated=False):
    # high_share(t) gives the share of each cycle that is high; gated drops every pulse that an ideal
    # clock gate would hold back, those that start while buf_en is low
    points = [(0.0, 0.0)]
    for start in starts():
        if gated and any(event + 100e-12 < start <= event + 4.1e-9 for event in events()):
            continue
        high = high_share(start) * PERIOD
        points += [(start, 0.0), (start + EDGE, VDD), (start + high, VDD), (start + high + EDGE, 0.0)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def ideal_gate(high_share):
    return f"vout clk_out vss pwl({pwl(high_share, gated=True)})"


def stand_ins(ring, buffer):
    return f"""
.subckt pll_vco vctrl band0 band1 band2 range0 range1 en ring vdd vss
vring ring vss pwl({ring})
.ends
.subckt pll_buf ring en clk_out clk_div vdd vss
{buffer}
rdiv clk_div vss 100k
.ends
.subckt pll_div clk_div n0 n1 n2 n3 n4 rstb fb vdd vss
rfb fb vss 100k
.ends
"""


def run_deck(tmp_path, ring, buffer):
    header = tmp_path / "header.spice"
    header.write_text(f".option seed=1\n.temp 27\n.param vdd={VDD}\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(stand_ins(ring, buffer))
    return spice.measures(spice.run(DECK.read_text(), tmp_path, header, netlist, name="clk_gate"))


def whole_share(high_share):
    # timed at a fifth of the supply, a pulse gains 0.8 of a rising edge and 0.2 of a falling one less
    return 2 * (high_share * PERIOD + 0.6 * EDGE) / PERIOD


def test_whole_pulses_read_their_share_of_the_half_period(tmp_path):
    values = run_deck(tmp_path, pwl(lambda t: 0.3), ideal_gate(lambda t: 0.3))
    assert values["pulse_share"] == pytest.approx(whole_share(0.3), abs=0.01)
    assert values["f_mhz"] == pytest.approx(1000, rel=0.002)
    assert values["off_peak_v"] < 0.01


@pytest.mark.parametrize("early, late", [(0.3, 0.45), (0.45, 0.3)])
def test_the_shortest_pulse_is_taken_in_either_order(tmp_path, early, late):
    share = lambda t: early if t < 55e-9 else late
    values = run_deck(tmp_path, pwl(share), ideal_gate(share))
    assert values["pulse_share"] == pytest.approx(whole_share(0.3), abs=0.01)


def test_a_gate_without_latch_cuts_a_pulse(tmp_path):
    values = run_deck(tmp_path, pwl(lambda t: 0.5), PLAIN_AND)
    assert values["pulse_share"] < 0.32
    assert values["off_peak_v"] < 0.01


def test_a_dead_ring_gives_no_figure(tmp_path):
    try:
        values = run_deck(tmp_path, "0 0 1e-6 0", PLAIN_AND)
    except spice.SimulationError:
        return
    assert "pulse_share" not in values
