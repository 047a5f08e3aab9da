"""Bench frontend: the reference receiver (refrx) and the bang-bang phase detector (bbpd) at one corner.

Runs under signoff (`signoff sim signoff/azorq.toml frontend --corner tt`). Two decks:
- frontend_trip.sp: a slow ramp up and down into refrx; its trip points give the hysteresis.
- frontend_pd.sp: REFIN at 250 MHz into refrx, whose REFCK clocks the BBPD; D/DB is a clock with real edges
  whose rising edge sits at -20, -5, -2, -1, +1, +2, +5, +20 ps from REFCK's rising edge (at the BBPD's
  pins). Each test cycle follows a cycle of the opposite sign (+-20 ps), so UP/UPB must flip in it and the
  time to settle is seen. The deck runs twice: the first run places D from REFCK's measured edges, the
  second checks the offsets at the pins and gives the figures.
Prints refrx_hyst_mv, refrx_vhigh_mv, refrx_vlow_mv, refrx_delay_ps, bbpd_wrong, bbpd_tres_ps,
bbpd_ck_up_ps, power_uw.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from azq import frontend, spice, wave  # noqa: E402

HERE = Path(__file__).resolve().parent
PERIOD = 4e-9                      # 250 MHz reference
FIRST = 1e-9                       # REFIN's first falling edge starts here
TESTS = [-20, -5, -2, -1, 1, 2, 5, 20]   # ps, D's rise minus CK's rise
EDGE = 25e-12                      # D/DB edge (0-100 %)
HIGH = 2e-9                        # D stays high this long after its rising edge
TOLERANCE = 0.1e-12                # an offset at the pins may differ this much from its target


def schedule():
    """Offsets in ps of every cycle (two warm-up cycles, then conditioning and test cycles) and which are tests."""
    offsets, tests = [20, -20], [False, False]
    for off in TESTS:
        offsets += [-20 if off > 0 else 20, off]
        tests += [False, True]
    return np.array(offsets, float) * 1e-12, np.array(tests)


def pwl(rises, vdd, complement):
    """PWL points of D (or DB) whose 50 % points at the source rise at `rises` and fall HIGH later."""
    lo, hi = (vdd, 0.0) if complement else (0.0, vdd)
    points = [(0.0, lo)]
    for r in rises:
        for start in (r - EDGE / 2, r + HIGH - EDGE / 2):
            level_from = points[-1][1]
            points += [(start, level_from), (start + EDGE, hi if level_from == lo else lo)]
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def fill(template, **tokens):
    text = (HERE / template).read_text()
    for key, value in tokens.items():
        text = text.replace(f"@{key}@", str(value))
    if "@" in text:
        raise ValueError(f"{template}: a token was left unfilled")
    return text


def pd_deck(rises, vdd, t_stop, p_from, p_to):
    return fill("frontend_pd.sp", HEAD=spice.deck_head("frontend: refrx delay and BBPD decisions"),
                DPWL=pwl(rises, vdd, False), DBPWL=pwl(rises, vdd, True),
                TSTOP=f"{t_stop:.6e}", PFROM=f"{p_from:.6e}", PTO=f"{p_to:.6e}")


def main():
    try:
        folder = spice.run_dir()
        vdd = float(os.environ["SIGNOFF_VDD"])
        offsets, tests = schedule()
        n = offsets.size
        t_stop = FIRST + n * PERIOD - 0.1e-9
        p_from, p_to = FIRST + 2 * PERIOD - 0.5e-9, FIRST + n * PERIOD - 0.5e-9
        guess_ck = FIRST + 20e-12 + PERIOD * np.arange(n)
        trip = fill("frontend_trip.sp", HEAD=spice.deck_head("frontend: refrx trip points"))
        with ThreadPoolExecutor(max_workers=2) as pool:
            job_trip = pool.submit(spice.run, trip, folder, "frontend_trip")
            job_one = pool.submit(spice.run, pd_deck(guess_ck + offsets, vdd, t_stop, p_from, p_to),
                                  folder, "frontend_pd1")
            job_trip.result()
            job_one.result()
        first = wave.read_wrdata(folder / "frontend_pd.dat", ["v(ck)", "v(d)"])
        ck1 = wave.crossings(first["time"], first["v(ck)"], vdd / 2, "rise")
        d1 = wave.crossings(first["time"], first["v(d)"], vdd / 2, "rise")
        if ck1.size != n or d1.size != n:
            raise ValueError(f"first run: {ck1.size} CK and {d1.size} D rising edges for {n} cycles")
        # move each D edge by its error at the pins
        rises = guess_ck + offsets + (ck1 + offsets - d1)
        log = spice.run(pd_deck(rises, vdd, t_stop, p_from, p_to), folder, "frontend_pd2")
        found = spice.measures(log)

        ramp = wave.read_wrdata(folder / "frontend_trip.dat", ["v(in)", "v(ck)"])
        v_high, v_low = frontend.trip_points(ramp["time"], ramp["v(in)"], ramp["v(ck)"], vdd)

        data = wave.read_wrdata(folder / "frontend_pd.dat", ["v(in)", "v(ck)", "v(d)", "v(db)", "v(up)", "v(upb)"])
        t = data["time"]
        ck = wave.crossings(t, data["v(ck)"], vdd / 2, "rise")
        d = wave.crossings(t, data["v(d)"], vdd / 2, "rise")
        if ck.size != n:
            raise ValueError(f"{ck.size} CK rising edges for {n} cycles")
        at_pins = frontend.offsets_at_pins(ck, d)
        if np.max(np.abs(at_pins - offsets)) > TOLERANCE:
            raise ValueError(f"offsets at the pins miss their targets by up to {np.max(np.abs(at_pins - offsets)) * 1e12:.3f} ps")
        in_falls = wave.crossings(t, data["v(in)"], vdd / 2, "fall")
        delay = frontend.edge_delays(in_falls, ck, 200e-12)

        decisions, settles, up_delays = [], [], []
        for k in np.nonzero(tests)[0]:
            end = ck[k] + PERIOD - 0.3e-9
            sign = frontend.decision(t, data["v(up)"], data["v(upb)"], vdd, end)
            decisions.append(sign)
            if sign != np.sign(at_pins[k]):
                # wrong or unresolved: the outputs did not flip, there is no settling to time
                settles.append(np.nan)
                up_delays.append(np.nan)
                continue
            settles.append(frontend.settle_time(t, data["v(up)"], data["v(upb)"], vdd, ck[k], end, sign))
            up_cross = wave.crossings(t, data["v(up)"], vdd / 2, "rise" if sign > 0 else "fall")
            up_delays.append(frontend.edge_delays([ck[k]], up_cross, 1e-9)[0])
        test_offsets = at_pins[tests]
        for off, dec, ts in zip(test_offsets, decisions, settles):
            print(f"# offset {off * 1e12:+7.2f} ps: decision {dec:+d}, settled after {ts * 1e12:7.1f} ps")
        wrong = frontend.count_wrong(test_offsets, decisions)
        power = -(found["irx"] + found["ipd"]) * vdd

        spice.emit("refrx_hyst_mv", (v_high - v_low) * 1e3)
        spice.emit("refrx_vhigh_mv", v_high * 1e3)
        spice.emit("refrx_vlow_mv", v_low * 1e3)
        spice.emit("refrx_delay_ps", float(np.mean(delay)) * 1e12)
        spice.emit("refrx_power_uw", -found["irx"] * vdd * 1e6)
        spice.emit("bbpd_power_uw", -found["ipd"] * vdd * 1e6)
        spice.emit("power_uw", power * 1e6)
        spice.emit("bbpd_wrong", wrong)
        spice.emit("bbpd_ck_up_ps", frontend.worst_at(test_offsets, np.array(up_delays), at=20e-12) * 1e12)
        spice.emit("bbpd_tres_ps", frontend.worst_at(test_offsets, np.array(settles), at=2e-12) * 1e12)
    except (spice.SimError, ValueError, KeyError) as error:
        spice.fail(str(error))


if __name__ == "__main__":
    main()
