#!/usr/bin/env python3
# ----------------------------------------------------------------------
# cells_to_spice.py  Yosys JSON netlist to kit-cell SPICE subcircuit
# ----------------------------------------------------------------------

import argparse
import json
import os
import re
import sys

# Pins are matched by name against the kit's .subckt lines, because the
# Liberty pin order that Yosys keeps is not the subcircuit order.
SUPPLY_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
OUTPUT_PINS = {"Q", "Q_N", "X", "Y", "HI", "LO", "GCLK"}


def read_kit_pins(path):
    pins = {}
    logical = []
    with open(path) as handle:
        for line in handle:
            line = line.rstrip("\n")
            if line.startswith("+") and logical:
                logical[-1] += " " + line[1:]
            else:
                logical.append(line)
    for line in logical:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    return pins


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.replace("]", "")).strip("_")


def bit_names(name, info):
    bits = info["bits"]
    if len(bits) == 1:
        return [spice_name(name)]
    offset = info.get("offset", 0)
    if info.get("upto"):
        numbers = range(offset + len(bits) - 1, offset - 1, -1)
    else:
        numbers = range(offset, offset + len(bits))
    return [spice_name(f"{name}_{number}") for number in numbers]


def main():
    parser = argparse.ArgumentParser(description="Yosys JSON netlist to kit-cell SPICE")
    parser.add_argument("netlist", help="Yosys write_json output")
    parser.add_argument("kit_spice", help="sky130_fd_sc_hd.spice")
    parser.add_argument("--top", required=True)
    parser.add_argument("--output", required=True)
    args = parser.parse_args()

    with open(args.netlist) as handle:
        design = json.load(handle)
    if args.top not in design["modules"]:
        sys.exit(f"error: module {args.top} not in {args.netlist}")
    module = design["modules"][args.top]
    kit_pins = read_kit_pins(args.kit_spice)

    # ---- net names ----
    net_of_bit = {}
    used = {node.lower() for node in SUPPLY_PINS.values()}
    port_nodes = []
    for port, info in module["ports"].items():
        bits = info["bits"]
        for bit, node in zip(bits, bit_names(port, info)):
            if not isinstance(bit, int):
                sys.exit(f"error: port {port} is tied to a constant")
            if bit in net_of_bit:
                sys.exit(f"error: port bit {node} shares a net with {net_of_bit[bit]}")
            net_of_bit[bit] = node
            used.add(node.lower())
        # JSON lists bits LSB first, the subcircuit lists them MSB first
        port_nodes.extend(net_of_bit[bit] for bit in reversed(bits))
    port_nodes.extend(["VDD", "VSS"])

    for name, info in sorted(module["netnames"].items()):
        if info.get("hide_name"):
            continue
        for bit, node in zip(info["bits"], bit_names(name, info)):
            if not isinstance(bit, int) or bit in net_of_bit:
                continue
            if node.lower() in used:
                node = f"{node}_n{bit}"
            net_of_bit[bit] = node
            used.add(node.lower())

    def node_of(bit):
        if not isinstance(bit, int):
            sys.exit(f"error: constant '{bit}' on a cell pin, map it to a tie cell")
        if bit not in net_of_bit:
            net_of_bit[bit] = f"net{bit}"
        return net_of_bit[bit]

    # ---- instances ----
    lines = []
    open_pins = []
    counts = {}
    for number, (name, cell) in enumerate(sorted(module["cells"].items()), start=1):
        cell_type = cell["type"]
        if cell_type not in kit_pins:
            sys.exit(f"error: cell {cell_type} is not a subcircuit of {args.kit_spice}")
        nodes = []
        for pin in kit_pins[cell_type]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1:
                    sys.exit(f"error: pin {pin} of {name} is {len(bits)} bits wide")
                nodes.append(node_of(bits[0]))
            elif pin in OUTPUT_PINS:
                nodes.append(f"open_{number}_{pin.lower()}")
                open_pins.append(f"X{number} {pin}")
            else:
                sys.exit(f"error: pin {pin} of {cell_type} is not connected in {name}")
        unknown = set(cell["connections"]) - set(kit_pins[cell_type])
        if unknown:
            sys.exit(f"error: {name} connects pins {sorted(unknown)} that {cell_type} lacks")
        lines.append(f"X{number} {' '.join(nodes)} {cell_type}")
        counts[cell_type] = counts.get(cell_type, 0) + 1

    # ---- output ----
    with open(args.output, "w") as out:
        out.write(f"* {args.top} as sky130_fd_sc_hd cells, written by scripts/cells_to_spice.py\n")
        out.write(f"* from {os.path.basename(args.netlist)}, {sum(counts.values())} cells\n")
        out.write(f"* port order: {' '.join(port_nodes)}\n")
        if open_pins:
            out.write(f"* outputs left open: {', '.join(open_pins)}\n")
        out.write(f".subckt {args.top}")
        for start in range(0, len(port_nodes), 8):
            prefix = " " if start == 0 else "\n+ "
            out.write(prefix + " ".join(port_nodes[start:start + 8]))
        out.write("\n")
        for line in lines:
            out.write(line + "\n")
        out.write(f".ends {args.top}\n")


if __name__ == "__main__":
    main()
