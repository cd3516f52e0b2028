"""Waveforms made from formulas, in the wrdata layout, for the tests.

All edges are linear ramps of ``EDGE`` seconds on a grid of ``STEP``
seconds; every breakpoint lies on the grid, so linear interpolation of the
written waveform is exact and a gate's mid-level crossing lies EDGE/2
after the start of its ramp.
"""

import math

import numpy as np

STEP = 10e-12
EDGE = 20e-12
VDD = 1.2


def grid(t_end):
    return np.arange(int(round(t_end / STEP)) + 1) * STEP


def ramps(t, t0, events, v0):
    """Piecewise-linear waveform: start at v0, ramp to each (time, value) over EDGE."""
    events = sorted(events)
    for te, val in events:
        if te < t0:
            v0 = val
    events = [e for e in events if e[0] >= t0]
    bx, by = [t0], [v0]
    cur = v0
    for te, val in events:
        if te < bx[-1]:
            raise ValueError("overlapping ramps in a synthetic waveform")
        bx += [te, te + EDGE]
        by += [cur, val]
        cur = val
    bx.append(max(t[-1], bx[-1]) + STEP)
    by.append(cur)
    return np.interp(t, bx, by)


def write(path, cols):
    names = list(cols)
    data = np.column_stack([cols[n] for n in names])
    with open(path, "w") as fh:
        fh.write(" " + "".join(f"{n:<16}" for n in names) + "\n")
        np.savetxt(fh, data, fmt="% .8e", delimiter=" ")


def record(path, *, fs=1e9, nsamples=128, cycles=31, amp=0.2, hd3_dbc=None,
           settle_n=10, extra_n=6, gains=(1, 1, 1, 1), offsets=(0, 0, 0, 0),
           order=(0, 1, 2, 3), c=0, g_on=50e-12, gl_on=60e-12, g_off=450e-12,
           gl_off=460e-12, ph_off=450e-12, track=520e-12, t_end=None,
           phase=0.3, drop_ph=None, hold=0.0):
    """A four-branch track-and-hold record.

    Sample n is taken at the ck fall ``t_n = (n + 1/2)/fs`` and held by
    branch ``order[(n + c) % 4]``, whose gates open and close at the given
    offsets from ``t_n``; Rank-1 re-enters track ``track`` after ``t_n``.
    The held differential value is ``gain_k * amp * (cos th + h3 cos 3th)
    + offset_k`` with ``th = 2 pi cycles n / nsamples + phase``.
    ``drop_ph``: sample index whose PHk pulse is left out (a lost strobe). ``hold``:
    Rank-1's latency, from the ck fall to its hold start.
    Returns (fin, settle).
    """
    T = 1 / fs
    fin = cycles * fs / nsamples
    total = settle_n + nsamples + extra_n
    t_stop = (total + 1) * T if t_end is None else t_end
    t = grid(t_stop)
    h3 = 0.0 if hd3_dbc is None else 10 ** (hd3_dbc / 20)
    ev = {k: [] for k in ("ck", "r1c", "r1l")}
    for k in range(4):
        for s in ("g", "gl", "ph", "out"):
            ev[f"{s}{k}"] = []
    for n in range(total):
        tn = (n + 0.5) * T
        ev["ck"] += [(n * T - EDGE / 2, VDD), (tn - EDGE / 2, 0.0)]
        ev["r1c"] += [(tn + hold - EDGE / 2, 0.0), (tn + track - EDGE / 2, VDD)]
        ev["r1l"] += [(tn + hold, VDD), (tn + track, 0.0)]
        k = order[(n + c) % 4]
        th = 2 * math.pi * cycles * n / nsamples + phase
        x = gains[k] * amp * (math.cos(th) + h3 * math.cos(3 * th)) + offsets[k]
        ev[f"g{k}"] += [(tn + g_on - EDGE / 2, VDD), (tn + g_off - EDGE / 2, 0.0)]
        ev[f"gl{k}"] += [(tn + gl_on - EDGE / 2, 0.0), (tn + gl_off - EDGE / 2, VDD)]
        if n != drop_ph:
            ev[f"ph{k}"] += [(tn + 60e-12 - EDGE / 2, VDD), (tn + ph_off - EDGE / 2, 0.0)]
        ev[f"out{k}"] += [(tn + 60e-12, x)]
    cols = {"time": t,
            "ck": ramps(t, 0.0, ev["ck"], VDD),
            "r1c": ramps(t, 0.0, ev["r1c"], VDD),
            "r1l": ramps(t, 0.0, ev["r1l"], 0.0)}
    for k in range(4):
        cols[f"ph{k}"] = ramps(t, 0.0, ev[f"ph{k}"], 0.0)
        out = ramps(t, 0.0, ev[f"out{k}"], 0.0)
        cols[f"out{k}p"] = 0.6 + out / 2
        cols[f"out{k}n"] = 0.6 - out / 2
        cols[f"g{k}"] = ramps(t, 0.0, ev[f"g{k}"], 0.0)
        cols[f"gl{k}"] = ramps(t, 0.0, ev[f"gl{k}"], VDD)
    write(path, cols)
    return fin, settle_n * T - 0.3 * T


def one_pole_sampler(path, *, fs=1e9, tones, f3, amp=0.1, a0=1.0,
                     nsamples=32, settle_n=4, extra_n=3, seed=7):
    """A sampler tracking (ck high) and holding (ck low) one-pole-filtered tones.

    Tone phases come from a fixed seed. Returns settle.
    """
    T = 1 / fs
    total = settle_n + nsamples + extra_n
    t = grid(total * T)
    rng = np.random.default_rng(seed)
    ph = rng.uniform(0, 2 * np.pi, len(tones))

    def y(tt):
        out = np.zeros_like(tt)
        for f, p in zip(tones, ph):
            h = a0 / math.sqrt(1 + (f / f3) ** 2)
            out += amp * h * np.cos(2 * np.pi * f * tt + p - math.atan(f / f3))
        return out

    falls = (np.arange(total) + 0.5) * T
    ck_ev = []
    for n in range(total):
        if n:
            ck_ev.append((n * T - EDGE / 2, VDD))
        ck_ev.append((falls[n] - EDGE / 2, 0.0))
    ck = ramps(t, 0.0, ck_ev, VDD)
    # hold value from each fall until the next rise
    idx = np.searchsorted(falls, t, side="right") - 1
    in_hold = (idx >= 0) & (t < (idx + 1) * T)
    held = y(falls[np.clip(idx, 0, None)])
    v = np.where(in_hold, held, y(t))
    write(path, {"time": t, "ck": ck, "vop": 0.6 + v / 2, "von": 0.6 - v / 2})
    return settle_n * T - 0.3 * T
