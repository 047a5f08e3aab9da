"""Device rules of the netlists: every gate 20 nm, every junction from the fin count (Azorq device
geometry). A transistor is any instance of nmos_lvt or pmos_lvt, in a SPICE file or in a deck line that
a bench script writes."""
import re
from pathlib import Path

FIN_PITCH = 27e-9
GATE_PITCH = 54e-9
GATE = 20e-9

# a fin's share of one diffusion: a fin pitch across, half the space between gates along the fin
AREA_PER_FIN = FIN_PITCH * (GATE_PITCH - GATE) / 2
# that rectangle's perimeter less its gate edge
PERIMETER_PER_FIN = FIN_PITCH + (GATE_PITCH - GATE)

DEVICE = re.compile(r"\b[np]mos_lvt\b")
PARAM = re.compile(r"\b(\w+)\s*=\s*([0-9.eE+-]+[a-zA-Z]*)")
SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
JUNCTION = ("asej", "adej", "psej", "pdej")


def number(text):
    match = re.fullmatch(r"([0-9.]+(?:[eE][+-]?[0-9]+)?)([a-zA-Z]*)", text)
    if not match or match.group(2).lower() not in SCALE:
        raise ValueError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def instances(text, script=False):
    """(line number, instance text) of every transistor: lines of a SPICE file, or the string literals
    of a script's lines that name a device model."""
    found = []
    for line_number, line in enumerate(text.splitlines(), 1):
        if script:
            pieces = [a or b for a, b in re.findall(r"\"([^\"]*)\"|'([^']*)'", line)]
        elif line.strip().startswith(("*", ".model")):
            pieces = []
        else:
            pieces = [line]
        for piece in pieces:
            piece = piece.split("$")[0]
            if DEVICE.search(piece):
                found.append((line_number, piece))
    return found


def problems(text, where="", script=False):
    """What breaks the rules in one file's text, one message a fault."""
    faults = []
    for line_number, device in instances(text, script):
        at = f"{where}:{line_number}"
        params = {key.lower(): value for key, value in PARAM.findall(device)}
        try:
            length = number(params["l"])
        except (KeyError, ValueError):
            faults.append(f"{at}: no readable gate length")
            continue
        if abs(length - GATE) > 1e-12:
            faults.append(f"{at}: gate of {length * 1e9:g} nm")
        try:
            fins = int(params["nfin"])
        except (KeyError, ValueError):
            faults.append(f"{at}: no whole fin count")
            continue
        want = {"asej": fins * AREA_PER_FIN, "adej": fins * AREA_PER_FIN,
                "psej": fins * PERIMETER_PER_FIN, "pdej": fins * PERIMETER_PER_FIN}
        for key in JUNCTION:
            if key not in params:
                faults.append(f"{at}: no {key}")
                continue
            value = number(params[key])
            if abs(value - want[key]) > 1e-6 * want[key]:
                faults.append(f"{at}: {key} = {value:.4g}, the rule gives {want[key]:.4g} for {fins} fins")
    return faults


def check(paths):
    faults = []
    count = 0
    for path in paths:
        text = Path(path).read_text()
        script = Path(path).suffix == ".py"
        count += len(instances(text, script))
        faults += problems(text, str(path), script)
    return count, faults
