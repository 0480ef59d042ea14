"""Tests of the report reading in the logic's flow script"""

import os
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "flow", "run_flow.tcl")
BENCH = os.path.join(ROOT, "benches", "flow.tcl")


def tcl(body, tmp_path, env=None):
    # run from a file, because tclsh on standard input exits 0 after an error
    path = tmp_path / "script.tcl"
    path.write_text("source %s\n%s\n" % (SCRIPT, body))
    return subprocess.run([shutil.which("tclsh"), str(path)], capture_output=True, text=True, env=env, timeout=60)


ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 212.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = FIRST.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = LAST.
[INFO DRT-0198] Complete detail routing.
Total wire length = 41870 um.
"""


def route_violations(tmp_path, log):
    (tmp_path / "route.log").write_text(log)
    return tcl("puts [flow::route_violations [bench::read_file %s]]" % (tmp_path / "route.log"), tmp_path)


@pytest.mark.parametrize("first, last", [(37, 0), (0, 37), (5, 12)])
def test_route_violations_are_the_last_count(tmp_path, first, last):
    # the count after the last iteration, not the least or the largest
    result = route_violations(tmp_path, ROUTE_LOG.replace("FIRST", str(first)).replace("LAST", str(last)))
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == str(last)


@pytest.mark.parametrize("log, message", [
    ("", "no violation count"),
    (ROUTE_LOG.replace("LAST", "-3").replace("FIRST", "2"), "unparsed violation line"),
    (ROUTE_LOG.replace("LAST", "many").replace("FIRST", "2"), "unparsed violation line"),
    (ROUTE_LOG.replace("LAST", "0").replace("FIRST", "2").replace("[INFO DRT-0198] Complete detail routing.\n", ""),
     "did not complete"),
    (ROUTE_LOG.replace("LAST", "0").replace("FIRST", "2") + "[ERROR DRT-0305] Net clk of signal type CLOCK.\n",
     "reported an error"),
])
def test_route_violations_reject_a_bad_log(tmp_path, log, message):
    result = route_violations(tmp_path, log)
    assert result.returncode != 0
    assert message in result.stderr


ANTENNAS = "[INFO ANT-0002] Found NETS net violations.\n[INFO ANT-0001] Found 4 pin violations.\n"


@pytest.mark.parametrize("first, last", [(2, 0), (0, 2)])
def test_antenna_violations_are_the_last_check(tmp_path, first, last):
    (tmp_path / "route.log").write_text(ANTENNAS.replace("NETS", str(first)) + ROUTE_LOG + ANTENNAS.replace("NETS", str(last)))
    result = tcl("puts [flow::antenna_violations [bench::read_file %s]]" % (tmp_path / "route.log"), tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == str(last)
    (tmp_path / "route.log").write_text(ROUTE_LOG + "[INFO ANT-0001] Found 4 pin violations.\n")
    result = tcl("puts [flow::antenna_violations [bench::read_file %s]]" % (tmp_path / "route.log"), tmp_path)
    assert result.returncode != 0 and "no antenna check" in result.stderr


def work_folder(tmp_path, route_log):
    logs = tmp_path / "work" / "logs" / "asap7" / "venra_logic" / "base"
    logs.mkdir(parents=True)
    if route_log is not None:
        (logs / "5_2_route.log").write_text(route_log)
    return tmp_path / "work"


def test_routing_adds_both_counts(tmp_path):
    work = work_folder(tmp_path, ROUTE_LOG.replace("FIRST", "9").replace("LAST", "2") + ANTENNAS.replace("NETS", "1"))
    result = tcl("puts [flow::routing %s]" % work, tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "3"


@pytest.mark.parametrize("log, message", [
    (None, "the flow left no"),
    (ROUTE_LOG.replace("FIRST", "0").replace("LAST", "0"), "no antenna check"),
    (ANTENNAS.replace("NETS", "0"), "no violation count"),
])
def test_routing_fails_on_a_missing_count(tmp_path, log, message):
    work = work_folder(tmp_path, log)
    result = tcl("puts [flow::routing %s]" % work, tmp_path)
    assert result.returncode != 0
    assert message in result.stderr


TIMING = """[WARNING STA-1111] cell a timing group combinational not found in cell b.
timing_path all SETUP_ALL 12 read_fifo/_1_/QN trainer/_2_/D
timing_path clk 812.4 12 read_fifo/_1_/QN trainer/_2_/D
timing_path word_clock_rise 461.0 9 _3_/QN _4_/D
timing_path word_clock_fall 355.0 9 _5_/QN _4_/D
timing_path word_clock_latch 150.0 7 _5_/QN _6_/D
timing_path word_clock_gates 382.8 0 read_fifo.write_enable$_DLATCH_N_/Q _15118_/A
timing_path word_inputs SETUP_WORD 1 word[34] read_fifo.slot_word[482]$_DFF_P_/D
timing_hold all HOLD_ALL 0 _9_/QN _10_/D
timing_hold word_clock_gates 42.1 0 _6_/Q _7_/C
timing_hold word_inputs HOLD_WORD 0 word[0] _8_/D
"""


def slacks(tmp_path, report):
    result = tcl("puts [lrange [flow::slacks {%s}] 0 1]" % report, tmp_path)
    return result


@pytest.mark.parametrize("setup_all, setup_word, worst", [
    ("355.0", "61.8", 61.8), ("61.8", "355.0", 61.8), ("-4.5", "61.8", -4.5), ("61.8", "-4.5", -4.5),
])
def test_slacks_take_the_worst_setup(tmp_path, setup_all, setup_word, worst):
    report = TIMING.replace("SETUP_ALL", setup_all).replace("SETUP_WORD", setup_word)
    report = report.replace("HOLD_ALL", "20.5").replace("HOLD_WORD", "897.6")
    result = slacks(tmp_path, report)
    assert result.returncode == 0, result.stderr
    setup, hold = map(float, result.stdout.split())
    assert setup == worst
    assert hold == 20.5


@pytest.mark.parametrize("hold_all, hold_word, worst", [
    ("20.5", "897.6", 20.5), ("897.6", "20.5", 20.5), ("-7.25", "3.0", -7.25), ("3.0", "-7.25", -7.25),
])
def test_slacks_take_the_worst_hold(tmp_path, hold_all, hold_word, worst):
    report = TIMING.replace("SETUP_ALL", "355.0").replace("SETUP_WORD", "61.8")
    report = report.replace("HOLD_ALL", hold_all).replace("HOLD_WORD", hold_word)
    result = slacks(tmp_path, report)
    assert result.returncode == 0, result.stderr
    setup, hold = map(float, result.stdout.split())
    assert setup == 61.8
    assert hold == worst


@pytest.mark.parametrize("report, message", [
    ("", "no setup slack of all"),
    (TIMING.replace("SETUP_ALL", "n/a"), "unparsed timing line"),
    (TIMING.replace("timing_hold all HOLD_ALL 0 _9_/QN _10_/D\n", ""), "no hold slack of all"),
    (TIMING.replace("timing_path word_inputs SETUP_WORD 1 word[34] read_fifo.slot_word[482]$_DFF_P_/D",
                    "timing_path word_inputs none"),
     "no constrained setup path in word_inputs"),
    (TIMING + "Error: timing_slow.tcl, 7 cannot open 'x.spef'.\n", "sta reported an error"),
])
def test_slacks_reject_a_bad_report(tmp_path, report, message):
    report = report.replace("SETUP_ALL", "1.0").replace("SETUP_WORD", "2.0")
    report = report.replace("HOLD_ALL", "3.0").replace("HOLD_WORD", "4.0")
    result = slacks(tmp_path, report)
    assert result.returncode != 0
    assert message in result.stderr


def test_bench_prints_no_figure_when_the_flow_fails(tmp_path):
    # an empty flow folder makes the flow's make fail
    env = dict(os.environ, FLOW_HOME=str(tmp_path / "orfs"), SIGNOFF_DIR=str(tmp_path / "run"))
    (tmp_path / "orfs").mkdir()
    result = subprocess.run([shutil.which("tclsh"), BENCH], capture_output=True, text=True, env=env, timeout=120)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "the flow failed" in result.stderr


def derate(tmp_path, report):
    return tcl("puts [flow::derate_pct {%s}]" % report, tmp_path)


@pytest.mark.parametrize("report, pct", [
    ("timing_derate late 105.0 100.0\ntiming_derate early 190.0 200.0\n", 5.0),
    ("timing_derate early 190.0 200.0\ntiming_derate late 105.0 100.0\n", 5.0),
    # the smaller of two unequal derates, in both orders
    ("timing_derate late 110.0 100.0\ntiming_derate early 190.0 200.0\n", 5.0),
    ("timing_derate late 105.0 100.0\ntiming_derate early 160.0 200.0\n", 5.0),
    ("timing_derate late 102.0 100.0\ntiming_derate early 160.0 200.0\n", 2.0),
    ("timing_derate early 196.0 200.0\ntiming_derate late 110.0 100.0\n", 2.0),
    # early and late swapped, and no derate
    ("timing_derate late 95.0 100.0\ntiming_derate early 210.0 200.0\n", -5.0),
    ("timing_derate late 100.0 100.0\ntiming_derate early 200.0 200.0\n", 0.0),
])
def test_derate_is_read_from_the_delays(tmp_path, report, pct):
    result = derate(tmp_path, report)
    assert result.returncode == 0, result.stderr
    assert float(result.stdout) == pytest.approx(pct, abs=1e-9)


@pytest.mark.parametrize("report, message", [
    ("", "no late derate"),
    ("timing_derate late 105.0 100.0\n", "no early derate"),
    ("timing_derate late 105.0 100.0\ntiming_derate early 190.0\n", "unparsed derate line"),
    ("timing_derate late 105.0 0.0\ntiming_derate early 190.0 200.0\n", "unparsed derate line"),
    ("timing_derate late NaN 100.0\ntiming_derate early 190.0 200.0\n", "unparsed derate line"),
    ("timing_derate rise 105.0 100.0\ntiming_derate early 190.0 200.0\n", "unparsed derate line"),
])
def test_derate_rejects_a_bad_report(tmp_path, report, message):
    result = derate(tmp_path, report)
    assert result.returncode != 0
    assert message in result.stderr


def fake_flow(tmp_path, recipe):
    # a flow folder whose make target only runs the recipe
    orfs = tmp_path / "orfs"
    orfs.mkdir()
    (orfs / "Makefile").write_text("route:\n\t%s\n" % recipe)
    return dict(os.environ, FLOW_HOME=str(orfs))


def test_flow_without_a_routed_design_fails(tmp_path):
    env = fake_flow(tmp_path, "@echo routed")
    result = tcl("flow::build %s\nputs built" % (tmp_path / "work"), tmp_path, env=env)
    assert result.returncode != 0
    assert "the flow wrote no" in result.stderr and "built" not in result.stdout
