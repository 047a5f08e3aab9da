import argparse
import json
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

AIM_WALL_MINUTES = 30
AIM_CORES = 8
AIM_CORE_MINUTES = 200
CEILING_CORE_MINUTES = 240

# CPU minutes a corner (Azorq architecture, Sign-off time); a wire = 2 point has its own line
BUDGET = {
    "frontend": 3, "divider": 4, "outputs": 3, "dco": 9, "model": 8, "loop": 24,
    "quad": 6, "duty": 6, "logic": 1, "reset": 1, "flow": 45,
}
BUDGET_WIRE2 = {"dco": 1, "quad": 6}
FAULTS_BUDGET = 15

CPU_LINE = re.compile(r"^cpu_minutes\s*=\s*([0-9]+(?:\.[0-9]*)?)\s*$", re.M)


@dataclass
class Run:
    bench: str
    point: str
    cpu: float

    @property
    def budget(self):
        if "wire" in self.point and self.bench in BUDGET_WIRE2:
            return BUDGET_WIRE2[self.bench]
        return BUDGET.get(self.bench)


@dataclass
class Fault:
    name: str
    runs: list = field(default_factory=list)

    @property
    def cpu(self):
        return sum(run.cpu for run in self.runs)


@dataclass
class Summary:
    folder: Path
    wall: float
    runs: list
    faults: list
    finished: bool

    @property
    def spec_cpu(self):
        return sum(run.cpu for run in self.runs)

    @property
    def faults_cpu(self):
        return sum(fault.cpu for fault in self.faults)

    @property
    def cpu(self):
        return self.spec_cpu + self.faults_cpu


def run_cpu(folder):
    """The processor minutes that a bench run printed of itself (the last cpu_minutes line of its log)."""
    logs = [folder / name for name in ("command.log", "run.log") if (folder / name).is_file()]
    if not logs:
        raise ValueError(f"{folder}: no command.log or run.log, the run never ended")
    found = CPU_LINE.findall("\n".join(log.read_text(errors="replace") for log in logs))
    if not found:
        raise ValueError(f"{folder}: the bench printed no cpu_minutes")
    return float(found[-1])


def spec_runs(spec):
    runs = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for point in sorted(path for path in bench.iterdir() if path.is_dir()):
            runs.append(Run(bench.name, point.name, run_cpu(point)))
    return runs


def fault_runs(faults):
    found = []
    for folder in sorted(path for path in faults.iterdir() if path.is_dir()):
        spec = folder / "run" / "spec"
        if not spec.is_dir():
            raise ValueError(f"{folder}: the fault has no bench runs")
        found.append(Fault(folder.name, spec_runs(spec)))
    return found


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
    faults = fault_runs(folder / "faults") if (folder / "faults").is_dir() else []
    report = folder / "report.json"
    finished = report.is_file()
    if finished:
        try:
            status = json.loads(report.read_text())["checks"]["faults"]["status"]
        except (ValueError, KeyError, TypeError):
            raise ValueError(f"{report}: no status of the faults check in it") from None
        if status != "n/a" and not faults:
            raise ValueError(f"{folder}: the faults check ran, but no fault's runs are there")
    end = report.stat().st_mtime if finished else (folder / ".signoff").stat().st_mtime
    wall = (end - (folder / ".signoff").stat().st_mtime) / 60
    return Summary(folder, wall, runs, faults, finished)


def read_pending(path):
    """Rows of a pending file: {key: reason}."""
    rows = {}
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.strip().partition(" ")
            rows[key] = reason.strip()
    return rows


def table(summaries, cores, pending):
    """The report's lines, and the excesses that no pending row explains."""
    lines, unexplained = [], []
    for item in summaries:
        lines.append(f"{item.folder}")
        lines.append(f"  {'bench':10s} {'point':24s} {'cpu min':>8s} {'budget':>7s}")
        for run in item.runs:
            budget = "-" if run.budget is None else f"{run.budget:d}"
            over = run.budget is not None and run.cpu > run.budget
            lines.append(f"  {run.bench:10s} {run.point:24s} {run.cpu:8.2f} {budget:>7s}" + ("  over" if over else ""))
        benches = sorted({run.bench for run in item.runs if run.budget is not None and run.cpu > run.budget})
        for bench in benches:
            reason = pending.get(f"{bench}_bench_minutes")
            lines.append(f"  {bench} over its line: " + (reason or "no reason in signoff/pending"))
            if not reason:
                unexplained.append(f"{bench} bench over its line")
        for fault in item.faults:
            lines.append(f"  fault {fault.name}: {fault.cpu:.2f} cpu minutes")
            for run in fault.runs:
                lines.append(f"    {run.bench:10s} {run.point:22s} {run.cpu:8.2f}")
        lines.append(f"  spec {item.spec_cpu:.2f}, faults {item.faults_cpu:.2f} (budget {FAULTS_BUDGET}), "
                     f"in all {item.cpu:.2f} cpu minutes; {item.wall:.2f} wall minutes")
        if not item.finished:
            lines.append("  the run has no report.json: it did not finish, so its minutes are short")

    wall = sum(item.wall for item in summaries)
    cpu = sum(item.cpu for item in summaries)
    lines.append(f"total: {cpu:.2f} cpu minutes, {wall:.2f} wall minutes on {cores} cores")
    verdict = []
    verdict.append(f"cpu {'within' if cpu <= AIM_CORE_MINUTES else 'over'} the aim of {AIM_CORE_MINUTES}")
    verdict.append(f"{'within' if cpu <= CEILING_CORE_MINUTES else 'over'} the ceiling of {CEILING_CORE_MINUTES}")
    if cores == AIM_CORES:
        verdict.append(f"wall {'within' if wall <= AIM_WALL_MINUTES else 'over'} the aim of {AIM_WALL_MINUTES} minutes")
    else:
        verdict.append(f"wall not comparable with the aim of {AIM_WALL_MINUTES} minutes on {AIM_CORES} cores")
    lines.append("budget: " + ", ".join(verdict))
    if cpu > CEILING_CORE_MINUTES or (cores == AIM_CORES and wall > AIM_WALL_MINUTES):
        reason = pending.get("ci_minutes")
        lines.append("  over: " + (reason or "no reason in signoff/pending"))
        if not reason:
            unexplained.append("whole run over its budget")
    return lines, unexplained


def main(argv):
    parser = argparse.ArgumentParser(prog="bench_minutes",
                                     description="cpu minutes of every bench run of signoff runs, against the CI budget")
    parser.add_argument("folders", nargs="+", help="a signoff run's folder (build/signoff/NAME)")
    parser.add_argument("--cores", type=int, default=os.cpu_count(), help="cores the run had")
    parser.add_argument("--pending", default="signoff/pending", help="the pending list that gives reasons")
    args = parser.parse_args(argv[1:])
    try:
        summaries = [summary(folder) for folder in args.folders]
        pending = read_pending(args.pending)
    except (ValueError, OSError) as error:
        print(f"bench_minutes: {error}", file=sys.stderr)
        return 1
    lines, unexplained = table(summaries, args.cores, pending)
    print("\n".join(lines))
    # an excess is reported, not failed: processor minutes differ from machine to machine
    for item in unexplained:
        print(f"bench_minutes: {item}, with no reason in {args.pending}")
    return 0 if all(item.finished for item in summaries) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
