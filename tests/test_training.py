"""Training on the model tests"""

import dataclasses
import re

import numpy as np
import pytest

from model import case_file, statistical, training


def block_lines(step=2.5, deskew_step=2.4, fine_entry=1):
    lines = ["# made by the test", "corner tt", "vddq_v 0.5", "cscale 1.0", "termination_ohm 40.4",
             "input_cap_ff 20", "offset_sigma_mv 5", "setup_ps 2.7", "hold_ps 15.5",
             "dq_rise_delay_ps 150", "dq_fall_delay_ps 151", "strobe_run_code 0",
             "strobe_insertion_first_ps 100", "strobe_insertion_steady_ps 100",
             "strobe_duty_error_first_ps 1.0", "strobe_duty_error_steady_ps 1.0"]
    for entry in range(40):
        lines.append(f"strobe_delay {8 * entry} {40 + 8 * entry * step:.3f} {40.5 + 8 * entry * step:.3f}")
    for fine in range(1, 8):
        code = 8 * fine_entry + fine
        lines.append(f"strobe_delay {code} {40 + code * step:.3f} {40.5 + code * step:.3f}")
    for entry in range(16):
        lines.append(f"deskew_delay {8 * entry} {8 * entry * deskew_step:.3f} {8 * entry * deskew_step:.3f}")
    for fine in range(1, 8):
        lines.append(f"deskew_delay {fine} {fine * deskew_step:.3f} {fine * deskew_step:.3f}")
    lines.append("gate_tap_ps " + " ".join(str(20 * tap) for tap in range(16)))
    lines.append("gate_window_ps 300 550")
    return lines


def write_blocks(tmp_path, lines):
    path = tmp_path / "blocks.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


# Block figures

def test_read_blocks(tmp_path):
    print("reading a complete block file")
    blocks = training.read_blocks(write_blocks(tmp_path, block_lines()))
    assert blocks["termination_ohm"] == pytest.approx(40.4)
    assert blocks["strobe_delay"][9] == pytest.approx((40 + 22.5, 40.5 + 22.5))
    assert blocks["gate_window_ps"] == [300, 550]
    assert len(blocks["deskew_delay"]) == 23


@pytest.mark.parametrize("edit, message", [
    (lambda lines: [l for l in lines if not l.startswith("hold_ps")], "missing hold_ps"),
    (lambda lines: lines + ["setup_ps 3"], "set twice"),
    (lambda lines: lines + ["strobe_delay 8 1 2"], "twice"),
    (lambda lines: [l.replace("40.4", "forty") for l in lines], "not a number"),
    (lambda lines: [l.replace("40.4", "nan") for l in lines], "not finite"),
    (lambda lines: [l.replace("40.4", "-40.4") for l in lines], "positive"),
    (lambda lines: lines[:-2] + ["gate_tap_ps 0 1 2", lines[-1]], "expected 16"),
    (lambda lines: lines[:-1] + ["gate_window_ps 550 300"], "empty"),
    (lambda lines: lines + ["bogus 1"], "unknown key"),
    (lambda lines: lines + ["strobe_delay 7 1"], "expected"),
])
def test_garbled_blocks_fail(tmp_path, edit, message):
    print(f"a garbled block file must fail with '{message}'")
    with pytest.raises(training.TrainingError, match=message):
        training.read_blocks(write_blocks(tmp_path, edit(block_lines())))


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines + ["dq_edge 700 2 150"], "rising 1 or 0"),
    (lambda lines: lines + ["dq_edge 700 1"], "rising 1 or 0"),
    (lambda lines: lines + ["dq_edge 700 1 -3"], "not positive"),
    (lambda lines: lines + ["dq_edge 700 1 150", "dq_edge 825 1 152"], "rising and falling"),
    (lambda lines: lines + ["setup_rise_ps 3", "hold_rise_ps 4"], "without the others"),
    (lambda lines: [l for l in lines if not l.startswith("strobe_run_code")], "missing strobe_run_code"),
    (lambda lines: [l for l in lines if not l.startswith("strobe_duty_error_first")], "missing strobe_duty"),
    (lambda lines: [l.replace("strobe_run_code 0", "strobe_run_code 512") for l in lines], "below 512"),
    (lambda lines: [l.replace("strobe_run_code 0", "strobe_run_code 1.5") for l in lines], "below 512"),
    (lambda lines: lines + ["strobe_run_code 3"], "twice"),
])
def test_garbled_timing_inputs_fail(tmp_path, edit, message):
    print(f"garbled or missing timing inputs must fail with '{message}'")
    with pytest.raises(training.TrainingError, match=message):
        training.read_blocks(write_blocks(tmp_path, edit(block_lines())))


def test_strobe_figures_optional_before_the_strobe_run(tmp_path):
    print("the prediction reads the block file without the strobe run's figures")
    lines = [line for line in block_lines() if not line.startswith(("strobe_run", "strobe_ins", "strobe_duty"))]
    blocks = training.read_blocks(write_blocks(tmp_path, lines), strobe=False)
    assert "strobe_run_code" not in blocks
    with pytest.raises(training.TrainingError, match="missing"):
        training.read_blocks(write_blocks(tmp_path, lines))


def test_path_spread_and_apertures(tmp_path):
    print("edges give the earliest and latest delay of each direction; without them, the means")
    edges = ["dq_edge 700 1 149", "dq_edge 825 0 156", "dq_edge 950 1 158", "dq_edge 1200 0 151"]
    blocks = training.read_blocks(write_blocks(tmp_path, block_lines() + edges))
    assert training.path_spread(blocks) == ((149, 158), (151, 156))
    assert training.apertures(blocks) == ((2.7, 15.5), (2.7, 15.5))
    apertures = ["setup_rise_ps 3", "hold_rise_ps 14", "setup_fall_ps 5", "hold_fall_ps 11"]
    blocks = training.read_blocks(write_blocks(tmp_path, block_lines() + apertures))
    assert training.path_spread(blocks) == ((150, 150), (151, 151))
    assert training.apertures(blocks) == ((3, 14), (5, 11))


def test_timing_takes_the_run_code_off(tmp_path):
    print("insertions measured at code 9 (22.5 ps of line) become 77.5 and 80.5 ps at code 0")
    lines = [line.replace("strobe_run_code 0", "strobe_run_code 9")
             .replace("strobe_insertion_steady_ps 100", "strobe_insertion_steady_ps 103")
             .replace("strobe_duty_error_first_ps 1.0", "strobe_duty_error_first_ps -6.0") for line in block_lines()]
    model = training.LaneModel(training.read_blocks(write_blocks(tmp_path, lines)))
    timing = model.timing
    assert timing.insertion_first_s == pytest.approx(77.5e-12)
    assert timing.insertion_steady_s == pytest.approx(80.5e-12)
    assert (timing.duty_first_s, timing.duty_steady_s) == pytest.approx((-6e-12, 1e-12))
    print("a first cycle 3 ps early with a -6 ps duty error: its fall edge 9 ps early sets the low edge")
    wide = training.LaneModel(training.read_blocks(write_blocks(tmp_path, block_lines()))).margin_1e12_ui()
    assert model.margin_1e12_ui() == pytest.approx(wide - 9e-12 / statistical.UI_S, abs=0.002)


def gate_table(tmp_path, gated_rise_s):
    time = np.arange(0, 2e-9, 1e-12)

    def step(at):
        return 1 / (1 + np.exp(-(time - at) / 5e-12))
    dqs_t = 0.25 * (step(1.0e-9) - step(1.125e-9) + step(1.25e-9) - step(1.375e-9))
    dqs_c = 0.25 * (step(0.75e-9) - step(1.0e-9) + step(1.125e-9) - step(1.25e-9) + step(1.375e-9))
    gated = 0.7 * (step(gated_rise_s) - step(gated_rise_s + 125e-12))
    path = tmp_path / "placement.txt"
    with open(path, "w") as handle:
        handle.write("time v(dqs_t_pad) v(dqs_c_pad) v(strobe_gated)\n")
        for row in zip(time, dqs_t, dqs_c, gated):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")
    return path


def test_gated_delay_known_answer(tmp_path):
    print("first burst rise at the pads at 1000 ps, gated strobe at 1210 ps: 210 ps")
    table = training.load_waveforms(gate_table(tmp_path, 1.21e-9),
                                    ["time", "v(dqs_t_pad)", "v(dqs_c_pad)", "v(strobe_gated)"])
    assert training.gated_delay(table, 0.9e-9, 0.7) == pytest.approx(210e-12, abs=0.5e-12)
    print("a gated strobe that never rises must fail")
    table["v(strobe_gated)"] = np.zeros_like(table["time"])
    with pytest.raises(training.TrainingError, match="never rises"):
        training.gated_delay(table, 0.9e-9, 0.7)


def test_predict_code_lands_where_training_does(tmp_path, monkeypatch):
    print("with the run's own insertion, the predicted code is within a step of the trained one")
    blocks = training.read_blocks(write_blocks(tmp_path, block_lines()))
    monkeypatch.setattr(training, "run_trainer", ideal_trainer({name: 2000 for name in training.SKEW_CASES}))
    _, lane, _ = training.evaluate(blocks, tmp_path / "run", "unused", say=lambda text: None)
    model = training.LaneModel(blocks)
    duty_free = dataclasses.replace(model.timing, duty_first_s=0.0, duty_steady_s=0.0)
    monkeypatch.setattr(training, "timing_inputs", lambda *arguments: duty_free)
    code = training.predict_code(blocks, 100.0)
    assert abs(code - lane["strobe_code"]) <= 1
    monkeypatch.undo()
    print("20 ps more insertion moves the prediction 8 steps down")
    assert training.predict_code(blocks, 80.0) - training.predict_code(blocks, 100.0) == pytest.approx(8, abs=1)


def test_main_predict(tmp_path, capsys):
    print("the prediction prints the estimate and the code, and fails without the gate run")
    lines = [line for line in block_lines() if not line.startswith(("strobe_run", "strobe_ins", "strobe_duty"))]
    path = write_blocks(tmp_path, lines)
    arguments = ["--predict", "--blocks", str(path), "--first-rise-ps", "900", "--vdd", "0.7", "--gate-run"]
    assert training.main(arguments + [str(gate_table(tmp_path, 1.21e-9))]) == 0
    printed = capsys.readouterr().out
    assert "strobe_insertion_estimate_ps = 250.000" in printed
    assert re.search(r"^strobe_run_code = \d+$", printed, re.M)
    assert training.main(arguments + [str(tmp_path / "none.txt")]) == 1
    assert "missing simulation output" in capsys.readouterr().err


def test_missing_blocks_file(tmp_path):
    print("a missing block file must fail")
    with pytest.raises(training.TrainingError, match="not found"):
        training.read_blocks(tmp_path / "none.txt")


def test_delay_table_known_answer():
    print("entries 10 ps apart, fine steps of 1.1 ps measured at entry 2")
    measured = {8 * entry: (100 + 10 * entry, 101 + 10 * entry) for entry in range(4)}
    measured.update({16 + fine: (120 + 1.1 * fine, 121 + 1.1 * fine) for fine in range(1, 8)})
    table, entry = training.delay_table(measured, 4, 40, 0)
    assert entry == 2
    assert table[0] == 0
    assert table[8 * 3 + 5] == pytest.approx(30 + 5.5)
    assert table[8 * 1 + 7] == pytest.approx(10 + 7.7)
    assert table[39] == pytest.approx(30 + 7.7)
    mean, _ = training.delay_table(measured, 4, 40, None)
    assert np.allclose(mean, table)


def test_delay_table_missing_codes():
    print("a table without an entry, or without fine codes, must fail")
    measured = {8 * entry: (10.0 * entry, 10.0 * entry) for entry in range(4)}
    with pytest.raises(training.TrainingError, match="fine codes"):
        training.delay_table(measured, 4, 32, 0)
    measured.update({8 + fine: (10 + fine, 10 + fine) for fine in range(1, 8)})
    del measured[16]
    with pytest.raises(training.TrainingError, match="fine 0"):
        training.delay_table(measured, 4, 32, 0)


# Windows and figures

def test_clipped_edges():
    print("edges below code 0, above the top code, and beyond the deskew range")
    strobe = list(range(0, 200001, 1000))
    deskew = list(range(0, 50001, 1000))
    assert training.clipped_edges([(10000, 90000)] * 8, strobe, deskew) == 0
    assert training.clipped_edges([(-1000, 90000)] + [(10000, 90000)] * 7, strobe, deskew) == 1
    assert training.clipped_edges([(150000, 210000)] + [(140000, 180000)] * 7, strobe, deskew) == 1
    assert training.clipped_edges([(10000, 90000)] + [(80000, 160000)] * 7, strobe, deskew) == 2


def result(strobe_code, deskew_codes, cycle=1, half=1, tap=2):
    found = {"strobe_code": strobe_code, "gate_cycle": cycle, "gate_half": half, "gate_tap": tap}
    found.update({f"deskew_code_{bit}": code for bit, code in enumerate(deskew_codes)})
    return found


def test_centre_error():
    print("common window 50..90 ps at 1 ps a code: centre code 70")
    strobe = [1000 * code for code in range(512)]
    deskew = [1000 * code for code in range(128)]
    windows = [(40000, 80000)] * 7 + [(50000, 90000)]
    codes = [10] * 7 + [0]
    assert training.centre_error(result(70, codes), windows, strobe, deskew) == pytest.approx(0.0)
    assert training.centre_error(result(72, codes), windows, strobe, deskew) == pytest.approx(2.0)
    assert training.centre_error(result(68, codes), windows, strobe, deskew) == pytest.approx(2.0)
    windows.reverse()
    codes.reverse()
    assert training.centre_error(result(70, codes), windows, strobe, deskew) == pytest.approx(0.0)


def test_centre_error_takes_the_larger_measure():
    print("a 3 ps carry after code 9 of a 1 ps line: the middle at 11 ps lies at code 9.667")
    strobe = [1000 * code + (2000 if code >= 10 else 0) for code in range(512)]
    deskew = [1000 * code for code in range(128)]
    windows = [(1000, 21000)] * 8
    step = (strobe[319] - strobe[0]) / 319
    print("code 10 is 0.333 codes but 1 ps of time, 0.994 mean steps, from the middle")
    assert training.centre_error(result(10, [0] * 8), windows, strobe, deskew) == pytest.approx(1000 / step)
    assert training.centre_error(result(9, [0] * 8), windows, strobe, deskew) == pytest.approx(2000 / step)
    print("a 0.2 ps step after code 9: the middle at 9.1 ps is half a code but 0.1 ps from code 10")
    strobe = [1000 * code - (800 if code >= 10 else 0) for code in range(512)]
    windows = [(100, 18100)] * 8
    assert training.centre_error(result(10, [0] * 8), windows, strobe, deskew) == pytest.approx(0.5)
    assert training.centre_error(result(9, [0] * 8), windows, strobe, deskew) == pytest.approx(0.5)
    assert training.centre_error(result(11, [0] * 8), windows, strobe, deskew) == pytest.approx(1.5)


def test_centre_error_refuses_a_code_outside_the_table():
    strobe = [1000 * code for code in range(512)]
    deskew = [1000 * code for code in range(128)]
    with pytest.raises(training.TrainingError, match="outside the strobe table"):
        training.centre_error(result(512, [0] * 8), [(40000, 80000)] * 8, strobe, deskew)
    with pytest.raises(training.TrainingError, match="does not rise"):
        training.centre_error(result(5, [0] * 8), [(-6000, 6000)] * 8, [0] * 512, deskew)


def test_centre_error_takes_the_reachable_window():
    print("a window from -6 to +6 ps has its reachable middle at 3 ps, code 3")
    strobe = [1000 * min(code, 319) for code in range(512)]
    deskew = [1000 * code for code in range(128)]
    below = [(-6000, 6000)] * 8
    assert training.centre_error(result(3, [0] * 8), below, strobe, deskew) == pytest.approx(0.0)
    assert training.centre_error(result(5, [0] * 8), below, strobe, deskew) == pytest.approx(2.0)
    assert training.centre_error(result(1, [0] * 8), below, strobe, deskew) == pytest.approx(2.0)
    print("a window from 313 to 330 ps stops at the top code 319, so its middle is code 316")
    above = [(313000, 330000)] * 8
    assert training.centre_error(result(316, [0] * 8), above, strobe, deskew) == pytest.approx(0.0)
    assert training.centre_error(result(313, [0] * 8), above, strobe, deskew) == pytest.approx(3.0)
    print("a deskewed bit moves the common window: bit 0 at 4 ps of deskew reaches 0 to 10 ps")
    mixed = [(-6000, 6000)] + [(-10000, 20000)] * 7
    assert training.centre_error(result(5, [4] + [0] * 7), mixed, strobe, deskew) == pytest.approx(0.0)


def test_centre_error_empty_common_window():
    print("deskew codes that leave no common window must fail")
    strobe = [1000 * code for code in range(512)]
    deskew = [1000 * code for code in range(128)]
    with pytest.raises(training.TrainingError, match="no common window"):
        training.centre_error(result(70, [0] * 8), [(0, 10000)] * 7 + [(50000, 90000)], strobe, deskew)
    print("a common window wholly below code 0 must fail too")
    with pytest.raises(training.TrainingError, match="no common window"):
        training.centre_error(result(0, [0] * 8), [(-9000, -1000)] * 8, strobe, deskew)


def test_gate_margin_nearer_edge():
    print("opening 1*250 + 125 + 40 = 415 ps in 300..550: 115 ps; in 380..550: 35 ps")
    taps = [20 * tap for tap in range(16)]
    assert training.gate_margin(result(0, [0] * 8), taps, [300, 550]) == pytest.approx(115)
    assert training.gate_margin(result(0, [0] * 8), taps, [380, 550]) == pytest.approx(35)
    assert training.gate_margin(result(0, [0] * 8), taps, [300, 430]) == pytest.approx(15)
    assert training.gate_margin(result(0, [0] * 8, half=0), taps, [300, 430]) == pytest.approx(-10)


def test_code_position():
    print("fractional code between two codes 2 ps apart")
    table = [0, 2000, 4000, 6000]
    assert training.code_position(table, 3000) == pytest.approx(1.5)
    assert training.code_position(table, 1000) == pytest.approx(0.5)


# Trainer output

TRAINER_TEXT = """VCD info: nothing
training_clocks = 2310
strobe_code = 97
""" + "".join(f"deskew_code_{bit} = {bit * 3}\n" for bit in range(8)) + """gate_cycle = 1
gate_half = 1
gate_tap = 3
train_done = 1
train_timeout = 0
case = pass
"""


def test_parse_trainer():
    print("reading a trainer run")
    found = training.parse_trainer(TRAINER_TEXT)
    assert found["training_clocks"] == 2310
    assert found["deskew_code_7"] == 21
    assert found["verdict"] == "pass"


@pytest.mark.parametrize("old, new, message", [
    ("strobe_code = 97\n", "", "no strobe_code"),
    ("gate_tap = 3", "gate_tap = x3", "not an integer"),
    ("case = pass\n", "", "no case verdict"),
    ("case = pass", "case = maybe", "no case verdict"),
])
def test_garbled_trainer_output(old, new, message):
    print(f"garbled trainer output must fail with '{message}'")
    with pytest.raises(training.TrainingError, match=message):
        training.parse_trainer(TRAINER_TEXT.replace(old, new))


def test_missing_trainer(tmp_path):
    print("a missing trainer build must fail")
    with pytest.raises(training.TrainingError, match="make logic-build"):
        training.run_trainer(tmp_path / "tb_train.vvp", tmp_path / "x.case", False)


# DQ path delay

def edges(times, directions, delay_rise, delay_fall, span=2e-9):
    time = np.arange(0, span, 0.5e-12)
    pad = np.zeros_like(time)
    out = np.zeros_like(time)
    for at, direction in zip(times, directions):
        pad = np.where(time >= at, 1.0 if direction > 0 else 0.0, pad)
        delay = delay_rise if direction > 0 else delay_fall
        out = np.where(time >= at + delay, 1.0 if direction > 0 else 0.0, out)
    return time, pad, out


def test_load_waveforms_garbled(tmp_path):
    print("a table with a garbled line or a missing column must fail")
    path = tmp_path / "t.txt"
    path.write_text("time v(a)\n0 1\n1e-12 x\n2e-12 3\n")
    with pytest.raises(training.TrainingError, match="unparsed"):
        training.load_waveforms(path, ["time", "v(a)"])
    path.write_text("time v(a)\n0 1\n1e-12 2\n2e-12 3\n")
    with pytest.raises(training.TrainingError, match="no column v\\(b\\)"):
        training.load_waveforms(path, ["time", "v(b)"])
    with pytest.raises(training.TrainingError, match="missing"):
        training.load_waveforms(tmp_path / "none.txt", ["time"])


# Whole evaluation with a stand-in trainer

def ideal_trainer(clocks):
    """A trainer that centres exactly, taking clocks[case name] clocks."""
    def run(vvp, path, downward, trace=False):
        case = case_file.read_case(path)
        strobe = np.array(case["strobe_delay_fs"])
        deskew = np.array(case["deskew_delay_fs"])
        centres = [(low + high) / 2 for low, high in case["windows"]]
        codes = [int(np.argmin(np.abs(deskew - (max(centres) - centre)))) for centre in centres]
        lows = [low + deskew[code] for (low, _), code in zip(case["windows"], codes)]
        highs = [high + deskew[code] for (_, high), code in zip(case["windows"], codes)]
        code = int(np.argmin(np.abs(strobe[:320] - (max(lows) + min(highs)) / 2))) + (1 if downward else 0)
        found = result(code, codes)
        found.update(training_clocks=clocks[path.stem], train_done=1, train_timeout=0, verdict="pass")
        return found
    return run


@pytest.mark.parametrize("order", [1, -1])
def test_evaluate_takes_the_worst_case(tmp_path, monkeypatch, order):
    print("stand-in trainer: worst clocks over the cases, in both orders")
    names = list(training.SKEW_CASES)[::order]
    clocks = {name: 2000 + 100 * index for index, name in enumerate(names)}
    monkeypatch.setattr(training, "run_trainer", ideal_trainer(clocks))
    blocks = training.read_blocks(write_blocks(tmp_path, block_lines()))
    figures, lane, failures = training.evaluate(blocks, tmp_path / "run", "unused", say=lambda text: None)
    assert failures == []
    assert figures["training_clocks"] == 2000 + 100 * (len(names) - 1)
    assert figures["downward_error_steps"] == 1
    assert figures["centre_error_steps"] < 0.6
    assert figures["gate_margin_ps"] == pytest.approx(115)
    assert 0.3 < figures["margin_1e12_ui"] < 0.8
    assert 0.75 < figures["eye_width_ui_model"] < figures["eye_width_isi_ui_model"] < 1.0
    assert lane["deskew_code_0"] > lane["deskew_code_7"]
    model = training.LaneModel(blocks)
    print("lane margins: interference eye less the 1 ps path spread, both apertures and the 1 ps duty error,")
    print("and up to 5 ps more where the strobe's own interference after the preamble moves an edge")
    total = figures["setup_margin_ps_model"] + figures["hold_margin_ps_model"]
    bound = model.eye["isi_width_s"] * 1e12 - 1 - 2.7 - 15.5 - 1
    assert bound - 5 < total < bound + 0.5
    assert abs(figures["setup_margin_ps_model"] - figures["hold_margin_ps_model"]) < 6
    assert figures["strobe_run_code"] == 0
    assert figures["dq_delay_rise_max_ps"] == 150 and figures["aperture_hold_fall_ps"] == 15.5
    case = case_file.read_case(tmp_path / "run" / "spread.case")
    lows = [low for low, _ in case["windows"]]
    assert lows == sorted(lows)
    assert (tmp_path / "run" / "bathtub.txt").is_file()


def test_evaluate_reports_a_timeout(tmp_path, monkeypatch):
    print("a normal case that times out is reported")
    def timeout(vvp, path, downward, trace=False):
        found = result(0, [0] * 8)
        found.update(training_clocks=4000, train_done=0, train_timeout=1, verdict="fail (timeout)")
        return found
    monkeypatch.setattr(training, "run_trainer", timeout)
    blocks = training.read_blocks(write_blocks(tmp_path, block_lines()))
    figures, lane, failures = training.evaluate(blocks, tmp_path / "run", "unused", say=lambda text: None)
    assert lane is None
    assert len(failures) == 2 * len(training.SKEW_CASES)
    for name in ("training_clocks", "centre_error_steps", "downward_error_steps", "gate_margin_ps"):
        assert name not in figures


def test_main_prints_no_training_figure_after_a_timeout(tmp_path, monkeypatch, capsys):
    print("a timed-out case leaves the training figures out and fails the run")
    def timeout(vvp, path, downward, trace=False):
        found = result(0, [0] * 8)
        found.update(training_clocks=194, train_done=0, train_timeout=1, verdict="fail (timeout)")
        return found
    monkeypatch.setattr(training, "run_trainer", timeout)
    path = write_blocks(tmp_path, block_lines())
    code = training.main(["--blocks", str(path), "--folder", str(tmp_path / "run"), "--trainer", "unused"])
    printed = capsys.readouterr().out
    assert code == 1
    assert "training_clocks" not in printed and "centre_error_steps" not in printed
    assert "eye_width_ui_model = " in printed
    print("the inputs the model used are printed as figures")
    for line in ("strobe_run_code = 0", "strobe_duty_error_first_ps = 1.00", "strobe_insertion_steady_ps = 100.00",
                 "dq_delay_fall_max_ps = 151.00", "aperture_hold_fall_ps = 15.50"):
        assert line in printed


def test_main_fails_without_trainer(tmp_path, capsys):
    print("the bench entry fails when the trainer build is missing")
    path = write_blocks(tmp_path, block_lines())
    code = training.main(["--blocks", str(path), "--folder", str(tmp_path / "run"),
                          "--trainer", str(tmp_path / "tb_train.vvp")])
    assert code == 1
    assert "make logic-build" in capsys.readouterr().err


# Pulse check

def test_pulse_errors_known_answer(tmp_path):
    print("the model's own pulse, 2 % high and 50 ps late in the table")
    blocks = training.read_blocks(write_blocks(tmp_path, block_lines()))
    model = training.LaneModel(blocks)
    time = np.arange(0, 3e-9, 0.25e-12)
    pad = np.interp(time - 300e-12, model.time, model.pulse, left=0.0, right=0.0)
    peak, shape = training.pulse_errors(model, time, pad, 300e-12)
    assert abs(peak) < 0.01 and shape < 0.01
    peak, shape = training.pulse_errors(model, time, 1.02 * pad, 300e-12)
    assert peak == pytest.approx(2.0, abs=0.01)
    assert shape == pytest.approx(2.0, abs=0.01)
    late = np.interp(time - 350e-12, model.time, model.pulse, left=0.0, right=0.0)
    assert training.pulse_errors(model, time, late, 300e-12)[1] > 30
    with pytest.raises(training.TrainingError, match="peaks at"):
        training.pulse_errors(model, time, 0.1 * pad, 300e-12)


def test_gate_margin_takes_the_preamble(tmp_path, monkeypatch):
    print("a preamble narrower than the passing openings sets the gate margin")
    monkeypatch.setattr(training, "run_trainer", ideal_trainer({name: 2000 for name in training.SKEW_CASES}))
    lines = block_lines() + ["gate_preamble_ps 400 600"]
    blocks = training.read_blocks(write_blocks(tmp_path, lines))
    figures, _, _ = training.evaluate(blocks, tmp_path / "run", "unused", say=lambda text: None)
    assert figures["gate_margin_ps"] == pytest.approx(15)
    lines = block_lines() + ["gate_preamble_ps 600 400"]
    with pytest.raises(training.TrainingError, match="preamble"):
        training.read_blocks(write_blocks(tmp_path, lines))


def case_windows_width(tmp_path):
    low, high = case_file.read_case(tmp_path / "run" / "spread.case")["windows"][0]
    return (high - low) / 1000


# Both signed extremes of the strobe duty error

def extreme_lines(first_min, first_max, steady_min, steady_max):
    return block_lines() + [f"strobe_duty_error_first_min_ps {first_min}", f"strobe_duty_error_first_max_ps {first_max}",
                            f"strobe_duty_error_steady_min_ps {steady_min}",
                            f"strobe_duty_error_steady_max_ps {steady_max}"]


@pytest.mark.parametrize("lines, message", [
    (block_lines() + ["strobe_duty_error_steady_min_ps -2"], "without the others"),
    (extreme_lines(-7, -5, 3, -2), "steady minimum lies above its maximum"),
    (extreme_lines(-5, -7, -2, 3), "first minimum lies above its maximum"),
    (extreme_lines(-7, -5, "x", 3), "not a number"),
])
def test_garbled_duty_extremes_fail(tmp_path, lines, message):
    with pytest.raises(training.TrainingError, match=message):
        training.read_blocks(write_blocks(tmp_path, lines))


def test_duty_extremes_by_name(tmp_path):
    blocks = training.read_blocks(write_blocks(tmp_path, extreme_lines(-8, -6, -3, 5)))
    assert training.duty_extremes(blocks) == {"min": (-8, -3), "max": (-6, 5)}
    blocks = training.read_blocks(write_blocks(tmp_path, block_lines()))
    assert training.duty_extremes(blocks) == {"largest": (1.0, 1.0)}


@pytest.mark.parametrize("steady, chosen", [((-6.0, 1.0), "min"), ((-1.0, 6.0), "max")])
def test_evaluate_trains_at_both_duty_extremes(tmp_path, monkeypatch, steady, chosen):
    print(f"steady duty errors {steady}: the lane takes the codes of the {chosen} side")
    clocks = {name: 2000 for name in training.SKEW_CASES}
    monkeypatch.setattr(training, "run_trainer", ideal_trainer(clocks))
    blocks = training.read_blocks(write_blocks(tmp_path, extreme_lines(-2, -2, *steady)))
    figures, lane, failures = training.evaluate(blocks, tmp_path / "run", "unused", say=lambda text: None)
    assert failures == []
    assert figures["trained_strobe_duty_error_steady_ps"] == (steady[0] if chosen == "min" else steady[1])
    assert figures["strobe_duty_error_steady_min_ps"] == steady[0]
    assert figures["strobe_duty_error_steady_max_ps"] == steady[1]

    # Each side alone, as a block file with only the largest duty error
    alone = {}
    for side, value in (("min", steady[0]), ("max", steady[1])):
        lines = [line for line in block_lines() if not line.startswith("strobe_duty_error")]
        lines += ["strobe_duty_error_first_ps -2", f"strobe_duty_error_steady_ps {value}"]
        alone[side] = training.evaluate(training.read_blocks(write_blocks(tmp_path, lines)), tmp_path / side,
                                        "unused", say=lambda text: None)
    assert figures["margin_1e12_ui"] == min(alone[side][0]["margin_1e12_ui"] for side in alone)
    assert figures["setup_margin_ps_model"] == alone[chosen][0]["setup_margin_ps_model"]
    assert figures["hold_margin_ps_model"] == alone[chosen][0]["hold_margin_ps_model"]
    assert lane == alone[chosen][1]
    assert (tmp_path / "run" / "duty_min" / "spread.case").is_file()
    assert (tmp_path / "run" / "spread.case").read_text() == (tmp_path / "run" / f"duty_{chosen}" / "spread.case").read_text()


def test_main_prints_the_duty_extremes(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(training, "run_trainer", ideal_trainer({name: 2000 for name in training.SKEW_CASES}))
    path = write_blocks(tmp_path, extreme_lines(-8, -6, -3, 5))
    assert training.main(["--blocks", str(path), "--folder", str(tmp_path / "run"), "--trainer", "unused"]) == 0
    printed = capsys.readouterr().out
    for line in ("strobe_duty_error_steady_min_ps = -3.00", "strobe_duty_error_steady_max_ps = 5.00",
                 "strobe_duty_error_first_min_ps = -8.00", "trained_strobe_duty_error_steady_ps = "):
        assert line in printed
