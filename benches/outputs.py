import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from azq import outputs, spice, wave  # noqa: E402
from azq import divider as dv  # noqa: E402

HERE = Path(__file__).resolve().parent
TARGET = 4.0e9
NEAR = 0.03                   # the ring runs within 3 % of 4 GHz
FIRST_CODE = (2, 16, 64)
FIXED_LOAD = 34.0             # the ring's own load in coarse steps: both ends of every range gave 33.6-35.4 at tt
RANGE_RATIO = 1.37            # adjacent ranges, measured 1.36-1.38 apart at tt and ff
TRIES = 4
RING_NODES = ["p0", "p2", "p4", "p6"]
RING_GUESS = 1.3              # the capture's window is laid out on this many predicted periods
CAPTURE = 3.1
START = 0.3e-9                # the buffers start from 0 V on the replayed ring
HOLD = 3                      # ring cycles a trim segment
SETTLE = 1.0                  # cycles of a segment left out of its measurement
MID = 16
PIECES = [list(range(0, 9)), list(range(8, 17)), list(range(16, 25)), list(range(24, 32)) + [31]]
BUFFERS = [("p0", "ck0", "ta"), ("p2", "ck90", "tb"), ("p4", "ck180", "tc"), ("p6", "ck270", "td")]
STEP = 2e-12
BUFFER_STEP = 1e-12          # at 2 ps the crossings of the fast ff edges scatter each code's duty by 0.03 %
DUTIES = (0.495, 0.505)
SPINE_TOLERANCE = 5e-3        # harmonics of a spine phase: its mean, which the detector reads, is kept exactly
DECIDE = 4.0e-9               # the one CLK edge of every detector
READ_AFTER = 1.0e-9
RIPPLE_FROM = 2.0e-9
QUIET = 0.2e-9
LADDER = (100e3, 30e-15)      # each section of the detector's low-pass at rscale = cscale = 1


def fill(template, **tokens):
    text = (HERE / template).read_text()
    for key, value in tokens.items():
        text = text.replace(f"@{key}@", str(value))
    if "@" in text:
        raise ValueError(f"{template}: a token was left unfilled")
    return text


def head():
    return spice.deck_head("x").split("\n", 1)[1]


def capture(folder, vdd):
    """Run the ring from FIRST_CODE towards 4 GHz until a code lands within NEAR: its code, its period
    and one settled period of P0, P2, P4 and P6 under the buffers' input stage."""
    tried, code, predicted = [], FIRST_CODE, None
    for k in range(TRIES):
        guess = RING_GUESS / predicted if predicted else 0.8 * dv.period_guess(*code)
        segments = dv.lay_out([code], lambda r, c, f: guess, 0.5, CAPTURE, 0.5e-9)
        data = dv.held_run(folder, f"outputs_ring{k}", segments, vdd, RING_NODES)
        period, templates = dv.one_period(data["time"], data["v(p0)"], [data[f"v({n})"] for n in RING_NODES],
                                          vdd, segments[0].t0 + segments[0].settle, segments[0].t1)
        tried.append((*code, 1.0 / period))
        print(f"# ring R{code[0]} C{code[1]} F{code[2]}: {1e-9 / period:.3f} GHz", flush=True)
        if abs(1.0 / period / TARGET - 1) <= NEAR:
            return code, period, templates
        code = outputs.next_code(tried, TARGET, FIXED_LOAD, RANGE_RATIO)
        predicted = TARGET
    raise ValueError(f"no ring code within {NEAR * 100:g} % of 4 GHz after {TRIES} tries: {tried}")


def segments(period, codes, hold=HOLD):
    """(start, end, trim code of each buffer) of every segment back to back from START."""
    found, t = [], START
    for trims in codes:
        found.append((t, t + hold * period, trims))
        t += hold * period
    return found


def sweep_codes():
    """All four buffers at mid code, then each buffer through its quarter of the codes."""
    return [[MID] * 4] + [[piece[k] for piece in PIECES] for k in range(len(PIECES[0]))]


def ring_lines(period, templates):
    lines = []
    for node, template in zip(RING_NODES, templates):
        lines += dv.fourier_source(node, [(0.0, 1.0, dv.harmonics(template, period), period)])
        lines += [f"R{node} {node}_s {node} 10", f"Cw{node} {node} 0 {{1f*cscale*wire}}"]
    return "\n".join(lines)


def obuf_deck(period, templates, plan, vdd, data):
    lines = []
    for b, (_, _, prefix) in enumerate(BUFFERS):
        for bit in range(5):
            levels = [(0.0, plan[0][2][b] >> bit & 1)]
            for t0, _, trims in plan[1:]:
                if trims[b] >> bit & 1 != levels[-1][1]:
                    levels.append((t0, trims[b] >> bit & 1))
            lines += dv.held_lines(f"{prefix}{bit}", levels, vdd)
    t0, t1, _ = plan[0]
    return fill("outputs_obuf.sp", HEAD=head(), RING=ring_lines(period, templates), CONTROLS="\n".join(lines),
                OPTIONS=dv.OPTIONS, STEP=f"{BUFFER_STEP:.3g}", TSTOP=f"{plan[-1][1]:.6e}",
                PFROM=f"{t0 + SETTLE * period:.6e}", PTO=f"{t1:.6e}", DATA=data)


def run_buffers(folder, name, period, templates, plan, vdd):
    log = spice.run(obuf_deck(period, templates, plan, vdd, f"{name}.dat"), folder, name)
    data = wave.read_wrdata(folder / f"{name}.dat", [n for b in BUFFERS for n in (f"v({b[0]})", f"v({b[1]})")])
    (folder / f"{name}.dat").unlink()
    return log, data


def measure_obuf(data, plan, period, vdd):
    t = data["time"]
    duty = np.zeros((len(plan), 4))
    delay = np.zeros((len(plan), 4))
    for k, (t0, t1, _) in enumerate(plan):
        for b, (node, out, _) in enumerate(BUFFERS):
            start = t0 + SETTLE * period
            duty[k, b] = outputs.duty(t, data[f"v({out})"], vdd, start, t1)
            delay[k, b] = outputs.rise_delay(t, data[f"v({node})"], data[f"v({out})"], vdd, start, t1 - period)
    return duty, delay


def spine(folder, period, templates, trims, vdd):
    """The four spine phases at each set of trim codes, cut at the same times, with each phase's
    falling edge then moved so that its replay has the exact duty of its set."""
    plan = segments(period, trims, HOLD + 1)
    _, data = run_buffers(folder, "outputs_spine", period, templates, plan, vdd)
    sets = []
    for (t0, t1, _), target in zip(plan, DUTIES):
        measured, cut = dv.one_period(data["time"], data["v(ck0)"], [data[f"v({b[1]})"] for b in BUFFERS], vdd,
                                      t0 + SETTLE * period, t1)
        # the replayed ring runs at exactly period: the cut differs from it by the edges' interpolation only
        if abs(measured / period - 1) > 1e-3:
            raise ValueError(f"the spine ran at {1e-9 / measured:.4f} GHz on a ring replayed at {1e-9 / period:.4f}")
        cut = [(times * period / measured, volts) for times, volts in cut]
        captured = [outputs.crossing_duty(c, period, vdd) for c in cut]
        sets.append((captured, [exact(c, period, vdd, target) for c in cut]))
    return sets


def exact(template, period, vdd, target):
    """The replay of a spine phase with its fall moved to target, aimed once more by the replay's own
    error, since the harmonics move the crossing by a few hundredths of a percent."""
    replay = replayed(outputs.move_fall(template, period, vdd, target), period, vdd)
    return replayed(outputs.move_fall(template, period, vdd, 2 * target - replay[1]), period, vdd)


def replayed(template, period, vdd):
    """Harmonics of a spine phase and the crossing duty and mean of what they replay."""
    coefficients = dv.harmonics(template, period, SPINE_TOLERANCE)
    grid = np.linspace(0.0, period, 2049)
    w = 2 * np.pi / period
    v = coefficients[0].real + sum(2 * (c * np.exp(1j * k * w * grid)).real for k, c in enumerate(coefficients[1:], 1))
    return coefficients, outputs.crossing_duty((grid, v), period, vdd), outputs.mean_level((grid, v), period)


def detectors():
    """(name, duty set, sel, chop) of every detector: each input at both duties in both chop states."""
    return [(f"xd{d}{s}{c}", d, s, c) for d in range(len(DUTIES)) for s in range(4) for c in range(2)]


def reference(folder):
    """The detector's reference level at the corner, from an operating point of one detector."""
    deck = "\n".join(["* outputs: dcd reference", head(), "VDDC vddc 0 {vdd}",
                       "XREF vddc 0 0 0 0 0 0 0 0 0 out dcd", ".control", "set num_threads=1", "op",
                       "let reference = v(xref.inn)", "print reference", "echo AZQ_RUN_COMPLETE", ".endc", ".end"])
    return spice.measures(spice.run(deck + "\n", folder, "outputs_reference"))["reference"]


def at_rest(sel, chop, vdd, inp, inn):
    """A detector's select, chopper and comparator nodes as they stand between decisions."""
    nodes = {"s0n": (1 - (sel & 1)) * vdd, "s1n": (1 - (sel >> 1)) * vdd, "chn": (1 - chop) * vdd,
             "cp": inn if chop else inp, "cn": inp if chop else inn, "tail": 0.0,
             "sa": vdd, "sb": vdd, "xa": vdd, "xb": vdd, "san": 0.0, "sbn": 0.0, "pq": vdd, "pb": vdd}
    for k in range(4):
        nodes[f"e{k}"] = vdd if k == sel else 0.0
        nodes[f"e{k}n"] = 0.0 if k == sel else vdd
    return nodes


def dcd_deck(vdd, period, phases, level, scales):
    if len(detectors()) != 16:
        raise ValueError("the detector deck's clock driver is drawn for 16 detectors")
    t_stop = DECIDE + READ_AFTER + 0.1e-9
    spine_lines, lines, ic = [], [], [f"v(hi)={vdd:.6g}", "v(lo)=0", "v(clk)=0", f"v(clk_m)={vdd:.6g}"]
    starts = [[coefficients[0].real + 2 * sum(c.real for c in coefficients[1:]) for coefficients, _, _ in per_set]
              for per_set in phases]
    for d, per_set in enumerate(phases):
        for (_, name, _), (coefficients, _, _), start in zip(BUFFERS, per_set, starts[d]):
            spine_lines += dv.fourier_source(f"{name}_{d}", [(0.0, t_stop + period, coefficients, period)])
            spine_lines += [f"R{name}_{d} {name}_{d}_s {name}_{d} 10", f"CW{name}_{d} {name}_{d} 0 {{1f*cscale*wire}}",
                            f"CS{name}_{d} {name}_{d} 0 {{20f*cscale*wire}}"]
            ic.append(f"v({name}_{d})={start:.6g}")
    for name, d, s, c in detectors():
        spines = " ".join(f"{b[1]}_{d}" for b in BUFFERS)
        sel = ["hi" if s >> k & 1 else "lo" for k in range(2)]
        lines += [f"{name.upper()} vddc 0 {spines} {sel[0]} {sel[1]} {'hi' if c else 'lo'} clk out_{name} dcd",
                  f"CWO_{name} out_{name} 0 {{1f*cscale*wire}}",
                  f"NLP_{name} lo_{name} out_{name} vddb vddb pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n",
                  f"NLN_{name} lo_{name} out_{name} 0 0 nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n",
                  f"CWL_{name} lo_{name} 0 {{0.15f*cscale*wire}}"]
        wrong = 1 - outputs.dcd_expected(phases[d][s][1], c)
        first, second = outputs.ladder_start(phases[d][s][0], period, LADDER[0] * scales[0], LADDER[1] * scales[1])
        ic += [f"v({name}.{node})={value:.6g}" for node, value in at_rest(s, c, vdd, level + second, level).items()]
        ic += [f"v({name}.mx)={starts[d][s]:.6g}", f"v({name}.f1)={level + first:.6g}",
               f"v({name}.inp)={level + second:.6g}", f"v({name}.g1)={level:.6g}", f"v({name}.inn)={level:.6g}",
               f"v({name}.h)={level:.6g}", f"v({name}.q)={wrong * vdd:.6g}", f"v({name}.qb)={(1 - wrong) * vdd:.6g}",
               f"v({name}.qd)={(1 - wrong) * vdd:.6g}", f"v(out_{name})={wrong * vdd:.6g}",
               f"v(lo_{name})={(1 - wrong) * vdd:.6g}"]
    clk = dv.held_pwl([(0.0, 0), (DECIDE - dv.EDGE / 2, 1)], vdd)
    return fill("outputs_dcd.sp", HEAD=head(), SPINE="\n".join(spine_lines), DETECTORS="\n".join(lines), CLK=clk,
                IC=".ic " + " ".join(ic), OPTIONS=dv.OPTIONS, STEP=f"{STEP:.3g}", TSTOP=f"{t_stop:.6e}",
                DATA="outputs_dcd.dat", WRITE=" ".join(["v(clk)"] + [f"v(out_{n})" for n, _, _, _ in detectors()]
                                                       + [f"v({n}.{node})" for n, _, _, c in detectors() if c == 0
                                                          for node in ("inp", "mx", "h")]))


def measure_dcd(folder, vdd, period, phases):
    names = detectors()
    data = wave.read_wrdata(folder / "outputs_dcd.dat", ["v(clk)"] + [f"v(out_{n})" for n, _, _, _ in names]
                            + [f"v({n}.{node})" for n, _, _, c in names if c == 0 for node in ("inp", "mx", "h")])
    (folder / "outputs_dcd.dat").unlink()
    t = data["time"]
    edges = wave.crossings(t, data["v(clk)"], vdd / 2, "rise")
    edges = edges[edges > QUIET]
    if edges.size != 1:
        raise ValueError(f"{edges.size} CLK rising edges where the detectors take one decision")
    expected, got, ripples, errors = [], [], [], []
    whole = RIPPLE_FROM + np.floor((edges[0] - RIPPLE_FROM) / period) * period
    for name, d, s, c in names:
        duty = phases[d][s][1]
        expected.append(outputs.dcd_expected(duty, c))
        got.append(outputs.level(t, data[f"v(out_{name})"], vdd, edges[0] + READ_AFTER))
        note = ""
        if c == 0:
            ripples.append(outputs.ripple_pp(t, data[f"v({name}.inp)"], RIPPLE_FROM, edges[0] - 0.05e-9))
            balance = outputs.window_mean(t, data[f"v({name}.mx)"] - data[f"v({name}.h)"], RIPPLE_FROM, whole)
            errors.append(balance / vdd - (duty - 0.5))
            note = f", filter input against the reference reads {errors[-1] * 100:+.3f} % of duty"
        print(f"# dcd sel {s} chop {c} duty {duty * 100:.3f} %: out {got[-1]} (want {expected[-1]}){note}")
    return expected, got, ripples, errors


def main():
    try:
        folder = spice.run_dir()
        vdd = float(os.environ["SIGNOFF_VDD"])
        code, period, ring = capture(folder, vdd)
        print(f"# ring R{code[0]} C{code[1]} F{code[2]} at {1e-9 / period:.3f} GHz, P0 duty "
              f"{outputs.crossing_duty(ring[0], period, vdd) * 100:.2f} %", flush=True)

        plan = segments(period, sweep_codes())
        log, data = run_buffers(folder, "outputs_obuf", period, ring, plan, vdd)
        supply = spice.measures(log)["iob"]
        duty, delay = measure_obuf(data, plan, period, vdd)
        print("# duty at mid code by phase (%): " + " ".join(f"{d * 100:.2f}" for d in duty[0]))
        duties = outputs.stitch([(piece, duty[1:, b][:len(piece)]) for b, piece in enumerate(PIECES[:3])]
                                + [(PIECES[3][:8], duty[1:9, 3])])
        delays = outputs.stitch([(piece, delay[1:, b][:len(piece)]) for b, piece in enumerate(PIECES[:3])]
                                + [(PIECES[3][:8], delay[1:9, 3])])
        print("# duty by code, ck0's scale (%): " + " ".join(f"{d * 100:.2f}" for d in duties))
        print("# rise delay by code (ps): " + " ".join(f"{d * 1e12:.2f}" for d in delays))
        if not outputs.monotonic_falling(duties):
            print("# obuf: duty is not monotonic in T")

        trims = [[outputs.trim_for(duties, MID, duty[0], target)] * 4 for target in DUTIES]
        sets = spine(folder, period, ring, trims, vdd)
        phases = []
        for (captured, replays), trim in zip(sets, trims):
            phases.append(replays)
            print(f"# spine at T = {trim[0]}: captured " + " ".join(f"{c * 100:.2f}" for c in captured)
                  + " %, replayed " + " ".join(f"{p[1] * 100:.3f}" for p in phases[-1]) + " %, mean "
                  + " ".join(f"{p[2] * 1e3:.2f}" for p in phases[-1]) + " mV")
        level = reference(folder)
        scales = (float(os.environ["SIGNOFF_RSCALE"]), float(os.environ["SIGNOFF_CSCALE"]))
        spice.run(dcd_deck(vdd, period, phases, level, scales), folder, "outputs_dcd")
        expected, got, ripples, errors = measure_dcd(folder, vdd, period, phases)

        spice.emit("ring_ghz", 1e-9 / period)
        spice.emit("obuf_duty_t16_min_pct", duty[0].min() * 100)
        spice.emit("obuf_duty_t16_max_pct", duty[0].max() * 100)
        spice.emit("obuf_duty_t0_pct", duties[0] * 100)
        spice.emit("obuf_duty_t31_pct", duties[31] * 100)
        spice.emit("obuf_trim_up_pct", (duties[0] - duties[MID]) * 100)
        spice.emit("obuf_trim_down_pct", (duties[MID] - duties[31]) * 100)
        spice.emit("obuf_lsb_pct", outputs.worst_step(duties) * 100)
        spice.emit("obuf_rise_shift_ps", (delays.max() - delays.min()) * 1e12)
        spice.emit("obuf_delay_ps", float(delay[0].mean()) * 1e12)
        spice.emit("obuf_power_mw", -supply * vdd / 4 * 1e3)
        spice.emit("dcd_wrong", outputs.count_wrong(expected, got))
        spice.emit("dcd_ripple_mv", max(ripples) * 1e3)
        spice.emit("dcd_error_pct", max(errors, key=abs) * 100)
        spice.report_cpu()
    except (spice.SimError, ValueError, KeyError) as error:
        spice.fail(str(error))


if __name__ == "__main__":
    main()
