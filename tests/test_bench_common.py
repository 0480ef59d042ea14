"""Shared bench procedures"""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
COMMON = ROOT / "benches" / "common.tcl"

STEPPED = """Starting gmin stepping
Warning: singular matrix:  check node x
Gmin stepping completed
No. of Data Rows : 1
"""


def tcl(tmp_path, body):
    if shutil.which("tclsh") is None:
        pytest.fail("tclsh not found on PATH")
    script = tmp_path / "run.tcl"
    script.write_text(f"source {COMMON}\n{body}\n")
    return subprocess.run(["tclsh", str(script)], capture_output=True, text=True, timeout=60,
                          env={"PATH": "/usr/bin:/bin", "PDK_ROOT": "/kit"})


def check(tmp_path, text, *arguments):
    log = tmp_path / "deck.log"
    log.write_text(text)
    return tcl(tmp_path, f"bench::check_log {log} [bench::read_file {log}] {' '.join(arguments)}\nputs passed")


def test_header_loses_its_seed_and_mismatch(tmp_path):
    print("a sign-off header with a seed, an option beside it and a mismatch parameter")
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.option seed=1 \n.options abstol=1e-10 seed = 7\n.param mismatch=1\n.temp 105\n")
    run = tcl(tmp_path, f"puts [bench::header_text {header}]")
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines() == ["* ss", ".options abstol=1e-10 ", ".temp 105", ""]


def test_unknown_corner_fails(tmp_path):
    run = tcl(tmp_path, "bench::corner_values sf")
    assert run.returncode != 0
    assert "unknown corner 'sf'" in run.stderr
    run = tcl(tmp_path, "puts [dict get [bench::corner_values ss_cold] temp]")
    assert run.stdout.strip() == "0"


def test_log_needs_its_analyses(tmp_path):
    print("no analysis, one of two, two of two")
    assert check(tmp_path, "Circuit: x\n").returncode != 0
    assert check(tmp_path, "Circuit: x\n", "0").returncode == 0
    two = "No. of Data Rows : 5\nNo. of Data Rows : 9\n"
    assert check(tmp_path, two).returncode == 0
    run = check(tmp_path, two.splitlines()[0] + "\n", "2")
    assert run.returncode != 0 and "finished 1 of 2 analyses" in run.stderr
    assert check(tmp_path, two + "No. of Data Rows : 1\n", "2").returncode != 0
    assert check(tmp_path, two, "2").returncode == 0


def test_singular_matrix_only_inside_stepping(tmp_path):
    print("a singular matrix inside gmin stepping, then one after it")
    assert check(tmp_path, STEPPED, "1", "1").returncode == 0
    run = check(tmp_path, STEPPED, "1", "0")
    assert run.returncode != 0 and "singular matrix" in run.stderr
    late = STEPPED + "Warning: singular matrix:  check node y\nNo. of Data Rows : 3\n"
    run = check(tmp_path, late, "2", "1")
    assert run.returncode != 0 and "outside an operating point" in run.stderr


def test_bad_run_fails(tmp_path):
    for line in ["doAnalyses: TRAN:  Timestep too small", "Error: unknown subckt: foo", "simulation interrupted"]:
        run = check(tmp_path, f"{line}\nNo. of Data Rows : 3\n")
        assert run.returncode != 0, line
