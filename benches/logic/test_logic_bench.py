import json

import pytest

from benches.logic import pll_ctrl_bench as bench
from benches.logic import run
from bolster_ring.model import trim


def test_unknown_outputs():
    assert run.unknown_outputs("samples = 10\nunknown_outputs = 3\n") == 3
    assert run.unknown_outputs("unknown_outputs = 0\n") == 0
    with pytest.raises(run.BenchError):
        run.unknown_outputs("samples = 10\n")
    with pytest.raises(run.BenchError):
        run.unknown_outputs("unknown_outputs = 1\nunknown_outputs = 1\n")


def write_results(directory, names, records, failed=()):
    cases = "".join(f'<testcase name="{name}"><failure/></testcase>' if name in failed else f'<testcase name="{name}"/>'
                    for name in names)
    (directory / "results.xml").write_text(f'<testsuites><testsuite>{cases}</testsuite></testsuites>')
    (directory / "scenarios.jsonl").write_text("".join(json.dumps(record) + "\n" for record in records))


def record(name, failures):
    return {"scenario": name, "checks": 5, "failures": failures, "figures": {}}


def test_scenario_results_and_summary(tmp_path):
    write_results(tmp_path, ["one", "two"], [record("two", ["late lock", "wrong band"]), record("one", [])])
    records = run.scenario_results(tmp_path / "scenarios.jsonl", tmp_path / "results.xml")
    assert run.summary(records) == (2, 2)

    write_results(tmp_path, ["one", "two"], [record("one", ["late lock"]), record("two", [])])
    assert run.summary(run.scenario_results(tmp_path / "scenarios.jsonl", tmp_path / "results.xml")) == (1, 2)


def test_a_test_failed_by_cocotb_counts_once(tmp_path):
    # a bench task that raised leaves a clean record, one whose checks failed keeps its own count
    write_results(tmp_path, ["one", "two"], [record("one", []), record("two", ["late lock", "wrong band"])],
                  failed=("one", "two"))
    records = run.scenario_results(tmp_path / "scenarios.jsonl", tmp_path / "results.xml")
    assert run.summary(records) == (3, 2)
    assert records[0]["failures"] == ["cocotb failed the test outside its checks (see the log)"]


def test_scenario_results_refuses_a_missing_or_garbled_record(tmp_path):
    write_results(tmp_path, ["one", "two"], [record("one", [])])
    with pytest.raises(run.BenchError, match="missing"):
        run.scenario_results(tmp_path / "scenarios.jsonl", tmp_path / "results.xml")

    write_results(tmp_path, ["one"], [record("one", [])])
    (tmp_path / "scenarios.jsonl").write_text('{"scenario": "one", "fail')
    with pytest.raises(run.BenchError, match="garbled"):
        run.scenario_results(tmp_path / "scenarios.jsonl", tmp_path / "results.xml")

    (tmp_path / "results.xml").unlink()
    with pytest.raises(run.BenchError, match="did not finish"):
        run.scenario_results(tmp_path / "scenarios.jsonl", tmp_path / "results.xml")


def test_trim_on_counts_follows_trim():
    params, _ = bench.parameter_set("tt")
    expected = trim.calibrate_ring(params.ring, params.presets, 20, params.fref)

    # the counts trim.py takes itself, in the order it takes them
    measurements = [("range", trial, trim.RANGE_BAND, 3, 20, count) for trial, count in expected["range_steps"]]
    measurements += [("band", expected["range_"], band, 2, 20, count) for band, count in expected["band_steps"]]
    for tried in expected["tried"]:
        measurements.append(("trim_lo", expected["range_"], tried["band"], 1, 20, tried["count_lo"]))
        measurements.append(("trim_hi", expected["range_"], tried["band"], 3, 20, tried["count_hi"]))

    result = bench.trim_on_counts(measurements, 20, params.fref)
    assert (result["range"], result["band"], result["code"]) == (expected["range_"], expected["band"],
                                                                 expected["code"])
    assert result["asked"] == [(m[0], m[1], m[2]) for m in measurements]

    with pytest.raises(KeyError):
        bench.trim_on_counts(measurements[:-1], 20, params.fref)


def test_table_outcomes_allow_one_more_count():
    params, _ = bench.parameter_set("tt")
    assert bench.table_outcomes(params, 17) == {(1, 6, 37, 0, 0)}

    # d is 260 to 262 counts here, where K_TARGET / d crosses 37.5
    codes = {outcome[2] for outcome in bench.table_outcomes(params, 16)}
    assert codes == {37, 38}

    dead = bench.table_outcomes(params, 20, scale=0.0)
    assert dead == {(3, 7, trim.CODE_DEFAULT, 1, 0)}


def test_pulse_transitions_keep_every_edge():
    assert bench.pulse_transitions(0, [300, 5000]) == [(300, 1), (1300, 0), (5000, 1), (6000, 0)]

    # an edge inside the last pulse or at the start time waits 1 ps past the fall
    assert bench.pulse_transitions(100, [100, 600]) == [(101, 1), (1101, 0), (1102, 1), (2102, 0)]
    assert bench.pulse_transitions(0, []) == []


def test_number_of_a_bit_string():
    assert bench.number("0110") == 6
    assert bench.number("1") == 1
    assert bench.number("01x0") == -1
    assert bench.number("z") == -1


def test_registers_are_the_flops():
    signals = {"state_q": "0001", "state_d": "0010", "u_fb_counter.gray_q": "0", "fb_i": "1", "window_count": "0"}
    assert bench.registers(signals) == ["state_q", "u_fb_counter.gray_q"]


def test_waypoints_follow_the_sequence():
    # each waypoint's predicate holds in its own state only, and the last one at loop closure
    sample = bench.Sample(0, True, *([0] * len(bench.OUTPUTS)), 0)
    for name in ("range", "band", "trim_lo", "trim_hi", "hold", "track"):
        reached = sample._replace(state=bench.STATE[name])
        assert [waypoint for waypoint, predicate in bench.WAYPOINTS.items() if predicate(reached)] == [name]
    assert bench.WAYPOINTS["closed"](sample._replace(cp_en=1))
    assert not bench.WAYPOINTS["closed"](sample)
