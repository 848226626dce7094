import math
import os
import re

import pytest

from bolster_ring import corner, pump, spice

DECK = spice.ROOT / "benches" / "pump_charge.sp"
WIDTHS = (200, 700, 2000)
SHARES = ("share_200p", "share_700p", "share_2n")
UNIT = 2e-6

# The stand-in pump drives UNIT times the code into vctrl, scaled by (up - dn)/vdd, so a pulse
# carries that current times its width at half supply. The sourcing pump drops the dn side, which
# keeps the aligned cycles' offset of about 40 ps out of vctrl. Either one falls by droop per volt
# of vctrl above PIVOT.
IDEAL_PUMP = "(v(up,vss)-v(dn,vss))"
SOURCING_PUMP = "max(v(up,vss)-v(dn,vss),0)"

STAND_INS = """
.global lf_nz
.subckt pll_bias en iref vref_lo vref_mid vref_hi vdd vss
iunit vdd iref dc 10u
rlo vdd vref_hi 70k
rmid vref_hi vref_mid 20k
rhi vref_mid vref_lo 20k
rbottom vref_lo vss 70k
.ends
.subckt pll_cp up upb dn dnb en preset0 preset1 code0 code1 code2 code3 code4 code5 iref vref_lo vref_mid vref_hi vctrl vdd vss
riref iref vss 100k
bpump vss vctrl i={unit}*(v(code0,vss)+2*v(code1,vss)+4*v(code2,vss)+8*v(code3,vss)+16*v(code4,vss)+32*v(code5,vss))
+ *SWITCH/(v(vdd,vss)*v(vdd,vss))*(1-{droop}*(v(vctrl,vss)-PIVOT))
.ends
.subckt pll_lf vctrl vss
r2 vctrl nz {r2}
c2 nz vss {c2}
c3 vctrl vss {c3}
ecopy lf_nz 0 nz vss 1
.ends
"""

# the filter of pll_lf, and c3 alone with c2 cut off
FILTER = {"r2": 8.3e3, "c2": 41e-12, "c3": 1e-12}
CAPACITOR = {"r2": 1e12, "c2": 41e-12, "c3": 970e-15}


def write_inputs(workdir, switch=IDEAL_PUMP, pivot="{vstart}", droop=0, unit=UNIT, filter_=FILTER, cells=None):
    workdir.mkdir(parents=True, exist_ok=True)
    params = " ".join(f"{name}={value:g}" for name, value in {"unit": unit, "droop": droop, **filter_}.items())
    header = workdir / "header.spice"
    header.write_text(corner.header_text("tt", 27, 1.8) + f".param {params}\n")
    if cells is None:
        stand_ins = STAND_INS.replace("SWITCH", switch).replace("PIVOT", pivot)
        cells = (spice.ROOT / "circuits" / "pll_pfd.spice").read_text() + stand_ins
    netlist = workdir / "cells.spice"
    netlist.write_text(cells + f".include {os.environ.get('PDK_ROOT', '/opt/pdk')}/{spice.KIT_CELLS}\n")
    return header, netlist


def run_deck(workdir, codes, deck=None, **stand_ins):
    header, netlist = write_inputs(workdir, **stand_ins)
    text = pump.with_codes(deck or DECK.read_text(), codes, DECK)
    log = spice.run(text, workdir, header, netlist, name="pump_charge")
    return read_charges(workdir / "pump_charge.txt"), spice.measures(log)


def read_charges(path):
    rows = []
    for line in path.read_text().splitlines():
        tag, code, width, free, held = line.split()
        assert tag == "charge"
        rows.append((int(code), int(width), float(free), float(held)))
    return rows


def wire_load():
    # the deck's own capacitor on vctrl
    return float(re.search(r"^cw_vctrl vctrl 0 (\d+)f$", DECK.read_text(), re.MULTILINE).group(1)) * 1e-15


def drooped_shares(held_fc, droop=1.0):
    # On one capacitor a current that falls as 1 - droop * u is scaled by exp(-droop * q / C)
    # after a charge q, so a window takes (1 - exp(-x)) / x of its held charge at x = droop * q / C.
    capacitance = CAPACITOR["c3"] + wire_load()
    shares = []
    charge = 0.0
    for held in held_fc:
        x = droop * held * 1e-15 / capacitance
        shares.append(math.exp(-droop * charge / capacitance) * -math.expm1(-x) / x)
        charge += held * 1e-15
    return shares


def assert_printed_shares_match(rows, values, codes):
    assert [(code, width) for code, width, _, _ in rows] == [(code, width) for code in codes for width in WIDTHS]
    least = [min(free / held for _, width, free, held in rows if width == each) for each in WIDTHS]
    for name, share in zip(SHARES, least):
        assert values[name] == pytest.approx(share, rel=1e-5)
    assert values["share"] == pytest.approx(min(least), rel=1e-5)


# an ideal pump on the real detector and the filter of pll_lf

@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    return run_deck(tmp_path_factory.mktemp("ideal"), [12, 40])


def test_ideal_pump_charges_the_late_width(ideal):
    rows, _ = ideal
    for code, width, free, held in rows:
        assert held == pytest.approx(UNIT * code * width * 1e-12 * 1e15, abs=UNIT * code * 12e-12 * 1e15)
        assert free == pytest.approx(held, rel=1e-3)


def test_ideal_pump_shares_are_one(ideal):
    rows, values = ideal
    assert_printed_shares_match(rows, values, [12, 40])
    for name in (*SHARES, "share"):
        assert values[name] == pytest.approx(1, abs=1e-3)


# a pump that droops with vctrl on one capacitor, so the late windows add up

@pytest.mark.parametrize("codes", [[10, 40], [40, 10]])
def test_drooping_pump_share_and_least_code(tmp_path, codes):
    (tmp_path / "pump_charge.txt").write_text("charge 63 200 1 1\n")
    rows, values = run_deck(tmp_path, codes, switch=SOURCING_PUMP, droop=1, filter_=CAPACITOR)
    assert_printed_shares_match(rows, values, codes)

    held = {code: [row[3] for row in rows if row[0] == code] for code in codes}
    for width in range(3):
        assert held[40][width] == pytest.approx(4 * held[10][width], rel=0.01)
    for code, width, free, held_fc in rows:
        expected = drooped_shares(held[code])[WIDTHS.index(width)]
        assert free / held_fc == pytest.approx(expected, abs=3e-3)

    least = drooped_shares(held[40])
    assert least[2] == pytest.approx(0.866, abs=0.01)
    for name, share in zip(SHARES, least):
        assert values[name] == pytest.approx(share, abs=3e-3)
    assert values["share"] == values["share_2n"]


# a pump that droops with the drop across r2, which is gone by the next late cycle

def rippled_shares(held_fc, current, droop=3.0):
    # The current falls as 1 - droop * w, with w the drop across r2 of FILTER. w rises towards
    # its final value with a time constant of tau_pulse while the pump is on and decays with tau
    # until the next late cycle 40 ns on.
    c3 = FILTER["c3"] + wire_load()
    tau = FILTER["r2"] * c3 * FILTER["c2"] / (c3 + FILTER["c2"])
    tau_pulse = 1 / (current * droop / c3 + 1 / tau)
    final = current * tau_pulse / c3
    shares = []
    drop = 0.0
    for held in held_fc:
        width = held * 1e-15 / current
        rise = -math.expm1(-width / tau_pulse)
        shares.append(1 - droop * (final * width + (drop - final) * tau_pulse * rise) / width)
        drop = (final + (drop - final) * (1 - rise)) * math.exp(-(40e-9 - width) / tau)
    return shares


@pytest.mark.parametrize("lates", [("200p", "700p", "2n"), ("2n", "700p", "200p")])
def test_ripple_pump_least_width_in_either_order(tmp_path, lates):
    deck = spice.set_params(DECK.read_text(), dict(zip(("late1", "late2", "late3"), lates)), DECK)
    rows, values = run_deck(tmp_path, [40], deck, switch=SOURCING_PUMP, pivot="v(lf_nz)", droop=3)
    assert_printed_shares_match(rows, values, [40])

    held = [row[3] for row in rows]
    longest = held.index(max(held))
    assert held[longest] == pytest.approx(UNIT * 40 * 2e-9 * 1e15, rel=0.04)
    for name, share in zip(SHARES, rippled_shares(held, UNIT * 40)):
        assert values[name] == pytest.approx(share, abs=2e-3)
    assert values["share"] == values[SHARES[longest]]
    assert values[SHARES[longest]] == pytest.approx(0.81, abs=0.02)


# inputs that must fail

def test_dead_pump_prints_a_share_of_zero(tmp_path):
    rows, printed = run_deck(tmp_path, [40], unit=0)
    assert all(held == 0 for *_, held in rows)
    for name in ("share_200p", "share_700p", "share_2n", "share"):
        assert printed[name] == 0


def test_reversed_pump_fails_the_reader(tmp_path):
    header, netlist = write_inputs(tmp_path, "(v(dn,vss)-v(up,vss))")
    with pytest.raises(spice.SimulationError, match="not positive"):
        pump.charge_shares(corner.Corner("tt", 1.8, header, netlist, tmp_path), [40], tmp_path)


def test_reversed_pump_prints_a_share_of_zero(tmp_path):
    rows, printed = run_deck(tmp_path, [40], switch="(v(dn,vss)-v(up,vss))")
    assert all(held < 0 for *_, held in rows)
    for name in ("share_200p", "share_700p", "share_2n", "share"):
        assert printed[name] == 0


def test_missing_pump_fails(tmp_path):
    cells = (spice.ROOT / "circuits" / "pll_pfd.spice").read_text() + STAND_INS.split(".subckt pll_cp")[0]
    with pytest.raises(spice.SimulationError, match="pll_cp"):
        run_deck(tmp_path, [40], cells=cells)


def test_codes_reach_both_ends_of_the_range():
    codes = re.search(r"^\s*set codes = \( ([\d ]+) \)$", DECK.read_text(), re.MULTILINE).group(1).split()
    assert min(map(int, codes)) <= 25 and max(map(int, codes)) >= 62
