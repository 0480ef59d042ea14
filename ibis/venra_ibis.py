#!/usr/bin/env python3
"""Venra IBIS writer"""

import argparse
import json
import os
import sys
import textwrap

import numpy as np

# Models: sweep pad, pin kind, termination state, description
MODELS = {
    "venra_dq_odt40": ("dq_on", "dq", "40 ohm termination to ground on"),
    "venra_dq_odt_off": ("dq_off", "dq", "termination off"),
    "venra_dqs_odt40": ("dqs_on", "dqs", "40 ohm termination to ground on"),
    "venra_dqs_odt_off": ("dqs_off", "dqs", "termination off"),
}
SELECTORS = {
    "venra_dq": ["venra_dq_odt40", "venra_dq_odt_off"],
    "venra_dqs": ["venra_dqs_odt40", "venra_dqs_odt_off"],
}
PINS = [
    ("1", "dq", "venra_dq"),
    ("2", "dqs_t", "venra_dqs"),
    ("3", "dqs_c", "venra_dqs"),
    ("4", "vdd_dq", "POWER"),
    ("5", "vss", "GND"),
]
COLUMNS = ("typ", "min", "max")
TABLE_ROWS = 91
trapezoid = getattr(np, "trapezoid", None) or getattr(np, "trapz")


def read_columns(path, names):
    """Read a wrdata table with a header line and return the named columns."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no data rows")
    header = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise ValueError(f"{path}: line {number} has {len(fields)} fields, the header {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}: line {number} is not numeric") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is not finite")
    columns = {}
    for name in names:
        if header.count(name) != 1:
            raise ValueError(f"{path}: column {name} appears {header.count(name)} times")
        columns[name] = data[:, header.index(name)]
    return columns


def crossing(x, y, level):
    """Return the first x at which y crosses level, by linear interpolation."""
    above = y >= level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if len(changes) == 0:
        raise ValueError(f"the receiver output never crosses {level:.4g} V")
    k = changes[0]
    return float(x[k] + (level - y[k]) * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))


def interpolate(x, y, at, what):
    """Interpolate y(x) at the points at, which the sweep must cover."""
    if np.any(np.diff(x) <= 0):
        raise ValueError(f"{what}: the sweep is not increasing")
    if at.min() < x[0] - 1e-9 or at.max() > x[-1] + 1e-9:
        raise ValueError(f"{what}: the table needs {at.min():.3f} to {at.max():.3f} V, the sweep covers "
                         f"{x[0]:.3f} to {x[-1]:.3f} V")
    return np.interp(at, x, y)


def ramp_capacitance(time, pad, current, sweep_pad, sweep_current, what):
    """Capacitance from the charge of a rise and a fall, less the DC current at each instant.

    The split between the two lies in the middle of the high plateau, where the pad must have settled.
    """
    swing = pad.max() - pad.min()
    if swing < 0.05:
        raise ValueError(f"{what}: the ramp swings only {swing * 1e3:.1f} mV")
    plateau = np.nonzero(pad > pad.max() - 0.01 * swing)[0]
    split = (plateau[0] + plateau[-1]) // 2
    if not plateau[0] < split < plateau[-1] or pad[-1] > pad.min() + 0.01 * swing:
        raise ValueError(f"{what}: the ramp has no high plateau or does not return")
    displacement = current - interpolate(sweep_pad, sweep_current, pad, what)
    peak = np.abs(displacement).max()
    for index in (split, -1):
        if abs(displacement[index]) > 0.01 * peak:
            raise ValueError(f"{what}: the pad current has not settled at {time[index] * 1e12:.1f} ps")
    rise = trapezoid(displacement[:split + 1], time[:split + 1]) / swing
    fall = -trapezoid(displacement[split:], time[split:]) / swing
    return float(rise), float(fall)


def build_tables(folder, corner, values, supply_max, deck):
    """Turn one corner's sweeps into the tables of every model."""
    vdd = values["vdd"]
    pads = [pad for pad, _, _ in MODELS.values()]
    names = ["pad"] + [f"{pad}_{part}" for pad in pads for part in ("total", "receiver")]
    sweep = read_columns(os.path.join(folder, "iv.txt"), names)
    capacitance = read_columns(os.path.join(folder, "capacitance.txt"), [f"{pad}_cap" for pad in pads])
    threshold = read_columns(os.path.join(folder, "threshold.txt"), ["pad", "dq_out", "dqs_out"])
    ramp = read_columns(os.path.join(folder, "ramp.txt"), ["time", "pad"] + [f"{pad}_total" for pad in pads])

    # Ground and power tables
    # The receiver's input current goes to the POWER clamp, because its input devices are PMOS on
    # the slice supply, and everything else at the pad (termination and pad) to the GND clamp.
    grid = np.linspace(-supply_max, 2 * supply_max, TABLE_ROWS)
    models = {}
    for model, (pad, kind, _) in MODELS.items():
        total = sweep[f"{pad}_total"]
        receiver = sweep[f"{pad}_receiver"]
        ground = interpolate(sweep["pad"], total - receiver, grid, f"{corner} {model} GND clamp")
        power = interpolate(sweep["pad"], receiver, vdd - grid, f"{corner} {model} POWER clamp")
        # C_comp from the rise and fall of the pad at the driver's edge rate, the AC figure as a check
        rise, fall = ramp_capacitance(ramp["time"], ramp["pad"], ramp[f"{pad}_total"], sweep["pad"], total,
                                      f"{corner} {model} ramp")
        c_comp = (rise + fall) / 2
        c_comp_ac = float(capacitance[f"{pad}_cap"][0])
        for value in (rise, fall, c_comp_ac):
            if not 1e-15 < value < 1e-11:
                raise ValueError(f"{corner} {model}: a C_comp of {value:.3g} F is not a pad capacitance")
        models[model] = {"gnd_clamp": ground.tolist(), "power_clamp": power.tolist(), "c_comp": c_comp,
                         "c_comp_rise": rise, "c_comp_fall": fall, "c_comp_ac": c_comp_ac}

    # Receiver thresholds: output at 10 % and 90 % of the supply
    thresholds = {}
    for kind in ("dq", "dqs"):
        output = threshold[f"{kind}_out"]
        low = crossing(threshold["pad"], output, 0.1 * vdd)
        high = crossing(threshold["pad"], output, 0.9 * vdd)
        if output[0] > output[-1]:
            raise ValueError(f"{corner}: the {kind} receiver inverts")
        thresholds[kind] = {"vinl": low, "vinh": high}
    # Termination at 0.1 V, as the receiver bench reads it
    termination_current = np.interp(0.1, sweep["pad"], sweep["dq_on_total"] - sweep["dq_on_receiver"])
    if not termination_current > 0:
        raise ValueError(f"{corner}: the termination draws no current at 0.1 V")
    vref = values["vref"]
    thresholds["dqs"]["vdiff"] = max(thresholds["dqs"]["vinh"] - vref, vref - thresholds["dqs"]["vinl"])
    return {"corner": corner, "values": values, "deck": deck, "grid": grid.tolist(),
            "termination_ohm": float(0.1 / termination_current),
            "models": models, "thresholds": thresholds}


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def relative(path):
    """Name a path from the project root where it lies inside it."""
    full = os.path.abspath(path)
    return os.path.relpath(full, ROOT) if full.startswith(ROOT + os.sep) else full


def comment_lines(text, indent="|   ", width=78):
    """Wrap text into IBIS comment lines."""
    lines, line = [], indent
    for word in text.split():
        if len(line) + len(word) + 1 > width and line.strip("| "):
            lines.append(line.rstrip())
            line = indent + "  "
        line += word + " "
    lines.append(line.rstrip())
    return lines


NOTES = (
    "The channel model holds the package, so the package and pin parasitics here are zero. C_comp holds the pad and "
    "ESD capacitance (200 fF nominal), the termination and the receiver input, from the charge of a rise and a "
    "fall of the pad between 0 V and the DQ high level at the DRAM driver's edge rate, less the DC current. Its "
    "min and max columns hold the smallest and largest value of the three corners, as IBIS orders C_comp by value. "
    "The GND Clamp holds the termination and every other ground-referenced current, the POWER Clamp the receiver "
    "input current, whose PMOS sit on vdd_dq. Vinl and Vinh are the receiver's nominal DC thresholds without "
    "mismatch, against a reference at the corner's DQ mid-swing."
)


def notes_lines():
    """The [Notes] keyword and its text, wrapped."""
    lines = textwrap.wrap(NOTES, width=78 - 16)
    return ["[Notes]         " + lines[0]] + [" " * 16 + line for line in lines[1:]]


def number(value, unit=""):
    return f"{value:.4e}{unit}"


def triple(values, unit=""):
    return "  ".join("NA" if value is None else number(value, unit) for value in values)


def write_ibis(path, corners, command):
    """Write the IBIS file from the tables of up to three corners (typ, min, max)."""
    typ = corners["typ"]
    grid = np.array(typ["grid"])
    for column, tables in corners.items():
        if tables is not None and not np.allclose(tables["grid"], grid):
            raise ValueError(f"the {column} tables use another voltage grid")
    present = [corners[column] for column in COLUMNS]

    def each(getter):
        return [None if tables is None else getter(tables) for tables in present]

    name = os.path.basename(path)
    if name != name.lower() or len(name) > 40:
        raise ValueError(f"{name}: an IBIS file name is lower case and at most 40 characters")
    lines = [
        "|" + "-" * 78,
        "| Generated file, do not edit.",
        "| Regenerate it with make ibis-file, which runs benches/ibis.tcl at tt, ss",
        "| and ff and then ibis/venra_ibis.py with the command",
        *comment_lines(command),
        "| from the ngspice sweeps of benches/ibis.tcl:",
    ]
    for column, tables in zip(COLUMNS, present):
        if tables is not None:
            values = tables["values"]
            lines += comment_lines(f"{column}: corner {tables['corner']} ({values['process']} models, "
                                   f"vdd {values['vdd']} V, {values['temp']} C, passives x{values['rscale']}), "
                                   f"deck {relative(tables['deck'])}")
    lines += [
        "|" + "-" * 78,
        "[IBIS Ver]      5.0",
        "[Comment Char]  |_char",
        f"[File Name]     {name}",
        "[File Rev]      1.0",
        "[Source]        ngspice DC and transient sweeps of the Venra slice's pad cells",
        "                (termination, receiver inputs, pad and ESD capacitance) on",
        "                the ASAP7 predictive BSIM-CMG models, pre-layout.",
        *notes_lines(),
        "[Disclaimer]    Pre-layout model on predictive device models.",
        "|",
        "[Component]     venra",
        "[Manufacturer]  Venra read data slice",
        "[Package]",
        "| variable  typ  min  max",
        "R_pkg  0.0  NA  NA",
        "L_pkg  0.0nH  NA  NA",
        "C_pkg  0.0pF  NA  NA",
        "|",
        "[Pin]  signal_name  model_name  R_pin  L_pin  C_pin",
    ]
    for pin, signal, model in PINS:
        lines.append(f"{pin}  {signal}  {model}" + ("  0.0  0.0nH  0.0pF" if model not in ("POWER", "GND") else ""))
    vdiff = typ["thresholds"]["dqs"]["vdiff"]
    lines += [
        "|",
        "[Diff Pin]  inv_pin  vdiff  tdelay_typ  tdelay_min  tdelay_max",
        f"2  3  {number(vdiff, 'V')}  0.0ns  NA  NA",
        "|",
    ]
    for selector, models in SELECTORS.items():
        lines.append(f"[Model Selector]  {selector}")
        for model in models:
            lines.append(f"{model}  {MODELS[model][1].upper()} input, {MODELS[model][2]}")
        lines.append("|")

    temperature = each(lambda tables: tables["values"]["temp"])
    supply = each(lambda tables: tables["values"]["vdd"])
    for model, (pad, kind, description) in MODELS.items():
        c_comp = [tables["models"][model]["c_comp"] for tables in present if tables is not None]
        c_columns = [c_comp[0], min(c_comp), max(c_comp)] if len(c_comp) > 1 else [c_comp[0], None, None]
        limits = typ["thresholds"][kind]
        lines += [
            "|" + "-" * 78,
            f"[Model]  {model}",
            "Model_type  Input",
            "Polarity  Non-Inverting",
            f"Vinl = {limits['vinl']:.4f}V",
            f"Vinh = {limits['vinh']:.4f}V",
            "| variable  typ  min  max",
            f"C_comp  {triple(c_columns, 'F')}",
            "|",
            "[Model Spec]",
            "| subparameter  typ  min  max",
            f"Vinl  {triple(each(lambda tables: tables['thresholds'][kind]['vinl']), 'V')}",
            f"Vinh  {triple(each(lambda tables: tables['thresholds'][kind]['vinh']), 'V')}",
            "|",
            "[Temperature Range]  " + "  ".join("NA" if value is None else f"{value:.1f}" for value in temperature),
            "[Voltage Range]  " + "  ".join("NA" if value is None else f"{value:.3f}V" for value in supply),
        ]
        for keyword, key, label in (("[GND Clamp]", "gnd_clamp", "pad voltage"),
                                    ("[POWER Clamp]", "power_clamp", "vdd_dq less pad voltage")):
            lines += [keyword, f"| {label}  I(typ)  I(min)  I(max)"]
            currents = each(lambda tables: tables["models"][model][key])
            for row, voltage in enumerate(grid):
                lines.append(f"{round(voltage, 6) + 0.0:.4f}V  " + triple([None if column is None else column[row]
                                                            for column in currents], "A"))
            lines.append("|")
    lines += ["[End]", ""]
    for line in lines:
        if len(line) > 120:
            raise ValueError(f"IBIS line longer than 120 characters: {line}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def spice_model(ibs_path, model_name, subcircuit):
    """Return a SPICE subcircuit (pad vdd) of one model's typical column, read with the IBIS parser."""
    from pyibisami.ibis.parser import parse_ibis_file

    with open(ibs_path) as handle:
        status, parsed = parse_ibis_file(handle.read())
    if status != "Success!":
        raise ValueError(f"{ibs_path}: {status}")
    if model_name not in parsed["models"]:
        raise ValueError(f"{ibs_path}: no model {model_name}")
    model = parsed["models"][model_name]
    curves = model.iv_data.curves
    lines = [f".subckt {subcircuit} pad vdd", f"ccomp pad 0 {model.ccomp[0]:.6e}"]
    if model.ccomp is None or not model.ccomp[0] > 0:
        raise ValueError(f"{ibs_path}: model {model_name} has no C_comp")
    for key, control in (("gnd_clamp", "v(pad)"), ("power_clamp", "v(vdd) - v(pad)")):
        if key not in curves:
            raise ValueError(f"{ibs_path}: model {model_name} has no {key} table")
        curve = curves[key]
        points = [f"{voltage:.6g}, {current:.6e}" for voltage, current in zip(curve.v, curve.i_typ)]
        lines.append(f"b{key} pad 0 i = pwl({control},")
        for first in range(0, len(points), 5):
            tail = "," if first + 5 < len(points) else ")"
            lines.append("+ " + ", ".join(points[first:first + 5]) + tail)
    lines.append(f".ends {subcircuit}")
    return "\n".join(lines) + "\n"


def check_file(ibs_path, tables, column):
    """Largest difference of a written column from this run's tables, in % of each table's peak."""
    from pyibisami.ibis.parser import parse_ibis_file

    with open(ibs_path) as handle:
        status, parsed = parse_ibis_file(handle.read())
    if status != "Success!":
        raise ValueError(f"{ibs_path}: {status}")
    table_error = 0.0
    c_comp_error = 0.0
    for model_name, data in tables["models"].items():
        if model_name not in parsed["models"]:
            raise ValueError(f"{ibs_path}: no model {model_name}")
        model = parsed["models"][model_name]
        for key in ("gnd_clamp", "power_clamp"):
            curve = model.iv_data.curves[key]
            if not np.allclose(curve.v, tables["grid"]):
                raise ValueError(f"{ibs_path}: {model_name} {key} uses another voltage grid")
            written = curve.current(column)
            current = np.array(data[key])
            peak = max(np.abs(current).max(), 1e-12)
            table_error = max(table_error, 100.0 * np.abs(written - current).max() / peak)
        # C_comp columns are ordered by value, so compare with the nearest written value
        nearest = min(model.ccomp, key=lambda value: abs(value - data["c_comp"]))
        c_comp_error = max(c_comp_error, 100.0 * abs(nearest - data["c_comp"]) / data["c_comp"])
    return table_error, c_comp_error


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    tables = commands.add_parser("tables", help="turn one corner's sweeps into tables")
    tables.add_argument("--folder", required=True)
    tables.add_argument("--corner", required=True)
    tables.add_argument("--values", required=True, help="JSON of the corner values and vref")
    tables.add_argument("--supply-max", type=float, required=True)
    tables.add_argument("--deck", required=True)
    tables.add_argument("--out", required=True)

    write = commands.add_parser("write", help="write the IBIS file")
    write.add_argument("--typ", required=True)
    write.add_argument("--min")
    write.add_argument("--max")
    write.add_argument("--out", required=True)

    spice = commands.add_parser("spice", help="write one model as a SPICE subcircuit")
    spice.add_argument("--ibs", required=True)
    spice.add_argument("--model", required=True)
    spice.add_argument("--subcircuit", required=True)
    spice.add_argument("--out", required=True)

    check = commands.add_parser("check", help="compare a written IBIS file with one corner's tables")
    check.add_argument("--ibs", required=True)
    check.add_argument("--tables", required=True)
    check.add_argument("--column", choices=COLUMNS, required=True)

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "tables":
            values = json.loads(arguments.values)
            for key in ("process", "vdd", "vddq", "temp", "rscale", "cscale", "vref"):
                if key not in values:
                    raise ValueError(f"corner values lack {key}")
            result = build_tables(arguments.folder, arguments.corner, values, arguments.supply_max,
                                  arguments.deck)
            with open(arguments.out, "w") as handle:
                json.dump(result, handle, indent=1)
            print(f"termination_ohm = {result['termination_ohm']:.2f}")
            for model, data in result["models"].items():
                print(f"{model}_c_comp_ff = {data['c_comp'] * 1e15:.2f}")
                print(f"{model}_c_comp_rise_ff = {data['c_comp_rise'] * 1e15:.2f}")
                print(f"{model}_c_comp_fall_ff = {data['c_comp_fall'] * 1e15:.2f}")
                print(f"{model}_c_comp_ac_ff = {data['c_comp_ac'] * 1e15:.2f}")
        elif arguments.command == "write":
            corners = {}
            for column in COLUMNS:
                path = getattr(arguments, column)
                if path is None:
                    corners[column] = None
                    continue
                with open(path) as handle:
                    corners[column] = json.load(handle)
            words = argv if argv is not None else sys.argv[1:]
            command = "python3 ibis/venra_ibis.py " + " ".join(
                relative(word) if os.path.exists(word) or os.sep in word else word for word in words)
            write_ibis(arguments.out, corners, command)
            print(f"wrote {arguments.out}", file=sys.stderr)
        elif arguments.command == "check":
            with open(arguments.tables) as handle:
                tables = json.load(handle)
            table_error, c_comp_error = check_file(arguments.ibs, tables, arguments.column)
            print(f"file_table_error_pct = {table_error:.3f}")
            print(f"file_c_comp_error_pct = {c_comp_error:.3f}")
        else:
            text = spice_model(arguments.ibs, arguments.model, arguments.subcircuit)
            with open(arguments.out, "w") as handle:
                handle.write(text)
    except (ValueError, OSError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
