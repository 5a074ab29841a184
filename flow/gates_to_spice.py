#!/usr/bin/env python3
"""Writes a flat gate-level Verilog netlist of sky130_fd_sc_hd cells as a SPICE subcircuit of the kit's cells.

    python3 flow/gates_to_spice.py NETLIST [-o OUT] [--ports clk reset slow clk_out]
"""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
LIBERTY = re.compile(r"\b(cell|pin)\s*\(\s*\"?(\w+)\"?\s*\)|\bdirection\s*:\s*\"?(\w+)")
TOKEN = re.compile(r"\\(\S+)|([A-Za-z_][\w$]*)|(\d+'[bB][01])|(\[\s*\d+\s*(?::\s*\d+\s*)?\])|([(),.;=])|(\S)")


class NetlistError(Exception):
    pass


def kit_cells(spice_text):
    """{cell: (pins, devices)} from the kit's SPICE library."""
    cells = {}
    lines = re.sub(r"\n\+", " ", spice_text).split("\n")
    name = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name, pins, devices = words[1], words[2:], 0
        elif keyword == ".ends":
            cells[name] = (pins, devices)
            name = None
        elif name and not keyword.startswith("."):
            devices += 1
    return cells


def pin_directions(liberty_text):
    """{cell: {pin: direction}} from a Liberty file."""
    found, cell, pin = {}, None, None
    for match in LIBERTY.finditer(liberty_text):
        group, name, direction = match.groups()
        if group == "cell":
            cell, pin = name, None
            found[cell] = {}
        elif group == "pin":
            pin = name
        elif cell and pin:
            found[cell][pin] = direction
    return found


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    for match in TOKEN.finditer(text):
        escaped, word, constant, bits, mark, other = match.groups()
        if other:
            raise NetlistError(f"unexpected character {other!r} in the netlist")
        if bits:
            raise NetlistError(f"bus range {bits} in the netlist: only single-bit ports and nets are read")
        yield escaped or word or constant or mark


def statements(text):
    statement = []
    for token in tokens(text):
        if token == ";":
            yield statement
            statement = []
        elif token == "endmodule" and not statement:
            yield [token]
        else:
            statement.append(token)
    if statement:
        raise NetlistError(f"netlist ends inside a statement: {' '.join(statement)}")


def read_netlist(text):
    """(module, ports, instances), each instance as (cell, name, {pin: net or None})."""
    module, port_order, ports, instances = None, [], [], []
    for words in statements(text):
        head = words[0]
        if head == "module":
            if module:
                raise NetlistError("more than one module: the netlist must be flat")
            if len(words) < 4 or words[2] != "(" or words[-1] != ")":
                raise NetlistError(f"unread module header: {' '.join(words)}")
            module = words[1]
            port_order = [word for word in words[3:-1] if word != ","]
        elif head in ("input", "output", "inout"):
            ports += [(word, head) for word in words[1:] if word != ","]
        elif head == "wire":
            continue
        elif head == "endmodule":
            continue
        elif head == "assign":
            raise NetlistError(f"assign statements are not read: {' '.join(words)}")
        elif module and len(words) >= 4 and words[2] == "(" and words[-1] == ")":
            instances.append((head, words[1], connections(words[1], words[3:-1])))
        else:
            raise NetlistError(f"unread statement: {' '.join(words)}")
    if module is None:
        raise NetlistError("no module in the netlist")
    directions = dict(ports)
    if sorted(directions) != sorted(port_order):
        raise NetlistError("the module's port list and its declarations differ")
    return module, [(port, directions[port]) for port in port_order], instances


def connections(instance, words):
    found = {}
    index = 0
    while index < len(words):
        if words[index] == ",":
            index += 1
            continue
        if words[index] != "." or len(words) < index + 4 or words[index + 2] != "(":
            raise NetlistError(f"{instance}: only named connections are read")
        pin = words[index + 1]
        if words[index + 3] == ")":
            net, index = None, index + 4
        elif len(words) > index + 4 and words[index + 4] == ")":
            net, index = words[index + 3], index + 5
        else:
            raise NetlistError(f"{instance}: unread connection of pin {pin}")
        if pin in found:
            raise NetlistError(f"{instance}: pin {pin} is connected twice")
        found[pin] = net
    return found


def node(net):
    if net == "1'b1" or net == "1'B1":
        return "vdd"
    if net == "1'b0" or net == "1'B0":
        return "vss"
    return re.sub(r"\W", "_", net)


def convert(text, cells, directions, ports=None, source="netlist"):
    module, declared, instances = read_netlist(text)
    names = [port for port, _ in declared]
    if ports is None:
        ports = names
    elif sorted(ports) != sorted(names):
        raise NetlistError(f"the ports {' '.join(ports)} are not the module's ({' '.join(names)})")

    # SPICE names ignore case, so clashes are found in lower case.
    owners = {}
    for net in names + [net for _, _, pins in instances for net in pins.values() if net]:
        spice = node(net).lower()
        if spice in ("vdd", "vss") and net not in ("1'b0", "1'b1", "1'B0", "1'B1"):
            raise NetlistError(f"net {net} would be the supply {spice}")
        if owners.setdefault(spice, net) != net:
            raise NetlistError(f"nets {owners[spice]} and {net} would both be node {spice}")

    rows, left_out, seen = [], {}, set()
    for cell, instance, pins in instances:
        if cell not in cells:
            raise NetlistError(f"{instance}: cell {cell} has no subcircuit in the kit's SPICE")
        order, devices = cells[cell]
        if devices == 0:
            left_out[cell] = left_out.get(cell, 0) + 1
            continue
        label = "x" + node(instance)
        if label.lower() in seen:
            raise NetlistError(f"{instance}: two instances would be named {label}")
        seen.add(label.lower())
        for pin in pins:
            if pin in SUPPLIES:
                raise NetlistError(f"{instance}: supply pin {pin} in the netlist, which must have none")
            if pin not in order:
                raise NetlistError(f"{instance}: {cell} has no pin {pin}")
        words = [label]
        for pin in order:
            if pin in SUPPLIES:
                words.append(SUPPLIES[pin])
            elif pins.get(pin):
                words.append(node(pins[pin]))
            elif directions.get(cell, {}).get(pin) == "output":
                # The flow's netlist leaves unconnected outputs out, so each gets a node of its own.
                open_node = f"{label}_{pin}_open"
                if owners.setdefault(open_node.lower(), None) is not None:
                    raise NetlistError(f"{instance}: net {owners[open_node.lower()]} would be the open node {open_node}")
                words.append(open_node)
            else:
                raise NetlistError(f"{instance}: input pin {pin} of {cell} is not connected")
        rows.append(" ".join(words + [cell]))

    if left_out:
        note = ", ".join(f"{cell} x{count}" for cell, count in sorted(left_out.items()))
    else:
        note = "none in this netlist"
    return "\n".join([
        f"* generated by flow/gates_to_spice.py from {source}; do not edit",
        f"* cells without transistors (taps, fill) left out: {note}",
        "",
        f".subckt {module} {' '.join(ports)} vdd vss",
        *rows,
        ".ends",
        "",
    ])


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("netlist")
    parser.add_argument("-o", "--output")
    parser.add_argument("--ports", nargs="+", help="the subcircuit's port order, ahead of vdd and vss")
    parser.add_argument("--spice", help="the kit's cell SPICE, by default from $PDK_ROOT")
    parser.add_argument("--liberty", help="Liberty for the pins' directions, by default tt from $PDK_ROOT")
    arguments = parser.parse_args()
    if not (arguments.spice and arguments.liberty) and not os.environ.get("PDK_ROOT"):
        sys.exit("gates_to_spice.py: PDK_ROOT is not set")
    kit = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd"
    arguments.spice = arguments.spice or kit / "spice/sky130_fd_sc_hd.spice"
    arguments.liberty = arguments.liberty or kit / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    try:
        cells = kit_cells(Path(arguments.spice).read_text())
        directions = pin_directions(Path(arguments.liberty).read_text())
        text = convert(Path(arguments.netlist).read_text(), cells, directions, arguments.ports, shown(arguments.netlist))
    except (NetlistError, OSError) as error:
        sys.exit(f"gates_to_spice.py: {error}")
    if arguments.output:
        Path(arguments.output).write_text(text)
    else:
        sys.stdout.write(text)


if __name__ == "__main__":
    main()
