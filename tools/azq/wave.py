"""Waveforms written by ngspice's wrdata, and the edge times, frequencies and phases read from them."""

from pathlib import Path

import numpy as np


def read_wrdata(path, names):
    """Read a file written by `wrdata FILE v1 v2 ...` with `set wr_singlescale` and `set wr_vecnames`.

    Returns {'time': array, name: array, ...} for the names asked, in that order of columns. A missing
    file, a missing column or a file with no rows raises ValueError.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such waveform file")
    with path.open() as stream:
        head = stream.readline().split()
        data = np.loadtxt(stream, ndmin=2)
    if not head or head[0].lower() != "time":
        raise ValueError(f"{path}: first line is not a header starting with 'time' (set wr_singlescale, wr_vecnames)")
    if data.shape[0] < 2 or data.shape[1] != len(head):
        raise ValueError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns for {len(head)} names")
    columns = {name.lower(): data[:, k] for k, name in enumerate(head)}
    out = {"time": columns["time"]}
    for name in names:
        key = name.lower()
        if key not in columns:
            raise ValueError(f"{path}: no column {name} (has {', '.join(head)})")
        out[name] = columns[key]
    return out


def crossings(t, v, level, edge="rise"):
    """Times where v crosses level, linearly interpolated; edge is 'rise', 'fall' or 'both'."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.shape != v.shape or t.size < 2:
        raise ValueError("crossings needs two equal arrays of at least two points")
    above = v >= level
    k = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        k = k[~above[k]]
    elif edge == "fall":
        k = k[above[k]]
    elif edge != "both":
        raise ValueError(f"edge is rise, fall or both, not {edge!r}")
    dv = v[k + 1] - v[k]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / dv


def frequency(times, t_from=None, t_to=None):
    """Mean frequency of edge times (Hz), from the first to the last edge inside [t_from, t_to]."""
    times = np.asarray(times, float)
    if t_from is not None:
        times = times[times >= t_from]
    if t_to is not None:
        times = times[times <= t_to]
    if times.size < 2:
        raise ValueError("frequency needs at least two edges in its window")
    return (times.size - 1) / (times[-1] - times[0])


def pair_edges(ref, other):
    """For each reference edge, the signed time of the nearest edge of other (other - ref), in seconds."""
    ref, other = np.asarray(ref, float), np.asarray(other, float)
    if ref.size == 0 or other.size == 0:
        raise ValueError("pair_edges needs edges on both sides")
    k = np.clip(np.searchsorted(other, ref), 1, other.size - 1)
    left, right = other[k - 1], other[k]
    nearest = np.where(np.abs(ref - left) <= np.abs(right - ref), left, right)
    if other.size == 1:
        nearest = np.full_like(ref, other[0])
    return nearest - ref
