"""Device-voltage stress scan of the low-voltage MOS devices.

``flatten`` walks a SPICE netlist of ``.subckt ... .ends`` blocks from one
top-level instance line and lists every ``sg13_lv_nmos`` and
``sg13_lv_pmos`` device (written ``M... d g s b model`` or
``X... d g s b model``) with its drain, gate and source nodes named as
ngspice names them: all lower case, a net inside instance ``x1`` of top
instance ``xdut`` is ``xdut.x1.net``, a port is the parent's net, and
``0``, ``gnd`` and ``.global`` nets stay bare. The kit's standard cells
(``sg13g2_*``) are subcircuits of such devices and are walked when their
text is in the netlist. An instance of a subcircuit that is neither
defined in the text nor a kit device is an error, so no device goes
unscanned silently.

``controls`` gives the ``.save`` lines for exactly the nodes of those
devices and the ``.control`` lines that compute, for each device, the
maxima over the transient of |v(g)-v(s)|, |v(g)-v(d)| and |v(d)-v(s)| and
echo them as ``ibacs_stress <device> <gs|gd|ds> <value>``; no waveform
file is written. The control lines go after the bench's ``run``: in the
same ``.control`` block or in a later one (ngspice runs ``.control``
blocks in deck order, included ones too). With ``.save`` lines present
ngspice keeps only the vectors saved, so the bench saves its own too.

Command line::

    python3 -m ibacs.stress controls NETLIST... --top "xdut ... ibacs_top"
        --include OUT.inc --devices OUT.list
    python3 -m ibacs.stress scan LOG --devices OUT.list

``controls`` reads the netlists (following ``.include`` lines), writes an
include file (``.save`` lines and one ``.control`` block) and the device
list (one ``name d g s`` line per device), and prints ``devices``.
``scan`` reads the echoed maxima back from the ngspice log and prints
``vmax_v``, the worst over all devices and pairs; the device and pair go
to stderr. A device of the list whose three maxima are not all in the
log is an error. A device echoed more than once (several runs in one
log) counts with its worst value.
"""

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
PAIRS = ("gs", "gd", "ds")
TAG = "ibacs_stress"


class Device(NamedTuple):
    name: str   # hierarchical instance name, e.g. xdut.x1.xm1
    d: str
    g: str
    s: str


class _Subckt(NamedTuple):
    name: str
    ports: list
    lines: list   # (line number, tokens)


def _strip_comment(line):
    m = re.search(r"(^|\s)[$;]", line)
    return line[:m.start()] if m else line


def _tokens(text):
    """Split on whitespace, keeping {...} and quoted groups whole; 'a = b' -> 'a=b'."""
    text = re.sub(r"\s*=\s*", "=", text)
    toks, cur, depth, quote = [], [], 0, None
    for ch in text:
        if quote:
            cur.append(ch)
            if ch == quote:
                quote = None
        elif ch in "'\"":
            quote = ch
            cur.append(ch)
        elif ch == "{":
            depth += 1
            cur.append(ch)
        elif ch == "}":
            depth -= 1
            cur.append(ch)
        elif ch.isspace() and depth <= 0:
            if cur:
                toks.append("".join(cur))
                cur = []
        else:
            cur.append(ch)
    if cur:
        toks.append("".join(cur))
    return toks


def logical_lines(text):
    """(line number, tokens) of each logical line: comments dropped, '+' joined, lower case."""
    out = []
    for no, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = _strip_comment(line).strip().lower()
        if not line:
            continue
        if line.startswith("+"):
            if not out:
                raise MeasureError(f"line {no}: continuation with no line before it")
            out[-1] = (out[-1][0], out[-1][1] + " " + line[1:])
        else:
            out.append((no, line))
    return [(no, _tokens(line)) for no, line in out]


def _head(tokens):
    """Tokens before the first parameter (``k=v``) or ``params:``."""
    for i, tok in enumerate(tokens):
        if "=" in tok or tok == "params:":
            return tokens[:i]
    return tokens


def parse(text):
    """Subcircuit definitions and global nets of a netlist text."""
    subckts, globs = {}, set()
    cur, in_control = None, False
    for no, toks in logical_lines(text):
        key = toks[0]
        if in_control:
            in_control = key != ".endc"
            continue
        if key == ".control":
            in_control = True
        elif key == ".subckt":
            if cur is not None:
                raise MeasureError(f"line {no}: nested .subckt inside {cur.name}")
            head = _head(toks)
            if len(head) < 2:
                raise MeasureError(f"line {no}: .subckt without a name")
            name = head[1]
            cur = _Subckt(name, head[2:], [])
            start = no
        elif key == ".ends":
            if cur is None:
                raise MeasureError(f"line {no}: .ends without .subckt")
            if cur.name in subckts:
                # ngspice keeps the first definition of a subcircuit; a second, equal one (a
                # netlist that lists a block and its parent) is the same circuit.
                old = subckts[cur.name]
                if old.ports != cur.ports or [t for _, t in old.lines] != [t for _, t in cur.lines]:
                    raise MeasureError(f"line {start}: subckt {cur.name} defined twice, differently")
            else:
                subckts[cur.name] = cur
            cur = None
        elif key == ".global":
            globs.update(toks[1:])
        elif key == ".end":
            break
        elif cur is not None and not key.startswith("."):
            cur.lines.append((no, toks))
    if cur is not None:
        raise MeasureError(f"subckt {cur.name} has no .ends")
    return subckts, globs


def flatten(netlist_text, top_line, leaves=KIT_LEAVES, skipped=None):
    """Every low-voltage MOS device under the instance ``top_line``.

    Returns a list of ``Device(name, d, g, s)`` in netlist order.
    ``skipped``, if a dict, counts kit leaf subcircuits by name.
    """
    subckts, globs = parse(netlist_text)
    top = logical_lines(top_line)
    if len(top) != 1 or not top[0][1][0].startswith("x"):
        raise MeasureError(f"top line is not one subckt instance: {top_line!r}")
    devices = []

    def net(n, prefix, portmap):
        if n in portmap:
            return portmap[n]
        if n in GROUND or n in globs:
            return n
        return f"{prefix}.{n}" if prefix else n

    def walk_instance(toks, prefix, portmap, stack, where):
        head = _head(toks)
        if len(head) < 2:
            raise MeasureError(f"{where}: instance {toks[0]} without a subckt name")
        inst, nodes, sub = head[0], head[1:-1], head[-1]
        full = f"{prefix}.{inst}" if prefix else inst
        mapped = [net(n, prefix, portmap) for n in nodes]
        if sub in LV_MODELS:
            if len(mapped) != 4:
                raise MeasureError(f"{where}: {full} ({sub}) has {len(mapped)} nodes, not 4")
            devices.append(Device(full, mapped[0], mapped[1], mapped[2]))
            return
        if sub in subckts:
            if sub in stack:
                raise MeasureError(f"{where}: subckt {sub} instantiates itself")
            sc = subckts[sub]
            if len(sc.ports) != len(mapped):
                raise MeasureError(f"{where}: {full} gives {len(mapped)} nodes to "
                                   f"{sub}, which has {len(sc.ports)} ports")
            walk_body(sc, full, dict(zip(sc.ports, mapped)), stack + (sub,))
            return
        if sub in leaves:
            if skipped is not None:
                skipped[sub] = skipped.get(sub, 0) + 1
            return
        raise MeasureError(f"{where}: {full} instantiates {sub}, which is neither "
                           f"defined in the netlist nor a kit device")

    def walk_body(sc, prefix, portmap, stack):
        for no, toks in sc.lines:
            first = toks[0][0]
            where = f"line {no} (subckt {sc.name})"
            if first == "x":
                walk_instance(toks, prefix, portmap, stack, where)
            elif first == "m":
                if len(toks) < 6:
                    raise MeasureError(f"{where}: MOS {toks[0]} has too few fields")
                if toks[5] in LV_MODELS:
                    d, g, s = (net(n, prefix, portmap) for n in toks[1:4])
                    devices.append(Device(f"{prefix}.{toks[0]}", d, g, s))

    walk_instance(top[0][1], "", {}, (), "top line")
    return devices


def _vec(node):
    return None if node in GROUND else f'v("{node}")'


def _absdiff(a, b):
    va, vb = _vec(a), _vec(b)
    if va is None and vb is None:
        return "0"
    if vb is None:
        return f"abs({va})"
    if va is None:
        return f"abs({vb})"
    return f"abs({va}-{vb})"


def controls(devices):
    """(save lines, control lines) for the stress maxima of ``devices``."""
    nodes = []
    for dev in devices:
        for n in (dev.d, dev.g, dev.s):
            if n not in GROUND and n not in nodes:
                nodes.append(n)
    save = [".save " + " ".join(f"v({n})" for n in nodes[i:i + 8])
            for i in range(0, len(nodes), 8)]
    ctl = []
    for i, dev in enumerate(devices):
        for pair, (a, b) in zip(PAIRS, ((dev.g, dev.s), (dev.g, dev.d), (dev.d, dev.s))):
            vec = f"ibst{i}{pair}"
            expr = _absdiff(a, b)
            ctl.append(f"let {vec} = vecmax({expr})" if expr != "0"
                       else f"let {vec} = 0")
            ctl.append(f'echo "{TAG} {dev.name} {pair} $&{vec}"')
    return save, ctl


def include_text(devices):
    save, ctl = controls(devices)
    return ("* device-voltage stress: saves and maxima (ibacs.stress)\n"
            + "\n".join(save) + "\n.control\n" + "\n".join(ctl) + "\n.endc\n")


_ECHO = re.compile(rf"^\s*{TAG}\s+(\S+)\s+(\S+)\s*(.*?)\s*$")


def read_maxima(log_text):
    """{device: {pair: worst value}} from the echoed lines of a log."""
    found = {}
    for no, line in enumerate(log_text.splitlines(), 1):
        m = _ECHO.match(line)
        if not m:
            continue
        dev, pair, val = m.group(1).lower(), m.group(2), m.group(3)
        if pair not in PAIRS:
            raise MeasureError(f"log line {no}: unknown pair '{pair}'")
        try:
            v = float(val)
        except ValueError:
            raise MeasureError(f"log line {no}: {dev} {pair} has no value "
                               f"('{val}'; ngspice could not compute it)") from None
        if not math.isfinite(v):
            raise MeasureError(f"log line {no}: {dev} {pair} = {val}")
        slot = found.setdefault(dev, {})
        slot[pair] = max(v, slot.get(pair, -math.inf))
    return found


def worst(maxima, devices):
    """(value, device, pair) of the largest maximum over ``devices``."""
    best = None
    missing = []
    for dev in devices:
        got = maxima.get(dev, {})
        lack = [p for p in PAIRS if p not in got]
        if lack:
            missing.append(f"{dev} ({','.join(lack)})")
            continue
        for p in PAIRS:
            if best is None or got[p] > best[0]:
                best = (got[p], dev, p)
    if missing:
        raise MeasureError(f"stress maxima missing from the log for {len(missing)} "
                           f"device(s): {', '.join(missing[:5])}"
                           f"{' ...' if len(missing) > 5 else ''}")
    if best is None:
        raise MeasureError("no device to scan")
    return best


def read_device_list(path):
    names = []
    with open(path, "r", encoding="ascii", errors="replace") as fh:
        for no, line in enumerate(fh, 1):
            line = line.split("#", 1)[0].strip()
            if not line:
                continue
            toks = line.split()
            if len(toks) != 4:
                raise MeasureError(f"{path}: line {no}: expected 'name d g s'")
            names.append(toks[0].lower())
    if not names:
        raise MeasureError(f"{path}: no device listed")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: a device is listed twice")
    return names


def read_netlist(path, depth=0, seen=None):
    """Text of a netlist file with its ``.include`` files in place."""
    if depth > 16:
        raise MeasureError(f"{path}: .include nested too deep")
    seen = set() if seen is None else seen
    real = os.path.realpath(path)
    if real in seen:
        return ""
    seen.add(real)
    with open(path, "r", encoding="ascii", errors="replace") as fh:
        text = fh.read()
    out = []
    for line in text.splitlines():
        m = re.match(r"^\s*\.inc(lude)?\s+(\S+)", line, re.IGNORECASE)
        if m:
            inc = os.path.expandvars(m.group(2).strip("'\""))
            if not os.path.isabs(inc):
                inc = os.path.join(os.path.dirname(path), inc)
            out.append(read_netlist(inc, depth + 1, seen))
        else:
            out.append(line)
    return "\n".join(out)


def main(argv=None):
    ap = Parser(prog="python3 -m ibacs.stress",
                                 description="Device-voltage stress scan.")
    sub = ap.add_subparsers(dest="cmd", required=True)
    g = sub.add_parser("controls", help="write the stress include and device list")
    g.add_argument("netlists", nargs="+")
    g.add_argument("--top", required=True, help="top-level instance line")
    g.add_argument("--include", required=True, help="include file to write")
    g.add_argument("--devices", required=True, help="device list to write")
    s = sub.add_parser("scan", help="worst maximum from an ngspice log")
    s.add_argument("log")
    s.add_argument("--devices", required=True, help="device list")
    a = ap.parse_args(argv)
    if a.cmd == "controls":
        text = "\n".join(read_netlist(p) for p in a.netlists)
        skipped = {}
        devs = flatten(text, a.top, skipped=skipped)
        if not devs:
            raise MeasureError("no sg13_lv_nmos / sg13_lv_pmos device under the top line")
        for name, count in sorted(skipped.items()):
            note(f"stress: {count} {name} instance(s) not scanned (not a "
                 f"low-voltage MOS device)")
        with open(a.include, "w", encoding="ascii") as fh:
            fh.write(include_text(devs))
        with open(a.devices, "w", encoding="ascii") as fh:
            fh.write("# device drain gate source (ibacs.stress)\n")
            fh.writelines(f"{d.name} {d.d} {d.g} {d.s}\n" for d in devs)
        return [("devices", len(devs))]
    names = read_device_list(a.devices)
    with open(a.log, "r", encoding="ascii", errors="replace") as fh:
        maxima = read_maxima(fh.read())
    v, dev, pair = worst(maxima, names)
    note(f"stress: worst |v{pair}| = {v:.6g} V at {dev} over {len(names)} devices")
    return [("vmax_v", v)]


if __name__ == "__main__":
    raise SystemExit(run(main))
