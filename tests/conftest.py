"""Shared test plumbing: run a command-line entry point in-process or as a module."""

import os
import subprocess
import sys

import pytest

from ibacs import cli

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))


def figures(stdout):
    """``{name: value}`` from ``name = number`` lines; any other line fails."""
    out = {}
    for line in stdout.splitlines():
        name, eq, val = line.partition(" = ")
        assert eq, f"not a figure line: {line!r}"
        out[name] = float(val)
    return out


@pytest.fixture
def run_main(capsys):
    """Run ``module.main`` through the shared CLI wrapper; (rc, figures, stderr)."""
    def _run(module, args):
        rc = cli.run(module.main, [str(a) for a in args])
        cap = capsys.readouterr()
        return rc, cap.out, cap.err
    return _run


def run_module(name, args):
    """``python3 -m name args`` from the repository root; (rc, stdout, stderr)."""
    p = subprocess.run([sys.executable, "-m", name] + [str(a) for a in args],
                       cwd=ROOT, capture_output=True, text=True, timeout=120)
    return p.returncode, p.stdout, p.stderr
