"""Run one ngspice deck in batch mode for a command bench, and refuse a run that went wrong.

``run(deck, folder)`` runs ``ngspice -b deck`` in ``folder``, writes the log beside the deck
(same name, ``.log``) and returns its text. A non-zero exit, an error line, 'Timestep too small',
an aborted simulation or a failed ``meas`` raises MeasureError naming the first such line: a
command bench must exit non-zero when a simulation fails, never print a figure from it.
"""

import pathlib
import re
import subprocess

from . import MeasureError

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
