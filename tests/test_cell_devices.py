"""Leaf cell netlists against their recorded device listings."""
import pathlib

import pytest

from cell_devices import device_lines

ROOT = pathlib.Path(__file__).resolve().parents[1]
LISTINGS = ROOT / "tests" / "cases" / "cell_devices"
CELLS = sorted(path.stem for path in (ROOT / "cells").glob("*.sch"))


def test_every_cell_has_a_listing():
    assert CELLS
    assert sorted(path.stem for path in LISTINGS.glob("*.txt")) == CELLS


@pytest.mark.parametrize("cell", CELLS)
def test_netlist_keeps_its_devices_in_order(cell):
    # Mismatch draws follow the device order, so order counts too
    netlist = ROOT / "build" / "cells" / f"{cell}.spice"
    recorded = (LISTINGS / f"{cell}.txt").read_text().splitlines()[1:]
    assert device_lines(netlist) == recorded


def test_listing_drops_names_only(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell a b vdd vss\nN7 a b vss vss nmos_rvt l=20n nfin=1 m=1\nC3 a vss 1f\n.ends\n")
    assert device_lines(netlist) == [".subckt cell a b vdd vss", "N a b vss vss nmos_rvt l=20n nfin=1 m=1", "C a vss 1f"]


def test_listing_refuses_a_file_without_subcircuit(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("N1 a b vss vss nmos_rvt\n")
    with pytest.raises(ValueError):
        device_lines(netlist)


def test_listing_refuses_a_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        device_lines(tmp_path / "none.spice")


def drawing_counts(text):
    """Wires, devices and net-label pins of an xschem schematic."""
    lines = text.splitlines()
    wires = sum(line.startswith("N ") for line in lines)
    devices = sum(line.startswith("C {asap7/") for line in lines)
    labels = sum(line.startswith("C {devices/lab_pin.sym}") for line in lines)
    return wires, devices, labels


@pytest.mark.parametrize("cell", CELLS)
def test_schematic_is_drawn_with_wires(cell):
    # A grid of devices joined only by labels has no wire and four labels a device
    wires, devices, labels = drawing_counts((ROOT / "cells" / f"{cell}.sch").read_text())
    assert devices > 0
    assert wires >= devices
    assert labels <= wires / 2


def test_drawing_counts_catch_a_label_grid():
    grid = "\n".join(["C {asap7/nfet.sym} 0 0 0 0 {name=N1}"]
                     + ["C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=a}"] * 4)
    assert drawing_counts(grid) == (0, 1, 4)
