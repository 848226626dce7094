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


def test_signed_value_of_a_bit_string():
    class Handle:
        _name = "pulses_q"

        def __init__(self, bits):
            self._handle = type("raw", (), {"get_signal_val_binstr": lambda _, bits=bits: bits})()

    assert bench.signed_value_of(Handle("000000000000011")) == 3
    assert bench.signed_value_of(Handle("111111111111110")) == -2
    assert bench.signed_value_of(Handle("10")) == -2
    with pytest.raises(ValueError):
        bench.signed_value_of(Handle("1x0"))


# drift bursts

class Quiet:
    def error(self, *args):
        pass


def fake_bench(params=None, restart_error=bench.DRIFT_RESTART_ERROR):
    fake = object.__new__(bench.Bench)
    fake.dut = type("dut", (), {"_log": Quiet()})()
    fake.name = "synthetic"
    fake.samples, fake.fb_times, fake.charges, fake.ring_frequencies = [], [], {}, {}
    fake.checks, fake.failures, fake.figures = 0, [], {}
    if params is not None:
        fake.params = params
        fake.chip = bench.chip_model.Chip(params, restart_error=restart_error)
    return fake


def burst_samples(n=20, ratio=22, parked=bench.trim.TRACK_PERIOD_CYCLES, late_pump=False):
    # the controller's pins over a parked standby and one burst, a Sample a half as the bench reads them
    standby = dict(band=5, range_=2, code=43, n=n, preset=0, pfd_rstb=0, cp_en=0, vco_en=0, buf_en=0, div_rstb=0,
                   bias_en=1, lock=0, cal_error=0, band_error=0, state=bench.STATE["standby"])
    wake = 2 * parked
    events = {0: dict(state=bench.STATE["drift_wake"], vco_en=1), 9: dict(state=bench.STATE["drift_count"], div_rstb=1),
              78: dict(state=bench.STATE["drift_ratio"]), 79: dict(div_rstb=0),
              80: dict(state=bench.STATE["drift_release"], n=ratio),
              82: dict(state=bench.STATE["drift_pulse"], div_rstb=1), 83 + late_pump: dict(pfd_rstb=1, cp_en=1),
              84: dict(state=bench.STATE["park"]), 85: dict(pfd_rstb=0, cp_en=0),
              86: dict(state=bench.STATE["standby"], vco_en=0, div_rstb=0, n=n)}
    levels = dict(standby)
    samples = []
    for half in range(wake + 100):
        levels.update(events.get(half - wake, {}))
        samples.append(bench.Sample(half, half % 2 == 0, **levels, time_ps=10_000 * half))
    return samples, wake


def count_edges(fake, wake, count, offset_ps):
    start = fake.samples[wake + 9].time_ps
    fake.fb_times = [start + 20_000 * k + offset_ps for k in range(1, count + 1)]


@pytest.mark.parametrize("count, offset_ps, ratio, direction", [(31, 300, 22, 1), (32, -300, 18, -1)])
def test_check_burst_reads_a_burst(count, offset_ps, ratio, direction):
    fake = fake_bench()
    fake.samples, wake = burst_samples(ratio=ratio)
    count_edges(fake, wake, count, offset_ps)
    assert bench.check_burst(fake, wake, 20) == (direction, wake + 82)
    assert fake.failures == []
    assert fake.figures["counts"] == f"{count} "


@pytest.mark.parametrize("change", ["wrong_ratio", "late_pump", "short_park"])
def test_check_burst_catches_a_wrong_burst(change):
    fake = fake_bench()
    fake.samples, wake = burst_samples(ratio=18 if change == "wrong_ratio" else 22, late_pump=change == "late_pump",
                                       parked=bench.trim.TRACK_PERIOD_CYCLES - (change == "short_park"))
    count_edges(fake, wake, 31, 300)
    bench.check_burst(fake, wake, 20)
    assert len(fake.failures) == 1


def drive_chip(fake):
    # the chip model under the burst's pins, as the bench's closed loop runs it
    for sample in fake.samples:
        controls = bench.chip_model.Controls(range_=sample.range_, band=sample.band, code=sample.code,
                                             preset=sample.preset, pfd_rstb=bool(sample.pfd_rstb),
                                             cp_en=bool(sample.cp_en), vco_en=bool(sample.vco_en),
                                             buf_en=bool(sample.buf_en), div_rstb=bool(sample.div_rstb),
                                             bias_en=True, n=sample.n)
        half = fake.chip.half(controls)
        fake.fb_times.extend(sample.time_ps + max(1, round(t * 1e12)) for t in half.fb)
        fake.note_filter(sample)


@pytest.mark.parametrize("ratio, sign", [(22, 1), (18, -1)])
def test_pulse_reaches_the_filter(ratio, sign):
    params, _ = bench.parameter_set("tt")
    fake = fake_bench(params)
    fake.samples, wake = burst_samples(ratio=ratio, parked=40)
    fake.chip.preload(0.8, 0.8, bench.chip_model.Controls(range_=2, band=5, code=43, bias_en=True, n=20))
    drive_chip(fake)
    moved = bench.check_pulse(fake, sign, wake + 82, bench.DRIFT_RESTART_ERROR)
    assert fake.failures == []
    # about 10 mV up and 6 mV down for 2.5 and 1.5 ns of 165 uA on 42 pF
    assert 1e3 * moved == pytest.approx(9.8 if sign > 0 else -6.0, abs=0.5)


def test_pulse_check_catches_a_divider_that_ignores_the_ratio():
    params, _ = bench.parameter_set("tt")
    fake = fake_bench(params)
    fake.samples, wake = burst_samples(ratio=22, parked=40)
    fake.chip.preload(0.8, 0.8, bench.chip_model.Controls(range_=2, band=5, code=43, bias_en=True, n=20))
    fake.samples = [s._replace(n=20) for s in fake.samples]
    drive_chip(fake)
    fake.samples = [s._replace(n=22) if s.state == bench.STATE["drift_pulse"] else s for s in fake.samples]
    bench.check_pulse(fake, 1, wake + 82, bench.DRIFT_RESTART_ERROR)
    assert any("ratio 22" in failure for failure in fake.failures)


def standby_calibration_samples(hold=151, preset=bench.MID):
    # a stale burst's park, a search with the ring on and the buffer off, the nearest preset held, and a park
    levels = dict(band=6, range_=2, code=20, n=20, preset=0, pfd_rstb=0, cp_en=0, vco_en=0, buf_en=0, div_rstb=0,
                  bias_en=1, lock=0, cal_error=0, band_error=0, state=bench.STATE["standby"])
    search, held = 10, 41
    park = held + 2 * hold - 1
    events = {search: dict(state=bench.STATE["bias"]), search + 2: dict(state=bench.STATE["range"], vco_en=1, div_rstb=1),
              search + 3: dict(preset=bench.HI), held - 1: dict(state=bench.STATE["hold"], div_rstb=0),
              held: dict(preset=preset), park: dict(state=bench.STATE["park"]), park + 1: dict(preset=bench.LOOP),
              park + 2: dict(state=bench.STATE["standby"], vco_en=0)}
    samples = []
    for half in range(park + 20):
        levels.update(events.get(half, {}))
        samples.append(bench.Sample(half, half % 2 == 0, **levels, time_ps=10_000 * half))
    return samples, search, park


def test_calibration_in_standby_reads_a_hold_and_park():
    fake = fake_bench()
    fake.samples, search, park = standby_calibration_samples()
    assert bench.check_calibration_in_standby(fake, 0, search, bench.MID) == park
    assert fake.failures == []
    assert fake.figures["preset_hold_cycles"] == 151


@pytest.mark.parametrize("change", ["short_hold", "wrong_preset", "buffer", "pump", "ring_off_late"])
def test_calibration_in_standby_catches_a_wrong_sequence(change):
    fake = fake_bench()
    fake.samples, search, park = standby_calibration_samples(hold=149 if change == "short_hold" else 151)
    expected = bench.LO if change == "wrong_preset" else bench.MID
    if change == "buffer":
        fake.samples[5] = fake.samples[5]._replace(buf_en=1)
    if change == "pump":
        fake.samples[park + 1] = fake.samples[park + 1]._replace(cp_en=1, pfd_rstb=1)
    if change == "ring_off_late":
        fake.samples[park + 2] = fake.samples[park + 2]._replace(vco_en=1)
    bench.check_calibration_in_standby(fake, 0, search, expected)
    assert len(fake.failures) >= 1


def test_calibration_in_standby_without_a_park_fails():
    fake = fake_bench()
    fake.samples, search, park = standby_calibration_samples()
    fake.samples = fake.samples[:park]
    assert bench.check_calibration_in_standby(fake, 0, search, bench.MID) is None
    assert len(fake.failures) == 1
