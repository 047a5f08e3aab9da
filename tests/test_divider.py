import importlib.util
from pathlib import Path

import numpy as np
import pytest

from azq import divider as dv

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).with_name("cases")


def test_counts_known_and_factor_of_two():
    clock = np.arange(0, 100) * 1e-9                       # input edges every 1 ns
    out = 0.3e-9 + np.arange(0, 6) * 16e-9                 # output every 16 input cycles
    counts = dv.counts_between(out, clock)
    assert counts.tolist() == [16] * 5
    assert dv.wrong_counts(counts, 16) == 0
    assert dv.wrong_counts(counts, 8) == 5                 # a factor of 2 shows in every interval
    halved = dv.counts_between(0.3e-9 + np.arange(0, 11) * 8e-9, clock)
    assert dv.wrong_counts(halved, 16) == 10


def test_one_missed_edge_is_one_wrong_count():
    clock = np.arange(0, 100) * 1e-9
    out = np.delete(0.3e-9 + np.arange(0, 6) * 16e-9, 3)   # one output edge missing
    counts = dv.counts_between(out, clock)
    assert counts.tolist() == [16, 16, 32, 16]
    assert dv.wrong_counts(counts, 16) == 1


def test_cycles_after_reset():
    clock = np.arange(0, 50) * 1e-9
    assert dv.cycles_after(2.5e-9, 5.2e-9, clock) == 3     # edges at 3, 4, 5 ns
    assert dv.cycles_after(2.5e-9, 5.0e-9, clock) == 3     # an edge on the output's time counts
    with pytest.raises(ValueError):
        dv.cycles_after(5.2e-9, 2.5e-9, clock)


def test_delay_after_the_right_edge():
    period = 250e-12
    rise = np.arange(0, 40) * period                       # retiming edges (IN rising)
    fall = rise + period / 2                               # the other edge
    divr = rise[4::16] + 44e-12
    assert np.allclose(dv.delays_after(divr, rise), 44e-12)
    # measured from the swapped edge, the delay is off by half a period
    assert np.allclose(dv.delays_after(divr, fall), 44e-12 + period / 2)
    with pytest.raises(ValueError):
        dv.delays_after(np.array([-1e-12]), rise)


def test_aperture_margin_either_side():
    period = 250e-12
    clock = np.arange(0, 20) * period
    assert dv.aperture_margin(clock[2:5] + 30e-12, clock) == pytest.approx(30e-12)   # hold side
    assert dv.aperture_margin(clock[2:5] + 200e-12, clock) == pytest.approx(50e-12)  # setup side
    mixed = np.sort(np.concatenate((clock[2:4] + 100e-12, clock[6:8] + 220e-12)))
    assert dv.aperture_margin(mixed, clock) == pytest.approx(30e-12)
    with pytest.raises(ValueError):
        dv.aperture_margin(np.array([clock[-1] + 10e-12]), clock)               # not enclosed


def test_duty_and_swapped_edges():
    period = 4e-9
    rise = np.arange(0, 5) * period
    fall = rise[:-1] + 0.3 * period
    assert np.allclose(dv.duty_cycles(rise, fall), 0.3)
    # the same wave read with its edges swapped has the complementary duty
    rise2, fall2 = fall, rise[1:]
    assert np.allclose(dv.duty_cycles(rise2, fall2), 0.7)
    with pytest.raises(ValueError):
        dv.duty_cycles(rise, np.sort(np.concatenate((fall, fall + 0.1 * period))))  # two falls a period


def test_least_both_orders():
    assert dv.least([0.5, 0.3, 0.4]) == 0.3
    assert dv.least([0.4, 0.3, 0.5][::-1]) == 0.3
    assert dv.least([0.3, 0.5]) == dv.least([0.5, 0.3])
    with pytest.raises(ValueError):
        dv.least([])
    with pytest.raises(ValueError):
        dv.least([0.3, float("nan")])


def test_power_known():
    t = np.linspace(0, 10e-9, 1001)
    current = np.full_like(t, -1e-3)                       # the source delivers 1 mA
    assert dv.mean_power(t, current, 1e-9, 9e-9, 0.7) == pytest.approx(0.7e-3)
    with pytest.raises(ValueError):
        dv.mean_power(t, current, 1e-9, 11e-9, 0.7)
    with pytest.raises(ValueError):
        dv.mean_power(t, current[:-1], 1e-9, 9e-9, 0.7)


def test_missing_or_garbled_edges():
    with pytest.raises(ValueError):
        dv.counts_between([], np.arange(10.0))
    with pytest.raises(ValueError):
        dv.counts_between([1.0, 3.0], [2.0, 1.0, 4.0])      # edges out of order
    with pytest.raises(ValueError):
        dv.counts_between([0.5, 20.0], np.arange(10.0))     # outside the input's span
    with pytest.raises(ValueError):
        dv.wrong_counts([], 16)


# ---- the bench's measure() on a synthetic run: an ideal divider by 16 at 4 GHz

def _bench():
    spec = importlib.util.spec_from_file_location("divider_bench", ROOT / "benches" / "divider.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def _square(t, rises, falls, vdd, edge=10e-12, start_high=False):
    """A 0/vdd wave with linear edges of the given width centred on the edge times."""
    level = 1.0 if start_high else 0.0
    out = np.full_like(t, level)
    for when, to in sorted([(x, 1.0) for x in rises] + [(x, 0.0) for x in falls]):
        ramp = np.clip((t - when) / edge + 0.5, 0, 1)
        out = np.where(t >= when - edge / 2, level + (to - level) * ramp, out)
        level = to
    return out * vdd


def _write_run(folder, m=16, f_in=4e9, delay=44e-12, vdd=0.7, miss=False, skew=(0.0, 0.0)):
    period = 1 / f_in
    t = np.arange(0, 12e-9, 1e-12)
    k = np.arange(0, int(12e-9 / period) + 1)
    in_rise, in_fall = 100e-12 + k * period, 100e-12 + k * period + period / 2
    t_rst = 100e-12 + 2 * period + 0.8 * period
    ck0b_rise = in_rise + 15e-12
    a0b_rise = in_fall[1::2] + 25e-12                       # A0 falls one input cycle after it rose
    n0 = np.searchsorted(in_fall, t_rst)                      # first falling edge after reset
    div_r = in_fall[n0::m] + 80e-12
    div_f = div_r[:-1] + m / 2 * period
    divr_r = in_rise[n0 + 3::m] + delay
    if miss:
        divr_r = np.delete(divr_r, 1)
    divr_f = np.array([r + m / 2 * period for r in divr_r])
    qbr1_r = a0b_rise[np.searchsorted(a0b_rise, div_r)] + 20e-12
    qbr1_f = a0b_rise[np.searchsorted(a0b_rise, div_f)] + 20e-12
    cols = {
        "v(in)": _square(t, in_rise, in_fall, vdd),
        "v(xdut.xout.ckb)": _square(t, ck0b_rise, ck0b_rise + period / 2, vdd),
        "v(xdut.a0b)": _square(t, a0b_rise, a0b_rise + period, vdd),
        "v(xdut.divi)": _square(t, div_r - 70e-12, div_f - 70e-12, vdd),
        "v(xdut.qbr1)": _square(t, qbr1_f, qbr1_r, vdd, start_high=True),
        "v(div)": _square(t, div_r, div_f, vdd),
        "v(div4)": np.zeros_like(t),
        "v(divr)": _square(t, divr_r, divr_f, vdd),
        "v(divrb)": _square(t, divr_f + skew[1], divr_r + skew[0], vdd, start_high=True),
        "v(rst)": _square(t, [], [t_rst], vdd, start_high=True),
        "i(vdut)": np.full_like(t, -10e-6),
    }
    folder.mkdir(parents=True, exist_ok=True)
    with (folder / "waves.dat").open("w") as stream:
        stream.write(" ".join(["time"] + list(cols)) + "\n")
        np.savetxt(stream, np.column_stack([t] + list(cols.values())), fmt="%.6e")
    return {"name": "m16", "m": m, "cnt": 0, "f_in": f_in, "t_set": 0.0, "t_end": 12e-9}


def test_bench_measure_known_answer(tmp_path):
    bench = _bench()
    case = _write_run(tmp_path)
    out = bench.measure(case, bench.read_run(tmp_path), 0.7)
    assert out["wrong"] == 0
    assert out["f_in"] == pytest.approx(4e9, rel=1e-3)
    assert all(c == 16 for c in out["counts"][0] + out["counts"][1])
    assert out["delay"] == pytest.approx(44e-12, abs=1e-12)
    assert out["duty"] == pytest.approx(0.5, abs=0.01)
    assert out["power"] == pytest.approx(7e-6, rel=1e-3)
    # DIVI moves 10 ps after an IN fall that is 15 ps before A0B's rise; QBR1 moves 45 ps after an IN fall,
    # 95 ps before the next CK0B rise (T/2 - 45 ps + 15 ps)
    assert out["margin_r1"] == pytest.approx(15e-12, abs=0.5e-12)
    assert out["margin_r2"] == pytest.approx(95e-12, abs=0.5e-12)
    assert out["first_div"] == 1 and out["first_divr"] == 3   # IN falling edges up to each first edge


def test_bench_measure_skew_both_edges(tmp_path):
    bench = _bench()
    out = bench.measure(_write_run(tmp_path), bench.read_run(tmp_path), 0.7)
    assert out["skew"] == pytest.approx(0.0, abs=0.05e-12) and out["skew_fall"] == pytest.approx(0.0, abs=0.05e-12)
    # DIVRB falls 2 ps before DIVR rises and rises 1 ps after DIVR falls
    out = bench.measure(_write_run(tmp_path, skew=(-2e-12, 1e-12)), bench.read_run(tmp_path), 0.7)
    assert out["skew"] == pytest.approx(-2e-12, abs=0.05e-12)
    assert out["skew_fall"] == pytest.approx(1e-12, abs=0.05e-12)
    assert out["wrong"] == 0


def test_slowest_case_either_order():
    bench = _bench()
    probed = {0: [(31, 127, 1.5e9), (0, 0, 3.0e9)], 1: [(31, 127, 2.1e9), (0, 0, 4.1e9)]}
    case = bench.slowest_case(probed)
    assert case["code"] == (0, 31, 127) and case["f_in"] == 1.5e9 and case["cnt"] == 1
    probed = {1: [(0, 0, 4.1e9), (31, 127, 1.4e9)], 0: [(0, 0, 3.0e9), (31, 127, 1.5e9)]}
    assert bench.slowest_case(probed)["code"] == (1, 31, 127)
    with pytest.raises(ValueError):
        bench.slowest_case({})


def test_bench_measure_missed_retimed_edge(tmp_path):
    bench = _bench()
    case = _write_run(tmp_path, miss=True)
    try:
        out = bench.measure(case, bench.read_run(tmp_path), 0.7)
    except ValueError:
        return                                             # refusing the run is also a failure shown
    assert out["wrong"] > 0


def test_bench_measure_refuses_garbled_file(tmp_path):
    bench = _bench()
    garbled = CASES / "divider_garbled.dat"
    (tmp_path / "waves.dat").write_text(garbled.read_text())
    with pytest.raises(ValueError):
        bench.read_run(tmp_path)
    with pytest.raises(ValueError):
        bench.read_run(tmp_path / "absent")


def _linear(t_fast, slope):
    """Three probed codes of a ring whose period is exactly linear in load."""
    return [(c, f, 1.0 / (t_fast + slope * dv.load(c, f))) for c, f in ((31, 127), (16, 64), (0, 0))]


def test_ring_code_known():
    probed = {0: _linear(260e-12, 6e-12), 1: _linear(200e-12, 4.5e-12)}
    r, c, f, predicted = dv.ring_code(probed, 3.0e9, 0.03)
    assert predicted == pytest.approx(3.0e9, rel=2e-4)
    slope = 6e-12 if r == 0 else 4.5e-12
    t_fast = 260e-12 if r == 0 else 200e-12
    assert 1.0 / (t_fast + slope * dv.load(c, f)) == pytest.approx(3.0e9, rel=2e-4)
    # 3.0 GHz lies in both ranges; range 0 holds it at load 12.2, range 1 at 29.6: mid-scale wins
    assert r == 0 and c == 12


def test_ring_code_unreachable_and_near():
    probed = {0: _linear(260e-12, 6e-12)}
    with pytest.raises(dv.Unreachable):
        dv.ring_code(probed, 1.0e9, 0.03)
    top = 1.0 / 260e-12
    assert dv.ring_code(probed, 1.02 * top, 0.03)[1:3] == (0, 0)
    with pytest.raises(dv.Unreachable):
        dv.ring_code(probed, 1.05 * top, 0.03)


def test_ring_code_refuses_garbled():
    with pytest.raises(ValueError):
        dv.ring_code({0: _linear(260e-12, 6e-12)[:1]}, 3e9, 0.03)
    rising = [(c, f, 1.0 / h) for c, f, h in _linear(260e-12, 6e-12)]
    with pytest.raises(ValueError):
        dv.ring_code({0: [(c, f, 1e20 * h) for c, f, h in rising]}, 3e9, 0.03)
    with pytest.raises(ValueError):
        dv.ring_code({0: [(31, 127, float("nan"))] + _linear(260e-12, 6e-12)[1:]}, 3e9, 0.03)
    with pytest.raises(ValueError):
        dv.ring_code({}, 3e9, 0.03)


def test_held_pwl_known():
    assert dv.held_pwl([(0.0, 0), (1e-9, 1)], 0.7) == "pwl(0.000000e+00 0 1.000000e-09 0 1.020000e-09 0.7)"
    assert dv.held_pwl([(0.0, 1), (1e-9, 1)], 0.7) == "pwl(0.000000e+00 0.7)"
    with pytest.raises(ValueError):
        dv.held_pwl([(1e-9, 1)], 0.7)
    with pytest.raises(ValueError):
        dv.held_pwl([(0.0, 1), (2e-9, 0), (1e-9, 1)], 0.7)


def test_ring_code_from_two_points():
    probed = {0: _linear(260e-12, 6e-12)[::2]}
    r, c, f, predicted = dv.ring_code(probed, 3.0e9, 0.03)
    assert (r, c) == (0, 12) and predicted == pytest.approx(3.0e9, rel=2e-4)


def test_period_guess_covers_the_ring():
    assert dv.period_guess(0, 31, 127) == pytest.approx(1.2e-9)
    assert dv.period_guess(2, 31, 127) == pytest.approx(1.2e-9 / 1.69)
    assert dv.period_guess(2, 0, 0) == pytest.approx(1.2e-9 / 1.69 / 1.8)
    # every range end measured at tt (1.585-8.763 GHz) lies inside its guess
    measured = {(0, 31, 127): 1.585e9, (0, 0, 0): 3.465e9, (3, 31, 127): 4.088e9, (3, 0, 0): 8.763e9}
    for code, hz in measured.items():
        assert dv.period_guess(*code) > 1 / hz


def _sine(period, cycles=4, step=1e-12, vdd=0.7, drift=0.0):
    t = np.arange(0, cycles * period, step)
    phase = 2 * np.pi * t / period * (1 + drift * t / t[-1])
    return t, vdd / 2 * (1 - np.cos(phase))


def test_simplify_keeps_the_shape():
    t, v = _sine(250e-12)
    k = dv.simplify(t, v, 1e-3)
    assert k[0] == 0 and k[-1] == t.size - 1
    assert k.size < t.size / 4
    assert np.max(np.abs(np.interp(t, t[k], v[k]) - v)) <= 1e-3 + 1e-12
    assert dv.simplify(t, v, 1e-4).size > k.size
    with pytest.raises(ValueError):
        dv.simplify(t[::-1], v)


def test_one_period_known():
    t, v = _sine(250e-12)
    period, ((times, volts), (times2, volts2)) = dv.one_period(t, v, [v, 0.7 - v], 0.7, 0, t[-1])
    assert period == pytest.approx(250e-12, rel=1e-4)
    assert times[0] == 0 and times[-1] == pytest.approx(period)
    assert volts[0] == pytest.approx(0.35, abs=1e-3) and volts[-1] == volts[0]
    assert np.interp(period / 4, times, volts) == pytest.approx(0.7, abs=2e-3)
    assert np.interp(period / 4, times2, volts2) == pytest.approx(0.0, abs=2e-3)   # the inverted wave
    with pytest.raises(ValueError):
        dv.one_period(t, v, [v], 0.7, 0, 1.5 * 250e-12)                             # not two periods


def test_one_period_refuses_an_unsettled_ring():
    t, v = _sine(250e-12, cycles=6, drift=0.1)
    with pytest.raises(ValueError):
        dv.one_period(t, v, [v], 0.7, 0, t[-1])


def _evaluate(expression, times):
    """Value of a B source's expression at each time, with ngspice's u() (0 at and below 0)."""
    namespace = {"cos": np.cos, "sin": np.sin, "u": lambda x: np.where(x > 0, 1.0, 0.0)}
    return np.array([eval(expression, namespace | {"time": t}) for t in times])  # noqa: S307


def test_harmonics_follow_a_ring_like_wave():
    period = 250e-12
    t = np.linspace(0, period, 501)
    shaped = 0.35 + 0.45 * np.tanh(2.5 * np.sin(2 * np.pi * t / period))  # flat tops, steep edges
    template = (t, shaped)
    coefficients = dv.harmonics(template, period, 1e-3)
    assert 3 < coefficients.size < 40
    expression = dv.fourier_text(coefficients, period, 1e-9)
    times = 1e-9 + np.linspace(0, 3 * period, 61)
    assert np.max(np.abs(_evaluate(expression, times) - np.interp((times - 1e-9) % period, *template))) < 2e-3
    with pytest.raises(ValueError):
        dv.harmonics(template, period, 1e-9, most=5)


def test_fourier_text_known_sine():
    period = 250e-12
    t = np.linspace(0, period, 201)
    template = (t, 0.35 + 0.3 * np.sin(2 * np.pi * t / period))
    coefficients = dv.harmonics(template, period, 1e-4)
    assert coefficients.size == 2
    expression = dv.fourier_text(coefficients, period, 0.0)
    assert _evaluate(expression, [period / 4, 3 * period / 4]) == pytest.approx([0.65, 0.05], abs=1e-4)


def test_fourier_source_switches_pieces():
    period = 250e-12
    t = np.linspace(0, period, 201)
    low = dv.harmonics((t, 0.2 + 0.0 * t), period)
    high = dv.harmonics((t, 0.5 + 0.0 * t), period)
    lines = dv.fourier_source("in", [(0.0, 1e-9, low, period), (1e-9, 3e-9, high, period)])
    assert lines[0] == "Bin in_s 0 V="
    expression = "".join(line[2:] for line in lines[1:])
    assert _evaluate(expression, [0.0, 0.5e-9, 2e-9, 5e-9]) == pytest.approx([0.2, 0.2, 0.5, 0.5], abs=1e-9)
    with pytest.raises(ValueError):
        dv.fourier_source("in", [(0.0, 1e-9, low, period), (1.5e-9, 3e-9, high, period)])


def test_lay_out_known():
    segments = dv.lay_out([(1, 31, 127), (1, 0, 0), (2, 31, 127)], lambda r, c, f: 200e-12 if c else 100e-12,
                          0.5, 1.4, 0.5e-9, t_start=0.0)
    assert [s.t0 for s in segments] == pytest.approx([0.0, 0.88e-9, 1.07e-9])
    assert [s.settle for s in segments] == pytest.approx([0.6e-9, 0.05e-9, 0.6e-9])
    assert segments[-1].t1 == pytest.approx(1.07e-9 + 0.6e-9 + 0.28e-9)
    with pytest.raises(ValueError):
        dv.lay_out([(0, 31, 127)], lambda *_: 0.0, 0.5, 1.4, 0.5e-9)
