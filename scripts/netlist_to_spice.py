#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# netlist_to_spice.py : writes a synthesized netlist as a SPICE subcircuit
# ----------------------------------------------------------------------------

import argparse
import json
import re
import sys
from pathlib import Path

SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
LINE_WIDTH = 100


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------------------
# Kit cells
# ----------------------------------------------------------------------------

def logical_lines(text):
    """Joins SPICE continuation lines and drops comments and blank lines."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_kit(text):
    """Returns the pin order and the device count of every subcircuit."""
    pins, devices = {}, {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"subcircuit without a name: {line}")
            current = words[1]
            pins[current] = [word for word in words[2:] if "=" not in word]
            devices[current] = 0
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] in "xm":
            devices[current] += 1
    if not pins:
        raise NetlistError("no subcircuit in the kit's SPICE file")
    return pins, devices


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def load_module(text, top):
    try:
        design = json.loads(text)
    except json.JSONDecodeError as error:
        raise NetlistError(f"netlist is not JSON: {error}") from error
    modules = design.get("modules") if isinstance(design, dict) else None
    if not isinstance(modules, dict) or top not in modules:
        raise NetlistError(f"module {top} not found in the netlist")
    return modules[top]


def port_nets(module):
    """Names every port bit, buses flattened LSB first."""
    names, order, directions = {}, [], {}
    for port, info in module.get("ports", {}).items():
        bits = info.get("bits")
        direction = info.get("direction")
        if not bits or direction not in ("input", "output"):
            raise NetlistError(f"port {port} has no bits or an unsupported direction")
        if info.get("upto"):
            raise NetlistError(f"port {port} is declared ascending")
        offset = info.get("offset", 0)
        for index, bit in enumerate(bits):
            name = port if len(bits) == 1 else f"{port}{offset + index}"
            if not isinstance(bit, int):
                raise NetlistError(f"port bit {name} is the constant {bit!r}")
            if name in directions:
                raise NetlistError(f"port bit {name} named twice")
            order.append(name)
            directions[name] = direction
            if bit in names:
                raise NetlistError(f"port bits {names[bit]} and {name} share one net")
            names[bit] = name
    return names, order, directions


def spice_name(raw):
    return re.sub(r"[^A-Za-z0-9_]", "_", raw).strip("_").lower()


def inner_nets(module, names):
    """Names internal bits after the RTL signals that hold them."""
    inner, used = {}, set(names.values())
    for signal, info in module.get("netnames", {}).items():
        if info.get("hide_name"):
            continue
        bits = info.get("bits", [])
        offset = info.get("offset", 0)
        for index, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in names or bit in inner:
                continue
            name = spice_name(signal) + (str(offset + index) if len(bits) > 1 else "")
            if name and name not in used and not re.fullmatch(r"n\d+", name):
                inner[bit] = name
                used.add(name)
    return inner


def instance_name(raw, cell, taken):
    name = f"xu{len(taken)}" if cell.get("hide_name") else "x" + spice_name(raw)
    candidate, suffix = name, 1
    while candidate in taken:
        candidate = f"{name}_{suffix}"
        suffix += 1
    taken.add(candidate)
    return candidate


def convert(module, kit_pins, kit_devices):
    names, order, directions = port_nets(module)
    drivers = {bit: ("input", name) for bit, name in names.items() if directions[name] == "input"}
    loads = {}
    instances = []
    taken = set()

    inner = inner_nets(module, names)

    def net(bit):
        return names.get(bit) or inner.get(bit) or f"n{bit}"

    # cells
    for raw, cell in module.get("cells", {}).items():
        kind = cell.get("type", "")
        if kind not in kit_pins:
            raise NetlistError(f"cell {raw} is of type {kind}, which the kit does not have")
        connections = cell.get("connections", {})
        pin_directions = cell.get("port_directions", {})
        instance = instance_name(raw, cell, taken)
        nodes = []
        for pin in kit_pins[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = connections.get(pin)
            direction = pin_directions.get(pin)
            if direction not in ("input", "output"):
                raise NetlistError(f"pin {pin} of cell {raw} has no direction")
            if not bits:
                if direction == "input":
                    raise NetlistError(f"input {pin} of cell {raw} is not connected")
                nodes.append(f"{instance}_{pin.lower()}_open")
                continue
            if len(bits) != 1:
                raise NetlistError(f"pin {pin} of cell {raw} has {len(bits)} bits")
            bit = bits[0]
            if not isinstance(bit, int):
                raise NetlistError(f"pin {pin} of cell {raw} is tied to the constant {bit!r}; use a tie cell")
            if direction == "output":
                if bit in drivers:
                    raise NetlistError(f"net {net(bit)} is driven by {' '.join(drivers[bit])} and by {raw} {pin}")
                drivers[bit] = (raw, pin)
            else:
                loads.setdefault(bit, []).append(f"{raw} {pin}")
            nodes.append(net(bit))
        extra = set(connections) - set(kit_pins[kind])
        if extra:
            raise NetlistError(f"cell {raw} connects pins {sorted(extra)} that {kind} does not have")
        instances.append((instance, nodes, kind))

    # every load needs a driver, every output a cell
    for bit, pins in loads.items():
        if bit not in drivers:
            raise NetlistError(f"net {net(bit)} at {pins[0]} has no driver")
    for bit, name in names.items():
        if directions[name] == "output" and drivers.get(bit, ("input",))[0] == "input":
            raise NetlistError(f"output {name} is not driven by a cell")

    devices = sum(kit_devices[kind] for _, _, kind in instances)
    return order, instances, devices


# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------

def wrapped(words):
    lines, line = [], ""
    for word in words:
        if line and len(line) + 1 + len(word) > LINE_WIDTH:
            lines.append(line)
            line = "+ " + word
        else:
            line = f"{line} {word}" if line else word
    lines.append(line)
    return lines


def spice_text(top, order, instances, devices, source):
    rule = "* " + "-" * 76
    lines = [rule, f"* {top}.sp : {top} mapped onto the kit's standard cells", rule,
             f"* Generated by scripts/netlist_to_spice.py from {source}.",
             f"* {len(instances)} cells, {devices} transistors. Edit the RTL, not this file.", ""]
    lines += wrapped([".subckt", top] + order + ["vdd", "vss"])
    lines.append("")
    for name, nodes, kind in instances:
        lines += wrapped([name] + nodes + [kind])
    lines += ["", f".ends {top}", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a Yosys JSON netlist as a SPICE subcircuit of kit cells.")
    parser.add_argument("netlist", type=Path, help="Yosys JSON netlist")
    parser.add_argument("kit", type=Path, help="the kit's standard-cell SPICE file")
    parser.add_argument("output", type=Path, help="SPICE file to write")
    parser.add_argument("--top", default="tg_ctrl", help="module to write (default tg_ctrl)")
    args = parser.parse_args(argv)

    try:
        module = load_module(args.netlist.read_text(), args.top)
        kit_pins, kit_devices = read_kit(args.kit.read_text())
        order, instances, devices = convert(module, kit_pins, kit_devices)
    except (OSError, NetlistError) as error:
        print(f"netlist_to_spice: {error}", file=sys.stderr)
        return 1

    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(spice_text(args.top, order, instances, devices, args.netlist.name))
    print(f"cells = {len(instances)}")
    print(f"transistors = {devices}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
