#-------------------------------------------------------------------------------------------
# record.py                 Whole-circuit record: samples, spectrum, window margins
#-------------------------------------------------------------------------------------------
"""Figures: sfdr_dbc, sndr_db, hd3_dbc (negative, against the carrier), max_err_lsb (6-bit
LSBs of the full scale, by default twice the fitted amplitude), gain, offset_mv,
branch_gain_<k>, branch_gain_dev_pct, branch_offset_mv_max, branch_offset_spread_mv,
window_gap_ps, close_track_ps.
"""

import math
from typing import NamedTuple

import numpy as np

from . import MeasureError
from . import edges, gain, spectrum, wave
from .cli import note, Parser, run

NBRANCH = 4


class Window(NamedTuple):
    branch: int
    open: float          # time both gates are on (waveform start if on there)
    close: float | None  # time the first gate turns off (None: open at the end)
    closer: str          # 'cascode' or 'load' (which gate closed it)


class Sample(NamedTuple):
    n: int               # index of the ck fall
    branch: int
    t_ck: float          # ck fall time
    t_ph: float          # PHk fall time
    value: float         # outkp - outkn at t_ph + read delay


def _state_changes(t, sigs):
    """Merged, time-ordered gate events.

    ``sigs`` maps a label to (waveform, on_when_high). Returns the initial
    on-state of each label and a list of (time, label, on) events.
    """
    init, events = {}, []
    for label, (v, on_high) in sigs.items():
        m = edges.mid(v)
        init[label] = bool(v[0] > m) if on_high else bool(v[0] < m)
        for tt in edges.crossings(t, v, m, "rise"):
            events.append((float(tt), label, on_high))
        for tt in edges.crossings(t, v, m, "fall"):
            events.append((float(tt), label, not on_high))
    events.sort(key=lambda e: e[0])
    return init, events


def windows(t, g, gl, branch=0):
    """Windows of one branch from its cascode gate ``g`` and load gate ``gl``.

    A branch is open while g is above its mid level and gl below its own; the window opens
    when both are on and closes when the first turns off.
    """
    init, events = _state_changes(t, {"cascode": (g, True), "load": (gl, False)})
    state = dict(init)
    is_open = state["cascode"] and state["load"]
    t_open = float(t[0]) if is_open else None
    out = []
    for tt, label, on in events:
        state[label] = on
        now = state["cascode"] and state["load"]
        if now and not is_open:
            t_open = tt
        elif is_open and not now:
            out.append(Window(branch, t_open, tt, label))
        is_open = now
    if is_open:
        out.append(Window(branch, t_open, None, ""))
    return out


def rank1_edges(t, r1c, r1l):
    """Times Rank-1 enters track and enters hold.

    Rank-1 tracks while its sample cascode gate r1c is above mid or its load gate r1l below
    mid; it enters track at the first of the two and hold at the last.
    """
    init, events = _state_changes(t, {"r1c": (r1c, True), "r1l": (r1l, False)})
    state = dict(init)
    tracking = state["r1c"] or state["r1l"]
    starts, holds = [], []
    for tt, label, on in events:
        state[label] = on
        now = state["r1c"] or state["r1l"]
        if now and not tracking:
            starts.append(tt)
        elif tracking and not now:
            holds.append(tt)
        tracking = now
    return np.array(starts), np.array(holds)


def window_gap(wins, settle, t_end):
    """Smallest (next window's open - this window's close) over closes after settle.

    Windows are taken in order of opening; a window still open at the end
    of the waveform counts as closing there. Returns (gap, this, next) or
    None when no close after settle is followed by another window.
    """
    order = sorted(wins, key=lambda w: w.open)
    worst = None
    for a, b in zip(order, order[1:]):
        close = t_end if a.close is None else a.close
        if close <= settle:
            continue
        gap = b.open - close
        if worst is None or gap < worst[0]:
            worst = (gap, a, b)
    return worst


def close_track(wins, starts, holds, settle):
    """Smallest (track start ending the held sample - window close).

    The sample a window takes is the one Rank-1 holds from its last hold start at or
    before the close; the margin runs to the first track start after that hold start, so it
    is negative when the close falls in track. Rank-1's clock latency may exceed half a
    period, so the sample is found from Rank-1's own edges, not from CK. Returns (margin,
    window, track_start) or None when no close after settle has both edges around it.
    """
    worst = None
    for w in wins:
        if w.close is None or w.close <= settle:
            continue
        i = int(np.searchsorted(holds, w.close, side="right")) - 1
        if i < 0:
            continue
        s = int(np.searchsorted(starts, holds[i], side="right"))
        if s >= starts.size:
            continue
        margin = starts[s] - w.close
        if worst is None or margin < worst[0]:
            worst = (margin, w, float(starts[s]))
    return worst


def collect(t, ck, ph, outs, read_delay):
    """All readable samples: one per PHk fall that has a ck fall before it.

    Rank-1 samples on the fall of ck; branch k holds from the fall of PHk, and the value
    read is outkp - outkn at that fall plus the read delay. The sample held is the one of
    the last ck fall before the PHk fall; n counts ck falls from the start.
    """
    ck_falls = edges.edges_at_mid(t, ck, "fall")
    samples = []
    for k in range(NBRANCH):
        for tf in edges.edges_at_mid(t, ph[k], "fall"):
            i = int(np.searchsorted(ck_falls, tf, side="left")) - 1
            tr = tf + read_delay
            if i < 0 or tr > t[-1]:
                continue
            samples.append(Sample(i, k, float(ck_falls[i]), float(tf),
                                  float(np.interp(tr, t, outs[k]))))
    return ck_falls, samples


def select(ck_falls, samples, settle, nsamples):
    """The first ``nsamples`` consecutive samples after settle, in index order.

    Each index must be held exactly once, and the branches take turns in one fixed order:
    the branch of sample n is (n + c) mod 4 for one c.
    """
    after = np.nonzero(ck_falls > settle)[0]
    if after.size == 0:
        raise MeasureError(f"no ck fall after settle = {settle:g} s "
                           f"(record truncated or settle too late)")
    n0 = int(after[0])
    if ck_falls.size - n0 < nsamples:
        raise MeasureError(f"only {ck_falls.size - n0} ck falls after settle, "
                           f"need {nsamples} (record truncated)")
    by_n = {}
    for s in samples:
        if n0 <= s.n < n0 + nsamples:
            by_n.setdefault(s.n, []).append(s)
    for n in range(n0, n0 + nsamples):
        got = by_n.get(n, [])
        if len(got) > 1:
            raise MeasureError(
                f"sample n={n} (ck fall {ck_falls[n] * 1e9:.4f} ns) is held "
                f"{len(got)} times, by branches {sorted(s.branch for s in got)}")
    missing = [n for n in range(n0, n0 + nsamples) if n not in by_n]
    if missing:
        last = max((s.n for s in samples), default=-1)
        why = (f" (record truncated: no readable sample after n={last})"
               if missing[-1] > last else "")
        raise MeasureError(f"{len(missing)} of {nsamples} samples missing, first "
                           f"n={missing[0]} (ck fall {ck_falls[missing[0]] * 1e9:.4f} ns)"
                           f"{why}")
    rec = [by_n[n][0] for n in range(n0, n0 + nsamples)]
    c = (rec[0].branch - rec[0].n) % NBRANCH
    for s in rec:
        if (s.branch - s.n) % NBRANCH != c:
            raise MeasureError(
                f"branch order is not fixed (branches swapped?): sample n={s.n} "
                f"is held by branch {s.branch}, the order set by n={rec[0].n} "
                f"(branch {rec[0].branch}) gives branch {(s.n + c) % NBRANCH}")
    return rec


def coherent_bin(fin, fs, nsamples):
    cycles = fin * nsamples / fs
    b = int(round(cycles))
    if abs(cycles - b) > 1e-6:
        raise MeasureError(f"fin*nsamples/fs = {cycles:.9g} is not an integer "
                           f"(record not coherent)")
    if b <= 0 or math.gcd(b, nsamples) != 1:
        raise MeasureError(f"{b} cycles in {nsamples} samples share a factor "
                           f"(samples repeat; record not usable)")
    return b


def branch_fits(x, branches, fit):
    """Amplitude and DC level of each branch's samples on the common sine."""
    u = np.cos(2 * np.pi * fit.cycles * np.arange(fit.n) / fit.n + fit.phase)
    amps, offs = [], []
    for k in range(NBRANCH):
        sel = branches == k
        if np.count_nonzero(sel) < 3:
            raise MeasureError(f"branch {k} holds fewer than 3 samples of the record")
        basis = np.column_stack([u[sel], np.ones(np.count_nonzero(sel))])
        coef, _, rank, _ = np.linalg.lstsq(basis, x[sel], rcond=None)
        if rank < 2:
            raise MeasureError(f"fit of branch {k} is singular")
        amps.append(float(coef[0]))
        offs.append(float(coef[1]))
    return np.array(amps), np.array(offs)


def measure(path, fin, fs, settle, nsamples, read_delay, amp_in, full_scale=None):
    """All figures of a record waveform, as a list of (name, value)."""
    if not (fs > 0 and amp_in > 0 and nsamples >= 8 and read_delay >= 0):
        raise MeasureError("fs and amp-in must be positive, nsamples >= 8, "
                           "read-delay >= 0")
    cols = (["ck"] + [f"ph{k}" for k in range(NBRANCH)]
            + [f"out{k}{s}" for k in range(NBRANCH) for s in "pn"]
            + [f"g{k}" for k in range(NBRANCH)] + [f"gl{k}" for k in range(NBRANCH)]
            + ["r1c", "r1l"])
    w = wave.read(path, cols)
    t = w["time"]
    b = coherent_bin(fin, fs, nsamples)
    ph = [w[f"ph{k}"] for k in range(NBRANCH)]
    outs = [w[f"out{k}p"] - w[f"out{k}n"] for k in range(NBRANCH)]
    ck_falls, samples = collect(t, w["ck"], ph, outs, read_delay)
    rec = select(ck_falls, samples, settle, nsamples)
    x = np.array([s.value for s in rec])
    br = np.array([s.branch for s in rec])

    fit = spectrum.sine_fit(x, b, nsamples)
    if not fit.amplitude > 0:
        raise MeasureError("fitted amplitude is zero")
    amps, offs = branch_fits(x, br, fit)
    bgain = amps / amp_in

    # Window margins at the gates.
    wins = []
    for k in range(NBRANCH):
        wk = windows(t, w[f"g{k}"], w[f"gl{k}"], k)
        if not any(x_.close is not None and x_.close > settle for x_ in wk):
            raise MeasureError(f"window of branch {k} never closes after settle")
        wins += wk
    starts, holds = rank1_edges(t, w["r1c"], w["r1l"])
    for s in rec:  # every held sample needs its own window
        cl = np.array([x_.close for x_ in wins if x_.branch == s.branch
                       and x_.close is not None])
        if cl.size == 0 or np.min(np.abs(cl - s.t_ph)) > 2 / fs:
            raise MeasureError(f"branch {s.branch} has no window closing near its "
                               f"PH{s.branch} fall at {s.t_ph * 1e9:.4f} ns")
    gap = window_gap(wins, settle, float(t[-1]))
    ct = close_track(wins, starts, holds, settle)
    if gap is None:
        raise MeasureError("window_gap: no window close after settle is followed "
                           "by another window")
    if ct is None:
        raise MeasureError("close_track: no window close after settle is followed "
                           "by a Rank-1 track start")
    bad = []
    if gap[0] <= 0:
        _, a, nx = gap
        bad.append(f"window_gap_ps = {gap[0] * 1e12:.2f} <= 0: window of branch "
                   f"{nx.branch} opens at {nx.open * 1e9:.4f} ns before window of "
                   f"branch {a.branch} (opened {a.open * 1e9:.4f} ns) closes at "
                   f"{(a.close if a.close is not None else t[-1]) * 1e9:.4f} ns "
                   f"(windows overlap)")
    if ct[0] <= 0:
        _, cw, ts = ct
        bad.append(f"close_track_ps = {ct[0] * 1e12:.2f} <= 0: window of branch "
                   f"{cw.branch} closes ({cw.closer} gate) at {cw.close * 1e9:.4f} ns, "
                   f"after Rank-1 enters track at {ts * 1e9:.4f} ns")
    if bad:
        raise MeasureError("; ".join(bad))
    note(f"record: samples n={rec[0].n}..{rec[-1].n}, branch of sample n = "
         f"(n + {(rec[0].branch - rec[0].n) % NBRANCH}) mod 4, {b} cycles, "
         f"fit rms residual {fit.residual:.4g} V")
    note(f"window_gap at close of branch {gap[1].branch} at "
         f"{gap[1].close * 1e9:.4f} ns; close_track at close of branch "
         f"{ct[1].branch} at {ct[1].close * 1e9:.4f} ns")

    figs = [
        ("sfdr_dbc", spectrum.sfdr_dbc(x, b)),
        ("sndr_db", spectrum.sndr_db(x, b)),
        ("hd3_dbc", spectrum.hd3_dbc(x, b)),
        ("max_err_lsb", spectrum.max_err_lsb(x, fit, full_scale)),
        ("gain", fit.amplitude / amp_in),
        ("offset_mv", fit.offset * 1e3),
    ]
    figs += [(f"branch_gain_{k}", bgain[k]) for k in range(NBRANCH)]
    figs += [
        ("branch_gain_dev_pct", gain.dev_pct(bgain)),
        ("branch_offset_mv_max", float(np.max(np.abs(offs))) * 1e3),
        ("branch_offset_spread_mv", float(np.ptp(offs)) * 1e3),
        ("window_gap_ps", gap[0] * 1e12),
        ("close_track_ps", ct[0] * 1e12),
    ]
    return figs


def main(argv=None):
    ap = Parser(prog="python3 -m ibacs.record",
                                 description="Record of the whole track-and-hold.")
    ap.add_argument("wave")
    ap.add_argument("--fin", type=float, required=True, help="input tone, Hz")
    ap.add_argument("--fs", type=float, default=1e9, help="sample rate, Hz")
    ap.add_argument("--settle", type=float, required=True, help="s")
    ap.add_argument("--nsamples", type=int, default=128)
    ap.add_argument("--read-delay", type=float, default=1.5e-9, help="s")
    ap.add_argument("--amp-in", type=float, required=True,
                    help="input amplitude (differential peak), V")
    ap.add_argument("--full-scale", type=float, default=None,
                    help="full scale for max_err_lsb, V (default 2 x fitted amplitude)")
    a = ap.parse_args(argv)
    return measure(a.wave, a.fin, a.fs, a.settle, a.nsamples, a.read_delay,
                   a.amp_in, a.full_scale)


if __name__ == "__main__":
    raise SystemExit(run(main))
