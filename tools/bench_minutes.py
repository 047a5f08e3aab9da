"""Print the wall minutes of each bench run of a signoff run: from the run's header to its last log line.

Usage: python3 tools/bench_minutes.py build/signoff/NAME
signoff writes each run's header.spice first and its command.log last, so their file times bound the run.
"""

import sys
from pathlib import Path


def minutes(folder):
    """{(bench, point): minutes} for every run folder under folder/spec. A missing spec folder fails."""
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise ValueError(f"{spec}: no bench runs there")
    found = {}
    for header in sorted(spec.glob("*/*/header.spice")):
        log = header.parent / "command.log"
        if not log.is_file():
            raise ValueError(f"{header.parent}: no command.log, the run never ended")
        found[(header.parent.parent.name, header.parent.name)] = (log.stat().st_mtime - header.stat().st_mtime) / 60
    if not found:
        raise ValueError(f"{spec}: no bench runs there")
    return found


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().split("\n")[1], file=sys.stderr)
        return 2
    try:
        table = minutes(argv[1])
    except ValueError as error:
        print(f"bench_minutes: {error}", file=sys.stderr)
        return 1
    for (bench, point), value in table.items():
        print(f"{bench:10s} {point:16s} {value:7.2f} min")
    print(f"{'sum':10s} {'':16s} {sum(table.values()):7.2f} min (core-minutes; runs overlap)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
