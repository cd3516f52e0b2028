#-------------------------------------------------------------------------------------------
# synth.py                  Synthetic waveforms in the wrdata layout
#-------------------------------------------------------------------------------------------
import math

import numpy as np

# Every edge is a ramp of EDGE on a grid of STEP, so interpolation of the written waveform is
# exact and a gate's mid-level crossing lies EDGE/2 after its ramp starts.
STEP = 10e-12
EDGE = 20e-12
VDD  = 1.2


def grid(t_end):
    return np.arange(int(round(t_end / STEP)) + 1) * STEP


# from v0, a ramp over EDGE to each (time, value)
def ramps(t, t0, events, v0):
    events = sorted(events)
    for time, value in events:
        if time < t0:
            v0 = value
    events = [event for event in events if event[0] >= t0]
    break_times, break_values = [t0], [v0]
    current = v0
    for time, value in events:
        if time < break_times[-1]:
            raise ValueError("overlapping ramps in a synthetic waveform")
        break_times += [time, time + EDGE]
        break_values += [current, value]
        current = value
    break_times.append(max(t[-1], break_times[-1]) + STEP)
    break_values.append(current)
    return np.interp(t, break_times, break_values)


def write(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<16}" for name in names) + "\n")
        np.savetxt(handle, data, fmt="% .8e", delimiter=" ")


# Four-branch record. Sample n is taken at the ck fall t_n = (n + 1/2)/fs and held by branch
# order[(n + c) % 4], whose gates switch at the given offsets from t_n; Rank-1 holds from
# t_n + hold and tracks again from t_n + track. The held value is
# gain_k amp (cos th + h3 cos 3th) + offset_k, th = 2 pi cycles n / nsamples + phase.
# drop_ph leaves out that sample's PHk pulse. Returns (fin, settle).
def record(path, *, fs=1e9, nsamples=128, cycles=31, amp=0.2, hd3_dbc=None,
           settle_n=10, extra_n=6, gains=(1, 1, 1, 1), offsets=(0, 0, 0, 0),
           order=(0, 1, 2, 3), c=0, g_on=50e-12, gl_on=60e-12, g_off=450e-12,
           gl_off=460e-12, ph_off=450e-12, track=520e-12, t_end=None,
           phase=0.3, drop_ph=None, hold=0.0, rank1=None):
    period = 1 / fs
    fin = cycles * fs / nsamples
    total = settle_n + nsamples + extra_n
    t_stop = (total + 1) * period if t_end is None else t_end
    t = grid(t_stop)
    h3 = 0.0 if hd3_dbc is None else 10 ** (hd3_dbc / 20)
    events = {name: [] for name in ("ck", "r1c", "r1l")}
    for k in range(4):
        for signal in ("g", "gl", "ph", "out"):
            events[f"{signal}{k}"] = []
    for n in range(total):
        t_n = (n + 0.5) * period
        events["ck"] += [(n * period - EDGE / 2, VDD), (t_n - EDGE / 2, 0.0)]
        events["r1c"] += [(t_n + hold - EDGE / 2, 0.0), (t_n + track - EDGE / 2, VDD)]
        events["r1l"] += [(t_n + hold, VDD), (t_n + track, 0.0)]
        k = order[(n + c) % 4]
        theta = 2 * math.pi * cycles * n / nsamples + phase
        x = gains[k] * amp * (math.cos(theta) + h3 * math.cos(3 * theta)) + offsets[k]
        events[f"g{k}"] += [(t_n + g_on - EDGE / 2, VDD), (t_n + g_off - EDGE / 2, 0.0)]
        events[f"gl{k}"] += [(t_n + gl_on - EDGE / 2, 0.0), (t_n + gl_off - EDGE / 2, VDD)]
        if n != drop_ph:
            events[f"ph{k}"] += [(t_n + 60e-12 - EDGE / 2, VDD), (t_n + ph_off - EDGE / 2, 0.0)]
        events[f"out{k}"] += [(t_n + 60e-12, x)]
    columns = {"time": t,
               "ck":   ramps(t, 0.0, events["ck"], VDD),
               "r1c":  ramps(t, 0.0, events["r1c"], VDD),
               "r1l":  ramps(t, 0.0, events["r1l"], 0.0)}
    for k in range(4):
        columns[f"ph{k}"] = ramps(t, 0.0, events[f"ph{k}"], 0.0)
        out = ramps(t, 0.0, events[f"out{k}"], 0.0)
        columns[f"out{k}p"] = 0.6 + out / 2
        columns[f"out{k}n"] = 0.6 - out / 2
        columns[f"g{k}"] = ramps(t, 0.0, events[f"g{k}"], 0.0)
        columns[f"gl{k}"] = ramps(t, 0.0, events[f"gl{k}"], VDD)
    if rank1 is not None:
        # Rank-1 follows g vin in track; from its gate's mid fall to its next track start it
        # holds g u + c1 u + c3 u^3, u being vin at the fall.
        def vin(times):
            return amp * np.cos(2 * math.pi * fin * (times - 0.5 * period) + phase)
        v1 = rank1["g"] * vin(t)
        for n in range(total):
            fall = (n + 0.5) * period + hold
            u = vin(fall)
            inside = (t >= fall) & (t < (n + 0.5) * period + track)
            v1[inside] = (rank1["g"] + rank1["c1"]) * u + rank1["c3"] * u ** 3
        columns["vin"] = vin(t)
        columns["v1"] = v1
    write(path, columns)
    return fin, settle_n * period - 0.3 * period


# Sampler tracking while ck is high and holding while low, one-pole-filtered tones, phases
# from a fixed seed. Returns settle.
def one_pole_sampler(path, *, fs=1e9, tones, f3, amp=0.1, a0=1.0,
                     nsamples=32, settle_n=4, extra_n=3, seed=7, hold_delay=0.0, zero_before_hold=False):
    period = 1 / fs
    total = settle_n + nsamples + extra_n
    t = grid(total * period)
    generator = np.random.default_rng(seed)
    phases = generator.uniform(0, 2 * np.pi, len(tones))

    def y(times):
        out = np.zeros_like(times)
        for f, phase in zip(tones, phases):
            h = a0 / math.sqrt(1 + (f / f3) ** 2)
            out += amp * h * np.cos(2 * np.pi * f * times + phase - math.atan(f / f3))
        return out

    falls = (np.arange(total) + 0.5) * period
    ck_events = []
    for n in range(total):
        if n:
            ck_events.append((n * period - EDGE / 2, VDD))
        ck_events.append((falls[n] - EDGE / 2, 0.0))
    ck = ramps(t, 0.0, ck_events, VDD)

    # held from each fall (delayed by hold_delay, as a gate gc shows) to the next rise
    holds = falls + hold_delay
    index = np.searchsorted(holds, t, side="right") - 1
    in_hold = (index >= 0) & (t < (index + 1) * period + hold_delay)
    held = y(holds[np.clip(index, 0, None)])
    tracking = np.zeros_like(t) if zero_before_hold else y(t)
    v = np.where(in_hold, held, tracking)
    gc_events = []
    for n in range(total):
        if n:
            gc_events.append((n * period + hold_delay - EDGE / 2, VDD))
        gc_events.append((holds[n] - EDGE / 2, 0.0))
    gc = ramps(t, 0.0, gc_events, VDD)
    write(path, {"time": t, "ck": ck, "vop": 0.6 + v / 2, "von": 0.6 - v / 2, "gc": gc})
    return settle_n * period - 0.3 * period
