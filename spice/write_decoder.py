# ==============================================================================
# write_decoder.py    Gate-level SPICE of the band decoder
# ==============================================================================

import argparse
import hashlib
import json
import os
import re
import sys
from collections import Counter
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parent.parent
MODULE     = "dahlo_decoder"
CELL_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SOURCES    = ("rtl/dahlo_decoder.sv", "rtl/synth.tcl", "spice/write_decoder.py")
SUPPLIES   = {"VDD": "vdd", "VSS": "vss"}
TIE_CELLS  = {"sg13g2_tiehi", "sg13g2_tielo"}
MAX_DRIVE  = 2
LINE_WIDTH = 80

PORTS = (
    [("code", 4, "input"), ("en", 1, "input")]
    + [("therm", 15, "output"), ("therm_b", 15, "output")]
)


class NetlistError(Exception):
    pass


# ------------------------------------------------------------------------------
# Sources digest
# ------------------------------------------------------------------------------

def source_digest(root=REPOSITORY):
    digest = hashlib.sha256()
    for name in SOURCES:
        digest.update(name.encode() + b"\0")
        digest.update((root / name).read_bytes())
        digest.update(b"\0")
    return digest.hexdigest()


# ------------------------------------------------------------------------------
# Kit cell ports
# ------------------------------------------------------------------------------

def kit_cell_ports(path):
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    ports = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            ports[fields[1]] = fields[2:]
    if not ports:
        raise NetlistError(f"no .subckt found in {path}")
    return ports


def kit_cell_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set")
    path = Path(root) / CELL_SPICE
    if not path.is_file():
        raise NetlistError(f"kit cell SPICE not found: {path}")
    return path


# ------------------------------------------------------------------------------
# Netlist checks
# ------------------------------------------------------------------------------

def port_nets(module):
    ports = module.get("ports", {})
    expected = {name for name, _, _ in PORTS}
    if set(ports) != expected:
        raise NetlistError(f"ports {sorted(ports)} differ from {sorted(expected)}")
    names = {}
    inputs = set()
    outputs = []
    for name, width, direction in PORTS:
        port = ports[name]
        bits = port["bits"]
        if port["direction"] != direction or len(bits) != width:
            raise NetlistError(f"port {name} is not {direction} [{width - 1}:0]")
        if port.get("offset", 0) != 0 or port.get("upto", 0) != 0:
            raise NetlistError(f"port {name} is not indexed [{width - 1}:0]")
        for index, bit in enumerate(bits):
            if not isinstance(bit, int):
                raise NetlistError(f"port {name}[{index}] is tied to constant {bit}")
            if bit in names:
                raise NetlistError(f"port {name}[{index}] is wired to {names[bit]}")
            names[bit] = name if width == 1 else f"{name}{index}"
            if direction == "input":
                inputs.add(bit)
            else:
                outputs.append(bit)
    return names, inputs, outputs


def cell_pins(name, cell, kit_ports):
    kind = cell["type"]
    if kind not in kit_ports:
        raise NetlistError(f"cell {name} has type {kind}, which the kit does not have")
    drive = re.search(r"_(\d+)$", kind)
    if kind not in TIE_CELLS and (drive is None or int(drive.group(1)) > MAX_DRIVE):
        raise NetlistError(f"cell {name} has type {kind}, above drive {MAX_DRIVE}")
    signal_pins = [pin for pin in kit_ports[kind] if pin not in SUPPLIES]
    connections = cell["connections"]
    if set(connections) != set(signal_pins):
        raise NetlistError(f"cell {name} ({kind}) pins {sorted(connections)} "
                           f"differ from the kit's {signal_pins}")
    directions = cell.get("port_directions", {})
    pins = {}
    for pin in signal_pins:
        bits = connections[pin]
        if len(bits) != 1 or not isinstance(bits[0], int):
            raise NetlistError(f"cell {name} pin {pin} is connected to {bits}")
        if directions.get(pin) not in ("input", "output"):
            raise NetlistError(f"cell {name} pin {pin} has no direction")
        pins[pin] = (bits[0], directions[pin])
    if "output" not in {direction for _, direction in pins.values()}:
        raise NetlistError(f"cell {name} ({kind}) has no output")
    return pins


def checked_cells(module, kit_ports, inputs, outputs):
    cells = {}
    drivers = {}
    for name, cell in module.get("cells", {}).items():
        pins = cell_pins(name, cell, kit_ports)
        for pin, (bit, direction) in pins.items():
            if direction != "output":
                continue
            if bit in inputs:
                raise NetlistError(f"cell {name} drives an input port")
            if bit in drivers:
                raise NetlistError(f"net {bit} has two drivers, {drivers[bit]} and {name}")
            drivers[bit] = name
        cells[name] = (cell["type"], pins)
    for bit in outputs:
        if bit not in drivers:
            raise NetlistError(f"output net {bit} is not driven by a cell")
    for name, (_, pins) in cells.items():
        for pin, (bit, direction) in pins.items():
            if direction == "input" and bit not in drivers and bit not in inputs:
                raise NetlistError(f"cell {name} pin {pin} is undriven")
    return cells, drivers


# ------------------------------------------------------------------------------
# Cell order
# ------------------------------------------------------------------------------

def natural_key(text):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", text)]


def ordered_cells(cells, drivers):
    # Inputs to outputs, ties by name
    waiting = {}
    for name, (_, pins) in cells.items():
        sources = {drivers[bit] for bit, direction in pins.values()
                   if direction == "input" and bit in drivers}
        sources.discard(name)
        waiting[name] = sources
    order = []
    placed = set()
    for _ in range(len(cells)):
        ready = sorted((name for name, sources in waiting.items() if sources <= placed),
                       key=natural_key)
        if not ready:
            raise NetlistError("combinational loop among " + ", ".join(sorted(waiting)))
        order.append(ready[0])
        placed.add(ready[0])
        del waiting[ready[0]]
    return order


# ------------------------------------------------------------------------------
# SPICE text
# ------------------------------------------------------------------------------

def wrapped(words, first_width):
    lines = [words[0]]
    for word in words[1:]:
        if len(lines[-1]) + 1 + len(word) > LINE_WIDTH:
            lines.append("+" + " " * (first_width - 1) + word)
        else:
            lines[-1] += " " + word
    return lines


def spice_text(cells, order, names, kit_ports, digest):
    net_names = dict(names)
    instances = []
    internal = 0
    for name in order:
        _, pins = cells[name]
        for bit, direction in pins.values():
            if direction == "output" and bit not in net_names:
                internal += 1
                net_names[bit] = f"net{internal}"
    for name in order:
        kind, pins = cells[name]
        output = next(net_names[bit] for bit, direction in pins.values() if direction == "output")
        nodes = [SUPPLIES[pin] if pin in SUPPLIES else net_names[pins[pin][0]]
                 for pin in kit_ports[kind]]
        instances.append((f"X{output}", nodes, kind))

    instance_width = max(len(instance) for instance, _, _ in instances)
    node_width = max(len(node) for _, nodes, _ in instances for node in nodes)
    node_count = max(len(nodes) for _, nodes, _ in instances)
    counts = Counter(kind for _, _, kind in instances)
    kind_width = max(len(kind) for kind in counts)
    port_list = list(names.values()) + ["vdd", "vss"]

    rule = "* " + "=" * 78
    thin = "* " + "-" * 78
    text = [
        rule,
        f"* {MODULE}.sp    Band decoder at gate level on sg13g2 cells",
        rule,
        "* Generated by spice/write_decoder.py from rtl/dahlo_decoder.sv.",
        "* Do not edit by hand. Change the RTL and run the flow again.",
        f"* Sources sha256 {digest}",
        "",
        thin,
        "* Cells",
        thin,
        "",
    ]
    for kind in sorted(counts):
        text.append(f"* {kind:<{kind_width}}  {counts[kind]:>3}")
    text.append(f"* {'total':<{kind_width}}  {sum(counts.values()):>3}")
    text += ["", thin, "* Decoder", thin, ""]
    text += wrapped([".subckt", MODULE] + port_list, len(".subckt ") + 1)
    for instance, nodes, kind in instances:
        padded = [f"{node:<{node_width}}" for node in nodes]
        padded += [" " * node_width] * (node_count - len(nodes))
        text.append(f"{instance:<{instance_width}} {' '.join(padded)} {kind}".rstrip())
    text += [f".ends {MODULE}", ""]
    return "\n".join(text)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def write_decoder(netlist_path, spice_path):
    netlist = json.loads(Path(netlist_path).read_text())
    module = netlist.get("modules", {}).get(MODULE)
    if module is None:
        raise NetlistError(f"module {MODULE} not found in {netlist_path}")
    kit_ports = kit_cell_ports(kit_cell_file())
    names, inputs, outputs = port_nets(module)
    cells, drivers = checked_cells(module, kit_ports, inputs, outputs)
    order = ordered_cells(cells, drivers)
    text = spice_text(cells, order, names, kit_ports, source_digest())
    Path(spice_path).write_text(text, newline="\n")


def main():
    parser = argparse.ArgumentParser(description="Gate-level SPICE of the band decoder")
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("spice", help="SPICE file to write")
    arguments = parser.parse_args()
    try:
        write_decoder(arguments.netlist, arguments.spice)
    except (NetlistError, OSError, ValueError, KeyError) as error:
        sys.exit(f"write_decoder: {error}")


if __name__ == "__main__":
    main()
