from pathlib import Path

import numpy as np
import pytest

from azq import quad, wave

CASES = Path(__file__).resolve().parent / "cases"
PHASES = [f"v({n})" for n in quad.PHASES]


def spines(name="quad_spines.dat"):
    data = wave.read_wrdata(CASES / name, PHASES)
    return data["time"], [data[p] for p in PHASES]


def test_known_skews():
    # CK90 rises 1.5 ps late, CK180 0.5 ps early and CK270 0.8 ps late; every phase has 45 % duty,
    # so a falling edge read in place of a rising one moves every answer by 12.5 ps
    t, phases = spines()
    intervals, periods = quad.cycles(t, phases, 0.7, 0.0, 800e-12)
    assert periods.size == 2 and np.allclose(periods, 250e-12, atol=1e-15)
    errors = quad.errors(intervals, periods)
    assert np.allclose(errors * 1e12, [[1.5, -2.0, 1.3, -0.8]] * 2, atol=0.01)
    assert quad.worst(errors) * 1e12 == pytest.approx(-2.0, abs=0.01)


def test_errors_sum_to_zero_and_scale_with_period():
    errors = quad.errors([[64e-12, 60e-12, 63e-12, 63e-12]], [250e-12])
    assert np.allclose(errors * 1e12, [[1.5, -2.5, 0.5, 0.5]])
    assert errors.sum() == pytest.approx(0.0, abs=1e-18)
    assert quad.errors([[64e-12, 60e-12, 63e-12, 63e-12]], [254e-12])[0, 0] * 1e12 == pytest.approx(0.5)


def test_worst_both_orders():
    assert quad.worst([0.1, -0.3, 0.2]) == -0.3
    assert quad.worst([0.2, -0.3, 0.1]) == -0.3
    assert quad.worst([[0.35, -0.3], [0.1, 0.0]]) == 0.35
    assert quad.worst([[0.1, 0.0], [-0.3, 0.35]]) == 0.35


def test_trim_code_both_orders():
    assert quad.trim_code([0.53, 0.51, 0.498, 0.49]) == 2
    assert quad.trim_code([0.49, 0.498, 0.51, 0.53]) == 1
    assert quad.trim_code([0.52, 0.504, 0.497, 0.47], 0.5) == 2


def test_after_trim_moves_both_intervals_of_a_phase():
    shifts = np.array([0.0, 0.5e-12, 0.0, -0.2e-12])
    after = quad.after_trim(np.zeros(4), shifts)
    assert np.allclose(after * 1e12, [0.5, -0.5, -0.2, 0.2])


def test_settled():
    periods = np.array([250.2e-12, 250.0e-12, 250.01e-12])
    intervals = np.full((3, 4), 62.5e-12)
    assert quad.settled(periods, intervals, 5e-4, 0.05e-12)
    assert not quad.settled(periods[:2][::-1] * [1, 1.002], intervals[:2], 5e-4, 0.05e-12)
    moved = intervals.copy()
    moved[-1, 2] += 0.1e-12
    assert not quad.settled(periods, moved, 5e-4, 0.05e-12)


def test_garbled_inputs_fail():
    with pytest.raises(ValueError):
        spines("quad_spines_garbled.dat")
    with pytest.raises(ValueError):
        spines("quad_missing.dat")
    t, phases = spines()
    with pytest.raises(ValueError):                     # three phases
        quad.cycles(t, phases[:3], 0.7, 0.0, 800e-12)
    with pytest.raises(ValueError):                     # CK90 and CK180 swapped
        quad.cycles(t, [phases[0], phases[2], phases[1], phases[3]], 0.7, 0.0, 800e-12)
    with pytest.raises(ValueError):                     # a phase that never rises
        quad.cycles(t, phases[:3] + [np.zeros_like(t)], 0.7, 0.0, 800e-12)
    with pytest.raises(ValueError):                     # one CK0 edge only
        quad.cycles(t, phases, 0.7, 0.0, 200e-12)
    broken = phases[1].copy()
    broken[5] = np.nan
    with pytest.raises(ValueError):
        quad.cycles(t, [phases[0], broken] + phases[2:], 0.7, 0.0, 800e-12)
    with pytest.raises(ValueError):
        quad.errors([[62.5e-12] * 3], [250e-12])
    with pytest.raises(ValueError):
        quad.worst([])
    with pytest.raises(ValueError):
        quad.trim_code([0.5])
    with pytest.raises(ValueError):
        quad.after_trim(np.zeros(4), np.zeros(3))
    with pytest.raises(ValueError):
        quad.settled([250e-12], np.zeros((1, 4)), 5e-4, 0.05e-12)


RAW_NAMES = [("time", "time"), ("v(a)", "voltage"), ("v(b)", "voltage"), ("v(c)", "voltage"),
             ("v(d)", "voltage"), ("v(n1#di)", "voltage"), ("i(v1)", "current")]


def write_raw(path, points=50, cut=0):
    """A binary ngspice raw file of a known transient: v(a) a 0.7 V step at 100 ps, v(b) and v(c) its
    two RC lags, v(d) at 0.35 V."""
    time = np.linspace(0, 450e-12, points)
    a = np.where(time >= 100e-12, 0.7, 0.0)
    lag = np.clip(time - 100e-12, 0, None)
    columns = [time, a, 0.7 * (1 - np.exp(-lag / 100e-12)), 0.7 * (1 - np.exp(-lag / 300e-12)),
               np.full(points, 0.35), a / 2, a * 1e-6]
    head = ["Title: * raw check", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(RAW_NAMES)}", f"No. Points: {points}", "Variables:"]
    head += [f"\t{k}\t{name}\t{kind}" for k, (name, kind) in enumerate(RAW_NAMES)]
    blob = np.array(columns).T.astype("<f8").tobytes()
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + blob[:len(blob) - cut])
    return path


def test_last_state_of_a_raw_file(tmp_path):
    state = quad.last_state(write_raw(tmp_path / "state.raw"))
    assert state["time"] == pytest.approx(450e-12)
    assert state["v(a)"] == pytest.approx(0.7)
    assert state["v(b)"] == pytest.approx(0.7 * (1 - np.exp(-3.5)))
    assert state["v(c)"] == pytest.approx(0.7 * (1 - np.exp(-3.5 / 3)))
    assert "i(v1)" not in state
    lines = quad.ic_lines(state, ("a",))
    assert lines.startswith(".ic ") and "v(b)=" in lines and "v(d)=" in lines
    assert "#" not in lines and "v(a)=" not in lines and "time" not in lines


def test_garbled_raw_files_fail(tmp_path):
    with pytest.raises(ValueError):
        quad.last_state(write_raw(tmp_path / "short.raw", cut=16))
    with pytest.raises(ValueError):
        quad.last_state(CASES / "quad_spines.dat")
    with pytest.raises(OSError):
        quad.last_state(CASES / "quad_missing.raw")
    with pytest.raises(ValueError):
        quad.ic_lines({"time": 1e-9, "v(x1.n1#di)": 0.1})
