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
    two = tmp_path / "two.txt"
    two.write_text("1 2\n3 4\n")
    with pytest.raises(ValueError):
        plot_loop.read(two, 3)


def test_plot_writes_png(tmp_path):
    (tmp_path / "settle_pe_ps.txt").write_text("# t pe\n0 15\n4 9\n8 2\n12 -1\n")
    (tmp_path / "deck_cycles.txt").write_text("# pe f F UP\n-8 3.995 72 0\n-3 3.9955 72 0\n2 3.996 71 1\n")
    png = tmp_path / "lock.png"
    assert plot_loop.main(["plot_loop", str(tmp_path), str(png)]) == 0
    assert png.stat().st_size > 1000
    (tmp_path / "deck_cycles.txt").unlink()
    with pytest.raises(ValueError):
        plot_loop.main(["plot_loop", str(tmp_path), str(png)])


def test_plot_takes_the_early_start_when_present(tmp_path):
    (tmp_path / "settle_pe_ps.txt").write_text("# t pe\n0 15\n4 9\n8 2\n12 -1\n")
    (tmp_path / "settle_early_pe_ps.txt").write_text("# t pe\n0 -15\n4 -9\n8 -2\n")
    (tmp_path / "deck_cycles.txt").write_text("# pe f F UP\n-8 3.995 72 0\n-3 3.9955 72 0\n2 3.996 71 1\n")
    png = tmp_path / "lock.png"
    assert plot_loop.main(["plot_loop", str(tmp_path), str(png)]) == 0
    assert png.stat().st_size > 1000
    (tmp_path / "settle_early_pe_ps.txt").write_text("0 -15\n4 minus nine\n")
    with pytest.raises(ValueError):
        plot_loop.main(["plot_loop", str(tmp_path), str(png)])
