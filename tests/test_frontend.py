from pathlib import Path

import numpy as np
import pytest

from azq import frontend, wave

CASES = Path(__file__).resolve().parent / "cases"


def test_trip_points_known():
    data = wave.read_wrdata(CASES / "frontend_ramp.dat", ["v(in)", "v(ck)"])
    high, low = frontend.trip_points(data["time"], data["v(in)"], data["v(ck)"], 0.7)
    # the file's receiver trips at 0.38 V going up and 0.30 V going down (0.1 ns steps of 1 mV)
    assert abs(high - 0.38) < 0.002 and abs(low - 0.30) < 0.002
    assert abs((high - low) - 0.08) < 0.003          # a factor of 2 (0.04 or 0.16) fails


def test_trip_points_refuse_non_inverting_and_garbled():
    data = wave.read_wrdata(CASES / "frontend_ramp.dat", ["v(in)", "v(ck)"])
    with pytest.raises(ValueError):                  # a non-inverting output (swapped edges)
        frontend.trip_points(data["time"], data["v(in)"], 0.7 - data["v(ck)"], 0.7)
    with pytest.raises(ValueError):
        wave.read_wrdata(CASES / "frontend_ramp_garbled.dat", ["v(in)", "v(ck)"])
    with pytest.raises(ValueError):
        wave.read_wrdata(CASES / "frontend_absent.dat", ["v(in)", "v(ck)"])


def test_edge_delays_known_and_missing():
    ins = np.array([1e-9, 5e-9, 9e-9])
    outs = ins + 24e-12
    assert np.allclose(frontend.edge_delays(ins, outs, 200e-12), 24e-12)
    with pytest.raises(ValueError):                  # the output edge comes before: swapped order
        frontend.edge_delays(outs, ins, 200e-12)
    with pytest.raises(ValueError):
        frontend.edge_delays(ins, outs[:2], 200e-12)


def test_offsets_sign():
    ck = np.array([1e-9, 5e-9])
    assert np.allclose(frontend.offsets_at_pins(ck, ck + 2e-12), 2e-12)     # D late: positive
    assert np.allclose(frontend.offsets_at_pins(ck, ck - 5e-12), -5e-12)


def _outputs(t, flip_at, new_sign, vdd=0.7, ramp=20e-12):
    """UP/UPB that flip at flip_at from -new_sign to new_sign with a linear ramp."""
    x = np.clip((t - flip_at) / ramp, 0, 1)
    up_new = vdd if new_sign > 0 else 0.0
    up = (vdd - up_new) + (2 * up_new - vdd) * x
    return up, vdd - up


def test_decision_and_settle_known():
    t = np.linspace(0, 4e-9, 4001)
    up, upb = _outputs(t, 1.05e-9, +1)
    assert frontend.decision(t, up, upb, 0.7, 3.5e-9) == 1
    # 10-90 %: the ramp starts 50 ps after the edge and reaches 90 % after 18 ps more
    assert abs(frontend.settle_time(t, up, upb, 0.7, 1.0e-9, 3.5e-9, +1) - 68e-12) < 1e-12
    up, upb = _outputs(t, 1.05e-9, -1)
    assert frontend.decision(t, up, upb, 0.7, 3.5e-9) == -1
    with pytest.raises(ValueError):                  # wrong sign asked: outputs never reach those rails
        frontend.settle_time(t, up, upb, 0.7, 1.0e-9, 3.5e-9, +1)
    half = np.full_like(t, 0.35)
    assert frontend.decision(t, half, half, 0.7, 3.5e-9) == 0


def test_count_wrong_signs():
    offsets = np.array([-20, -5, -2, -1, 1, 2, 5, 20]) * 1e-12
    right = np.sign(offsets).astype(int)
    assert frontend.count_wrong(offsets, right) == 0
    assert frontend.count_wrong(offsets, -right) == 6        # +-1 ps are not judged
    flipped = right.copy()
    flipped[3] = 1                                             # -1 ps wrong: not judged
    flipped[5] = 0                                             # +2 ps unresolved: wrong
    assert frontend.count_wrong(offsets, flipped) == 1
    with pytest.raises(ValueError):
        frontend.count_wrong(offsets, right[:3])


def test_worst_at_both_orders():
    offsets = np.array([-2e-12, 2e-12, 5e-12])
    assert frontend.worst_at(offsets, np.array([70e-12, 60e-12, 500e-12])) == 70e-12
    assert frontend.worst_at(offsets, np.array([60e-12, 70e-12, 500e-12])) == 70e-12
    with pytest.raises(ValueError):
        frontend.worst_at(offsets, np.array([np.nan, 60e-12, 1.0]))
    with pytest.raises(ValueError):
        frontend.worst_at(np.array([5e-12]), np.array([1.0]))


def test_zero_offset_known():
    scan = np.array([-1.0, -0.5, 0.0, 0.5, 1.0]) * 1e-12
    assert frontend.zero_offset(scan, [-1, -1, 1, 1, 1]) == pytest.approx(-0.25e-12)
    assert frontend.zero_offset(scan, [-1, -1, -1, -1, 1]) == pytest.approx(0.75e-12)
    # a detector stuck at +1 never turns: the figure lands half a step before the scan
    assert frontend.zero_offset(scan, [1, 1, 1, 1, 1]) == pytest.approx(-1.25e-12)
    # the turning point cannot show a swapped sign (a centred detector reads 0 either way), count_wrong does
    assert frontend.zero_offset(scan, [1, 1, 0, -1, -1]) == pytest.approx(0.0)
    assert frontend.count_wrong(scan * 2, [1, 1, 0, -1, -1], least=1e-12) == 4
    assert frontend.zero_offset(scan, [-1, -1, 0, 1, 1]) == pytest.approx(0.0)


def test_zero_offset_refuses_garbled():
    with pytest.raises(ValueError):
        frontend.zero_offset([0.0, 1e-12, 3e-12], [-1, 1, 1])       # uneven steps
    with pytest.raises(ValueError):
        frontend.zero_offset([0.0, 1e-12], [-1, 2])
    with pytest.raises(ValueError):
        frontend.zero_offset([0.0], [1])


def test_worst_offset_both_orders():
    assert frontend.worst_offset([0.25e-12, -0.75e-12]) == pytest.approx(-0.75e-12)
    assert frontend.worst_offset([-0.75e-12, 0.25e-12]) == pytest.approx(-0.75e-12)
    assert frontend.worst_offset([1.25e-12, -0.5e-12]) == pytest.approx(1.25e-12)
    with pytest.raises(ValueError):
        frontend.worst_offset([])
    with pytest.raises(ValueError):
        frontend.worst_offset([0.5e-12, np.nan])


def _bench():
    import importlib.util
    path = Path(__file__).resolve().parents[1] / "benches" / "frontend.py"
    spec = importlib.util.spec_from_file_location("frontend_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_reference_pwl_edges_where_placed():
    bench = _bench()
    falls = np.array([1.0e-9, 5.0123e-9])
    values = np.array(bench.reference_pwl(falls, 0.7).split(), float)
    t, v = values[0::2], values[1::2]
    assert np.all(np.diff(t) > 0) and v[0] == 0.7
    down = wave.crossings(t, v, 0.35, "fall")
    up = wave.crossings(t, v, 0.35, "rise")
    assert np.allclose(down, falls, atol=1e-15)                      # falling, not rising, on the marks
    assert np.allclose(up, falls + 2e-9, atol=1e-15)


def test_ring_pwl_bursts_on_the_ring_grid():
    bench = _bench()
    values = np.array(bench.ring_pwl(4.5e-9, 0.7).split(), float)
    t, v = values[0::2], values[1::2]
    assert np.all(np.diff(t) > 0) and v[0] == 0.0
    rises = wave.crossings(t, v, 0.35, "rise")
    falls = wave.crossings(t, v, 0.35, "fall")
    # R1 moves at 0.9 and 2.9 ns: two ring cycles before each move and the edge that retimes it
    assert np.allclose(rises, [0.5e-9, 0.75e-9, 1.0e-9, 2.5e-9, 2.75e-9, 3.0e-9], atol=1e-15)
    assert np.allclose(falls, rises + 125e-12, atol=1e-15)
    assert np.interp(2.0e-9, t, v) == 0.0                          # held low between bursts


def test_schedule_conditions_every_test():
    bench = _bench()
    offsets, roles = bench.schedule()
    tests = np.nonzero(roles == "test")[0]
    assert sorted(offsets[tests] * 1e12) == sorted(bench.TESTS) and roles[0] == "warm"
    # the cycle before every test sits 20 ps on the test's other side
    assert np.allclose(offsets[tests - 1], -20e-12 * np.sign(offsets[tests]))
    assert tests[-1] == 9                                          # three conditions for six tests


def test_ramp_slow_across_its_span():
    bench = _bench()
    text, t_stop = bench.ramp_pwl()
    values = text.replace("{", "").replace("*vdd}", "").split()
    t, v = np.array(values[0::2], float), np.array(values[1::2], float)
    assert np.all(np.diff(t) > 0) and v[0] == 0.0 and v[-1] == 0.0 and t_stop > t[-1]
    slope = np.diff(v) / np.diff(t)
    slow = (v[:-1] >= bench.RAMP_SPAN[0]) & (v[:-1] <= bench.RAMP_SPAN[1]) & (v[1:] >= bench.RAMP_SPAN[0]) \
        & (v[1:] <= bench.RAMP_SPAN[1]) & (slope != 0)
    assert np.allclose(np.abs(slope[slow]), 1 / 40e-9) and np.count_nonzero(slow) == 2
