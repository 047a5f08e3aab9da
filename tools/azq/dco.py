"""DCO measurement: held codes stepped by PWL sources inside one transient, the period of each held
code read after a settling time, and the figures derived from those periods.

Deck-building and running need a bench under signoff ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR);
the analysis functions below them are pure and tested (tests/test_dco.py). Another bench re-simulates
the DCO through coarse_table(), fine_gain() and prop_step().
"""

import os
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from azq import spice, wave

PINS = ["EN", "R0", "R1", "C0", "C1", "C2", "C3", "C4", "F0", "F1", "F2", "F3", "F4", "F5", "F6", "UP", "UPB"]
PORTS = "VDD VSS EN R0 R1 C0 C1 C2 C3 C4 F0 F1 F2 F3 F4 F5 F6 UP UPB P0 P1 P2 P3 P4 P5 P6 P7"
READ = ["P0", "P2", "P4", "P6"]      # nodes whose rising edges give the period (4 estimates a period)
EDGE_S = 20e-12                       # code edges at the PWL sources
STEP_S = 4e-12                        # largest time step: 4 ps against 1 ps moves f by 0.1-0.7 %, differences by 0.2 %
SETTLE = 1.0                          # settling after a code change, in estimated periods (floating plates of off bits recharge)
RANGE_SETTLE = 1.5e-9                 # extra settling at the first code and at each range change (VR decoupling)
WINDOW = 1.2                          # window, in estimated periods: 8 edge sequences, T/8 apart, give >= 1 full period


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


def lay_out(codes, period_guess, t_start):
    """Place segments back to back from t_start; each lasts (SETTLE + WINDOW) of its guessed period, plus
    RANGE_SETTLE at the first segment and wherever the range changes (the ring supply settles)."""
    segs, t, last_r = [], t_start, None
    for code in codes:
        r, c, f, up = code[:4]
        dvdd = code[4] if len(code) > 4 else 0.0
        guess = period_guess(r, c, f)
        if not guess > 0:
            raise ValueError(f"no period guess for R={r} C={c} F={f}")
        settle = SETTLE * guess + (RANGE_SETTLE if r != last_r else 0.0)
        last_r = r
        length = settle + WINDOW * guess
        segs.append(Segment(r, c, f, up, t, t + length, settle, dvdd))
        t += length
    return segs


def _pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def pin_waves(segs, vdd):
    """PWL points of every code pin (0/vdd) and of the DCO supply, switching at each segment start."""
    waves = {p: [] for p in PINS}
    supply = []
    for k, s in enumerate(segs):
        bits = code_bits(s.r, s.c, s.f, s.up)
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


def deck(segs, vdd, tstop, data_file, title="dco held codes"):
    """A plain ngspice deck: code pins from PWL sources through two inverters of ours, the DCO on its
    own supply, the standard input stage on P0, P1, P2, P4, P6 (obufs and divider) and 1 fF of wire on
    every phase net, as in the loop top."""
    waves, supply = pin_waves(segs, vdd)
    lines = [spice.deck_head(title).rstrip()]
    lines += [
        ".subckt dcob_buf A Y VDD VSS",
        "Nn1 m A VSS VSS nmos_lvt l=20n nfin=2",
        "Np1 m A VDD VDD pmos_lvt l=20n nfin=2",
        "Nn2 Y m VSS VSS nmos_lvt l=20n nfin=4",
        "Np2 Y m VDD VDD pmos_lvt l=20n nfin=4",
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
    for k in (0, 1, 2, 4, 6):   # the standard input stage of the obufs (P0 P2 P4 P6) and divider (P1)
        lines += [f"Nl{k}n o{k} P{k} 0 0 nmos_lvt l=20n nfin=2", f"Nl{k}p o{k} P{k} vdd vdd pmos_lvt l=20n nfin=2",
                  f"Cwo{k} o{k} 0 {{1f*cscale*wire}}"]
    lines += [
        f".ic v(P0)=0 v(P4)={vdd:.4g}",
        ".option method=trap",
        f".tran {STEP_S * 1e12:g}p {tstop:.6e} uic",
        ".control",
        "set num_threads=1",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data_file} " + " ".join(f"v({n})" for n in READ) + " i(Vdco)",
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


def simulate(segs, name, folder=None, vdd=None):
    """Run the segments in one transient and fill each segment's freq (Hz). Returns (segs, supply power
    array per segment in W)."""
    folder = Path(folder) if folder else spice.run_dir()
    vdd = float(vdd if vdd is not None else os.environ["SIGNOFF_VDD"])
    tstop = segs[-1].t1
    data = f"{name}.dat"
    spice.run(deck(segs, vdd, tstop, data), folder, name)
    w = wave.read_wrdata(folder / data, [f"v({n})" for n in READ] + ["i(Vdco)"])
    periods = segment_periods(w["time"], [w[f"v({n})"] for n in READ], segs, vdd)
    power = []
    t, i = w["time"], w["i(Vdco)"]
    for s, per in zip(segs, periods):
        s.freq = 1.0 / per
        m = (t >= s.t0 + s.settle) & (t <= s.t1)
        power.append(float(-np.trapezoid(i[m], t[m]) / (t[m][-1] - t[m][0]) * (vdd + s.dvdd)))
    return segs, power


# ---------------------------------------------------------------- analysis (pure)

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


def linear_period_residual(table):
    """Largest deviation (in % of the period) of the period-vs-C table from the line through C=16 and
    C=31 (the estimator's line)."""
    t = 1.0 / np.asarray(table, float)
    if t.size != 32:
        raise ValueError("need 32 points")
    slope = (t[31] - t[16]) / 15.0
    line = t[16] + slope * (np.arange(32) - 16)
    return float(100.0 * np.max(np.abs(t - line) / t))


# ---------------------------------------------------------------- reusable measurements (simulate)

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


def guess_from(ends):
    """Period guess for held codes of one range, linear in load between its probed ends, 10 % long."""
    f_min, f_max = ends

    def guess(r, c, f):
        x = (c + 1.06 * f / 127.0) / 32.06
        return 1.1 * (1.0 / f_max + (1.0 / f_min - 1.0 / f_max) * x)
    return guess
