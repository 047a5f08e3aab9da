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

ENDS = [(31, 127), (0, 0)]
SLOWEST = 1.2e-9         # longest period a code may have at a crossing: at ss, -40 C a window of 0.5 ns missed the fastest code's period


def probe_ring(folder, name, ranges, codes, vdd, step=2e-12):
    """Held codes on the transistor ring at the corner, its phases loaded as in the loop top:
    {r: [(c, f, Hz), ...]}."""
    kept = dco.SETTLE, dco.WINDOW, dco.RANGE_SETTLE
    dco.SETTLE, dco.WINDOW, dco.RANGE_SETTLE = 0.5, 1.4, 0.5e-9
    try:
        segments = dco.lay_out([(r, c, f, 0) for r in ranges for c, f in codes], lambda r, c, f: SLOWEST, 0.4e-9)
    finally:
        dco.SETTLE, dco.WINDOW, dco.RANGE_SETTLE = kept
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
    for k in (0, 1, 2, 4, 6):
        lines += [f"Nl{k}n o{k} p{k} 0 0 nmos_lvt l=20n nfin=2", f"Nl{k}p o{k} p{k} vbench vbench pmos_lvt l=20n nfin=2",
                  f"Cwo{k} o{k} 0 {{0.15f*cscale*wire}}"]
    lines += [f".ic v(p0)=0 v(p4)={vdd:.6g}", ".option method=gear klu", ".control", "set wr_singlescale",
              "set wr_vecnames", f"tran {step:.3g} {segments[-1].t1:.6e} 0 {step:.3g} uic",
              f"wrdata {name}.dat v(p0) v(p2) v(p4) v(p6)", "echo AZQ_RUN_COMPLETE", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", folder, name)
    data = wave.read_wrdata(Path(folder) / f"{name}.dat", ["v(p0)", "v(p2)", "v(p4)", "v(p6)"])
    (Path(folder) / f"{name}.dat").unlink()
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
