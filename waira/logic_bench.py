"""Logic bench: the RTL's cocotb cases closed around the acquisition model, and its reset test, on Icarus."""

import argparse
import importlib.util
import json
import math
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUNNER = ROOT / "tests" / "logic" / "run.py"
CASE_KEYS = {"case": str, "corner": str, "finding": str, "expected": str, "outcome": str, "passed": bool,
             "cycles": int, "us": (int, float), "detail": str}
CLOCK_KEYS = ("lock_cycles", "lock_us", "rtl_cycles")


class BenchError(RuntimeError):
    pass


def case_names():
    """Names in the case table, read without cocotb or the model."""
    spec = importlib.util.spec_from_file_location("logic_cases", ROOT / "tests" / "logic" / "cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return [case[0] for case in module.CASES]


def _check_case(entry, where):
    for key, kind in CASE_KEYS.items():
        value = entry.get(key)
        if isinstance(value, bool) and kind is not bool:
            raise BenchError(f"{where}: {key} is not a number")
        if not isinstance(value, kind):
            raise BenchError(f"{where}: {key} is missing or of the wrong type ({value!r})")
    for key in CLOCK_KEYS:
        value = entry.get(key, "missing")
        if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))):
            raise BenchError(f"{where}: {key} must be a number or null, not {value!r}")
    if not (math.isfinite(entry["us"]) and entry["us"] >= 0 and entry["cycles"] >= 0):
        raise BenchError(f"{where}: cycles and us must be finite and not negative")
    if entry["passed"] and entry["expected"] == "lock" and entry["lock_cycles"] is None:
        raise BenchError(f"{where}: a lock case passed with no lock time")


def parse_results(path, names):
    """Cases (in the table's order) and the reset entry from the bench's JSON lines; anything else raises."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise BenchError(f"no results file {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: {error}") from None
    cases, reset = {}, None
    for number, line in enumerate(lines, 1):
        where = f"{path}:{number}"
        try:
            entry = json.loads(line)
        except json.JSONDecodeError as error:
            raise BenchError(f"{where}: not JSON: {error}") from None
        if not isinstance(entry, dict):
            raise BenchError(f"{where}: not a record")
        if "reset_unknowns" in entry:
            count, bits = entry.get("reset_unknowns"), entry.get("bits")
            if reset is not None:
                raise BenchError(f"{where}: a second reset record")
            if any(isinstance(value, bool) or not isinstance(value, int) or value < 0 for value in (count, bits)):
                raise BenchError(f"{where}: reset_unknowns and bits must be whole numbers")
            if bits == 0 or entry.get("samples", 0) < 1:
                raise BenchError(f"{where}: the reset test checked nothing")
            reset = entry
            continue
        _check_case(entry, where)
        if entry["case"] in cases:
            raise BenchError(f"{where}: case {entry['case']} twice")
        cases[entry["case"]] = entry
    missing = [name for name in names if name not in cases]
    unknown = [name for name in cases if name not in names]
    if missing or unknown:
        raise BenchError(f"{path}: cases missing {missing}, not in the table {unknown}")
    if reset is None:
        raise BenchError(f"{path}: no reset test record")
    return [cases[name] for name in names], reset


def report(cases, reset):
    """The bench's printed lines: one a case, then the figures."""
    lines = [f"{'case':22s} {'finding':7s} {'expected':20s} {'outcome':26s} {'result':6s} "
             f"{'cycles':>7s} {'us':>7s}  detail"]
    for case in cases:
        cycles = case["lock_cycles"] if case["lock_cycles"] is not None else case["cycles"]
        micro = case["lock_us"] if case["lock_us"] is not None else case["us"]
        lines.append(f"{case['case']:22s} {case['finding']:7s} {case['expected']:20s} {case['outcome']:26s} "
                     f"{'pass' if case['passed'] else 'MISS':6s} {cycles:7d} {micro:7.2f}  {case['detail']}")
    misses = [case["case"] for case in cases if not case["passed"]]
    if misses:
        lines.append("missed: " + ", ".join(misses))
    if reset["reset_unknowns"]:
        lines.append("unknown after reset: " + json.dumps(reset.get("unknown", {})))
    lines += [f"failures = {len(misses)}", f"cases = {len(cases)}", f"reset_unknowns = {reset['reset_unknowns']}"]
    return lines


def tools():
    for program in ("iverilog", "vvp"):
        if shutil.which(program) is None:
            raise BenchError(f"{program} is not on PATH")
    for module in ("cocotb", "cocotb_tools.runner"):
        if importlib.util.find_spec(module.split(".")[0]) is None or importlib.util.find_spec(module) is None:
            raise BenchError(f"python module {module} is missing (pip install cocotb)")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")))
    parser.add_argument("--case", action="append", help="run only this case (repeatable), with the reset test")
    parser.add_argument("--check", action="store_true", help="exit 1 when a case misses its expected outcome")
    args = parser.parse_args(argv)
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    results = out / "results.jsonl"
    started = time.time()
    try:
        tools()
        names = case_names()
        command = [sys.executable, str(RUNNER), "--results", str(results), "--build", str(out / "sim")]
        if args.case:
            unknown = [name for name in args.case if name not in names]
            if unknown:
                raise BenchError(f"no case named {unknown}")
            names = [name for name in names if name in args.case]
            command += [part for name in [*names, "reset_unknowns"] for part in ("--case", name)]
        results.unlink(missing_ok=True)
        with open(out / "cocotb.log", "w") as log:
            status = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode
        if status:
            raise BenchError(f"the cocotb run exited with {status}; see {out / 'cocotb.log'}")
        cases, reset = parse_results(results, names)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    for line in report(cases, reset):
        print(line)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"wall_s = {time.time() - started:.1f}")
    if args.check and any(not case["passed"] for case in cases):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
