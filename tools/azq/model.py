import math
import os
import shutil
from pathlib import Path

import numpy as np

from azq import spice, wave

ROOT = spice.ROOT
MODEL_DIR = ROOT / "model"
OSDI = ROOT / "build" / "model" / "azq_dco.osdi"
COSIM = ROOT / "build" / "logic" / "azorq_cosim.so"

F_REF = 250e6            # reference frequency (Hz)
T_REF = 1.0 / F_REF
PE_BAND_PS = 5.0         # in-lock band of the phase error around its final value: half the 10 ps p-p bar
MIN_AFTER_LOCK = 50      # reference cycles the run must go on after lock for "from then on" to mean anything
M_ALL = tuple(range(12, 19))

# sequencer states, dout[24:21]
S_CNTE, S_CORRECT, S_ACQUIRE, S_TRACK, S_LOCKED, S_ERR_M, S_ERR_CAL = 6, 7, 8, 9, 10, 11, 12

STATE_BITS = ("st3", "st2", "st1", "st0")
R_BITS = ("r1", "r0")
C_BITS = ("c4", "c3", "c2", "c1", "c0")
F_BITS = ("f6", "f5", "f4", "f3", "f2", "f1", "f0")


class ModelError(RuntimeError):
    """A model run whose data are missing, garbled, or show no estimate or no lock."""


# the oscillator card

VA = MODEL_DIR / "azq_dco.va"
NUMERICS = {"ash": 10.0, "rout": 3.0, "cout": 1e-12, "cph": 1e-12, "gph": 1e-18, "tfclose": 5e-12}


def va_parameters(path=VA):
    """Names of every parameter that the model DCO declares."""
    import re
    text = Path(path).read_text()
    names = []
    for decl in re.findall(r"parameter\s+real\s+([^;]+);", text):
        names += [part.split("=")[0].strip() for part in decl.split(",")]
    if not names:
        raise ModelError(f"{path}: no parameters found")
    return names


def card(table, tf, tp, ksup, tplate, vnom, fine_open, phase0=0.0):
    """The .model line of the model DCO. table: 4 x 32 periods Tc(R, C) in seconds at F = 0 and UP = 1;
    tf, tp: period per fine LSB and of the proportional load (UP = 0), per range; ksup: relative
    frequency per volt of supply; tplate: settling time constant of a code change; fine_open:
    (excess, time constant) of fine load that turns off, the excess as a fraction of that load
    (opening_settling). Every parameter of the Verilog-A file is written, so no default of it stands."""
    table = np.asarray(table, float)
    if table.shape != (4, 32) or not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise ModelError(f"the coarse table must be 4 x 32 positive periods, not {table.shape}")
    tf, tp = np.asarray(tf, float), np.asarray(tp, float)
    if tf.shape != (4,) or tp.shape != (4,) or np.any(tf <= 0) or not np.all(np.isfinite(tp)):
        raise ModelError("tf must be four positive periods and tp four finite ones")
    if not (np.isfinite(ksup) and tplate >= 0 and vnom > 0):
        raise ModelError(f"bad supply gain {ksup}, plate settling {tplate} or supply {vnom}")
    kfo, tfo = fine_open
    if not (np.isfinite(kfo) and -1 < kfo < 1 and tfo > 0):
        raise ModelError(f"bad settling of opened fine plates: excess {kfo}, time constant {tfo}")
    values = {f"t{r}_{c:02d}": table[r, c] for r in range(4) for c in range(32)}
    values |= {f"tf{r}": tf[r] for r in range(4)} | {f"tp{r}": tp[r] for r in range(4)}
    values |= {"ksup": ksup, "tplate": tplate, "vnom": vnom, "vth": vnom / 2, "phase0": phase0,
               "kfo": kfo, "tfo": tfo}
    values |= NUMERICS
    missing = sorted(set(va_parameters()) - set(values))
    if missing:
        raise ModelError(f"the card leaves model parameters at their defaults: {missing}")
    lines, line = [], ".model azqdco azq_dco"
    for name, value in values.items():
        word = f"{name}={value:.6e}"
        if len(line) + len(word) > 110:
            lines.append(line)
            line = "+"
        line += " " + word
    return "\n".join(lines + [line]) + "\n"


def fit_card(tables, fine, prop, ksup, tplate, vnom, fine_open, phase0=0.0, scale=1.0, local=None):
    """Fit the card from the transistor DCO at one corner.

    tables: {R: (C codes, frequencies in Hz, F code, UP level)}, each range's coarse sweep, which must
            hold C = 0 and 31 (codes between measured ones are interpolated by a monotone cubic);
    fine:   {R: (frequency Hz, K_F Hz per LSB)}, every range;
    prop:   {R: (frequency Hz, Df_P Hz)}, every range.
    local: {"r", "c", "f", "freq"}, a code measured on its own at UP = 0, to which its range is scaled.
    scale multiplies every period (the count-residual sweep). Returns (card, table, tf, tp).
    """
    from scipy.interpolate import PchipInterpolator

    for what, got in (("coarse sweeps", tables), ("fine gains", fine), ("proportional steps", prop)):
        if sorted(got) != [0, 1, 2, 3]:
            raise ModelError(f"{what} needed for ranges 0..3, have {sorted(got)}")
    tf = np.array([fine[r][1] / fine[r][0] ** 2 for r in range(4)])      # df / f^2 = dT
    tp = np.array([prop[r][1] / prop[r][0] ** 2 for r in range(4)])
    # a proportional step of the wrong sign is kept as measured, so that the loop shows it
    if np.any(tf <= 0) or not np.all(np.isfinite(tp)):
        raise ModelError(f"the fine gain has the wrong sign or a step is not finite: tf {tf}, tp {tp}")
    table = np.zeros((4, 32))
    for r, (codes, freqs, fcode, up) in tables.items():
        codes, freqs = np.asarray(codes, float), np.asarray(freqs, float)
        if codes.size < 2 or codes.shape != freqs.shape or codes[0] != 0 or codes[-1] != 31 \
                or np.any(np.diff(codes) <= 0) or np.any(~np.isfinite(freqs)) or np.any(freqs <= 0):
            raise ModelError(f"range {r}: coarse sweep must run over increasing codes 0..31 with positive frequencies")
        period = 1.0 / freqs
        if np.any(np.diff(period) <= 0):
            raise ModelError(f"range {r}: the period does not rise with C")
        full = period if codes.size == 32 else PchipInterpolator(codes, period)(np.arange(32))
        table[r] = full - fcode * tf[r] - (0 if up else 1) * tp[r]
    if local is not None:
        # the whole range is scaled to the code measured on its own, since a single code set apart
        # from its neighbours would put a step of a few LSB into the coarse steps on either side
        r, c = local["r"], local["c"]
        period = 1 / local["freq"] - local["f"] * tf[r] - tp[r]
        if not period > 0:
            raise ModelError(f"range {r}: the code measured on its own gives no period at C = {c}")
        table[r] *= period / table[r][c]
    table, tf, tp = table * scale, tf * scale, tp * scale
    return card(table, tf, tp, ksup, tplate, vnom, fine_open, phase0), table, tf, tp


def range_taken(f31, f_target):
    """The range that the logic's range count takes for a target frequency: the slowest whose C = 31
    reaches 5/8 of it, or range 3."""
    if sorted(f31) != [0, 1, 2, 3] or not all(np.isfinite(v) and v > 0 for v in f31.values()):
        raise ModelError(f"C = 31 of ranges 0..3 needed, have {f31}")
    return next((r for r in range(4) if f31[r] >= 0.625 * f_target), 3)


def counted_ranges(f0, ratio, m_values):
    """Ranges that the range count can take for some M of m_values, when each range's C = 31 may lie
    anywhere between ratio[0] and ratio[1] times its C = 0 (frequencies)."""
    if sorted(f0) != [0, 1, 2, 3] or not 0 < ratio[0] <= ratio[1] < 1:
        raise ModelError(f"C = 0 of ranges 0..3 and a ratio 0 < low <= high < 1 needed, have {f0}, {ratio}")
    taken = set()
    for m in m_values:
        target = 0.625 * m * F_REF
        for r in range(4):
            if f0[r] * ratio[1] >= target or r == 3:
                taken.add(r)
            if f0[r] * ratio[0] >= target:
                break
    return taken


def code_for(table, tf, r, period):
    """(C, F exact) in range r whose period is the given one, with F in [0, 128) at the largest C that
    still needs F >= 0; None when the range cannot reach it."""
    for c in range(31, -1, -1):
        f = (period - table[r][c]) / tf[r]
        if 0 <= f < 128:
            return c, f
    return None


# the run folder

def digital_levels(m, preset=None, ki_sel=0):
    """XSPICE constants for the logic's static inputs: M in binary on m0..m4, the preset mode and
    code (R, C, F) on lpre, lpr*, lpc*, lpf* (all low for a cold start), and the tracking gain's select
    on lki0, lki1. Each input is a net and an instance of its own, so no analog source or bridge is
    evaluated for it at every time step."""
    if not 0 <= m < 32:
        raise ModelError(f"M = {m} does not fit 5 bits")
    if ki_sel not in (0, 1, 2, 3):
        raise ModelError(f"ki_sel {ki_sel} does not fit 2 bits")
    r, c, f = preset if preset is not None else (0, 0, 0)
    if not (0 <= r < 4 and 0 <= c < 32 and 0 <= f < 128):
        raise ModelError(f"preset code {preset} out of range")
    levels = {f"m{k}": (m >> k) & 1 for k in range(5)} | {"lpre": int(preset is not None)}
    levels |= {f"lpr{k}": (r >> k) & 1 for k in range(2)} | {f"lpc{k}": (c >> k) & 1 for k in range(5)}
    levels |= {f"lpf{k}": (f >> k) & 1 for k in range(7)}
    levels |= {f"lki{k}": (ki_sel >> k) & 1 for k in range(2)}
    return "".join(f"ak_{net} {net} {'azq_one' if level else 'azq_zero'}\n" for net, level in levels.items())


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def reference_points(first, vdd, t_end, edge=2e-12, loading=(), aligned=None):
    """PWL points of a 250 MHz reference that rises at first + k T_REF (its 50 % point), or, when
    loading/aligned are given, rises at each loading time (held high 0.2 ns) and then at each aligned
    time (a full cycle each). inverted = False: REFCK follows the source."""
    rises = [*loading] + ([*aligned] if aligned is not None else list(np.arange(first, t_end, T_REF)))
    points = [(0.0, 0.0)]
    for k, t in enumerate(rises):
        high = 0.2e-9 if k < len(loading) else T_REF / 2
        points += [(t - edge / 2, 0.0), (t + edge / 2, vdd), (t + high - edge / 2, vdd), (t + high + edge / 2, 0.0)]
    points.append((max(t_end, points[-1][0]) + 1e-9, 0.0))
    return points


def front_model(ref_points, tck2up, trise):
    """Behavioural frontend: REFCK from the reference source, the XSPICE BBPD. ckpin and divrpin are the
    BBPD's own inputs, as in the transistor frontend."""
    return (f"Vref refa 0 {pwl(ref_points)}\n"
            "aref [refa] [refck] azq_a2d\n"
            f"Xpd refck divr up upa azq_xbbpd params: tck2up={tck2up:.6e} trise={trise:.6e} vh={{vdd}}\n"
            "apck refck ckpin azq_buf\n"
            "apdv divr divrpin azq_buf\n")


def front_transistors(refin_points, divr_edge, vdd):
    """The transistor refrx and bbpd. REFIN comes through 50 ohm; DIVR and DIVRB reach the bbpd with the
    transistor divider's edges; UP and UPB carry the DCO's bank gates and the logic's input inverter.
    ckpin and divrpin follow the latch's CK and D pins. Analog nodes are named apart from the digital
    ones, since SPICE names are case-blind. The bbpd's SR latch starts set (UP high), as the
    behavioural detector does."""
    if not vdd > 0:
        raise ModelError(f"the frontend needs a positive supply, not {vdd}")
    return "\n".join([
        ".subckt pll_buffer VDD VSS A Y",
        "Nn1 m A VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n",
        "Np1 m A VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n",
        "Nn2 Y m VSS VSS nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n",
        "Np2 Y m VDD VDD pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n",
        "Cm m VSS {0.15f*cscale*wire}",
        ".ends pll_buffer",
        "Vdd vdd 0 {vdd}",
        f"Vref refsrc 0 {pwl(refin_points)}",
        "Rref refsrc refin 50",
        "Cwrefin refin 0 {1f*cscale*wire}",
        "Xrefrx vdd 0 refin ck_a refrx",
        "Cwck ck_a 0 {1f*cscale*wire}",
        "Nlcn lck ck_a 0 0 nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ logic clock input",
        "Nlcp lck ck_a vdd vdd pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n",
        "Nlcn2 lck2 lck 0 0 nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n",
        "Nlcp2 lck2 lck vdd vdd pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n",
        "aref [lck2] [refck] azq_a2d",
        f".model azq_divout dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} input_load=1f "
        f"t_rise={divr_edge:.6e} t_fall={divr_edge:.6e}",
        "adivr [divr divrb] [dra drba] azq_divout",
        "Xbdr vdd 0 dra DIVRA pll_buffer $ a bridge enters through two inverters of ours",
        "Xbdrb vdd 0 drba DIVRBA pll_buffer",
        "CwDIVR DIVRA 0 {1f*cscale*wire}",
        "CwDIVRB DIVRBA 0 {1f*cscale*wire}",
        "Xbbpd vdd 0 ck_a DIVRA DIVRBA upa UPBA bbpd",
        "CwUP upa 0 {1f*cscale*wire}",
        "CwUPB UPBA 0 {1f*cscale*wire}",
        "* the DCO's own loads on UP and UPB: the proportional switches (or their replica) and the bias device",
        "Xupl upa ubias 0 dco_replica",
        "Nupl ubias upa vdd vdd pmos_lvt l=20n nfin=8 asej=3672a adej=3672a psej=488n pdej=488n",
        "Xupbl UPBA ubbias 0 dco_replica",
        "Nupbl ubbias UPBA vdd vdd pmos_lvt l=20n nfin=8 asej=3672a adej=3672a psej=488n pdej=488n",
        "Cwub ubias 0 {0.15f*cscale*wire}",
        "Cwubb ubbias 0 {0.15f*cscale*wire}",
        "Nlun lup0 upa 0 0 nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ logic input",
        "Nlup lup0 upa vdd vdd pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n",
        "Nlun2 lup2 lup0 0 0 nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n",
        "Nlup2 lup2 lup0 vdd vdd pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n",
        "aupd [lup2] [up] azq_a2d",
        "* the clock and DIVR as the latch sees them",
        "apin [ck_a DIVRA] [ckpin divrpin] azq_a2d",
        "* Solve the operating point with the SR latch set. With REFIN high the StrongARM precharges and",
        "* the latch holds, so it has three DC solutions, and source stepping failed at ff between them.",
        f".ic v(xbbpd.q)={vdd:.4g} v(xbbpd.qb)=0",
    ]) + "\n"


def stop_script(t_end, chunk, after, vth):
    """Control lines that run the transient in chunks and end it at the first chunk boundary at least
    `after` past the chunk boundary where the lock flag (node lockmon) was first seen high and stayed
    high at every boundary since, or at t_end. The rule compares against after less half a chunk,
    since ngspice's control language counts nearly equal numbers as equal."""
    if not (0 < chunk < t_end and after >= 0):
        raise ModelError(f"chunks of {chunk} s and {after} s after lock do not fit a run of {t_end} s")
    marks = np.arange(chunk, t_end, chunk)
    lines = ["let seen = 0", "let tseen = 0", "let go = 1", f"stop when time > {marks[0]:.6e}", "run"]
    for k, mark in enumerate(marks):
        lines += ["let lk = v(lockmon)",
                  f"if lk[length(lk) - 1] > {vth:.4g}", "if seen = 0", "let seen = 1", f"let tseen = {mark:.6e}",
                  "end", "else", "let seen = 0", "end",
                  "if seen = 1", f"if {mark:.6e} - tseen > {after - chunk / 2:.6e}", "let go = 0", "end", "end",
                  "delete all", "if go = 1"]
        if k + 1 < len(marks):
            lines.append(f"stop when time > {marks[k + 1]:.6e}")
        lines += ["resume", "end"]
    return "\n".join(lines) + "\n"


def pin_measures(edges, vth, window=1e-9):
    """Control lines that read, around each expected sampling edge, the interpolated mid-supply
    rising crossings of the latch's CK (ck_a) and D (DIVRA) pins, as measures ckpinK and dpinK. An
    edge that the run did not reach is skipped, so a failed measure is a missing crossing."""
    lines = ["let tend = time[length(time) - 1]"]
    for k, t in enumerate(edges):
        lines += [f"if tend > {t + window:.6e}",
                  f"meas tran ckpin{k} when v(ck_a)={vth:.6g} rise=1 from={t - window / 3:.6e} to={t + window / 3:.6e}",
                  f"meas tran dpin{k} when v(DIVRA)={vth:.6g} rise=1 from={t - window:.6e} to={t + window:.6e}",
                  "end"]
    return "\n".join(lines) + "\n"


def layout(folder, corner_text, card_text, m, front, fit, t_end, t_en=20e-9, t_rst=10e-9, t_step=0.5e-9,
           t_max=10e-12, preset=None, supply=None, cosim=COSIM, stop_after_lock=None, pin_edges=None, ki_sel=0):
    """Fill a run folder for the model deck and return the deck's text.

    front: the frontend's text (front_model or front_transistors); fit: the divider's delays
    {"tdiv", "tdivr"}; supply: PWL points of the DCO's own supply (None: the corner's); preset: (R, C, F)
    for a preset start, None for a cold start; ki_sel: the logic's tracking-gain select; stop_after_lock: (chunk, after) in seconds to end the run
    by count once the lock flag has risen (stop_script); pin_edges: expected sampling edges at which the
    latch's pins are read (pin_measures)."""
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
    (folder / "azq_front.sp").write_text(front)
    vdco = "Vdco vdco 0 " + (pwl(supply) if supply else "{vdd}")
    (folder / "azq_run.sp").write_text(
        f"* M = {m}\n.param ten={t_en:.6e} trst={t_rst:.6e}\n"
        f".param tdiv={fit['tdiv']:.6e} tdivr={fit['tdivr']:.6e}\n"
        f"{digital_levels(m, preset, ki_sel)}{vdco}\n"
        f".tran {t_step:.6e} {t_end:.6e} 0 {t_max:.6e}\n")
    deck = (MODEL_DIR / "azq_model.sp").read_text()
    if stop_after_lock is not None:
        if "\nrun\n" not in deck:
            raise ModelError("the model deck has no run line to replace")
        deck = deck.replace("\nrun\n", "\n" + stop_script(t_end, *stop_after_lock, fit["vdd"] / 2))
    if pin_edges is not None:
        if "\neprvcd " not in deck:
            raise ModelError("the model deck has no event dump to place the pin measures before")
        deck = deck.replace("\neprvcd ", "\n" + pin_measures(pin_edges, fit["vdd"] / 2) + "eprvcd ", 1)
    return deck


def run(folder, corner_text, card_text, m, front, fit, t_end, **kw):
    """Lay out and run one model run; return the log. Raises spice.SimError on a failed run."""
    deck = layout(folder, corner_text, card_text, m, front, fit, t_end, **kw)
    return spice.run(deck, folder, "azq_model")


# reading the events

def read_vcd(path, settle=50e-12):
    """{name: (times in s, values 0/1)} from a VCD of one-bit wires. Missing file, header, unknown
    identifier, an x/z value after settle (the operating point's own nodes may pass mid-supply before
    it) or no events at all raise ModelError."""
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
                    if t is not None and t > settle:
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
    try:
        data = wave.read_wrdata(path, ["v(fghz)"])
    except ValueError as err:
        raise ModelError(str(err)) from None
    return data["time"], data["v(fghz)"] * 1e9


# the measurements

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


def worst_lock(locks, t_run_us):
    """(key, lock time in us) of the slowest of {key: lock time in us, or None for no lock}. A run that
    shows no lock counts as its whole length t_run_us, which no lock inside it can exceed."""
    if any(v is not None and not 0 <= v <= t_run_us for v in locks.values()):
        raise ModelError(f"a lock time lies outside the run of {t_run_us:g} us: {locks}")
    return worst({k: t_run_us if v is None else v for k, v in locks.items()}, key=float)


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


def locked_phase_error(folder, result):
    """Phase error (s) of every reference cycle after the lock time of an analysed run."""
    vcd = read_vcd(Path(folder) / "azq_events.vcd")
    t_ref = rises(vcd, "refck")
    t_lock = result["t_en"] + result["lock_us"] * 1e-6
    t_end = float(_wire(vcd, "refck")[0][-1])
    t_ref = t_ref[(t_ref >= t_lock) & (t_ref < t_end - T_REF)]
    if t_ref.size < 32:
        raise ModelError("fewer than 32 reference cycles after lock")
    return phase_error(t_ref, rises(vcd, "divr"))


def prune(folder):
    """Remove a finished run's waveform files, keeping its decks and log."""
    for name in ("azq_events.vcd", "azq_freq.txt", "azq_dco.osdi", "azorq_cosim.so"):
        path = Path(folder) / name
        if path.exists():
            path.unlink()


def cycle_frequencies(ref_edges, dco_edges, skip=0.3e-9):
    """Mean DCO frequency in each reference cycle, from the DCO's own rising edges between
    ref_k + skip and ref_(k+1). A cycle with fewer than two DCO edges raises."""
    ref, edges = np.asarray(ref_edges, float), np.asarray(dco_edges, float)
    if ref.size < 2:
        raise ModelError("cycle_frequencies needs two reference edges or more")
    out = []
    for a, b in zip(ref[:-1], ref[1:]):
        inside = edges[(edges >= a + skip) & (edges < b)]
        if inside.size < 2:
            raise ModelError(f"fewer than two DCO edges in the reference cycle at {a:.4g} s")
        out.append((inside.size - 1) / (inside[-1] - inside[0]))
    return np.array(out)


def cycle_mean_frequency(t, f, ref_edges, skip=0.3e-9):
    """Mean of a sampled frequency in each reference cycle, from ref_k + skip to ref_(k+1)."""
    t, f, ref = np.asarray(t, float), np.asarray(f, float), np.asarray(ref_edges, float)
    if ref.size < 2 or t.shape != f.shape:
        raise ModelError("cycle_mean_frequency needs two reference edges and matching samples")
    out = []
    for a, b in zip(ref[:-1], ref[1:]):
        inside = (t >= a + skip) & (t < b)
        if np.count_nonzero(inside) < 2:
            raise ModelError(f"fewer than two frequency samples in the reference cycle at {a:.4g} s")
        out.append(float(np.mean(f[inside])))
    return np.array(out)


def locked_code(folder, cycles=64):
    """(R, C, F) at the end of a locked run, F the rounded mean over its last reference cycles."""
    vcd = read_vcd(Path(folder) / "azq_events.vcd")
    t_ref = rises(vcd, "refck")
    if t_ref.size < cycles + 1:
        raise ModelError("too few reference cycles for the locked code")
    t_ref = t_ref[-cycles - 1:-1]
    r = bus(vcd, R_BITS, t_ref[-1])
    c = {bus(vcd, C_BITS, t) for t in t_ref}
    if len(c) != 1:
        raise ModelError(f"C moved over the last {cycles} cycles: {sorted(c)}")
    f = np.mean([bus(vcd, F_BITS, t) for t in t_ref])
    return r, c.pop(), int(round(f))


def plate_settling(edges, t_switch, p_before):
    """Time constant of the period's approach after a code change: the area between the final period
    and each period after the switch, over the size of the step. edges: rising edges of one node."""
    edges = np.asarray(edges, float)
    edges = edges[edges >= t_switch]
    if edges.size < 8:
        raise ModelError("too few periods after the code change to judge its settling")
    periods = np.diff(edges)
    final = float(np.mean(periods[-4:]))
    step = final - p_before
    if abs(step) < 1e-3 * final:
        raise ModelError("the code change is too small to judge its settling")
    return max(float(np.sum((final - periods) * periods) / step), 0.0)


def opening_settling(edges, t_switch):
    """Settling of the period after switches open (plates left floating), from the rising edges of one
    node: the periods after t_switch are fitted by P_inf - A exp(-(t - t_switch) / tau), t each
    period's middle. Returns (P_inf, A, tau); A > 0 when the period starts short."""
    from scipy.optimize import curve_fit

    edges = np.asarray(edges, float)
    edges = edges[edges >= t_switch]
    if edges.size < 12:
        raise ModelError("too few periods after the switches opened to fit their settling")
    # the first period holds the switching itself, so it is left out, and no settling faster than
    # a period can be told from it
    periods = np.diff(edges)[1:]
    mid = (edges[1:-1] + edges[2:]) / 2 - t_switch
    final = float(np.mean(periods[-4:]))

    # fitted in units of the final period and of the span, since curve_fit's steps assume order one
    span = mid[-1]

    def shape(x, offset, amplitude, tau):
        return offset - amplitude * np.exp(-x / tau)

    y = (periods - final) / final * 1e3
    guess = (0.0, -y[0], max(0.2, 2 * final / span))
    bounds = ([-100.0, -100.0, final / span], [100.0, 100.0, 1.0])
    try:
        (offset, amplitude, tau), _ = curve_fit(shape, mid / span, y, p0=guess, bounds=bounds, maxfev=5000)
    except (RuntimeError, ValueError) as err:
        raise ModelError(f"the settling after the switches opened did not fit: {err}") from None
    return final * (1 + offset * 1e-3), final * amplitude * 1e-3, tau * span


def follow_delays(clock, out, period):
    """Delay of each output edge from the latest clock edge before it, kept within one period."""
    clock, out = np.asarray(clock, float), np.asarray(out, float)
    if out.size == 0 or clock.size < 2:
        raise ModelError("no edges to take a delay from")
    k = np.searchsorted(clock, out) - 1
    if np.any(k < 0):
        raise ModelError("an output edge comes before any clock edge")
    delay = out - clock[k]
    if np.any(delay > period * 1.01) or np.ptp(delay) > 0.1 * period:
        raise ModelError(f"output edges do not follow the clock: delays {delay}")
    return float(np.mean(delay))


def edge_time(t, v, vdd, t_edge):
    """10-90 % time of the rising edge nearest t_edge, scaled to the full 0-100 % ramp of a bridge."""
    lo = wave.crossings(t, v, 0.1 * vdd, "rise")
    hi = wave.crossings(t, v, 0.9 * vdd, "rise")
    if lo.size == 0:
        raise ModelError("no rising edge to time")
    a = lo[np.argmin(np.abs(lo - t_edge))]
    after = hi[hi > a]
    if after.size == 0:
        raise ModelError("the record ends inside the edge to be timed")
    b = after[0]
    if not 0 < b - a < 100e-12:
        raise ModelError(f"DIVR's edge is not a clean rise: {b - a:.3g} s")
    return (b - a) / 0.8


def whole_period(t, nodes, t_from, t_to, vdd):
    """Mean period inside [t_from, t_to] from the rising and falling crossings of every node: each
    sequence with two or more crossings gives one estimate. None, or estimates more than 2 % apart,
    raise."""
    periods = []
    for v in nodes:
        for kind in ("rise", "fall"):
            edges = wave.crossings(t, v, vdd / 2, kind)
            edges = edges[(edges >= t_from) & (edges <= t_to)]
            if edges.size >= 2:
                periods.append((edges[-1] - edges[0]) / (edges.size - 1))
    if not periods:
        raise ModelError(f"no full period in [{t_from:.4e}, {t_to:.4e}]")
    periods = np.array(periods)
    if np.ptp(periods) > 0.02 * periods.mean():
        raise ModelError(f"nodes disagree on the period in [{t_from:.4e}, {t_to:.4e}]: {periods}")
    return float(periods.mean())
