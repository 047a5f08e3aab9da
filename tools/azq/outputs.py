import numpy as np

from azq import wave

SPAN = 121                # fine codes a coarse step, as drawn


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


def nearest_code(load):
    """(c, f) whose load c + f / SPAN lies nearest load, within C 0..31 and F 0..127."""
    if not np.isfinite(load):
        raise ValueError("the load asked for is not a number")
    c = int(np.clip(np.floor(load), 0, 31))
    f = int(np.clip(round((load - c) * SPAN), 0, 127))
    return c, f


def next_code(tried, target, fixed, ratio):
    """The ring code to run next for target (Hz), from the codes tried so far [(r, c, f, Hz)].

    The period is taken as proportional to fixed + load (fixed: the ring's own load in coarse steps)
    and adjacent ranges as ratio apart in frequency. Within the range of the last try the line goes
    through the last two tries of that range when there are two, which removes the error in fixed.
    Among the ranges whose code lands inside the table, the one nearest mid-scale is taken."""
    if not tried:
        raise ValueError("no code tried yet")
    r0, c0, f0, hz0 = tried[-1]
    if not (np.isfinite(hz0) and hz0 > 0 and target > 0 and fixed > 0 and ratio > 1):
        raise ValueError(f"a garbled try or setting: {tried[-1]}")
    mid = 16 + 64 / SPAN
    best = None
    for r in range(4):
        hz = hz0 * ratio ** (r - r0)
        load = (fixed + c0 + f0 / SPAN) * hz / target - fixed
        if r == r0:
            same = [(c + f / SPAN, h) for rr, c, f, h in tried[:-1] if rr == r0]
            if same and abs(same[-1][0] - (c0 + f0 / SPAN)) > 1e-9:
                x1, h1 = same[-1]
                x2 = c0 + f0 / SPAN
                slope = (1 / hz0 - 1 / h1) / (x2 - x1)
                if slope > 0:
                    load = x2 + (1 / target - 1 / hz0) / slope
        if 0 <= load <= 31 + 127 / SPAN and (best is None or abs(load - mid) < abs(best[1] - mid)):
            best = (r, load)
    if best is None:
        raise ValueError(f"no range reaches {target / 1e9:.3f} GHz from the tries {tried}")
    return (best[0], *nearest_code(best[1]))


def crossing_duty(template, period, vdd):
    """Crossing duty at vdd/2 of one period (times from 0 to period, volts), taken as periodic."""
    times, volts = (np.asarray(x, float) for x in template)
    if times.size < 3 or times[0] != 0.0 or abs(times[-1] - period) > 1e-6 * period or np.any(np.diff(times) <= 0):
        raise ValueError("a template spans exactly one period from 0 with increasing times")
    t2 = np.concatenate([times, times[1:] + period])
    v2 = np.concatenate([volts, volts[1:]])
    rises = wave.crossings(t2, v2, vdd / 2, "rise")
    falls = wave.crossings(t2, v2, vdd / 2, "fall")
    if rises.size < 1 or falls.size < 1:
        raise ValueError("the template does not cross half the supply both ways")
    start = rises[0]
    later = falls[falls > start]
    if later.size == 0 or rises[(rises > start) & (rises < later[0])].size:
        raise ValueError("the template holds more than one cycle")
    return float((later[0] - start) / period)


def move_fall(template, period, vdd, target, points=2048):
    """The template with its falling edge moved along the high and low levels so that its crossing duty
    is target; the edge keeps its shape and the rising edge stays. Returns (times, volts) on a uniform
    grid of points + 1 samples from 0 to period."""
    times, volts = (np.asarray(x, float) for x in template)
    duty0 = crossing_duty(template, period, vdd)
    shift = (target - duty0) * period
    t2 = np.concatenate([times, times[1:] + period])
    v2 = np.concatenate([volts, volts[1:]])
    rise = wave.crossings(t2, v2, vdd / 2, "rise")[0] % period
    fall = wave.crossings(t2, v2, vdd / 2, "fall")[0] % period
    high = (fall - rise) % period
    low = period - high
    edge = min(high, low) / 4
    if abs(shift) > edge / 2:
        raise ValueError(f"a shift of {shift * 1e12:.2f} ps is more than the levels allow ({edge / 2 * 1e12:.2f} ps)")
    centre_high = rise + high / 2
    old = np.array([0.0, high / 2 - edge, high / 2 + edge, high / 2 + low / 2, period])
    new = np.array([0.0, high / 2 - edge + shift, high / 2 + edge + shift, high / 2 + low / 2, period])
    grid = np.linspace(0.0, period, points + 1)
    before = (np.interp((grid - centre_high) % period, new, old) + centre_high) % period
    moved = np.interp(before, times, volts, period=period)
    return grid, moved


def window_mean(t, v, t_from, t_to):
    """Mean of v over [t_from, t_to], trapezoids on the samples with the ends interpolated."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if not (t[0] <= t_from < t_to <= t[-1]):
        raise ValueError(f"the window {t_from:.4g} .. {t_to:.4g} s is not inside the record")
    inside = (t > t_from) & (t < t_to)
    tt = np.concatenate(([t_from], t[inside], [t_to]))
    vv = np.concatenate(([np.interp(t_from, t, v)], v[inside], [np.interp(t_to, t, v)]))
    return float(np.trapezoid(vv, tt) / (t_to - t_from))


def ladder_start(coefficients, period, resistance, capacitance):
    """Ripple of a two-section RC low-pass (each section resistance and capacitance, the second
    unloaded) at time 0 of its periodic steady state, driven by the harmonics of v = c0 + sum 2 Re(ck
    exp(j k w t)): (first node, second node) less their mean, in volts."""
    if not (period > 0 and resistance > 0 and capacitance > 0) or len(coefficients) < 2:
        raise ValueError("a ladder start needs a period, positive values and one harmonic or more")
    first = second = 0.0
    g = 1.0 / resistance
    for k, c in enumerate(coefficients[1:], 1):
        y = 1j * k * 2 * np.pi / period * capacitance
        matrix = np.array([[2 * g + y, -g], [-g, g + y]])
        v1, v2 = np.linalg.solve(matrix, np.array([g * c, 0.0]))
        first += 2 * v1.real
        second += 2 * v2.real
    return float(first), float(second)
