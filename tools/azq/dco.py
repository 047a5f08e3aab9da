import os
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from azq import spice, wave

PINS = ["EN", "R0", "R1", "C0", "C1", "C2", "C3", "C4", "F0", "F1", "F2", "F3", "F4", "F5", "F6", "UP", "UPB"]
PORTS = "VDD VSS EN R0 R1 C0 C1 C2 C3 C4 F0 F1 F2 F3 F4 F5 F6 UP UPB P0 P1 P2 P3 P4 P5 P6 P7"
# All eight nodes: their rising and falling edges fall T/8 apart, so a window of 1.125 T holds a full
# period of at least one of them. P0, P2, P4 and P6 alone give only four distinct edge times.
NODES = [f"P{k}" for k in range(8)]
READ = NODES
SPINE = ["CK0", "CK90", "CK180", "CK270"]
EDGE_S = 20e-12

# Trap at 2 ps reads the frequency within 0.13 % of trap at 1 ps, gear at 2 ps within 0.56 %. Steps of
# 3 ps stop with "Timestep too small" at ff with either method, abstol and cshunt included, so the step
# cannot follow the period. The named node (the EN driver) is only the first free node of the deck.
METHOD = "trap"
STEP_S = 2e-12
OPTIONS = "abstol=1e-9 chgtol=1e-15"

# settling and window in estimated periods. A plate whose switch opens floats and recharges over several
# periods, so the tables add OFF_SETTLE for every coarse unit or fine bank that turns off; a switch that
# closes settles within TABLE_SETTLE.
SETTLE = 1.0
TABLE_SETTLE = 0.75
OFF_SETTLE = 0.5
RANGE_SETTLE = 1.5e-9
WINDOW = 1.2


def code_bits(r, c, f, up, en=1):
    """Pin levels (0/1) of a DCO code: R = 2*R1+R0, C = C4..C0, F = F6..F0, UP and its complement."""
    if not (0 <= r <= 3 and 0 <= c <= 31 and 0 <= f <= 127 and up in (0, 1)):
        raise ValueError(f"code out of range: R={r} C={c} F={f} UP={up}")
    bits = {"EN": en, "R0": r & 1, "R1": r >> 1 & 1, "UP": up, "UPB": 1 - up}
    bits.update({f"C{k}": c >> k & 1 for k in range(5)})
    bits.update({f"F{k}": f >> k & 1 for k in range(7)})
    return bits


@dataclass
class Segment:
    """One held code: from t0 to t1 (s), measured over [t0 + settle, t1]."""
    r: int
    c: int
    f: int
    up: int
    t0: float = 0.0
    t1: float = 0.0
    settle: float = 0.0
    dvdd: float = 0.0                 # offset of the DCO's own supply during the segment (V)
    freq: float = float("nan")        # measured (Hz)
    en: int = 1
    read: bool = True                 # False: held for its pins alone, no frequency read


def units_off(before, after):
    """Switched loads that turn off from code (C, F) before to code after: the coarse units of every C bit
    that clears, plus one for the fine bank when any F bit clears."""
    (c0, f0), (c1, f1) = before, after
    return sum(1 << k for k in range(5) if c0 >> k & 1 and not c1 >> k & 1) + (1 if f0 & ~f1 else 0)


def gray_sweep(r, f_pair=(0, 127)):
    """Every coarse code of range r at both fine codes, C in reflected Gray order so that one C bit moves
    at a time, and F alternating so that it never moves with C."""
    codes = []
    for k in range(32):
        c = k ^ (k >> 1)
        first, second = f_pair if k % 2 == 0 else f_pair[::-1]
        codes += [(r, c, first, 0), (r, c, second, 0)]
    return codes


def lay_out(codes, period_guess, t_start, settle=None, off_settle=0.0, window=None, start=None, on_settle=0.0):
    """Place segments back to back from t_start; each lasts (settle + window) of its guessed period, plus
    off_settle periods for every load that turns off on entering it and on_settle for every load that
    turns on, plus RANGE_SETTLE wherever the range changes (the slice enables settle). The first segment
    waits start (s) more, RANGE_SETTLE by default. settle defaults to SETTLE and window to WINDOW."""
    base = SETTLE if settle is None else settle
    window = WINDOW if window is None else window
    start = RANGE_SETTLE if start is None else start
    segs, t, last = [], t_start, None
    for code in codes:
        r, c, f, up = code[:4]
        dvdd = code[4] if len(code) > 4 else 0.0
        guess = period_guess(r, c, f)
        if not guess > 0:
            raise ValueError(f"no period guess for R={r} C={c} F={f}")
        if last is None:
            wait = base * guess + start
        elif last[0] != r:
            wait = base * guess + RANGE_SETTLE
        else:
            wait = (base + off_settle * units_off(last[1:3], (c, f)) + on_settle * units_off((c, f), last[1:3])) * guess
        last = (r, c, f, up, dvdd)
        length = wait + window * guess
        segs.append(Segment(r, c, f, up, t, t + length, wait, dvdd))
        t += length
    return segs


def range_sweep(ranges=(0, 1, 2, 3)):
    """The Gray sweep of every range in one run, every other range backwards, so that each range starts
    on the code where the one before ended and the banks never move with the range. The fastest code
    with UP = 1 is held next to C = 0, F = 0 of every range."""
    codes = []
    for k, r in enumerate(ranges):
        sweep = [(r, 0, 0, 1)] + gray_sweep(r)
        codes += sweep if k % 2 == 0 else sweep[::-1]
    return codes


def _pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def pin_waves(segs, vdd):
    """PWL points of every code pin (0/vdd) and of the DCO supply, switching at each segment start."""
    waves = {p: [] for p in PINS}
    supply = []
    for k, s in enumerate(segs):
        bits = code_bits(s.r, s.c, s.f, s.up, s.en)
        for p in PINS:
            level = vdd * bits[p]
            pts = waves[p]
            if not pts:
                pts.append((0.0, level))
            elif pts[-1][1] != level:
                pts.append((s.t0, pts[-1][1]))
                pts.append((s.t0 + EDGE_S, level))
        level = vdd + s.dvdd
        if not supply:
            supply.append((0.0, level))
        elif supply[-1][1] != level:
            supply.append((s.t0, supply[-1][1]))
            supply.append((s.t0 + EDGE_S, level))
    return waves, supply


def reader_lines(prefix, supply, divider_stage):
    """The ring's readers as the chip loads its nodes, for a deck that holds the DCO without its readers:
    the block's dummy of a buffer's input stage (dco_dummy) on nodes 0, 2, 4 and 6, and with
    divider_stage the divider's input stage (dco_reader) on node 1. prefix names the nodes (P or p),
    supply the readers' supply net."""
    lines = [f"Xl1 {prefix}1 {supply} 0 dco_reader"] if divider_stage else []
    return lines + [f"Xl{k} {prefix}{k} {supply} 0 dco_dummy" for k in (0, 2, 4, 6)]


def deck(segs, vdd, tstop, data_file, title="dco held codes", readers="stage", write=READ):
    """A plain ngspice deck: code pins from PWL sources through two inverters of ours, the DCO on its
    own supply, 1 fF of wire on every phase net, as in the loop top, and its readers. With readers =
    "stage" the block's dummy of a buffer's input stage (dco_dummy) stands on P0, P2, P4 and P6; with
    readers = "obuf"
    the four output buffers (mid trim, T = 16) drive their 1 fF + 20 fF spine from P0, P2, P4, P6 (CK0,
    CK90, CK180, CK270). P1 carries the block's reader dummy in both. write: the node voltages saved
    besides the DCO's supply current."""
    if readers not in ("stage", "obuf"):
        raise ValueError(f"readers is stage or obuf, not {readers!r}")
    waves, supply = pin_waves(segs, vdd)
    lines = [spice.deck_head(title).rstrip()]
    lines += [
        ".subckt dcob_buf A Y VDD VSS",
        "Nn1 m A VSS VSS nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n",
        "Np1 m A VDD VDD pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n",
        "Nn2 Y m VSS VSS nmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=244n pdej=244n",
        "Np2 Y m VDD VDD pmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=244n pdej=244n",
        "Cm m VSS {0.15f*cscale*wire}",
        ".ends dcob_buf",
        "Vvdd vdd 0 {vdd}",
        f"Vdco vddd 0 {_pwl(supply)}",
    ]
    for p in PINS:
        lines.append(f"V{p} s{p} 0 {_pwl(waves[p])}")
        lines.append(f"Xdrv{p} s{p} {p} vdd 0 dcob_buf")
        lines.append(f"Cw{p} {p} 0 {{1f*cscale*wire}}")
    lines.append("Xdco vddd 0 " + " ".join(PINS) + " P0 P1 P2 P3 P4 P5 P6 P7 dco")
    for k in range(8):
        lines.append(f"Cwp{k} P{k} 0 {{1f*cscale*wire}}")
    if readers == "stage":
        lines += reader_lines("P", "vdd", divider_stage=False)
    # P1 carries the reader that the block's own dummies on P3, P5 and P7 stand for, so that the two
    # halves of the ring carry equal loads and their edges fall exactly half a period apart
    lines.append("Xrd1 P1 vdd 0 dco_reader")
    if readers == "obuf":
        for k, out in zip((0, 2, 4, 6), SPINE):
            lines += [f"Xob{k} vdd 0 P{k} 0 0 0 0 vdd {out} obuf",
                      f"Cw{out} {out} 0 {{1f*cscale*wire}}", f"Cs{out} {out} 0 {{20f*cscale*wire}}"]
    lines += [
        f".ic v(P0)=0 v(P4)={vdd:.4g}",
        f".option {OPTIONS}",
        f".option method={METHOD}",
        f".tran {STEP_S * 1e12:g}p {tstop:.6e} uic",
        ".control",
        "set num_threads=1",
        "save " + " ".join(f"v({n})" for n in write) + " i(Vdco)",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data_file} " + " ".join(f"v({n})" for n in write) + " i(Vdco)",
        "echo AZQ_RUN_COMPLETE",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def segment_periods(t, nodes, segs, vdd):
    """Mean period of each segment from the rising and falling edges (at vdd/2) of every node inside
    its window [t0 + settle, t1]: each edge sequence with two or more edges gives one estimate.

    A window where no sequence has two edges, or where the estimates disagree by more than 2 %, cannot
    be measured: ValueError."""
    out = []
    edges = [wave.crossings(t, v, vdd / 2, kind) for v in nodes for kind in ("rise", "fall")]
    for s in segs:
        periods = []
        for e in edges:
            w = e[(e >= s.t0 + s.settle) & (e <= s.t1)]
            if w.size >= 2:
                periods.append((w[-1] - w[0]) / (w.size - 1))
        if not periods:
            raise ValueError(f"no full period in the window of R={s.r} C={s.c} F={s.f} UP={s.up} "
                             f"[{s.t0 + s.settle:.4e}, {s.t1:.4e}]")
        p = np.array(periods)
        if np.ptp(p) > 0.02 * p.mean():
            raise ValueError(f"edges disagree on the period at R={s.r} C={s.c} F={s.f}: {p}")
        out.append(float(p.mean()))
    return out


def simulate(segs, name, folder=None, vdd=None, readers="stage", write=READ, keep=False):
    """Run the segments in one transient and fill the freq (Hz) of each segment with EN high that is
    to be read. Returns
    (segs, supply power per segment in W), and with keep=True the waveforms too. The data file is
    deleted once read."""
    folder = Path(folder) if folder else spice.run_dir()
    vdd = float(vdd if vdd is not None else os.environ["SIGNOFF_VDD"])
    tstop = segs[-1].t1
    data = f"{name}.dat"
    write = list(dict.fromkeys(list(READ) + list(write)))
    spice.run(deck(segs, vdd, tstop, data, readers=readers, write=write), folder, name)
    w = wave.read_wrdata(folder / data, [f"v({n})" for n in write] + ["i(Vdco)"])
    (folder / data).unlink()
    running = [s for s in segs if s.en and s.read]
    periods = segment_periods(w["time"], [w[f"v({n})"] for n in READ], running, vdd)
    for s, per in zip(running, periods):
        s.freq = 1.0 / per
    power = []
    t, i = w["time"], w["i(Vdco)"]
    for s in segs:
        m = (t >= s.t0 + s.settle) & (t <= s.t1)
        power.append(float(-np.trapezoid(i[m], t[m]) / (t[m][-1] - t[m][0]) * (vdd + s.dvdd)))
    if keep:
        return segs, power, w
    return segs, power


def overlap_pct(f_hi_next, f_lo_this, f_mid_this, f_mid_next):
    """Overlap of the band of C+1 (top f(C+1, F=0)) with the band of C (bottom f(C, F=127)), in % of
    the coarse step between the band centres of C and C+1. Negative when there is a gap."""
    step = f_mid_this - f_mid_next
    if not step > 0:
        raise ValueError(f"coarse step not positive ({step}): frequency must fall as C rises")
    return 100.0 * (f_hi_next - f_lo_this) / step


def band_overlaps(f0, f127):
    """Overlaps of adjacent coarse bands of one range, in %, from its tables of 32 frequencies at F = 0
    and F = 127; the coarse step is taken between band centres (f(F=0) + f(F=127)) / 2."""
    for tab in (f0, f127):
        if len(tab) != 32 or not np.all(np.isfinite(tab)):
            raise ValueError("a coarse table needs 32 finite frequencies")
    mid = [(a + b) / 2 for a, b in zip(f0, f127)]
    return [overlap_pct(f0[c + 1], f127[c], mid[c], mid[c + 1]) for c in range(31)]


def range_overlap_pct(lower, upper):
    """Overlap of two adjacent ranges (lower slower), each given as (f_min, f_max), in % of the span of
    the lower range's top to the upper range's bottom: (f_max_lower - f_min_upper) / f_min_upper."""
    (lo_min, lo_max), (up_min, up_max) = lower, upper
    if not (lo_max > lo_min and up_max > up_min):
        raise ValueError("a range needs f_max > f_min")
    if not up_max > lo_max:
        raise ValueError("ranges out of order: the upper range must reach higher")
    return 100.0 * (lo_max - up_min) / up_min


def worst(values, pick):
    """The worst of values: pick = 'min' or 'max'. Empty or non-finite input fails."""
    v = np.asarray(values, float)
    if v.size == 0 or not np.all(np.isfinite(v)):
        raise ValueError("worst() needs finite values")
    if pick == "min":
        return float(v.min())
    if pick == "max":
        return float(v.max())
    raise ValueError(f"pick is min or max, not {pick!r}")


def nearest_code(tables, target):
    """(range, C) whose F=64 frequency is nearest target, among ranges preferring the one whose code
    sits nearest mid-scale (C = 16), as the estimator's range count does. tables: {r: [32 freqs]}."""
    best = None
    for r, tab in sorted(tables.items()):
        tab = np.asarray(tab, float)
        if not (tab.min() <= target <= tab.max()):
            continue
        c = int(np.argmin(np.abs(tab - target)))
        key = (abs(c - 16), abs(tab[c] - target))
        if best is None or key < best[0]:
            best = (key, r, c)
    if best is None:
        raise ValueError(f"no range reaches {target / 1e9:.3f} GHz")
    return best[1], best[2]


def fine_gain(f_f0, f_f127):
    """Mean fine gain (Hz per LSB, positive) from the frequencies at F = 0 and F = 127 (same R, C, UP)."""
    g = (f_f0 - f_f127) / 127.0
    if not g > 0:
        raise ValueError(f"fine gain not positive ({g}): F must lower the frequency")
    return g


def fine_to_coarse(f_f0, f_f127, f_c, f_c1):
    """Fine span over one coarse step at F=64: (f(F=0) - f(F=127)) x 128/127 / (f(C) - f(C+1))."""
    step = f_c - f_c1
    if not step > 0:
        raise ValueError("coarse step not positive")
    return (f_f0 - f_f127) * 128.0 / 127.0 / step


def coarse_steps_lsb(f0, f127):
    """Coarse step C -> C+1 of one range in fine LSB, for C = 0..30: the step between band centres over
    the mean fine LSB of the two codes, (f(C, 0) - f(C, 127)) / 127."""
    f0, f127 = np.asarray(f0, float), np.asarray(f127, float)
    if f0.size != 32 or f127.size != 32 or not (np.all(np.isfinite(f0)) and np.all(np.isfinite(f127))):
        raise ValueError("a coarse table needs 32 finite frequencies")
    return window_steps_lsb(f0, f127)


def node_levels(t, v, t0, t1):
    """(high, low) of one node inside [t0, t1]: its largest and least value there."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    m = (t >= t0) & (t <= t1)
    if m.sum() < 2:
        raise ValueError(f"no samples in [{t0:.4e}, {t1:.4e}]")
    return float(v[m].max()), float(v[m].min())


def swing(t, nodes, segs):
    """Least high level and highest low level (V) over every node and every segment's window."""
    highs, lows = [], []
    for s in segs:
        for v in nodes:
            high, low = node_levels(t, v, s.t0 + s.settle, s.t1)
            highs.append(high)
            lows.append(low)
    return worst(highs, "min"), worst(lows, "max")


def duty_pct(t, v, level, t0, t1):
    """Crossing duty (%) of a clock inside [t0, t1]: high time over period for each full cycle between
    two rising crossings of level, averaged. Fewer than one full cycle: ValueError."""
    rise = wave.crossings(t, v, level, "rise")
    fall = wave.crossings(t, v, level, "fall")
    rise = rise[(rise >= t0) & (rise <= t1)]
    fall = fall[(fall >= t0) & (fall <= t1)]
    duties = []
    for a, b in zip(rise[:-1], rise[1:]):
        inside = fall[(fall > a) & (fall < b)]
        if inside.size == 1:
            duties.append((inside[0] - a) / (b - a))
    if not duties:
        raise ValueError(f"no full cycle in [{t0:.4e}, {t1:.4e}]")
    return 100.0 * float(np.mean(duties))


def start_time(t, v, level, t_enable, tol=0.02):
    """Time from t_enable to the first rising crossing of level after which every period stays within
    tol of the settled period (the mean of the last four). Fewer than six rising edges: ValueError."""
    rise = wave.crossings(t, v, level, "rise")
    rise = rise[rise > t_enable]
    if rise.size < 6:
        raise ValueError(f"the ring gave {rise.size} rising edges after enable")
    periods = np.diff(rise)
    settled = periods[-4:].mean()
    off = np.nonzero(np.abs(periods / settled - 1.0) > tol)[0]
    first = 0 if off.size == 0 else off[-1] + 1
    if first >= periods.size - 3:
        raise ValueError("the period never settled after enable")
    return float(rise[first] - t_enable)


def linear_period_residual(table):
    """Largest deviation (in % of the period) of the period-vs-C table from the line through C=16 and
    C=31 (the estimator's line)."""
    t = 1.0 / np.asarray(table, float)
    if t.size != 32:
        raise ValueError("need 32 points")
    slope = (t[31] - t[16]) / 15.0
    line = t[16] + slope * (np.arange(32) - 16)
    return float(100.0 * np.max(np.abs(t - line) / t))


def coarse_table(r, f_code, name="dco_coarse", folder=None, up=0):
    """The 32-point coarse table of range r at fine code f_code (Hz, C = 0..31), measured on
    transistors at the corner of the calling bench, in one transient."""
    ends = probe([r], name + "_probe", folder)[r]
    segs = lay_out([(r, c, f_code, up) for c in range(32)], guess_from(ends), 0.4e-9)
    segs, _ = simulate(segs, name, folder)
    return [s.freq for s in segs]


def fine_gain_at(r, c, name="dco_fine", folder=None):
    """Mean fine gain (Hz/LSB) at (r, c) from F = 0 and F = 127."""
    segs = lay_out([(r, c, 0, 0), (r, c, 127, 0)], lambda *_: 1e-9, 0.4e-9)
    segs, _ = simulate(segs, name, folder)
    return fine_gain(segs[0].freq, segs[1].freq)


def prop_step_at(r, c, f, name="dco_prop", folder=None, repeats=3, periods=6.0):
    """Proportional step (Hz, UP=1 minus UP=0) at (r, c, f), the mean of `repeats` pairs of long holds."""
    global WINDOW, SETTLE
    first = lay_out([(r, c, f, 0)], lambda *_: 1e-9, 0.4e-9)
    first, _ = simulate(first, name + "_probe", folder)
    t = 1.0 / first[0].freq
    keep = WINDOW, SETTLE
    WINDOW, SETTLE = periods, 2.0
    try:
        segs = lay_out([(r, c, f, u) for _ in range(repeats) for u in (0, 1)], lambda *_: t, 0.4e-9)
    finally:
        WINDOW, SETTLE = keep
    segs, _ = simulate(segs, name, folder)
    return float(np.mean([s.freq for s in segs if s.up]) - np.mean([s.freq for s in segs if not s.up]))


def probe(ranges, name="dco_probe", folder=None):
    """(f_min, f_max) of each range: (C=31, F=127, UP=0) and (C=0, F=0, UP=1)."""
    codes = [code for r in ranges for code in ((r, 31, 127, 0), (r, 0, 0, 1))]
    # guesses: no slowest code below 0.5 GHz, no fastest code below 1.6 GHz (range 0 at ss, hot)
    segs = lay_out(codes, lambda r, c, f: 2.0e-9 if c else 0.6e-9, 0.4e-9)
    segs, _ = simulate(segs, name, folder)
    return {r: (segs[2 * k].freq, segs[2 * k + 1].freq) for k, r in enumerate(ranges)}


def guess_from(ends, margin=1.1):
    """Period guess for held codes of one range, linear in load between its probed ends (f_min, f_max),
    times margin. The period lies below this line by up to 0.8 % inside a range."""
    f_min, f_max = ends
    if not f_max > f_min > 0:
        raise ValueError(f"range ends out of order: {ends}")

    def guess(r, c, f):
        x = (c + 1.06 * f / 127.0) / 32.06
        return margin * (1.0 / f_max + (1.0 / f_min - 1.0 / f_max) * x)
    return guess


def stop_time(t, nodes, t_stop, t_end, vdd, margin=0.1):
    """Time from t_stop until every node stands in the EN-low state for good (P0..P3 below margin x vdd,
    P4..P7 above (1 - margin) x vdd) up to t_end. nodes: the eight node voltages, P0 first. A node that
    is not in that state at t_end fails."""
    t = np.asarray(t, float)
    m = (t >= t_stop) & (t <= t_end)
    if m.sum() < 2:
        raise ValueError(f"no samples in [{t_stop:.4e}, {t_end:.4e}]")
    latest = t_stop
    for k, v in enumerate(nodes):
        v = np.asarray(v, float)[m]
        wrong = v > margin * vdd if k < 4 else v < (1 - margin) * vdd
        if wrong[-1]:
            raise ValueError(f"P{k} is not in its EN-low state {t_end - t_stop:.3e} s after EN fell")
        bad = np.nonzero(wrong)[0]
        if bad.size:
            latest = max(latest, t[m][bad[-1] + 1])
    return float(latest - t_stop)


def window_codes(guess, f_low, f_high, ranges=(0, 1, 2, 3)):
    """{range: [C, ...]} of the coarse codes whose band (F = 127 to F = 0, periods from guess) reaches
    into [f_low, f_high]; a range with fewer than two such codes is left out."""
    out = {}
    for r in ranges:
        inside = [c for c in range(32) if 1.0 / guess(r, c, 127) <= f_high and 1.0 / guess(r, c, 0) >= f_low]
        if len(inside) >= 2:
            out[r] = list(range(inside[0], inside[-1] + 1))
    if not out:
        raise ValueError(f"no band reaches {f_low / 1e9:.2f} to {f_high / 1e9:.2f} GHz")
    return out


def fill_table(measured, line_from=None):
    """32 frequencies of one range and fine code from the measured ones {C: Hz}: measured codes as they
    are, the others on the straight line of period against C through the two measured codes at either
    end of the measured span (line_from, if given, is (C, Hz) of one more measured point that widens
    the line's base). Fewer than two measured codes: ValueError."""
    points = dict(measured)
    if line_from is not None:
        points.setdefault(line_from[0], line_from[1])
    if len(points) < 2:
        raise ValueError("a table needs two measured codes")
    codes = sorted(points)
    lo, hi = codes[0], codes[-1]
    slope = (1 / points[hi] - 1 / points[lo]) / (hi - lo)
    out = []
    for c in range(32):
        if c in measured:
            out.append(float(measured[c]))
        else:
            out.append(float(1.0 / (1 / points[lo] + slope * (c - lo))))
    return out


def window_overlaps(f0, f127):
    """Overlaps (%) of adjacent bands of consecutive coarse codes, from their frequencies at F = 0 and
    F = 127 in order of C (two codes or more)."""
    if len(f0) != len(f127) or len(f0) < 2 or not (np.all(np.isfinite(f0)) and np.all(np.isfinite(f127))):
        raise ValueError("band overlaps need two or more codes with finite frequencies at both ends")
    mid = [(a + b) / 2 for a, b in zip(f0, f127)]
    return [overlap_pct(f0[c + 1], f127[c], mid[c], mid[c + 1]) for c in range(len(f0) - 1)]


def window_steps_lsb(f0, f127):
    """Coarse steps (fine LSB) between consecutive coarse codes, read as coarse_steps_lsb reads them,
    from two codes or more."""
    f0, f127 = np.asarray(f0, float), np.asarray(f127, float)
    if f0.size != f127.size or f0.size < 2 or not (np.all(np.isfinite(f0)) and np.all(np.isfinite(f127))):
        raise ValueError("coarse steps need two or more codes with finite frequencies at both ends")
    lsb = (f0 - f127) / 127.0
    if not np.all(lsb > 0):
        raise ValueError("fine span not positive: F must lower the frequency")
    mid = (f0 + f127) / 2
    step = mid[:-1] - mid[1:]
    if not np.all(step > 0):
        raise ValueError("coarse step not positive: frequency must fall as C rises")
    return list(step / ((lsb[:-1] + lsb[1:]) / 2))


def fill_range(top, bottom, fallback, top_anchor=None, bottom_anchor=None):
    """The 32 codes of one range at F = 0 and F = 127 from its measured bands {C: Hz}: measured codes
    as they are, the others on the line of period against C (fill_table) through the measured F = 0
    edges and the anchors, (C, Hz) at F = 0 (top_anchor) or F = 127 (bottom_anchor), each band as wide
    as the measured ones on average. With fewer than two points the F = 0 edges come from fallback,
    (f0 list, f127 list), whose band width is kept too."""
    if set(top) != set(bottom):
        raise ValueError("the F = 0 and F = 127 edges were read at different codes")
    if top:
        ratio = float(np.mean([top[c] / bottom[c] for c in top]))
    else:
        ratio = fallback[0][16] / fallback[1][16]
    if not ratio > 1:
        raise ValueError("F = 0 must be faster than F = 127")
    points = dict(top)
    if top_anchor is not None:
        points.setdefault(*top_anchor)
    if bottom_anchor is not None:
        points.setdefault(bottom_anchor[0], bottom_anchor[1] * ratio)
    f0 = fill_table(points) if len(points) >= 2 else [float(f) for f in fallback[0]]
    f0 = [float(top.get(c, f)) for c, f in enumerate(f0)]
    f127 = [float(bottom[c]) if c in bottom else f0[c] / ratio for c in range(32)]
    return f0, f127


def change_wait(before, after, period, close=0.75, coarse=1.0e-9, per_log=0.15e-9, fine=1.1e-9):
    """Wait (s) after the code moves from (C, F) before to after: close periods when switches only
    close, coarse + per_log x ln(units) when coarse units open, at least fine when the fine bank opens."""
    (c0, f0), (c1, f1) = before, after
    units = sum(1 << k for k in range(5) if c0 >> k & 1 and not c1 >> k & 1)
    wait = close * period
    if f0 & ~f1:
        wait = max(wait, fine)
    if units:
        wait = max(wait, coarse + per_log * float(np.log(units)))
    return wait
