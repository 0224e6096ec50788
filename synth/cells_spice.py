#!/usr/bin/env python3
import argparse
import json
import os
import re
import sys
from pathlib import Path

POWER = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANT = {"0": "vss", "1": "vdd"}
DIFFUSION_UM = 0.29  # source and drain strip, as in the project's own circuits
DEVICE = re.compile(r"^x\S*\s.*\bsky130_fd_pr__\w*fet\w*\b", re.I)
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.I)


class NetlistError(Exception):
    pass


# SPICE NUMBERS
def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a SPICE number: {text!r}")
    value = float(match[1])
    if match[2]:
        value *= SUFFIX[match[2].lower()]
    return value


# KIT CELLS
def read_kit(path):
    """Return {cell: (ports, lines)} for every subcircuit of a cell SPICE file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read the kit's cell SPICE: {error}") from error

    # Join continuation lines
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())

    cells = {}
    name = None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise NetlistError(f"{path}: .subckt {words[1:2]} inside {name} (line {number})")
            if len(words) < 2:
                raise NetlistError(f"{path}: .subckt without a name (line {number})")
            name = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            body = [line]
        elif keyword == ".ends":
            if name is None:
                raise NetlistError(f"{path}: .ends outside a subcircuit (line {number})")
            body.append(line)
            if name in cells:
                raise NetlistError(f"{path}: {name} is defined twice")
            cells[name] = (ports, body)
            name = None
        elif name is not None:
            body.append(line)
    if name is not None:
        raise NetlistError(f"{path}: {name} has no .ends")
    if not cells:
        raise NetlistError(f"{path}: no subcircuit found")
    return cells


def with_junctions(line):
    """Give a MOSFET line the junction geometry of a DIFFUSION_UM strip if it has none."""
    if not DEVICE.match(line) or re.search(r"\b(ad|as|pd|ps)\s*=", line, re.I):
        return line
    match = re.search(r"\bw\s*=\s*(\S+)", line, re.I)
    if not match:
        raise NetlistError(f"device without a width: {line}")
    width = spice_number(match[1])
    area = width * DIFFUSION_UM
    perimeter = 2 * (width + DIFFUSION_UM)
    return (f"{line} ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}")


# YOSYS NETLIST
def read_design(path, top):
    try:
        design = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise NetlistError(f"cannot read the Yosys netlist {path}: {error}") from error
    try:
        return design["modules"], design["modules"][top]
    except (KeyError, TypeError) as error:
        raise NetlistError(f"{path}: no module {top}") from error


def pin_directions(modules, cell):
    """Directions of every pin the netlist knows, from the Liberty blackbox and the cell."""
    directions = {pin: port.get("direction")
                  for pin, port in modules.get(cell["type"], {}).get("ports", {}).items()}
    directions.update(cell.get("port_directions", {}))
    return directions


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.strip("\\")).strip("_") or "n"


def port_bits(module):
    """Return [(SPICE port name, bit)] in declaration order, vectors from the top bit down."""
    ports = []
    for name, port in module["ports"].items():
        bits = port["bits"]
        if len(bits) == 1:
            ports.append((spice_name(name), bits[0]))
            continue
        offset = port.get("offset", 0)
        indices = [offset + index for index in range(len(bits))]
        if port.get("upto"):
            indices.reverse()
        pairs = sorted(zip(indices, bits), reverse=True)
        ports.extend((f"{spice_name(name)}_{index}", bit) for index, bit in pairs)
    return ports


def net_names(module, ports):
    """Name every bit: the port first, then a public net name, then n<bit>."""
    names = {}
    for name, bit in ports:
        if bit in CONSTANT or not isinstance(bit, int):
            raise NetlistError(f"port {name} is tied to {bit!r}; a buffer or tie cell is needed")
        if bit in names:
            raise NetlistError(f"ports {names[bit]} and {name} share one net")
        names[bit] = name
    public = sorted((netname, net) for netname, net in module.get("netnames", {}).items()
                    if not net.get("hide_name"))
    for netname, net in public:
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names:
                suffix = f"_{index}" if len(net["bits"]) > 1 else ""
                names[bit] = spice_name(netname) + suffix
    used = set()
    for bit, name in sorted(names.items()):
        if name in used or name in ("vdd", "vss"):
            raise NetlistError(f"net name {name} is taken twice")
        used.add(name)
    return names


def net_of(bit, names, cell, pin):
    if bit in CONSTANT:
        return CONSTANT[bit]
    if not isinstance(bit, int):
        raise NetlistError(f"pin {pin} of {cell} is connected to {bit!r}")
    if bit not in names:
        name = f"n{bit}"
        if name in names.values():
            raise NetlistError(f"net name {name} is taken twice")
        names[bit] = name
    return names[bit]


# NETLIST
def write_netlist(json_path, kit_path, top, out_path):
    modules, module = read_design(json_path, top)
    kit = read_kit(kit_path)
    ports = port_bits(module)
    names = net_names(module, ports)

    instances = []
    used = []
    taken = set()
    for index, (cell_name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in kit:
            raise NetlistError(f"cell {kind} of {cell_name} is not in {kit_path}")
        if kind not in used:
            used.append(kind)
        pins, _ = kit[kind]
        connections = cell.get("connections", {})
        directions = pin_directions(modules, cell)
        if cell.get("hide_name"):
            instance = f"x{index}_{kind.removeprefix('sky130_fd_sc_hd__')}"
        else:
            instance = "x" + spice_name(cell_name)
        if instance in taken:
            raise NetlistError(f"instance name {instance} is taken twice")
        taken.add(instance)

        extra = set(connections) - set(pins)
        if extra:
            raise NetlistError(f"{kind} has no pin {sorted(extra)[0]} in the kit's SPICE")
        nodes = []
        for pin in pins:
            if pin in connections:
                bits = connections[pin]
                if len(bits) != 1:
                    raise NetlistError(f"pin {pin} of {cell_name} has {len(bits)} bits")
                nodes.append(net_of(bits[0], names, cell_name, pin))
            elif pin in POWER:
                nodes.append(POWER[pin])
            elif directions.get(pin) == "output":
                nodes.append(f"{instance}_{spice_name(pin).lower()}")  # unused output
            else:
                raise NetlistError(f"input {pin} of {cell_name} ({kind}) is not connected")
        instances.append(f"{instance} {' '.join(nodes)} {kind}")

    if not instances:
        raise NetlistError(f"{json_path}: {top} holds no cells")

    # Subcircuit of the design, then the cells it uses
    header = " ".join(["vdd", "vss"] + [name for name, _ in ports])
    lines = [
        f"* {top} in sky130_fd_sc_hd cells, {len(instances)} instances. Generated by "
        f"synth/cells_spice.py from the Yosys netlist and the kit's cell SPICE, do not edit.",
        f"* Every MOSFET of the copied cells gets the junctions of a {DIFFUSION_UM} um "
        f"diffusion strip, which the kit's cell SPICE leaves out.",
        f".subckt {top} {header}",
        *instances,
        f".ends {top}",
    ]
    for kind in sorted(used):
        lines.append("")
        lines.extend(with_junctions(line) for line in kit[kind][1])

    out = Path(out_path)
    temporary = out.with_name(out.name + ".tmp")
    temporary.write_text("\n".join(lines) + "\n")
    os.replace(temporary, out)
    return len(instances), sorted(used)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Transistor-level SPICE of a Yosys netlist in sky130_fd_sc_hd cells")
    parser.add_argument("json", help="Yosys write_json netlist")
    parser.add_argument("kit", help="the kit's sky130_fd_sc_hd.spice")
    parser.add_argument("out", help="SPICE netlist to write")
    parser.add_argument("--top", default="rx_ctrl")
    arguments = parser.parse_args(argv)
    try:
        count, used = write_netlist(arguments.json, arguments.kit, arguments.top, arguments.out)
    except NetlistError as error:
        print(f"cells_spice: {error}", file=sys.stderr)
        return 1
    print(f"cells_spice: {count} instances of {len(used)} cells in {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
