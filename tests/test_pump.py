import pathlib

import numpy as np
import pytest

from bolster_ring import corner, pump, spice


def fake_corner(tmp_path, vdd=1.8):
    return corner.Corner("tt", vdd, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)


def test_code_bits_in_order():
    lines = pump.current_commands([5], [0.6], 1.8)
    assert lines[:6] == ["alter vc0 dc=1.8", "alter vc1 dc=0", "alter vc2 dc=1.8",
                         "alter vc3 dc=0", "alter vc4 dc=0", "alter vc5 dc=0"]
    assert "alter vvctrl dc=0.6" in lines
    assert lines[-1] == 'echo "pump 5 0.6 $&i_up $&i_dn" >> points.txt'


def test_every_code_and_point_is_run():
    lines = pump.current_commands([29, 50], [0.6, 0.9, 1.2], 1.71)
    assert lines.count("op") == 6
    assert "alter vc1 dc=1.71" in lines


def test_control_block_is_replaced():
    deck = "title\nv1 a 0 1\n.control\nrun\nquit\n.endc\n.end\n"
    text = pump.with_control(deck, ["op"])
    assert text == "title\nv1 a 0 1\n.control\nop\nquit\n.endc\n.end\n"
    with pytest.raises(ValueError):
        pump.with_control("title\n.end\n", ["op"])


def test_read_points_keeps_columns_and_order(tmp_path):
    path = tmp_path / "points.txt"
    path.write_text("pump 29 0.6 1.20000E-04 1.10000E-04\npump 29 1.2 1.30000E-04 1.40000E-04\n")
    rows = pump.read_points(path, "pump", 2, 2)
    values = pump._lookup(rows, [(29, 1.2), (29, 0.6)], path, "pump")
    assert np.allclose(values, [[1.3e-4, 1.4e-4], [1.2e-4, 1.1e-4]])


@pytest.mark.parametrize("text", [
    "pump 29 0.6 1.2E-04\n",
    "pump 29 0.6 1.2E-04 abc\n",
    "leak 29 0.6 1.2E-04 1.1E-04\n",
    "pump 29 0.6 1.2E-04 nan\n",
    "pump 29 0.6 1.2E-04 1.1E-04\npump 29 0.6 1.2E-04 1.1E-04\n",
])
def test_read_points_rejects_garbled(tmp_path, text):
    path = tmp_path / "points.txt"
    path.write_text(text)
    with pytest.raises(spice.SimulationError):
        pump.read_points(path, "pump", 2, 2)


def test_missing_results_fail(tmp_path):
    with pytest.raises(spice.SimulationError):
        pump.read_points(tmp_path / "none.txt", "pump", 2, 2)
    path = tmp_path / "points.txt"
    path.write_text("pump 29 0.6 1.2E-04 1.1E-04\n")
    rows = pump.read_points(path, "pump", 2, 2)
    with pytest.raises(spice.SimulationError, match="29 0.9"):
        pump._lookup(rows, [(29, 0.6), (29, 0.9)], path, "pump")


@pytest.mark.parametrize("codes", [[64], [-1], [1.5], [True], []])
def test_bad_codes(tmp_path, codes):
    with pytest.raises(ValueError):
        pump.pump_currents(fake_corner(tmp_path), codes, [0.9], tmp_path)


@pytest.mark.parametrize("points", [[1.9], [-0.1], [float("nan")], []])
def test_bad_points(tmp_path, points):
    with pytest.raises(ValueError):
        pump.pump_currents(fake_corner(tmp_path), [31], points, tmp_path)


def writer(rows):
    # stands in for ngspice: writes the given lines where the deck would
    def run(deck, workdir, header, netlist, includes=(), name="run"):
        assert ".control" in deck and "quit" in deck
        pathlib.Path(workdir, pump.RESULTS).write_text("".join(rows))
        return ""
    return run


def test_pump_currents_shape_and_orientation(tmp_path, monkeypatch):
    rows = [f"pump {code} {point:g} {code * 4e-6 + point * 1e-6:.6E} {code * 4e-6 - point * 1e-6:.6E}\n"
            for code in (29, 50) for point in (0.6, 0.9, 1.2)]
    monkeypatch.setattr(spice, "run", writer(rows))
    i_up, i_dn = pump.pump_currents(fake_corner(tmp_path), [50, 29], [1.2, 0.6, 0.9], tmp_path)
    assert i_up.shape == (2, 3)
    assert i_up[0, 0] == pytest.approx(200e-6 + 1.2e-6)
    assert i_dn[0, 0] == pytest.approx(200e-6 - 1.2e-6)
    assert i_up[1, 1] == pytest.approx(116e-6 + 0.6e-6)
    assert i_dn[1, 2] == pytest.approx(116e-6 - 0.9e-6)


def test_pump_currents_reject_a_dead_pump(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", writer(["pump 31 0.9 1.2E-04 -1.0E-11\n"]))
    with pytest.raises(spice.SimulationError):
        pump.pump_currents(fake_corner(tmp_path), [31], [0.9], tmp_path)


def test_pump_currents_fail_when_nothing_is_written(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", writer([]))
    with pytest.raises(spice.SimulationError):
        pump.pump_currents(fake_corner(tmp_path), [31], [0.9], tmp_path)


def test_leakage_keeps_sign_and_shape(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", writer(["leak 0.6 8.0E-09\n", "leak 1.2 -3.0E-09\n"]))
    values = pump.leakage(fake_corner(tmp_path), [1.2, 0.6], tmp_path)
    assert np.allclose(values, [-3e-9, 8e-9])
    monkeypatch.setattr(spice, "run", writer(["leak 0.6 8.0E-09\n"]))
    assert pump.leakage(fake_corner(tmp_path), 0.6, tmp_path) == pytest.approx(8e-9)


CHARGE_DECK = """pump charge stand-in
.param vstart='1.1*vdd/1.8' code=31 hold=0
vhold held 0 {vstart}
.control
set codes = ( 24 40 63 )
quit
.endc
.end
"""


def charge_writer(rows, seen=None):
    def run(deck, workdir, header, netlist, includes=(), name="run"):
        if seen is not None:
            seen.append(deck)
        pathlib.Path(workdir, pump.CHARGE_RESULTS).write_text("".join(rows))
        return ""
    return run


@pytest.fixture
def charge_deck(tmp_path, monkeypatch):
    path = tmp_path / "pump_charge.sp"
    path.write_text(CHARGE_DECK)
    monkeypatch.setattr(pump, "CHARGE_DECK", path)
    return path


def test_code_list_is_replaced_once():
    text = pump.with_codes(CHARGE_DECK, [41, 7])
    assert "set codes = ( 41 7 )" in text
    assert "24 40 63" not in text
    for deck in (CHARGE_DECK.replace("set codes = ( 24 40 63 )\n", ""),
                 CHARGE_DECK.replace("quit\n", "set codes = ( 1 )\nquit\n")):
        with pytest.raises(ValueError, match="set codes"):
            pump.with_codes(deck, [41])


def test_start_voltage_keeps_the_other_parameters():
    text = pump.with_start(CHARGE_DECK, 0.95)
    assert ".param vstart=0.9500 code=31 hold=0" in text
    assert "vhold held 0 {vstart}" in text
    with pytest.raises(ValueError, match="vstart"):
        pump.with_start(CHARGE_DECK.replace("vstart=", "vbegin="), 0.95)


def test_charge_shares_known_answer(tmp_path, monkeypatch, charge_deck):
    # the review's tt figures at code 41, and a pump at half the share at code 58
    rows = ["charge 41 200 27.3 34.1\n", "charge 41 700 89.8 114.5\n", "charge 41 2000 252.8 326.0\n",
            "charge 58 200 24.0 48.0\n", "charge 58 700 80.0 160.0\n", "charge 58 2000 230.0 460.0\n"]
    seen = []
    monkeypatch.setattr(spice, "run", charge_writer(rows, seen))
    shares = pump.charge_shares(fake_corner(tmp_path), [58, 41], tmp_path, vstart=1.02)
    assert shares.shape == (2, 3)
    assert np.allclose(shares[1], [27.3 / 34.1, 89.8 / 114.5, 252.8 / 326.0])
    assert np.allclose(shares[0], 0.5)
    assert "set codes = ( 58 41 )" in seen[0]
    assert ".param vstart=1.0200 " in seen[0]


@pytest.mark.parametrize("rows, message", [
    ([], "no result for charge 41 200"),
    (["charge 41 200 27.3 34.1\n", "charge 41 700 89.8 114.5\n"], "41 2000"),
    (["charge 41 200 27.3\n"], "expected"),
    (["charge 41 200 27.3 fC\n"], "not numeric"),
    (["pump 41 200 27.3 34.1\n"], "expected"),
    (["charge 41 200 -27.3 34.1\n", "charge 41 700 89.8 114.5\n", "charge 41 2000 252.8 326.0\n"],
     "not positive"),
    (["charge 41 200 34.1 27.3\n", "charge 41 700 114.5 89.8\n", "charge 41 2000 326.0 252.8\n"],
     "held charge"),
])
def test_charge_shares_reject_missing_or_garbled(tmp_path, monkeypatch, charge_deck, rows, message):
    monkeypatch.setattr(spice, "run", charge_writer(rows))
    with pytest.raises(spice.SimulationError, match=message):
        pump.charge_shares(fake_corner(tmp_path), [41], tmp_path)


def test_charge_shares_refuse_a_start_outside_the_supply(tmp_path, charge_deck):
    with pytest.raises(ValueError):
        pump.charge_shares(fake_corner(tmp_path), [41], tmp_path, vstart=2.0)


def test_charge_shares_fail_without_a_results_file(tmp_path, monkeypatch, charge_deck):
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: "")
    with pytest.raises(spice.SimulationError, match="no results"):
        pump.charge_shares(fake_corner(tmp_path), [41], tmp_path)
