"""Command benches of signoff/waira.toml: `model` (block benches and the system model), `lane`, `demux` and `monitor`."""

import argparse
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from waira import spice

LEVELS = ["spice/channel.sp", "spice/cdr.sp", "spice/demux.sp", "spice/lane.sp"]
# 300 ns in 1 ns steps left nbias and vctl of the lane within 3 uV of the 1 us search, at an eighth of its cost
OPERATING_POINT_WAYS = ("optran 0 0 0 1n 300n 0", "optran 1 1 1 1n 300n 0", "optran 0 0 0 200p 1u 0", "optran 1 1 1 200p 1u 0")
# at 125 C the 1 ns pseudo-transient of any bias-fed CML deck sends npn13G2 self-heating to NaN; 50 ps steps pass
HOT_WAYS = ("optran 0 0 0 50p 300n 0",)
HOT_C = 100.0


class Context:
    """Where a bench runs: signoff's header, cells and folder, or the same made here for one corner."""

    def __init__(self, corner=None, folder=None, step_limit=None):
        if os.environ.get("SIGNOFF_HEADER"):
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.cells = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
        else:
            self.corner = corner or "tt"
            self.folder = Path(folder or spice.ROOT / "build/run" / f"bench.{self.corner}").resolve()
            self.folder.mkdir(parents=True, exist_ok=True)
            self.header = self.folder / "header.spice"
            self.header.write_text(spice.header(self.corner))
            self.cells = self.folder / "cells.spice"
            netlists = sorted((spice.ROOT / "build/xschem").glob("*.spice"))
            if not netlists:
                raise spice.SimulationError("no leaf netlists in build/xschem: run make netlists")
            self.cells.write_text("".join(path.read_text() for path in netlists))
        self.params = spice.corners()[self.corner]
        self.step_override = step_limit
        # one ngspice process at a time under signoff, which counts a command bench as one core
        self.jobs = max(1, int(os.environ.get("WAIRA_JOBS", "1")))

    def step_limit(self, chosen):
        """A transient's step limit: the one chosen for it, unless a comparison run sets another."""
        return self.step_override or chosen

    @property
    def vcc(self):
        return float(self.params.get("params", {}).get("vcc", 2.5))

    @property
    def vdd(self):
        return float(self.params["vdd"])

    def netlist_files(self):
        return [self.cells, *(spice.ROOT / level for level in LEVELS)]

    def deck(self, body, title):
        return spice.deck(body, self.header, self.netlist_files(), title=title)

    def run(self, name, body, wanted=()):
        """One deck in its own folder; returns (figures, folder)."""
        folder = self.folder / name
        log = spice.run(self.deck(body, name), folder, name=name)
        return spice.values(log, wanted), folder

    def run_searching(self, name, body, wanted=(), newton_first=False, hot_first=False, fine_first=False,
                      fine_ways=HOT_WAYS):
        """One deck whose operating point ngspice may fail to find one way: the ways are tried in turn.

        body holds {optran}. The pure transient operating point suits the
        whole lane, where Newton alone spends minutes before it fails; Newton
        first suits the smaller decks at the slow corner, where the pure one
        has failed. With hot_first, a corner above HOT_C starts with the fine
        pseudo-transient, because the coarse one spends many minutes there
        before it fails. With fine_first every corner starts with it.
        fine_ways replaces that fine pseudo-transient for a deck that has
        measured its own.
        """
        failures = []
        newton = [way for way in OPERATING_POINT_WAYS if way.startswith("optran 1")]
        pure = [way for way in OPERATING_POINT_WAYS if way not in newton]
        ways = newton + pure if newton_first else pure + newton
        if fine_first or (hot_first and float(self.params["temp"]) > HOT_C):
            ways = [*fine_ways, *ways]
        for way in ways:
            try:
                return self.run(name, body.replace("{optran}", way), wanted)
            except spice.SimulationError as error:
                failures.append(str(error))
        raise spice.SimulationError(f"{name}: no operating point: " + " / ".join(failures))

    def run_many_calls(self, function, items, workers=None):
        """function(item) for every item on a few workers, each its own ngspice run; results in order."""
        with ThreadPoolExecutor(max_workers=workers or self.jobs) as pool:
            return list(pool.map(function, items))


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m waira.bench")
    parser.add_argument("bench", choices=["model", "lane", "demux", "monitor"])
    parser.add_argument("--corner", help="corner for a run outside signoff (default tt)")
    parser.add_argument("--tx-shift-ui", type=float, default=0.0, help="transmitter delay added to the computed start")
    parser.add_argument("--vf-offset", type=float, default=0.0, help="volts added to the trimmed vf")
    parser.add_argument("--step-limit-ps", type=float, help="transient step limit, for step comparisons")
    parser.add_argument("--plot", help="PNG of the lane's eye")
    parser.add_argument("--data-scale", type=float, default=1.0,
                        help="monitor bench: scale of the recorded datap - datan before the scan, for characterisation")
    parser.add_argument("--out", help="run folder for a run outside signoff")
    args = parser.parse_args(argv)

    started = time.monotonic()
    context = Context(args.corner, args.out, args.step_limit_ps and args.step_limit_ps * 1e-12)
    try:
        if args.bench == "model":
            from waira import blocks
            figures = blocks.model_bench(context)
        elif args.bench == "demux":
            from waira import demux_bench
            figures = demux_bench.demux_bench(context)
        elif args.bench == "monitor":
            from waira import monitor
            figures = monitor.monitor_bench(context, scale=args.data_scale)
        else:
            from waira import lane
            figures = lane.lane_bench(context, tx_shift_ui=args.tx_shift_ui, vf_offset=args.vf_offset, plot=args.plot)
    except (spice.SimulationError, ValueError) as error:
        print(f"bench {args.bench} failed: {error}", file=sys.stderr)
        return 1
    figures["cpu_s"] = cpu_seconds()
    figures["wall_s"] = time.monotonic() - started
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
