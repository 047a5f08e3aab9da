from pathlib import Path

import numpy as np
import pytest

from azq import dco, wave

CASES = Path(__file__).resolve().parent / "cases"
EVEN = ["P0", "P2", "P4", "P6"]


def test_code_bits_known_answer():
    b = dco.code_bits(2, 5, 3, 1)
    assert (b["R1"], b["R0"]) == (1, 0)
    assert [b[f"C{k}"] for k in range(5)] == [1, 0, 1, 0, 0]
    assert [b[f"F{k}"] for k in range(7)] == [1, 1, 0, 0, 0, 0, 0]
    assert (b["UP"], b["UPB"]) == (1, 0)
    assert dco.code_bits(1, 0, 0, 0)["UPB"] == 1
    with pytest.raises(ValueError):
        dco.code_bits(4, 0, 0, 0)
    with pytest.raises(ValueError):
        dco.code_bits(0, 32, 0, 0)


def _tables(k=1.06, f_top=6e9, step=100e6):
    """Frequencies linear in code: f(C, F) = f_top - step*(C + k*F/127): overlap is exactly (k-1)."""
    f0 = [f_top - step * c for c in range(32)]
    f127 = [f_top - step * (c + k) for c in range(32)]
    return f0, f127


def test_band_overlap_known_answer():
    f0, f127 = _tables(1.06)
    ov = dco.band_overlaps(f0, f127)
    assert len(ov) == 31
    assert ov == pytest.approx([6.0] * 31, abs=1e-6)          # a step of half or double would give 12 or 3
    gap = dco.band_overlaps(*_tables(0.9))
    assert min(gap) == pytest.approx(-10.0, abs=1e-6)         # a gap is negative


def test_band_overlap_swapped_edges_caught():
    f0, f127 = _tables(1.06)
    ov = dco.band_overlaps(f127, f0)                          # F=0 and F=127 swapped: a large gap
    assert max(ov) < -100


def test_band_overlap_garbled_fails():
    f0, f127 = _tables()
    with pytest.raises(ValueError):
        dco.band_overlaps(f0[:31], f127)
    bad = list(f0)
    bad[7] = float("nan")
    with pytest.raises(ValueError):
        dco.band_overlaps(bad, f127)
    with pytest.raises(ValueError):                          # frequency rising with C: not a DCO table
        dco.band_overlaps(f0[::-1], f127[::-1])


def test_worst_both_orders():
    assert dco.worst([3.0, 1.0, 2.0], "min") == 1.0
    assert dco.worst([1.0, 3.0, 2.0], "min") == 1.0
    assert dco.worst([1.0, 3.0, 2.0], "max") == 3.0
    assert dco.worst([3.0, 1.0, 2.0], "max") == 3.0
    with pytest.raises(ValueError):
        dco.worst([], "min")
    with pytest.raises(ValueError):
        dco.worst([1.0, float("nan")], "min")
    with pytest.raises(ValueError):
        dco.worst([1.0], "mean")


def test_range_overlap_known_answer():
    assert dco.range_overlap_pct((2e9, 4e9), (3e9, 6e9)) == pytest.approx(100 / 3)
    assert dco.range_overlap_pct((2e9, 3e9), (4e9, 6e9)) == pytest.approx(-25.0)
    with pytest.raises(ValueError):
        dco.range_overlap_pct((3e9, 6e9), (2e9, 4e9))       # order swapped


def test_fine_gain_and_ratio():
    assert dco.fine_gain(4.0e9, 3.873e9) == pytest.approx(1.0e6)
    with pytest.raises(ValueError):
        dco.fine_gain(3.873e9, 4.0e9)                         # swapped sign
    assert dco.fine_to_coarse(4.106e9, 4.0e9, 4.05e9, 3.95e9) == pytest.approx(1.06 * 128 / 127, rel=1e-9)


def test_nearest_code_prefers_mid_scale_both_orders():
    r0 = [5e9 - 0.1e9 * c for c in range(32)]                 # 4 GHz at C = 10
    r1 = [5.6e9 - 0.1e9 * c for c in range(32)]               # 4 GHz at C = 16
    assert dco.nearest_code({0: r0, 1: r1}, 4e9) == (1, 16)
    assert dco.nearest_code({1: r1, 0: r0}, 4e9) == (1, 16)
    with pytest.raises(ValueError):
        dco.nearest_code({0: r0}, 9e9)


def test_linear_residual():
    t = 200e-12 + 4e-12 * np.arange(32)
    assert dco.linear_period_residual(1 / t) == pytest.approx(0.0, abs=1e-9)
    t2 = t.copy()
    t2[0] *= 1.05
    assert dco.linear_period_residual(1 / t2) == pytest.approx(100 * 0.05 / 1.05, rel=1e-6)


def test_segment_periods_known_answer():
    w = wave.read_wrdata(CASES / "dco_wave_ok.dat", ["v(P0)", "v(P2)", "v(P4)", "v(P6)"])
    segs = [dco.Segment(0, 0, 0, 0, 0.0, 1.0e-9, 0.2e-9), dco.Segment(0, 1, 0, 0, 1.0e-9, 2.0e-9, 0.2e-9)]
    per = dco.segment_periods(w["time"], [w[f"v({n})"] for n in EVEN], segs, 0.7)
    assert 1 / per[0] == pytest.approx(3.0e9, rel=2e-3)
    assert 1 / per[1] == pytest.approx(4.0e9, rel=2e-3)


def test_segment_periods_too_short_fails():
    w = wave.read_wrdata(CASES / "dco_wave_ok.dat", ["v(P0)", "v(P2)", "v(P4)", "v(P6)"])
    segs = [dco.Segment(0, 0, 0, 0, 0.0, 0.1e-9, 0.0)]       # 0.1 ns: no full period anywhere
    with pytest.raises(ValueError):
        dco.segment_periods(w["time"], [w[f"v({n})"] for n in EVEN], segs, 0.7)


def test_garbled_wave_fails():
    with pytest.raises(ValueError):
        wave.read_wrdata(CASES / "dco_wave_garbled.dat", ["v(P0)", "v(P2)", "v(P4)", "v(P6)"])


def test_pin_waves_follow_codes():
    segs = dco.lay_out([(0, 31, 127, 0), (3, 0, 0, 1)], lambda *_: 0.5e-9, 0.4e-9)
    waves, supply = dco.pin_waves(segs, 0.7)
    assert waves["C4"][0] == (0.0, 0.7) and waves["C4"][-1][1] == 0.0
    assert waves["UP"][0][1] == 0.0 and waves["UP"][-1][1] == 0.7
    assert waves["UPB"][-1][1] == 0.0
    assert waves["R1"][-1][1] == 0.7
    assert supply == [(0.0, 0.7)]


def test_coarse_steps_lsb_known_answer():
    f0, f127 = _tables(1.06)
    steps = dco.coarse_steps_lsb(f0, f127)
    assert len(steps) == 31
    assert steps == pytest.approx([127 / 1.06] * 31, rel=1e-9)     # 119.8; a span of 2.12 steps gives 59.9
    wide = dco.coarse_steps_lsb(*_tables(1.12))
    assert max(wide) == pytest.approx(127 / 1.12, rel=1e-9)


def test_coarse_steps_lsb_picks_each_pair():
    f0, f127 = _tables(1.06)
    f0[10] += 20e6                                                     # C = 10 band raised: step 9-10 shrinks, 10-11 grows
    f127[10] += 20e6
    steps = dco.coarse_steps_lsb(f0, f127)
    assert steps[9] < steps[0] < steps[10]
    assert dco.worst(steps, "min") == steps[9] and dco.worst(steps, "max") == steps[10]


def test_coarse_steps_lsb_garbled_fails():
    f0, f127 = _tables()
    with pytest.raises(ValueError):
        dco.coarse_steps_lsb(f127, f0)                                 # F = 0 and F = 127 swapped
    with pytest.raises(ValueError):
        dco.coarse_steps_lsb(f0[:30], f127[:30])
    bad = list(f127)
    bad[3] = float("nan")
    with pytest.raises(ValueError):
        dco.coarse_steps_lsb(f0, bad)


def _clock(freq, duty, t1=4e-9, low=0.0, high=0.7, dt=0.5e-12):
    t = np.arange(0.0, t1, dt)
    phase = (t * freq) % 1.0
    return t, np.where(phase < duty, high, low)


def test_duty_known_answer():
    t, v = _clock(4e9, 0.40)
    assert dco.duty_pct(t, v, 0.35, 0.2e-9, 3.9e-9) == pytest.approx(40.0, abs=0.3)
    t, v = _clock(4e9, 0.55)
    assert dco.duty_pct(t, v, 0.35, 0.2e-9, 3.9e-9) == pytest.approx(55.0, abs=0.3)
    assert dco.duty_pct(t, 0.7 - v, 0.35, 0.2e-9, 3.9e-9) == pytest.approx(45.0, abs=0.3)  # inverted clock


def test_duty_too_short_fails():
    t, v = _clock(4e9, 0.5)
    with pytest.raises(ValueError):
        dco.duty_pct(t, v, 0.35, 1.0e-9, 1.2e-9)
    with pytest.raises(ValueError):
        dco.duty_pct(t, np.zeros_like(t), 0.35, 0.0, 3.9e-9)


def test_swing_worst_of_nodes_both_orders():
    t = np.linspace(0.0, 2e-9, 2001)
    full = 0.35 + 0.35 * np.sin(2 * np.pi * 4e9 * t)
    short = 0.05 + 0.55 * (0.5 + 0.5 * np.sin(2 * np.pi * 4e9 * t))      # 0.05 .. 0.60
    segs = [dco.Segment(0, 0, 0, 0, 0.0, 2e-9, 0.5e-9)]
    for nodes in ([full, short], [short, full]):
        high, low = dco.swing(t, nodes, segs)
        assert high == pytest.approx(0.60, abs=1e-3)
        assert low == pytest.approx(0.05, abs=1e-3)
    with pytest.raises(ValueError):
        dco.swing(t, [full], [dco.Segment(0, 0, 0, 0, 3e-9, 4e-9, 0.0)])   # window outside the run


def test_deck_readers(monkeypatch, tmp_path):
    header, netlist = tmp_path / "h.spice", tmp_path / "n.spice"
    header.write_text("* h\n")
    netlist.write_text("* n\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    segs = dco.lay_out([(2, 12, 64, 0)], lambda *_: 0.25e-9, 0.4e-9)
    text = dco.deck(segs, 0.7, segs[-1].t1, "x.dat", readers="obuf", write=dco.SPINE)
    assert text.count(" obuf\n") == 4 and "Xob0 vdd 0 P0 0 0 0 0 vdd CK0 obuf" in text
    assert "CsCK270 CK270 0 {20f*cscale*wire}" in text and "v(CK90)" in text
    assert text.count("Xrd1 P1 vdd 0 dco_reader") == 1 and "dco_dummy" not in text
    assert ".option abstol=1e-9 chgtol=1e-15\n.option method=trap\n.tran 2p " in text
    assert "save v(CK0) v(CK90) v(CK180) v(CK270) i(Vdco)\nrun\n" in text
    plain = dco.deck(segs, 0.7, segs[-1].t1, "x.dat")
    assert " obuf\n" not in plain and plain.count(" vdd 0 dco_dummy\n") == 4 and "Xl0 P0 vdd 0 dco_dummy" in plain
    assert "Xrd1 P1 vdd 0 dco_reader" in plain and "Xl1 " not in plain
    with pytest.raises(ValueError):
        dco.deck(segs, 0.7, segs[-1].t1, "x.dat", readers="ideal")


def test_start_time_known_answer():
    t = np.arange(0.0, 8e-9, 0.5e-12)
    period = np.where(t < 3e-9, 400e-12, 250e-12)                        # slow until 3 ns, then settled
    phase = np.cumsum(0.5e-12 / period)
    v = np.where(phase % 1.0 < 0.5, 0.7, 0.0)
    start = dco.start_time(t, v, 0.35, 1.0e-9)
    assert 1.9e-9 < start < 2.5e-9                                       # the edge at about 3 ns, from 1 ns
    steady = dco.start_time(t, v, 0.35, 3.5e-9)
    assert steady < 0.3e-9


def test_start_time_no_oscillation_fails():
    t = np.arange(0.0, 4e-9, 1e-12)
    with pytest.raises(ValueError):
        dco.start_time(t, np.zeros_like(t), 0.35, 1e-9)
    v = np.where(t % 1e-9 < 0.5e-9, 0.7, 0.0)
    with pytest.raises(ValueError):
        dco.start_time(t, v, 0.35, 1e-9)                                 # three edges only


def test_eight_phases_fill_a_short_window():
    period = 250e-12
    t = np.arange(0.0, 2e-9, 0.25e-12)
    nodes = [0.35 + 0.35 * np.sin(2 * np.pi * (t / period - k / 8)) for k in range(8)]
    for start in np.linspace(0.3e-9, 0.55e-9, 11):
        segs = [dco.Segment(0, 0, 0, 0, start, start + 1.15 * period, 0.0)]
        assert 1 / dco.segment_periods(t, nodes, segs, 0.7)[0] == pytest.approx(4e9, rel=1e-3)
    even = nodes[::2]
    found = 0
    for start in np.linspace(0.3e-9, 0.55e-9, 11):
        segs = [dco.Segment(0, 0, 0, 0, start, start + 1.15 * period, 0.0)]
        try:
            dco.segment_periods(t, even, segs, 0.7)
            found += 1
        except ValueError:
            pass
    assert found < 11                                                    # four nodes alone miss some windows


def test_units_off_known_answer():
    assert dco.units_off((15, 127), (16, 127)) == 15                    # carry: bits 0..3 clear
    assert dco.units_off((16, 0), (15, 0)) == 16                        # the other way: bit 4 clears
    assert dco.units_off((8, 0), (8, 127)) == 0                         # closing switches only
    assert dco.units_off((8, 127), (8, 0)) == 1                         # the fine bank opens
    assert dco.units_off((24, 127), (8, 0)) == 17


def test_gray_sweep_moves_one_bit_at_a_time():
    codes = dco.gray_sweep(2)
    assert len(codes) == 64 and {(c, f) for _, c, f, _ in codes} == {(c, f) for c in range(32) for f in (0, 127)}
    assert all(r == 2 and up == 0 for r, _, _, up in codes)
    for (_, c0, f0, _), (_, c1, f1, _) in zip(codes[:-1], codes[1:]):
        assert bin(c0 ^ c1).count("1") + (f0 != f1) == 1                # never C and F together
    worst = max(dco.units_off((a[1], a[2]), (b[1], b[2])) for a, b in zip(codes[:-1], codes[1:]))
    assert worst == 8                                                   # a binary count would open 15


def test_lay_out_waits_for_opened_plates():
    codes = [(0, 15, 127, 0), (0, 16, 127, 0), (0, 16, 0, 0), (0, 17, 0, 0)]
    segs = dco.lay_out(codes, lambda *_: 1e-9, 0.0, settle=0.75, off_settle=0.5)
    waits = [s.settle for s in segs]
    assert waits[0] == pytest.approx(0.75e-9 + dco.RANGE_SETTLE)
    assert waits[1:] == pytest.approx([(0.75 + 7.5) * 1e-9, 1.25e-9, 0.75e-9])
    assert all(b.t0 == pytest.approx(a.t1) for a, b in zip(segs[:-1], segs[1:]))
    plain = dco.lay_out(codes, lambda *_: 1e-9, 0.0)
    assert [s.settle for s in plain[1:]] == pytest.approx([dco.SETTLE * 1e-9] * 3)


def test_lay_out_start_window_and_closing_waits():
    codes = [(0, 5, 0, 0), (0, 4, 0, 0), (0, 5, 0, 0), (0, 5, 127, 0), (1, 5, 127, 0), (1, 21, 127, 0)]
    segs = dco.lay_out(codes, lambda r, c, f: 1e-9 / 1.36 ** r, 0.0, settle=0.75, off_settle=0.5,
                       window=1.15, start=1e-9, on_settle=0.03)
    assert segs[0].settle == pytest.approx(1e-9 + 0.75e-9)
    waits = [s.settle * 1.36 ** s.r / 1e-9 for s in segs[1:4]]
    assert waits == pytest.approx([0.75 + 0.5, 0.75 + 0.03, 0.75 + 0.03])   # bit 0 opens, closes; fine closes
    assert segs[4].settle == pytest.approx(0.75e-9 / 1.36 + dco.RANGE_SETTLE)  # range alone: fixed wait
    assert segs[5].settle == pytest.approx((0.75 + 16 * 0.03) * 1e-9 / 1.36)   # bit 4: 16 units close
    lengths = [(s.t1 - s.t0 - s.settle) * 1.36 ** s.r / 1e-9 for s in segs]
    assert lengths == pytest.approx([1.15] * 6)


def test_range_sweep_never_moves_banks_with_range():
    codes = dco.range_sweep()
    assert len(codes) == 260
    assert {(r, c, f, up) for r, c, f, up in codes} == (
        {(r, c, f, 0) for r in range(4) for c in range(32) for f in (0, 127)} | {(r, 0, 0, 1) for r in range(4)})
    assert codes[0] == (0, 0, 0, 1) and codes[-1] == (3, 0, 0, 1)
    for a, b in zip(codes[:-1], codes[1:]):
        moved = bin(a[1] ^ b[1]).count("1") + (a[2] != b[2]) + (a[3] != b[3])
        assert (a[0] == b[0] and moved == 1) or (b[0] == a[0] + 1 and moved == 0)


def test_guess_from_margin_and_order():
    guess = dco.guess_from((2e9, 4e9), margin=1.0)
    assert guess(0, 0, 0) == pytest.approx(0.25e-9)
    assert guess(0, 31, 127) == pytest.approx(0.5e-9)
    assert dco.guess_from((2e9, 4e9))(0, 31, 127) == pytest.approx(0.55e-9)
    with pytest.raises(ValueError):
        dco.guess_from((4e9, 2e9))                                       # ends swapped



def _stopped(t_stop, settle, wrong=None):
    t = np.arange(0.0, 4e-9, 1e-12)
    nodes = []
    for k in range(8):
        end = 0.0 if k < 4 else 0.7
        v = np.where(t < t_stop, 0.35, np.where(t < t_stop + settle[k], 0.35, end))
        if wrong == k:
            v = np.where(t < t_stop, 0.35, 0.7 - end)
        nodes.append(v)
    return t, nodes


def test_stop_time_worst_node_both_orders():
    settle = [0.2e-9, 0.9e-9, 0.1e-9, 0.1e-9, 0.3e-9, 0.1e-9, 0.1e-9, 1.4e-9]
    t, nodes = _stopped(1e-9, settle)
    assert dco.stop_time(t, nodes, 1e-9, 3.5e-9, 0.7) == pytest.approx(1.4e-9, abs=2e-12)
    t, nodes = _stopped(1e-9, settle[::-1])
    assert dco.stop_time(t, nodes, 1e-9, 3.5e-9, 0.7) == pytest.approx(1.4e-9, abs=2e-12)


def test_stop_time_wrong_state_fails():
    t, nodes = _stopped(1e-9, [0.1e-9] * 8, wrong=2)       # P2 held high: not the documented state
    with pytest.raises(ValueError):
        dco.stop_time(t, nodes, 1e-9, 3.5e-9, 0.7)
    t, nodes = _stopped(1e-9, [0.1e-9] * 8, wrong=6)       # P6 held low
    with pytest.raises(ValueError):
        dco.stop_time(t, nodes, 1e-9, 3.5e-9, 0.7)
    with pytest.raises(ValueError):
        dco.stop_time(t, nodes, 5e-9, 6e-9, 0.7)            # no samples


def test_window_codes_known_answer():
    # range r: f(C, F) = (6 + r - 0.1 C - 0.1 x 1.06 F/127) GHz
    guess = lambda r, c, f: 1 / ((6.0 + r - 0.1 * c - 0.106 * f / 127) * 1e9)
    codes = dco.window_codes(guess, 2.8e9, 4.8e9, ranges=(0, 1))
    # range 0: F = 0 top 6 - 0.1 C >= 2.8 for C <= 31; F = 127 bottom 5.894 - 0.1 C <= 4.8 for C >= 11
    assert codes[0] == list(range(11, 32))
    assert codes[1] == list(range(21, 32))
    assert sorted(dco.window_codes(guess, 2.8e9, 4.85e9)) == [0, 1]   # range 2 reaches it at C = 31 alone
    with pytest.raises(ValueError):
        dco.window_codes(guess, 11e9, 12e9)


def test_window_steps_and_overlaps_match_the_whole_table():
    f0, f127 = _tables(1.06)
    assert dco.window_steps_lsb(f0[4:9], f127[4:9]) == pytest.approx(dco.coarse_steps_lsb(f0, f127)[4:8])
    assert dco.window_overlaps(f0[4:9], f127[4:9]) == pytest.approx([6.0] * 4)
    with pytest.raises(ValueError):
        dco.window_steps_lsb(f0[:1], f127[:1])
    with pytest.raises(ValueError):
        dco.window_overlaps(f0[:3], f127[:2])
    with pytest.raises(ValueError):
        dco.window_steps_lsb(f127[4:9], f0[4:9])           # ends swapped


def test_fill_table_keeps_measured_and_extends_the_line():
    period = lambda c: 200e-12 + 5e-12 * c
    measured = {c: 1 / period(c) for c in (10, 11, 12, 13)}
    table = dco.fill_table(measured)
    assert len(table) == 32
    assert table[11] == measured[11]
    assert 1 / table[0] == pytest.approx(200e-12, rel=1e-9)
    assert 1 / table[31] == pytest.approx(355e-12, rel=1e-9)
    anchored = dco.fill_table({0: 1 / 200e-12, 1: 1 / 206e-12}, line_from=(31, 1 / 355e-12))
    assert 1 / anchored[16] == pytest.approx(280e-12, rel=1e-9)
    with pytest.raises(ValueError):
        dco.fill_table({4: 3e9})


def test_fill_range_keeps_band_width_and_anchors():
    period = lambda c: 200e-12 + 5e-12 * c
    top = {c: 1 / period(c) for c in (4, 5, 6)}
    bottom = {c: f / 1.05 for c, f in top.items()}
    flat = ([3e9] * 32, [2.9e9] * 32)
    f0, f127 = dco.fill_range(top, bottom, flat, bottom_anchor=(31, 1 / (355e-12 * 1.05)))
    assert f0[5] == top[5] and f127[6] == bottom[6]
    assert 1 / f0[31] == pytest.approx(355e-12, rel=1e-9)                # the anchor, a band width up
    assert f0[20] / f127[20] == pytest.approx(1.05, rel=1e-9)
    assert all(a > b for a, b in zip(f0, f0[1:]))                        # slower at every code
    f0, f127 = dco.fill_range({}, {}, flat)
    assert f0 == flat[0] and f127[3] == pytest.approx(3e9 / (3 / 2.9))
    with pytest.raises(ValueError):
        dco.fill_range(top, {4: 1e9}, flat)                               # edges at different codes
    with pytest.raises(ValueError):
        dco.fill_range(bottom, top, flat)                                 # F = 0 and F = 127 swapped


def test_change_wait_known_answer():
    period = 0.25e-9
    assert dco.change_wait((8, 0), (8, 127), period) == pytest.approx(0.1875e-9)          # closing only
    assert dco.change_wait((8, 127), (8, 0), period) == pytest.approx(1.1e-9)             # fine bank opens
    assert dco.change_wait((1, 0), (2, 0), period) == pytest.approx(1.0e-9)               # one unit opens
    assert dco.change_wait((15, 0), (16, 0), period) == pytest.approx(1.0e-9 + 0.15e-9 * np.log(15))
    assert dco.change_wait((16, 0), (15, 0), period) == pytest.approx(1.0e-9 + 0.15e-9 * np.log(16))
    assert dco.change_wait((2, 0), (3, 0), 4e-9) == pytest.approx(3e-9)                   # slow code closing


def test_reader_lines_load_every_read_node():
    lines = dco.reader_lines("p", "vbench", divider_stage=True)
    assert lines == ["Xl1 p1 vbench 0 dco_reader", "Xl0 p0 vbench 0 dco_dummy", "Xl2 p2 vbench 0 dco_dummy",
                     "Xl4 p4 vbench 0 dco_dummy", "Xl6 p6 vbench 0 dco_dummy"]
    plain = dco.reader_lines("P", "vdd", divider_stage=False)
    assert len(plain) == 4 and all(line.endswith("dco_dummy") for line in plain) and "P1" not in " ".join(plain)
