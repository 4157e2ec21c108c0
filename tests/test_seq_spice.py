import pytest

import seq_spice

KIT = {
    "sky130_fd_sc_hd__inv_1": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
    "sky130_fd_sc_hd__conb_1": ["VGND", "VNB", "VPB", "VPWR", "HI", "LO"],
}


def design(connections=None, cell_type="sky130_fd_sc_hd__inv_1"):
    return {"modules": {"top": {
        "ports": {"IN": {"direction": "input", "bits": [2]},
                  "BUS": {"direction": "output", "bits": [3, 4]}},
        "cells": {"u1": {"type": cell_type,
                         "connections": connections if connections is not None else {"A": [2], "Y": [3]},
                         "port_directions": {"A": "input", "Y": "output"}}},
    }}}


def test_pins_follow_the_kit_order_and_supplies():
    text = seq_spice.convert(design(), KIT, "top")
    assert ".subckt top IN BUS0 BUS1 VCCD VSS" in text
    assert "x0 IN VSS VSS VCCD VCCD BUS0 sky130_fd_sc_hd__inv_1" in text


def test_inner_nets_get_numbered_names():
    text = seq_spice.convert(design({"A": [7], "Y": [4]}), KIT, "top")
    assert "x0 n7 VSS VSS VCCD VCCD BUS1 sky130_fd_sc_hd__inv_1" in text


def test_requested_port_order_is_kept():
    text = seq_spice.convert(design(), KIT, "top", ["BUS1", "IN", "BUS0"])
    assert ".subckt top BUS1 IN BUS0 VCCD VSS" in text


def test_wrong_port_list_fails():
    with pytest.raises(SystemExit):
        seq_spice.convert(design(), KIT, "top", ["IN", "BUS0"])


def test_unconnected_input_fails():
    with pytest.raises(SystemExit):
        seq_spice.convert(design({"Y": [3]}), KIT, "top")


def test_constant_on_a_pin_fails():
    with pytest.raises(SystemExit):
        seq_spice.convert(design({"A": ["1"], "Y": [3]}), KIT, "top")


def test_cell_without_kit_netlist_fails():
    with pytest.raises(SystemExit):
        seq_spice.convert(design(cell_type="sky130_fd_sc_hd__nand9_1"), KIT, "top")


def test_empty_kit_folder_fails(tmp_path):
    with pytest.raises(SystemExit):
        seq_spice.kit_ports(tmp_path)
