import math
import os
import re
import tomllib

import pytest
from scipy.optimize import brentq

from bolster_ring import corner, spice

DECK = spice.ROOT / "benches" / "bias_settle.sp"
EDGE = 2e-6
VDD = 1.8
VMID = VDD / 2
UNIT = 4e-6
RIREF = 100e3
FILTER = 10e-12

# Every stand-in wave is a lag of the bias_en edge. iref and vref_mid follow en through their own lags, vctrl
# follows vref_mid through r_amp into the filter, and the two tail lines follow the voltage of iref on its load,
# namp up to 0.6 V and pamp down from the supply to 0.7 V. The amplifier only drives with preset 10, cp_en low
# and code 40 on the pins, so a deck that sets them otherwise never settles.
STAND_INS = """
.subckt pll_bias en iref vref_lo vref_mid vref_hi vdd vss
bready ready_in vss v=v(en,vss)/{vdd}
rready ready_in ready 1k
cready ready vss {tau_iref/1k}
biref vdd iref i={unit}*v(ready,vss)
+ +{kick1}*(time > {t_kick1} ? exp(-(time-{t_kick1})/{tau_kick}) : 0)
+ +{kick2}*(time > {t_kick2} ? exp(-(time-{t_kick2})/{tau_kick}) : 0)
rmid_ready ready_in mid_ready 1k
cmid_ready mid_ready vss {tau_mid/1k}
bmid vref_mid vss v={vdd/2}*v(mid_ready,vss)
rlo vref_lo vss 1meg
rhi vref_hi vss 1meg
.ends
.subckt pll_cp up upb dn dnb en preset0 preset1 code0 code1 code2 code3 code4 code5 iref vref_lo vref_mid vref_hi vctrl vdd vss
riref iref vss {riref}
bamp drive vss v=AMP_INPUT*(v(preset1,vss) > {vdd/2} ? 1 : 0)*(v(preset0,vss) < {vdd/2} ? 1 : 0)
+ *(v(en,vss) < {vdd/2} ? 1 : 0)*(v(code0,vss)+2*v(code1,vss)+4*v(code2,vss)+8*v(code3,vss)
+ +16*v(code4,vss)+32*v(code5,vss))/(40*{vdd})
ramp drive vctrl {r_amp}
bnamp namp_in vss v=1.5*v(iref,vss)
rnamp namp_in namp 1k
cnamp namp vss {tau_namp/1k}
bpamp pamp_in vss v={vdd}-2.75*v(iref,vss)
rpamp pamp_in pamp 1k
cpamp pamp vss {tau_pamp/1k}
.ends
.subckt pll_lf vctrl vss
cfilter vctrl vss {filter}
.ends
"""

LAGS = {"tau_iref": 0.3e-6, "tau_mid": 0.2e-6, "tau_vctrl": 0.5e-6, "tau_namp": 0.8e-6, "tau_pamp": 0.4e-6}
NO_KICKS = {"kick1": 0, "kick2": 0, "t_kick1": 4e-6, "t_kick2": 5e-6, "tau_kick": 0.1e-6}


def wire_load():
    # the deck's own capacitors on vctrl
    found = re.findall(r"^c\w+ vctrl 0 (\d+)f$", DECK.read_text(), re.MULTILINE)
    assert found
    return sum(float(value) for value in found) * 1e-15


def run_deck(workdir, deck=None, amp_input="v(vref_mid,vss)", cells=None, unit=UNIT, **params):
    workdir.mkdir(parents=True, exist_ok=True)
    values = {**LAGS, **NO_KICKS, **params}
    values["r_amp"] = values.pop("tau_vctrl") / (FILTER + wire_load())
    values.update(unit=unit, riref=RIREF, filter=FILTER)
    header = workdir / "header.spice"
    header.write_text(corner.header_text("tt", 27, VDD) + ".param "
                      + " ".join(f"{name}={value:g}" for name, value in values.items()) + "\n")
    if cells is None:
        cells = STAND_INS.replace("AMP_INPUT", amp_input)
    netlist = workdir / "cells.spice"
    netlist.write_text(cells + f".include {os.environ.get('PDK_ROOT', '/opt/pdk')}/{spice.KIT_CELLS}\n")
    log = spice.run(deck or DECK.read_text(), workdir, header, netlist, name="bias_settle")
    return spice.measures(log)


def lag_settle(tau, share):
    return tau * math.log(1 / share)


def two_lag_settle(first, second, share):
    # time at which the step response of two lags in series is within share of its final value
    def remaining(t):
        return (first * math.exp(-t / first) - second * math.exp(-t / second)) / (first - second) - share
    return brentq(remaining, 0, 50 * max(first, second), xtol=1e-13)


def expected(lags=LAGS):
    return {
        "bias_settle_us": two_lag_settle(lags["tau_mid"], lags["tau_vctrl"], 0.005 / VMID),
        "iref_settle_us": lag_settle(lags["tau_iref"], 0.01),
        "vref_mid_settle_us": lag_settle(lags["tau_mid"], 0.01),
        "namp_settle_us": two_lag_settle(lags["tau_iref"], lags["tau_namp"], 0.01),
        "pamp_settle_us": two_lag_settle(lags["tau_iref"], lags["tau_pamp"], 0.01 * 0.7 / 1.1),
    }


def with_enable(time, code=40):
    return spice.set_params(DECK.read_text(), {"t_en": time, "code": code}, DECK)


# known lags

@pytest.fixture(scope="module")
def settled(tmp_path_factory):
    return run_deck(tmp_path_factory.mktemp("settled"))


def test_each_wave_settles_on_its_own_lag(settled):
    for name, seconds in expected().items():
        assert settled[name] == pytest.approx(1e6 * seconds, abs=0.01), name


def test_vctrl_follows_the_slower_amplifier(tmp_path):
    lags = {**LAGS, "tau_vctrl": 1e-6}
    values = run_deck(tmp_path, tau_vctrl=1e-6)
    assert values["bias_settle_us"] == pytest.approx(1e6 * expected(lags)["bias_settle_us"], abs=0.01)
    assert values["bias_settle_us"] > 1.8 * expected()["bias_settle_us"] * 1e6


def test_times_run_from_the_bias_en_edge(tmp_path, settled):
    later = run_deck(tmp_path, with_enable("3.5u"))
    for name in expected():
        assert later[name] == pytest.approx(settled[name], abs=0.01), name


# two kicks on iref after it has settled: the later exit counts, whichever kick is larger

@pytest.mark.parametrize("kicks", [(2e-6, 0.2e-6), (0.2e-6, 2e-6)])
def test_last_exit_counts_in_either_order(tmp_path, kicks):
    values = run_deck(tmp_path, kick1=kicks[0], kick2=kicks[1])
    tau = NO_KICKS["tau_kick"]
    band = 0.01 * UNIT
    first_return = NO_KICKS["t_kick1"] + tau * math.log(kicks[0] / band)
    assert first_return < NO_KICKS["t_kick2"]
    last_return = tau * math.log((kicks[0] * math.exp(NO_KICKS["t_kick1"] / tau)
                                  + kicks[1] * math.exp(NO_KICKS["t_kick2"] / tau)) / band)
    assert values["iref_settle_us"] == pytest.approx(1e6 * (last_return - EDGE), abs=0.01)


# inputs that must fail

def test_vctrl_off_its_band_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="vctrl settled too late"):
        run_deck(tmp_path, amp_input="0.99*v(vref_mid,vss)")


def test_vctrl_settled_before_the_edge_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="vctrl never left its band"):
        run_deck(tmp_path, amp_input=f"{VMID}", tau_vctrl=0.05e-6)


def test_settling_in_the_last_microseconds_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="vctrl settled too late"):
        run_deck(tmp_path, tau_vctrl=2e-6)


def test_other_code_on_the_pins_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="vctrl settled too late"):
        run_deck(tmp_path, with_enable("2u", code=24))


def test_bias_en_that_never_rises_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="bias_en never rose"):
        run_deck(tmp_path, with_enable("20u"))


def test_dead_bias_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="iref never left its band"):
        run_deck(tmp_path, unit=0)


def test_missing_pump_fails(tmp_path):
    cells = STAND_INS.split(".subckt pll_cp")[0] + ".subckt pll_lf" + STAND_INS.split(".subckt pll_lf")[1]
    with pytest.raises(spice.SimulationError, match="pll_cp"):
        run_deck(tmp_path, cells=cells)


# the row's limit is the controller's own wait

def test_limit_is_the_controller_bias_wait():
    config = tomllib.loads((spice.ROOT / "signoff" / "pll.toml").read_text())
    row = next(spec for spec in config["spec"] if spec["name"] == "bias_settle_us")
    rtl = (spice.ROOT / "rtl" / "pll_ctrl.sv").read_text()
    cycles = int(re.search(r"localparam int unsigned BiasCycles\s*=\s*(\d+);", rtl).group(1))
    assert row["max"] == pytest.approx(cycles / 50), f"BiasCycles = {cycles} in pll_ctrl"
