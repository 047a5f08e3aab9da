"""Tests of the model's measurements (tools/azq/model.py) on a cold start in miniature.

tests/cases/model_events_vcd.txt (a small event dump in VCD text form): M = 16, enable at 20 ns; states 6 (100 ns), 7 (200), 8 (300), 9, 10;
codes written at 110, 290 and 304 ns; lock up at 600, down at 650, up at 700 ns for good; DIVR 30 ps
late until 740 ns, then 3 +- 1 ps. tests/cases/model_freq.txt: 4.00 GHz, but 3.96 GHz over 110..200 ns
(the fitted code) and 4.02 GHz over 290..304 ns (the estimate's code).
"""

from pathlib import Path

import numpy as np
import pytest

from azq import model

CASES = Path(__file__).resolve().parent / "cases"
VCD = CASES / "model_events_vcd.txt"
FREQ = CASES / "model_freq.txt"


def test_estimate_error_known_answer():
    vcd = model.read_vcd(VCD)
    t, f = model.read_freq(FREQ)
    w = model.estimate_window(vcd, model.S_CORRECT)
    assert w[0] == pytest.approx(291e-9) and w[1] == pytest.approx(300e-9)
    assert model.est_error_pct(t, f, *w, 16) == pytest.approx(0.5, abs=1e-9)       # +0.5 %, not -0.5 or 1.0
    w = model.estimate_window(vcd, model.S_CNTE)
    assert model.est_error_pct(t, f, *w, 16) == pytest.approx(-1.0, abs=1e-9)
    # the same frequencies against another M: relative to M x 250 MHz
    assert model.est_error_pct(t, f, *w, 12) == pytest.approx(100 * (3.96 / 3.0 - 1), abs=1e-9)


def test_analyse_known_answer():
    result = model.analyse_files(VCD, FREQ, 16)
    assert result["est_err_pct"] == pytest.approx(0.5, abs=1e-9)
    assert result["fit_err_pct"] == pytest.approx(-1.0, abs=1e-9)
    assert result["lock_us"] == pytest.approx(0.720, abs=1e-6)
    assert result["pe_final_ps"] == pytest.approx(3.0, abs=1.01)


def test_analyse_without_lock(tmp_path):
    # the lock flag never rises: strict analysis fails, lenient keeps the estimate and says why
    text = VCD.read_text()
    nolock = tmp_path / "nolock.vcd"
    nolock.write_text(text.replace("\n1%\n", "\n0%\n"))
    with pytest.raises(model.ModelError):
        model.analyse_files(nolock, FREQ, 16)
    result = model.analyse_files(nolock, FREQ, 16, need_lock=False)
    assert result["lock_us"] is None and "lock flag" in result["lock_error"]
    assert result["est_err_pct"] == pytest.approx(0.5, abs=1e-9)


def test_phase_error_sign_and_size():
    ref = np.array([0.0, 4e-9, 8e-9])
    div = np.array([10e-12, 4e-9 + 20e-12, 8e-9 - 30e-12])
    assert model.phase_error(ref, div) == pytest.approx([10e-12, 20e-12, -30e-12])


def test_lock_time_needs_flag_and_band():
    t_ref = np.arange(400) * model.T_REF
    pe = np.where(t_ref < 1.0e-6, 40e-12, 2e-12)
    t_end = t_ref[-1] + model.T_REF
    # the flag up early: the phase error decides
    assert model.lock_time(0.0, [0.0, 0.5e-6], [0, 1], t_ref, pe, t_end) == pytest.approx(1.0e-6)
    # the flag up late: the flag decides; enable time is subtracted
    assert model.lock_time(0.1e-6, [0.0, 1.2e-6], [0, 1], t_ref, pe, t_end) == pytest.approx(1.1e-6)
    # a flag that drops at the end, or a phase error out of band at the end, is no lock
    with pytest.raises(model.ModelError):
        model.lock_time(0.0, [0.0, 0.5e-6, 1.5e-6], [0, 1, 0], t_ref, pe, t_end)
    bad = pe.copy()
    bad[-1] = 30e-12
    with pytest.raises(model.ModelError):
        model.lock_time(0.0, [0.0, 0.5e-6], [0, 1], t_ref, bad, t_end)
    # lock too near the end of the run
    with pytest.raises(model.ModelError):
        model.lock_time(0.0, [0.0, 1.58e-6], [0, 1], t_ref, pe, t_end)


def test_worst_in_both_orders():
    assert model.worst({12: -2.0, 16: 1.0}) == (12, -2.0)
    assert model.worst({16: 1.0, 12: -2.0}) == (12, -2.0)
    assert model.worst({12: 1.2, 18: 1.9}, key=float) == (18, 1.9)
    assert model.worst({18: 1.9, 12: 1.2}, key=float) == (18, 1.9)
    with pytest.raises(model.ModelError):
        model.worst({})


def test_worst_lock_counts_no_lock_as_the_run():
    assert model.worst_lock({12: 1.47, 14: 1.65}, 2.2) == (14, 1.65)
    assert model.worst_lock({14: 1.65, 12: 1.47}, 2.2) == (14, 1.65)
    assert model.worst_lock({12: 1.47, 16: None}, 2.2) == (16, 2.2)
    assert model.worst_lock({16: None, 12: 1.47}, 2.2) == (16, 2.2)
    with pytest.raises(model.ModelError):
        model.worst_lock({12: 2.5}, 2.2)
    with pytest.raises(model.ModelError):
        model.worst_lock({}, 2.2)


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_vcd(tmp_path / "none.vcd")
    garbled = tmp_path / "garbled.vcd"
    garbled.write_text(VCD.read_text().replace("#20000000\n", "#2x0\n", 1))
    with pytest.raises(model.ModelError):
        model.read_vcd(garbled)
    unknown = tmp_path / "unknown.vcd"
    unknown.write_text(VCD.read_text() + "#999999999\n1~\n")
    with pytest.raises(model.ModelError):
        model.read_vcd(unknown)
    xval = tmp_path / "x.vcd"
    xval.write_text(VCD.read_text() + "#999999999\nx%\n")
    with pytest.raises(model.ModelError):
        model.read_vcd(xval)
    with pytest.raises(model.ModelError):
        model.read_freq(tmp_path / "none.txt")
    short = tmp_path / "short.txt"
    short.write_text(" time v(fghz)\n 0 4.0\n")
    with pytest.raises(model.ModelError):
        model.read_freq(short)
    # a run that never reached acquisition
    cut = tmp_path / "cut.vcd"
    text = VCD.read_text()
    cut.write_text(text[: text.index("#300000000\n")])
    with pytest.raises(model.ModelError):
        model.estimate_window(model.read_vcd(cut), model.S_CORRECT)


def fit_inputs():
    c = np.arange(32)
    period = np.array([[250e-12 + 5e-12 * k + 0.02e-12 * k * k for k in c] for _ in range(4)])
    period *= np.array([1.3, 1.15, 1.0, 0.88])[:, None]
    f0 = 4.0e9
    tables = {r: (c, 1.0 / (period[r] + 64 * 40e-15 + 30e-15), 64, 0) for r in range(4)}
    fine = {r: (f0, 40e-15 * f0 ** 2 * (1 + r)) for r in range(4)}
    prop = {r: (f0, 30e-15 * f0 ** 2) for r in range(4)}
    return period, tables, fine, prop


def test_card_and_fit():
    period, tables, fine, prop = fit_inputs()
    tables = {r: (t[0], 1.0 / (period[r] + 64 * 40e-15 * (1 + r) + 30e-15), 64, 0) for r, t in tables.items()}
    text, table, tf, tp = model.fit_card(tables, fine, prop, 0.01, 20e-12, 0.7, (0.2, 2e-9))
    assert "kfo=2.000000e-01" in text and "tfo=2.000000e-09" in text
    assert tf == pytest.approx([40e-15, 80e-15, 120e-15, 160e-15]) and tp[2] == pytest.approx(30e-15)
    assert table[2] == pytest.approx(period[2], rel=1e-9)
    assert text.startswith(".model azqdco azq_dco")
    assert f"t2_05={period[2][5]:.6e}" in text and "tplate=2.000000e-11" in text
    # every parameter of the Verilog-A file is written
    for name in model.va_parameters():
        assert f" {name}=" in text
    # the count-residual scale stretches every period
    _, table2, tf2, _ = model.fit_card(tables, fine, prop, 0.01, 20e-12, 0.7, (0.2, 2e-9), scale=1.01)
    assert table2[1][7] == pytest.approx(1.01 * table[1][7]) and tf2[3] == pytest.approx(1.01 * tf[3])


def test_fit_sparse_and_local():
    period, tables, fine, prop = fit_inputs()
    codes = [0, 8, 16, 24, 31]
    sparse = {r: (codes, 1.0 / period[r][codes], 0, 1) for r in range(4)}
    _, table, tf, tp = model.fit_card(sparse, fine, prop, 0.0, 0.0, 0.7, (0.2, 2e-9))
    assert table[1][7] == pytest.approx(period[1][7], rel=2e-3)
    assert table[1][16] == pytest.approx(period[1][16], rel=1e-12)
    # a code measured on its own, at UP = 0 and its own F, scales its range to pass through it
    local = {"r": 2, "c": 13, "f": 32, "freq": 1 / (table[2][13] + 1e-12 + 32 * tf[2] + tp[2])}
    _, table3, _, _ = model.fit_card(sparse, fine, prop, 0.0, 0.0, 0.7, (0.2, 2e-9), local=local)
    assert table3[2][13] - table[2][13] == pytest.approx(1e-12, abs=1e-16)
    ratio = 1 + 1e-12 / table[2][13]
    assert table3[2] == pytest.approx(table[2] * ratio, rel=1e-12)
    assert np.diff(table3[2]) == pytest.approx(np.diff(table[2]) * ratio, rel=1e-9)
    assert table3[1] == pytest.approx(table[1], rel=1e-15)
    with pytest.raises(model.ModelError):
        model.fit_card(sparse, fine, prop, 0.0, 0.0, 0.7, (0.2, 2e-9), local=dict(local, freq=1e13))
    # a sweep that misses C = 0, runs backwards, or gains of the wrong sign fail
    with pytest.raises(model.ModelError):
        model.fit_card({r: (codes[1:], 1.0 / period[r][codes[1:]], 0, 1) for r in range(4)}, fine, prop, 0, 0, 0.7, (0.2, 2e-9))
    with pytest.raises(model.ModelError):
        model.fit_card({r: (codes, period[r][codes] * 1e18, 0, 1) for r in range(4)}, fine, prop, 0, 0, 0.7, (0.2, 2e-9))
    with pytest.raises(model.ModelError):
        model.fit_card(sparse, {**fine, 2: (4e9, -1e6)}, prop, 0, 0, 0.7, (0.2, 2e-9))
    # a proportional step of the wrong sign is kept with its sign and size
    _, _, _, tp_neg = model.fit_card(sparse, fine, {r: (f, -d) for r, (f, d) in prop.items()}, 0, 0, 0.7, (0.2, 2e-9))
    assert tp_neg == pytest.approx(-tp, rel=1e-12) and tp_neg[2] == pytest.approx(-30e-15)
    with pytest.raises(model.ModelError):
        model.fit_card(sparse, fine, {**prop, 1: (4e9, float("nan"))}, 0, 0, 0.7, (0.2, 2e-9))
    with pytest.raises(model.ModelError):
        model.fit_card({0: sparse[0]}, fine, prop, 0, 0, 0.7, (0.2, 2e-9))
    with pytest.raises(model.ModelError):
        model.card(period[:3], [1e-15] * 4, [1e-15] * 4, 0, 0, 0.7, (0.0, 1e-9))


def test_range_taken_and_counted_ranges():
    f31 = {0: 1.53e9, 1: 2.11e9, 2: 2.91e9, 3: 4.07e9}
    assert model.range_taken(f31, 3.0e9) == 1 and model.range_taken(f31, 4.5e9) == 2
    assert model.range_taken(f31, 7.0e9) == 3
    with pytest.raises(model.ModelError):
        model.range_taken({0: 1.5e9, 1: 2.1e9, 2: 2.9e9}, 4e9)
    # C = 0 of the three corners: ranges 1..3 at tt, 2 and 3 at ss, 0 and 1 at ff
    ms = range(12, 19)
    tt = {0: 2.99e9, 1: 4.15e9, 2: 5.68e9, 3: 7.81e9}
    assert model.counted_ranges(tt, (0.45, 0.60), ms) == {1, 2, 3}
    assert model.counted_ranges({0: 1.84e9, 1: 2.59e9, 2: 3.57e9, 3: 4.95e9}, (0.45, 0.60), ms) == {2, 3}
    assert model.counted_ranges({0: 4.75e9, 1: 6.54e9, 2: 8.89e9, 3: 12.15e9}, (0.45, 0.60), ms) == {0, 1}
    # an exact ratio gives the one range that the count takes for each M
    exact = {r: f / 0.51 for r, f in f31.items()}
    assert model.counted_ranges(exact, (0.51, 0.51), ms) == {model.range_taken(f31, m * 250e6) for m in ms}
    with pytest.raises(model.ModelError):
        model.counted_ranges(tt, (0.6, 0.45), ms)
    with pytest.raises(model.ModelError):
        model.counted_ranges({0: 3e9}, (0.45, 0.60), ms)


def test_code_for():
    period, _, _, _ = fit_inputs()
    tf = np.full(4, 40e-15)
    c, f = model.code_for(period, tf, 2, period[2][10] + 50 * 40e-15)
    assert c == 10 and f == pytest.approx(50)
    assert model.code_for(period, tf, 2, period[2][0] - 1e-12) is None


def test_plate_settling_known():
    # period steps from 250 to 252 ps and settles with a 100 ps time constant; each period is the mean
    # of the settling over its own span
    t, edges, tau = 0.0, [0.0], 100e-12
    lag = tau / 250e-12 * (1 - np.exp(-250e-12 / tau))
    for _ in range(60):
        p = 252e-12 - 2e-12 * lag * np.exp(-t / tau)
        t += p
        edges.append(t)
    assert model.plate_settling(edges, 0.0, 250e-12) == pytest.approx(tau, rel=0.15)
    # a step the other way gives the same time constant, not a negative one
    t, edges = 0.0, [0.0]
    for _ in range(60):
        p = 248e-12 + 2e-12 * lag * np.exp(-t / tau)
        t += p
        edges.append(t)
    assert model.plate_settling(edges, 0.0, 250e-12) == pytest.approx(tau, rel=0.15)
    with pytest.raises(model.ModelError):
        model.plate_settling(edges[:5], 0.0, 250e-12)
    with pytest.raises(model.ModelError):
        model.plate_settling(np.arange(40) * 250e-12, 0.0, 250e-12)


def test_follow_delays():
    clock = np.arange(40) * 250e-12
    assert model.follow_delays(clock, clock[[16, 32]] + 40e-12, 250e-12) == pytest.approx(40e-12)
    with pytest.raises(model.ModelError):
        model.follow_delays(clock, [clock[16] + 40e-12, clock[32] + 140e-12], 250e-12)
    with pytest.raises(model.ModelError):
        model.follow_delays(clock, [], 250e-12)


def test_edge_time():
    t = np.linspace(0, 200e-12, 2001)
    v = np.clip((t - 50e-12) / 40e-12, 0, 1) * 0.7        # 0-100 % in 40 ps
    assert model.edge_time(t, v, 0.7, 70e-12) == pytest.approx(40e-12, rel=1e-3)
    with pytest.raises(model.ModelError):
        model.edge_time(t[:700], v[:700], 0.7, 70e-12)      # the record ends mid-rise
    with pytest.raises(model.ModelError):
        model.edge_time(t, np.zeros_like(t), 0.7, 70e-12)


def test_cycle_frequencies():
    ref = np.arange(4) * 4e-9
    dco = np.concatenate([np.arange(0, 4e-9, 1 / 4.0e9), 4e-9 + np.arange(0, 8e-9, 1 / 4.002e9)])
    f = model.cycle_frequencies(ref, dco)
    assert f[0] == pytest.approx(4.0e9, rel=1e-9) and f[1] == pytest.approx(4.002e9, rel=1e-9)
    with pytest.raises(model.ModelError):
        model.cycle_frequencies(ref, dco[:3])


def test_reference_points():
    pts = model.reference_points(1e-9, 0.7, 10e-9)
    rises = [t for (t, v), (t0, v0) in zip(pts[1:], pts[:-1]) if v > v0]
    assert len(rises) == 3 and rises[0] == pytest.approx(1e-9 + 1e-12)
    pts = model.reference_points(0, 0.7, 20e-9, loading=(0.2e-9,), aligned=[9e-9, 13e-9])
    rises = [t for (t, v), (t0, v0) in zip(pts[1:], pts[:-1]) if v > v0]
    assert rises == pytest.approx([0.201e-9, 9.001e-9, 13.001e-9])


def test_digital_levels():
    cold = model.digital_levels(16)
    assert "ak_m4 m4 azq_one" in cold and "ak_m0 m0 azq_zero" in cold and "ak_lpre lpre azq_zero" in cold
    assert cold.count("azq_one") == 1 and cold.count("\n") == 22
    preset = model.digital_levels(13, (2, 13, 87))
    ones = {line.split()[1] for line in preset.splitlines() if line.endswith("azq_one")}
    assert ones == {"m0", "m2", "m3", "lpre", "lpr1", "lpc0", "lpc2", "lpc3", "lpf0", "lpf1", "lpf2", "lpf4", "lpf6"}
    for bad in ((40, None), (16, (4, 0, 0)), (16, (0, 32, 0)), (16, (0, 0, 128)), (16, None, 4)):
        with pytest.raises(model.ModelError):
            model.digital_levels(*bad)
    agree = model.digital_levels(16, None, 3)
    assert "ak_lki0 lki0 azq_one" in agree and "ak_lki1 lki1 azq_one" in agree
    assert "ak_lki1 lki1 azq_zero" in model.digital_levels(16, None, 1)


def test_cycle_mean_frequency():
    t = np.arange(0, 12e-9, 0.5e-9)
    f = np.where(t < 4.3e-9, 4.0e9, 4.001e9)
    got = model.cycle_mean_frequency(t, f, [0.0, 4e-9, 8e-9])
    assert got[0] == pytest.approx(4.0e9) and got[1] == pytest.approx(4.001e9)
    with pytest.raises(model.ModelError):
        model.cycle_mean_frequency(t, f, [0.0])
    with pytest.raises(model.ModelError):
        model.cycle_mean_frequency(t[:2], f[:2], [0.0, 4e-9])


def test_stop_script_marks_and_rule():
    text = model.stop_script(200e-9, 40e-9, 80e-9, 0.35)
    assert text.count("resume") == 4
    assert "stop when time > 4.000000e-08" in text and "stop when time > 1.600000e-07" in text
    assert "stop when time > 2.000000e-07" not in text
    assert "> 0.35" in text
    assert "- tseen > 6.000000e-08" in text
    with pytest.raises(model.ModelError):
        model.stop_script(200e-9, 300e-9, 0, 0.35)
    with pytest.raises(model.ModelError):
        model.stop_script(200e-9, 40e-9, -1e-9, 0.35)


def test_pin_measures_windows():
    text = model.pin_measures([10e-9, 14e-9], 0.35)
    assert "meas tran ckpin0 when v(ck_a)=0.35 rise=1 from=9.666667e-09 to=1.033333e-08" in text
    assert "meas tran dpin1 when v(DIVRA)=0.35 rise=1 from=1.300000e-08 to=1.500000e-08" in text
    assert text.count("meas tran") == 4


def test_opening_settling_known_answer():
    # settled at 250 ps, 0.6 ps short at the switch, settling with 1 ns
    t_switch, final, amplitude, tau = 1e-9, 250e-12, 0.6e-12, 1e-9
    edges, t = [t_switch], t_switch
    while t < t_switch + 6e-9:
        t += final - amplitude * np.exp(-(t + final / 2 - t_switch) / tau)
        edges.append(t)
    got = model.opening_settling(np.array(edges), t_switch)
    assert got == pytest.approx((final, amplitude, tau), rel=0.03)
    # a first period that straddles the switching, read long, is left out
    late = np.array(edges)
    late[1:] += 20e-12
    assert model.opening_settling(late, t_switch) == pytest.approx((final, amplitude, tau), rel=0.05)
    # a period that starts long gives a negative amplitude
    edges, t = [t_switch], t_switch
    while t < t_switch + 6e-9:
        t += final + amplitude * np.exp(-(t + final / 2 - t_switch) / tau)
        edges.append(t)
    assert model.opening_settling(np.array(edges), t_switch)[1] == pytest.approx(-amplitude, rel=0.03)


def test_opening_settling_refuses_too_few_periods():
    with pytest.raises(model.ModelError):
        model.opening_settling(1e-9 + 250e-12 * np.arange(8), 1e-9)


def ring_nodes(t, period):
    """Eight ring nodes 45 degrees apart, each P(k+4) the complement of Pk."""
    return [0.35 + 0.35 * np.tanh(5 * np.sin(2 * np.pi * (t - k * period / 8) / period)) for k in range(8)]


def test_whole_period_known_answer():
    t = np.arange(0, 2e-9, 0.1e-12)
    # 1.1 periods hold a whole period of some node's rising or falling edges
    assert model.whole_period(t, ring_nodes(t, 250e-12), 0.5e-9, 0.775e-9, 0.7) == pytest.approx(250e-12, rel=1e-4)
    assert model.whole_period(t, ring_nodes(t, 400e-12), 0.5e-9, 1.5e-9, 0.7) == pytest.approx(400e-12, rel=1e-4)


def test_whole_period_refuses_short_windows_and_disagreement():
    t = np.arange(0, 2e-9, 0.1e-12)
    with pytest.raises(model.ModelError):
        model.whole_period(t, ring_nodes(t, 250e-12), 0.5e-9, 0.55e-9, 0.7)
    mixed = ring_nodes(t, 250e-12)[:4] + ring_nodes(t, 260e-12)[4:]
    with pytest.raises(model.ModelError):
        model.whole_period(t, mixed, 0.5e-9, 1.5e-9, 0.7)
    with pytest.raises(model.ModelError):
        model.whole_period(t, [np.zeros_like(t)], 0.5e-9, 1.5e-9, 0.7)


def test_front_transistors_sets_the_latch():
    points = model.reference_points(1e-9, 0.735, 10e-9)
    text = model.front_transistors(points, 9e-12, 0.735)
    assert ".ic v(xbbpd.q)=0.735 v(xbbpd.qb)=0" in text and "Xbbpd vdd 0 ck_a DIVRA DIVRBA upa UPBA bbpd" in text
    with pytest.raises(model.ModelError):
        model.front_transistors(points, 9e-12, 0.0)
