#-------------------------------------------------------------------------------------------
# stress.py                 Device-voltage stress scan of sg13_lv devices
#-------------------------------------------------------------------------------------------
import math
import os
import re
from typing import NamedTuple

from . import MeasureError
from .cli import note, Parser, run

LV_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
# Kit subcircuits that are not low-voltage MOS devices: leaves of the walk.
KIT_LEAVES = frozenset("""
bondpad cap_cmim cap_rfcmim cparasitic dantenna ddnwpsub diodevdd_2kv
diodevdd_4kv diodevss_2kv diodevss_4kv dpantenna dpwdnw isolbox nmoscl_2
nmoscl_4 npn13g2 npn13g2_5t npn13g2l npn13g2l_5t npn13g2v npn13g2v_5t ntap1
pnpmpa ptap1 rhigh rparasitic rppd rsil schottky_nbl1 sg13_hv_nmos
sg13_hv_pmos sg13_hv_svaricap
""".split())
GROUND = ("0", "gnd")
PAIRS  = ("gs", "gd", "ds")
TAG    = "ibacs_stress"


class Device(NamedTuple):
    name: str   # as ngspice names it, e.g. xdut.x1.xm1
    d:    str
    g:    str
    s:    str


class _Subcircuit(NamedTuple):
    name:  str
    ports: list
    lines: list   # (line number, tokens)


#---- netlist text -------------------------------------------------------------------------
def _strip_comment(line):
    match = re.search(r"(^|\s)[$;]", line)
    return line[:match.start()] if match else line


# Whitespace splits, except inside {...} and quotes; 'a = b' becomes 'a=b'.
def _tokens(text):
    text = re.sub(r"\s*=\s*", "=", text)
    tokens, current, depth, quote = [], [], 0, None
    for character in text:
        if quote:
            current.append(character)
            if character == quote:
                quote = None
        elif character in "'\"":
            quote = character
            current.append(character)
        elif character == "{":
            depth += 1
            current.append(character)
        elif character == "}":
            depth -= 1
            current.append(character)
        elif character.isspace() and depth <= 0:
            if current:
                tokens.append("".join(current))
                current = []
        else:
            current.append(character)
    if current:
        tokens.append("".join(current))
    return tokens


# (line number, tokens): comments dropped, '+' lines joined, lower case
def logical_lines(text):
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = _strip_comment(line).strip().lower()
        if not line:
            continue
        if line.startswith("+"):
            if not joined:
                raise MeasureError(f"line {number}: continuation with no line before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((number, line))
    return [(number, _tokens(line)) for number, line in joined]


# tokens before the first k=v or params:
def _head(tokens):
    for i, token in enumerate(tokens):
        if "=" in token or token == "params:":
            return tokens[:i]
    return tokens


# subcircuit definitions and global nets
def parse(text):
    subcircuits, global_nets = {}, set()
    current, in_control = None, False
    for number, tokens in logical_lines(text):
        key = tokens[0]
        if in_control:
            in_control = key != ".endc"
            continue
        if key == ".control":
            in_control = True
        elif key == ".subckt":
            if current is not None:
                raise MeasureError(f"line {number}: nested .subckt inside {current.name}")
            head = _head(tokens)
            if len(head) < 2:
                raise MeasureError(f"line {number}: .subckt without a name")
            current = _Subcircuit(head[1], head[2:], [])
            start = number
        elif key == ".ends":
            if current is None:
                raise MeasureError(f"line {number}: .ends without .subckt")
            if current.name in subcircuits:
                # ngspice keeps the first definition of a subcircuit; a second, equal one (a
                # netlist that lists a block and its parent) is the same circuit.
                old = subcircuits[current.name]
                if old.ports != current.ports or [t for _, t in old.lines] != [t for _, t in current.lines]:
                    raise MeasureError(f"line {start}: subckt {current.name} defined twice, differently")
            else:
                subcircuits[current.name] = current
            current = None
        elif key == ".global":
            global_nets.update(tokens[1:])
        elif key == ".end":
            break
        elif current is not None and not key.startswith("."):
            current.lines.append((number, tokens))
    if current is not None:
        raise MeasureError(f"subckt {current.name} has no .ends")
    return subcircuits, global_nets


#---- flattening ---------------------------------------------------------------------------
# Every sg13_lv device under the one instance top_line, in netlist order, with nodes named
# as ngspice names them: lower case, a net inside x1 of xdut is xdut.x1.net, a port is the
# parent's net, and ground and .global nets stay bare. A subcircuit that is neither defined
# nor a kit device is an error, so no device goes unscanned silently. skipped, a dict,
# counts the kit leaves by name.
def flatten(netlist_text, top_line, leaves=KIT_LEAVES, skipped=None):
    subcircuits, global_nets = parse(netlist_text)
    top = logical_lines(top_line)
    if len(top) != 1 or not top[0][1][0].startswith("x"):
        raise MeasureError(f"top line is not one subckt instance: {top_line!r}")
    devices = []

    def net(name, prefix, port_map):
        if name in port_map:
            return port_map[name]
        if name in GROUND or name in global_nets:
            return name
        return f"{prefix}.{name}" if prefix else name

    def walk_instance(tokens, prefix, port_map, stack, where):
        head = _head(tokens)
        if len(head) < 2:
            raise MeasureError(f"{where}: instance {tokens[0]} without a subckt name")
        instance, nodes, subcircuit = head[0], head[1:-1], head[-1]
        full = f"{prefix}.{instance}" if prefix else instance
        mapped = [net(node, prefix, port_map) for node in nodes]
        if subcircuit in LV_MODELS:
            if len(mapped) != 4:
                raise MeasureError(f"{where}: {full} ({subcircuit}) has {len(mapped)} nodes, not 4")
            devices.append(Device(full, mapped[0], mapped[1], mapped[2]))
            return
        if subcircuit in subcircuits:
            if subcircuit in stack:
                raise MeasureError(f"{where}: subckt {subcircuit} instantiates itself")
            definition = subcircuits[subcircuit]
            if len(definition.ports) != len(mapped):
                raise MeasureError(f"{where}: {full} gives {len(mapped)} nodes to "
                                   f"{subcircuit}, which has {len(definition.ports)} ports")
            walk_body(definition, full, dict(zip(definition.ports, mapped)), stack + (subcircuit,))
            return
        if subcircuit in leaves:
            if skipped is not None:
                skipped[subcircuit] = skipped.get(subcircuit, 0) + 1
            return
        raise MeasureError(f"{where}: {full} instantiates {subcircuit}, which is neither "
                           f"defined in the netlist nor a kit device")

    def walk_body(definition, prefix, port_map, stack):
        for number, tokens in definition.lines:
            first = tokens[0][0]
            where = f"line {number} (subckt {definition.name})"
            if first == "x":
                walk_instance(tokens, prefix, port_map, stack, where)
            elif first == "m":
                if len(tokens) < 6:
                    raise MeasureError(f"{where}: MOS {tokens[0]} has too few fields")
                if tokens[5] in LV_MODELS:
                    d, g, s = (net(node, prefix, port_map) for node in tokens[1:4])
                    devices.append(Device(f"{prefix}.{tokens[0]}", d, g, s))

    walk_instance(top[0][1], "", {}, (), "top line")
    return devices


#---- control lines ------------------------------------------------------------------------
def _vector(node):
    return None if node in GROUND else f'v("{node}")'


def _absolute_difference(a, b):
    vector_a, vector_b = _vector(a), _vector(b)
    if vector_a is None and vector_b is None:
        return "0"
    if vector_b is None:
        return f"abs({vector_a})"
    if vector_a is None:
        return f"abs({vector_b})"
    return f"abs({vector_a}-{vector_b})"


# Saves of exactly the devices' nodes, and the maxima of |Vgs|, |Vgd|, |Vds| echoed as
# 'ibacs_stress <device> <pair> <value>'.
def controls(devices):
    nodes = []
    for device in devices:
        for node in (device.d, device.g, device.s):
            if node not in GROUND and node not in nodes:
                nodes.append(node)
    save = [".save " + " ".join(f"v({node})" for node in nodes[i:i + 8])
            for i in range(0, len(nodes), 8)]
    lines = []
    for i, device in enumerate(devices):
        for pair, (a, b) in zip(PAIRS, ((device.g, device.s), (device.g, device.d), (device.d, device.s))):
            vector = f"ibst{i}{pair}"
            expression = _absolute_difference(a, b)
            lines.append(f"let {vector} = vecmax({expression})" if expression != "0"
                         else f"let {vector} = 0")
            lines.append(f'echo "{TAG} {device.name} {pair} $&{vector}"')
    return save, lines


# The include goes after the bench's run (ngspice runs .control blocks in deck order). With
# .save lines present ngspice keeps only the saved vectors, so a bench saves its own too.
def include_text(devices):
    save, lines = controls(devices)
    return ("* device-voltage stress: saves and maxima (ibacs.stress)\n"
            + "\n".join(save) + "\n.control\n" + "\n".join(lines) + "\n.endc\n")


#---- maxima -------------------------------------------------------------------------------
_ECHO = re.compile(rf"^\s*{TAG}\s+(\S+)\s+(\S+)\s*(.*?)\s*$")


# {device: {pair: worst}}; a device echoed by several runs keeps its worst
def read_maxima(log_text):
    found = {}
    for number, line in enumerate(log_text.splitlines(), 1):
        match = _ECHO.match(line)
        if not match:
            continue
        device, pair, text = match.group(1).lower(), match.group(2), match.group(3)
        if pair not in PAIRS:
            raise MeasureError(f"log line {number}: unknown pair '{pair}'")
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"log line {number}: {device} {pair} has no value "
                               f"('{text}'; ngspice could not compute it)") from None
        if not math.isfinite(value):
            raise MeasureError(f"log line {number}: {device} {pair} = {text}")
        slot = found.setdefault(device, {})
        slot[pair] = max(value, slot.get(pair, -math.inf))
    return found


# (value, device, pair) of the largest; a device without all three maxima is an error
def worst(maxima, devices):
    best = None
    missing = []
    for device in devices:
        got = maxima.get(device, {})
        lacking = [pair for pair in PAIRS if pair not in got]
        if lacking:
            missing.append(f"{device} ({','.join(lacking)})")
            continue
        for pair in PAIRS:
            if best is None or got[pair] > best[0]:
                best = (got[pair], device, pair)
    if missing:
        raise MeasureError(f"stress maxima missing from the log for {len(missing)} "
                           f"device(s): {', '.join(missing[:5])}"
                           f"{' ...' if len(missing) > 5 else ''}")
    if best is None:
        raise MeasureError("no device to scan")
    return best


#---- files --------------------------------------------------------------------------------
def read_device_list(path):
    names = []
    with open(path, "r", encoding="ascii", errors="replace") as handle:
        for number, line in enumerate(handle, 1):
            line = line.split("#", 1)[0].strip()
            if not line:
                continue
            fields = line.split()
            if len(fields) != 4:
                raise MeasureError(f"{path}: line {number}: expected 'name d g s'")
            names.append(fields[0].lower())
    if not names:
        raise MeasureError(f"{path}: no device listed")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: a device is listed twice")
    return names


# netlist text with its .include files in place
def read_netlist(path, depth=0, seen=None):
    if depth > 16:
        raise MeasureError(f"{path}: .include nested too deep")
    seen = set() if seen is None else seen
    real = os.path.realpath(path)
    if real in seen:
        return ""
    seen.add(real)
    with open(path, "r", encoding="ascii", errors="replace") as handle:
        text = handle.read()
    lines = []
    for line in text.splitlines():
        match = re.match(r"^\s*\.inc(lude)?\s+(\S+)", line, re.IGNORECASE)
        if match:
            included = os.path.expandvars(match.group(2).strip("'\""))
            if not os.path.isabs(included):
                included = os.path.join(os.path.dirname(path), included)
            lines.append(read_netlist(included, depth + 1, seen))
        else:
            lines.append(line)
    return "\n".join(lines)


#---- command line -------------------------------------------------------------------------
def main(argv=None):
    parser = Parser(prog="python3 -m ibacs.stress",
                    description="Device-voltage stress scan.")
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("controls", help="write the stress include and device list")
    write.add_argument("netlists", nargs="+")
    write.add_argument("--top", required=True, help="top-level instance line")
    write.add_argument("--include", required=True, help="include file to write")
    write.add_argument("--devices", required=True, help="device list to write")
    scan = commands.add_parser("scan", help="worst maximum from an ngspice log")
    scan.add_argument("log")
    scan.add_argument("--devices", required=True, help="device list")
    args = parser.parse_args(argv)

    if args.command == "controls":
        text = "\n".join(read_netlist(path) for path in args.netlists)
        skipped = {}
        devices = flatten(text, args.top, skipped=skipped)
        if not devices:
            raise MeasureError("no sg13_lv_nmos / sg13_lv_pmos device under the top line")
        for name, count in sorted(skipped.items()):
            note(f"stress: {count} {name} instance(s) not scanned (not a "
                 f"low-voltage MOS device)")
        with open(args.include, "w", encoding="ascii") as handle:
            handle.write(include_text(devices))
        with open(args.devices, "w", encoding="ascii") as handle:
            handle.write("# device drain gate source (ibacs.stress)\n")
            handle.writelines(f"{d.name} {d.d} {d.g} {d.s}\n" for d in devices)
        return [("devices", len(devices))]

    names = read_device_list(args.devices)
    with open(args.log, "r", encoding="ascii", errors="replace") as handle:
        maxima = read_maxima(handle.read())
    value, device, pair = worst(maxima, names)
    note(f"stress: worst |v{pair}| = {value:.6g} V at {device} over {len(names)} devices")
    return [("vmax_v", value)]


if __name__ == "__main__":
    raise SystemExit(run(main))
