"""Merged and split decks of the delay lines"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from cell_devices import device_lines
from spice_draws import listing, prepare

ROOT = Path(__file__).resolve().parent.parent


def tcl(script, folder):
    """Run a Tcl script with the bench helpers loaded and return its status, output and errors."""
    if shutil.which("tclsh") is None:
        pytest.fail("tclsh not found on PATH")
    text = f"source {ROOT}/benches/common.tcl\nsource {ROOT}/benches/delay_runs.tcl\n{script}\n"
    path = folder / "script.tcl"
    path.write_text(text)
    run = subprocess.run(["tclsh", str(path)], cwd=folder, capture_output=True, text=True, timeout=60)
    return run.returncode, run.stdout, run.stderr


def cells(folder, extra=""):
    """A netlist that includes the built leaf cells, with an optional extra subcircuit."""
    if not (ROOT / "build" / "cells" / "delay_stage.spice").exists():
        pytest.fail("build/cells is empty; run make cells first")
    lines = [f".include {path}" for path in sorted((ROOT / "build" / "cells").glob("*.spice"))]
    (folder / "cells.spice").write_text("* cells\n" + "\n".join(lines) + "\n" + extra)
    return folder / "cells.spice"


def merged(folder, line, top, mismatch=0):
    netlist = cells(folder)
    status, output, errors = tcl(
        f"set run [dict create netlist {netlist}]\n"
        f"puts [delay_runs::merged_line $run {folder} {line} {top} {mismatch}]", folder)
    assert status == 0, errors
    path, span = output.split(" ", 1)
    return Path(path).read_text(), [int(word) for word in span.strip(" {}\n").split()]


# The deskew line's stages have seven-fin chains, the strobe line's eight
STAGE_CELL = {"dqs_delay": "delay_stage", "dq_deskew": "deskew_stage"}


def instances(text, subcircuit):
    """Instance words of one subcircuit of a netlist."""
    body = text.split(f".subckt {subcircuit} ", 1)[1].split(".ends", 1)[0]
    return [line.split() for line in body.splitlines() if line.lower().startswith("x")]


def copies(words):
    found = re.search(r"_(?:copies|stages)(\d+)$", words[-1])
    return int(found.group(1)) if found else 1


@pytest.mark.parametrize("line,entries", [("dqs_delay", 40), ("dq_deskew", 16)])
@pytest.mark.parametrize("below_last", [None, 6])
def test_nominal_line_keeps_every_copy(tmp_path, line, entries, below_last):
    top = 0 if below_last is None else entries - below_last
    text, span = merged(tmp_path, line, top)
    words = instances(text, line)
    stages = sum(copies(item) for item in words if re.match(r"xstage|xfine\d", item[0]))
    loads = sum(copies(item) for item in words if item[-1].startswith("fine_load"))
    print(f"{line} up to entry {top}: {stages} stages, {loads} fine loads, span {span}")
    assert span == [top, top + 2, entries - 1]
    assert stages == entries + 5
    assert loads == 7
    assert sum(1 for item in words if item[0].startswith("xdraws")) == entries - top - 4

    # Check the stages up to one above the top entry and the two merged groups
    names = {item[0]: item for item in words}
    for stage in range(top + 2):
        assert names[f"xstage{stage}"][-1] == STAGE_CELL[line]
    assert f"xstage{top + 2}" not in names
    near, far = names["xstages_near"], names["xstages_far"]
    assert near[1:3] == [f"a{top + 3}", f"b{top + 3}"]
    assert near[7:9] == [f"a{top + 2}", f"b{top + 2}"]
    assert far[7:9] == [f"a{top + 3}", f"b{top + 3}"]
    assert far[1:3] == (["vss", "vdd"] if (top + 3) % 2 == (entries - 1) % 2 else ["vdd", "vss"])
    assert copies(near) + copies(far) == entries - top - 2
    assert far[3:5] == (["entry_t", "entry_c"] if (top + 3) % 2 else ["entry_c", "entry_t"])

    # Merge the fine stages and loads on the same nets and the loads after the line
    assert names["xfine0"][-1] == STAGE_CELL[line] + "_copies3" and "xfine1" not in names
    assert names["xload3"][-1] == "fine_load_copies4" and "xload4" not in names
    after = "strobe_load_copies8" if line == "dqs_delay" else "sampler_copies2"
    assert f".subckt {after} " in text


def test_merged_line_at_the_last_entries(tmp_path):
    for top in (36, 37, 38, 39):
        text, span = merged(tmp_path, "dqs_delay", top)
        words = instances(text, "dqs_delay")
        print(f"up to entry {top}: span {span}")
        assert span == []
        assert not any(item[0].startswith(("xstages_", "xdraws")) for item in words)
        assert sum(1 for item in words if re.match(r"xstage\d+$", item[0])) == 40


def test_seeded_line_keeps_every_device_below_the_merge(tmp_path):
    text, span = merged(tmp_path, "dqs_delay", 22, 1)
    words = instances(text, "dqs_delay")
    names = {item[0]: item for item in words}
    print(f"seeded up to entry 22: span {span}")
    assert span == [22, 24, 39]
    assert all(names[f"xfine{stage}"][-1] == "delay_stage" for stage in range(4))
    assert names["xfine4"][-1] == "fine_trim"
    assert all(names[f"xload{load}"][-1] == "fine_load" for load in range(7))
    assert "_copies" not in text
    assert sum(1 for item in words if item[0].startswith("xdraws")) == 14


def test_merged_line_refuses_a_missing_entry(tmp_path):
    netlist = cells(tmp_path)
    for top in (40, -1, "x"):
        status, _, errors = tcl(f"delay_runs::merged_line [dict create netlist {netlist}] {tmp_path} dqs_delay {top} 0",
                                tmp_path)
        assert status != 0
        assert f"dqs_delay has no entry {top}" in errors


def test_copies_scale_every_device(tmp_path):
    text, _ = merged(tmp_path, "dqs_delay", 6)
    body = text.split(".subckt delay_stage_copies3 ", 1)[1].split(".ends", 1)[0]
    source = (ROOT / "build" / "cells" / "delay_stage.spice").read_text()
    original = [line for line in source.splitlines() if line.startswith("N")]
    devices = [line for line in body.splitlines() if line.startswith("N")]
    capacitors = [line for line in body.splitlines() if line.startswith("C")]
    print(devices[0])
    assert len(devices) == len(original)
    assert len(capacitors) == len([line for line in source.splitlines() if line.startswith("C")])
    for device, before in zip(devices, original):
        count = int(re.search(r" m=(\d+) ", before).group(1))
        assert f" m={3 * count} " in device and f"/sqrt({3 * count})" in device
    assert all(line.endswith(")}") and "{3*(" in line for line in capacitors)


def test_parallel_refuses_an_unknown_element(tmp_path):
    netlist = cells(tmp_path, ".subckt odd_cell a b\nR1 a b 1k\n.ends\n")
    status, _, errors = tcl(
        f"source {ROOT}/benches/merged_line.tcl\n"
        f"puts [merged_line::parallel {netlist} \"x1 p q odd_cell\\nx2 p q odd_cell\" odd_cell]", tmp_path)
    print(errors)
    assert status != 0
    assert "cannot copy line 'R1 a b 1k'" in errors


@pytest.mark.parametrize("line,total,entries", [("dqs_delay", 512, 40), ("dq_deskew", 128, 16)])
def test_decks_hold_every_code_once(tmp_path, line, total, entries):
    codes = [code for code in range(total) if code // 8 <= entries or code % 8 in (0, 7)]
    status, output, errors = tcl(
        f"foreach deck [delay_runs::deck_codes {line} {{{' '.join(map(str, codes))}}} 7] {{ puts $deck }}", tmp_path)
    assert status == 0, errors
    decks = [[int(code) for code in deck.split()] for deck in output.strip().splitlines()]
    print(f"{line}: {[len(deck) for deck in decks]} codes a deck")
    assert len(decks) == 7
    assert [code for deck in decks for code in deck] == codes
    assert len(decks[0]) > 1.5 * len(decks[-1])


def seeded_codes(entries):
    return [code for code in range(entries * 8)
            if (code % 8 == 7 and code // 8 < entries - 1) or (code % 8 == 0 and code // 8 > 0) or code // 8 == entries // 2]


def seeded_decks(folder, line, codes, count):
    status, output, errors = tcl(
        f"foreach deck [delay_runs::seeded_decks {line} {{{' '.join(map(str, codes))}}} {count}] "
        f"{{ puts \"[delay_runs::seeded_cost {line} $deck] $deck\" }}", folder)
    assert status == 0, errors
    rows = [line.split() for line in output.strip().splitlines()]
    return [float(row[0]) for row in rows], [[int(code) for code in row[1:]] for row in rows]


def test_seeded_cost_of_known_decks(tmp_path):
    status, output, errors = tcl(
        "puts [delay_runs::seeded_cost dqs_delay {7}]\nputs [delay_runs::seeded_cost dqs_delay {7 312}]\n"
        "puts [delay_runs::seeded_cost dqs_delay {312 7}]\nputs [delay_runs::seeded_cost dq_deskew {127}]", tmp_path)
    assert status == 0, errors
    costs = [float(value) for value in output.split()]
    print(costs)
    assert costs[0] == pytest.approx(4.9 * 21)
    assert costs[1] == costs[2] == pytest.approx((2 + 3.9 + 39 / 8) * 57)
    assert costs[3] == pytest.approx((1 + 3.9 + 15 / 8) * 33)


@pytest.mark.parametrize("line,entries,count", [("dqs_delay", 40, 2), ("dq_deskew", 16, 1)])
def test_seeded_decks_take_the_cheapest_split(tmp_path, line, entries, count):
    codes = seeded_codes(entries)
    costs, decks = seeded_decks(tmp_path, line, codes, 0)
    print(f"{line}: {[len(deck) for deck in decks]} codes, costs {costs}")
    assert len(decks) == count
    assert [code for deck in decks for code in deck] == codes
    whole, _ = seeded_decks(tmp_path, line, codes, 1)
    for trial in (2, 3, 4):
        split, _ = seeded_decks(tmp_path, line, codes, trial)
        assert sum(costs) <= min(sum(split), whole[0])
    assert max(costs) < 1.05 * min(costs)


def test_seeded_decks_balance_four_decks(tmp_path):
    codes = seeded_codes(40)
    costs, decks = seeded_decks(tmp_path, "dqs_delay", codes, 4)
    print(f"{[len(deck) for deck in decks]} codes, costs {costs}")
    assert len(decks) == 4
    assert [code for deck in decks for code in deck] == codes
    assert len(decks[0]) > 1.5 * len(decks[-1])
    assert max(costs) < 1.1 * min(costs)


def test_seeded_decks_refuse_no_codes(tmp_path):
    status, _, errors = tcl("delay_runs::seeded_decks dqs_delay {} 0", tmp_path)
    assert status != 0 and "no seeded codes" in errors
    status, _, errors = tcl("delay_runs::seeded_decks no_line {7 15} 0", tmp_path)
    assert status != 0


def test_split_seeded_deck_keeps_every_draw(tmp_path):
    print("expanded seeded decks of the strobe line, whole and up to entry 22, seed 2")
    model = prepare(tmp_path)
    netlist = cells(tmp_path)
    split, span = merged(tmp_path, "dqs_delay", 22, 1)
    assert span == [22, 24, 39]
    codes = " ".join(f"c{bit}" for bit in range(9))
    gate = "".join(f"N{name} {nodes} l=20n nfin=2 delvtrand={{mismatch*agauss(0,0.015,1)}}\n"
                   for name, nodes in (("n1p", "gate_b drive vdd vdd pmos_rvt"), ("n1n", "gate_b drive 0 0 nmos_rvt")))
    loads = "".join(f"xload{load} strobe vdd 0 strobe_load\nxload_b{load} strobe_b vdd 0 strobe_load\n" for load in range(1, 9))
    for name, line in (("whole", ROOT / "spice" / "dqs_delay.sp"), ("split", tmp_path / "line_merged.sp")):
        (tmp_path / f"{name}.sp").write_text(
            f"* draws\n.include {model}\n.option seed=2\n.param mismatch=1 wire_delay=2 wire_sampler=2 cscale=1\n"
            f".include {netlist}\n.include {line}\nvdd vdd 0 0.7\n{gate}"
            f"xline in out out_b {codes} vdd 0 dqs_delay\nxdriver out out_b strobe strobe_b vdd 0 strobe_driver\n{loads}"
            ".control\nlisting expand\n.endc\n.end\n")
    whole = listing(tmp_path, "whole.sp")
    kept = listing(tmp_path, "split.sp")
    print(f"{len(whole)} devices whole, {len(kept)} split")
    # 14 stages of 20 devices and 14 selects of 6 are gone
    assert len(whole) - len(kept) == 14 * 20 + 14 * 6
    common = [name for name in kept if name in whole]
    assert len(common) == len(kept) - 40
    assert "n.xload_b8.n1" in common and "n.xline.xfine4.n4" in common and "n.xline.xstage23.n1" in common
    assert all(whole[name] == kept[name] for name in common)


def sweep_order(folder, codes):
    status, output, errors = tcl(f"puts [delay_runs::sweep_order {{{' '.join(map(str, codes))}}}]", folder)
    assert status == 0, errors
    return [int(code) for code in output.split()]


def test_sweep_takes_fine_6_first_at_each_entry(tmp_path):
    order = sweep_order(tmp_path, [3, 17, 0, 16, 8, 1, 2, 4, 5, 6, 7, 9, 10, 11, 12, 13, 14, 15])
    print(f"sweep order {order}")
    assert order == [16, 17, 14, 15, 13, 12, 11, 10, 9, 8, 6, 7, 5, 4, 3, 2, 1, 0]


def test_sweep_of_carry_codes_takes_fine_0_first(tmp_path):
    order = sweep_order(tmp_path, seeded_codes(4))
    print(f"sweep order {order}")
    assert order == [24, 22, 23, 21, 20, 19, 18, 17, 16, 8, 15, 7]


def test_sweep_order_refuses_a_bad_code(tmp_path):
    status, output, errors = tcl("puts [delay_runs::sweep_order {3 x 1}]", tmp_path)
    print(errors)
    assert status != 0


def test_sweep_keeps_saturated_codes_falling(tmp_path):
    status, output, errors = tcl("puts [delay_runs::sweep_order {7 8 15 16 17 22 23} 2]", tmp_path)
    assert status == 0, errors
    order = [int(code) for code in output.split()]
    print(f"sweep order {order}")
    assert order == [23, 22, 17, 16, 8, 15, 7]


def test_deskew_stage_is_the_strobe_stage_with_seven_fin_chains():
    print("deskew_stage is delay_stage with the eight chain devices at m=7, and the deskew line takes no other stage")
    strobe = device_lines(ROOT / "build" / "cells" / "delay_stage.spice")
    deskew = device_lines(ROOT / "build" / "cells" / "deskew_stage.spice")
    assert len(strobe) == len(deskew)
    changed = [(old, new) for old, new in zip(strobe, deskew) if old != new]
    assert changed[0] == (strobe[0], strobe[0].replace("delay_stage", "deskew_stage"))
    chains = changed[1:]
    assert len(chains) == 8
    for old, new in chains:
        assert " m=8 " in old and "/sqrt(8 )" in old
        assert new == old.replace(" m=8 ", " m=7 ").replace("/sqrt(8 )", "/sqrt(7 )")
    line = (ROOT / "spice" / "dq_deskew.sp").read_text()
    stages = [words[-1] for words in (text.split() for text in line.splitlines())
              if words and re.match(r"x(stage\d+|fine[0-3]|tail)$", words[0])]
    assert len(stages) == 21 and set(stages) == {"deskew_stage"}
