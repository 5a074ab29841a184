import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("gates_to_verilog", Path(__file__).parent.parent / "tb" / "gates_to_verilog.py")
gates = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gates)

KIT = """.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__decap_3 VGND VNB VPB VPWR
.ends
"""
NETLIST = """* test
.subckt clock_divider clk reset slow clk_out vdd vss
xone clk vss vss vdd vdd mid sky130_fd_sc_hd__inv_1
xtwo mid vss vss vdd vdd clk_out sky130_fd_sc_hd__inv_1
xcap vss vss vdd vdd sky130_fd_sc_hd__decap_3
.ends
"""


def test_cells_with_their_pins_and_no_decaps():
    ports, instances = gates.subcircuit(NETLIST)
    text = gates.verilog(ports, instances, gates.kit_ports(KIT))
    assert "sky130_fd_sc_hd__inv_1 one (.A(clk), .Y(mid));" in text
    assert "sky130_fd_sc_hd__inv_1 two (.A(mid), .Y(clk_out));" in text
    assert "decap" not in text and "wire mid;" in text


def test_unknown_cell_or_wrong_pin_count_fails():
    ports, instances = gates.subcircuit(NETLIST.replace("inv_1\nxtwo", "inv_9\nxtwo"))
    with pytest.raises(ValueError):
        gates.verilog(ports, instances, gates.kit_ports(KIT))
    ports, instances = gates.subcircuit(NETLIST.replace("xone clk vss", "xone clk"))
    with pytest.raises(ValueError):
        gates.verilog(ports, instances, gates.kit_ports(KIT))
    with pytest.raises(ValueError):
        gates.subcircuit(NETLIST.replace("clock_divider", "other"))


def test_core_leaves_the_output_cell_to_the_bench():
    ports, instances = gates.subcircuit(NETLIST)
    kit = gates.kit_ports(KIT)
    ports, instances, cell = gates.core(ports, instances, kit)
    assert cell == "sky130_fd_sc_hd__inv_1"
    text = gates.verilog(ports, instances, kit, "clock_divider_core", "clk_core")
    assert "module clock_divider_core (input clk, input reset, input slow, output clk_core);" in text
    assert "sky130_fd_sc_hd__inv_1 one (.A(clk), .Y(clk_core));" in text
    assert " two " not in text and "clk_out" not in text
