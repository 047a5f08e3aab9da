#!/usr/bin/env python3
"""Bench `loop`: the whole Azorq loop on transistors, the logic in co-simulation (Verilator, d_cosim).

At the corner that signoff gives:
  1. preset: short runs of the whole deck with the reference quiet find the code (R, C, F) nearest
     M x 250 MHz = 4.0 GHz, as the estimator would hand it over;
  2. pass 1: the whole deck from that preset, reference quiet after two loading pulses, gives the time of
     a DIVR rising edge and the reference receiver's delay;
  3. pass 2: the same deck with the reference's edges placed so that the first sampling edge sees the DCO
     late by PHASE_ERROR_PS, run for CYCLES reference cycles: lock, peak-to-peak phase error, power.
Up to the first sampling edge both passes are the same circuit with the same stimulus, so the starting
phase error is set, not guessed. Figures are from the schematic (transistors), printed as `name = number`.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from azq import loop, spice, wave  # noqa: E402

ROOT = spice.ROOT
M = 16
F_REF = 250e6
T_REF = 1 / F_REF
PHASE_ERROR_PS = 10.0      # starting phase error, DCO late (the specification asks for 10-20 ps)
CYCLES = 44                # reference cycles of the closed-loop run after the first sampling edge
LAST = 16                  # cycles judged for lock and peak-to-peak error
LOCK_BAND_PS = 10.0        # in lock, every judged cycle's |phase error| stays within this
EDGE = 30e-12              # reference source's 0-100 % edge
LOAD_PULSES = (0.2e-9, 0.6e-9, 1.0e-9, 1.4e-9)   # REFCK edges: reset synchroniser, TRACK, preset code out
FINE_SPAN = 1.06           # the fine bank spans 1.06 coarse steps (Azorq architecture, Frequency plan)
PROBE_END = 3.6e-9         # a probe run: the preset code reaches the DCO by about 1.1 ns
PROBE_FROM = 1.8e-9        # its period is read from here on
PASS1_END = 12.5e-9        # pass 1: long enough for a DIVR edge after ALIGN_AFTER
SETTLED_FROM = 5.0e-9      # pass 1's frequency is read from here on
ALIGN_AFTER = 8.0e-9       # the aligned DIVR edge comes after the DCO has run on the preset code
STEP_MAX = 2e-12           # largest time step: edges of 10-20 ps keep 5 or more points
STEP_MAX_FF = 1.5e-12      # at the fast corner the divider's sharper edges stopped a 2 ps run ("Timestep too
                           # small" at 2.2 ns of a probe); 1.5 ps ran through with the same frequency (0.01 %)
OPTIONS_FF = "rshunt=1e12" # at the fast corner the DCO's dummy gate load (drain, source and bulk on VSS) left
                           # its internal drain node singular once UP switched; 1 Tohm to ground (0.7 pA) holds it
COSIM = ROOT / "build" / "logic" / "azorq_cosim.so"

DIN = ["clk", "rst_n", "enable", "start", "m0", "m1", "m2", "m3", "m4", "preset", "pr0", "pr1",
       "pc0", "pc1", "pc2", "pc3", "pc4", "pf0", "pf1", "pf2", "pf3", "pf4", "pf5", "pf6", "up", "div", "div4"]
DOUT = ["dco_en", "r0", "r1", "c0", "c1", "c2", "c3", "c4", "f0", "f1", "f2", "f3", "f4", "f5", "f6",
        "cnt", "div_rst", "lock", "err_m", "err_cal", "busy", "s0", "s1", "s2", "s3"]
TOP_CODES = ["EN", "R0", "R1", "C0", "C1", "C2", "C3", "C4", "F0", "F1", "F2", "F3", "F4", "F5", "F6",
             "M0", "M1", "M2", "M3", "M4", "CNT", "RST", "SEL0", "SEL1", "CHOP", "DCLK"]
TRIMS = [f"T{p}{i}" for p in "ABCD" for i in range(5)]
TRIM_NOMINAL = 16          # mid code of each output buffer's duty trim (no duty SAR in this run)


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def reference_pwl(falls, vdd, t_end):
    """REFIN: high at rest; a REFCK rising edge follows each REFIN falling edge (the receiver inverts).
    Each pulse is low for half a period (or until 0.2 ns for the loading pulses)."""
    points = [(0.0, vdd)]
    for k, t in enumerate(falls):
        low = 0.2e-9 if t in LOAD_PULSES else T_REF / 2
        points += [(t, vdd), (t + EDGE, 0.0), (t + low, 0.0), (t + low + EDGE, vdd)]
    points.append((max(t_end, points[-1][0] + 1e-12), vdd))
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def deck(code, falls, t_end, tag, step=None):
    """The whole loop: transistors for the analog top, the logic in d_cosim, bridges with explicit delays."""
    r, c, f = code
    vdd = float(os.environ["SIGNOFF_VDD"])
    fast = os.environ.get("SIGNOFF_PROCESS") == "ff"
    if step is None:
        step = STEP_MAX_FF if fast else STEP_MAX
    din = {"clk": "d_refck", "rst_n": "d_rstn", "enable": "d_one", "start": "d_zero", "preset": "d_one",
           "up": "d_up", "div": "d_div", "div4": "d_div4"}
    for k, b in enumerate(bits(M, 5)):
        din[f"m{k}"] = "d_one" if b else "d_zero"
    for name, value, width in (("pr", r, 2), ("pc", c, 5), ("pf", f, 7)):
        for k, b in enumerate(bits(value, width)):
            din[f"{name}{k}"] = "d_one" if b else "d_zero"
    dout = {name: f"d_{name}" for name in DOUT}
    drive = {"EN": "dco_en", "R0": "r0", "R1": "r1", "CNT": "cnt", "RST": "div_rst"}
    drive |= {f"C{k}": f"c{k}" for k in range(5)} | {f"F{k}": f"f{k}" for k in range(7)}
    analog_in, digital_out = [], []
    for pin in TOP_CODES:
        if pin in drive:
            digital_out.append(dout[drive[pin]])
            analog_in.append(f"a_{pin}")
    m_pins = {f"M{k}": ("VDD" if b else "0") for k, b in enumerate(bits(M, 5))}
    trims = {t: ("VDD" if (TRIM_NOMINAL >> int(t[2])) & 1 else "0") for t in TRIMS}
    top_nodes = ["VDD", "0", "REFIN"]
    for pin in TOP_CODES:
        if pin in drive:
            top_nodes.append(f"a_{pin}")
        elif pin in m_pins:
            top_nodes.append(m_pins[pin])
        else:
            top_nodes.append("0")      # duty detector idle: SEL, CHOP and its clock low
    top_nodes += [trims[t] for t in TRIMS]
    top_nodes += ["REFCK", "UP", "DIV", "DIV4", "CK0", "CK90", "CK180", "CK270", "DCDOUT"]
    lines = [spice.deck_head(f"Azorq closed loop on transistors, {tag}", ["analog/azorq.sp"])]
    lines += [
        ".option method=trap" + (" " + OPTIONS_FF if fast else ""),
        "Vdd VDD 0 {vdd}",
        f"Vref REFSRC 0 PWL({reference_pwl(falls, vdd, t_end)})",
        "Rref REFSRC REFIN 50 $ reference source impedance",
        "Xtop " + " ".join(top_nodes) + " azorq",
        "* logic side of the bridges; the logic's clock is REFCK",
        "aadc [REFCK UP DIV DIV4 RSTN] [d_refck d_up d_div d_div4 d_rstn] abridge",
        f".model abridge adc_bridge in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay=1e-12 fall_delay=1e-12",
        "Vrstn RSTN 0 PWL(0 0 0.1n 0 0.11n {vdd})",
        "aone d_one dhigh",
        ".model dhigh d_pullup(load=1e-15)",
        "azero d_zero dlow",
        ".model dlow d_pulldown(load=1e-15)",
        # vlnggen lists a vector port from its most significant bit down
        f"alogic [{' '.join(din[n] for n in reversed(DIN))}] [{' '.join(dout[n] for n in reversed(DOUT))}] azlogic",
        f'.model azlogic d_cosim simulation="{COSIM}" delay=10e-12',
        f"adac [{' '.join(digital_out)}] [{' '.join(analog_in)}] dbridge",
        f".model dbridge dac_bridge out_low=0 out_high={vdd:.4g} t_rise=20e-12 t_fall=20e-12",
        ".control",
        # XSPICE devices make ngspice drop trtol from 7 to 1 for the whole circuit, which cuts the
        # transistors' steps several-fold for no accuracy that the edges need; the step is capped instead.
        "set xtrtol=7",
        f"tran 1e-12 {t_end:.6e} 0 {step:.3g} uic",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {tag}.dat v(REFCK) v(REFIN) v(xtop.DIVR) v(xtop.P0) i(Vdd) v(UP) "
        + " ".join(f"v(a_F{k})" for k in range(7)) + " " + " ".join(f"v(a_C{k})" for k in range(5)),
        f"echo {spice.DONE_MARK}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(code, falls, t_end, tag):
    folder = spice.run_dir()
    spice.run(deck(code, falls, t_end, tag), folder, tag)
    return wave.read_wrdata(folder / f"{tag}.dat", ["v(refck)", "v(refin)", "v(xtop.divr)", "v(xtop.p0)", "i(vdd)"])


def probe(code, tag):
    """Period of the DCO (s) at a code, in the whole deck with the reference quiet after the loading
    pulses, read from P0's rising edges once the preset code has reached the DCO."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = run(code, [*LOAD_PULSES], PROBE_END, tag)
    edges = wave.crossings(data["time"], data["v(xtop.p0)"], vdd / 2, "rise")
    return 1 / wave.frequency(edges, PROBE_FROM)


def preset_code():
    """The code nearest M x 250 MHz at this corner, found as the estimator finds it: in a range, the
    periods at C = 31 and C = 16 give the line, the line gives (C, F), and probes there correct F by
    secant steps. The search starts in range 1 and moves one range faster when the target lies beyond
    C = 1, one slower when it lies beyond C = 30, so it never drives the ring far above the divider's
    range (the fast ranges at the fast corner run past 5.5 GHz). Returns the code and the fine step (s)."""
    target = T_REF / M
    r, seen = 1, set()
    while 0 <= r <= 3 and r not in seen:
        seen.add(r)
        t_full = probe((r, 31, 64), f"probe_r{r}_c31")
        t_mid = probe((r, 16, 64), f"probe_r{r}_c16")
        step = (t_full - t_mid) / 15
        if step <= 0:
            raise ValueError(f"the period does not rise with C in range {r}")
        exact = 31 - (t_full - target) / step
        if exact < 1:
            r += 1
            continue
        if exact > 30:
            r -= 1
            continue
        c, f, exact = loop.code_for_period(t_full, t_mid, target)
        fine_step = step * FINE_SPAN / 128
        t_est = probe((r, c, f), f"probe_r{r}_c{c}_f{f}")
        spice.emit("preset_est_err_pct", (target / t_est - 1) * 100)   # f_est / f_target - 1
        # two secant steps on F: the first with the drawn fine step, the second with the measured one
        f2 = loop.fine_correction(f, t_est, target, fine_step)
        if not 0 <= f2 <= 127:
            raise ValueError(f"the fine correction left the fine range (F = {f2}) at R = {r}, C = {c}")
        if f2 != f:
            t_2 = probe((r, c, f2), f"probe_r{r}_c{c}_f{f2}")
            if (t_2 - t_est) * (f2 - f) > 0:
                fine_step = (t_2 - t_est) / (f2 - f)
                f2 = min(max(loop.fine_correction(f2, t_2, target, fine_step), 0), 127)
        return (r, c, f2), fine_step
    raise ValueError("no range brackets M x 250 MHz between C = 1 and C = 30")


def main():
    vdd = float(os.environ.get("SIGNOFF_VDD", "0"))
    if vdd <= 0:
        spice.fail("SIGNOFF_VDD is not set: the bench runs under signoff")
    if not COSIM.is_file():
        spice.fail(f"{COSIM} is missing: run `make build` first")
    code, fine_step = preset_code()
    # pass 1: the reference quiet after the loading pulses; the DCO runs on the preset long enough for
    # its floating bank plates to settle, and one more secant step on F is taken if its frequency has
    # moved by more than half a fine step (then pass 1 runs again on the new code)
    for attempt in range(2):
        one = run(code, [*LOAD_PULSES], PASS1_END, f"pass1_{attempt}")
        t = one["time"]
        p0 = wave.crossings(t, one["v(xtop.p0)"], vdd / 2, "rise")
        t_dco = 1 / wave.frequency(p0, SETTLED_FROM, PASS1_END)
        f_new = loop.fine_correction(code[2], t_dco, T_REF / M, fine_step)
        if abs(t_dco - T_REF / M) <= fine_step / 2 or attempt == 1 or not 0 <= f_new <= 127:
            break
        code = (code[0], code[1], f_new)
    spice.emit("pass1_freq_err_pct", (T_REF / M / t_dco - 1) * 100)
    divr = wave.crossings(t, one["v(xtop.divr)"], vdd / 2, "rise")
    refin_fall = wave.crossings(t, one["v(refin)"], vdd / 2, "fall")
    refck_rise = wave.crossings(t, one["v(refck)"], vdd / 2, "rise")
    usable = divr[divr > ALIGN_AFTER]
    if usable.size == 0 or refin_fall.size != len(LOAD_PULSES) or refck_rise.size != len(LOAD_PULSES):
        spice.fail("pass 1 gave no DIVR edge after the preset settled, or the receiver missed a loading pulse")
    delay = refck_rise[-1] - refin_fall[-1]   # receiver delay, REFIN falling to REFCK rising
    # REFIN's edge is a ramp of EDGE seconds from its start: its middle crosses VDD/2
    t_align = usable[0] - PHASE_ERROR_PS * 1e-12 - delay - EDGE / 2
    falls = [*LOAD_PULSES] + [t_align + k * T_REF for k in range(CYCLES + 1)]
    t_end = falls[-1] + T_REF * 0.9
    two = run(code, falls, t_end, "pass2")
    t = two["time"]
    ref = wave.crossings(t, two["v(refck)"], vdd / 2, "rise")
    ref = ref[ref > t_align]
    div = wave.crossings(t, two["v(xtop.divr)"], vdd / 2, "rise")
    errors = loop.phase_errors(ref, div)
    locked, pp, mean = loop.lock_figures(ref, div, LAST, LOCK_BAND_PS * 1e-12)
    power = loop.average_power(t, two["i(vdd)"], vdd, ref[-LAST], ref[-1])
    np.savetxt(spice.run_dir() / "phase_error_ps.txt", np.column_stack([ref * 1e9, errors * 1e12]),
               fmt="%.4f", header="REFCK rising edge (ns), phase error DIVR - REFCK (ps)")
    spice.emit("preset_r", code[0])
    spice.emit("preset_c", code[1])
    spice.emit("preset_f", code[2])
    spice.emit("refrx_delay_ps", delay * 1e12)
    spice.emit("start_pe_ps", errors[0] * 1e12)
    spice.emit("cycles", len(ref))
    spice.emit("locked", locked)
    spice.emit("pe_pp_ps", pp * 1e12)
    spice.emit("pe_mean_ps", mean * 1e12)
    spice.emit("power_mw", power * 1e3)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, ValueError) as error:
        spice.fail(str(error))
