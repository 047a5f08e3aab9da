import numpy as np


def phase_errors(ref_edges, div_edges, t_from=0.0):
    """Signed phase error (s) for each reference edge at or after t_from, with the nearest DIVR edge.

    Raises ValueError when a reference edge has no DIVR edge within half a reference period, which is a
    missing or extra divided edge (a slip), not a phase error.
    """
    ref = np.asarray(ref_edges, float)
    div = np.asarray(div_edges, float)
    ref = ref[ref >= t_from]
    if ref.size < 2 or div.size < 2:
        raise ValueError("phase_errors needs at least two reference and two divided edges")
    period = np.median(np.diff(ref))
    k = np.clip(np.searchsorted(div, ref), 1, div.size - 1)
    left, right = div[k - 1], div[k]
    nearest = np.where(np.abs(ref - left) <= np.abs(right - ref), left, right)
    error = nearest - ref
    if np.any(np.abs(error) > period / 2):
        raise ValueError("a reference edge has no divided edge within half a period")
    return error


def slips(ref_edges, div_edges, t_from, t_to):
    """Divided edges minus reference edges in [t_from, t_to): any non-zero count is a cycle slip."""
    ref = np.asarray(ref_edges, float)
    div = np.asarray(div_edges, float)
    return int(np.count_nonzero((div >= t_from) & (div < t_to)) - np.count_nonzero((ref >= t_from) & (ref < t_to)))


def lock_figures(ref_edges, div_edges, last_cycles, band_s):
    """(locked, pe_pp, pe_mean) over the last last_cycles reference edges.

    locked is 1 when every one of those cycles has |phase error| <= band_s and no cycle slipped in that
    window; pe_pp is the peak-to-peak phase error over it (s). Too few edges raise ValueError.
    """
    ref = np.asarray(ref_edges, float)
    if ref.size < last_cycles + 1:
        raise ValueError(f"only {ref.size} reference edges; {last_cycles + 1} needed")
    window = ref[-last_cycles:]
    half = np.median(np.diff(ref)) / 2
    errors = phase_errors(window, div_edges)
    slipped = slips(ref, div_edges, window[0] - half, window[-1] + half)
    locked = int(slipped == 0 and np.all(np.abs(errors) <= band_s))
    return locked, float(errors.max() - errors.min()), float(errors.mean())


def average_power(t, i_supply, vdd, t_from, t_to):
    """Mean power (W) drawn from a supply source between t_from and t_to; ngspice's source current is
    negative when the source delivers power, so the sign is turned."""
    t, i = np.asarray(t, float), np.asarray(i_supply, float)
    keep = (t >= t_from) & (t <= t_to)
    if np.count_nonzero(keep) < 2:
        raise ValueError("average_power needs at least two points in its window")
    tk, ik = t[keep], i[keep]
    return float(-vdd * np.trapezoid(ik, tk) / (tk[-1] - tk[0]))


def lock_flag_time(times, values):
    """Time of the lock flag's last rise, after which it stays up to the end; None when it is low at
    the end or never rose."""
    times, values = np.asarray(times, float), np.asarray(values, int)
    if times.size == 0 or times.shape != values.shape:
        raise ValueError("no lock flag events")
    if values[-1] != 1:
        return None
    low = np.nonzero(values == 0)[0]
    first_high = low[-1] + 1 if low.size else 0
    return float(times[first_high])


def limit_cycle_period(times, errors):
    """Mean time between the phase error's upward crossings of its own mean. Fewer than three
    crossings (two whole periods) raise ValueError."""
    t, e = np.asarray(times, float), np.asarray(errors, float)
    if t.shape != e.shape or t.size < 4:
        raise ValueError("limit_cycle_period needs matching series of four points or more")
    above = e > e.mean()
    up = np.nonzero(~above[:-1] & above[1:])[0] + 1
    if up.size < 3:
        raise ValueError(f"the phase error crosses its mean upward {up.size} times: fewer than two limit-cycle periods")
    return float((t[up[-1]] - t[up[0]]) / (up.size - 1))


def dco_counts(div_edges, dco_edges):
    """DCO rising edges from each divided edge to the next (a divider dividing by M gives M)."""
    div, dco = np.asarray(div_edges, float), np.asarray(dco_edges, float)
    if div.size < 2:
        raise ValueError("dco_counts needs two divided edges or more")
    return np.array([np.count_nonzero((dco >= a) & (dco < b)) for a, b in zip(div[:-1], div[1:])])
