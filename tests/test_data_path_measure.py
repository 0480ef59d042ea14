"""DQ path measurement tests"""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "measure"))

import data_path_measure as measure  # noqa: E402

STEP = 0.5e-12
UI = 125e-12
FIRST = 700e-12
CHANNEL = 60e-12
BITS = [1, 0, 1, 1, 0, 0, 1, 1, 1, 1, 0, 1, 0, 0, 0, 0]


def wave(time, edges, low, high, ramp=20e-12):
    """Starts at low and ramps through the midpoint at each (time, rising) edge."""
    value = np.full_like(time, low)
    for at, rising in edges:
        start, stop = (low, high) if rising else (high, low)
        ramp_part = np.clip((time - at) / ramp + 0.5, 0, 1)
        value = np.where(time >= at - ramp / 2, start + (stop - start) * ramp_part, value)
    return value


def sent(bits):
    return [(FIRST + index * UI + CHANNEL, direction > 0) for index, direction, _ in measure.sent_edges(bits)]


def signals(bits=BITS, rise=300e-12, fall=290e-12, extra=None, swap=False):
    """Pad, vref and sampler inputs for the bits, with each output edge delayed by rise or fall
    (plus extra[k] for edge k)."""
    time = np.arange(0, FIRST + (len(bits) + 8) * UI, STEP)
    pad_edges = sent(bits)
    pad = wave(time, pad_edges, 0.0, 0.4)
    vref = np.full_like(time, 0.2)
    extra = extra or {}
    out_edges = [(at + (rise if rising else fall) + extra.get(k, 0.0), rising)
                 for k, (at, rising) in enumerate(pad_edges)]
    d = wave(time, out_edges, 0.0, 0.7)
    d_b = 0.7 - d
    if swap:
        d, d_b = d_b, d
    return time, pad, vref, d, d_b


def run(bits=BITS, **options):
    return measure.path_edges(*signals(bits, **options), bits, FIRST, UI)


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_known_delays():
    print("data path: rise 300 ps, fall 290 ps")
    edges = run()
    figures = measure.summary(edges)
    assert figures["rise_delay_ps"] == pytest.approx(300.0, abs=0.05)
    assert figures["fall_delay_ps"] == pytest.approx(290.0, abs=0.05)
    assert figures["rise_fall_difference_ps"] == pytest.approx(10.0, abs=0.05)
    assert figures["spread_ps"] == pytest.approx(10.0, abs=0.05)
    assert [edge["rising"] for edge in edges] == [True, False] * 4
    assert [edge["bit"] for edge in edges] == [0, 1, 2, 4, 6, 10, 11, 12]
    assert [edge["run"] for edge in edges] == [None, 1, 1, 2, 2, 4, 1, 1]
    assert edges[0]["pad_s"] == pytest.approx(FIRST + CHANNEL, abs=0.05e-12)


def test_fall_slower_than_rise():
    print("data path: rise 290 ps, fall 300 ps")
    figures = measure.summary(run(rise=290e-12, fall=300e-12))
    assert figures["rise_fall_difference_ps"] == pytest.approx(-10.0, abs=0.05)


@pytest.mark.parametrize("late", [0, 5])
def test_spread_in_both_orders(late):
    print(f"data path: edge {late} later by 8 ps, edge 2 earlier by 3 ps")
    edges = run(rise=300e-12, fall=300e-12, extra={late: 8e-12, 2 if late else 5: -3e-12})
    figures = measure.summary(edges)
    assert figures["spread_ps"] == pytest.approx(11.0, abs=0.05)
    assert edges[late]["delay_s"] == pytest.approx(308e-12, abs=0.05e-12)


def test_swapped_outputs_fail():
    print("data path: d and d_b swapped")
    with pytest.raises(measure.MeasureError, match="wrong direction"):
        run(swap=True)


def test_pad_that_does_not_follow_the_bits_fails():
    print("data path: pad driven with other bits")
    other = [1, 1, 0, 1, 0, 0, 1, 1, 1, 1, 0, 1, 0, 0, 0, 0]
    with pytest.raises(measure.MeasureError):
        measure.path_edges(*signals(other), BITS, FIRST, UI)


def test_lost_output_edge_fails():
    print("data path: one output edge pair lost")
    time, pad, vref, d, d_b = signals()
    d = np.where((time > 1900e-12) & (time < 2150e-12), 0.0, d)
    with pytest.raises(measure.MeasureError):
        measure.path_edges(time, pad, vref, d, 0.7 - d, BITS, FIRST, UI)


def test_bad_bits_fail():
    with pytest.raises(measure.MeasureError):
        measure.parse_bits("10x1")
    with pytest.raises(measure.MeasureError):
        measure.parse_bits("")
    with pytest.raises(measure.MeasureError, match="rising and falling"):
        measure.summary([dict(rising=True, delay_s=1e-10)])


def test_command_line(tmp_path, capsys):
    print("data path: table through the command line")
    time, pad, vref, d, d_b = signals()
    path = tmp_path / "data_path.txt"
    write_table(path, {"time": time, "v(dq_pad)": pad, "v(vref)": vref, "v(sampler_d)": d, "v(sampler_d_b)": d_b})
    assert measure.main(["--waves", str(path), "--bits", "".join(map(str, BITS)), "--first-bit-ps", "700"]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line and not line.startswith("edge"))
    assert float(figures["rise_fall_difference_ps"]) == pytest.approx(10.0, abs=0.05)
    edges = [line.split(" = ")[1].split() for line in lines if line.startswith("edge = ")]
    assert len(edges) == 8
    assert edges[1][1] == "0" and float(edges[1][2]) == pytest.approx(290.0, abs=0.05)


def test_garbled_and_missing_tables_fail(tmp_path, capsys):
    print("data path: garbled, short and missing tables")
    arguments = ["--bits", "".join(map(str, BITS)), "--first-bit-ps", "700"]
    assert measure.main(["--waves", str(tmp_path / "none.txt")] + arguments) == 1

    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(dq_pad) v(vref) v(sampler_d) v(sampler_d_b)\n0 0 0.2 0 0.7\n1e-12 x 0.2 0 0.7\n"
                       "2e-12 0 0.2 0 0.7\n")
    assert measure.main(["--waves", str(garbled)] + arguments) == 1

    missing = tmp_path / "missing.txt"
    time, pad, vref, d, d_b = signals()
    write_table(missing, {"time": time, "v(dq_pad)": pad, "v(vref)": vref, "v(sampler_d)": d})
    assert measure.main(["--waves", str(missing)] + arguments) == 1
    assert "no column v(sampler_d_b)" in capsys.readouterr().err


def data_path_tcl(tmp_path, body):
    """Run a Tcl body with the data-path runs sourced."""
    import shutil
    import subprocess
    if shutil.which("tclsh") is None:
        pytest.fail("tclsh not found on PATH")
    root = pathlib.Path(__file__).resolve().parents[1]
    script = tmp_path / "run.tcl"
    script.write_text(f"source {root / 'benches' / 'common.tcl'}\nsource {root / 'benches' / 'data_path_runs.tcl'}\n"
                      f"{body}\n")
    return subprocess.run(["tclsh", str(script)], capture_output=True, text=True, timeout=60,
                          env={"PATH": "/usr/bin:/bin", "PDK_ROOT": "/kit"})


@pytest.mark.parametrize("pairs, least, greatest, worst", [
    ("1 2.0 2 -7.5 3 5.0", -7.5, 5.0, -7.5),
    ("1 -7.5 2 2.0 3 5.0", -7.5, 5.0, -7.5),
    ("1 7.5 2 -2.0 3 5.0", -2.0, 7.5, 7.5),
    ("1 -2.0 2 5.0 3 7.5", -2.0, 7.5, 7.5),
    ("0 3.1", 3.1, 3.1, 3.1),
])
def test_rise_fall_extremes_over_seeds(tmp_path, pairs, least, greatest, worst):
    print(f"extremes of {pairs}")
    run = data_path_tcl(tmp_path, f"set found [data_path_runs::extremes {{{pairs}}}]\n"
                        "foreach key {least greatest worst least_seed greatest_seed} {puts [dict get $found $key]}")
    assert run.returncode == 0, run.stderr
    values = run.stdout.split()
    assert [float(value) for value in values[:3]] == [least, greatest, worst]
    seeds = dict(zip(pairs.split()[1::2], pairs.split()[0::2]))
    assert values[3] == seeds[str(least)] and values[4] == seeds[str(greatest)]


@pytest.mark.parametrize("pairs", ["", "1", "1 2.0 2", "1 x"])
def test_rise_fall_extremes_refuse_bad_pairs(tmp_path, pairs):
    run = data_path_tcl(tmp_path, f"data_path_runs::extremes {{{pairs}}}")
    assert run.returncode != 0


def test_seed_list(tmp_path):
    print("whole seeds once each, 0 for no mismatch")
    run = data_path_tcl(tmp_path, "puts [data_path_runs::seeds 0,1,2,3,4]")
    assert run.returncode == 0 and run.stdout.split() == ["0", "1", "2", "3", "4"]
    for text in ["", "1,,2", "1,1", "-1", "1.5", "a"]:
        run = data_path_tcl(tmp_path, f"data_path_runs::seeds {{{text}}}")
        assert run.returncode != 0, text


@pytest.mark.parametrize("seed, code", [(0, 0), (3, 0), (0, 42)])
def test_seeded_deck(tmp_path, seed, code):
    print(f"deck of seed {seed} at code {code}: its header, seed option, mismatch switch and stop time")
    root = pathlib.Path(__file__).resolve().parents[1]
    cells = sorted((root / "build" / "cells").glob("*.spice"))
    if not cells:
        pytest.fail("build/cells is empty; run make cells first")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".include {cell}\n" for cell in cells))
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.option seed=99\n.temp 105\n.param vdd=0.665 rscale=1.2 cscale=1.2 vddq=0.475\n")
    folder = tmp_path / "path"
    body = f"""
source {root / 'benches' / 'model.tcl'}
set ::env(WIRE_DELAY) 2
set ::env(WIRE_SAMPLER) 2
set run [dict create corner ss dir {tmp_path} header {header} netlist {netlist} \\
    values [dict create vdd 0.665 temp 105 rscale 1.2 cscale 1.2 vddq 0.475]]
file mkdir {folder}
data_path_runs::deck $run {folder} [dict create high_v 0.3 bias_v 0.4] {seed} {code}
"""
    script = tmp_path / "deck.tcl"
    script.write_text(body)
    import subprocess
    run = subprocess.run(["tclsh", str(script)], capture_output=True, text=True, timeout=60,
                         env={"PATH": "/usr/bin:/bin", "PDK_ROOT": "/kit"})
    assert run.returncode == 0, run.stderr
    deck = (folder / "data_path.sp").read_text().splitlines()
    includes = [line for line in deck if line.startswith(".include")]
    params = [line for line in deck if line.startswith(".param mismatch")]
    seeds = [line for line in deck if "seed" in line and line.startswith(".option")]
    assert len(params) == 1
    if seed:
        assert includes[0] == f".include {tmp_path / 'header_noseed.spice'}"
        assert seeds == [".option seed=3"]
        assert params[0].startswith(".param mismatch=1 ")
        assert "seed" not in (tmp_path / "header_noseed.spice").read_text()
    else:
        assert includes[0] == f".include {header}"
        assert seeds == []
        assert params[0].startswith(".param mismatch=0 ")
    stop = 700 + 16 * 125 + 450 + 4 * code
    assert any(line.startswith(f"tran 1p {stop}p ") or line.startswith(f"tran 1p {stop}.0p ") for line in deck)
    sources = (folder / "data_path_sources.sp").read_text()
    section = sources.split(".lib deskew_code")[1].split(".endl")[0]
    levels = [line.split()[-1] for line in section.splitlines() if line.startswith("+ 0")]
    assert len(levels) == 7
    assert [level != "0" for level in levels] == [bool(code >> bit & 1) for bit in range(7)]
