import json
import math
import re
import time
from pathlib import Path

import numpy as np

from azq import spice, wave

BOLTZMANN = 1.380649e-23
BAND_HZ = (10e3, 125e6)
RING_TEMPLATE = spice.ROOT / "benches" / "noise_ring.sp"
EDGE_TEMPLATE = spice.ROOT / "benches" / "noise_edges.sp"
FRONT_TEMPLATE = spice.ROOT / "benches" / "noise_front.sp"

# kick transient
PHASES = 10                 # kick phases over the cycle, each kicked with +q and -q
KICK_CHARGE = 0.2e-15       # about 1 % of the node charge swing: a few hundred fs of shift
KICK_HALF_WIDTH = 1e-12     # triangular pulse, 2 ps at its base
SPACING = 3                 # cycles from one kick to the next
SETTLE = 1.2                # cycles after a kick before its edges are fitted
T_START = 2.5e-9            # ring start-up before the first kick
REF_DELAY = 1e-9            # first falling edge of REFIN
RESET_RELEASE = 0.6e-9
STEP_S = 2e-12              # the edges set the step; this bounds it between them
EDGE_STEP_S = 2e-12         # 3 ps stopped the divider with "Timestep too small"
T_EDGES = 5.5e-9            # one reference edge and the first retimed DIVR edge
HARMONICS = 4
QUIET = 5                   # cycles before the first kick: period, node delays, bias points

# bias points
BIAS_POINTS = 10
F_FLICKER = 1e6             # flicker coefficient read here, K = S(f) f
F_WHITE = 1e9               # white level read here, below the series-capacitor corners of the banks

NOISE_SWEEP = "dec 1 1e6 1e9"

LOGIC_PINS = ["en", "r0", "r1"] + [f"c{k}" for k in range(5)] + [f"f{k}" for k in range(7)] + \
    ["up", "upb"] + [f"m{k}" for k in range(5)] + ["cnt", "rst"]
RING = [f"p{k}" for k in range(8)]

# edge stages: (name, block, input node, output node, output edge)
REFERENCE_STAGES = [
    ("source", "reference", "src", "refin", "fall"),
    ("schmitt", "reference", "refin", "xrx.sy", "rise"),
    ("buffer", "reference", "xrx.sy", "xrx.sb", "fall"),
    ("driver", "reference", "xrx.sb", "refck", "rise"),
]
# the buffer's rising output: its input stage, the fast inverter chain and the pull-up's gate driver
BUFFER_STAGES = [
    ("input", "buffers", "p0", "xoba.a1", "fall"),
    ("taper", "buffers", "xoba.a1", "xoba.a2", "rise"),
    ("chain1", "buffers", "xoba.a2", "xoba.d1", "fall"),
    ("chain2", "buffers", "xoba.d1", "xoba.d2", "rise"),
    ("chain3", "buffers", "xoba.d2", "xoba.d3", "fall"),
    ("chain4", "buffers", "xoba.d3", "xoba.d4", "rise"),
    ("chain5", "buffers", "xoba.d4", "xoba.d5", "fall"),
    ("chain6", "buffers", "xoba.d5", "xoba.d6", "rise"),
    ("chain7", "buffers", "xoba.d6", "xoba.d7", "fall"),
    ("chain8", "buffers", "xoba.d7", "xoba.d8", "rise"),
    ("chain9", "buffers", "xoba.d8", "xoba.d9", "fall"),
    ("chain10", "buffers", "xoba.d9", "xoba.d10", "rise"),
    ("chain11", "buffers", "xoba.d10", "xoba.d11", "fall"),
    ("chain12", "buffers", "xoba.d11", "xoba.d12", "rise"),
    ("gate", "buffers", "xoba.d12", "xoba.gp", "fall"),
    ("driver", "buffers", "xoba.gp", "ck0", "rise"),
]
EDGE_NODES = ["src", "refin", "xrx.sy", "xrx.sb", "refck", "xoba.a1", "xoba.a2", "xoba.d1", "xoba.d2", "xoba.d3", "xoba.d4", "xoba.d5", "xoba.d6", "xoba.d7", "xoba.d8", "xoba.d9", "xoba.d10", "xoba.d11", "xoba.d12", "xoba.gp",
              "ck0", "divr", "divrb", "xpd.sa", "xpd.sb", "xpd.xa", "xpd.xb"]
SOURCE_OHMS = 50.0          # the reference's source impedance, before rscale
DETECTOR_STEP = 1e-3        # input step that gives the detector's transconductance


class NoiseError(RuntimeError):
    pass


# deck text

def _fill(template, fields):
    text = template.read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", value)
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise NoiseError(f"template field {left[0]} left unfilled")
    return text


def logic_levels(code, m):
    r, c, f = code
    if not (0 <= r <= 3 and 0 <= c <= 31 and 0 <= f <= 127 and 12 <= m <= 18):
        raise ValueError(f"code out of range: R={r} C={c} F={f} M={m}")
    levels = {"en": 1, "r0": r & 1, "r1": r >> 1 & 1, "up": 0, "upb": 1, "cnt": 0, "rst": 0}
    levels.update({f"c{k}": c >> k & 1 for k in range(5)})
    levels.update({f"f{k}": f >> k & 1 for k in range(7)})
    levels.update({f"m{k}": m >> k & 1 for k in range(5)})
    return levels


def controls(code, m, vdd, reset_release=None):
    """Logic levels through buffers like the loop top's: the static pins share one buffer a level (each
    pin with its own wire), RST has its own."""
    lines = [f"Vtiehi stiehi 0 dc {vdd:.4g}", "Xbtiehi vdd 0 stiehi tiehi noise_lbuf",
             "Vtielo stielo 0 dc 0", "Xbtielo vdd 0 stielo tielo noise_lbuf"]
    for pin, level in logic_levels(code, m).items():
        if pin == "rst" and reset_release is not None:
            source = f"pwl(0 {vdd:.4g} {reset_release:.6e} {vdd:.4g} {reset_release + 20e-12:.6e} 0)"
            lines += [f"V{pin} s{pin} 0 {source}", f"Xb{pin} vdd 0 s{pin} {pin} noise_lbuf"]
        else:
            lines.append(f"Rtie{pin} {'tiehi' if level else 'tielo'} {pin} 1")
        lines.append(f"Cw{pin} {pin} 0 {{1f*cscale*wire}}")
    return "\n".join(lines)


def kick_schedule(t_first, period, phases=PHASES, charge=KICK_CHARGE):
    """Kick times and signed charges: each phase kicked twice, +q then -q, SPACING cycles apart. The
    phases are visited in a scrambled order so that a slow drift does not alias into the ISF."""
    order = [(7 * j) % phases for j in range(phases)]
    times, charges = [], []
    for k, j in enumerate(order):
        for sign in (1.0, -1.0):
            n = len(times)
            times.append(t_first + (math.floor(n * SPACING) + j / phases) * period)
            charges.append(sign * charge)
    return np.array(times), np.array(charges)


def kick_pwl(times, charges, half_width=KICK_HALF_WIDTH):
    points = [(0.0, 0.0)]
    for t, q in zip(times, charges):
        points += [(t - half_width, 0.0), (t, q / half_width), (t + half_width, 0.0)]
    return " ".join(f"{t:.6e} {i:.6g}" for t, i in points)


def ring_deck(header, netlist, code, m, vdd, period, data_file):
    times, charges = kick_schedule(T_START, period)
    t_stop = times[-1] + SPACING * period
    vectors = [f"v({n})" for n in RING] + ["i(Vdco)"]
    fields = {
        "TITLE": f"ring transient with charge kicks on P0, R {code[0]} C {code[1]} F {code[2]}",
        "HEADER": str(header), "NETLIST": str(netlist), "CONTROLS": controls(code, m, vdd),
        "STIMULUS": "* charge kicks\nIkick 0 p0 pwl(" + kick_pwl(times, charges) + ")\n.ic v(p0)=0 v(p4)={vdd}",
        "ANALYSIS": "\n".join([f"tran {STEP_S:.3g} {t_stop:.6e} uic", "set wr_singlescale", "set wr_vecnames",
                               f"wrdata {data_file} " + " ".join(vectors)]),
    }
    return _fill(RING_TEMPLATE, fields), times, charges, t_stop


def edge_deck(header, netlist, code, m, vdd, data_file):
    vectors = [f"v({n})" for n in RING + EDGE_NODES]
    fields = {
        "TITLE": f"edges of the reference, detector, divider and buffer, R {code[0]} C {code[1]} F {code[2]}",
        "HEADER": str(header), "NETLIST": str(netlist), "CONTROLS": controls(code, m, vdd, RESET_RELEASE),
        "REF_SOURCE": f"pulse({vdd:.4g} 0 {REF_DELAY:.6e} 30p 30p 1.97n 4n)",
        "STIMULUS": ".ic v(p0)=0 v(p4)={vdd}",
        "ANALYSIS": "\n".join([f"tran {EDGE_STEP_S:.3g} {T_EDGES:.6e} uic", "set wr_singlescale", "set wr_vecnames",
                               f"wrdata {data_file} " + " ".join(vectors)]),
    }
    return _fill(EDGE_TEMPLATE, fields)


def bias_deck(template, header, netlist, code, m, vdd, holds, runs, source_level):
    """holds: {node: name of its source}; runs: control lines. Every held node gets a V source and a
    current-controlled sensor of gain 1 (noiseless)."""
    lines = ["* held nodes"]
    for node, name in holds.items():
        lines.append(f"{name} {node} 0 dc 0")
    fields = {
        "TITLE": f"device noise at held bias points, R {code[0]} C {code[1]} F {code[2]}",
        "HEADER": str(header), "NETLIST": str(netlist),
        "CONTROLS": controls(code, m, vdd),
        "REF_SOURCE": f"dc {source_level:.6g}",
        "STIMULUS": "\n".join(lines + runs["sensors"] + [".option rshunt=1e12"]),
        "ANALYSIS": "\n".join(runs["control"]),
    }
    return _fill(template, fields)


# ngspice output

def read_raw(path):
    """Real vectors of a raw file (ASCII or binary) with one plot: {name: array}; the first of a
    repeated name wins."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no noise output")
    blob = path.read_bytes()
    binary = blob.find(b"Binary:\n")
    ascii_at = blob.find(b"Values:\n")
    cut = binary if binary >= 0 else ascii_at
    if cut < 0:
        raise NoiseError(f"{path}: not a raw file (no Values or Binary section)")
    lines = blob[:cut].decode("ascii", "replace").splitlines()
    try:
        if not any(l.startswith("Flags:") and "real" in l for l in lines):
            raise ValueError("the plot is not real")
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
    except (StopIteration, ValueError, IndexError) as err:
        raise NoiseError(f"{path}: garbled raw header ({err})") from None
    if points < 1:
        raise NoiseError(f"{path}: no points")
    if binary >= 0:
        body = blob[binary + len(b"Binary:\n"):]
        if len(body) != 8 * points * count:
            raise NoiseError(f"{path}: {len(body)} bytes for {points} points of {count} vectors")
        table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    else:
        tokens = blob[ascii_at + len(b"Values:\n"):].decode("ascii", "replace").split()
        if len(tokens) != points * (count + 1):
            raise NoiseError(f"{path}: {len(tokens)} values for {points} points of {count} vectors")
        try:
            table = np.array([float(x.split(",")[0]) for x in tokens]).reshape(points, count + 1)[:, 1:]
        except ValueError as err:
            raise NoiseError(f"{path}: garbled value ({err})") from None
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: non-finite values")
    out = {}
    for k, name in enumerate(names):
        out.setdefault(name.lower(), np.array(table[:, k]))
    return out


def device_spectra(raw, f_white=F_WHITE, f_flicker=F_FLICKER):
    """Per device of a noise1 plot: (white level at f_white in A^2/Hz, flicker coefficient K in A^2 with
    S = K/f at f_flicker). Spectra are densities (A/sqrt(Hz) for a current sensor of gain 1)."""
    if "frequency" not in raw:
        raise NoiseError("noise output has no frequency vector")
    f = raw["frequency"]
    if f.size < 2 or np.any(f <= 0) or not (f[0] <= min(f_white, f_flicker) and f[-1] >= max(f_white, f_flicker)):
        raise NoiseError("the noise sweep does not span the frequencies read")

    def at(spectrum, frequency):
        power = np.maximum(spectrum ** 2, 1e-300)
        return float(np.exp(np.interp(np.log(frequency), np.log(f), np.log(power))))

    devices = {}
    for name in raw:
        if name.startswith("onoise_") and name.endswith("_1overf"):
            base = name[:-len("_1overf")]
            if base not in raw:
                raise NoiseError(f"noise output has {name} without its device total {base}")
            white = at(raw[base], f_white) - at(raw[name], f_white)
            devices[base[len("onoise_"):]] = (max(white, 0.0), at(raw[name], f_flicker) * f_flicker)
    if not devices:
        raise NoiseError("noise output lists no device contributions")
    return devices


def values(log, prefix):
    found = {k: v for k, v in spice.measures(log).items() if k.startswith(prefix)}
    if not found:
        raise NoiseError(f"no {prefix}* values in the log")
    return found


# kick response and ISF

def kick_response(sequences, kick_times, period_guess, settle=SETTLE, spacing=SPACING, guard=KICK_HALF_WIDTH):
    """Time shift of the ring's edges caused by each kick (s, positive = later) and the period. Every edge
    sequence (a node's rising or falling edges) is fitted at once to
        t = n T + o_s + a_j
    with one offset o_s a sequence and one intercept a_j a segment (a_0 = 0), a segment running from
    settle cycles after a kick to guard before the next kick; the first one holds the (spacing - settle)
    cycles before the first kick. The shift of kick j is a_(j+1) - a_j."""
    kicks = np.asarray(kick_times, float)
    starts = np.concatenate([[kicks[0] - (spacing - settle) * period_guess], kicks + settle * period_guess])
    # an edge that crosses while the kick's pulse is rising takes part of its charge
    ends = np.concatenate([kicks - guard, [kicks[-1] + spacing * period_guess]])
    rows = []
    for s, edges in enumerate(sequences):
        edges = np.asarray(edges, float)
        label = np.full(edges.size, -1)
        for j, (lo, hi) in enumerate(zip(starts, ends)):
            label[(edges >= lo) & (edges < hi)] = j
        edges, label = edges[label >= 0], label[label >= 0]
        if edges.size < 2:
            raise NoiseError(f"edge sequence {s} has {edges.size} edges between the kicks")
        count = np.round((edges - edges[0]) / period_guess)
        if np.any(np.diff(count) < 1):
            raise NoiseError(f"edge sequence {s} skips or repeats a cycle")
        rows += [(s, n, j, e) for n, j, e in zip(count, label, edges)]
    sequence, count, segment, edge = (np.array(column) for column in zip(*rows))
    parts = kicks.size + 1
    if np.any(np.bincount(segment, minlength=parts) < 2):
        raise NoiseError("a segment between kicks holds fewer than two edges")
    design = np.zeros((edge.size, 1 + len(sequences) + parts - 1))
    design[:, 0] = count
    design[np.arange(edge.size), 1 + sequence] = 1.0
    later = segment > 0
    design[np.nonzero(later)[0], len(sequences) + segment[later]] = 1.0
    solution, *_ = np.linalg.lstsq(design, edge, rcond=None)
    intercepts = np.concatenate([[0.0], solution[1 + len(sequences):]])
    return np.diff(intercepts), float(solution[0])


def kick_phases(kick_times, reference_rises, period):
    """Phase of each kick in cycles after the last rising edge of the reference node before it."""
    rises = np.asarray(reference_rises, float)
    out = []
    for t in kick_times:
        before = rises[rises <= t]
        if before.size == 0:
            raise NoiseError("a kick comes before the first edge of P0")
        out.append(((t - before[-1]) / period) % 1.0)
    return np.array(out)


def fourier_fit(phase, value, harmonics=HARMONICS):
    """Coefficients [c0, a1, b1, ..., aN, bN] of value = c0 + sum a_n cos(2 pi n x) + b_n sin(2 pi n x)."""
    phase, value = np.asarray(phase, float), np.asarray(value, float)
    if phase.size < 2 * harmonics + 1 or not np.all(np.isfinite(value)):
        raise NoiseError(f"{phase.size} ISF samples cannot fit {harmonics} harmonics")
    return np.linalg.lstsq(_basis(phase, harmonics), value, rcond=None)[0]


def _basis(phase, harmonics):
    columns = [np.ones_like(phase)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * n * phase), np.sin(2 * np.pi * n * phase)]
    return np.stack(columns, axis=1)


def fourier_eval(coefficients, phase):
    harmonics = (len(coefficients) - 1) // 2
    return _basis(np.asarray(phase, float), harmonics) @ coefficients


# phase noise of the ring

def ring_phase_noise(h_nodes, white, flicker, offsets):
    """Single-sideband phase noise of the free-running ring (dBc/Hz at each offset, white and flicker
    parts). Cyclostationary sources in the ISF way:
        S_phi(f) = sum_k <h_k^2 W_k> / (2 pi f)^2 + sum_d <h_k(d) sqrt(K_d)>^2 / (f (2 pi f)^2),  L = S_phi/2
    h_nodes[k]: ISF of node k at the bias points (rad/C); white[k]: white current density of node k at
    the bias points (A^2/Hz, one-sided); flicker: (ISF of its node, K at the bias points in A^2) for each
    device, since the flicker of one device is coherent over the cycle."""
    offsets = np.asarray(offsets, float)
    white_sum = sum(float(np.mean(np.asarray(h_nodes[k]) ** 2 * np.asarray(white[k]))) for k in white)
    flicker_sum = sum(float(np.mean(np.asarray(h) * np.sqrt(np.asarray(kd)))) ** 2 for h, kd in flicker)
    if not (white_sum > 0 and np.isfinite(white_sum) and np.isfinite(flicker_sum)):
        raise NoiseError("the ring's noise sums to nothing: no device noise reached the ring nodes")
    s_white = white_sum / (2 * np.pi * offsets) ** 2
    s_flicker = flicker_sum / offsets / (2 * np.pi * offsets) ** 2
    return s_white / 2, s_flicker / 2


def dbc(linear):
    return 10 * np.log10(linear)


# loop

def loop_gain(f, k_pd, f_ref, f_dco, dfp_hz, kf_hz_per_lsb, ki_lsb):
    """Open-loop gain of the linearised bang-bang loop at the reference rate, in time units: the sign
    sets Df_P for one cycle and adds Ki LSB to the integral, both acting from the next cycle."""
    z = np.exp(2j * np.pi * np.asarray(f, float) / f_ref)
    t_ref = 1.0 / f_ref
    path = dfp_hz + kf_hz_per_lsb * ki_lsb / (1 - 1 / z)
    return k_pd * (t_ref / f_dco) * path / (z - 1)


def band_rms(f, psd, band=BAND_HZ):
    """rms of a one-sided density psd(f) over band, trapezoids on the given grid."""
    f, psd = np.asarray(f, float), np.asarray(psd, float)
    if f.size < 2 or f[0] > band[0] * (1 + 1e-9) or f[-1] < band[1] * (1 - 1e-9):
        raise NoiseError("a spectrum does not cover the band")
    inside = (f > band[0]) & (f < band[1])
    points = np.concatenate([[band[0]], f[inside], [band[1]]])
    values = np.interp(np.log(points), np.log(f), psd)
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise NoiseError("a spectrum has negative or non-finite values in the band")
    return float(np.sqrt(np.trapezoid(values, points)))


def series_band_rms(series, f_sample, band=BAND_HZ):
    """rms over band of a sampled series (mean removed), from its periodogram."""
    x = np.asarray(series, float)
    if x.size < 16 or not np.all(np.isfinite(x)):
        raise NoiseError(f"a phase-error series of {x.size} finite samples is too short")
    x = x - x.mean()
    spectrum = np.abs(np.fft.rfft(x)) ** 2 / x.size ** 2
    spectrum[1:] *= 2
    if x.size % 2 == 0:
        spectrum[-1] /= 2
    f = np.fft.rfftfreq(x.size, 1.0 / f_sample)
    m = (f >= band[0]) & (f <= band[1] * (1 + 1e-9))
    return float(np.sqrt(spectrum[m].sum()))


def grid(f_ref):
    return np.logspace(np.log10(BAND_HZ[0]) - 1, np.log10(f_ref / 2), 600)


def close_loop(f, s_dco, s_ref, sigma_fixed, f_ref, f_dco, dfp_hz, kf_hz_per_lsb, ki_lsb):
    """Linearise the detector around the jitter at its input: K = sqrt(2/pi)/sigma_e, where
    sigma_e^2 = sigma_fixed^2 + integral over (0, f_ref/2] of (S_dco + S_ref)|1/(1+G)|^2. Returns
    (K, sigma_e, error transfer |1/(1+G)|^2, tracking transfer |G/(1+G)|^2)."""
    sigma = max(sigma_fixed, 1e-13)
    for _ in range(200):
        k_pd = math.sqrt(2 / math.pi) / sigma
        g = loop_gain(f, k_pd, f_ref, f_dco, dfp_hz, kf_hz_per_lsb, ki_lsb)
        error = np.abs(1 / (1 + g)) ** 2
        random = np.trapezoid((s_dco + s_ref) * error, f)
        new = math.sqrt(sigma_fixed ** 2 + random)
        if abs(new - sigma) < 1e-4 * sigma:
            sigma = new
            break
        sigma = 0.5 * (sigma + new)
    else:
        raise NoiseError("the detector gain did not settle")
    k_pd = math.sqrt(2 / math.pi) / sigma
    g = loop_gain(f, k_pd, f_ref, f_dco, dfp_hz, kf_hz_per_lsb, ki_lsb)
    return k_pd, sigma, np.abs(1 / (1 + g)) ** 2, np.abs(g / (1 + g)) ** 2


def sigma_delta_density(f, f_ref, f_dco, kf_hz_per_lsb):
    """Time-error density of a first-order sigma-delta on F: the held fraction error (uniform, one LSB)
    times the phase one LSB gathers in a reference cycle, white up to f_ref/2."""
    step = kf_hz_per_lsb / f_ref / f_dco
    return np.full_like(np.asarray(f, float), 2 * step ** 2 / 12 / f_ref)


def edge_density(f, sigma_white, flicker_coefficient, f_edges):
    """One-sided time-error density of an edge source: white per edge spread to f_edges/2, plus K/f."""
    return 2 * sigma_white ** 2 / f_edges + flicker_coefficient / np.asarray(f, float)


# simulations

def header_parameter(header, name):
    found = re.search(rf"^\s*\.param\s+{name}\s*=\s*([0-9.eE+-]+)", Path(header).read_text(), re.M | re.I)
    if not found:
        raise NoiseError(f"{header}: no .param {name}")
    return float(found.group(1))


def header_vdd(header):
    return header_parameter(header, "vdd")


def _crossing_after(t, v, level, edge, after):
    times = wave.crossings(t, v, level, edge)
    times = times[times > after]
    if times.size == 0:
        raise NoiseError(f"no {edge} crossing after {after:.4g} s")
    return float(times[0])


def _level_time(t, v, level, before):
    """Last time before `before` where v crossed level (either way)."""
    times = wave.crossings(t, v, level, "both")
    times = times[times < before]
    if times.size == 0:
        raise NoiseError(f"no crossing of {level:.3g} V before {before:.4g} s")
    return float(times[-1])


def measure_ring(folder, header, netlist, code, m, vdd, period_guess):
    deck, kicks, charges, t_stop = ring_deck(header, netlist, code, m, vdd, period_guess, "noise_ring.dat")
    spice.run(deck, folder, "noise_ring")
    ring = read_ring_run(folder / "noise_ring.dat", kicks, charges, vdd, period_guess, t_stop)
    (folder / "noise_ring.dat").unlink()
    return ring


def read_ring_run(path, kicks, charges, vdd, period_guess, t_stop):
    names = [f"v({n})" for n in RING] + ["i(Vdco)"]
    try:
        data = wave.read_wrdata(path, names)
    except ValueError as err:
        raise NoiseError(str(err)) from None
    t = data["time"]
    if t[-1] < 0.999 * t_stop:
        raise NoiseError(f"ring transient ended at {t[-1]:.4g} s of {t_stop:.4g} s")
    return ring_response(t, {n: data[f"v({n})"] for n in RING}, data["i(Vdco)"], kicks, charges, vdd,
                         period_guess)


def ring_response(t, ring, supply_current, kicks, charges, vdd, period_guess):
    """ISF of P0 from the kicked transient, the delay of every node's rising edge after P0's (cycles),
    the bias points of one quiet cycle from a rising edge of P0, and the ring's power."""
    missing = [n for n in RING if n not in ring]
    if missing:
        raise NoiseError(f"ring transient has no {missing[0]}")
    rises0 = wave.crossings(t, ring["p0"], vdd / 2, "rise")
    quiet = rises0[(rises0 > kicks[0] - QUIET * period_guess) & (rises0 < kicks[0])]
    if quiet.size < 3:
        raise NoiseError("the ring gives fewer than three periods before the first kick")
    period = float(np.median(np.diff(quiet)))
    sequences = [wave.crossings(t, ring[n], vdd / 2, edge) for n in RING for edge in ("rise", "fall")]
    shift, period = kick_response(sequences, kicks, period)
    phase = kick_phases(kicks, rises0, period)
    sensitivity = -2 * np.pi * shift / period / charges
    coefficients = fourier_fit(phase, sensitivity)

    delays = {}
    for n in RING:
        rises = wave.crossings(t, ring[n], vdd / 2, "rise")
        near = [((r - quiet[quiet <= r][-1]) / period) % 1.0 for r in rises
                if quiet[0] <= r < kicks[0]]
        if not near:
            raise NoiseError(f"no rising edge of {n} before the first kick")
        delays[n] = float(np.angle(np.mean(np.exp(2j * np.pi * np.array(near)))) / (2 * np.pi)) % 1.0

    t0 = float(quiet[-2])
    bias_times = t0 + np.arange(BIAS_POINTS) * period / BIAS_POINTS
    bias = {n: np.interp(bias_times, t, ring[n]) for n in RING}
    window = (t >= quiet[0]) & (t <= quiet[-1])
    power = float(-np.trapezoid(supply_current[window], t[window]) / (t[window][-1] - t[window][0]) * vdd)
    if not power > 0:
        raise NoiseError(f"the ring draws no power ({power:.3g} W) between its quiet edges")

    return {"period": period, "kicks": kicks, "charges": charges, "phase": phase, "sensitivity": sensitivity,
            "coefficients": coefficients, "delays": delays, "bias_phase": np.arange(BIAS_POINTS) / BIAS_POINTS,
            "bias": bias, "power_w": power}


def measure_edge_run(folder, header, netlist, code, m, vdd, period):
    spice.run(edge_deck(header, netlist, code, m, vdd, "noise_edges.dat"), folder, "noise_edges_tran")
    edges = read_edge_run(folder / "noise_edges.dat", vdd, period)
    (folder / "noise_edges.dat").unlink()
    return edges


def read_edge_run(path, vdd, period):
    try:
        data = wave.read_wrdata(path, [f"v({n})" for n in RING + EDGE_NODES])
    except ValueError as err:
        raise NoiseError(str(err)) from None
    t = data["time"]
    if t[-1] < 0.999 * T_EDGES:
        raise NoiseError(f"edge transient ended at {t[-1]:.4g} s")
    return measure_edges(t, data, vdd, period)


def measure_edges(t, data, vdd, period):
    """Bias and window of every edge stage at one crossing, and the detector's crossing and decision time."""
    missing = [n for n in RING + EDGE_NODES if f"v({n})" not in data]
    if missing:
        raise NoiseError(f"edge transient has no v({missing[0]})")
    stages = []
    start = {"reference": REF_DELAY - 0.1e-9, "buffers": T_EDGES - 8 * period}
    for name, block, node_in, node_out, edge in REFERENCE_STAGES + BUFFER_STAGES:
        if node_in == "src":
            t_in = start[block]
        elif stages and stages[-1]["block"] == block:
            t_in = stages[-1]["time"]
        else:
            t_in = _crossing_after(t, data[f"v({node_in})"], vdd / 2, "rise" if edge == "fall" else "fall",
                                   start[block])
        v_out = data[f"v({node_out})"]
        t_cross = _crossing_after(t, v_out, vdd / 2, edge, t_in - 2e-12)
        early = 0.1 * vdd if edge == "rise" else 0.9 * vdd
        t_early = _level_time(t, v_out, early, t_cross)
        held = {n: float(np.interp(t_cross, t, data[f"v({n})"])) for n in RING + EDGE_NODES}
        slope = abs(float(np.interp(t_cross + 0.5e-12, t, v_out) - np.interp(t_cross - 0.5e-12, t, v_out))) / 1e-12
        stages.append({"name": name, "block": block, "node": node_out, "time": t_cross,
                       "window": t_cross - t_early, "slope": slope, "held": held})

    divr, divrb = data["v(divr)"], data["v(divrb)"]
    difference = divr - divrb
    t_x = _crossing_after(t, difference, 0.0, "rise", RESET_RELEASE)
    level = float(np.interp(t_x, t, divr))
    dt = 1e-12
    slope = float((np.interp(t_x + dt, t, difference) - np.interp(t_x - dt, t, difference)) / (2 * dt))
    decisions, middle = [], []
    for t_ck in wave.crossings(t, data["v(refck)"], vdd / 2, "rise"):
        falls = [wave.crossings(t, data[f"v({n})"], vdd / 2, "fall") for n in ("xpd.sa", "xpd.sb")]
        falls = np.concatenate(falls)
        falls = falls[(falls > t_ck) & (falls < t_ck + 200e-12)]
        if falls.size:
            decisions.append(float(falls.min() - t_ck))
            t_mid = t_ck + decisions[-1] / 2
            middle.append(np.mean([np.interp(t_mid, t, data[f"v({n})"]) for n in ("xpd.xa", "xpd.xb")]))
    if not decisions:
        raise NoiseError("the detector never decided within 200 ps of a REFCK edge")
    return {"stages": stages, "detector": {"level": level, "slope": slope, "tail": float(middle[0]),
                                           "decision": float(np.mean(decisions)), "time": t_x},
            "held_p": {n: float(np.interp(t_x, t, data[f"v({n})"])) for n in RING + EDGE_NODES}}


def _sensor_chain(prefix, sources, weights):
    """CCVS in series: v(prefix_out) = sum of weight x current of each source."""
    lines, node = [], "0"
    for k, (source, weight) in enumerate(zip(sources, weights)):
        top = f"{prefix}{k}" if k < len(sources) - 1 else f"{prefix}out"
        lines.append(f"H{prefix}{k} {top} {node} {source} {weight:g}")
        node = top
    return lines


def _alter(levels, sources):
    return [f"alter {sources[n]} dc = {v:.6g}" for n, v in levels.items()]


def reader_loads(deck, buffers=4):
    """The deck with each buffer on a ring node replaced by the DCO's dummy of a buffer's input stage
    (dco_dummy). With the ring held near mid-supply the buffers' operating point failed, and their
    later stages put no noise on a ring node."""
    deck, count = re.subn(r"(?im)^(xob\w+) vdd 0 (p\d)\b.*\bobuf$", r"\1 \2 vdd 0 dco_dummy", deck)
    if count != buffers:
        raise NoiseError(f"the ring's bias deck holds {count} buffers, not {buffers}")
    return deck


def ring_noise(folder, header, netlist, code, m, vdd, ring):
    """Device noise of the ring at the bias points of the first half cycle; the second half is the first
    with P(k) and P(k+4) exchanged, since the two halves of the pseudo-differential ring are alike.
    Returns the white density of every node and the flicker coefficient of every node's NMOS and PMOS
    (A^2/Hz and A^2 at each bias point of the whole cycle). The devices of one type on one node are on
    at nearly the same time, so their flicker is taken as one source."""
    half = BIAS_POINTS // 2
    sources = {n: f"Vhr{k}" for k, n in enumerate(RING)}
    sensors = _sensor_chain("wa", list(sources.values()), [1.0] * 8)
    sensors += _sensor_chain("wb", list(sources.values()), [k + 1.0 for k in range(8)])
    control, plot = [], 0
    for i in range(half):
        control += _alter({n: ring["bias"][n][i] for n in RING}, sources)
        for chain in ("wa", "wb") if i == 0 else ("wa",):
            plot += 2
            control += [f"noise v({chain}out) Vnin {NOISE_SWEEP} 1", f"setplot noise{plot - 1}",
                        f"write noise_ring_{i}_{chain}.raw"]
    deck = bias_deck(RING_TEMPLATE, header, netlist, code, m, vdd, sources,
                     {"sensors": sensors, "control": control}, vdd)
    deck = reader_loads(deck)
    spice.run(deck, folder, "noise_ring_bias")
    kind = device_types(deck + "\n" + Path(netlist).read_text())

    # the weighted chain at the first point tells which node each device injects into
    plain = device_spectra(read_raw(folder / "noise_ring_0_wa.raw"))
    weighted = device_spectra(read_raw(folder / "noise_ring_0_wb.raw"))
    (folder / "noise_ring_0_wb.raw").unlink()
    node_of, shared = device_nodes(plain, weighted)
    total = sum(w for w, _ in plain.values())
    ring["shared_white_fraction"] = sum(plain[d][0] for d, _ in shared) / total
    if shared:
        largest = sorted(shared, key=lambda item: -item[1])[:3]
        print(f"noise: {len(shared)} devices reach several ring nodes and are put on the nearest; largest "
              + ", ".join(f"{d} ({s:.2g})" for d, s in largest), flush=True)

    white = {n: np.zeros(half) for n in RING}
    flicker = {(n, k): np.zeros(half) for n in RING for k in "npr"}
    for i in range(half):
        devices = device_spectra(read_raw(folder / f"noise_ring_{i}_wa.raw"))
        (folder / f"noise_ring_{i}_wa.raw").unlink()
        for device, (w, k) in devices.items():
            if device not in node_of:
                continue
            if device not in kind:
                raise NoiseError(f"no model found for device {device}")
            node = node_of[device]
            white[node][i] += w
            flicker[(node, kind[device])][i] += k

    def mirror(node):
        return RING[(RING.index(node) + 4) % 8]

    white = {n: np.concatenate([white[n], white[mirror(n)]]) for n in RING}
    flicker = {(k, n): np.concatenate([flicker[(n, k)], flicker[(mirror(n), k)]]) for n in RING for k in "npr"}
    return white, {key: value for key, value in flicker.items() if np.any(value > 0)}


def device_types(text):
    """'n', 'p' or 'r' for every flattened device name (ngspice's n.x1.x2.name) of a deck and its netlist."""
    subckts, current = {"": {}}, ""
    for line in text.lower().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            current = words[1]
            subckts[current] = {}
        elif words[0] == ".ends":
            current = ""
        elif words[0][0] == "x":
            ports = [w for w in words[1:] if "=" not in w]
            subckts[current][words[0]] = ("x", ports[-1])
        elif words[0][0] in "nm" and len(words) > 5:
            subckts[current][words[0]] = ("m", "p" if "pmos" in words[5] else "n")
        elif words[0][0] == "r":
            subckts[current][words[0]] = ("m", "r")
    found = {}

    def walk(scope, path):
        for name, (what, value) in subckts.get(scope, {}).items():
            if what == "m":
                # ngspice names a device in a subcircuit by its letter and its path: n.x1.name, r.x1.name
                letter = "r" if value == "r" else "n"
                found[f"{letter}." + ".".join(path + [name]) if path else name] = value
            else:
                walk(value, path + [name])

    walk("", [])
    return found


def device_nodes(plain, weighted, nodes=RING):
    """Ring node of every device that reaches the sensors, from the ratio of its noise through a chain
    of weight k + 1 for node k to its noise through a chain of weight 1. A device whose ratio is not a
    square of a whole weight reaches several nodes (a shared enable line, say): it is put on the nearest
    node and listed, since its noise is then treated as one node's."""
    def level(device, table):
        w, k = table[device]
        return w + k / F_WHITE

    largest = max(level(d, plain) for d in plain)
    out, shared = {}, []
    for device in plain:
        if level(device, plain) < 1e-9 * largest:
            continue
        if device not in weighted:
            raise NoiseError(f"{device} is missing from the weighted noise run")
        root = math.sqrt(level(device, weighted) / level(device, plain))
        node = min(max(int(round(root)) - 1, 0), len(nodes) - 1)
        if abs(root - (node + 1)) > 0.05:
            shared.append((device, level(device, plain) / largest))
        out[device] = nodes[node]
    return out, shared


def edge_noise(folder, header, netlist, code, m, vdd, edges):
    """Time noise of every edge stage and of the detector. A stage's output node and input are held at
    their values at its crossing; the noise current S into the output, over the window t_w from 10 % of
    the swing to the crossing, against the charging current I, moves the crossing by
        sigma^2 = (S_white / 2) t_w / I^2,   S_t(f) = (K / f) (t_w / I)^2
    The source node of the reference sees its 50 ohm for only R C of that window. The detector's input
    pair drains are held at their mean during its decision, so that the noise of the pair, its input
    inverters and its latch devices gives an input noise S_i / (2 gm^2 t_decision) on DIVR - DIVRB."""
    held_nodes = ["refin", "xrx.sy", "xrx.sb", "refck", "p0", "xoba.a1", "xoba.a2", "xoba.d1", "xoba.d2", "xoba.d3", "xoba.d4", "xoba.d5", "xoba.d6", "xoba.d7", "xoba.d8", "xoba.d9", "xoba.d10", "xoba.d11", "xoba.d12", "xoba.gp",
                  "ck0", "divr", "divrb", "xpd.xa", "xpd.xb"]
    sources = {n: f"Vh{k}" for k, n in enumerate(held_nodes)}
    sensors = [f"Hs{k} s{k} 0 {sources[n]} 1" for k, n in enumerate(held_nodes)]
    control, plot = [], 0
    for j, stage in enumerate(edges["stages"]):
        held = stage["held"]
        control += _alter({n: held[n] for n in held_nodes}, sources)
        control += [f"alter Vref dc = {held['src']:.6g}", "op", f"let current_{j} = i({sources[stage['node']]})",
                    f"print current_{j}"]
        plot += 2
        control += [f"noise v(s{held_nodes.index(stage['node'])}) Vnin {NOISE_SWEEP} 1", f"setplot noise{plot - 1}",
                    f"write noise_edge_{j}.raw"]

    detector = edges["detector"]
    levels = {n: edges["held_p"][n] for n in held_nodes}
    levels.update({"refck": vdd, "divr": detector["level"], "divrb": detector["level"],
                   "xpd.xa": detector["tail"], "xpd.xb": detector["tail"]})
    sense_a, sense_b = (f"s{held_nodes.index(n)}" for n in ("xpd.xa", "xpd.xb"))
    pair = f"i({sources['xpd.xa']}) - i({sources['xpd.xb']})"
    control += _alter(levels, sources)
    control += ["op", f"let detector_base = {pair}", "print detector_base"]
    control += [f"alter {sources['divr']} dc = {detector['level'] + DETECTOR_STEP:.6g}", "op",
                f"let detector_step = {pair}", "print detector_step",
                f"alter {sources['divr']} dc = {detector['level']:.6g}"]
    plot += 2
    control += [f"noise v({sense_a},{sense_b}) Vnin {NOISE_SWEEP} 1", f"setplot noise{plot - 1}",
                "write noise_detector.raw"]
    deck = bias_deck(FRONT_TEMPLATE, header, netlist, code, m, vdd, sources,
                     {"sensors": sensors, "control": control}, vdd)
    log = spice.run(deck, folder, "noise_edges")
    currents = values(log, "current_")
    rscale = header_parameter(header, "rscale")

    blocks = {}
    for j, stage in enumerate(edges["stages"]):
        devices = device_spectra(read_raw(folder / f"noise_edge_{j}.raw"))
        (folder / f"noise_edge_{j}.raw").unlink()
        current = abs(currents[f"current_{j}"])
        ohms = SOURCE_OHMS * rscale if stage["name"] == "source" else None
        white = sum(w for w, _ in devices.values())
        flicker = sum(k for _, k in devices.values())
        sigma, flicker_t, window = stage_jitter(white, flicker, current, stage["slope"], stage["window"], ohms)
        stage.update({"current": current, "sigma": sigma, "flicker_t": flicker_t, "window": window})
        total = blocks.setdefault(stage["block"], {"sigma2": 0.0, "flicker_t": 0.0, "stages": []})
        total["sigma2"] += stage["sigma"] ** 2
        total["flicker_t"] += stage["flicker_t"]
        total["stages"].append({k: stage[k] for k in ("name", "node", "window", "current", "slope", "sigma",
                                                      "flicker_t")})

    found = values(log, "detector_")
    gm = abs(found["detector_step"] - found["detector_base"]) / DETECTOR_STEP
    devices = device_spectra(read_raw(folder / "noise_detector.raw"))
    (folder / "noise_detector.raw").unlink()
    white = sum(w for w, _ in devices.values())
    flicker = sum(k for _, k in devices.values())
    blocks["bbpd"] = detector_jitter(white, flicker, gm, detector["slope"], detector["decision"])
    return blocks


def stage_jitter(white, flicker, current, slope, window, source_ohms=None):
    """Crossing noise of one edge stage: (sigma in s, flicker coefficient of the time error in s^2, window
    used). The noise charge over the window, against the charging current, moves the crossing. A source
    resistance ends the window at its own R C, C being current over slope."""
    if not (current > 0 and slope > 0 and window > 0):
        raise NoiseError(f"an edge stage needs a positive current, slope and window, not {current:.3g} A, "
                         f"{slope:.3g} V/s, {window:.3g} s")
    if not (white >= 0 and flicker >= 0):
        raise NoiseError("an edge stage's noise densities must not be negative")
    if source_ohms is not None:
        window = min(window, source_ohms * current / slope)
    return math.sqrt(white / 2 * window) / current, flicker * (window / current) ** 2, window


def detector_jitter(white, flicker, gm, slope, decision):
    """Time noise of the detector at DIVR - DIVRB: the pair's noise current, referred to its input by gm
    and averaged over the decision time, over the input's slope at its crossing."""
    if not gm > 0:
        raise NoiseError("the detector's input pair shows no transconductance at its bias")
    if not (slope > 0 and decision > 0):
        raise NoiseError(f"the detector needs a rising input and a decision time, not {slope:.3g} V/s, "
                         f"{decision:.3g} s")
    if not (white >= 0 and flicker >= 0):
        raise NoiseError("the detector's noise densities must not be negative")
    sigma_v2 = white / (2 * gm ** 2 * decision)
    return {"sigma2": sigma_v2 / slope ** 2, "flicker_t": flicker / gm ** 2 / slope ** 2,
            "gm_s": gm, "input_sigma_v": math.sqrt(sigma_v2), "slope_v_s": slope, "decision_s": decision}


# budget

def jitter_budget(folder, header, netlist, code, f_dco_hz, pe_series_s, kf_hz_per_lsb, dfp_hz, ki_lsb,
                  m=16, f_ref_hz=250e6):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = Path(header), Path(netlist)
    for path in (header, netlist):
        if not path.is_file():
            raise NoiseError(f"{path}: no such corner file")
    for name, value in (("f_dco_hz", f_dco_hz), ("kf_hz_per_lsb", kf_hz_per_lsb), ("dfp_hz", dfp_hz),
                        ("ki_lsb", ki_lsb), ("f_ref_hz", f_ref_hz)):
        if not (np.isfinite(value) and value > 0):
            raise NoiseError(f"{name} must be positive, not {value}")
    vdd = header_vdd(header)

    clock = time.time()

    def done(step):
        print(f"noise: {step} at {time.time() - clock:.0f} s", flush=True)

    ring = measure_ring(folder, header, netlist, tuple(code), m, vdd, 1.0 / f_dco_hz)
    done("ring transient")
    white, flicker = ring_noise(folder, header, netlist, tuple(code), m, vdd, ring)
    done("ring bias points")
    edge_points = measure_edge_run(folder, header, netlist, tuple(code), m, vdd, ring["period"])
    done("edge transient")
    edges = edge_noise(folder, header, netlist, tuple(code), m, vdd, edge_points)
    done("edge bias points")
    result = combine(ring, white, flicker, edges, pe_series_s, kf_hz_per_lsb, dfp_hz, ki_lsb, f_ref_hz)
    result["code"] = list(code)
    (folder / "noise_budget.json").write_text(json.dumps(result, indent=1, default=_plain))
    return result


def _plain(value):
    if isinstance(value, np.ndarray):
        return value.tolist()
    if isinstance(value, np.generic):
        return value.item()
    raise TypeError(type(value))


def combine(ring, white, flicker, edges, pe_series_s, kf_hz_per_lsb, dfp_hz, ki_lsb, f_ref_hz):
    f_dco = 1.0 / ring["period"]
    h = {n: fourier_eval(ring["coefficients"], ring["bias_phase"] - ring["delays"][n]) for n in RING}
    f = grid(f_ref_hz)
    l_white, l_flicker = ring_phase_noise(h, white, [(h[n], k) for (_, n), k in flicker.items()], f)
    to_time = 2 / (2 * np.pi * f_dco) ** 2
    s_thermal, s_flicker = l_white * to_time, l_flicker * to_time
    s_reference = edge_density(f, math.sqrt(edges["reference"]["sigma2"]), edges["reference"]["flicker_t"], f_ref_hz)
    s_bbpd = edge_density(f, math.sqrt(edges["bbpd"]["sigma2"]), edges["bbpd"]["flicker_t"], f_ref_hz)
    s_buffers = edge_density(f, math.sqrt(edges["buffers"]["sigma2"]), edges["buffers"]["flicker_t"], f_dco)
    s_sigma_delta = sigma_delta_density(f, f_ref_hz, f_dco, kf_hz_per_lsb)

    pe = np.asarray(pe_series_s, float)
    deterministic = series_band_rms(pe, f_ref_hz)
    series_rms_all = float(np.std(pe))
    k_pd, sigma_e, error, tracking = close_loop(
        f, s_thermal + s_flicker, s_reference + s_bbpd, series_rms_all, f_ref_hz, f_dco, dfp_hz,
        kf_hz_per_lsb, ki_lsb)

    output = {
        "dco_thermal": s_thermal * error, "dco_flicker": s_flicker * error,
        "reference": s_reference * tracking, "bbpd": s_bbpd * tracking, "buffers": s_buffers,
    }
    sources = {name: band_rms(f, density) * 1e12 for name, density in output.items()}
    sigma_delta = band_rms(f, s_sigma_delta * error)
    deterministic = max(deterministic, sigma_delta)
    sources["sigma_delta"] = sigma_delta * 1e12
    sources["limit_cycle"] = math.sqrt(deterministic ** 2 - sigma_delta ** 2) * 1e12
    total = math.sqrt(sum(v ** 2 for v in sources.values()))

    at = np.array([1e6])
    one_white, one_flicker = ring_phase_noise(h, white, [(h[n], k) for (_, n), k in flicker.items()], at)
    to_dbc = (2 * np.pi * f_dco) ** 2 / 2
    spectra = {"offset_hz": f, "dco_free_running": dbc(l_white + l_flicker),
               "dco_free_white": dbc(l_white), "dco_free_flicker": dbc(l_flicker)}
    spectra.update({name: dbc(np.maximum(density, 1e-60) * to_dbc) for name, density in output.items()})
    spectra["sigma_delta"] = dbc(np.maximum(s_sigma_delta * error, 1e-60) * to_dbc)
    return {
        "jitter_ps": total, "sources": sources, "l_1mhz_dbc": float(dbc(one_white + one_flicker)[0]),
        "l_1mhz_white_dbc": float(dbc(one_white)[0]), "l_1mhz_flicker_dbc": float(dbc(one_flicker)[0]),
        "f_dco_hz": f_dco, "dco_power_mw": ring["power_w"] * 1e3, "detector_gain_per_s": k_pd,
        "detector_input_jitter_ps": sigma_e * 1e12, "limit_cycle_series_ps": series_rms_all * 1e12,
        "shared_white_fraction": ring.get("shared_white_fraction"),
        "isf": {"phase": ring["phase"], "rad_per_coulomb": ring["sensitivity"],
                "coefficients": ring["coefficients"], "delays": ring["delays"]},
        "edges": edges, "spectra": spectra,
    }


def plot(result, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    spectra = result["spectra"]
    f = np.asarray(spectra["offset_hz"])
    fig, ax = plt.subplots(figsize=(7, 4.2))
    ax.semilogx(f, spectra["dco_free_running"], "k--", lw=1, label="DCO free-running")
    labels = {"dco_thermal": "DCO thermal", "dco_flicker": "DCO flicker", "reference": "reference and refrx",
              "bbpd": "BBPD", "buffers": "output buffer", "sigma_delta": "sigma-delta on F"}
    for name, label in labels.items():
        ax.semilogx(f, spectra[name], lw=1.2,
                    label=f"{label}: {result['sources'][name]:.3f} ps")
    ax.axvspan(BAND_HZ[0], BAND_HZ[1], color="0.93", zorder=0)
    ax.set_xlim(f[0], f[-1])
    top = max(float(np.max(spectra[name])) for name in labels)
    ax.set_ylim(10 * math.floor(top / 10) - 60, 10 * math.ceil(top / 10) + 10)
    ax.set_xlabel("offset from the carrier (Hz)")
    ax.set_ylabel("L(f) at the output (dBc/Hz)")
    ax.set_title(f"Phase noise by source at {result['f_dco_hz'] / 1e9:.2f} GHz, estimate: "
                 f"{result['jitter_ps']:.2f} ps rms in 10 kHz-125 MHz\n"
                 f"(limit cycle {result['sources']['limit_cycle']:.2f} ps from the model run, not drawn)",
                 fontsize=9)
    ax.text(0.01, 0.97, "estimated from simulated sensitivities and device noise, not from a noisy transient",
            transform=ax.transAxes, fontsize=7, va="top")
    ax.legend(fontsize=7, loc="lower right")
    ax.grid(True, which="both", lw=0.3)
    fig.tight_layout()
    fig.savefig(png, dpi=90)
    plt.close(fig)
