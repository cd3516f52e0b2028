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
