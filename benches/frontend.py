import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from azq import frontend, spice, wave  # noqa: E402

HERE = Path(__file__).resolve().parent
PERIOD = 4e-9                      # 250 MHz reference
DIVIDE = 16                        # ring cycles a reference period, M = 16 at 4 GHz
TESTS = [-20, 1, 2, 20, -1, -2]                   # ps, D's rise minus CK's rise, in the order run
CONDITION = 20                                     # ps, the cycle before a test, on the test's other side
SCAN = np.arange(-1.0, 1.01, 0.25)                 # ps, offsets of the scans for the turning point
PROBES = np.array([-1.0, 0.0, 1.0])                # ps, offsets probed after alternating decisions
NUDGE = 5                                          # ps, the cycle before each probe, about a loop's excursion
REF_EDGE = 30e-12                  # REFIN edges, 0-100 %
RING_EDGE = 50e-12                 # P1 edges, 0-100 %, at 4 GHz
R1_DELAY = 0.9e-9                  # the first flop's output moves here and every 2 ns, after an IN fall
BURST = (2, 1)                     # ring cycles before a move of R1's output, and from it on
TOLERANCE = 0.1e-12                # an offset at the pins may miss its target by this much
CALIBRATION = 2                    # cycles of the run that places REFIN
STEP = 1e-12
QUIET = 0.5e-9                     # every node starts at 0 V (the operating point fails at ss, -40 C): the start is left out
RAMP = 40e-9                       # the trip ramps' slope, VDD in this time
RAMP_SPAN = (0.2, 0.8)             # of VDD, the span ramped at that slope
RAMP_MARGIN = 0.05                 # of VDD, the least distance from a trip point to either end of the span


def schedule():
    """Offsets (s) of every cycle and the role of each.

    The rising scan follows a run of DN decisions and the falling scan a run of UP decisions, so a
    detector with memory turns at two offsets. Each probe follows one cycle NUDGE late (or early), so
    below (above) the turn its decisions alternate. A test at CONDITION either way is the condition
    of the test after it, so the tests run in an order where three of them need no cycle of their own."""
    offsets, roles = [CONDITION], ["warm"]
    for offset in TESTS:
        condition = -CONDITION if offset > 0 else CONDITION
        if offsets[-1] != condition:
            offsets.append(condition)
            roles.append("condition")
        offsets.append(offset)
        roles.append("test")
    offsets += list(SCAN) + list(SCAN[::-1])
    roles += ["rise"] * SCAN.size + ["fall"] * SCAN.size
    for nudge, role in ((NUDGE, "after_up"), (-NUDGE, "after_dn")):
        for probe in PROBES:
            offsets += [nudge, probe]
            roles += ["condition", role]
    return np.array(offsets, float) * 1e-12, np.array(roles)


def reference_pwl(falls, vdd):
    """PWL of REFIN, high at the start, whose source crosses half swing falling at each of falls and
    rising half a period later."""
    points = [(0.0, vdd)]
    for fall in falls:
        for centre, level in ((fall, 0.0), (fall + PERIOD / 2, vdd)):
            points += [(centre - REF_EDGE / 2, points[-1][1]), (centre + REF_EDGE / 2, level)]
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def ring_pwl(t_stop, vdd):
    """PWL of P1 on the 4 GHz grid of a free-running ring (rising edges centred on whole ring periods),
    running only from BURST[0] cycles before to BURST[1] cycles after each move of R1's output and held
    low between. The output stage's latches are static, so its state between bursts is the chip's."""
    ring = PERIOD / DIVIDE
    points = [(0.0, 0.0)]
    moves = np.arange(R1_DELAY, t_stop, PERIOD / 2)
    for move in moves:
        first = int(np.floor(move / ring)) - BURST[0] + 1
        for j in range(max(first, 1), first + BURST[0] + BURST[1]):
            for centre, level in ((j * ring, vdd), (j * ring + ring / 2, 0.0)):
                if centre - RING_EDGE / 2 <= points[-1][0]:
                    continue
                points += [(centre - RING_EDGE / 2, points[-1][1]), (centre + RING_EDGE / 2, level)]
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def ramp_pwl():
    """PWL of the trip ramps, up and then down, and the time they end. Only the span of RAMP_SPAN is
    ramped at the slow slope, the rest in 1 ns."""
    low, high = RAMP_SPAN
    slow = (high - low) * RAMP
    times = np.cumsum([0.0, 1e-9, 1e-9, slow, 1e-9, 2e-9, 1e-9, slow, 1e-9])
    levels = [0.0, 0.0, low, high, 1.0, 1.0, high, low, 0.0]
    return " ".join(f"{t:.6e} {{{v:g}*vdd}}" for t, v in zip(times, levels)), times[-1] + 1e-9


def fill(template, **tokens):
    text = (HERE / template).read_text()
    for key, value in tokens.items():
        text = text.replace(f"@{key}@", str(value))
    if "@" in text:
        raise ValueError(f"{template}: a token was left unfilled")
    return text


def pd_deck(falls, vdd, t_stop, p_from, p_to):
    return fill("frontend_pd.sp", HEAD=spice.deck_head("x").split("\n", 1)[1], REFPWL=reference_pwl(falls, vdd),
                RINGPWL=ring_pwl(t_stop, vdd), R1DELAY=f"{R1_DELAY:.6g}", STEP=f"{STEP:.3g}", TSTOP=f"{t_stop:.6e}",
                PFROM=f"{p_from:.6e}", PTO=f"{p_to:.6e}")


def pin_edges(folder, vdd, count):
    data = wave.read_wrdata(folder / "frontend_pd.dat", ["v(in)", "v(ck)", "v(d)", "v(db)", "v(up)", "v(upb)"])
    ck = wave.crossings(data["time"], data["v(ck)"], vdd / 2, "rise")
    d = wave.crossings(data["time"], data["v(d)"], vdd / 2, "rise")
    ck, d = ck[ck > QUIET], d[d > QUIET]
    if ck.size != count or d.size < count:
        raise ValueError(f"{ck.size} CK and {d.size} D rising edges for {count} cycles")
    return data, ck, d[:count]


def main():
    start = time.time()
    try:
        folder = spice.run_dir()
        vdd = float(os.environ["SIGNOFF_VDD"])
        offsets, roles = schedule()
        n = offsets.size

        # trip points
        points, t_ramps = ramp_pwl()
        spice.run(fill("frontend_trip.sp", HEAD=spice.deck_head("x").split("\n", 1)[1], RAMP=points,
                       TSTOP=f"{t_ramps:.6e}"), folder, "frontend_trip")
        ramp = wave.read_wrdata(folder / "frontend_trip.dat", ["v(in)", "v(ck)"])
        (folder / "frontend_trip.dat").unlink()
        later = ramp["time"] > QUIET
        v_high, v_low = frontend.trip_points(ramp["time"][later], ramp["v(in)"][later], ramp["v(ck)"][later], vdd)
        # a trip point near either end of the slow span would be read off a steeper ramp
        inside = ((RAMP_SPAN[0] + RAMP_MARGIN) * vdd, (RAMP_SPAN[1] - RAMP_MARGIN) * vdd)
        if not (inside[0] <= v_low and v_high <= inside[1]):
            raise ValueError(f"trip points {v_low * 1e3:.1f} and {v_high * 1e3:.1f} mV lie outside "
                             f"{inside[0] * 1e3:.0f} to {inside[1] * 1e3:.0f} mV, where the ramps are slow")

        # DIVR is periodic, so a short run gives its edges and the receiver's delay to place every REFIN fall
        guess = R1_DELAY + PERIOD / DIVIDE * 0.7 + PERIOD * np.arange(CALIBRATION)
        short = guess[-1] + PERIOD / 2
        spice.run(pd_deck(guess, vdd, short, QUIET, short), folder, "frontend_place")
        _, ck1, d1 = pin_edges(folder, vdd, CALIBRATION)
        (folder / "frontend_pd.dat").unlink()
        receiver = float(np.mean(ck1 - guess))
        d_all = d1[-1] + PERIOD * (np.arange(n) - (CALIBRATION - 1))
        falls = d_all - offsets - receiver
        t_stop = falls[-1] + PERIOD - 0.1e-9
        log = spice.run(pd_deck(falls, vdd, t_stop, falls[1] - 0.5e-9, falls[-1] - 0.5e-9), folder, "frontend_pd")
        found = spice.measures(log)
        data, ck, d = pin_edges(folder, vdd, n)
        t = data["time"]
        at_pins = frontend.offsets_at_pins(ck, d)
        miss = at_pins - offsets
        if np.max(np.abs(miss)) > TOLERANCE:
            worst = np.argsort(-np.abs(miss))[:5]
            raise ValueError("offsets at the pins miss their targets: " + ", ".join(
                f"cycle {k} ({roles[k]}, {offsets[k] * 1e12:+.2f} ps) by {miss[k] * 1e12:+.3f} ps" for k in worst))
        print(f"# offsets at the pins within {np.max(np.abs(miss)) * 1e12:.3f} ps of their targets")
        (folder / "frontend_pd.dat").unlink()
        in_falls = wave.crossings(t, data["v(in)"], vdd / 2, "fall")
        delay = frontend.edge_delays(in_falls[in_falls > QUIET], ck, 200e-12)
        db_falls = wave.crossings(t, data["v(db)"], vdd / 2, "fall")
        skew = wave.pair_edges(d, db_falls[db_falls > QUIET])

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
        for k, settle in sorted(zip(tests, settles), key=lambda pair: offsets[pair[0]]):
            print(f"# offset {at_pins[k] * 1e12:+6.2f} ps: decision {decisions[k]:+d}, settled after "
                  f"{settle * 1e12:6.1f} ps")
        turns = {}
        for role in ("rise", "fall", "after_up", "after_dn"):
            chosen = roles == role
            print(f"# {role}: " + " ".join(f"{o * 1e12:+.2f}:{s:+d}" for o, s in zip(at_pins[chosen], decisions[chosen])))
            order = np.argsort(offsets[chosen])
            turns[role] = frontend.zero_offset(offsets[chosen][order], decisions[chosen][order])
        alternating = frontend.worst_offset([turns["after_up"], turns["after_dn"]])

        print(f"# DIVRB falling less DIVR rising at the pins: {np.median(skew) * 1e12:+.3f} ps "
              f"({np.min(skew) * 1e12:+.3f} to {np.max(skew) * 1e12:+.3f})")
        spice.emit("divr_skew_ps", float(np.median(skew)) * 1e12)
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
