#!/usr/bin/env python3
"""Write the mapped sequencer netlist as a SPICE subcircuit of sky130_fd_sc_hd cells."""

import argparse
import os
import re
import sys

KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
MODULE = "slodrop_sequencer"

# module port to subcircuit port, in subcircuit order
PORTS = {"clk": "CLK", "rst_n": "RST_N", "ready": "READY"}
POWER = "VCORE"
GROUND = "VSS"
SUPPLY_PINS = {"VPWR": POWER, "VPB": POWER, "VGND": GROUND, "VNB": GROUND}

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
NET = re.compile(r"^(" + IDENTIFIER + r")\s*(?:\[\s*(\d+)\s*\])?$")
CONSTANT = re.compile(r"^\d*'([bhdo])([0-9a-fA-F_xXzZ]+)$")
BASES = {"b": 2, "o": 8, "d": 10, "h": 16}
INSTANCE = re.compile(r"^(" + IDENTIFIER + r")\s+(" + IDENTIFIER + r")\s*\((.*)\)$", re.S)
PIN = re.compile(r"\.(" + IDENTIFIER + r")\s*\(([^()]*)\)")


def fail(message):
    sys.exit(f"sequencer_netlist: {message}")


def read_text(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")


def kit_pin_orders(path):
    orders = {}
    for line in read_text(path).splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            orders[fields[1]] = fields[2:]
    if not orders:
        fail(f"no .subckt lines in {path}")
    return orders


def statements(verilog):
    verilog = re.sub(r"/\*.*?\*/", " ", verilog, flags=re.S)
    verilog = re.sub(r"//[^\n]*", " ", verilog)
    match = re.search(r"\bmodule\s+(\S+?)\s*\((.*?)\)\s*;(.*)\bendmodule\b", verilog, re.S)
    if not match:
        fail("no module found in the mapped netlist")
    name, ports, body = match.groups()
    if name != MODULE:
        fail(f"module is {name}, expected {MODULE}")
    ports = [port.strip() for port in ports.split(",")]
    return ports, [text.strip() for text in body.split(";") if text.strip()]


def node_name(expression):
    expression = expression.strip()
    match = NET.match(expression)
    if not match:
        fail(f"unsupported net expression '{expression}'")
    name, index = match.groups()
    name = name.lstrip("\\")
    if not re.fullmatch(r"[A-Za-z0-9_$]+", name):
        fail(f"net name '{name}' has characters SPICE cannot take")
    if name in PORTS and index is None:
        return PORTS[name]
    return f"{name}_{index}" if index is not None else name


def constant_node(expression):
    match = CONSTANT.match(expression.strip())
    if not match:
        return None
    base, digits = match.groups()
    try:
        value = int(digits.replace("_", ""), BASES[base])
    except ValueError:
        fail(f"constant '{expression}' is not a plain 0 or 1")
    if value not in (0, 1):
        fail(f"multi-bit constant '{expression}' on a single pin")
    return POWER if value else GROUND


def convert(verilog_path, kit_path):
    pin_orders = kit_pin_orders(kit_path)
    ports, body = statements(read_text(verilog_path))
    if sorted(ports) != sorted(PORTS):
        fail(f"module ports {ports} differ from {sorted(PORTS)}")

    aliases = {}
    cells = []
    for text in body:
        keyword = text.split()[0]
        if keyword in ("input", "output", "wire"):
            continue
        if keyword == "assign":
            target, _, source = text[len("assign"):].partition("=")
            aliases[node_name(target)] = constant_node(source) or node_name(source)
            continue
        match = INSTANCE.match(text)
        if not match:
            fail(f"cannot read statement '{text[:60]}'")
        cell, instance, connections = match.groups()
        if cell not in pin_orders:
            fail(f"cell {cell} is not in {kit_path}")
        cells.append((cell, instance.lstrip("\\"), connections))

    lines = []
    for cell, instance, connections in cells:
        pins = {}
        for pin, expression in PIN.findall(connections):
            if pin not in pin_orders[cell] or pin in SUPPLY_PINS:
                fail(f"{instance}: pin {pin} is not a signal pin of {cell}")
            if not expression.strip():
                pins[pin] = f"open_{instance}_{pin}"
            else:
                pins[pin] = constant_node(expression) or node_name(expression)
        nodes = []
        for pin in pin_orders[cell]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif pin in pins:
                nodes.append(pins[pin])
            else:
                fail(f"{instance}: pin {pin} of {cell} is not connected")
        lines.append((instance, nodes, cell))

    # An assign merges two nets, so rename the driven one to its source
    # unless the target is a port, which must keep its name.
    renames = {}
    for target, source in aliases.items():
        if target in PORTS.values():
            if source in PORTS.values() or source in (POWER, GROUND):
                fail(f"port {target} is assigned from {source}, which SPICE cannot merge")
            renames[source] = target
        else:
            renames[target] = source

    def resolve(node):
        seen = set()
        while node in renames:
            if node in seen:
                fail(f"assign loop through {node}")
            seen.add(node)
            node = renames[node]
        return node

    output = [
        "* Generated by scripts/sequencer_netlist.py from the Yosys netlist of rtl/slodrop_sequencer.sv",
        f".include $PDK_ROOT/{KIT_SPICE}",
        "",
        f".subckt {MODULE} {' '.join(PORTS.values())} {POWER} {GROUND}",
    ]
    for instance, nodes, cell in lines:
        output.append(f"X{instance} {' '.join(resolve(node) for node in nodes)} {cell}")
    output.append(f".ends {MODULE}")
    return "\n".join(output) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", help="mapped netlist from scripts/synth_sequencer.ys")
    parser.add_argument("spice", help="subcircuit to write")
    parser.add_argument("--kit", help="sky130_fd_sc_hd SPICE library (default under $PDK_ROOT)")
    arguments = parser.parse_args()

    kit_path = arguments.kit
    if kit_path is None:
        if "PDK_ROOT" not in os.environ:
            fail("PDK_ROOT is not set and --kit was not given")
        kit_path = os.path.join(os.environ["PDK_ROOT"], KIT_SPICE)

    text = convert(arguments.verilog, kit_path)
    with open(arguments.spice, "w", encoding="utf-8") as handle:
        handle.write(text)


if __name__ == "__main__":
    main()
