import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from azq import dco, mismatch, outputs, quad, spice, wave  # noqa: E402
from azq import divider as dv  # noqa: E402

HERE = Path(__file__).resolve().parent
TARGET = 4.0e9
NEAR = 0.003                  # the code's frequency within 0.3 % of 4 GHz
FIRST_CODE = (2, 16, 64)
FIRST_GUESS = 0.6e-9          # no shorter than FIRST_CODE's period at any corner, wire = 2 included
FIXED_LOAD = 34.0             # the ring's own load in coarse steps, as the outputs bench takes it
RANGE_RATIO = 1.37
TRIES = 5                     # codes tried
HOLDS = 3                     # runs that hold the code found until it has settled
SEEDS = range(1, 9)
FINE_CODES = (32, 96)         # a quarter and three quarters of the fine range
FINE_SPAN = 0.04              # the fine range in period, one coarse step of about 3 % with margin
SPREAD = 0.02                 # the seeds' periods about the unmismatched one, 0.5 % with margin
MID = 16
STEP = 1e-12                  # at 2 ps the spines' fast edges wander by 0.1 ps from cycle to cycle at ff
OPTIONS = ".option abstol=1e-9 chgtol=1e-15 method=trap klu"
# the detector's low-pass starts near its mean: from 0 V its slow sections move the CK0 spine's
# intervals for longer than the run
KICK = ".ic v(p0)=0 v(p4)={vdd} v(xdcd.f1)={vdd/2} v(xdcd.inp)={vdd/2}"

# waits (s) and windows (periods)
# A run from a saved state pins every node at it for the operating point and lets the devices' own
# internal nodes, which .ic cannot set, settle there: under uic they started at 0 V and the first cycle
# came out up to a fifth long.
KICKED = 0.9e-9               # from the .ic kick
START = 0.4e-9                # from a saved state
RANGE_WAIT = 1.5e-9           # after a change of range, as the dco bench waits
CHANGE = 0.35e-9              # after a fine code change
READ = 3.0                    # holds two whole CK0 cycles
FIRST_READ = 2.2              # holds one
SETTLED = 5e-4                # the last two periods agree within this fraction
# and each interval within this: at ff the 1 ps step alone moves a held ring's intervals by up to
# 0.085 ps from one CK0 cycle to the next, with no drift over 30 cycles (seed 4 at wire = 2)
SETTLED_INTERVAL = 0.15e-12
LEAD = 2.0                    # periods of the replay before the first trim code is read
HOLD = 2.0                    # periods a trim code
TABLE = list(range(0, 32, 4)) + [31]
WINDOW = 1                    # codes either side of a seed's predicted trim code
RETRIES = 3

SPINES = ["ck0", "ck90", "ck180", "ck270"]
NODES = ["p0", "p2", "p4", "p6"]
CELLS = {"xdco": "dco", "xrd1": "dco_reader", "xob0": "obuf", "xob1": "obuf", "xob2": "obuf", "xob3": "obuf",
         "xdcd": "dcd"}


def fill(template, **tokens):
    text = (HERE / template).read_text()
    for key, value in tokens.items():
        text = text.replace(f"@{key}@", str(value))
    if "@" in text:
        raise ValueError(f"{template}: a token was left unfilled")
    return text


class Netlist:
    """The corner's cells, or a seed's copy of them with every device of CELLS mismatched."""

    def __init__(self, folder, seed=None):
        self.seed = seed
        plain = spice.corner_files()[1]
        if seed is None:
            self.path, self.names, self.records = plain, dict(CELLS), []
        else:
            text, self.names, self.records = mismatch.mismatched(plain.read_text(), CELLS, seed)
            self.path = folder / f"quad_seed{seed}.spice"
            self.path.write_text(text)

    def head(self):
        header, _ = spice.corner_files()
        return f'.include "{header}"\n.include "{self.path}"'

    def remove(self):
        if self.seed is not None:
            self.path.unlink()


def code_lines(schedule, vdd):
    """Code pins held at each (t0, r, c, f) of schedule, UP low, each from a logic driver's resistance."""
    lines = []
    for pin in dco.PINS:
        levels = []
        for t0, r, c, f in schedule:
            bit = dco.code_bits(r, c, f, 0)[pin]
            if not levels or bit != levels[-1][1]:
                levels.append((t0 if levels else 0.0, bit))
        lines += dv.held_lines(pin.lower(), levels, vdd)
    return "\n".join(lines)


def ring_run(folder, name, netlist, schedule, tstop, vdd, start=None):
    """The ring held at each code of schedule, from start (node voltages) or from the .ic kick. The
    run's last state is written to name.raw."""
    data = f"{name}.dat"
    vectors = [f"v({n})" for n in SPINES + NODES]
    names = netlist.names
    deck = fill("quad_ring.sp", HEAD=netlist.head(), CODES=code_lines(schedule, vdd), DCO=names["xdco"],
                READER=names["xrd1"], OB0=names["xob0"], OB1=names["xob1"], OB2=names["xob2"], OB3=names["xob3"],
                DCD=names["xdcd"], IC=quad.ic_lines(start, ("vdd",)) if start else KICK,
                UIC="" if start else "uic", SAVE=f"write {name}.raw",
                OPTIONS=OPTIONS, STEP=f"{STEP:.3g}", TSTOP=f"{tstop:.6e}", DATA=data,
                WRITE=" ".join(vectors))
    spice.run(deck, folder, name)
    found = wave.read_wrdata(folder / data, vectors)
    (folder / data).unlink()
    return found


def last_state(folder, name):
    state = quad.last_state(folder / f"{name}.raw")
    (folder / f"{name}.raw").unlink()
    return state


class Segment:
    """One held code of a ring run, read over the whole CK0 cycles inside [start, end]: the last cycle's
    intervals, and whether it agrees with the one before."""

    def __init__(self, data, vdd, start, end):
        self.data, self.vdd, self.start, self.end = data, vdd, start, end
        t = data["time"]
        self.intervals, self.periods = quad.cycles(t, [data[f"v({n})"] for n in SPINES], vdd, start, end)
        self.period = float(self.periods[-1])
        self.settled = self.periods.size > 1 and quad.settled(self.periods, self.intervals, SETTLED,
                                                               SETTLED_INTERVAL)
        self.errors = quad.errors(self.intervals, self.periods)[-1]
        ring, periods = quad.cycles(t, [data[f"v({n})"] for n in NODES], vdd, start, end)
        self.ring_errors = quad.errors(ring, periods)[-1]

    def check(self):
        if not self.settled:
            raise ValueError(f"the ring had not settled by {self.end:.4g} s: periods "
                             + " ".join(f"{p * 1e12:.3f}" for p in self.periods[-2:]) + " ps, intervals "
                             + " ".join(f"{i * 1e12:.3f}" for i in self.intervals[-2:].ravel()) + " ps")
        return self

    def replay(self):
        """One settled period of the ring nodes, the spines' duty and the buffers' rising delays."""
        t, data, vdd, start, end = self.data["time"], self.data, self.vdd, self.start, self.end
        self.replay_period, self.templates = dv.one_period(t, data["v(p0)"], [data[f"v({n})"] for n in NODES],
                                                           vdd, start, end)
        self.duty = [outputs.duty(t, data[f"v({s})"], vdd, start, end) for s in SPINES]
        self.delays = [outputs.rise_delay(t, data[f"v({n})"], data[f"v({s})"], vdd, start, end - self.period)
                       for n, s in zip(NODES, SPINES)]
        return self


def find_code(folder, vdd):
    """The code nearest 4 GHz on the unmismatched deck, from FIRST_CODE along the line of period
    against load, and its settled segment and last state. Each try goes on from the state where the
    one before stopped, as a code change in one run would, and the code found is held on until the
    ring has settled."""
    netlist = Netlist(folder)
    tried, code, state = [], FIRST_CODE, None
    for k in range(TRIES + HOLDS):
        if state is None:
            wait, guess = KICKED, FIRST_GUESS
        else:
            wait, guess = (RANGE_WAIT if code[0] != tried[-1][0] else START), 1.02 / TARGET
            if code == tried[-1][:3]:
                wait = 0.0
        tstop = wait + (READ if state is not None else FIRST_READ) * guess
        name = f"quad_code{k}"
        segment = Segment(ring_run(folder, name, netlist, [(0.0, *code)], tstop, vdd, state), vdd, wait, tstop)
        state = last_state(folder, name)
        tried.append((*code, 1.0 / segment.period))
        print(f"# code R{code[0]} C{code[1]} F{code[2]}: {1e-9 / segment.period:.4f} GHz"
              + ("" if segment.settled else ", not settled yet"), flush=True)
        if abs(tried[-1][3] / TARGET - 1) <= NEAR:
            if segment.settled:
                return code, segment.replay(), state
        elif len({c[:3] for c in tried}) < TRIES:
            code = outputs.next_code([c for c in tried if c[:3] != code] + [tried[-1]], TARGET, FIXED_LOAD,
                                     RANGE_RATIO)
        else:
            break
    raise ValueError(f"no settled code within {NEAR * 100:g} % of 4 GHz: {tried}")


def seed_run(folder, netlist, code, period, state, vdd):
    """The seed's ring at the found code and then at each of FINE_CODES: one Segment each. The ring
    starts from the unmismatched ring's settled state, so only the mismatch has to settle. Where a
    segment has not settled by its end, the seed runs again with every wait longer by READ periods, up
    to RETRIES times; a segment still not settled then fails the bench."""
    r, c, f = code
    for attempt in range(RETRIES + 1):
        longer = attempt * READ * period
        plan, t = [], 0.0
        for wait, fine in [(START, f)] + [(CHANGE, fine) for fine in FINE_CODES]:
            start = t + wait + longer
            plan.append((t, start, start + READ * period * (1 + SPREAD + FINE_SPAN * abs(fine - f) / 128), fine))
            t = plan[-1][2]
        data = ring_run(folder, f"quad_ring{netlist.seed}", netlist, [(t0, r, c, fine) for t0, _, _, fine in plan],
                        plan[-1][2], vdd, state)
        (folder / f"quad_ring{netlist.seed}.raw").unlink()
        segments = [Segment(data, vdd, start, end) for _, start, end, _ in plan]
        if all(s.settled for s in segments) or attempt == RETRIES:
            return [s.check() for s in segments]
        print(f"# seed {netlist.seed}: a segment had not settled with waits {longer * 1e12:.0f} ps longer; "
              f"run again with waits {(longer + READ * period) * 1e12:.0f} ps longer", flush=True)


def replay_lines(period, templates):
    lines = []
    for node, template in zip(NODES, templates):
        lines += dv.fourier_source(node, [(0.0, 1.0, dv.harmonics(template, period), period)])
        lines += [f"R{node} {node}_s {node} 10", f"Cw{node} {node} 0 {{1f*cscale*wire}}"]
    return "\n".join(lines)


def trim_changes(period, delays, count):
    """When each buffer's code changes: a quarter period after its own rising edge, while its output is
    high, so that the next fall is the first at the new code."""
    return [[LEAD * period + b * period / 4 + delays[b] + period / 4 + k * HOLD * period for k in range(count)]
            for b in range(4)]


def trim_run(folder, netlist, segment, codes, vdd):
    """Duty and rising delay of each buffer at each of its own codes (codes[b][k]), on the segment's
    replayed ring period. Every buffer starts at MID, which is read first."""
    period = segment.replay_period
    codes = [[MID] + list(own) for own in codes]
    count = len(codes[0])
    changes = trim_changes(period, segment.delays, count)
    lines = []
    for b, prefix in enumerate(("ta", "tb", "tc", "td")):
        for bit in range(5):
            levels = [(0.0, codes[b][0] >> bit & 1)]
            for when, code in zip(changes[b][1:], codes[b][1:]):
                if code >> bit & 1 != levels[-1][1]:
                    levels.append((when, code >> bit & 1))
            lines += dv.held_lines(f"{prefix}{bit}", levels, vdd)
    name = f"quad_trim{netlist.seed or 0}"
    vectors = [f"v({n})" for n in NODES + SPINES]
    names = netlist.names
    deck = fill("quad_trim.sp", HEAD=netlist.head(), CONTROLS="\n".join(lines),
                RING=replay_lines(period, segment.templates), OB0=names["xob0"], OB1=names["xob1"],
                OB2=names["xob2"], OB3=names["xob3"], DCD=names["xdcd"], OPTIONS=OPTIONS, STEP=f"{STEP:.3g}",
                TSTOP=f"{changes[3][-1] + HOLD * period:.6e}", DATA=f"{name}.dat", WRITE=" ".join(vectors))
    spice.run(deck, folder, name)
    found = wave.read_wrdata(folder / f"{name}.dat", vectors)
    (folder / f"{name}.dat").unlink()
    t = found["time"]
    duty, delay = np.zeros((4, count)), np.zeros((4, count))
    for b, (node, spine) in enumerate(zip(NODES, SPINES)):
        for k, when in enumerate(changes[b]):
            duty[b, k] = outputs.duty(t, found[f"v({spine})"], vdd, when + period / 2, when + HOLD * period)
            delay[b, k] = outputs.rise_delay(t, found[f"v({node})"], found[f"v({spine})"], vdd, when + period / 4,
                                             when + (HOLD - 0.25) * period)
    return codes, duty, delay


def window(centre):
    low = int(np.clip(centre - WINDOW, 0, 31 - 2 * WINDOW))
    return list(range(low, low + 2 * WINDOW + 1))


def trim(folder, netlist, segment, table, vdd):
    """Each buffer's own trim code (its crossing duty nearest 50 %) on the seed's replayed ring, and its
    rising edge's shift there from MID. The codes are read in a window about the code that the
    unmismatched table predicts from the buffer's duty at MID, and read again, about the code that the
    codes read so far predict or else about the best code, until the best code's neighbours have been
    read too."""
    table = np.asarray(table)
    centres = [quad.trim_code(table[b] - table[b, MID] + segment.duty[b]) for b in range(4)]
    read = [{} for _ in range(4)]
    for _ in range(RETRIES + 1):
        codes, duty, delay = trim_run(folder, netlist, segment, [window(c) for c in centres], vdd)
        for b in range(4):
            for k, code in enumerate(codes[b][1:], 1):
                read[b][code] = (duty[b, k], delay[b, k] - delay[b, 0])
        best = [min(found, key=lambda code: abs(found[code][0] - 0.5)) for found in read]
        missing = [b for b in range(4) if any(0 <= best[b] + s <= 31 and best[b] + s not in read[b] for s in (-1, 1))]
        if not missing:
            return best, [read[b][best[b]][0] for b in range(4)], np.array([read[b][best[b]][1] for b in range(4)])
        for b in range(4):
            found = sorted(read[b])
            slope = np.polyfit(found, [read[b][c][0] for c in found], 1)[0] if len(found) > 1 else 0.0
            step = int(round((0.5 - read[b][best[b]][0]) / slope)) if slope < 0 else 0
            centres[b] = best[b] + (step if abs(step) > WINDOW else 0)
    raise ValueError(f"the trim codes {best} were not bracketed by codes read after {RETRIES + 1} runs")


def numbers(values, scale=1e12, fmt="{:+.3f}"):
    return " ".join(fmt.format(v * scale) for v in values)


def main():
    try:
        folder = spice.run_dir()
        vdd = float(os.environ["SIGNOFF_VDD"])
        code, nominal, state = find_code(folder, vdd)
        print(f"# R{code[0]} C{code[1]} F{code[2]} at {1e-9 / nominal.period:.4f} GHz without mismatch, interval "
              f"errors {numbers(nominal.errors)} ps (ring nodes {numbers(nominal.ring_errors)} ps), buffer delays "
              f"{numbers(nominal.delays, 1e12, '{:.2f}')} ps, duty {numbers(nominal.duty, 100, '{:.2f}')} %", flush=True)
        _, table, delays = trim_run(folder, Netlist(folder), nominal, [TABLE] * 4, vdd)
        print(f"# without mismatch, CK0's duty at T = {', '.join(str(c) for c in TABLE)} (%): "
              f"{numbers(table[0, 1:], 100, '{:.2f}')}")
        print(f"# without mismatch, CK0's rising delay there (ps): {numbers(delays[0, 1:], 1e12, '{:.2f}')}", flush=True)
        table = np.array([np.interp(range(32), TABLE, row[1:]) for row in table])

        records, untrimmed, ring, fine, trimmed = [], [], [], [], []
        for seed in SEEDS:
            netlist = Netlist(folder, seed)
            segments = seed_run(folder, netlist, code, nominal.period, state, vdd)
            codes, duty, shifts = trim(folder, netlist, segments[0].replay(), table, vdd)
            netlist.remove()
            records += netlist.records
            untrimmed.append(quad.worst(segments[0].errors))
            ring.append(quad.worst(segments[0].ring_errors))
            fine.append([quad.worst(s.errors) for s in segments[1:]])
            trimmed.append(quad.worst(quad.after_trim(segments[0].errors, shifts)))
            print(f"# seed {seed}: sigma {mismatch.normalised_sigma(netlist.records):.3f}, "
                  f"{1e-9 / segments[0].period:.4f} GHz, interval errors {numbers(segments[0].errors)} ps "
                  f"(ring nodes {numbers(segments[0].ring_errors)} ps, buffer delays "
                  f"{numbers(segments[0].delays, 1e12, '{:.2f}')} ps); "
                  + "; ".join(f"F = {f}: {numbers(s.errors)} ps" for f, s in zip(FINE_CODES, segments[1:]))
                  + f"; duty at T = {MID} {numbers(segments[0].duty, 100, '{:.2f}')} %, trim codes "
                  + " ".join(str(c) for c in codes) + f" ({numbers(duty, 100, '{:.2f}')} %), rising shifts "
                  + f"{numbers(shifts)} ps, after trim {numbers(quad.after_trim(segments[0].errors, shifts))} ps",
                  flush=True)
            spice.emit(f"qerr_seed{seed}_ps", abs(untrimmed[-1]) * 1e12)

        spice.emit("mismatch_sigma_mv", mismatch.SIGMA_1FIN * 1e3)
        spice.emit("mismatch_sigma_norm", mismatch.normalised_sigma(records))
        spice.emit("freq_ghz", 1e-9 / nominal.period)
        spice.emit("code_r", code[0])
        spice.emit("code_c", code[1])
        spice.emit("code_f", code[2])
        spice.emit("qerr_nominal_ps", abs(quad.worst(nominal.errors)) * 1e12)
        for k, f in enumerate(FINE_CODES):
            spice.emit(f"qerr_f{f}_ps", max(abs(w[k]) for w in fine) * 1e12)
        spice.emit("qerr_ring_ps", max(abs(w) for w in ring) * 1e12)
        spice.emit("qerr_trim_ps", max(abs(w) for w in trimmed) * 1e12)
        spice.emit("qerr_ps", max(abs(w) for w in untrimmed) * 1e12)
        spice.report_cpu()
    except (spice.SimError, mismatch.MismatchError, ValueError, KeyError) as error:
        spice.fail(str(error))


if __name__ == "__main__":
    main()
