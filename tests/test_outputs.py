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


def _write_dcd_run(folder, bench, levels, vdd=0.7):
    t = np.arange(0, 120e-9, 0.05e-9)
    edges = [bench.FIRST_DECISION + k * bench.CLK_PERIOD for k in range(4)]
    clk = np.zeros_like(t)
    out = np.zeros_like(t)
    for edge, level in zip(edges, levels):
        clk[(t >= edge) & (t < edge + bench.CLK_PERIOD / 2)] = vdd
        out[t >= edge + 1e-9] = level * vdd
    inp = 0.35 + 1e-4 * np.sin(2 * np.pi * t / 250e-12)
    folder.mkdir(parents=True, exist_ok=True)
    with (folder / "outputs_dcd.dat").open("w") as stream:
        stream.write("time v(clk) v(out) v(xdcd.inp) v(xdcd.inn)\n")
        np.savetxt(stream, np.column_stack([t, clk, out, inp, np.full_like(t, 0.35)]), fmt="%.6e")


def test_measure_dcd_takes_the_measured_duties(tmp_path):
    bench = _outputs_bench()
    _write_dcd_run(tmp_path, bench, [0, 1, 1, 0])
    expected, got, ripples = bench.measure_dcd(tmp_path, 0.7, [0.479, 0.522, 0.479, 0.522])
    assert expected == [0, 1, 1, 0] and got == [0, 1, 1, 0]
    assert outputs.count_wrong(expected, got) == 0
    assert max(ripples) == pytest.approx(2e-4, rel=0.05)
    # the same decisions on phases whose duties lie the other way are all wrong
    _write_dcd_run(tmp_path, bench, [0, 1, 1, 0])
    expected, got, _ = bench.measure_dcd(tmp_path, 0.7, [0.522, 0.479, 0.522, 0.479])
    assert outputs.count_wrong(expected, got) == 4
    with pytest.raises(ValueError):
        bench.measure_dcd(tmp_path, 0.7, [0.48] * 4)                     # the file was read and removed
