import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from azq import spice, wave  # noqa: E402
from azq import divider as dv  # noqa: E402

TEMPLATE = Path(__file__).with_name("divider.sp")
F_REF = 250e6
NEAR = 0.03             # a case runs on a ring code within 3 % of its frequency
PERIODS = 1             # divided periods counted after the first edge of each
DELAY_SPREAD = 3e-12    # a retimed edge further than this from the case's common delay is a retiming fault
STEP = 1.5e-12          # 2 ps stopped at ff (-40 C) in the divider's own flops, with and without the ring
SETTLE = 0.6e-9         # M changes under reset, and the flops reset on a few input cycles
TAIL = 0.5e-9           # input edges after the last case
CAPTURE = 3.1           # ring periods held at each case's code after its settling: two whole periods and the edge before
WAVES = ["v(in)", "v(xdut.xout.ckb)", "v(xdut.a0b)", "v(xdut.divi)", "v(xdut.qbr1)", "v(div)", "v(div4)",
         "v(divr)", "v(divrb)", "v(rst)", "i(vdut)"]
DIV_PINS = ["m0", "m1", "m2", "m3", "m4", "cnt", "rst"]


def cases():
    found = [{"name": f"m{m}", "m": m, "cnt": 0, "f_in": m * F_REF} for m in range(12, 19)]
    found += [{"name": "cnt_5g5", "m": 16, "cnt": 1, "f_in": 5.5e9}]
    return found


def slowest_case(probed):
    """Counting at the slowest code that the probe held, at the frequency it ran at there."""
    points = [(hz, r, c, f) for r, held in probed.items() for c, f, hz in held]
    if not points:
        raise ValueError("the probe held no code")
    hz, r, c, f = min(points)
    return {"name": "cnt_slow", "m": 16, "cnt": 1, "f_in": hz, "code": (r, c, f), "f_code": hz}


def schedule(runnable):
    """Lay the cases back to back, each a whole number of its own ring periods: M is set under reset,
    then the divided periods are counted after release."""
    t = 0.0
    for case in runnable:
        # the first DIVR edge comes 2 input cycles after release with four cells and 6 with three
        n = 16 if case["cnt"] else case["m"]
        cycles = PERIODS * n + (4 if case["cnt"] or n >= 16 else 9)
        period = 1.0 / case["f_code"]
        case["t_set"] = t
        case["t_release"] = t + SETTLE
        case["t_end"] = t + np.ceil((SETTLE + cycles * period) / period) * period
        t = case["t_end"]
    return t + TAIL


def capture(folder, runnable, vdd):
    """Run the ring at every case's code with P1 under its real load, and keep one settled period of
    P1 for each: its swing and edges at the corner, replayed into the divider."""
    # fastest first, so that the banks only close plates within a range
    order = sorted(runnable, key=lambda case: -case["f_code"])
    guesses = {case["code"]: 1.05 / case["f_code"] for case in order}
    segments = dv.lay_out([case["code"] for case in order], lambda r, c, f: guesses[(r, c, f)], 0.5, CAPTURE, 0.5e-9)
    data = dv.held_run(folder, "divider_ring", segments, vdd, ["p1"])
    for case, segment in zip(order, segments):
        period, (template,) = dv.one_period(data["time"], data["v(p1)"], [data["v(p1)"]], vdd,
                                            segment.t0 + segment.settle, segment.t1)
        case["f_code"], case["template"] = 1.0 / period, template


def replay(runnable, t_stop):
    """P1's captured period of each case, repeated over the case from its start on a rising edge."""
    pieces = []
    for k, case in enumerate(runnable):
        period = 1.0 / case["f_code"]
        until = runnable[k + 1]["t_set"] if k + 1 < len(runnable) else t_stop + period
        pieces.append((case["t_set"], until, dv.harmonics(case["template"], period), period))
    return dv.fourier_source("in", pieces)


def controls(runnable, vdd):
    levels = {name: [] for name in DIV_PINS}
    for case in runnable:
        for k in range(5):
            levels[f"m{k}"].append((case["t_set"], case["m"] >> k & 1))
        levels["cnt"].append((case["t_set"], case["cnt"]))
        levels["rst"] += [(case["t_set"], 1), (case["t_release"], 0)]
    lines = []
    for name, held in levels.items():
        merged = []
        for when, bit in held:
            if merged and when == merged[-1][0]:
                merged[-1] = (when, bit)
            elif not merged or bit != merged[-1][1]:
                merged.append((when, bit))
        lines += dv.held_lines(name, merged, vdd)
    return "\n".join(lines)


def deck(runnable, t_stop, vdd, step):
    text = TEMPLATE.read_text()
    fields = {"@HEAD@": spice.deck_head("divider bench").split("\n", 1)[1], "@CONTROLS@": controls(runnable, vdd),
              "@REPLAY@": "\n".join(replay(runnable, t_stop)), "@OPTIONS@": dv.OPTIONS,
              "@STEP@": f"{step:.3g}", "@STOP@": f"{t_stop:.6g}"}
    for key, value in fields.items():
        text = text.replace(key, value)
    return text


def read_run(folder):
    return wave.read_wrdata(Path(folder) / "waves.dat", WAVES)


def measure(case, waves, vdd):
    t, half = waves["time"], vdd / 2
    inside = lambda x: x[(x > case["t_set"]) & (x < case["t_end"])]  # noqa: E731
    edges = lambda name, kind="rise": inside(wave.crossings(t, waves[name], half, kind))  # noqa: E731
    rst_fall = edges("v(rst)", "fall")
    if rst_fall.size != 1:
        raise ValueError(f"{case['name']}: reset falls {rst_fall.size} times in the case")
    t_rst = rst_fall[0]

    # input edges run on past the case's end, so a divided edge near the end is still enclosed
    later = lambda x: x[x > case["t_set"]]  # noqa: E731
    in_fall = later(wave.crossings(t, waves["v(in)"], half, "fall"))
    in_rise = later(wave.crossings(t, waves["v(in)"], half, "rise"))
    out = {"name": case["name"], "m": case["m"], "wrong": 0}
    out["f_in"] = wave.frequency(in_fall[(in_fall > t_rst) & (in_fall < case["t_end"])])
    expect = 16 if case["cnt"] else case["m"]
    div_rise, divr_rise = edges("v(div)"), edges("v(divr)")
    div_rise, divr_rise = div_rise[div_rise > t_rst], divr_rise[divr_rise > t_rst]
    if div_rise.size < PERIODS + 1 or divr_rise.size < PERIODS + 1:
        # fewer divided edges than the case holds: a wrong division, judged as such
        out |= {"wrong": 1, "missing": f"only {div_rise.size} DIV and {divr_rise.size} DIVR edges after reset"}
        return out
    div_rise, divr_rise = div_rise[:PERIODS + 1], divr_rise[:PERIODS + 1]
    c_div = dv.counts_between(div_rise, in_fall)
    c_divr = dv.counts_between(divr_rise, in_fall)
    wrong = dv.wrong_counts(c_div, expect) + dv.wrong_counts(c_divr, expect)
    out["counts"] = (c_div.tolist(), c_divr.tolist())
    out["first_div"] = dv.cycles_after(t_rst, div_rise[0], in_fall)
    out["first_divr"] = dv.cycles_after(t_rst, divr_rise[0], in_fall)
    delays = dv.delays_after(divr_rise, in_rise)
    out["delay"] = float(np.mean(delays))
    if np.ptp(delays) > DELAY_SPREAD:
        wrong += 1

    # divrb must fall with every divr rise
    divrb_fall = edges("v(divrb)", "fall")
    divrb_fall = divrb_fall[(divrb_fall > t_rst) & (divrb_fall < divr_rise[-1] + 0.5 / case["f_in"])]
    if divrb_fall.size != divr_rise.size:
        wrong += 1
    out["skew"] = float(np.median(wave.pair_edges(divr_rise, divrb_fall))) if divrb_fall.size else float("nan")
    divr_fall, divrb_rise = edges("v(divr)", "fall"), edges("v(divrb)", "rise")
    divr_fall = divr_fall[(divr_fall > divr_rise[0]) & (divr_fall < divr_rise[-1])]
    divrb_rise = divrb_rise[divrb_rise > divr_rise[0]]
    if divr_fall.size == 0 or divrb_rise.size == 0:
        wrong += 1
        out["skew_fall"] = float("nan")
    else:
        out["skew_fall"] = float(np.median(wave.pair_edges(divr_fall, divrb_rise)))
    if case["cnt"]:
        d4 = edges("v(div4)")
        d4 = d4[(d4 > divr_rise[0]) & (d4 <= divr_rise[-1])]
        c4 = dv.counts_between(d4, in_fall)
        wrong += dv.wrong_counts(c4, 4)
        out["counts4"] = sorted(set(c4.tolist()))

    # aperture of both retimer flops after release: r1 samples divi on a0b rising, r2 samples qbr1 on ckb rising
    a0 = wave.crossings(t, waves["v(xdut.a0b)"], half, "rise")
    ck0 = wave.crossings(t, waves["v(xdut.xout.ckb)"], half, "rise")
    divi = edges("v(xdut.divi)", "both")
    qbr1 = edges("v(xdut.qbr1)", "both")
    out["margin_r1"] = dv.aperture_margin(divi[(divi > t_rst) & (divi < a0[-1])], a0)
    out["margin_r2"] = dv.aperture_margin(qbr1[(qbr1 > t_rst) & (qbr1 < ck0[-1])], ck0)
    fall = edges("v(divr)", "fall")
    out["duty"] = float(np.min(dv.duty_cycles(divr_rise, fall[fall > divr_rise[0]])))
    if not case["cnt"]:
        out["power"] = dv.mean_power(t, waves["i(vdut)"], div_rise[0], div_rise[-1], vdd)
    out["wrong"] = wrong
    return out


def report(case, result):
    head = f"# {case['name']}: ring R{case['code'][0]} C{case['code'][1]} F{case['code'][2]}"
    if "missing" in result:
        return f"{head}, WRONG: {result['missing']}"
    return (f"{head} at {result['f_in'] / 1e9:.3f} GHz (target {case['f_in'] / 1e9:.3f}), counts {result['counts']}"
            f"{' div4 ' + str(result['counts4']) if case['cnt'] else ''}, first DIV/DIVR after reset "
            f"{result['first_div']}/{result['first_divr']} IN cycles, delay {result['delay'] * 1e12:.1f} ps, "
            f"DIVRB-DIVR {result['skew'] * 1e12:+.2f} ps rising, {result['skew_fall'] * 1e12:+.2f} ps falling, margins R1 {result['margin_r1'] * 1e12:.1f} "
            f"R2 {result['margin_r2'] * 1e12:.1f} ps, duty {result['duty'] * 100:.1f} %, "
            f"power {result.get('power', float('nan')) * 1e3:.4f} mW, wrong {result['wrong']}")


def main():
    start = time.time()
    try:
        folder = spice.run_dir()
        vdd = float(os.environ["SIGNOFF_VDD"])
        probed, found = dv.find_codes(folder, "divider_probe", sorted({case["f_in"] for case in cases()}), NEAR, vdd)
        for r, points in probed.items():
            print(f"# probe R{r}: " + ", ".join(f"C{c} F{f} {h / 1e9:.3f} GHz" for c, f, h in points), flush=True)
        runnable = [slowest_case(probed)]
        for case in cases():
            code = found[case["f_in"]]
            if isinstance(code, dv.Unreachable):
                print(f"# {case['name']}: FAILED, not run: {code}", flush=True)
                continue
            runnable.append(case | {"code": tuple(code[:3]), "f_code": code[3]})
        runnable.sort(key=lambda case: case["f_code"])
        if not runnable:
            raise ValueError("no case can run")
        capture(folder, runnable, vdd)
        t_stop = schedule(runnable)
        spice.run(deck(runnable, t_stop, vdd, STEP), folder, "divider")
        waves = read_run(folder)
        results = []
        for case in runnable:
            try:
                result = measure(case, waves, vdd)
            except ValueError as why:
                # a case that cannot be measured is a wrong division
                result = {"name": case["name"], "m": case["m"], "wrong": 1, "missing": str(why)}
            if "f_in" in result and abs(result["f_in"] / case["f_in"] - 1) > NEAR:
                print(f"# {case['name']}: FAILED, the ring ran at {result['f_in'] / 1e9:.3f} GHz, "
                      f"beyond {NEAR * 100:g} % of {case['f_in'] / 1e9:.3f} GHz", flush=True)
                result["off_frequency"] = True
            print(report(case, result), flush=True)
            results.append(result)
        (folder / "waves.dat").unlink()
        normal = [r for r in results if r["name"].startswith("m") and "missing" not in r]
        spice.emit("wrong_counts", sum(1 for r in results if r["wrong"]))
        spice.emit("cases", sum(1 for r in results if not r.get("off_frequency")))
        skews = [x for r in results if "missing" not in r for x in (r["skew"], r["skew_fall"])]
        if skews:
            spice.emit("divr_skew_ps", max(skews, key=abs) * 1e12)
        if normal:
            spice.emit("retime_margin_ps", dv.least(min(r["margin_r1"], r["margin_r2"]) for r in normal) * 1e12)
            spice.emit("divr_duty_min_pct", dv.least(r["duty"] for r in normal) * 100)
        m16 = [r for r in normal if r["m"] == 16]
        if m16:
            spice.emit("power_mw", m16[0]["power"] * 1e3)
            spice.emit("delay_ps", m16[0]["delay"] * 1e12)
            spice.emit("first_div_cycles", m16[0]["first_div"])
            spice.emit("first_divr_cycles", m16[0]["first_divr"])
        spice.emit("minutes", (time.time() - start) / 60, "{:.2f}")
        spice.report_cpu()
    except (spice.SimError, ValueError, KeyError) as error:
        spice.fail(str(error))


if __name__ == "__main__":
    main()
