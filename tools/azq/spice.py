"""Running one ngspice deck in a run folder, and refusing any run that did not finish.

A bench command composes its deck from the corner's header and netlist that signoff hands it
($SIGNOFF_HEADER, $SIGNOFF_NETLIST), runs it with run(), and exits non-zero on SimError.
"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# Lines of an ngspice log that make a run worthless. A failed .meas is caught separately (failed_measures).
# A "singular matrix" warning is not among them: ngspice recovers from it or stops the run, and a run that
# stops says "Timestep too small" or "aborted", which are.
_FATAL = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
    r"Unable to open input file|Too (few|many) parameters for subcircuit", re.M)
_FAILED_MEAS = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.M | re.I)
DONE_MARK = "AZQ_RUN_COMPLETE"


class SimError(RuntimeError):
    """A simulation that failed, was cut short, or left a measure undecided."""


def corner_files():
    """The corner header and the cells' netlist that signoff gives a command bench. Missing ones fail."""
    found = []
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(key)
        if not value or not Path(value).is_file():
            raise SimError(f"${key} is not set to a file: a bench runs under signoff (signoff sim/run)")
        found.append(Path(value))
    return found


def run_dir():
    """The folder where a bench writes its decks and data: $SIGNOFF_DIR, which must exist."""
    value = os.environ.get("SIGNOFF_DIR")
    if not value or not Path(value).is_dir():
        raise SimError("$SIGNOFF_DIR is not set to a folder: a bench runs under signoff (signoff sim/run)")
    return Path(value)


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "")


def deck_head(title, extra_includes=()):
    """The first lines of a bench deck: title, the corner header and netlist, and the project's own includes."""
    header, netlist = corner_files()
    lines = [f"* {title}", f'.include "{header}"', f'.include "{netlist}"']
    lines += [f'.include "{ROOT / path}"' for path in extra_includes]
    return "\n".join(lines) + "\n"


def run(deck, folder, name, check_measures=True):
    """Write deck to folder/name.sp, run ngspice in batch mode there, and return the log's text.

    The deck's .control section must end with `echo AZQ_RUN_COMPLETE` after its last analysis, so
    that a run that ngspice cut short (which can exit 0) is refused. Raises SimError on any error line,
    a missing completion mark, or a failed measure.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    check_log(text, f"{folder / name}.log", check_measures)
    return text


def check_log(text, where="the log", check_measures=True):
    """Refuse a log with an error line, no completion mark, or (when asked) a failed measure."""
    fatal = [m.group(0).strip() for m in _FATAL.finditer(text)]
    if fatal:
        raise SimError(f"ngspice reported '{fatal[0]}'; see {where}")
    if DONE_MARK not in text:
        raise SimError(f"the run never reached its end mark {DONE_MARK}; see {where}")
    if check_measures:
        failed = [a or b for a, b in _FAILED_MEAS.findall(text)]
        if failed:
            raise SimError(f"measure {failed[0]} failed; see {where}")


def measures(text):
    """name = value pairs that .meas and print wrote in a log, as floats (last one of a name wins)."""
    found = {}
    for name, value in re.findall(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b", text, re.M):
        found[name.lower()] = float(value)
    return found


def emit(name, value, fmt="{:.6g}"):
    """Print one figure as signoff reads it: `name = number`."""
    print(f"{name} = {fmt.format(value)}", flush=True)


def cpu_minutes():
    """Processor minutes, user and system, of this process and of every child it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total / 60


def report_cpu():
    """The bench's own processor minutes, printed last as a figure (CI sums them)."""
    emit("cpu_minutes", cpu_minutes(), "{:.2f}")


def fail(message):
    """Print why a bench failed and exit non-zero."""
    print(f"bench failed: {message}", file=sys.stderr, flush=True)
    report_cpu()
    sys.exit(1)
