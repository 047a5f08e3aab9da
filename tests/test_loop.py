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


def test_code_for_period_known():
    # period 250 ps at C = 16, 310 ps at C = 31: 4 ps a coarse step; target 262 ps sits at C = 19
    c, f, exact = loop.code_for_period(310e-12, 250e-12, 262e-12)
    assert exact == pytest.approx(19.0) and c == 19 and f == 64
    # a target half a coarse step above C = 19 falls on C = 20 (rounded) with F below mid
    c, f, exact = loop.code_for_period(310e-12, 250e-12, 264e-12)
    assert exact == pytest.approx(19.5) and (c, f) in ((20, 4), (19, 124))


def test_code_for_period_direction_and_range():
    # a slower target needs a larger code: swapping the sign would move it the other way
    c_fast, _, _ = loop.code_for_period(310e-12, 250e-12, 255e-12)
    c_slow, _, _ = loop.code_for_period(310e-12, 250e-12, 300e-12)
    assert c_slow > c_fast
    with pytest.raises(ValueError):
        loop.code_for_period(250e-12, 310e-12, 262e-12)   # period falling with C
    with pytest.raises(ValueError):
        loop.code_for_period(310e-12, 250e-12, 150e-12)   # beyond C = 0


def test_fine_correction():
    assert loop.fine_correction(64, 251e-12, 250e-12, 0.25e-12) == 60
    assert loop.fine_correction(64, 249e-12, 250e-12, 0.25e-12) == 68
    with pytest.raises(ValueError):
        loop.fine_correction(64, 249e-12, 250e-12, -0.25e-12)
