"""Threshold mismatch from a fixed seed, for benches that loop over seeds.

ASAP7 carries no mismatch models. Every transistor under a mismatched instance gets its own copy of
each subcircuit on its path and an instance delvtrand drawn with sigma 15 mV / sqrt(nfin). A draw
depends only on the seed and the device's path (for example xob0.N4P), so the same device carries
the same offset in every deck that names it by the same path.
"""

import math
import re
import zlib

import numpy as np

SIGMA_1FIN = 0.015

_DEVICE = re.compile(r"^[nm]\S*$", re.I)
_MODEL = re.compile(r"^[np]mos_lvt$", re.I)


class MismatchError(ValueError):
    """A netlist that cannot be given mismatch as asked."""


def sigma(nfin):
    return SIGMA_1FIN / math.sqrt(nfin)


def draw(seed, path):
    """A standard normal number fixed by the seed and the device's path."""
    rng = np.random.default_rng([int(seed), zlib.crc32(path.lower().encode())])
    return float(rng.standard_normal())


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def parse(text):
    """Subcircuits of a netlist: name -> (header line, body lines), names in lower case."""
    subckts = {}
    current = None
    for line in _logical_lines(text):
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt":
            if current is not None:
                raise MismatchError(f"nested .subckt {words[1]} inside {current[0]}")
            current = (words[1].lower(), line, [])
        elif key == ".ends":
            if current is None:
                raise MismatchError(".ends without .subckt")
            subckts[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise MismatchError(f".subckt {current[0]} has no .ends")
    return subckts


def _strip_comment(line):
    return line.split("$", 1)[0].rstrip()


def _instance_subckt(words):
    """Index of the subcircuit name in an X line: the last word before any name=value."""
    plain = [i for i, w in enumerate(words) if "=" not in w]
    return plain[-1]


def _copy(subckts, name, path, seed, out, records):
    if name not in subckts:
        raise MismatchError(f"subcircuit {name} is not in the netlist")
    header, body = subckts[name]
    copy_name = f"{name}__{path.replace('.', '_')}"
    words = header.split()
    lines = [" ".join([words[0], copy_name] + words[2:])]
    for line in body:
        text = _strip_comment(line)
        words = text.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0]
        if head[0] in "xX":
            index = _instance_subckt(words)
            child = words[index].lower()
            if child in subckts:
                words[index] = _copy(subckts, child, f"{path}.{head}", seed, out, records)
            lines.append(" ".join(words))
        elif _DEVICE.match(head) and any(_MODEL.match(w) for w in words):
            if any(w.lower().startswith("delvtrand=") for w in words):
                raise MismatchError(f"{path}.{head} already sets delvtrand")
            nfin = [w for w in words if w.lower().startswith("nfin=")]
            if len(nfin) != 1:
                raise MismatchError(f"{path}.{head} has no single nfin=")
            fins = float(nfin[0].split("=", 1)[1])
            if not fins > 0:
                raise MismatchError(f"{path}.{head} has nfin {fins}")
            device = f"{path}.{head}"
            value = sigma(fins) * draw(seed, device)
            records.append((device, fins, value))
            lines.append(text + f" delvtrand={value:.6e}")
        else:
            lines.append(text)
    lines.append(f".ends {copy_name}")
    out.append("\n".join(lines))
    return copy_name


def mismatched(netlist, instances, seed):
    """Copies of the instances' subcircuits with every device's delvtrand drawn from the seed.

    instances maps a top-level instance name to its subcircuit (for example {"xob0": "obuf"}).
    Returns the netlist's own text followed by the copies, the name of each instance's copy, and
    the records (path, nfin, delvtrand in V) of every mismatched device.
    """
    subckts = parse(netlist)
    out, records, names = [], [], {}
    for instance, name in instances.items():
        names[instance] = _copy(subckts, name.lower(), instance, seed, out, records)
    if not records:
        raise MismatchError("no transistor was given mismatch")
    return netlist.rstrip() + "\n\n" + "\n\n".join(out) + "\n", names, records


def normalised_sigma(records):
    """The sample sigma of delvtrand / sigma(nfin): about 1 for a right draw."""
    values = np.array([value / sigma(fins) for _, fins, value in records])
    if len(values) < 2:
        raise MismatchError("too few devices for a sigma")
    return float(values.std(ddof=1))
