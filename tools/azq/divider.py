"""Measurements of the divider bench: counts of input cycles, retiming delay and aperture margin, duty, power.

Every function takes edge times in seconds (from wave.crossings) and refuses input it cannot judge
(too few edges, edges out of order, empty arrays) with ValueError, so that a bench never prints a
figure made from missing data.
"""

import numpy as np


def _edges(times, name, least=1):
    times = np.asarray(times, float)
    if times.ndim != 1 or times.size < least:
        raise ValueError(f"{name}: need at least {least} edges, got {times.size}")
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise ValueError(f"{name}: edge times must be finite and strictly increasing")
    return times


def counts_between(out_edges, in_edges):
    """Input edges in (t_k, t_k+1] for each pair of successive output edges: the division ratio, cycle by cycle.

    Every output interval must lie inside the span of the input edges, or the count is not known.
    """
    out_edges = _edges(out_edges, "output", 2)
    in_edges = _edges(in_edges, "input", 2)
    if out_edges[0] < in_edges[0] or out_edges[-1] > in_edges[-1]:
        raise ValueError("output edges outside the span of the input edges: counts unknown")
    k = np.searchsorted(in_edges, out_edges, side="right")
    return np.diff(k)


def cycles_after(t_start, edge, in_edges):
    """Input edges in (t_start, edge]: how many input cycles after an event (e.g. reset release) an edge comes."""
    in_edges = _edges(in_edges, "input", 1)
    if not t_start < edge:
        raise ValueError("the edge must come after the start")
    if in_edges[0] > t_start or in_edges[-1] < edge:
        raise ValueError("input edges do not span the interval")
    return int(np.count_nonzero((in_edges > t_start) & (in_edges <= edge)))


def wrong_counts(counts, m):
    """Number of intervals whose count is not m. An empty list is refused (nothing was checked)."""
    counts = np.asarray(counts)
    if counts.size == 0:
        raise ValueError("no counts to check")
    return int(np.count_nonzero(counts != m))


def delays_after(edges, clock_edges):
    """For each edge, the time since the latest clock edge before it (s). Every edge needs one before it."""
    edges = _edges(edges, "edges", 1)
    clock_edges = _edges(clock_edges, "clock", 1)
    k = np.searchsorted(clock_edges, edges, side="left") - 1
    if np.any(k < 0):
        raise ValueError("an edge comes before the first clock edge")
    return edges - clock_edges[k]


def aperture_margin(data_edges, clock_edges):
    """Least distance (s) from a data edge to the nearest sampling clock edge, either side.

    Every data edge must have a clock edge before and after it, or its margin is unknown.
    """
    data_edges = _edges(data_edges, "data", 1)
    clock_edges = _edges(clock_edges, "clock", 2)
    k = np.searchsorted(clock_edges, data_edges, side="left")
    if np.any(k == 0) or np.any(k >= clock_edges.size):
        raise ValueError("a data edge is not enclosed by clock edges")
    before = data_edges - clock_edges[k - 1]
    after = clock_edges[k] - data_edges
    return float(np.min(np.minimum(before, after)))


def duty_cycles(rise, fall):
    """High time over period for each full period that starts at a rising edge (fractions)."""
    rise = _edges(rise, "rise", 2)
    fall = _edges(fall, "fall", 1)
    out = []
    for a, b in zip(rise[:-1], rise[1:]):
        inside = fall[(fall > a) & (fall < b)]
        if inside.size != 1:
            raise ValueError(f"{inside.size} falling edges in the period from {a:.4g} s: not a clean square wave")
        out.append((inside[0] - a) / (b - a))
    return np.array(out)


def mean_power(t, current, t_from, t_to, vdd):
    """Mean power (W) drawn from a supply of vdd over [t_from, t_to], from the source's current
    (ngspice's i(V) is negative when the source delivers power)."""
    t, current = np.asarray(t, float), np.asarray(current, float)
    if t.shape != current.shape or t.size < 2:
        raise ValueError("power needs equal arrays of time and current")
    if not (t[0] <= t_from < t_to <= t[-1]):
        raise ValueError("power window outside the waveform")
    inside = (t >= t_from) & (t <= t_to)
    if np.count_nonzero(inside) < 2:
        raise ValueError("power window holds fewer than two points")
    tt = np.concatenate(([t_from], t[inside], [t_to]))
    ii = np.concatenate(([np.interp(t_from, t, current)], current[inside], [np.interp(t_to, t, current)]))
    charge = np.sum(0.5 * (ii[1:] + ii[:-1]) * np.diff(tt))
    return -charge / (t_to - t_from) * vdd


def least(values):
    """Least of a set of figures (the worst for a margin or a duty). Empty or non-finite input is refused."""
    values = np.asarray(list(values), float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("least needs finite values")
    return float(np.min(values))
