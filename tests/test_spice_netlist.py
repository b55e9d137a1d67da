import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import spice_netlist  # noqa: E402

LIBRARY = """
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
.ends
"""
LIBERTY = """
cell ("sky130_fd_sc_hd__nand2_1") {
  pin ("A") { direction : "input"; }
  pin ("Y") { direction : "output"; }
}
cell ("sky130_fd_sc_hd__conb_1") {
  pin ("HI") { direction : "output"; }
  pin ("LO") { direction : "output"; }
}
"""


def design(cells, ports):
    return {"modules": {"top": {"ports": ports, "cells": cells, "netnames": {}}}}


def nand(a, b, y):
    return {"type": "sky130_fd_sc_hd__nand2_1", "connections": {"A": [a], "B": [b], "Y": [y]}}


@pytest.fixture
def kit(tmp_path):
    (tmp_path / "cells.spice").write_text(LIBRARY)
    (tmp_path / "cells.lib").write_text(LIBERTY)
    return spice_netlist.cell_ports(tmp_path / "cells.spice"), spice_netlist.output_pins(tmp_path / "cells.lib")


PORTS = {"a": {"direction": "input", "bits": [2]}, "b": {"direction": "input", "bits": [3]},
         "y": {"direction": "output", "bits": [4]}}


def test_pins_follow_the_kit_order_and_the_port_order(kit):
    ports, outputs = kit
    text = spice_netlist.convert(design({"g": nand(3, 2, 4)}, PORTS), ports, outputs, "top", ["y", "b", "a"])
    assert ".subckt top VDD VSS y b a" in text
    assert "x0 b a VSS VSS VDD VDD y sky130_fd_sc_hd__nand2_1" in text


def test_an_open_output_gets_its_own_net(kit):
    ports, outputs = kit
    cells = {"g": nand(2, 3, 4), "t": {"type": "sky130_fd_sc_hd__conb_1", "connections": {"HI": [5]}}}
    text = spice_netlist.convert(design(cells, PORTS), ports, outputs, "top", ["a", "b", "y"])
    assert "VSS VSS VDD VDD n5 open_1_LO sky130_fd_sc_hd__conb_1" in text


def test_an_open_input_is_refused(kit):
    ports, outputs = kit
    cells = {"g": {"type": "sky130_fd_sc_hd__nand2_1", "connections": {"A": [2], "Y": [4]}}}
    with pytest.raises(SystemExit, match="input B"):
        spice_netlist.convert(design(cells, PORTS), ports, outputs, "top", ["a", "b", "y"])


def test_two_ports_on_one_net_are_refused(kit):
    ports, outputs = kit
    aliased = dict(PORTS, z={"direction": "output", "bits": [4]})
    with pytest.raises(SystemExit, match="one net"):
        spice_netlist.convert(design({"g": nand(2, 3, 4)}, aliased), ports, outputs, "top", ["a", "b", "y", "z"])


def test_a_constant_pin_is_refused(kit):
    ports, outputs = kit
    with pytest.raises(SystemExit, match="constant"):
        spice_netlist.convert(design({"g": nand(2, "1", 4)}, PORTS), ports, outputs, "top", ["a", "b", "y"])


def test_a_wrong_port_list_is_refused(kit):
    ports, outputs = kit
    with pytest.raises(SystemExit, match="differ"):
        spice_netlist.convert(design({"g": nand(2, 3, 4)}, PORTS), ports, outputs, "top", ["a", "y"])


def test_an_unknown_cell_is_refused(kit):
    ports, outputs = kit
    cells = {"g": {"type": "nokit_nand2", "connections": {"A": [2], "B": [3], "Y": [4]}}}
    with pytest.raises(SystemExit, match="not in the kit"):
        spice_netlist.convert(design(cells, PORTS), ports, outputs, "top", ["a", "b", "y"])
