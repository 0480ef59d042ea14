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
