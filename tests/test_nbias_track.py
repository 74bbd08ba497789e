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


class WayStub(RingStub):
    """Finds the operating point of the nominal run with its second way only, and of the others with any way."""

    def __init__(self, folder):
        super().__init__(folder, {"up": 1e6, "down": -1e6})
        self.ways = []

    def run(self, name, body):
        way = next(line for line in body.splitlines() if line.startswith("optran"))
        self.ways.append((name, way))
        if "nominal" in name and way == blocks.RING_WAYS[0]:
            raise spice.SimulationError(f"{name}: no convergence")
        return super().run(name, body)


def test_every_level_takes_the_way_of_the_nominal_run(tmp_path):
    blocks.ring_ways_found.pop("stub", None)
    stub = WayStub(tmp_path)
    assert blocks.nbias_track(stub, 1.6, 2, 1.55) == pytest.approx(1.0, abs=0.02)
    second = blocks.RING_WAYS[1]
    assert stub.ways == [("ring_bias_nominal_c2", blocks.RING_WAYS[0]), ("ring_bias_nominal_c2", second),
                         ("ring_bias_up_c2", second), ("ring_bias_down_c2", second)]


def test_a_level_that_fails_with_the_nominal_way_fails_the_figure(tmp_path):
    blocks.ring_ways_found.pop("stub", None)
    stub = WayStub(tmp_path)
    original = stub.run

    def run(name, body):
        if "down" in name:
            stub.ways.append((name, "failed"))
            raise spice.SimulationError(f"{name}: no convergence")
        return original(name, body)

    stub.run = run
    with pytest.raises(spice.SimulationError, match="ring_bias_down"):
        blocks.nbias_track(stub, 1.6, 2, 1.55)
    assert [name for name, _ in stub.ways].count("ring_bias_down_c2") == 1


class DeckStub(RingStub):
    def __init__(self, folder):
        super().__init__(folder, {"up": 1e6, "down": -1e6})
        self.bodies = []

    def run(self, name, body):
        self.bodies.append(body)
        return super().run(name, body)


def test_every_level_runs_trapezoidal_at_half_a_picosecond(tmp_path):
    blocks.ring_ways_found.pop("stub", None)
    stub = DeckStub(tmp_path)
    blocks.nbias_track(stub, 1.6, 2, 1.55)
    assert len(stub.bodies) == 3
    for body in stub.bodies:
        assert "method=trap" in body
        assert [line for line in body.splitlines() if line.startswith("tran ")] == ["tran 1p 2.5000n 0 0.5p"]
