import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import bench_minutes  # noqa: E402


def make_run(root, bench, point, start, end):
    folder = root / "spec" / bench / point
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text("*")
    (folder / "command.log").write_text("x = 1")
    os.utime(folder / "header.spice", (start, start))
    os.utime(folder / "command.log", (end, end))


def test_known_minutes(tmp_path):
    make_run(tmp_path, "loop", "tt", 1000, 1000 + 600)
    make_run(tmp_path, "dco", "ss", 1000, 1000 + 90)
    table = bench_minutes.minutes(tmp_path)
    assert table[("loop", "tt")] == pytest.approx(10.0)
    assert table[("dco", "ss")] == pytest.approx(1.5)


def test_missing(tmp_path):
    with pytest.raises(ValueError):
        bench_minutes.minutes(tmp_path)
    folder = tmp_path / "spec" / "dco" / "tt"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text("*")
    with pytest.raises(ValueError):
        bench_minutes.minutes(tmp_path)
