from pathlib import Path

import numpy as np

from azq import dco, spice, wave

SPAN = 121              # fine codes a coarse step, as drawn
EDGE = 20e-12           # control edges at the sources
DRIVE = "2k"            # held controls: a logic driver's output resistance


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


class Unreachable(Exception):
    pass


def load(c, f):
    return c + f / SPAN


def ring_code(probed, target, near):
    """(r, c, f, predicted Hz) nearest target, from two or three probed codes a range {r: [(c, f, Hz)]}.

    Period is taken as a line (or a parabola) in load (c + f / SPAN) through each range's points. Among the
    ranges that come within near (a fraction) of the target, the one whose code sits nearest mid-scale
    is taken, as the estimator does."""
    if not probed:
        raise ValueError("no probed range")
    grid_c, grid_f = np.meshgrid(np.arange(32), np.arange(128), indexing="ij")
    loads = load(grid_c, grid_f).ravel()
    best, reach = None, []
    for r, points in sorted(probed.items()):
        if len(points) not in (2, 3):
            raise ValueError(f"range {r}: want two or three probed codes, got {len(points)}")
        x = np.array([load(c, f) for c, f, _ in points], float)
        hz = np.array([h for _, _, h in points], float)
        if not np.all(np.isfinite(hz)) or np.any(hz <= 0) or np.unique(x).size != x.size:
            raise ValueError(f"range {r}: probed codes garbled: {points}")
        if not np.all(np.diff(hz[np.argsort(x)]) < 0):
            raise ValueError(f"range {r}: frequency does not fall with load: {points}")
        reach.append((hz.min(), hz.max()))
        predicted = 1.0 / np.polyval(np.polyfit(x, 1.0 / hz, x.size - 1), loads)
        k = int(np.argmin(np.abs(predicted - target)))
        if abs(predicted[k] - target) > near * target:
            continue
        key = abs(loads[k] - load(16, 64))
        if best is None or key < best[0]:
            best = (key, r, int(grid_c.ravel()[k]), int(grid_f.ravel()[k]), float(predicted[k]))
    if best is None:
        low, high = min(a for a, _ in reach), max(b for _, b in reach)
        raise Unreachable(f"the ring reaches no code within {near * 100:g} % of {target / 1e9:.3f} GHz "
                          f"(it spans {low / 1e9:.3f} to {high / 1e9:.3f} GHz)")
    return best[1:]


def held_pwl(levels, vdd):
    """PWL text of a 0/vdd control held at levels [(t, 0 or 1), ...] with EDGE-long steps."""
    if not levels or levels[0][0] != 0:
        raise ValueError("a held control starts at t = 0")
    points = [(0.0, levels[0][1] * vdd)]
    for when, bit in levels[1:]:
        if when <= points[-1][0]:
            raise ValueError("control times must increase")
        if bit * vdd != points[-1][1]:
            points += [(when, points[-1][1]), (when + EDGE, bit * vdd)]
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"



def held_lines(name, levels, vdd):
    """A held control on net name: its source, the driver's resistance and 1 fF of wire."""
    return [f"V{name} {name}_s 0 {held_pwl(levels, vdd)}", f"R{name} {name}_s {name} {DRIVE}",
            f"Cw{name} {name} 0 {{1f*cscale*wire}}"]

# each range from its fast end, so that no plate opens within a range: an opened plate settles over
# several periods (edges 2.8 % apart at ss, R0 C0 held after C31)
ENDS = [(0, 0), (31, 127)]
SLOWEST = 1.2e-9         # longest period a code may have at a crossing: at ss, -40 C a window of 0.5 ns missed the fastest code's period
RANGE_RATIO = 1.3        # slow ends of adjacent ranges measured 1.36-1.38 apart at tt and ff
SPAN_RATIO = 1.8         # fastest over slowest code of one range measured 2.05-2.19
STEP = 2e-12
# The default abstol of 1 pA stopped ff runs on the branch-current test of ideal sources at tiny steps.
OPTIONS = ".option method=gear klu abstol=1e-9 chgtol=1e-15"
SETTLED = 0.01           # a captured period must agree with the one before it
TOLERANCE = 1e-3         # largest error (V) of a replayed waveform against its capture


def period_guess(r, c, f):
    """A period no shorter than the ring's at code (r, c, f) at any corner or crossing (s)."""
    slow = SLOWEST / RANGE_RATIO ** r
    return slow / SPAN_RATIO if load(c, f) == 0 else slow


def held_run(folder, name, segments, vdd, write, step=STEP):
    """The transistor ring holding each segment's code, its phases loaded as in the loop top (1 fF of
    wire each, a standard input stage on P0, P1, P2, P4 and P6). Returns the waveforms asked for."""
    lines = [f"* {name}: held ring codes", spice.deck_head("x").split("\n", 1)[1],
             "Vdco vdco 0 {vdd}", "Vbench vbench 0 {vdd}"]
    for pin in dco.PINS:
        levels = []
        for segment in segments:
            bit = dco.code_bits(segment.r, segment.c, segment.f, 0)[pin]
            if not levels or bit != levels[-1][1]:
                levels.append((segment.t0 if levels else 0.0, bit))
        lines += held_lines(pin.lower(), levels, vdd)
    lines.append("Xdco vdco 0 " + " ".join(p.lower() for p in dco.PINS) + " p0 p1 p2 p3 p4 p5 p6 p7 dco")
    lines += [f"Cwp{k} p{k} 0 {{1f*cscale*wire}}" for k in range(8)]
    # the divider's input stage on P1 and each buffer's input stage on P0, P2, P4 and P6, as the
    # block's own dummies stand for them on P3, P5 and P7
    lines += dco.reader_lines("p", "vbench", divider_stage=True)
    vectors = [f"v({node})" for node in write]
    lines += [f".ic v(p0)=0 v(p4)={vdd:.6g}", OPTIONS, ".control", "set wr_singlescale",
              "set wr_vecnames", f"tran {step:.3g} {segments[-1].t1:.6e} 0 {step:.3g} uic",
              f"wrdata {name}.dat {' '.join(vectors)}", "echo AZQ_RUN_COMPLETE", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", folder, name)
    data = wave.read_wrdata(Path(folder) / f"{name}.dat", vectors)
    (Path(folder) / f"{name}.dat").unlink()
    return data


def lay_out(codes, guess, settle, window, range_settle, t_start=0.4e-9):
    """Held codes back to back from t_start: each waits settle and then window of its guessed period,
    and range_settle more (s) at the first code and wherever the range changes."""
    segments, t, last = [], t_start, None
    for r, c, f in codes:
        period = guess(r, c, f)
        if not period > 0:
            raise ValueError(f"no period guess for R={r} C={c} F={f}")
        wait = settle * period + (range_settle if r != last else 0.0)
        last = r
        segments.append(dco.Segment(r=r, c=c, f=f, up=0, t0=t, t1=t + wait + window * period, settle=wait))
        t = segments[-1].t1
    return segments


def probe_ring(folder, name, ranges, codes, vdd, step=STEP):
    """Held codes on the transistor ring at the corner: {r: [(c, f, Hz), ...]}."""
    segments = lay_out([(r, c, f) for r in ranges for c, f in codes], period_guess, 0.5, 1.4, 0.5e-9)
    data = held_run(folder, name, segments, vdd, ["p0", "p2", "p4", "p6"], step)
    periods = dco.segment_periods(data["time"], [data[f"v(p{k})"] for k in (0, 2, 4, 6)], segments, vdd)
    return {r: [(s.c, s.f, 1.0 / T) for s, T in zip(segments, periods) if s.r == r] for r in ranges}


def find_codes(folder, name, targets, near, vdd):
    """Probe both ends of every range in one short run and give each target its code (r, c, f, Hz) or
    its Unreachable. The line of period against load is the one the estimator relies on."""
    probed = probe_ring(folder, name, range(4), ENDS, vdd)
    found = {}
    for target in targets:
        try:
            found[target] = ring_code(probed, target, near)
        except Unreachable as why:
            found[target] = why
    return probed, found


def simplify(t, v, tolerance=TOLERANCE):
    """Indices of the fewest samples whose straight lines stay within tolerance of (t, v)
    (Ramer-Douglas-Peucker). The first and last samples are always kept."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.shape != v.shape or t.size < 2 or np.any(np.diff(t) <= 0):
        raise ValueError("simplify needs increasing times and equal arrays of two or more points")
    keep = np.zeros(t.size, bool)
    keep[[0, -1]] = True
    stack = [(0, t.size - 1)]
    while stack:
        a, b = stack.pop()
        if b - a < 2:
            continue
        line = v[a] + (v[b] - v[a]) * (t[a + 1:b] - t[a]) / (t[b] - t[a])
        error = np.abs(v[a + 1:b] - line)
        k = int(np.argmax(error))
        if error[k] > tolerance:
            keep[a + 1 + k] = True
            stack += [(a, a + 1 + k), (a + 1 + k, b)]
    return np.nonzero(keep)[0]


def one_period(t, reference, waves, vdd, t_from, t_to, tolerance=TOLERANCE):
    """The last full period of reference (rising at vdd/2 to rising) inside [t_from, t_to], and the
    same span of every wave in waves: (period, [(times from the period's start, volts), ...]).

    Each wave is closed on its own first value, so that it repeats without a step. The period before
    must agree within SETTLED, or the ring had not settled."""
    t, reference = np.asarray(t, float), np.asarray(reference, float)
    rises = wave.crossings(t, reference, vdd / 2, "rise")
    rises = rises[(rises >= t_from) & (rises <= t_to)]
    if rises.size < 3:
        raise ValueError(f"fewer than two full periods between {t_from:.4g} and {t_to:.4g} s")
    a, b = rises[-2], rises[-1]
    period = b - a
    if abs(period / (a - rises[-3]) - 1) > SETTLED:
        raise ValueError(f"the period at {a:.4g} s differs from the one before by more than {SETTLED * 100:g} %")
    inside = (t > a) & (t < b)
    out = []
    for v in waves:
        v = np.asarray(v, float)
        start = float(np.interp(a, t, v))
        times = np.concatenate(([0.0], t[inside] - a, [period]))
        volts = np.concatenate(([start], v[inside], [start]))
        if times[-2] >= period:
            times, volts = np.delete(times, -2), np.delete(volts, -2)
        k = simplify(times, volts, tolerance)
        out.append((times[k], volts[k]))
    return period, out


def harmonics(template, period, tolerance=TOLERANCE, most=120, points=1024):
    """Fourier coefficients c0..cK (complex, v = c0 + sum 2 Re(ck exp(j k w t))) of a one-period template,
    with the fewest harmonics whose sum stays within tolerance of it."""
    times, volts = (np.asarray(x, float) for x in template)
    if times.size < 2 or times[0] != 0.0 or abs(times[-1] - period) > 1e-6 * period or np.any(np.diff(times) <= 0):
        raise ValueError("a template spans exactly one period from 0 with increasing times")
    grid = np.arange(points) * period / points
    sampled = np.interp(grid, times, volts)
    spectrum = np.fft.rfft(sampled) / points
    for count in range(1, min(most, points // 2 - 1) + 1):
        kept = spectrum.copy()
        kept[count + 1:] = 0
        if np.max(np.abs(np.fft.irfft(kept * points, points) - sampled)) <= tolerance:
            return spectrum[:count + 1]
    raise ValueError(f"{most} harmonics do not follow the template within {tolerance * 1e3:g} mV")


def fourier_text(coefficients, period, t0):
    """The periodic wave of harmonics() as an expression of time for a B source, phase 0 at t0."""
    w = 2 * np.pi / period
    terms = [f"{coefficients[0].real:.7g}"]
    for k, c in enumerate(coefficients[1:], 1):
        phase = f"{k * w:.10g}*(time-{t0:.10e})"
        terms.append(f"{2 * c.real:+.7g}*cos({phase}){-2 * c.imag:+.7g}*sin({phase})")
    return "".join(terms)


def fourier_source(name, pieces):
    """A B source on net name_s from periodic pieces [(t_from, t_to, coefficients, period)] back to back,
    each with its phase 0 at t_from. The first holds from time 0 and the last to the end. It sets no
    breakpoints, where a PWL of every sample cut the step at each one."""
    lines = [f"B{name} {name}_s 0 V="]
    for k, (t_from, t_to, coefficients, period) in enumerate(pieces):
        if not t_to > t_from or (k and abs(t_from - pieces[k - 1][1]) > 1e-15):
            raise ValueError(f"{name}: piece {k} is empty or does not start where the one before ends")
        on = f"u(time-{t_from:.10e})" if k else "1"
        window = f"({on}-u(time-{t_to:.10e}))" if k + 1 < len(pieces) else on
        lines.append(f"+ {'+' if k else ''}{window}*({fourier_text(coefficients, period, t_from)})")
    return lines
