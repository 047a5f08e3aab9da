import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from azq import dco, duty, mismatch, outputs, spice, wave  # noqa: E402
from azq import divider as dv  # noqa: E402

HERE = Path(__file__).resolve().parent
SEEDS = range(1, 9)
INSTANCES = {"xdco": "dco", "xob0": "obuf", "xob1": "obuf", "xob2": "obuf", "xob3": "obuf", "xdcd": "dcd"}

# ring capture, as the outputs bench finds its 4.0 GHz code
TARGET = 4.0e9
NEAR = 0.03
FIRST_CODE = (2, 16, 64)
FIXED_LOAD = 34.0
RANGE_RATIO = 1.37
TRIES = 4
RING_NODES = ["p0", "p2", "p4", "p6"]
RING_GUESS = 1.3
CAPTURE = 3.1

# trim sweep: every code on every buffer
BUFFERS = [("p0", "ck0", "ta"), ("p2", "ck90", "tb"), ("p4", "ck180", "tc"), ("p6", "ck270", "td")]
STEP = 2e-12
HOLD = 2                      # periods a code: the first after a switch reads up to 0.13 % off
FIRST_SWITCH = 3.0            # periods before code 1, from the buffers' start at 0 V
# The trim switches while the input is high, so the falling path's ramp node is held low and its
# plates settle before the ramp that times the next fall. At 0.47 of a period the switch met that ramp
# at tt, and the first period after the switch read up to 1.5 % off.
SWITCH_AFTER_RISE = 0.25

# The buffer deck holds CLK low, so the comparator stays precharged and quiet past the chopper, and
# the deck reads only the mux node and the first section. Its devices are left out of that deck.
COMPARATOR = {"tail", "xa", "xb", "sa", "sb", "san", "sbn", "pq", "pb", "q", "qb", "qd", "out"}

# detector thresholds
DC_SOURCE = 370.0             # a 20-fin pull-up in its linear region at tt; the ladder draws no DC current
DECIDE = 0.1e-9
READ_AFTER = 0.4e-9
LADDER = 100e3                # the detector's first section at rscale = 1
SPAN = 0.08                   # of the supply either side of the reference
ROUNDS = 8


def fill(template, **tokens):
    text = (HERE / template).read_text()
    for key, value in tokens.items():
        text = text.replace(f"@{key}@", str(value))
    if "@" in text:
        raise ValueError(f"{template}: a token was left unfilled")
    return text


def head(cells):
    header, _ = spice.corner_files()
    return f'.include "{header}"\n.include "{cells}"'


def seed_cells(folder, netlist, seed):
    """The corner's cells with the seed's mismatched copies appended, in the run folder. The detector's
    copy carries its mux, select and ladder alone, as the buffer deck loads the spine with it."""
    text, names, records = mismatch.mismatched(netlist, INSTANCES, seed)
    text = duty.without_nets(text, names["xdcd"], COMPARATOR)
    path = folder / f"duty_cells_s{seed}.spice"
    path.write_text(text)
    return path, names, records


def ring_run(folder, name, cells, copy, segments, vdd):
    """The seed's ring holding each segment's code, loaded as in the loop top: P0, P2, P4 and P6."""
    lines = [f"* {name}: mismatched ring", head(cells), "Vdco vdco 0 {vdd}", "Vbench vbench 0 {vdd}"]
    for pin in dco.PINS:
        levels = []
        for segment in segments:
            bit = dco.code_bits(segment.r, segment.c, segment.f, 0)[pin]
            if not levels or bit != levels[-1][1]:
                levels.append((segment.t0 if levels else 0.0, bit))
        lines += dv.held_lines(pin.lower(), levels, vdd)
    lines.append("Xdco vdco 0 " + " ".join(p.lower() for p in dco.PINS) + f" p0 p1 p2 p3 p4 p5 p6 p7 {copy}")
    lines += [f"Cwp{k} p{k} 0 {{1f*cscale*wire}}" for k in range(8)]
    # the divider's input stage on P1 and each buffer's input stage on P0, P2, P4 and P6, as the
    # block's own dummies stand for them on P3, P5 and P7
    lines += dco.reader_lines("p", "vbench", divider_stage=True)
    vectors = [f"v({node})" for node in RING_NODES]
    lines += [f".ic v(p0)=0 v(p4)={vdd:.6g}", dv.OPTIONS, ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", f"tran {STEP:.3g} {segments[-1].t1:.6e} 0 {STEP:.3g} uic",
              f"wrdata {name}.dat {' '.join(vectors)}", "echo AZQ_RUN_COMPLETE", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", folder, name)
    data = wave.read_wrdata(folder / f"{name}.dat", vectors)
    (folder / f"{name}.dat").unlink()
    return data


def capture(folder, seed, cells, copy, vdd, code, known=None):
    """The seed's ring from code towards 4 GHz until a code lands within NEAR: its code, its period and
    one settled period of P0, P2, P4 and P6. known is the code's frequency on the seed before, if any."""
    tried, predicted = [], known
    for k in range(TRIES):
        guess = RING_GUESS / predicted if predicted else 0.8 * dv.period_guess(*code)
        segments = dv.lay_out([code], lambda r, c, f: guess, 0.5, CAPTURE, 0.5e-9)
        data = ring_run(folder, f"duty_ring_s{seed}_{k}", cells, copy, segments, vdd)
        period, templates = dv.one_period(data["time"], data["v(p0)"], [data[f"v({n})"] for n in RING_NODES],
                                          vdd, segments[0].t0 + segments[0].settle, segments[0].t1)
        tried.append((*code, 1.0 / period))
        if abs(1.0 / period / TARGET - 1) <= NEAR:
            return code, period, templates
        code = outputs.next_code(tried, TARGET, FIXED_LOAD, RANGE_RATIO)
        predicted = TARGET
    raise ValueError(f"seed {seed}: no ring code within {NEAR * 100:g} % of 4 GHz after {TRIES} tries: {tried}")


def rise_phase(template, period, vdd):
    """Time of a ring phase's rise at half the supply within its period."""
    times, volts = (np.asarray(x, float) for x in template)
    rises = wave.crossings(np.concatenate([times, times[1:] + period]), np.concatenate([volts, volts[1:]]),
                           vdd / 2, "rise")
    if rises.size == 0:
        raise ValueError("a ring phase without a rise")
    return float(rises[0] % period)


def switches(period, templates, vdd):
    """Switch times of every buffer: code n from its switch n (code 0 from the start), each a quarter
    period after the buffer's input rises."""
    found = []
    for node, _, _ in BUFFERS:
        first = rise_phase(templates[RING_NODES.index(node)], period, vdd) + SWITCH_AFTER_RISE * period
        first += np.ceil((FIRST_SWITCH * period - first) / period) * period
        found.append([first + HOLD * period * n for n in range(duty.CODES)])
    return found


def ring_lines(period, templates):
    lines = []
    for node, template in zip(RING_NODES, templates):
        lines += dv.fourier_source(node, [(0.0, 1.0, dv.harmonics(template, period), period)])
        lines += [f"R{node} {node}_s {node} 10", f"Cw{node} {node} 0 {{1f*cscale*wire}}"]
    return "\n".join(lines)


def at_rest(sel, chop, vdd, inp, inn):
    """A detector's select, chopper and comparator nodes as they stand between decisions."""
    nodes = {"s0n": (1 - (sel & 1)) * vdd, "s1n": (1 - (sel >> 1)) * vdd, "chn": (1 - chop) * vdd,
             "cp": inn if chop else inp, "cn": inp if chop else inn, "tail": 0.0,
             "sa": vdd, "sb": vdd, "xa": vdd, "xb": vdd, "san": 0.0, "sbn": 0.0, "pq": vdd, "pb": vdd,
             "mx": inp, "f1": inp, "inp": inp, "h": inn, "g1": inn, "inn": inn}
    for k in range(4):
        nodes[f"e{k}"] = vdd if k == sel else 0.0
        nodes[f"e{k}n"] = 0.0 if k == sel else vdd
    return nodes


def latch(name, out, vdd):
    return [f"v({name}.q)={out * vdd:.6g}", f"v({name}.qb)={(1 - out) * vdd:.6g}",
            f"v({name}.qd)={(1 - out) * vdd:.6g}"]


def buffer_deck(folder, name, cells, names, period, templates, vdd, reference, controls, t_stop):
    ic = [f"v(xdcd.{node})={value:.6g}" for node, value in at_rest(0, 0, vdd, vdd / 2, reference).items()
          if node not in COMPARATOR]
    deck = fill("duty_obuf.sp", HEAD=f"* {name}\n" + head(cells), CONTROLS="\n".join(controls),
                RING=ring_lines(period, templates), IC=".ic " + " ".join(ic), OPTIONS=dv.OPTIONS,
                STEP=f"{STEP:.3g}", TSTOP=f"{t_stop:.6e}", DATA=f"{name}.dat",
                **{f"OBUF{b}": names[f"xob{b}"] for b in range(4)}, DCD=names["xdcd"])
    spice.run(deck, folder, name)
    vectors = [f"v({b[1]})" for b in BUFFERS] + ["v(xdcd.mx)", "v(xdcd.f1)"]
    data = wave.read_wrdata(folder / f"{name}.dat", vectors)
    (folder / f"{name}.dat").unlink()
    return data


def buffer_run(folder, seed, cells, names, period, templates, vdd, reference, resistance):
    """Crossing duty and spine mean (fractions) of every buffer and code, and the mux's settled drop
    on CK0 at every code (V)."""
    times = switches(period, templates, vdd)
    controls = []
    for b, (_, _, prefix) in enumerate(BUFFERS):
        for bit in range(duty.BITS):
            levels = [(0.0, 0)]
            for code in range(1, duty.CODES):
                if code >> bit & 1 != levels[-1][1]:
                    levels.append((times[b][code], code >> bit & 1))
            controls += dv.held_lines(f"{prefix}{bit}", levels, vdd)
    t_stop = max(t[-1] for t in times) + (HOLD + 0.1) * period
    data = buffer_deck(folder, f"duty_obuf_s{seed}", cells, names, period, templates, vdd, reference, controls,
                       t_stop)
    crossing = np.zeros((4, duty.CODES))
    reading = np.zeros((4, duty.CODES))
    for b, (_, out, _) in enumerate(BUFFERS):
        for code in range(duty.CODES):
            crossing[b, code], reading[b, code] = duty.last_period(data["time"], data[f"v({out})"], vdd,
                                                                   times[b][code], period, HOLD)
    drop = [duty.mux_drop(data["time"], data["v(ck0)"], data["v(xdcd.mx)"], data["v(xdcd.f1)"], resistance,
                          t + (HOLD - 1) * period, t + HOLD * period) for t in times[0]]
    return crossing, reading, np.array(drop)


def reference(folder, cells):
    """The reference node's level, with the phase input at half the supply: leakage of the chopper's off
    gates towards a phase input at 0 V pulled it down by 1.3 mV at ss (125 C)."""
    deck = "\n".join(["* duty: detector reference", head(cells), "VDDC vddc 0 {vdd}", "VMID mid 0 {vdd/2}",
                      "XREF vddc 0 mid mid mid mid 0 0 0 0 out dcd", ".control", "set num_threads=1", "op",
                      "let reference = v(xref.inn)", "print reference", "echo AZQ_RUN_COMPLETE", ".endc", ".end"])
    return spice.measures(spice.run(deck + "\n", folder, "duty_reference"))["reference"]


def detector_cells(folder, netlist):
    """The corner's cells and each seed's mismatched detector, renamed by seed so that all share one deck.
    The draws are those of xdcd in the buffer decks, since a draw follows the device's path."""
    copies = []
    for seed in SEEDS:
        text, names, _ = mismatch.mismatched(netlist, {"xdcd": "dcd"}, seed)
        copy = text[len(netlist.rstrip()):]
        copies.append(copy.replace(names["xdcd"], f"{names['xdcd']}_s{seed}"))
    path = folder / "duty_dcd_cells.spice"
    path.write_text(netlist.rstrip() + "\n" + "".join(copies))
    return path


def detectors():
    return [(f"xd{seed}{chop}", seed, chop) for seed in SEEDS for chop in (0, 1)]


def threshold_run(folder, cells, copy, levels, vdd, level_ref, round_number):
    lines, ic = [], [f"v(clk)=0", f"v(clk_m)={vdd:.6g}", f"v(hi)={vdd:.6g}", "v(lo)=0"]
    for (name, seed, chop), level in zip(detectors(), levels):
        lines += [f"Vl{name} l{name}_s 0 {level:.7g}", f"Rl{name} l{name}_s l{name} {DC_SOURCE:g}",
                  f"Cwlev{name} l{name} 0 {{1f*cscale*wire}}", f"Cslev{name} l{name} 0 {{20f*cscale*wire}}",
                  f"{name.upper()} vddc 0 l{name} l{name} l{name} l{name} lo lo {'hi' if chop else 'lo'} clk "
                  f"out_{name} {copy}_s{seed}",
                  f"CWO{name} out_{name} 0 {{1f*cscale*wire}}",
                  f"NLP{name} lo_{name} out_{name} vddb vddb pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n",
                  f"NLN{name} lo_{name} out_{name} 0 0 nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n",
                  f"CWL{name} lo_{name} 0 {{0.15f*cscale*wire}}"]
        wrong = 1 - duty.decide(level, level_ref, chop)
        ic += [f"v({name}.{node})={value:.6g}" for node, value in at_rest(0, chop, vdd, level, level_ref).items()]
        ic += latch(name, wrong, vdd) + [f"v(l{name})={level:.7g}", f"v(out_{name})={wrong * vdd:.6g}",
                                         f"v(lo_{name})={(1 - wrong) * vdd:.6g}"]
    name = f"duty_dcd_r{round_number}"
    write = ["v(clk)"] + [f"v(out_{d[0]})" for d in detectors()]
    deck = fill("duty_dcd.sp", HEAD=f"* {name}\n" + head(cells), DETECTORS="\n".join(lines),
                CLK=dv.held_pwl([(0.0, 0), (DECIDE - dv.EDGE / 2, 1)], vdd), IC=".ic " + " ".join(ic),
                OPTIONS=dv.OPTIONS, STEP=f"{STEP:.3g}", TSTOP=f"{DECIDE + READ_AFTER + 0.05e-9:.6e}",
                DATA=f"{name}.dat", WRITE=" ".join(write))
    spice.run(deck, folder, name)
    data = wave.read_wrdata(folder / f"{name}.dat", write)
    (folder / f"{name}.dat").unlink()
    edges = wave.crossings(data["time"], data["v(clk)"], vdd / 2, "rise")
    if edges.size != 1:
        raise ValueError(f"{edges.size} CLK rising edges where the detectors take one decision")
    return [outputs.level(data["time"], data[f"v(out_{d[0]})"], vdd, edges[0] + READ_AFTER) for d in detectors()]


def thresholds(folder, netlist, vdd, level_ref):
    """Each seed's threshold with CHOP = 0 and 1 (V), by bisection over ROUNDS decks of one decision a
    detector, and the bracket's half width."""
    cells = detector_cells(folder, netlist)
    start = (level_ref - SPAN * vdd, level_ref + SPAN * vdd)
    brackets = [start] * len(detectors())
    for round_number in range(ROUNDS):
        levels = [(low + high) / 2 for low, high in brackets]
        outs = threshold_run(folder, cells, "dcd__xdcd", levels, vdd, level_ref, round_number)
        brackets = [duty.narrow(b, level, out, chop) for b, level, out, (_, _, chop) in zip(brackets, levels, outs,
                                                                                            detectors())]
    found = {}
    for (low, high), (_, seed, chop) in zip(brackets, detectors()):
        if low == start[0] or high == start[1]:
            raise ValueError(f"seed {seed} chop {chop}: threshold outside {SPAN * 100:g} % of the supply")
        found[seed, chop] = (low + high) / 2
    return found, (start[1] - start[0]) / 2 ** (ROUNDS + 1)


def main():
    try:
        folder = spice.run_dir()
        vdd = float(os.environ["SIGNOFF_VDD"])
        _, netlist_path = spice.corner_files()
        netlist = netlist_path.read_text()

        level_ref = reference(folder, netlist_path)
        found, resolution = thresholds(folder, netlist, vdd, level_ref)
        print(f"# detector reference {level_ref * 1e3:.2f} mV ({level_ref / vdd * 100:.3f} % of the supply), "
              f"thresholds within {resolution / vdd * 100:.3f} % of duty, {spice.cpu_minutes():.2f} CPU minutes so far",
              flush=True)

        code, known = FIRST_CODE, None
        crossing, reading, spines, pairs, sigmas = [], [], [], [], []
        for seed in SEEDS:
            cells, names, records = seed_cells(folder, netlist, seed)
            sigmas.append(mismatch.normalised_sigma(records))
            # The seed before's frequency at the carried code lays out the first window. The slowest period
            # that any corner could give would hold the ring 1.5 ns longer than its settling check needs.
            code, period, templates = capture(folder, seed, cells, names["xdco"], vdd, code, known)
            known = 1.0 / period
            c, spine, drop = buffer_run(folder, seed, cells, names, period, templates, vdd, level_ref,
                                        LADDER * float(os.environ["SIGNOFF_RSCALE"]))
            r = duty.through_mux(spine, spine[0], drop, vdd)
            crossing.append(c)
            reading.append(r)
            spines.append(spine)
            pairs.append((found[seed, 0] / vdd, found[seed, 1] / vdd))
            print(f"# seed {seed}: ring R{code[0]} C{code[1]} F{code[2]} at {1e-9 / period:.3f} GHz, "
                  f"threshold {pairs[-1][0] * 100:.3f} / {pairs[-1][1] * 100:.3f} % (chop 0 / 1), chopped "
                  f"{((pairs[-1][0] + pairs[-1][1]) / 2 - level_ref / vdd) * 100:+.3f} % against the reference, "
                  f"{spice.cpu_minutes():.2f} CPU minutes so far", flush=True)
            for b, (_, out, _) in enumerate(BUFFERS):
                print(f"#   {out} crossing duty by code (%): " + " ".join(f"{d * 100:.2f}" for d in c[b]))
                print(f"#   {out} spine mean by code (%): " + " ".join(f"{d * 100:.2f}" for d in spine[b]))
            print("#   mux drop on ck0 by code (% of duty): " + " ".join(f"{d / vdd * 100:.2f}" for d in drop))

        (folder / "duty_tables.json").write_text(json.dumps({"vdd": vdd, "reference": level_ref, "thresholds": pairs,
                                                             "crossing": np.array(crossing).tolist(),
                                                             "reading": np.array(reading).tolist(),
                                                             "spine": np.array(spines).tolist()}))
        trims = duty.compose(crossing, reading, pairs)
        seeds = list(SEEDS)
        for trim in trims:
            mean = spines[trim["seed"]][trim["phase"]][trim["code"]] - trim["duty"]
            print(f"# seed {seeds[trim['seed']]} {BUFFERS[trim['phase']][1]}: codes {trim['c0']} / {trim['c1']} -> "
                  f"{trim['code']}, duty {trim['duty'] * 100:.3f} %, reading error {trim['reading_error'] * 100:+.3f} % "
                  f"(spine mean {mean * 100:+.3f} %){', trim error' if trim['error'] else ''}")
        for k, seed in enumerate(seeds):
            mine = [t for t in trims if t["seed"] == k]
            _, value = duty.worst([t["duty"] - 0.5 for t in mine])
            print(f"# seed {seed}: worst duty error {value * 100:+.3f} %")
        _, err = duty.worst([t["duty"] - 0.5 for t in trims])
        _, reading_error = duty.worst([t["reading_error"] for t in trims])
        _, spine_error = duty.worst([spines[t["seed"]][t["phase"]][t["code"]] - t["duty"] for t in trims])
        _, chopped = duty.worst([(a + b) / 2 - level_ref / vdd for a, b in pairs])

        spice.emit("mismatch_sigma_mv", mismatch.SIGMA_1FIN * 1e3)
        spice.emit("mismatch_sigma_drawn", float(np.mean(sigmas)))
        spice.emit("err_pct", abs(err) * 100)
        spice.emit("trim_errors", sum(t["error"] for t in trims))
        spice.emit("chopped_offset_pct", chopped * 100)
        spice.emit("reading_error_pct", reading_error * 100)
        spice.emit("spine_error_pct", spine_error * 100)
        spice.report_cpu()
    except (spice.SimError, mismatch.MismatchError, ValueError, KeyError) as error:
        spice.fail(str(error))


if __name__ == "__main__":
    main()
