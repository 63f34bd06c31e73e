#!/usr/bin/env python3
# Gate netlist to SPICE

import argparse
import os
import re
import sys
from pathlib import Path

KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SUPPLIES = ("VDD", "VSS")
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "Z", "L_HI", "L_LO", "GCLK"}
TIE_CELLS = {"0": ("sg13g2_tielo", "L_LO"), "1": ("sg13g2_tiehi", "L_HI")}
DECLARATIONS = {"input", "output", "inout", "wire"}

TOKEN = re.compile(r"""
    (?P<escaped>\\\S+)
  | (?P<number>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[(){}\[\]:;,.=\#])
  | (?P<space>\s+)
  | (?P<other>.)
""", re.VERBOSE)


class NetlistError(ValueError):
    pass


# Kit cells

def read_kit(path):
    """Map each kit cell to its port list and its number of devices."""
    cells = {}
    current = None
    lines = Path(path).read_text().splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1]
            ports = [field for field in fields[2:] if "=" not in field]
            cells[current] = {"ports": ports, "devices": 0}
        elif keyword == ".ends":
            current = None
        elif current and fields[0][0].lower() in "xmdrcq":
            cells[current]["devices"] += 1
    if not cells:
        raise NetlistError(f"{path} holds no subcircuit")
    return cells


# Verilog reading

def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = []
    for match in TOKEN.finditer(text):
        kind = match.lastgroup
        if kind == "space":
            continue
        if kind == "other":
            raise NetlistError(f"unexpected character {match.group()!r} in the netlist")
        value = match.group()
        if kind == "escaped":
            kind, value = "name", value[1:]
        tokens.append((kind, value))
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.position = 0

    def peek(self, offset=0):
        index = self.position + offset
        return self.tokens[index] if index < len(self.tokens) else (None, None)

    def take(self, expected=None):
        if self.position >= len(self.tokens):
            raise NetlistError("the netlist ends in the middle of a statement")
        kind, value = self.tokens[self.position]
        if expected is not None and value != expected:
            raise NetlistError(f"expected {expected!r} but found {value!r}")
        self.position += 1
        return kind, value

    def name(self):
        kind, value = self.take()
        if kind != "name":
            raise NetlistError(f"expected a name but found {value!r}")
        return value

    def integer(self):
        kind, value = self.take()
        if kind != "number" or not value.isdigit():
            raise NetlistError(f"expected an index but found {value!r}")
        return int(value)

    def range(self):
        if self.peek()[1] != "[":
            return None
        self.take("[")
        msb = self.integer()
        self.take(":")
        lsb = self.integer()
        self.take("]")
        return msb, lsb


def constant_bits(text):
    """Bits of a sized constant, most significant first, as '0' and '1'."""
    match = re.fullmatch(r"(\d*)'[sS]?([bBoOdDhH])([0-9a-fA-F_]+)", text)
    if not match:
        raise NetlistError(f"constant {text} is not a plain sized number")
    width = int(match[1]) if match[1] else 32
    base = {"b": 2, "o": 8, "d": 10, "h": 16}[match[2].lower()]
    value = int(match[3].replace("_", ""), base)
    if value >= 2 ** width:
        raise NetlistError(f"constant {text} does not fit its width")
    return [str((value >> bit) & 1) for bit in range(width - 1, -1, -1)]


def bus_bits(name, bounds):
    msb, lsb = bounds
    step = -1 if msb >= lsb else 1
    return [(name, index) for index in range(msb, lsb + step, step)]


class Module:
    def __init__(self, name):
        self.name = name
        self.header = []
        self.directions = {}
        self.ranges = {}
        self.instances = []
        self.assigns = []

    def bits(self, name):
        if name not in self.ranges:
            raise NetlistError(f"net {name} is used but never declared in module {self.name}")
        bounds = self.ranges[name]
        return [(name, None)] if bounds is None else bus_bits(name, bounds)


def read_expression(parser, module):
    """Bits of one connection expression, most significant first."""
    kind, value = parser.peek()
    if value == "{":
        parser.take("{")
        bits = []
        while True:
            if parser.peek()[0] == "number" and parser.peek(1)[1] == "{":
                count = parser.integer()
                parser.take("{")
                inner = read_expression(parser, module)
                parser.take("}")
                bits += inner * count
            else:
                bits += read_expression(parser, module)
            if parser.peek()[1] == ",":
                parser.take(",")
                continue
            parser.take("}")
            return bits
    if kind == "number":
        parser.take()
        return [("'", bit) for bit in constant_bits(value)]
    name = parser.name()
    if parser.peek()[1] != "[":
        return module.bits(name)
    bounds = module.ranges.get(name)
    if bounds is None:
        raise NetlistError(f"net {name} is indexed but declared without a range")
    parser.take("[")
    first = parser.integer()
    if parser.peek()[1] == ":":
        parser.take(":")
        last = parser.integer()
        parser.take("]")
        selected = bus_bits(name, (first, last))
    else:
        parser.take("]")
        selected = [(name, first)]
    low, high = sorted(bounds)
    for _, index in selected:
        if not low <= index <= high:
            raise NetlistError(f"{name}[{index}] lies outside its declared range")
    return selected


def read_module(parser):
    parser.take("module")
    module = Module(parser.name())
    parser.take("(")
    while parser.peek()[1] != ")":
        kind, value = parser.peek()
        if value in DECLARATIONS:
            raise NetlistError(f"module {module.name} declares its ports in the header, which is not read")
        module.header.append(parser.name())
        if parser.peek()[1] == ",":
            parser.take(",")
    parser.take(")")
    parser.take(";")

    while True:
        kind, value = parser.peek()
        if value is None:
            raise NetlistError(f"module {module.name} has no endmodule")
        if value == "endmodule":
            parser.take()
            return module

        # Declarations
        if value in DECLARATIONS:
            parser.take()
            if value != "wire" and parser.peek()[1] in ("wire", "logic", "reg"):
                parser.take()
            bounds = parser.range()
            while True:
                name = parser.name()
                if value != "wire":
                    module.directions[name] = value
                if name in module.ranges and module.ranges[name] != bounds:
                    raise NetlistError(f"net {name} is declared twice with different ranges")
                module.ranges[name] = bounds
                if parser.take()[1] == ";":
                    break
                parser.position -= 1
                parser.take(",")
            continue

        # Continuous assignments
        if value == "assign":
            parser.take()
            left = read_expression(parser, module)
            parser.take("=")
            right = read_expression(parser, module)
            parser.take(";")
            module.assigns.append((left, right))
            continue

        # Cell instances with named connections
        if kind != "name":
            raise NetlistError(f"unexpected {value!r} in module {module.name}")
        cell = parser.name()
        if parser.peek()[1] == "#":
            raise NetlistError(f"cell {cell} has parameters, which a gate netlist should not")
        instance = parser.name()
        parser.take("(")
        pins = {}
        while parser.peek()[1] != ")":
            if parser.peek()[1] != ".":
                raise NetlistError(f"instance {instance} connects by position, which is not read")
            parser.take(".")
            pin = parser.name()
            parser.take("(")
            bits = [] if parser.peek()[1] == ")" else read_expression(parser, module)
            parser.take(")")
            if pin in pins:
                raise NetlistError(f"instance {instance} connects pin {pin} twice")
            if len(bits) > 1:
                raise NetlistError(f"instance {instance} pin {pin} gets {len(bits)} bits")
            pins[pin] = bits[0] if bits else None
            if parser.peek()[1] == ",":
                parser.take(",")
        parser.take(")")
        parser.take(";")
        module.instances.append((cell, instance, pins))


def read_netlist(text, top=None):
    parser = Parser(tokenize(text))
    modules = {}
    while parser.peek()[1] is not None:
        if parser.peek()[1] != "module":
            raise NetlistError(f"unexpected {parser.peek()[1]!r} outside a module")
        module = read_module(parser)
        modules[module.name] = module
    if not modules:
        raise NetlistError("the netlist holds no module")
    if top is None:
        if len(modules) > 1:
            raise NetlistError(f"several modules ({', '.join(modules)}); name the top one")
        top = next(iter(modules))
    if top not in modules:
        raise NetlistError(f"module {top} is not in the netlist")
    module = modules[top]
    for cell, instance, _ in module.instances:
        if cell in modules:
            raise NetlistError(f"instance {instance} is of module {cell}; flatten the netlist first")
    for name in module.header:
        if name not in module.directions:
            raise NetlistError(f"port {name} has no direction")
    return module


def read_rtl_ports(path, top):
    """Ports of the RTL's ANSI header in order, as (name, range or None)."""
    text = re.sub(r"//[^\n]*", " ", Path(path).read_text())
    match = re.search(rf"\bmodule\s+{re.escape(top)}\s*(?:#\s*\(.*?\)\s*)?\((.*?)\);", text, re.DOTALL)
    if not match:
        raise NetlistError(f"{path} has no module {top} header")
    ports = []
    for entry in match[1].split(","):
        declaration = re.fullmatch(
            r"\s*(input|output|inout)\s+(?:logic|wire|reg)?\s*(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(\w+)\s*",
            entry)
        if not declaration:
            raise NetlistError(f"cannot read the port declaration {entry.strip()!r} in {path}")
        bounds = None if declaration[2] is None else (int(declaration[2]), int(declaration[3]))
        ports.append((declaration[4], bounds))
    return ports


# Connectivity

class Nets:
    def __init__(self):
        self.parent = {}

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def spice_name(bit):
    name, index = bit
    text = name if index is None else f"{name}_{index}"
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


class UniqueNames:
    """SPICE names, unique without regard to case."""

    def __init__(self, reserved=()):
        self.used = {name.lower() for name in reserved}

    def make(self, wanted):
        name = wanted
        suffix = 1
        while name.lower() in self.used:
            suffix += 1
            name = f"{wanted}_n{suffix}"
        self.used.add(name.lower())
        return name


def wrap(fields, width=100):
    lines = [fields[0]]
    for field in fields[1:]:
        if len(lines[-1]) + 1 + len(field) > width:
            lines.append("+")
        lines[-1] += " " + field
    return "\n".join(lines)


class InstanceNames(dict):
    """SPICE instance name of each kept Verilog instance, in netlist order."""

    def __init__(self, kept):
        super().__init__()
        self.unique = UniqueNames()
        for _, instance, _ in kept:
            self[instance] = self.unique.make("X" + spice_name((instance, None)))


def instance_names(kept):
    return InstanceNames(kept)


def kept_instances(module, kit):
    """Instances of cells that have devices in the kit SPICE, in netlist order."""
    return [entry for entry in module.instances if entry[0] in kit and kit[entry[0]]["devices"] > 0]


def convert(module, kit, port_order=None, source="netlist"):
    """SPICE text of the module as a subcircuit, and a summary for the log."""
    signal_ports = [name for name in module.header if name.upper() not in SUPPLIES]

    # Order the ports as the RTL does
    if port_order is not None:
        wanted = {name: bounds for name, bounds in port_order}
        found = {name: module.ranges[name] for name in signal_ports}
        if set(wanted) != set(found):
            missing = sorted(set(wanted) - set(found))
            extra = sorted(set(found) - set(wanted))
            raise NetlistError(f"ports differ from the RTL: missing {missing}, extra {extra}")
        for name, bounds in wanted.items():
            width = 1 if bounds is None else abs(bounds[0] - bounds[1]) + 1
            netlist_bounds = found[name]
            netlist_width = 1 if netlist_bounds is None else abs(netlist_bounds[0] - netlist_bounds[1]) + 1
            if width != netlist_width:
                raise NetlistError(f"port {name} is {netlist_width} bits wide in the netlist and {width} in the RTL")
        signal_ports = [name for name, _ in port_order]
    port_bits = [bit for name in signal_ports for bit in module.bits(name)]

    # Sort the cells into kept, dropped and unknown
    unknown = sorted({cell for cell, _, _ in module.instances if cell not in kit})
    if unknown:
        raise NetlistError(f"cells missing from the kit SPICE: {', '.join(unknown)}")
    kept = [entry for entry in module.instances if kit[entry[0]]["devices"] > 0]
    dropped = [entry for entry in module.instances if kit[entry[0]]["devices"] == 0]

    # Merge nets joined by assignments
    nets = Nets()
    for left, right in module.assigns:
        if len(left) != len(right):
            raise NetlistError(f"an assignment joins {len(left)} bits to {len(right)}")
        for first, second in zip(left, right):
            if first[0] == "'":
                raise NetlistError("an assignment drives a constant")
            nets.join(first, second)

    # Collect what each merged net touches
    touched = {}

    def touch(bit, what):
        touched.setdefault(nets.find(bit), []).append(what)

    for bit in port_bits:
        touch(bit, ("port", bit))
    for cell, instance, pins in kept:
        for pin, bit in pins.items():
            if bit is not None and pin not in SUPPLIES:
                touch(bit, ("driver" if pin in OUTPUT_PINS else "pin", f"{instance}.{pin}"))
                if bit[0] == "'":
                    touch(bit, ("constant", bit[1]))
    for left, right in module.assigns:
        for bit in left + right:
            if bit[0] == "'":
                touch(bit, ("constant", bit[1]))

    # Name each net after its port, if it has one
    names = UniqueNames(reserved=("0", "gnd") + SUPPLIES)
    net_name = {}
    for bit in port_bits:
        root = nets.find(bit)
        if root in net_name:
            raise NetlistError(f"ports {spice_name(bit)} and {net_name[root]} are joined in the netlist")
        net_name[root] = names.make(spice_name(bit))
    port_names = [net_name[nets.find(bit)] for bit in port_bits]

    # Check that every net with loads has exactly one driver
    inputs = {nets.find(bit) for bit in port_bits if module.directions[bit[0]] == "input"}
    for root, items in touched.items():
        drivers = [value for kind, value in items if kind == "driver"]
        drivers += [f"constant {value}" for value in sorted({value for kind, value in items if kind == "constant"})]
        if len(drivers) > 1:
            raise NetlistError(f"one net has several drivers: {', '.join(drivers)}")
        loads = [value for kind, value in items if kind == "pin"]
        if loads and not drivers and root not in inputs:
            raise NetlistError(f"net {spice_name(root)} reaches {', '.join(loads[:3])} but has no driver")

    # Tie constant nets with kit tie cells
    ties = []
    for root, items in touched.items():
        values = {value for kind, value in items if kind == "constant"}
        if not values or not any(kind in ("port", "pin") for kind, _ in items):
            continue
        cell, pin = TIE_CELLS[values.pop()]
        if cell not in kit:
            raise NetlistError(f"the kit SPICE has no {cell} to tie a constant")
        if root not in net_name:
            net_name[root] = names.make(f"tie_{pin.lower()}")
        ties.append((cell, pin, net_name[root]))

    # Write the instances
    spice_names = instance_names(kept)
    lines = []
    floating = []
    for cell, instance, pins in kept:
        unknown_pins = sorted(set(pins) - set(kit[cell]["ports"]))
        if unknown_pins:
            raise NetlistError(f"instance {instance} of {cell} has pins {unknown_pins} that the kit cell lacks")
        nodes = []
        for port in kit[cell]["ports"]:
            bit = pins.get(port)
            if port in SUPPLIES:
                if bit is not None and spice_name(bit).upper() != port:
                    raise NetlistError(f"instance {instance} ties {port} to {spice_name(bit)}")
                nodes.append(port)
            elif bit is not None:
                root = nets.find(bit)
                if root not in net_name:
                    net_name[root] = names.make(spice_name(root))
                nodes.append(net_name[root])
            elif port in OUTPUT_PINS:
                floating.append(f"{instance}.{port}")
                nodes.append(names.make(f"open_{spice_name((instance, None))}_{port}"))
            else:
                raise NetlistError(f"input {port} of instance {instance} ({cell}) is not connected")
        lines.append(f"{spice_names[instance]} {' '.join(nodes)} {cell}")
    for number, (cell, pin, node) in enumerate(ties, 1):
        lines.append(f"{spice_names.unique.make(f'Xtie{number}')} {node} VDD VSS {cell}")

    # Check that every output is driven and list unused inputs
    unused = []
    for bit, name in zip(port_bits, port_names):
        kinds = {kind for kind, _ in touched.get(nets.find(bit), [])}
        if module.directions[bit[0]] == "input":
            if kinds & {"driver", "constant"}:
                raise NetlistError(f"input {name} is driven inside the netlist")
            if "pin" not in kinds:
                unused.append(name)
        elif not kinds & {"driver", "constant"}:
            raise NetlistError(f"output {name} has no driver")

    counts = {}
    for cell, _, _ in dropped:
        counts[cell] = counts.get(cell, 0) + 1
    header = [f"* {module.name} from {source}, {len(kept)} cells and {len(ties)} tie cells"]
    if dropped:
        listing = ", ".join(f"{count} {cell}" for cell, count in sorted(counts.items()))
        header.append(f"* Fill cells without devices in the kit SPICE are left out: {listing}")
    text = "\n".join(header + [
        wrap([".subckt", module.name, *port_names, *SUPPLIES]),
        *lines,
        f".ends {module.name}",
        "",
    ])
    summary = {"kept": len(kept), "dropped": counts, "ties": len(ties), "open_outputs": floating,
               "unused_inputs": unused, "ports": port_names}
    return text, summary


def kit_path(argument):
    if argument:
        return Path(argument)
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set and no --kit was given")
    return Path(root) / KIT_SPICE


def main(argv=None):
    parser = argparse.ArgumentParser(description="Convert a gate-level Verilog netlist to a SPICE subcircuit of kit cells.")
    parser.add_argument("netlist", help="gate netlist in Verilog")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--top", help="module to convert (default: the only one)")
    parser.add_argument("--rtl", help="RTL whose ANSI header gives the port order")
    parser.add_argument("--kit", help="standard-cell SPICE (default: the kit's under $PDK_ROOT)")
    options = parser.parse_args(argv)

    try:
        kit_file = kit_path(options.kit)
        print(f"reading kit cells from {kit_file}")
        kit = read_kit(kit_file)
        print(f"reading {options.netlist}")
        module = read_netlist(Path(options.netlist).read_text(), options.top)
        order = read_rtl_ports(options.rtl, module.name) if options.rtl else None
        text, summary = convert(module, kit, order, source=options.netlist)
    except (OSError, NetlistError) as error:
        print(f"gates_spice: {error}", file=sys.stderr)
        return 1

    output = Path(options.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(f"{summary['kept']} cells and {summary['ties']} tie cells kept, ports {' '.join(summary['ports'])}")
    for cell, count in sorted(summary["dropped"].items()):
        print(f"left out {count} {cell} (no devices in the kit SPICE)")
    if summary["unused_inputs"]:
        print(f"inputs that reach no cell: {' '.join(summary['unused_inputs'])}")
    if summary["open_outputs"]:
        print(f"outputs left open: {' '.join(summary['open_outputs'])}")
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
