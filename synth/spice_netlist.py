"""Write a Yosys JSON netlist as a SPICE subcircuit of kit cells, in the kit's port order."""

import argparse
import json
import re
import sys


def kit_ports(path):
    ports = {}
    with open(path) as kit:
        for line in kit:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt":
                ports[words[1]] = words[2:]
    return ports


def bit_names(name, port):
    """The names of a port's bits in the order of its JSON bits, and the same names most significant first."""
    width = len(port["bits"])
    if width == 1:
        return [name], [name]
    offset = port.get("offset", 0)
    indices = [offset + width - 1 - i for i in range(width)] if port.get("upto") else [offset + i for i in range(width)]
    return [f"{name}{index}" for index in indices], [f"{name}{index}" for index in sorted(indices, reverse=True)]


def legal(name):
    # A bare number would be a node number to ngspice, and 0 is ground.
    name = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")
    return name if name and not name[0].isdigit() else f"n_{name}"


def claim(names, users, bit, name):
    """Give a net its name, which no other net may hold."""
    if users.setdefault(name, bit) != bit:
        sys.exit(f"nets {users[name]} and {bit} would both be named {name}")
    names[bit] = name
    return name


def convert(design, top, cells, order):
    module = design["modules"][top]
    if sorted(order) != sorted(module["ports"]):
        sys.exit(f"the port order {order} does not name the ports of {top}: {list(module['ports'])}")
    names, users, header = {}, {}, []
    for name in order:
        port = module["ports"][name]
        labels, descending = bit_names(name, port)
        for bit, label in zip(port["bits"], labels):
            if not isinstance(bit, int):
                sys.exit(f"port bit {label} is the constant {bit}")
            if bit in names:
                sys.exit(f"ports {names[bit]} and {label} share one net; insert a buffer")
            claim(names, users, bit, label)
        header += descending
    for name, net in module["netnames"].items():
        if net.get("hide_name"):
            continue
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names:
                claim(names, users, bit, legal(name if len(net["bits"]) == 1 else f"{name}_{index}"))

    lines = [f"* {top} on sg13g2_stdcell, written from the Yosys netlist by synth/spice_netlist.py",
             f".subckt {top} " + " ".join(["VDD", "VSS"] + header)]
    for count, (name, cell) in enumerate(module["cells"].items()):
        if cell["type"] not in cells:
            sys.exit(f"cell {name} is a {cell['type']}, which the kit does not define")
        nodes = []
        for pin in cells[cell["type"]]:
            if pin in ("VDD", "VSS"):
                nodes.append(pin)
                continue
            bits = cell["connections"].get(pin)
            if bits is None:
                nodes.append(f"unconnected_{count}_{pin}")
            elif len(bits) != 1 or not isinstance(bits[0], int):
                sys.exit(f"pin {pin} of cell {name} is tied to {bits}; map constants to tie cells")
            else:
                nodes.append(names[bits[0]] if bits[0] in names else claim(names, users, bits[0], f"hidden{bits[0]}"))
        instance = legal(name) if not cell.get("hide_name") else f"cell{count}"
        lines.append(f"X{instance} " + " ".join(nodes) + f" {cell['type']}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("kit", help="the kit's sg13g2_stdcell.spice")
    parser.add_argument("output")
    parser.add_argument("--top", default="cal_sequencer")
    parser.add_argument("--ports", required=True, help="the subcircuit's ports in order, buses by name")
    arguments = parser.parse_args()
    with open(arguments.netlist) as netlist:
        text = convert(json.load(netlist), arguments.top, kit_ports(arguments.kit), arguments.ports.split())
    with open(arguments.output, "w") as output:
        output.write(text)


if __name__ == "__main__":
    main()
