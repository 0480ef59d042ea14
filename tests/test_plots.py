"""Release plot tests"""

import numpy as np
import pytest

from doc.plots import bathtub, run_files, sampler_eye, skew_margins, training_trace
from doc.plots.run_files import RunError

UI = 125e-12


# Printed figures

def test_figures_known(tmp_path):
    print("reading printed figures")
    path = tmp_path / "command.log"
    path.write_text("lane: text line\nsetup_margin_ps = 44.57\nhold_margin_ps = 47.94\ncpu_s = 12.0\n")
    figures = run_files.read_figures(path)
    assert run_files.figure(figures, "setup_margin_ps") == 44.57
    assert run_files.figure(figures, "hold_margin_ps") == 47.94


def test_figures_printed_twice(tmp_path):
    print("refusing a figure printed with two values")
    path = tmp_path / "command.log"
    path.write_text("strobe_duty_error_first_ps = -7.44\nstrobe_duty_error_first_ps = -8.04\ncpu_s = 1\n")
    figures = run_files.read_figures(path)
    with pytest.raises(RunError, match="printed as"):
        run_files.figure(figures, "strobe_duty_error_first_ps")


@pytest.mark.parametrize("text, message", [
    ("setup_margin_ps = 44.57\n", "no cpu_s"),
    ("setup_margin_ps = 4x.57\ncpu_s = 1\n", "not a number"),
    ("setup_margin_ps = nan\ncpu_s = 1\n", "not finite"),
    ("cpu_s = 1\n", "no figure setup_margin_ps")])
def test_figures_garbled(tmp_path, text, message):
    print(f"refusing {text!r}")
    path = tmp_path / "command.log"
    path.write_text(text)
    with pytest.raises(RunError, match=message):
        run_files.figure(run_files.read_figures(path), "setup_margin_ps")


def test_figures_missing(tmp_path):
    print("refusing a missing command.log")
    with pytest.raises(RunError, match="not found"):
        run_files.read_figures(tmp_path / "command.log")


# Waveform tables and crossings

def write_table(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_crossings_direction():
    print("timing rising and falling crossings of a triangle")
    time = np.arange(0, 101) * 1e-12
    value = np.interp(time, [0, 40e-12, 100e-12], [-1.0, 1.0, -0.2])
    assert run_files.crossings(time, value, 0.0, +1) == pytest.approx([20e-12])
    assert run_files.crossings(time, value, 0.0, -1) == pytest.approx([90e-12])
    assert len(run_files.crossings(time, value, 0.0)) == 2


@pytest.mark.parametrize("line, message", [
    ("3e-12 0.1\n", "2 fields"),
    ("3e-12 0.1 abc\n", "not a number"),
    ("1e-12 0.1 0.2\n", "time does not increase")])
def test_table_garbled(tmp_path, line, message):
    print(f"refusing a table row {line.strip()!r}")
    path = tmp_path / "lane.txt"
    path.write_text("time a b\n0 0 0\n2e-12 0 0\n" + line)
    with pytest.raises(RunError, match=message):
        run_files.read_table(path, ["time", "a", "b"])


def test_table_missing_column(tmp_path):
    print("refusing a table without a needed column")
    path = tmp_path / "lane.txt"
    write_table(path, {"time": [0, 1e-12, 2e-12], "a": [0, 1, 2]})
    with pytest.raises(RunError, match="no column strobe"):
        run_files.read_table(path, ["time", "strobe"])


def test_spice_numbers(tmp_path):
    print("reading the deck's stop time and supply")
    assert run_files.spice_number("6099.0p", "x") == pytest.approx(6.099e-9)
    with pytest.raises(RunError):
        run_files.spice_number("6099.0q", "x")
    deck = tmp_path / "lane.sp"
    deck.write_text(".param vdd=0.665\n.control\ntran 1p 6099.0p 0 2p uic\n.endc\n")
    assert run_files.tran_stop(deck) == pytest.approx(6.099e-9)
    assert run_files.deck_parameter(deck, "vdd") == 0.665
    with pytest.raises(RunError, match="0 '.param vddq="):
        run_files.deck_parameter(deck, "vddq")


# Bathtub

def write_bathtub(path, time_ps, ber, rj="1", dj="6"):
    with open(path, "w") as handle:
        handle.write("# statistical model bathtub at the dq_receiver input, corner ss\n")
        handle.write(f"# rj_ps {rj} dj_ps {dj} (dual Dirac), vref_v 0.13095, time from the DRAM edge\n")
        handle.write("time_ps ber_interference ber_total\n")
        for time, value in zip(time_ps, ber):
            handle.write(f"{time:.3f} {value:.6e} {value:.6e}\n")


def slanted_tub(left_ps, right_ps, left_slope, right_slope):
    """BER of 1e-12 exactly at left_ps and right_ps, falling a decade every 1/slope ps inside."""
    time = np.arange(0, 1001) * 0.25
    logs = np.where(time < (left_ps + right_ps) / 2, -12 - left_slope * (time - left_ps),
                    -12 - right_slope * (right_ps - time))
    return time, np.minimum(10 ** logs, 0.5)


@pytest.mark.parametrize("left_slope, right_slope", [(0.5, 2.0), (2.0, 0.5)])
def test_ber_width_known(left_slope, right_slope):
    print(f"bathtub edges with slopes {left_slope} and {right_slope} decades a ps")
    time, ber = slanted_tub(70.1, 168.7, left_slope, right_slope)
    left, right = run_files.ber_width(time, ber, 1e-12)
    assert left == pytest.approx(70.1, abs=0.01)
    assert right == pytest.approx(168.7, abs=0.01)


def test_ber_width_closed():
    print("refusing a bathtub that never reaches the target")
    time = np.arange(0, 1001) * 0.25
    with pytest.raises(RunError, match="never falls"):
        run_files.ber_width(time, np.full(time.size, 1e-6), 1e-12)


def test_bathtub_file(tmp_path):
    print("reading a bathtub file")
    path = tmp_path / "bathtub.txt"
    time, ber = slanted_tub(70.0, 170.0, 1.0, 1.0)
    write_bathtub(path, time, ber)
    tub = run_files.read_bathtub(path)
    assert tub["rj_ps"] == 1 and tub["dj_ps"] == 6
    assert len(tub["time_ps"]) == 1001


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("rj_ps 1 dj_ps 6", "jitter unknown"), "no rj_ps"),
    (lambda text: "\n".join(text.splitlines()[:600]) + "\n", "less than the model's 2 UI"),
    (lambda text: text.replace("1.250 ", "1.2x0 ", 1), "not a number"),
    (lambda text: text.rstrip("\n").rsplit(" ", 1)[0] + "\n", "2 fields"),
    (lambda text: text.replace("ber_total", "ber"), "header")])
def test_bathtub_garbled(tmp_path, change, message):
    print(f"refusing a bathtub: {message}")
    path = tmp_path / "bathtub.txt"
    time, ber = slanted_tub(70.0, 170.0, 1.0, 1.0)
    write_bathtub(path, time, ber)
    path.write_text(change(path.read_text()))
    with pytest.raises(RunError, match=message):
        run_files.read_bathtub(path)


def model_folder(root, corner, tub, rj="1"):
    folder = root / "model" / corner
    (folder / "model").mkdir(parents=True)
    (folder / "command.log").write_text(f"margin_1e12_ui = 0.4958\nrj_ps = {rj}\ndj_ps = 6\ncpu_s = 1\n")
    write_bathtub(folder / "model" / "bathtub.txt", *tub)


def test_bathtub_plot(tmp_path):
    print("plotting a bathtub from a run folder")
    model_folder(tmp_path, "ss", slanted_tub(70.0, 170.0, 1.0, 1.0))
    out = tmp_path / "bathtub.png"
    assert bathtub.main(["--run", str(tmp_path), "--corners", "ss", "--name", "test run", "--out", str(out)]) == 0
    assert out.stat().st_size > 1000


def test_bathtub_jitter_disagrees(tmp_path, capsys):
    print("refusing a bathtub whose jitter differs from the printed one")
    model_folder(tmp_path, "ss", slanted_tub(70.0, 170.0, 1.0, 1.0), rj="2")
    out = tmp_path / "bathtub.png"
    assert bathtub.main(["--run", str(tmp_path), "--corners", "ss", "--name", "x", "--out", str(out)]) == 1
    assert "rj_ps" in capsys.readouterr().err
    assert not out.exists()


# Sampler eye

PERIOD = 2 * UI
EDGE = 20e-12


def square(time, rises, high_time, vdd):
    """Clock with linear 20 ps edges rising at each time in rises."""
    value = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / EDGE + 0.5, 0, 1)
        down = np.clip((time - rise - high_time) / EDGE + 0.5, 0, 1)
        value = np.maximum(value, vdd * (up - down))
    return value


def nrz(time, bits, first, ui=UI, amplitude=0.6):
    value = np.full_like(time, amplitude if bits[0] else -amplitude)
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            centre = first + index * ui
            target = amplitude if bits[index] else -amplitude
            ramp = np.clip((time - centre) / EDGE + 0.5, 0, 1)
            value = np.where(time >= centre - EDGE / 2, -target + 2 * target * ramp, value)
    return value


def lane_folder(root, offsets, aperture=(-2.0, 15.0), printed=None, vdd=0.665, stop_ps=2000.0):
    """A lane run of reads whose bits alternate, each read's sampling edges
    offsets[r] ps late of the bit centres. Each read holds 8 compared bits
    from 400 ps, and strobe_b rises once at power-up as in the lane."""
    folder = root / "lane" / "ss"
    folder.mkdir(parents=True)
    (folder / "header_noseed.spice").write_text(f"* ss\n.param vdd={vdd}\n")
    time = np.arange(0, stop_ps + 1) * 1e-12
    lines = []
    for index, offset in enumerate(offsets):
        read = folder / f"read{index}"
        read.mkdir()
        (read / "lane.sp").write_text(f".control\ntran 1p {stop_ps}p 0 2p uic\n.endc\n")
        first_bit = 400e-12 - 2 * UI
        rises = first_bit + 2 * UI + UI / 2 + offset * 1e-12 + np.arange(4) * PERIOD
        data = nrz(time, [0, 1] * 6, first_bit)
        write_table(read / "lane.txt", {
            "time": time, "sampler_d": data / 2, "sampler_d_b": -data / 2,
            "strobe": square(time, rises, UI, vdd), "strobe_b": square(time, np.r_[5e-12, rises + UI], UI, vdd)})
        lines.append(f"lane_measure: read {index}: 0 errors in 8 bits, 0 words missing, 0 extra")
    setup = UI / 2 * 1e12 + min(offsets) - aperture[0]
    hold = UI / 2 * 1e12 - max(offsets) - aperture[1]
    figures = {"strobe_code": 112, "eye_width_ui": 0.84}
    for side in ("rise", "fall"):
        figures[f"sampler_setup_{side}_ps"] = aperture[0]
        figures[f"sampler_hold_{side}_ps"] = aperture[1]
        figures[f"setup_margin_{side}_ps"] = round(setup, 2)
        figures[f"hold_margin_{side}_ps"] = round(hold, 2)
    figures.update(printed or {})
    text = ["lane ss: 16 PRBS7 bits, the even reads seamless after 8 history bits from 150 ps, "
            "the odd ones from an idle DQ driven from 860 ps"] + lines
    text += [f"{name} = {value}" for name, value in figures.items()] + ["cpu_s = 1.0"]
    (folder / "command.log").write_text("\n".join(text) + "\n")


@pytest.mark.parametrize("offsets", [(12.0, -4.0), (-4.0, 12.0)])
def test_eye_known_margins(tmp_path, offsets):
    print(f"folding two reads sampled {offsets} ps from the bit centres")
    lane_folder(tmp_path, offsets)
    data = sampler_eye.collect(tmp_path, "ss")
    for side in ("rise", "fall"):
        setup, hold, left, right = data["margins"][side]
        assert left == pytest.approx(-58.5, abs=0.05)
        assert right == pytest.approx(50.5, abs=0.05)
        assert setup == pytest.approx(60.5, abs=0.05)
        assert hold == pytest.approx(35.5, abs=0.05)
    assert len(data["traces"]["fall"]) == 8
    assert [trace[0] for trace in data["traces"]["rise"][:5]] == ["seamless"] * 4 + ["idle"]


def test_eye_disagrees_with_printed(tmp_path):
    print("refusing an eye whose margin differs from the lane's printed one by 1 ps")
    lane_folder(tmp_path, (12.0, -4.0), printed={"hold_margin_rise_ps": 36.5})
    with pytest.raises(RunError, match="hold margin"):
        sampler_eye.collect(tmp_path, "ss")


def test_eye_cut_table(tmp_path):
    print("refusing a waveform table cut at a line boundary")
    lane_folder(tmp_path, (12.0, -4.0))
    path = tmp_path / "lane" / "ss" / "read1" / "lane.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-300]) + "\n")
    with pytest.raises(RunError, match="cut short"):
        sampler_eye.collect(tmp_path, "ss")


def test_eye_missing_read(tmp_path, capsys):
    print("refusing a run with a read's table missing")
    lane_folder(tmp_path, (12.0, -4.0))
    (tmp_path / "lane" / "ss" / "read1" / "lane.txt").unlink()
    out = tmp_path / "eye.png"
    assert sampler_eye.main(["--run", str(tmp_path), "--name", "x", "--out", str(out)]) == 1
    assert "not found" in capsys.readouterr().err
    assert not out.exists()


def test_eye_plot(tmp_path):
    print("plotting an eye from a run folder")
    lane_folder(tmp_path, (12.0, -4.0))
    out = tmp_path / "eye.png"
    assert sampler_eye.main(["--run", str(tmp_path), "--name", "test run", "--out", str(out)]) == 0
    assert out.stat().st_size > 1000


# Training trace and skew margins

def case_text(windows, skew_ps=0, end=True):
    strobe = [1000 * code for code in range(512)]
    deskew = [2000 * code for code in range(128)]
    flat = [value for pair in windows for value in pair]
    lines = [f"# statistical model, corner ss, skew case all_0 (ps): {' '.join([str(skew_ps)] * 8)}",
             "strobe_delay " + " ".join(map(str, strobe)), "deskew_delay " + " ".join(map(str, deskew)),
             "window " + " ".join(map(str, flat)), "gate_tap " + " ".join(str(20000 * tap) for tap in range(16)),
             "gate_window 176400 316400", "expect_timeout 0"] + (["end"] if end else [])
    return "\n".join(lines) + "\n"


def log_text(strobe, deskew, low, high, verdict="pass"):
    lines = ["downward = 0", "training_clocks = 1996", f"strobe_code = {strobe}"]
    lines += [f"deskew_code_{bit} = {code}" for bit, code in enumerate(deskew)]
    lines += ["train_done = 1", "train_timeout = 0", f"window_low_code = {low}", f"window_high_code = {high}"]
    return "\n".join(lines + ([f"case = {verdict}"] if verdict else [])) + "\n"


# Bit b passes codes 50 + 2 b to 90 + 2 b at deskew 0; deskew code 7 - b moves it by 14 - 2 b codes
WINDOWS = [(50000 + 2000 * bit, 90000 + 2000 * bit) for bit in range(8)]
DESKEW = [7 - bit for bit in range(8)]


def test_trace_known(tmp_path):
    print("reconstructing the passes of a known case")
    (tmp_path / "case").write_text(case_text(WINDOWS))
    (tmp_path / "log").write_text(log_text(80, DESKEW, 64, 104))
    untrained, aligned, window = training_trace.trained(run_files.read_case(tmp_path / "case"),
                                                        run_files.read_trainer_log(tmp_path / "log"))
    assert window == (64, 104)
    assert training_trace.runs(untrained[3]) == [(56, 41)]
    assert training_trace.runs(aligned[3]) == [(64, 41)]


def test_trace_window_disagrees(tmp_path):
    print("refusing a log whose common window the case file does not give")
    (tmp_path / "case").write_text(case_text(WINDOWS))
    (tmp_path / "log").write_text(log_text(80, DESKEW, 64, 103))
    with pytest.raises(RunError, match="common window 64 to 104"):
        training_trace.trained(run_files.read_case(tmp_path / "case"), run_files.read_trainer_log(tmp_path / "log"))


@pytest.mark.parametrize("case, log, message", [
    (case_text(WINDOWS, end=False), log_text(80, DESKEW, 64, 104), "no 'end'"),
    (case_text(WINDOWS).replace("window 50000", "window 5O000"), log_text(80, DESKEW, 64, 104), "not an integer"),
    (case_text(WINDOWS).replace(" 316400", ""), log_text(80, DESKEW, 64, 104), "1 values, expected 2"),
    (case_text(WINDOWS), log_text(80, DESKEW, 64, 104, verdict=None), "no case verdict"),
    (case_text(WINDOWS), log_text(80, DESKEW, 64, 104).replace("= 80", "= 8O"), "not an integer"),
    (case_text(WINDOWS), log_text(80, DESKEW, 64, 104).replace("window_low_code = 64\n", ""), "window_low_code")])
def test_trace_garbled(tmp_path, case, log, message):
    print(f"refusing a training record: {message}")
    (tmp_path / "case").write_text(case)
    (tmp_path / "log").write_text(log)
    with pytest.raises(RunError, match=message):
        training_trace.trained(run_files.read_case(tmp_path / "case"), run_files.read_trainer_log(tmp_path / "log"))


def read_line(number, strobe, deskew, passes, whole=True):
    pattern = "".join("1" if passed else "0" for passed in reversed(passes))
    return (f"read {number} at clock {12 * number}: strobe {strobe}, deskew {' '.join(map(str, deskew))}, "
            f"gate 0 1 2 (186040 fs, {'   whole' if whole else 'one word'}), pattern {pattern}")


def sweep_reads():
    # Codes 48 and 80 at deskew 0, 80 at the trained codes, one gate read and one frame read
    return [read_line(1, 0, [0] * 8, [False] * 8, whole=False),
            read_line(2, 48, [0] * 8, [False] * 8),
            read_line(3, 80, [0] * 8, [True] * 8),
            read_line(4, 80, DESKEW, [True] * 8),
            read_line(5, 80, [code + 1 for code in DESKEW], [True] * 8)]


def test_trace_reads_known(tmp_path):
    print("reading the trainer's reads and drawing the sweep and trained ones")
    (tmp_path / "log").write_text("\n".join(sweep_reads()) + "\n" + log_text(80, DESKEW, 64, 104))
    reads = run_files.read_trainer_reads(tmp_path / "log")
    assert [read["strobe"] for read in reads] == [0, 48, 80, 80, 80]
    assert reads[3]["deskew"] == DESKEW and not reads[0]["whole"]
    (tmp_path / "case").write_text(case_text(WINDOWS))
    shown = training_trace.shown_reads(reads, run_files.read_case(tmp_path / "case"), DESKEW)
    assert [(band, read["read"]) for band, read in shown] == [("untrained", 2), ("untrained", 3), ("aligned", 4)]


def test_trace_reads_bit_order(tmp_path):
    print("reading a pattern whose last character is bit 0")
    passes = [True] + [False] * 7
    (tmp_path / "log").write_text(read_line(1, 50, [0] * 8, passes) + "\n")
    assert run_files.read_trainer_reads(tmp_path / "log")[0]["passes"] == passes


def test_trace_read_disagrees(tmp_path):
    print("refusing a read that the case file does not give")
    lines = sweep_reads()
    lines[2] = read_line(3, 80, [0] * 8, [True] * 7 + [False])
    (tmp_path / "log").write_text("\n".join(lines) + "\n")
    (tmp_path / "case").write_text(case_text(WINDOWS))
    with pytest.raises(RunError, match="read 3 at strobe code 80"):
        training_trace.shown_reads(run_files.read_trainer_reads(tmp_path / "log"),
                                   run_files.read_case(tmp_path / "case"), DESKEW)


@pytest.mark.parametrize("text, message", [
    (log_text(80, DESKEW, 64, 104), "without \\+trace"),
    (read_line(1, 48, [0] * 8, [False] * 8).replace("pattern 00000000", "pattern 0000000"), "unparsed read line"),
    (read_line(2, 48, [0] * 8, [False] * 8), "not numbered")])
def test_trace_reads_garbled(tmp_path, text, message):
    print(f"refusing trainer reads: {message}")
    (tmp_path / "log").write_text(text + "\n")
    with pytest.raises(RunError, match=message):
        run_files.read_trainer_reads(tmp_path / "log")


def test_trace_plot_and_missing(tmp_path, capsys):
    print("plotting a training trace, then refusing a missing log")
    folder = tmp_path / "model" / "ss" / "model"
    folder.mkdir(parents=True)
    (folder / "spread.case").write_text(case_text(WINDOWS))
    (folder / "spread.log").write_text("\n".join(sweep_reads()) + "\n" + log_text(80, DESKEW, 64, 104))
    out = tmp_path / "trace.png"
    assert training_trace.main(["--run", str(tmp_path), "--name", "test run", "--out", str(out)]) == 0
    assert out.stat().st_size > 1000
    (folder / "spread.log").unlink()
    assert training_trace.main(["--run", str(tmp_path), "--name", "x", "--out", str(tmp_path / "b.png")]) == 1
    assert "not found" in capsys.readouterr().err


@pytest.mark.parametrize("strobe, setup, hold", [(70, 6.0, 34.0), (98, 34.0, 6.0)])
def test_skew_margins_known(tmp_path, strobe, setup, hold):
    print(f"margins of strobe code {strobe} in the common window 64 to 104")
    (tmp_path / "case").write_text(case_text(WINDOWS))
    (tmp_path / "log").write_text(log_text(strobe, DESKEW, 64, 104))
    found = skew_margins.margins(run_files.read_case(tmp_path / "case"), run_files.read_trainer_log(tmp_path / "log"))
    assert found == pytest.approx((setup, hold))


def test_skew_margins_run(tmp_path, capsys):
    print("collecting the five skew cases, then refusing a case without one skew")
    folder = tmp_path / "model" / "ss" / "model"
    folder.mkdir(parents=True)
    for index, name in enumerate(skew_margins.CASES):
        skew = -40 + 20 * index
        (folder / f"{name}.case").write_text(case_text(WINDOWS, skew_ps=skew))
        (folder / f"{name}.log").write_text(log_text(80 + index, DESKEW, 64, 104))
        (folder / f"{name}.down.log").write_text(log_text(81, DESKEW, 64, 104))
    data = skew_margins.collect(tmp_path, ["ss"])
    assert [row["skew_ps"] for row in data["ss"]] == [-40, -20, 0, 20, 40]
    assert data["ss"][4]["upward"] == (84, pytest.approx(20.0), pytest.approx(20.0))
    assert data["ss"][0]["downward"][0] == 81
    out = tmp_path / "margins.png"
    assert skew_margins.main(["--run", str(tmp_path), "--corners", "ss", "--name", "t", "--out", str(out)]) == 0
    text = (folder / "all_0.case").read_text().replace("0 0 0 0 0 0 0 0", "0 0 0 0 0 0 0 5")
    (folder / "all_0.case").write_text(text)
    with pytest.raises(RunError, match="one skew"):
        skew_margins.collect(tmp_path, ["ss"])
