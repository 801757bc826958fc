import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("to_spice", Path(__file__).resolve().parent.parent / "rtl" / "to_spice.py")
to_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(to_spice)

KIT = """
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


def module(connections):
    return {
        "ports": {"a": {"direction": "input", "bits": [2]}, "b": {"direction": "input", "bits": [3]}, "y": {"direction": "output", "bits": [4]}},
        "netnames": {"a": {"bits": [2]}, "b": {"bits": [3]}, "y": {"bits": [4]}, "$tie": {"bits": [5], "hide_name": 1}},
        "cells": {"$gate": {"type": "sky130_fd_sc_hd__nand2_1", "hide_name": 1, "connections": connections}},
    }


def write(connections):
    return to_spice.write("top", module(connections), to_spice.kit_ports(KIT), to_spice.output_pins(LIBERTY), "* test")


def test_pins_follow_the_kit_order_and_supplies_are_joined():
    text = write({"Y": [4], "B": [3], "A": [2]})
    assert ".subckt top VPWR VGND a b y" in text
    assert "xu0 a b VGND VGND VPWR VPWR y sky130_fd_sc_hd__nand2_1" in text


def test_unconnected_input_fails():
    with pytest.raises(SystemExit):
        write({"Y": [4], "A": [2]})


def test_constant_input_fails():
    with pytest.raises(SystemExit):
        write({"Y": [4], "A": [2], "B": ["0"]})


def test_unconnected_output_gets_its_own_net():
    design = module({})
    design["cells"] = {"$tie": {"type": "sky130_fd_sc_hd__conb_1", "hide_name": 1, "connections": {"HI": [5]}}}
    text = to_spice.write("top", design, to_spice.kit_ports(KIT), to_spice.output_pins(LIBERTY), "* test")
    assert "xu0 VGND VGND VPWR VPWR n5 unused_u0_LO sky130_fd_sc_hd__conb_1" in text


def test_cell_missing_from_the_kit_fails():
    design = module({})
    design["cells"] = {"$x": {"type": "sky130_fd_sc_hd__nokit_1", "connections": {}}}
    with pytest.raises(SystemExit):
        to_spice.write("top", design, to_spice.kit_ports(KIT), to_spice.output_pins(LIBERTY), "* test")
