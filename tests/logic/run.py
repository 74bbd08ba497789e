"""Builds the RTL for Icarus and runs the cocotb cases, writing one JSON line a case to RESULTS."""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
TOP = "waira_logic"
SEED = 1


def sources():
    found = sorted((ROOT / "rtl").glob("*.sv"))
    if not found:
        raise FileNotFoundError(f"no SystemVerilog under {ROOT / 'rtl'}")
    return found


def run(results, build_dir, cases=None):
    from cocotb_tools.check_results import get_results
    from cocotb_tools.runner import get_runner

    results = Path(results).resolve()
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=build_dir, timescale=("1ns", "1ps"), always=True)
    report = runner.test(hdl_toplevel=TOP, test_module="testbench", test_dir=HERE, build_dir=build_dir,
                         testcase=cases, seed=SEED, results_xml=str(Path(build_dir).resolve() / "results.xml"),
                         extra_env={"LOGIC_RESULTS": str(results)})
    # a case only fails in cocotb when it crashes; outcomes are judged from the results file
    tests, crashed = get_results(report)
    return tests, crashed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--results", required=True)
    parser.add_argument("--build", default=str(ROOT / "build" / "logic" / "sim"))
    parser.add_argument("--case", action="append", help="one case by name (repeatable); all by default")
    args = parser.parse_args(argv)
    sys.path.insert(0, str(HERE))
    sys.path.append(str(ROOT))
    os.environ["PYTHONPATH"] = os.pathsep.join(sys.path)
    tests, crashed = run(args.results, args.build, args.case)
    if crashed:
        print(f"{crashed} of {tests} cocotb tests crashed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
