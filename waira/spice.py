"""ngspice decks for the kit: header, cells, run and the printed figures."""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open input file|Undefined parameter|Too (few|many) parameters|"
                   r"could not find a valid modelname|unknown subckt")


class SimulationError(RuntimeError):
    pass


CROSSED = ROOT / "benches/crossed_corners.toml"


def corners():
    limits = tomllib.loads((ROOT / "signoff/waira.limits.toml").read_text())
    return {corner["name"]: corner for corner in limits["corner"]}


def crossed_corners(path=CROSSED):
    """Corners run outside CI only. A name that a locked corner already has is refused."""
    table = {corner["name"]: corner for corner in tomllib.loads(Path(path).read_text())["corner"]}
    taken = sorted(set(table) & set(corners()))
    if taken:
        raise ValueError(f"{path}: {', '.join(taken)} is a locked corner")
    return table


def header(corner_name, crossed=CROSSED):
    """The models and parameters of one corner, as signoff writes them, for runs outside signoff.

    A locked corner is taken from the limits file; any other name must be
    one of the crossed corners.
    """
    locked = corners()
    corner = locked[corner_name] if corner_name in locked else crossed_corners(crossed)[corner_name]
    mos = corner["process"]
    res, cap, hbt = (corner.get(part, "typ") for part in ("res", "cap", "hbt"))
    dio = {"tt": "tt", "ss": "ss", "ff": "ff"}.get(mos, "tt")
    lines = [f".lib {MODELS}/cornerMOSlv.lib mos_{mos}", f".lib {MODELS}/cornerMOShv.lib mos_{mos}",
             f".lib {MODELS}/cornerRES.lib res_{res}", f".lib {MODELS}/cornerCAP.lib cap_{cap}",
             f".lib {MODELS}/cornerHBT.lib hbt_{hbt}", f".lib {MODELS}/cornerDIO.lib dio_{dio}",
             f".include {MODELS}/sg13g2_bondpad.lib", ".option seed=1", f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    folder = Path(folder)
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(OSDI.glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def environment(folder):
    """signoff's own start-up file where signoff runs us, else one written beside the deck."""
    env = dict(os.environ, PDK="ihp-sg13g2", OPENBLAS_NUM_THREADS="1")
    if "SIGNOFF_HEADER" not in os.environ or "SPICE_USERINIT_DIR" not in os.environ:
        spiceinit(folder)
        env["SPICE_USERINIT_DIR"] = str(folder)
    return env


def deck(body, header_path, netlist_paths, title="waira bench"):
    includes = "".join(f".include {path}\n" for path in netlist_paths)
    return f"* {title}\n.include {header_path}\n{includes}{body.rstrip()}\n.end\n"


def run(text, folder, name="run"):
    """Run one deck in batch mode and return its log. Any simulator error raises.

    The run's CPU time is printed on stderr as it ends, so a long bench shows
    its progress.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, env=environment(folder),
                                   stdout=log_file, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    log = log_path.read_text(errors="replace")
    cpu = usage.ru_utime + usage.ru_stime
    print(f"{name}: {cpu:.0f} CPU-s", file=sys.stderr, flush=True)
    bad = [line for line in log.splitlines() if ERROR.search(line)]
    if process.returncode != 0 or bad:
        raise SimulationError(f"{path}: ngspice failed ({process.returncode}): {bad[:3]}")
    return log


def values(log, wanted=()):
    """The figures a deck printed as 'name = number'; every wanted name must be there and finite."""
    found = {}
    for line in log.splitlines():
        if match := VALUE.match(line):
            found[match[1].lower()] = float(match[2])
    missing = [name for name in wanted if name.lower() not in found]
    if missing:
        raise SimulationError(f"the deck printed no value for {', '.join(missing)}")
    return found


def tran(stop, step_limit, output_step=1e-12):
    """A transient card whose step limit is given apart from its output step."""
    return f"tran {output_step * 1e12:g}p {stop * 1e9:.4f}n 0 {step_limit * 1e12:g}p"


def initial_conditions(values):
    """Node voltages as one .ic card, six to a line."""
    pairs = [f"v({node})={volts:.6g}" for node, volts in values.items()]
    return ".ic " + "\n+ ".join(" ".join(pairs[start:start + 6]) for start in range(0, len(pairs), 6))


def holds(pins, release=None):
    """Bench switches that hold nodes for the operating point only: [(name, node, volts expression)].

    With release (seconds) the switches open at that time in the transient
    that follows; without it they stay closed, for a deck that only finds
    the operating point.
    """
    control = f"pwl(0 1 {release:g} 0)" if release else "1"
    lines = [".model hold sw vt=0.5 vh=0.1 ron=10 roff=1e12", f"vhold hold_on 0 {control}"]
    for name, node, volts in pins:
        lines += [f"vhold_{name} hold_{name} 0 {volts}", f"shold_{name} {node} hold_{name} hold_on 0 hold"]
    return "\n".join(lines)
