import numpy as np

from azq import wave


def _value_at(t, v, when):
    """v linearly interpolated at time when; when must lie inside the record."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if not t[0] <= when <= t[-1]:
        raise ValueError(f"time {when:.4g} s lies outside the record ({t[0]:.4g} .. {t[-1]:.4g} s)")
    return float(np.interp(when, t, v))


def trip_points(t, vin, vout, vdd):
    """Input trip points of an inverting receiver from one slow ramp up and then down.

    Returns (v_high, v_low): the input voltage when OUT falls through VDD/2 (input rising) and when OUT
    rises through VDD/2 (input falling). The record must hold exactly one of each, the fall first.
    """
    falls = wave.crossings(t, vout, vdd / 2, "fall")
    rises = wave.crossings(t, vout, vdd / 2, "rise")
    if falls.size != 1 or rises.size != 1:
        raise ValueError(f"want one output fall and one rise on a ramp up and down, got {falls.size} and {rises.size}")
    if not falls[0] < rises[0]:
        raise ValueError("the output rose before it fell: the ramp is not up then down, or the receiver is not inverting")
    v_high, v_low = _value_at(t, vin, falls[0]), _value_at(t, vin, rises[0])
    if not v_high > v_low:
        raise ValueError(f"upper trip {v_high:.4f} V is not above the lower {v_low:.4f} V: no hysteresis measured")
    return v_high, v_low


def edge_delays(t_in, t_out, longest):
    """For each input edge, the time to the first output edge after it, which must come within longest."""
    t_in, t_out = np.asarray(t_in, float), np.asarray(t_out, float)
    if t_in.size == 0:
        raise ValueError("no input edges")
    found = []
    for when in t_in:
        later = t_out[t_out > when]
        if later.size == 0 or later[0] - when > longest:
            raise ValueError(f"no output edge within {longest:.3g} s of the input edge at {when:.4g} s")
        found.append(later[0] - when)
    return np.array(found)


def offsets_at_pins(ck_rises, d_rises):
    """Offset of each CK rising edge: D's nearest rising edge minus CK's (positive: D late)."""
    return wave.pair_edges(ck_rises, d_rises)


def decision(t, up, upb, vdd, when):
    """The latched decision at time when: +1 (UP high, UPB low), -1 (UP low, UPB high), 0 if not resolved."""
    u, ub = _value_at(t, up, when), _value_at(t, upb, when)
    if u > 0.9 * vdd and ub < 0.1 * vdd:
        return 1
    if u < 0.1 * vdd and ub > 0.9 * vdd:
        return -1
    return 0


def settle_time(t, up, upb, vdd, t_edge, t_end, sign):
    """Time from CK's edge t_edge until UP and UPB are both within 10 % of VDD of the rails of decision sign,
    for good, before t_end. The outputs must start on the opposite side (the previous decision was the other)."""
    t, up, upb = np.asarray(t, float), np.asarray(up, float), np.asarray(upb, float)
    if sign not in (1, -1):
        raise ValueError("settle_time needs a decision of +1 or -1")
    window = (t >= t_edge) & (t <= t_end)
    if window.sum() < 2:
        raise ValueError("no samples between the edge and the end of its cycle")
    tw, uw, ubw = t[window], up[window], upb[window]
    done = []
    for wave_, final_high in ((uw, sign > 0), (ubw, sign < 0)):
        good = wave_ > 0.9 * vdd if final_high else wave_ < 0.1 * vdd
        if good[0]:
            raise ValueError("an output already sat at its final rail at CK's edge: the previous decision was not the opposite")
        if not good[-1]:
            raise ValueError("an output did not reach its rail within the cycle")
        last_bad = np.nonzero(~good)[0][-1]
        level = 0.9 * vdd if final_high else 0.1 * vdd
        k = last_bad
        frac = (level - wave_[k]) / (wave_[k + 1] - wave_[k])
        done.append(tw[k] + frac * (tw[k + 1] - tw[k]))
    return max(done) - t_edge


def count_wrong(offsets, decisions, least=2e-12):
    """Decisions of the wrong sign (or unresolved) among cycles with |offset| >= least (less 0.05 ps)."""
    offsets, decisions = np.asarray(offsets, float), np.asarray(decisions, int)
    if offsets.shape != decisions.shape or offsets.size == 0:
        raise ValueError("offsets and decisions must be two equal, non-empty lists")
    judged = np.abs(offsets) >= least - 0.05e-12
    return int(np.sum(judged & (decisions != np.sign(offsets).astype(int))))


def worst_at(offsets, values, at=2e-12, tol=0.25e-12):
    """The largest value among cycles whose |offset| lies within tol of at (both signs)."""
    offsets, values = np.asarray(offsets, float), np.asarray(values, float)
    if offsets.shape != values.shape:
        raise ValueError("offsets and values must be two equal lists")
    chosen = np.abs(np.abs(offsets) - at) <= tol
    if not chosen.any():
        raise ValueError(f"no cycle with |offset| = {at:.3g} s")
    if not np.all(np.isfinite(values[chosen])):
        raise ValueError("a chosen value is missing")
    return float(values[chosen].max())


def zero_offset(offsets, decisions):
    """The offset where the decision turns from -1 to +1, from a scan of rising, evenly spaced offsets.

    Taken as the first offset less half a step plus one step for every -1 (an unresolved decision counts
    half), so one stray decision moves it by one step and no more. A scan that never turns lands half a
    step beyond its end."""
    offsets, decisions = np.asarray(offsets, float), np.asarray(decisions, float)
    if offsets.shape != decisions.shape or offsets.size < 2:
        raise ValueError("offsets and decisions must be two equal lists of two or more")
    steps = np.diff(offsets)
    if not np.all(steps > 0) or np.ptp(steps) > 0.2 * steps.mean():
        raise ValueError("scan offsets must rise in even steps")
    if not np.all(np.isin(decisions, (-1, 0, 1))):
        raise ValueError("decisions are -1, 0 or +1")
    below = np.sum(decisions == -1) + 0.5 * np.sum(decisions == 0)
    return float(offsets[0] + (below - 0.5) * steps.mean())


def worst_offset(offsets):
    """The offset of largest magnitude, keeping its sign."""
    offsets = np.asarray(offsets, float)
    if offsets.size == 0 or not np.all(np.isfinite(offsets)):
        raise ValueError("worst_offset needs one or more finite offsets")
    return float(offsets[np.argmax(np.abs(offsets))])
