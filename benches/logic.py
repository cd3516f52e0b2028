#!/usr/bin/env python3
#-------------------------------------------------------------------------------------------
# logic.py                  Phase ring: Verilator bench, Icarus reset test
#-------------------------------------------------------------------------------------------

import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl/ibacs_phase.sv"
MODEL = ROOT / "model/ibacs_model.sv"
TIMEOUT_S = 900

# Forcing en from the bench makes Verilator see it as flopped both ways (SYNCASYNCNET).
VERILATOR_FLAGS = ["--binary", "--timing", "-Wall", "-Wno-SYNCASYNCNET", "-j", "1"]


def fail(message):
    print(f"logic: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, cwd=None):
    """A tool's run, its output in log; a non-zero exit or a time-out fails the bench."""
    try:
        done = subprocess.run([str(c) for c in command], cwd=cwd, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        fail(f"{command[0]} timed out after {TIMEOUT_S} s (log {log})")
    log.write_text(done.stdout)
    if done.returncode != 0:
        sys.stderr.write(done.stdout[-3000:])
        fail(f"{' '.join(map(str, command[:2]))} exited {done.returncode} (log {log})")
    return done.stdout


def figure(text, name, log):
    found = re.findall(rf"(?m)^{name} = (-?\d+)$", text)
    if len(found) != 1:
        fail(f"{name} printed {len(found)} times, once expected (log {log})")
    return int(found[0])


#---- Verilator bench around the model --------------------------------------------------------
def logic_bench(folder):
    build = folder / "verilator"
    run(["verilator", *VERILATOR_FLAGS, "--top-module", "logic_tb", "-Mdir", build,
         "-o", "logic_tb", ROOT / "benches/logic_tb.sv", MODEL, RTL], folder / "verilator.log")
    log = folder / "logic_tb.log"
    text = run([build / "logic_tb"], log)
    for line in text.splitlines():
        if line.startswith("logic_tb: FAIL"):
            print(line)
    names = ["checks", "release_edges_worst", "releases_missed", "recovery_edges_worst",
             "states_not_recovered", "failures"]
    return {name: figure(text, name, log) for name in names}


#---- Icarus reset test -----------------------------------------------------------------------
def reset_test(folder, view, sources):
    image = folder / f"reset_{view}.vvp"
    text = run(["iverilog", "-g2012", "-o", image, ROOT / "benches/logic_reset_tb.sv", *sources],
               folder / f"iverilog_{view}.log")
    # The kit's cell models carry ifnone paths, which Icarus reports as unsupported; the
    # specify blocks are not simulated, so only other messages count.
    other = [line for line in text.splitlines() if line.strip() and "ifnone" not in line]
    if other:
        fail(f"iverilog on the {view} view: " + "; ".join(other[:5]))
    log = folder / f"reset_{view}.log"
    return figure(run(["vvp", "-n", image], log), "unknown_outputs", log)


def gate_netlist(folder):
    gates = folder / "gates"
    netlist = gates / "ibacs_phase_gates.v"
    run(["make", "--no-print-directory", "-B", "-C", ROOT, f"LOGIC={gates}", netlist],
        folder / "synthesis.log")
    if not netlist.is_file():
        fail(f"synthesis wrote no {netlist}")
    return netlist


def main():
    name = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    if not name or not pathlib.Path(name).is_dir():
        fail("no run folder: give one or set SIGNOFF_DIR")
    folder = pathlib.Path(name).resolve()
    for tool in ("verilator", "iverilog", "vvp", "yosys", "make"):
        if shutil.which(tool) is None:
            fail(f"{tool} not found")
    cells = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    cell_models = [cells / "sg13g2_stdcell.v", cells / "sg13g2_udp.v"]
    for path in cell_models:
        if not path.is_file():
            fail(f"cell model {path} missing (PDK_ROOT)")

    bench = logic_bench(folder)
    unknown_rtl = reset_test(folder, "rtl", [RTL])
    unknown_gates = reset_test(folder, "gates", [gate_netlist(folder), *cell_models])

    for name, value in bench.items():
        print(f"{name} = {value}")
    print(f"unknown_outputs_rtl = {unknown_rtl}")
    print(f"unknown_outputs_gates = {unknown_gates}")
    print(f"unknown_outputs = {unknown_rtl + unknown_gates}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
