"""Merged delay line tests"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from spice_draws import listing, prepare

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CELLS = ROOT / "build" / "cells"


def tcl(tmp_path, body, fail=False):
    if shutil.which("tclsh") is None:
        pytest.fail("tclsh not found on PATH")
    if not (CELLS / "delay_stage.spice").exists():
        pytest.fail("build/cells is empty; run make cells first")
    script = tmp_path / "run.tcl"
    script.write_text(f"source {BENCHES / 'common.tcl'}\nsource {BENCHES / 'delay_runs.tcl'}\n"
                      f"source {BENCHES / 'merged_line.tcl'}\n{body}\n")
    run = subprocess.run(["tclsh", str(script)], capture_output=True, text=True, timeout=60)
    if fail:
        assert run.returncode != 0, f"expected a failure, got:\n{run.stdout}"
        return run.stderr
    assert run.returncode == 0, run.stderr
    return run.stdout


def netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("".join(f'.include "{cell}"\n' for cell in sorted(CELLS.glob("*.spice"))))
    return path


def merged(tmp_path, line, code):
    text = tcl(tmp_path, f"puts [dict get [merged_line::line {netlist(tmp_path)} {line} {code}] text]")
    return text.rstrip("\n").splitlines()


def instance(lines, name):
    found = [line.split() for line in lines if line.startswith(name + " ")]
    assert len(found) == 1, f"{name} appears {len(found)} times"
    return found[0]


def test_copies_scale_every_device_and_capacitor(tmp_path):
    print("seven copies of strobe_load")
    text = tcl(tmp_path, f"puts [merged_line::copies {netlist(tmp_path)} strobe_load 7]")
    lines = text.splitlines()
    assert lines[0] == ".subckt strobe_load_copies7 clock vdd vss"
    devices = [line for line in lines if line.startswith("N")]
    assert len(devices) == 2
    for device in devices:
        assert " m=7 " in device and "/sqrt(7)}" in device
    capacitors = [line for line in lines if line.startswith("C")]
    assert len(capacitors) == 2
    assert all(re.search(r"\{7\*\(0\.15f\*cscale\*wire_sampler\s*\)\}$", line) for line in capacitors)
    assert lines[-1] == ".ends"


def test_copies_of_an_eight_fin_stage(tmp_path):
    text = tcl(tmp_path, f"puts [merged_line::copies {netlist(tmp_path)} delay_stage 3 spare]")
    devices = [line for line in text.splitlines() if line.startswith("N")]
    assert len(devices) == 20
    assert sum(" m=24 " in line and "/sqrt(24)}" in line for line in devices) == 8
    assert sum(" m=48 " in line and "/sqrt(48)}" in line for line in devices) == 8
    assert sum(" m=12 " in line and "/sqrt(12)}" in line for line in devices) == 4


def test_copies_refuse_a_cell_they_cannot_scale(tmp_path):
    cell = tmp_path / "odd.spice"
    cell.write_text(".subckt odd a vss\nR1 a vss 1k\n.ends\n")
    error = tcl(tmp_path, f"merged_line::copies {cell} odd 2", fail=True)
    assert "cannot copy line 'R1 a vss 1k'" in error


def test_missing_cell_fails(tmp_path):
    error = tcl(tmp_path, f"merged_line::copies {netlist(tmp_path)} no_such_cell 2", fail=True)
    assert "no subcircuit no_such_cell" in error


def test_strobe_line_merges_above_the_stage_next_to_the_entry(tmp_path):
    print("dqs_delay at code 112: entry 14, stage 15 whole, 16 to 39 merged")
    original = (ROOT / "spice" / "dqs_delay.sp").read_text().rstrip("\n").splitlines()
    lines = merged(tmp_path, "dqs_delay", 112)
    stages = [int(n) for n in re.findall(r"^xstage(\d+) ", "\n".join(lines), re.MULTILINE)]
    assert stages == list(range(15, -1, -1))
    assert instance(lines, "xstage15") == instance(original, "xstage15")
    draws = [line for line in lines if line.startswith("xdraws")]
    assert len(draws) == 24 - 2
    near = instance(lines, "xstages_near")
    far = instance(lines, "xstages_far")
    # stage 16 is even, its chain input comes from the far instance, which stands for 17 to 39
    assert near == ["xstages_near"] + instance(original, "xstage16")[1:-1] + ["dqs_delay_stages12"]
    assert far[1:3] == ["vss", "vdd"] and far[7:9] == ["a17", "b17"]
    assert far[3:7] == instance(original, "xstage17")[3:7]
    assert far[-1] == "dqs_delay_stages12"
    # the draw-only instances come first, so the two merged ones take the last two stages' places
    order = [line.split()[0] for line in lines if line.startswith("x")]
    assert order.index("xdraws37") + 1 == order.index("xstages_near") == order.index("xstages_far") - 1
    assert order.index("xstages_far") + 1 == order.index("xstage15")
    # the selects of stages 18 to 39 drive nothing now, and each leaves a draw-only instance in its place
    selects = [int(n) for n in re.findall(r"^xselect(\d+) ", "\n".join(lines), re.MULTILINE)]
    assert selects == list(range(18))
    select_draws = [line for line in lines if line.startswith("xselect_draws")]
    assert select_draws == [f"xselect_draws{k} vss dqs_delay_select_draws" for k in range(18, 40)]
    assert order.index("xselect17") + 1 == order.index("xselect_draws18")
    assert not re.search(r"\bselect(1[89]|[23]\d)(_b)?\b", "\n".join(lines).replace("xselect_draws", ""))
    # every other line is as in the file
    kept = [line for line in original if not re.match(r"xstage(1[6-9]|[23]\d) |xselect(1[89]|[23]\d) ", line)]
    start = lines.index(".subckt dqs_delay in out out_b code0 code1 code2 code3 code4 code5 code6 code7 code8 vdd vss")
    body = [line for line in lines[start:]
            if not line.startswith(("xdraws", "xstages_", "xselect_draws", "* stages", "* Each draw"))]
    assert body == kept[kept.index(lines[start]):]


def test_deskew_far_instance_takes_the_other_parity(tmp_path):
    print("dq_deskew at code 42: entry 5, 7 to 15 merged, five odd and four even stages")
    lines = merged(tmp_path, "dq_deskew", 42)
    near = instance(lines, "xstages_near")
    far = instance(lines, "xstages_far")
    assert near[-1] == "dq_deskew_stages5" and near[7:9] == ["a7", "b7"] and near[1:3] == ["a8", "b8"]
    assert far[-1] == "dq_deskew_stages4" and far[1:3] == ["vdd", "vss"] and far[7:9] == ["a8", "b8"]
    assert ".subckt dq_deskew_stages5 a_in b_in entry_a entry_b select select_b a b vdd vss" in lines
    assert ".subckt dq_deskew_stages4 a_in b_in entry_a entry_b select select_b a b vdd vss" in lines
    assert len([line for line in lines if line.startswith("xdraws")]) == 7
    assert [line.split()[0] for line in lines if line.startswith("xselect_draws")] == \
        [f"xselect_draws{k}" for k in range(9, 16)]


def test_high_codes_keep_the_whole_line(tmp_path):
    original = (ROOT / "spice" / "dq_deskew.sp").read_text().rstrip("\n").splitlines()
    for code in (104, 127):
        assert merged(tmp_path, "dq_deskew", code) == original


def test_idle_levels_drop_only_the_merged_nodes(tmp_path):
    text = tcl(tmp_path, "puts [merged_line::idle [delay_runs::idle x.y dq_deskew 0.7] x.y {5 7 15}]")
    nodes = re.findall(r"v\(x\.y\.([ab]\d+)\)", text)
    assert "a7" in nodes and "b8" in nodes and "a6" in nodes
    assert not any(node[1:] in {str(k) for k in range(9, 16)} for node in nodes)
    assert len(nodes) == 2 * 9
    whole = tcl(tmp_path, "puts [merged_line::idle [delay_runs::idle x.y dq_deskew 0.7] x.y {}]")
    assert whole == tcl(tmp_path, "puts [delay_runs::idle x.y dq_deskew 0.7]")


def test_merging_leaves_every_other_draw_unchanged(tmp_path):
    print("expanded netlists of the whole and the merged strobe line, mismatch on, seed 3")
    model = prepare(tmp_path)
    cells = netlist(tmp_path)
    tcl(tmp_path, f"merged_line::write {cells} dqs_delay 112 {tmp_path}")
    codes = " ".join(f"c{bit}" for bit in range(9))
    for name, line in (("whole", ROOT / "spice" / "dqs_delay.sp"), ("merged", tmp_path / "dqs_delay_code112.sp")):
        sources = "".join(f"vc{bit} c{bit} 0 {0.7 * ((112 >> bit) & 1)}\n" for bit in range(9))
        (tmp_path / f"{name}.sp").write_text(
            f"* draws\n.include {model}\n.option seed=3\n.param mismatch=1 wire_delay=2 wire_sampler=2 cscale=1\n"
            f".include {cells}\n.include {line}\nvdd vdd 0 0.7\n{sources}"
            f"xline in out out_b {codes} vdd 0 dqs_delay\nxafter out vdd 0 strobe_load\n"
            ".control\nlisting expand\n.endc\n.end\n")
    whole = listing(tmp_path, "whole.sp")
    merged_draws = listing(tmp_path, "merged.sp")
    print(f"{len(whole)} devices whole, {len(merged_draws)} merged")
    # 22 stages of 20 devices and 22 selects of 6 are gone
    assert len(whole) - len(merged_draws) == 22 * 20 + 22 * 6
    common = [name for name in whole if name in merged_draws]
    assert len(common) == len(merged_draws) - 40
    assert "n.xafter.n1" in common and "n.xline.xstage0.n20" in common
    assert all(whole[name] == merged_draws[name] for name in common)
    # the merged copies draw with the spread of parallel devices
    assert abs(merged_draws["n.xline.xstages_near.n1"]) < 0.015 * 4 / (96 ** 0.5)
