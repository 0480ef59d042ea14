"""Channel model tests"""

import shutil
from pathlib import Path

import numpy as np
import pytest

from model import channel

ROOT = Path(__file__).resolve().parent.parent


def lossless(sections=20, inductance=100e-12, capacitance=62.5e-15):
    parameters = {name: 0.0 for name in channel.PARAMETERS}
    parameters.update(channel_sections=sections, channel_l=inductance, channel_c=capacitance)
    return parameters


def edited_netlist(tmp_path, old, new):
    text = channel.CHANNEL_NETLIST.read_text()
    assert old in text, f"{old!r} not in the channel netlist"
    path = tmp_path / "channel.sp"
    path.write_text(text.replace(old, new, 1))
    return path


# Parser

@pytest.mark.parametrize("text, value", [
    ("71.1p", 71.1e-12), ("16.3k", 16.3e3), ("2meg", 2e6), ("1M", 1e-3),
    ("0.08", 0.08), ("2e-3", 2e-3), ("200F", 200e-15), (".5n", 0.5e-9)])
def test_parse_value(text, value):
    print(f"parsing {text}")
    assert channel.parse_value(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "abc", "7x1p", "1.2.3", "{channel_l*2}", "5pp"])
def test_parse_value_garbled(text):
    print(f"parsing garbled {text!r}")
    with pytest.raises(channel.ChannelError, match="garbled"):
        channel.parse_value(text)


def test_read_parameters():
    print("reading spice/channel.sp")
    parameters = channel.read_parameters()
    assert parameters["channel_sections"] == 20
    assert parameters["channel_l"] == pytest.approx(71.1e-12)
    assert parameters["channel_dielectric_r1"] == pytest.approx(16.3e3)
    assert parameters["channel_dram_c"] == pytest.approx(200e-15)


def test_missing_parameter(tmp_path):
    print("reading a netlist without channel_skin_l2")
    path = edited_netlist(tmp_path, ".param channel_skin_l2 = 46.7p\n", "")
    with pytest.raises(channel.ChannelError, match="missing .param channel_skin_l2"):
        channel.read_parameters(path)


def test_garbled_parameter(tmp_path):
    print("reading a netlist with a garbled channel_c")
    path = edited_netlist(tmp_path, ".param channel_c = 29.8f", ".param channel_c = 29.8ff")
    with pytest.raises(channel.ChannelError, match="channel_c.*garbled"):
        channel.read_parameters(path)


def test_garbled_param_line(tmp_path):
    print("reading a netlist with a .param line without a value")
    path = edited_netlist(tmp_path, ".param channel_l = 71.1p", ".param channel_l =")
    with pytest.raises(channel.ChannelError, match="garbled .param"):
        channel.read_parameters(path)


def test_section_count_mismatch(tmp_path):
    print("reading a netlist with a section missing")
    path = edited_netlist(tmp_path, "Xseries7 node6 node7 channel_series\n", "")
    with pytest.raises(channel.ChannelError, match="19 series"):
        channel.read_parameters(path)


def test_missing_netlist(tmp_path):
    print("reading a netlist that is not there")
    with pytest.raises(channel.ChannelError, match="not found"):
        channel.read_parameters(tmp_path / "none.sp")


# Known answers

def test_lossless_ladder_passes_all_with_section_delay():
    print("lossless 40 ohm ladder, 20 sections of 2.5 ps")
    freq = np.array([0.25e9, 0.5e9, 1e9])
    response = channel.s21(freq, lossless(), pad_capacitance_f=0)
    assert np.abs(response) == pytest.approx(1, abs=1e-6)
    delay = -np.angle(response) / (2 * np.pi * freq)
    assert delay == pytest.approx(20 * np.sqrt(100e-12 * 62.5e-15), rel=1e-3)


def test_propagation_constant_of_lossless_line():
    print("propagation constant of 100 pH and 62.5 fF at 2 GHz")
    omega = 2 * np.pi * 2e9
    gamma, impedance = channel.propagation_constant(1j * omega * 100e-12, 1j * omega * 62.5e-15)
    assert gamma == pytest.approx(1j * omega * 2.5e-12, rel=1e-12)
    assert impedance == pytest.approx(40, rel=1e-12)


def test_mismatched_ladder_reflects():
    print("lossless 80 ohm ladder between 40 ohm ports")
    response = channel.s21(np.array([2.5e9]), lossless(inductance=400e-12), pad_capacitance_f=0)
    assert abs(response[0]) < 0.95


def test_image_terminated_ladder_is_exp_gamma():
    print("lossy ladder terminated in its image impedance")
    parameters = dict(channel.read_parameters(), channel_dram_c=0.0)
    freq = np.array([1e9, 4e9, 12e9])
    section = channel.pi_section(channel.series_impedance(parameters, freq),
                                 channel.shunt_admittance(parameters, freq))
    gamma, image = channel.image_parameters(section)
    abcd = channel.ladder_abcd(freq, parameters, pad_capacitance_f=0)
    response = channel.abcd_to_s21(abcd, image)
    assert response == pytest.approx(np.exp(-20 * gamma), rel=1e-9)


def test_insertion_loss_at_4ghz():
    loss = channel.insertion_loss_db(4e9)[0]
    print(f"insertion loss at 4 GHz {loss:.3f} dB")
    assert loss == pytest.approx(4.0, abs=0.1)


def test_end_capacitances_add_loss():
    print("insertion loss with and without the end capacitances")
    parameters = channel.read_parameters()
    bare = channel.insertion_loss_db(8e9, dict(parameters, channel_dram_c=0.0), 0)[0]
    loaded = channel.insertion_loss_db(8e9, parameters)[0]
    assert loaded > bare + 0.1


def test_network_matches_s21():
    print("scikit-rf network between 40 ohm ports")
    freq = np.array([1e9, 4e9, 8e9])
    network = channel.network(freq)
    assert np.allclose(network.z0, 40)
    assert network.s[:, 1, 0] == pytest.approx(channel.s21(freq), rel=1e-9)
    assert network.s[:, 0, 1] == pytest.approx(channel.s21(freq), rel=1e-9)


def test_skin_resistance_grows_as_root_f():
    print("series resistance at 4 and 16 GHz")
    parameters = channel.read_parameters()
    resistance = channel.series_impedance(parameters, np.array([4e9, 16e9])).real - parameters["channel_r"]
    assert resistance[1] / resistance[0] == pytest.approx(2, rel=0.1)


def test_dielectric_conductance_grows_as_f():
    print("shunt conductance at 4 and 8 GHz")
    conductance = channel.shunt_admittance(channel.read_parameters(), np.array([4e9, 8e9])).real
    assert conductance[1] / conductance[0] == pytest.approx(2, rel=0.1)


def test_lossless_pulse_is_delayed_half_source():
    # Use 100 sections of 0.5 ps, because a coarse lossless ladder rings near its cutoff
    print("FFT pulse of a fine lossless matched ladder")
    ladder = lossless(sections=100, inductance=20e-12, capacitance=12.5e-15)
    time, volts = channel.pulse_response(125e-12, 25e-12, 0.25e-12, span_s=4e-9,
                                         parameters=ladder, pad_capacitance_f=0)
    assert volts.max() == pytest.approx(0.5, rel=0.015)
    crossing = time[np.argmax(volts > 0.25)]
    assert crossing == pytest.approx(25e-12 / 0.8 / 2 + 50e-12, abs=0.5e-12)
    falling = time[np.argmax((volts < 0.25) & (time > crossing))]
    assert falling - crossing == pytest.approx(125e-12, abs=0.5e-12)


def test_pulse_response_rejects_bad_arguments():
    print("pulse response with a zero time step")
    with pytest.raises(channel.ChannelError, match="bad arguments"):
        channel.pulse_response(125e-12, 25e-12, 0)


# Ladder against ngspice

def test_ngspice_pulse_matches_fft():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found on PATH")
    folder = ROOT / "build" / "channel" / "test"
    print(f"running ngspice in {folder}")
    figures = channel.compare_pulse(folder)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    # Hold the two far tighter than 3 %, because the ladders are the same circuit
    assert abs(figures["pulse_peak_error_pct"]) < 0.2
    assert figures["pulse_shape_error_pct"] < 0.5
    assert figures["pulse_peak_time_spice_ps"] == pytest.approx(figures["pulse_peak_time_fft_ps"], abs=1)


def test_ngspice_missing_fails(tmp_path, monkeypatch):
    print("running the pulse without ngspice on PATH")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(channel.ChannelError, match="ngspice not found"):
        channel.simulate_pulse(tmp_path / "run")


# Plot

def test_plot(tmp_path):
    path = channel.plot_insertion_loss(tmp_path / "loss.png")
    print(f"wrote {path}")
    data = path.read_bytes()
    assert data.startswith(b"\x89PNG")
    assert len(data) < 60_000


def test_ngspice_error_fails(tmp_path, monkeypatch):
    print("running the pulse on a netlist with an undefined value")
    broken = edited_netlist(tmp_path, "{channel_skin_r2}", "{channel_skin_r9}")
    monkeypatch.setattr(channel, "CHANNEL_NETLIST", broken)
    with pytest.raises(channel.ChannelError, match="ngspice"):
        channel.simulate_pulse(tmp_path / "run")


def test_command_fails_on_missing_netlist(tmp_path, monkeypatch, capsys):
    print("running the command without a channel netlist")
    monkeypatch.setattr(channel, "CHANNEL_NETLIST", tmp_path / "none.sp")
    assert channel.main([]) == 1
    assert "not found" in capsys.readouterr().err
