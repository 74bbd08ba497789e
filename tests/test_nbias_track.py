import re

import numpy as np
import pytest

from waira import blocks, spice

NOMINAL = 8e9
STEP = 1e-12


class RingStub:
    """Stands in for the ring runs: a clock whose frequency follows the level of the bias block's supply."""

    def __init__(self, folder, moves, write=True, text=None):
        self.corner = "stub"
        self.folder = folder
        self.moves = moves
        self.write = write
        self.text = text
        self.names = []

    def step_limit(self, chosen):
        return chosen

    def run(self, name, body):
        self.names.append(name)
        assert "xbias nbias vctl vcc vbias 0 bias" in body
        level = float(re.search(r"vbias vbias 0 \{vdd\*([\d.]+)\}", body)[1])
        stop = float(re.search(r"tran \S+ ([\d.]+)n", body)[1]) * 1e-9
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        if self.text is not None:
            (folder / "ring.txt").write_text(self.text)
        elif self.write:
            time = np.arange(0.0, stop, STEP)
            frequency = NOMINAL + (0.0 if level == 1 else self.moves["up" if level > 1 else "down"])
            clock = 0.3 * np.sin(2 * np.pi * frequency * time)
            np.savetxt(folder / "ring.txt", np.column_stack([time, clock]))
        return {}, folder


def track(tmp_path, up, down, **options):
    blocks.ring_ways_found.pop("stub", None)
    stub = RingStub(tmp_path, {"up": up, "down": down}, **options)
    return blocks.nbias_track(stub, 1.6, 2, 1.55), stub


def test_known_moves(tmp_path):
    found, stub = track(tmp_path, -2.5e6, +4.0e6)
    assert found == pytest.approx(4.0, abs=0.02)
    assert len(stub.names) == 3


@pytest.mark.parametrize("up, down, worst", [(-6.0e6, +1.0e6, 6.0), (+1.0e6, -6.0e6, 6.0),
                                             (+3.0e6, +1.5e6, 3.0), (+1.5e6, +3.0e6, 3.0)])
def test_worst_of_both_orders(tmp_path, up, down, worst):
    found, _ = track(tmp_path, up, down)
    assert found == pytest.approx(worst, abs=0.02)


def test_no_move(tmp_path):
    found, _ = track(tmp_path, 0.0, 0.0)
    assert found == pytest.approx(0.0, abs=0.02)


def test_missing_trace_fails(tmp_path):
    with pytest.raises((FileNotFoundError, spice.SimulationError)):
        track(tmp_path, 1e6, -1e6, write=False)


def test_garbled_trace_fails(tmp_path):
    with pytest.raises((ValueError, spice.SimulationError)):
        track(tmp_path, 1e6, -1e6, text="0 0.1\nnot a number\n")


def test_stopped_ring_fails(tmp_path):
    flat = "\n".join(f"{index * 1e-11:.3e} -0.3" for index in range(800)) + "\n"
    with pytest.raises(spice.SimulationError):
        track(tmp_path, 1e6, -1e6, text=flat)
