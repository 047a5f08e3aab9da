"""Known answers for the closed-loop figures."""

import numpy as np
import pytest

from azq import loop

T = 4e-9


def edges(n, error_fn):
    ref = np.arange(n) * T + 1e-9
    div = ref + np.array([error_fn(k) for k in range(n)])
    return ref, div


def test_sign_late_is_positive():
    ref, div = edges(10, lambda k: 15e-12)
    assert np.allclose(loop.phase_errors(ref, div), 15e-12)
    ref, div = edges(10, lambda k: -15e-12)
    assert np.allclose(loop.phase_errors(ref, div), -15e-12)


def test_lock_and_pp():
    # a limit cycle of +-2 ps around 1 ps: pp 4 ps, locked in a 10 ps band
    ref, div = edges(40, lambda k: 1e-12 + (2e-12 if k % 2 else -2e-12))
    locked, pp, mean = loop.lock_figures(ref, div, 20, 10e-12)
    assert locked == 1 and pp == pytest.approx(4e-12) and mean == pytest.approx(1e-12)


def test_not_locked_when_error_large_either_sign():
    for sign in (1, -1):
        ref, div = edges(40, lambda k: sign * (3e-12 if k < 39 else 12e-12))
        locked, pp, _ = loop.lock_figures(ref, div, 20, 10e-12)
        assert locked == 0 and pp == pytest.approx(9e-12)


def test_slip_fails():
    ref, div = edges(40, lambda k: 0.0)
    div = np.delete(div, 30)  # one divided edge missing
    with pytest.raises(ValueError):
        loop.lock_figures(ref, div, 20, 10e-12)
    assert loop.slips(ref, div, 0, 1) == -1


def test_too_few_edges():
    ref, div = edges(5, lambda k: 0.0)
    with pytest.raises(ValueError):
        loop.lock_figures(ref, div, 20, 10e-12)
    with pytest.raises(ValueError):
        loop.phase_errors([], div)


def test_power_known_and_sign():
    t = np.linspace(0, 10e-9, 101)
    i = np.full_like(t, -10e-3)  # the source delivers 10 mA
    assert loop.average_power(t, i, 0.7, 2e-9, 8e-9) == pytest.approx(7e-3)
    assert loop.average_power(t, -i, 0.7, 2e-9, 8e-9) == pytest.approx(-7e-3)
    with pytest.raises(ValueError):
        loop.average_power(t, i, 0.7, 20e-9, 30e-9)


def test_lock_flag_time():
    assert loop.lock_flag_time([0, 1e-6, 1.2e-6, 1.5e-6], [0, 1, 0, 1]) == pytest.approx(1.5e-6)
    assert loop.lock_flag_time([0, 0.4e-6], [0, 1]) == pytest.approx(0.4e-6)
    assert loop.lock_flag_time([0, 1e-6, 1.2e-6], [0, 1, 0]) is None
    with pytest.raises(ValueError):
        loop.lock_flag_time([], [])


def test_limit_cycle_period_known():
    t = np.arange(400) * T
    e = 3e-12 * np.sin(2 * np.pi * t / (20 * T) + 0.3) + 1e-12
    assert loop.limit_cycle_period(t, e) == pytest.approx(20 * T, rel=0.02)
    # half the period is found as such, not doubled
    e2 = 3e-12 * np.sin(2 * np.pi * t / (10 * T) + 0.3)
    assert loop.limit_cycle_period(t, e2) == pytest.approx(10 * T, rel=0.02)


def test_limit_cycle_needs_two_periods():
    t = np.arange(30) * T
    with pytest.raises(ValueError):
        loop.limit_cycle_period(t, np.sin(2 * np.pi * t / (20 * T)))
    with pytest.raises(ValueError):
        loop.limit_cycle_period(t[:3], t[:3])


def test_dco_counts():
    dco = np.arange(100) * 250e-12 + 10e-12
    div = np.array([0.0, 16, 32, 49]) * 250e-12
    assert list(loop.dco_counts(div, dco)) == [16, 16, 17]
    with pytest.raises(ValueError):
        loop.dco_counts([0.0], dco)


def sigma_delta_codes(integral, residue, decisions, ki, fraction_bits=6):
    """F codes from a tracking integral and its first-order sigma-delta, in 1/64 LSB, one code for
    each decision (True for UP, so the integral falls)."""
    mask = (1 << fraction_bits) - 1
    codes = []
    for up in decisions:
        integral += -ki if up else ki
        total = residue + (integral & mask)
        codes.append((integral >> fraction_bits) + (total >> fraction_bits))
        residue = total & mask
    return codes


K_F, STEP, F0 = 0.7e6, 0.45e6, 4.0e9
UPS = [0, 0, 1, 1, 1, 1, 1, 1, 1, 1]


def step_response(k_f=K_F, step=STEP, ki=16, prop_delay=0, offset=0.0):
    """Ten cycles after a +8 LSB step from F = 60: code k follows decision k - 1 (ki in 1/64 LSB), the
    proportional bank follows UP prop_delay cycles late. Returns (f_before, freqs, ups, codes)."""
    codes = [68] + sigma_delta_codes(68 * 64 + 20, 0, [bool(u) for u in UPS[:-1]], ki)
    late = [UPS[0]] * prop_delay + UPS[:len(UPS) - prop_delay]
    freqs = F0 + offset - k_f * np.array(codes) + step * np.array(late)
    return F0 + offset - k_f * 60, freqs, UPS, codes


def parts(response, k_f=K_F):
    return loop.response_parts(*response, k_f)


def test_response_known_answer():
    got = parts(step_response())
    assert got["jump"] == pytest.approx(-8 * K_F, rel=0.15)
    assert got["changes"] == [2] and got["steps"][0][0] == 2
    assert got["step"] == pytest.approx(STEP, rel=1e-6)
    # the integral moves 1/4 LSB a cycle while UP is high: 0.175 MHz a cycle of correction
    assert got["slope"] == pytest.approx(K_F / 4, rel=0.25)
    falling = parts(step_response(step=-STEP))
    assert falling["step"] == pytest.approx(-STEP, rel=1e-6)


def test_agreement_of_a_response_with_itself_and_an_offset():
    deck = parts(step_response())
    worst, errors, mismatches = loop.agreement(deck, parts(step_response(offset=3e6)))
    assert worst == pytest.approx(0, abs=1e-6) and not mismatches
    assert set(errors) == {"jump", "step 1", "slope"}


def test_agreement_fails_a_missing_or_doubled_proportional_path():
    deck = parts(step_response())
    for step in (0.0, 2 * STEP):
        worst, errors, _ = loop.agreement(deck, parts(step_response(step=step)))
        assert worst > 20 and errors["step 1"][2] > 20


def test_agreement_fails_a_missing_or_doubled_integral_path():
    deck = parts(step_response())
    for ki in (0, 32):
        worst, errors, _ = loop.agreement(deck, parts(step_response(ki=ki)))
        assert worst > 20 and errors["slope"][2] > 20
    # the fine bank taken out of the DCO, or doubled, moves the jump and the slope
    worst, errors, _ = loop.agreement(deck, parts(step_response(k_f=2 * K_F), K_F))
    assert worst > 20 and errors["jump"][2] > 20 and errors["slope"][2] > 20


def test_agreement_errors_in_both_orders():
    small, large = parts(step_response()), parts(step_response(step=1.2 * STEP))
    one = loop.agreement(small, large)[1]["step 1"][2]
    other = loop.agreement(large, small)[1]["step 1"][2]
    assert one == pytest.approx(20.0, rel=1e-6) and other == pytest.approx(100 / 6, rel=1e-6)


def test_a_cycle_mismatch_is_reported():
    deck = parts(step_response())
    _, _, mismatches = loop.agreement(deck, parts(step_response(prop_delay=1)))
    assert mismatches and "cycle 3 on the deck and 4 on the model" in mismatches[0]
    other = step_response()
    late_ups = [0, 0, 0] + [1] * 7
    shifted = parts((other[0], other[1], late_ups, other[3]))
    assert "UP changes" in loop.agreement(deck, shifted)[2][0]


def test_response_refuses_short_or_garbled_records():
    f_before, freqs, ups, codes = step_response()
    for bad in ((f_before, freqs[:4], ups[:4], codes[:4]), (f_before, freqs, ups[:9], codes),
                (f_before, np.where(np.arange(10) == 3, np.nan, freqs), ups, codes),
                (f_before, freqs, [2] + ups[1:], codes), (f_before, freqs, ups, [128] + codes[1:]),
                (f_before, freqs, [1] * 10, codes)):
        with pytest.raises(ValueError):
            loop.response_parts(*bad, K_F)
    with pytest.raises(ValueError):
        loop.response_parts(f_before, freqs, ups, codes, 0.0)
    flat = parts(step_response())
    flat["jump"] = 0.0
    with pytest.raises(ValueError):
        loop.agreement(flat, parts(step_response()))


def test_pin_edges_known_answer():
    measures = {"ckpin0": 1e-9, "dpin0": 1.015e-9, "ckpin1": 5e-9, "dpin1": 4.9955e-9}
    ck, d = loop.pin_edges(measures, 4)
    assert np.allclose(ck, [1e-9, 5e-9])
    assert np.allclose(loop.phase_errors(ck, d), [15e-12, -0.45e-12])


def test_pin_edges_missing_or_garbled():
    with pytest.raises(ValueError):
        loop.pin_edges({"ckpin0": 1e-9, "dpin0": 1e-9, "ckpin1": 5e-9}, 2)
    with pytest.raises(ValueError):
        loop.pin_edges({"ckpin0": 1e-9, "dpin0": 1e-9, "ckpin2": 9e-9, "dpin2": 9e-9}, 3)
    with pytest.raises(ValueError):
        loop.pin_edges({"ckpin0": 1e-9, "dpin0": 1e-9}, 3)
    with pytest.raises(ValueError):
        loop.pin_edges({}, 3)
    with pytest.raises(ValueError):
        loop.pin_edges({"ckpin0": 5e-9, "dpin0": 5e-9, "ckpin1": 1e-9, "dpin1": 1e-9}, 2)


def test_switching_resistance():
    # 3/4 of 0.7 V over the mean of 260 and 234 uA
    assert loop.switching_resistance(0.7, 260e-6, 234e-6) == pytest.approx(2125.5, rel=1e-3)
    assert loop.switching_resistance(0.7, 234e-6, 260e-6) == pytest.approx(2125.5, rel=1e-3)
    for bad in ((0.7, 0.0, 1e-4), (0.7, 1e-4, -1e-4), (0.0, 1e-4, 1e-4)):
        with pytest.raises(ValueError):
            loop.switching_resistance(*bad)


def ring_edges(f_final, excess, tau, t_end=7e-9):
    """Rising edges of a ring whose frequency starts excess (relative) high and settles with tau."""
    t, out = 0.0, []
    while t < t_end:
        t += 1 / (f_final * (1 + excess * np.exp(-t / tau)))
        out.append(t)
    return np.array(out)


def test_settled_time_known_answer():
    # 1 % off settling with 0.3 ns: the window from 2.0 ns reads about 22 kHz off, the one from 1.5 ns
    # about 117 kHz; a window is read from its first to its last edge, so the slow start reads later
    for excess, at_40k, at_150k in ((0.01, 2.0e-9, 1.5e-9), (-0.01, 2.5e-9, 2.0e-9)):
        edges = ring_edges(4e9, excess, 0.3e-9)
        assert loop.settled_time(edges, 0.5e-9, 7e-9, 0.5e-9, 40e3) == pytest.approx(at_40k)
        assert loop.settled_time(edges, 0.5e-9, 7e-9, 0.5e-9, 150e3) == pytest.approx(at_150k)
    assert loop.settled_time(ring_edges(3.9e9, 0.0, 0.3e-9), 0.5e-9, 7e-9, 0.5e-9, 40e3) == pytest.approx(0.5e-9)


def test_settled_time_refuses_a_ring_still_moving_or_short_records():
    with pytest.raises(ValueError):
        loop.settled_time(ring_edges(4e9, 0.01, 3e-9), 0.5e-9, 7e-9, 0.5e-9, 40e3)
    with pytest.raises(ValueError):
        loop.settled_time(ring_edges(4e9, 0.0, 1e-9), 0.5e-9, 1.5e-9, 0.5e-9, 40e3)
    with pytest.raises(ValueError):
        loop.settled_time(ring_edges(4e9, 0.0, 1e-9, t_end=3e-9), 0.5e-9, 7e-9, 0.5e-9, 40e3)


def test_cycle_slips_counts_an_early_last_edge_with_its_own_cycle():
    # the divided edge of the last cycle comes 1 ps before its reference edge, of either sign of the
    # phase error elsewhere, and is no slip
    for sign in (1, -1):
        ref, div = edges(20, lambda k: -1e-12 if k == 19 else sign * 2e-12)
        assert loop.cycle_slips(ref, div, ref[5] - 1e-9) == 0
        assert loop.slips(ref, div, ref[5] - 1e-9, ref[-1]) == 1
    ref, div = edges(20, lambda k: 0.0)
    assert loop.cycle_slips(ref, np.delete(div, 10), ref[3]) == -1
    assert loop.cycle_slips(ref, np.sort(np.append(div, div[10] + T / 3)), ref[3]) == 1
    with pytest.raises(ValueError):
        loop.cycle_slips(ref, div, ref[-1])
