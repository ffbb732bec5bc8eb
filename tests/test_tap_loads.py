"""Tests of scripts/tap_loads.py: the mapped logic's cells on cco2's taps, for the benches of cco2 alone."""
import pytest

import tap_loads as tl

KIT = """.subckt sky130_fd_sc_hd__xor2_1 A B VGND VNB VPB VPWR X
X0 a b c d e
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
X0 a b c d e
.ends
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 a b c d e
.ends
"""
LOGIC = """.subckt dsm_logic TA[0] TB[0] TA[5] CLK VDD VSS
x_phi0 TA[0] TB[0] VSS VSS VDD VDD phi0 sky130_fd_sc_hd__xor2_1
x_lead TA[5] TB[0] rstb VSS VSS VDD VDD q sky130_fd_sc_hd__dfrtp_1
x_clk CLK VSS VSS VDD VDD clkn sky130_fd_sc_hd__inv_1
.ends
"""
TOP = "".join(f"Cw_T{r}{k} T{r}{k} VSS 5f\n" for r in "AB" for k in range(15))


def write(tmp_path, logic=LOGIC, kit=KIT, top=TOP):
    for name, text in (("logic.spice", logic), ("kit.spice", kit), ("top.spice", top)):
        (tmp_path / name).write_text(text)
    return [str(tmp_path / n) for n in ("logic.spice", "kit.spice", "top.spice")]


def test_cells_on_taps_copied_with_other_inputs_tied(tmp_path):
    logic, kit, top = write(tmp_path)
    lines, count = tl.tap_loads(tl.logic_instances(logic), tl.kit_pins(kit), tl.wire_loads(top))
    assert count == 2                                   # the clock inverter has no tap
    assert "xl__phi0 TA0 TB0 VSS VSS VDD VDD nc__phi0_X sky130_fd_sc_hd__xor2_1" in lines
    # the flop's clock on TA5, its data on TB0, its reset (not a tap) on VSS, Q on a net of its own
    assert "xl__lead TA5 TB0 VSS VSS VSS VDD VDD nc__lead_Q sky130_fd_sc_hd__dfrtp_1" in lines
    assert sum(line.startswith("Cw_") for line in lines) == 30


def test_tap_on_an_output_fails(tmp_path):
    logic, kit, top = write(tmp_path, logic=LOGIC.replace("VDD VDD q sky130", "VDD VDD TA[5] sky130"))
    with pytest.raises(tl.LoadError, match="output"):
        tl.tap_loads(tl.logic_instances(logic), tl.kit_pins(kit), tl.wire_loads(top))


def test_unknown_cell_and_missing_wire_fail(tmp_path):
    logic, kit, top = write(tmp_path, kit=KIT.replace("dfrtp_1 CLK", "dfrtp_2 CLK"))
    with pytest.raises(tl.LoadError, match="unknown cell"):
        tl.tap_loads(tl.logic_instances(logic), tl.kit_pins(kit), tl.wire_loads(top))
    logic, kit, top = write(tmp_path, top=TOP.replace("Cw_TB14 TB14 VSS 5f\n", ""))
    with pytest.raises(tl.LoadError, match="TB14"):
        tl.wire_loads(top)


def test_no_tap_at_all_fails(tmp_path):
    logic, kit, top = write(tmp_path, logic=".subckt dsm_logic CLK VDD VSS\nx_clk CLK VSS VSS VDD VDD n sky130_fd_sc_hd__inv_1\n.ends\n")
    with pytest.raises(tl.LoadError, match="no logic cell"):
        tl.tap_loads(tl.logic_instances(logic), tl.kit_pins(kit), tl.wire_loads(top))
