"""Closed-loop figures from edge times: phase error per reference cycle, lock, peak-to-peak error, power.

The phase error of a reference cycle is t(DIVR rising) - t(REFCK rising) at the BBPD's inputs: positive
when the divided DCO is late (the BBPD then says UP).
"""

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


def code_for_period(t_full, t_mid, t_target, fine_span=1.06, fine_codes=128, f_mid=64, c_full=31, c_mid=16):
    """The two-point estimate: the coarse and fine code whose period is t_target, from the periods
    measured at C = c_full and C = c_mid (both at F = f_mid), with the period linear in C.

    One coarse step is (t_full - t_mid) / (c_full - c_mid); fine_codes fine codes span fine_span coarse
    steps. Returns (C, F, c_exact); raises ValueError when the target lies outside C = 0..31 or the two
    periods do not rise with C.
    """
    step = (t_full - t_mid) / (c_full - c_mid)
    if step <= 0:
        raise ValueError("the period must rise with the coarse code")
    c_exact = c_full - (t_full - t_target) / step
    if not 0 <= c_exact <= 31:
        raise ValueError(f"target lies at C = {c_exact:.2f}, outside 0..31")
    c = int(round(c_exact))
    fine = step * fine_span / fine_codes
    t_c = t_full + (c - c_full) * step
    f = int(round(f_mid + (t_target - t_c) / fine))
    return c, min(max(f, 0), fine_codes - 1), c_exact


def fine_correction(f_code, t_measured, t_target, fine_step):
    """Secant step on the fine code: the code that moves the measured period onto the target."""
    if fine_step <= 0:
        raise ValueError("the fine step must be positive (code up, period up)")
    return int(round(f_code + (t_target - t_measured) / fine_step))
