#-------------------------------------------------------------------------------------------
# wave.py                   Reader and writer of ngspice wrdata files
#-------------------------------------------------------------------------------------------
import math

import numpy as np

from . import MeasureError


class WaveError(MeasureError):
    """A waveform file that cannot be used."""


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


# A name ck also matches a column v(ck), when no column is ck itself.
def _column(header, name):
    key = name.lower()
    for candidate in (key, f"v({key})"):
        hits = [i for i, heading in enumerate(header) if heading == candidate]
        if len(hits) > 1:
            raise WaveError(f"column '{name}' appears {len(hits)} times")
        if hits:
            return hits[0]
    return None


# Written with wr_singlescale and wr_vecnames: a header of names, time first, then rows.
# names=None returns every column under its lower-case name.
def read(path, names=None):
    try:
        with open(path, "r", encoding="ascii", errors="replace") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise WaveError(f"{path}: no such file") from None
    except IsADirectoryError:
        raise WaveError(f"{path}: is a directory") from None
    rows = [(i + 1, line) for i, line in enumerate(lines) if line.strip()]
    if not rows:
        raise WaveError(f"{path}: empty file")

    #---- header ---------------------------------------------------------------------------
    header_number, header = rows[0][0], rows[0][1].split()
    if any(_is_number(token) for token in header):
        raise WaveError(f"{path}: header missing (line {header_number} holds numbers)")
    header = [heading.lower() for heading in header]
    if header[0] != "time":
        raise WaveError(f"{path}: first column is '{header[0]}', not 'time'")
    width = len(header)
    body = rows[1:]
    if len(body) < 2:
        raise WaveError(f"{path}: {len(body)} data row(s), need at least 2")

    if names is None:
        wanted = [(heading, i) for i, heading in enumerate(header)]
        if len(set(header)) != len(header):
            raise WaveError(f"{path}: duplicate column names in header")
    else:
        wanted = [("time", 0)]
        missing = []
        for name in names:
            index = _column(header, name)
            if index is None:
                missing.append(name)
            else:
                wanted.append((name, index))
        if missing:
            raise WaveError(f"{path}: column(s) {', '.join(missing)} absent "
                            f"(header has: {' '.join(header)})")

    #---- rows -----------------------------------------------------------------------------
    for line_number, line in body:
        fields = len(line.split())
        if fields != width:
            raise WaveError(f"{path}: line {line_number} has {fields} fields, "
                            f"header has {width} (garbled or truncated row)")
    try:
        data = np.loadtxt([line for _, line in body], dtype=float, ndmin=2,
                          comments=None)
    except ValueError:
        data = None
    if data is None or data.shape != (len(body), width) or not np.all(np.isfinite(data)):
        for line_number, line in body:
            for token in line.split():
                try:
                    finite = math.isfinite(float(token))
                except ValueError:
                    finite = False
                if not finite:
                    raise WaveError(f"{path}: line {line_number}: '{token}' "
                                    f"is not a finite number")
        raise WaveError(f"{path}: unreadable data")

    t = data[:, 0]
    bad = np.nonzero(np.diff(t) <= 0)[0]
    if bad.size:
        line_number = body[bad[0] + 1][0]
        raise WaveError(f"{path}: time not strictly increasing at line "
                        f"{line_number} ({t[bad[0]]:.6e} then {t[bad[0] + 1]:.6e})")
    return {name: data[:, index].copy() for name, index in wanted}


def write(path, columns):
    names = list(columns)
    if not names or names[0] != "time":
        raise ValueError("first column must be 'time'")
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    with open(path, "w", encoding="ascii") as handle:
        handle.write(" " + "".join(f"{name:<16}" for name in names).rstrip() + "\n")
        for row in data:
            handle.write(" " + " ".join(f"{x: .8e}" for x in row) + " \n")
