"""Azorq behavioural model: its oscillator card, its run folder, and the measurements on a cold start.

The model deck (model/azq_model.sp) runs the Verilog-A DCO, the XSPICE divider and BBPD and the logic in
d_cosim. It writes every event of the reference, DIVR, UP, enable, the state, lock and the codes to a VCD
(femtosecond resolution) and the DCO's frequency resampled every tran step. From those:
  - est_err_pct: DCO frequency at the estimate's code, held just before ACQUIRE, relative to M x 250 MHz;
  - lock_us: from enable to the later of (a) the lock flag's last rise, after which it stays up to the
    end of the run, and (b) the first reference edge from which the phase error (DIVR rising edge minus
    REFCK rising edge) stays within +-PE_BAND_PS of its final value (the median over the last 32
    reference cycles) to the end of the run.
"""

import math
import os
import shutil
from pathlib import Path

import numpy as np

from azq import spice

ROOT = spice.ROOT
MODEL_DIR = ROOT / "model"
OSDI = ROOT / "build" / "model" / "azq_dco.osdi"
COSIM = ROOT / "build" / "logic" / "azorq_cosim.so"

F_REF = 250e6            # reference frequency (Hz)
T_REF = 1.0 / F_REF
PE_BAND_PS = 5.0         # in-lock band of the phase error around its final value: half the 10 ps p-p bar
MIN_AFTER_LOCK = 50      # reference cycles the run must go on after lock for "from then on" to mean anything
M_ALL = tuple(range(12, 19))

# Sequencer states (Azorq logic, azorq_seq): dout[24:21]
S_CNTE, S_CORRECT, S_ACQUIRE, S_TRACK, S_LOCKED, S_ERR_M, S_ERR_CAL = 6, 7, 8, 9, 10, 11, 12

STATE_BITS = ("st3", "st2", "st1", "st0")
R_BITS = ("r1", "r0")
C_BITS = ("c4", "c3", "c2", "c1", "c0")
F_BITS = ("f6", "f5", "f4", "f3", "f2", "f1", "f0")


class ModelError(RuntimeError):
    """A model run whose data are missing, garbled, or show no estimate or no lock."""


# ---- the oscillator card -----------------------------------------------------------------------------

def card(table, tf, tp, ksup=0.0, vnom=0.70, phase0=0.0):
    """The .model line of the model DCO (model/azq_dco.va).

    table: 4 x 32 periods Tc(R, C) in seconds at F = 0 and UP = 1 (proportional load off); tf, tp: four
    periods each, per range: added per fine LSB, and by the proportional load (UP = 0); ksup: relative
    frequency change per volt of supply; phase0: starting phase in cycles.
    """
    table = np.asarray(table, float)
    if table.shape != (4, 32) or not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise ModelError(f"the coarse table must be 4 x 32 positive periods, not {table.shape}")
    tf, tp = np.asarray(tf, float), np.asarray(tp, float)
    if tf.shape != (4,) or tp.shape != (4,) or np.any(tf <= 0) or np.any(tp < 0):
        raise ModelError("tf must be four positive periods and tp four non-negative periods")
    words = [f"t{r}_{c:02d}={table[r, c]:.6e}" for r in range(4) for c in range(32)]
    words += [f"tf{r}={tf[r]:.6e}" for r in range(4)] + [f"tp{r}={tp[r]:.6e}" for r in range(4)]
    words += [f"ksup={ksup:.6e}", f"vnom={vnom:.6g}", f"vth={vnom / 2:.6g}", f"phase0={phase0:.6g}"]
    lines, line = [], ".model azqdco azq_dco"
    for word in words:
        if len(line) + len(word) > 110:
            lines.append(line)
            line = "+"
        line += " " + word
    return "\n".join(lines + [line]) + "\n"


def fit_card(tables, fine, prop, ksup=0.0, vnom=0.70, phase0=0.0):
    """Fit the card from transistor measurements at one corner.

    tables: {R: (C codes, frequencies in Hz, F code, UP level)} the coarse sweep of each range, measured
            at fine code F and proportional input UP (1: load off);
    fine:   {R: (frequency Hz, K_F Hz per LSB)} measured fine gain, for one range or more;
    prop:   {R: (frequency Hz, Df_P Hz)} measured proportional step, for one range or more.
    Ranges without a fine or proportional measurement take the measured one scaled by the ratio of
    their mean coarse step (the fine and proportional loads are the coarse unit's fractions, so they
    add period in proportion to it). A coarse sweep with fewer than 32 points is interpolated between
    measured codes (piecewise cubic through them), never extrapolated: the sweep must include 0 and 31.
    """
    from scipy.interpolate import PchipInterpolator

    if sorted(tables) != [0, 1, 2, 3]:
        raise ModelError(f"coarse sweeps needed for ranges 0..3, have {sorted(tables)}")
    raw = {}
    for r, (codes, freqs, _, _) in tables.items():
        codes, freqs = np.asarray(codes, float), np.asarray(freqs, float)
        if codes.size < 2 or codes.shape != freqs.shape or codes[0] != 0 or codes[-1] != 31 \
                or np.any(np.diff(codes) <= 0) or np.any(~np.isfinite(freqs)) or np.any(freqs <= 0):
            raise ModelError(f"range {r}: coarse sweep must run over increasing codes 0..31 with positive frequencies")
        period = 1.0 / freqs
        full = period if codes.size == 32 else PchipInterpolator(codes, period)(np.arange(32))
        raw[r] = full
    slope = {r: (raw[r][31] - raw[r][0]) / 31 for r in raw}
    if any(s <= 0 for s in slope.values()):
        raise ModelError(f"a range's period does not rise with C: mean steps {slope}")

    def per_range(meas, what):
        if not meas:
            raise ModelError(f"no {what} measurement")
        dt = {r: gain / f ** 2 for r, (f, gain) in meas.items()}   # df/f^2 = dT
        ref = next(iter(sorted(dt)))
        return np.array([dt[r] if r in dt else dt[ref] * slope[r] / slope[ref] for r in range(4)])

    tf = per_range(fine, "fine gain")
    tp = per_range(prop, "proportional step")
    if np.any(tf <= 0) or np.any(tp <= 0):
        raise ModelError(f"fine gain or proportional step has the wrong sign: tf {tf}, tp {tp}")
    table = np.zeros((4, 32))
    for r, (_, _, fcode, up) in tables.items():
        table[r] = raw[r] - fcode * tf[r] - (0 if up else 1) * tp[r]
    return card(table, tf, tp, ksup, vnom, phase0), table, tf, tp


# ---- the run folder ------------------------------------------------------------------------------------

def m_params(m):
    """.param m0..m4: M in binary, 0/1 a bit."""
    if not 0 <= m < 32:
        raise ModelError(f"M = {m} does not fit 5 bits")
    return " ".join(f"m{k}={(m >> k) & 1}" for k in range(5))


def preset_params(preset=None):
    """.param pre, pr0..pr1, pc0..pc4, pf0..pf6 for a preset start at (R, C, F), or none (cold start)."""
    r, c, f = preset if preset is not None else (0, 0, 0)
    if not (0 <= r < 4 and 0 <= c < 32 and 0 <= f < 128):
        raise ModelError(f"preset code {preset} out of range")
    words = [f"pre={int(preset is not None)}"]
    words += [f"pr{k}={(r >> k) & 1}" for k in range(2)] + [f"pc{k}={(c >> k) & 1}" for k in range(5)]
    words += [f"pf{k}={(f >> k) & 1}" for k in range(7)]
    return " ".join(words)


def layout(folder, corner_text, card_text, m, t_en=20e-9, t_run=4.0e-6, t_step=0.5e-9, t_max=10e-12,
           cosim=COSIM, preset=None, t_ref=0.0):
    """Fill a run folder for the model deck; return the deck's text.

    corner_text: the .include lines of the corner header and netlist; card_text: from card()/fit_card().
    t_run: how long the cold start may take (from enable); t_step: the frequency's resampling step;
    t_max: the longest time step (the DCO's edges shorten it where they are); cosim: the logic's build;
    preset: (R, C, F) for a preset start (tracking from that code), None for a cold start; t_ref: delay
    of the reference (its first rising edge is at 1 ns + t_ref).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for need in (OSDI, Path(cosim)):
        if not need.is_file():
            raise ModelError(f"{need} is missing: make model-osdi logic-cosim")
    for name, src in (("azq_dco.osdi", OSDI), ("azorq_cosim.so", Path(cosim))):
        shutil.copyfile(src, folder / name)
    shutil.copyfile(MODEL_DIR / "azq_xspice.sp", folder / "azq_xspice.sp")
    (folder / "azq_corner.sp").write_text(corner_text)
    (folder / "azq_card.sp").write_text(card_text)
    (folder / "azq_run.sp").write_text(
        f"* M = {m}\n.param {m_params(m)} ten={t_en:.6e} tref={t_ref:.6e}\n"
        f".param {preset_params(preset)}\n"
        f".tran {t_step:.6e} {t_en + t_run:.6e} 0 {t_max:.6e}\n")
    return (MODEL_DIR / "azq_model.sp").read_text()


def run(folder, corner_text, card_text, m, **kw):
    """Lay out and run one cold start; return the log. Raises spice.SimError on a failed run."""
    deck = layout(folder, corner_text, card_text, m, **kw)
    return spice.run(deck, folder, "azq_model")


# ---- reading the events ----------------------------------------------------------------------------------

def read_vcd(path):
    """{name: (times in s, values 0/1)} from a VCD of one-bit wires. Missing file, header, unknown
    identifier, an x/z value or no events at all raise ModelError."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such event file")
    scale, ids, events, t = None, {}, {}, None
    with path.open() as stream:
        for raw in stream:
            line = raw.strip()
            if not line:
                continue
            if line.startswith("$timescale"):
                words = line.replace("$timescale", "").replace("$end", "").split()
                unit = "".join(words)
                num = "".join(ch for ch in unit if ch.isdigit()) or "1"
                suffix = unit[len(num):]
                factor = {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}.get(suffix)
                if factor is None:
                    raise ModelError(f"{path}: timescale {unit!r} not understood")
                scale = int(num) * factor
            elif line.startswith("$var"):
                words = line.split()
                if len(words) < 6 or words[2] != "1":
                    raise ModelError(f"{path}: only one-bit wires are read: {line!r}")
                ids[words[3]] = words[4]
                events[words[4]] = ([], [])
            elif line.startswith("#"):
                if scale is None:
                    raise ModelError(f"{path}: events before a timescale")
                try:
                    t = int(line[1:]) * scale
                except ValueError:
                    raise ModelError(f"{path}: bad time line {line!r}") from None
            elif line.startswith("$"):
                continue
            elif line[0] in "01xzXZ":
                key = line[1:]
                if key not in ids:
                    raise ModelError(f"{path}: unknown identifier in {line!r}")
                if line[0] not in "01":
                    if t is not None and t > 0:
                        raise ModelError(f"{path}: {ids[key]} is {line[0]} at {t:.4g} s")
                    continue
                times, values = events[ids[key]]
                times.append(0.0 if t is None else t)
                values.append(int(line[0]))
            else:
                raise ModelError(f"{path}: line not understood: {line!r}")
    if not events or all(not v[0] for v in events.values()):
        raise ModelError(f"{path}: no events")
    return {name: (np.array(tv[0]), np.array(tv[1], int)) for name, tv in events.items()}


def _wire(vcd, name):
    if name not in vcd:
        raise ModelError(f"the events have no wire {name}")
    return vcd[name]


def level(vcd, name, t):
    """Value of a wire at time t (its last event at or before t); no event before t raises."""
    times, values = _wire(vcd, name)
    k = np.searchsorted(times, t, side="right") - 1
    if k < 0:
        raise ModelError(f"{name} has no value at {t:.4g} s")
    return int(values[k])


def bus(vcd, names, t):
    """Value of a bus given most significant bit first."""
    value = 0
    for name in names:
        value = 2 * value + level(vcd, name, t)
    return value


def rises(vcd, name):
    """Times where a wire goes 0 -> 1."""
    times, values = _wire(vcd, name)
    up = np.nonzero((values[1:] == 1) & (values[:-1] == 0))[0] + 1
    return times[up]


def bus_changes(vcd, names):
    """[(time, value)] each time the bus's value changes (the first entry is its value at the start)."""
    times = np.unique(np.concatenate([_wire(vcd, n)[0] for n in names]))
    out = []
    for t in times:
        value = bus(vcd, names, t)
        if not out or out[-1][1] != value:
            out.append((float(t), value))
    return out


def read_freq(path):
    """(time, frequency in Hz) from the resampled DCO frequency file (wrdata of v(fghz), in GHz)."""
    from azq import wave
    try:
        data = wave.read_wrdata(path, ["v(fghz)"])
    except ValueError as err:
        raise ModelError(str(err)) from None
    return data["time"], data["v(fghz)"] * 1e9


# ---- the measurements ----------------------------------------------------------------------------------------

def est_error_pct(t, f, t_from, t_to, m):
    """Mean DCO frequency over [t_from, t_to] relative to M x 250 MHz, in percent (signed)."""
    t, f = np.asarray(t, float), np.asarray(f, float)
    if t.shape != f.shape or t.size < 2:
        raise ModelError("frequency data missing")
    if not t_to > t_from:
        raise ModelError(f"empty window for the estimate: {t_from:.4g} .. {t_to:.4g} s")
    inside = (t >= t_from) & (t <= t_to)
    if inside.sum() < 2:
        raise ModelError(f"fewer than two frequency samples in {t_from:.4g} .. {t_to:.4g} s")
    if not np.all(np.isfinite(f[inside])):
        raise ModelError("frequency data are not finite")
    return 100.0 * (float(np.mean(f[inside])) / (m * F_REF) - 1.0)


def estimate_window(vcd, state):
    """Window in which the estimate's code is held before acquisition: from 1 ns after the last code
    change before ACQUIRE starts, to ACQUIRE's start. Also for the fitted estimate (state = S_CNTE: the
    window ends when CORRECT starts). Returns (t_from, t_to)."""
    states = bus_changes(vcd, STATE_BITS)
    nxt = {S_CNTE: S_CORRECT, S_CORRECT: S_ACQUIRE}[state]
    enter = [t for t, s in states if s == nxt]
    if not enter:
        bad = [s for _, s in states if s in (S_ERR_M, S_ERR_CAL)]
        raise ModelError(f"the run never reached state {nxt}" + (f" (error state {bad[0]})" if bad else ""))
    t_end = enter[0]
    code = R_BITS + C_BITS + F_BITS
    changes = [t for t, _ in bus_changes(vcd, code) if t < t_end]
    t_from = (changes[-1] if changes else 0.0) + 1e-9
    if t_end - t_from < 1e-9:
        raise ModelError(f"the estimate's code is held for less than 2 ns before state {nxt}")
    return t_from, t_end


def phase_error(t_ref, t_div):
    """For each reference rising edge, the signed time of the nearest DIVR rising edge (DIVR - REFCK),
    in seconds: positive means the divided DCO is late."""
    t_ref, t_div = np.asarray(t_ref, float), np.asarray(t_div, float)
    if t_ref.size == 0 or t_div.size == 0:
        raise ModelError("no reference or DIVR edges")
    k = np.clip(np.searchsorted(t_div, t_ref), 1, max(t_div.size - 1, 1))
    if t_div.size == 1:
        return t_div[0] - t_ref
    left, right = t_div[k - 1], t_div[k]
    nearest = np.where(np.abs(t_ref - left) <= np.abs(right - t_ref), left, right)
    return nearest - t_ref


def lock_time(t_en, lock_t, lock_v, t_ref, pe, t_end, band=PE_BAND_PS * 1e-12, min_after=MIN_AFTER_LOCK):
    """Seconds from enable to lock: the later of the lock flag's last rise (it must stay up to t_end)
    and the first reference edge from which |pe - final| <= band to the end; final = median of the last
    32 values. The run must go on for min_after reference cycles after that time."""
    lock_t, lock_v = np.asarray(lock_t, float), np.asarray(lock_v, int)
    t_ref, pe = np.asarray(t_ref, float), np.asarray(pe, float)
    if lock_t.size == 0 or t_ref.size != pe.size or t_ref.size < 32:
        raise ModelError("lock or phase error data missing")
    if lock_v[-1] != 1:
        raise ModelError("the lock flag is not up at the end of the run")
    falls = lock_t[lock_v == 0]
    ups = lock_t[lock_v == 1]
    last_fall = falls[-1] if falls.size else -math.inf
    rise = ups[ups > last_fall]
    t_flag = rise[0]
    final = float(np.median(pe[-32:]))
    out = np.nonzero(np.abs(pe - final) > band)[0]
    if out.size and out[-1] == pe.size - 1:
        raise ModelError("the phase error is outside its band at the end of the run")
    t_pe = t_ref[out[-1] + 1] if out.size else t_ref[0]
    t_lock = max(t_flag, t_pe)
    if t_end - t_lock < min_after * T_REF:
        raise ModelError(f"lock at {t_lock * 1e6:.3f} us leaves under {min_after} reference cycles of the run")
    if t_lock < t_en:
        raise ModelError("lock before enable")
    return t_lock - t_en


def worst(values, key=abs):
    """(key, value) of the worst entry of a {key: value} mapping by key(value); empty raises."""
    if not values:
        raise ModelError("nothing to pick a worst from")
    name = max(values, key=lambda k: key(values[k]))
    return name, values[name]


def analyse(folder, m, need_lock=True):
    """Measure one finished cold start in its run folder (see analyse_files)."""
    folder = Path(folder)
    return analyse_files(folder / "azq_events.vcd", folder / "azq_freq.txt", m, need_lock)


def analyse_files(vcd_path, freq_path, m, need_lock=True):
    """Measure one finished cold start: a dict of est_err_pct (after the secant, before acquisition),
    fit_err_pct (the fitted line alone), lock_us, the final phase error and the times.
    need_lock = False: a run that shows no lock gives lock_us = None and the reason in lock_error
    (the estimate is still measured); otherwise it raises ModelError."""
    vcd = read_vcd(vcd_path)
    t, f = read_freq(freq_path)
    en = rises(vcd, "en")
    if en.size == 0:
        raise ModelError("enable never rose")
    t_en = float(en[0])
    w_fit = estimate_window(vcd, S_CNTE)
    w_est = estimate_window(vcd, S_CORRECT)
    t_ref = rises(vcd, "refck")
    t_div = rises(vcd, "divr")
    t_ref = t_ref[t_ref > w_est[1]]
    pe = phase_error(t_ref, t_div)
    lock_t, lock_v = _wire(vcd, "lock")
    t_end = float(t[-1])
    t_ref_in = t_ref[t_ref < t_end - T_REF]
    pe = pe[: t_ref_in.size]
    lock_error = None
    try:
        lock_us = lock_time(t_en, lock_t, lock_v, t_ref_in, pe, t_end) * 1e6
    except ModelError as err:
        if need_lock:
            raise
        lock_us, lock_error = None, str(err)
    return {
        "m": m,
        "est_err_pct": est_error_pct(t, f, *w_est, m),
        "fit_err_pct": est_error_pct(t, f, *w_fit, m),
        "lock_us": lock_us,
        "lock_error": lock_error,
        "t_en": t_en,
        "t_acq": w_est[1],
        "pe_final_ps": float(np.median(pe[-32:])) * 1e12,
        "pe_pp_ps": float(np.ptp(pe[-32:])) * 1e12,
    }
