"""Run one bench deck at one corner outside signoff, while designing."""

import argparse
import sys
from pathlib import Path

from waira import spice


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m waira.sim")
    parser.add_argument("deck", help="bench body: instances, sources, analyses, no models")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", help="run folder (default build/run/DECK.CORNER)")
    args = parser.parse_args(argv)

    body = Path(args.deck).read_text()
    folder = Path(args.out or spice.ROOT / "build/run" / f"{Path(args.deck).stem}.{args.corner}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spice.header(args.corner))
    netlists = sorted((spice.ROOT / "build/xschem").glob("*.spice")) + sorted((spice.ROOT / "spice").glob("*.sp"))
    text = spice.deck(body, header, netlists, title=Path(args.deck).stem)
    try:
        log = spice.run(text, folder, name=Path(args.deck).stem)
    except spice.SimulationError as error:
        print(error, file=sys.stderr)
        return 1
    for name, value in spice.values(log).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
