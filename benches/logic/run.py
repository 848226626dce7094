import argparse
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parents[2]
HERE = pathlib.Path(__file__).resolve().parent
RTL = [ROOT / "rtl" / "pll_ctrl.sv", ROOT / "rtl" / "pll_ctrl_gray_counter.sv"]
RESET_BENCH = HERE / "pll_ctrl_reset_tb.sv"
BENCH_TOP = HERE / "pll_ctrl_bench_top.sv"
TOOLS = ("iverilog", "vvp")


class BenchError(RuntimeError):
    pass


def run_directory(argument):
    if argument is not None:
        return pathlib.Path(argument).resolve()
    if os.environ.get("SIGNOFF_DIR"):
        return pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    return ROOT / "build" / "logic"


def unknown_outputs(text):
    found = re.findall(r"^unknown_outputs = (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError("reset test printed no unknown_outputs line")
    return int(found[0])


def reset_test(directory, log):
    image = directory / "reset.vvp"
    command = ["iverilog", "-g2012", f"-I{ROOT / 'rtl'}", "-o", str(image), str(RESET_BENCH), *map(str, RTL)]
    build = subprocess.run(command, capture_output=True, text=True)
    log.write(build.stdout + build.stderr)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed on the reset test with code {build.returncode}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=directory)
    log.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp failed on the reset test with code {run.returncode}")
    return unknown_outputs(run.stdout)


def scenario_results(results_path, xml_path):
    # one record a scenario from the bench, checked against cocotb's own list of tests
    if not xml_path.is_file():
        raise BenchError(f"{xml_path.name} missing, so the simulation did not finish")
    cases = list(ElementTree.parse(xml_path).getroot().iter("testcase"))
    tests = [case.get("name") for case in cases]
    if not tests:
        raise BenchError("cocotb ran no test")
    failed = {case.get("name") for case in cases if case.find("failure") is not None or case.find("error") is not None}
    records = []
    if results_path.is_file():
        for line in results_path.read_text().splitlines():
            try:
                records.append(json.loads(line))
            except json.JSONDecodeError as error:
                raise BenchError(f"{results_path.name}: garbled record ({error})") from None
    names = [record.get("scenario") for record in records]
    if sorted(names) != sorted(tests):
        missing = sorted(set(tests) - set(names))
        raise BenchError(f"scenario records {len(names)} do not match the {len(tests)} tests run, missing {missing}")

    # A task of the bench that raised fails the test in cocotb but leaves its record without a failure.
    for record in records:
        if record["scenario"] in failed and not record["failures"]:
            record["failures"].append("cocotb failed the test outside its checks (see the log)")
    return records


def summary(records):
    failures = sum(len(record["failures"]) for record in records)
    return failures, len(records)


def simulate(directory, testcase=None):
    from cocotb_tools.runner import get_runner

    sys.path.insert(0, str(ROOT))
    runner = get_runner("icarus")
    runner.build(sources=[*RTL, BENCH_TOP], hdl_toplevel="pll_ctrl_bench_top", includes=[ROOT / "rtl"],
                 build_dir=directory / "sim_build",
                 timescale=("1ns", "1ps"), always=True)
    runner.test(hdl_toplevel="pll_ctrl_bench_top", test_module="benches.logic.pll_ctrl_bench",
                build_dir=directory / "sim_build", test_dir=directory, results_xml=str(directory / "results.xml"),
                extra_env={"LOGIC_RESULTS": str(directory / "scenarios.jsonl")},
                testcase=testcase)


def scenarios(directory, log, testcase=None):
    for name in ("scenarios.jsonl", "results.xml"):
        (directory / name).unlink(missing_ok=True)
    command = [sys.executable, "-m", "benches.logic.run", "--simulate", "--dir", str(directory)]
    if testcase:
        command += ["--testcase", *testcase]
    log.flush()
    child = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    if child.returncode != 0:
        raise BenchError(f"cocotb simulation exited with code {child.returncode}")
    return scenario_results(directory / "scenarios.jsonl", directory / "results.xml")


def write_table(records, path):
    lines = ["| scenario | checks | failures | figures |", "|---|---|---|---|"]
    for record in records:
        figures = ", ".join(f"{key} {value}" for key, value in record["figures"].items())
        lines.append(f"| {record['scenario']} | {record['checks']} | {len(record['failures'])} | {figures} |")
        lines += [f"| | | | failed: {failure} |" for failure in record["failures"]]
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="logic bench of pll_ctrl: cocotb scenarios and the Icarus reset test")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR, else build/logic)")
    parser.add_argument("--testcase", nargs="+", help="run only these scenarios")
    parser.add_argument("--simulate", action="store_true", help=argparse.SUPPRESS)
    args = parser.parse_args(argv)
    directory = run_directory(args.dir)
    directory.mkdir(parents=True, exist_ok=True)

    if args.simulate:
        simulate(directory, args.testcase)
        return 0

    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        print(f"logic bench: {', '.join(missing)} not found", file=sys.stderr)
        return 2

    with open(directory / "logic.log", "w") as log:
        try:
            unknown = reset_test(directory, log)
            records = scenarios(directory, log, args.testcase)
        except BenchError as error:
            log.write(f"logic bench stopped: {error}\n")
            print(f"logic bench stopped: {error} (log in {directory / 'logic.log'})", file=sys.stderr)
            return 3
    write_table(records, directory / "scenarios.md")
    failures, count = summary(records)
    print(f"failures = {failures}")
    print(f"scenarios = {count}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
