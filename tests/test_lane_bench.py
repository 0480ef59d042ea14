"""Lane bench deck tests"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LANE = ROOT / "benches" / "lane.tcl"
CODES = "strobe_code 111 deskew_code 32 gate_cycle 0 gate_half 1 gate_tap 2"

# Stand-in for ngspice: operating points for the levels deck, nothing for a read
STAND_IN = """#!/bin/sh
for deck; do :; done
case "$deck" in
  levels.sp) printf 'v(bias_p) = 3.000000e-01\\nv(high_pad) = 2.600000e-01\\nv(low_pad) = 0.000000e+00\\n' ;;
esac
exit 0
"""


@pytest.fixture
def lane_run(tmp_path):
    if shutil.which("tclsh") is None:
        pytest.fail("tclsh not found on PATH")
    if not (ROOT / "build" / "cells" / "sampler.spice").exists():
        pytest.fail("build/cells is empty; run make cells first")
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "ngspice").write_text(STAND_IN)
    (tools / "ngspice").chmod(0o755)
    folder = f"test_decks_{os.getpid()}"
    created = ROOT / "build" / "lane" / folder

    def run(aperture="0.2 13.5 0.4 12.0", corner="ss"):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        environment.update(PATH=f"{tools}:{os.environ['PATH']}", LANE_FOLDER=folder, LANE_CODES=CODES,
                           LANE_APERTURE=aperture, LANE_JOBS="2", WIRE_DELAY="2", WIRE_SAMPLER="2")
        environment.setdefault("PDK_ROOT", str(tmp_path / "pdk"))
        return subprocess.run(["tclsh", str(LANE), corner], cwd=ROOT, env=environment,
                              capture_output=True, text=True, timeout=120)

    yield run, created / "ss"
    shutil.rmtree(created, ignore_errors=True)


def enable_time(deck):
    """50 % time (ps) of the DQ driver's enable ramp, or None for an always-on driver."""
    joined = re.sub(r"\n\+ ?", " ", deck)
    found = re.search(r"^Bdq_enable \S+ 0 V=pwl\(time,(.*?)\)", joined, re.MULTILINE)
    if not found:
        assert not re.search(r"^[VB]dq_enable ", joined, re.MULTILINE), "an enable source the test cannot read"
        return None
    values = found.group(1).replace(",", " ").split()
    points = [(float(values[i][:-1]), float(values[i + 1])) for i in range(0, len(values), 2)]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 < 0.5 <= v1:
            return t0 + (0.5 - v0) * (t1 - t0) / (v1 - v0)
    raise AssertionError("the enable never rises")


def test_development_codes_reach_the_decks(lane_run):
    print("lane with development codes and a stand-in ngspice")
    run, folder = lane_run
    result = run()
    print(result.stderr)
    assert "invalid command name" not in result.stderr
    assert "sampler setup and hold setup_rise_ps 0.20, hold_rise_ps 13.50, setup_fall_ps 0.40, hold_fall_ps 12.00" \
        in result.stderr
    # the stand-in runs no analysis, so the bench must stop at the first read
    assert result.returncode != 0
    assert "finished no analysis" in result.stderr

    history = 8
    for index in range(4):
        deck = (folder / f"read{index}" / "lane.sp").read_text()
        assert re.search(r"^\.include \S+/spice/testbench/lane\.sp$", deck, re.MULTILINE)
        # the read's own sources sit beside its deck
        deck += (folder / f"read{index}" / "lane_sources.sp").read_text()
        bits = (folder / f"read{index}" / "bits.txt").read_text().split()
        assert len(bits) == history + 32 + 1
        assert "xslice.xstrobe_delay.a0" in deck and "xslice.xmatch.start_a" in deck
        # code 111 selects entry 13, so the strobe line keeps stages 0 to 14 and merges 15 to 39
        assert "v(xslice.xstrobe_delay.a16)" in deck and "v(xslice.xstrobe_delay.a17)" not in deck
        assert re.search(r"^\.include \S+/dqs_delay_code111\.sp$", deck, re.MULTILINE)
        assert re.search(r"^\.include \S+/dq_deskew_code32\.sp$", deck, re.MULTILINE)
        assert ".subckt strobe_load_copies7 clock vdd vss" in deck
        assert not re.search(r"PWL\(|PULSE\(", deck)
        enable = enable_time(deck)
        if index % 2:
            print(f"read {index}: idle DQ, driver on at {enable:.1f} ps")
            assert bits[:history] == ["0"] * history
            assert re.search(r"^Sdq dq_source dq_dram dq_enable_source 0 dq_switch$", deck, re.MULTILINE)
            assert not re.search(r"^Rdq ", deck, re.MULTILINE)
            # bit 0 leaves the DRAM 1150 ps - 40 ps skew, two UI after the driver turns on
            assert enable == pytest.approx(1110.0 - 250.0, abs=0.01)
        else:
            print(f"read {index}: seamless")
            assert enable is None
            assert re.search(r"^Rdq dq_source dq_dram 40$", deck, re.MULTILINE)
            assert "1" in bits[:history]


def test_two_aperture_figures_fail(lane_run):
    run, _ = lane_run
    result = run(aperture="0.2 13.5")
    assert result.returncode != 0
    assert "LANE_APERTURE takes four numbers" in result.stderr


def test_garbled_aperture_fails(lane_run):
    run, _ = lane_run
    result = run(aperture="0.2 13.5 0.4 wide")
    assert result.returncode != 0
    assert "setup_rise_ps" not in result.stdout
    assert "must be a number" in result.stderr
