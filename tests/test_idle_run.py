import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("idle_run", ROOT / "tools/idle_run.py")
idle_run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(idle_run)


def chirp(first_hz, second_hz, step=0.1e-12, stop=2e-9):
    time = np.arange(0, stop + step / 2, step)
    rate = np.where(time < 1e-9, first_hz, second_hz)
    phase = 2 * np.pi * np.concatenate([[0], np.cumsum(rate[:-1] * step)])
    return time, np.sin(phase + 0.3)


@pytest.mark.parametrize("first, second", [(8e9, 7.9e9), (7.9e9, 8e9)])
def test_windows_frequency_and_mean(first, second):
    time, clock = chirp(first, second)
    rows = idle_run.windows(time, {"ramp": time * 1e9, "flat": np.full_like(time, 0.6)}, clock, 1e-9, 2e-9)
    assert [row["start_ns"] for row in rows] == pytest.approx([0.0, 1.0])
    assert rows[0]["ring_hz"] == pytest.approx(first, rel=2e-4)
    assert rows[1]["ring_hz"] == pytest.approx(second, rel=2e-4)
    assert rows[0]["ramp"] == pytest.approx(0.5, rel=1e-4)
    assert rows[1]["ramp"] == pytest.approx(1.5, rel=1e-4)
    assert rows[1]["flat"] == pytest.approx(0.6)


def test_windows_refuse_bad_input():
    time, clock = chirp(8e9, 8e9)
    with pytest.raises(ValueError, match="short of"):
        idle_run.windows(time, {}, clock, 1e-9, 3e-9)
    with pytest.raises(ValueError, match="missing"):
        idle_run.windows(time, {"short": time[:-5]}, clock, 1e-9, 2e-9)
    with pytest.raises(ValueError, match="missing"):
        idle_run.windows(time, {"nan": np.where(time > 1.5e-9, np.nan, 0.0)}, clock, 1e-9, 2e-9)
    with pytest.raises(ValueError, match="clock edges"):
        idle_run.windows(time, {}, np.full_like(time, -0.1), 1e-9, 2e-9)
    with pytest.raises(ValueError, match="whole number"):
        idle_run.windows(time, {}, clock, 0.7e-9, 2e-9)
    with pytest.raises(ValueError, match="clock value"):
        idle_run.windows(time, {}, clock[:-1], 1e-9, 2e-9)


@pytest.mark.parametrize("amplitude", [-5e-3, +2e-3])
def test_settling_exponential(amplitude):
    centres = (np.arange(16) + 0.5) * 1e-9
    values = 0.9 + amplitude * np.exp(-centres / 3e-9)
    move, tau = idle_run.settling(centres, values)
    span = centres[-1] - centres[0]
    assert tau == pytest.approx(3e-9, rel=0.05)
    assert move == pytest.approx(-amplitude * np.exp(-centres[0] / 3e-9) * (1 - np.exp(-span / 3e-9)), rel=0.02)


def test_settling_drift_reads_long():
    centres = (np.arange(12) + 1.5) * 1e-9
    move, tau = idle_run.settling(centres, 1.5 + 2e6 * centres)
    assert move == pytest.approx(2e6 * (centres[-1] - centres[0]), rel=0.05)
    assert tau > 100e-9


def test_settling_refuses_bad_input():
    with pytest.raises(ValueError, match="four"):
        idle_run.settling([1e-9, 2e-9, 3e-9], [1.0, 2.0, 3.0])
    with pytest.raises(ValueError, match="non-finite"):
        idle_run.settling([1e-9, 2e-9, 3e-9, 4e-9], [1.0, np.nan, 3.0, 4.0])


def test_table_without_run_fails(tmp_path):
    assert idle_run.main(["--out", str(tmp_path), "--table-only"]) == 1
