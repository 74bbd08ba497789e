"""Flow bench: the logic through the stock OpenROAD flow, with slack at its slow and fast corners and route violations."""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "run.sh"
DESIGN = "ihp-sg13g2/waira_logic/base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.IGNORECASE)


class FlowError(RuntimeError):
    pass


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{where}: {text!r} is not finite")
    return value


def _read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise FlowError(f"no report {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise FlowError(f"{path}: {error}") from None
    if not text.strip():
        raise FlowError(f"{path} is empty")
    return text


def parse_corner_slack(text, where="corner slack report"):
    """Slack in ns by (corner, check) from lines such as 'slow setup 0.1234'; every corner and check must be there once."""
    slack = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in CHECKS:
            raise FlowError(f"{where}, line {number}: cannot read {line.strip()!r}")
        key = (fields[0], fields[1])
        if key in slack:
            raise FlowError(f"{where}: {fields[0]} {fields[1]} given twice")
        slack[key] = _number(fields[2], f"{where}, line {number}")
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slack]
    if missing:
        raise FlowError(f"{where}: no slack for {', '.join(missing)}")
    return slack


def parse_route_violations(log_text, drc_text, where="detailed route"):
    """Violations after the last detailed-route iteration, which the DRC report must list as many entries of."""
    counts = []
    for line in log_text.splitlines():
        match = VIOLATIONS.search(line)
        if match:
            value = _number(match.group(1), f"{where} log")
            if value < 0 or value != int(value):
                raise FlowError(f"{where} log: {match.group(1)!r} is not a count")
            counts.append(int(value))
    if not counts:
        raise FlowError(f"{where} log: no violation count")
    listed = sum(1 for line in drc_text.splitlines() if DRC_ENTRY.match(line))
    if listed != counts[-1]:
        raise FlowError(f"{where}: the log counts {counts[-1]} violations and the DRC report lists {listed}")
    return counts[-1]


def figures(work):
    """The bench's figures from the reports and logs of a finished flow in `work`."""
    reports = Path(work) / "reports" / DESIGN
    logs = Path(work) / "logs" / DESIGN
    slack = parse_corner_slack(_read(reports / "6_corner_slack.rpt"))
    drc = reports / "5_route_drc.rpt"
    if not drc.is_file():
        raise FlowError(f"no report {drc}")
    violations = parse_route_violations(_read(logs / "5_2_route.log"), drc.read_text())
    result = {
        "setup_slack_ns": min(slack[corner, "setup"] for corner in CORNERS),
        "hold_slack_ns": min(slack[corner, "hold"] for corner in CORNERS),
        "route_violations": violations,
    }
    for (corner, check), value in sorted(slack.items()):
        result[f"{check}_slack_{corner}_ns"] = value
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "flow")))
    parser.add_argument("--reports-only", action="store_true", help="read the reports of a finished flow in --out")
    args = parser.parse_args(argv)
    work = Path(args.out).resolve()
    started = time.monotonic()
    try:
        if not args.reports_only:
            work.mkdir(parents=True, exist_ok=True)

            # the stock Makefile resumes from whatever it finds, so every run starts empty
            for folder in ("objects", "results", "logs", "reports"):
                shutil.rmtree(work / folder / DESIGN, ignore_errors=True)

            environment = dict(os.environ, WAIRA_FLOW_WORK=str(work))
            with open(work / "flow.log", "w") as log:
                status = subprocess.run([str(SCRIPT)], cwd=ROOT, env=environment, stdout=log,
                                        stderr=subprocess.STDOUT).returncode
            if status:
                raise FlowError(f"the flow exited with {status}; see {work / 'flow.log'}")
        result = figures(work)
    except FlowError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"wall_s = {time.monotonic() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
