#!/usr/bin/env python3
"""Write the load that the mapped detector logic puts on cco2's taps, for the benches of cco2 alone.

Reads the mapped logic (the `.subckt dsm_logic` that scripts/netlist_logic.py writes) and the kit's
standard-cell SPICE (each cell's pin order: inputs, then VGND VNB VPB VPWR, then outputs), and
writes `.subckt tap_loads TA14 .. TA0 TB14 .. TB0 VDD VSS`: a copy of every logic cell that has an
input on a tap, with those inputs on the same taps, its other inputs on VSS and each output on a net
of its own, plus the top level's estimated tap wire (Cw_TA*, Cw_TB* of spice/thinring_dsm.spice).
So the rings in the cco and freq benches see the gate capacitance of the very cells the circuit
hangs on each tap (DR-35), whatever the logic's mapping. Any surprise (no tap input at all, an
unknown cell, a tap on an output pin, no wire estimate) is an error.

usage: tap_loads.py DSM_LOGIC.spice KIT.spice TOP.spice OUT.spice
"""
import re
import sys

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
TAP = re.compile(r"^T([AB])\[(\d+)\]$")


class LoadError(Exception):
    pass


def kit_pins(path):
    """Cell name -> (input pins, output pins) from the kit's .subckt lines."""
    cells = {}
    try:
        text = open(path).read()
    except OSError as exc:
        raise LoadError(f"cannot read the kit SPICE {path}: {exc}")
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+(.*)$", text, re.M | re.I):
        pins = match.group(2).split()
        if "VPWR" not in pins:
            continue
        last = pins.index("VPWR")
        cells[match.group(1)] = ([p for p in pins[:last] if p not in SUPPLIES], pins[last + 1:])
    if not cells:
        raise LoadError(f"no standard cell found in {path}")
    return cells


def logic_instances(path):
    """(instance, cell, nets) of every X line of the dsm_logic subcircuit."""
    try:
        lines = open(path).read().splitlines()
    except OSError as exc:
        raise LoadError(f"cannot read the mapped logic {path}: {exc}")
    inside, found = False, []
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == "dsm_logic"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith("x"):
            found.append((words[0], words[-1], words[1:-1]))
    if not found:
        raise LoadError(f"no cell instance of dsm_logic in {path}")
    return found


def wire_loads(path):
    """The top level's tap wire estimates: {'TA0': '5f', ...}."""
    try:
        text = open(path).read()
    except OSError as exc:
        raise LoadError(f"cannot read the top level {path}: {exc}")
    loads = dict(re.findall(r"^Cw_(T[AB]\d+)\s+\S+\s+VSS\s+(\S+)", text, re.M))
    missing = [f"T{r}{k}" for r in "AB" for k in range(15) if f"T{r}{k}" not in loads]
    if missing:
        raise LoadError(f"{path} has no wire estimate for {', '.join(missing)}")
    return loads


def tap_loads(instances, kit, wires):
    """The lines of the tap_loads subcircuit."""
    lines, count = [], 0
    for name, cell, nets in instances:
        if cell not in kit:
            raise LoadError(f"{name}: unknown cell {cell}")
        inputs, outputs = kit[cell]
        pins = inputs + list(SUPPLIES) + outputs
        if len(pins) != len(nets):
            raise LoadError(f"{name}: {len(nets)} nets for the {len(pins)} pins of {cell}")
        taps = {pin: net for pin, net in zip(pins, nets) if TAP.match(net)}
        if not taps:
            continue
        bad = [pin for pin in taps if pin not in inputs]
        if bad:
            raise LoadError(f"{name}: a tap drives the output {bad[0]} of {cell}")
        wiring = []
        for pin, net in zip(pins, nets):
            tap = TAP.match(net)
            if tap:
                wiring.append(f"T{tap.group(1)}{tap.group(2)}")
            elif pin in ("VGND", "VNB"):
                wiring.append("VSS")
            elif pin in ("VPWR", "VPB"):
                wiring.append("VDD")
            elif pin in inputs:
                wiring.append("VSS")
            else:
                wiring.append(f"nc_{name[1:]}_{pin}")
        lines.append(f"xl_{name[1:]} {' '.join(wiring)} {cell}")
        count += 1
    if not count:
        raise LoadError("no logic cell has an input on a tap")
    for tap, value in sorted(wires.items()):
        lines.append(f"Cw_{tap} {tap} VSS {value}")
    return lines, count


def main(argv):
    if len(argv) != 5:
        sys.exit(__doc__.strip().splitlines()[-1])
    logic, kit, top, out = argv[1:]
    try:
        lines, count = tap_loads(logic_instances(logic), kit_pins(kit), wire_loads(top))
    except LoadError as error:
        sys.exit(f"tap_loads: {error}")
    ports = " ".join([f"TA{k}" for k in range(14, -1, -1)] + [f"TB{k}" for k in range(14, -1, -1)])
    with open(out, "w") as handle:
        handle.write("* tap_loads: the mapped logic's cells on cco2's taps and the top level's tap wire.\n"
                     "* Written by scripts/tap_loads.py from the mapped logic; do not edit.\n"
                     f"* {count} cells.\n.subckt tap_loads {ports} VDD VSS\n" + "\n".join(lines) + "\n.ends tap_loads\n")
    print(f"tap_loads: {count} cells on the taps -> {out}")


if __name__ == "__main__":
    main(sys.argv)
