#!/usr/bin/env python3
"""Write the mapped detector logic as a SPICE subcircuit of kit standard cells.

Reads the Yosys JSON netlist of dsm_logic and the kit's standard-cell SPICE (for each cell's pin
order and transistor count) and writes `.subckt dsm_logic <ports> VDD VSS` with one X instance per
cell, in the kit's pin order, VPWR/VPB on VDD and VGND/VNB on VSS.  The kit cells themselves are
not defined here: the benches include the kit's SPICE.  Any surprise (a constant left on a pin, an
unknown cell, a port tied to another port, a floating input) is an error.

usage: netlist_logic.py NETLIST.json KIT.spice OUT.spice
"""
import json
import re
import sys

TOP = "dsm_logic"
# Port order of the block contracts (buses most significant first), then the supplies.
PORTS = [("TA", 15), ("TB", 15), ("CLK", 1), ("RST_N", 1), ("DP", 18), ("DN", 18),
         ("CH", 1), ("CHB", 1), ("GUARD", 1), ("GUARDB", 1), ("RST", 1), ("RSTB", 1),
         ("DOUT", 7)]
SUPPLY = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}


class NetlistError(Exception):
    pass


def kit_cells(path):
    """Map cell name -> (pin list, transistor count) from the kit's .subckt definitions."""
    cells, name = {}, None
    try:
        lines = open(path).read().splitlines()
    except OSError as exc:
        raise NetlistError(f"cannot read the kit SPICE {path}: {exc}")
    for line in lines:
        tok = line.split()
        if not tok:
            continue
        key = tok[0].lower()
        if key == ".subckt":
            name = tok[1]
            cells[name] = [tok[2:], 0]
        elif key == ".ends":
            name = None
        elif name and key.startswith("x"):
            cells[name][1] += 1
    if not cells:
        raise NetlistError(f"no .subckt found in {path}")
    return cells


def port_bits():
    for name, width in PORTS:
        if width == 1:
            yield name, name, 0
        else:
            for i in reversed(range(width)):
                yield f"{name}[{i}]", name, i


def clean(name):
    name = name.lstrip("\\")
    name = re.sub(r"[^A-Za-z0-9_\[\]]", "_", name)
    return name


def convert(netlist, kit):
    mods = netlist.get("modules", {})
    if TOP not in mods:
        raise NetlistError(f"module {TOP} not in the JSON netlist")
    mod = mods[TOP]
    ports = mod["ports"]

    # Ports: exact names and widths.
    want = {name: width for name, width in PORTS}
    have = {name: len(p["bits"]) for name, p in ports.items()}
    if want != have:
        raise NetlistError(f"ports differ from the contract: want {want}, have {have}")

    names = {}      # net bit -> node name
    for node, pname, idx in port_bits():
        bit = ports[pname]["bits"][idx]
        if isinstance(bit, str):
            raise NetlistError(f"port {node} is tied to the constant {bit}")
        if bit in names:
            raise NetlistError(f"ports {names[bit]} and {node} are the same net")
        names[bit] = node

    # SPICE node names are not case-sensitive: RSTB (a port) and rstb (a net of the RTL) would be
    # one node.  Names are kept unique without regard to case.
    used = {n.lower() for n in names.values()}
    for nname, info in sorted(mod["netnames"].items(),
                              key=lambda kv: (kv[1].get("hide_name", 0), len(kv[0]))):
        if info.get("hide_name", 0):
            continue
        bits = info["bits"]
        for i, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            base = clean(nname)
            node = base if len(bits) == 1 else f"{base}[{i}]"
            if node.lower() in used or node.upper() in ("VDD", "VSS", "0"):
                node = f"{node}_n{bit}"
            names[bit] = node
            used.add(node.lower())

    def node_of(bit):
        if isinstance(bit, str):
            raise NetlistError(f"constant {bit!r} on a cell pin: tie cells expected")
        if bit not in names:
            node = f"n{bit}"
            while node.lower() in used:
                node += "_"
            names[bit] = node
            used.add(node.lower())
        return names[bit]

    lines, count, transistors = [], {}, 0
    inst_names = set()
    drivers = {}
    for cname, cell in sorted(mod["cells"].items()):
        ctype = cell["type"]
        if ctype not in kit:
            raise NetlistError(f"cell {cname}: {ctype} is not a kit cell")
        pins, ntr = kit[ctype]
        conns = cell["connections"]
        dirs = cell.get("port_directions", {})
        nodes = []
        for pin in pins:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
                continue
            bits = conns.get(pin)
            if not bits:
                if dirs.get(pin, "output") == "input":
                    raise NetlistError(f"cell {cname} ({ctype}): input {pin} is unconnected")
                node = f"nc_{clean(cname)}_{pin}"
            else:
                if len(bits) != 1:
                    raise NetlistError(f"cell {cname}: pin {pin} has {len(bits)} bits")
                node = node_of(bits[0])
                if dirs.get(pin) == "output":
                    if node in drivers:
                        raise NetlistError(f"net {node} driven by {drivers[node]} and {cname}")
                    drivers[node] = cname
            nodes.append(node)
        extra = set(conns) - set(pins)
        if extra:
            raise NetlistError(f"cell {cname} ({ctype}): pins {sorted(extra)} not in the kit")
        if cname.startswith("$"):   # a cell of Yosys: named by its kit cell and a number
            short = ctype.replace("sky130_fd_sc_hd__", "")
            iname = f"xs_{short}_{len(lines)}"
        else:                       # a cell named in the RTL
            iname = "x" + clean(cname).replace("[", "_").replace("]", "").replace(".", "_")
        while iname in inst_names:
            iname += "_"
        inst_names.add(iname)
        lines.append(f"{iname} {' '.join(nodes)} {ctype}")
        count[ctype] = count.get(ctype, 0) + 1
        transistors += ntr

    # Every output port must be driven by a cell; every cell input must be driven.
    inputs = {node for node, pname, _ in port_bits() if pname in ("TA", "TB", "CLK", "RST_N")}
    for node, pname, _ in port_bits():
        if node not in inputs and node not in drivers:
            raise NetlistError(f"output {node} is driven by no cell")

    header = [node for node, _, _ in port_bits()] + ["VDD", "VSS"]
    ncells = sum(count.values())
    out = [f"* dsm_logic: detector logic of thinring_dsm, mapped onto sky130_fd_sc_hd by Yosys.",
           f"* Written by scripts/netlist_logic.py from the Yosys netlist; do not edit.",
           f"* {ncells} cells, {transistors} transistors.  Kit cells come from the kit's SPICE.",
           ".subckt dsm_logic " + " ".join(header)]
    out += lines
    out += [".ends dsm_logic", ""]
    return "\n".join(out), ncells, transistors, count


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        try:
            netlist = json.load(open(argv[1]))
        except (OSError, ValueError) as exc:
            raise NetlistError(f"cannot read the JSON netlist {argv[1]}: {exc}")
        text, ncells, ntr, count = convert(netlist, kit_cells(argv[2]))
    except NetlistError as exc:
        print(f"netlist_logic: error: {exc}", file=sys.stderr)
        return 1
    with open(argv[3], "w") as fh:
        fh.write(text)
    print(f"dsm_logic: {ncells} cells, {ntr} transistors -> {argv[3]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
