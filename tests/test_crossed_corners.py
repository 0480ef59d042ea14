"""Crossed-corner study: planned commands, cost estimate and collected results"""

import csv
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
COMMON = ROOT / "benches" / "common.tcl"
TOOL = ROOT / "benches" / "crossed_corners.tcl"

LOCKED = ["tt", "ss", "ff"]
CROSSINGS = ["ss_cold", "ff_hot_low", "ss_passive_low", "ff_passive_high", "vddq_high", "vddq_low"]
NEAREST = {"ss_cold": "ss", "ff_hot_low": "ff", "ss_passive_low": "ss", "ff_passive_high": "ff",
           "vddq_high": "tt", "vddq_low": "tt"}
ENV = {"PATH": "/usr/bin:/bin", "PDK_ROOT": "/kit", "WIRE_DELAY": "2", "WIRE_SAMPLER": "2"}


def tclsh():
    if shutil.which("tclsh") is None:
        pytest.fail("tclsh not found on PATH")
    return "tclsh"


def tcl(tmp_path, body):
    script = tmp_path / "run.tcl"
    script.write_text(f"source {TOOL}\n{body}\n")
    return subprocess.run([tclsh(), str(script)], capture_output=True, text=True, timeout=60, env=ENV)


def tool(*arguments):
    return subprocess.run([tclsh(), str(TOOL), *arguments], capture_output=True, text=True, timeout=60,
                          env=ENV, cwd=ROOT)


def planned(tmp_path, *arguments):
    """Runs of --plan as {(bench, corner): (cpu, command)} and the start-up line."""
    empty = tmp_path / "empty.csv"
    empty.write_text("")
    run = tool("--plan", f"--results={empty}", f"--runs={tmp_path / 'runs'}", *arguments)
    assert run.returncode == 0, run.stderr
    runs = {}
    for line in run.stdout.splitlines():
        assert line.startswith("run = "), line
        bench, corner, cpu, command = line[len("run = "):].split(" ", 3)
        assert (bench, corner) not in runs
        runs[(bench, corner)] = (float(cpu), command)
    return runs, run.stderr


def test_plan_commands(tmp_path):
    print("every bench's command at each corner it runs at")
    runs, startup = planned(tmp_path)
    print(f"{len(runs)} runs planned")
    for corner in ["ss", "ff", "ss_cold", "ff_hot_low"]:
        for line in ["dqs_delay", "dq_deskew"]:
            assert runs[(line, corner)][1] == f"tclsh benches/delay_line.tcl {line} {corner}"
    for corner in ["tt", "ss", "ff", "ss_passive_low", "ff_passive_high", "vddq_high", "vddq_low"]:
        for line in ["dqs_delay", "dq_deskew"]:
            assert runs[(f"{line}_short", corner)][1] == f"tclsh benches/delay_line.tcl {line} {corner} --short"
    for line in ["dqs_delay", "dq_deskew"]:
        seeded = {corner for bench, corner in runs if bench == line}
        assert seeded == {"ss", "ff", "ss_cold", "ff_hot_low"}
        assert (f"{line}_short", "ss_cold") not in runs and (f"{line}_short", "ff_hot_low") not in runs
    for corner in LOCKED + CROSSINGS:
        assert runs[("data_path", corner)][1] == f"tclsh benches/data_path.tcl {corner} --seeds=0,1,2,3,4"
        assert runs[("deserializer", corner)][1] == \
            f"tclsh benches/deserializer.tcl {corner} --seeds=1,2,3,4,5,6,7,8"
        assert runs[("receiver", corner)][1] == f"tclsh benches/receiver.tcl {corner}"
    assert ("strobe_path", "ff_passive_high") not in runs
    assert "strobe_path is not run at ff_passive_high" in startup
    assert runs[("strobe_path", "ss")][1] == "tclsh benches/strobe_path.tcl ss --seeds=1"


def test_every_crossing_has_its_locked_run(tmp_path):
    print("each crossing's bench also runs at the crossing's nearest locked corner")
    runs, _ = planned(tmp_path)
    crossed = [(bench, corner) for bench, corner in runs if corner in NEAREST]
    assert len(crossed) > 30
    for bench, corner in crossed:
        assert (bench, NEAREST[corner]) in runs, (bench, corner)


def test_plan_narrows_and_orders(tmp_path):
    print("a narrowed plan keeps only the runs asked for, in either order")
    runs, _ = planned(tmp_path, "--benches=dqs_delay,data_path", "--corners=ss,vddq_low")
    assert set(runs) == {("dqs_delay", "ss"), ("data_path", "ss"), ("data_path", "vddq_low")}
    by_corner, _ = planned(tmp_path, "--benches=dqs_delay,data_path", "--corners=ss,vddq_low", "--order=corner")
    assert set(by_corner) == set(runs)


def test_plan_estimate_line(tmp_path):
    print("the start-up line gives the sum of the runs' prices")
    runs, startup = planned(tmp_path, "--benches=data_path,dqs_delay", "--corners=ss,ss_cold")
    total = sum(cpu for cpu, _ in runs.values())
    assert f"4 runs, estimated {total:.0f} CPU s" in startup
    assert "0 runs priced from earlier results, 4 from the bench table" in startup


def test_estimate_takes_earlier_cpu_of_the_same_command(tmp_path):
    print("an earlier cpu_s of the same command counts; another command's does not")
    body = """
set rows [dict create]
dict set rows {data_path ss_cold} [list [list cpu_s 123.5 ok "tclsh benches/data_path.tcl ss_cold --seeds=0,1,2,3,4 in build/x, commit abc"]]
dict set rows {dqs_delay ss_cold} [list [list cpu_s 600 ok "tclsh benches/delay_line.tcl dqs_delay ss_cold --short in build/x"]]
dict set rows {data_path ss} [list [list cpu_s 77 failed "tclsh benches/data_path.tcl ss --seeds=0,1,2,3,4 in build/x"]]
set queue {{data_path ss_cold} {dqs_delay ss_cold} {data_path ss} {dqs_delay ss}}
puts [crossed::estimate $queue $rows]
puts [dict get $crossed::benches dqs_delay cpu ss]
puts [dict get $crossed::benches data_path cpu ss]
"""
    run = tcl(tmp_path, body)
    assert run.returncode == 0, run.stderr
    result, delay_ss, path_ss = run.stdout.splitlines()
    total, earlier, table, prices = result.split(" ", 3)
    prices = [float(word) for word in prices.strip("{}").split()]
    assert prices == [123.5, float(delay_ss), float(path_ss), float(delay_ss)]
    assert (int(earlier), int(table)) == (1, 3)
    assert float(total) == pytest.approx(sum(prices))


def run_folder(runs, bench, corner, status=None, stdout=None, stderr="", source="commit abc1234"):
    folder = runs / bench / corner
    folder.mkdir(parents=True)
    if status is not None:
        (folder / "status.txt").write_text(status)
    if stdout is not None:
        (folder / "stdout.txt").write_text(stdout)
    (folder / "stderr.txt").write_text(stderr)
    if source is not None:
        (folder / "source.txt").write_text(source + "\n")


def collected(tmp_path, results_text=""):
    results = tmp_path / "results.csv"
    results.write_text(results_text)
    run = tool("--collect", f"--results={results}", f"--runs={tmp_path / 'runs'}",
               "--benches=data_path,dqs_delay", "--corners=ss,ss_cold")
    rows = [row for row in csv.reader(line for line in results.read_text().splitlines()
                                      if not line.startswith("#"))]
    assert rows and rows[0] == ["bench", "corner", "figure", "value", "nearest_corner", "nearest_value",
                                "status", "detail"]
    return run, rows[1:]


def test_collect_pairs_crossing_with_locked(tmp_path):
    print("figures of a crossing sit beside the same bench's figures at ss")
    runs = tmp_path / "runs"
    run_folder(runs, "data_path", "ss", "0\n", "rise_fall_difference_worst_ps = 1.5\nseeds = 4\ncpu_s = 90\n")
    run_folder(runs, "data_path", "ss_cold", "0\n",
               "rise_fall_difference_worst_ps = 7.8\nnote text\nseeds = 4\ncpu_s = 95\n")
    run, rows = collected(tmp_path)
    assert run.returncode == 0, run.stderr
    found = {(row[0], row[1], row[2]): row for row in rows}
    cold = found[("data_path", "ss_cold", "rise_fall_difference_worst_ps")]
    assert cold[3:7] == ["7.8", "ss", "1.5", "ok"]
    assert cold[7] == (f"tclsh benches/data_path.tcl ss_cold --seeds=0,1,2,3,4 in "
                       f"{runs / 'data_path' / 'ss_cold'}, commit abc1234")
    locked = found[("data_path", "ss", "rise_fall_difference_worst_ps")]
    assert locked[3:7] == ["1.5", "", "", "ok"]
    assert found[("data_path", "ss_cold", "cpu_s")][5] == "90"
    assert "dqs_delay at ss has no finished run" in run.stderr


def test_collect_keeps_failures(tmp_path):
    print("a failed bench, a garbled figure, a garbled status and a missing stdout are failed rows")
    runs = tmp_path / "runs"
    run_folder(runs, "data_path", "ss", "1\n", "", "data_path: seed 2\nerror: ngspice failed on data_path.sp\n")
    run_folder(runs, "data_path", "ss_cold", "0\n", "rise_fall_difference_worst_ps = nan ps\n")
    run_folder(runs, "dqs_delay", "ss", "killed\n", "step_ps = 2.9\n")
    run_folder(runs, "dqs_delay", "ss_cold", "0\n", None, source=None)
    run, rows = collected(tmp_path)
    assert run.returncode == 0, run.stderr
    found = {(row[0], row[1]): row for row in rows}
    assert len(rows) == 4
    assert all(row[6] == "failed" and row[2] == "" for row in rows)
    assert "exit status 1: error: ngspice failed on data_path.sp" in found[("data_path", "ss")][7]
    assert "is not a number" in found[("data_path", "ss_cold")][7]
    assert "not an exit status" in found[("dqs_delay", "ss")][7]
    assert "no figure on stdout" in found[("dqs_delay", "ss_cold")][7]
    assert "source unknown" in found[("dqs_delay", "ss_cold")][7]
    for (bench, corner), row in found.items():
        assert row[7].startswith("tclsh benches/") and f"in {runs / bench / corner}" in row[7]


def test_collect_drops_rows_of_a_changed_command(tmp_path):
    print("earlier --short rows under dqs_delay go, earlier rows of an unchanged command stay")
    header = "bench,corner,figure,value,nearest_corner,nearest_value,status,detail\n"
    earlier = header + (
        "dqs_delay,ss_cold,step_ps,2.9,ss,2.8,ok,tclsh benches/delay_line.tcl dqs_delay ss_cold --short in build/x\n"
        "data_path,ss,spread_ps,4.4,,,ok,\"tclsh benches/data_path.tcl ss --seeds=0,1,2,3,4 in build/x, commit 1\"\n"
        "receiver,tt,delay_ps,21.6,,,ok,tclsh benches/receiver.tcl tt in build/x\n"
        "gone,tt,delay_ps,1,,,ok,tclsh benches/gone.tcl tt in build/x\n")
    run, rows = collected(tmp_path, earlier)
    assert run.returncode == 0, run.stderr
    kept = {(row[0], row[1], row[2]) for row in rows}
    assert kept == {("data_path", "ss", "spread_ps"), ("receiver", "tt", "delay_ps")}


def test_bad_options_fail(tmp_path):
    print("an unknown bench or corner, or too few slots for the seeded lines, fails")
    for arguments in (["--benches=lane"], ["--corners=sf"], ["--slots=2", "--benches=dqs_delay"],
                      ["--slots=0"], ["--seeds=1"]):
        run = tool("--plan", f"--runs={tmp_path}", *arguments)
        assert run.returncode != 0, arguments
        assert "error:" in run.stderr
    run = tool("--plan", f"--results={tmp_path / 'none.csv'}", "--slots=2", "--benches=dqs_delay_short,data_path")
    assert run.returncode == 0, run.stderr


def test_run_folder_named_from_the_tree(tmp_path):
    print("a run under the tree is named by its path in the tree")
    run = tcl(tmp_path, "puts [dict get [crossed::run_files dq_deskew_short vddq_high] command]")
    assert run.returncode == 0, run.stderr
    assert run.stdout.strip() == ("tclsh benches/delay_line.tcl dq_deskew vddq_high --short in "
                                  "build/crossed_corners/dq_deskew_short/vddq_high")


def test_collect_fails_a_run_without_its_seeds(tmp_path):
    print("a data-path run that printed no seed count, or the wrong one, fails")
    runs = tmp_path / "runs"
    run_folder(runs, "data_path", "ss", "0\n", "rise_fall_difference_worst_ps = 1.5\ncpu_s = 90\n")
    run_folder(runs, "data_path", "ss_cold", "0\n", "rise_fall_difference_worst_ps = 7.8\nseeds = 1\n")
    run_folder(runs, "dqs_delay", "ss", "0\n", "step_ps = 2.9\n")
    run, rows = collected(tmp_path)
    assert run.returncode == 0, run.stderr
    found = {(row[0], row[1]): row for row in rows}
    assert found[("data_path", "ss")][6] == "failed" and "no figure seeds, expected 4" in found[("data_path", "ss")][7]
    assert found[("data_path", "ss_cold")][6] == "failed" and "seeds = 1, expected 4" in found[("data_path", "ss_cold")][7]
    assert found[("dqs_delay", "ss")][6] == "ok"
