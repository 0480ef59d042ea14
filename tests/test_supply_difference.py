"""Supply-difference measurement tests"""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "measure"))

import supply_difference  # noqa: E402
from receiver_measure import MeasureError  # noqa: E402

STEP = 0.1e-12
EDGES = [200e-12, 325e-12, 450e-12, 575e-12, 700e-12, 825e-12]
START, STOP = 150e-12, 900e-12
VDD = 0.7


def ramp_wave(time, edges, low, high, rise):
    value = np.full_like(time, low)
    level = low
    for edge in edges:
        target = high if level == low else low
        ramp = np.clip((time - edge) / rise, 0, 1)
        value = np.where(time >= edge, level + (target - level) * ramp, value)
        level = target
    return value


def write_case(path, dq_delay, dqs_delay, dq_tail, dqs_tail, vdd_dq=VDD, vdd_dqs=VDD, rise=20e-12):
    """A run whose inputs cross zero at EDGES and whose outputs follow after the given delays.

    The inputs ramp from -0.1 to 0.1 V in 2 ps, so they cross zero 1 ps after each edge, and each output
    ramps over its own supply in rise, so it crosses half of that supply rise / 2 after it starts.
    """
    time = np.arange(0, 1000e-12, STEP)
    columns = {"time": time}
    for name, delay, tail, vdd in (("dq", dq_delay, dq_tail, vdd_dq), ("dqs", dqs_delay, dqs_tail, vdd_dqs)):
        columns[f"{name}_in"] = ramp_wave(time, EDGES, -0.1, 0.1, 2e-12)
        start_offset = 1e-12 + delay - rise / 2
        columns[f"{name}_out"] = ramp_wave(time, [edge + start_offset for edge in EDGES], 0.0, vdd, rise)
        columns[f"{name}_tail"] = np.full_like(time, tail)
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(columns[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return str(path)


def run(capsys, cases, reference="zero", prefix=None):
    argv = ["--reference", reference, "--start", str(START), "--stop", str(STOP)]
    for case in cases:
        argv += ["--case", *[str(item) for item in case]]
    if prefix:
        argv += ["--prefix", prefix]
    status = supply_difference.main(argv)
    output = capsys.readouterr()
    figures = {}
    for line in output.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures, output.err


def test_known_answer(tmp_path, capsys):
    zero = write_case(tmp_path / "zero.txt", 30e-12, 20e-12, 100e-6, 200e-6)
    low = write_case(tmp_path / "low.txt", 30e-12, 25e-12, 100e-6, 160e-6, vdd_dqs=VDD - 0.07)
    status, figures, _ = run(capsys, [("zero", VDD, VDD, zero), ("dqs_m70", VDD, VDD - 0.07, low)])
    assert status == 0
    assert figures["dqs_tail_ua_zero"] == pytest.approx(200, rel=1e-3)
    assert figures["dqs_delay_ps_zero"] == pytest.approx(20, abs=0.05)
    assert figures["dq_delay_ps_zero"] == pytest.approx(30, abs=0.05)
    assert figures["dqs_tail_ua_dqs_m70"] == pytest.approx(160, rel=1e-3)
    assert figures["dqs_tail_pct_dqs_m70"] == pytest.approx(-20, abs=0.05)
    assert figures["dqs_delay_ps_dqs_m70"] == pytest.approx(25, abs=0.05)
    assert figures["dqs_delay_pct_dqs_m70"] == pytest.approx(25, abs=0.3)
    assert figures["held_receiver_change_max_pct"] == pytest.approx(0, abs=0.2)
    assert "dq_tail_pct_dqs_m70" not in figures


def test_output_timed_at_its_own_supply(tmp_path, capsys):
    zero = write_case(tmp_path / "zero.txt", 30e-12, 20e-12, 100e-6, 200e-6)
    high = write_case(tmp_path / "high.txt", 30e-12, 20e-12, 100e-6, 200e-6, vdd_dqs=VDD + 0.07, rise=40e-12)
    status, figures, _ = run(capsys, [("zero", VDD, VDD, zero), ("dqs_p70", VDD, VDD + 0.07, high)])
    assert status == 0
    assert figures["dqs_delay_ps_dqs_p70"] == pytest.approx(20, abs=0.05)


def test_dq_supply_moved(tmp_path, capsys):
    zero = write_case(tmp_path / "zero.txt", 30e-12, 20e-12, 100e-6, 200e-6)
    high = write_case(tmp_path / "high.txt", 27e-12, 21e-12, 110e-6, 200e-6, vdd_dq=VDD + 0.035)
    status, figures, _ = run(capsys, [("zero", VDD, VDD, zero), ("dq_p35", VDD + 0.035, VDD, high)])
    assert status == 0
    assert figures["dq_tail_pct_dq_p35"] == pytest.approx(10, abs=0.05)
    assert figures["dq_delay_pct_dq_p35"] == pytest.approx(-10, abs=0.3)
    assert figures["held_receiver_change_max_pct"] == pytest.approx(5, abs=0.3)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_change_takes_the_largest_magnitude(tmp_path, capsys, order):
    zero = write_case(tmp_path / "zero.txt", 30e-12, 20e-12, 100e-6, 200e-6)
    small = write_case(tmp_path / "small.txt", 30e-12, 20e-12, 100e-6, 180e-6, vdd_dqs=VDD - 0.035)
    large = write_case(tmp_path / "large.txt", 30e-12, 20e-12, 100e-6, 260e-6, vdd_dqs=VDD + 0.07)
    moved = [("dqs_m35", VDD, VDD - 0.035, small), ("dqs_p70", VDD, VDD + 0.07, large)]
    if order:
        moved.reverse()
    status, figures, _ = run(capsys, [("zero", VDD, VDD, zero), *moved])
    assert status == 0
    assert figures["dqs_tail_change_max_pct"] == pytest.approx(30, abs=0.05)


def test_prefix(tmp_path, capsys):
    zero = write_case(tmp_path / "zero.txt", 30e-12, 20e-12, 100e-6, 200e-6)
    low = write_case(tmp_path / "low.txt", 30e-12, 20e-12, 100e-6, 150e-6, vdd_dqs=VDD - 0.07)
    status, figures, _ = run(capsys, [("zero", VDD, VDD, zero), ("dqs_m70", VDD, VDD - 0.07, low)],
                             prefix="shared_")
    assert status == 0
    assert figures["shared_dqs_tail_pct_dqs_m70"] == pytest.approx(-25, abs=0.05)


def test_case_moving_both_supplies_fails(tmp_path, capsys):
    zero = write_case(tmp_path / "zero.txt", 30e-12, 20e-12, 100e-6, 200e-6)
    both = write_case(tmp_path / "both.txt", 30e-12, 20e-12, 100e-6, 200e-6, vdd_dq=VDD + 0.035, vdd_dqs=VDD - 0.035)
    status, figures, error = run(capsys, [("zero", VDD, VDD, zero), ("both", VDD + 0.035, VDD - 0.035, both)])
    assert status == 1 and not figures
    assert "exactly one supply" in error


def test_missing_reference_fails(tmp_path, capsys):
    low = write_case(tmp_path / "low.txt", 30e-12, 20e-12, 100e-6, 150e-6)
    status, figures, error = run(capsys, [("dqs_m70", VDD, VDD - 0.07, low)])
    assert status == 1 and not figures
    assert "no reference case" in error


def test_missing_and_garbled_tables_fail(tmp_path, capsys):
    zero = write_case(tmp_path / "zero.txt", 30e-12, 20e-12, 100e-6, 200e-6)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time dq_in dq_out\n0 1 x\n1 2 3\n")
    for path in (str(tmp_path / "absent.txt"), str(garbled)):
        status, figures, error = run(capsys, [("zero", VDD, VDD, zero), ("dqs_m70", VDD, VDD - 0.07, path)])
        assert status == 1 and not figures
        assert "supply_difference:" in error


def test_missing_tail_column_fails(tmp_path, capsys):
    zero = write_case(tmp_path / "zero.txt", 30e-12, 20e-12, 100e-6, 200e-6)
    text = (tmp_path / "zero.txt").read_text().replace("dqs_tail", "dqs_other")
    (tmp_path / "renamed.txt").write_text(text)
    status, _, error = run(capsys, [("zero", VDD, VDD, zero), ("dqs_m70", VDD, VDD - 0.07, tmp_path / "renamed.txt")])
    assert status == 1
    assert "no column dqs_tail" in error


def test_non_positive_tail_fails(tmp_path, capsys):
    zero = write_case(tmp_path / "zero.txt", 30e-12, 20e-12, 100e-6, -5e-6)
    low = write_case(tmp_path / "low.txt", 30e-12, 20e-12, 100e-6, 150e-6, vdd_dqs=VDD - 0.07)
    status, _, error = run(capsys, [("zero", VDD, VDD, zero), ("dqs_m70", VDD, VDD - 0.07, low)])
    assert status == 1
    assert "not positive" in error
