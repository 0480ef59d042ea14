"""Tests of the logic's synthesis timing script"""

import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "flow", "synth_timing.tcl")
BENCH = os.path.join(ROOT, "benches", "logic_timing.tcl")


def require_flow():
    missing = [tool for tool in ("sta", "yosys") if not shutil.which(tool)]
    if not os.environ.get("FLOW_HOME"):
        missing.append("FLOW_HOME")
    assert not missing, "the timing script needs " + ", ".join(missing)


@pytest.fixture
def flow_tools():
    require_flow()


needs_flow = pytest.mark.usefixtures("flow_tools")


def tcl(body, tmp_path, env=None):
    # run from a file, because tclsh on standard input exits 0 after an error
    path = tmp_path / "script.tcl"
    path.write_text("source %s\n%s\n" % (SCRIPT, body))
    return subprocess.run([shutil.which("tclsh"), str(path)], capture_output=True, text=True, env=env, timeout=120)


REPORT = """Warning 1212: a.lib line 1, timing group from output port.
timing_path clk -3189.852051 114 _12706_/QN _13278_/D
timing_path word_clock 445.4 9 _11014_/QN _10234_/D
timing_hold word_inputs 897.6 0 word[0] _8259_/D
"""


@pytest.mark.parametrize("report", [REPORT, "\n".join(reversed(REPORT.splitlines()))])
def test_parse_takes_each_group(tmp_path, report):
    # the same figures whichever group comes first
    result = tcl("dict for {group path} [timing::parse {%s} {clk word_clock}] {puts \"$group $path\"}" % report,
                 tmp_path)
    assert result.returncode == 0, result.stderr
    lines = sorted(result.stdout.splitlines())
    assert lines == ["clk -3189.852051 114 _12706_/QN _13278_/D", "word_clock 445.4 9 _11014_/QN _10234_/D"]


@pytest.mark.parametrize("report", [REPORT, "\n".join(reversed(REPORT.splitlines()))])
def test_parse_keeps_hold_apart(tmp_path, report):
    # hold lines are read only with their tag, and setup lines never as hold
    result = tcl("puts [timing::parse {%s} {word_inputs} timing_hold]" % report, tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "word_inputs {897.6 0 word[0] _8259_/D}"
    result = tcl("puts [timing::parse {%s} {clk} timing_hold]" % report, tmp_path)
    assert result.returncode != 0 and "no hold slack of clk" in result.stderr
    result = tcl("puts [timing::parse {%s} {word_inputs}]" % report, tmp_path)
    assert result.returncode != 0 and "no setup slack of word_inputs" in result.stderr
    result = tcl("puts [timing::parse {%s} {word_inputs} timing_hold]" % report.replace("897.6", "-"), tmp_path)
    assert result.returncode != 0 and "unparsed timing line" in result.stderr
    result = tcl("puts [timing::parse {%s} {word_inputs} timing_hold]" % (report.replace("897.6 0 word[0] _8259_/D", "none")), tmp_path)
    assert result.returncode != 0 and "no constrained hold path in word_inputs" in result.stderr


@pytest.mark.parametrize("report, message", [
    (REPORT.replace("timing_path word_clock 445.4 9 _11014_/QN _10234_/D\n", ""), "no setup slack of word_clock"),
    (REPORT + "timing_path word_inputs none\n", "no constrained setup path in word_inputs"),
    (REPORT.replace("445.4", "n/a"), "unparsed timing line"),
    (REPORT.replace(" 9 ", " "), "unparsed timing line"),
    (REPORT + "Error 2204: timing.tcl line 9, x is not an object.\n", "sta reported an error"),
    ("", "no setup slack of clk"),
])
def test_parse_rejects_a_missing_or_garbled_report(tmp_path, report, message):
    result = tcl("puts [timing::parse {%s} {clk word_clock word_inputs}]" % report, tmp_path)
    assert result.returncode != 0
    assert message in result.stderr


def test_first_period_is_the_first_clock(tmp_path):
    result = tcl("puts [timing::first_period %s]" % os.path.join(ROOT, "flow", "venra_logic.sdc"), tmp_path)
    assert result.stdout.strip() == "2000"
    empty = tmp_path / "empty.sdc"
    empty.write_text("set_false_path -from [get_ports reset]\n")
    result = tcl("puts [timing::first_period %s]" % empty, tmp_path)
    assert result.returncode != 0 and "no create_clock" in result.stderr


def test_missing_liberty_fails(tmp_path):
    env = dict(os.environ, FLOW_HOME=str(tmp_path))
    result = subprocess.run([shutil.which("tclsh"), SCRIPT], capture_output=True, text=True, env=env, timeout=60)
    assert result.returncode != 0
    assert "missing Liberty file" in result.stderr
    unset = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    result = subprocess.run([shutil.which("tclsh"), SCRIPT], capture_output=True, text=True, env=unset, timeout=60)
    assert result.returncode != 0 and "FLOW_HOME is not set" in result.stderr


CHAIN = """module chain (clk, d, q);
  input clk, d;
  output q;
  wire a, b, c, n;
  DFFHQNx1_ASAP7_75t_R first (.CLK(clk), .D(d), .QN(a));
  INVx1_ASAP7_75t_R one (.A(a), .Y(b));
  INVx1_ASAP7_75t_R two (.A(b), .Y(c));
  INVx1_ASAP7_75t_R three (.A(c), .Y(n));
  DFFHQNx1_ASAP7_75t_R second (.CLK(clk), .D(n), .QN(q));
endmodule
"""


def chain_timing(tmp_path, period, input_hold=100):
    # time a flip-flop, three inverters and a flip-flop at one clock period
    netlist = tmp_path / "chain.v"
    netlist.write_text(CHAIN)
    (tmp_path / "chain.sdc").write_text("create_clock -name clk -period %s [get_ports clk]\n"
                                        "set_input_delay -clock clk -min %s [get_ports d]\n" % (period, input_hold))
    body = """set timing::root %s
set timing::top chain
set timing::sdc chain.sdc
set timing::groups {clk {-from [all_registers] -to [get_clocks clk]}}
set timing::hold_groups {d {-from [get_ports d]}}
set report [timing::analyse %s SS %s]
puts [dict get [timing::parse $report clk] clk]
puts [dict get [timing::parse $report d timing_hold] d]
""" % (tmp_path, tmp_path, netlist)
    result = tcl(body, tmp_path)
    assert result.returncode == 0, result.stderr
    setup, hold = result.stdout.splitlines()
    slack, cells, start, end = setup.split()
    hold_slack, hold_cells, hold_start, hold_end = hold.split()
    assert (hold_cells, hold_start, hold_end) == ("0", "d", "first/D")
    return float(slack), int(cells), start, end, float(hold_slack)


@needs_flow
def test_chain_slack_and_cells(tmp_path):
    slack_long, cells, start, end, _ = chain_timing(tmp_path, 1000)
    slack_short, _, _, _, _ = chain_timing(tmp_path, 400)
    assert cells == 3
    assert (start, end) == ("first/QN", "second/D")
    # the slack moves by exactly the period, and the path takes some tens of ps
    assert slack_long - slack_short == pytest.approx(600, abs=0.01)
    assert 1000 - 400 < slack_long < 1000 - 60


def derates(tmp_path, report):
    return tcl("puts [timing::applied_derates {%s}]" % report, tmp_path)


@pytest.mark.parametrize("report, late, early", [
    ("timing_derate late 105.0 100.0\ntiming_derate early 190.0 200.0\n", 5.0, 5.0),
    ("timing_derate early 190.0 200.0\ntiming_derate late 105.0 100.0\n", 5.0, 5.0),
    # unequal derates stay with their own check, in both orders
    ("timing_derate late 110.0 100.0\ntiming_derate early 196.0 200.0\n", 10.0, 2.0),
    ("timing_derate early 196.0 200.0\ntiming_derate late 110.0 100.0\n", 10.0, 2.0),
    # the late derate copied from the early one, and early and late swapped
    ("timing_derate late 95.0 100.0\ntiming_derate early 190.0 200.0\n", -5.0, 5.0),
    ("timing_derate late 95.0 100.0\ntiming_derate early 210.0 200.0\n", -5.0, -5.0),
    ("Warning 1212: a.lib line 1.\ntiming_derate late 395.235672 376.414963\n"
     "timing_derate early 12.175735000000003 12.816558999999998\n", 5.0, 5.0),
])
def test_derates_are_read_from_the_delays(tmp_path, report, late, early):
    result = derates(tmp_path, report)
    assert result.returncode == 0, result.stderr
    measured = [float(value) for value in result.stdout.split()]
    assert measured == pytest.approx([late, early], abs=1e-4)


@pytest.mark.parametrize("report, message", [
    ("", "no late derate"),
    ("timing_derate late 105.0 100.0\n", "no early derate"),
    ("timing_derate early 190.0 200.0\n", "no late derate"),
    ("timing_derate late 105.0 100.0\ntiming_derate early 190.0\n", "unparsed derate line"),
    ("timing_derate late 105.0 0.0\ntiming_derate early 190.0 200.0\n", "unparsed derate line"),
    ("timing_derate late NaN 100.0\ntiming_derate early 190.0 200.0\n", "unparsed derate line"),
    ("timing_derate late 105.0 100.0 7\ntiming_derate early 190.0 200.0\n", "unparsed derate line"),
    ("timing_derate rise 105.0 100.0\ntiming_derate early 190.0 200.0\n", "unparsed derate line"),
    ("timing_derate late 105.0 100.0\ntiming_derate late 95.0 100.0\ntiming_derate early 190.0 200.0\n",
     "unparsed derate line"),
])
def test_derates_reject_a_bad_report(tmp_path, report, message):
    result = derates(tmp_path, report)
    assert result.returncode != 0
    assert message in result.stderr


def chain_derates(tmp_path, setting):
    # time the chain with a derate setting and measure the derate it applied
    netlist = tmp_path / "chain.v"
    netlist.write_text(CHAIN)
    (tmp_path / "chain.sdc").write_text("create_clock -name clk -period 1000 [get_ports clk]\n")
    body = """set timing::root %s
set timing::top chain
set timing::sdc chain.sdc
set timing::groups {clk {-from [all_registers] -to [get_clocks clk]}}
set timing::hold_groups {clk {-from [all_registers] -to [get_clocks clk]}}
%s
puts [timing::applied_derates [timing::analyse %s SS %s]]
""" % (tmp_path, setting, tmp_path, netlist)
    result = tcl(body, tmp_path)
    assert result.returncode == 0, result.stderr
    return [float(value) for value in result.stdout.split()]


@needs_flow
@pytest.mark.parametrize("setting, late, early", [
    ("", 5.0, 5.0),
    ("set timing::derate_pct 10", 10.0, 10.0),
    # unequal and swapped lines, each measured on its own check
    ("proc timing::derate_lines {} {return {{set_timing_derate -late 1.10} {set_timing_derate -early 0.98}}}",
     10.0, 2.0),
    ("proc timing::derate_lines {} {return {{set_timing_derate -late 0.98} {set_timing_derate -early 1.10}}}",
     -2.0, -10.0),
])
def test_chain_derate_is_measured(tmp_path, setting, late, early):
    assert chain_derates(tmp_path, setting) == pytest.approx([late, early], abs=0.01)


@needs_flow
def test_chain_hold_follows_the_input_delay(tmp_path):
    # the hold slack moves by exactly the input's hold, less a few ps of hold time
    hold_short = chain_timing(tmp_path, 1000, input_hold=100)[4]
    hold_long = chain_timing(tmp_path, 1000, input_hold=300)[4]
    assert hold_long - hold_short == pytest.approx(200, abs=0.01)
    assert 60 < hold_short < 100


WORD_DESIGN = """module venra_logic (clk, reset, word_clock, word, word_first, train_start, sweep_down, q);
  input clk, reset, word_clock, word_first, train_start, sweep_down;
  input [0:0] word;
  output q;
  DFFHQNx1_ASAP7_75t_R first (.CLK(word_clock), .D(word_first), .QN(q));
endmodule
"""


def word_setup_slack(tmp_path, corner):
    # time word_first into one flip-flop under the project's SDC on the SS cells
    netlist = tmp_path / "word.v"
    netlist.write_text(WORD_DESIGN)
    select = "set timing_corner %s" % corner if corner else ""
    body = """set lines {}
foreach file [dict values [timing::liberty SS]] {
    lappend lines "read_liberty $file"
}
lappend lines "read_verilog %s" "link_design venra_logic" {%s} "read_sdc %s"
lappend lines {puts "slack [get_property [lindex [find_timing_paths -from [get_ports word_first]] 0] slack]"} exit
timing::write_file %s [join $lines \\n]
puts [exec sta -no_init -no_splash -exit %s 2>@1]
""" % (netlist, select, os.path.join(ROOT, "flow", "venra_logic.sdc"), tmp_path / "word.tcl", tmp_path / "word.tcl")
    result = tcl(body, tmp_path)
    assert result.returncode == 0, result.stderr
    return float(re.search(r"^slack (\S+)$", result.stdout, re.MULTILINE).group(1))


@needs_flow
def test_sdc_takes_the_word_setup_of_the_corner(tmp_path):
    slow = word_setup_slack(tmp_path, "SS")
    fast = word_setup_slack(tmp_path, "FF")
    either = word_setup_slack(tmp_path, "")
    # 78.2 ps at ss against 33.3 ps at ff, and the smaller one without a corner
    assert slow - fast == pytest.approx(44.9, abs=0.01)
    assert either == pytest.approx(fast, abs=0.01)


@pytest.fixture(scope="module")
def slow_corner(tmp_path_factory):
    require_flow()
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path_factory.mktemp("synth")))
    result = subprocess.run([shutil.which("tclsh"), BENCH], capture_output=True, text=True, env=env, timeout=300)
    assert result.returncode == 0, result.stderr
    return dict(re.findall(r"^(\w+) = (.*)$", result.stdout, re.MULTILINE))


def test_logic_timing_prints_every_figure(slow_corner):
    values = slow_corner
    for group in ("clk", "word_clock_rise", "word_clock_fall", "word_clock_latch", "word_clock_gates", "word_inputs"):
        float(values["setup_slack_%s_ps" % group])
        assert int(values["path_cells_%s" % group]) >= 0
    assert int(values["path_cells_clk"]) > 0
    # the word inputs go straight into flip-flops
    assert values["path_cells_word_inputs"] == "0"
    for group in ("word_clock_gates", "word_inputs"):
        float(values["hold_slack_%s_ps" % group])
    assert values["derate_late_pct"] == values["derate_early_pct"] == values["derate_pct"] == "5.00"
    assert float(values["cpu_s"]) > 0


def test_logic_has_no_negative_slack_at_the_slow_corner(slow_corner):
    slacks = {name: float(value) for name, value in slow_corner.items() if "_slack_" in name}
    assert len(slacks) == 8
    negative = {name: value for name, value in slacks.items() if value < 0}
    assert not negative, negative
