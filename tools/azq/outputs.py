import numpy as np

from azq import wave


def duty(t, v, vdd, t_from, t_to):
    """Mean duty of v over the whole cycles (rise to next rise at VDD/2) that lie inside [t_from, t_to]."""
    rises = wave.crossings(t, v, vdd / 2, "rise")
    falls = wave.crossings(t, v, vdd / 2, "fall")
    rises = rises[(rises >= t_from) & (rises <= t_to)]
    if rises.size < 2:
        raise ValueError(f"fewer than two rising edges between {t_from:.4g} and {t_to:.4g} s")
    found = []
    for start, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if inside.size != 1:
            raise ValueError(f"cycle at {start:.4g} s has {inside.size} falling edges")
        found.append((inside[0] - start) / (end - start))
    return float(np.mean(found))


def rise_delay(t, v_in, v_out, vdd, t_from, t_to, longest=150e-12):
    """Mean delay from each input rising edge in [t_from, t_to] to the next output rising edge."""
    rin = wave.crossings(t, v_in, vdd / 2, "rise")
    rout = wave.crossings(t, v_out, vdd / 2, "rise")
    rin = rin[(rin >= t_from) & (rin <= t_to)]
    if rin.size == 0:
        raise ValueError("no input rising edge in the window")
    found = []
    for when in rin:
        later = rout[rout > when]
        if later.size == 0 or later[0] - when > longest:
            raise ValueError(f"no output rise within {longest:.3g} s of the input rise at {when:.4g} s")
        found.append(later[0] - when)
    return float(np.mean(found))


def worst_step(duties):
    """Largest step, in absolute value, between the duties of adjacent codes (a list in code order)."""
    duties = np.asarray(duties, float)
    if duties.size < 2 or not np.all(np.isfinite(duties)):
        raise ValueError("worst_step needs two or more finite duties")
    return float(np.max(np.abs(np.diff(duties))))


def monotonic_falling(duties):
    """True when each code's duty is below the previous one's (stronger pull-down, earlier fall)."""
    return bool(np.all(np.diff(np.asarray(duties, float)) < 0))


def ripple_pp(t, v, t_from, t_to):
    """Peak-to-peak of v in [t_from, t_to] after removing a quadratic trend (the filter's slow settling)."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    inside = (t >= t_from) & (t <= t_to)
    if inside.sum() < 10:
        raise ValueError("too few samples in the ripple window")
    tw, vw = t[inside], v[inside]
    fit = np.polyfit((tw - tw[0]) / (tw[-1] - tw[0]), vw, 2)
    rest = vw - np.polyval(fit, (tw - tw[0]) / (tw[-1] - tw[0]))
    return float(rest.max() - rest.min())


def level(t, v, vdd, when):
    """Logic level of v at time when: 1 above 0.9 VDD, 0 below 0.1 VDD; anything between raises."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if not t[0] <= when <= t[-1]:
        raise ValueError(f"time {when:.4g} s is outside the record")
    value = float(np.interp(when, t, v))
    if value > 0.9 * vdd:
        return 1
    if value < 0.1 * vdd:
        return 0
    raise ValueError(f"output at {value:.3f} V at {when:.4g} s is not a logic level")


def dcd_expected(duty_frac, chop):
    """The right OUT: 1 when duty is above 50 % with CHOP = 0; CHOP = 1 swaps the comparator's inputs."""
    if duty_frac == 0.5:
        raise ValueError("a duty of exactly 50 % has no right decision")
    above = duty_frac > 0.5
    return int(above != bool(chop))


def count_wrong(expected, got):
    """How many decisions differ from the expected ones (equal, non-empty lists)."""
    expected, got = list(expected), list(got)
    if len(expected) != len(got) or not expected:
        raise ValueError("expected and got must be two equal, non-empty lists")
    return sum(int(a != b) for a, b in zip(expected, got))


def stitch(parts):
    """One table over consecutive codes from pieces measured on different buffers, [(codes, values)],
    each piece starting on the code where the one before it ends. Each piece is shifted onto the one
    before at that shared code, so every step between adjacent codes is one buffer's own."""
    if not parts:
        raise ValueError("nothing to stitch")
    table = {}
    for k, (codes, values) in enumerate(parts):
        codes, values = list(codes), np.asarray(values, float)
        if len(codes) != values.size or values.size < 2 or not np.all(np.isfinite(values)):
            raise ValueError(f"piece {k}: codes and finite values must be two equal lists of two or more")
        if np.any(np.diff(codes) != 1):
            raise ValueError(f"piece {k}: codes must be consecutive")
        shift = 0.0
        if k:
            if codes[0] not in table or codes[0] != max(table):
                raise ValueError(f"piece {k} does not start on the last code of the piece before")
            shift = table[codes[0]] - values[0]
        table.update({c: v + shift for c, v in zip(codes, values)})
    return np.array([table[c] for c in sorted(table)])


def trim_for(duties, mid, mid_duties, target):
    """The trim code whose duty lies nearest target: the code table (one buffer's scale, in code order)
    moved onto the mean of the phases' own duties at mid code."""
    duties, mid_duties = np.asarray(duties, float), np.asarray(mid_duties, float)
    if duties.size < 2 or mid_duties.size == 0 or not (np.all(np.isfinite(duties)) and np.all(np.isfinite(mid_duties))):
        raise ValueError("trim_for needs finite duties by code and at mid code")
    if not 0 <= mid < duties.size:
        raise ValueError(f"mid code {mid} is outside the table")
    predicted = duties - duties[mid] + mid_duties.mean()
    return int(np.argmin(np.abs(predicted - target)))


def mean_level(template, period):
    """Mean voltage of one period given as (times from 0 to period, volts)."""
    times, volts = (np.asarray(x, float) for x in template)
    if times.size < 2 or times[0] != 0.0 or abs(times[-1] - period) > 1e-6 * period or np.any(np.diff(times) <= 0):
        raise ValueError("a template spans exactly one period from 0 with increasing times")
    return float(np.trapezoid(volts, times) / period)
