import subprocess
import sys

import numpy as np
import pytest

from bolster_ring import spice


def test_measures_reads_names_and_values():
    log = "Doing analysis\nf_mhz               =  1.000500e+03\nduty_pct = 50.2\nperiod = 9.99e-10 targ= 2e-08\n"
    values = spice.measures(log)
    assert values == {"f_mhz": 1000.5, "duty_pct": 50.2, "period": 9.99e-10}


def test_fatal_lines():
    for line in ("Error: measure  t1  when(WHEN) : out of interval",
                 "power_mw = failed",
                 "doAnalyses: TRAN:  Timestep too small; time = 1.2e-07",
                 "ngspice.exe: error: unknown subckt xdut",
                 "wric: no such command available in ngspice"):
        assert spice.FATAL.match(line), line
    for line in ("f_mhz = 1000", "Warning: vdd: no DC value", "Note: Starting dynamic gmin stepping"):
        assert not spice.FATAL.match(line), line


def test_compose_places_includes_after_title(tmp_path):
    deck = spice.compose("title\nv1 a 0 1\n.end\n", "h.spice", "n.spice")
    lines = deck.splitlines()
    assert lines[0] == "title"
    assert lines[1:3] == [".include h.spice", ".include n.spice"]
    assert lines[3] == "v1 a 0 1"


def test_read_table(tmp_path):
    path = tmp_path / "w.dat"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n")
    table = spice.read_table(path)
    assert np.allclose(table["time"], [0, 1e-9])
    assert np.allclose(table["v(b)"], [2, 4])


def test_read_table_drops_repeated_times_only(tmp_path):
    path = tmp_path / "w.dat"
    path.write_text(" time v(a)\n 0 1\n 1.23e-06 2\n 1.23e-06 3\n 1.23e-06 4\n 2e-06 5\n 1.5e-06 6\n")
    table = spice.read_table(path)
    assert list(table["time"]) == [0, 1.23e-06, 2e-06, 1.5e-06]
    assert list(table["v(a)"]) == [1, 2, 5, 6]


def test_read_table_rejects_missing_and_garbled(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_table(tmp_path / "none.dat")
    path = tmp_path / "bad.dat"
    path.write_text(" time v(a) v(b)\n 0 1\n 1 2\n")
    with pytest.raises(spice.SimulationError):
        spice.read_table(path)


def test_cpu_seconds_counts_a_finished_child():
    before = spice.cpu_seconds()
    subprocess.run([sys.executable, "-c", "sum(range(3_000_000))"], check=True)
    assert spice.cpu_seconds() - before > 0.01


def test_slots_hold_the_count(monkeypatch, tmp_path):
    # every run sleeps a little, so that six threads pile up on three slots
    import concurrent.futures
    import threading
    import time

    slots = spice.Slots(3)
    monkeypatch.setattr(spice, "SLOTS", slots)
    lock, running, most = threading.Lock(), [0], [0]

    def fake_run(*args, **kwargs):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        time.sleep(0.05)
        with lock:
            running[0] -= 1
        return subprocess.CompletedProcess(args, 0, "", "")

    monkeypatch.setattr(spice.subprocess, "run", fake_run)
    with concurrent.futures.ThreadPoolExecutor(6) as pool:
        list(pool.map(lambda index: spice.run("t\n.end\n", tmp_path / str(index), "h", "n"), range(6)))
    assert most[0] == 3
    assert slots.most == 3 and slots.busy == 0


def test_background_run_waits_for_a_waiting_foreground_one():
    import threading
    import time

    slots = spice.Slots(1)
    order = []
    held = slots.take()
    held.__enter__()

    def take(name, background):
        with slots.take(background):
            order.append(name)

    later = threading.Thread(target=take, args=("background", True))
    later.start()
    time.sleep(0.05)
    first = threading.Thread(target=take, args=("foreground", False))
    first.start()
    time.sleep(0.05)
    held.__exit__(None, None, None)
    later.join(1)
    first.join(1)
    assert order == ["foreground", "background"]


def test_slots_refuse_zero():
    with pytest.raises(ValueError):
        spice.Slots(0)


def test_carried_keeps_the_background_flag_in_a_pool():
    import concurrent.futures

    def flag():
        return getattr(spice._thread, "background", False)

    def from_pool():
        with concurrent.futures.ThreadPoolExecutor(1) as pool:
            return pool.submit(spice.carried(flag)).result()

    assert spice.in_background(from_pool) is True
    assert from_pool() is False
    assert flag() is False


def test_local_deck_drops_block_includes_only():
    deck = "title\n.include $ROOT/circuits/pll_buf.spice\n.include other.spice\nv1 a 0 1\n"
    assert spice.local_deck(deck) == "title\n.include other.spice\nv1 a 0 1\n"


def test_development_netlist_takes_the_extracted_ring(tmp_path):
    extracted = tmp_path / "ring.spice"
    extracted.write_text("* drawn\n.subckt pll_vco vctrl band0 band1 band2 range0 range1 en ring vdd vss\n.ends\n")
    text = spice.development_netlist(tmp_path / "cells.spice", extracted).read_text()
    assert text.count(".subckt pll_vco ") == 1
    assert "* drawn" in text
    assert ".subckt pll_bias " in text
    schematic = spice.development_netlist(tmp_path / "plain.spice").read_text()
    assert "* drawn" not in schematic and schematic.count(".subckt pll_vco ") == 1


def test_development_netlist_refuses_a_missing_or_wrong_ring(tmp_path):
    with pytest.raises(spice.SimulationError, match="no extracted ring"):
        spice.development_netlist(tmp_path / "cells.spice", tmp_path / "absent.spice")
    wrong = tmp_path / "wrong.spice"
    wrong.write_text(".subckt pll_buf ring en clk_out clk_div vdd vss\n.ends\n")
    with pytest.raises(spice.SimulationError, match="no pll_vco"):
        spice.development_netlist(tmp_path / "cells.spice", wrong)
