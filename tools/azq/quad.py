"""Quadrature of the four spine phases: intervals between their rising edges against a quarter period."""

import numpy as np

from azq import wave

PHASES = ["ck0", "ck90", "ck180", "ck270"]


def _rises(t, v, vdd):
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.shape != v.shape or t.size < 2 or not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("a phase needs equal, finite arrays of time and voltage")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must increase")
    return wave.crossings(t, v, vdd / 2, "rise")


def cycles(t, phases, vdd, t_from, t_to):
    """Every whole cycle of CK0 inside [t_from, t_to]: (intervals, periods), intervals one row a cycle
    of CK0 to CK90, CK90 to CK180, CK180 to CK270 and CK270 to the next CK0 (s), rising edges at VDD/2.

    phases holds the four waves in the order of PHASES. Each later phase must rise exactly once in each
    interval, or the phases are not in quadrature order and no interval is known."""
    if len(phases) != 4:
        raise ValueError(f"four phases are needed, got {len(phases)}")
    rises = [_rises(t, v, vdd) for v in phases]
    starts = rises[0][(rises[0] >= t_from) & (rises[0] <= t_to)]
    if starts.size < 2:
        raise ValueError(f"fewer than two CK0 rising edges between {t_from:.4g} and {t_to:.4g} s")
    intervals, periods = [], []
    for a, b in zip(starts[:-1], starts[1:]):
        edges = [a]
        for k in range(1, 4):
            inside = rises[k][(rises[k] > a) & (rises[k] < b)]
            if inside.size != 1:
                raise ValueError(f"{PHASES[k]} rises {inside.size} times in the CK0 cycle at {a:.4g} s")
            edges.append(float(inside[0]))
        edges.append(b)
        steps = np.diff(edges)
        if np.any(steps <= 0):
            raise ValueError(f"the phases are out of order in the CK0 cycle at {a:.4g} s")
        intervals.append(steps)
        periods.append(b - a)
    return np.array(intervals), np.array(periods)


def errors(intervals, periods):
    """Each interval less a quarter of its own cycle's period (s), one row a cycle."""
    intervals, periods = np.asarray(intervals, float), np.asarray(periods, float)
    if intervals.ndim != 2 or intervals.shape[1] != 4 or intervals.shape[0] != periods.size or periods.size == 0:
        raise ValueError("errors need one row of four intervals for each period")
    if not (np.all(np.isfinite(intervals)) and np.all(periods > 0)):
        raise ValueError("intervals and periods must be finite and positive")
    return intervals - periods[:, None] / 4


def settled(periods, intervals, tolerance, interval_tolerance):
    """The last cycle's period agrees with the one before within tolerance (a fraction), and so does
    each of its intervals within interval_tolerance (s)."""
    periods, intervals = np.asarray(periods, float), np.asarray(intervals, float)
    if periods.size < 2:
        raise ValueError("settling needs two cycles")
    return bool(abs(periods[-1] / periods[-2] - 1) <= tolerance
                and np.all(np.abs(intervals[-1] - intervals[-2]) <= interval_tolerance))


def worst(values):
    """The value of largest magnitude, with its sign. Empty or non-finite input fails."""
    values = np.asarray(values, float).ravel()
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("worst needs finite values")
    return float(values[np.argmax(np.abs(values))])


def trim_code(duties, target=0.5):
    """The trim code whose duty lies nearest target (duties in code order, one buffer's own)."""
    duties = np.asarray(duties, float)
    if duties.size < 2 or not np.all(np.isfinite(duties)):
        raise ValueError("trim_code needs two or more finite duties")
    return int(np.argmin(np.abs(duties - target)))


def after_trim(interval_errors, shifts):
    """Interval errors once each buffer's rising edge has moved by its own shift (s): interval k runs
    from phase k to phase k + 1, so it gains shift k + 1 and loses shift k."""
    interval_errors, shifts = np.asarray(interval_errors, float), np.asarray(shifts, float)
    if interval_errors.shape[-1] != 4 or shifts.shape != (4,) or not np.all(np.isfinite(shifts)):
        raise ValueError("after_trim needs four interval errors and four finite shifts")
    return interval_errors + np.roll(shifts, -1) - shifts


def last_state(path):
    """Every voltage of a binary ngspice raw file (real transient) at its last time point: {name: volts},
    with the time under 'time'. A file that is not such a raw file, or is cut short, fails."""
    blob = open(path, "rb").read()
    mark = blob.find(b"Binary:\n")
    if mark < 0:
        raise ValueError(f"{path}: not a binary ngspice raw file")
    head = blob[:mark].decode(errors="replace").splitlines()
    fields = {}
    for line in head:
        if ":" in line and not line.startswith("\t"):
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    if fields.get("Flags") != "real" or "No. Variables" not in fields or "No. Points" not in fields:
        raise ValueError(f"{path}: not a real transient raw file")
    count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    names = [line.split("\t")[2] for line in head if line.startswith("\t")]
    if len(names) != count or names[0] != "time":
        raise ValueError(f"{path}: {len(names)} variables listed where the header says {count}")
    values = np.frombuffer(blob[mark + 8:], dtype="<f8")
    if values.size != count * points or points < 1:
        raise ValueError(f"{path}: {values.size} values where {count} x {points} are due")
    last = values[-count:]
    return {name: float(v) for name, v in zip(names, last) if name == "time" or name.startswith("v(")}


def ic_lines(state, skip=()):
    """.ic lines that start a deck from state: every node voltage but the devices' own internal nodes
    (named with '#') and the nodes in skip."""
    pairs = [f"{name}={value:.6g}" for name, value in state.items()
             if name.startswith("v(") and "#" not in name and name[2:-1] not in skip]
    if not pairs:
        raise ValueError("no node voltage to start from")
    return "\n".join(".ic " + " ".join(pairs[k:k + 16]) for k in range(0, len(pairs), 16))
