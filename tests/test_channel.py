import numpy as np
import pytest

from waira import channel, spice
from waira.measure import read_wrdata

UI = 62.5e-12
EDGE = 20e-12 / 0.6


def test_netlist_is_up_to_date():
    assert channel.NETLIST.read_text() == channel.netlist(channel.VALUES)


def test_abcd_loss_at_8_ghz():
    assert 10.0 <= -channel.sdd21_db(8e9)[0] <= 10.5


def test_abcd_of_a_matched_lossless_line():
    values = dict(channel.VALUES, r=0.0, skin=[], dielectric=[], connector_l=0.0, connector_c=0.0)
    section_delay = channel.DELAY / channel.SECTIONS
    frequency = np.array([0.0, 1e9, 4e9])
    response = channel.s21(values, frequency)
    assert np.abs(response) == pytest.approx(1.0, abs=2e-3)
    assert -np.unwrap(np.angle(response))[1] / (2 * np.pi * 1e9) == pytest.approx(channel.DELAY, rel=1e-3)
    assert section_delay == pytest.approx(5e-12)


def test_ngspice_ac_matches_abcd(tmp_path):
    frequency, measured, at_8g = channel.ngspice_sdd21(tmp_path)
    assert 10.0 <= -at_8g <= 10.5
    assert measured == pytest.approx(channel.sdd21_db(frequency), abs=0.01)


def test_pulse_matches_inverse_fft(tmp_path):
    start, stop = 50e-12, 3e-9
    corners = [(start, 0), (start + EDGE, 1), (start + UI, 1), (start + UI + EDGE, 0)]
    pwl = " ".join(f"{time:.6e} {volts}" for time, volts in corners)
    body = f"""* channel pulse
.include {channel.NETLIST}
vsp sp 0 pwl(0 0 {pwl})
rsp sp inp 50
rsn inn 0 50
xchannel inp inn outp outn channel
rlp outp 0 50
rln outn 0 50
.control
tran 0.5p {stop}
wrdata {tmp_path / 'pulse.txt'} v(outp)
.endc
.end
"""
    spice.run(body, tmp_path, name="pulse")
    data = read_wrdata(tmp_path / "pulse.txt", ["outp"])
    times, expected = channel.pulse_response(0.25e-12, 64000, UI, EDGE, start)
    inside = times < stop
    times, expected = times[inside], expected[inside]
    simulated = np.interp(times, data["time"], data["outp"])

    peak = expected.max()
    main = times[np.argmax(expected)]
    assert 0.2 < peak < 0.3
    cursors = main + np.arange(-1, 5) * UI
    assert np.interp(cursors, times, simulated) == pytest.approx(np.interp(cursors, times, expected),
                                                                 abs=0.02 * peak)
    assert np.abs(simulated - expected).max() < 0.03 * peak
