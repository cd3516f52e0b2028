#-------------------------------------------------------------------------------------------
# ngspice.py                One batch ngspice run, refused on failure
#-------------------------------------------------------------------------------------------
import pathlib
import re
import subprocess

from . import MeasureError

# ngspice exits 0 after most of these: the log is read for them.
BAD = re.compile(r"\s*(Error|ERROR)\b|.*Timestep too small|.*simulation\(s\) aborted|.*\bfailed!\s*$"
                 r"|.*Message: .*(failed to|cannot open)")


def run(deck, folder):
    deck = pathlib.Path(deck)
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise MeasureError(f"ngspice did not start: {error}") from None
    log = done.stdout + done.stderr
    deck.with_suffix(".log").write_text(log)
    bad = [line.strip() for line in log.splitlines() if BAD.match(line)]
    if done.returncode or bad:
        raise MeasureError(f"ngspice failed on {deck.name}: {(bad or ['exit code ' + str(done.returncode)])[0]}")
    return log


#---- bench decks in command benches ---------------------------------------------------------
# A bench's deck under a corner's header, as a command bench runs it. The cosim view names its
# library by $ROOT, which only the sign-off tool fills in, so it is read in here.
def bench_body(root, name):
    root = pathlib.Path(root)
    body = (root / "benches" / name).read_text().split("\n", 1)[1]
    cosim = ".include $ROOT/cells/ibacs_phase_cosim.sp"
    if cosim in body:
        body = body.replace(cosim, (root / "cells/ibacs_phase_cosim.sp").read_text().replace("$ROOT", str(root)))
    return body.replace("$ROOT", str(root))


# The last .param wins, so parameters set before .control override the deck's own.
def with_params(body, params):
    line = ".param " + " ".join(f"{key}={value}" for key, value in params.items())
    return body.replace(".control", f"{line}\n.control", 1)


# The decks' trim-pin parameters t<branch><bit> for four branch codes (bit 0 least significant).
def trim_params(codes):
    if len(codes) != 4 or not all(0 <= code <= 31 for code in codes):
        raise MeasureError(f"four trim codes from 0 to 31 expected, got {list(codes)}")
    return {f"t{k}{b}": f"{{vdd*{(codes[k] >> b) & 1}}}" for k in range(4) for b in range(5)}


def run_bench(deck, title, header, netlist, stdcell, body):
    deck = pathlib.Path(deck)
    deck.write_text(f"* {title}\n{header}\n.include {netlist}\n.include {stdcell}\n{body}")
    return run(deck, deck.parent)


# The last printed value of each name in a log.
def last_values(log, names):
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
        if not found:
            raise MeasureError(f"{name} is missing from the log")
        values[name] = float(found[-1])
    return values
