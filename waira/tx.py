"""Bench transmitter: one PWL source and one source resistor per side."""

UI = 62.5e-12
SWING = 0.8
EDGE_20_80 = 20e-12
RESISTANCE = 50.0


def ramp_time(edge_20_80=EDGE_20_80):
    """Full 0-100% time of a linear edge with the given 20-80% time."""
    return edge_20_80 / 0.6


def pwl_points(bits, level_one, level_zero, delay, ui=UI, edge_20_80=EDGE_20_80):
    """(time, volts) corners of one side.

    The boundary in front of bit i is crossed at delay + i * ui, with the
    edge centred on it. The source holds bit 0 from time zero, so the
    operating point already carries the first bit.
    """
    if not bits:
        raise ValueError("no bits to send")
    if any(bit not in (0, 1) for bit in bits):
        raise ValueError("bits must be 0 or 1")
    if delay < 0 or ui <= 0 or not 0 < ramp_time(edge_20_80) < ui:
        raise ValueError("need delay >= 0 and an edge shorter than one UI")
    level = {1: level_one, 0: level_zero}
    half = ramp_time(edge_20_80) / 2
    points = [(0.0, level[bits[0]])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            boundary = delay + index * ui
            points.append((boundary - half, level[bits[index - 1]]))
            points.append((boundary + half, level[bits[index]]))
    return points


def _pwl(points, per_line=6):
    pairs = [f"{time:.6e} {volts:.6g}" for time, volts in points]
    rows = [" ".join(pairs[start:start + per_line]) for start in range(0, len(pairs), per_line)]
    return "pwl(\n+ " + "\n+ ".join(rows) + " )"


def source_lines(bits, vcm, delay, node_p, node_n, name="tx", ui=UI, swing=SWING,
                 edge_20_80=EDGE_20_80, resistance=RESISTANCE):
    """Netlist lines of the transmitter driving node_p and node_n.

    Each side is a PWL source around vcm that swings swing volts
    peak-to-peak open circuit, behind its own source resistor, so a 100 ohm
    differential load sees swing volts peak-to-peak differential. A one
    drives node_p high.
    """
    high, low = vcm + swing / 2, vcm - swing / 2
    lines = []
    for side, node, one, zero in (("p", node_p, high, low), ("n", node_n, low, high)):
        source = f"{name}_{side}"
        points = pwl_points(bits, one, zero, delay, ui, edge_20_80)
        lines.append(f"v{source} {source} 0 {_pwl(points)}")
        lines.append(f"r{source} {source} {node} {resistance:g}")
    return "\n".join(lines) + "\n"
