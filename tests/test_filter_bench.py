import dataclasses
import pathlib

import pytest

from bolster_ring import spice
from bolster_ring.model import figures
from bolster_ring.model.parameters import LoopParameters

DECK = spice.ROOT / "benches" / "filter.sp"
CASES = pathlib.Path(__file__).parent / "cases"

# stand-ins for the three blocks: a unit current into a resistive mirror input, the network alone
STAND_INS = """
.subckt pll_bias en iref vref_lo vref_mid vref_hi vdd vss
iunit vdd iref dc {unit}
rladder vdd vref_mid 100k
rladder2 vref_mid vss 100k
rlo vref_lo vss 1meg
rhi vref_hi vss 1meg
.ends
.subckt pll_cp up upb dn dnb en preset0 preset1 code0 code1 code2 code3 code4 code5 iref vref_lo vref_mid vref_hi vctrl vdd vss
rmirror iref vss 100k
.ends
.subckt pll_lf vctrl vss
r2 vctrl nz {r2}
c2 nz vss 41p
c3 vctrl vss 1p
.ends
"""


def run_deck(tmp_path, vdd=1.8, unit="4u", r2="8.3k"):
    tmp_path.mkdir(parents=True, exist_ok=True)
    header = tmp_path / "header.spice"
    header.write_text(f".param vdd={vdd} unit={unit} r2={r2}\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(STAND_INS)
    return spice.measures(spice.run(DECK.read_text(), tmp_path, header, netlist, name="filter"))


# the deck on a known network

def test_deck_reads_the_network(tmp_path):
    values = run_deck(tmp_path)
    assert values["unit_ua"] == pytest.approx(4.0, rel=1e-6)
    assert values["r2_kohm"] == pytest.approx(8.3, rel=1e-4)
    assert values["c3_pf"] == pytest.approx(1.03, rel=1e-3)
    assert values["c2_pf"] == pytest.approx(41.0, rel=1e-4)
    assert values["ct_pf"] == pytest.approx(42.03, rel=1e-4)
    assert values["r2_unit_mv"] == pytest.approx(33.2, rel=1e-4)
    assert values["r2_unit_1v8_mv"] == pytest.approx(33.2, rel=1e-4)


def test_deck_follows_r2_and_the_unit_current(tmp_path):
    assert run_deck(tmp_path / "half", r2="4.15k")["r2_unit_mv"] == pytest.approx(16.6, rel=1e-4)
    assert run_deck(tmp_path / "double", unit="8u")["r2_unit_mv"] == pytest.approx(66.4, rel=1e-4)


def test_deck_scales_to_the_nominal_supply(tmp_path):
    values = run_deck(tmp_path, vdd=1.71, unit="3.8u")
    assert values["r2_unit_mv"] == pytest.approx(31.54, rel=1e-4)
    assert values["r2_unit_1v8_mv"] == pytest.approx(33.2, rel=1e-4)


def test_deck_fails_without_a_block(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8 unit=4u r2=8.3k\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(STAND_INS.split(".subckt pll_lf")[0])
    with pytest.raises(spice.SimulationError):
        spice.run(DECK.read_text(), tmp_path, header, netlist, name="filter")


# the model's bandwidth with R2 at half length

def test_half_r2_moves_the_model_bandwidth_below_the_limit():
    # chip_tt.json holds the pump at the codes of the former range target, which N = 14 to 19 still pick
    params = LoopParameters.from_json((CASES / "chip_tt.json").read_text())
    dividers = range(14, 20)
    drawn = figures.figures(params, dividers)
    half = figures.figures(dataclasses.replace(params, r2=params.r2 / 2), dividers)
    assert drawn["bw_min_mhz"] > 2.25
    assert half["bw_min_mhz"] < 2.25
    assert half["bw_min_mhz"] / drawn["bw_min_mhz"] == pytest.approx(0.58, abs=0.05)
