"""Acquisition from both band edges with the RTL sequencer in Icarus, closed around the model at one curve file."""

import argparse
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import cocotb

ROOT = Path(__file__).resolve().parents[1]
LOGIC_TESTS = ROOT / "tests" / "logic"
# each edge starts in its end band with vf at that end of its travel
EDGES = {"from_bottom": (0, "vf_low_v"), "from_top": (7, "vf_high_v")}


class AcquisitionError(RuntimeError):
    pass


def case_name(edge, seed=None):
    """A case's name: the edge alone on the logic bench's own seed, or the edge and its seed."""
    return edge if seed is None else f"{edge}_seed{seed}"


def case_names(seeds=None):
    return [case_name(edge, seed) for seed in (seeds or (None,)) for edge in EDGES]


def parse_seeds(text):
    """Seeds from a comma-separated list; an empty text gives the logic bench's own seed alone (None)."""
    if not text.strip():
        return (None,)
    try:
        seeds = tuple(int(part) for part in text.split(","))
    except ValueError:
        raise AcquisitionError(f"seeds must be whole numbers separated by commas, not {text!r}") from None
    if len(set(seeds)) != len(seeds) or any(seed < 0 for seed in seeds):
        raise AcquisitionError(f"seeds must be distinct and not negative: {text!r}")
    return seeds


async def from_edge(dut, edge, seed=None):
    # the logic bench's own testbench, loaded only inside the simulator
    from testbench import SEED, Bench, acquire, record

    from waira.acquisition import Plant, load_curves

    curves = load_curves(os.environ["MODEL_CURVES"])
    band, end = EDGES[edge]
    name = case_name(edge, seed)
    plant = Plant(curves, seed=SEED if seed is None else seed, pattern="prbs31", band=band, vf=getattr(curves, end))
    if os.environ.get("MODEL_TRACE"):
        traced(plant, Path(os.environ["MODEL_TRACE"]) / f"{name}.jsonl")
    await acquire(Bench(dut, plant), name, curves.corner, {}, "lock", "none")
    state = plant.state()
    record({"end": name, "band": state["band"], "vf": state["vf"], "vi": state["vi"], "vp": state["vp"],
            "vco_ghz": state["vco_ghz"]})


def traced(plant, path, every=16):
    """Writes the plant's state every few clk_logic cycles, for the training trace plot."""
    path.parent.mkdir(parents=True, exist_ok=True)
    path.unlink(missing_ok=True)
    cycle = plant.cycle
    count = 0

    def recording(controls):
        nonlocal count
        ports = cycle(controls)
        if count % every == 0:
            state = plant.state()
            entry = {key: state[key] for key in ("time_us", "band", "vco_ghz", "vf", "vi", "vp", "phase_ui")}
            entry.update(fd_en=controls.fd_en, pd_en=controls.pd_en)
            with open(path, "a") as stream:
                stream.write(json.dumps(entry) + "\n")
        count += 1
        return ports

    plant.cycle = recording


def make_case(edge, seed):
    async def case(dut):
        await from_edge(dut, edge, seed)
    case.__name__ = case.__qualname__ = case_name(edge, seed)
    return cocotb.test()(case)


for case_seed in parse_seeds(os.environ.get("MODEL_SEEDS", "")):
    for case_edge in EDGES:
        globals()[case_name(case_edge, case_seed)] = make_case(case_edge, case_seed)


def parse(path, seeds=None):
    """{case: {"lock_us", "band", "vf", "vi", ...}} from the results of the cases of these seeds (the edges alone
    without seeds); a missing or garbled record raises."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise AcquisitionError(f"no acquisition results: {error}") from None
    wanted = case_names(seeds)
    runs, ends = {}, {}
    for number, line in enumerate(lines, 1):
        try:
            entry = json.loads(line)
        except json.JSONDecodeError:
            raise AcquisitionError(f"{path}:{number}: not JSON") from None
        if not isinstance(entry, dict):
            raise AcquisitionError(f"{path}:{number}: not a record")
        key, table = ("end", ends) if "end" in entry else ("case", runs)
        name = entry.get(key)
        if name not in wanted or name in table:
            raise AcquisitionError(f"{path}:{number}: unknown or repeated {key} {name!r}")
        table[name] = entry
    found = {}
    for name in wanted:
        if name not in runs or name not in ends:
            raise AcquisitionError(f"{path}: no complete record of {name}")
        run, end = runs[name], ends[name]
        lock_us = run.get("lock_us")
        if lock_us is not None and (isinstance(lock_us, bool) or not isinstance(lock_us, (int, float))
                                    or not math.isfinite(lock_us) or lock_us < 0):
            raise AcquisitionError(f"{path}: {name} lock_us = {lock_us!r}")
        for key in ("band", "vf", "vi"):
            value = end.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise AcquisitionError(f"{path}: {name} {key} = {value!r}")
        found[name] = {"lock_us": lock_us, "passed": bool(run.get("passed")), "outcome": run.get("outcome"),
                       "band": int(end["band"]), "vf": float(end["vf"]), "vi": float(end["vi"]),
                       "detail": run.get("detail", "")}
    return found


def figures(found):
    """Each edge's time and the worse one, with the band, vf and vi that the worse run ends with.

    An edge counts as locked only where its run passed. A run that declared
    lock and then lost it in the hold cycles, or whose checker never came into
    sync, has a lock time but did not pass, so its time is not printed and
    the acquisition row has no figure and fails.
    """
    locked = {name: entry for name, entry in found.items() if entry["passed"] and entry["lock_us"] is not None}
    result = {f"acquisition_{name}_locked": float(name in locked) for name in found}
    for name, entry in locked.items():
        result[f"acquisition_{name}_us"] = entry["lock_us"]
    if len(locked) == len(EDGES):
        worse = max(locked, key=lambda name: locked[name]["lock_us"])
        result["acquisition_us"] = locked[worse]["lock_us"]
        result["start_band"] = float(locked[worse]["band"])
        result["start_vf_v"] = locked[worse]["vf"]
        result["start_vi_v"] = locked[worse]["vi"]
    return result


def worst_over_seeds(found, seeds, prefix):
    """The count of cases that passed, and where every case passed, the longest time of each edge over the seeds,
    the longest of all and its seed."""
    names = {(edge, seed): case_name(edge, seed) for seed in seeds for edge in EDGES}
    missing = [name for name in names.values() if name not in found]
    if missing:
        raise AcquisitionError(f"no result of {', '.join(missing)}")
    passed = {key: found[name]["lock_us"] for key, name in names.items()
              if found[name]["passed"] and found[name]["lock_us"] is not None}
    result = {f"{prefix}_cases": float(len(names)), f"{prefix}_passed": float(len(passed))}
    if len(passed) == len(names):
        for edge in EDGES:
            result[f"{prefix}_{edge}_us"] = max(time for (name, _), time in passed.items() if name == edge)
        edge, seed = max(passed, key=passed.get)
        result[f"{prefix}_us"] = passed[edge, seed]
        result[f"{prefix}_worst_seed"] = float(seed)
    return result


def run(curves_path, folder, trace=False, seeds=None):
    """Both edges, on each seed where seeds are given, in one Icarus run in folder; returns parse()'s table. With
    trace, folder/trace holds each case's states for the training plot."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "results.jsonl"
    results.unlink(missing_ok=True)
    command = [sys.executable, "-m", "waira.model_acquisition", "--curves", str(Path(curves_path).resolve()),
               "--results", str(results), "--build", str(folder / "sim")]
    if trace:
        command += ["--trace", str(folder / "trace")]
    if seeds:
        command += ["--seeds", ",".join(str(seed) for seed in seeds)]
    with open(folder / "cocotb.log", "w") as log:
        status = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                                env=dict(os.environ, PYTHONPATH=os.pathsep.join([str(ROOT), str(LOGIC_TESTS)]))
                                ).returncode
    if status:
        raise AcquisitionError(f"the acquisition run exited with {status}; see {folder / 'cocotb.log'}")
    return parse(results, seeds)


def main(argv=None):
    from cocotb_tools.check_results import get_results
    from cocotb_tools.runner import get_runner

    parser = argparse.ArgumentParser(prog="python3 -m waira.model_acquisition")
    parser.add_argument("--curves", required=True)
    parser.add_argument("--results", required=True)
    parser.add_argument("--build", required=True)
    parser.add_argument("--trace", help="folder for each case's states, every 16 clk_logic cycles")
    parser.add_argument("--seeds", default="", help="comma-separated seeds of the plant, each run from both edges")
    args = parser.parse_args(argv)
    parse_seeds(args.seeds)
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        print(f"no SystemVerilog under {ROOT / 'rtl'}", file=sys.stderr)
        return 1
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel="waira_logic", build_dir=args.build, timescale=("1ns", "1ps"),
                 always=True)
    report = runner.test(hdl_toplevel="waira_logic", test_module="waira.model_acquisition", build_dir=args.build,
                         test_dir=args.build, seed=1, results_xml=str(Path(args.build).resolve() / "results.xml"),
                         extra_env={"LOGIC_RESULTS": args.results, "MODEL_CURVES": args.curves,
                                    "MODEL_TRACE": str(Path(args.trace).resolve()) if args.trace else "",
                                    "MODEL_SEEDS": args.seeds,
                                    "PYTHONPATH": os.environ.get("PYTHONPATH", "")})
    tests, crashed = get_results(report)
    if crashed:
        print(f"{crashed} of {tests} acquisition runs crashed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
