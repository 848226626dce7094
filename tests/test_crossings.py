import pytest

from bolster_ring import crossings


def test_judge_bounds_and_missing():
    bounds = {"a": (1.0, 2.0), "b": (0, None), "c": (None, 0.2)}
    assert crossings.judge({"a": 1.5, "b": 3.0, "c": -1.0}, bounds) == []
    assert crossings.judge({"a": 2.5, "b": 3.0, "c": 0.1}, bounds) == ["a = 2.5"]
    assert crossings.judge({"a": 0.5, "b": -1.0, "c": 0.3}, bounds) == ["a = 0.5", "b = -1", "c = 0.3"]
    assert crossings.judge({"a": 1.5}, bounds) == ["b missing", "c missing"]


def test_table_marks_misses():
    text = crossings.table([("pll_div", "ss_cold", {"ratio": 20.0}, []),
                            ("pll_cp", "ss_cold", {}, ["simulation failed: x"])])
    assert "| pll_div | ss_cold | ratio 20 | held |" in text
    assert "| pll_cp | ss_cold |  | simulation failed: x |" in text


def test_missing_extracted_ring_stops_the_run(tmp_path, monkeypatch):
    monkeypatch.setattr("sys.argv", ["crossings", "--dir", str(tmp_path), "--corners", "ss_cold",
                                     "--extracted", str(tmp_path / "absent.spice")])
    with pytest.raises(SystemExit, match="no extracted ring"):
        crossings.main()


def test_drawn_ring_below_range_is_a_miss():
    _, bounds = crossings.CHECKS["pll_vco, drawn"]
    assert crossings.judge({"fmax_mhz": 941.7}, bounds) == ["fmax_mhz = 941.7"]
    assert crossings.judge({"fmax_mhz": 0.0}, bounds) == ["fmax_mhz = 0"]
    assert crossings.judge({"fmax_mhz": 1289.7}, bounds) == []


def test_pump_charge_share_is_held_from_below():
    deck, bounds = crossings.CHECKS["pll_cp, charge"]
    assert deck == "pump_charge.sp"
    assert crossings.judge({"share": 0.78}, bounds) == ["share = 0.78"]
    assert crossings.judge({"share": 0.97}, bounds) == []
    assert crossings.judge({}, bounds) == ["share missing"]
