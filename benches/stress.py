#!/usr/bin/env python3
"""stress: device stress and power-up of the whole circuit (row stress; review R2, R3).

Command bench: runs once per corner from the project's root with the sign-off tool's
SIGNOFF_HEADER (models, temperature, vdd), SIGNOFF_NETLIST (the cells) and SIGNOFF_DIR. It
writes and runs two whole-circuit decks, the phase logic as kit standard-cell transistors so
that every sg13_lv device of the IP is scanned:

  vdd_first   VDD ramps 0 -> vdd over 0..10 ns, IREF arrives at 15 ns;
  iref_first  IREF is present from t = 0, VDD ramps over 5..15 ns.

In both CK starts at 12 ns, in reset, and RSTN releases at 20 ns (full-scale 242 MHz tone).
vdd_first goes on: RSTN low again at 45 ns, CK stops at 47 ns and restarts at 52 ns, in reset;
RSTN releases at 55 ns; the run ends at 80 ns. iref_first ends at 48 ns. From t = 0 every device's |Vgs|, |Vgd| and |Vds| maxima are
taken (ibacs.stress). Printed: vmax_v, the worst over both runs, and per run the settled VBL1,
VBL2 and each servo's replica gain over its target. A run whose servos do not settle on their
target (replica gain within 3 % of 0.85, VBL at least 0.6 V below VDD, the rising side of
the replica's gain curve) fails the bench: a gain servo must never rest with its loads off.
vmax_own_v and vmax_kit_cells_v split vmax_v between the IP's own devices and those inside
the phase logic's kit standard cells.
"""

import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from ibacs import ngspice, stress  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
TRIM = " ".join(("VDD" if b == 4 else "0") for k in range(4) for b in range(5))  # code 16, on the supply nets
OUTS = " ".join(f"OUT{k}P OUT{k}N" for k in range(4))
TOP_LINE = f"xdut VDD 0 INP INN CK RSTN IREF {TRIM} {OUTS} PH0 PH1 PH2 PH3 ibacs_top"
# A servo on its target has its replica loads well on: VBL at least this far below VDD, more
# than |Vtp| at every corner. The second stable state has the loads near off.
VBL_DRIVE = 0.6
RUNS = {"vdd_first": (80, ((12, 47), (52, 80))), "iref_first": (48, ((12, 48),))}  # end (ns), CK bursts (ns)


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def clock(vdd, bursts):
    """CK: 1 GHz, 40 ps edges, running in the given bursts (ns); a pwl, through 50 ohm."""
    points = ["0 0"]
    for start, stop in bursts:
        for k in range(start, stop):
            rise = k + 0.5
            points += [f"{rise:.3f}n 0", f"{rise + 0.04:.3f}n {vdd}", f"{rise + 0.5:.3f}n {vdd}", f"{rise + 0.54:.3f}n 0"]
    lines, line = [], "vck ck0 0 pwl("
    for point in points:
        if len(line) > 90:
            lines.append(line)
            line = "+ "
        line += point + " "
    return "\n".join(lines + [line.rstrip() + ")"])


def deck(order, vdd, include):
    ramp = "pwl(0 0 10n {vdd})" if order == "vdd_first" else "pwl(0 0 5n 0 15n {vdd})"
    iref = "pwl(0 0 15n 0 15.1n 50u)" if order == "vdd_first" else "pwl(0 0 0.1n 50u)"
    end, bursts = RUNS[order]
    reset = ("pwl(0 0 20n 0 20.05n {vdd} 45n {vdd} 45.05n 0 55n 0 55.05n {vdd})" if order == "vdd_first"
             else "pwl(0 0 20n 0 20.05n {vdd})")
    servo = []
    for r in (1, 2):
        s = f"xdut.xbias.xs{r}"
        servo += [f"let step{r} = v({s}.ob) - v({s}.oa)", f"let target{r} = v({s}.r1) - v({s}.r2)",
                  f"meas tran st{r} avg step{r} from={end - 5}n to={end}n", f"meas tran tg{r} avg target{r} from={end - 5}n to={end}n",
                  f"meas tran vbl{r}_end avg v(xdut.vbl{r}) from={end - 5}n to={end}n",
                  f"let gain_ratio{r} = st{r} / tg{r}", f"print gain_ratio{r} vbl{r}_end"]
    saves = " ".join(f"v(xdut.xbias.xs{r}.{n})" for r in (1, 2) for n in ("oa", "ob", "r1", "r2")) + " v(xdut.vbl1) v(xdut.vbl2)"
    return f"""* stress, {order}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT}/cells/ibacs_top.sp
.include {ROOT}/build/logic/ibacs_phase_gates.sp
.include {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
vdd VDD 0 {ramp}
iref 0 IREF {iref}
vrst RSTN 0 {reset}
{clock('{vdd}', bursts)}
rck ck0 CK 50
vinp inp0 0 dc 1.0 sin(1.0 0.1 242.1875meg)
vinn inn0 0 dc 1.0 sin(1.0 -0.1 242.1875meg)
rsp inp0 INP 25
rsn inn0 INN 25
{TOP_LINE}
XCph0 PH0 0 cap_cmim w=4.5u l=4.5u
XCph1 PH1 0 cap_cmim w=4.5u l=4.5u
XCph2 PH2 0 cap_cmim w=4.5u l=4.5u
XCph3 PH3 0 cap_cmim w=4.5u l=4.5u
.save {saves}
.option reltol=1e-3
.control
tran 20p {end}n
{chr(10).join(servo)}
.endc
.include {include}
.end
"""


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    stdcell = pathlib.Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    gates = ROOT / "build/logic/ibacs_phase_gates.sp"
    for path in (gates, stdcell):
        if not path.is_file():
            fail(f"{path} is missing (run make logic)")
    text = "\n".join(pathlib.Path(p).read_text() for p in (os.environ["SIGNOFF_NETLIST"], ROOT / "cells/ibacs_top.sp", gates, stdcell))
    devices = stress.flatten(text, TOP_LINE)
    if len(devices) < 100:
        fail(f"only {len(devices)} devices found under ibacs_top")
    include = folder / "stress.inc"
    include.write_text(stress.include_text(devices))
    # The phase logic is kit standard cells (instance xph of ibacs_top); their own overshoot
    # is printed apart from the IP's devices, and both count in the row's figure.
    kit_cells = [d.name for d in devices if d.name.startswith("xdut.xph.")]
    own = [d.name for d in devices if not d.name.startswith("xdut.xph.")]
    if not kit_cells:
        fail("no device of the phase logic (xdut.xph) found")
    worst_all, worst_own, worst_kit, fails = 0.0, 0.0, 0.0, []
    for order in ("vdd_first", "iref_first"):
        path = folder / f"stress_{order}.sp"
        path.write_text(deck(order, vdd, include))
        try:
            log = ngspice.run(path, folder)
            maxima = stress.read_maxima(log)
            value, device, pair = stress.worst(maxima, own + kit_cells)
            value_own, device_own, pair_own = stress.worst(maxima, own)
            value_kit, device_kit, pair_kit = stress.worst(maxima, kit_cells)
        except stress.MeasureError as error:
            fail(f"{order}: {error}")
        print(f"vmax_{order}_v = {value:.6g}")
        print(f"worst device in {order}: {device} |V{pair}|", file=sys.stderr)
        print(f"worst own device in {order}: {device_own} |V{pair_own}| = {value_own:.4g} V", file=sys.stderr)
        print(f"worst kit-cell device in {order}: {device_kit} |V{pair_kit}| = {value_kit:.4g} V", file=sys.stderr)
        worst_all = max(worst_all, value)
        worst_own = max(worst_own, value_own)
        worst_kit = max(worst_kit, value_kit)
        for r in (1, 2):
            ratio = re.search(rf"(?m)^gain_ratio{r}\s*=\s*(\S+)", log)
            vbl = re.search(rf"(?m)^vbl{r}_end\s*=\s*(\S+)", log)
            if not ratio or not vbl:
                fail(f"{order}: servo {r}'s settled figures are missing from the log")
            ratio, vbl = float(ratio[1]), float(vbl[1])
            print(f"{order}_gain_ratio{r} = {ratio:.6g}")
            print(f"{order}_vbl{r}_v = {vbl:.6g}")
            if not (abs(ratio - 1) <= 0.03 and vbl < vdd - VBL_DRIVE):
                fails.append(f"{order}: servo {r} settled at gain ratio {ratio:.4g}, VBL {vbl:.4g} V")
    if fails:
        fail("power-up: " + "; ".join(fails))
    print(f"vmax_own_v = {worst_own:.6g}")
    print(f"vmax_kit_cells_v = {worst_kit:.6g}")
    print(f"vmax_v = {worst_all:.6g}")


if __name__ == "__main__":
    main()
