"""The trim logic's benches in Icarus: the cocotb bench around the model, and the reset test."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / "libs.ref/sky130_fd_sc_hd/verilog"
SOURCES = [ROOT / "rtl/tarmon_trim.sv", KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v"]
DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY="]
MODELS = sorted((ROOT / "tests/cases").glob("model_*.json"))


class BenchError(RuntimeError):
    pass


def reset_test(folder):
    target = folder / "tarmon_trim_reset_tb.vvp"
    command = ["iverilog", "-g2012", *DEFINES, "-s", "tarmon_trim_reset_tb", "-o", str(target),
               str(ROOT / "tests/rtl/tarmon_trim_reset_tb.sv"), *map(str, SOURCES)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on the reset test: {result.stderr.strip()}")

    result = subprocess.run(["vvp", "-n", str(target)], capture_output=True, text=True)
    (folder / "reset.log").write_text(result.stdout + result.stderr)
    counts = re.findall(r"^unknown_outputs = (\d+)$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or len(counts) != 1 or "$finish called" not in result.stdout:
        raise BenchError(f"the reset test did not finish (exit {result.returncode}), see {folder / 'reset.log'}")
    return int(counts[0])


def model_bench(folder):
    try:
        from cocotb_tools.check_results import get_results
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed: {error}") from None

    if not MODELS:
        raise BenchError("no model parameter files in tests/cases")
    for path in (ROOT, ROOT / "tests/rtl"):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))

    build = folder / "cocotb"
    result_file = folder / "trim_model_bench.json"
    result_file.unlink(missing_ok=True)
    runner = get_runner("icarus")
    try:
        runner.build(sources=SOURCES, hdl_toplevel="tarmon_trim", defines={"FUNCTIONAL": 1, "UNIT_DELAY": ""},
                     build_dir=build, always=True, timescale=("1ns", "1ps"), log_file=folder / "cocotb_build.log")
        xml = runner.test(test_module="trim_model_bench", hdl_toplevel="tarmon_trim", test_dir=build, seed=1,
                          extra_env={"TARMON_MODELS": os.pathsep.join(map(str, MODELS)),
                                     "TARMON_RESULT": str(result_file)},
                          log_file=folder / "cocotb.log")
    except (SystemExit, subprocess.CalledProcessError) as error:
        raise BenchError(f"the cocotb run failed ({error}), see {folder / 'cocotb.log'}") from None

    tests, failed = get_results(Path(xml))
    if tests != 1 or not result_file.exists():
        raise BenchError(f"the cocotb bench did not finish, see {folder / 'cocotb.log'}")
    result = json.loads(result_file.read_text())
    if not result.get("completed") or bool(failed) != bool(result["failures"]):
        raise BenchError(f"the cocotb bench ended with {failed} failed tests and {result['failures']} mismatches, "
                         f"see {folder / 'cocotb.log'}")
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/rtl")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    status = 0

    try:
        result = model_bench(folder)
    except BenchError as error:
        print(f"rtl: {error}", file=sys.stderr)
        status = 1
    else:
        for kind, count in sorted(result["by_kind"].items()):
            print(f"mismatches of {kind}: {count}")
        print(f"parts = {result['parts']}")
        print(f"near_edge_parts = {result['near_edge_parts']}")
        print(f"searches = {result['searches']}")
        print(f"failures = {result['failures']}")

    try:
        print(f"unknown_outputs = {reset_test(folder)}")
    except BenchError as error:
        print(f"rtl: {error}", file=sys.stderr)
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
