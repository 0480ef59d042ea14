# IBIS pad comparison tests

import numpy as np
import pytest

from measure import ibis_compare

UI = 125e-12
RAMP = 31.25e-12
HIGH = 0.25


def pattern(time, bits, shift=0.0):
    """Trapezoidal NRZ wave of the bits, 0 V to HIGH, edges RAMP long."""
    wave = np.zeros_like(time)
    level = 0
    for index, bit in enumerate(bits):
        if bit != level:
            begin = index * UI + shift
            ramp = np.clip((time - begin) / RAMP, 0.0, 1.0)
            wave += (bit - level) * HIGH * ramp
            level = bit
    return wave


def write_waves(path, time, pins):
    names = ["time"]
    columns = [time]
    for pin, (transistor, ibis) in pins.items():
        names += [f"{pin}_transistor", f"{pin}_ibis"]
        columns += [transistor, ibis]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in np.column_stack(columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


TIME = np.arange(0.0, 2e-9, 0.5e-12)
BITS = [0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 0, 1]


def test_equal_waves_give_zero():
    print("equal waveforms")
    wave = pattern(TIME, BITS)
    assert ibis_compare.pad_error(TIME, wave, wave)["error_pct"] == 0.0


def test_known_offset():
    print("a 10 mV offset over part of the run")
    wave = pattern(TIME, BITS)
    ibis = wave + np.where((TIME > 0.5e-9) & (TIME < 0.6e-9), 0.010, 0.0)
    result = ibis_compare.pad_error(TIME, wave, ibis)
    assert result["swing_v"] == pytest.approx(HIGH)
    assert result["error_pct"] == pytest.approx(4.0, rel=1e-9)
    assert 0.5e-9 < result["at_s"] < 0.6e-9


def test_factor_of_two_and_sign():
    print("a doubled and a negated waveform")
    wave = pattern(TIME, BITS)
    assert ibis_compare.pad_error(TIME, wave, 2 * wave)["error_pct"] == pytest.approx(100.0)
    assert ibis_compare.pad_error(TIME, wave, -wave)["error_pct"] == pytest.approx(200.0)
    assert ibis_compare.pad_error(TIME, 2 * wave, wave)["error_pct"] == pytest.approx(50.0)


def test_time_shift():
    print("a 5 ps shift moves a 31.25 ps edge of 250 mV by 40 mV")
    wave = pattern(TIME, BITS)
    shifted = pattern(TIME, BITS, shift=5e-12)
    assert ibis_compare.pad_error(TIME, wave, shifted)["error_pct"] == pytest.approx(16.0, rel=1e-3)


def test_window():
    print("the window leaves out an early difference")
    wave = pattern(TIME, BITS)
    ibis = wave + np.where(TIME < 0.2e-9, 0.05, 0.0)
    assert ibis_compare.pad_error(TIME, wave, ibis)["error_pct"] == pytest.approx(20.0)
    assert ibis_compare.pad_error(TIME, wave, ibis, start=0.3e-9)["error_pct"] == 0.0


def test_worst_pin_in_both_orders(tmp_path):
    print("the worst pin wins whichever comes first")
    wave = pattern(TIME, BITS)
    small = wave + np.where(TIME > 1e-9, 0.0025, 0.0)
    large = wave + np.where(TIME > 1e-9, 0.0075, 0.0)
    for first, second in ((small, large), (large, small)):
        path = tmp_path / "waves.txt"
        write_waves(path, TIME, {"dq": (wave, first), "dqs_t": (wave, second)})
        figures, worst = ibis_compare.compare(str(path), ["dq", "dqs_t"])
        assert max(figures[pin]["error_pct"] for pin in figures) == pytest.approx(3.0)
        assert figures[worst]["error_pct"] == pytest.approx(3.0)


def test_main_prints_figures(tmp_path, capsys):
    print("the command prints every pin and the worst")
    wave = pattern(TIME, BITS)
    path = tmp_path / "waves.txt"
    write_waves(path, TIME, {"dq": (wave, wave + 0.005)})
    assert ibis_compare.main(["--waves", str(path), "--pins", "dq"]) == 0
    output = capsys.readouterr().out
    assert "dq_swing_mv = 250.00" in output
    assert "pad_error_pct = 2.000" in output


def test_flat_pad_fails():
    print("a pad that never moves")
    flat = np.zeros_like(TIME)
    with pytest.raises(ValueError, match="swings only"):
        ibis_compare.pad_error(TIME, flat, flat)


def test_missing_and_garbled_inputs(tmp_path, capsys):
    print("missing file, garbled line, missing column, time going back, a repeated time")
    assert ibis_compare.main(["--waves", str(tmp_path / "none.txt"), "--pins", "dq"]) == 1
    wave = pattern(TIME, BITS)
    path = tmp_path / "waves.txt"
    write_waves(path, TIME, {"dq": (wave, wave)})
    lines = path.read_text().splitlines()
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines[:50] + ["1.0e-10 0.1 nan-ish"] + lines[50:]) + "\n")
    with pytest.raises(ValueError, match="fields|numeric"):
        ibis_compare.read_waves(str(garbled), ["dq"])
    with pytest.raises(ValueError, match="dqs_t_transistor"):
        ibis_compare.read_waves(str(path), ["dqs_t"])
    backwards = tmp_path / "backwards.txt"
    backwards.write_text("\n".join([lines[0]] + lines[1:10][::-1]) + "\n")
    with pytest.raises(ValueError, match="time does not increase"):
        ibis_compare.read_waves(str(backwards), ["dq"])
    repeated = tmp_path / "repeated.txt"
    repeated.write_text("\n".join(lines[:10] + [lines[9]] + lines[10:]) + "\n")
    assert len(ibis_compare.read_waves(str(repeated), ["dq"])[0]) == len(TIME) + 1
    truncated = tmp_path / "truncated.txt"
    truncated.write_text(lines[0] + "\n")
    with pytest.raises(ValueError, match="data rows"):
        ibis_compare.read_waves(str(truncated), ["dq"])
    with pytest.raises(ValueError, match="no pin"):
        ibis_compare.compare(str(path), [])
