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


def cycle_slips(ref_edges, div_edges, t_from):
    """Divided edges minus reference edges over the whole cycles from the first reference edge at or
    after t_from to the last one, each counted from half a period before its reference edge, so that
    an edge that leads or lags by less than half a period is counted with its own cycle."""
    ref = np.asarray(ref_edges, float)
    ref = ref[ref >= t_from]
    if ref.size < 2:
        raise ValueError("cycle_slips needs two reference edges or more after its start")
    half = float(np.median(np.diff(ref))) / 2
    return slips(ref, div_edges, ref[0] - half, ref[-1] - half)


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


def response_parts(f_before, freqs, ups, codes, fine_gain):
    """The parameters of the response to a fine-code step, from one run's record of n reference
    cycles after the step: the mean DCO frequency of each cycle (Hz), UP and F during it, and the
    frequency before the step. fine_gain (Hz/LSB) takes F's own part out of each cycle's frequency,
    so that the proportional step is read on g = f + fine_gain F.

    jump: freqs[0] - f_before. changes: the cycles in which UP differs from the cycle before. For
    each change the proportional step is the larger of g's moves in that cycle and the next, signed
    so that a step that speeds the DCO up while UP is high is positive, with the cycle that shows it.
    The integral turns in the first cycle at or after the last change in which F moves the way that
    UP now asks (down while UP is high). Its slope is the least-squares slope of f less the
    proportional part from that cycle to the end, signed so that a correcting integral is positive.
    Returns a dict of those values and cycles (0-based)."""
    f, u, c = (np.asarray(x, float) for x in (freqs, ups, codes))
    n = f.size
    if not (n == u.size == c.size) or n < 5:
        raise ValueError("a response needs five cycles or more, with one UP and one F a cycle")
    if not (np.all(np.isfinite(f)) and np.isfinite(f_before) and f_before > 0 and np.all(f > 0)):
        raise ValueError("a response's frequencies must be finite and positive")
    if not (np.all((u == 0) | (u == 1)) and np.all(c == np.round(c)) and np.all((c >= 0) & (c < 128))):
        raise ValueError("UP must be 0 or 1 and F a code of 0..127 in every cycle")
    if not fine_gain > 0:
        raise ValueError(f"the fine gain must be positive, not {fine_gain}")

    changes = [k for k in range(1, n) if u[k] != u[k - 1]]
    if not changes:
        raise ValueError("UP never changes, so the proportional step cannot be read")
    g = f + fine_gain * c
    steps = []
    for k in changes:
        sign = 1.0 if u[k] else -1.0
        moves = {j: sign * (g[j] - g[j - 1]) for j in (k, k + 1) if j < n}
        j = max(moves, key=lambda i: abs(moves[i]))
        steps.append((j, float(moves[j])))
    step = float(np.mean([s for _, s in steps]))

    last = changes[-1]
    toward = -1.0 if u[last] else 1.0
    moved = [j for j in range(last, n) if (c[j] - c[j - 1]) * toward > 0]
    if not moved or n - moved[0] < 3:
        raise ValueError("F does not move the way UP asks over three cycles or more after UP's last change")
    first = moved[0]
    span = np.arange(first, n)
    slope = np.polyfit(span, f[span] - step * u[span], 1)[0]
    return {"jump": float(f[0] - f_before), "changes": changes, "steps": steps, "step": step,
            "integral_cycle": first, "slope": float(slope * (1.0 if u[last] else -1.0))}


def agreement(deck, model_run):
    """Compare two responses (response_parts): the relative error of the jump, of the proportional
    step at each UP change and of the integral's slope, each against the deck's value, and whether
    every part acts in the same cycle in both. Returns (worst error in %, {part: (deck, model,
    error in %)}, [cycle mismatches as text]). A deck value of zero cannot be compared and raises."""
    parts = {"jump": (deck["jump"], model_run["jump"])}
    mismatches = []
    if deck["changes"] != model_run["changes"]:
        mismatches.append(f"UP changes in cycles {[k + 1 for k in deck['changes']]} on the deck and "
                          f"{[k + 1 for k in model_run['changes']]} on the model")
    else:
        for k, (d, m) in enumerate(zip(deck["steps"], model_run["steps"])):
            parts[f"step {k + 1}"] = (d[1], m[1])
            if d[0] != m[0]:
                mismatches.append(f"the proportional step {k + 1} shows in cycle {d[0] + 1} on the deck and "
                                  f"{m[0] + 1} on the model")
    if deck["integral_cycle"] != model_run["integral_cycle"]:
        mismatches.append(f"the integral turns in cycle {deck['integral_cycle'] + 1} on the deck and "
                          f"{model_run['integral_cycle'] + 1} on the model")
    parts["slope"] = (deck["slope"], model_run["slope"])
    errors = {}
    for name, (d, m) in parts.items():
        if d == 0:
            raise ValueError(f"the deck's {name} is zero, so the model cannot be compared with it")
        errors[name] = (d, m, 100.0 * abs(m - d) / abs(d))
    return max(e[2] for e in errors.values()), errors, mismatches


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


def settled_time(edges, t_from, t_to, window, tolerance):
    """Start of the first of the back-to-back windows of length window from t_from to t_to after which
    every window's mean frequency, from the rising edges of one node, stays within tolerance (Hz) of the
    last window's. Fewer than three windows, a window with under two edges, or a ring that settles only
    in its last window raise ValueError."""
    edges = np.asarray(edges, float)
    starts = np.arange(t_from, t_to - window * (1 - 1e-9), window)
    if starts.size < 3:
        raise ValueError("settled_time needs three windows or more")
    freqs = []
    for a in starts:
        inside = edges[(edges >= a) & (edges < a + window)]
        if inside.size < 2:
            raise ValueError(f"fewer than two edges in the window from {a:.4g} s")
        freqs.append((inside.size - 1) / (inside[-1] - inside[0]))
    off = np.abs(np.array(freqs) - freqs[-1]) > tolerance
    if off[-2]:
        raise ValueError(f"the ring has not settled by {t_to:.4g} s: {np.diff(freqs)[-1] / 1e6:+.4f} MHz "
                         "between its last two windows")
    late = np.nonzero(off)[0]
    return float(starts[late[-1] + 1] if late.size else starts[0])
