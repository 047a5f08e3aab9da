"""Known answers for the waveform helpers: a factor of 2, a swapped edge or sign, and bad input must show."""

import numpy as np
import pytest

from azq import spice, wave


def sine(f, t_end, n=20001, phase=0.0):
    t = np.linspace(0, t_end, n)
    return t, 0.35 + 0.35 * np.sin(2 * np.pi * f * t + phase)


def test_frequency_known():
    t, v = sine(4e9, 5e-9)
    f = wave.frequency(wave.crossings(t, v, 0.35, "rise"))
    assert abs(f / 4e9 - 1) < 1e-3


def test_rise_and_fall_differ():
    t, v = sine(1e9, 3e-9)
    rise, fall = wave.crossings(t, v, 0.35, "rise"), wave.crossings(t, v, 0.35, "fall")
    # sin rises through its middle at t = 0, k/f and falls at 0.5/f + k/f
    assert abs(rise[0] - 1e-9) < 1e-12 or abs(rise[0]) < 1e-12
    assert abs(fall[0] - 0.5e-9) < 1e-12


def test_pair_edges_sign():
    ref = np.array([1e-9, 5e-9, 9e-9])
    late = ref + 12e-12
    assert np.allclose(wave.pair_edges(ref, late), 12e-12)
    assert np.allclose(wave.pair_edges(late, ref), -12e-12)


def test_bad_inputs(tmp_path):
    with pytest.raises(ValueError):
        wave.crossings([0, 1], [0, 1, 2], 0.5)
    with pytest.raises(ValueError):
        wave.frequency([1e-9])
    with pytest.raises(ValueError):
        wave.read_wrdata(tmp_path / "absent.dat", ["v(a)"])
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("v(a) time\n1 2\n3 4\n")
    with pytest.raises(ValueError):
        wave.read_wrdata(garbled, ["v(a)"])


def test_read_wrdata(tmp_path):
    path = tmp_path / "ok.dat"
    path.write_text(" time v(a) v(b)\n0 0 1\n1e-9 0.7 0\n2e-9 0 1\n")
    data = wave.read_wrdata(path, ["v(b)", "v(a)"])
    assert list(data["v(b)"]) == [1, 0, 1] and list(data["v(a)"]) == [0, 0.7, 0]
    with pytest.raises(ValueError):
        wave.read_wrdata(path, ["v(c)"])


def test_log_checks():
    good = "x = 1\nAZQ_RUN_COMPLETE\n"
    spice.check_log(good)
    with pytest.raises(spice.SimError):
        spice.check_log("x = 1\n")                       # cut short
    with pytest.raises(spice.SimError):
        spice.check_log("Error: no such vector\nAZQ_RUN_COMPLETE\n")
    with pytest.raises(spice.SimError):
        spice.check_log("meas tran t1 when v(a)=0.3 failed!\nAZQ_RUN_COMPLETE\n")
    assert spice.measures("t1 = 2.5e-10\nfoo   =  -3\n") == {"t1": 2.5e-10, "foo": -3.0}
