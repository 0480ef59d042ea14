"""Power-down measurement tests"""

import numpy as np
import pytest

from measure import power_down as pd

VDD = 0.7
STEP = 0.5e-12
UI = 125e-12


def ramp_wave(time, edges, low, high, start_high=False, edge=20e-12):
    """A level toggling between low and high at each edge time, with linear edges."""
    value = np.full_like(time, high if start_high else low)
    level = high if start_high else low
    for when in edges:
        target = low if level == high else high
        ramp = np.clip((time - when) / edge, 0, 1)
        value = np.where(time >= when, level + (target - level) * ramp, value)
        level = target
    return value


def write_table(path, columns):
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[name] for name in names]), header=" ".join(names),
               comments="", fmt="%.9e")
    return str(path)


def wake_run(first=750e-12, bits=16, fall=None, late=None, kick=0.0, stray=None, stop=3.5e-9):
    """Receiver wake-up table: input edges every UI from first, outputs 20 ps (rise) and 24 ps
    (fall) later, the edges of late moved by its values, a bias kick decaying over 1 ns."""
    time = np.arange(0.0, stop, STEP)
    edges = [first + k * UI for k in range(bits)]
    delays = [(20e-12 if k % 2 == 0 else 24e-12) + (late or {}).get(k, 0.0) for k in range(bits)]
    table = {"time": time}
    table["dq_in"] = ramp_wave(time, edges, -0.1, 0.1)
    table["dqs_in"] = ramp_wave(time, edges, -0.1, 0.1)
    outputs = [edge + delay + 10e-12 for edge, delay in zip(edges, delays)]
    table["dq_out"] = ramp_wave(time, outputs, 0.0, VDD)
    table["dq_out_b"] = VDD - table["dq_out"]
    table["dqs_out"] = ramp_wave(time, sorted(outputs + (stray or [])), 0.0, VDD)
    if fall is None:
        table["power_down"] = np.zeros_like(time)
    else:
        table["power_down"] = ramp_wave(time, [fall - 10e-12], 0.0, VDD, start_high=True)
    bias = np.full_like(time, 0.25)
    if fall is not None:
        after = time >= fall
        bias[after] += kick * np.exp(-(time[after] - fall) / 1e-9)
    table["bias_dq"] = bias
    table["bias_dqs"] = 0.25 + (bias - 0.25) / 2
    asleep = np.zeros_like(time) if fall is None else (time < fall)
    table["dq_current"] = np.where(asleep, 2e-6, 800e-6)
    table["dqs_current"] = np.where(asleep, 1e-6, 1100e-6)
    table["bias_current"] = np.full_like(time, 30e-6)
    return table


def wake_arguments(tmp_path, runs, reference=None):
    args = ["wake", "--reference", write_table(tmp_path / "awake.txt", reference or wake_run()),
            "--vdd", str(VDD), "--first-edge", "750e-12", "--last-edge", "2.76e-9"]
    for lead, table in runs:
        args += ["--run", lead, write_table(tmp_path / f"lead_{lead}.txt", table)]
    return args


def run_main(capsys, args):
    status = pd.main(args)
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return status, figures, captured.err


def test_wake_gives_known_figures(tmp_path, capsys):
    print("three leads: 250 and 125 ps clean, 62.5 ps with its first edge 3 ps late")
    runs = [("250", wake_run(fall=500e-12, kick=6e-3)),
            ("125", wake_run(fall=625e-12, kick=6e-3, late={0: 0.4e-12})),
            ("62.5", wake_run(fall=687.5e-12, kick=6e-3, late={0: 3e-12}))]
    status, figures, err = run_main(capsys, wake_arguments(tmp_path, runs))
    assert status == 0, err
    assert figures["wake_time_ps"] == 125
    assert figures["wake_error_max_ps"] == pytest.approx(0.4, abs=0.05)
    assert figures["wake_error_ps_62p5"] == pytest.approx(3.0, abs=0.05)
    assert figures["dq_first_edge_error_ps_62p5"] == pytest.approx(3.0, abs=0.05)
    # 6 mV decaying over 1 ns is back within 1 mV after ln(6) ns
    assert figures["bias_kick_mv"] == pytest.approx(6.0, abs=0.05)
    assert figures["bias_dqs_kick_mv"] == pytest.approx(3.0, abs=0.05)
    assert figures["bias_recovery_ps"] == pytest.approx(1e3 * np.log(6), rel=0.01)
    assert figures["asleep_receiver_ua"] == pytest.approx(3.0, rel=1e-3)
    assert figures["awake_receiver_ua"] == pytest.approx(1900.0, rel=1e-3)
    assert figures["asleep_bias_ua"] == pytest.approx(30.0, rel=1e-3)
    assert figures["wake_strobe_edges"] == 0
    assert figures["asleep_dq_out_b_min_v"] == pytest.approx(VDD)


def test_wake_counts_a_stray_strobe_edge_and_a_late_edge_in_either_order(tmp_path, capsys):
    print("a strobe pulse after power_down falls, and a falling edge late where a rising one was early")
    runs = [("62.5", wake_run(fall=687.5e-12, late={1: 2e-12, 2: -0.5e-12})),
            ("250", wake_run(fall=500e-12, stray=[600e-12, 650e-12]))]
    status, figures, err = run_main(capsys, wake_arguments(tmp_path, runs))
    assert status == 0, err
    assert figures["wake_strobe_edges"] == 2
    assert figures["wake_error_ps_62p5"] == pytest.approx(2.0, abs=0.05)
    assert figures["wake_time_ps"] == 250


def test_wake_fails_when_the_longest_lead_fails(tmp_path, capsys):
    runs = [("250", wake_run(fall=500e-12, late={3: 1.5e-12}))]
    status, _, err = run_main(capsys, wake_arguments(tmp_path, runs))
    assert status == 1
    assert "longest lead" in err


def test_wake_refuses_a_lead_that_does_not_match_the_fall(tmp_path, capsys):
    runs = [("125", wake_run(fall=500e-12))]
    status, _, err = run_main(capsys, wake_arguments(tmp_path, runs))
    assert status == 1
    assert "ahead" in err


def test_wake_refuses_garbled_and_missing_input(tmp_path, capsys):
    good = wake_run(fall=500e-12)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time dq_in\n0 0.1\n1e-12 oops\n")
    args = wake_arguments(tmp_path, [("250", good)])
    args[args.index("--reference") + 1] = str(garbled)
    status, _, err = run_main(capsys, args)
    assert status == 1 and "unparsed" in err
    del good["bias_dqs"]
    status, _, err = run_main(capsys, wake_arguments(tmp_path, [("250", good)]))
    assert status == 1 and "bias_dqs" in err
    args = wake_arguments(tmp_path, [("250", wake_run(fall=500e-12))])
    args[-1] = str(tmp_path / "none.txt")
    status, _, err = run_main(capsys, args)
    assert status == 1 and "cannot read" in err


def test_a_missing_output_edge_fails():
    time = np.arange(0.0, 1e-9, STEP)
    inputs = ramp_wave(time, [200e-12, 325e-12], -0.1, 0.1)
    outputs = ramp_wave(time, [225e-12], 0.0, VDD)
    with pytest.raises(pd.MeasureError):
        pd.edge_delays(time, inputs, outputs, VDD, 100e-12, 900e-12)
    swapped = ramp_wave(time, [225e-12, 350e-12], 0.0, VDD, start_high=True)
    with pytest.raises(pd.MeasureError):
        pd.edge_delays(time, inputs, swapped, VDD, 100e-12, 900e-12)


def test_wake_time_takes_the_shortest_unbroken_lead_in_any_order():
    assert pd.wake_time({62.5: 1.5, 250: 0.2, 31.25: 0.3, 125: 0.5}, 1.0) == 125
    assert pd.wake_time({31.25: 0.3, 125: 0.5, 250: 0.2, 62.5: 0.9}, 1.0) == 31.25
    with pytest.raises(pd.MeasureError):
        pd.wake_time({250: 1.2, 125: 0.1}, 1.0)
    with pytest.raises(pd.MeasureError):
        pd.wake_time({}, 1.0)


def test_bias_kick_keeps_its_sign_and_fails_unrecovered():
    time = np.arange(0.0, 5e-9, 1e-12)
    bias = 0.25 - 8e-3 * np.exp(-(time - 1e-9) / 0.5e-9) * (time >= 1e-9)
    largest, recovery = pd.bias_kick(time, bias, 1e-9, 1e-3)
    assert largest == pytest.approx(-8e-3, rel=1e-3)
    assert recovery == pytest.approx(0.5e-9 * np.log(8), rel=0.01)
    slow = 0.25 + 8e-3 * (time >= 1e-9)
    with pytest.raises(pd.MeasureError):
        pd.bias_kick(time, slow, 1e-9, 1e-3)


def test_mean_power_weighs_each_supply_and_refuses_a_wrong_sign():
    time = np.linspace(0.0, 1e-9, 1001)
    currents = [np.full_like(time, 20e-6), np.full_like(time, 80e-6)]
    assert pd.mean_power(time, currents, [1.0, 1.0 / 8], 0.7, 0.2e-9, 0.8e-9) == pytest.approx(21e-6)
    with pytest.raises(pd.MeasureError):
        pd.mean_power(time, [-currents[0]], [1.0], 0.7, 0.2e-9, 0.8e-9)
    with pytest.raises(pd.MeasureError):
        pd.mean_power(time, currents, [1.0, 1.0], 0.7, 0.5e-9, 1.5e-9)


def test_duty_energy_adds_the_idle_power_of_the_gaps():
    assert pd.duty_energy(0.175e-12, 21e-6, 1.0) == pytest.approx(0.175e-12)
    assert pd.duty_energy(0.175e-12, 21e-6, 0.5) == pytest.approx(0.175e-12 + 21e-6 / 8e9)
    assert pd.duty_energy(0.175e-12, 21e-6, 0.1) == pytest.approx(0.175e-12 + 21e-6 * 9 / 8e9)
    for duty in (0.0, 1.5, -0.1):
        with pytest.raises(pd.MeasureError):
            pd.duty_energy(0.175e-12, 21e-6, duty)
    with pytest.raises(pd.MeasureError):
        pd.duty_energy(0.175e-12, -1e-6, 0.5)


def lane_read(start, fall=1000e-12, first=1150e-12, bits=32, stray=None, dq_glitch=None):
    """Lane read columns: preamble from first - 250 ps, toggles from first, postamble of half a cycle."""
    time = np.arange(0.0, 6e-9, 1e-12)
    last = first + bits * UI
    dqs = np.zeros_like(time)
    dqs[(time >= first - 2 * UI) & (time < last + UI)] = -0.2
    for k in range(bits):
        if k % 2 == 0:
            dqs[(time >= first + k * UI) & (time < first + (k + 1) * UI)] = 0.2
    if start == "idle":
        power_down = ramp_wave(time, [fall - 10e-12, last + UI + 290e-12], 0.0, VDD, start_high=True)
    else:
        power_down = np.zeros_like(time)
    data = ramp_wave(time, [first - 70e-12], -0.1, 0.1)
    received = {"strobe_received": (ramp_wave(time, stray or [], 0.0, VDD), dqs),
                "dq_received": (ramp_wave(time, (dq_glitch or []) + [first - 40e-12], 0.0, VDD), data)}
    return time, power_down, dqs, received


def test_lane_read_gives_the_lead_and_the_time_after_the_postamble():
    time, power_down, dqs, received = lane_read("idle", stray=[1050e-12, 1080e-12])
    found = pd.lane_read(time, power_down, dqs, received, VDD, "idle")
    assert found["lead"] == pytest.approx(150e-12, abs=1.5e-12)
    assert found["after_postamble"] == pytest.approx(300e-12, abs=1.5e-12)
    assert found["window"] == pytest.approx((450e-12, 950e-12), abs=1.5e-12)
    assert found["stray"] == {"strobe_received": 2, "dq_received": 0}
    glitch = lane_read("idle", dq_glitch=[1020e-12, 1040e-12])
    assert pd.lane_read(*glitch[:3], glitch[3], VDD, "idle")["stray"] == {"strobe_received": 0, "dq_received": 2}
    assert pd.lane_read(*lane_read("seamless")[:3], lane_read("seamless")[3], VDD, "seamless") is None


def test_lane_read_refuses_a_wrong_power_down():
    time, power_down, dqs, received = lane_read("idle")
    with pytest.raises(pd.MeasureError):
        pd.lane_read(time, power_down, dqs, received, VDD, "seamless")
    with pytest.raises(pd.MeasureError):
        pd.lane_read(time, np.zeros_like(time), dqs, received, VDD, "idle")
    late = lane_read("idle", fall=1300e-12)
    with pytest.raises(pd.MeasureError):
        pd.lane_read(*late[:3], late[3], VDD, "idle")
    early = lane_read("idle", fall=600e-12)
    with pytest.raises(pd.MeasureError):
        pd.lane_read(*early[:3], early[3], VDD, "idle")


def test_lane_read_ignores_the_first_point_of_a_seamless_read_but_not_a_later_pulse():
    time, power_down, dqs, received = lane_read("seamless")
    power_down = power_down.copy()
    power_down[0] = 0.52 * VDD
    assert pd.lane_read(time, power_down, dqs, received, VDD, "seamless") is None
    power_down[(time > 2e-9) & (time < 2.1e-9)] = VDD
    with pytest.raises(pd.MeasureError):
        pd.lane_read(time, power_down, dqs, received, VDD, "seamless")
