"""A gate-level Verilog netlist of sky130_fd_sc_hd cells as one SPICE subcircuit of the kit's cell subcircuits."""

import argparse
import os
import re
import sys
from pathlib import Path

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"
SPICE_LIBRARY = KIT_CELLS / "spice/sky130_fd_sc_hd.spice"
BLACKBOX = KIT_CELLS / "verilog/sky130_fd_sc_hd__blackbox.v"
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANTS = {"1'b0": "vss", "1'b1": "vdd"}

TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bBhHdD][0-9a-fA-FxXzZ_]+|\d+|[()\[\]{}.,;:=]")


class NetlistError(ValueError):
    pass


def kit_ports():
    """Port order of every cell in the kit's SPICE library."""
    ports = {}
    text = re.sub(r"\n\+", " ", SPICE_LIBRARY.read_text())
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            ports[fields[1]] = fields[2:]
    return ports


def kit_outputs():
    """Output pins of every cell, from the kit's blackbox Verilog."""
    outputs = {}
    for module, body in re.findall(r"^module\s+(\S+)\s*\((.*?)^endmodule", BLACKBOX.read_text(), re.S | re.M):
        outputs[module] = set(re.findall(r"^\s*output\s+(\w+)\s*;", body, re.M))
    return outputs


def node(name):
    """SPICE node for a Verilog net: code_in[4] becomes code_in4, other characters become underscores."""
    name = name.lstrip("\\").strip()
    bit = re.fullmatch(r"([A-Za-z_]\w*)\[(\d+)\]", name)
    if bit:
        return bit[1] + bit[2]
    return re.sub(r"\W", "_", name)


def statements(text):
    text = re.sub(r"\(\*.*?\*\)|/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    current = []
    for token in TOKEN.findall(text):
        if token == ";" or token == "endmodule":
            if current:
                yield current
            current = []
        else:
            current.append(token)
    if current:
        raise NetlistError(f"unterminated statement: {' '.join(current[:8])}")


def reference(tokens, start):
    """A net reference at tokens[start]: name, name[bit] or a constant; returns the Verilog name and the next index."""
    name = tokens[start]
    if name in CONSTANTS:
        return name, start + 1
    if not re.match(r"\\|[A-Za-z_]", name):
        raise NetlistError(f"unsupported net expression at {name}")
    if start + 3 < len(tokens) and tokens[start + 1] == "[" and tokens[start + 3] == "]":
        return f"{name}[{tokens[start + 2]}]", start + 4
    return name, start + 1


def parse(text):
    """Module name, ports with their bits, input bits, instances, and assign aliases of a flat netlist."""
    module = None
    ports = {}
    inputs = set()
    instances = []
    aliases = []
    for tokens in statements(text):
        keyword = tokens[0]
        if keyword == "module":
            module = tokens[1]
        elif keyword in ("input", "output", "inout", "wire"):
            width = None
            names = tokens[1:]
            if names and names[0] == "[":
                width = (int(names[1]), int(names[3]))
                names = names[5:]
            if keyword == "wire":
                continue
            for name in (token for token in names if token != ","):
                if width:
                    low, high = sorted(width)
                    ports[name] = [f"{name}[{bit}]" for bit in range(low, high + 1)]
                else:
                    ports[name] = [name]
                if keyword == "input":
                    inputs.update(ports[name])
        elif keyword == "assign":
            left, index = reference(tokens, 1)
            if tokens[index] != "=":
                raise NetlistError(f"unsupported assign: {' '.join(tokens)}")
            right, index = reference(tokens, index + 1)
            if index != len(tokens):
                raise NetlistError(f"unsupported assign: {' '.join(tokens)}")
            aliases.append((left, right))
        else:
            if len(tokens) < 3 or tokens[2] != "(":
                raise NetlistError(f"unsupported statement: {' '.join(tokens[:8])}")
            pins = {}
            index = 3
            while tokens[index] != ")":
                if tokens[index] == ",":
                    index += 1
                    continue
                if tokens[index] != "." or tokens[index + 2] != "(":
                    raise NetlistError(f"instance {tokens[1]}: connections must be by name")
                pin = tokens[index + 1]
                if tokens[index + 3] == ")":
                    index += 4
                    continue
                net, index = reference(tokens, index + 3)
                if tokens[index] != ")":
                    raise NetlistError(f"instance {tokens[1]}: unsupported expression on pin {pin}")
                pins[pin] = net
                index += 1
            instances.append((tokens[0], tokens[1], pins))
    if module is None:
        raise NetlistError("no module")
    return module, ports, inputs, instances, aliases


def expand(port):
    """code_in[4:0] gives code_in[4] ... code_in[0]; a plain name gives itself."""
    bus = re.fullmatch(r"(\w+)\[(\d+):(\d+)\]", port)
    if not bus:
        return [port]
    first, last = int(bus[2]), int(bus[3])
    step = 1 if last >= first else -1
    return [f"{bus[1]}[{bit}]" for bit in range(first, last + step, step)]


def wire_capacitance(text):
    """Total capacitance in farads of each net of a SPEF file, by the net's Verilog name."""
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)", text, re.M)
    if not unit:
        raise NetlistError("the SPEF has no *C_UNIT")
    scale = float(unit[1]) * {"PF": 1e-12, "FF": 1e-15}[unit[2].upper()]
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)\s*$", text.split("*D_NET", 1)[0], re.M))
    capacitance = {}
    for reference_name, value in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.M):
        name = names.get(reference_name, reference_name).replace("\\", "")
        capacitance[name] = float(value) * scale
    return capacitance


def convert(text, order, source, spef=None):
    module, ports, inputs, instances, aliases = parse(text)
    spice_ports = kit_ports()
    outputs = kit_outputs()

    declared = [bit for bits in ports.values() for bit in bits]
    wanted = [bit for port in order for bit in expand(port)]
    if sorted(declared) != sorted(wanted):
        raise NetlistError(f"ports {sorted(wanted)} asked for, the netlist has {sorted(declared)}")

    # assign aliases: a port keeps its own name
    merged = {}

    def root(name):
        while name in merged:
            name = merged[name]
        return name

    for left, right in aliases:
        if right in CONSTANTS:
            raise NetlistError(f"assign of a constant to {left}")
        left, right = root(left), root(right)
        if left == right:
            continue
        if left in declared and right in declared:
            raise NetlistError(f"ports {left} and {right} are joined")
        if right in declared:
            left, right = right, left
        merged[right] = left

    nodes = {"vdd": None, "vss": None}

    def spice_node(net):
        if net in CONSTANTS:
            return CONSTANTS[net]
        name = node(root(net))
        if nodes.setdefault(name, root(net)) != root(net):
            raise NetlistError(f"nets {nodes[name]} and {root(net)} both map to node {name}")
        return name

    for bit in declared:
        spice_node(bit)

    lines = []
    drivers = {spice_node(bit) for bit in inputs}
    loads = {}
    names = set()
    for cell, instance, pins in instances:
        if cell not in spice_ports:
            raise NetlistError(f"{instance}: {cell} is not in {SPICE_LIBRARY}")
        extra = set(pins) - set(spice_ports[cell]) - set(SUPPLIES)
        if extra:
            raise NetlistError(f"{instance}: {cell} has no pin {', '.join(sorted(extra))}")
        connections = []
        for pin in spice_ports[cell]:
            if pin in SUPPLIES:
                connections.append(SUPPLIES[pin])
            elif pin in pins:
                net = spice_node(pins[pin])
                connections.append(net)
                if pin in outputs.get(cell, ()):
                    drivers.add(net)
                else:
                    loads.setdefault(net, f"{instance}/{pin}")
            elif pin in outputs.get(cell, ()):
                open_node = f"open_{node(instance)}_{pin}"
                if open_node in nodes:
                    raise NetlistError(f"node {open_node} is taken")
                nodes[open_node] = None
                connections.append(open_node)
            else:
                raise NetlistError(f"{instance}: input {pin} of {cell} is not connected")
        name = f"x{node(instance)}"
        if name in names:
            raise NetlistError(f"instances map to one name {name}")
        names.add(name)
        lines.append(f"{name} {' '.join(connections)} {cell}")

    floating = sorted(net for net in loads if net not in drivers and net not in ("vdd", "vss"))
    if floating:
        raise NetlistError(f"undriven nets: {', '.join(f'{net} ({loads[net]})' for net in floating)}")

    # wire loads lumped to ground, coupling included
    for net, farads in sorted((spef or {}).items()):
        name = node(net)
        if name not in nodes or nodes[name] is None:
            raise NetlistError(f"SPEF net {net} is not in the netlist")
        if farads > 0:
            lines.append(f"cwire_{name} {name} vss {farads:.4g}")

    header = " ".join(node(bit) for bit in wanted)
    return "\n".join([
        f"* {module} in sky130_fd_sc_hd cells, generated by tarmon/verilog_to_spice.py from {source}",
        f".subckt {module} {header} vdd vss",
        *lines,
        f".ends {module}",
        "",
    ])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog")
    parser.add_argument("spice")
    parser.add_argument("--ports", nargs="+", required=True, help="subcircuit port order, buses as code[4:0]")
    parser.add_argument("--spef", help="parasitics whose net capacitances are added to ground")
    arguments = parser.parse_args()
    try:
        spef = wire_capacitance(Path(arguments.spef).read_text()) if arguments.spef else None
        text = convert(Path(arguments.verilog).read_text(), arguments.ports, arguments.verilog, spef)
    except (NetlistError, OSError) as error:
        sys.exit(f"verilog_to_spice: {error}")
    Path(arguments.spice).write_text(text)


if __name__ == "__main__":
    main()
