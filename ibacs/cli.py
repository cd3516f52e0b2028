#-------------------------------------------------------------------------------------------
# cli.py                    Figure printing and error exits
#-------------------------------------------------------------------------------------------
import argparse
import math
import sys

from . import MeasureError

EXIT_BAD_INPUT = 2
EXIT_CRASH     = 3


def note(message):
    print(message, file=sys.stderr)


# Every value must be finite; nothing is printed until all are.
def emit(figures):
    lines = []
    for name, value in figures:
        number = float(value)
        if not math.isfinite(number):
            raise MeasureError(f"figure {name} is not finite ({number})")
        lines.append(f"{name} = {number:.10g}")
    sys.stdout.write("".join(line + "\n" for line in lines))


# A failed measurement prints no figure: bad input exits 2, a crash 3.
def run(main, argv=None):
    try:
        figures = main(argv)
        emit(figures)
    except (MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return EXIT_BAD_INPUT
    except Exception as error:  # a crash is never a pass
        print(f"error: internal failure: {type(error).__name__}: {error}",
              file=sys.stderr)
        return EXIT_CRASH
    return 0


# Usage errors as one 'error: ...' line, like the rest.
class Parser(argparse.ArgumentParser):

    def error(self, message):
        usage = " ".join(self.format_usage().split()[1:])
        raise MeasureError(f"{message} (usage: {usage})")
