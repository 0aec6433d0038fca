#!/usr/bin/env python3
# =============================================================================
# ctrl_spice.py                        Yosys JSON to kit-cell SPICE netlist
# =============================================================================
"""Write the synthesised ctrl as a SPICE subcircuit of sg13g2_stdcell instances.

Usage: ctrl_spice.py NETLIST.json STDCELL.spice OUTPUT.spice
"""

import json
import re
import sys

# -----------------------------------------------------------------------------
# Interface
# -----------------------------------------------------------------------------
PORTS = (
    ["clk", "rst_n", "mode1", "mode0", "range", "fall1", "fall2", "swap"]
    + ["start_evt", "stop_evt", "eod"]
    + [f"sel{i}" for i in range(16)]
    + ["chg", "dis", "rst", "eod_clk", "eod_clr", "coarse"]
    + [f"count{i}" for i in range(5, -1, -1)]
    + ["done", "ovr", "ready"]
)
SUPPLIES = {"VDD": "vddl", "VSS": "vss"}
TOP = "ctrl"
ALIAS_BUFFER = ("sg13g2_buf_1", "A", "X")


def fail(message):
    sys.stderr.write(f"ctrl_spice: {message}\n")
    sys.exit(1)


def kit_pin_orders(path):
    orders = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) >= 2 and fields[0].lower() == ".subckt":
                orders[fields[1]] = fields[2:]
    if not orders:
        fail(f"no subcircuits in {path}")
    return orders


def clean(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\$")).strip("_")


# -----------------------------------------------------------------------------
# Net names
# -----------------------------------------------------------------------------
def name_nets(module):
    ports = module["ports"]
    missing = set(PORTS) - set(ports)
    extra = set(ports) - set(PORTS)
    if missing or extra:
        fail(f"port mismatch, missing {sorted(missing)}, extra {sorted(extra)}")

    names = {}
    aliases = []
    for port in PORTS:
        bits = ports[port]["bits"]
        if len(bits) != 1:
            fail(f"port {port} is not scalar")
        bit = bits[0]
        if isinstance(bit, str):
            fail(f"port {port} is tied to constant {bit}")
        if bit in names:
            # A second port on one net gets a kit buffer, since SPICE has no jumper.
            if ports[port]["direction"] != "output":
                fail(f"input {port} shares a net with {names[bit]}")
            aliases.append((names[bit], port))
        else:
            names[bit] = port

    used = set(names.values())
    for netname, info in sorted(module["netnames"].items(), key=lambda item: item[1]["hide_name"]):
        for index, bit in enumerate(info["bits"]):
            if isinstance(bit, str) or bit in names:
                continue
            base = clean(netname) or "net"
            if len(info["bits"]) > 1:
                base = f"{base}_{index}"
            if info["hide_name"]:
                base = f"n{bit}"
            while base in used:
                base += "_"
            names[bit] = base
            used.add(base)
    return names, aliases


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------
def instance_lines(module, names, orders):
    lines = []
    spare = 0
    for number, (cell_name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in orders:
            fail(f"cell {cell_name} of type {kind} is not a kit cell")
        nodes = []
        for pin in orders[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = cell["connections"].get(pin)
            if bits is None:
                if cell.get("port_directions", {}).get(pin) != "output":
                    fail(f"input {pin} of {cell_name} is unconnected")
                spare += 1
                nodes.append(f"open{spare}")
                continue
            bit = bits[0]
            if isinstance(bit, str):
                fail(f"pin {pin} of {cell_name} is tied to constant {bit}")
            nodes.append(names[bit])
        label = clean(cell_name) if not cell_name.startswith("$") else f"u{number}"
        lines.append(f"x{label} {' '.join(nodes)} {kind}")
    return lines


def alias_lines(aliases, orders):
    kind, input_pin, output_pin = ALIAS_BUFFER
    lines = []
    for source, target in aliases:
        pins = {input_pin: source, output_pin: target, **SUPPLIES}
        nodes = [pins[pin] for pin in orders[kind]]
        lines.append(f"xalias_{target} {' '.join(nodes)} {kind}")
    return lines


def wrap(words, width=100):
    lines, line = [], ""
    for word in words:
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = "+ " + word
        else:
            line = f"{line} {word}" if line else word
    lines.append(line)
    return lines


def main():
    if len(sys.argv) != 4:
        fail(__doc__.strip())
    json_path, kit_path, out_path = sys.argv[1:]
    with open(json_path) as handle:
        design = json.load(handle)
    if TOP not in design.get("modules", {}):
        fail(f"no module {TOP} in {json_path}")
    module = design["modules"][TOP]
    orders = kit_pin_orders(kit_path)

    names, aliases = name_nets(module)
    body = instance_lines(module, names, orders) + alias_lines(aliases, orders)

    out = [
        f"* ctrl.spice: generated by tools/ctrl_spice.py from the Yosys netlist of rtl/ctrl.sv, do not edit",
        "",
        *wrap([".subckt", TOP, *PORTS, "vddl", "vss"]),
        *body,
        f".ends {TOP}",
        "",
    ]
    with open(out_path, "w") as handle:
        handle.write("\n".join(out))


if __name__ == "__main__":
    main()
