"""Design review R1: the frequency detector's sign against the VCO offset, one run folder a case."""

import argparse
import math
import re
import sys
from pathlib import Path

from waira import spice

OFFSETS_MHZ = {"p1m": 1, "m1m": -1, "p10m": 10, "m10m": -10, "p100m": 100, "m100m": -100}
PATTERNS = ("prbs31", "1010", "1100")
LOCKS = ("lock_m02_1010", "lock_p02_1100")
CASES = [f"{offset}_{pattern}" for offset in OFFSETS_MHZ for pattern in PATTERNS] + list(LOCKS)
# every offset case is built to carry its phase across two y boundaries
MIN_NET = 2
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
EVENT = re.compile(rf"^\s*(up|dn)_at\s*=\s*{NUMBER}\s*$", re.MULTILINE)
EVENTS_LISTED = 12


def parameters(case):
    """(offset in MHz, data pattern) from a case name such as m10m_prbs31 or lock_p02_1100."""
    offset, _, pattern = case.rpartition("_")
    if case in LOCKS:
        return 0, pattern
    if offset not in OFFSETS_MHZ or pattern not in PATTERNS:
        raise ValueError(f"{case} is not an R1 case")
    return OFFSETS_MHZ[offset], pattern


def expected_sign(offset_mhz):
    # a fast VCO must pull vf down, so dn outnumbers up
    return -1 if offset_mhz > 0 else 1 if offset_mhz < 0 else 0


def judge(offset_mhz, up, dn, net):
    """(passed, reason) for one case's counts."""
    if net != up - dn:
        return False, f"net {net} is not up - dn"
    sign = expected_sign(offset_mhz)
    if sign == 0:
        return (True, "") if up == 0 and dn == 0 else (False, "events at lock")
    if net * sign <= 0:
        return False, "wrong sign" if net else "no net count"
    if abs(net) < MIN_NET:
        return False, f"net under {MIN_NET}"
    return True, ""


def _count(figures, name, signed=False):
    value = figures[name.lower()]
    if not math.isfinite(value) or value != int(value) or (value < 0 and not signed):
        raise spice.SimulationError(f"{name} = {value} is not a count")
    return int(value)


def read_case(folder, case):
    """Counts, event times (s) and CPU seconds of one case, or {'error': text}."""
    run = Path(folder) / case
    status_path, log_path = run / "exit", run / f"{case}.log"
    if not status_path.is_file():
        return {"error": "not run"}
    status = status_path.read_text().strip()
    if status != "0":
        return {"error": f"run failed (exit {status or 'missing'})"}
    if not log_path.is_file():
        return {"error": "no log"}
    log = log_path.read_text(errors="replace")
    try:
        figures = spice.values(log, [f"up_{case}", f"dn_{case}", f"net_{case}"])
        up = _count(figures, f"up_{case}")
        dn = _count(figures, f"dn_{case}")
        net = _count(figures, f"net_{case}", signed=True)
    except spice.SimulationError as error:
        return {"error": str(error)}
    times = {"up": [], "dn": []}
    for kind, value in EVENT.findall(log):
        times[kind].append(float(value))
    # waira.sim prints the ngspice process's CPU time as 'case: N CPU-s'
    printed = run / "figures.txt"
    cpu = re.search(rf"^{re.escape(case)}: (\d+) CPU-s$", printed.read_text(), re.MULTILINE) if printed.is_file() else None
    return {"up": up, "dn": dn, "net": net, "up_at": sorted(times["up"]), "dn_at": sorted(times["dn"]),
            "cpu_s": float(cpu[1]) if cpu else None}


def rows(folder, cases=CASES):
    """One row a case: name, offset, pattern, counts, expected sign, passed, reason, CPU, event times."""
    table = []
    for case in cases:
        offset, pattern = parameters(case)
        result = read_case(folder, case)
        row = dict(case=case, offset_mhz=offset, pattern=pattern, expected=expected_sign(offset),
                   up=None, dn=None, net=None, cpu_s=None, up_at=[], dn_at=[])
        if "error" in result:
            row.update(passed=False, reason=result["error"])
        else:
            row.update(result)
            row["passed"], row["reason"] = judge(offset, result["up"], result["dn"], result["net"])
        table.append(row)
    return table


def _cell(value):
    return "-" if value is None else str(value)


def render(table):
    header = f"{'case':<15}{'offset_mhz':>11}  {'pattern':<8}{'up':>6}{'dn':>6}{'net':>6}  {'expected':<9}{'result':<7}{'cpu_s':>7}"
    lines = [header]
    for row in table:
        expected = {1: "+", -1: "-", 0: "none"}[row["expected"]]
        cpu = "-" if row["cpu_s"] is None else f"{row['cpu_s']:.0f}"
        result = "pass" if row["passed"] else "FAIL"
        offset = f"{row['offset_mhz']:+d}" if row["offset_mhz"] else "0"
        line = (f"{row['case']:<15}{offset:>11}  {row['pattern']:<8}{_cell(row['up']):>6}"
                f"{_cell(row['dn']):>6}{_cell(row['net']):>6}  {expected:<9}{result:<7}{cpu:>7}")
        lines.append(line + (f"  {row['reason']}" if row["reason"] else ""))
    failed = [row for row in table if not row["passed"]]
    lines.append(f"{len(table) - len(failed)} of {len(table)} cases pass")
    for row in failed:
        for kind in ("up", "dn"):
            times = row[f"{kind}_at"]
            if times:
                shown = " ".join(f"{time * 1e9:.3f}" for time in times[:EVENTS_LISTED])
                more = f" and {len(times) - EVENTS_LISTED} more" if len(times) > EVENTS_LISTED else ""
                lines.append(f"{row['case']} {kind} at ns: {shown}{more}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m waira.fd_r1")
    parser.add_argument("folder", help="build/run/fd_r1, with one run folder a case")
    args = parser.parse_args(argv)
    table = rows(args.folder)
    sys.stdout.write(render(table))
    return 0 if all(row["passed"] for row in table) else 1


if __name__ == "__main__":
    sys.exit(main())
