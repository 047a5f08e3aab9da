"""Divider bench: exact division at every M, the retimer's delay and aperture, DIVR's duty, counting mode, power.

Cases (one transient each, on transistors, at the corner signoff gives):
  M = 12..18 at M x 250 MHz input, CNT = 0: input cycles between successive DIV and DIVR rising edges
      (must be M every time after reset), input cycles from reset release to the first DIV and DIVR edges,
      DIVR's delay after the retiming IN edge, the aperture margin of both retimer flops, DIVR's duty;
      power at M = 16 (4 GHz) from the divider's own supply.
  CNT = 1, M = 16 at 1.0 GHz (the slowest counting input: cells 3 and 4 at 250 and 125 MHz) and at
      5.5 GHz (DR-6): DIV4 must be exactly 4 input cycles, DIV and DIVR 16.
IN is a 25 ps-edge pulse through two inverters of ours; the cells trigger on IN falling, DIVR on IN rising.
Figures: wrong_counts, cases, retime_margin_ps, divr_duty_min_pct, power_mw, delay_ps.
"""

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
PERIODS = 2            # output periods checked after the first retimed edge
DELAY_SPREAD = 3e-12   # a retimed edge further than this from the common delay counts as a retiming fault
IN_DELAY = 100e-12     # IN starts after the supplies have ramped
T_MAX = 1e-12          # largest time step (ASAP7 runs fail with 'timestep too small' at 2-3 ps)


def controls(m, cnt, t_rst):
    """Sources for M[4:0], CNT and RST through 50 ohm, rising with the supply; RST falls at t_rst (20 ps edge)."""
    lines = []
    bits = {f"m{k}": (m >> k) & 1 for k in range(5)}
    bits["cnt"] = cnt
    for name, value in bits.items():
        level = "{vdd}" if value else "0"
        lines.append(f"V{name} {name}_s 0 pwl(0 0 50p {level})")
    lines.append(f"Vrst rst_s 0 pwl(0 0 50p {{vdd}} {t_rst:.6g} {{vdd}} {t_rst + 20e-12:.6g} 0)")
    for name in list(bits) + ["rst"]:
        lines.append(f"R{name} {name}_s {name} {{50*rscale}}")
        lines.append(f"C{name} {name} 0 {{1f*cscale*wire}}")
    return "\n".join(lines)


def t_reset(f_in):
    """Reset release: 0.3 of a period after an IN falling edge, about 0.3 ns in, so that it is a whole
    period clear of the falling edge that starts the count (the first count after reset is defined)."""
    period = 1.0 / f_in
    return IN_DELAY + int(np.ceil(0.3e-9 / period)) * period + 0.8 * period


def deck(case, folder):
    f_in, m, cnt, t_stop = case["f_in"], case["m"], case["cnt"], case["t_stop"]
    period = 1.0 / f_in
    t_rst = t_reset(f_in)
    text = TEMPLATE.read_text()
    fields = {
        "@CASE@": case["name"], "@HEAD@": spice.deck_head(f"divider bench {case['name']}"),
        "@IN_DELAY@": f"{IN_DELAY:.6g}", "@IN_WIDTH@": f"{0.5 * period - 25e-12:.6g}", "@IN_PERIOD@": f"{period:.6g}",
        "@CONTROLS@": controls(m, cnt, t_rst), "@T_STOP@": f"{t_stop:.6g}", "@T_MAX@": f"{T_MAX:.3g}", "@WAVES@": "waves.dat",
    }
    for key, value in fields.items():
        text = text.replace(key, value)
    return text


def measure(case, folder, vdd):
    waves = wave.read_wrdata(folder / "waves.dat", ["v(in)", "v(xdut.ck0b)", "v(xdut.a0b)", "v(xdut.divi)",
                                                   "v(xdut.qbr1)", "v(div)", "v(div4)", "v(divr)", "v(divrb)",
                                                   "v(rst)", "i(vdut)"])
    t, half = waves["time"], vdd / 2
    edges = lambda name, kind="rise": wave.crossings(t, waves[name], half, kind)  # noqa: E731
    rst_fall = edges("v(rst)", "fall")
    if rst_fall.size != 1:
        raise ValueError(f"reset falls {rst_fall.size} times")
    t_rst = rst_fall[0]
    in_fall = edges("v(in)", "fall")
    out = {"name": case["name"], "m": case["m"]}
    wrong = 0
    expect = 16 if case["cnt"] else case["m"]
    div_rise = edges("v(div)")
    divr_rise = edges("v(divr)")
    div_rise, divr_rise = div_rise[div_rise > t_rst], divr_rise[divr_rise > t_rst]
    if div_rise.size < case["periods"] + 1 or divr_rise.size < case["periods"] + 1:
        # the divider gave fewer divided edges than the run holds: a wrong division, judged as such
        out |= {"wrong": 1, "missing": f"only {div_rise.size} DIV and {divr_rise.size} DIVR edges after reset"}
        return out
    c_div = dv.counts_between(div_rise, in_fall)
    c_divr = dv.counts_between(divr_rise, in_fall)
    wrong += dv.wrong_counts(c_div, expect) + dv.wrong_counts(c_divr, expect)
    out["counts"] = (c_div.tolist(), c_divr.tolist())
    out["first_div"] = dv.cycles_after(t_rst, div_rise[0], in_fall)
    out["first_divr"] = dv.cycles_after(t_rst, divr_rise[0], in_fall)
    in_rise = edges("v(in)", "rise")
    delays = dv.delays_after(divr_rise, in_rise)
    out["delay"] = float(np.mean(delays))
    if np.ptp(delays) > DELAY_SPREAD:
        wrong += 1
    # DIVR and DIVRB must be complements: as many falling edges of DIVRB as rising ones of DIVR
    divrb_fall = edges("v(divrb)", "fall")
    divrb_fall = divrb_fall[divrb_fall > t_rst]
    if abs(divrb_fall.size - divr_rise.size) > 1:
        wrong += 1
    out["skew"] = float(np.median(wave.pair_edges(divr_rise, divrb_fall)))
    if case["cnt"]:
        d4 = edges("v(div4)")
        d4 = d4[d4 > divr_rise[0]]
        c4 = dv.counts_between(d4, in_fall)
        wrong += dv.wrong_counts(c4, 4)
        out["counts4"] = sorted(set(c4.tolist()))
    # aperture of both retimer flops, from the first DIVR edge on: R1 samples DIVI on A0B rising (A0 falling),
    # R2 samples QBR1 on CK0B rising (IN rising)
    t0 = max(t_rst, divr_rise[0] - 3 / case["f_in"] * expect)
    a0 = edges("v(xdut.a0b)")
    ck0 = edges("v(xdut.ck0b)")
    divi = wave.crossings(t, waves["v(xdut.divi)"], half, "both")
    qbr1 = wave.crossings(t, waves["v(xdut.qbr1)"], half, "both")
    divi, qbr1 = divi[(divi > t0) & (divi < a0[-1])], qbr1[(qbr1 > t0) & (qbr1 < ck0[-1])]
    out["margin_r1"] = dv.aperture_margin(divi, a0)
    out["margin_r2"] = dv.aperture_margin(qbr1, ck0)
    fall = edges("v(divr)", "fall")
    out["duty"] = float(np.min(dv.duty_cycles(divr_rise, fall[fall > divr_rise[0]])))
    # power over whole DIV periods from the first DIV edge after reset (the divider's own supply, IN's driver apart)
    if not case["cnt"]:
        out["power"] = dv.mean_power(t, waves["i(vdut)"], div_rise[0], div_rise[-1], vdd)
    out["wrong"] = wrong
    return out


def cases():
    found = []
    for m in range(12, 19):
        f_in = m * F_REF
        t_stop = t_reset(f_in) + (10 + PERIODS * m) / f_in
        found.append({"name": f"m{m}", "m": m, "cnt": 0, "f_in": f_in, "t_stop": t_stop, "periods": PERIODS})
    for f_in, tag, periods in ((1.0e9, "cnt_1g0", 1), (5.5e9, "cnt_5g5", PERIODS)):
        t_stop = t_reset(f_in) + (6 + periods * 16) / f_in
        found.append({"name": tag, "m": 16, "cnt": 1, "f_in": f_in, "t_stop": t_stop, "periods": periods})
    return found


def main():
    try:
        folder = spice.run_dir()
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (spice.SimError, KeyError, ValueError) as error:
        spice.fail(f"no corner to run at: {error}")
    only = sys.argv[1:]
    results = []
    for case in cases():
        if only and case["name"] not in only:
            continue
        sub = folder / case["name"]
        start = time.time()
        try:
            spice.run(deck(case, sub), sub, "divider")
            result = measure(case, sub, vdd)
        except (spice.SimError, ValueError) as error:
            spice.fail(f"{case['name']}: {error}")
        results.append(result)
        if "missing" in result:
            print(f"# {case['name']}: f_in {case['f_in'] / 1e9:.3g} GHz WRONG: {result['missing']}", flush=True)
            continue
        print(f"# {case['name']}: f_in {case['f_in'] / 1e9:.3g} GHz counts {result['counts']} "
              f"{'div4 ' + str(result['counts4']) if case['cnt'] else ''} first DIV/DIVR after reset "
              f"{result['first_div']}/{result['first_divr']} IN cycles, delay {result['delay'] * 1e12:.1f} ps, "
              f"DIVRB-DIVR {result['skew'] * 1e12:.1f} ps, margins R1 {result['margin_r1'] * 1e12:.1f} "
              f"R2 {result['margin_r2'] * 1e12:.1f} ps, duty {result['duty'] * 100:.1f} %, "
              f"power {result.get('power', float('nan')) * 1e3:.4f} mW, wrong {result['wrong']}, "
              f"{time.time() - start:.0f} s", flush=True)
    if not results:
        spice.fail("no case ran")
    normal = [r for r in results if r["name"].startswith("m") and "missing" not in r]
    try:
        spice.emit("wrong_counts", sum(1 for r in results if r["wrong"]))
        spice.emit("cases", len(results))
        if normal:
            spice.emit("retime_margin_ps", dv.least(min(r["margin_r1"], r["margin_r2"]) for r in normal) * 1e12)
            spice.emit("divr_duty_min_pct", dv.least(r["duty"] for r in normal) * 100)
        m16 = [r for r in normal if r["m"] == 16]
        if m16:
            spice.emit("power_mw", m16[0]["power"] * 1e3)
            spice.emit("delay_ps", m16[0]["delay"] * 1e12)
            spice.emit("first_div_cycles", m16[0]["first_div"])
            spice.emit("first_divr_cycles", m16[0]["first_divr"])
    except ValueError as error:
        spice.fail(str(error))


if __name__ == "__main__":
    main()
