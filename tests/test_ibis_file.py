# IBIS writer and file tests

import importlib.util
import json
import os
import re

import numpy as np
import pytest

from pyibisami.ibis.file import IBISModel
from pyibisami.ibis.parser import parse_ibis_file

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Load the writer by path, because another installed package may be named ibis
spec = importlib.util.spec_from_file_location("venra_ibis", os.path.join(ROOT, "ibis", "venra_ibis.py"))
venra_ibis = importlib.util.module_from_spec(spec)
spec.loader.exec_module(venra_ibis)
COMMITTED = os.path.join(ROOT, "ibis", "venra.ibs")
PADS = ["dq_on", "dq_off", "dqs_on", "dqs_off"]
SUPPLY_MAX = 0.735


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in np.column_stack(columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def synthetic_sweeps(folder, ohm, c_comp, vdd, threshold, settle=None):
    """Sweeps of ideal pads: a resistor when on, a diode-like clamp when off, a leaky receiver.

    The AC capacitance is 1 fF above the transient one, and the off pads carry 4 fF more.
    """
    def dc_current(name, pad):
        receiver = 1e-9 * (pad - vdd)
        termination = pad / ohm if name.endswith("_on") else -0.01 * np.maximum(0.0, -pad)
        return termination + receiver, receiver

    pad = np.arange(-0.9, 1.6 + 1e-9, 0.005)
    names, columns = ["v-sweep", "pad"], [pad, pad]
    for name in PADS:
        names += [f"{name}_total", f"{name}_receiver"]
        columns += list(dc_current(name, pad))
    write_table(os.path.join(folder, "iv.txt"), names, columns)
    write_table(os.path.join(folder, "capacitance.txt"), ["frequency"] + [f"{name}_cap" for name in PADS],
                [np.array([4e9])] + [np.array([c_comp + 1e-15 + (4e-15 if name.endswith("_off") else 0.0)])
                                     for name in PADS])

    # Rise and fall of 0.25 V in 31.25 ps, each followed by a 300 ps hold
    time = np.arange(0.0, 662.5e-12, 0.1e-12)
    ramp = 31.25e-12
    pad = 0.25 * np.interp(time, [0, 150e-12, 150e-12 + ramp, 450e-12 + ramp, 450e-12 + 2 * ramp], [0, 0, 1, 1, 0])
    slope = np.where((time > 150e-12) & (time < 150e-12 + ramp), 0.25 / ramp, 0.0)
    slope -= np.where((time > 450e-12 + ramp) & (time < 450e-12 + 2 * ramp), 0.25 / ramp, 0.0)
    names, columns = ["time", "pad"], [time, pad]
    for name in PADS:
        capacitance = c_comp + (4e-15 if name.endswith("_off") else 0.0)
        displacement = capacitance * slope
        if settle is not None:
            displacement = displacement + 1e-4 * np.exp(-time / settle)
        names.append(f"{name}_total")
        columns.append(dc_current(name, pad)[0] + displacement)
    write_table(os.path.join(folder, "ramp.txt"), names, columns)
    sweep = np.arange(threshold - 0.03, threshold + 0.03, 0.0002)
    output = vdd / (1.0 + np.exp(-(sweep - threshold) / 0.001))
    write_table(os.path.join(folder, "threshold.txt"), ["v-sweep", "pad", "dq_out", "dqs_out"],
                [sweep, sweep, output, output])


CORNERS = {
    "tt": {"process": "TT", "vdd": 0.70, "vddq": 0.5, "temp": 25, "rscale": 1.0, "cscale": 1.0, "vref": 0.124,
           "ohm": 40.0, "c_comp": 210e-15},
    "ss": {"process": "SS", "vdd": 0.665, "vddq": 0.475, "temp": 105, "rscale": 1.2, "cscale": 1.2, "vref": 0.131,
           "ohm": 50.0, "c_comp": 250e-15},
    "ff": {"process": "FF", "vdd": 0.735, "vddq": 0.525, "temp": 0, "rscale": 0.8, "cscale": 0.8, "vref": 0.115,
           "ohm": 32.0, "c_comp": 170e-15},
}


@pytest.fixture
def tables(tmp_path):
    paths = {}
    for corner, values in CORNERS.items():
        folder = tmp_path / corner
        folder.mkdir()
        synthetic_sweeps(str(folder), values["ohm"], values["c_comp"], values["vdd"], values["vref"])
        paths[corner] = str(tmp_path / f"{corner}.json")
        corner_values = {key: value for key, value in values.items() if key not in ("ohm", "c_comp")}
        assert venra_ibis.main(["tables", "--folder", str(folder), "--corner", corner, "--values",
                                json.dumps(corner_values), "--supply-max", str(SUPPLY_MAX),
                                "--deck", str(folder / "sweeps.sp"), "--out", paths[corner]]) == 0
    return paths


def test_tables_known_answers(tables):
    print("synthetic sweeps give the resistor, the receiver leak and the thresholds")
    with open(tables["tt"]) as handle:
        result = json.load(handle)
    grid = np.array(result["grid"])
    assert len(grid) <= 100
    assert grid[0] == pytest.approx(-SUPPLY_MAX) and grid[-1] == pytest.approx(2 * SUPPLY_MAX)
    model = result["models"]["venra_dq_odt40"]
    assert np.allclose(model["gnd_clamp"], grid / 40.0, rtol=1e-6, atol=1e-12)
    # The POWER clamp column is vdd less the pad, and the receiver leak is 1 nA/V below vdd.
    assert np.allclose(model["power_clamp"], -1e-9 * grid, atol=1e-15)
    assert model["c_comp"] == pytest.approx(210e-15, rel=1e-3)
    assert model["c_comp_rise"] == pytest.approx(210e-15, rel=1e-3)
    assert model["c_comp_fall"] == pytest.approx(210e-15, rel=1e-3)
    assert model["c_comp_ac"] == pytest.approx(211e-15)
    assert result["models"]["venra_dq_odt_off"]["c_comp"] == pytest.approx(214e-15, rel=1e-3)
    off = np.array(result["models"]["venra_dq_odt_off"]["gnd_clamp"])
    assert off[0] == pytest.approx(-0.01 * SUPPLY_MAX) and off[-1] == pytest.approx(0.0, abs=1e-12)
    assert result["termination_ohm"] == pytest.approx(40.0, rel=1e-6)
    assert result["thresholds"]["dq"]["vinl"] == pytest.approx(0.124 + 0.001 * np.log(1 / 9), abs=2e-5)
    assert result["thresholds"]["dq"]["vinh"] == pytest.approx(0.124 + 0.001 * np.log(9), abs=2e-5)


def test_written_file_parses_with_every_column(tables, tmp_path):
    print("the written file parses with pyibis-ami and holds the three corners")
    path = tmp_path / "venra.ibs"
    assert venra_ibis.main(["write", "--typ", tables["tt"], "--min", tables["ss"], "--max", tables["ff"],
                            "--out", str(path)]) == 0
    status, parsed = parse_ibis_file(path.read_text())
    assert status == "Success!"
    assert set(parsed["models"]) == set(venra_ibis.MODELS)
    assert set(parsed["model_selectors"]) == {"venra_dq", "venra_dqs"}
    model = parsed["models"]["venra_dq_odt40"]
    curve = model.iv_data.curves["gnd_clamp"]
    at = np.argmin(np.abs(curve.v - 0.49))
    voltage = curve.v[at]
    assert curve.i_typ[at] == pytest.approx(voltage / 40.0, rel=1e-4)
    assert curve.i_min[at] == pytest.approx(voltage / 50.0, rel=1e-4)
    assert curve.i_max[at] == pytest.approx(voltage / 32.0, rel=1e-4)
    assert model.ccomp == pytest.approx([210e-15, 170e-15, 250e-15], rel=1e-3)
    assert model.zin == pytest.approx(40.0, rel=1e-3)


def test_spice_model_from_parsed_file(tables, tmp_path):
    print("the SPICE model carries C_comp and both tables of the typical column")
    path = tmp_path / "venra_tt.ibs"
    assert venra_ibis.main(["write", "--typ", tables["tt"], "--out", str(path)]) == 0
    text = venra_ibis.spice_model(str(path), "venra_dq_odt40", "pin")
    assert re.match(r"\.subckt pin pad vdd\nccomp pad 0 2\.(09|10)\d+e-13\n", text)
    assert "bgnd_clamp pad 0 i = pwl(v(pad)," in text
    assert "bpower_clamp pad 0 i = pwl(v(vdd) - v(pad)," in text
    assert "0.49, 1.225000e-02" in text
    assert text.count(",") == 2 * 2 * venra_ibis.TABLE_ROWS
    with pytest.raises(ValueError, match="no model"):
        venra_ibis.spice_model(str(path), "nomodel", "pin")


def test_check_against_written_columns(tables, tmp_path):
    print("each corner matches its own column of the written file and no other")
    path = tmp_path / "venra.ibs"
    assert venra_ibis.main(["write", "--typ", tables["tt"], "--min", tables["ss"], "--max", tables["ff"],
                            "--out", str(path)]) == 0
    loaded = {}
    for corner in CORNERS:
        with open(tables[corner]) as handle:
            loaded[corner] = json.load(handle)
    for corner, column in (("tt", "typ"), ("ss", "min"), ("ff", "max")):
        table_error, c_comp_error = venra_ibis.check_file(str(path), loaded[corner], column)
        assert table_error < 0.01 and c_comp_error < 0.01
    # 40 ohm against 50 ohm is 20 % of the 40 ohm current
    table_error, _ = venra_ibis.check_file(str(path), loaded["tt"], "min")
    assert table_error == pytest.approx(20.0, rel=1e-3)
    table_error, _ = venra_ibis.check_file(str(path), loaded["ss"], "typ")
    assert table_error == pytest.approx(25.0, rel=1e-3)


def test_bad_sweeps_fail(tmp_path):
    print("missing, garbled and short sweeps fail")
    folder = tmp_path / "bad"
    folder.mkdir()
    values = {key: value for key, value in CORNERS["tt"].items() if key not in ("ohm", "c_comp")}
    arguments = ["tables", "--folder", str(folder), "--corner", "tt", "--values", json.dumps(values),
                 "--supply-max", str(SUPPLY_MAX), "--deck", "sweeps.sp", "--out", str(tmp_path / "out.json")]
    assert venra_ibis.main(arguments) == 1
    synthetic_sweeps(str(folder), 40.0, 210e-15, 0.7, 0.124)
    lines = (folder / "iv.txt").read_text().splitlines()
    (folder / "iv.txt").write_text("\n".join(lines[:20] + ["0.1 0.1 garbled"] + lines[20:]) + "\n")
    with pytest.raises(ValueError, match="fields"):
        venra_ibis.build_tables(str(folder), "tt", values, SUPPLY_MAX, "sweeps.sp")
    (folder / "iv.txt").write_text("\n".join(lines[:200]) + "\n")
    with pytest.raises(ValueError, match="sweep covers"):
        venra_ibis.build_tables(str(folder), "tt", values, SUPPLY_MAX, "sweeps.sp")
    synthetic_sweeps(str(folder), 40.0, 210e-15, 0.7, 0.124, settle=1e-9)
    with pytest.raises(ValueError, match="not settled"):
        venra_ibis.build_tables(str(folder), "tt", values, SUPPLY_MAX, "sweeps.sp")
    missing = dict(values)
    del missing["vref"]
    assert venra_ibis.main(arguments[:6] + [json.dumps(missing)] + arguments[7:]) == 1


def rows_of(text, model, keyword):
    """The raw data lines of one table of one model in the file text."""
    block = text.split(f"[Model]  {model}\n", 1)[1]
    table = block.split(keyword + "\n", 1)[1]
    return [line.split() for line in table.splitlines()[1:] if re.match(r"^-?\d", line)][:91]


def test_committed_file():
    print(f"the committed {os.path.relpath(COMMITTED, ROOT)} parses and holds the written tables")
    with open(COMMITTED) as handle:
        text = handle.read()
    status, parsed = parse_ibis_file(text)
    assert status == "Success!"
    assert set(parsed["models"]) == set(venra_ibis.MODELS)
    ibis_model = IBISModel(COMMITTED)
    assert ibis_model.get_model_names("venra_dq") == ["venra_dq_odt40", "venra_dq_odt_off"]
    assert ibis_model.get_model_names("venra_dqs") == ["venra_dqs_odt40", "venra_dqs_odt_off"]
    assert "Generated file" in text and "benches/ibis.tcl" in text
    for name, model in parsed["models"].items():
        assert model.mtype == "Input"
        assert len(model.ccomp) == 3
        assert 100e-15 < model.ccomp[1] <= model.ccomp[0] <= model.ccomp[2] < 400e-15
        for keyword, key in (("[GND Clamp]", "gnd_clamp"), ("[POWER Clamp]", "power_clamp")):
            curve = model.iv_data.curves[key]
            rows = rows_of(text, name, keyword)
            assert len(curve.v) == len(rows) == venra_ibis.TABLE_ROWS
            for at in (0, 30, 45, 90):
                row = [float(field.rstrip("VA")) for field in rows[at]]
                assert curve.v[at] == pytest.approx(row[0])
                assert [curve.i_typ[at], curve.i_min[at], curve.i_max[at]] == pytest.approx(row[1:], rel=1e-9)
    on = parsed["models"]["venra_dq_odt40"].iv_data.curves["gnd_clamp"]
    at = np.argmin(np.abs(on.v - 0.2))
    resistance = on.v[at] / np.array([on.i_typ[at], on.i_min[at], on.i_max[at]])
    assert 36 < resistance[0] < 44
    assert resistance[1] > resistance[0] > resistance[2]
