import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from azq import frontend, spice, wave  # noqa: E402

HERE = Path(__file__).resolve().parent
PERIOD = 4e-9                      # 250 MHz reference
FIRST = 1e-9                       # first REFIN falling edge
TESTS = [-20, -2, -1, 1, 2, 20]                   # ps, D's rise minus CK's rise
SCAN = np.arange(-2.5, 2.51, 0.25)                 # ps, offsets of the scans for the turning point
PROBES = np.arange(-1.0, 1.01, 0.5)                # ps, offsets probed after alternating decisions
NUDGE = 5                                          # ps, the cycle before each probe, about a loop's excursion
EDGE = 25e-12                      # D and DB edges, 0-100 %
HIGH = 2e-9                        # D stays high this long after its rising edge
TOLERANCE = 0.1e-12                # an offset at the pins may miss its target by this much
CALIBRATION = 3                    # cycles of the run that places D
STEP = 1e-12
QUIET = 0.5e-9                     # every node starts at 0 V (the operating point fails at ss, -40 C): the start is left out


def schedule():
    """Offsets (s) of every cycle and the role of each.

    The rising scan follows a run of DN decisions and the falling scan a run of UP decisions, so a
    detector with memory turns at two offsets. Each probe follows one cycle NUDGE late (or early), so
    below (above) the turn its decisions alternate."""
    offsets, roles = [20, -20], ["warm", "warm"]
    for offset in TESTS:
        offsets += [-20 if offset > 0 else 20, offset]
        roles += ["condition", "test"]
    offsets += list(SCAN) + list(SCAN[::-1])
    roles += ["rise"] * SCAN.size + ["fall"] * SCAN.size
    for nudge, role in ((NUDGE, "after_up"), (-NUDGE, "after_dn")):
        for probe in PROBES:
            offsets += [nudge, probe]
            roles += ["condition", role]
    return np.array(offsets, float) * 1e-12, np.array(roles)


def pwl(rises, vdd, complement):
    """PWL of D (or DB) whose source crosses half swing rising at each of rises and falling HIGH later."""
    low, high = (vdd, 0.0) if complement else (0.0, vdd)
    points = [(0.0, low)]
    for rise in rises:
        for start in (rise - EDGE / 2, rise + HIGH - EDGE / 2):
            level = points[-1][1]
            points += [(start, level), (start + EDGE, high if level == low else low)]
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def fill(template, **tokens):
    text = (HERE / template).read_text()
    for key, value in tokens.items():
        text = text.replace(f"@{key}@", str(value))
    if "@" in text:
        raise ValueError(f"{template}: a token was left unfilled")
    return text


def pd_deck(rises, vdd, t_stop, p_from, p_to):
    return fill("frontend_pd.sp", HEAD=spice.deck_head("x").split("\n", 1)[1],
                DPWL=pwl(rises, vdd, False), DBPWL=pwl(rises, vdd, True), STEP=f"{STEP:.3g}",
                TSTOP=f"{t_stop:.6e}", PFROM=f"{p_from:.6e}", PTO=f"{p_to:.6e}")


def pin_edges(folder, vdd, count):
    data = wave.read_wrdata(folder / "frontend_pd.dat", ["v(in)", "v(ck)", "v(d)", "v(db)", "v(up)", "v(upb)"])
    (folder / "frontend_pd.dat").unlink()
    ck = wave.crossings(data["time"], data["v(ck)"], vdd / 2, "rise")
    d = wave.crossings(data["time"], data["v(d)"], vdd / 2, "rise")
    ck, d = ck[ck > QUIET], d[d > QUIET]
    if ck.size != count or d.size != count:
        raise ValueError(f"{ck.size} CK and {d.size} D rising edges for {count} cycles")
    return data, ck, d


def main():
    start = time.time()
    try:
        folder = spice.run_dir()
        vdd = float(os.environ["SIGNOFF_VDD"])
        offsets, roles = schedule()
        n = offsets.size
        guess = FIRST + 20e-12 + PERIOD * np.arange(n)

        # trip points
        spice.run(fill("frontend_trip.sp", HEAD=spice.deck_head("x").split("\n", 1)[1]), folder, "frontend_trip")
        ramp = wave.read_wrdata(folder / "frontend_trip.dat", ["v(in)", "v(ck)"])
        (folder / "frontend_trip.dat").unlink()
        later = ramp["time"] > QUIET
        v_high, v_low = frontend.trip_points(ramp["time"][later], ramp["v(in)"][later], ramp["v(ck)"][later], vdd)

        # place d at the pins: a short run gives the delay from each source to its pin
        short = CALIBRATION * PERIOD
        spice.run(pd_deck(guess[:CALIBRATION] + offsets[:CALIBRATION], vdd, FIRST + short - 0.1e-9,
                          FIRST + 0.5e-9, FIRST + short - 0.5e-9), folder, "frontend_place")
        _, ck1, d1 = pin_edges(folder, vdd, CALIBRATION)
        source_to_pin = float(np.mean(d1 - guess[:CALIBRATION] - offsets[:CALIBRATION]))
        ck_all = ck1[-1] + PERIOD * (np.arange(n) - (CALIBRATION - 1))
        rises = ck_all + offsets - source_to_pin
        log = spice.run(pd_deck(rises, vdd, FIRST + n * PERIOD - 0.1e-9, FIRST + 2 * PERIOD - 0.5e-9,
                                FIRST + n * PERIOD - 0.5e-9), folder, "frontend_pd")
        found = spice.measures(log)
        data, ck, d = pin_edges(folder, vdd, n)
        t = data["time"]
        at_pins = frontend.offsets_at_pins(ck, d)
        miss = np.max(np.abs(at_pins - offsets))
        if miss > TOLERANCE:
            raise ValueError(f"offsets at the pins miss their targets by up to {miss * 1e12:.3f} ps")
        in_falls = wave.crossings(t, data["v(in)"], vdd / 2, "fall")
        delay = frontend.edge_delays(in_falls[in_falls > QUIET], ck, 200e-12)

        decisions = np.array([frontend.decision(t, data["v(up)"], data["v(upb)"], vdd, ck[k] + PERIOD - 0.3e-9)
                              for k in range(n)])
        tests = np.nonzero(roles == "test")[0]
        settles, up_delays = [], []
        for k in tests:
            end = ck[k] + PERIOD - 0.3e-9
            if decisions[k] != np.sign(at_pins[k]):
                settles.append(np.nan)
                up_delays.append(np.nan)
                continue
            settles.append(frontend.settle_time(t, data["v(up)"], data["v(upb)"], vdd, ck[k], end, decisions[k]))
            up_cross = wave.crossings(t, data["v(up)"], vdd / 2, "rise" if decisions[k] > 0 else "fall")
            up_delays.append(frontend.edge_delays([ck[k]], up_cross, 1e-9)[0])
        for k, settle in zip(tests, settles):
            print(f"# offset {at_pins[k] * 1e12:+6.2f} ps: decision {decisions[k]:+d}, settled after "
                  f"{settle * 1e12:6.1f} ps")
        turns = {}
        for role in ("rise", "fall", "after_up", "after_dn"):
            chosen = roles == role
            print(f"# {role}: " + " ".join(f"{o * 1e12:+.2f}:{s:+d}" for o, s in zip(at_pins[chosen], decisions[chosen])))
            order = np.argsort(offsets[chosen])
            turns[role] = frontend.zero_offset(offsets[chosen][order], decisions[chosen][order])
        alternating = frontend.worst_offset([turns["after_up"], turns["after_dn"]])

        spice.emit("refrx_hyst_mv", (v_high - v_low) * 1e3)
        spice.emit("refrx_vhigh_mv", v_high * 1e3)
        spice.emit("refrx_vlow_mv", v_low * 1e3)
        spice.emit("refrx_delay_ps", float(np.mean(delay)) * 1e12)
        spice.emit("refrx_power_uw", -found["irx"] * vdd * 1e6)
        spice.emit("bbpd_power_uw", -found["ipd"] * vdd * 1e6)
        spice.emit("power_uw", -(found["irx"] + found["ipd"]) * vdd * 1e6)
        spice.emit("bbpd_wrong", frontend.count_wrong(at_pins[tests], decisions[tests], least=1e-12))
        spice.emit("bbpd_offset_ps", turns["rise"] * 1e12)
        spice.emit("bbpd_offset_late_ps", turns["fall"] * 1e12)
        spice.emit("bbpd_offset_alt_ps", alternating * 1e12)
        spice.emit("bbpd_memory_ps", (turns["rise"] - turns["fall"]) * 1e12)
        resolved = np.isfinite(settles)
        spice.emit("bbpd_ck_up_ps", frontend.worst_at(at_pins[tests][resolved], np.array(up_delays)[resolved],
                                                      at=20e-12) * 1e12)
        spice.emit("bbpd_tres_ps", frontend.worst_at(at_pins[tests][resolved], np.array(settles)[resolved],
                                                     at=2e-12) * 1e12)
        spice.emit("minutes", (time.time() - start) / 60, "{:.2f}")
        spice.report_cpu()
    except (spice.SimError, ValueError, KeyError) as error:
        spice.fail(str(error))


if __name__ == "__main__":
    main()
