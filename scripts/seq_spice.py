#!/usr/bin/env python3
# Routed sequencer as a SPICE subcircuit
import argparse
import re
import sys

SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
CONSTANTS = {"1'b0": "VSS", "1'b1": "VDD", "1'h0": "VSS", "1'h1": "VDD"}
PORTS = ["VDD", "VSS", "CLK", "RSTN", "EN", "TM", "RANGE", "CQ", "PD", "RST", "RSTX", "INJ", "INJ2",
         "BANK", "CTRK", "CSEL0", "CSEL1", "CFIRE", "READY", "DONE", "PASS", "BOOST"]

IDENTIFIER = r"(?:\\\S+\s|[A-Za-z_][\w$]*)"
NET = rf"(?:{IDENTIFIER}\s*(?:\[\d+\])?|\d+'[bh][01])"
DECLARATION = re.compile(rf"(input|output|inout|wire)\s*(\[(\d+):(\d+)\])?\s*({IDENTIFIER}(?:\s*,\s*{IDENTIFIER})*)\s*;$")
ASSIGN = re.compile(rf"assign\s+({NET})\s*=\s*({NET})\s*;$")
INSTANCE = re.compile(rf"({IDENTIFIER})\s*({IDENTIFIER})\s*\((.*)\)\s*;$", re.S)
CONNECTION = re.compile(rf"\s*\.(\w+)\s*\(\s*({NET})?\s*\)\s*")


class NetlistError(Exception):
    pass


SCHEMATIC = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def plain(name):
    """Verilog or DEF name without its escapes."""
    return re.sub(r"\s+", "", name).lstrip("\\").replace("\\", "")


def read_spice_ports(path):
    ports = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt":
                ports[words[1]] = words[2:]
    if not ports:
        raise NetlistError(f"{path}: no subcircuit")
    return ports


def read_lef_directions(path):
    directions = {}
    macro = pin = None
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if words[0] == "MACRO":
                macro = words[1]
                directions[macro] = {}
            elif words[0] == "PIN" and macro:
                pin = words[1]
            elif words[0] == "DIRECTION" and macro and pin:
                directions[macro][pin] = words[1].lower()
            elif words[0] == "END" and len(words) > 1 and words[1] == macro:
                macro = pin = None
    if not directions:
        raise NetlistError(f"{path}: no macro")
    return directions


def read_def_components(path):
    with open(path) as handle:
        text = handle.read()
    section = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", text, re.S | re.M)
    if not section:
        raise NetlistError(f"{path}: no COMPONENTS section")
    components = []
    for statement in section.group(2).split(";"):
        if not statement.strip():
            continue
        words = statement.split()
        if words[0] != "-" or len(words) < 3:
            raise NetlistError(f"{path}: unparsed component '{statement.strip()}'")
        components.append((plain(words[1]), words[2]))
    if len(components) != int(section.group(1)):
        raise NetlistError(f"{path}: {len(components)} components where {section.group(1)} are declared")
    return components


def statements(path):
    with open(path) as handle:
        text = re.sub(r"//[^\n]*", "", handle.read())
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    for statement in re.split(r"(?<=;)", text):
        statement = statement.strip()
        if statement.startswith("endmodule"):
            yield "endmodule"
            statement = statement[len("endmodule"):].strip()
        if statement:
            yield statement


def parse_verilog(path):
    """Ports, nets, assigns and instances of a flat structural module."""
    module = None
    ports = []
    directions = {}
    assigns = []
    instances = []
    ended = False
    for statement in statements(path):
        if ended:
            raise NetlistError(f"{path}: more than one module")
        if statement == "endmodule":
            ended = True
            continue
        if module is None:
            header = re.match(r"module\s+(\w+)\s*\((.*)\)\s*;$", statement, re.S)
            if not header:
                raise NetlistError(f"{path}: unparsed module header '{statement[:60]}'")
            module = header.group(1)
            continue
        flat = " ".join(statement.split())
        if match := DECLARATION.match(flat):
            kind, bus, high, low, names = match.groups()
            bits = [""] if not bus else [f"[{bit}]" for bit in range(int(low), int(high) + 1)]
            for name in re.split(r"\s*,\s*", names):
                for bit in bits:
                    if kind != "wire":
                        ports.append(plain(name) + bit)
                        directions[plain(name) + bit] = kind
            continue
        if match := ASSIGN.match(flat):
            assigns.append((plain(match.group(1)), plain(match.group(2))))
            continue
        if match := INSTANCE.match(flat):
            cell, name, body = match.groups()
            pins = {}
            for item in body.split(","):
                connection = CONNECTION.fullmatch(item)
                if not connection:
                    raise NetlistError(f"{path}: unparsed connection '{item.strip()}' of {plain(name)}")
                pin, net = connection.groups()
                if pin in pins:
                    raise NetlistError(f"{path}: pin {pin} of {plain(name)} connected twice")
                pins[pin] = plain(net) if net else None
            instances.append((cell.strip(), plain(name), pins))
            continue
        raise NetlistError(f"{path}: unparsed line '{flat[:80]}'")
    if module is None or not ended:
        raise NetlistError(f"{path}: no complete module")
    return module, ports, directions, assigns, instances


class Names:
    """SPICE names, unique whatever their case."""

    def __init__(self, taken=()):
        self.taken = {name.lower() for name in taken}

    def new(self, wanted):
        base = re.sub(r"\W", "_", wanted).strip("_")
        if not base[:1].isalpha():
            base = "n" + base
        name, count = base, 1
        while name.lower() in self.taken:
            count += 1
            name = f"{base}_{count}"
        self.taken.add(name.lower())
        return name


class Nets:
    """Verilog nets to SPICE nodes, with assigns merged."""

    def __init__(self, ports):
        self.parent = {}
        self.nodes = {}
        self.fixed = dict(ports)
        self.fixed.update(CONSTANTS)
        self.names = Names(["0", "gnd", "VDD", "VSS"] + list(ports.values()))

    def find(self, net):
        while self.parent.get(net, net) != net:
            net = self.parent[net]
        return net

    def merge(self, left, right):
        """Join two nets; returns a pair of fixed nets that a wire must join instead."""
        left, right = self.find(left), self.find(right)
        if left == right:
            return None
        if left in self.fixed and right in self.fixed:
            return left, right
        if right in self.fixed:
            left, right = right, left
        self.parent[right] = left
        return None

    def node(self, net):
        net = self.find(net)
        if net in self.fixed:
            return self.fixed[net]
        if net not in self.nodes:
            self.nodes[net] = self.names.new(net)
        return self.nodes[net]


def port_node(port):
    return re.sub(r"\W", "", port)


def subcircuit(verilog, def_path, spice, lef, name, port_order):
    module, ports, directions, assigns, instances = parse_verilog(verilog)
    library = read_spice_ports(spice)
    pin_directions = read_lef_directions(lef)

    # check every cell against the library
    for cell, instance, pins in instances:
        if cell not in library or cell not in pin_directions:
            raise NetlistError(f"unknown cell {cell} ({instance})")

    # match the module's ports to the subcircuit's
    nodes = {port: port_node(port) for port in ports}
    if sorted(nodes.values()) != sorted(set(port_order) - {"VDD", "VSS"}):
        raise NetlistError(f"{module} has ports {sorted(nodes.values())}, not those of {name}")
    nets = Nets(nodes)
    wires = []
    for target, source in assigns:
        if target in directions and directions[target] == "input":
            raise NetlistError(f"assign drives input {target}")
        if pair := nets.merge(target, source):
            wires.append(pair)

    # nets that something drives
    driven = {nets.find(port) for port in ports if directions[port] == "input"}
    driven |= {nets.find(constant) for constant in CONSTANTS}
    for cell, instance, pins in instances:
        for pin, net in pins.items():
            if net and pin_directions.get(cell, {}).get(pin) == "output":
                driven.add(nets.find(net))
    for _ in wires:
        driven |= {net for pair in wires if set(pair) & driven for net in pair}
    for port in ports:
        if directions[port] == "output" and nets.find(port) not in driven:
            raise NetlistError(f"output {port} is undriven")

    # type out each instance in its subcircuit's pin order
    lines = []
    elements = Names()
    for cell, instance, pins in instances:
        extra = set(pins) - set(library[cell])
        if extra:
            raise NetlistError(f"{instance} ({cell}) has no pin {', '.join(sorted(extra))}")
        row = []
        for pin in library[cell]:
            if pin in SUPPLIES:
                if pins.get(pin):
                    raise NetlistError(f"{instance} ({cell}) connects supply pin {pin} as a signal")
                row.append(SUPPLIES[pin])
                continue
            direction = pin_directions[cell].get(pin)
            net = pins.get(pin)
            if direction == "output":
                if net:
                    row.append(nets.node(net))
                else:
                    row.append(nets.names.new(f"{instance}_{pin}_open"))
                continue
            if direction != "input":
                raise NetlistError(f"pin {pin} of {cell} is {direction or 'not in the LEF'}")
            if not net:
                raise NetlistError(f"input {pin} of {instance} ({cell}) is unconnected")
            if nets.find(net) not in driven:
                raise NetlistError(f"input {pin} of {instance} ({cell}) is on undriven net {net}")
            row.append(nets.node(net))
        lines.append(f"X{elements.new(instance)} {' '.join(row)} {cell}")

    # add the cells that only the layout holds
    logical = {instance for _, instance, _ in instances}
    placed = read_def_components(def_path)
    missing = logical - {instance for instance, _ in placed}
    if missing:
        raise NetlistError(f"{def_path} lacks {', '.join(sorted(missing))}")
    physical = 0
    for instance, cell in placed:
        if instance in logical:
            continue
        if cell not in library:
            raise NetlistError(f"unknown cell {cell} ({instance})")
        if not set(library[cell]) <= set(SUPPLIES):
            raise NetlistError(f"{instance} ({cell}) has signal pins but is not in {verilog}")
        row = [SUPPLIES[pin] for pin in library[cell]]
        lines.append(f"X{elements.new(instance)} {' '.join(row)} {cell}")
        physical += 1

    # join fixed nodes that an assign ties together
    for index, (left, right) in enumerate(wires, 1):
        lines.append(f"Rassign{index} {nets.node(left)} {nets.node(right)} 1")

    text = [f".subckt {name} {' '.join(port_order)}"] + lines + [f".ends {name}"]
    types = sorted({cell for _, cell in placed})
    return text, len(instances), physical, types


def main():
    parser = argparse.ArgumentParser(description="Type out a routed netlist as a SPICE subcircuit")
    parser.add_argument("verilog", help="routed netlist (6_final.v)")
    parser.add_argument("--def", dest="def_path", required=True, help="routed layout (6_final.def)")
    parser.add_argument("--spice", required=True, help="the cell library's SPICE")
    parser.add_argument("--lef", required=True, help="the cell library's LEF, for pin directions")
    parser.add_argument("--name", default="harcap_seq_cells")
    parser.add_argument("--ports", default=" ".join(PORTS))
    parser.add_argument("--out", required=True)
    parser.add_argument("--cells", help="signoff include to write, which has every cell of the layout simulated from its extracted layout")
    args = parser.parse_args()

    print(f"seq_spice: reading {args.verilog} and {args.def_path}")
    try:
        text, logical, physical, types = subcircuit(args.verilog, args.def_path, args.spice, args.lef,
                                                    args.name, args.ports.split())
    except (NetlistError, OSError) as error:
        print(f"seq_spice: {error}", file=sys.stderr)
        return 1

    header = ["* harcap sequencer, routed, on the cell library's transistors",
              "* Generated by scripts/seq_spice.py from the routed netlist (6_final.v and 6_final.def).",
              "* Do not edit: run make seq-spice instead.", ""]
    with open(args.out, "w") as handle:
        handle.write("\n".join(header + text) + "\n")
    print(f"seq_spice: {logical} logic cells and {physical} layout-only cells written to {args.out}")

    # List every placed cell type for signoff, fill and tap cells too. A cell left out would be
    # simulated from its netlist, and signoff then holds the bench as met on the schematic only.
    if args.cells:
        entries = ["# harcap sequencer's cell types, simulated from their extracted layouts",
                   "# Generated by scripts/seq_spice.py from the routed layout. Do not edit: run make seq-spice instead."]
        for cell in types:
            entries += ["", "[[cell]]", f'name = "{cell}"', 'parasitics = "c"', f'schematic = "{SCHEMATIC}"']
        with open(args.cells, "w") as handle:
            handle.write("\n".join(entries) + "\n")
        print(f"seq_spice: {len(types)} cell types written to {args.cells}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
