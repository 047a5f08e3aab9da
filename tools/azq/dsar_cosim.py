"""The duty SAR's rules, and its decisions and the buffer's duty read from a co-simulation run."""

import numpy as np

from azq import wave

BITS = 5
MID = 1 << (BITS - 1)
TOP = (1 << BITS) - 1
EDGES_TO_DECIDE = 3           # a trial is decided at the third CLK rising edge after it was set


def chop_code(decisions):
    """The trials and the result of one chop state from its five decisions (1: the duty reads above 50 %)."""
    if len(decisions) != BITS or any(d not in (0, 1) for d in decisions):
        raise ValueError(f"a chop state takes {BITS} decisions of 0 or 1, not {decisions}")
    code, trials = 0, []
    for bit, d in zip(range(BITS - 1, -1, -1), decisions):
        trial = code | (1 << bit)
        trials.append(trial)
        if d:
            code = trial
    return trials, code


def final_code(c0, c1):
    """A phase's code from its two chop results, and whether the trim cannot correct it (a rail)."""
    for c in (c0, c1):
        if not 0 <= c <= TOP:
            raise ValueError(f"a chop result lies in 0..{TOP}, not {c}")
    rails = (0, TOP)
    if c0 in rails:
        return c0, True
    if c1 in rails:
        return c1, True
    return (c0 + c1 + 1) >> 1, False


def code_at(t, bits, vdd, when):
    """The code that the bit waveforms (least significant first) hold at each time of when."""
    when = np.atleast_1d(np.asarray(when, float))
    if np.any(when < t[0]) or np.any(when > t[-1]):
        raise ValueError("a code is read outside the record")
    code = np.zeros(when.shape, int)
    for k, v in enumerate(bits):
        code |= (np.interp(when, t, v) > vdd / 2).astype(int) << k
    return code


def changes(t, levels, least):
    """Times at which an integer waveform sampled on t takes a new value that it then holds for at least
    least (s), and the values from there. Values held for less, as while bits switch one by one, are
    left out."""
    t, levels = np.asarray(t, float), np.asarray(levels)
    k = np.concatenate(([0], np.nonzero(levels[1:] != levels[:-1])[0] + 1, [t.size - 1]))
    when, values = [], []
    for a, b in zip(k[:-1], k[1:]):
        if t[b] - t[a] >= least and (not values or levels[a] != values[-1]):
            when.append(t[a])
            values.append(levels[a])
    return np.array(when), np.array(values, int)


def decisions(t, clk, out, code, chop, vdd, start, read_after, least=1e-9):
    """Each trial of the run from start on: (time set, chop, code, CLK edge that decides it, OUT read
    read_after that edge). The run's code and chop are integer waveforms on t. The first trial is the
    one that stands at start, and each later one is set by a change of either."""
    t = np.asarray(t, float)
    state = np.asarray(code, int) * 2 + np.asarray(chop, int)
    when, values = changes(t, state, least)
    if when.size == 0 or when[0] > start:
        raise ValueError("the run holds no steady code at its start")
    first = np.nonzero(when <= start)[0][-1]
    when, values = np.concatenate(([start], when[first + 1:])), values[first:]
    rises = wave.crossings(t, clk, vdd / 2, "rise")
    found = []
    for k, (t_set, value) in enumerate(zip(when, values)):
        after = rises[rises > t_set]
        if after.size < EDGES_TO_DECIDE:
            break
        edge = after[EDGES_TO_DECIDE - 1]
        if k + 1 < when.size and when[k + 1] <= edge:
            raise ValueError(f"the trial set at {t_set * 1e9:.2f} ns changed before its deciding edge")
        if edge + read_after > t[-1]:
            raise ValueError(f"OUT after the edge at {edge * 1e9:.2f} ns lies beyond the record")
        level = int(np.interp(edge + read_after, t, out) > vdd / 2)
        found.append((float(t_set), int(value & 1), int(value >> 1), float(edge), level))
    return found


def duty_from_edges(rises, falls):
    """Mean crossing duty over the whole cycles (rise to next rise) among the edge times given."""
    rises, falls = np.sort(np.asarray(rises, float)), np.sort(np.asarray(falls, float))
    if rises.size < 2:
        raise ValueError("a duty needs two rising edges")
    found = []
    for a, b in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > a) & (falls < b)]
        if inside.size != 1:
            raise ValueError(f"the cycle from {a * 1e9:.4f} ns holds {inside.size} falling edges")
        found.append((inside[0] - a) / (b - a))
    return float(np.mean(found))
