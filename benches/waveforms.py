"""Waveform figures for the towdrive benches: crossings, windows, ring averaging and overshoot."""

import math

import numpy as np


class MeasureError(RuntimeError):
    """A figure that the waveform cannot give."""


def turn_on_level(rail):
    """Drain level below which the switch counts as on: midway between the rail and the 1.9 V window top."""
    return 0.5 * (rail + 1.9)


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read waveforms: {error}") from error
    if len(header) < 2 or not rows:
        raise MeasureError(f"{path}: no header or no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape[1] if data.ndim == 2 else 0} columns for {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value that is not a number")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name.lower(): data[:, k] for k, name in enumerate(header)}


def crossings(time, value, level, edge):
    """Interpolated times where value crosses level; edge is 'rise', 'fall' or 'either'."""
    level = np.broadcast_to(np.asarray(level, dtype=float), value.shape)
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        index = index[above[index + 1]]
    elif edge == "fall":
        index = index[~above[index + 1]]
    elif edge != "either":
        raise ValueError(f"edge must be rise, fall or either, not {edge!r}")
    d0 = value[index] - level[index]
    d1 = value[index + 1] - level[index + 1]
    share = d0 / (d0 - d1)
    return time[index] + share * (time[index + 1] - time[index])


def first_crossing(time, value, level, edge, after=-math.inf, what="crossing"):
    times = crossings(time, value, level, edge)
    times = times[times > after]
    if times.size == 0:
        raise MeasureError(f"no {what}")
    return float(times[0])


def window(time, value, start, stop):
    """Samples of value with start <= time <= stop."""
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"window {start:g}..{stop:g} s holds under two samples")
    return value[keep]


def last_outside(time, value, low, high, start, stop):
    """Last time in start..stop at which value lies outside low..high.

    Returns start when it stays inside throughout, and raises when it is outside at stop.
    """
    keep = (time >= start) & (time <= stop)
    t, v = time[keep], value[keep]
    if t.size < 2:
        raise MeasureError("settling window holds under two samples")
    outside = (v < low) | (v > high)
    if outside[-1]:
        raise MeasureError(f"still outside {low:g}..{high:g} at {stop:g} s")
    if not outside.any():
        return float(start)
    k = int(np.nonzero(outside)[0][-1])
    edge = high if v[k] > high else low
    share = (v[k] - edge) / (v[k] - v[k + 1])
    return float(t[k] + share * (t[k + 1] - t[k]))


def highest_cycle_frequency(time, phase, level, start=-math.inf, minimum_cycles=3):
    """Highest frequency over single cycles of phase, from rising crossings of level."""
    rises = crossings(time, phase, level, "rise")
    rises = rises[rises > start]
    if rises.size < minimum_cycles + 1:
        raise MeasureError(f"{rises.size} rising edges, under {minimum_cycles + 1}")
    return float(1.0 / np.min(np.diff(rises)))


def mean_period(time, phase, level, start, stop):
    rises = crossings(time, phase, level, "rise")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 3:
        raise MeasureError("under three cycles for the ring period")
    return float((rises[-1] - rises[0]) / (rises.size - 1))


def moving_average(time, value, span):
    """Average of value over the span that ends at each sample (uniform time step)."""
    step = float(np.median(np.diff(time)))
    if not np.allclose(np.diff(time), step, rtol=1e-3, atol=0.0):
        raise MeasureError("moving average needs a uniform time step")
    count = max(1, int(round(span / step)))
    if count > value.size:
        raise MeasureError("averaging span is longer than the waveform")
    total = np.cumsum(np.concatenate(([0.0], value)))
    averaged = np.empty_like(value)
    averaged[count - 1:] = (total[count:] - total[:-count]) / count
    averaged[:count - 1] = np.nan
    return averaged


def overshoot_ratio(time, value, step_time, final_span):
    """Second extremum over the first, of value about its final level after a step.

    The first lobe starts where the deviation first exceeds a tenth of its largest size and ends where it
    changes sign. The second extremum is the largest deviation of the other sign after that (0 if none).
    """
    keep = (time > step_time) & np.isfinite(value)
    t, v = time[keep], value[keep]
    if t.size < 10:
        raise MeasureError("too few samples after the step")
    final = float(np.mean(v[t >= t[-1] - final_span]))
    error = v - final
    largest = float(np.max(np.abs(error)))
    if largest <= 0:
        raise MeasureError("no deviation after the step")
    onset = int(np.argmax(np.abs(error) > 0.1 * largest))
    sign = 1.0 if error[onset] > 0 else -1.0
    deviation = sign * error[onset:]
    turned = np.nonzero(deviation < 0)[0]
    lobe_end = int(turned[0]) if turned.size else deviation.size
    first = float(np.max(deviation[:lobe_end]))
    second = float(-np.min(deviation[lobe_end:])) if lobe_end < deviation.size else 0.0
    return max(0.0, second) / first


def time_above(time, value, level):
    """Total time that value spends above level, with each crossing interpolated."""
    if time.size < 2:
        raise MeasureError("under two samples")
    excess = value - level
    start, stop = excess[:-1], excess[1:]
    span = np.diff(time)
    both = (start > 0) & (stop > 0)
    total = float(np.sum(span[both]))
    # a segment that crosses the level counts the share of its length on the upper side
    crossing = (start > 0) != (stop > 0)
    upper = np.where(start > 0, start, stop)[crossing]
    share = upper / np.abs(start - stop)[crossing]
    return total + float(np.sum(share * span[crossing]))
