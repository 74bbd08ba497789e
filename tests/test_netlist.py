import pytest

from waira import netlist

CELLS = """
* two levels
.subckt pair inp inn outp outn tail vcc vss
xq1 outn inp tail vss npn13G2 Nx=2
xq2 outp inn tail vss npn13G2 Nx=2
xr1 vcc outn vss rppd w=1e-6 l=2e-6
.ends
.subckt top a b y z vcc vss
xp a b y z t vcc vss pair
xm1 t bias vss vss sg13_lv_nmos w=4u l=0.5u
+ ng=2 m=1
.ends
"""
TOP = "xdut in1 in2 o1 o2 vcc 0 top"


def voltages(**changes):
    level = {"in1": 2.4, "in2": 2.2, "o1": 2.2, "o2": 2.5, "vcc": 2.5,
             "xdut.t": 1.5, "xdut.bias": 0.7}
    level.update(changes)
    return level


def test_flatten_maps_ports_and_inner_nets():
    devices = {path: pins for path, _, pins in netlist.flatten(CELLS + TOP, "xdut")}
    assert devices["xdut.xp.xq1"] == {"c": "o2", "b": "in1", "e": "xdut.t", "s": "0"}
    assert devices["xdut.xm1"] == {"d": "xdut.t", "g": "xdut.bias", "s": "0", "b": "0"}
    assert len(devices) == 3


def test_stress_known_values():
    result = netlist.stress(netlist.flatten(CELLS + TOP, "xdut"), voltages())
    # xq1: c = o2 = 2.5, e = 1.5, b = 2.4
    assert result["vce_max_v"] == pytest.approx(1.0)
    assert result["vbc_max_v"] == pytest.approx(0.0)
    assert result["mos_stress_v"] == pytest.approx(1.5)
    assert result["where"]["mos_stress_v"] == "xdut.xm1"


@pytest.mark.parametrize("high, low", [("o1", "o2"), ("o2", "o1")])
def test_stress_picks_the_worst_in_either_order(high, low):
    result = netlist.stress(netlist.flatten(CELLS + TOP, "xdut"), voltages(**{high: 2.6, low: 2.0}))
    assert result["vce_max_v"] == pytest.approx(1.1)
    assert result["where"]["vce_max_v"] == ("xdut.xp.xq1" if high == "o2" else "xdut.xp.xq2")
    # the low collector saturates its device: vbc = base - collector
    base = {"o2": 2.4, "o1": 2.2}[low]
    assert result["vbc_max_v"] == pytest.approx(base - 2.0)


def test_missing_node_fails():
    level = voltages()
    del level["xdut.t"]
    with pytest.raises(ValueError, match="xdut.t"):
        netlist.stress(netlist.flatten(CELLS + TOP, "xdut"), level)


def test_port_count_mismatch_fails():
    with pytest.raises(ValueError, match="ports"):
        netlist.flatten(CELLS + "xdut in1 in2 o1 vcc 0 top", "xdut")


def test_read_print_all(tmp_path):
    good = tmp_path / "op.txt"
    good.write_text("n1 = 1.000000e+00\nxo.xi.mid = 5.000000e-01\nv1#branch = -5.0e-04\n")
    assert netlist.read_print_all(good)["xo.xi.mid"] == 0.5
    bad = tmp_path / "bad.txt"
    bad.write_text("n1 = 1.0\ngarbage line\n")
    with pytest.raises(ValueError, match="unreadable"):
        netlist.read_print_all(bad)
    with pytest.raises(ValueError, match="no operating point"):
        netlist.read_print_all(tmp_path / "missing.txt")
    nan = tmp_path / "nan.txt"
    nan.write_text("n1 = nan\n")
    with pytest.raises(ValueError):
        netlist.read_print_all(nan)


PRESET_LEVELS = """
.subckt fd_pump up vf vss vf_preset
r1 vf vss 1k
.ends
.subckt cdr up vf preset vcc vss
xfdp up vf vss {pin} fd_pump
.ends
.subckt lane up vf preset vcc vdd_bias vss
xcdr up vf {net} vcc vss cdr
.ends
"""


@pytest.mark.parametrize("pin, net, expected", [
    ("vss", "preset", ("xcdr.xfdp", "vss", True)),
    ("preset", "preset", ("xcdr.xfdp", "preset", True)),
    ("preset", "vdd_bias", ("xcdr.xfdp", "vdd_bias", True)),
    ("tie", "preset", ("xcdr.xfdp", "xcdr.tie", False)),
    ("preset", "inner", ("xcdr.xfdp", "inner", False))])
def test_pin_nets_follow_the_pin_up_to_the_top(pin, net, expected):
    text = PRESET_LEVELS.format(pin=pin, net=net)
    assert netlist.pin_nets(text, "lane", "fd_pump", "vf_preset") == [expected]


def test_pin_nets_finds_every_instance():
    text = PRESET_LEVELS.format(pin="preset", net="preset") + ".subckt two a b\nx1 a a b b fd_pump\nx2 b b a a fd_pump\n.ends\n"
    assert netlist.pin_nets(text, "two", "fd_pump", "vf_preset") == [("x1", "b", True), ("x2", "a", True)]


@pytest.mark.parametrize("top, cell, pin", [("lane", "fd_pump", "vf_reset"), ("lane", "nocell", "vf"),
                                            ("nolane", "fd_pump", "vf")])
def test_pin_nets_of_something_absent_fails(top, cell, pin):
    with pytest.raises(ValueError):
        netlist.pin_nets(PRESET_LEVELS.format(pin="vss", net="preset"), top, cell, pin)


def test_pin_nets_with_a_short_instance_fails():
    text = PRESET_LEVELS.format(pin="vss", net="preset").replace("xfdp up vf vss vss fd_pump", "xfdp up vf vss fd_pump")
    with pytest.raises(ValueError):
        netlist.pin_nets(text, "lane", "fd_pump", "vf_preset")
