"""Cycle-by-cycle model of the bang-bang PI loop as the logic builds it (azorq_bbf, azorq_lock)."""

import argparse
import json
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

FR = 6                      # integral fraction bits, 1/64 LSB
ONE = 1 << FR
IMAX = (128 << FR) - 1
WINDOW = 32                 # slip monitor window, reference cycles
WINDOW_LATENCY = 8          # count handed back and the next window started, with DIV's edge ahead of REFCK's
RUN_LOCK = 8
RUN_LOL = 32
STEADY = 64                 # integral travel across a window, 1/16 LSB


class LoopError(ValueError):
    pass


@dataclass
class Loop:
    k_f: float                      # fine gain, Hz a LSB
    dfp: float                      # proportional step between UP and DN, Hz
    ki: int                         # tracking integral step, 1/64 LSB
    tck2up: float = 0.0             # REFCK to UP at the latch, s
    t_fine: float = 0.0             # REFCK to a new F at the DCO, s
    m: int = 16
    t_ref: float = 4e-9
    offset: float = 0.0             # bbpd offset, s: DIVR reads as late only past it
    dead_zone: float = 0.0          # inside it the latch keeps its last decision, s
    polarity: int = 1               # -1: the bbpd's inputs swapped
    step_true: float = 121.0        # coarse step of the DCO, LSB
    step_stored: float = 121.0      # the logic's stored step, LSB
    flo: int = 1
    fhi: int = 126
    step_span: int = 8
    trim_win: int = 32              # cycles from a carry to the end of its aid
    trim_lsb: int = 1               # landing trim by the first sign that has seen a carry, LSB
    kp_land: int = 2                # F against the sign until the first reversal after a carry, LSB
    kp_carry: int = 1               # F against the sign after that reversal, LSB
    ki_carry: int | None = None     # integral step in the aid, 1/64 LSB
    first_window: int = 0           # cycle at which the first slip-monitor window opens
    window: int = WINDOW + WINDOW_LATENCY

    def __post_init__(self):
        for name in ("k_f", "dfp", "t_ref"):
            value = getattr(self, name)
            if not np.isfinite(value) or value <= 0:
                raise LoopError(f"{name} must be positive, not {value}")
        if self.ki < 0 or (self.ki_carry is not None and self.ki_carry < 0):
            raise LoopError(f"the integral step cannot be negative, not {self.ki}")
        if self.m < 1 or self.window <= WINDOW or self.polarity not in (1, -1):
            raise LoopError("M and the window must be positive and the polarity +-1")

    @property
    def ps_per_hz(self):
        """Phase moved at the bbpd in one reference cycle by a frequency error of one Hz (s)."""
        return self.t_ref ** 2 / self.m


@dataclass
class Run:
    pe: np.ndarray                  # phase error at each sampling edge, s (DIVR late is positive)
    up: np.ndarray                  # latch decision at each edge
    code: np.ndarray                # fine code in LSB, C folded in with the true step, after each edge
    coarse: np.ndarray              # C and F as the logic drives them after each edge
    fine: np.ndarray
    carries: list = field(default_factory=list)
    lock_cycle: int | None = None
    lock_ok: list = field(default_factory=list)
    steps: list = field(default_factory=list)


def simulate(loop, pe0, cycles, start_error=0.0, f_start=64, c_start=14, drift=(0.0, 0, 0), acq=None):
    """Run the loop from a preset code (F f_start, the integral at its middle) with the DCO late by pe0
    (s) at the first edge. start_error is the loaded integral less the lock point in LSB (positive is
    slow), drift the lock point's motion as (LSB a cycle, first cycle, cycles), and acq the gears
    (cycles, Ki in 1/64 LSB, Kp in LSB) run before tracking."""
    if cycles < 1:
        raise LoopError("at least one cycle")
    gears = []
    for length, ki, kp in acq or []:
        gears += [(ki, kp)] * length
    integ = (f_start << FR) + (ONE >> 1)
    sd = 0
    c = c_start
    step = int(round(loop.step_stored * ONE))
    step_lo = int(round((loop.step_stored - loop.step_span) * ONE))
    step_hi = int(round((loop.step_stored + loop.step_span) * ONE))
    lock_point = c_start * loop.step_true + integ / ONE - start_error

    def true_code(cc, ff):
        return cc * loop.step_true + ff

    code_now = true_code(c, f_start)
    code_old = code_now
    theta = pe0
    up_prev = loop.polarity * (theta - loop.offset) > 0
    up_s = up_prev
    travel = 0
    carry_age, land_on, land_up = loop.trim_win, False, False
    meas = None

    pe = np.empty(cycles)
    ups = np.empty(cycles, bool)
    codes = np.empty(cycles)
    run = Run(pe, ups, codes, np.empty(cycles, int), np.empty(cycles, int))
    run_reg, last_up, run_hist, travel_hist = 0, False, [], []

    for n in range(cycles):
        # latch decision
        pe[n] = theta
        x = loop.polarity * (theta - loop.offset)
        up = up_prev if abs(x) < loop.dead_zone else bool(x > 0)
        ups[n] = up

        # logic edge: the sign taken half a cycle after the previous decision
        in_acq = n < len(gears)
        aid = not in_acq and carry_age < loop.trim_win
        # the sign on the update right after a carry was decided before the new code reached the DCO
        seen = aid and carry_age >= 1
        first = seen and carry_age == 1
        land_run = first or (seen and land_on and up_s == land_up)
        if in_acq:
            ki, kp = gears[n]
        else:
            ki = loop.ki_carry if aid and loop.ki_carry is not None else loop.ki
            kp = (loop.kp_land if land_run else loop.kp_carry) if seen else 0
        kstep = ki + (loop.trim_lsb << FR) if first else ki
        nx = integ - kstep if up_s else integ + kstep

        # carry with the stored step
        carry_down = nx < (loop.flo << FR) and c > 0
        carry_up = nx >= ((loop.fhi + 1) << FR) and c < 31
        c_n, nx2 = c, nx
        if carry_down:
            c_n, nx2 = c - 1, nx + step
        elif carry_up:
            c_n, nx2 = c + 1, nx - step
        nx2 = min(max(nx2, 0), IMAX)

        # sigma-delta and proportional offset, borrowing from C past the bank's ends
        sd_sum = sd + (nx2 & (ONE - 1))
        fo = (nx2 >> FR) + (sd_sum >> FR) + (-kp if up_s else kp)
        co = c_n
        if fo < 0:
            if c_n > 0:
                co, fo = c_n - 1, fo + (step >> FR)
            fo = max(fo, 0)
        elif fo > 127:
            if c_n < 31:
                co, fo = c_n + 1, fo - (step >> FR)
            fo = min(fo, 127)

        # step measured from the integral's mean after a carry
        if not in_acq and (carry_up or carry_down):
            meas = [0, carry_up, nx2, 0]
        elif meas is not None:
            count, meas_up, landing, total = meas
            if 15 <= count <= 46:
                total += integ
            if count == 47:
                mean = total >> 5
                delta = landing - mean if meas_up else mean - landing
                step = min(max(step + delta, step_lo), step_hi)
                run.steps.append((n, step / ONE))
                meas = None
            else:
                meas = [count + 1, meas_up, landing, total]

        # carry aid: its age, and the landing run from the first sign that has seen the carry
        if in_acq:
            carry_age, land_on = loop.trim_win, False
        elif carry_up or carry_down:
            carry_age, land_on = 0, False
            run.carries.append(n)
        else:
            if carry_age < loop.trim_win:
                carry_age += 1
            land_on = land_run
            if first:
                land_up = up_s

        # lock detector: sign runs and integral travel by window
        run_hist.append(run_reg)
        travel_hist.append(travel)
        run_reg = min(run_reg + 1, 127) if up_s == last_up else 1
        last_up = up_s
        travel += -kstep if up_s else kstep
        k = n - loop.first_window
        if k >= loop.window - 1 and (k - (loop.window - 1)) % loop.window == 0:
            w = n - (loop.window - 1)
            max_run = max(run_hist[max(w + 1, 0):n + 1], default=0)
            moved = abs((travel_hist[n] >> 2) - (travel_hist[max(w, 0)] >> 2))
            ok = max_run <= RUN_LOCK and moved <= STEADY
            run.lock_ok.append((n, ok, max_run, moved / 16))
            if ok and run.lock_cycle is None:
                run.lock_cycle = n + 1

        integ, sd, c = nx2, sd_sum & (ONE - 1), c_n
        code_old, code_now = code_now, true_code(co, fo)
        codes[n] = code_now
        run.coarse[n], run.fine[n] = co, fo

        # phase moved over the cycle: the bank's old state until tck2up, the old code until t_fine
        if drift[1] <= n < drift[1] + drift[2]:
            lock_point -= drift[0]
        frac_up = min(max(loop.tck2up / loop.t_ref, 0.0), 1.0)
        frac_f = min(max(loop.t_fine / loop.t_ref, 0.0), 1.0)
        prop = loop.dfp / 2 * (frac_up * (1 if up_prev else -1) + (1 - frac_up) * (1 if up else -1))
        fine = -loop.k_f * (frac_f * (code_old - lock_point) + (1 - frac_f) * (code_now - lock_point))
        theta -= loop.ps_per_hz * (prop + fine)
        up_prev, up_s = up, up

        if abs(theta) > loop.t_ref / 2:
            raise LoopError(f"cycle slip at cycle {n}: phase error {theta * 1e12:.0f} ps")
    return run


# figures of a run

def zero_crossings(pe):
    """Interpolated cycles at which the phase error changes sign."""
    pe = np.asarray(pe, float)
    if pe.ndim != 1 or pe.size < 2 or not np.all(np.isfinite(pe)):
        raise LoopError("a phase error trace needs two or more finite values")
    out = []
    last = None
    for k in np.flatnonzero(pe):
        if last is not None and np.sign(pe[k]) != np.sign(pe[last]):
            if k - last > 1:
                out.append((last + k) / 2)
            else:
                out.append(last + pe[last] / (pe[last] - pe[k]))
        last = k
    return np.array(out)


def ring(pe, swings=3):
    """(half-swing, decrement) of a settling trace. The half-swing is the mean number of cycles between
    successive zero crossings over the first `swings` half-swings after the first crossing. The
    decrement is the mean ratio of each half-swing's peak magnitude to the one before, from the start
    (the first peak) through those half-swings."""
    pe = np.asarray(pe, float)
    z = zero_crossings(pe)
    if z.size < swings + 1:
        raise LoopError(f"the trace crosses zero {z.size} times; {swings + 1} are needed")
    bounds = [0] + [int(np.ceil(v)) for v in z[:swings + 1]]
    peaks = [np.max(np.abs(pe[bounds[k]:bounds[k + 1]])) for k in range(swings + 1)]
    ratios = [peaks[k + 1] / peaks[k] for k in range(swings)]
    return float(np.mean(np.diff(z[:swings + 1]))), float(np.mean(ratios))


def longest_run(up):
    best = count = 0
    last = None
    for u in up:
        count = count + 1 if u == last else 1
        last = u
        best = max(best, count)
    return best


def read_trace(path):
    """Phase error (s) by reference cycle from a settle_pe_ps.txt: time (ns) and phase error (ps)."""
    rows = []
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise LoopError(f"{path}: {err}") from None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        parts = line.split()
        try:
            t, pe = (float(v) for v in parts)
        except ValueError:
            raise LoopError(f"{path}:{number}: expected time (ns) and phase error (ps), got {line!r}") from None
        if not (np.isfinite(t) and np.isfinite(pe)):
            raise LoopError(f"{path}:{number}: not a finite number")
        rows.append((t, pe))
    if len(rows) < 10:
        raise LoopError(f"{path}: {len(rows)} cycles, too few for a settling trace")
    t = np.array([r[0] for r in rows])
    if np.any(np.abs(np.diff(t) - np.median(np.diff(t))) > 0.01):
        raise LoopError(f"{path}: the sampling edges are not one reference period apart")
    return np.array([r[1] for r in rows]) * 1e-12


def read_fit(path):
    """K_F, Df_P, tck2up and the fine code's settling from a loop bench's fit.json."""
    try:
        fit = json.loads(Path(path).read_text())
        values = {key: float(fit[key]) for key in ("k_f", "dfp", "tck2up", "tfo")}
    except (OSError, ValueError, KeyError, TypeError) as err:
        raise LoopError(f"{path}: {err}") from None
    return values


# gains as the logic forms them

def ki_track(ki_first, ki_nominal, ki_ref):
    """Tracking integral step in 1/64 LSB: ki_nominal/64 LSB at ki_first = ki_ref, at least one."""
    return max((ki_nominal * ki_first + ki_ref // 2) // ki_ref, 1)


# settling, carries and acquisition

def fit_start(loop, measured, cycles=16):
    """The start's frequency error (LSB, in 0.05 steps) whose first cycles best match a measured trace's,
    before its ring begins."""
    errors = np.arange(-1.0, 1.001, 0.05)
    cost = [np.sum((simulate(loop, measured[0], cycles, start_error=e).pe - measured[:cycles]) ** 2)
            for e in errors]
    return float(np.round(errors[int(np.argmin(cost))], 2))


def settling(loop, pe0=15e-12, cycles=320, start_error=0.0):
    """Figures of a start with the DCO pe0 late: lock cycle, peak after the first crossing, pe_pp and
    longest run in the last 128 cycles."""
    run = simulate(loop, pe0, cycles, start_error=start_error)
    tail = run.pe[-128:]
    try:
        z = zero_crossings(run.pe)
        after = np.max(np.abs(run.pe[int(np.ceil(z[0])):])) if z.size else np.nan
    except LoopError:
        after = np.nan
    quiet = next((n for n, ok, *_ in run.lock_ok if ok), None)
    return {"lock_cycle": run.lock_cycle, "first_ok_window_end": quiet, "overshoot_ps": after * 1e12,
            "pe_pp_ps": float(np.ptp(tail)) * 1e12, "run_tail": longest_run(run.up[-128:])}


def carry_case(loop, step_true, direction, rate, span=14, settle=100, after=300):
    """Locked 7 LSB inside the fine window, the lock point drifts by span LSB at rate LSB a cycle,
    so the loop carries. Figures from settle / 2 on: peak and peak-to-peak phase error; from the first
    carry on: the longest sign run."""
    if direction == "down":
        f_start, sign = loop.flo + 7, 1
    elif direction == "up":
        f_start, sign = loop.fhi - 7, -1
    else:
        raise LoopError(f"a carry goes up or down, not {direction!r}")
    if not rate > 0:
        raise LoopError(f"the drift rate must be positive, not {rate}")
    loop = replace(loop, step_true=step_true)
    length = int(np.ceil(span / rate))
    run = simulate(loop, 0.0, settle + length + after, f_start=f_start, drift=(sign * rate, settle, length))
    if not run.carries:
        raise LoopError("no carry in the run")
    first = run.carries[0]
    judged = run.pe[settle // 2:]
    return {"carries": len(run.carries), "carry_cycle": first, "peak_ps": float(np.max(np.abs(judged))) * 1e12,
            "pe_pp_ps": float(np.ptp(judged)) * 1e12, "longest_run": longest_run(run.up[first:]),
            "step_after": run.steps[0][1] if run.steps else None}


def schedule(ki_first, first, gear, gears, last):
    """ACQUIRE's gears as azorq_bbf runs them: (cycles, Ki in 1/64 LSB, Kp in LSB), each gear with
    half the gains of the one before."""
    if gears < 2 or min(first, gear, last) < 1 or ki_first < 1:
        raise LoopError("the schedule needs two or more gears of one or more cycles")
    out = []
    for k in range(gears):
        length = first if k == 0 else last if k == gears - 1 else gear
        step = max(ki_first >> k, 1)
        out.append((length, step << (FR - 4), step >> 1))
    return out


def acquisition(loop, gears, errors_lsb, phases, after=300):
    """Worst lock cycle and worst peak-to-peak phase error over the 100 cycles after ACQUIRE, over
    frequency errors (LSB, DCO fast is positive) and phase errors (s) at its start. The slip monitor
    starts 40 cycles before ACQUIRE ends, as the sequencer runs it."""
    length = sum(g[0] for g in gears)
    loop = replace(loop, first_window=length - 40)
    worst_lock, worst_pp = 0, 0.0
    for error in errors_lsb:
        for phase in phases:
            run = simulate(loop, phase, length + after, start_error=-error, acq=gears)
            if run.lock_cycle is None:
                raise LoopError(f"no lock flag after ACQUIRE from {error:+} LSB and {phase * 1e12:+.0f} ps")
            worst_lock = max(worst_lock, run.lock_cycle, length + 1)
            worst_pp = max(worst_pp, float(np.ptp(run.pe[length:length + 100])) * 1e12)
    return length, worst_lock, worst_pp


def plot_compare(loop, measured, start_error, png, title):
    """The measured settling trace against the model's from the same start."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    run = simulate(loop, measured[0], measured.size, start_error=start_error)
    cycles = np.arange(measured.size)
    fig, ax = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    ax.plot(cycles, measured * 1e12, ".-", ms=2, lw=0.6, label="settling run (schematic)")
    ax.plot(cycles, run.pe * 1e12, "-", lw=1.0, label=f"loop model, start {start_error:+.2f} LSB")
    if run.lock_cycle is not None:
        ax.axvline(run.lock_cycle, color="r", lw=0.8, label="model's lock flag")
    ax.axhline(0, color="k", lw=0.5)
    ax.set_xlabel("reference cycle")
    ax.set_ylabel("DIVR - CK at the bbpd (ps)")
    ax.set_title(title, fontsize=9)
    ax.legend(fontsize=7)
    ax.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


def plot_gains(loops, names, png, title, step_true=124.2, rate_mhz=1.0, cycles=200):
    """Starts of +-15 ps and a carry up at step_true, by corner."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (left, right) = plt.subplots(1, 2, figsize=(8.0, 3.4), dpi=100)
    for loop, name, colour in zip(loops, names, ("C0", "C1", "C2")):
        for sign, style in ((1, "-"), (-1, "--")):
            run = simulate(loop, sign * 15e-12, cycles)
            left.plot(run.pe * 1e12, style, color=colour, lw=0.9, label=f"{name} {sign * 15:+d} ps")
        rate = rate_mhz * 1e12 * loop.t_ref / loop.k_f
        length = int(np.ceil(14 / rate))
        run = simulate(replace(loop, step_true=step_true), 0.0, 100 + length + 300, f_start=loop.fhi - 7,
                       drift=(-rate, 100, length))
        first = run.carries[0]
        span = slice(first - 40, first + 160)
        right.plot(np.arange(-40, 160), run.pe[span] * 1e12, color=colour, lw=0.9, label=name)
    if loops[0].first_window + loops[0].window * 3 < cycles:
        left.axvline(loops[0].first_window + loops[0].window * 3, color="r", lw=0.8)
    for ax in (left, right):
        ax.axhspan(-5, 5, color="0.9", zorder=0)
        ax.axhline(0, color="k", lw=0.5)
        ax.set_ylabel("phase error at the bbpd (ps)")
        ax.grid(True, lw=0.3)
        ax.legend(fontsize=7)
    left.set_xlabel("reference cycle")
    right.set_xlabel(f"cycles from a carry up, true step {step_true} LSB")
    fig.suptitle(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m azq.bbloop", description=__doc__.splitlines()[0])
    ap.add_argument("--fit", action="append", default=[],
                    help="a loop bench's fit.json (K_F, Df_P, tck2up, fine settling); repeat for --png of the gains")
    ap.add_argument("--k-f", type=float, help="fine gain, MHz a LSB")
    ap.add_argument("--dfp", nargs="+", type=float, help="proportional step, MHz: one, or one for each --fit")
    ap.add_argument("--dfp-scale", type=float, default=1.0, help="scale on the proportional step")
    ap.add_argument("--tck2up", type=float, default=None, help="REFCK to UP, ps")
    ap.add_argument("--t-fine", type=float, default=None, help="REFCK to a new F at the DCO, ps")
    ap.add_argument("--ki", type=int, default=8, help="tracking integral step, 1/64 LSB")
    ap.add_argument("--ki-carry", type=int, default=None, help="integral step after a carry, 1/64 LSB")
    ap.add_argument("--trim-win", type=int, default=32, help="cycles from a carry to the end of its aid")
    ap.add_argument("--kp-land", type=int, default=2, help="F against the sign in a carry's landing run, LSB")
    ap.add_argument("--first-window", type=int, default=0, help="cycle of the first slip-monitor window")
    ap.add_argument("--window", type=int, default=WINDOW + WINDOW_LATENCY,
                    help="cycles from one window's start to the next (41 when DIV's edge follows REFCK's)")
    ap.add_argument("--pe0", type=float, default=15.0, help="start, ps late (run with either sign)")
    ap.add_argument("--start-error", nargs="+", type=float, default=[0.0],
                    help="loaded integral less the lock point, LSB")
    ap.add_argument("--cycles", type=int, default=320)
    ap.add_argument("--carry", nargs="*", type=float, default=[], help="true coarse steps to run carries at")
    ap.add_argument("--drift", nargs="+", type=float, default=[4.0], help="DCO drift in a carry case, MHz/us")
    ap.add_argument("--compare", help="a settling trace (settle_pe_ps.txt) to plot against the model from the "
                                      "start error that matches its first cycles")
    ap.add_argument("--png", help="write a plot: the trace against the model, or the gains at each --fit")
    ap.add_argument("--acq", nargs=5, type=int, metavar=("KI_FIRST", "FIRST", "GEAR", "GEARS", "LAST"),
                    help="run ACQUIRE starts with this schedule")
    args = ap.parse_args(argv)

    paths = args.fit or [None]
    if args.dfp and len(args.dfp) not in (1, len(paths)):
        ap.error("give one --dfp, or one for each --fit")
    loops = []
    for k, path in enumerate(paths):
        values = read_fit(path) if path else {}
        k_f = args.k_f * 1e6 if args.k_f else values.get("k_f")
        dfp = args.dfp[min(k, len(args.dfp) - 1)] * 1e6 if args.dfp else values.get("dfp")
        if k_f is None or dfp is None:
            ap.error("give --fit, or --k-f and --dfp")
        tck2up = args.tck2up * 1e-12 if args.tck2up is not None else values.get("tck2up", 0.0)
        t_fine = args.t_fine * 1e-12 if args.t_fine is not None else values.get("tfo", 0.0)
        loops.append(Loop(k_f=k_f, dfp=dfp * args.dfp_scale, ki=args.ki, tck2up=tck2up, t_fine=t_fine,
                          ki_carry=args.ki_carry, trim_win=args.trim_win, kp_land=args.kp_land,
                          first_window=args.first_window,
                          window=args.window))
    if args.png:
        names = [Path(p).stem.split("_")[-1] for p in args.fit]
        if args.compare:
            measured = read_trace(args.compare)
            start = fit_start(loops[0], measured)
            plot_compare(loops[0], measured, start, args.png, f"{names[0]}: measured and model")
        else:
            plot_gains(loops, names, args.png, f"Ki {args.ki}/64 LSB, after a carry {args.ki_carry}/64 LSB "
                                               f"for {args.trim_win} cycles")
        return 0
    for loop in loops:
        report(loop, args)
    return 0


def report(loop, args):
    k_f, tck2up, t_fine = loop.k_f, loop.tck2up, loop.t_fine
    print(f"K_F {k_f / 1e6:.3f} MHz/LSB, Df_P {loop.dfp / 1e6:.3f} MHz, Ki {loop.ki}/64 LSB "
          f"(Ki K_F {loop.ki * k_f / 64 / 1e6:.4f} MHz, Df_P/16 {loop.dfp / 16e6:.4f} MHz), "
          f"tck2up {tck2up * 1e12:.1f} ps, fine {t_fine * 1e12:.0f} ps")
    for error in args.start_error:
        for sign in (1, -1):
            s = settling(loop, sign * args.pe0 * 1e-12, args.cycles, error)
            run = simulate(loop, sign * args.pe0 * 1e-12, args.cycles, start_error=error)
            try:
                swing, decrement = ring(run.pe)
                shape = f"half-swing {swing:.1f} cycles, decrement {decrement:.2f}"
            except LoopError:
                shape = "fewer than four crossings"
            print(f"start {sign * args.pe0:+.1f} ps, {error:+.2f} LSB: lock flag at cycle {s['lock_cycle']}, "
                  f"{shape}, overshoot {s['overshoot_ps']:.1f} ps, pe_pp {s['pe_pp_ps']:.2f} ps and longest run "
                  f"{s['run_tail']} over the last 128 cycles")
    for step_true in args.carry:
        for direction in ("down", "up"):
            cases = [carry_case(loop, step_true, direction, mhz * 1e12 * loop.t_ref / k_f) for mhz in args.drift]
            print(f"carry {direction} at a true step of {step_true:.1f} LSB, worst over "
                  f"{', '.join(f'{v:g}' for v in args.drift)} MHz/us of drift: "
                  f"peak {max(c['peak_ps'] for c in cases):.1f} ps, pe_pp {max(c['pe_pp_ps'] for c in cases):.1f} ps, "
                  f"longest run {max(c['longest_run'] for c in cases)}, "
                  f"carries {'/'.join(str(c['carries']) for c in cases)}")
    if args.acq:
        gears = schedule(*args.acq)
        errors = (-46, -20, -5, 0, 5, 20, 46)
        phases = (-0.5e-9, -0.1e-9, 0.1e-9, 0.5e-9)
        length, worst_lock, worst_pp = acquisition(loop, gears, errors, phases)
        print(f"ACQUIRE of {length} cycles, last gear Ki {gears[-1][1]}/64 LSB and Kp {gears[-1][2]} LSB: "
              f"lock flag by cycle {worst_lock}, pe_pp over the next 100 cycles {worst_pp:.1f} ps at worst "
              f"(starts {errors[0]} to {errors[-1]} LSB, {phases[0] * 1e12:.0f} to {phases[-1] * 1e12:.0f} ps)")


if __name__ == "__main__":
    sys.exit(main())
