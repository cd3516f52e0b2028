#!/usr/bin/env python3
#-------------------------------------------------------------------------------------------
# vlog2spice.py             Gate netlist to a subcircuit of kit cells
#-------------------------------------------------------------------------------------------
import argparse
import re
import sys

SUPPLIES = ("VDD", "VSS")


def die(message):
    sys.stderr.write("vlog2spice: error: %s\n" % message)
    sys.exit(1)


#---- kit files ----------------------------------------------------------------------------
# cell name to pins, from the .subckt lines
def read_subcircuits(path):
    cells = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) >= 2 and fields[0].lower() == ".subckt":
                cells[fields[1]] = fields[2:]
    if not cells:
        die("no .subckt lines in %s" % path)
    return cells


# (cell, pin) to input, output or inout, from the Liberty file
def read_directions(path):
    directions = {}
    cell = pin = None
    cell_pattern = re.compile(r'^\s*cell\s*\(\s*"?([\w$]+)"?\s*\)')
    pin_pattern = re.compile(r'^\s*pin\s*\(\s*"?([\w$]+)"?\s*\)')
    direction_pattern = re.compile(r'^\s*direction\s*:\s*"?(\w+)"?')
    with open(path) as handle:
        for line in handle:
            match = cell_pattern.match(line)
            if match:
                cell, pin = match.group(1), None
                continue
            match = pin_pattern.match(line)
            if match:
                pin = match.group(1)
                continue
            match = direction_pattern.match(line)
            if match and cell and pin:
                directions[(cell, pin)] = match.group(1)
                pin = None
    if not directions:
        die("no pin directions in %s" % path)
    return directions


#---- Verilog ------------------------------------------------------------------------------
TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*'[sS]?[bB][01xXzZ_]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][\w$]*)
  | (?P<punctuation>[()\[\]{}:;,.=])
""", re.VERBOSE)


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    position, tokens = 0, []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            die("cannot parse netlist near: %r" % text[position:position + 40])
        position = match.end()
        kind = match.lastgroup
        if kind == "space":
            continue
        value = match.group(kind)
        if kind == "escaped":
            value = value[1:]      # escaped identifier: drop the backslash
            kind = "name"
        tokens.append((kind, value))
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens, self.index = tokens, 0

    def peek(self):
        return self.tokens[self.index][1] if self.index < len(self.tokens) else None

    def take(self, want=None):
        if self.index >= len(self.tokens):
            die("netlist ends early")
        kind, value = self.tokens[self.index]
        if want is not None and value != want:
            die("expected %r, found %r" % (want, value))
        self.index += 1
        return kind, value

    def name(self):
        kind, value = self.take()
        if kind != "name":
            die("expected a name, found %r" % value)
        return value

    def number(self):
        kind, value = self.take()
        if kind != "number":
            die("expected a number, found %r" % value)
        return int(value)

    # optional [msb:lsb]
    def bit_range(self):
        if self.peek() != "[":
            return None
        self.take("[")
        msb = self.number()
        self.take(":")
        lsb = self.number()
        self.take("]")
        return msb, lsb


def bits_of(span):
    if span is None:
        return [None]
    msb, lsb = span
    step = -1 if msb >= lsb else 1
    return list(range(msb, lsb + step, step))


# (ports, widths, cells, assigns) of module top
def parse_module(text, top):
    parser = Parser(tokenize(text))
    widths, ports, cells, assigns = {}, [], [], []
    found = False
    while parser.peek() is not None:
        if parser.peek() != "module":
            die("unexpected %r outside a module" % parser.peek())
        parser.take("module")
        module = parser.name()
        body = module == top
        found = found or body
        if parser.peek() == "(":
            parser.take("(")
            while parser.peek() != ")":
                port = parser.name()
                if body:
                    ports.append(port)
                if parser.peek() != ")":
                    parser.take(",")
            parser.take(")")
        parser.take(";")
        while parser.peek() != "endmodule":
            word = parser.peek()
            if word in ("input", "output", "inout", "wire"):
                parser.take()
                span = parser.bit_range()
                while True:
                    widths[parser.name()] = span
                    if parser.peek() != ",":
                        break
                    parser.take(",")
                parser.take(";")
            elif word == "assign":
                parser.take()
                left = expression(parser, widths)
                parser.take("=")
                right = expression(parser, widths)
                parser.take(";")
                if len(left) != len(right):
                    die("assign of unequal widths")
                assigns.extend(zip(left, right))
            else:
                cell_type = parser.name()
                instance = parser.name()
                parser.take("(")
                connections = {}
                while parser.peek() != ")":
                    parser.take(".")
                    pin = parser.name()
                    parser.take("(")
                    connections[pin] = expression(parser, widths) if parser.peek() != ")" else []
                    parser.take(")")
                    if parser.peek() != ")":
                        parser.take(",")
                parser.take(")")
                parser.take(";")
                cells.append((cell_type, instance, connections))
        parser.take("endmodule")
        if not body:
            widths, cells, assigns = {}, [], []
        else:
            break
    if not found:
        die("module %s not found" % top)
    return ports, widths, cells, assigns


# net expression to bit names, MSB first
def expression(parser, widths):
    kind, value = parser.tokens[parser.index]
    if kind == "constant":
        parser.take()
        return ["'const:" + value]
    if value == "{":
        parser.take("{")
        bits = expression(parser, widths)
        while parser.peek() == ",":
            parser.take(",")
            bits += expression(parser, widths)
        parser.take("}")
        return bits
    name = parser.name()
    if name not in widths:
        die("net %s is not declared" % name)
    if parser.peek() == "[":
        parser.take("[")
        msb = parser.number()
        lsb = msb
        if parser.peek() == ":":
            parser.take(":")
            lsb = parser.number()
        parser.take("]")
        return ["%s[%d]" % (name, b) for b in bits_of((msb, lsb))]
    return [name if b is None else "%s[%d]" % (name, b)
            for b in bits_of(widths[name])]


#---- main ---------------------------------------------------------------------------------
# Fails on an unknown cell or pin, an open input, a constant (ties come from hilomap), a
# port bit with no SPICE name, two ports shorted together, or Verilog it cannot parse.
def main():
    parser = argparse.ArgumentParser(
        description="Turn a flat Yosys gate netlist into a SPICE subcircuit of kit standard cells.")
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("--spice", required=True)
    parser.add_argument("--liberty", required=True)
    parser.add_argument("--subckt", required=True)
    parser.add_argument("--port", action="append", default=[],
                        help="vlog_bit=SPICE_PIN, in subcircuit pin order")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args()

    kit = read_subcircuits(args.spice)
    directions = read_directions(args.liberty)
    with open(args.netlist) as handle:
        ports, widths, cells, assigns = parse_module(handle.read(), args.top)

    # Union-find over bit names, so that assign aliases share one node.
    parent = {}

    def find(bit):
        parent.setdefault(bit, bit)
        while parent[bit] != bit:
            parent[bit] = parent[parent[bit]]
            bit = parent[bit]
        return bit

    for left, right in assigns:
        for bit in (left, right):
            if bit.startswith("'const:"):
                die("constant %s in an assign: map ties with hilomap"
                    % bit[7:])
        parent[find(left)] = find(right)

    #---- ports ----------------------------------------------------------------------------
    port_map = {}
    for item in args.port:
        if "=" not in item:
            die("--port needs vlog_bit=SPICE_PIN, got %r" % item)
        verilog_bit, spice_pin = item.split("=", 1)
        port_map[verilog_bit] = spice_pin
    pins = list(SUPPLIES) + [port_map[bit] for bit in port_map]
    port_bits = []
    for port in ports:
        port_bits += [port if b is None else "%s[%d]" % (port, b)
                      for b in bits_of(widths[port])]
    for bit in port_bits:
        if bit not in port_map:
            die("top-level port bit %s has no --port name" % bit)
    for bit in port_map:
        if bit not in port_bits:
            die("--port %s is not a port bit of %s" % (bit, args.top))

    names = {}
    for bit, spice_pin in port_map.items():
        root = find(bit)
        if root in names:
            die("ports %s and %s are shorted in the netlist"
                % (names[root], spice_pin))
        names[root] = spice_pin
    used = set(name.upper() for name in pins)

    def node(bit):
        if bit.startswith("'const:"):
            die("constant %s on a cell pin: map ties with hilomap" % bit[7:])
        root = find(bit)
        if root not in names:
            base = "n_" + re.sub(r"[^A-Za-z0-9_]", "_", root).strip("_")
            candidate, k = base, 1
            while candidate.upper() in used:
                candidate, k = "%s_%d" % (base, k), k + 1
            used.add(candidate.upper())
            names[root] = candidate
        return names[root]

    #---- instances ------------------------------------------------------------------------
    # An output pin Yosys left open gets a private net; an open input is an error.
    lines, instances_used, count = [], set(), {}
    for cell_type, instance, connections in cells:
        if cell_type not in kit:
            die("cell %s (instance %s) is not in %s" % (cell_type, instance, args.spice))
        kit_pins = kit[cell_type]
        for supply in SUPPLIES:
            if supply not in kit_pins:
                die("cell %s has no %s pin" % (cell_type, supply))
        for pin in connections:
            if pin not in kit_pins or pin in SUPPLIES:
                die("pin %s of %s (instance %s) is not a signal pin of its "
                    ".subckt line" % (pin, cell_type, instance))
            if len(connections[pin]) > 1:
                die("pin %s of instance %s is %d bits wide"
                    % (pin, instance, len(connections[pin])))
        spice_name = "X" + re.sub(r"[^A-Za-z0-9_]", "_", instance)
        while spice_name.upper() in instances_used:
            spice_name += "_"
        instances_used.add(spice_name.upper())
        nodes = []
        for pin in kit_pins:
            if pin in SUPPLIES:
                nodes.append(pin)
            elif connections.get(pin):
                nodes.append(node(connections[pin][0]))
            else:
                direction = directions.get((cell_type, pin))
                if direction != "output":
                    die("pin %s of %s (instance %s) is open and is %s"
                        % (pin, cell_type, instance, direction or "not in the Liberty file"))
                nodes.append(node("%s/%s" % (instance, pin)))
        lines.append("%s %s %s" % (spice_name, " ".join(nodes), cell_type))
        count[cell_type] = count.get(cell_type, 0) + 1

    #---- output ---------------------------------------------------------------------------
    with open(args.output, "w") as handle:
        handle.write("* %s -- GENERATED FILE, do not edit.\n" % args.subckt)
        handle.write("* Generated by tools/vlog2spice.py from the gate netlist "
                     "%s (module %s).\n" % (args.netlist, args.top))
        handle.write("* Cells from the kit's sg13g2_stdcell; pin order of their "
                     ".subckt lines in %s.\n" % args.spice)
        handle.write("* %d cells: %s\n" % (len(lines), ", ".join(
            "%d %s" % (number, cell) for cell, number in sorted(count.items()))))
        handle.write(".subckt %s %s\n" % (args.subckt, " ".join(pins)))
        for line in lines:
            handle.write(line + "\n")
        handle.write(".ends %s\n" % args.subckt)
    print("vlog2spice: wrote %s (%d cells)" % (args.output, len(lines)))


if __name__ == "__main__":
    main()
