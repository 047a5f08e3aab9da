import argparse
import json
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

BUDGET_WALL_MINUTES = 30
BUDGET_CORES = 8
BUDGET_CORE_MINUTES = 200


@dataclass
class Run:
    bench: str
    point: str
    minutes: float


@dataclass
class Fault:
    name: str
    wall: float
    runs: list = field(default_factory=list)

    @property
    def core_minutes(self):
        return sum(run.minutes for run in self.runs) if self.runs else self.wall


@dataclass
class Summary:
    folder: Path
    wall: float
    runs: list
    faults: list
    faults_wall: float
    finished: bool

    @property
    def core_minutes(self):
        return sum(run.minutes for run in self.runs) + sum(fault.core_minutes for fault in self.faults)


def times(path):
    found = [path.stat().st_mtime]
    for root, folders, files in os.walk(path):
        for name in folders + files:
            found.append(os.lstat(os.path.join(root, name)).st_mtime)
    return found


def latest(path):
    return max(times(path))


def earliest(path):
    return min(times(path))


def run_minutes(folder):
    # signoff writes cells.spice before it starts a bench run, and its log when the run ends
    start = folder / "cells.spice"
    if not start.is_file():
        raise ValueError(f"{folder}: no cells.spice, so this is no bench run of signoff")
    logs = [folder / log for log in ("command.log", "run.log") if (folder / log).is_file()]
    if not logs:
        raise ValueError(f"{folder}: no command.log or run.log, the run never ended")
    if max(log.stat().st_mtime for log in logs) < start.stat().st_mtime:
        raise ValueError(f"{folder}: its log is older than its start")
    return (latest(folder) - start.stat().st_mtime) / 60


def spec_runs(spec):
    runs = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for point in sorted(path for path in bench.iterdir() if path.is_dir()):
            runs.append(Run(bench.name, point.name, run_minutes(point)))
    return runs


def fault_runs(faults):
    found = []
    for folder in sorted(path for path in faults.iterdir() if path.is_dir()):
        spec = folder / "run" / "spec"
        runs = spec_runs(spec) if spec.is_dir() else []
        found.append(Fault(folder.name, (latest(folder) - earliest(folder)) / 60, runs))
    return found


def faults_check(folder):
    report = folder / "report.json"
    if not report.is_file():
        return None
    try:
        check = json.loads(report.read_text())["checks"]["faults"]
        return check["status"], float(check.get("seconds", "nan")) / 60
    except (ValueError, KeyError, TypeError):
        raise ValueError(f"{report}: no status of the faults check in it") from None


def summary(folder):
    folder = Path(folder)
    if not (folder / ".signoff").is_file():
        raise ValueError(f"{folder}: not a signoff run folder (no .signoff)")
    spec = folder / "spec"
    if not spec.is_dir():
        raise ValueError(f"{spec}: no bench runs there")
    runs = spec_runs(spec)
    if not runs:
        raise ValueError(f"{spec}: no bench runs there")

    faults, faults_wall = [], 0.0
    if (folder / "faults").is_dir():
        faults = fault_runs(folder / "faults")
        if faults:
            faults_wall = (latest(folder / "faults") - earliest(folder / "faults")) / 60
    checked = faults_check(folder)
    if checked and checked[0] != "n/a":
        if not faults:
            raise ValueError(f"{folder}: the faults check ran, but no fault's runs are there")
        # signoff's own time of the check is preferred to the files' times
        if not math.isnan(checked[1]):
            faults_wall = checked[1]

    wall = (latest(folder) - (folder / ".signoff").stat().st_mtime) / 60
    return Summary(folder, wall, runs, faults, faults_wall, (folder / "report.json").is_file())


def table(summaries, cores):
    lines = []
    for item in summaries:
        lines.append(f"{item.folder}")
        lines.append(f"  {'bench':12s} {'point':20s} {'minutes':>8s}")
        for run in item.runs:
            lines.append(f"  {run.bench:12s} {run.point:20s} {run.minutes:8.2f}")
        for fault in item.faults:
            lines.append(f"  fault {fault.name}: {fault.wall:.2f} wall minutes, {fault.core_minutes:.2f} core-minutes")
            for run in fault.runs:
                lines.append(f"    {run.bench:10s} {run.point:20s} {run.minutes:8.2f}")
        if item.faults:
            lines.append(f"  faults check: {item.faults_wall:.2f} wall minutes, "
                         f"{sum(fault.core_minutes for fault in item.faults):.2f} core-minutes")
        else:
            lines.append("  faults check: no runs")
        if not item.finished:
            lines.append("  the run has no report.json: it did not finish, so its minutes are short")

    wall = sum(item.wall for item in summaries)
    core_minutes = sum(item.core_minutes for item in summaries)
    lines.append(f"total: {wall:.2f} wall minutes on {cores} cores, {core_minutes:.2f} core-minutes "
                 f"(one core a bench run)")
    over = []
    if wall > BUDGET_WALL_MINUTES:
        over.append(f"wall {wall:.1f} > {BUDGET_WALL_MINUTES}")
    if core_minutes > BUDGET_CORE_MINUTES:
        over.append(f"core-minutes {core_minutes:.1f} > {BUDGET_CORE_MINUTES}")
    if cores != BUDGET_CORES:
        over.append(f"measured on {cores} cores, not {BUDGET_CORES}")
    if wall > BUDGET_WALL_MINUTES or core_minutes > BUDGET_CORE_MINUTES:
        verdict = "exceeded"
    elif not all(item.finished for item in summaries):
        verdict = "not judged, a run did not finish"
    else:
        verdict = "not comparable" if over else "kept"
    lines.append(f"budget ({BUDGET_WALL_MINUTES} minutes on {BUDGET_CORES} cores, {BUDGET_CORE_MINUTES} core-minutes): "
                 f"{verdict}" + (f" ({'; '.join(over)})" if over else ""))
    return lines


def main(argv):
    parser = argparse.ArgumentParser(prog="bench_minutes",
                                     description="minutes of every bench run of signoff runs, against the CI budget")
    parser.add_argument("folders", nargs="+", help="a signoff run's folder (build/signoff/NAME)")
    parser.add_argument("--cores", type=int, default=os.cpu_count(), help="cores the run had")
    args = parser.parse_args(argv[1:])
    try:
        summaries = [summary(folder) for folder in args.folders]
    except (ValueError, OSError) as error:
        print(f"bench_minutes: {error}", file=sys.stderr)
        return 1
    print("\n".join(table(summaries, args.cores)))
    return 0 if all(item.finished for item in summaries) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
