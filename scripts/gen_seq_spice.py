#!/usr/bin/env python3
"""Type out a structural Verilog netlist of kit cells as one SPICE subcircuit."""

import argparse
import os
import re
import sys

KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
POWER_PINS = {"VPWR": "power", "VPB": "power", "VGND": "ground", "VNB": "ground"}
LINE_WIDTH = 96


class NetlistError(Exception):
    pass


# kit subcircuits

def read_kit(path):
    """Port lists of every subcircuit in a SPICE file, by name."""
    if not os.path.isfile(path):
        raise NetlistError(f"{path}: missing")
    cells = {}
    with open(path) as handle:
        lines = handle.read().splitlines()
    index = 0
    while index < len(lines):
        fields = lines[index].split()
        index += 1
        if not fields or fields[0].lower() != ".subckt":
            continue
        while index < len(lines) and lines[index].startswith("+"):
            fields += lines[index][1:].split()
            index += 1
        if len(fields) < 2:
            raise NetlistError(f"{path}:{index}: .subckt without a name")
        ports = [field for field in fields[2:] if "=" not in field]
        cells[fields[1]] = ports
    if not cells:
        raise NetlistError(f"{path}: no subcircuits")
    return cells


# verilog tokens

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<number>\d*\s*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+|\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<punct>[()\[\]{},;.:=#])
""", re.VERBOSE)


def strip_comments(text):
    # keep line breaks so that errors name the right line
    def blank(match):
        return re.sub(r"[^\n]", " ", match.group(0))
    text = re.sub(r"/\*.*?\*/", blank, text, flags=re.S)
    text = re.sub(r"//[^\n]*", blank, text)
    return re.sub(r"\(\*.*?\*\)", blank, text, flags=re.S)


def tokenize(text, source):
    text = strip_comments(text)
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"{source}:{line}: unparsed text {text[position:position + 20]!r}")
        kind = match.lastgroup
        value = match.group(0)
        if kind == "escaped":
            kind, value = "name", value[1:]
        if kind != "space":
            tokens.append((kind, value, line))
        line += value.count("\n") if kind == "space" else 0
        position = match.end()
    return tokens


# verilog structure

class Module:
    def __init__(self, name):
        self.name = name
        self.port_order = []
        self.directions = {}
        self.widths = {}
        self.instances = []
        self.assigns = []


class Parser:
    def __init__(self, tokens, source):
        self.tokens = tokens
        self.source = source
        self.position = 0

    def fail(self, message):
        if self.position < len(self.tokens):
            line = self.tokens[self.position][2]
        else:
            line = self.tokens[-1][2] if self.tokens else 1
        raise NetlistError(f"{self.source}:{line}: {message}")

    def peek(self, offset=0):
        index = self.position + offset
        return self.tokens[index] if index < len(self.tokens) else (None, None, None)

    def take(self, value=None, kind=None):
        token = self.peek()
        if token[0] is None:
            self.fail("unexpected end of file")
        if value is not None and token[1] != value:
            self.fail(f"expected '{value}', found '{token[1]}'")
        if kind is not None and token[0] != kind:
            self.fail(f"expected a {kind}, found '{token[1]}'")
        self.position += 1
        return token[1]

    def accept(self, value):
        if self.peek()[1] == value and self.peek()[0] == "punct":
            self.position += 1
            return True
        return False

    def modules(self):
        found = []
        while self.peek()[0] is not None:
            if self.peek()[1] != "module":
                self.fail(f"unparsed statement at '{self.peek()[1]}'")
            found.append(self.module())
        if not found:
            raise NetlistError(f"{self.source}: no module")
        return found

    def module(self):
        self.take("module")
        module = Module(self.take(kind="name"))
        if self.peek()[1] == "#":
            self.fail("parameters are not supported in a gate netlist")
        if self.accept("("):
            if not self.accept(")"):
                while True:
                    module.port_order.append(self.take(kind="name"))
                    if self.accept(")"):
                        break
                    self.take(",")
        self.take(";")
        while True:
            kind, value, _ = self.peek()
            if kind is None:
                self.fail(f"module {module.name} has no endmodule")
            if value == "endmodule":
                self.position += 1
                break
            if value in ("input", "output", "inout"):
                self.declaration(module, value)
            elif value == "wire":
                self.declaration(module, None)
            elif value == "assign":
                self.assign(module)
            elif kind == "name" and self.peek(1)[0] == "name" and self.peek(2)[1] == "(":
                self.instance(module)
            else:
                self.fail(f"unparsed statement at '{value}'")
        for port in module.port_order:
            if port not in module.directions:
                raise NetlistError(f"{self.source}: port {port} of {module.name} has no direction")
        return module

    def range(self):
        if not self.accept("["):
            return None
        left = int(self.take(kind="number"))
        self.take(":")
        right = int(self.take(kind="number"))
        self.take("]")
        return (left, right)

    def declaration(self, module, direction):
        self.position += 1
        if direction is not None and self.peek()[1] == "wire":
            self.position += 1
        bits = self.range()
        while True:
            name = self.take(kind="name")
            if name in module.widths and module.widths[name] != bits:
                self.fail(f"{name} declared twice with different ranges")
            module.widths[name] = bits
            if direction is not None:
                module.directions[name] = direction
            if self.accept(";"):
                return
            self.take(",")

    def expression(self):
        """A list of terms: ('net', name, index or None, range or None) or ('const', bits)."""
        kind, value, _ = self.peek()
        if value == "{" and kind == "punct":
            self.position += 1
            terms = []
            while True:
                terms += self.expression()
                if self.accept("}"):
                    return terms
                self.take(",")
        if kind == "number":
            self.position += 1
            return [("const", constant_bits(value, self))]
        if kind == "name":
            self.position += 1
            if self.accept("["):
                left = int(self.take(kind="number"))
                if self.accept(":"):
                    right = int(self.take(kind="number"))
                    self.take("]")
                    return [("net", value, None, (left, right))]
                self.take("]")
                return [("net", value, left, None)]
            return [("net", value, None, None)]
        self.fail(f"unparsed expression at '{value}'")

    def assign(self, module):
        self.position += 1
        while True:
            line = self.peek()[2]
            target = self.expression()
            self.take("=")
            module.assigns.append((target, self.expression(), line))
            if self.accept(";"):
                return
            self.take(",")

    def instance(self, module):
        cell = self.take(kind="name")
        name = self.take(kind="name")
        line = self.peek()[2]
        self.take("(")
        pins = {}
        if not self.accept(")"):
            while True:
                if not self.accept("."):
                    self.fail(f"instance {name}: connections must be by name")
                pin = self.take(kind="name")
                if pin in pins:
                    self.fail(f"instance {name}: pin {pin} connected twice")
                self.take("(")
                pins[pin] = None if self.peek()[1] == ")" else self.expression()
                self.take(")")
                if self.accept(")"):
                    break
                self.take(",")
        self.take(";")
        module.instances.append((cell, name, pins, line))


def constant_bits(text, parser):
    """Bits of a Verilog constant, most significant first."""
    text = text.replace(" ", "").replace("_", "")
    if "'" not in text:
        parser.fail(f"unsized constant {text}")
    size, rest = text.split("'")
    rest = rest.lstrip("sS")
    base, digits = rest[0].lower(), rest[1:]
    if re.search(r"[xXzZ?]", digits):
        parser.fail(f"constant {text} holds x or z")
    value = int(digits, {"b": 2, "o": 8, "d": 10, "h": 16}[base])
    width = int(size) if size else 32
    if width < 1 or value >= 1 << width:
        parser.fail(f"constant {text} does not fit its width")
    return [(value >> k) & 1 for k in reversed(range(width))]


# nets

def plain(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def bit_name(name, index):
    return plain(name) if index is None else f"{plain(name)}{index}"


def indices(bits):
    if bits is None:
        return [None]
    left, right = bits
    step = -1 if left >= right else 1
    return list(range(left, right + step, step))


class Nets:
    """Bits of the module, joined by assign statements, with SPICE node names."""

    def __init__(self, module, source, power, ground):
        self.module = module
        self.source = source
        self.parent = {}
        self.power = power
        self.ground = ground
        self.ports = []
        for port in module.port_order:
            if port in POWER_PINS:
                continue
            self.ports += [(port, index) for index in indices(module.widths[port])]

    def bits(self, terms, line):
        found = []
        for term in terms:
            if term[0] == "const":
                found += [("const", bit) for bit in term[1]]
                continue
            _, name, index, part = term
            if name not in self.module.widths:
                raise NetlistError(f"{self.source}:{line}: {name} is not declared")
            declared = self.module.widths[name]
            if index is None and part is None:
                found += [(name, k) for k in indices(declared)]
                continue
            if declared is None:
                raise NetlistError(f"{self.source}:{line}: {name} is not a bus")
            span = indices(declared)
            wanted = [index] if part is None else indices(part)
            for k in wanted:
                if k not in span:
                    raise NetlistError(f"{self.source}:{line}: {name}[{k}] is outside its range")
            found += [(name, k) for k in wanted]
        return found

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)

    def supply_of(self, bit):
        if bit[0] == "const":
            return self.power if bit[1] else self.ground
        if bit[0] in POWER_PINS:
            return self.power if POWER_PINS[bit[0]] == "power" else self.ground
        return None

    def resolve(self):
        """Node names of every bit, and the ties needed between fixed nodes."""
        for target, value, line in self.module.assigns:
            left, right = self.bits(target, line), self.bits(value, line)
            if any(bit[0] == "const" for bit in left):
                raise NetlistError(f"{self.source}:{line}: assign to a constant")
            if len(left) != len(right):
                raise NetlistError(f"{self.source}:{line}: assign of {len(right)} bits to {len(left)}")
            for a, b in zip(left, right):
                self.join(a, b)

        members = {}
        for bit in list(self.parent):
            members.setdefault(self.find(bit), []).append(bit)
        port_bits = set(self.ports)
        self.node = {}
        self.ties = []
        for group in members.values():
            fixed = []
            for bit in group:
                supply = self.supply_of(bit)
                if supply is not None:
                    fixed.append(supply)
                elif bit in port_bits:
                    fixed.append(bit_name(*bit))
            fixed = sorted(set(fixed), key=lambda name: (name not in (self.power, self.ground), name))
            if self.power in fixed and self.ground in fixed:
                raise NetlistError(f"{self.source}: assigns tie the supply to ground")
            if fixed:
                name = fixed[0]
                self.ties += [(name, other) for other in fixed[1:]]
            else:
                name = min((bit_name(*bit) for bit in group if bit[0] != "const"), key=lambda n: (len(n), n))
            for bit in group:
                self.node[bit] = name

    def name(self, bit):
        if bit in self.node:
            return self.node[bit]
        supply = self.supply_of(bit)
        return supply if supply is not None else bit_name(*bit)


# spice

def wrap(fields):
    lines, line = [], fields[0]
    for field in fields[1:]:
        if len(line) + 1 + len(field) > LINE_WIDTH:
            lines.append(line)
            line = "+ " + field
        else:
            line += " " + field
    lines.append(line)
    return lines


def convert(module, kit, source, subckt=None, power="vpwr", ground="vgnd", order=None):
    """Lines of the SPICE subcircuit of one module."""
    signal_ports = [port for port in module.port_order if port not in POWER_PINS]
    if order is not None:
        if sorted(order) != sorted(signal_ports):
            raise NetlistError(f"{source}: ports {' '.join(signal_ports)} differ from {' '.join(order)}")
        module.port_order = order + [port for port in module.port_order if port in POWER_PINS]
    nets = Nets(module, source, power, ground)
    nets.resolve()

    body = []
    used = {}
    open_nodes = []
    for cell, instance, pins, line in module.instances:
        if cell not in kit:
            raise NetlistError(f"{source}:{line}: {cell} has no subcircuit in the kit")
        for pin in pins:
            if pin not in kit[cell]:
                raise NetlistError(f"{source}:{line}: {cell} has no pin {pin}")
        fields = ["x" + plain(instance)]
        for pin in kit[cell]:
            if pin in POWER_PINS:
                fields.append(power if POWER_PINS[pin] == "power" else ground)
                continue
            terms = pins.get(pin)
            if terms is None:
                # an output the netlist leaves open, such as a tie cell's unused side
                fields.append(plain(f"{instance}_{pin}_open"))
                open_nodes.append(fields[-1])
                continue
            bits = nets.bits(terms, line)
            if len(bits) != 1:
                raise NetlistError(f"{source}:{line}: {instance}.{pin} takes {len(bits)} bits")
            fields.append(nets.name(bits[0]))
        fields.append(cell)
        if fields[0].lower() in used:
            raise NetlistError(f"{source}:{line}: instance name {fields[0]} is taken twice")
        used[fields[0].lower()] = True
        body += wrap(fields)

    ports = [bit_name(*bit) for bit in nets.ports]
    check_names(module, nets, open_nodes, source)
    name = subckt or module.name
    lines = [f"* {name}: {len(module.instances)} kit cells from {os.path.basename(source)}"]
    lines += wrap([".subckt", name] + ports + [power, ground])
    for number, (first, second) in enumerate(nets.ties):
        # a subcircuit can't give two ports one node, so a zero-volt source joins them
        lines.append(f"vtie{number} {first} {second} 0")
    lines += body
    lines.append(f".ends {name}")
    return lines


def check_names(module, nets, extra, source):
    # ngspice folds case, so two nets must never meet in one node name
    owner = {nets.power.lower(): nets.power, nets.ground.lower(): nets.ground}
    for name, declared in module.widths.items():
        if name in POWER_PINS:
            continue
        for index in indices(declared):
            bit = (name, index)
            node = nets.name(bit)
            if bit in nets.node and node in (nets.power, nets.ground):
                group = node
            else:
                group = nets.find(bit)
            if owner.setdefault(node.lower(), group) != group:
                raise NetlistError(f"{source}: {name} and another net both become node {node}")
    for node in extra:
        if node.lower() in owner:
            raise NetlistError(f"{source}: open pin node {node} is taken by a net")
        owner[node.lower()] = node


def generate(netlist, kit_path, top=None, subckt=None, order=None):
    if not os.path.isfile(netlist):
        raise NetlistError(f"{netlist}: missing")
    with open(netlist) as handle:
        text = handle.read()
    modules = Parser(tokenize(text, netlist), netlist).modules()
    if top is None:
        if len(modules) != 1:
            raise NetlistError(f"{netlist}: {len(modules)} modules, name the top one")
        module = modules[0]
    else:
        chosen = [module for module in modules if module.name == top]
        if not chosen:
            raise NetlistError(f"{netlist}: no module {top}")
        module = chosen[0]
    return convert(module, read_kit(kit_path), netlist, subckt=subckt, order=order)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("output")
    parser.add_argument("--kit", help="the kit's cell SPICE (default: from $PDK_ROOT)")
    parser.add_argument("--top")
    parser.add_argument("--subckt", help="subcircuit name (default: the module's)")
    parser.add_argument("--ports", help="signal ports in the order wanted, separated by spaces")
    args = parser.parse_args(argv)

    kit = args.kit
    if kit is None:
        if not os.environ.get("PDK_ROOT"):
            print("gen_seq_spice: PDK_ROOT is not set and --kit is not given", file=sys.stderr)
            return 1
        kit = os.path.join(os.environ["PDK_ROOT"], KIT_SPICE)
    order = args.ports.split() if args.ports else None
    try:
        lines = generate(args.netlist, kit, top=args.top, subckt=args.subckt, order=order)
    except NetlistError as error:
        print(f"gen_seq_spice: {error}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(os.path.abspath(args.output)), exist_ok=True)
    with open(args.output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
