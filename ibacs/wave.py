"""Reader for ngspice ``wrdata`` files.

The benches write waveforms with ``set wr_singlescale`` and
``set wr_vecnames``: one header line of whitespace-separated vector names,
the first being ``time``, then one row of floats per time point.

Names match case-insensitively; a requested name ``ck`` also matches a
column written as ``v(ck)`` when no column is named ``ck`` itself.
"""

import math

import numpy as np

from . import MeasureError


class WaveError(MeasureError):
    """A waveform file that cannot be used."""


def _is_number(tok):
    try:
        float(tok)
    except ValueError:
        return False
    return True


def _column(header, name):
    """Index of ``name`` in ``header`` (lower-case names)."""
    key = name.lower()
    for cand in (key, f"v({key})"):
        hits = [i for i, h in enumerate(header) if h == cand]
        if len(hits) > 1:
            raise WaveError(f"column '{name}' appears {len(hits)} times")
        if hits:
            return hits[0]
    return None


def read(path, names=None):
    """Read a wrdata file into ``{name: array}``.

    ``names`` lists the columns wanted (``time`` is always returned).
    With ``names=None`` every column is returned under its lower-case
    header name. Raises ``WaveError`` on a missing or empty file, a
    missing header, an absent name, a row with the wrong number of fields
    or a non-number, a time column that is not strictly increasing, or
    fewer than two rows.
    """
    try:
        with open(path, "r", encoding="ascii", errors="replace") as fh:
            lines = fh.read().splitlines()
    except FileNotFoundError:
        raise WaveError(f"{path}: no such file") from None
    except IsADirectoryError:
        raise WaveError(f"{path}: is a directory") from None
    rows = [(i + 1, ln) for i, ln in enumerate(lines) if ln.strip()]
    if not rows:
        raise WaveError(f"{path}: empty file")
    head_no, header = rows[0][0], rows[0][1].split()
    if any(_is_number(tok) for tok in header):
        raise WaveError(f"{path}: header missing (line {head_no} holds numbers)")
    header = [h.lower() for h in header]
    if header[0] != "time":
        raise WaveError(f"{path}: first column is '{header[0]}', not 'time'")
    ncol = len(header)
    body = rows[1:]
    if len(body) < 2:
        raise WaveError(f"{path}: {len(body)} data row(s), need at least 2")

    if names is None:
        wanted = [(h, i) for i, h in enumerate(header)]
        if len(set(header)) != len(header):
            raise WaveError(f"{path}: duplicate column names in header")
    else:
        wanted = [("time", 0)]
        missing = []
        for name in names:
            idx = _column(header, name)
            if idx is None:
                missing.append(name)
            else:
                wanted.append((name, idx))
        if missing:
            raise WaveError(f"{path}: column(s) {', '.join(missing)} absent "
                            f"(header has: {' '.join(header)})")

    for line_no, line in body:
        nf = len(line.split())
        if nf != ncol:
            raise WaveError(f"{path}: line {line_no} has {nf} fields, "
                            f"header has {ncol} (garbled or truncated row)")
    try:
        data = np.loadtxt([ln for _, ln in body], dtype=float, ndmin=2,
                          comments=None)
    except ValueError:
        data = None
    if data is None or data.shape != (len(body), ncol) or not np.all(np.isfinite(data)):
        for line_no, line in body:
            for tok in line.split():
                try:
                    ok = math.isfinite(float(tok))
                except ValueError:
                    ok = False
                if not ok:
                    raise WaveError(f"{path}: line {line_no}: '{tok}' "
                                    f"is not a finite number")
        raise WaveError(f"{path}: unreadable data")

    t = data[:, 0]
    bad = np.nonzero(np.diff(t) <= 0)[0]
    if bad.size:
        line_no = body[bad[0] + 1][0]
        raise WaveError(f"{path}: time not strictly increasing at line "
                        f"{line_no} ({t[bad[0]]:.6e} then {t[bad[0] + 1]:.6e})")
    return {name: data[:, idx].copy() for name, idx in wanted}


def write(path, columns):
    """Write ``{name: array}`` (``time`` first) in the wrdata layout."""
    names = list(columns)
    if not names or names[0] != "time":
        raise ValueError("first column must be 'time'")
    data = np.column_stack([np.asarray(columns[n], dtype=float) for n in names])
    with open(path, "w", encoding="ascii") as fh:
        fh.write(" " + "".join(f"{n:<16}" for n in names).rstrip() + "\n")
        for row in data:
            fh.write(" " + " ".join(f"{x: .8e}" for x in row) + " \n")
