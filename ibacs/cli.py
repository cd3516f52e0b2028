"""Shared command-line plumbing: figure printing and error exits.

Figures are collected first and printed only when the whole measurement
has succeeded, so a failed run never prints a partial or default figure.
"""

import argparse
import math
import sys

from . import MeasureError

EXIT_BAD_INPUT = 2
EXIT_CRASH = 3


def note(msg):
    """A diagnostic line on stderr."""
    print(msg, file=sys.stderr)


def emit(figures):
    """Print ``name = value`` lines; every value must be a finite float."""
    lines = []
    for name, value in figures:
        v = float(value)
        if not math.isfinite(v):
            raise MeasureError(f"figure {name} is not finite ({v})")
        lines.append(f"{name} = {v:.10g}")
    sys.stdout.write("".join(line + "\n" for line in lines))


def run(main, argv=None):
    """Run ``main(argv) -> [(name, value), ...]`` and print its figures.

    Bad input (``MeasureError``, ``OSError``) exits with status 2; any
    other exception is a crash and exits with status 3. Neither prints a
    figure.
    """
    try:
        figures = main(argv)
        emit(figures)
    except (MeasureError, OSError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return EXIT_BAD_INPUT
    except Exception as exc:  # a crash is never a pass
        print(f"error: internal failure: {type(exc).__name__}: {exc}",
              file=sys.stderr)
        return EXIT_CRASH
    return 0


class Parser(argparse.ArgumentParser):
    """Argument parser whose usage errors are ``error: ...`` lines like the rest."""

    def error(self, message):
        usage = " ".join(self.format_usage().split()[1:])
        raise MeasureError(f"{message} (usage: {usage})")
