import json
import os

import pytest

import bench_minutes

START = 1_000_000.0


def make_run(spec, bench, point, cpu, log="command.log"):
    folder = spec / bench / point
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* cells")
    text = f"fmin_ghz = 2.5\ncpu_minutes = {cpu}\n" if cpu is not None else "fmin_ghz = 2.5\n"
    (folder / log).write_text(text)
    return folder


def make_whole_run(root, faults=True, status="pass", wall_seconds=1200):
    root.mkdir(exist_ok=True)
    (root / ".signoff").write_text("")
    make_run(root / "spec", "loop", "tt", 20.5)
    make_run(root / "spec", "dco", "ss", 12.25, log="run.log")
    make_run(root / "spec", "dco", "tt_wire_2", 0.75)
    if faults:
        make_run(root / "faults" / "divider_slip" / "run" / "spec", "divider", "tt", 3.0)
        make_run(root / "faults" / "divider_slip" / "run" / "spec", "divider", "ff", 4.5)
    (root / "report.json").write_text(json.dumps({"checks": {"faults": {"status": status}}}))
    os.utime(root / ".signoff", (START, START))
    os.utime(root / "report.json", (START + wall_seconds, START + wall_seconds))


def test_known_minutes(tmp_path):
    make_whole_run(tmp_path / "azorq")
    result = bench_minutes.summary(tmp_path / "azorq")
    cpu = {(run.bench, run.point): run.cpu for run in result.runs}
    assert cpu == pytest.approx({("loop", "tt"): 20.5, ("dco", "ss"): 12.25, ("dco", "tt_wire_2"): 0.75})
    assert result.faults[0].cpu == pytest.approx(7.5)
    assert result.spec_cpu == pytest.approx(33.5)
    assert result.cpu == pytest.approx(41.0)
    assert result.wall == pytest.approx(20.0)
    assert result.finished


def test_budget_lines_pick_the_wire_line():
    assert bench_minutes.Run("dco", "tt", 1.0).budget == 9
    assert bench_minutes.Run("dco", "tt_wire_2", 1.0).budget == 1
    assert bench_minutes.Run("loop", "ss", 1.0).budget == 24
    assert bench_minutes.Run("unknown", "tt", 1.0).budget is None


def test_over_its_line_needs_a_reason(tmp_path):
    make_whole_run(tmp_path / "azorq")
    result = bench_minutes.summary(tmp_path / "azorq")
    lines, unexplained = bench_minutes.table([result], 8, {})
    assert any(line.strip().startswith("dco") and line.endswith("over") for line in lines)
    assert not any(line.strip().startswith("loop") and line.endswith("over") for line in lines)
    assert unexplained == ["dco bench over its line"]
    lines, unexplained = bench_minutes.table([result], 8, {"dco_bench_minutes": "the table's waits"})
    assert unexplained == [] and "  dco over its line: the table's waits" in lines


def test_ceiling_and_wall(tmp_path):
    make_whole_run(tmp_path / "azorq", wall_seconds=1800 + 60)
    result = bench_minutes.summary(tmp_path / "azorq")
    result.runs.append(bench_minutes.Run("model", "ff", 205.0))
    reasons = {"dco_bench_minutes": "x", "model_bench_minutes": "y"}
    lines, unexplained = bench_minutes.table([result], 8, reasons)
    assert "cpu over the aim of 200, over the ceiling of 240, wall over the aim of 30 minutes" in lines[-2]
    assert unexplained == ["whole run over its budget"]
    result.runs.pop()
    lines, unexplained = bench_minutes.table([result], 2, reasons)
    assert "cpu within the aim of 200, within the ceiling of 240, wall not comparable" in lines[-1]
    assert unexplained == []


def test_main_prints_and_passes(tmp_path, capsys):
    make_whole_run(tmp_path / "azorq")
    pending = tmp_path / "pending"
    pending.write_text("# open items\ndco_bench_minutes  its table\n")
    assert bench_minutes.main(["bench_minutes", str(tmp_path / "azorq"), "--cores", "8",
                               "--pending", str(pending)]) == 0
    out = capsys.readouterr().out
    assert "20.50" in out and "fault divider_slip: 7.50 cpu minutes" in out
    assert "total: 41.00 cpu minutes, 20.00 wall minutes on 8 cores" in out


def test_an_excess_without_a_reason_is_printed_and_passes(tmp_path, capsys):
    make_whole_run(tmp_path / "azorq")
    pending = tmp_path / "pending"
    pending.write_text("# open items\n")
    assert bench_minutes.main(["bench_minutes", str(tmp_path / "azorq"), "--pending", str(pending)]) == 0
    assert "dco bench over its line, with no reason in" in capsys.readouterr().out


def test_an_unfinished_run_fails(tmp_path):
    make_whole_run(tmp_path / "azorq")
    (tmp_path / "azorq" / "report.json").unlink()
    pending = tmp_path / "pending"
    pending.write_text("dco_bench_minutes  x\n")
    assert bench_minutes.main(["bench_minutes", str(tmp_path / "azorq"), "--pending", str(pending)]) == 1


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


def test_a_run_without_its_minutes_fails(tmp_path):
    make_whole_run(tmp_path / "azorq")
    make_run(tmp_path / "azorq" / "spec", "divider", "tt", None)
    with pytest.raises(ValueError, match="printed no cpu_minutes"):
        bench_minutes.summary(tmp_path / "azorq")


def test_garbled_or_unended_runs_fail(tmp_path):
    make_whole_run(tmp_path / "azorq")
    unended = tmp_path / "azorq" / "spec" / "divider" / "tt"
    unended.mkdir(parents=True)
    with pytest.raises(ValueError, match="never ended"):
        bench_minutes.summary(tmp_path / "azorq")
    (unended / "command.log").write_text("cpu_minutes = lots\n")
    with pytest.raises(ValueError, match="printed no cpu_minutes"):
        bench_minutes.summary(tmp_path / "azorq")


def test_faults_check_without_runs_fails(tmp_path):
    make_whole_run(tmp_path / "azorq", faults=False)
    with pytest.raises(ValueError, match="no fault's runs"):
        bench_minutes.summary(tmp_path / "azorq")
    (tmp_path / "azorq" / "report.json").write_text("{}")
    with pytest.raises(ValueError, match="no status"):
        bench_minutes.summary(tmp_path / "azorq")
