#-------------------------------------------------------------------------------------------
# conftest.py               Command-line runs for the tests
#-------------------------------------------------------------------------------------------
import os
import subprocess
import sys

import pytest

from ibacs import cli

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))


# name = number lines; any other line fails
def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"not a figure line: {line!r}"
        found[name] = float(value)
    return found


# module.main in-process through the shared wrapper: (status, stdout, stderr)
@pytest.fixture
def run_main(capsys):
    def run(module, args):
        status = cli.run(module.main, [str(a) for a in args])
        captured = capsys.readouterr()
        return status, captured.out, captured.err
    return run


# python3 -m name from the project's root: (status, stdout, stderr)
def run_module(name, args):
    process = subprocess.run([sys.executable, "-m", name] + [str(a) for a in args],
                             cwd=ROOT, capture_output=True, text=True, timeout=120)
    return process.returncode, process.stdout, process.stderr
