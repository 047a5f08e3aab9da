import argparse
import json
import os
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import numpy as np  # noqa: E402

from azq import dco, loop, model, spice, wave  # noqa: E402

M_NOMINAL = 16
M_RANGE = range(12, 19)
F_TARGET = 4.0e9
TABLE_CODES = (8, 16, 24, 31)               # besides C = 0; the line's curvature is smooth between these
LOOP_CODES = (16, 31)                       # the loop needs the range search and the operating code
# C = 31 against C = 0 of one range, 0.485 to 0.563 over the corners, with about 7 % either way. A range
# count that takes a range outside these bounds fails the bench rather than use an unswept range.
RATIO_31 = (0.45, 0.60)
# largest step of the transistor DCO runs. At 2 ps the held codes at ff stopped at 9.096 ns under any
# tolerance or shunt tried, and ran through at 1.7 ps.
DCO_STEP = 1.7e-12
FRONT_STEP = 1e-12
METHOD = "gear"                             # trap stopped the DCO's held codes and the settling run
# ideal sources driving gates failed ngspice's branch-current test just after a breakpoint at the
# default abstol of 1 pA, which stopped runs at ff; 1 nA moves the measured period by under 0.02 %
OPTIONS = f"method={METHOD} gminsteps=0 abstol=1e-9 chgtol=1e-15"
SUPPLY_STEP_V = 0.005
# held codes: windows and waits in guessed periods, a guess bounding the period. A window of
# WINDOW holds a whole period of one of the sixteen edge sequences of the eight nodes.
RING_START = 0.4e-9                         # the ring runs from its initial condition by then
FAST_GUESS = 0.6e-9                         # no range's fastest code is below 1.67 GHz
WINDOW = 1.2
CODE_SETTLE = 1.0
RANGE_SETTLE = 2.5                          # R alone changes: the slices settle within two periods
# a switch that closes settles within CLOSE_SETTLE; an opened plate charges to VDD through its bias
# line, which runs the ring fast for about a nanosecond, longer the more units open
CLOSE_SETTLE = 0.5e-9
OPEN_SETTLE, OPEN_PER_LOG = 1.0e-9, 0.15e-9
UP_PERIODS = 16                             # one reference period at 4 GHz, over which the loop holds UP
OPEN_PERIODS = 14                           # fine plates opened: their settling is fitted over this many periods
# A held fine pin on the shared hold driver takes the kick of the switching bit on its gate: at ss the
# plate settling read 33.5 ps with F5 there and 0.0 ps on a driver of its own.
FINE_PINS = tuple(f"F{k}" for k in range(7))

# cold starts: (M, DCO starting phase in cycles, table scale); the scale moves each count's residual
# by a third of a count of 128, and M = 17 covers the late phase with the low scale
COLD = [(12, 0.0, 1.0), (13, 1.37, 0.9974), (14, 2.71, 1.0026), (15, 1.37, 1.0026), (16, 0.0, 1.0),
        (17, 2.71, 0.9974), (18, 0.0, 1.0026)]
T_COLD = 2.2e-6                             # enable to the end: a lock by the 2 us bar, and 50 cycles after it
T_PRESET = 1.6e-6                           # a preset run, from its first aligned reference edge
RIPPLE_V, RIPPLE_HZ = 0.005, 1e6
CARRY_DRIFT_AT = 0.5e-6                     # the supply starts to drift here, after the lock flag
CARRY_SLEW = 0.5                            # DCO drift as a fraction of the tracking integral's slew
# the coarse steps that the carry runs put between the operating code and the one below: the least and
# largest measured at any corner (120.0 and 122.2 LSB), 2 LSB beyond each
CARRY_STEPS = (118.0, 124.2)
FINE_WINDOW = (1, 126)                      # the logic carries when the integral leaves this window
CARRY_START = 4                             # lock point in fine LSB
CARRY_BEYOND = 2                            # LSB that each drift takes the code past the window's edge

LOAD_PULSES = (0.2e-9, 0.6e-9, 1.0e-9, 1.4e-9)   # release the logic's reset and load the preset
# reference source's 0-100 % edge. At ff, decks with the refrx stopped within 10 ps after the end of
# a 30 ps ramp (held codes, settling run, whole top), and the held codes ran through at 60 ps.
REF_EDGE = 60e-12
START_PE = 15e-12                           # settling run: DCO late by this much at the first edge
AGREE_STEP = 8                              # fine LSB
AGREE_CYCLES = 10
KI_TRACK = 3 / 64                           # the logic's nominal tracking Ki at tt (LSB a cycle)
KI_SEL_TRACK = 0                            # ki_sel of the logic: nominal tracking Ki
KI_SEL_AGREE = 3                            # ki_sel of the ten-cycle runs: 1/4 LSB at the logic's KI_REF
# a settling run without a lock flag ends here (reference cycles), and a lock flag after it misses
SETTLE_FLAG_LIMIT = 170
# the settling run ends this long after the lock flag: two periods of the longest limit cycle that the
# lock rule (sign runs of 8 at most) lets through, and 8 cycles of margin
AFTER_LOCK = 40 * 4e-9
SETTLE_CHUNK = 20e-9
SETTLE_STEP = 1e-12                         # the refrx's snap through 50 ohm stopped 2 ps runs
DECK_STEP = DCO_STEP                         # the whole top at ff stopped at its first REFIN edge at 2 ps
PASS1_END = 7.0137e-9                        # not on a round time: a run ending on one stopped at its last step
PASS1_SETTLED = 3.0e-9                      # the preset code has reached the DCO and its plates settled
# the ten cycles are read once the first pass shows the ring settled: every 1 ns window after that
# within a tenth of Df_P of the last one
SETTLE_WINDOW = 1e-9
SETTLE_TOLERANCE = 0.1
FULL_CYCLES = 320                           # whole loop: the preset start's lock flag needs 120-200 cycles
FULL_CHUNK = 20e-9                          # whole loop: partial waveform written this often


def log(text):
    print(text, flush=True)


# transistor blocks at the corner

def _segments(plan):
    """Back-to-back segments from [(code, period guess, wait in s, window periods)], the first
    starting once the ring runs."""
    segs, t = [], RING_START
    for code, guess, wait, window in plan:
        r, c, f, up = code[:4]
        seg = dco.Segment(r, c, f, up, t, t + wait + window * guess, wait, code[4] if len(code) > 4 else 0.0)
        seg.guess = guess
        segs.append(seg)
        t = seg.t1
    return segs


def units_opened(before, after):
    """Coarse units whose switches open from code C before to code C after."""
    return sum(1 << k for k in range(5) if before >> k & 1 and not after >> k & 1)


def chain_order(codes, start):
    """codes in an order that opens switches as seldom as possible, from code start: each next code
    holds every bit of the one before where one can, the least such code first."""
    left, order, now = set(codes), [], start
    while left:
        closing = [c for c in left if c & now == now]
        now = min(closing) if closing else min(left, key=lambda c: (units_opened(now, c), c))
        order.append(now)
        left.remove(now)
    return order


def code_wait(guess, before, after):
    """Wait after a change of coarse code within a range."""
    opened = units_opened(before, after)
    if opened:
        return max(CODE_SETTLE * guess, OPEN_SETTLE + OPEN_PER_LOG * np.log(opened))
    return max(CODE_SETTLE * guess, CLOSE_SETTLE)


def dco_deck(segs, vdd, t_end, name, divider, step=DCO_STEP, own=()):
    """The transistor DCO holding each segment's code: code pins through two inverters of ours (pins
    that hold one level through the deck share one, unless named in own), its own supply, the obufs'
    input stages on P0, P2, P4, P6, and on P1 either the divider (M = 16, reset released at 1 ns) or the
    reader dummy that the DCO's own P3, P5 and P7 carry."""
    waves, supply = dco.pin_waves(segs, vdd)
    lines = [spice.deck_head(f"dco held codes, {name}").rstrip(),
             ".subckt pll_drive A Y VDD VSS",
             "Nn1 m A VSS VSS nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n",
             "Np1 m A VDD VDD pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n",
             "Nn2 Y m VSS VSS nmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=244n pdej=244n",
             "Np2 Y m VDD VDD pmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=244n pdej=244n",
             "Cm m VSS {0.15f*cscale*wire}",
             ".ends pll_drive",
             "Vvdd vdd 0 {vdd}",
             f"Vdco vddd 0 {model.pwl(supply)}"]
    nets = {}
    for pin in dco.PINS:
        if len(waves[pin]) == 1 and pin not in own:
            net = "hold_hi" if waves[pin][0][1] > vdd / 2 else "hold_lo"
            if net not in nets.values():
                lines += [f"V{net} s{net} 0 {waves[pin][0][1]:.4g}", f"Xdrv{net} s{net} {net} vdd 0 pll_drive"]
        else:
            net = pin
            source = model.pwl(waves[pin]) if len(waves[pin]) > 1 else f"{waves[pin][0][1]:.4g}"
            lines += [f"V{pin} s{pin} 0 {source}", f"Xdrv{pin} s{pin} {pin} vdd 0 pll_drive"]
        nets[pin] = net
        lines.append(f"Cw{pin} {net} 0 {{1f*cscale*wire}}")
    lines.append("Xdco vddd 0 " + " ".join(nets[pin] for pin in dco.PINS) + " P0 P1 P2 P3 P4 P5 P6 P7 dco")
    lines += [f"Cwp{k} P{k} 0 {{1f*cscale*wire}}" for k in range(8)]
    # each buffer's input stage, as the block's own dummy stands for it on P3, P5 and P7
    lines += dco.reader_lines("P", "vdd", divider_stage=False)
    saved = [f"v({n})" for n in dco.READ] + ["i(Vdco)"]
    if divider:
        lines += [f"Vm{k} M{k} 0 {vdd * ((M_NOMINAL >> k) & 1):.4g}" for k in range(5)]
        lines += [f"Vrst srst 0 pwl(0 {vdd:.4g} 1n {vdd:.4g} 1.02n 0)",
                  "Xdrvrst srst RST vdd 0 pll_drive",
                  "Xdiv vdd 0 P1 M0 M1 M2 M3 M4 0 RST DIV DIV4 DIVR DIVRB divider",
                  "Nbn di DIVRB 0 0 nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ the bbpd's input inverters",
                  "Nbp di DIVRB vdd vdd pmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=244n pdej=244n",
                  "Nbn2 dbi DIVR 0 0 nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n",
                  "Nbp2 dbi DIVR vdd vdd pmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=244n pdej=244n",
                  "Nln ld DIV 0 0 nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ logic input",
                  "Nlp ld DIV vdd vdd pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n"]
        lines += [f"Cw{n} {n} 0 {{1f*cscale*wire}}" for n in ("DIV", "DIV4", "DIVR", "DIVRB", "RST")]
        saved += ["v(DIV)", "v(DIVR)"]
    else:
        lines.append("Xrd1 P1 vdd 0 dco_reader")
    lines += [f".ic v(P0)=0 v(P4)={vdd:.4g}",
              f".option {OPTIONS}",
              f".tran 1p {t_end:.6e} 0 {step:.3g} uic",
              ".control", "set num_threads=1", "run", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {name}.dat " + " ".join(saved), f"echo {spice.DONE_MARK}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def hold_codes(folder, plan, name, divider=False, own=()):
    """Run the held codes of plan in one transient; return the segments with their frequencies, read
    from whole periods of every node, and the waveforms."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    segs = _segments(plan)
    before = child_seconds()
    spice.run(dco_deck(segs, vdd, segs[-1].t1, name, divider, own=own), folder, name)
    log(f"{name}: {len(segs)} held codes, {segs[-1].t1 * 1e9:.2f} ns in {child_seconds() - before:.0f} s")
    names = [f"v({n})" for n in dco.READ] + (["v(DIV)", "v(DIVR)"] if divider else [])
    w = wave.read_wrdata(folder / f"{name}.dat", names)
    (folder / f"{name}.dat").unlink()
    nodes = [w[f"v({n})"] for n in dco.READ]
    for s in segs:
        period = model.whole_period(w["time"], nodes, s.t0 + s.settle, s.t1, vdd)
        if period > s.guess:
            raise model.ModelError(f"R {s.r} C {s.c} F {s.f}: the period {period * 1e12:.1f} ps exceeds its "
                                   f"guess {s.guess * 1e12:.1f} ps, so its waits were short")
        s.freq = 1.0 / period
    return segs, w


def measure_dco(folder, table_codes, supply, every_range=True, fine_drivers=False):
    """C = 0 of every range, then the coarse sweep at table_codes, then at the code nearest 4 GHz the
    local fine gain, the proportional step, the supply gain (supply), the plates' settling and the
    divider's delays. The other ranges' fine gain and proportional step are the operating range's,
    scaled by their coarse step. every_range = False sweeps only the ranges that the range count can
    take for M = 12..18, and C = 31 alone of the others; fine_drivers gives every fine pin of the
    local deck a driver of its own."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    fast, _ = hold_codes(folder, [((r, 0, 0, 1), FAST_GUESS, CODE_SETTLE * FAST_GUESS, WINDOW)
                                  for r in (3, 2, 1, 0)], "dco_fast")
    t0 = {s.r: 1 / s.freq for s in fast}

    def guess(r, c):
        return 1.1 * t0[r] * (1 + 1.2 * c / 31)

    swept = list(range(4))
    if not every_range:
        swept = sorted(model.counted_ranges({r: 1 / t0[r] for r in range(4)}, RATIO_31, M_RANGE))
    # each range starts at the code where the one before ended, so that R alone changes there; the
    # ranges held at C = 31 alone come last, reached by closing switches
    plan, last = [], 0
    for r in swept + [r for r in range(4) if r not in swept]:
        codes_r = chain_order(table_codes, last) if r in swept else [31]
        for k, c in enumerate(codes_r):
            if not plan:
                wait = 2 * CODE_SETTLE * guess(r, c)
            elif k:
                wait = code_wait(guess(r, c), last, c)
            elif c == last:
                wait = RANGE_SETTLE * guess(r, c)
            else:
                wait = max(RANGE_SETTLE * guess(r, c), code_wait(guess(r, c), last, c))
            plan.append(((r, c, 0, 1), guess(r, c), wait, WINDOW))
            last = c
    segs, _ = hold_codes(folder, plan, "dco_table")
    got = {(s.r, s.c): s.freq for s in segs} | {(s.r, 0): s.freq for s in fast}
    tables = {}
    for r in range(4):
        codes = (0, *table_codes) if r in swept else (0, 31)
        tables[r] = (list(codes), [got[r, c] for c in codes], 0, 1)
        log(f"range {r}: " + ", ".join(f"C = {c} {f / 1e9:.4f} GHz" for c, f in zip(*tables[r][:2])))
    f31 = {r: got[r, 31] for r in range(4)}
    missed = {m: model.range_taken(f31, m * model.F_REF) for m in M_RANGE} if not every_range else {}
    missed = {m: r for m, r in missed.items() if r not in swept}
    if missed:
        raise model.ModelError(f"the range count takes ranges that were not swept (M: range) {missed}; "
                               f"C = 31 lies outside {RATIO_31} of C = 0 there")

    coarse = {r: (1 / got[r, 31] - 1 / got[r, 0]) / 31 for r in range(4)}
    r4 = model.range_taken(f31, F_TARGET)
    t_line = 1 / got[r4, 0] + coarse[r4] * np.arange(32)
    c4 = int(np.argmin(np.abs(t_line - 1 / F_TARGET)))
    if abs(t_line[c4] - 1 / F_TARGET) >= coarse[r4]:
        raise ValueError(f"range {r4}, which the range count takes, does not reach 4 GHz")
    t4 = 1.1 / F_TARGET
    # F = 32 to 96 gives the fine gain and, from every edge after the step, the plates' settling; UP
    # then rises at F = 96; F = 96 to 32 opens bit 6 alone to show the settling of floating plates
    plan = [((r4, c4, 32, 0), t4, 3.0 * t4, 2.0), ((r4, c4, 96, 0), t4, 3.0 * t4, 5.0),
            ((r4, c4, 96, 1), t4, t4, UP_PERIODS), ((r4, c4, 32, 1), t4, 0.0, OPEN_PERIODS)]
    if supply:
        plan += [((r4, c4, 32, 1, dv), t4, 1.5 * t4, 3.0) for dv in (-SUPPLY_STEP_V, SUPPLY_STEP_V)]
    segs, w = hold_codes(folder, plan, "dco_local", divider=True, own=FINE_PINS if fine_drivers else ())
    k_local = (segs[0].freq - segs[1].freq) / 64
    p0 = wave.crossings(w["time"], w["v(P0)"], vdd / 2, "rise")
    t_open = segs[3].t0 + dco.EDGE_S
    p_open, short, tau_open = model.opening_settling(p0[(p0 >= t_open) & (p0 < segs[3].t1)], t_open)
    kfo, tfo = short / (1 / segs[1].freq - p_open), tau_open
    dfp = segs[2].freq - segs[1].freq
    # the loop bench holds its supply, so the supply gain stays unused there
    ksup = (segs[5].freq - segs[4].freq) / (2 * SUPPLY_STEP_V) / segs[3].freq if supply else 0.0
    tplate = model.plate_settling(p0[p0 < segs[1].t1], segs[1].t0 + 25e-12, 1 / segs[0].freq)
    fine = {r4: (segs[1].freq, k_local)}
    prop = {r4: (segs[1].freq, dfp)}
    for r in range(4):
        mid = got.get((r, 16), 1 / (1 / got[r, 0] + 16 * coarse[r]))
        ratio = coarse[r] / coarse[r4] * (mid / segs[1].freq) ** 2
        if r not in fine:
            fine[r] = (mid, k_local * ratio)
        if r not in prop:
            prop[r] = (mid, dfp * ratio)
    local = {"r": r4, "c": c4, "f": 32, "freq": segs[0].freq}
    log(f"code nearest 4 GHz: R {r4} C {c4}; local K_F {k_local / 1e6:.4f} MHz/LSB, Df_P {dfp / 1e6:.4f} MHz, "
        f"supply {ksup * F_TARGET / 1e9:.3f} MHz/mV, plate settling {tplate * 1e12:.1f} ps; opened fine plates "
        f"{kfo * 100:+.2f} % of their load, settling with {tfo * 1e9:.2f} ns")

    t = w["time"]
    p1 = wave.crossings(t, w["v(P1)"], vdd / 2, "rise")
    divr = wave.crossings(t, w["v(DIVR)"], vdd / 2, "rise")
    div = wave.crossings(t, w["v(DIV)"], vdd / 2, "rise")
    divr, div = divr[divr > segs[0].t0], div[div > segs[0].t0]
    period = 1 / F_TARGET
    if divr.size < 2:
        raise model.ModelError("fewer than two DIVR edges in the divider's window")
    # the last edge can fall at the very end of the record, so the one before it is timed
    delays = {"tdivr": model.follow_delays(p1, divr, period), "tdiv": model.follow_delays(p1, div, period),
              "divr_edge": model.edge_time(t, w["v(DIVR)"], vdd, divr[-2])}
    log(f"divider: P1 to DIVR {delays['tdivr'] * 1e12:.1f} ps, to DIV {delays['tdiv'] * 1e12:.1f} ps, "
        f"DIVR edge {delays['divr_edge'] * 1e12:.1f} ps")
    return {"tables": tables, "fine": fine, "prop": prop, "ksup": ksup, "tplate": tplate, "local": local,
            "op": (r4, c4), "k_f": k_local, "dfp": dfp, "kfo": kfo, "tfo": tfo} | delays


def frontend_deck(vdd, divr_edge, offsets, t_end):
    """refrx from a 50 ohm source into the bbpd, D rising at the given offsets (s) from each REFIN fall."""
    ref = [(0.0, vdd)]
    d = [(0.0, 0.0)]
    for k, off in enumerate(offsets):
        t = 1e-9 + k * model.T_REF
        ref += [(t, vdd), (t + REF_EDGE, 0.0), (t + model.T_REF / 2, 0.0), (t + model.T_REF / 2 + REF_EDGE, vdd)]
        rise = t + REF_EDGE / 2 + 25e-12 + off
        d += [(rise - divr_edge / 2, 0.0), (rise + divr_edge / 2, vdd),
              (rise + model.T_REF / 2, vdd), (rise + model.T_REF / 2 + divr_edge, 0.0)]
    db = [(t, vdd - v) for t, v in d]
    lines = [spice.deck_head("refrx into the bbpd").rstrip(),
             "Vdd vdd 0 {vdd}",
             f"Vref src 0 {model.pwl(ref)}", "Rref src in 50",
             f"Vd d 0 {model.pwl(d)}", f"Vdb db 0 {model.pwl(db)}",
             "Xrx vdd 0 in ck refrx",
             "Xpd vdd 0 ck d db up upb bbpd",
             "Nlcn lck ck 0 0 nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ logic clock input",
             "Nlcp lck ck vdd vdd pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n",
             "Xupl up ubias 0 dco_replica $ the DCO's own loads on UP and UPB",
             "Nupl ubias up vdd vdd pmos_lvt l=20n nfin=8 asej=3672a adej=3672a psej=488n pdej=488n",
             "Xupbl upb ubbias 0 dco_replica",
             "Nupbl ubbias upb vdd vdd pmos_lvt l=20n nfin=8 asej=3672a adej=3672a psej=488n pdej=488n",
             "Cwub ubias 0 {0.15f*cscale*wire}", "Cwubb ubbias 0 {0.15f*cscale*wire}",
             "Nlun lu up 0 0 nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ logic input",
             "Nlup lu up vdd vdd pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n"]
    for node in ("in", "ck", "d", "db", "up", "upb"):
        lines.append(f"Cw{node} {node} 0 {{1f*cscale*wire}}")
    lines += [f".option {OPTIONS}",
              f".tran 1p {t_end:.4e} 0 {FRONT_STEP:.3g}",
              ".control", "run", "set wr_singlescale", "set wr_vecnames",
              "wrdata frontend.dat v(ck) v(up)", f"echo {spice.DONE_MARK}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure_frontend(folder, divr_edge):
    """REFCK rising to UP's change at mid-supply, both ways, from D edges 20 ps either side."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    offsets = [20e-12, -20e-12] * 2
    t_end = 1e-9 + len(offsets) * model.T_REF
    before = child_seconds()
    spice.run(frontend_deck(vdd, divr_edge, offsets, t_end), folder, "frontend")
    log(f"frontend: {t_end * 1e9:.1f} ns in {child_seconds() - before:.0f} s")
    w = wave.read_wrdata(folder / "frontend.dat", ["v(ck)", "v(up)"])
    ck = wave.crossings(w["time"], w["v(ck)"], vdd / 2, "rise")
    up = wave.crossings(w["time"], w["v(up)"], vdd / 2, "both")
    delays = []
    for t in ck[1:]:
        later = up[(up > t) & (up < t + 1e-9)]
        if later.size != 1:
            raise ValueError(f"UP did not change exactly once after the REFCK edge at {t:.4g} s")
        delays.append(later[0] - t)
    tck2up = float(np.mean(delays))
    up_edge = model.edge_time(w["time"], w["v(up)"], vdd, ck[2] + tck2up)
    log(f"bbpd: REFCK to UP {tck2up * 1e12:.1f} ps (spread {np.ptp(delays) * 1e12:.1f} ps), UP edge {up_edge * 1e12:.1f} ps")
    return tck2up, up_edge


def measure_blocks(work, table_codes, supply, every_range=True, fine_drivers=False):
    start = time.time()
    fit = measure_dco(work / "dco", table_codes, supply, every_range, fine_drivers)
    fit["tck2up"], fit["up_edge"] = measure_frontend(work / "frontend", fit["divr_edge"])
    fit["vdd"] = float(os.environ["SIGNOFF_VDD"])
    names = ["k_f", "dfp", "kfo", "tfo", "tplate", "tck2up", "up_edge", "tdivr", "tdiv", "divr_edge"]
    # the loop bench holds its supply and measures no supply gain, so none is printed as fitted
    if supply:
        names.insert(2, "ksup")
    for name in names:
        spice.emit(f"fit_{name}", fit[name])
    (work / "fit.json").write_text(json.dumps(fit, indent=1, default=float))
    log(f"blocks measured in {(time.time() - start) / 60:.2f} min")
    return fit


def card_for(fit, phase0=0.0, scale=1.0):
    return model.fit_card(fit["tables"], fit["fine"], fit["prop"], fit["ksup"], fit["tplate"], fit["vdd"],
                          (fit["kfo"], fit["tfo"]),
                          phase0=phase0, scale=scale, local=fit["local"])


# model runs

def corner_text():
    header, netlist = spice.corner_files()
    return f'.include "{header}"\n.include "{netlist}"\n'


def behavioural_front(fit, points):
    return model.front_model(points, fit["tck2up"], fit["up_edge"])


def cold_start(work, fit, m, phase0, scale):
    folder = work / f"cold_m{m}_p{phase0:g}_s{scale:g}"
    card = card_for(fit, phase0, scale)[0]
    t_en = 40e-9                                # enable waits until M is registered after reset
    t_end = t_en + T_COLD
    front = behavioural_front(fit, model.reference_points(1e-9, fit["vdd"], t_end))
    start = time.time()
    model.run(folder, corner_text(), card, m, front, fit, t_end, t_en=t_en)
    result = model.analyse(folder, m, need_lock=False)
    result["seconds"] = time.time() - start
    return folder, result


def aligned_run(folder, fit, card, m, preset, pe_start, t_run, front_for, supply=None, t_max=10e-12, pins=False,
                stop_after_lock=None, ki_sel=KI_SEL_TRACK):
    """A preset start whose first sampling edge finds the DCO late by pe_start. The first pass runs the
    same deck with the reference quiet after its loading pulses and gives DIVR's timing; both passes are
    the same circuit up to the first sampling edge. pins: pe_start holds at the BBPD's CK and D pins
    rather than between the logic's REFCK and the divider's DIVR events. Returns (first sampling edge,
    reference edges), both in the chosen pair's times."""
    vdd = fit["vdd"]
    quiet = folder / "pass1"
    t1 = 12e-9
    model.run(quiet, corner_text(), card, m, front_for(LOAD_PULSES, None, t1), fit, t1, t_en=0.1e-9,
              t_rst=0.05e-9, preset=preset, supply=supply, t_max=t_max, ki_sel=ki_sel)
    vcd = model.read_vcd(quiet / "azq_events.vcd")
    divr = model.rises(vcd, "divrpin" if pins else "divr")
    refck = model.rises(vcd, "ckpin" if pins else "refck")
    divr = divr[divr > 8e-9]
    if divr.size == 0 or refck.size != len(LOAD_PULSES):
        raise model.ModelError(f"{quiet}: no DIVR edge after 8 ns, or a loading pulse was missed")
    delay = refck[-1] - LOAD_PULSES[-1]
    t_first = divr[0] - pe_start
    edges = t_first + np.arange(int(t_run / model.T_REF) + 1) * model.T_REF
    t_end = edges[-1] + 0.9 * model.T_REF
    model.run(folder, corner_text(), card, m, front_for(LOAD_PULSES, edges - delay, t_end), fit, t_end,
              t_en=0.1e-9, t_rst=0.05e-9, preset=preset, supply=supply, t_max=t_max,
              stop_after_lock=stop_after_lock, pin_edges=edges if pins else None, ki_sel=ki_sel)
    return t_first, edges


class ModelFront:
    """The behavioural reference and BBPD: REFCK follows the source's rising edges."""

    def __init__(self, fit):
        self.fit = fit

    def __call__(self, loading, aligned, t_end):
        points = model.reference_points(0, self.fit["vdd"], t_end, loading=loading,
                                        aligned=[] if aligned is None else aligned)
        return behavioural_front(self.fit, points)


def preset_code(fit, table, tf, period):
    r = fit["op"][0]
    found = model.code_for(table, tf, r, period)
    if found is None:
        raise model.ModelError(f"range {r} does not reach {1 / period / 1e9:.4f} GHz")
    return r, found[0], int(round(found[1]))


def carry_run(work, fit, step_lsb):
    """Locked CARRY_START LSB above the floor of the fine window, with the coarse step below the
    operating code set to step_lsb, the DCO's supply drifts down until the loop carries C down one
    step and then up until it carries back. The table is scaled (by less than a coarse step) to put
    the lock point there. Returns the peak-to-peak phase error from the middle of the lock to the end."""
    _, table, tf, _ = card_for(fit)
    r = fit["op"][0]
    target = M_NOMINAL * model.F_REF
    c, _ = model.code_for(table, tf, r, 1 / target)
    scale = (1 / target) / (table[r][c] + CARRY_START * tf[r])
    if not 0.97 < scale < 1.03 or c == 0:
        raise model.ModelError(f"the carry run needs a table scale of {scale} at C = {c}")
    _, table, tf, tp = card_for(fit, scale=scale)
    measured = (table[r][c] - table[r][c - 1]) / tf[r]
    table[r][c - 1] = table[r][c] - step_lsb * tf[r]
    card = model.card(table, tf, tp, fit["ksup"], fit["tplate"], fit["vdd"], (fit["kfo"], fit["tfo"]))
    code = (r, c, CARRY_START)

    # down past the floor, then up past the top from where the landing leaves F
    down = CARRY_START - FINE_WINDOW[0] + CARRY_BEYOND
    up = FINE_WINDOW[1] + 1 - (CARRY_START - down + step_lsb) + CARRY_BEYOND
    rate = CARRY_SLEW * KI_TRACK * fit["k_f"] * model.F_REF
    volts = fit["k_f"] / target / fit["ksup"]
    t_down, t_up = down * fit["k_f"] / rate, up * fit["k_f"] / rate
    # the supply's times count from the run's own start; the aligned edges begin near 10 ns
    t0 = 10e-9 + CARRY_DRIFT_AT
    supply = [(0, fit["vdd"]), (t0, fit["vdd"]), (t0 + t_down, fit["vdd"] - down * volts),
              (t0 + t_down + t_up, fit["vdd"] + (up - down) * volts)]
    folder = work / f"carry_{step_lsb:g}"
    t_first, edges = aligned_run(folder, fit, card, M_NOMINAL, code, 0.0, CARRY_DRIFT_AT + t_down + t_up + 0.3e-6,
                                 ModelFront(fit), supply=supply)
    vcd = model.read_vcd(folder / "azq_events.vcd")
    coarse = [(t, v) for t, v in model.bus_changes(vcd, model.C_BITS) if t > t_first + 0.1e-6]
    log(f"carry run at a step of {step_lsb:g} LSB (the fit's {measured:.1f}): table scale {scale:.5f}, drift "
        f"{down} LSB down over {t_down * 1e6:.2f} us, {up:.1f} LSB up over {t_up * 1e6:.2f} us; C from {c}: "
        + ", ".join(f"{v} at {(t - t_first) * 1e6:.3f} us" for t, v in coarse))
    values = [v for _, v in coarse]
    if c - 1 not in values or c not in values[values.index(c - 1):]:
        raise model.ModelError(f"the carry run at {step_lsb:g} LSB did not carry down and back up: no carry to judge")
    if values != [c - 1, c]:
        log(f"carry run at {step_lsb:g} LSB: C moved other than down one step and back")
    judged = edges[edges > t_first + CARRY_DRIFT_AT / 2]
    pe = model.phase_error(judged, model.rises(vcd, "divr"))
    t_down = coarse[values.index(c - 1)][0]
    t_up = next(t for t, v in coarse if t > t_down and v == c)
    first = judged < (t_down + t_up) / 2
    log(f"carry run at {step_lsb:g} LSB: {np.ptp(pe[first]) * 1e12:.2f} ps up to the middle between the carries, "
        f"{np.ptp(pe[~first]) * 1e12:.2f} ps after it")
    model.prune(folder)
    return float(np.ptp(pe)) * 1e12


def ripple_run(work, fit):
    card, table, tf, _ = card_for(fit)
    code = preset_code(fit, table, tf, 1 / (M_NOMINAL * model.F_REF))
    t_on = 10e-9 + 0.3e-6
    t_stop = t_on + 1.3e-6
    supply = [(0, fit["vdd"]), (t_on, fit["vdd"])]
    for t in np.arange(0, t_stop - t_on, 5e-9):
        supply.append((t_on + t, fit["vdd"] + RIPPLE_V * np.sin(2 * np.pi * RIPPLE_HZ * t)))
    folder = work / "ripple"
    t_first, edges = aligned_run(folder, fit, card, M_NOMINAL, code, 0.0, t_stop - 10e-9, ModelFront(fit),
                                 supply=supply)
    vcd = model.read_vcd(folder / "azq_events.vcd")
    judged = edges[edges > t_on]
    pe = model.phase_error(judged, model.rises(vcd, "divr"))
    return float(np.ptp(pe)) * 1e12


def jitter(work, fit, locked_pe):
    """Integrated jitter by source from the noise budget, at the code nearest 4 GHz."""
    from azq import noise
    _, table, tf, _ = card_for(fit)
    code = preset_code(fit, table, tf, 1 / F_TARGET)
    header, netlist = spice.corner_files()
    budget = noise.jitter_budget(work / "noise", header, netlist, code, F_TARGET, locked_pe, fit["k_f"],
                                 fit["dfp"], KI_TRACK, m=M_NOMINAL, f_ref_hz=model.F_REF)
    return {"jitter_ps": budget["jitter_ps"]} | {f"jitter_{k}_ps": v for k, v in budget["sources"].items()}


def bench_model(work):
    start = time.time()
    fit = measure_blocks(work, TABLE_CODES, True, every_range=False, fine_drivers=True)
    results = {}
    for m, phase0, scale in COLD:
        folder, r = cold_start(work, fit, m, phase0, scale)
        results[(m, phase0, scale)] = r
        lock = f"lock {r['lock_us']:.3f} us" if r["lock_us"] is not None else f"NO LOCK ({r['lock_error']})"
        log(f"M {m}, phase {phase0:g}, scale {scale:g}: estimate {r['est_err_pct']:+.3f} % "
            f"(line alone {r['fit_err_pct']:+.3f} %), {lock}, {r['seconds']:.0f} s")
        if (m, phase0, scale) == (M_NOMINAL, 0.0, 1.0) and r["lock_us"] is not None:
            locked_pe = model.locked_phase_error(folder, r)
            (work / "locked_pe_ps.txt").write_text("\n".join(f"{v * 1e12:.4f}" for v in locked_pe) + "\n")
        if (m, phase0, scale) != (M_NOMINAL, 0.0, 1.0) and r["lock_us"] is not None:
            model.prune(folder)
    (work / "cold_starts.json").write_text(json.dumps(
        [dict(r, phase=p, scale=s) for (m, p, s), r in results.items()], indent=1, default=float))
    worst_est = model.worst({k: r["est_err_pct"] for k, r in results.items()})
    log(f"worst estimate at M {worst_est[0][0]}, phase {worst_est[0][1]:g}, scale {worst_est[0][2]:g}")
    spice.emit("est_err_pct", abs(worst_est[1]))
    spice.emit("m_run", len({k[0] for k in results}))
    unlocked = [k for k, r in results.items() if r["lock_us"] is None]

    # a cold start without lock counts as its whole run, over the bar, so the row fails on its figure
    if unlocked:
        log("no lock at (M, phase, scale) " + ", ".join(map(str, unlocked)))
    worst_lock = model.worst_lock({k: r["lock_us"] for k, r in results.items()}, T_COLD * 1e6)
    log(f"slowest lock at M {worst_lock[0][0]}, phase {worst_lock[0][1]:g}, scale {worst_lock[0][2]:g}")
    spice.emit("lock_us", worst_lock[1])

    carries = {step: carry_run(work, fit, step) for step in CARRY_STEPS}
    log("carry runs: " + ", ".join(f"{pp:.2f} ps at {step:g} LSB" for step, pp in carries.items()))
    spice.emit("carry_pe_pp_ps", max(carries.values()))
    spice.emit("ripple_pp_ps", ripple_run(work, fit))
    if spice.corner_name() == "tt":
        if (M_NOMINAL, 0.0, 1.0) in unlocked:
            log(f"no noise budget: the M = {M_NOMINAL} cold start has no lock to take its phase error from")
        else:
            pe = np.loadtxt(work / "locked_pe_ps.txt") * 1e-12
            budget = jitter(work, fit, pe)
            for name, value in budget.items():
                spice.emit(name, value)
    log(f"bench minutes {(time.time() - start) / 60:.2f}")



# loop: the two-run substitute

class TransistorFront:
    """The transistor refrx and bbpd; REFIN falls (REFCK rises) at each given time."""

    def __init__(self, fit):
        self.fit = fit

    def __call__(self, loading, aligned, t_end):
        vdd = self.fit["vdd"]
        return model.front_transistors(refin_points(loading, aligned, vdd, t_end), self.fit["divr_edge"], vdd)


def refin_points(loading, aligned, vdd, t_end):
    """REFIN high at rest, falling through mid-supply at each time: 0.2 ns low for a loading pulse, half
    a period for an aligned edge."""
    points = [(0.0, vdd)]
    for k, t in enumerate([*loading] + ([] if aligned is None else [*aligned])):
        low = 0.2e-9 if k < len(loading) else model.T_REF / 2
        points += [(t - REF_EDGE / 2, vdd), (t + REF_EDGE / 2, 0.0), (t + low - REF_EDGE / 2, 0.0),
                   (t + low + REF_EDGE / 2, vdd)]
    # the source runs past the end, so that no breakpoint falls on it
    points.append((max(t_end, points[-1][0]) + 1e-9, vdd))
    return points


def settling_run(work, fit, code, start_pe=START_PE, to_flag=False):
    """Run 1: the fitted DCO and divider with the transistor refrx and bbpd and the logic, from the
    logic's own code with the DCO late by start_pe at the bbpd's pins, until the lock flag and
    AFTER_LOCK after it, or only until the flag (to_flag). Returns (locked, pe_pp in ps, limit-cycle
    period, lock flag in reference cycles from the first sampling edge); to_flag gives only the last."""
    card = card_for(fit)[0]
    tag = "settle" if start_pe > 0 else "settle_early"
    length = SETTLE_FLAG_LIMIT * model.T_REF + (0 if to_flag else AFTER_LOCK)
    folder = work / tag
    stop = (SETTLE_CHUNK, 0.0 if to_flag else AFTER_LOCK)
    try:
        t_first, edges = aligned_run(folder, fit, card, M_NOMINAL, code, start_pe, length, TransistorFront(fit),
                                     t_max=SETTLE_STEP, pins=True, stop_after_lock=stop)
    except spice.SimError:
        # keep what the run gave before it stopped, for the record, if it got past two cycles
        try:
            save_settle(work, model.read_vcd(folder / "azq_events.vcd"), 8e-9, tag)
        except (model.ModelError, ValueError):
            pass
        raise
    vcd = model.read_vcd(folder / "azq_events.vcd")
    ref, div = loop.pin_edges(spice.measures((folder / "azq_model.log").read_text()), edges.size)
    pe = save_settle_pins(work, ref, div, tag)
    lock_t, lock_v = vcd["lock"]
    t_lock = loop.lock_flag_time(lock_t, lock_v)
    # the flag's cycle is that of the last sampling edge before it, the first edge being cycle 0
    flag = None if t_lock is None else int(np.count_nonzero(ref < t_lock)) - 1
    log(f"settling run: start {pe[0] * 1e12:+.1f} ps at the bbpd, lock flag "
        + ("never rose" if t_lock is None else f"at {(t_lock - ref[0]) * 1e6:.3f} us, cycle {flag}"))
    model.prune(folder)
    if to_flag:
        return flag
    if t_lock is not None:
        (work / "settle_lock_ns.txt").write_text(f"{(t_lock - ref[0]) * 1e9:.3f}\n")
    if t_lock is None:
        tail = pe[-64:]
        return 0, float(np.ptp(tail)) * 1e12, None, None
    after = ref >= t_lock
    period = loop.limit_cycle_period(ref[after], pe[after])
    # one D crossing is read for each sampling edge, so slips are counted on every DIVR event
    slipped = loop.cycle_slips(ref, model.rises(vcd, "divrpin"), t_lock)
    log(f"settling run: limit cycle {period * 1e9:.1f} ns, {(ref[-1] - t_lock) / period:.1f} periods judged, "
        f"{slipped} slips")
    return int(slipped == 0), float(np.ptp(pe[after])) * 1e12, period, flag


def save_settle_pins(work, ref, div, tag="settle"):
    """Phase error at the bbpd's pins from their interpolated analog crossings, written to
    TAG_pe_ps.txt."""
    pe = loop.phase_errors(ref, div)
    np.savetxt(work / f"{tag}_pe_ps.txt", np.column_stack([(ref - ref[0]) * 1e9, pe * 1e12]),
               fmt="%.4f", header="time from the first sampling edge (ns), DIVR - CK at the bbpd's pins (ps), "
                                  "interpolated analog crossings")
    return pe


def save_settle(work, vcd, t_from, tag="settle"):
    """Phase error at the bbpd's pins (DIVR against CK) by reference cycle, written to TAG_pe_ps.txt."""
    ref = model.rises(vcd, "ckpin")
    ref = ref[ref >= t_from][:-1]
    div = model.rises(vcd, "divrpin")
    pe = loop.phase_errors(ref, div)
    np.savetxt(work / f"{tag}_pe_ps.txt", np.column_stack([(ref - ref[0]) * 1e9, pe * 1e12]),
               fmt="%.4f", header="time from the first sampling edge (ns), DIVR - CK at the bbpd's pins (ps)")
    return ref, div, pe


TOP_CODES = ["EN", "R0", "R1", "C0", "C1", "C2", "C3", "C4", "F0", "F1", "F2", "F3", "F4", "F5", "F6",
             "M0", "M1", "M2", "M3", "M4", "CNT", "RST", "SEL0", "SEL1", "CHOP", "DCLK"]
TRIMS = [f"T{p}{i}" for p in "ABCD" for i in range(5)]
TRIM_MID = 16
DIN = ["clk", "rst_n", "enable", "start", "m0", "m1", "m2", "m3", "m4", "preset", "pr0", "pr1",
       "pc0", "pc1", "pc2", "pc3", "pc4", "pf0", "pf1", "pf2", "pf3", "pf4", "pf5", "pf6", "up", "div", "div4",
       "ki0", "ki1"]
DOUT = ["dco_en", "r0", "r1", "c0", "c1", "c2", "c3", "c4", "f0", "f1", "f2", "f3", "f4", "f5", "f6",
        "cnt", "div_rst", "lock", "err_m", "err_cal", "busy", "s0", "s1", "s2", "s3"]
DECK_SAVE = ["v(REFCK)", "v(UP)", "v(xtop.divr)", "v(xtop.p0)", "v(xtop.p1)", "i(Vdd)", "v(a_lock)"] + [f"v(a_F{k})" for k in range(7)]
FULL_SAVE = ["v(REFCK)", "v(xtop.divr)", "v(a_lock)"]


def logic_drive(folder, vdd):
    """Switching resistance of the output stage of a small standard-cell buffer of the kit (BUFx2: 6 fins
    each way) at the corner, from the saturation currents of its devices at full gate and drain drive."""
    deck = [spice.deck_head("logic output stage").rstrip(),
            "Vg g 0 {vdd}", "Vdn dn 0 {vdd}", "Vdp dp 0 0", "Vs vs 0 {vdd}",
            "Nn dn g 0 0 nmos_lvt l=20n nfin=6 asej=2754a adej=2754a psej=366n pdej=366n", "Np dp 0 vs vs pmos_lvt l=20n nfin=6 asej=2754a adej=2754a psej=366n pdej=366n",
            ".control", "op", "let idn = abs(i(Vdn))", "let idp = abs(i(Vdp))", "print idn idp",
            f"echo {spice.DONE_MARK}", ".endc", ".end"]
    found = spice.measures(spice.run("\n".join(deck) + "\n", folder, "drive"))
    if not {"idn", "idp"} <= set(found):
        raise spice.SimError(f"the driver's currents were not printed; see {folder / 'drive.log'}")
    return loop.switching_resistance(vdd, found["idn"], found["idp"])


def top_deck(code, refin, t_end, tag, vdd, save=DECK_SAVE, chunk=None, r_drive=None, ki_sel=KI_SEL_TRACK):
    """The whole loop top on transistors with the logic in d_cosim, from a preset code. Every logic
    output reaches its pin through r_drive and 1 fF of wire, as from a standard-cell driver."""
    if r_drive is None or not r_drive > 0:
        raise ValueError(f"the logic's driver resistance must be positive, not {r_drive}")
    r, c, f = code
    din = {"clk": "d_refck", "rst_n": "d_rstn", "enable": "d_one", "start": "d_zero", "preset": "d_one",
           "up": "d_up", "div": "d_div", "div4": "d_div4"}
    for name, value, width in (("m", M_NOMINAL, 5), ("pr", r, 2), ("pc", c, 5), ("pf", f, 7), ("ki", ki_sel, 2)):
        for k in range(width):
            din[f"{name}{k}"] = "d_one" if (value >> k) & 1 else "d_zero"
    drive = {"EN": "dco_en", "R0": "r0", "R1": "r1", "CNT": "cnt", "RST": "div_rst"}
    drive |= {f"C{k}": f"c{k}" for k in range(5)} | {f"F{k}": f"f{k}" for k in range(7)}
    nodes = ["VDD", "0", "REFIN"]
    for pin in TOP_CODES:
        if pin in drive:
            nodes.append(f"a_{pin}")
        elif pin.startswith("M"):
            nodes.append("VDD" if (M_NOMINAL >> int(pin[1])) & 1 else "0")
        else:
            nodes.append("0")                                   # duty detector idle
    nodes += ["VDD" if (TRIM_MID >> int(t[2])) & 1 else "0" for t in TRIMS]
    nodes += ["REFCK", "UP", "DIV", "DIV4", "CK0", "CK90", "CK180", "CK270", "DCDOUT"]
    analog_in = [f"a_{pin}" for pin in TOP_CODES if pin in drive]
    digital_out = [f"d_{drive[pin]}" for pin in TOP_CODES if pin in drive]
    lines = [spice.deck_head(f"Azorq loop top on transistors, {tag}", ["analog/azorq.sp"]).rstrip(),
             f".option {OPTIONS}",
             "Vdd VDD 0 {vdd}",
             f"Vref REFSRC 0 {model.pwl(refin)}",
             "Rref REFSRC REFIN 50",
             "Xtop " + " ".join(nodes) + " azorq",
             "aadc [REFCK UP DIV DIV4 RSTN] [d_refck d_up d_div d_div4 d_rstn] abridge",
             f".model abridge adc_bridge in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay=1e-12 fall_delay=1e-12",
             f"Vrstn RSTN 0 pwl(0 0 0.05n 0 0.07n {vdd:.4g})",
             "aone d_one dhigh", ".model dhigh d_pullup(load=1e-15)",
             "azero d_zero dlow", ".model dlow d_pulldown(load=1e-15)",
             f"alogic [{' '.join(din[n] for n in reversed(DIN))}] "
             f"[{' '.join('d_' + n for n in reversed(DOUT))}] azlogic",
             f'.model azlogic d_cosim simulation="{model.COSIM}" delay=10e-12',
             f"adac [{' '.join(digital_out)}] [{' '.join(n + '_q' for n in analog_in)}] dbridge",
             *[f"Rq{n} {n}_q {n} {r_drive:.6g}" for n in analog_in],
             *[f"Cw{n} {n} 0 {{1f*cscale*wire}}" for n in analog_in],
             "alock [d_lock] [a_lock] dbridge",
             f".model dbridge dac_bridge out_low=0 out_high={vdd:.4g} t_rise=20e-12 t_fall=20e-12",
             ".control",
             # ngspice drops trtol to 1 in a deck with XSPICE devices; 2 takes about a fifth fewer
             # time points on the whole top, where 7 stopped it at ff on REFCK's edges
             "set num_threads=1", "set xtrtol=2",
             "set wr_singlescale", "set wr_vecnames"]
    if chunk is None or chunk >= t_end:
        lines.append(f"tran 1e-12 {t_end:.6e} 0 {DECK_STEP:.3g} uic")
    else:
        # a run of hours pauses every chunk to write what it has, so that a run stopped by its deadline
        # still shows how far it got
        marks = np.arange(chunk, t_end, chunk)
        lines += [f"stop when time > {marks[0]:.6e}", f"tran 1e-12 {t_end:.6e} 0 {DECK_STEP:.3g} uic"]
        for k, mark in enumerate(marks):
            lines += [f"wrdata {tag}_part.dat " + " ".join(save), f"echo AZQ_AT {mark:.6e}", "delete all"]
            if k + 1 < len(marks):
                lines.append(f"stop when time > {marks[k + 1]:.6e}")
            lines.append("resume")
    lines += [f"wrdata {tag}.dat " + " ".join(save),
              f"echo {spice.DONE_MARK}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_top(folder, code, refin, t_end, tag, vdd, save=DECK_SAVE, chunk=None, r_drive=None, ki_sel=KI_SEL_TRACK):
    spice.run(top_deck(code, refin, t_end, tag, vdd, save, chunk, r_drive, ki_sel), folder, tag)
    data = wave.read_wrdata(folder / f"{tag}.dat", save)
    (folder / f"{tag}.dat").unlink()
    return data


def fine_codes(t, data, vdd, times):
    """The fine code F driven into the top, read at each of times."""
    bits = [np.interp(times, t, data[f"v(a_F{k})"]) > vdd / 2 for k in range(7)]
    return sum(b.astype(int) << k for k, b in enumerate(bits))


def lateness(f_dco):
    """DIVR's lateness gained per reference cycle (s) at a DCO frequency."""
    return M_NOMINAL / f_dco - model.T_REF


def agree_start(f_step):
    """The starting phase error that puts the first UP change midway between cycles 2 and 3."""
    return float(np.clip(-1.5 * lateness(f_step), -20e-12, -3e-12))


def deck_first_pass(folder, code, vdd, r_drive, tolerance, ki_sel=KI_SEL_TRACK):
    """The whole top from a preset code with REFIN quiet after its loading pulses: the DCO's frequency
    once settled, its first rising edge, the first DIVR edge after it settled, the receiver's delay
    and the time from which the ring holds its frequency within tolerance (Hz)."""
    one = run_top(folder, code, refin_points(LOAD_PULSES, None, vdd, PASS1_END), PASS1_END, "pass1", vdd,
                  r_drive=r_drive, ki_sel=ki_sel)
    t = one["time"]
    p0 = wave.crossings(t, one["v(xtop.p0)"], vdd / 2, "rise")
    divr = wave.crossings(t, one["v(xtop.divr)"], vdd / 2, "rise")
    refck = wave.crossings(t, one["v(REFCK)"], vdd / 2, "rise")
    if p0.size < 4 or refck.size != len(LOAD_PULSES):
        raise ValueError("pass 1 gave no running ring, or the receiver missed a loading pulse")
    settled = max(loop.settled_time(p0, p0[0], PASS1_END, SETTLE_WINDOW, tolerance), PASS1_SETTLED)
    divr = divr[divr > settled]
    if divr.size == 0:
        raise ValueError("pass 1 gave no DIVR edge after the ring settled")
    return wave.frequency(p0, settled, PASS1_END), p0[0], divr[0], refck[-1] - LOAD_PULSES[-1], settled


def deck_cycles(work, fit, code):
    """Run 2: ten reference cycles on the whole transistor top from run 1's code with F stepped up by
    AGREE_STEP, the first sampling edge placed after the ring settled in a first pass at run 1's code
    with REFIN quiet."""
    vdd = fit["vdd"]
    folder = work / "deck"
    r_drive = logic_drive(folder, vdd)
    log(f"run 2: logic outputs through {r_drive:.0f} ohm")
    f_lock, p0_first, divr_first, delay, settled = deck_first_pass(folder, code, vdd, r_drive,
                                                                   SETTLE_TOLERANCE * fit["dfp"], KI_SEL_AGREE)
    log(f"run 2: the first pass holds its frequency within {SETTLE_TOLERANCE * fit['dfp'] / 1e3:.0f} kHz "
        f"from {settled * 1e9:.2f} ns (ring started at {p0_first * 1e9:.2f} ns)")
    r4 = code[0]
    shift = (divr_first - p0_first) * AGREE_STEP * fit["k_f"] / f_lock       # the stepped code's later DIVR edge
    f_step = f_lock - AGREE_STEP * fit["k_f"] - fit["dfp"]
    pe0 = agree_start(f_step)
    t_first = divr_first + shift - pe0
    edges = t_first + np.arange(AGREE_CYCLES + 1) * model.T_REF
    t_end = edges[-1] + 0.3e-9
    stepped = (r4, code[1], code[2] + AGREE_STEP)
    two = run_top(folder, stepped, refin_points(LOAD_PULSES, edges - delay, vdd, t_end), t_end, "pass2", vdd,
                  r_drive=r_drive, ki_sel=KI_SEL_AGREE)
    t = two["time"]
    ref = wave.crossings(t, two["v(REFCK)"], vdd / 2, "rise")
    ref = ref[ref > t_first - 0.5 * model.T_REF]
    div = wave.crossings(t, two["v(xtop.divr)"], vdd / 2, "rise")
    p0 = wave.crossings(t, two["v(xtop.p0)"], vdd / 2, "rise")
    p1 = wave.crossings(t, two["v(xtop.p1)"], vdd / 2, "rise")
    pe = loop.phase_errors(ref, div)
    counts = loop.dco_counts(div[div >= ref[0] - 0.5 * model.T_REF], p1)
    codes = fine_codes(t, two, vdd, ref[:-1] + 2e-9)
    ups = (np.interp(ref[:-1] + 1e-9, t, two["v(UP)"]) > vdd / 2).astype(int)
    freqs = model.cycle_frequencies(ref, p0)
    power = loop.average_power(t, two["i(Vdd)"], vdd, ref[0], ref[-1])
    figures = {"f_lock": f_lock, "delay": delay, "start_pe": pe[0], "pe": pe, "counts": counts, "codes": codes,
               "freqs": freqs, "ups": ups, "power": power, "slips": loop.cycle_slips(ref, div, ref[0])}
    np.savetxt(work / "deck_cycles.txt", np.column_stack([pe[:-1] * 1e12, freqs / 1e9, codes, ups]),
               fmt="%.6f", header="phase error (ps), DCO frequency (GHz), F, UP, by reference cycle (run 2)")
    return figures


def model_cycles(work, fit, code):
    """Run 3: the same ten cycles on the model, placed by its own first pass, which also shows the
    model DCO settled before them. Returns the frequency before the step and each cycle's frequency,
    UP and F."""
    card = card_for(fit)[0]
    front = ModelFront(fit)
    quiet = work / "agree_quiet"
    model.run(quiet, corner_text(), card, M_NOMINAL, front(LOAD_PULSES, None, PASS1_END), fit, PASS1_END,
              t_en=0.1e-9, t_rst=0.05e-9, preset=code, ki_sel=KI_SEL_AGREE)
    # the model's own frequency, since its bridged edges carry a time step's error
    t, f = model.read_freq(quiet / "azq_freq.txt")
    late = (t >= PASS1_SETTLED) & (t <= PASS1_END)
    drift = float(np.ptp(f[late]))
    if drift > SETTLE_TOLERANCE * fit["dfp"]:
        raise model.ModelError(f"run 3: the model DCO moves {drift / 1e3:.0f} kHz after {PASS1_SETTLED * 1e9:.0f} ns "
                               "in its first pass, so it has not settled before the cycles that are read")
    f_lock = float(np.mean(f[late]))
    f_step = f_lock - AGREE_STEP * fit["k_f"] - fit["dfp"]
    stepped = (code[0], code[1], code[2] + AGREE_STEP)
    folder = work / "agree_model"
    t_first, _ = aligned_run(folder, fit, card, M_NOMINAL, stepped, agree_start(f_step),
                             AGREE_CYCLES * model.T_REF + 0.3e-9, front, ki_sel=KI_SEL_AGREE)
    vcd = model.read_vcd(folder / "azq_events.vcd")
    ref = model.rises(vcd, "refck")
    ref = ref[ref > t_first - 0.5 * model.T_REF][: AGREE_CYCLES + 1]
    t, f = model.read_freq(folder / "azq_freq.txt")
    ups = np.array([model.level(vcd, "up", r + 1e-9) for r in ref[:-1]])
    codes = np.array([model.bus(vcd, model.F_BITS, r + 2e-9) for r in ref[:-1]])
    return f_lock, model.cycle_mean_frequency(t, f, ref), ups, codes


def loop_code(work):
    """The loop's fit at the corner and the logic's code from a cold start on the fitted model."""
    fit = measure_blocks(work, LOOP_CODES, False)
    folder, cold = cold_start(work, fit, M_NOMINAL, 0.0, 1.0)
    if cold["lock_us"] is None:
        raise model.ModelError(f"the model did not lock at M = {M_NOMINAL}: {cold['lock_error']}")
    code = model.locked_code(folder)
    log(f"the logic's code on the fitted model: R {code[0]} C {code[1]} F {code[2]} "
        f"(estimate {cold['est_err_pct']:+.3f} %, lock {cold['lock_us']:.3f} us)")
    model.prune(folder)
    return fit, code


def bench_settle(work):
    """Run 1 from the early start, to the lock flag. It is a bench of its own so that it takes a slot
    of its own beside the loop bench, which runs the late start."""
    start = time.time()
    fit, code = loop_code(work)
    log(f"run 1 from the early start ({-START_PE * 1e12:+.0f} ps) starts at {(time.time() - start) / 60:.2f} min")
    flag = settling_run(work, fit, code, -START_PE, to_flag=True)
    if flag is not None:
        spice.emit("flag_cycles_early", flag)
    log(f"bench minutes {(time.time() - start) / 60:.2f}")


def bench_loop(work):
    start = time.time()
    fit, code = loop_code(work)
    log(f"run 1 starts at {(time.time() - start) / 60:.2f} min")

    # a failed run 1 leaves its figures unprinted, and runs 2 and 3 still give theirs before the bench fails
    failed = None
    try:
        locked, pe_pp, period, flag = settling_run(work, fit, code)
        spice.emit("locked", locked)
        spice.emit("pe_pp_ps", pe_pp)
        if period is not None:
            spice.emit("limit_cycle_ns", period * 1e9)
            spice.emit("flag_cycles", flag)
    except (spice.SimError, model.ModelError, ValueError) as err:
        failed = f"run 1 (settling): {err}"
        log(failed)
    log(f"run 2 starts at {(time.time() - start) / 60:.2f} min")

    deck = deck_cycles(work, fit, code)
    target = M_NOMINAL * model.F_REF
    log(f"run 2: run 1's code gives {deck['f_lock'] / 1e9:.5f} GHz on the deck ({(deck['f_lock'] / target - 1) * 100:+.3f} %), "
        f"refrx delay {deck['delay'] * 1e12:.1f} ps; F by cycle {[int(c) for c in deck['codes']]}")
    spice.emit("deck_start_pe_ps", deck["start_pe"] * 1e12)
    spice.emit("deck_offset_pct", (deck["f_lock"] / target - 1) * 100)
    spice.emit("count_ok", int(deck["slips"] == 0 and np.all(deck["counts"] == M_NOMINAL)))
    log(f"run 2: UP by cycle {[int(u) for u in deck['ups']]}")
    spice.emit("power_mw", deck["power"] * 1e3)
    log(f"run 3 starts at {(time.time() - start) / 60:.2f} min")

    f_lock_m, freqs_m, ups_m, codes_m = model_cycles(work, fit, code)
    log(f"run 3: F by cycle {[int(c) for c in codes_m]}, UP by cycle {[int(u) for u in ups_m]}")
    log("cycle  deck (MHz from cycle 1)  model")
    for k, (a, b) in enumerate(zip(deck["freqs"] - deck["freqs"][0], freqs_m - freqs_m[0])):
        log(f"{k + 1:5d}  {a / 1e6:10.3f}  {b / 1e6:10.3f}")
    # both runs are read with the fitted fine gain, so that F's own part leaves the proportional step
    # alike in both
    try:
        parts_d = loop.response_parts(deck["f_lock"], deck["freqs"], deck["ups"], deck["codes"], fit["k_f"])
        parts_m = loop.response_parts(f_lock_m, freqs_m, ups_m, codes_m, fit["k_f"])
    except ValueError as err:
        raise model.ModelError(f"runs 2 and 3: {err}") from None
    spice.emit("integral_sign_ok", int(parts_d["slope"] > 0))
    spice.emit("deck_prop_step_mhz", parts_d["step"] / 1e6)
    worst, errors, mismatches = loop.agreement(parts_d, parts_m)
    units = {"slope": "MHz a cycle"}
    for name, (d, m, err) in errors.items():
        log(f"{name}: deck {d / 1e6:+.4f}, model {m / 1e6:+.4f} {units.get(name, 'MHz')} ({err:.1f} %)")
    log(f"cycles: UP changes {[k + 1 for k in parts_d['changes']]} and {[k + 1 for k in parts_m['changes']]}, "
        f"proportional steps in {[j + 1 for j, _ in parts_d['steps']]} and {[j + 1 for j, _ in parts_m['steps']]}, "
        f"integral turns in {parts_d['integral_cycle'] + 1} and {parts_m['integral_cycle'] + 1} (deck and model)")
    for text in mismatches:
        log(f"cycle mismatch: {text}")
    if mismatches:
        failed = (failed + "; " if failed else "") + "runs 2 and 3 act in different cycles"
    else:
        spice.emit("agree_err_pct", worst)
    log(f"bench minutes {(time.time() - start) / 60:.2f}")
    if failed:
        raise model.ModelError(failed)



def bench_loop_full(work, cycles):
    """The whole loop on transistors from the logic's own code on the fitted model, the DCO late by
    START_PE, until the lock flag and two limit-cycle periods after it."""
    start = time.time()
    fit, code = loop_code(work)
    vdd = fit["vdd"]
    deck = work / "deck"
    r_drive = logic_drive(deck, vdd)
    f_lock, _, divr_first, delay, _ = deck_first_pass(deck, code, vdd, r_drive, SETTLE_TOLERANCE * fit["dfp"])
    t_first = divr_first - START_PE
    edges = t_first + np.arange(cycles + 1) * model.T_REF
    t_end = edges[-1] + 0.3e-9
    log(f"whole loop from R {code[0]} C {code[1]} F {code[2]} ({(f_lock / (M_NOMINAL * model.F_REF) - 1) * 100:+.3f} %), "
        f"{cycles} cycles, started at {(time.time() - start) / 60:.1f} min")
    run = run_top(deck, code, refin_points(LOAD_PULSES, edges - delay, vdd, t_end), t_end, "full", vdd, FULL_SAVE,
                  chunk=FULL_CHUNK, r_drive=r_drive)
    t = run["time"]
    ref = wave.crossings(t, run["v(REFCK)"], vdd / 2, "rise")
    ref = ref[ref > t_first - 0.5 * model.T_REF]
    div = wave.crossings(t, run["v(xtop.divr)"], vdd / 2, "rise")
    pe = loop.phase_errors(ref, div)
    np.savetxt(work / "full_pe_ps.txt", np.column_stack([(ref - ref[0]) * 1e9, pe * 1e12]), fmt="%.4f",
               header="time from the first sampling edge (ns), DIVR - REFCK (ps), whole loop on transistors")
    lock = run["v(a_lock)"] > vdd / 2
    t_lock = loop.lock_flag_time(t, lock.astype(int))
    spice.emit("start_pe_ps", pe[0] * 1e12)
    if t_lock is None:
        spice.emit("locked", 0)
        spice.emit("pe_pp_last64_ps", float(np.ptp(pe[-64:])) * 1e12)
    else:
        after = ref >= t_lock
        period = loop.limit_cycle_period(ref[after], pe[after])
        slipped = loop.cycle_slips(ref, div, t_lock)
        spice.emit("lock_flag_us", (t_lock - ref[0]) * 1e6)
        spice.emit("limit_cycle_ns", period * 1e9)
        spice.emit("locked", int(slipped == 0))
        spice.emit("pe_pp_ps", float(np.ptp(pe[after])) * 1e12)
    log(f"bench minutes {(time.time() - start) / 60:.2f}")


# plots

def plot_model(run_folder, png):
    """The cold start at M = 16: code, frequency and phase error against time, the states marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(run_folder) / "cold_m16_p0_s1"
    vcd = model.read_vcd(folder / "azq_events.vcd")
    t, f = model.read_freq(folder / "azq_freq.txt")
    result = model.analyse(folder, 16)
    t_en = result["t_en"]
    code_ch = model.bus_changes(vcd, model.C_BITS + model.F_BITS)
    ranges = model.bus_changes(vcd, model.R_BITS)
    states = model.bus_changes(vcd, model.STATE_BITS)
    t_ref = model.rises(vcd, "refck")
    t_ref = t_ref[(t_ref > result["t_acq"]) & (t_ref < t[-1] - model.T_REF)]
    pe = model.phase_error(t_ref, model.rises(vcd, "divr"))
    fig, (ax1, ax2, ax3) = plt.subplots(3, 1, sharex=True, figsize=(8, 7), height_ratios=(3, 3, 2))
    tc = np.array([c[0] for c in code_ch] + [t[-1]])
    cc = np.array([c[1] >> 7 for c in code_ch] + [code_ch[-1][1] >> 7])
    ff = np.array([c[1] & 127 for c in code_ch] + [code_ch[-1][1] & 127])
    ax1.step((tc - t_en) * 1e6, cc, where="post", label="C (coarse)")
    ax1.step((tc - t_en) * 1e6, ff / 4.0, where="post", label="F / 4 (fine)", lw=0.8)
    for tr, r in ranges:
        if tr > t_en:
            ax1.annotate(f"R={r}", ((tr - t_en) * 1e6, 31), fontsize=7)
    ax1.set_ylabel("code")
    ax1.legend(loc="lower right", fontsize=8)
    ax2.plot((t - t_en) * 1e6, f / 1e9, lw=0.8)
    ax2.axhline(16 * model.F_REF / 1e9, color="k", lw=0.5, ls="--")
    ax2.set_ylim(0.9 * np.min(f[f > 0]) / 1e9, 1.05 * np.max(f) / 1e9)
    ax2.set_ylabel("DCO frequency (GHz)")
    ax3.plot((t_ref - t_en) * 1e6, np.clip(pe * 1e12, -300, 300), ".", ms=1.5)
    ax3.axhspan(result["pe_final_ps"] - model.PE_BAND_PS, result["pe_final_ps"] + model.PE_BAND_PS,
                color="g", alpha=0.3, lw=0)
    ax3.axvline(result["lock_us"], color="r", lw=0.8)
    ax3.set_ylabel("DIVR - REFCK (ps)")
    ax3.set_xlabel("time from enable (us)")
    names = {2: "range", 3: "C=31", 4: "C=16", 5: "fit", 6: "3rd", 7: "corr", 8: "acq", 9: "track",
             10: "locked"}
    for ax in (ax1, ax2, ax3):
        for ts, s in states:
            if ts >= t_en:
                ax.axvline((ts - t_en) * 1e6, color="grey", lw=0.4)
    for ts, s in states:
        if ts >= t_en and s in names:
            ax2.annotate(names[s], ((ts - t_en) * 1e6, ax2.get_ylim()[1]), fontsize=7, rotation=90,
                         va="top")
    ax1.set_title(f"Azorq model, cold start at tt, M = 16: estimate {result['est_err_pct']:+.2f} %, "
                  f"lock {result['lock_us']:.2f} us", fontsize=9)
    ax2.set_xlim(0, (t[-1] - t_en) * 1e6)
    fig.tight_layout()
    fig.savefig(png, dpi=110)
    print(f"wrote {png}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=("model", "loop", "settle", "loop-full", "plot-model"))
    parser.add_argument("paths", nargs="*")
    parser.add_argument("--cycles", type=int, default=FULL_CYCLES)
    args = parser.parse_args()
    try:
        if args.mode == "plot-model":
            plot_model(*args.paths)
            return
        work = spice.run_dir()
        if args.mode == "model":
            bench_model(work)
        elif args.mode == "loop":
            bench_loop(work)
        elif args.mode == "settle":
            bench_settle(work)
        else:
            bench_loop_full(work, args.cycles)
    except (spice.SimError, model.ModelError, ValueError) as err:
        spice.fail(str(err))
    spice.report_cpu()


if __name__ == "__main__":
    main()
