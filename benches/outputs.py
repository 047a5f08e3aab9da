import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from azq import dco, outputs, spice, wave  # noqa: E402
from azq import divider as dv  # noqa: E402

HERE = Path(__file__).resolve().parent
TARGET = 4.0e9
NEAR = 0.03                   # the ring runs within 3 % of 4 GHz
START = 1.0e-9                # ring start-up from its initial kick
HOLD = 3                      # ring cycles a trim segment
SETTLE = 1.0                  # cycles of a segment left out of its measurement
MID = 16
PIECES = [list(range(0, 9)), list(range(8, 17)), list(range(16, 25)), list(range(24, 32)) + [31]]
BUFFERS = [("p0", "ck0", "ta"), ("p2", "ck90", "tb"), ("p4", "ck180", "tc"), ("p6", "ck270", "td")]
STEP = 2e-12
DUTIES = (0.48, 0.52)         # spine duty sought for the detector: ck0 and ck180 at the first, ck90 and ck270 at the second
CLEAR = 0.01                  # a phase the detector is tested on lies at least this far from 50 % duty
CAPTURE = 3.1                 # ring periods of the spine run after its first
SPINE_R = "10"                # replayed spine phases: the buffers' own voltage on the same 21 fF
SPINE_TOLERANCE = 5e-3        # harmonics of a spine phase: its mean, which the detector reads, is kept exactly
CASES = [(0, 0), (1, 0), (2, 1), (3, 1)]   # (sel, chop) of each decision
FIRST_DECISION = 10e-9
CLK_PERIOD = 32e-9            # 31.25 MHz
READ_AFTER = 6e-9             # out is read this long after clk's edge
DCD_STEP = 2e-12             # 5 ps stopped at ff with the passives at 1.2
QUIET = 0.5e-9                # the detector's deck starts from 0 V on every node but its filters: the start is left out


def fill(template, **tokens):
    text = (HERE / template).read_text()
    for key, value in tokens.items():
        text = text.replace(f"@{key}@", str(value))
    if "@" in text:
        raise ValueError(f"{template}: a token was left unfilled")
    return text


def head():
    return spice.deck_head("x").split("\n", 1)[1]


def buffered(name, levels, vdd, supply="vddb"):
    """A control through two inverters of ours, as the logic drives it."""
    return "\n".join([
        f"V{name} {name}_s 0 {dv.held_pwl(levels, vdd)}",
        f"N{name}_p1 {name}_m {name}_s {supply} {supply} pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n",
        f"N{name}_n1 {name}_m {name}_s 0 0 nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n",
        f"N{name}_p2 {name} {name}_m {supply} {supply} pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n",
        f"N{name}_n2 {name} {name}_m 0 0 nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n",
        f"Cw{name} {name}_m 0 {{0.15f*cscale*wire}}",
    ])


def segments(period):
    """(start, end, trim code of each buffer) of every segment: first all at mid code, then the pieces."""
    found, t = [], START
    codes = [[MID] * 4] + [[piece[k] for piece in PIECES] for k in range(len(PIECES[0]))]
    for trims in codes:
        found.append((t, t + HOLD * period, trims))
        t += HOLD * period
    return found


def obuf_deck(code, period, vdd, step, plan, data="outputs_obuf.dat"):
    r, c, f = code
    bits = dco.code_bits(r, c, f, 0)
    lines = [line for pin in dco.PINS for line in dv.held_lines(pin.lower(), [(0.0, bits[pin])], vdd)]
    for b, (_, _, prefix) in enumerate(BUFFERS):
        for bit in range(5):
            levels = [(0.0, plan[0][2][b] >> bit & 1)]
            for t0, _, trims in plan[1:]:
                if trims[b] >> bit & 1 != levels[-1][1]:
                    levels.append((t0, trims[b] >> bit & 1))
            lines += dv.held_lines(f"{prefix}{bit}", levels, vdd)
    t0, t1, _ = plan[0]
    return fill("outputs_obuf.sp", HEAD=head(), CONTROLS="\n".join(lines), VDD=f"{vdd:.6g}", OPTIONS=dv.OPTIONS,
                STEP=f"{step:.3g}", TSTOP=f"{plan[-1][1]:.6e}", PFROM=f"{t0 + SETTLE * period:.6e}",
                PTO=f"{t1:.6e}", DATA=data)


def spine(folder, code, period, trims, vdd):
    """The ring and its four buffers at the detector's trim codes: one settled period of each spine
    phase, cut at the same times, and each phase's crossing duty."""
    plan = [(START, START + (1 + CAPTURE) * period, trims)]
    spice.run(obuf_deck(code, period, vdd, STEP, plan, "outputs_spine.dat"), folder, "outputs_spine")
    names = [f"v({b[1]})" for b in BUFFERS]
    data = wave.read_wrdata(folder / "outputs_spine.dat", names)
    (folder / "outputs_spine.dat").unlink()
    t, start = data["time"], START + period
    duties = [outputs.duty(t, data[n], vdd, start, plan[0][1]) for n in names]
    cut, templates = dv.one_period(t, data[names[0]], [data[n] for n in names], vdd, start, plan[0][1])
    return cut, templates, duties


def dcd_deck(vdd, period, templates):
    edges = [FIRST_DECISION + k * CLK_PERIOD for k in range(len(CASES))]
    t_stop = edges[-1] + READ_AFTER + 0.1e-9
    clocks = []
    for (_, name, _), template in zip(BUFFERS, templates):
        clocks += dv.fourier_source(name, [(0.0, t_stop + period, dv.harmonics(template, period, SPINE_TOLERANCE), period)])
        clocks += [f"R{name} {name}_s {name} {SPINE_R}", f"CW{name} {name} 0 {{1f*cscale*wire}}",
                   f"CS{name} {name} 0 {{20f*cscale*wire}}"]
    clk = [(0.0, 0)]
    for edge in edges:
        clk += [(edge, 1), (edge + CLK_PERIOD / 2, 0)]
    controls = [buffered("clk", clk, vdd)]
    for name, pick in (("sel0", lambda s, c: s & 1), ("sel1", lambda s, c: s >> 1), ("chop", lambda s, c: c)):
        levels = [(0.0, pick(*CASES[0]))]
        for edge, case in zip(edges[:-1], CASES[1:]):
            if pick(*case) != levels[-1][1]:
                levels.append((edge + 2e-9, pick(*case)))
        controls.append(buffered(name, levels, vdd))
    start = outputs.mean_level(templates[CASES[0][0]], period)
    return fill("outputs_dcd.sp", HEAD=head(), CLOCKS="\n".join(clocks), CONTROLS="\n".join(controls),
                VSTART=f"{start:.6g}", VHALF=f"{vdd / 2:.6g}", OPTIONS=dv.OPTIONS, STEP=f"{DCD_STEP:.3g}",
                TSTOP=f"{t_stop:.6e}", PFROM=f"{edges[0]:.6e}", PTO=f"{edges[-1]:.6e}")


def measure_obuf(folder, plan, period, vdd):
    data = wave.read_wrdata(folder / "outputs_obuf.dat", [n for b in BUFFERS for n in (f"v({b[0]})", f"v({b[1]})")])
    (folder / "outputs_obuf.dat").unlink()
    t = data["time"]
    duty = np.zeros((len(plan), 4))
    delay = np.zeros((len(plan), 4))
    for k, (t0, t1, _) in enumerate(plan):
        for b, (node, out, _) in enumerate(BUFFERS):
            start = t0 + SETTLE * period
            duty[k, b] = outputs.duty(t, data[f"v({out})"], vdd, start, t1)
            delay[k, b] = outputs.rise_delay(t, data[f"v({node})"], data[f"v({out})"], vdd, start, t1 - period)
    ring = outputs.duty(t, data["v(p0)"], vdd, plan[0][0], plan[-1][1])
    frequency = wave.frequency(wave.crossings(t, data["v(p0)"], vdd / 2, "rise"), plan[0][0], plan[-1][1])
    return duty, delay, ring, frequency


def measure_dcd(folder, vdd, duties):
    data = wave.read_wrdata(folder / "outputs_dcd.dat", ["v(clk)", "v(out)", "v(xdcd.inp)", "v(xdcd.inn)"])
    (folder / "outputs_dcd.dat").unlink()
    t = data["time"]
    clk_rises = wave.crossings(t, data["v(clk)"], vdd / 2, "rise")
    clk_rises = clk_rises[clk_rises > QUIET]
    if clk_rises.size != len(CASES):
        raise ValueError(f"{clk_rises.size} CLK rising edges for {len(CASES)} decisions")
    expected, got, ripples = [], [], []
    for edge, (sel, chop) in zip(clk_rises, CASES):
        duty = duties[sel]
        expected.append(outputs.dcd_expected(duty, chop))
        got.append(outputs.level(t, data["v(out)"], vdd, edge + READ_AFTER))
        ripples.append(outputs.ripple_pp(t, data["v(xdcd.inp)"], edge - 4.5e-9, edge - 0.5e-9))
        difference = np.interp(edge, t, data["v(xdcd.inp)"] - data["v(xdcd.inn)"])
        print(f"# dcd sel {sel} chop {chop} duty {duty * 100:.2f} %: inp-inn {difference * 1e3:+.2f} mV, "
              f"out {got[-1]} (want {expected[-1]})")
    return expected, got, ripples


def main():
    start = time.time()
    try:
        folder = spice.run_dir()
        vdd = float(os.environ["SIGNOFF_VDD"])
        probed, found = dv.find_codes(folder, "outputs_probe", [TARGET], NEAR, vdd)
        for r, points in probed.items():
            print(f"# probe R{r}: " + ", ".join(f"C{c} F{f} {h / 1e9:.3f} GHz" for c, f, h in points), flush=True)
        code = found[TARGET]
        if isinstance(code, dv.Unreachable):
            raise ValueError(f"no ring code near 4 GHz: {code}")
        period = 1.0 / code[3]
        plan = segments(period)
        log = spice.run(obuf_deck(code[:3], period, vdd, STEP, plan), folder, "outputs_obuf")
        supply = spice.measures(log)["iob"]
        duty, delay, ring, frequency = measure_obuf(folder, plan, period, vdd)
        print(f"# ring R{code[0]} C{code[1]} F{code[2]} at {frequency / 1e9:.3f} GHz, P0 duty {ring * 100:.2f} %")
        if abs(frequency / TARGET - 1) > NEAR:
            raise ValueError(f"the ring ran at {frequency / 1e9:.3f} GHz, beyond {NEAR * 100:g} % of 4 GHz")
        print("# duty at mid code by phase (%): " + " ".join(f"{d * 100:.2f}" for d in duty[0]))
        duties = outputs.stitch([(piece, duty[1:, b][:len(piece)]) for b, piece in enumerate(PIECES[:3])]
                                + [(PIECES[3][:8], duty[1:9, 3])])
        delays = outputs.stitch([(piece, delay[1:, b][:len(piece)]) for b, piece in enumerate(PIECES[:3])]
                                + [(PIECES[3][:8], delay[1:9, 3])])
        print("# duty by code, ck0's scale (%): " + " ".join(f"{d * 100:.2f}" for d in duties))
        print("# rise delay by code (ps): " + " ".join(f"{d * 1e12:.2f}" for d in delays))
        if not outputs.monotonic_falling(duties):
            print("# obuf: duty is not monotonic in T")

        low = outputs.trim_for(duties, MID, duty[0], DUTIES[0])
        high = outputs.trim_for(duties, MID, duty[0], DUTIES[1])
        cut, templates, spine_duties = spine(folder, code[:3], period, [low, high, low, high], vdd)
        print(f"# spine at T = {low}, {high}, {low}, {high}: duty " + " ".join(f"{d * 100:.2f}" for d in spine_duties)
              + f" %, ring period {cut * 1e12:.2f} ps")
        for (_, name, _), d in zip(BUFFERS, spine_duties):
            if abs(d - 0.5) < CLEAR:
                raise ValueError(f"{name} at {d * 100:.2f} %: no trim code puts it {CLEAR * 100:g} % from 50 %")
        log_dcd = spice.run(dcd_deck(vdd, cut, templates), folder, "outputs_dcd")
        expected, got, ripples = measure_dcd(folder, vdd, spine_duties)

        spice.emit("ring_ghz", frequency / 1e9)
        spice.emit("ring_duty_pct", ring * 100)
        spice.emit("obuf_duty_t16_min_pct", duty[0].min() * 100)
        spice.emit("obuf_duty_t16_max_pct", duty[0].max() * 100)
        spice.emit("obuf_duty_t0_pct", duties[0] * 100)
        spice.emit("obuf_duty_t31_pct", duties[31] * 100)
        spice.emit("obuf_trim_up_pct", (duties[0] - duties[MID]) * 100)
        spice.emit("obuf_trim_down_pct", (duties[MID] - duties[31]) * 100)
        spice.emit("obuf_lsb_pct", outputs.worst_step(duties) * 100)
        spice.emit("obuf_lsb16_pct", outputs.worst_step(duties[MID - 1:MID + 2]) * 100)
        spice.emit("obuf_rise_shift_ps", (delays.max() - delays.min()) * 1e12)
        spice.emit("obuf_delay_ps", float(delay[0].mean()) * 1e12)
        spice.emit("obuf_power_mw", -supply * vdd / 4 * 1e3)
        spice.emit("dcd_wrong", outputs.count_wrong(expected, got))
        spice.emit("dcd_ripple_mv", max(ripples) * 1e3)
        spice.emit("dcd_power_uw", -spice.measures(log_dcd)["idcd"] * vdd * 1e6)
        spice.emit("minutes", (time.time() - start) / 60, "{:.2f}")
        spice.report_cpu()
    except (spice.SimError, ValueError, KeyError) as error:
        spice.fail(str(error))


if __name__ == "__main__":
    main()
