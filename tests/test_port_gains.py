import numpy as np
import pytest

from waira import blocks

VCTL = 1.6
VF = 1.5
HOLD = 0.05


def ring(vp, vi, up_gain=0.3e9, down_gain=0.1e9, ki=15e6):
    """A ring whose vp gain differs above and below vctl, as on the varactors' tail."""
    offset = vp - VCTL
    slope = up_gain if offset > 0 else down_gain
    return 8e9 + slope * offset + ki * (vi - VCTL)


def frequencies(segments, drift_hz_per_ns=0.0, **ring_gains):
    """Window frequencies of a run of the segments, with the ring drifting linearly in time."""
    time = blocks.GAIN_SETTLE_NS
    found = []
    for index, (_, vp, vi, measure_ns, settle_ns) in enumerate(segments):
        if index:
            time += settle_ns
        found.append(ring(vp, vi, **ring_gains) + drift_hz_per_ns * (time + 0.5 * measure_ns))
        time += measure_ns
    return found


@pytest.mark.parametrize("order", [(-1, +1, +1, -1), (+1, -1, -1, +1)])
def test_known_ring_gives_its_gains_and_holds(order):
    segments, labels = blocks.gain_segments(VCTL, VF, HOLD, order)
    found = blocks.gains_and_hold(labels, frequencies(segments), HOLD)
    assert found["kp_hz_per_v"] == pytest.approx(0.2e9)
    assert found["ki_hz_per_v"] == pytest.approx(15e6)
    assert found["hold_up_hz"] == pytest.approx(15e6)
    assert found["hold_down_hz"] == pytest.approx(5e6)


@pytest.mark.parametrize("order", [(-1, +1, +1, -1), (+1, -1, -1, +1)])
def test_linear_drift_cancels(order):
    segments, labels = blocks.gain_segments(VCTL, VF, HOLD, order)
    found = blocks.gains_and_hold(labels, frequencies(segments, drift_hz_per_ns=2e6), HOLD)
    assert found["kp_hz_per_v"] == pytest.approx(0.2e9, rel=1e-9)
    assert found["ki_hz_per_v"] == pytest.approx(15e6, rel=1e-9)
    assert found["hold_up_hz"] == pytest.approx(15e6, rel=1e-9)
    assert found["hold_down_hz"] == pytest.approx(5e6, rel=1e-9)


def test_one_sided_steps_would_take_the_drift():
    segments = [(VF, VCTL - blocks.PORT_STEP, VCTL, 1.0, 0.5), (VF, VCTL + blocks.PORT_STEP, VCTL, 1.0, 0.5)]
    labels = [("vp", -blocks.PORT_STEP), ("vp", blocks.PORT_STEP)]
    found = frequencies(segments, drift_hz_per_ns=2e6)
    assert (found[1] - found[0]) / (2 * blocks.PORT_STEP) > 0.2e9 * 1.01
    with pytest.raises(ValueError, match="no window"):
        blocks.gains_and_hold(labels, found, HOLD)


def test_sequence_runs_minus_plus_plus_minus():
    segments, labels = blocks.gain_segments(VCTL, VF, HOLD)
    step = blocks.PORT_STEP
    assert labels == [("vp", -step), ("vp", -HOLD), ("vp", 0.0), ("vp", HOLD), ("vp", step), ("vp", HOLD),
                      ("vp", 0.0), ("vp", -HOLD), ("vp", -step), ("vi", -step), ("vi", step), ("vi", -step)]
    assert [segment[3] for segment in segments[:9]].count(2 * blocks.GAIN_MEASURE_NS) == 1
    assert [segment[3] for segment in segments[9:]] == [blocks.VI_MEASURE_NS, 2 * blocks.VI_MEASURE_NS,
                                                         blocks.VI_MEASURE_NS]
    assert all(segment[0] == VF for segment in segments)
    assert segments[4][1] == pytest.approx(VCTL + step) and segments[4][2] == VCTL
    assert segments[10][1] == VCTL and segments[10][2] == pytest.approx(VCTL + step)
    reversed_labels = blocks.gain_segments(VCTL, VF, HOLD, (+1, -1, -1, +1))[1]
    assert reversed_labels[0] == ("vp", step) and reversed_labels[9] == ("vi", step)


def test_swapped_vp_sign_gives_negative_figures():
    segments, labels = blocks.gain_segments(VCTL, VF, HOLD)
    flipped = [(vf, 2 * VCTL - vp, vi, *rest) for vf, vp, vi, *rest in segments]
    found = blocks.gains_and_hold(labels, frequencies(flipped), HOLD)
    assert found["kp_hz_per_v"] == pytest.approx(-0.2e9)
    assert found["hold_up_hz"] == pytest.approx(-5e6)
    assert found["hold_down_hz"] == pytest.approx(-15e6)


def test_hold_step_is_half_of_icp_rp():
    assert blocks.hold_step(50e-6, 50e-6, 1000.0) == pytest.approx(0.025)
    assert blocks.hold_step(60e-6, 40e-6, 2000.0) == pytest.approx(0.05)
    assert blocks.hold_step(40e-6, 60e-6, 2000.0) == pytest.approx(0.05)


@pytest.mark.parametrize("icp_up, icp_dn, rp", [(0.0, 50e-6, 1e3), (50e-6, -50e-6, 1e3), (50e-6, 50e-6, 0.0),
                                                (float("nan"), 50e-6, 1e3)])
def test_hold_step_refuses_a_dead_pump(icp_up, icp_dn, rp):
    with pytest.raises(ValueError):
        blocks.hold_step(icp_up, icp_dn, rp)


def test_missing_or_garbled_windows_fail():
    segments, labels = blocks.gain_segments(VCTL, VF, HOLD)
    found = frequencies(segments)
    with pytest.raises(ValueError, match="windows"):
        blocks.gains_and_hold(labels, found[:-1], HOLD)
    for bad in (float("nan"), 0.0, -8e9):
        garbled = list(found)
        garbled[3] = bad
        with pytest.raises(ValueError, match="no frequency"):
            blocks.gains_and_hold(labels, garbled, HOLD)
    without_centre = [(label, value) for label, value in zip(labels, found) if label != ("vp", 0.0)]
    with pytest.raises(ValueError, match="no window"):
        blocks.gains_and_hold([label for label, _ in without_centre], [value for _, value in without_centre], HOLD)


@pytest.mark.parametrize("hold", [0.0, -0.01, blocks.PORT_STEP, 0.3])
def test_hold_step_outside_the_port_step_is_refused(hold):
    with pytest.raises(ValueError):
        blocks.gain_segments(VCTL, VF, hold)


def test_wrong_order_is_refused():
    for order in [(-1, +1, -1, +1), (+1, +1, -1, -1), (-2, +2, +2, -2)]:
        with pytest.raises(ValueError):
            blocks.gain_segments(VCTL, VF, HOLD, order)


def test_mirrored_joins_the_middle_copies():
    assert blocks.mirrored([1, 2, 3]) == [(1, 1), (2, 1), (3, 2), (2, 1), (1, 1)]
    assert np.sum([count for _, count in blocks.mirrored([5, 6])]) == 4


def test_vi_group_settles_longer_after_the_widest_step():
    segments, labels = blocks.gain_segments(VCTL, VF, HOLD)
    first_vi = labels.index(("vi", -blocks.PORT_STEP))
    assert segments[first_vi][4] == blocks.GROUP_SETTLE_NS
    assert all(segment[4] == blocks.SEGMENT_SETTLE_NS for index, segment in enumerate(segments) if index != first_vi)
    _, windows, stop_ns = blocks.stepped(segments, blocks.GAIN_SETTLE_NS)
    assert windows[first_vi][0] - windows[first_vi - 1][1] == pytest.approx(blocks.GROUP_SETTLE_NS)
    assert windows[1][0] - windows[0][1] == pytest.approx(blocks.SEGMENT_SETTLE_NS)
    assert stop_ns == pytest.approx(windows[-1][1])
