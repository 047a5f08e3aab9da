"""Duty after trim, composed from the detector's thresholds and the buffers' duty at every trim code.

Readings, thresholds and duties are fractions: a reading is the spine's mean voltage over whole periods
divided by the supply, a threshold the DC level at which the comparator flips, divided by the supply.
"""

import numpy as np

from azq import wave

BITS = 5
CODES = 1 << BITS
TOP = CODES - 1
RAILS = (0, TOP)


def decide(reading, threshold, chop):
    """OUT of the comparator: 1 above its threshold with CHOP = 0, and inverted with CHOP = 1, which swaps
    its inputs. threshold is the one of that chop state."""
    if not (np.isfinite(reading) and np.isfinite(threshold)) or chop not in (0, 1):
        raise ValueError(f"a garbled decision: reading {reading}, threshold {threshold}, chop {chop}")
    return int((reading > threshold) != bool(chop))


def sar(readings, threshold, chop):
    """The code of one chop state: five settled decisions from the top bit, a bit kept when the
    duty reads above 50 % (a higher T gives a lower duty)."""
    readings = table(readings)
    code = 0
    for bit in range(BITS - 1, -1, -1):
        trial = code | 1 << bit
        if decide(readings[trial], threshold, chop) ^ chop:
            code = trial
    return code


def phase_code(readings, thresholds):
    """(code, c0, c1, trim error) of one phase from its readings by code and the thresholds with
    CHOP = 0 and CHOP = 1. A chop result on a rail raises the trim error and leaves the code on it."""
    c0 = sar(readings, thresholds[0], 0)
    c1 = sar(readings, thresholds[1], 1)
    if c0 in RAILS or c1 in RAILS:
        return (c0 if c0 in RAILS else c1), c0, c1, True
    return (c0 + c1 + 1) >> 1, c0, c1, False


def table(values):
    values = np.asarray(values, float)
    if values.shape != (CODES,) or not np.all(np.isfinite(values)):
        raise ValueError(f"a table by trim code holds {CODES} finite values")
    return values


def narrow(bracket, level, out, chop):
    """The bracket (low, high) of a threshold after one decision at level: the duty read above it
    (OUT xor CHOP = 1) puts the threshold below level."""
    low, high = bracket
    if not low < level < high:
        raise ValueError(f"level {level:.6g} is outside the bracket {low:.6g} .. {high:.6g}")
    if out not in (0, 1) or chop not in (0, 1):
        raise ValueError(f"a garbled decision: out {out}, chop {chop}")
    return (low, level) if out ^ chop else (level, high)


def last_period(t, v, vdd, switch, period, hold):
    """(crossing duty, mean / vdd) over the last period of a trim segment, [switch + (hold - 1) period,
    switch + hold period], which must hold exactly one rise and one fall at half the supply. The ring
    is replayed at exactly that period."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if not (hold >= 1 and period > 0):
        raise ValueError("a segment holds one period or more")
    start = switch + (hold - 1) * period
    end = start + period
    falls = wave.crossings(t, v, vdd / 2, "fall")
    rises = wave.crossings(t, v, vdd / 2, "rise")
    falls = falls[(falls > start) & (falls < end)]
    rises = rises[(rises > start) & (rises < end)]
    if falls.size != 1 or rises.size != 1:
        raise ValueError(f"the period from {start:.4g} s holds {falls.size} falls and {rises.size} rises")
    high = falls[0] - rises[0] if rises[0] < falls[0] else period - (rises[0] - falls[0])
    return float(high / period), mean_between(t, v, start, end) / vdd


def mean_between(t, v, t_from, t_to):
    """Mean of v over [t_from, t_to], trapezoids on the samples with both ends interpolated."""
    if not t[0] <= t_from < t_to <= t[-1]:
        raise ValueError(f"the window {t_from:.4g} .. {t_to:.4g} s is not inside the record")
    inside = (t > t_from) & (t < t_to)
    tt = np.concatenate(([t_from], t[inside], [t_to]))
    vv = np.concatenate(([np.interp(t_from, t, v)], v[inside], [np.interp(t_to, t, v)]))
    return float(np.trapezoid(vv, tt) / (t_to - t_from))


def compose(crossing, reading, thresholds):
    """Trim of every seed and phase. crossing and reading are [seed][phase][code] tables, thresholds
    [seed] pairs for CHOP = 0 and 1. Returns one dict a seed and phase, in that order."""
    if not (len(crossing) == len(reading) == len(thresholds)) or len(crossing) == 0:
        raise ValueError("crossing, reading and thresholds need one equal, non-empty entry a seed")
    found = []
    for seed, (duties, reads, pair) in enumerate(zip(crossing, reading, thresholds)):
        if len(duties) != len(reads) or len(duties) == 0:
            raise ValueError(f"seed {seed}: crossing and reading need the same phases")
        for phase, (duty, read) in enumerate(zip(duties, reads)):
            duty, read = table(duty), table(read)
            code, c0, c1, error = phase_code(read, pair)
            found.append({"seed": seed, "phase": phase, "code": code, "c0": c0, "c1": c1, "error": error,
                          "duty": float(duty[code]), "reading_error": float(read[code] - duty[code])})
    return found


def worst(values):
    """(index, value) of the value largest in magnitude; a missing or non-finite value fails."""
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("worst needs one or more finite values")
    k = int(np.argmax(np.abs(values)))
    return k, float(values[k])


def mux_drop(t, spine, mux, first, resistance, t_from, t_to):
    """Mean of spine less mux over [t_from, t_to] (whole periods), as it stands once the low-pass has
    settled. The transmission gate carries the first section's current, (mux - first) / resistance,
    and a first node that still lags the mean adds its lag over the resistance to that current. The
    gate's resistance, fitted over the window, takes that part back out."""
    t, spine, mux, first = (np.asarray(x, float) for x in (t, spine, mux, first))
    if not (t.shape == spine.shape == mux.shape == first.shape) or resistance <= 0:
        raise ValueError("mux_drop needs equal records and a positive resistance")
    drop = spine - mux
    current = (mux - first) / resistance
    inside = (t >= t_from) & (t <= t_to)
    if inside.sum() < 10:
        raise ValueError("too few samples in the window")
    gate = float(np.sum(drop[inside] * current[inside]) / np.sum(current[inside] ** 2))
    lag = (mean_between(t, mux, t_from, t_to) - mean_between(t, first, t_from, t_to)) / resistance
    return mean_between(t, drop, t_from, t_to) - gate * lag


def through_mux(reading, ck0_reading, ck0_drop, vdd):
    """What the low-pass reads of each phase: its spine mean less the mux's drop (V) that CK0 showed at
    the same spine mean, interpolated over CK0's codes. The phases' gates are taken as CK0's."""
    ck0_reading, ck0_drop = np.asarray(ck0_reading, float), np.asarray(ck0_drop, float)
    if ck0_reading.shape != ck0_drop.shape or ck0_reading.size < 2 or not np.all(np.isfinite(ck0_drop)):
        raise ValueError("through_mux needs CK0's readings and drops, two or more of each")
    order = np.argsort(ck0_reading)
    return np.asarray(reading, float) - np.interp(reading, ck0_reading[order], ck0_drop[order]) / vdd


def without_nets(text, name, nets):
    """text with subcircuit name less every device whose drain or source is on one of nets (lower
    case), and the wires on those nets. A device or passive kept that still touches one of them fails."""
    start = text.index(f".subckt {name} ")
    end = text.index(f".ends {name}", start)
    kept = []
    for line in text[start:end].splitlines():
        fields = line.lower().split()
        if fields and fields[0][0] == "n" and {fields[1], fields[3]} & nets:
            continue
        if fields and fields[0].startswith("cw_") and fields[1] in nets:
            continue
        if fields and fields[0][0] in "ncr" and set(fields[1:5]) & nets:
            raise ValueError(f"{name}: {fields[0]} is left on {sorted(set(fields[1:5]) & nets)}")
        kept.append(line)
    return text[:start] + "\n".join(kept) + "\n" + text[end:]
