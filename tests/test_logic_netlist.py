"""scripts/netlist_logic.py: port order, kit pin order, supplies, and loud failures."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("netlist_logic", ROOT / "scripts/netlist_logic.py")
netlist_logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(netlist_logic)

# A two-cell kit, pins in the kit's SPICE order (not alphabetical, supplies in the middle).
KIT = {"sky130_fd_sc_hd__inv_1": (["A", "VGND", "VNB", "VPB", "VPWR", "Y"], 2),
       "sky130_fd_sc_hd__conb_1": (["VGND", "VNB", "VPB", "VPWR", "HI", "LO"], 2)}


def small_netlist():
    """Every output port driven by its own inverter from TA[0] (bit numbers are Yosys nets)."""
    bit = iter(range(2, 10_000))
    ports, cells = {}, {}
    for name, width in netlist_logic.PORTS:
        direction = "input" if name in ("TA", "TB", "CLK", "RST_N") else "output"
        ports[name] = {"direction": direction, "bits": [next(bit) for _ in range(width)]}
    src = ports["TA"]["bits"][0]
    for name, p in ports.items():
        if p["direction"] == "output":
            for i, b in enumerate(p["bits"]):
                cells[f"$inv{name}{i}"] = {"type": "sky130_fd_sc_hd__inv_1",
                                          "port_directions": {"A": "input", "Y": "output"},
                                          "connections": {"A": [src], "Y": [b]}}
    return {"modules": {"dsm_logic": {"ports": ports, "cells": cells, "netnames": {}}}}


def test_port_order_pin_order_and_supplies():
    text, ncells, ntr, _ = netlist_logic.convert(small_netlist(), KIT)
    sub = [l for l in text.splitlines() if l.startswith(".subckt")][0].split()
    assert sub[1] == "dsm_logic"
    assert sub[2:5] == ["TA[14]", "TA[13]", "TA[12]"]
    assert sub[17] == "TB[14]" and sub[32:34] == ["CLK", "RST_N"]
    assert sub[34] == "DP[17]" and sub[51] == "DP[0]" and sub[52] == "DN[17]"
    assert sub[70:76] == ["CH", "CHB", "GUARD", "GUARDB", "RST", "RSTB"]
    assert sub[76] == "DOUT[6]" and sub[82] == "DOUT[0]"
    assert sub[-2:] == ["VDD", "VSS"] and len(sub) == 2 + 81 + 2
    inst = [l for l in text.splitlines() if l.startswith("x")]
    assert ncells == len(inst) == 18 + 18 + 6 + 7 and ntr == 2 * ncells
    # kit order A VGND VNB VPB VPWR Y: supplies mapped in place
    assert inst[0].split()[1:6] == ["TA[0]", "VSS", "VSS", "VDD", "VDD"]
    assert ".subckt sky130_fd_sc_hd__inv_1" not in text


def test_constant_on_a_pin_fails():
    net = small_netlist()
    cell = next(iter(net["modules"]["dsm_logic"]["cells"].values()))
    cell["connections"]["A"] = ["1"]
    with pytest.raises(netlist_logic.NetlistError, match="constant"):
        netlist_logic.convert(net, KIT)


def test_unknown_cell_and_missing_port_fail():
    net = small_netlist()
    cell = next(iter(net["modules"]["dsm_logic"]["cells"].values()))
    cell["type"] = "sky130_fd_sc_hd__nokit_1"
    with pytest.raises(netlist_logic.NetlistError, match="not a kit cell"):
        netlist_logic.convert(net, KIT)
    net = small_netlist()
    del net["modules"]["dsm_logic"]["ports"]["GUARDB"]
    with pytest.raises(netlist_logic.NetlistError, match="ports differ"):
        netlist_logic.convert(net, KIT)


def test_garbled_input_fails(tmp_path):
    bad = tmp_path / "bad.json"
    bad.write_text("{not json")
    kit = tmp_path / "kit.spice"
    kit.write_text(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nX0 a b c d e\n.ends\n")
    assert netlist_logic.main(["x", str(bad), str(kit), str(tmp_path / "o.sp")]) == 1
    assert netlist_logic.main(["x", str(bad), str(tmp_path / "nokit.spice"),
                               str(tmp_path / "o.sp")]) == 1


def test_net_names_differ_from_ports_without_regard_to_case():
    """An RTL net rstb beside the port RSTB must not become the same SPICE node."""
    net = small_netlist()
    mod = net["modules"]["dsm_logic"]
    rstb_port = mod["ports"]["RSTB"]["bits"][0]
    mod["cells"]["$buf"] = {"type": "sky130_fd_sc_hd__inv_1",
                            "port_directions": {"A": "input", "Y": "output"},
                            "connections": {"A": [rstb_port], "Y": [9999]}}
    mod["netnames"]["rstb"] = {"hide_name": 0, "bits": [9999]}
    text, _, _, _ = netlist_logic.convert(net, KIT)
    line = [l for l in text.splitlines() if l.startswith("xs_") and " RSTB " in l + " "
            and l.split()[1] == "RSTB"][0]
    out = line.split()[6]
    assert out.lower() != "rstb" and out.startswith("rstb")
