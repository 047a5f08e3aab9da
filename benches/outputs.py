"""Bench outputs: the phase buffer (obuf) and the duty-cycle detector (dcd) at one corner.

Runs under signoff (`signoff sim signoff/azorq.toml outputs --corner tt`). Two decks, run side by side:
- outputs_obuf.sp: obuf at 4 GHz from a ring-like input into 20 fF, the trim code T stepping 0..31
  (HOLD cycles each); duty per code at VDD/2, the rising-edge delay, power at T = 16.
- outputs_dcd.sp: dcd on four DC-accurate 4 GHz test clocks (48 % and 52 % duty), four decisions:
  (SEL, CHOP) = (0, 0) on 48 %, (1, 0) on 52 %, (2, 1) on 48 %, (3, 1) on 52 %; ripple at the
  comparator's input before each decision.
Prints obuf_duty_t0_pct, obuf_duty_tt16_pct, obuf_duty_t31_pct, obuf_duty_span_pct, obuf_lsb_pct (worst step
of all codes), obuf_lsb16_pct (worst step next to T = 16), obuf_rise_shift_ps (rising-edge movement over
all codes), obuf_delay_ps, obuf_power_mw, dcd_wrong, dcd_ripple_mv, dcd_power_uw.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from azq import outputs, spice, wave  # noqa: E402

HERE = Path(__file__).resolve().parent
PER = 250e-12                 # 4 GHz
HOLD = 8                      # cycles per trim code
LEAD = 1e-9                   # before the first code's window
CODES = 32
SETTLE = 3                    # cycles of each window left out of its duty
DUTIES = (0.48, 0.52)         # dcd test clocks: CK0, CK180 at the first; CK90, CK270 at the second
CASES = [(0, 0), (1, 0), (2, 1), (3, 1)]   # (SEL, CHOP) of each decision
FIRST_DECISION = 50e-9        # the filter settles from its start first (slow pole 8-11 ns)
CLK_PER = 32e-9               # 31.25 MHz
READ_AFTER = 6e-9             # OUT is read this long after CLK's edge


def fill(template, **tokens):
    text = (HERE / template).read_text()
    for key, value in tokens.items():
        text = text.replace(f"@{key}@", str(value))
    if "@" in text:
        raise ValueError(f"{template}: a token was left unfilled")
    return text


def buffered_pwl(name, times_levels, supply="vddb"):
    """A PWL control source with 10 ps steps through two of our inverters (1/1 fins) onto net name."""
    points = [(0.0, times_levels[0][1])]
    for when, value in times_levels[1:]:
        points += [(when, points[-1][1]), (when + 10e-12, value)]
    pwl = " ".join(f"{t:.6e} {v}" for t, v in points)
    return "\n".join([
        f"V{name} {name}_s 0 pwl({pwl})",
        f"N{name}_p1 {name}_m {name}_s {supply} {supply} pmos_lvt l=20n nfin=1",
        f"N{name}_n1 {name}_m {name}_s 0 0 nmos_lvt l=20n nfin=1",
        f"N{name}_p2 {name} {name}_m {supply} {supply} pmos_lvt l=20n nfin=1",
        f"N{name}_n2 {name} {name}_m 0 0 nmos_lvt l=20n nfin=1",
    ])


def obuf_deck():
    window = HOLD * PER
    bits = []
    for b in range(5):
        steps = [(LEAD + k * window if k else 0.0, "{vdd}" if (k >> b) & 1 else "0") for k in range(CODES)]
        bits.append(buffered_pwl(f"t{b}", steps))
    start16 = LEAD + 16 * window
    power = (f"meas tran iob avg i(VDDO) from={start16 + SETTLE * PER:.6e} "
             f"to={start16 + (HOLD - 1) * PER:.6e}")
    return fill("outputs_obuf.sp", HEAD=spice.deck_head("outputs: obuf duty against trim code"),
                HOLD=HOLD, TBITS="\n".join(bits), TSTOP=f"{LEAD + CODES * window:.6e}", POWER=power)


def dcd_deck():
    clocks = []
    for name, phase, d in (("ck0", 0, DUTIES[0]), ("ck90", 1, DUTIES[1]), ("ck180", 2, DUTIES[0]), ("ck270", 3, DUTIES[1])):
        width = d * PER - 20e-12
        clocks += [f"V{name} {name}_s 0 pulse(0 {{vdd}} {phase * PER / 4:.6e} 20p 20p {width:.6e} {PER:.6e})",
                   f"R{name} {name}_s {name} 50", f"CW{name} {name} 0 {{1f*cscale*wire}}"]
    edges = [FIRST_DECISION + k * CLK_PER for k in range(len(CASES))]
    clk = [(0.0, "0")]
    for e in edges:
        clk += [(e, "{vdd}"), (e + CLK_PER / 2, "0")]
    controls = [buffered_pwl("clk", clk)]
    sel0 = [(0.0, "{vdd}" if CASES[0][0] & 1 else "0")]
    sel1 = [(0.0, "{vdd}" if CASES[0][0] >> 1 else "0")]
    chop = [(0.0, "{vdd}" if CASES[0][1] else "0")]
    for e, (sel, ch) in zip(edges[:-1], CASES[1:]):
        sel0.append((e + 2e-9, "{vdd}" if sel & 1 else "0"))
        sel1.append((e + 2e-9, "{vdd}" if sel >> 1 else "0"))
        chop.append((e + 2e-9, "{vdd}" if ch else "0"))
    controls += [buffered_pwl("sel0", sel0), buffered_pwl("sel1", sel1), buffered_pwl("chop", chop)]
    deck = fill("outputs_dcd.sp", HEAD=spice.deck_head("outputs: dcd decisions"),
                DLO=f"{DUTIES[0] * 100:g}", DHI=f"{DUTIES[1] * 100:g}",
                CLOCKS="\n".join(clocks), CONTROLS="\n".join(controls),
                TSTOP=f"{edges[-1] + READ_AFTER + 0.1e-9:.6e}",
                PFROM=f"{edges[0]:.6e}", PTO=f"{edges[-1]:.6e}")
    return deck, edges


def main():
    try:
        folder = spice.run_dir()
        vdd = float(os.environ["SIGNOFF_VDD"])
        dcd_text, edges = dcd_deck()
        with ThreadPoolExecutor(max_workers=2) as pool:
            job_ob = pool.submit(spice.run, obuf_deck(), folder, "outputs_obuf")
            job_dcd = pool.submit(spice.run, dcd_text, folder, "outputs_dcd")
            log_ob, log_dcd = job_ob.result(), job_dcd.result()
        m_ob, m_dcd = spice.measures(log_ob), spice.measures(log_dcd)

        data = wave.read_wrdata(folder / "outputs_obuf.dat", ["v(in)", "v(out)"])
        t, vin, vout = data["time"], data["v(in)"], data["v(out)"]
        window = HOLD * PER
        duties, delays = [], []
        for k in range(CODES):
            t_from = LEAD + k * window + SETTLE * PER - 20e-12
            t_to = LEAD + (k + 1) * window - 10e-12
            duties.append(outputs.duty(t, vout, vdd, t_from, t_to))
            delays.append(outputs.rise_delay(t, vin, vout, vdd, t_from, t_to - PER))
        duties, delays = np.array(duties), np.array(delays)
        print("# obuf duty by code (%): " + " ".join(f"{d * 100:.2f}" for d in duties))
        print("# obuf rise delay by code (ps): " + " ".join(f"{d * 1e12:.2f}" for d in delays))
        if not outputs.monotonic_falling(duties):
            print("# obuf: duty is not monotonic in T")

        dcd = wave.read_wrdata(folder / "outputs_dcd.dat", ["v(clk)", "v(out)", "v(xdcd.inp)", "v(xdcd.inn)"])
        td = dcd["time"]
        clk_rises = wave.crossings(td, dcd["v(clk)"], vdd / 2, "rise")
        if clk_rises.size != len(CASES):
            raise ValueError(f"{clk_rises.size} CLK rising edges for {len(CASES)} decisions")
        expected, got, ripples = [], [], []
        for edge, (sel, chop) in zip(clk_rises, CASES):
            d = DUTIES[sel % 2]
            expected.append(outputs.dcd_expected(d, chop))
            got.append(outputs.level(td, dcd["v(out)"], vdd, edge + READ_AFTER))
            ripples.append(outputs.ripple_pp(td, dcd["v(xdcd.inp)"], edge - 4.5e-9, edge - 0.5e-9))
            diff = np.interp(edge, td, dcd["v(xdcd.inp)"] - dcd["v(xdcd.inn)"])
            print(f"# dcd SEL {sel} CHOP {chop} duty {d * 100:g} %: inp-inn {diff * 1e3:+.2f} mV, "
                  f"OUT {got[-1]} (want {expected[-1]})")

        spice.emit("obuf_duty_t0_pct", duties[0] * 100)
        spice.emit("obuf_duty_tt16_pct", duties[16] * 100)
        spice.emit("obuf_duty_t31_pct", duties[31] * 100)
        spice.emit("obuf_duty_span_pct", (duties[31] - duties[0]) * 100)
        spice.emit("obuf_lsb_pct", outputs.worst_step(duties) * 100)
        spice.emit("obuf_lsb16_pct", outputs.worst_step(duties[15:18]) * 100)
        spice.emit("obuf_rise_shift_ps", (delays.max() - delays.min()) * 1e12)
        spice.emit("obuf_delay_ps", delays[16] * 1e12)
        spice.emit("obuf_power_mw", -m_ob["iob"] * vdd * 1e3)
        spice.emit("dcd_wrong", outputs.count_wrong(expected, got))
        spice.emit("dcd_ripple_mv", max(ripples) * 1e3)
        spice.emit("dcd_power_uw", -m_dcd["idcd"] * vdd * 1e6)
    except (spice.SimError, ValueError, KeyError) as error:
        spice.fail(str(error))


if __name__ == "__main__":
    main()
