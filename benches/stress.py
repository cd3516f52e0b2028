#!/usr/bin/env python3
#-------------------------------------------------------------------------------------------
# stress.py                 Device stress and power-up of the whole circuit
#-------------------------------------------------------------------------------------------
import argparse
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from ibacs import ngspice, stress  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
TRIM     = " ".join(("VDD" if b == 4 else "0") for k in range(4) for b in range(5))  # code 16, on the supply nets
OUTPUTS  = " ".join(f"OUT{k}P OUT{k}N" for k in range(4))
TOP_LINE = f"xdut VDD 0 INP INN CK RSTN IREF {TRIM} {OUTPUTS} PH0 PH1 PH2 PH3 ibacs_top"
# A servo on its target has its replica loads well on: VBL at least this far below VDD, more
# than |Vtp| at every corner. The second stable state has the loads near off.
VBL_DRIVE = 0.6
# Power-up orders, each started in reset: end (ns) and CK bursts (ns). vdd_first also resets
# again and restarts the clock in reset.
RUNS = {"vdd_first": (80, ((12, 47), (52, 80))), "iref_first": (48, ((12, 48),))}
SIGNOFF = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "PDK_ROOT")


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


# CK at 1 GHz, 40 ps edges, in bursts (ns)
def clock(vdd, bursts):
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
        instance = f"xdut.xbias.xs{r}"
        servo += [f"let step{r} = v({instance}.ob) - v({instance}.oa)", f"let target{r} = v({instance}.r1) - v({instance}.r2)",
                  f"meas tran st{r} avg step{r} from={end - 5}n to={end}n", f"meas tran tg{r} avg target{r} from={end - 5}n to={end}n",
                  f"meas tran vbl{r}_end avg v(xdut.vbl{r}) from={end - 5}n to={end}n",
                  f"let gain_ratio{r} = st{r} / tg{r}", f"print gain_ratio{r} vbl{r}_end"]
    saves = " ".join(f"v(xdut.xbias.xs{r}.{node})" for r in (1, 2) for node in ("oa", "ob", "r1", "r2")) + " v(xdut.vbl1) v(xdut.vbl2)"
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
* 4 ps step limit, as the other whole-circuit decks: at 20 ps a kicked inner node read 11 mV low
.option reltol=1e-3
.control
tran 20p {end}n 0 4p
{chr(10).join(servo)}
.endc
.include {include}
.end
"""


def main():
    argparse.ArgumentParser(description="Worst device voltage over two power-up orders, and the servos' "
                            "settled state (command bench).").parse_args()
    for name in SIGNOFF:
        if not os.environ.get(name):
            fail(f"{name} is not set (run by signoff)")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    stdcell = pathlib.Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    gates = ROOT / "build/logic/ibacs_phase_gates.sp"
    for path in (gates, stdcell):
        if not path.is_file():
            fail(f"{path} is missing (run make logic)")
    text = "\n".join(pathlib.Path(path).read_text() for path in (os.environ["SIGNOFF_NETLIST"], ROOT / "cells/ibacs_top.sp", gates, stdcell))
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

    #---- both power-up orders -------------------------------------------------------------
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

        # A servo must settle on its target with its replica loads on, never rest with them off.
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
