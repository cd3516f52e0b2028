#-------------------------------------------------------------------------------------------
# record.py                 Whole-circuit record: samples, spectrum, window margins
#-------------------------------------------------------------------------------------------
import math
from typing import NamedTuple

import numpy as np

from . import MeasureError
from . import edges, gain, spectrum, wave
from .cli import note, Parser, run

BRANCHES = 4


class Window(NamedTuple):
    branch: int
    open:   float          # both gates on (the waveform's start if on there)
    close:  float | None   # first gate off (None: open at the end)
    closer: str            # 'cascode' or 'load'


class Sample(NamedTuple):
    n:      int            # index of the ck fall
    branch: int
    t_ck:   float          # ck fall
    t_ph:   float          # PHk fall
    value:  float          # outkp - outkn at t_ph + read delay


# Merged gate events: signals maps a label to (waveform, on when high). Returns each
# label's first state and time-ordered (time, label, on) events.
def _state_changes(t, signals):
    first, events = {}, []
    for label, (v, on_high) in signals.items():
        level = edges.mid(v)
        first[label] = bool(v[0] > level) if on_high else bool(v[0] < level)
        for time in edges.crossings(t, v, level, "rise"):
            events.append((float(time), label, on_high))
        for time in edges.crossings(t, v, level, "fall"):
            events.append((float(time), label, not on_high))
    events.sort(key=lambda event: event[0])
    return first, events


# A branch is open while g is above its mid level and gl below its own: it opens when both
# are on and closes when the first turns off.
def windows(t, g, gl, branch=0):
    first, events = _state_changes(t, {"cascode": (g, True), "load": (gl, False)})
    state = dict(first)
    is_open = state["cascode"] and state["load"]
    t_open = float(t[0]) if is_open else None
    found = []
    for time, label, on in events:
        state[label] = on
        now = state["cascode"] and state["load"]
        if now and not is_open:
            t_open = time
        elif is_open and not now:
            found.append(Window(branch, t_open, time, label))
        is_open = now
    if is_open:
        found.append(Window(branch, t_open, None, ""))
    return found


# Rank-1 tracks while r1c is above mid or r1l below: track starts at the first of the two
# and hold at the last.
def rank1_edges(t, r1c, r1l):
    first, events = _state_changes(t, {"r1c": (r1c, True), "r1l": (r1l, False)})
    state = dict(first)
    tracking = state["r1c"] or state["r1l"]
    starts, holds = [], []
    for time, label, on in events:
        state[label] = on
        now = state["r1c"] or state["r1l"]
        if now and not tracking:
            starts.append(time)
        elif tracking and not now:
            holds.append(time)
        tracking = now
    return np.array(starts), np.array(holds)


# Smallest next open less this close, over closes after settle, in order of opening; a
# window open at the end closes there. Returns (gap, this, next) or None.
def window_gap(all_windows, settle, t_end):
    order = sorted(all_windows, key=lambda window: window.open)
    worst = None
    for this, following in zip(order, order[1:]):
        close = t_end if this.close is None else this.close
        if close <= settle:
            continue
        gap = following.open - close
        if worst is None or gap < worst[0]:
            worst = (gap, this, following)
    return worst


# Smallest track start less window close. The window takes the sample Rank-1 holds from its
# last hold start at or before the close, and the margin runs to the next track start, so
# it is negative for a close in track. Rank-1's clock latency may exceed half a period, so
# the sample comes from Rank-1's own edges, not from CK. Returns (margin, window, start).
def close_track(all_windows, starts, holds, settle):
    worst = None
    for window in all_windows:
        if window.close is None or window.close <= settle:
            continue
        i = int(np.searchsorted(holds, window.close, side="right")) - 1
        if i < 0:
            continue
        s = int(np.searchsorted(starts, holds[i], side="right"))
        if s >= starts.size:
            continue
        margin = starts[s] - window.close
        if worst is None or margin < worst[0]:
            worst = (margin, window, float(starts[s]))
    return worst


# Branch k holds from the fall of PHk the sample of the last ck fall before it; the value is
# read read_delay later. n counts ck falls from the start.
def collect(t, ck, ph, outputs, read_delay):
    ck_falls = edges.edges_at_mid(t, ck, "fall")
    samples = []
    for k in range(BRANCHES):
        for fall in edges.edges_at_mid(t, ph[k], "fall"):
            i = int(np.searchsorted(ck_falls, fall, side="left")) - 1
            read_time = fall + read_delay
            if i < 0 or read_time > t[-1]:
                continue
            samples.append(Sample(i, k, float(ck_falls[i]), float(fall),
                                  float(np.interp(read_time, t, outputs[k]))))
    return ck_falls, samples


# The first nsamples after settle, each held exactly once, the branch of sample n being
# (n + c) mod 4 for one c.
def select(ck_falls, samples, settle, nsamples):
    after = np.nonzero(ck_falls > settle)[0]
    if after.size == 0:
        raise MeasureError(f"no ck fall after settle = {settle:g} s "
                           f"(record truncated or settle too late)")
    start = int(after[0])
    if ck_falls.size - start < nsamples:
        raise MeasureError(f"only {ck_falls.size - start} ck falls after settle, "
                           f"need {nsamples} (record truncated)")
    by_index = {}
    for sample in samples:
        if start <= sample.n < start + nsamples:
            by_index.setdefault(sample.n, []).append(sample)
    for n in range(start, start + nsamples):
        holders = by_index.get(n, [])
        if len(holders) > 1:
            raise MeasureError(
                f"sample n={n} (ck fall {ck_falls[n] * 1e9:.4f} ns) is held "
                f"{len(holders)} times, by branches {sorted(s.branch for s in holders)}")
    missing = [n for n in range(start, start + nsamples) if n not in by_index]
    if missing:
        last = max((sample.n for sample in samples), default=-1)
        why = (f" (record truncated: no readable sample after n={last})"
               if missing[-1] > last else "")
        raise MeasureError(f"{len(missing)} of {nsamples} samples missing, first "
                           f"n={missing[0]} (ck fall {ck_falls[missing[0]] * 1e9:.4f} ns)"
                           f"{why}")
    chosen = [by_index[n][0] for n in range(start, start + nsamples)]
    c = (chosen[0].branch - chosen[0].n) % BRANCHES
    for sample in chosen:
        if (sample.branch - sample.n) % BRANCHES != c:
            raise MeasureError(
                f"branch order is not fixed (branches swapped?): sample n={sample.n} "
                f"is held by branch {sample.branch}, the order set by n={chosen[0].n} "
                f"(branch {chosen[0].branch}) gives branch {(sample.n + c) % BRANCHES}")
    return chosen


# Rank-1 at each of its closes after settle: the input and the output lead before the cascode
# gate's mid fall (tracked), and the output midway between the hold and the next track start
# (held). Returns (x, tracked, held) of the first nsamples closes.
def rank1_samples(t, r1c, v1, vin, starts, holds, settle, nsamples, lead):
    falls = [f for f in edges.edges_at_mid(t, r1c, "fall") if f > settle]
    x, tracked, held = [], [], []
    for fall in falls:
        later_holds = [h for h in holds if h >= fall]
        if not later_holds:
            break
        hold = later_holds[0]
        later_starts = [s for s in starts if s > hold]
        if not later_starts:
            break
        if fall - lead < settle:
            raise MeasureError(f"rank1 lead {lead:g} s reaches before settle")
        x.append(float(np.interp(fall - lead, t, vin)))
        tracked.append(float(np.interp(fall - lead, t, v1)))
        held.append(float(np.interp(0.5 * (hold + later_starts[0]), t, v1)))
        if len(held) == nsamples:
            return np.array(x), np.array(tracked), np.array(held)
    raise MeasureError(f"Rank-1 closes {len(held)} times after settle with a track start "
                       f"after it, need {nsamples} (record truncated)")


# Rank-1's gains and the held transfer's and the hold increment's third harmonic, each
# against the held fundamental.
def rank1_figures(x, tracked, held, signal_bin):
    n = held.size
    fit_x = spectrum.sine_fit(x, signal_bin, n)
    if not fit_x.amplitude > 0:
        raise MeasureError("Rank-1's input has no fitted amplitude")
    fit_held = spectrum.sine_fit(held, signal_bin, n)
    increment = held - tracked
    p_increment, p_held = spectrum.powers(increment), spectrum.powers(held)
    k3 = spectrum.fold(3 * signal_bin, n)
    carrier = p_held[spectrum.fold(signal_bin, n)]
    if not carrier > 0:
        raise MeasureError("Rank-1's held output has no fundamental")
    return [
        ("r1_tracked_gain",      spectrum.sine_fit(tracked, signal_bin, n).amplitude / fit_x.amplitude),
        ("r1_held_gain",         fit_held.amplitude / fit_x.amplitude),
        ("r1_held_hd3_dbc",      spectrum.hd3_dbc(held, signal_bin)),
        ("r1_increment_pct",     100 * spectrum.sine_fit(increment, signal_bin, n).amplitude
                                 / fit_held.amplitude),
        ("r1_increment_hd3_dbc", 10 * math.log10(max(p_increment[k3], 1e-300) / carrier)),
    ]


# Cycles must be a whole number prime to nsamples, or samples repeat.
def coherent_bin(fin, fs, nsamples):
    cycles = fin * nsamples / fs
    signal_bin = int(round(cycles))
    if abs(cycles - signal_bin) > 1e-6:
        raise MeasureError(f"fin*nsamples/fs = {cycles:.9g} is not an integer "
                           f"(record not coherent)")
    if signal_bin <= 0 or math.gcd(signal_bin, nsamples) != 1:
        raise MeasureError(f"{signal_bin} cycles in {nsamples} samples share a factor "
                           f"(samples repeat; record not usable)")
    return signal_bin


# each branch's amplitude and DC level on the common sine
def branch_fits(x, branches, fit):
    u = np.cos(2 * np.pi * fit.cycles * np.arange(fit.n) / fit.n + fit.phase)
    amplitudes, offsets = [], []
    for k in range(BRANCHES):
        selected = branches == k
        if np.count_nonzero(selected) < 3:
            raise MeasureError(f"branch {k} holds fewer than 3 samples of the record")
        basis = np.column_stack([u[selected], np.ones(np.count_nonzero(selected))])
        coefficients, _, rank, _ = np.linalg.lstsq(basis, x[selected], rcond=None)
        if rank < 2:
            raise MeasureError(f"fit of branch {k} is singular")
        amplitudes.append(float(coefficients[0]))
        offsets.append(float(coefficients[1]))
    return np.array(amplitudes), np.array(offsets)


def measure(path, fin, fs, settle, nsamples, read_delay, amp_in, full_scale=None, rank1_lead=None):
    if not (fs > 0 and amp_in > 0 and nsamples >= 8 and read_delay >= 0):
        raise MeasureError("fs and amp-in must be positive, nsamples >= 8, "
                           "read-delay >= 0")
    columns = (["ck"] + [f"ph{k}" for k in range(BRANCHES)]
               + [f"out{k}{side}" for k in range(BRANCHES) for side in "pn"]
               + [f"g{k}" for k in range(BRANCHES)] + [f"gl{k}" for k in range(BRANCHES)]
               + ["r1c", "r1l"] + (["v1", "vin"] if rank1_lead is not None else []))
    waves = wave.read(path, columns)
    t = waves["time"]
    signal_bin = coherent_bin(fin, fs, nsamples)

    #---- samples and fits -----------------------------------------------------------------
    ph = [waves[f"ph{k}"] for k in range(BRANCHES)]
    outputs = [waves[f"out{k}p"] - waves[f"out{k}n"] for k in range(BRANCHES)]
    ck_falls, samples = collect(t, waves["ck"], ph, outputs, read_delay)
    chosen = select(ck_falls, samples, settle, nsamples)
    x = np.array([sample.value for sample in chosen])
    branches = np.array([sample.branch for sample in chosen])

    fit = spectrum.sine_fit(x, signal_bin, nsamples)
    if not fit.amplitude > 0:
        raise MeasureError("fitted amplitude is zero")
    amplitudes, offsets = branch_fits(x, branches, fit)
    branch_gain = amplitudes / amp_in

    #---- window margins at the gates ------------------------------------------------------
    all_windows = []
    for k in range(BRANCHES):
        own = windows(t, waves[f"g{k}"], waves[f"gl{k}"], k)
        if not any(window.close is not None and window.close > settle for window in own):
            raise MeasureError(f"window of branch {k} never closes after settle")
        all_windows += own
    starts, holds = rank1_edges(t, waves["r1c"], waves["r1l"])
    for sample in chosen:  # every held sample needs its own window
        closes = np.array([window.close for window in all_windows if window.branch == sample.branch
                           and window.close is not None])
        if closes.size == 0 or np.min(np.abs(closes - sample.t_ph)) > 2 / fs:
            raise MeasureError(f"branch {sample.branch} has no window closing near its "
                               f"PH{sample.branch} fall at {sample.t_ph * 1e9:.4f} ns")
    gap = window_gap(all_windows, settle, float(t[-1]))
    track = close_track(all_windows, starts, holds, settle)
    if gap is None:
        raise MeasureError("window_gap: no window close after settle is followed "
                           "by another window")
    if track is None:
        raise MeasureError("close_track: no window close after settle is followed "
                           "by a Rank-1 track start")
    bad = []
    if gap[0] <= 0:
        _, this, following = gap
        bad.append(f"window_gap_ps = {gap[0] * 1e12:.2f} <= 0: window of branch "
                   f"{following.branch} opens at {following.open * 1e9:.4f} ns before window of "
                   f"branch {this.branch} (opened {this.open * 1e9:.4f} ns) closes at "
                   f"{(this.close if this.close is not None else t[-1]) * 1e9:.4f} ns "
                   f"(windows overlap)")
    if track[0] <= 0:
        _, window, start = track
        bad.append(f"close_track_ps = {track[0] * 1e12:.2f} <= 0: window of branch "
                   f"{window.branch} closes ({window.closer} gate) at {window.close * 1e9:.4f} ns, "
                   f"after Rank-1 enters track at {start * 1e9:.4f} ns")
    if bad:
        raise MeasureError("; ".join(bad))
    note(f"record: samples n={chosen[0].n}..{chosen[-1].n}, branch of sample n = "
         f"(n + {(chosen[0].branch - chosen[0].n) % BRANCHES}) mod 4, {signal_bin} cycles, "
         f"fit rms residual {fit.residual:.4g} V")
    note(f"window_gap at close of branch {gap[1].branch} at "
         f"{gap[1].close * 1e9:.4f} ns; close_track at close of branch "
         f"{track[1].branch} at {track[1].close * 1e9:.4f} ns")

    #---- figures --------------------------------------------------------------------------
    figures = [
        ("sfdr_dbc",    spectrum.sfdr_dbc(x, signal_bin)),
        ("sndr_db",     spectrum.sndr_db(x, signal_bin)),
        ("hd3_dbc",     spectrum.hd3_dbc(x, signal_bin)),
        ("max_err_lsb", spectrum.max_err_lsb(x, fit, full_scale)),
        ("gain",        fit.amplitude / amp_in),
        ("offset_mv",   fit.offset * 1e3),
    ]
    figures += [(f"branch_gain_{k}", branch_gain[k]) for k in range(BRANCHES)]
    figures += [
        ("branch_gain_dev_pct",     gain.dev_pct(branch_gain)),
        ("branch_offset_mv_max",    float(np.max(np.abs(offsets))) * 1e3),
        ("branch_offset_spread_mv", float(np.ptp(offsets)) * 1e3),
        ("window_gap_ps",           gap[0] * 1e12),
        ("close_track_ps",          track[0] * 1e12),
    ]
    if rank1_lead is not None:
        if not 0 < rank1_lead < 1 / fs:
            raise MeasureError(f"rank1-lead must lie within one period, read {rank1_lead:g} s")
        figures += rank1_figures(*rank1_samples(t, waves["r1c"], waves["v1"], waves["vin"],
                                                starts, holds, settle, nsamples, rank1_lead),
                                 signal_bin)
    return figures


def main(argv=None):
    parser = Parser(prog="python3 -m ibacs.record",
                    description="Record of the whole track-and-hold.")
    parser.add_argument("wave")
    parser.add_argument("--fin", type=float, required=True, help="input tone, Hz")
    parser.add_argument("--fs", type=float, default=1e9, help="sample rate, Hz")
    parser.add_argument("--settle", type=float, required=True, help="s")
    parser.add_argument("--nsamples", type=int, default=128)
    parser.add_argument("--read-delay", type=float, default=1.5e-9, help="s")
    parser.add_argument("--amp-in", type=float, required=True,
                        help="input amplitude (differential peak), V")
    parser.add_argument("--full-scale", type=float, default=None,
                        help="full scale for max_err_lsb, V (default 2 x fitted amplitude)")
    parser.add_argument("--rank1-lead", type=float, default=None,
                        help="read Rank-1's tracked output this long before each close, s "
                             "(needs columns v1 and vin)")
    args = parser.parse_args(argv)
    return measure(args.wave, args.fin, args.fs, args.settle, args.nsamples, args.read_delay,
                   args.amp_in, args.full_scale, args.rank1_lead)


if __name__ == "__main__":
    raise SystemExit(run(main))
