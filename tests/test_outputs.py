import importlib.util
from pathlib import Path

import numpy as np
import pytest

from azq import outputs, wave

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def test_duty_known():
    data = wave.read_wrdata(CASES / "outputs_clock.dat", ["v(out)"])
    d = outputs.duty(data["time"], data["v(out)"], 0.7, 0.1e-9, 2.4e-9)
    assert abs(d - 0.45) < 0.002                     # not 0.55 (swapped edges), not 0.9 or 0.225
    inverted = outputs.duty(data["time"], 0.7 - data["v(out)"], 0.7, 0.1e-9, 2.4e-9)
    assert abs(inverted - 0.55) < 0.002
    with pytest.raises(ValueError):                  # a window holding one edge only
        outputs.duty(data["time"], data["v(out)"], 0.7, 0.1e-9, 0.3e-9)


def test_rise_delay_known():
    t = np.arange(0, 2e-9, 1e-12)
    vin = 0.35 + 0.35 * np.sign(np.sin(2 * np.pi * 4e9 * t + 0.1))
    vout = np.interp(t - 30e-12, t, vin, left=0.0)
    assert abs(outputs.rise_delay(t, vin, vout, 0.7, 0.2e-9, 1.5e-9) - 30e-12) < 1.5e-12
    with pytest.raises(ValueError):
        outputs.rise_delay(t, vin, np.zeros_like(t), 0.7, 0.2e-9, 1.5e-9)


def test_worst_step_both_orders():
    assert outputs.worst_step([0.60, 0.59, 0.57, 0.565]) == pytest.approx(0.02)
    assert outputs.worst_step([0.565, 0.57, 0.59, 0.60]) == pytest.approx(0.02)
    with pytest.raises(ValueError):
        outputs.worst_step([0.5])
    with pytest.raises(ValueError):
        outputs.worst_step([0.5, np.nan])
    assert outputs.monotonic_falling([0.6, 0.55, 0.5])
    assert not outputs.monotonic_falling([0.6, 0.61, 0.5])


def test_ripple_known():
    t = np.linspace(0, 4e-9, 8001)
    slow = 0.33 + 0.002 * np.exp(-t / 8e-9)           # settling, removed by the trend
    v = slow + 0.25e-3 * np.sin(2 * np.pi * 4e9 * t)  # 0.5 mV peak to peak
    assert abs(outputs.ripple_pp(t, v, 0.0, 4e-9) - 0.5e-3) < 0.03e-3
    with pytest.raises(ValueError):
        outputs.ripple_pp(t, v, 5e-9, 6e-9)


def test_dcd_expected_and_wrong():
    assert outputs.dcd_expected(0.52, 0) == 1 and outputs.dcd_expected(0.48, 0) == 0
    assert outputs.dcd_expected(0.52, 1) == 0 and outputs.dcd_expected(0.48, 1) == 1
    with pytest.raises(ValueError):
        outputs.dcd_expected(0.5, 0)
    expected = [0, 1, 1, 0]
    assert outputs.count_wrong(expected, [0, 1, 1, 0]) == 0
    assert outputs.count_wrong(expected, [1, 0, 0, 1]) == 4
    with pytest.raises(ValueError):
        outputs.count_wrong(expected, [0, 1])


def test_level():
    t = np.array([0.0, 1e-9, 2e-9])
    v = np.array([0.0, 0.7, 0.35])
    assert outputs.level(t, v, 0.7, 1e-9) == 1 and outputs.level(t, v, 0.7, 0.0) == 0
    with pytest.raises(ValueError):
        outputs.level(t, v, 0.7, 2e-9)
    with pytest.raises(ValueError):
        outputs.level(t, v, 0.7, 3e-9)


def test_stitch_known():
    pieces = [([0, 1, 2], [0.60, 0.59, 0.58]), ([2, 3, 4], [0.50, 0.49, 0.47])]
    assert np.allclose(outputs.stitch(pieces), [0.60, 0.59, 0.58, 0.57, 0.55])
    # each step stays its own buffer's, so the worst step is the second piece's last
    assert outputs.worst_step(outputs.stitch(pieces)) == pytest.approx(0.02)


def test_stitch_refuses_garbled():
    with pytest.raises(ValueError):
        outputs.stitch([([0, 1, 2], [0.6, 0.59, 0.58]), ([3, 4], [0.5, 0.49])])      # no shared code
    with pytest.raises(ValueError):
        outputs.stitch([([0, 2], [0.6, 0.58])])
    with pytest.raises(ValueError):
        outputs.stitch([([0, 1], [0.6, np.nan])])
    with pytest.raises(ValueError):
        outputs.stitch([])


def test_trim_for_known_and_both_orders():
    table = [0.58 - 0.004 * c for c in range(32)]            # falls 0.4 % a code; 0.516 at mid code
    assert outputs.trim_for(table, 16, [0.49, 0.49], 0.48) == 18
    assert outputs.trim_for(table, 16, [0.49, 0.49], 0.52) == 8
    # the phases' own mid duties set the scale, in either order
    assert outputs.trim_for(table, 16, [0.50, 0.48], 0.48) == outputs.trim_for(table, 16, [0.48, 0.50], 0.48)
    with pytest.raises(ValueError):
        outputs.trim_for(table, 40, [0.49], 0.48)
    with pytest.raises(ValueError):
        outputs.trim_for([0.5, float("nan")], 0, [0.49], 0.48)


def test_mean_level_known():
    period = 250e-12
    square = ([0.0, 1e-12, 119e-12, 121e-12, 249e-12, period], [0.0, 0.7, 0.7, 0.0, 0.0, 0.0])
    assert outputs.mean_level(square, period) == pytest.approx(0.7 * 119.5 / 250, rel=1e-4)
    with pytest.raises(ValueError):
        outputs.mean_level(square, 2 * period)


def _outputs_bench():
    spec = importlib.util.spec_from_file_location("outputs_bench", ROOT / "benches" / "outputs.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def _write_dcd_run(folder, bench, levels, md_duty, vdd=0.7):
    """A detector run as the bench writes it: one CLK edge, each detector's OUT, and for the CHOP = 0
    detectors the comparator input and the restored phase (a square wave of md_duty at 4 GHz)."""
    period = 250e-12
    t = np.arange(0, bench.DECIDE + bench.READ_AFTER + 0.1e-9, 0.5e-12)
    clk = np.where(t >= bench.DECIDE, vdd, 0.0)
    columns, names = [clk], ["v(clk)"]
    for (name, _, _, _), level in zip(bench.detectors(), levels):
        columns.append(np.where(t >= bench.DECIDE + 0.2e-9, level * vdd, (1 - level) * vdd))
        names.append(f"v(out_{name})")
    for name, _, _, chop in bench.detectors():
        if chop == 0:
            columns.append(0.35 + 1e-4 * np.sin(2 * np.pi * t / period))
            columns.append(np.where((t % period) < md_duty * period, vdd, 0.0))
            columns.append(np.full_like(t, vdd / 2))
            names += [f"v({name}.inp)", f"v({name}.mx)", f"v({name}.h)"]
    folder.mkdir(parents=True, exist_ok=True)
    with (folder / "outputs_dcd.dat").open("w") as stream:
        stream.write(" ".join(["time"] + names) + "\n")
        np.savetxt(stream, np.column_stack([t] + columns), fmt="%.9e")
    return period


def _phases(low, high):
    return [[(None, duty, duty * 0.7)] * 4 for duty in (low, high)]


def test_measure_dcd_takes_the_measured_duties(tmp_path):
    bench = _outputs_bench()
    right = [outputs.dcd_expected(duty, chop) for _, duty, _, chop in
             [(n, (0.495, 0.505)[d], s, c) for n, d, s, c in bench.detectors()]]
    assert len(right) == 16 and sum(right) == 8
    period = _write_dcd_run(tmp_path, bench, right, 0.51)
    expected, got, ripples, errors = bench.measure_dcd(tmp_path, 0.7, period, _phases(0.495, 0.505))
    assert expected == right and got == right
    assert outputs.count_wrong(expected, got) == 0
    assert max(ripples) == pytest.approx(2e-4, rel=0.1)
    # the restored phase reads 51 %: 1.5 points above the 49.5 % sets and 0.5 above the 50.5 % ones
    assert sorted(set(round(e * 1000) for e in errors)) == [5, 15]
    # the same decisions on phases whose duties lie the other way are all wrong
    _write_dcd_run(tmp_path, bench, right, 0.51)
    expected, got, _, _ = bench.measure_dcd(tmp_path, 0.7, period, _phases(0.505, 0.495))
    assert outputs.count_wrong(expected, got) == 16
    with pytest.raises(ValueError):
        bench.measure_dcd(tmp_path, 0.7, period, _phases(0.495, 0.505))     # the file was read and removed


def test_measure_dcd_refuses_an_unresolved_output(tmp_path):
    bench = _outputs_bench()
    levels = [0.5] + [1] * 15
    period = _write_dcd_run(tmp_path, bench, levels, 0.5)
    with pytest.raises(ValueError):
        bench.measure_dcd(tmp_path, 0.7, period, _phases(0.495, 0.505))


def test_next_code_moves_the_right_way():
    slow = outputs.next_code([(2, 16, 64, 3.769e9)], 4e9, 34.0, 1.37)
    fast = outputs.next_code([(2, 16, 64, 4.25e9)], 4e9, 34.0, 1.37)
    assert slow[0] == 2 and fast[0] == 2
    slow_load, fast_load = slow[1] + slow[2] / 121, fast[1] + fast[2] / 121
    # period in proportion to 34 + load: 50.53 x 3.769 / 4 - 34 = 13.61, and 50.53 x 4.25 / 4 - 34 = 19.69
    assert slow_load == pytest.approx(13.61, abs=0.02) and fast_load == pytest.approx(19.69, abs=0.02)
    # a second try in the range replaces the fixed load by the line through both tries
    tried = [(2, 16, 64, 3.769e9), (2, 13, 74, 3.95e9)]
    c, f = outputs.next_code(tried, 4e9, 34.0, 1.37)[1:]
    x1, x2 = 16 + 64 / 121, 13 + 74 / 121
    want = x2 + (1 / 4e9 - 1 / 3.95e9) / ((1 / 3.95e9 - 1 / 3.769e9) / (x2 - x1))
    assert c + f / 121 == pytest.approx(want, abs=0.01)


def test_next_code_changes_range_and_refuses_garbled():
    # far too slow in R0: R1 lands nearest mid-scale
    assert outputs.next_code([(0, 16, 64, 2.9e9)], 4e9, 34.0, 1.37)[0] == 1
    assert outputs.next_code([(3, 16, 64, 5.6e9)], 4e9, 34.0, 1.37)[0] == 2
    with pytest.raises(ValueError):
        outputs.next_code([], 4e9, 34.0, 1.37)
    with pytest.raises(ValueError):
        outputs.next_code([(2, 16, 64, float("nan"))], 4e9, 34.0, 1.37)
    with pytest.raises(ValueError):
        outputs.next_code([(0, 16, 64, 0.5e9)], 4e9, 34.0, 1.37)      # no range reaches 4 GHz


def _clock(period=250e-12, high=120e-12, edge=8e-12):
    t = np.linspace(0, period, 1001)
    distance = np.minimum(np.abs(t - period / 2), np.abs(t - period / 2 - period))
    return t, 0.35 + 0.35 * np.tanh((high / 2 - distance) / edge)


def test_crossing_duty_and_move_fall():
    period = 250e-12
    clock = _clock(period)
    assert outputs.crossing_duty(clock, period, 0.7) == pytest.approx(0.48, abs=1e-4)
    inverted = (clock[0], 0.7 - clock[1])
    assert outputs.crossing_duty(inverted, period, 0.7) == pytest.approx(0.52, abs=1e-4)
    for target in (0.475, 0.495):
        grid, moved = outputs.move_fall(clock, period, 0.7, target)
        assert outputs.crossing_duty((grid, moved), period, 0.7) == pytest.approx(target, abs=2e-4)
        rise = wave.crossings(grid, moved, 0.35, "rise")
        assert rise.size == 1 and rise[0] == pytest.approx(period / 2 - 60e-12, abs=0.2e-12)
    with pytest.raises(ValueError):
        outputs.move_fall(clock, period, 0.7, 0.60)                    # more than the levels allow
    with pytest.raises(ValueError):
        outputs.crossing_duty((clock[0], np.full_like(clock[0], 0.7)), period, 0.7)


def test_window_mean_known():
    t = np.linspace(0, 1e-9, 1001)
    assert outputs.window_mean(t, 2 * t / 1e-9, 0.25e-9, 0.75e-9) == pytest.approx(1.0, rel=1e-6)
    with pytest.raises(ValueError):
        outputs.window_mean(t, t, 0.5e-9, 2e-9)


def test_ladder_start_known():
    period = 250e-12
    t = np.linspace(0, period, 1025)[:-1]
    high_first = np.fft.rfft(np.where(t < period / 2, 0.7, 0.0)) / t.size
    low_first = np.fft.rfft(np.where(t < period / 2, 0.0, 0.7)) / t.size
    # the first section integrates: 0.35 V for a quarter period over 3 ns, below its mean at a rising edge
    first, second = outputs.ladder_start(high_first[:300], period, 100e3, 30e-15)
    assert first == pytest.approx(-0.35 * period / 4 / 3e-9, rel=0.01) and abs(second) < 2e-5
    assert outputs.ladder_start(low_first[:300], period, 100e3, 30e-15)[0] == pytest.approx(-first, rel=1e-6)
    with pytest.raises(ValueError):
        outputs.ladder_start(high_first[:1], period, 100e3, 30e-15)
