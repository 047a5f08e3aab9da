import pytest

from azq import plot_loop


def test_read_known(tmp_path):
    path = tmp_path / "pe.txt"
    path.write_text("# header\n10.0 5.5\n14.0 -2.25\n")
    t, pe = plot_loop.read(path)
    assert list(t) == [10.0, 14.0] and list(pe) == [5.5, -2.25]


def test_read_bad(tmp_path):
    with pytest.raises(ValueError):
        plot_loop.read(tmp_path / "absent.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("10.0 five\n")
    with pytest.raises(ValueError):
        plot_loop.read(bad)
    one = tmp_path / "one.txt"
    one.write_text("10.0 1.0\n")
    with pytest.raises(ValueError):
        plot_loop.read(one)
