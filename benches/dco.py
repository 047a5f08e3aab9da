import json
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from azq import dco, spice  # noqa: E402

TARGET = 4.0e9
SPAN = (2.8e9, 4.8e9)
SLOWEST = 1.3e-9     # probe guesses of range 0 (ss, wire = 2: 1.1 ns and 0.5 ns)
FASTEST = 0.6e-9
RANGE_STEP = 1.36
PROBE = [(3, 0, 0, 1), (0, 0, 0, 1), (0, 31, 127, 0)]
PROBE_ENDS = [(3, 0, 0, 1), (0, 31, 127, 0)]
GENERATOR = "python3 benches/dco.py, under signoff sim signoff/azorq.toml dco --corner CORNER"

# waits (s) and windows (guessed periods)
START = 1.5e-9
GUESS_MARGIN = 1.01
WINDOW = 1.15
PROBE_WINDOW = 1.2
CLOSE_WAIT = 0.75

# An opened plate rises from VSS to VDD through its bias line, and the charge that it draws through its
# capacitor runs the ring fast while it does: at ss one or two units read 40 to 50 ppm fast 1 ns after
# they open, sixteen units 300 ppm, and both about 15 ppm and 45 ppm 0.5 ns later. Closing settles
# within half a nanosecond.
OPEN_WAIT = 1.0e-9
OPEN_TAU = 0.15e-9
FINE_OPEN_WAIT = 1.1e-9

# settling check and the 4 GHz code's details
STEP_FROM = 72
LATE = 8e-9
EARLY = 0.5e-9
FINE_WINDOW = 4.0
UP_WINDOW = 6.0
SUPPLY_WINDOW = 4.0
STOPS = 4
STOP_HOLD = 2.2e-9
RUN = 0.8e-9
FIRST_RUN = 2.5e-9


def place(codes, guess, t_start, window=WINDOW, first=START):
    """Segments back to back: each waits as dco.change_wait says (dco.RANGE_SETTLE at a change of
    range, first before the first) and is read over window guessed periods."""
    segs, t, last = [], t_start, None
    for code in codes:
        r, c, f, up = code
        period = guess(r, c, f)
        if last is None:
            wait = first + CLOSE_WAIT * period
        elif last[0] != r:
            wait = dco.RANGE_SETTLE + CLOSE_WAIT * period
        else:
            wait = dco.change_wait(last[1:3], (c, f), period, CLOSE_WAIT, OPEN_WAIT, OPEN_TAU, FINE_OPEN_WAIT)
        segs.append(dco.Segment(r, c, f, up, t, t + wait + window * period, wait))
        t += wait + window * period
        last = code
    return segs


def probe(folder, codes):
    """The held codes of the probe, read after their waits: {(r, c, f, up): Hz}, and the swing (least
    high and highest low level of the eight nodes) over them."""
    fastest = {3: FASTEST / RANGE_STEP ** 3, 0: FASTEST}
    segs = place(codes, lambda r, c, f: SLOWEST if c else fastest[r], 0.4e-9, window=PROBE_WINDOW)
    segs, _, w = dco.simulate(segs, "dco_probe", folder, keep=True)
    high, low = dco.swing(w["time"], [w[f"v({n})"] for n in dco.NODES], segs)
    return {(s.r, s.c, s.f, s.up): s.freq for s in segs}, high, low


def guesses(ends):
    """Period guesses from the probe: the line of range 0 between its ends, scaled by the ratio of the
    fastest codes of ranges 3 and 0 a range."""
    line = dco.guess_from((ends[0, 31, 127, 0], ends[0, 0, 0, 1]), margin=GUESS_MARGIN)
    ratio = (ends[3, 0, 0, 1] / ends[0, 0, 0, 1]) ** (1 / 3)
    return lambda r, c, f: line(0, c, f) / ratio ** r


def tables(guess, folder):
    """Both band edges (F = 0 and F = 127, UP = 0) of every coarse code whose band reaches SPAN, and of
    its neighbours, in one transient: ({r: {C: Hz}} at F = 0, the same at F = 127)."""
    codes = dco.window_codes(guess, *SPAN)
    # C rising at F = 0, then again at F = 127: only every other step opens a plate
    sweep = [(r, c, f, 0) for r in sorted(codes) for f in (0, 127) for c in codes[r]]
    segs = place(sweep, guess, 0.4e-9)
    segs, _ = dco.simulate(segs, "dco_table", folder)
    f0 = {r: {s.c: s.freq for s in segs if s.r == r and s.f == 0} for r in codes}
    f127 = {r: {s.c: s.freq for s in segs if s.r == r and s.f == 127} for r in codes}
    return f0, f127


def detail(r, c, period, vdd, folder):
    """At the 4 GHz code, with the four output buffers at mid trim into their spine: a fine step that
    opens a plate (F from STEP_FROM to 64) and UP rising, each read EARLY and LATE after the change, the
    DCO's own supply 5 mV low and high while the fine step waits; then EN dropped STOPS times at phases
    a quarter period apart, held low STOP_HOLD and raised again."""
    codes = [(r, c, STEP_FROM, 0), (r, c, 64, 0), (r, c, 64, 0, -0.005), (r, c, 64, 0, 0.005), (r, c, 64, 0),
             (r, c, 64, 1), (r, c, 64, 1)]
    segs = dco.lay_out(codes, lambda *_: period, 0.4e-9, settle=1.0, window=FINE_WINDOW, start=START)
    t = segs[0].t1
    fine_early, low, high, fine_late, up_early, up_late = segs[1:]
    fine_early.t0, fine_early.settle, fine_early.t1 = t, EARLY, t + EARLY + FINE_WINDOW * period
    low.t0 = fine_early.t1
    high.t0 = low.t1 = low.t0 + (1 + SUPPLY_WINDOW) * period
    high.t1 = high.t0 + (1 + SUPPLY_WINDOW) * period
    low.settle = high.settle = period
    fine_late.t0, fine_late.settle = high.t1, t + LATE - high.t1
    fine_late.t1 = t + LATE + FINE_WINDOW * period
    t = fine_late.t1
    up_early.t0, up_early.settle, up_early.t1 = t, EARLY, t + EARLY + UP_WINDOW * period
    up_late.t0, up_late.settle, up_late.t1 = up_early.t1, t + LATE - up_early.t1, t + LATE + UP_WINDOW * period
    t = up_late.t1

    # EN dropped at phases a quarter period apart: each run after the first is a quarter period longer
    stops, runs = [], []
    for k in range(STOPS):
        hold = dco.Segment(r, c, 64, 0, t, t + STOP_HOLD, 0.0, en=0)
        length = FIRST_RUN if k == 0 else RUN + k * period / 4
        run = dco.Segment(r, c, 64, 0, hold.t1, hold.t1 + length, 0.0, read=False)
        stops.append(hold)
        runs.append(run)
        segs += [hold, run]
        t = run.t1

    segs, power, w = dco.simulate(segs, "dco_detail", folder, readers="obuf", write=dco.SPINE, keep=True)
    start, fine_early, low, high, fine_late, up_early, up_late = segs[:7]
    f4 = fine_late.freq
    ksup = (high.freq - low.freq) / 0.010
    duty = {out: dco.duty_pct(w["time"], w[f"v({out})"], vdd / 2, fine_late.t0 + fine_late.settle, fine_late.t1)
            for out in dco.SPINE}
    nodes = [w[f"v({n})"] for n in dco.NODES]
    swing_high, swing_low = dco.swing(w["time"], nodes, segs[:7])
    stop_times = [dco.stop_time(w["time"], nodes, s.t0, s.t1, vdd) for s in stops]
    held = [dco.node_levels(w["time"], v, s.t1 - 0.3e-9, s.t1) for s in stops for v in nodes[4:]]
    hold_high = dco.worst([h[1] for h in held], "min")
    held = [dco.node_levels(w["time"], v, s.t1 - 0.3e-9, s.t1) for s in stops for v in nodes[:4]]
    hold_low = dco.worst([h[0] for h in held], "max")
    first = w["time"] <= runs[0].t1
    t_start = dco.start_time(w["time"][first], w["v(P0)"][first], vdd / 2, runs[0].t0)
    return {"f4": f4, "fine_early": fine_early.freq - start.freq, "fine_late": f4 - start.freq,
            "dfp_early": up_early.freq - f4, "dfp_late": up_late.freq - f4, "ksup": ksup, "power": power[4],
            "duty": duty, "high": swing_high, "low": swing_low, "stop": stop_times, "hold_high": hold_high,
            "hold_low": hold_low, "start": t_start}


def main():
    start = time.time()
    folder = spice.run_dir()
    vdd = float(os.environ["SIGNOFF_VDD"])
    wire = float(os.environ.get("SIGNOFF_WIRE", "1"))
    if wire != 1.0:
        ends, _, _ = probe(folder, PROBE_ENDS)
        spice.emit("fmin_ghz", ends[0, 31, 127, 0] / 1e9)
        spice.emit("fmax_ghz", ends[3, 0, 0, 1] / 1e9)
        spice.emit("bench_minutes", (time.time() - start) / 60)
        spice.report_cpu()
        return

    ends, high, low = probe(folder, PROBE)
    fmin, fmax = ends[0, 31, 127, 0], ends[3, 0, 0, 1]
    spice.emit("fmin_ghz", fmin / 1e9)
    spice.emit("fmax_ghz", fmax / 1e9)
    guess = guesses(ends)
    f0, f127 = tables(guess, folder)
    overlaps, steps = {}, {}
    for r in f0:
        codes = sorted(f0[r])
        top = [f0[r][c] for c in codes]
        bottom = [f127[r][c] for c in codes]
        overlaps[r] = dco.window_overlaps(top, bottom)
        steps[r] = dco.window_steps_lsb(top, bottom)
    table0, table127 = {}, {}
    for r in range(4):
        fallback = ([GUESS_MARGIN / guess(r, c, 0) for c in range(32)], [GUESS_MARGIN / guess(r, c, 127) for c in range(32)])
        table0[r], table127[r] = dco.fill_range(f0.get(r, {}), f127.get(r, {}), fallback,
                                                (0, fmax) if r == 3 else None, (31, fmin) if r == 0 else None)
    fmid = {r: [(a + b) / 2 for a, b in zip(table0[r], table127[r])] for r in range(4)}
    r4, c4 = dco.nearest_code({r: fmid[r] for r in f0}, TARGET)
    if c4 not in f0[r4]:
        raise ValueError(f"the 4 GHz code R={r4} C={c4} was not measured")
    kf = dco.fine_gain(f0[r4][c4], f127[r4][c4])
    spice.emit("overlap_min_pct", dco.worst([min(v) for v in overlaps.values()], "min"))
    spice.emit("coarse_step_min_lsb", dco.worst([min(v) for v in steps.values()], "min"))
    spice.emit("coarse_step_max_lsb", dco.worst([max(v) for v in steps.values()], "max"))
    for r in sorted(f0):
        spice.emit(f"r{r}_codes", len(f0[r]))
        spice.emit(f"r{r}_overlap_min_pct", min(overlaps[r]))
        spice.emit(f"r{r}_step_min_lsb", min(steps[r]))
        spice.emit(f"r{r}_step_max_lsb", max(steps[r]))
    print("coarse steps (LSB) by range: " + json.dumps({r: [round(v, 2) for v in steps[r]] for r in steps}),
          file=sys.stderr, flush=True)
    d = detail(r4, c4, 1.0 / fmid[r4][c4], vdd, folder)

    spice.emit("swing_high_min_v", min(high, d["high"]))
    spice.emit("swing_low_max_v", max(low, d["low"]))
    spice.emit("kf_mhz_per_lsb", kf / 1e6)
    spice.emit("dfp_mhz", d["dfp_late"] / 1e6)
    spice.emit("dfp_early_mhz", d["dfp_early"] / 1e6)
    spice.emit("fine_step_mhz", d["fine_late"] / 1e6)
    spice.emit("fine_step_early_mhz", d["fine_early"] / 1e6)
    spice.emit("settle_error_pct", dco.worst([100 * abs(d["fine_early"] / d["fine_late"] - 1),
                                              100 * abs(d["dfp_early"] / d["dfp_late"] - 1)], "max"))
    spice.emit("ksup_mhz_per_mv", d["ksup"] / 1e9)
    spice.emit("power_mw", d["power"] * 1e3)
    for out in dco.SPINE:
        spice.emit(f"duty_{out.lower()}_pct", d["duty"][out])
    spice.emit("duty_error_max_pct", dco.worst([abs(v - 50.0) for v in d["duty"].values()], "max"))
    spice.emit("hold_high_min_v", d["hold_high"])
    spice.emit("hold_low_max_v", d["hold_low"])
    spice.emit("stop_ns", dco.worst(d["stop"], "max") * 1e9)
    spice.emit("start_ns", d["start"] * 1e9)
    spice.emit("code4g_r", r4)
    spice.emit("code4g_c", c4)
    spice.emit("code4g_f", 64)
    spice.emit("f_code4g_ghz", d["f4"] / 1e9)
    out = {"generator": GENERATOR.replace("CORNER", spice.corner_name()), "corner": spice.corner_name(),
           "f0": table0, "f127": table127, "measured": {r: sorted(f0[r]) for r in f0},
           "ends": [fmin, fmax], "code4g": [r4, c4, 64], "f4": d["f4"], "kf": kf, "dfp": d["dfp_late"],
           "ksup_hz_per_v": d["ksup"], "power_w": d["power"], "steps_lsb": steps, "duty_pct": d["duty"],
           "swing_v": [min(high, d["high"]), max(low, d["low"])], "stop_s": d["stop"]}
    (folder / "dco_tables.json").write_text(json.dumps(out, indent=1))
    if "--plot" in sys.argv:
        from azq import plot_dco
        plot_dco.plot(out, sys.argv[sys.argv.index("--plot") + 1])
    spice.emit("bench_minutes", (time.time() - start) / 60)
    spice.report_cpu()


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, ValueError, KeyError) as err:
        spice.fail(str(err))
