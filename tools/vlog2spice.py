#!/usr/bin/env python3
"""Turn a flat Yosys gate-level Verilog netlist into a SPICE subcircuit of kit
standard cells.

Each cell instance becomes an X line whose pins follow the order of the
cell's .subckt line in the kit's standard-cell SPICE file; the power pins VDD
and VSS are tied to the subcircuit's supply ports of the same names. Pin
directions come from the Liberty file, so that an output pin Yosys left open
gets a private net while an open input pin is an error.

Fails (exit status 1, message on stderr) on: an unknown cell, a pin that is
not on the cell's .subckt line, an open input pin, a constant (tie cells are
expected to be mapped by hilomap), a top-level port bit with no SPICE name,
two top-level ports shorted together, or any Verilog it cannot parse.

Usage:
  vlog2spice.py --netlist N.v --top TOP --spice CELLS.spice --liberty L.lib
                --subckt NAME --port vlog_bit=SPICE_PIN ... -o OUT.sp
"""

import argparse
import re
import sys

SUPPLIES = ("VDD", "VSS")


def die(msg):
    sys.stderr.write("vlog2spice: error: %s\n" % msg)
    sys.exit(1)


def read_subckts(path):
    """Cell name -> list of pins, from the .subckt lines of the kit file."""
    cells = {}
    with open(path) as f:
        for line in f:
            tok = line.split()
            if len(tok) >= 2 and tok[0].lower() == ".subckt":
                cells[tok[1]] = tok[2:]
    if not cells:
        die("no .subckt lines in %s" % path)
    return cells


def read_directions(path):
    """(cell, pin) -> 'input' | 'output' | 'inout', from the Liberty file."""
    dirs = {}
    cell = pin = None
    cell_re = re.compile(r'^\s*cell\s*\(\s*"?([\w$]+)"?\s*\)')
    pin_re = re.compile(r'^\s*pin\s*\(\s*"?([\w$]+)"?\s*\)')
    dir_re = re.compile(r'^\s*direction\s*:\s*"?(\w+)"?')
    with open(path) as f:
        for line in f:
            m = cell_re.match(line)
            if m:
                cell, pin = m.group(1), None
                continue
            m = pin_re.match(line)
            if m:
                pin = m.group(1)
                continue
            m = dir_re.match(line)
            if m and cell and pin:
                dirs[(cell, pin)] = m.group(1)
                pin = None
    if not dirs:
        die("no pin directions in %s" % path)
    return dirs


TOKEN = re.compile(r"""
    (?P<ws>\s+)
  | (?P<esc>\\\S+)
  | (?P<const>\d*'[sS]?[bB][01xXzZ_]+)
  | (?P<num>\d+)
  | (?P<id>[A-Za-z_][\w$]*)
  | (?P<punct>[()\[\]{}:;,.=])
""", re.VERBOSE)


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    pos, toks = 0, []
    while pos < len(text):
        m = TOKEN.match(text, pos)
        if not m:
            die("cannot parse netlist near: %r" % text[pos:pos + 40])
        pos = m.end()
        kind = m.lastgroup
        if kind == "ws":
            continue
        val = m.group(kind)
        if kind == "esc":
            val = val[1:]          # escaped identifier: drop the backslash
            kind = "id"
        toks.append((kind, val))
    return toks


class Parser:
    def __init__(self, toks):
        self.t, self.i = toks, 0

    def peek(self):
        return self.t[self.i][1] if self.i < len(self.t) else None

    def take(self, want=None):
        if self.i >= len(self.t):
            die("netlist ends early")
        kind, val = self.t[self.i]
        if want is not None and val != want:
            die("expected %r, found %r" % (want, val))
        self.i += 1
        return kind, val

    def ident(self):
        kind, val = self.take()
        if kind != "id":
            die("expected a name, found %r" % val)
        return val

    def number(self):
        kind, val = self.take()
        if kind != "num":
            die("expected a number, found %r" % val)
        return int(val)

    def rng(self):
        """Optional [msb:lsb] -> (msb, lsb) or None."""
        if self.peek() != "[":
            return None
        self.take("[")
        msb = self.number()
        self.take(":")
        lsb = self.number()
        self.take("]")
        return msb, lsb


def bits_of(rng):
    if rng is None:
        return [None]
    msb, lsb = rng
    step = -1 if msb >= lsb else 1
    return list(range(msb, lsb + step, step))


def parse_module(text, top):
    """Return (ports, widths, cells, assigns) of module `top`."""
    p = Parser(tokenize(text))
    widths, ports, cells, assigns = {}, [], [], []
    found = False
    while p.peek() is not None:
        if p.peek() != "module":
            die("unexpected %r outside a module" % p.peek())
        p.take("module")
        name = p.ident()
        body = name == top
        found = found or body
        if p.peek() == "(":
            p.take("(")
            while p.peek() != ")":
                pname = p.ident()
                if body:
                    ports.append(pname)
                if p.peek() != ")":
                    p.take(",")
            p.take(")")
        p.take(";")
        while p.peek() != "endmodule":
            word = p.peek()
            if word in ("input", "output", "inout", "wire"):
                p.take()
                r = p.rng()
                while True:
                    widths[p.ident()] = r
                    if p.peek() != ",":
                        break
                    p.take(",")
                p.take(";")
            elif word == "assign":
                p.take()
                lhs = expr(p, widths)
                p.take("=")
                rhs = expr(p, widths)
                p.take(";")
                if len(lhs) != len(rhs):
                    die("assign of unequal widths")
                assigns.extend(zip(lhs, rhs))
            else:
                ctype = p.ident()
                inst = p.ident()
                p.take("(")
                conns = {}
                while p.peek() != ")":
                    p.take(".")
                    pin = p.ident()
                    p.take("(")
                    conns[pin] = expr(p, widths) if p.peek() != ")" else []
                    p.take(")")
                    if p.peek() != ")":
                        p.take(",")
                p.take(")")
                p.take(";")
                cells.append((ctype, inst, conns))
        p.take("endmodule")
        if not body:
            widths, cells, assigns = {}, [], []
        else:
            break
    if not found:
        die("module %s not found" % top)
    return ports, widths, cells, assigns


def expr(p, widths):
    """A net expression -> list of bit names, MSB first."""
    kind, val = p.t[p.i]
    if kind == "const":
        p.take()
        return ["'const:" + val]
    if val == "{":
        p.take("{")
        out = expr(p, widths)
        while p.peek() == ",":
            p.take(",")
            out += expr(p, widths)
        p.take("}")
        return out
    name = p.ident()
    if name not in widths:
        die("net %s is not declared" % name)
    if p.peek() == "[":
        p.take("[")
        msb = p.number()
        lsb = msb
        if p.peek() == ":":
            p.take(":")
            lsb = p.number()
        p.take("]")
        return ["%s[%d]" % (name, b) for b in bits_of((msb, lsb))]
    return [name if b is None else "%s[%d]" % (name, b)
            for b in bits_of(widths[name])]


def main():
    ap = argparse.ArgumentParser(description=__doc__,
                                 formatter_class=argparse.RawTextHelpFormatter)
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--spice", required=True)
    ap.add_argument("--liberty", required=True)
    ap.add_argument("--subckt", required=True)
    ap.add_argument("--port", action="append", default=[],
                    help="vlog_bit=SPICE_PIN, in subcircuit pin order")
    ap.add_argument("-o", "--output", required=True)
    a = ap.parse_args()

    kit = read_subckts(a.spice)
    dirs = read_directions(a.liberty)
    with open(a.netlist) as f:
        ports, widths, cells, assigns = parse_module(f.read(), a.top)

    # Union-find over bit names, so that `assign` aliases share one node.
    parent = {}

    def find(x):
        parent.setdefault(x, x)
        while parent[x] != x:
            parent[x] = parent[parent[x]]
            x = parent[x]
        return x

    for lhs, rhs in assigns:
        for b in (lhs, rhs):
            if b.startswith("'const:"):
                die("constant %s in an assign: map ties with hilomap"
                    % b[7:])
        parent[find(lhs)] = find(rhs)

    # Top-level port bits take the SPICE names given with --port.
    portmap = {}
    for item in a.port:
        if "=" not in item:
            die("--port needs vlog_bit=SPICE_PIN, got %r" % item)
        vb, sp = item.split("=", 1)
        portmap[vb] = sp
    pins = list(SUPPLIES) + [portmap[k] for k in portmap]
    port_bits = []
    for pname in ports:
        port_bits += [pname if b is None else "%s[%d]" % (pname, b)
                      for b in bits_of(widths[pname])]
    for vb in port_bits:
        if vb not in portmap:
            die("top-level port bit %s has no --port name" % vb)
    for vb in portmap:
        if vb not in port_bits:
            die("--port %s is not a port bit of %s" % (vb, a.top))

    names = {}
    for vb, sp in portmap.items():
        root = find(vb)
        if root in names:
            die("ports %s and %s are shorted in the netlist"
                % (names[root], sp))
        names[root] = sp
    used = set(n.upper() for n in pins)

    def node(bit):
        if bit.startswith("'const:"):
            die("constant %s on a cell pin: map ties with hilomap" % bit[7:])
        root = find(bit)
        if root not in names:
            base = "n_" + re.sub(r"[^A-Za-z0-9_]", "_", root).strip("_")
            cand, k = base, 1
            while cand.upper() in used:
                cand, k = "%s_%d" % (base, k), k + 1
            used.add(cand.upper())
            names[root] = cand
        return names[root]

    lines, inst_used, count = [], set(), {}
    for ctype, inst, conns in cells:
        if ctype not in kit:
            die("cell %s (instance %s) is not in %s" % (ctype, inst, a.spice))
        kpins = kit[ctype]
        for s in SUPPLIES:
            if s not in kpins:
                die("cell %s has no %s pin" % (ctype, s))
        for pin in conns:
            if pin not in kpins or pin in SUPPLIES:
                die("pin %s of %s (instance %s) is not a signal pin of its "
                    ".subckt line" % (pin, ctype, inst))
            if len(conns[pin]) > 1:
                die("pin %s of instance %s is %d bits wide"
                    % (pin, inst, len(conns[pin])))
        xname = "X" + re.sub(r"[^A-Za-z0-9_]", "_", inst)
        while xname.upper() in inst_used:
            xname += "_"
        inst_used.add(xname.upper())
        nodes = []
        for pin in kpins:
            if pin in SUPPLIES:
                nodes.append(pin)
            elif conns.get(pin):
                nodes.append(node(conns[pin][0]))
            else:
                d = dirs.get((ctype, pin))
                if d != "output":
                    die("pin %s of %s (instance %s) is open and is %s"
                        % (pin, ctype, inst, d or "not in the Liberty file"))
                nodes.append(node("%s/%s" % (inst, pin)))
        lines.append("%s %s %s" % (xname, " ".join(nodes), ctype))
        count[ctype] = count.get(ctype, 0) + 1

    with open(a.output, "w") as f:
        f.write("* %s -- GENERATED FILE, do not edit.\n" % a.subckt)
        f.write("* Generated by tools/vlog2spice.py from the gate netlist "
                "%s (module %s).\n" % (a.netlist, a.top))
        f.write("* Cells from the kit's sg13g2_stdcell; pin order of their "
                ".subckt lines in %s.\n" % a.spice)
        f.write("* %d cells: %s\n" % (len(lines), ", ".join(
            "%d %s" % (n, c) for c, n in sorted(count.items()))))
        f.write(".subckt %s %s\n" % (a.subckt, " ".join(pins)))
        for ln in lines:
            f.write(ln + "\n")
        f.write(".ends %s\n" % a.subckt)
    print("vlog2spice: wrote %s (%d cells)" % (a.output, len(lines)))


if __name__ == "__main__":
    main()
