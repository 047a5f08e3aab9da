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


def test_integral_sign_reads_the_direction():
    # a slow DCO: two early decisions, then late ones; the integral falls 1/8 LSB a late cycle
    ups = [False, False] + [True] * 8
    start = 53 * 16 + 8
    right = [53] + loop.sigma_delta_codes(start, 0, ups[:9])
    wrong = [53] + loop.sigma_delta_codes(start, 0, [not u for u in ups[:9]])
    assert right != wrong
    ok, n_right, n_wrong = loop.integral_sign(right, ups)
    assert ok == 1 and n_right > 0 and n_wrong == 0
    ok, n_right, n_wrong = loop.integral_sign(wrong, ups)
    assert ok == 0 and n_wrong > 0


def test_integral_sign_from_a_deck_record():
    codes = [53, 53, 54, 54, 53, 53, 53, 53, 53, 53]
    ups = [False, False] + [True] * 8
    assert loop.integral_sign(codes, ups)[0] == 1
    assert loop.integral_sign(codes, [not u for u in ups])[0] == 0


def test_integral_sign_needs_decisions():
    with pytest.raises(ValueError):
        loop.integral_sign([53, 53, 54], [True])
    with pytest.raises(ValueError):
        loop.integral_sign([53, 54], [True, True])


def test_sigma_delta_mean_follows_integral():
    codes = loop.sigma_delta_codes(40 * 16 + 4, 0, [False, True] * 32, ki=0)
    assert np.mean(codes) == pytest.approx(40.25, abs=0.02)


def test_proportional_step_known_and_sign():
    codes = np.array([53, 53, 54, 54, 53, 53])
    for step in (0.4e6, -0.4e6):
        ups = np.array([0, 0, 1, 1, 1, 0])
        freqs = 4e9 - 0.7e6 * codes + step * ups
        assert loop.proportional_step(freqs, codes, ups, 0.7e6) == pytest.approx(step, rel=1e-6)


def test_proportional_step_needs_an_up_change():
    with pytest.raises(ValueError):
        loop.proportional_step([4e9] * 4, [53] * 4, [1] * 4, 0.7e6)
    with pytest.raises(ValueError):
        loop.proportional_step([4e9] * 4, [53] * 3, [0, 1, 1, 0], 0.7e6)


def test_integral_sign_at_a_finer_fraction():
    ups = [True, True, True] + [False] * 9
    codes = [40] + loop.sigma_delta_codes(40 * 64 + 32, 0, ups[:11], ki=8, fraction_bits=6)
    assert loop.integral_sign(codes, ups, ki=8, fraction_bits=6)[0] == 1
    assert loop.integral_sign(codes, [not u for u in ups], ki=8, fraction_bits=6)[0] == 0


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
