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


def sigma_delta_codes(integral, residue, decisions, ki=2, fraction_bits=4):
    """F codes from the tracking integral and its first-order sigma-delta, both in 1/16 LSB, one code
    for each detector decision (True for UP: DIVR late, so the integral falls)."""
    mask = (1 << fraction_bits) - 1
    codes = []
    for up in decisions:
        integral += -ki if up else ki
        total = residue + (integral & mask)
        codes.append((integral >> fraction_bits) + (total >> fraction_bits))
        residue = total & mask
    return codes


def integral_sign(codes, decisions, ki=2, fraction_bits=4):
    """(ok, right, wrong) for a fine-code sequence read once a cycle, codes[k] following decisions[k - 1].

    right and wrong count the starting states (integral within one LSB of codes[0], sigma-delta residue)
    from which the integral reproduces codes[1:] exactly, moving against the decisions (right) or with
    them (wrong). ok is right > 0 and wrong == 0; a sequence that both or neither reproduce is not ok.
    """
    codes = [int(c) for c in codes]
    decisions = [bool(d) for d in decisions]
    if len(codes) < 3 or len(decisions) < len(codes) - 1:
        raise ValueError("integral_sign needs three codes or more and a decision before each later code")
    decisions = decisions[:len(codes) - 1]
    span = 1 << fraction_bits
    starts = range((codes[0] - 1) * span, (codes[0] + 2) * span)

    def count(seq):
        return sum(sigma_delta_codes(i, r, seq, ki, fraction_bits) == codes[1:] for i in starts for r in range(span))

    right = count(decisions)
    wrong = count([not d for d in decisions])
    return int(right > 0 and wrong == 0), right, wrong


def proportional_step(freqs, codes, ups, fine_gain):
    """The proportional step (Hz) a cycle-by-cycle record shows: freqs[k] = f0 - fine_gain codes[k]
    + step ups[k], solved by least squares for f0 and step with fine_gain (Hz/LSB) known."""
    f, c, u = (np.asarray(x, float) for x in (freqs, codes, ups))
    if not f.size == c.size == u.size or f.size < 3:
        raise ValueError("proportional_step needs three cycles or more, one code and one UP a cycle")
    if np.ptp(u) == 0:
        raise ValueError("UP never changes, so the proportional step cannot be told from the offset")
    a = np.column_stack([np.ones_like(u), u])
    solution, *_ = np.linalg.lstsq(a, f + fine_gain * c, rcond=None)
    return float(solution[1])


def pin_edges(measures, count):
    """(CK, D) rising crossings at the latch's pins from the measures ckpinK and dpinK, K = 0..count-1,
    up to the first K that the run did not reach. A K with one of the two but not the other, a
    measure after a missing one, or fewer than two pairs raise ValueError."""
    ck, d = [], []
    for k in range(count):
        pair = (measures.get(f"ckpin{k}"), measures.get(f"dpin{k}"))
        if pair == (None, None):
            break
        if None in pair:
            raise ValueError(f"sampling edge {k}: the CK or the D crossing is missing")
        ck.append(pair[0])
        d.append(pair[1])
    later = [k for k in range(len(ck), count) if f"ckpin{k}" in measures or f"dpin{k}" in measures]
    if later:
        raise ValueError(f"sampling edge {later[0]} was read after edge {len(ck)} was missing")
    if len(ck) < 2:
        raise ValueError("fewer than two sampling edges were read at the latch's pins")
    ck, d = np.array(ck), np.array(d)
    if np.any(np.diff(ck) <= 0):
        raise ValueError("the CK crossings at the latch are not in order")
    return ck, d


def switching_resistance(vdd, i_n, i_p):
    """Mean switching resistance (ohm) of a driver over a full-swing edge, 3/4 VDD over the mean of the
    two devices' saturation currents (A). A current that is not positive raises ValueError."""
    if not (vdd > 0 and i_n > 0 and i_p > 0):
        raise ValueError(f"a driver needs positive supply and currents, not {vdd}, {i_n}, {i_p}")
    return 0.75 * vdd / ((i_n + i_p) / 2)
