import json
import os

import pytest

import bench_minutes

START = 1_000_000.0


def stamp(path, seconds):
    os.utime(path, (START + seconds, START + seconds))


def make_run(spec, bench, point, start, end, log="command.log"):
    folder = spec / bench / point
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* cells")
    (folder / log).write_text("x = 1")
    stamp(folder / "cells.spice", start)
    stamp(folder / log, end)
    stamp(folder, end)
    return folder


def make_whole_run(root, faults=True, status="pass", seconds=None):
    root.mkdir(exist_ok=True)
    (root / ".signoff").write_text("")
    make_run(root / "spec", "loop", "tt", 10, 10 + 600)
    make_run(root / "spec", "dco", "ss", 20, 20 + 90, log="run.log")
    if faults:
        make_run(root / "faults" / "divider_slip" / "run" / "spec", "divider", "tt", 700, 700 + 120)
        make_run(root / "faults" / "divider_slip" / "run" / "spec", "divider", "ff", 700, 700 + 180)
        (root / "faults" / "divider_slip" / "patch.log").write_text("")
        stamp(root / "faults" / "divider_slip" / "patch.log", 690)
    check = {"status": status} | ({"seconds": seconds} if seconds is not None else {})
    (root / "report.json").write_text(json.dumps({"checks": {"faults": check}}))
    stamp(root / ".signoff", 0)
    stamp(root / "report.json", 1200)
    settle(root)


def settle(root):
    # a folder's time is that of its newest entry, as when its files were written
    for folder in sorted((path for path in root.rglob("*") if path.is_dir()), key=lambda path: -len(path.parts)):
        stamp(folder, max(entry.stat().st_mtime for entry in folder.iterdir()) - START)
    stamp(root, 1200)


def test_known_minutes(tmp_path):
    make_whole_run(tmp_path / "azorq")
    result = bench_minutes.summary(tmp_path / "azorq")
    minutes = {(run.bench, run.point): run.minutes for run in result.runs}
    assert minutes == pytest.approx({("loop", "tt"): 10.0, ("dco", "ss"): 1.5})
    assert len(result.faults) == 1
    assert result.faults[0].core_minutes == pytest.approx(5.0)
    assert result.faults_wall == pytest.approx((880 - 690) / 60)
    assert result.wall == pytest.approx(20.0)
    assert result.core_minutes == pytest.approx(16.5)
    assert result.finished


def test_faults_minutes_from_the_report(tmp_path):
    make_whole_run(tmp_path / "azorq", seconds=300.0)
    assert bench_minutes.summary(tmp_path / "azorq").faults_wall == pytest.approx(5.0)


def test_budget_line(tmp_path):
    make_whole_run(tmp_path / "azorq")
    result = bench_minutes.summary(tmp_path / "azorq")
    lines = bench_minutes.table([result], 8)
    assert lines[-1].startswith("budget") and ": kept" in lines[-1]
    assert "20.00 wall minutes on 8 cores, 16.50 core-minutes" in lines[-2]
    assert "not comparable" in bench_minutes.table([result], 2)[-1]


def test_budget_exceeded_by_wall_or_by_core_minutes(tmp_path):
    make_whole_run(tmp_path / "azorq")
    long_wall = bench_minutes.summary(tmp_path / "azorq")
    long_wall.wall = 31.0
    assert "exceeded (wall 31.0 > 30)" in bench_minutes.table([long_wall], 8)[-1]
    many_cores = bench_minutes.summary(tmp_path / "azorq")
    many_cores.runs.append(bench_minutes.Run("model", "ff", 190.0))
    last = bench_minutes.table([many_cores], 8)[-1]
    assert "exceeded (core-minutes 206.5 > 200)" in last and "wall" not in last


def test_main_prints_and_passes(tmp_path, capsys):
    make_whole_run(tmp_path / "azorq")
    assert bench_minutes.main(["bench_minutes", str(tmp_path / "azorq"), "--cores", "8"]) == 0
    out = capsys.readouterr().out
    assert "loop" in out and "10.00" in out and "faults check: 3.17 wall minutes, 5.00 core-minutes" in out


def test_missing_folder_fails(tmp_path, capsys):
    assert bench_minutes.main(["bench_minutes", str(tmp_path / "nothing")]) == 1
    assert "not a signoff run folder" in capsys.readouterr().err


def test_empty_spec_fails(tmp_path):
    (tmp_path / ".signoff").write_text("")
    with pytest.raises(ValueError, match="no bench runs"):
        bench_minutes.summary(tmp_path)
    (tmp_path / "spec").mkdir()
    with pytest.raises(ValueError, match="no bench runs"):
        bench_minutes.summary(tmp_path)


def test_garbled_runs_fail(tmp_path):
    make_whole_run(tmp_path / "azorq")
    unended = tmp_path / "azorq" / "spec" / "divider" / "tt"
    unended.mkdir(parents=True)
    (unended / "cells.spice").write_text("* cells")
    with pytest.raises(ValueError, match="never ended"):
        bench_minutes.summary(tmp_path / "azorq")
    (unended / "cells.spice").unlink()
    (unended / "command.log").write_text("")
    with pytest.raises(ValueError, match="no cells.spice"):
        bench_minutes.summary(tmp_path / "azorq")


def test_run_older_than_its_start_fails(tmp_path):
    folder = make_run(tmp_path / "spec", "dco", "tt", 100, 50)
    with pytest.raises(ValueError, match="log is older than its start"):
        bench_minutes.run_minutes(folder)


def test_faults_missing_or_report_garbled_fails(tmp_path):
    make_whole_run(tmp_path / "azorq", faults=False)
    with pytest.raises(ValueError, match="faults check ran"):
        bench_minutes.summary(tmp_path / "azorq")
    make_whole_run(tmp_path / "skipped", faults=False, status="n/a")
    assert bench_minutes.summary(tmp_path / "skipped").faults == []
    (tmp_path / "skipped" / "report.json").write_text("{\"checks\": ")
    with pytest.raises(ValueError, match="no status"):
        bench_minutes.summary(tmp_path / "skipped")


def test_unfinished_run_fails(tmp_path):
    make_whole_run(tmp_path / "azorq")
    (tmp_path / "azorq" / "report.json").unlink()
    settle(tmp_path / "azorq")
    assert bench_minutes.main(["bench_minutes", str(tmp_path / "azorq"), "--cores", "8"]) == 1
    assert "not judged" in bench_minutes.table([bench_minutes.summary(tmp_path / "azorq")], 8)[-1]
