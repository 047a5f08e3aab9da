import json
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from azq import dco, spice  # noqa: E402

TARGET = 4.0e9
SLOWEST = 1.3e-9     # probe guesses of range 0 (ss, wire = 2: 1.1 ns and 0.5 ns)
FASTEST = 0.6e-9
RANGE_STEP = 1.36
PROBE = [(3, 0, 0, 1), (0, 0, 0, 1), (0, 31, 127, 0)]

# A change of range settles in 0.4 to 0.6 ns at tt, whatever the period, so it keeps its fixed wait
# (dco.RANGE_SETTLE), and the banks never move with the range.
START = 1.0e-9
WINDOW = 1.15
GUESS_MARGIN = 1.01
ON_SETTLE = 0.03
GENERATOR = "python3 benches/dco.py, under signoff sim signoff/azorq.toml dco --corner CORNER"


def probe(folder):
    """The fastest code of ranges 3 and 0 (UP = 1) and the slowest of range 0, in that order, so that
    no switch opens: {(r, c, f, up): Hz}."""
    fastest = {3: FASTEST / RANGE_STEP ** 3, 0: FASTEST}
    segs = dco.lay_out(PROBE, lambda r, c, f: SLOWEST if c else fastest[r], 0.4e-9, settle=dco.TABLE_SETTLE,
                       window=WINDOW, start=START)
    segs, _ = dco.simulate(segs, "dco_probe", folder)
    return {(s.r, s.c, s.f, s.up): s.freq for s in segs}


def guesses(ends):
    """Period guesses from the probe: the line of range 0 between its ends, scaled by the ratio of the
    fastest codes of ranges 3 and 0 a range, which the ratio of any one code misses by 1 % at most."""
    line = dco.guess_from((ends[0, 31, 127, 0], ends[0, 0, 0, 1]), margin=GUESS_MARGIN)
    ratio = (ends[3, 0, 0, 1] / ends[0, 0, 0, 1]) ** (1 / 3)
    return lambda r, c, f: line(0, c, f) / ratio ** r


def tables(guess, folder):
    """Band edges (F = 0 and F = 127, UP = 0) of every coarse code of every range, and the fastest code
    of every range with UP = 1, in one transient."""
    segs = dco.lay_out(dco.range_sweep(), guess, 0.4e-9, settle=dco.TABLE_SETTLE, off_settle=dco.OFF_SETTLE,
                       on_settle=ON_SETTLE, window=WINDOW, start=START)
    segs, _, w = dco.simulate(segs, "dco_table", folder, keep=True)
    ends = [s for s in segs if (s.c, s.f, s.up) in ((31, 127, 0), (0, 0, 1))]
    high, low = dco.swing(w["time"], [w[f"v({n})"] for n in dco.NODES], ends)
    found = {(s.r, s.c, s.f, s.up): s.freq for s in segs}
    f0 = {r: [found[r, c, 0, 0] for c in range(32)] for r in range(4)}
    f127 = {r: [found[r, c, 127, 0] for c in range(32)] for r in range(4)}
    fast = {r: found[r, 0, 0, 1] for r in range(4)}
    return f0, f127, fast, high, low


def detail(r, c, period, vdd, folder):
    """At the 4 GHz code: UP toggled twice, the DCO's own supply 5 mV low and high, the four output
    buffers at mid trim into their spine."""
    codes = [(r, c, 64, u) for u in (0, 1, 0, 1)] + [(r, c, 64, 0, dv) for dv in (-0.005, 0.005)]
    segs = dco.lay_out(codes, lambda *_: period, 0.4e-9, settle=1.5, window=5.0, start=START)
    segs, power, w = dco.simulate(segs, "dco_detail", folder, readers="obuf", write=dco.SPINE, keep=True)
    up0 = [s for s in segs[:4] if s.up == 0]
    up1 = [s for s in segs[:4] if s.up == 1]
    dfp = sum(s.freq for s in up1) / 2 - sum(s.freq for s in up0) / 2
    ksup = (segs[5].freq - segs[4].freq) / 0.010
    f4 = sum(s.freq for s in up0) / 2
    p4 = sum(p for s, p in zip(segs[:4], power[:4]) if s.up == 0) / 2
    duty = {}
    for out in dco.SPINE:
        values = [dco.duty_pct(w["time"], w[f"v({out})"], vdd / 2, s.t0 + s.settle, s.t1) for s in up0]
        duty[out] = sum(values) / len(values)
    return f4, dfp, ksup, p4, duty


def start_up(r, c, period, vdd, folder):
    """EN held low, then raised at the 4 GHz code: the levels held while low (least high level of P4..P7,
    highest low level of P0..P3) and the time until the period settles within 2 %."""
    segs = dco.lay_out([(r, c, 64, 0), (r, c, 64, 0)], lambda *_: period, 0.4e-9, start=START)
    hold, run = segs
    hold.en = 0
    run.settle = 2.5e-9
    run.t1 = run.t0 + run.settle + 8 * period
    segs, _, w = dco.simulate([hold, run], "dco_start", folder, write=dco.NODES, keep=True)
    held = [dco.node_levels(w["time"], w[f"v({n})"], hold.t1 - 0.3e-9, hold.t1) for n in dco.NODES]
    high = dco.worst([held[k][1] for k in range(4, 8)], "min")
    low = dco.worst([held[k][0] for k in range(4)], "max")
    return high, low, dco.start_time(w["time"], w["v(P0)"], vdd / 2, run.t0)


def main():
    start = time.time()
    folder = spice.run_dir()
    vdd = float(os.environ["SIGNOFF_VDD"])
    wire = float(os.environ.get("SIGNOFF_WIRE", "1"))
    ends = probe(folder)
    if wire != 1.0:
        spice.emit("fmin_ghz", ends[0, 31, 127, 0] / 1e9)
        spice.emit("fmax_ghz", ends[3, 0, 0, 1] / 1e9)
        spice.emit("bench_minutes", (time.time() - start) / 60)
        spice.report_cpu()
        return

    f0, f127, fast, high, low = tables(guesses(ends), folder)
    fmid = {r: [(a + b) / 2 for a, b in zip(f0[r], f127[r])] for r in range(4)}
    overlaps = {r: dco.band_overlaps(f0[r], f127[r]) for r in range(4)}
    steps = {r: dco.coarse_steps_lsb(f0[r], f127[r]) for r in range(4)}
    # the ends come from the table alone, read after its waits, and not from the probe, which reads
    # each code soon after the switch and would give the more favourable of two readings
    spans = {r: (f127[r][31], max(f0[r][0], fast[r])) for r in range(4)}
    spice.emit("fmin_ghz", spans[0][0] / 1e9)
    spice.emit("fmax_ghz", spans[3][1] / 1e9)
    range_overlap = dco.worst([dco.range_overlap_pct(spans[r], spans[r + 1]) for r in range(3)], "min")

    r4, c4 = dco.nearest_code(fmid, TARGET)
    kf = dco.fine_gain(f0[r4][c4], f127[r4][c4])
    f4, dfp, ksup, p4, duty = detail(r4, c4, 1.0 / fmid[r4][c4], vdd, folder)
    hold_high, hold_low, t_start = start_up(r4, c4, 1.0 / fmid[r4][c4], vdd, folder)

    spice.emit("overlap_min_pct", dco.worst([min(v) for v in overlaps.values()], "min"))
    spice.emit("range_overlap_min_pct", range_overlap)
    spice.emit("swing_high_min_v", high)
    spice.emit("swing_low_max_v", low)
    spice.emit("coarse_step_min_lsb", dco.worst([min(v) for v in steps.values()], "min"))
    spice.emit("coarse_step_max_lsb", dco.worst([max(v) for v in steps.values()], "max"))
    spice.emit("kf_mhz_per_lsb", kf / 1e6)
    spice.emit("dfp_mhz", dfp / 1e6)
    spice.emit("ksup_mhz_per_mv", ksup / 1e9)
    spice.emit("power_mw", p4 * 1e3)
    for out in dco.SPINE:
        spice.emit(f"duty_{out.lower()}_pct", duty[out])
    spice.emit("duty_error_max_pct", dco.worst([abs(d - 50.0) for d in duty.values()], "max"))
    spice.emit("hold_high_min_v", hold_high)
    spice.emit("hold_low_max_v", hold_low)
    spice.emit("start_ns", t_start * 1e9)
    spice.emit("code4g_r", r4)
    spice.emit("code4g_c", c4)
    spice.emit("code4g_f", 64)
    spice.emit("f_code4g_ghz", f4 / 1e9)
    for r in range(4):
        spice.emit(f"r{r}_fmin_ghz", spans[r][0] / 1e9)
        spice.emit(f"r{r}_fmax_ghz", spans[r][1] / 1e9)
        spice.emit(f"r{r}_overlap_min_pct", min(overlaps[r]))
        spice.emit(f"r{r}_step_min_lsb", min(steps[r]))
        spice.emit(f"r{r}_step_max_lsb", max(steps[r]))
        spice.emit(f"r{r}_line_residual_pct", dco.linear_period_residual(fmid[r]))
    out = {"generator": GENERATOR.replace("CORNER", spice.corner_name()), "corner": spice.corner_name(),
           "f0": f0, "f127": f127, "ends": spans, "code4g": [r4, c4, 64], "f4": f4, "kf": kf, "dfp": dfp,
           "ksup_hz_per_v": ksup, "power_w": p4, "steps_lsb": steps, "duty_pct": duty,
           "swing_v": [high, low]}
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
