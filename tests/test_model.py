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


def test_card_and_fit():
    c = np.arange(32)
    period = np.array([[250e-12 + 5e-12 * k + 0.02e-12 * k * k for k in c] for _ in range(4)])
    period *= np.array([1.3, 1.15, 1.0, 0.88])[:, None]
    f0 = 4.0e9
    tables = {r: (c, 1.0 / (period[r] + 64 * 40e-15 + 30e-15), 64, 0) for r in range(4)}
    text, table, tf, tp = model.fit_card(tables, {2: (f0, 40e-15 * f0 ** 2)}, {2: (f0, 30e-15 * f0 ** 2)})
    assert tf[2] == pytest.approx(40e-15) and tp[2] == pytest.approx(30e-15)
    # other ranges scale with their mean coarse step
    assert tf[0] == pytest.approx(40e-15 * 1.3 / 1.0) and tp[3] == pytest.approx(30e-15 * 0.88)
    assert table[2] == pytest.approx(period[2], rel=1e-12)
    assert table[0] == pytest.approx(period[0] + 64 * 40e-15 * (1 - 1.3) + 30e-15 * (1 - 1.3), rel=1e-9)
    assert "t2_05=" in text and text.startswith(".model azqdco azq_dco")
    assert f"t2_05={period[2][5]:.6e}" in text
    # a sparse sweep is interpolated, never extrapolated
    sparse = {r: (c[::5].tolist() + [31], 1.0 / period[r][c[::5].tolist() + [31]], 0, 1) for r in range(4)}
    _, table2, _, _ = model.fit_card(sparse, {2: (f0, 1e6)}, {2: (f0, 0.5e6)})
    assert table2[1][7] == pytest.approx(period[1][7] - 0, rel=2e-3)
    with pytest.raises(model.ModelError):
        model.fit_card({r: (c[1:], 1.0 / period[r][1:], 0, 1) for r in range(4)}, {2: (f0, 1e6)}, {2: (f0, 5e5)})
    with pytest.raises(model.ModelError):
        model.card(period[:3], [1e-15] * 4, [1e-15] * 4)
    with pytest.raises(model.ModelError):
        model.fit_card(tables, {2: (f0, -1e6)}, {2: (f0, 5e5)})


def test_m_params():
    assert model.m_params(16) == "m0=0 m1=0 m2=0 m3=0 m4=1"
    assert model.m_params(13) == "m0=1 m1=0 m2=1 m3=1 m4=0"
    with pytest.raises(model.ModelError):
        model.m_params(40)
