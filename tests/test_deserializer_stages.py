"""Tests of the deserializer bench's logic cells and sampling check"""

import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
HELPER = os.path.join(ROOT, "benches", "deserializer_stages.tcl")

CDL = """\
* made-up cells
.SUBCKT INVx9_TEST A VDD VSS Y
MM0 Y A VSS VSS nmos_rvt w=81.0n l=20n nfin=3
MM1 Y A VDD VDD pmos_rvt w=54.0n
+ l=20n nfin=2
.ENDS

.SUBCKT NAND9_TEST A B VDD VSS Y
MM0 Y A mid VSS nmos_rvt w=54.0n l=20n nfin=2
MM1 mid B VSS VSS nmos_rvt w=54.0n l=20n nfin=2
MM2 Y A VDD VDD pmos_rvt w=27.0n l=20n nfin=1
MM3 Y B VDD VDD pmos_rvt w=27.0n l=20n nfin=1
.ENDS
"""


def convert(path, name, folder):
    # run the helper's conversion in tclsh and return its status and text
    script = os.path.join(str(folder), "convert.tcl")
    with open(script, "w") as handle:
        handle.write(f"source {{{HELPER}}}\nputs [deserializer_stages::cell {{{path}}} {name}]\n")
    result = subprocess.run(["tclsh", script], capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout + result.stderr


def write(tmp_path, text):
    path = tmp_path / "cells.cdl"
    path.write_text(text)
    return str(path)


def devices(text):
    return re.findall(r"^N(\S+) (\S+) (\S+) (\S+) (\S+) (\S+) l=(\S+) nfin=(\d+)$", text, re.MULTILINE)


def test_inverter_keeps_its_devices(tmp_path):
    status, text = convert(write(tmp_path, CDL), "INVx9_TEST", tmp_path)
    assert status == 0, text
    assert text.startswith(".subckt INVx9_TEST A VDD VSS Y\n")
    assert devices(text) == [
        ("M0", "Y", "A", "VSS", "VSS", "nmos_rvt", "20n", "3"),
        ("M1", "Y", "A", "VDD", "VDD", "pmos_rvt", "20n", "2"),
    ]
    assert "w=" not in text and "NAND9" not in text
    assert text.rstrip().endswith(".ends INVx9_TEST")


def test_every_signal_net_gets_a_wire(tmp_path):
    status, text = convert(write(tmp_path, CDL), "NAND9_TEST", tmp_path)
    assert status == 0, text
    wires = re.findall(r"^Cwire\d+ (\S+) VSS \{0\.15f\*cscale\}$", text, re.MULTILINE)
    assert sorted(wires) == ["A", "B", "Y", "mid"]
    assert len(devices(text)) == 4


def test_kit_buffers_have_two_fin_inputs(tmp_path):
    library = os.path.join(os.environ.get("PDK_ROOT", "/nokit"), "asap7", "netlist", "asap7sc7p5t_28_R.cdl")
    assert os.path.isfile(library), library
    for name in ("BUFx2_ASAP7_75t_R", "BUFx4_ASAP7_75t_R"):
        status, text = convert(library, name, tmp_path)
        assert status == 0, text
        inputs = [device for device in devices(text) if device[2] == "A"]
        assert sorted(device[7] for device in inputs) == ["2", "2"]


@pytest.mark.parametrize("text, message", [
    (CDL, "is not in"),
    (CDL.replace("MM0 Y A VSS VSS nmos_rvt w=81.0n l=20n nfin=3", "RR0 Y A 100"), "cannot read"),
    (CDL.replace("l=20n nfin=3", "l=20n"), "no l or nfin"),
    (CDL.replace("nfin=3", "nfin=0"), "no l or nfin"),
    (CDL.split("\n.ENDS")[0], "no .ENDS"),
    (".SUBCKT INVx9_TEST A VDD VSS Y\n.ENDS\n", "no devices"),
    (".SUBCKT INVx9_TEST A Y\nMM0 Y A VSS VSS nmos_rvt l=20n nfin=3\n.ENDS\n", "no VDD and VSS"),
])
def test_bad_netlist_fails(tmp_path, text, message):
    name = "MISSING_CELL" if message == "is not in" else "INVx9_TEST"
    status, output = convert(write(tmp_path, text), name, tmp_path)
    assert status != 0
    assert message in output


def test_missing_file_fails(tmp_path):
    status, output = convert(str(tmp_path / "nokit.cdl"), "INVx9_TEST", tmp_path)
    assert status != 0


def offset(tmp_path, *times):
    # run the helper's sampling offset in tclsh and return its status and text
    script = tmp_path / "offset.tcl"
    script.write_text(f"source {{{HELPER}}}\nputs [deserializer_stages::sampling_offset {' '.join(times)}]\n")
    result = subprocess.run(["tclsh", str(script)], capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout + result.stderr


@pytest.mark.parametrize("strobe, expected", [
    ("2.025e-9", 5e-12),
    ("2.010e-9", -10e-12),
    ("2.051e-9", 31e-12),
])
def test_sampling_offset_known_answer(tmp_path, strobe, expected):
    # the data reaches the pins 20 ps after its source, so the eye's middle is at 2.020 ns
    status, text = offset(tmp_path, "2.0e-9", "1.9375e-9", "1.9575e-9", strobe)
    assert status == 0, text
    assert float(text) == pytest.approx(expected, abs=1e-15)


def test_sampling_offset_follows_the_data_path(tmp_path):
    # a slower data path moves the eye later, so the same strobe samples earlier in it
    fast = float(offset(tmp_path, "2.0e-9", "1.9375e-9", "1.9475e-9", "2.03e-9")[1])
    slow = float(offset(tmp_path, "2.0e-9", "1.9375e-9", "1.9675e-9", "2.03e-9")[1])
    assert fast == pytest.approx(20e-12, abs=1e-15)
    assert slow == pytest.approx(0.0, abs=1e-15)


@pytest.mark.parametrize("times, message", [
    (("2.0e-9", "1.9375e-9", "{}", "2.02e-9"), "is not a time"),
    (("2.0e-9", "1.9375e-9", "1.9575e-9", "garbled"), "is not a time"),
    (("2.0e-9", "1.9375e-9", "1.9e-9", "2.02e-9"), "before its source"),
    (("2.0e-9", "1.9375e-9", "1.9575e-9", "1.99e-9"), "before its source"),
])
def test_sampling_offset_bad_input_fails(tmp_path, times, message):
    status, text = offset(tmp_path, *times)
    assert status != 0
    assert message in text


# Bench arguments

@pytest.mark.parametrize("arguments, message", [
    (["--seeds", "1,x"], "--seeds takes whole numbers"),
    (["--seeds", "0"], "--seeds takes whole numbers"),
    (["--jobs", "0"], "--jobs takes a positive"),
])
def test_bad_bench_arguments_fail(tmp_path, arguments, message):
    print(f"deserializer bench with {' '.join(arguments)} must stop before any run")
    environment = dict(os.environ, WIRE_DELAY="2", WIRE_SAMPLER="2", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    environment.pop("SIGNOFF_HEADER", None)
    run = subprocess.run(["tclsh", os.path.join(ROOT, "benches", "deserializer.tcl"), "tt", *arguments],
                         cwd=tmp_path, env=environment, capture_output=True, text=True, timeout=60)
    assert run.returncode == 1
    assert message in run.stderr
